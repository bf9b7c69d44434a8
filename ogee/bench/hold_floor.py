"""Lowest clock at which the TSPC flop's floating nodes still hold, in the divide-by-2 and with driven data."""

import argparse
import csv
import json
import math
import os
import sys
import threading
import tomllib
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from ogee.bench import flop, search, sim
from ogee.cells import CELLS as CELL_SET, ROOT, drawn
from ogee.errors import OgeeError

CELL = "og_tspc_dff_2"
PATTERNS = ("divider", "pattern")

SETTLE_CYCLES = 2
CHECKED_CYCLES = 8
MARGIN = 0.1

# Sampled data of the pattern, repeated. D changes in the middle of the clock-low phase
# ahead of the edge that samples it.
DATA = (1, 0)
DATA_EDGE = 100e-12

# Clock frequencies in Hz, down from a point every corner passes, half an octave apart
START = 200e6
STOP = 1.0
PER_OCTAVE = 2
STEPS = 5

# The tran step caps the step at a fiftieth of the period. Each clock and data edge is a
# PWL of PARTS pieces, whose corners are breakpoints, so the solver steps finely through the
# edges while a slow run still takes few points. With the pulse source's two corners a 1 MHz
# run stepped 0.3 ns through the 0.9 ns ramp and read X 0.1 V low after the rising edge.
POINTS = 50
PARTS = 10

FOLDER = ROOT / "build" / "bench" / "hold_floor"
REPORT = ROOT / "build" / "signoff" / "ogee" / "report.json"
CONFIG = ROOT / "signoff" / "ogee.toml"
# extracted netlists of the command, signoff's folder unless set
EXTRACTED = None

# TSPC flops with D, CLK and Q, any reset held inactive
CELLS = ("og_tspc_dff_2", "og_tspc_dff_4", "og_tspc_dffr_2")

# signoff's extra point at the typical corner, and our own point beside signoff's corners,
# where the kit's models leak most
HOT = (1.32, 125.0)
FAST_HOT = ("fast_hot", "ff", 1.32, 125.0)

# A span is judged from this long after its clock and gate have settled. The edge still couples
# charge into the node for a few hundred ps (Y moved 0.1 V in the first 0.4 ns of a span at the
# slow corner), and that charge belongs to the edge loss, not to leakage.
EDGE_SETTLE = 1e-9

PROBES = ("v(clk)", "v(d)", "v(q)", "v(xdut.x)", "v(xdut.y)", "v(xdut.qn)")

# Each dynamic node floats while the clock and one other signal sit at settled levels.
FLOATING = {
    "v(xdut.x)": ("high", "v(d)", "low"),
    "v(xdut.y)": ("high", "v(xdut.x)", "low"),
    "v(xdut.qn)": ("low", "v(xdut.y)", "high"),
}
NODE_NAMES = {"v(xdut.x)": "X", "v(xdut.y)": "Y", "v(xdut.qn)": "QN"}


class HoldFloorError(OgeeError):
    pass


@dataclass
class Verdict(search.Verdict):
    afloat: float = math.inf
    start_loss: float = 0.0
    start_where: str = ""


@dataclass(frozen=True)
class Paths:
    cell: Path
    inverter: Path


def clock(frequency, slew):
    return flop.square(frequency, slew)


def max_transition():
    """CLK's committed max_transition in s, 20% to 80%."""
    from ogee.char.clock_slew import committed_max_transition
    return committed_max_transition() * 1e-9


# checks on a waveform

def _level(value, vdd, margin):
    """0 or 1 for a value within margin of VSS or VDD, else None. Past a rail counts as at it."""
    if value <= margin * vdd:
        return 0
    if value >= (1 - margin) * vdd:
        return 1
    return None


def _rail_name(level):
    return "VDD" if level else "VSS"


def _towards_other_rail(low, high, level):
    """Of a span's two ends, the one nearer the other rail."""
    return high if level == 0 else low


