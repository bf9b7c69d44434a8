import math
import re

import pytest

from ogee.bench import glitch, sim
from ogee.bench.wave import Wave, WaveError
from ogee.char import run
from ogee.char.clock_slew import FAST_OWN, committed_max_transition

VDD = 1.2
CLOCK = glitch.clock(glitch.SHARP)
STEP = 5e-12


# synthetic waveforms

def ideal(pattern=glitch.PATTERN, clock=CLOCK, vdd=VDD, stop=None):
    """Q follows the sampled value a ramp after each rising edge, QN is its complement."""
    stop = glitch.stop_time(clock, pattern) if stop is None else stop
    time = [index * STEP for index in range(int(stop / STEP) + 1)]
    q = []
    for when in time:
        stored = pattern[0]
        for cycle, value in enumerate(pattern):
            if when >= clock.rise(cycle) + clock.ramp:
                stored = value
        q.append(vdd * stored)
    return time, {"v(q)": q, "v(xdut.qn)": [vdd - value for value in q]}


def bump(time, values, centre, height, width=100e-12, top=20e-12):
    """Adds a pulse of `height` volts at `centre`, `width` wide at its base and `top` at its peak."""
    for index, when in enumerate(time):
        distance = abs(when - centre)
        if distance < width / 2:
            values[index] += height * min(1, (width / 2 - distance) / ((width - top) / 2))


def window(edge, cycle, pattern=glitch.PATTERN):
    return next(item for item in glitch.windows(CLOCK, pattern) if (item.edge, item.cycle) == (edge, cycle))


def middle(item):
    return (item.start + item.stop) / 2


def towards_other_rail(item, node, percent):
    """A bump of `percent` of the supply from the node's rail towards the other one."""
    sign = -1 if item.rail(node, VDD) else 1
    return sign * percent / 100 * VDD


def with_bumps(*bumps, pattern=glitch.PATTERN):
    time, signals = ideal(pattern)
    for node, item, height in bumps:
        bump(time, signals[glitch.NODES[node]], middle(item), height)
    return Wave(time, signals)


# windows: which edges are held to the rule

def test_windows_skip_the_first_edge_and_the_edges_that_change_q():
    rises = [item.cycle for item in glitch.windows(CLOCK) if item.edge == "rise"]
    falls = [item.cycle for item in glitch.windows(CLOCK) if item.edge == "fall"]
    assert rises == [1, 3, 5]
    assert falls == [0, 1, 2, 3, 4, 5]
    for item in glitch.windows(CLOCK):
        assert item.stop - item.start == pytest.approx(CLOCK.period / 2)


def test_data_changes_in_the_middle_of_the_high_phase():
    line = glitch.data_line(CLOCK, VDD)
    values = [float(field) for field in re.search(r"pwl\((.*)\)", line).group(1).split()]
    times = values[2::2]
    for cycle in range(1, len(glitch.PATTERN)):
        centre = (times[2 * cycle - 2] + times[2 * cycle - 1]) / 2
        assert centre == pytest.approx(CLOCK.rise(cycle - 1) + CLOCK.ramp / 2 + CLOCK.period / 4)
        assert CLOCK.rise(cycle - 1) + CLOCK.ramp < centre < CLOCK.fall(cycle - 1)


def test_a_clean_run_has_no_excursion():
    found = glitch.worst(Wave(*ideal()), CLOCK, VDD)
    assert set(found) == {"rise_q", "rise_qn", "fall_q", "fall_qn"}
    assert all(value.percent == pytest.approx(0, abs=1e-9) for value in found.values())
    assert glitch.verdict(found)


def test_edges_that_change_q_are_not_counted():
    # Q swings rail to rail at rising edges 2 and 4, and rings by a quarter of the supply after each
    time, signals = ideal()
    for cycle in (2, 4):
        centre = (CLOCK.rise(cycle) + CLOCK.fall(cycle)) / 2
        bump(time, signals["v(q)"], centre, -0.5 * VDD * glitch.PATTERN[cycle] + 0.25 * VDD)
        bump(time, signals["v(xdut.qn)"], centre, 0.5 * VDD * glitch.PATTERN[cycle] - 0.25 * VDD)
    found = glitch.worst(Wave(time, signals), CLOCK, VDD)
    assert max(value.percent for value in found.values()) < 1e-9


