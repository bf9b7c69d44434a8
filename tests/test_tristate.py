import re
from pathlib import Path

import klayout.db as db
import pytest

from layout import kernel, kit, template, tristate
from ogee import layoutcmd
from ogee.cells import ROOT, lookup
from ogee.errors import OgeeError

CASES = Path(__file__).resolve().parent / "cases"
CELL = "og_tbuf_4"


def shapes(canvas, name):
    index = canvas.layout.find_layer(*kit.layer(name))
    return [] if index is None else list(canvas.cell.shapes(index).each())


@pytest.fixture(scope="module")
def canvas():
    return tristate.og_tbuf_4()


def test_layout_writes_one_top_cell_of_whole_sites(tmp_path):
    path = layoutcmd.layout(CELL, netlist=CASES / "tristate_ports.cdl", out_dir=tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    assert [cell.name for cell in layout.top_cells()] == [CELL]
    boundary = layout.top_cell().dbbox_per_layer(layout.find_layer(*kit.layer("prBoundary.boundary")))
    sites = boundary.width() / template.SITE_WIDTH
    assert boundary.left == 0 and abs(sites - round(sites)) < 1e-9
    assert abs(boundary.height() - template.ROW_HEIGHT) < 1e-9


def test_every_port_is_labelled_on_a_metal1_pin(canvas):
    pins = [shape.dbbox() for shape in shapes(canvas, "Metal1.pin")]
    labels = {}
    for shape in shapes(canvas, "Metal1.text"):
        text = shape.dtext
        assert any(box.contains(db.DPoint(text.x, text.y)) for box in pins), text.string
        labels[text.string] = labels.get(text.string, 0) + 1
    assert labels == {port: 1 for port in lookup(CELL).ports}


def test_signal_pins_sit_on_the_routing_grid_and_hold_a_via(canvas):
    r = kernel.rules()
    via = r.via1 + 2 * r.via1_endcap
    signals = [shape.dbbox() for shape in shapes(canvas, "Metal1.pin") if shape.dbbox().width() < 1.0]
    assert len(signals) == len(lookup(CELL).signals)
    for box in signals:
        assert kernel.on_track(box.center().x), box
        assert box.width() >= via - 1e-9 and box.height() >= via - 1e-9, box


def test_cell_stays_inside_its_sides(canvas):
    width = canvas.cell.dbbox_per_layer(canvas.layer("prBoundary.boundary")).width()
    for name in ("Activ", "GatPoly", "Cont"):
        box = canvas.cell.dbbox_per_layer(canvas.layer(name))
        if name == "Activ":
            inner = [shape.dbbox() for shape in shapes(canvas, name) if shape.dbbox().width() < width - 1e-9]
            box = inner[0]
            for other in inner[1:]:
                box += other
        assert box.left >= tristate.EDGE_CLEARANCE - 1e-9 and box.right <= width - tristate.EDGE_CLEARANCE + 1e-9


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


def test_track_search_takes_the_first_track_from_low():
    canvas = kernel.Canvas("nokit_track")
    assert tristate._track_between(canvas, "A", 0.96, 0.96) == 0.96
    assert tristate._track_between(canvas, "A", 0.965, 1.44) == 1.44
    with pytest.raises(kernel.LayoutError, match="no routing track for pin A"):
        tristate._track_between(canvas, "A", 0.965, 1.435)


@pytest.mark.parametrize("netlist, message", [
    ("tristate_garbled.cdl", "not a number|no .ENDS|cannot read"),
    ("tristate_wrong_ports.cdl", "expected A TE_B Z VDD VSS"),
    ("tristate_absent.cdl", "missing netlist"),
])
def test_bad_netlist_fails_and_leaves_gds(tmp_path, sentinel, netlist, message):
    target = sentinel(tmp_path / f"{CELL}.gds")
    with pytest.raises(OgeeError, match=message):
        layoutcmd.layout(CELL, netlist=CASES / netlist, out_dir=tmp_path)
    assert target.read_text() == "earlier output\n"
