"""The paper bench: its checks on drawn waveforms, the 125 C runs of finding 3, and second opinions."""

import os
import re
import shutil
from pathlib import Path

import pytest

from ogee import liberty
from ogee.bench import flop, hold_floor, paper, sim
from ogee.bench.wave import Wave, WaveError
from ogee.char import engine, run
from ogee.char.corners import Corner

ROOT = Path(__file__).resolve().parent.parent
needs_tools = pytest.mark.skipif(not (shutil.which("ngspice") and shutil.which("signoff")),
                                 reason="ngspice or signoff is not on PATH")

VDD = 1.2
EDGE = paper.clock(500e6)
Q_RAMP = 20e-12


# drawn waveforms

def interpolate(points, when):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= when <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (when - t0) / (t1 - t0)
    return points[-1][1]


def drawn(rise=40e-12, fall=70e-12, cycles=paper.CYCLES, invert=False, first=None, dip=None,
          data_offset=None):
    """CLK, D and Q of a flop at 500 MHz, drawn as straight segments.

    Q crosses half supply `rise` or `fall` after CLK does. invert makes Q follow !D, first
    holds Q at that value through cycle 0, dip=(cycle, volts) pulls Q to a level in a 40 ps spike in
    the middle of a cycle, and data_offset moves every D edge to that time after a rising edge."""
    ramp, period = EDGE.ramp, EDGE.period
    clock = [(0, 0)]
    data = [(0, VDD)]
    output = [(0, 0)]
    q = 0
    for cycle in range(cycles):
        clock += [(EDGE.rise(cycle), 0), (EDGE.rise(cycle) + ramp, VDD),
                  (EDGE.fall(cycle), VDD), (EDGE.fall(cycle) + ramp, 0)]
        if cycle:
            start = EDGE.rise(cycle) + (data_offset if data_offset is not None else -period / 4)
            data += [(start, data[-1][1]), (start + ramp, VDD * (1 - cycle % 2))]
        sampled = 1 - cycle % 2
        target = (1 - sampled if invert else sampled) * VDD
        if cycle == 0 and first is not None:
            target = first
        middle = EDGE.rise(cycle) + ramp / 2 + (rise if target > q else fall)
        if target != q:
            output += [(middle - Q_RAMP / 2, q), (middle + Q_RAMP / 2, target)]
        q = target
        if dip and dip[0] == cycle:
            centre = EDGE.rise(cycle) + period / 2
            output += [(centre - Q_RAMP, q), (centre, dip[1]), (centre + Q_RAMP, q)]
    stop = EDGE.rise(cycles)
    times = sorted({when for points in (clock, data, output) for when, _ in points} | {stop})
    times = [when for when in times if when <= stop]
    signals = {name: [interpolate(points, when) for when in times]
               for name, points in (("v(clk)", clock), ("v(d)", data), ("v(q)", output))}
    return Wave(times, signals, "drawn")


def test_a_flop_that_follows_d_works():
    verdict = paper.works(drawn(), VDD)
    assert verdict, verdict.reason


def test_the_first_cycle_is_not_judged():
    assert paper.works(drawn(first=0.0), VDD)


@pytest.mark.parametrize("cycle, level, passes", [
    (2, 0.9 * VDD + 0.001, True), (2, 0.9 * VDD - 0.001, False),
    (3, 0.1 * VDD - 0.001, True), (3, 0.1 * VDD + 0.001, False)])
def test_q_within_a_tenth_of_its_rail(cycle, level, passes):
    verdict = paper.works(drawn(dip=(cycle, level)), VDD)
    assert bool(verdict) == passes
    if not passes:
        assert verdict.reason.startswith(f"cycle {cycle}:")


def test_q_must_settle_within_the_settle_time():
    # the Q ramp ends 10 ps after its midpoint
    assert paper.works(drawn(rise=paper.SETTLE - Q_RAMP, fall=paper.SETTLE - Q_RAMP), VDD)
    assert not paper.works(drawn(rise=paper.SETTLE, fall=40e-12), VDD)
    assert not paper.works(drawn(rise=40e-12, fall=paper.SETTLE), VDD)


