import math
from pathlib import Path

import pytest

from ogee.char import clock_slew
from ogee.char.corners import Corner
from ogee.char.spice import Session, SpiceError

TYP = Corner("typ", "tt", 1.2, 25)
TOY = Path(__file__).parent / "cases" / "clock_slew_toy.spice"

# hand figure of the toy: QN ends 10% below its rail at this 20% to 80% time
TOY_LIMIT = 9 * 10e-15 * math.log(10 / 9) / (10 * 3e-6)


def toy_session(tmp_path, cell="toy_droop"):
    session = Session(TYP, tmp_path / "run")
    session.bench("toy", clock_slew.testbench(TYP, TOY, cell), clock_slew.SAVES)
    return session


# 10% QN rule, just inside and just past, then the search over the same toy
def test_toy_droop_passes_inside_and_fails_past_ten_percent(tmp_path):
    session = toy_session(tmp_path)
    session.add("toy", clock_slew.trial(TYP, 0.99 * TOY_LIMIT, "inside"))
    session.add("toy", clock_slew.trial(TYP, 1.01 * TOY_LIMIT, "past"))
    session.add("toy", clock_slew.search(TYP, "toy"))
    results = session.run()
    assert results["inside"] == 1
    assert results["past"] == 0
    # the last pass lies within one bisection step, 2 ** (1 / 64), below the hand figure
    assert 0.985 * TOY_LIMIT < results["toy_clock_slew_og_tspc_dff_2"] * 1e-9 < 1.005 * TOY_LIMIT


@pytest.mark.parametrize("grid, message", [
    ((1e-9, 2e-9), "fails at the first grid point"),
    ((25e-12, 50e-12), "passes up to the last grid point"),
])
def test_search_without_both_a_pass_and_a_failure_stops(tmp_path, grid, message):
    session = toy_session(tmp_path)
    session.add("toy", clock_slew.search(TYP, "toy", grid=grid, steps=2))
    with pytest.raises(SpiceError, match=message):
        session.run()


def test_aborted_trial_fails_and_stops_the_session(tmp_path):
    session = toy_session(tmp_path, "toy_abort")
    session.add("toy", clock_slew.trial(TYP, 0.1e-9, "aborted"))
    with pytest.raises(SpiceError, match="(?i)timestep too small"):
        session.run()
    assert "aborted slew 1E-10 pass 0" in (tmp_path / "run" / "session.log").read_text()


def test_missing_extracted_netlist_is_named(tmp_path):
    missing = tmp_path / "nokit.spice"
    with pytest.raises(clock_slew.ClockSlewError, match="nokit.spice: extracted netlist missing"):
        clock_slew.testbench(TYP, missing)
    with pytest.raises(clock_slew.ClockSlewError, match="nokit.spice"):
        clock_slew.fast_own(tmp_path / "run", netlist=missing)


def test_testbench_follows_the_corner():
    text = clock_slew.testbench(Corner("slow", "ss", 1.08, 125), TOY, "toy_droop")
    assert text.splitlines()[0].startswith("clock slew testbench")
    for line in [".lib cornerMOSlv.lib mos_ss", ".temp 125", "vvdd VDD 0 1.08", f".include {TOY.resolve()}",
                 "xdut D CLK Q VDD VSS toy_droop"]:
        assert line in text.splitlines()
    assert ".control" not in text


# max_transition against the smallest tolerance, both orders and just past twice
@pytest.mark.parametrize("tolerances", [{"typ": 2.0, "slow": 5.0}, {"slow": 5.0, "typ": 2.0}])
def test_max_transition_at_half_the_smallest_tolerance_passes(tolerances):
    assert clock_slew.check_max_transition(tolerances, 1.0) == (2.0, 1.0)


@pytest.mark.parametrize("tolerances", [{"typ": 1.999, "slow": 5.0}, {"slow": 5.0, "typ": 1.999}])
def test_max_transition_just_past_half_the_smallest_tolerance_fails(tolerances):
    with pytest.raises(clock_slew.ClockSlewError, match=r"max_transition 1 ns .* 1\.999 ns at typ .*slow 5 ns"):
        clock_slew.check_max_transition(tolerances, 1.0)


@pytest.mark.parametrize("tolerances", [{"typ": 2.0, "slow": 5.0}, {"slow": 5.0, "typ": 2.0}])
def test_max_transition_just_under_ninety_percent_of_half_is_stale(tolerances):
    assert clock_slew.check_max_transition(tolerances, 0.901) == (2.0, 1.0)
    with pytest.raises(clock_slew.ClockSlewError, match=r"well under half .* set it to 1\.00"):
        clock_slew.check_max_transition(tolerances, 0.899)


@pytest.mark.parametrize("tolerances, max_transition", [
    ({}, 1.0),
    ({"typ": float("nan")}, 1.0),
    ({"typ": -3.0}, 1.0),
    ({"typ": "3.0"}, 1.0),
    ({"typ": True}, 0.4),
    ({"typ": 3.0}, 0.0),
    ({"typ": 3.0}, float("inf")),
])
def test_garbled_figures_fail(tolerances, max_transition):
    with pytest.raises(clock_slew.ClockSlewError):
        clock_slew.check_max_transition(tolerances, max_transition)