def windows(wave, node, vdd, start, stop, margin=MARGIN):
    """Spans in which a node floats that begin from start up to stop, from the settled levels of CLK and its gate.

    A span runs from EDGE_SETTLE after the first time point at which CLK and the other signal
    both sit within `margin` of the rails that leave the node floating, to the last such point,
    so clock ramps are left out. A span that began before start, or is shorter than
    EDGE_SETTLE, is left out too."""
    clock_level, other, other_level = FLOATING[node]
    wanted = {"high": 1, "low": 0}
    clocks, others = wave["v(clk)"], wave[other]
    spans = []
    first = last = None
    for index, when in enumerate(wave.time):
        inside = (_level(clocks[index], vdd, margin) == wanted[clock_level]
                  and _level(others[index], vdd, margin) == wanted[other_level])
        if inside:
            if first is None:
                first = when
            last = when
        elif first is not None:
            spans.append((first, last))
            first = None
    if first is not None:
        spans.append((first, last))
    return [(first + EDGE_SETTLE, last) for first, last in spans
            if start <= first < stop and last - first > EDGE_SETTLE]


def holds(wave, node, vdd, start, stop, margin=MARGIN):
    """Whether a node stays within `margin` of the supply of where it started in each floating span.

    The rail that a span holds is the one nearer its first value, and a first value past that
    rail counts as at it. Charge that the node loses at the clock edge before it floats is not
    leakage, so it is reported by start_loss and not judged here. A failing verdict carries how
    long the node had floated when it had moved too far."""
    name = NODE_NAMES.get(node, node)
    spans = windows(wave, node, vdd, start, stop, margin)
    for first, last in spans:
        begin = wave.at(node, first)
        level = 1 if begin >= vdd / 2 else 0
        held = min(begin, vdd) if level else max(begin, 0.0)
        worst = _towards_other_rail(*wave.span(node, first, last), level)
        if (held - worst if level else worst - held) > margin * vdd:
            limit = held - margin * vdd if level else held + margin * vdd
            crossings = wave.crossings(node, limit, first, last)
            when = crossings[0][0] if crossings else first
            return Verdict(False, f"{name} floats from {begin:.3f} V at {first * 1e6:.6g} us and reaches "
                                  f"{worst:.3f} V by {last * 1e6:.6g} us, more than {margin:.0%} of the supply "
                                  f"towards {_rail_name(1 - level)} at {when * 1e6:.6g} us", when - first)
    return Verdict(True, f"{name} holds in {len(spans)} floating spans")


def start_loss(wave, vdd, start, stop, margin=MARGIN):
    """The largest distance in V of X, Y or QN from its rail as it starts to float, and where.

    A node past its rail counts as at it."""
    worst, where = 0.0, "no floating span"
    for node in FLOATING:
        for first, _ in windows(wave, node, vdd, start, stop, margin):
            begin = wave.at(node, first)
            loss = max(vdd - begin, 0.0) if begin >= vdd / 2 else max(begin, 0.0)
            if loss > worst:
                worst = loss
                where = f"{NODE_NAMES[node]} starts floating at {begin:.3f} V at {first * 1e6:.6g} us"
    return worst, where


def follows(wave, clock_, vdd, expected, first_cycle, margin=MARGIN):
    """Whether Q takes the expected value after each rising edge from `first_cycle` on.

    expected[k] is Q's value after edge first_cycle + k, and expected[0] is preceded by its
    inverse. Q must cross half supply once in each cycle whose value changes and never in the
    others, and must lie within `margin` of its rail from the falling edge to the next rising
    edge."""
    previous = 1 - expected[0]
    for offset, value in enumerate(expected):
        cycle = first_cycle + offset
        begin, end = clock_.rise(cycle), clock_.rise(cycle + 1)
        crossings = len(wave.crossings("v(q)", vdd / 2, begin, end))
        if crossings != int(value != previous):
            return Verdict(False, f"Q crosses half supply {crossings} times in cycle {cycle}, "
                                  f"expected {int(value != previous)}")
        low, high = wave.span("v(q)", clock_.fall(cycle), end)
        if _level(_towards_other_rail(low, high, value), vdd, margin) != value:
            return Verdict(False, f"Q spans {low:.3f} to {high:.3f} V in cycle {cycle}, expected "
                                  f"within {margin:.0%} of {_rail_name(value)}")
        previous = value
    return Verdict(True, f"Q right in {len(expected)} cycles")