def test_an_edge_that_fails_to_change_q_is_caught():
    time, signals = ideal()
    held = [VDD * 0 if CLOCK.rise(2) <= when < CLOCK.rise(3) else value for when, value in zip(time, signals["v(q)"])]
    found = glitch.worst(Wave(time, {"v(q)": held, "v(xdut.qn)": signals["v(xdut.qn)"]}), CLOCK, VDD)
    assert found["fall_q"].percent == pytest.approx(100)
    assert str(found["fall_q"].window) == "fall 2 (Q = 1)"
    assert not glitch.verdict(found)


# the 10% rule, just inside and just past, on each node at each edge

CASES = [("rise", 1, "q"), ("rise", 3, "qn"), ("fall", 1, "qn"), ("fall", 3, "q"), ("fall", 2, "qn")]


@pytest.mark.parametrize("edge, cycle, node", CASES)
@pytest.mark.parametrize("percent, passes", [(9.9, True), (10.1, False)])
def test_ten_percent_of_the_supply(edge, cycle, node, percent, passes):
    item = window(edge, cycle)
    found = glitch.worst(with_bumps((node, item, towards_other_rail(item, node, percent))), CLOCK, VDD)
    assert found[f"{edge}_{node}"].percent == pytest.approx(percent, abs=0.02)
    assert found[f"{edge}_{node}"].window == item
    assert bool(glitch.verdict(found)) is passes


@pytest.mark.parametrize("node", ["q", "qn"])
def test_a_push_past_the_held_rail_is_no_excursion(node):
    item = window("fall", 1)
    outward = -towards_other_rail(item, node, 15)
    wave = with_bumps((node, item, outward))
    assert glitch.worst(wave, CLOCK, VDD)[f"fall_{node}"].percent == pytest.approx(0, abs=1e-9)
    assert glitch.worst(wave, CLOCK, VDD, measure=glitch.beyond_rail)[f"fall_{node}"].percent == pytest.approx(15)


# the worst is picked, whatever the order

@pytest.mark.parametrize("first, second", [(3.0, 7.0), (7.0, 3.0)])
def test_larger_of_two_windows_is_picked(first, second):
    early, late = window("fall", 0), window("fall", 4)
    wave = with_bumps(("qn", early, towards_other_rail(early, "qn", first)),
                      ("qn", late, towards_other_rail(late, "qn", second)))
    found = glitch.worst(wave, CLOCK, VDD)["fall_qn"]
    assert found.percent == pytest.approx(max(first, second), abs=0.02)
    assert found.window == (early if first > second else late)


@pytest.mark.parametrize("inward, outward", [(6.0, 3.0), (3.0, 6.0)])
@pytest.mark.parametrize("edge, cycle, node", [("fall", 1, "qn"), ("fall", 1, "q"), ("rise", 3, "qn")])
def test_droop_and_overshoot_in_one_window_are_kept_apart(inward, outward, edge, cycle, node):
    item = window(edge, cycle)
    time, signals = ideal()
    values = signals[glitch.NODES[node]]
    bump(time, values, middle(item) - 200e-12, towards_other_rail(item, node, inward))
    bump(time, values, middle(item) + 200e-12, -towards_other_rail(item, node, outward))
    wave = Wave(time, signals)
    assert glitch.excursion(wave, node, item, VDD) == pytest.approx(inward, abs=0.02)
    assert glitch.beyond_rail(wave, node, item, VDD) == pytest.approx(outward, abs=0.02)