def test_q_following_not_d_fails_both_checks():
    wave = drawn(invert=True)
    assert not paper.works(wave, VDD)
    with pytest.raises(paper.PaperError, match="crosses half supply"):
        paper.clock_to_q(wave, VDD)


@pytest.mark.parametrize("rise, fall", [(40e-12, 70e-12), (70e-12, 40e-12)])
def test_clock_to_q_keeps_rise_and_fall_apart(rise, fall):
    measured = paper.clock_to_q(drawn(rise=rise, fall=fall), VDD)
    assert measured == pytest.approx((rise, fall), abs=0.01e-12)


# missing and garbled input

def test_a_missing_probe_fails():
    wave = drawn()
    del wave.signals["v(q)"]
    with pytest.raises(WaveError, match="no signal v\\(q\\)"):
        paper.works(wave, VDD)
    with pytest.raises(WaveError, match="no signal v\\(q\\)"):
        paper.clock_to_q(wave, VDD)


def test_a_short_run_fails():
    wave = drawn(cycles=paper.CYCLES - 1)
    with pytest.raises(paper.PaperError, match="7 rising clock edges, 8 expected"):
        paper.works(wave, VDD)
    with pytest.raises(paper.PaperError, match="7 rising clock edges"):
        paper.clock_to_q(wave, VDD)


def test_d_moving_at_the_clock_edge_fails():
    wave = drawn(data_offset=0.0)
    with pytest.raises(paper.PaperError, match="v\\(d\\) is .* between the rails"):
        paper.works(wave, VDD)


def test_a_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(clk) v(d) v(q)\n0 0 1.2 0\n1e-9 0.6 1.2 nonsense\n")
    with pytest.raises(WaveError, match="line 3 is not numeric"):
        Wave.read(path, paper.PROBES)


def test_no_clock_to_q_without_a_working_flop_at_500mhz(monkeypatch, tmp_path):
    monkeypatch.setattr(paper, "trial", lambda *arguments: drawn(invert=True))
    point = sim.Point.own("typ", "tt", VDD, 25)
    with pytest.raises(paper.PaperError, match="fails at 500 MHz, so it has no clock-to-Q"):
        paper.figures_of(point, paper.TSPC, "dut", "inverter", tmp_path)


# stimulus

def corners(line):
    numbers = [float(word) for word in re.search(r"pwl\((.*)\)", line).group(1).split()]
    return list(zip(numbers[0::2], numbers[1::2]))


@pytest.mark.parametrize("frequency", paper.FREQUENCIES.values())
def test_d_is_sampled_as_1_0_1_0_and_moves_in_the_middle_of_clock_low(frequency):
    edge = paper.clock(frequency)
    clock = corners(paper.clock_line(edge, VDD))
    data = corners(paper.data_line(edge, VDD))
    for cycle in range(paper.CYCLES):
        middle = edge.rise(cycle) + edge.ramp / 2
        assert interpolate(data, middle) == (VDD if cycle % 2 == 0 else 0)
        assert interpolate(clock, middle) == pytest.approx(VDD / 2)
    for cycle in range(1, paper.CYCLES):
        low_middle = (edge.fall(cycle - 1) + edge.rise(cycle)) / 2 + edge.ramp / 2
        assert interpolate(data, low_middle) == pytest.approx(VDD / 2)
    # 20% to 80% clock edge of 25 ps
    start = edge.rise(3)
    assert edge.ramp * 0.6 == pytest.approx(25e-12)
    assert interpolate(clock, start + 0.2 * edge.ramp) == pytest.approx(0.2 * VDD)


# simulations

SLOW = sim.Point.own("slow", "ss", 1.08, 125)


@pytest.fixture(scope="module")
def netlists(built):
    for cell in (paper.TSPC, paper.STATIC):
        built(cell)
    return run.extract([paper.TSPC, paper.STATIC, flop.INVERTER])