def expected_q(wave, clock_, vdd, pattern, settle=SETTLE_CYCLES, cycles=CHECKED_CYCLES, margin=MARGIN):
    """Q after each checked edge: the sampled data, or in the divide-by-2 alternating from the first.

    None when the divide-by-2 has Q away from both rails at the first checked falling edge."""
    if pattern == "pattern":
        return [DATA[cycle % len(DATA)] for cycle in range(settle, settle + cycles)]
    if pattern != "divider":
        raise HoldFloorError(f"unknown pattern {pattern!r} (known: {', '.join(PATTERNS)})")
    first = _level(wave.at("v(q)", clock_.fall(settle)), vdd, margin)
    if first is None:
        return None
    return [(first + offset) % 2 for offset in range(cycles)]


def check(wave, clock_, vdd, pattern, settle=SETTLE_CYCLES, cycles=CHECKED_CYCLES, margin=MARGIN):
    """One run's verdict: Q right over the checked cycles and X, Y and QN holding while they float.

    Of several nodes that fail, the verdict names the one that left its rail after the
    shortest time afloat."""
    expected = expected_q(wave, clock_, vdd, pattern, settle, cycles, margin)
    if expected is None:
        value = wave.at("v(q)", clock_.fall(settle))
        return Verdict(False, f"Q is {value:.3f} V at the falling edge of cycle {settle}, not at a rail")
    verdict = follows(wave, clock_, vdd, expected, settle, margin)
    if not verdict:
        return verdict
    start, stop = clock_.rise(settle), clock_.rise(settle + cycles)
    loss, where = start_loss(wave, vdd, start, stop, margin)
    failures = [verdict for verdict in (holds(wave, node, vdd, start, stop, margin) for node in FLOATING) if not verdict]
    verdict = (min(failures, key=lambda verdict: verdict.afloat) if failures
               else Verdict(True, f"Q right and X, Y, QN hold over {cycles} cycles"))
    verdict.start_loss, verdict.start_where = loss, where
    return verdict


# decks

def _edge(start, length, before, after, parts=PARTS):
    return [(start + length * part / parts, before + (after - before) * part / parts) for part in range(parts + 1)]


def clock_line(clock_, vdd, stop):
    """The clock as a PWL source whose ramps are cut into PARTS straight pieces up to stop."""
    if clock_.ramp >= clock_.period / 2:
        raise HoldFloorError(f"clock edge of {clock_.slew * 1e9:.3g} ns is too slow for a "
                             f"{clock_.period * 1e9:.3g} ns period")
    points = [(0.0, 0.0)]
    cycle = 0
    while clock_.rise(cycle) < stop:
        points += _edge(clock_.rise(cycle), clock_.ramp, 0.0, vdd)
        points += _edge(clock_.fall(cycle), clock_.ramp, vdd, 0.0)
        cycle += 1
    return flop.pwl("vclk", "CLK", points)


def data_change(clock_, cycle):
    """Start of the D edge ahead of rising edge `cycle`, in the middle of the clock-low phase."""
    return clock_.rise(cycle) - clock_.period / 4 - DATA_EDGE / 2


def data_line(clock_, vdd, stop):
    """D as a PWL source: DATA[k] sampled at rising edge k, changing in the low phase before it."""
    points = [(0.0, vdd * DATA[0])]
    cycle = 1
    while data_change(clock_, cycle) < stop:
        before, after = (vdd * DATA[(cycle + step) % len(DATA)] for step in (-1, 0))
        if before != after:
            points += _edge(data_change(clock_, cycle), DATA_EDGE, before, after)
        cycle += 1
    return flop.pwl("vd", "D", points)


def deck(point, cell, paths, clock_, pattern, stop):
    """The divide-by-2 (Q through a kit inverter back to D) or the flop with D from a source.

    Either way a second kit inverter loads Q."""
    if pattern == "divider":
        data = [flop.inverter("xfeedback", "D", "Q", paths.inverter)]
    elif pattern == "pattern":
        data = [data_line(clock_, point.vdd, stop)]
    else:
        raise HoldFloorError(f"unknown pattern {pattern!r} (known: {', '.join(PATTERNS)})")
    return [*point.models, f".include {paths.cell}", f".include {paths.inverter}",
            *flop.supplies(point.vdd), clock_line(clock_, point.vdd, stop), *data,
            flop.flop(cell, paths.cell), flop.inverter("xload", "LOAD", "Q", paths.inverter)]


