"""The datasheets' comparison figures from a session's results, and the kit's three-state load axis."""

import os
from pathlib import Path

import pytest

from ogee import liberty as reader
from ogee.char import compare, engine, library, run, spec
from ogee.char.spec import DATASHEET_POINTS, CellSpec
from ogee.char.logic import Function

ROOT = Path(__file__).resolve().parent.parent
KIT_TYP = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / \
    "sg13g2_stdcell_typ_1p20V_25C.lib"
SLEWS = (0.0186, 0.0966, 0.3294, 1.263, 2.5074)
LOADS = (0.001, 0.0468, 0.1296, 0.36, 0.6)


def select(name="og_mux2_2", kit="sg13g2_mux2_2", bounded=("A0", "A1")):
    return CellSpec(name, Path("unused.spice"), ("A0", "A1", "S", "X", "VDD", "VSS"), ("X",), ("A0", "A1", "S"),
                    {"X": Function("(!S&A0)|(S&A1)")}, {}, None, {}, {pin: SLEWS for pin in ("A0", "A1", "S")},
                    LOADS, "load_2", {}, False, kit, tuple(bounded))


def driven_values(first, second):
    """Driven delays of A0 in its two side states, rise and fall."""
    base = ("og_mux2_2", "X", "A0")
    return {("driven",) + base + ("!A1&!S", "rise", 0, 0): first, ("driven",) + base + ("A1&!S", "rise", 0, 0): second,
            ("driven",) + base + ("!A1&!S", "fall", 0, 0): 0.2, ("driven",) + base + ("A1&!S", "fall", 0, 0): 0.2}


# the slowest side state, whichever comes first

@pytest.mark.parametrize("first, second", [(0.25, 0.21), (0.21, 0.25)])
def test_driven_delay_takes_the_slowest_state(first, second):
    figures = compare.driven(driven_values(first, second), select(), ["A0"])
    assert figures["kit"] == "sg13g2_mux2_2"
    assert figures["arcs"] == [{"related": "A0", "output": "X", "rise": 0.25, "fall": 0.2}]


def test_a_missing_driven_delay_fails():
    values = driven_values(0.25, 0.21)
    del values[("driven", "og_mux2_2", "X", "A0", "A1&!S", "rise", 0, 0)]
    with pytest.raises(library.LibraryError, match="no measured value"):
        compare.driven(values, select(), ["A0"])


@pytest.mark.parametrize("order", [(1.0, 5.0, 3.0), (5.0, 1.0, 3.0), (3.0, 5.0, 1.0)])
def test_leakage_least_mean_and_greatest(order):
    cell = CellSpec("kit_and", Path("x"), ("A", "B", "Y"), ("Y",), ("A", "B"), {"Y": Function("A&B")})
    values = {("leakage", "kit_and", state): value
              for state, value in zip(("!A&!B", "!A&B", "A&!B"), order)}
    values[("leakage", "kit_and", "A&B")] = 3.0
    figures = compare.leakage(library.Results(values), cell)
    assert figures == {"least": 1.0, "mean": 3.0, "greatest": 5.0}


@pytest.mark.parametrize("slow_state", ["!A1&!S", "A1&!S"])
def test_kit_point_delay_is_the_slowest_state_with_its_own_slew(slow_state):
    fast_state = "A1&!S" if slow_state == "!A1&!S" else "!A1&!S"
    base = ("sg13g2_mux2_2", "X", "A0")
    cell = select("sg13g2_mux2_2", kit="", bounded=())
    values = {}
    for label, (slew, load) in DATASHEET_POINTS.items():
        i, j = cell.point("A0", slew, load)
        for state, delay, transition in ((slow_state, 0.3, 0.1), (fast_state, 0.2, 0.2)):
            for edge in ("rise", "fall"):
                values[("delay",) + base + (state, edge, i, j)] = delay
                values[("slew",) + base + (state, edge, i, j)] = transition
    delays, slews = compare.point_figures(library.Results(values), cell, "A0", base, [fast_state, slow_state],
                                          ("rise", "fall"))
    assert delays["middle"] == {"rise": 0.3, "fall": 0.3}
    assert slews["last"] == {"rise": 0.1, "fall": 0.1}


def test_a_point_off_the_axes_is_an_error():
    with pytest.raises(spec.SpecError, match="not on the axes"):
        select().point("A0", 0.0966, 0.0936)


# which pins are driven

def test_driven_pins_are_the_bounded_pins_and_every_clock():
    flop = CellSpec("og_msdff_2", Path("x"), ("D", "CLK", "Q"), ("Q",), ("D", "CLK"),
                    flop={"clock": "CLK", "data": "D", "output": "Q"}, kit="sg13g2_dfrbpq_2", bounded=())
    kit_flop = CellSpec("sg13g2_dfrbpq_2", Path("x"), ("Q", "CLK", "D"), ("Q",), ("CLK", "D"),
                        flop={"clock": "CLK", "data": "D", "output": "Q"})
    specs = {"og_mux2_2": select(), "sg13g2_mux2_2": select("sg13g2_mux2_2", "", ()), "og_msdff_2": flop,
             "sg13g2_dfrbpq_2": kit_flop}
    pins = run.driven_pins(specs, ["og_mux2_2", "og_msdff_2"])
    assert pins == {"og_mux2_2": ("A0", "A1"), "sg13g2_mux2_2": ("A0", "A1"), "og_msdff_2": ("CLK",),
                    "sg13g2_dfrbpq_2": ("CLK",)}


