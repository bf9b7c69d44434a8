import re

import pytest

from layout import kernel, kit, template, tristate
from ogee.cells import ROOT

CELL = "og_tbuf_4"


def shapes(canvas, name):
    index = canvas.layout.find_layer(*kit.layer(name))
    return [] if index is None else list(canvas.cell.shapes(index).each())


def test_schematic_has_the_generator_sizes():
    text = (ROOT / "cells" / f"{CELL}.sch").read_text()
    devices = {name: (float(w), int(ng)) for name, w, ng in
               re.findall(r"name=(M\w+)\nl=[^\n]*\nw=([0-9.]+)u\nng=(\d+)", text)}
    assert devices == {
        "MP1": (tristate.ENABLE_INVERTER_PMOS, 1), "MN1": (tristate.ENABLE_INVERTER_NMOS, 1),
        "MP2": (tristate.DATA_INVERTER_PMOS, 1), "MN2": (tristate.DATA_INVERTER_NMOS, 1),
        "MP3": (tristate.STACK_PMOS, tristate.STACK_FINGERS), "MP4": (tristate.STACK_PMOS, tristate.STACK_FINGERS),
        "MN3": (tristate.STACK_NMOS, tristate.STACK_FINGERS), "MN4": (tristate.STACK_NMOS, tristate.STACK_FINGERS),
    }


def stack(fingers=2, p_finger=1.12, n_finger=0.74):
    canvas = kernel.Canvas("nokit_stack")
    return tristate.output_stack(canvas, 1.29, fingers, p_finger, n_finger,
                                 enable_p="TE_B", enable_n="TE", data="AN")


@pytest.mark.parametrize("fingers", [0, 1, 3])
def test_stack_refuses_odd_or_too_few_fingers(fingers):
    with pytest.raises(kernel.LayoutError, match="even number of fingers"):
        stack(fingers)


def test_stack_of_two_fingers_moves_its_z_pin_onto_the_grid():
    canvas = kernel.Canvas("nokit_stack")
    places = tristate.output_stack(canvas, 1.29, 2, 1.12, 0.74, enable_p="TE_B", enable_n="TE", data="AN")
    assert len(places["enable_x"]) == 2 and len(places["data_x"]) == 2
    assert 1.29 <= places["first"] < 1.29 + template.SITE_WIDTH
    (pin,) = [shape.dbbox() for shape in shapes(canvas, "Metal1.pin")]
    assert kernel.on_track(pin.center().x)


def test_pmos_finger_at_the_nwell_limit_draws_and_one_step_more_fails():
    highest = round(tristate.PMOS_TOP - tristate.well_limits()[0], 3)
    stack(p_finger=highest)
    with pytest.raises(kernel.LayoutError, match="PMOS fingers"):
        stack(p_finger=highest + kernel.GRID)


def test_nmos_finger_at_the_nwell_limit_draws_and_one_step_more_fails():
    highest = round(tristate.well_limits()[1] - tristate.NMOS_BOTTOM, 3)
    stack(n_finger=highest)
    with pytest.raises(kernel.LayoutError, match="NMOS fingers"):
        stack(n_finger=highest + kernel.GRID)
