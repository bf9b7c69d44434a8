"""Input-pin internal power and the Liberty attributes that swap and SDF tools read."""

import itertools
import os
from pathlib import Path

import pytest

from ogee import liberty
from ogee.char import library, logic
from ogee.char.spec import CellSpec

ROOT = Path(__file__).resolve().parent.parent
LIBRARIES = sorted((ROOT / "lib").glob("ogee_*.lib"))
KIT_LIBRARIES = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
SLEWS = (0.0186, 0.0966)


def cell_spec(name, function, inputs, three_state=None):
    output = "Z" if three_state else "X"
    return CellSpec(name, Path("unused.spice"), tuple(inputs) + (output, "VDD", "VSS"), (output,), tuple(inputs),
                    {output: logic.Function(function)},
                    {output: logic.Function(three_state)} if three_state else {},
                    slews={pin: SLEWS for pin in inputs}, loads=(0.001,))


MUX = cell_spec("og_mux2_2", "(!S&A0)|(S&A1)", ["A0", "A1", "S"])
TBUF = cell_spec("og_tbuf_4", "A", ["A", "TE_B"], "TE_B")


# states in which a pin moves no output

def test_quiet_states_of_the_select():
    assert logic.quiet_states(MUX, "A0") == [{"A1": 0, "S": 1}, {"A1": 1, "S": 1}]
    assert logic.quiet_states(MUX, "S") == [{"A0": 0, "A1": 0}, {"A0": 1, "A1": 1}]


def test_the_driver_data_is_quiet_only_while_disabled_and_its_enable_never():
    assert logic.quiet_states(TBUF, "A") == [{"TE_B": 1}]
    assert logic.quiet_states(TBUF, "TE_B") == []
    assert logic.held_states(TBUF, "TE_B") == [({"A": 0}, "Z", False), ({"A": 1}, "Z", True)]
    assert logic.held_states(TBUF, "A") == []


# the written groups

def written(spec, pin, values):
    cells = library.Writer()
    library.logic_passive(cells, library.Results(values), spec, pin)
    head = library.Writer(depth=1)
    library.templates(head, cells.templates)
    return liberty.parse("library (test) {\n" + head.text() + cells.text() + "}\n")


def passive_values(cell, pin, states, rise, fall):
    values = {}
    for state, (rise_value, fall_value) in zip(states, zip(rise, fall)):
        for i in range(len(SLEWS)):
            values[("passive", cell, pin, state, "rise", i)] = rise_value + i
            values[("passive", cell, pin, state, "fall", i)] = fall_value + i
    return values


def test_one_group_for_each_quiet_state_with_its_when():
    values = passive_values("og_mux2_2", "S", ["!A0&!A1", "A0&A1"], (0.001, 0.003), (0.005, 0.002))
    top = written(MUX, "S", values)
    groups = top.subgroups("internal_power")
    assert [group.attribute("when") for group in groups] == ["!A0&!A1", "A0&A1"]
    rise = liberty.table(top, groups[1], "rise_power")
    assert rise.values[0] == (0.003, 1.003)


@pytest.mark.parametrize("larger", ["!A", "A"])
def test_the_enable_takes_the_larger_held_level_on_each_edge(larger):
    smaller = "A" if larger == "!A" else "!A"
    values = passive_values("og_tbuf_4", "TE_B", [larger, smaller], (-0.002, -0.004), (0.015, 0.011))
    top = written(TBUF, "TE_B", values)
    (group,) = top.subgroups("internal_power")
    assert group.attribute("when") is None
    assert liberty.table(top, group, "rise_power").values[0] == (-0.002, 0.998)
    assert liberty.table(top, group, "fall_power").values[0] == (0.015, 1.015)


def test_a_missing_passive_result_fails():
    values = passive_values("og_tbuf_4", "TE_B", ["!A"], (0.001,), (0.002,))
    with pytest.raises(library.LibraryError, match="no measured value"):
        written(TBUF, "TE_B", values)


def test_a_pin_that_always_moves_its_output_and_enables_nothing_fails():
    inverter = cell_spec("og_inv_1", "!A", ["A"])
    with pytest.raises(library.LibraryError, match="neither a state"):
        written(inverter, "A", {})


