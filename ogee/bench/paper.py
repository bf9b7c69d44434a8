"""Section 2 of the TSPC register paper in SG13G2: clock-to-Q at 500 MHz, and the 50 kHz and 10 kHz runs."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ogee.bench import flop, sim
from ogee.bench.sim import number
from ogee.bench.search import Verdict
from ogee.errors import OgeeError

TSPC = "og_tspc_dff_2"
STATIC = "og_msdff_2"
SHORT = {TSPC: "tspc", STATIC: "msdff"}

FREQUENCIES = {"500mhz": 500e6, "50khz": 50e3, "10khz": 10e3}
SLEW = 25e-12
CYCLES = 8
MARGIN = 0.1

# Q must be within MARGIN of its new rail this long after CLK crosses half supply.
SETTLE = 0.5e-9

# output step and largest step, per clock period
POINTS = 1000

# Gear integration, because the trapezoidal rule left Q ringing by up to 50 mV about its rail
# in the 50 kHz and 10 kHz runs, which is numerical and eats into the 10% margin.
OPTIONS = (".option method=gear",)

PROBES = ("v(clk)", "v(d)", "v(q)")


class PaperError(OgeeError):
    pass


# stimulus

def clock(frequency):
    return flop.square(frequency, SLEW)


# Both sources are PWL with every corner written out. As a pulse source, D at 10 kHz lost the
# end of its 42 ps ramp on its third edge, and ngspice stepped 7 ns across it, which left the
# slave latch of og_msdff_2 near mid-supply.
def clock_line(edge, vdd, cycles=CYCLES):
    points = [(0, 0)]
    for cycle in range(cycles):
        points += [(edge.rise(cycle), 0), (edge.rise(cycle) + edge.ramp, vdd),
                   (edge.fall(cycle), vdd), (edge.fall(cycle) + edge.ramp, 0)]
    return flop.pwl("vclk", "CLK", points)


def data_line(edge, vdd, cycles=CYCLES):
    """D sampled as 1, 0, 1, 0 at the rising edges, each D edge centred in a clock-low phase."""
    points = [(0, vdd)]
    for cycle in range(1, cycles):
        start = edge.rise(cycle) - edge.period / 4
        before, after = (vdd, 0) if cycle % 2 else (0, vdd)
        points += [(start, before), (start + edge.ramp, after)]
    return flop.pwl("vd", "D", points)


def testbench(point, cell, path, edge, inverter_path):
    return [*point.models, f".include {path}", f".include {inverter_path}",
            *flop.supplies(point.vdd), clock_line(edge, point.vdd), data_line(edge, point.vdd),
            flop.flop(cell, path), flop.inverter("xload", "LOAD", "Q", inverter_path)]


def transient(edge):
    step = number(edge.period / POINTS)
    return f"{step} {number(edge.rise(CYCLES))} 0 {step}"


# checks on a waveform

def rising_edges(wave, vdd, cycles=CYCLES):
    """Times at which CLK rises through half supply, exactly `cycles` of them."""
    rises = [when for when, sense in wave.crossings("v(clk)", vdd / 2) if sense > 0]
    if len(rises) != cycles:
        raise PaperError(f"{wave.source}: {len(rises)} rising clock edges, {cycles} expected")
    return rises


def level(wave, name, when, vdd, margin=MARGIN):
    """1 or 0 for a signal within `margin` of a rail. Anything between is an error."""
    value = wave.at(name, when)
    if value >= (1 - margin) * vdd:
        return 1
    if value <= margin * vdd:
        return 0
    raise PaperError(f"{wave.source}: {name} is {value:.3f} V at {when * 1e9:.6g} ns, between the rails")


def works(wave, vdd, cycles=CYCLES, settle=SETTLE, margin=MARGIN):
    """Whether Q follows D in every cycle after the first.

    In each of those cycles Q must be within `margin` of the rail of the D sampled at the
    rising clock edge, from `settle` after that edge until the next one or the end of the run."""
    rises = rising_edges(wave, vdd, cycles)
    ends = rises[1:] + [wave.end]
    for cycle in range(1, cycles):
        start, stop = rises[cycle] + settle, ends[cycle]
        if start >= stop:
            raise PaperError(f"{wave.source}: cycle {cycle} ends before Q has {settle * 1e9:.3g} ns to settle")
        sampled = level(wave, "v(d)", rises[cycle], vdd)
        low, high = wave.span("v(q)", start, stop)
        if sampled and low < (1 - margin) * vdd:
            return Verdict(False, f"cycle {cycle}: Q should hold 1 and falls to {low:.3f} V")
        if not sampled and high > margin * vdd:
            return Verdict(False, f"cycle {cycle}: Q should hold 0 and rises to {high:.3f} V")
    return Verdict(True, f"Q follows D in cycles 1 to {cycles - 1}")


def clock_to_q(wave, vdd, cycles=CYCLES):
    """Mean clock-to-Q in s for Q rising and for Q falling, with CLK and Q at half supply.

    Every cycle after the first counts. Q must sit at a rail at the clock edge and then cross
    half supply exactly once, towards the sampled D, before the next edge, or not at all where
    D equals Q."""
    rises = rising_edges(wave, vdd, cycles)
    ends = rises[1:] + [wave.end]
    delays = {1: [], -1: []}
    for cycle in range(1, cycles):
        held = level(wave, "v(q)", rises[cycle], vdd)
        sampled = level(wave, "v(d)", rises[cycle], vdd)
        crossings = wave.crossings("v(q)", vdd / 2, rises[cycle], ends[cycle])
        senses = [sense for _, sense in crossings]
        expected = [] if sampled == held else [1 if sampled else -1]
        if senses != expected:
            raise PaperError(f"{wave.source}: cycle {cycle}: Q crosses half supply going {senses}, "
                             f"expected {expected} (1 up, -1 down)")
        for when, sense in crossings:
            delays[sense].append(when - rises[cycle])
    for sense, name in ((1, "rising"), (-1, "falling")):
        if not delays[sense]:
            raise PaperError(f"{wave.source}: no {name} Q after the first cycle")
    return sum(delays[1]) / len(delays[1]), sum(delays[-1]) / len(delays[-1])


# runs

def trial(point, cell, path, inverter_path, folder, frequency):
    edge = clock(frequency)
    title = f"paper bench, {cell} at {frequency:.6g} Hz, {point.name}"
    return sim.run(folder, title, testbench(point, cell, path, edge, inverter_path), PROBES,
                   transient(edge), OPTIONS)


def figures_of(point, cell, path, inverter_path, folder, report=None):
    """One flop's figures at a point: clock-to-Q at 500 MHz, and whether it worked at each frequency."""
    short = SHORT[cell]
    figures = {}
    for label, frequency in FREQUENCIES.items():
        run_folder = Path(folder) / f"{cell}_{label}"
        wave = trial(point, cell, path, inverter_path, run_folder, frequency)
        verdict = works(wave, point.vdd)
        if report:
            report(f"{cell} {point.name} {label}: {'works' if verdict else 'fails'}, {verdict.reason}")
        figures[f"{short}_works_{label}"] = int(bool(verdict))
        if label != "500mhz":
            continue
        if not verdict:
            raise PaperError(f"{cell} at {point.name} fails at 500 MHz, so it has no clock-to-Q "
                             f"({verdict.reason}, log {run_folder / 'deck.log'})")
        rise, fall = clock_to_q(wave, point.vdd)
        figures[f"{short}_c2q_rise_ps"] = rise * 1e12
        figures[f"{short}_c2q_fall_ps"] = fall * 1e12
    return figures


