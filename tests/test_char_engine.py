import os
import shutil
import subprocess
from pathlib import Path

import pytest

from ogee.char import corners, library, logic, measure, spec
from ogee.char.engine import EngineError, error, interpolate
from ogee.liberty import Table

ROOT = Path(__file__).resolve().parent.parent
needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


# side state: the slowest state's delay and that state's slew, whichever order they come in

@pytest.mark.parametrize("slow_state", ["!A1&!S", "A1&!S"])
def test_each_table_point_takes_the_slowest_state(slow_state):
    fast_state = "A1&!S" if slow_state == "!A1&!S" else "!A1&!S"
    base = ("og_mux2_2", "X", "A0")
    values = {}
    for state, delay, slew in ((slow_state, 0.30, 0.11), (fast_state, 0.20, 0.19)):
        values[("delay",) + base + (state, "rise", 0, 0)] = delay
        values[("slew",) + base + (state, "rise", 0, 0)] = slew
    delays, slews = library.slowest(library.Results(values), base, [fast_state, slow_state], "rise", 1, 1)
    assert delays == [[0.30]]
    assert slews == [[0.11]]


def test_a_missing_result_fails_the_liberty():
    with pytest.raises(library.LibraryError, match="no measured value"):
        library.slowest(library.Results({}), ("og_mux2_2", "X", "A0"), ["!S"], "rise", 1, 1)


# logic of the arcs

def test_select_arcs_and_senses():
    function = logic.Function("(!S&A0)|(S&A1)")
    arcs = logic.sensitising(function, "S", ["A0", "A1", "S"])
    assert arcs == [({"A0": 0, "A1": 1}, "positive"), ({"A0": 1, "A1": 0}, "negative")]
    assert len(logic.sensitising(function, "A0", ["A0", "A1", "S"])) == 2


def test_disabled_states_are_left_out():
    arcs = logic.sensitising(logic.Function("A"), "A", ["A", "TE_B"], logic.Function("TE_B"))
    assert arcs == [({"TE_B": 0}, "positive")]


@pytest.mark.parametrize("text", ["(A&B", "A&", "A$B", "", "A B"])
def test_garbled_functions_fail(text):
    with pytest.raises(logic.LogicError):
        logic.Function(text)


# corners and cell descriptions

def test_corner_names_and_files():
    table = corners.configured()
    assert table["typ"].liberty_name == "ogee_typ_1p20V_25C.lib"
    assert table["slow"].liberty_name == "ogee_slow_1p08V_125C.lib"
    assert corners.Corner("fast", "ff", 1.32, -40).liberty_name == "ogee_fast_1p32V_m40C.lib"


def test_unknown_corner_fails():
    with pytest.raises(corners.CornerError, match="unknown corner 'nokit'"):
        corners.select(["typ", "nokit"])


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(corners.CornerError, match="missing"):
        corners.configured(tmp_path / "none.toml")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(spec.SpecError, match="og_mux2_2.spice: missing"):
        spec.load(["og_mux2_2"], tmp_path)


def test_cell_without_description_fails(tmp_path):
    with pytest.raises(spec.SpecError, match="no characterisation entry for og_clkbuf_8"):
        spec.load(["og_clkbuf_8"], tmp_path)


def test_clock_axis_ends_at_max_transition():
    axis = spec.slew_axis([0.0186, 0.0966, 0.3294, 1.263, 2.5074], 0.15)
    assert axis[0] == 0.0186 and axis[2] == spec.COMPARISON_SLEW and axis[-1] == 0.15
    assert list(axis) == sorted(axis)
    with pytest.raises(spec.SpecError):
        spec.slew_axis([0.0186, 0.0966, 0.3294, 1.263, 2.5074], 0.09)


# engine check arithmetic

def test_interpolation_and_its_limits():
    table = Table([0.0, 1.0], [0.0, 2.0], [[0.0, 2.0], [1.0, 3.0]])
    assert interpolate(table, 0.5, 1.0) == pytest.approx(1.5)
    with pytest.raises(EngineError):
        interpolate(table, 1.5, 1.0)


def test_error_floor_keeps_small_constraints_sane():
    assert error(0.012, 0.010) == pytest.approx(0.2)
    assert error(0.003, 0.001) == pytest.approx(0.2)


# the 5% rule as ngspice itself evaluates it

@needs_ngspice
@pytest.mark.parametrize("growth, passes", [(1.0499, True), (1.0501, False)])
def test_five_percent_growth_just_inside_and_just_past(tmp_path, growth, passes):
    reference = 1.3e-10
    lines = [f"set limit_s1 = {reference!r}", f"let try_s1 = {reference * growth!r}", "let final_s1 = 1.19",
             "let mid_s1 = 7e-11", "set pass_s1 = 1", "set fail_s1 = 0"]
    lines += measure.verdict("s1", 1.2, 1.2) + ['echo "pass=$pass_s1 fail=$fail_s1"', "quit"]
    deck = tmp_path / "verdict.sp"
    deck.write_text("* verdict\n.control\n" + "\n".join(lines) + "\n.endc\n.end\n")
    output = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True).stdout
    if passes:
        assert "pass=7e-11 fail=0" in output.replace("7E-11", "7e-11")
    else:
        assert "pass=1 fail=7e-11" in output.replace("7E-11", "7e-11")


@needs_ngspice
@pytest.mark.parametrize("final, passes", [(1.081, True), (1.079, False)])
def test_output_must_end_within_ten_percent(tmp_path, final, passes):
    lines = ["set limit_s1 = 1e-10", "let try_s1 = 1e-10", f"let final_s1 = {final}",
             "let mid_s1 = 5e-11", "set pass_s1 = 1", "set fail_s1 = 0"]
    lines += measure.verdict("s1", 1.2, 1.2) + ['echo "pass=$pass_s1"', "quit"]
    deck = tmp_path / "verdict.sp"
    deck.write_text("* verdict\n.control\n" + "\n".join(lines) + "\n.endc\n.end\n")
    output = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True).stdout
    assert ("pass=5e-11" in output.replace("5E-11", "5e-11")) == passes