@pytest.mark.parametrize("rise, fall", [(8.0, 5.0), (5.0, 8.0)])
def test_verdict_names_the_worst_node_and_edge(rise, fall):
    rising, falling = window("rise", 5), window("fall", 3)
    wave = with_bumps(("qn", rising, towards_other_rail(rising, "qn", rise)),
                      ("q", falling, towards_other_rail(falling, "q", fall)))
    outcome = glitch.verdict(glitch.worst(wave, CLOCK, VDD))
    assert outcome
    expected = "rise_qn 8.00% at rise 5 (Q = 0)" if rise > fall else "fall_q 8.00% at fall 3 (Q = 1)"
    assert expected in outcome.reason


@pytest.mark.parametrize("sharp, slow", [(4.0, 6.0), (6.0, 4.0)])
def test_figures_take_the_worse_clock_edge(sharp, slow):
    runs = {}
    for name, percent in (("sharp", sharp), ("max_transition", slow)):
        item = window("fall", 1)
        wave = with_bumps(("qn", item, towards_other_rail(item, "qn", percent)),
                          ("qn", window("fall", 2), towards_other_rail(window("fall", 2), "qn", -percent / 2)))
        runs[name] = glitch.Run(glitch.worst(wave, CLOCK, VDD), glitch.worst(wave, CLOCK, VDD, measure=glitch.beyond_rail),
                                wave)
    figures, outcome = glitch.combine(runs)
    assert figures["fall_qn_pct"] == pytest.approx(max(sharp, slow), abs=0.02)
    assert figures["sharp_fall_qn_pct"] == pytest.approx(sharp, abs=0.02)
    assert figures["max_transition_fall_qn_pct"] == pytest.approx(slow, abs=0.02)
    assert figures["worst_pct"] == figures["fall_qn_pct"]
    assert figures["beyond_rail_pct"] == pytest.approx(max(sharp, slow) / 2, abs=0.02)
    assert outcome


# missing or garbled input

def test_missing_probe_fails():
    time, signals = ideal()
    del signals["v(xdut.qn)"]
    with pytest.raises(WaveError, match=r"no signal v\(xdut\.qn\)"):
        glitch.worst(Wave(time, signals), CLOCK, VDD)


def test_waveform_that_ends_early_fails():
    with pytest.raises(WaveError, match="outside the run"):
        glitch.worst(Wave(*ideal(stop=CLOCK.rise(4))), CLOCK, VDD)


