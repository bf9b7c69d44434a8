"""Largest excursion of Q and QN at clock edges that must leave the TSPC flop's state alone."""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ogee.bench import flop, sim
from ogee.bench.search import Verdict
from ogee.cells import ROOT
from ogee.errors import OgeeError

CELL = "og_tspc_dff_2"

# Sampled values, one per rising edge. Each value is held for two edges, and D changes in the
# middle of the high phase as in a divider. So a stored 0 meets one falling edge with D still 0
# and one after D has gone back to 1, when X has fallen and nothing holds Y low.
PATTERN = (0, 0, 1, 1, 0, 0)

SHARP = 25e-12

# flat part of each clock phase, ahead of the next ramp
PHASE = 1e-9

# Largest transient step. A 10 ps step read the rising-edge QN droop at typ 0.16% of the
# supply short.
STEP = 2e-12

LIMIT = 10.0

NODES = {"q": "v(q)", "qn": "v(xdut.qn)"}
PROBES = ("v(clk)", "v(d)", "v(q)", "v(xdut.qn)", "v(xdut.y)", "v(xdut.x)")
EDGES = ("rise", "fall")

FOLDER = ROOT / "build" / "bench"


class GlitchError(OgeeError):
    pass


@dataclass(frozen=True)
class Window:
    """From the start of one clock edge to the start of the next, with the value Q must keep."""
    edge: str
    cycle: int
    start: float
    stop: float
    stored: int

    def rail(self, node, vdd):
        high = self.stored if node == "q" else 1 - self.stored
        return vdd * high

    def __str__(self):
        return f"{self.edge} {self.cycle} (Q = {self.stored})"


@dataclass(frozen=True)
class Excursion:
    percent: float
    window: Window


def clock(slew):
    ramp = slew * flop.RAMP_PER_SLEW
    return flop.Clock(2 * (PHASE + ramp), slew, PHASE)


def windows(clock_, pattern=PATTERN):
    """Every falling edge, and every rising edge that samples the value already stored.

    The first rising edge sets the state and has no window."""
    if len(pattern) < 2 or any(value not in (0, 1) for value in pattern):
        raise GlitchError(f"pattern {pattern} must hold two or more values of 0 and 1")
    found = []
    for cycle, value in enumerate(pattern):
        if cycle and value == pattern[cycle - 1]:
            found.append(Window("rise", cycle, clock_.rise(cycle), clock_.fall(cycle), value))
        found.append(Window("fall", cycle, clock_.fall(cycle), clock_.rise(cycle + 1), value))
    return found


def data_line(clock_, vdd, pattern=PATTERN):
    """D as a PWL source, changing between the 50% points of the high phase before each edge."""
    ramp = SHARP * flop.RAMP_PER_SLEW
    points = [(0.0, pattern[0])]
    for cycle in range(1, len(pattern)):
        middle = clock_.rise(cycle - 1) + clock_.ramp / 2 + clock_.period / 4
        points += [(middle - ramp / 2, pattern[cycle - 1]), (middle + ramp / 2, pattern[cycle])]
    return flop.pwl("vd", "D", [(time, vdd * value) for time, value in points])


def stop_time(clock_, pattern=PATTERN):
    return clock_.rise(len(pattern)) + PHASE / 10


def excursion(wave, node, window, vdd):
    """How far a node moves from the rail it holds towards the other rail, in % of the supply.

    A node pushed past its own rail (QN above VDD when Y's rise couples into it) keeps its
    state, so that part counts as no excursion here and is reported by beyond_rail."""
    low, high = _span(wave, node, window)
    moved = vdd - low if window.rail(node, vdd) else high
    return max(0.0, moved / vdd * 100)


def beyond_rail(wave, node, window, vdd):
    """How far a node goes past the rail it holds, in % of the supply."""
    low, high = _span(wave, node, window)
    past = high - vdd if window.rail(node, vdd) else -low
    return max(0.0, past / vdd * 100)


def _span(wave, node, window):
    name = NODES[node]
    low, high = wave.span(name, window.start, window.stop)
    if not (math.isfinite(low) and math.isfinite(high)):
        raise GlitchError(f"{wave.source}: {name} is not finite in window {window}")
    return low, high


def worst(wave, clock_, vdd, pattern=PATTERN, measure=excursion):
    """The largest excursion of each node at each edge kind, keyed as rise_q, fall_qn and so on."""
    if vdd <= 0:
        raise GlitchError(f"supply {vdd} V is not positive")
    for name in NODES.values():
        if not all(math.isfinite(value) for value in wave[name]):
            raise GlitchError(f"{wave.source}: {name} is not finite")
    found = {}
    for window in windows(clock_, pattern):
        for node in NODES:
            key = f"{window.edge}_{node}"
            value = measure(wave, node, window, vdd)
            if key not in found or value > found[key].percent:
                found[key] = Excursion(value, window)
    missing = [f"{edge}_{node}" for edge in EDGES for node in NODES if f"{edge}_{node}" not in found]
    if missing:
        raise GlitchError(f"pattern {pattern} has no window for {', '.join(missing)}")
    return found


