"""The toggle bench: its divide-by-2 rule on drawn waveforms, and its limit against plain runs."""

import pytest

from ogee.bench import flop, sim, toggle
from ogee.bench.wave import Wave

VDD = 1.2
CLOCK = toggle.clock(1e9)


def divided(periods=80, low=0.0, high=VDD, skip=None, extra=None, length=2.0):
    """Q of a divide-by-2: a rising edge every `length` clock periods after each clock edge.

    skip drops the rising edge of one output period; extra puts a glitch through half supply
    into one period."""
    time, values = [0.0], [low]
    edge = CLOCK.period * 0.2
    start = CLOCK.rise(0) + edge
    for index in range(periods):
        rise = start + index * length * CLOCK.period
        fall = rise + CLOCK.period
        top = VDD if index != skip else low
        time += [rise, rise + edge, fall, fall + edge]
        values += [low, top, top, low]
        if index == extra:
            middle = fall + CLOCK.period / 2
            time += [middle, middle + edge / 2, middle + edge]
            values += [low, VDD * 0.6, low]
    return Wave(time, {"v(q)": [min(max(value, low), high) for value in values]})


def test_a_clean_divider_passes():
    assert toggle.divides(divided(), CLOCK, VDD)


def test_too_few_output_periods_fail():
    verdict = toggle.divides(divided(periods=toggle.SETTLE_CYCLES // 2 + toggle.PERIODS - 1), CLOCK, VDD)
    assert not verdict and "rising edges" in verdict.reason


def test_a_missed_edge_fails():
    assert not toggle.divides(divided(skip=20), CLOCK, VDD)


def test_a_glitch_through_half_supply_fails():
    verdict = toggle.divides(divided(extra=30), CLOCK, VDD)
    assert not verdict and "clock periods" in verdict.reason


def test_output_period_just_inside_and_past_half_a_clock():
    assert toggle.divides(divided(length=2.49), CLOCK, VDD)
    assert not toggle.divides(divided(length=2.51), CLOCK, VDD)


@pytest.mark.parametrize("low, high, passes", [
    (0.119, VDD, True), (0.121, VDD, False), (0.0, 1.081, True), (0.0, 1.079, False)])
def test_q_must_reach_within_a_tenth_of_each_rail(low, high, passes):
    assert bool(toggle.divides(divided(low=low, high=high), CLOCK, VDD)) == passes


def test_ratio_is_tspc_over_kit_whichever_is_faster(monkeypatch):
    for tspc, kit in ((4e9, 3e9), (3e9, 4e9)):
        found = {toggle.TSPC: tspc, toggle.KIT: kit}
        monkeypatch.setattr(toggle, "highest", lambda point, cell, *rest, **named: type(
            "Found", (), {"passing": found[cell]})())
        figures = toggle.compare(None, "a", "b", "c", "/tmp")
        assert figures["tspc_over_kit"] == pytest.approx(tspc / kit)
        assert figures[f"{toggle.TSPC}_ghz"] == pytest.approx(tspc / 1e9)


# a second simulation

PLAIN = """plain divide-by-2 of {cell} at {frequency:.6g} Hz
.lib cornerMOSlv.lib mos_tt
.temp 25
.include {dut}
.include {inverter}
vdd VDD 0 1.2
vss VSS 0 0
vclk CLK 0 pulse(0 1.2 {half} {ramp} {ramp} {width} {period})
xdut D CLK Q VDD VSS {cell}
xback D Q VDD VSS sg13g2_inv_1
xload L Q VDD VSS sg13g2_inv_1
.control
set num_threads=1
tran {step} {stop}
let first = 0
let last = 0
meas tran first when v(q)=0.6 rise=9
meas tran last when v(q)=0.6 rise=73
let periods = (last - first) / {period}
echo "figure periods $&periods"
quit
.endc
.end
"""


def plain_periods(plain_deck, folder, frequency):
    """Clock periods spanned by 64 output periods, from ngspice's own crossing measurements."""
    period = 1 / frequency
    ramp = toggle.SLEW / 0.6
    deck = PLAIN.format(cell=toggle.TSPC, frequency=frequency, dut=sim.netlist(toggle.TSPC),
                        inverter=sim.netlist(flop.INVERTER), half=period / 2, ramp=ramp,
                        width=period / 2 - ramp, period=period, step=period / 50, stop=period * 150)
    return plain_deck(folder, deck)["periods"]


def test_toggle_limit_against_fixed_frequency_runs(tmp_path, plain_deck, extracted):
    """The search's limit at typ, then plain decks 3% below and above it.

    Below, 64 output periods span 128 clock periods; above, they don't, or Q stops crossing and
    a failed measurement leaves both times at 0."""
    extracted(toggle.TSPC, flop.INVERTER)
    point = sim.Point.own("typ", "tt", 1.2, 25)
    found = toggle.highest(point, toggle.TSPC, sim.netlist(toggle.TSPC), sim.netlist(flop.INVERTER),
                           tmp_path / "search").passing
    below = plain_periods(plain_deck, tmp_path / "below", found * 0.97)
    above = plain_periods(plain_deck, tmp_path / "above", found * 1.03)
    assert below == pytest.approx(128, abs=0.5)
    assert abs(above - 128) > 0.5


# figures of the last signoff run

VALUES = "row,where,value,unit,netlist\ntoggle_tspc_ghz,typ,4.1321,GHz,layout\ntoggle_kit_ghz,typ,2.8438,GHz,layout\n"


def test_command_reads_the_spec_table(tmp_path, monkeypatch, capsys):
    from ogee.bench import values
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    monkeypatch.setattr(values, "VALUES", path)
    assert toggle.command(toggle.KIT, ["typ"]) == 0
    assert "2.8438 GHz" in capsys.readouterr().out
    with pytest.raises(values.ValuesError, match="no toggle_tspc_ghz at slow \\(it has typ\\)"):
        toggle.command(toggle.TSPC, ["slow"])


@pytest.mark.parametrize("cell, corner, divider, message", [
    ("og_mux2_2", "typ", True, "not a flop"),
    (toggle.TSPC, "nokit", True, "unknown corner"),
    (toggle.TSPC, "typ", False, "--div2"),
    ("og_msdff_2", "typ", True, "--simulate"),
])
def test_command_refuses_bad_requests(cell, corner, divider, message):
    from ogee.char.corners import CornerError
    with pytest.raises((sim.BenchError, CornerError), match=message):
        toggle.command(cell, [corner], divider=divider)
