"""Highest clock at which a flop still divides by 2 in the toggle bench, and the TSPC flop over the kit's."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ogee.bench import flop, search, sim
from ogee.bench.search import Verdict

TSPC = "og_tspc_dff_2"
KIT = "sg13g2_dfrbpq_2"

SLEW = 25e-12
SETTLE_CYCLES = 8
PERIODS = 64
MARGIN = 0.1

# Clock frequencies in Hz, from a point every flop passes, half an octave apart.
START = 0.5e9
STOP = 32e9
PER_OCTAVE = 2
STEPS = 6

# transient points per clock period, at least
POINTS = 50


def clock(frequency, slew=SLEW):
    return flop.square(frequency, slew)


def divides(wave, clock_, vdd, settle=SETTLE_CYCLES, periods=PERIODS, margin=MARGIN):
    """Whether Q divides the clock by exactly 2 over `periods` output periods after `settle` cycles.

    Each output period, from one rising crossing of Q at half supply to the next, must last
    two clock periods within half a clock period, and Q must reach within `margin` of each
    rail in it. A glitch through half supply shortens a period and fails it."""
    start = clock_.rise(settle)
    rises = [when for when, sense in wave.crossings("v(q)", vdd / 2, start) if sense > 0]
    if len(rises) < periods + 1:
        return Verdict(False, f"{len(rises)} rising edges of Q after {settle} cycles, {periods + 1} needed")
    for index in range(periods):
        length = rises[index + 1] - rises[index]
        if abs(length - 2 * clock_.period) > clock_.period / 2:
            return Verdict(False, f"output period {index} lasts {length / clock_.period:.2f} clock periods")
        low, high = wave.span("v(q)", rises[index], rises[index + 1])
        if high < (1 - margin) * vdd or low > margin * vdd:
            return Verdict(False, f"Q spans {low:.3f} to {high:.3f} V in output period {index}")
    return Verdict(True, f"{periods} output periods of two clock periods")


def trial(point, cell, path, inverter_path, folder, frequency):
    edge = clock(frequency)
    stop = edge.rise(SETTLE_CYCLES + 2 * PERIODS + 2)
    wave = sim.run(folder, f"toggle bench, {cell} divide-by-2 at {frequency / 1e9:.4f} GHz, {point.name}",
                   flop.divider(point, cell, path, edge, inverter_path), ("v(clk)", "v(q)"),
                   f"{sim.number(edge.period / POINTS)} {sim.number(stop)}")
    return divides(wave, edge, point.vdd)


def highest(point, cell, path, inverter_path, folder, report=None):
    """Highest divide-by-2 clock in Hz, with the search's trials."""
    folder = Path(folder)
    count = iter(range(1000))

    def attempt(frequency):
        verdict = trial(point, cell, path, inverter_path, folder / f"run{next(count):02d}", frequency)
        if report and not verdict:
            report(f"{cell} {point.name} {frequency / 1e9:.4f} GHz: {verdict.reason}")
        return verdict

    return search.search(attempt, search.grid(START, STOP, PER_OCTAVE), STEPS, f"{cell} toggle at {point.name}",
                         report)


def compare(point, tspc_path, kit_path, inverter_path, folder, report=None):
    """Both flops' highest clocks in GHz and their ratio, the searches side by side."""
    cells = {TSPC: tspc_path, KIT: kit_path}
    with ThreadPoolExecutor(max_workers=len(cells)) as pool:
        futures = {cell: pool.submit(highest, point, cell, path, inverter_path, Path(folder) / cell, report)
                   for cell, path in cells.items()}
        found = {cell: future.result().passing / 1e9 for cell, future in futures.items()}
    return {f"{TSPC}_ghz": found[TSPC], f"{KIT}_ghz": found[KIT], "tspc_over_kit": found[TSPC] / found[KIT]}


# the spec table's rows that carry each flop's figure
ROWS = {TSPC: "toggle_tspc_ghz", KIT: "toggle_kit_ghz"}
FLOPS = (TSPC, "og_msdff_2", KIT)


def command(cell, corner_names, simulate=False, divider=True, report=None):
    """`ogee toggle`: a flop's highest divide-by-2 clock in GHz at each named corner, read or simulated."""
    from ogee.bench import values
    from ogee.cells import ROOT
    from ogee.char import corners

    if not divider:
        raise sim.BenchError("only the divide-by-2 bench exists: pass --div2")
    if cell not in FLOPS:
        raise sim.BenchError(f"{cell} is not a flop of the toggle bench ({', '.join(FLOPS)})")
    names = list(corner_names)
    chosen = corners.select(names)

    if simulate:
        for corner in chosen:
            point = sim.Point.own(corner.name, corner.process, corner.vdd, corner.temp)
            folder = ROOT / "build" / "bench" / "toggle" / cell / corner.name
            found = highest(point, cell, sim.netlist(cell), sim.netlist(flop.INVERTER), folder, report or log)
            _print(cell, corner.name, found.passing / 1e9, f"simulated in {folder}")
        return 0

    # signoff runs the toggle bench on two flops only, at its own corners
    if cell not in ROWS:
        measured = " and ".join(ROWS)
        raise sim.BenchError(_no_figure(cell, " or ".join(names), f"its toggle bench measures only {measured}"))
    table = values.read()
    row = ROWS[cell]
    for corner in chosen:
        if (row, corner.name) not in table:
            raise values.ValuesError(_no_figure(cell, corner.name,
                                                f"{values.VALUES} has {values.absence(table, row, corner.name)}"))
    for corner in chosen:
        _print(cell, corner.name, table[(row, corner.name)], f"from {values.VALUES}")
    return 0


def _no_figure(cell, where, reason):
    return f"the last signoff run has no toggle figure of {cell} at {where}, because {reason}; " \
           "pass --simulate to run the bench here"


def _print(cell, corner, ghz, source):
    print(f"{cell} divide-by-2 at {corner}: {ghz:.4f} GHz ({source})")


def log(message):
    print(f"toggle: {message}", file=sys.stderr, flush=True)


def bench():
    """signoff's toggle bench: both searches at signoff's corner, on extracted netlists."""
    import os

    def measure():
        point = sim.Point.from_signoff()
        folder = Path(os.environ["SIGNOFF_DIR"]) / "toggle"
        tspc_path = Path(os.environ["SIGNOFF_NETLIST"])
        return compare(point, tspc_path, sim.netlist(KIT), sim.netlist(flop.INVERTER), folder, log)
    return sim.command("toggle", measure)


if __name__ == "__main__":
    raise SystemExit(bench())