def test_non_finite_value_fails():
    time, signals = ideal()
    signals["v(q)"][len(time) // 2] = math.nan
    with pytest.raises(glitch.GlitchError, match="not finite"):
        glitch.worst(Wave(time, signals), CLOCK, VDD)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("time v(q) v(xdut.qn)\n0 0 1.2\n1e-9 0 garbled\n", "not numeric"),
    ("time v(q)\n0 0\n1e-9 0\n", "columns in the header"),
    ("time v(q) v(xdut.qn)\n0 0 1.2\n1e-9 0\n", "fields"),
])
def test_garbled_or_empty_waveform_file_fails(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(WaveError, match=message):
        Wave.read(path, ("v(q)", "v(xdut.qn)"))


@pytest.mark.parametrize("pattern", [(0, 1, 0, 1), (1, 0, 1, 0, 1)])
def test_pattern_without_a_held_rising_edge_fails(pattern):
    clock = glitch.clock(glitch.SHARP)
    with pytest.raises(glitch.GlitchError, match="no window for rise_q, rise_qn"):
        glitch.worst(Wave(*ideal(pattern, clock)), clock, VDD, pattern)


@pytest.mark.parametrize("pattern", [(0,), (0, 2, 0), ()])
def test_bad_pattern_fails(pattern):
    with pytest.raises(glitch.GlitchError, match="must hold"):
        glitch.windows(CLOCK, pattern)


def test_nothing_measured_fails():
    with pytest.raises(glitch.GlitchError, match="no excursion"):
        glitch.verdict({})
    with pytest.raises(glitch.GlitchError, match="no run"):
        glitch.combine({})


def test_bench_refuses_unknown_arguments_and_missing_environment(monkeypatch, capsys):
    assert glitch.bench(["--fast"]) == 2
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert glitch.bench([]) == 2
    assert "no SIGNOFF_HEADER" in capsys.readouterr().err


def test_bench_names_a_missing_netlist(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    assert glitch.bench(["--fast-own"]) == 1
    assert "absent.spice: netlist of og_tspc_dff_2 missing" in capsys.readouterr().err


# simulated: the bench at typ, and the falling-edge droop against a hand calculation

@pytest.fixture(scope="module")
def netlists(built):
    built(glitch.CELL)
    folder = run.extract([glitch.CELL, "sg13g2_inv_1"])
    return folder / f"{glitch.CELL}.spice", folder / "sg13g2_inv_1.spice"


def test_bench_at_typ(tmp_path, netlists):
    point = sim.Point.own("typ", "tt", 1.2, 25)
    figures, outcome = glitch.measure(point, *netlists, tmp_path, committed_max_transition())
    four = [figures[f"{edge}_{node}_pct"] for edge in glitch.EDGES for node in glitch.NODES]
    assert figures["worst_pct"] == max(four)
    assert all(figures[f"{edge}_q_pct"] < 2 for edge in glitch.EDGES)
    for name in ("sharp", "max_transition"):
        deck = (tmp_path / name / "deck.sp").read_text().splitlines()
        assert deck[0].startswith("glitch bench, og_tspc_dff_2")
        assert "xload LOAD Q VDD VSS sg13g2_inv_1" in deck
    assert bool(outcome) is (figures["worst_pct"] <= glitch.LIMIT)


def stage_three(path):
    """The stage-three stack (Y over CLK) and pull-up on qn, as device lines of the extracted cell."""
    devices = [line.split() for line in path.read_text().splitlines() if line[:1] in ("X", "x")]
    try:
        top = next(words for words in devices if "nmos" in words[5] and words[2] == "y" and "qn" in (words[1], words[3]))
        middle = top[3] if top[1] == "qn" else top[1]
        bottom = next(words for words in devices
                      if "nmos" in words[5] and words[2] == "CLK" and middle in (words[1], words[3]))
        pull_up = next(words for words in devices if "pmos" in words[5] and words[2] == "y" and "qn" in (words[1], words[3]))
    except StopIteration:
        raise AssertionError(f"{path}: no stage-three stack on qn") from None
    return top, bottom, pull_up, middle


def place(words, name, nets):
    return " ".join([name, *(nets.get(net, net) for net in words[1:5]), *words[5:]])


def thresholds(point, path, folder, plain_deck):
    """Vtn of the clocked NMOS and |Vtp| of the pull-up, biased near where each one switches."""
    top, bottom, pull_up, middle = stage_three(path)
    deck = "\n".join([
        "stage-three thresholds", *point.models,
        f"vvdd VDD 0 {point.vdd}", "vvss VSS 0 0", f"vqn QN 0 {point.vdd}", f"vy Y 0 {point.vdd - 0.4}", "vclk CLK 0 0.4",
        place(top, "xtop", {"qn": "QN", "y": "Y", middle: "MID"}), place(bottom, "xbottom", {middle: "MID"}),
        place(pull_up, "xup", {"qn": "QN", "y": "Y"}),
        ".control", "set num_threads=1", "op",
        "echo figure vtn $&@n.xbottom.nsg13_lv_nmos[vth]", "echo figure vtp $&@n.xup.nsg13_lv_pmos[vth]",
        "quit", ".endc", ".end", ""])
    values = plain_deck(folder, deck)
    return values["vtn"], abs(values["vtp"])


def stack_current(point, path, samples, folder, plain_deck):
    """Stack current in A at each (clk, y, qn) sample, from DC operating points."""
    top, bottom, _, middle = stage_three(path)
    lines = ["stage-three stack current", *point.models, f"vvdd VDD 0 {point.vdd}", "vvss VSS 0 0",
             "vqn QN 0 0", "vy Y 0 0", "vclk CLK 0 0",
             place(top, "xtop", {"qn": "QN", "y": "Y", middle: "MID"}), place(bottom, "xbottom", {middle: "MID"}),
             ".control", "set num_threads=1"]
    for index, (clock, y, qn) in enumerate(samples):
        lines += [f"alter vclk dc = {clock}", f"alter vy dc = {y}", f"alter vqn dc = {qn}", "op",
                  "let drawn = -i(vqn)", f"echo figure i{index} $&drawn", "destroy all"]
    values = plain_deck(folder, "\n".join(lines + ["quit", ".endc", ".end", ""]))
    return [values[f"i{index}"] for index in range(len(samples))]


def node_capacitance(point, path, inverter, folder, plain_deck, swing=0.1):
    """Charge over swing of qn with the flop holding QN high and CLK low, Q loaded as in the bench."""
    ports = " ".join(sim.ports(path, glitch.CELL))
    cell = path.read_text().replace(f".subckt {glitch.CELL} {ports}", f".subckt glitch_probe {ports} qn y")
    cell = cell.replace(f".ends {glitch.CELL}", ".ends glitch_probe")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "probe.spice").write_text(cell)
    vdd = point.vdd
    deck = "\n".join([
        "qn charge over swing", *point.models, ".include probe.spice", f".include {inverter}",
        f"vvdd VDD 0 {vdd}", "vvss VSS 0 0", "vclk CLK 0 0", f"vd D 0 {vdd}", f"vy Y 0 {vdd}",
        f"vqn QN 0 pwl(0 {vdd} 1n {vdd} 2n {vdd - swing} 3n {vdd - swing})",
        "xdut D CLK Q VDD VSS QN Y glitch_probe", "xload LOAD Q VDD VSS sg13g2_inv_1",
        ".control", "set num_threads=1", "tran 1p 3n", "let drawn = -i(vqn)",
        "meas tran charge integ drawn from=0.9n to=2.1n", f"let capacitance = -charge / {swing}",
        "echo figure capacitance $&capacitance", "quit", ".endc", ".end", ""])
    return plain_deck(folder, deck)["capacitance"]


# The hand figure counts the charge that the stack draws while QN floats, from the moment Y
# passes VDD - |Vtp| (the pull-up is off) until CLK falls below Vtn, over the capacitance of qn.
# It leaves out Y's rise coupling into qn and the drain while the pull-up is still fading, which
# act in opposite senses.
HAND_TOLERANCE = 0.4
SAMPLES = 20


def hand_droop(point, path, inverter, wave, slew, folder, plain_deck):
    """Droop in V of a high QN at falling edge 1, where D has gone back to 1 while CLK was high."""
    clock = glitch.clock(slew)
    item = next(item for item in glitch.windows(clock) if (item.edge, item.cycle) == ("fall", 1))
    vtn, vtp = thresholds(point, path, folder / "thresholds", plain_deck)
    search = item.start + clock.ramp + glitch.PHASE / 2
    released = [when for when, sense in wave.crossings("v(xdut.y)", point.vdd - vtp, item.start, search) if sense > 0]
    cut = [when for when, sense in wave.crossings("v(clk)", vtn, item.start, search) if sense < 0]
    assert released and cut, "Y never released qn, or CLK never fell past Vtn"
    start, stop = released[0], cut[0]
    if stop <= start:
        return 0.0, {"window_ps": 0.0}
    droop, parts = window_droop(point, path, inverter, wave, start, stop, folder, plain_deck)
    return droop, {"vtn": vtn, "vtp": vtp, **parts}


def window_droop(point, path, inverter, wave, start, stop, folder, plain_deck):
    """Mean stack current over the window at the bench's voltages, times the window, over qn's capacitance."""
    times = [start + (stop - start) * (index + 0.5) / SAMPLES for index in range(SAMPLES)]
    samples = [(wave.at("v(clk)", when), wave.at("v(xdut.y)", when), wave.at("v(xdut.qn)", when)) for when in times]
    current = sum(stack_current(point, path, samples, folder / "stack", plain_deck)) / SAMPLES
    capacitance = node_capacitance(point, path, inverter, folder / "capacitance", plain_deck)
    droop = current * (stop - start) / capacitance
    return droop, {"window_ps": (stop - start) * 1e12, "current_ua": current * 1e6,
                   "capacitance_ff": capacitance * 1e15, "droop_mv": droop * 1e3}


FAST = sim.Point.own(FAST_OWN.name, FAST_OWN.process, FAST_OWN.vdd, FAST_OWN.temp)


def test_falling_edge_droop_against_the_hand_figure(tmp_path, netlists, plain_deck):
    # At CLK's max_transition the droop hardly shows at any point, so the comparison runs at twice
    # that edge, which is where the clock slew search puts the fast point's tolerance.
    slew = 2 * committed_max_transition() * 1e-9
    path, inverter = netlists
    result = glitch.trial(FAST, path, inverter, tmp_path / "bench", slew)
    assert str(result.excursions["fall_qn"].window) == "fall 1 (Q = 0)"
    simulated = result.excursions["fall_qn"].percent / 100 * FAST.vdd
    hand, parts = hand_droop(FAST, path, inverter, result.wave, slew, tmp_path / "hand", plain_deck)
    assert abs(hand - simulated) <= HAND_TOLERANCE * simulated, (
        f"hand droop {hand * 1e3:.1f} mV against the bench's {simulated * 1e3:.1f} mV ({parts})")


def test_no_falling_edge_droop_at_max_transition(tmp_path, netlists, plain_deck):
    slew = committed_max_transition() * 1e-9
    path, inverter = netlists
    result = glitch.trial(FAST, path, inverter, tmp_path / "bench", slew)
    hand, parts = hand_droop(FAST, path, inverter, result.wave, slew, tmp_path / "hand", plain_deck)
    simulated = result.excursions["fall_qn"].percent / 100 * FAST.vdd
    # Both stay within 1% of the supply, where a ratio means nothing.
    assert hand < 0.01 * FAST.vdd and simulated < 0.01 * FAST.vdd, (
        f"hand droop {hand * 1e3:.1f} mV, the bench's falling-edge figure {simulated * 1e3:.1f} mV ({parts})")


# At the rising edge a high QN loses charge while both stack transistors conduct: from CLK
# passing Vtn until Y, discharged by stage two, falls below Vtn. The hand figure leaves out the
# pull-up, which turns on once Y is below VDD - |Vtp| and gives back part of the charge, so it
# reads high (158 against 121 mV on the landed sizes).
TYP = sim.Point.own("typ", "tt", 1.2, 25)


def hand_rising_droop(point, path, inverter, wave, slew, folder, plain_deck):
    """Droop in V of a high QN at rising edge 1, which samples 0 again."""
    clock = glitch.clock(slew)
    item = next(item for item in glitch.windows(clock) if (item.edge, item.cycle) == ("rise", 1))
    vtn, _ = thresholds(point, path, folder / "thresholds", plain_deck)
    opened = [when for when, sense in wave.crossings("v(clk)", vtn, item.start, item.stop) if sense > 0]
    assert opened, "CLK never rose past Vtn"
    closed = [when for when, sense in wave.crossings("v(xdut.y)", vtn, opened[0], item.stop) if sense < 0]
    assert closed, "Y never fell below Vtn"
    droop, parts = window_droop(point, path, inverter, wave, opened[0], closed[0], folder, plain_deck)
    return droop, {"vtn": vtn, **parts}


def test_rising_edge_droop_against_the_hand_figure(tmp_path, netlists, plain_deck):
    # typ at CLK's max_transition is where the glitch bench finds the rising-edge droop largest
    slew = committed_max_transition() * 1e-9
    path, inverter = netlists
    result = glitch.trial(TYP, path, inverter, tmp_path / "bench", slew)
    assert str(result.excursions["rise_qn"].window) == "rise 1 (Q = 0)"
    simulated = result.excursions["rise_qn"].percent / 100 * TYP.vdd
    hand, parts = hand_rising_droop(TYP, path, inverter, result.wave, slew, tmp_path / "hand", plain_deck)
    assert abs(hand - simulated) <= HAND_TOLERANCE * simulated, (
        f"hand droop {hand * 1e3:.1f} mV against the bench's {simulated * 1e3:.1f} mV ({parts})")