def trial(point, cell, paths, folder, frequency, pattern, slew):
    edge = clock(frequency, slew)
    stop = edge.rise(SETTLE_CYCLES + CHECKED_CYCLES) + edge.period / 4
    wave = sim.run(folder, f"hold_floor bench, {cell} {pattern} at {frequency:.6g} Hz, {point.name}",
                   deck(point, cell, paths, edge, pattern, stop), PROBES,
                   f"{sim.number(edge.period / POINTS)} {sim.number(stop)}")
    return check(wave, edge, point.vdd, pattern)


# search

def floor(point, cell, paths, folder, pattern, slew, report=None, points=None, steps=STEPS, stop=None):
    """Lowest passing clock in Hz of one pattern, with the search's trials.

    A set `stop` event ends the search before its next trial."""
    folder = Path(folder)
    count = iter(range(1000))
    verdicts = []

    def attempt(frequency):
        if stop is not None and stop.is_set():
            raise HoldFloorError(f"{cell} {pattern} at {point.name}: stopped, the other pattern failed")
        run = folder / f"run{next(count):02d}"
        verdict = trial(point, cell, paths, run, frequency, pattern, slew)
        verdicts.append(verdict)
        if report and not verdict:
            report(f"{cell} {pattern} {point.name} {frequency:.6g} Hz: {verdict.reason} ({run})")
        return verdict

    points = search.grid(START, STOP, PER_OCTAVE) if points is None else points
    outcome = search.search(attempt, points, steps, f"{cell} {pattern} hold floor at {point.name} (Hz)", report)

    # the edge loss of the nodes, read at the search's first, fastest point
    outcome.start_loss, outcome.start_where = verdicts[0].start_loss, verdicts[0].start_where
    return outcome


def highest(floors):
    """The floor of both patterns together: the higher of the two, in Hz."""
    if set(floors) != set(PATTERNS):
        raise HoldFloorError(f"hold floors of {', '.join(sorted(floors)) or 'no pattern'}, "
                             f"expected {', '.join(PATTERNS)}")
    for pattern, value in floors.items():
        if not (isinstance(value, (int, float)) and not isinstance(value, bool) and 0 < value < math.inf):
            raise HoldFloorError(f"hold floor of {pattern} is not a positive number: {value!r}")
    return max(floors.values())


def figures(floors, losses=None, vdd=None):
    """The bench's figures in kHz from each pattern's floor in Hz, and the greater edge loss of the
    two patterns in % of the supply where their losses in V are given."""
    result = {"floor_khz": highest(floors) / 1e3}
    for pattern in PATTERNS:
        result[f"{pattern}_floor_khz"] = floors[pattern] / 1e3
    if losses is not None:
        result["float_start_pct"] = 100 * max(losses.values()) / vdd
    return result


def measure(point, cell, paths, folder, report=None, slew=None):
    """Both patterns' searches side by side; returns the figures and each search's trials.

    The first search to fail stops the other, and its error is raised."""
    slew = max_transition() if slew is None else slew
    stop = threading.Event()
    with ThreadPoolExecutor(max_workers=len(PATTERNS)) as pool:
        futures = {pool.submit(floor, point, cell, paths, Path(folder) / pattern, pattern, slew, report,
                               stop=stop): pattern for pattern in PATTERNS}
        done, _ = wait(futures, return_when=FIRST_EXCEPTION)
        failed = [future for future in done if future.exception() is not None]
        if failed:
            stop.set()
            raise failed[0].exception()
        outcomes = {futures[future]: future.result() for future in futures}
    found = figures({pattern: outcome.passing for pattern, outcome in outcomes.items()},
                    {pattern: outcome.start_loss for pattern, outcome in outcomes.items()}, point.vdd)
    if report:
        for pattern, outcome in outcomes.items():
            report(f"{cell} {pattern} {point.name}: at {START:.6g} Hz {outcome.start_where}")
    return found, {pattern: outcomes[pattern].trials for pattern in PATTERNS}


# points of the command