def verdict(excursions, limit=LIMIT):
    """Passes when every node stays within `limit` % of its rail in every window."""
    if not excursions:
        raise GlitchError("no excursion measured")
    key, largest = max(excursions.items(), key=lambda item: item[1].percent)
    text = f"{key} {largest.percent:.2f}% at {largest.window}"
    if largest.percent > limit:
        return Verdict(False, f"{text}, over {limit:g}%")
    return Verdict(True, f"largest {text}, within {limit:g}%")


# one run and one point

@dataclass
class Run:
    excursions: dict
    beyond: dict
    wave: object


def trial(point, path, inverter_path, folder, slew, cell=CELL, pattern=PATTERN):
    """The excursions at one clock edge, with the run's waveforms."""
    edge = clock(slew)
    body = [*point.models, f".include {path}", f".include {inverter_path}", *flop.supplies(point.vdd),
            edge.line(point.vdd), data_line(edge, point.vdd, pattern), flop.flop(cell, path),
            flop.inverter("xload", "LOAD", "Q", inverter_path)]
    wave = sim.run(folder, f"glitch bench, {cell} at a {slew * 1e12:.0f} ps clock edge, {point.name}", body,
                   PROBES, f"{sim.number(STEP)} {sim.number(stop_time(edge, pattern))}")
    return Run(worst(wave, edge, point.vdd, pattern), worst(wave, edge, point.vdd, pattern, beyond_rail), wave)


def slews(max_transition):
    return {"sharp": SHARP, "max_transition": max_transition * 1e-9}


def combine(runs):
    """Figures from the runs at each clock edge: each edge's own, the worst of both, and the verdict."""
    combined = {}
    figures = {}
    for name, run in runs.items():
        for key, value in run.excursions.items():
            figures[f"{name}_{key}_pct"] = value.percent
            if key not in combined or value.percent > combined[key].percent:
                combined[key] = value
    if not combined:
        raise GlitchError("no run to combine")
    outcome = verdict(combined)
    figures = {**{f"{key}_pct": value.percent for key, value in combined.items()}, **figures}
    figures["worst_pct"] = max(value.percent for value in combined.values())
    figures["beyond_rail_pct"] = max(value.percent for run in runs.values() for value in run.beyond.values())
    return figures, outcome


def measure(point, path, inverter_path, folder, max_transition, report=None, cell=CELL):
    """Figures in % of the supply at the sharp edge and at CLK's max_transition in ns, and the verdict."""
    folder = Path(folder)
    edges = slews(max_transition)
    with ThreadPoolExecutor(max_workers=len(edges)) as pool:
        futures = {name: pool.submit(trial, point, path, inverter_path, folder / name, slew, cell)
                   for name, slew in edges.items()}
        runs = {name: future.result() for name, future in futures.items()}
    if report:
        for name, run in runs.items():
            report(f"{cell} {point.name} {name} edge: {verdict(run.excursions).reason}")
    figures, outcome = combine(runs)
    figures["max_transition_ns"] = max_transition
    return figures, outcome


# signoff entries

def log(message):
    print(f"glitch: {message}", file=sys.stderr, flush=True)


def bench(arguments=None):
    """signoff's glitch bench at signoff's corner, or with --fast-own at our own fast-cold point."""
    import os

    from ogee.char.clock_slew import FAST_OWN, committed_max_transition

    arguments = sys.argv[1:] if arguments is None else arguments
    if arguments not in ([], ["--fast-own"]):
        log(f"unknown arguments {' '.join(arguments)} (only --fast-own)")
        return 2
    def run():
        if arguments:
            point = sim.Point.own(FAST_OWN.name, FAST_OWN.process, FAST_OWN.vdd, FAST_OWN.temp)
            folder = Path(os.environ.get("SIGNOFF_DIR", FOLDER)) / "glitch_fast_own"
            path = Path(os.environ["SIGNOFF_NETLIST"]) if "SIGNOFF_NETLIST" in os.environ else sim.netlist(CELL)
        else:
            point = sim.Point.from_signoff()
            folder = Path(os.environ["SIGNOFF_DIR"]) / "glitch"
            path = Path(os.environ["SIGNOFF_NETLIST"])
        if not path.is_file():
            raise GlitchError(f"{path}: netlist of {CELL} missing")
        figures, outcome = measure(point, path, sim.netlist(flop.INVERTER), folder, committed_max_transition(),
                                   log)
        log(f"{point.name}: {outcome.reason}")
        return figures
    return sim.command("glitch", run)


if __name__ == "__main__":
    raise SystemExit(bench())