def measure(point, paths, inverter_path, folder, report=None):
    """Both flops' figures, the two side by side. Every failure is collected and raised together."""
    with ThreadPoolExecutor(max_workers=len(paths)) as pool:
        futures = {cell: pool.submit(figures_of, point, cell, path, inverter_path, folder, report)
                   for cell, path in paths.items()}
    figures, failures = {}, []
    for cell, future in futures.items():
        try:
            figures.update(future.result())
        except OgeeError as error:
            failures.append(f"{cell}: {error}")
    if failures:
        raise PaperError("; ".join(failures))
    return figures


def log(message):
    print(f"paper: {message}", file=sys.stderr, flush=True)


def bench():
    """signoff's paper bench at signoff's corner, on extracted netlists."""
    def run():
        point = sim.Point.from_signoff()
        folder = Path(os.environ["SIGNOFF_DIR"]) / "paper"
        tspc = Path(os.environ["SIGNOFF_NETLIST"])
        if not tspc.is_file():
            raise PaperError(f"{tspc}: signoff's netlist of {TSPC} is missing")
        paths = {TSPC: tspc, STATIC: sim.netlist(STATIC)}
        return measure(point, paths, sim.netlist(flop.INVERTER), folder, log)
    return sim.command("paper", run)


if __name__ == "__main__":
    raise SystemExit(bench())