@dataclass(frozen=True)
class Where:
    name: str
    process: str
    vdd: float
    temp: float
    own: bool = False

    def point(self):
        return sim.Point.own(self.name, self.process, self.vdd, self.temp)

    def describe(self):
        text = f"mos_{self.process}, {self.vdd:g} V, {self.temp:g} C"
        return f"{self.name} (our own point, {text})" if self.own else f"{self.name} ({text})"


def places(limits=None):
    """The command's points by name: signoff's corners, typ at 1.32 V and 125 C, and our own fast hot point."""
    from ogee.char import corners

    configured = corners.configured(limits or corners.LIMITS)
    found = {name: Where(name, corner.process, corner.vdd, corner.temp) for name, corner in configured.items()}
    if "typ" in configured:
        found["typ_hot"] = Where("typ_hot", configured["typ"].process, *HOT)
    found[FAST_HOT[0]] = Where(*FAST_HOT, own=True)
    return found


def choose(names, limits=None):
    known = places(limits)
    if not names:
        return list(known.values())
    chosen = []
    for name in names:
        if name not in known:
            raise HoldFloorError(f"unknown corner {name!r} (known: {', '.join(known)})")
        chosen.append(known[name])
    return chosen


def check_cell(cell):
    drawn_cells = [each.name for each in drawn()]
    takes = ", ".join(name for name in CELLS if name in drawn_cells) or "no drawn cell yet"
    if cell not in CELL_SET:
        raise HoldFloorError(f"unknown cell {cell!r} (the hold-floor bench takes {takes})")
    if cell not in drawn_cells:
        raise HoldFloorError(f"{cell} is not drawn yet (the hold-floor bench takes {takes})")
    if cell not in CELLS:
        raise HoldFloorError(f"{cell} is drawn, but the hold-floor bench takes only TSPC flops ({takes})")


def simulate(cell, names=(), folder=None, report=None, limits=None):
    """The full search at each chosen point, in folder/CELL/POINT. Yields each point and its figures."""
    check_cell(cell)
    chosen = choose(names, limits)
    extracted = EXTRACTED or sim.EXTRACTED
    paths = Paths(sim.netlist(cell, extracted), sim.netlist(flop.INVERTER, extracted))
    for where in chosen:
        found, trials = measure(where.point(), cell, paths, Path(folder or FOLDER) / cell / where.name, report)
        if report:
            report(f"{where.name}: " + ", ".join(f"{pattern} {len(runs)} trials" for pattern, runs in trials.items()))
        yield where, found


# figures of the last signoff run

def _load_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise HoldFloorError(f"{path}: missing") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise HoldFloorError(f"{path}: garbled ({error})") from None


def configured_rows(cell, config=None):
    """The [[spec]] rows on hold_floor benches of a cell: row name to bench, figure and whether the bench is our own point."""
    config = config or CONFIG
    data = _load_toml(config)
    benches = {}
    for entry in data.get("bench", []):
        command = str(entry.get("command", ""))
        if "ogee.bench.hold_floor" in command and entry.get("cell") == cell:
            benches[entry.get("name")] = "--fast-hot" in command.split()
    if not benches:
        raise HoldFloorError(f"{config}: no hold_floor [[bench]] of {cell}")
    rows = {}
    for entry in data.get("spec", []):
        bench, _, figure = str(entry.get("figure", "")).partition(".")
        if bench in benches:
            rows[entry.get("name")] = (bench, figure, benches[bench])
    if not rows:
        raise HoldFloorError(f"{config}: no [[spec]] row on the hold_floor benches {', '.join(benches)}")
    return rows


def _where_name(where, own, known):
    """The command's point name of a values.csv place, such as 'slow' or 'typ temp=125 vdd=1.32'."""
    if own:
        return FAST_HOT[0]
    corner, *settings = where.split()
    if not settings:
        return corner
    values = {}
    for setting in settings:
        key, _, value = setting.partition("=")
        try:
            values[key] = float(value)
        except ValueError:
            raise HoldFloorError(f"unreadable place {where!r}") from None
    base = known.get(corner)
    for name, place in known.items():
        if (base and not place.own and name != corner and place.process == base.process
                and values == {"temp": place.temp, "vdd": place.vdd}):
            return name
    return where