@needs_tools
def test_tspc_at_10khz_and_125c_finishes_and_loses_a_held_one(tmp_path, netlists):
    """The bench's own 10 kHz run of og_tspc_dff_2 at the slow corner, with its own settings.

    It finishes. The flop loses its state: in every cycle that samples 1, QN floats while CLK
    is low, leaks up, and Q falls about 17.7 us into the 50 us low phase, before D moves.
    The zeros are held."""
    edge = paper.clock(10e3)
    wave = paper.trial(SLOW, paper.TSPC, netlists / f"{paper.TSPC}.spice",
                       netlists / f"{flop.INVERTER}.spice", tmp_path / "run", 10e3)
    verdict = paper.works(wave, SLOW.vdd)
    assert not verdict
    assert verdict.reason.startswith("cycle 2: Q should hold 1 and falls to")

    falls = [when for when, sense in wave.crossings("v(q)", SLOW.vdd / 2) if sense < 0]
    assert len(falls) == paper.CYCLES // 2
    for index, when in enumerate(falls):
        low_phase_start = edge.fall(2 * index) + edge.ramp / 2
        assert when - low_phase_start == pytest.approx(17.7e-6, rel=0.1)
    for cycle in range(1, paper.CYCLES, 2):
        stop = min(edge.rise(cycle + 1), wave.end)
        assert wave.span("v(q)", edge.rise(cycle) + paper.SETTLE, stop)[1] < 0.1 * SLOW.vdd


def aborting_divider(folder, options):
    """The divide-by-2 that stops with "timestep too small" on q: og_tspc_dff_2 at mos_ss, 1.08 V
    and 125 C, a 10 kHz clock with CLK's max_transition, 10 periods at a step of a thousandth.

    Before the sizing study the same run stopped on xdut.x, with 0.54 ns edges."""
    period = 1e-4
    edge = flop.Clock(period, hold_floor.max_transition(), period / 2)
    body = flop.divider(SLOW, paper.TSPC, sim.netlist(paper.TSPC), edge, sim.netlist(flop.INVERTER))
    return sim.run(folder, "divide-by-2 of og_tspc_dff_2 at 10 kHz, slow corner", body, ("v(clk)", "v(q)"),
                   f"{sim.number(period / 1000)} {sim.number(10 * period)}", options)


@needs_tools
@pytest.mark.parametrize("options", [(), (".option method=gear",), (".option method=gear rshunt=1e15",)],
                         ids=["default", "gear", "gear_rshunt"])
def test_the_free_running_divider_at_125c_aborts_and_names_its_log(tmp_path, netlists, options):
    folder = tmp_path / "divider"
    with pytest.raises(sim.SolverAbort, match="(?i)timestep too small") as aborted:
        aborting_divider(folder, options)
    message = str(aborted.value)
    assert 'trouble with node "q"' in message
    assert f"deck {folder / 'deck.sp'}" in message and f"log {folder / 'deck.log'}" in message


def signoff_environment(monkeypatch, folder, corner, process, vdd, temp):
    header = folder / "header.spice"
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    header.parent.mkdir(parents=True, exist_ok=True)
    header.write_text(f"* {corner}\n.lib {models / 'cornerMOSlv.lib'} mos_{process}\n.temp {temp}\n")
    for name, value in (("SIGNOFF_DIR", folder), ("SIGNOFF_HEADER", header), ("SIGNOFF_CORNER", corner),
                        ("SIGNOFF_VDD", vdd), ("SIGNOFF_TEMP", temp),
                        ("SIGNOFF_NETLIST", sim.EXTRACTED / f"{paper.TSPC}.spice")):
        monkeypatch.setenv(name, str(value))


def test_bench_without_its_netlist_or_environment_fails(tmp_path, monkeypatch, capsys):
    signoff_environment(monkeypatch, tmp_path, "typ", "tt", 1.2, 25)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "gone.spice"))
    assert paper.bench() == 1
    assert "gone.spice: signoff's netlist of og_tspc_dff_2 is missing" in capsys.readouterr().err
    monkeypatch.delenv("SIGNOFF_DIR")
    assert paper.bench() == 2
    assert "has no SIGNOFF_DIR" in capsys.readouterr().err