def test_sdf_condition_in_the_kit_notation():
    assert library.sdf_condition({"A0": 0, "A1": 1}) == "A0 == 1'b0 && A1 == 1'b1"


# the committed Liberty

def committed_cells():
    assert LIBRARIES, "no committed Liberty in lib/"
    for path in LIBRARIES:
        top = liberty.read(path)
        for group in top.subgroups("cell"):
            yield path, top, group


def sdf_tree(text):
    """An sdf_cond as a Liberty expression: A == 1'b0 && B == 1'b1 becomes !A&B."""
    terms = []
    for term in text.split("&&"):
        name, _, value = term.strip().partition("==")
        value = value.strip()
        if value not in ("1'b0", "1'b1") or not name.strip():
            raise ValueError(f"cannot read sdf_cond term {term!r}")
        terms.append(name.strip() if value == "1'b1" else "!" + name.strip())
    return liberty.expression("&".join(terms))


def test_sdf_tree_refuses_a_garbled_condition():
    with pytest.raises(ValueError):
        sdf_tree("A0 = 1")


def test_every_arc_with_a_when_has_the_same_sdf_cond():
    seen = 0
    for path, _, cell in committed_cells():
        for name, pin in liberty.pins(cell):
            for timing in pin.subgroups("timing"):
                when, sdf = timing.attribute("when"), timing.attribute("sdf_cond")
                assert (when is None) == (sdf is None), (path.name, cell.name, name)
                if when is None:
                    continue
                seen += 1
                when_tree, sdf_tree_ = liberty.expression(when), sdf_tree(sdf)
                names = liberty.names(when_tree)
                assert sorted(names) == sorted(liberty.names(sdf_tree_))
                for bits in itertools.product((0, 1), repeat=len(names)):
                    values = dict(zip(names, bits))
                    assert liberty.evaluate(when_tree, values) == liberty.evaluate(sdf_tree_, values)
    assert seen >= 4


def test_enable_arcs_carry_sdf_edges():
    arcs = [timing for _, _, cell in committed_cells() for _, pin in liberty.pins(cell)
            for timing in pin.subgroups("timing") if liberty.timing_type(timing).startswith("three_state")]
    assert len(arcs) == 2 * len(LIBRARIES)
    assert {timing.attribute("sdf_edges") for timing in arcs} == {"start_edge"}


def test_every_input_pin_has_internal_power():
    for path, _, cell in committed_cells():
        for name, pin in liberty.pins(cell):
            if pin.attribute("direction") == "input":
                assert pin.subgroups("internal_power"), (path.name, cell.name, name)


def test_outputs_carry_the_smallest_load_as_min_capacitance():
    for path, _, cell in committed_cells():
        for name, pin in liberty.pins(cell):
            if pin.attribute("direction") == "output":
                assert float(pin.attribute("min_capacitance")) == 0.001, (path.name, cell.name, name)


def kit_footprints():
    found = set()
    paths = sorted(KIT_LIBRARIES.glob("*.lib"))
    assert paths, f"no kit Liberty under {KIT_LIBRARIES}"
    for path in paths:
        found |= {cell.attribute("cell_footprint") for cell in liberty.read(path).subgroups("cell")}
    found.discard(None)
    assert found
    return found


def test_no_footprint_of_ours_is_a_kit_footprint():
    kit = kit_footprints()
    for path, top, cell in committed_cells():
        assert top.attribute("in_place_swap_mode") == "match_footprint"
        footprint = cell.attribute("cell_footprint")
        assert footprint and footprint.startswith("og_"), (path.name, cell.name)
        assert footprint not in kit


def test_drives_of_one_cell_share_a_footprint_and_other_cells_do_not():
    assert library.footprint("og_tspc_dff_2") == library.footprint("og_tspc_dff_4") == "og_tspc_dff"
    assert library.footprint("og_tspc_dffr_2") != library.footprint("og_tspc_dff_2")
    assert library.footprint("og_mux2_2") != library.footprint("og_mux4_2")