def report_figures(cell, report=None, config=None, limits=None):
    """Figures of the hold_floor rows in the last signoff run, by point name."""
    check_cell(cell)
    rows = configured_rows(cell, config)
    report = Path(report or REPORT)
    try:
        data = json.loads(report.read_text())
    except FileNotFoundError:
        raise HoldFloorError(f"{report}: missing (signoff run writes it)") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise HoldFloorError(f"{report}: garbled ({error})") from None
    checks = data.get("checks") if isinstance(data, dict) else None
    if not isinstance(checks, dict):
        raise HoldFloorError(f"{report}: garbled, no checks")
    if "spec" not in checks:
        raise HoldFloorError(f"{report}: the last signoff run did not run the spec check")

    table = report.parent / "spec" / "values.csv"
    try:
        lines = list(csv.DictReader(table.read_text().splitlines()))
    except FileNotFoundError:
        raise HoldFloorError(f"{table}: missing") from None
    except csv.Error as error:
        raise HoldFloorError(f"{table}: garbled ({error})") from None
    known = places(limits)
    found = {}
    for line in lines:
        if line.get("row") not in rows:
            continue
        _, figure, own = rows[line["row"]]
        try:
            value = float(line["value"])
            where = line["where"]
        except (KeyError, TypeError, ValueError):
            raise HoldFloorError(f"{table}: garbled line of row {line.get('row')}") from None
        if not math.isfinite(value):
            raise HoldFloorError(f"{table}: row {line['row']} at {where} is not finite")
        found.setdefault(_where_name(where, own, known), {})[figure] = value

    present = {line.get("row") for line in lines}
    missing = [row for row in rows if row not in present]
    if missing:
        texts = _item_texts(checks["spec"])
        row = missing[0]
        raise HoldFloorError(f"{report}: no value of row {row}" + (f" ({texts[row]})" if row in texts else ""))
    return found


def _item_texts(check):
    texts = {}
    if isinstance(check, dict):
        for item in check.get("items", []) or []:
            if isinstance(item, dict) and "name" in item:
                texts[item["name"]] = str(item.get("text", ""))
        for note in check.get("notes", []) or []:
            words = str(note).split()
            if len(words) > 2 and words[:2] == ["stretch", "row"]:
                texts[words[2].rstrip(",")] = str(note)
    return texts


def show(cell, names=(), simulated=False, out=print, report=None, folder=None):
    """`ogee hold-floor`: one line of figures for each point, from the last signoff run or simulated."""
    check_cell(cell)
    chosen = choose(names)
    if simulated:
        for where, found in simulate(cell, [where.name for where in chosen], folder, report):
            out(_line(cell, where, found))
        return
    found = report_figures(cell)
    known = places()
    for where in chosen:
        if where.name in found:
            out(_line(cell, where, found.pop(where.name)))
        elif names:
            raise HoldFloorError(f"the last signoff run has no hold floor of {cell} at {where.name}")
    if not names:
        for name, values in found.items():
            out(_line(cell, known.get(name, name), values))


def _line(cell, where, found):
    place = where.describe() if isinstance(where, Where) else where
    return f"{cell} {place}: " + ", ".join(f"{name} = {value:.6g}" for name, value in found.items())


# signoff

def log(message):
    print(f"hold_floor: {message}", file=sys.stderr, flush=True)


def bench(argv=None):
    """signoff's hold_floor bench at signoff's point, or with --fast-hot at our own point."""
    parser = argparse.ArgumentParser(prog="python3 -m ogee.bench.hold_floor")
    parser.add_argument("--fast-hot", action="store_true",
                        help="our own point, mos_ff 1.32 V 125 C, outside signoff's corners")
    args = parser.parse_args(argv)

    def run():
        point = Where(*FAST_HOT, own=True).point() if args.fast_hot else sim.Point.from_signoff()
        folder = Path(os.environ["SIGNOFF_DIR"]) / "hold_floor"
        paths = Paths(Path(os.environ["SIGNOFF_NETLIST"]), sim.netlist(flop.INVERTER))
        found, trials = measure(point, CELL, paths, folder, log)
        for pattern, runs in trials.items():
            log(f"{pattern}: {len(runs)} trials")
        return found
    return sim.command("hold_floor", run)


if __name__ == "__main__":
    raise SystemExit(bench())