@needs_tools
def test_an_aborted_run_fails_the_bench_with_its_log(tmp_path, netlists, monkeypatch, capsys):
    signoff_environment(monkeypatch, tmp_path, "slow", "ss", 1.08, 125)
    monkeypatch.setattr(paper, "trial", lambda point, cell, path, inverter, folder, frequency:
                        aborting_divider(folder, ()))
    assert paper.bench() == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert re.search(r"(?i)timestep too small.*log \S*og_tspc_dff_2_500mhz/deck\.log", output.err)


# second opinions on clock-to-Q at typ

PLAIN = """plain clock-to-Q of og_tspc_dff_2 at 500 MHz, typical corner
.lib cornerMOSlv.lib mos_tt
.temp 25
.include {dut}
.include {inverter}
vdd VDD 0 1.2
vss VSS 0 0
vclk CLK 0 pulse(0 1.2 1n {ramp} {ramp} {width} 2n)
vd D 0 pulse(0 1.2 0.5n {ramp} {ramp} {data_width} 4n)
xdut D CLK Q VDD VSS og_tspc_dff_2
xload L Q VDD VSS sg13g2_inv_1
.control
set num_threads=1
tran 1p 12n
meas tran rise trig v(clk) val=0.6 td=4.5n rise=1 targ v(q) val=0.6 td=4.5n rise=1
meas tran fall trig v(clk) val=0.6 td=6.5n rise=1 targ v(q) val=0.6 td=6.5n fall=1
echo "figure rise $&rise"
echo "figure fall $&fall"
quit
.endc
.end
"""


@needs_tools
def test_bench_at_typ_against_a_plain_deck_and_the_liberty(tmp_path, netlists, monkeypatch, capsys, plain_deck):
    """The printed figures at typ, then the TSPC clock-to-Q held to two other sources.

    A plain deck with its own pulse sources and meas lines must agree within 2%, and the
    committed typical Liberty, read at 25 ps and the kit inverter's input capacitance, within 5%.
    Rise and fall differ by about 20% at typ, so a swapped edge fails both."""
    signoff_environment(monkeypatch, tmp_path / "bench", "typ", "tt", 1.2, 25)
    assert paper.bench() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    names = [f"{short}_{figure}" for short in ("tspc", "msdff")
             for figure in ("works_500mhz", "c2q_rise_ps", "c2q_fall_ps", "works_50khz", "works_10khz")]
    assert sorted(printed) == sorted(names)
    assert all(printed[name] == "1" for name in names if "works" in name)
    rise, fall = float(printed["tspc_c2q_rise_ps"]), float(printed["tspc_c2q_fall_ps"])

    ramp = paper.SLEW / 0.6
    deck = PLAIN.format(dut=netlists / f"{paper.TSPC}.spice", inverter=netlists / f"{flop.INVERTER}.spice",
                        ramp=ramp, width=1e-9 - ramp, data_width=2e-9 - ramp)
    plain = plain_deck(tmp_path / "plain", deck)
    assert rise == pytest.approx(plain["rise"] * 1e12, rel=0.02)
    assert fall == pytest.approx(plain["fall"] * 1e12, rel=0.02)

    typ = Corner("typ", "tt", 1.2, 25)
    ours = liberty.read(ROOT / "lib" / typ.liberty_name)
    kit = liberty.read(engine.kit_liberty(typ, Path(os.environ["PDK_ROOT"])))
    load = float(liberty.pin(liberty.cell(kit, flop.INVERTER), "A").attribute("capacitance"))
    arc = liberty.timings(liberty.pin(liberty.cell(ours, paper.TSPC), "Q"), related_pin="CLK", type="rising_edge")[0]
    for measured, kind in ((rise, "cell_rise"), (fall, "cell_fall")):
        table = liberty.table(ours, arc, kind)
        assert measured == pytest.approx(engine.interpolate(table, paper.SLEW * 1e9, load) * 1e3, rel=0.05)