# the kit's three-state tables count Z's own capacitance in their load axis

@pytest.mark.skipif(not KIT_TYP.is_file(), reason="the kit's Liberty is not under PDK_ROOT")
def test_three_state_tables_are_read_at_the_load_plus_z():
    kit = reader.read(KIT_TYP)
    cell = reader.cell(kit, "sg13g2_ebufn_4")
    z = reader.pin(cell, "Z")
    (arc,) = reader.timings(z, related_pin="A")
    for edge in ("rise", "fall"):
        table = reader.table(kit, arc, f"cell_{edge}")
        assert engine.table_load(z, edge, 0.001) == pytest.approx(table.index_2[0], abs=1e-7)
    # the rise and fall capacitances of Z differ, so a swapped edge would not line up
    assert abs(float(z.attribute("rise_capacitance")) - float(z.attribute("fall_capacitance"))) > 0.005
    plain = reader.pin(reader.cell(kit, "sg13g2_mux2_2"), "X")
    assert engine.table_load(plain, "rise", 0.0468) == 0.0468


def test_a_three_state_pin_without_its_capacitance_fails():
    text = 'library (nokit) { cell (nokit_tbuf) { pin (Z) { direction : output; three_state : "TE_B"; } } }'
    pin = reader.pin(reader.cell(reader.parse(text), "nokit_tbuf"), "Z")
    with pytest.raises(engine.EngineError, match="rise_capacitance"):
        engine.table_load(pin, "rise", 0.001)


# the nearest kit cell and the bounded pins in cells/char.toml

def test_char_toml_names_the_same_kit_cells_as_the_cell_table():
    from ogee.cells import drawn
    names = [cell.name for cell in drawn()]
    kits = spec.kit_cells(names)
    assert kits == {cell.name: cell.kit_neighbour for cell in drawn()}


def test_a_cell_without_a_kit_cell_is_an_error():
    with pytest.raises(spec.SpecError, match="nokit_cell names no nearest kit cell"):
        spec.kit_cells(["nokit_cell"])


DESCRIPTION = """
[axes]
slew = [0.0186, 0.0966, 0.3294]
load_2 = [0.001, 0.0468, 0.1296]

[cell.og_mux2_2]
function = { X = "(!S&A0)|(S&A1)" }
load = "load_2"
%s

[cell.sg13g2_mux2_2]
function = { X = "(!S&A0)|(S&A1)" }
load = "load_2"
"""


@pytest.mark.parametrize("entry, message", [
    ('kit = "nokit_mux2"\nbounded = ["A0"]', "kit cell 'nokit_mux2' has no characterisation entry"),
    ('kit = "sg13g2_mux2_2"\nbounded = ["A0", "Q"]', "bounded pin Q is not an input"),
    ('kit = "sg13g2_mux2_2"', "bounded must list"),
    ('bounded = ["A0"]', "bounded pins but no kit cell"),
])
def test_a_bad_comparison_entry_is_an_error(tmp_path, entry, message):
    path = tmp_path / "char.toml"
    path.write_text(DESCRIPTION % entry)
    (tmp_path / "og_mux2_2.spice").write_text(".subckt og_mux2_2 A0 A1 S X VDD VSS\n.ends\n")
    with pytest.raises(spec.SpecError, match=message):
        spec.load(["og_mux2_2"], tmp_path, path)


def test_a_kit_cell_gets_the_datasheet_loads_on_its_axis(tmp_path):
    path = tmp_path / "char.toml"
    path.write_text((DESCRIPTION % 'kit = "sg13g2_mux2_2"\nbounded = ["A0", "A1"]').replace(
        'load_2 = [0.001, 0.0468, 0.1296]', 'load_2 = [0.001, 0.0936, 0.2592]'))
    for name, ports in (("og_mux2_2", "A0 A1 S X VDD VSS"), ("sg13g2_mux2_2", "X A0 A1 S VDD VSS")):
        (tmp_path / f"{name}.spice").write_text(f".subckt {name} {ports}\n.ends\n")
    specs = spec.load(["og_mux2_2", "sg13g2_mux2_2"], tmp_path, path)
    assert specs["og_mux2_2"].loads == (0.001, 0.0936, 0.2592)
    assert specs["sg13g2_mux2_2"].loads == (0.001, 0.0468, 0.0936, 0.1296, 0.2592)
    assert specs["og_mux2_2"].bounded == ("A0", "A1")
