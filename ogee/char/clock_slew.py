"""Clock slew tolerance of the TSPC flop, searched inside a corner's ngspice session."""

import math
from pathlib import Path

from ogee.cells import ROOT
from ogee.char.corners import Corner
from ogee.char.spice import Block, Session, number
from ogee.errors import OgeeError

CELL = "og_tspc_dff_2"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
FAST_OWN = Corner(name="fast_own", process="ff", vdd=1.32, temp=-40)
FAST_OWN_FOLDER = ROOT / "build" / "char" / "clock_slew_fast_own"

# sg13g2_inv_1 input, 2.9 fF in the kit's typical Liberty
LOAD = 3e-15

# Sampled values, one per rising clock edge. D changes in the middle of the high phase, as
# in a divider, so the first 0 meets its falling edge with X already low and Y precharging
# unopposed, and the last 0 with X still high.
PATTERN = (1, 0, 1, 0)

# Each clock phase is the ramp, then SETTLE plus one more ramp of flat clock, so the
# period grows with the edge and every time in a trial is fixed + per_ramp * ramp.
SETTLE = 1e-9
DATA_EDGE = 200e-12
TAIL = SETTLE / 10
MARGIN = 0.1

# 20% to 80% transition times, doubling from 25 ps to 25.6 ns
GRID = tuple(25e-12 * 2 ** step for step in range(11))
STEPS = 6

# Largest transient step, a fixed part and a part per clock ramp. Y precharges fast at the
# falling edge whatever the ramp, and a step of 10 ps plus a fiftieth of the ramp read the
# QN droop about 3 mV short, so the step stays fine.
STEP = 5e-12
STEP_PER_RAMP = 1 / 500

# full 0% to 100% ramp of a straight edge over its 20% to 80% time
RAMP_PER_SLEW = 1 / 0.6


# share of half the smallest tolerance under which a committed max_transition is out of date
STALE = 0.9


class ClockSlewError(OgeeError):
    pass


# trial schedule

def _rise(cycle):
    return (SETTLE * (1 + 2 * cycle), 1 + 4 * cycle)


def _fall(cycle):
    return (SETTLE * (2 + 2 * cycle), 3 + 4 * cycle)


def _ramp_end(time):
    return (time[0], time[1] + 1)


def _high_middle(cycle):
    return (SETTLE * (1.5 + 2 * cycle), 2.5 + 4 * cycle)


def _shift(time, offset):
    return (time[0] + offset, time[1])


def _stop(pattern):
    return _shift(_rise(len(pattern)), TAIL)


def _clock_points(vdd, pattern):
    points = [((0.0, 0), 0.0)]
    for cycle in range(len(pattern)):
        points += [(_rise(cycle), 0.0), (_ramp_end(_rise(cycle)), vdd),
                   (_fall(cycle), vdd), (_ramp_end(_fall(cycle)), 0.0)]
    return points


def _data_points(vdd, pattern):
    points = [((0.0, 0), vdd * pattern[0])]
    for cycle in range(1, len(pattern)):
        middle = _high_middle(cycle - 1)
        points += [(_shift(middle, -DATA_EDGE / 2), vdd * pattern[cycle - 1]),
                   (_shift(middle, DATA_EDGE / 2), vdd * pattern[cycle])]
    return points


def _at(time, ramp):
    return time[0] + time[1] * ramp


def _pwl(points, ramp):
    return " ".join(f"{number(_at(time, ramp))} {number(value)}" for time, value in points)


# testbench

def testbench(corner, netlist=EXTRACTED, cell=CELL, models=None):
    """The clock slew testbench of one corner, with clock and data as PWL sources for `alter`.

    models replaces the model and temperature lines, as signoff's header does for its benches."""
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise ClockSlewError(f"{netlist}: extracted netlist missing (run signoff extract first)")
    ramp = GRID[0] * RAMP_PER_SLEW
    models = models or [f".lib cornerMOSlv.lib {corner.section}", f".temp {number(corner.temp)}"]
    return "\n".join([
        f"clock slew testbench, {cell}, corner {corner.name}",
        *models,
        f".include {netlist}",
        f"vvdd VDD 0 {number(corner.vdd)}",
        "vvss VSS 0 0",
        f"vclk CLK 0 pwl({_pwl(_clock_points(corner.vdd, PATTERN), ramp)})",
        f"vd D 0 pwl({_pwl(_data_points(corner.vdd, PATTERN), ramp)})",
        f"xdut D CLK Q VDD VSS {cell}",
        f"cload Q VSS {number(LOAD)}",
        ".end",
        "",
    ])


SAVES = ("v(clk)", "v(d)", "v(q)", "v(xdut.qn)")


# one trial

def _expression(time, ramp):
    return f"{number(time[0])} + {number(time[1])} * {ramp}"


def _trial_lines(tag, vdd, pattern=PATTERN):
    """Runs one trial at the edge in variable {tag}_slew and sets variable {tag}_pass to 1 or 0."""
    ramp = f"{tag}_ramp"
    high, low = (1 - MARGIN) * vdd, MARGIN * vdd
    lines = [f"set {tag}_pass = 0", f"let {ramp} = ${tag}_slew * {number(RAMP_PER_SLEW)}"]

    # sources
    for source, points in (("vclk", _clock_points(vdd, pattern)), ("vd", _data_points(vdd, pattern))):
        vector = f"{tag}_{source}"
        lines.append(f"let {vector} = unitvec({2 * len(points)}) * 0")
        for index, (time, value) in enumerate(points):
            if time != (0.0, 0):
                lines.append(f"let {vector}[{2 * index}] = {_expression(time, ramp)}")
            if value:
                lines.append(f"let {vector}[{2 * index + 1}] = {number(value)}")
        lines.append(f"alter @{source}[pwl] = {vector}")

    # transient
    lines += [f"let {tag}_stop = {_expression(_stop(pattern), ramp)}",
              f"let {tag}_step = {number(STEP)} + {ramp} * {number(STEP_PER_RAMP)}",
              f"tran $&{tag}_step $&{tag}_stop"]

    # checks, in the transient's plot
    ok = f"{tag}_ok"
    lines += [f"let {ramp} = ${tag}_slew * {number(RAMP_PER_SLEW)}",
              f"let {tag}_end = time[length(time) - 1]",
              f"let {ok} = {tag}_end ge {_expression(_shift(_stop(pattern), -TAIL / 2), ramp)}"]
    for cycle, value in enumerate(pattern):
        fall, next_rise = _fall(cycle), _rise(cycle + 1)
        checks = [(f"q{cycle}_fall", f"find v(q) at=$&{tag}_t0"),
                  (f"q{cycle}_rise", f"find v(q) at=$&{tag}_t1"),
                  (f"qn{cycle}", ("max" if value else "min") + f" v(xdut.qn) from=$&{tag}_t0 to=$&{tag}_t1")]
        lines += [f"let {tag}_t0 = {_expression(fall, ramp)}", f"let {tag}_t1 = {_expression(next_rise, ramp)}"]
        for index, (label, measure) in enumerate(checks):
            name = f"try_{tag}_{label}"
            expect_high = value if index < 2 else not value
            # A failed measurement keeps this value, which fails the check.
            lines += [f"let {name} = {number(-vdd if expect_high else 2 * vdd)}",
                      f"meas tran {name} {measure}",
                      f"let {ok} = {ok} & ({name} " + (f"gt {number(high)})" if expect_high else f"lt {number(low)})")]
    lines += [f"if {ok} eq 1", f"set {tag}_pass = 1", "end",
              f"echo \"{tag} slew ${tag}_slew pass ${tag}_pass\"",
              "destroy all"]
    return lines


def trial(corner, slew, name, pattern=PATTERN):
    """A block printing `name = 1` when the flop passes at this clock slew in s, else `name = 0`."""
    lines = [f"set {name}_slew = {number(slew)}"] + _trial_lines(name, corner.vdd, pattern)
    lines += [f"let {name} = ${name}_pass", f"print {name}"]
    return Block(lines, (name,), 1)


# search

def result_name(prefix=""):
    return f"{prefix}_clock_slew_{CELL}" if prefix else f"clock_slew_{CELL}"


def search(corner, prefix="", grid=GRID, steps=STEPS, pattern=PATTERN):
    """A block printing the slowest passing clock slew in ns.

    It walks up the grid from its first point until a trial fails, then bisects the last
    passing and the first failing point geometrically for a fixed count of steps. A failing
    first point or a grid that passes to its end prints an error line and no result."""
    name = result_name(prefix)
    tag = name
    lines = [f"set {tag}_low = 0", f"set {tag}_high = 0",
             f"foreach {tag}_slew " + " ".join(number(slew) for slew in grid)]
    lines += _trial_lines(tag, corner.vdd, pattern)
    lines += [f"if ${tag}_pass eq 1", f"set {tag}_low = ${tag}_slew", "else",
              f"set {tag}_high = ${tag}_slew", "break", "end", "end"]

    # bisection between the last pass and the first failure
    first, last = number(grid[0] * 1e9), number(grid[-1] * 1e9)
    lines += [f"if ${tag}_low eq 0",
              f"echo \"error: clock slew search {name}: {CELL} fails at the first grid point, {first} ns\"",
              "else",
              f"if ${tag}_high eq 0",
              f"echo \"error: clock slew search {name}: {CELL} passes up to the last grid point, {last} ns\"",
              "else",
              f"repeat {steps}",
              f"let {tag}_middle = sqrt(${tag}_low * ${tag}_high)",
              f"set {tag}_slew = \"$&{tag}_middle\""]
    lines += _trial_lines(tag, corner.vdd, pattern)
    lines += [f"if ${tag}_pass eq 1", f"set {tag}_low = ${tag}_slew", "else",
              f"set {tag}_high = ${tag}_slew", "end", "end",
              f"let {name} = ${tag}_low * 1e9", f"print {name}", "end", "end"]
    return Block(lines, (name,), len(grid) + steps)


def attach(session, prefix="", netlist=EXTRACTED, models=None):
    """Adds the testbench and the search to a corner's session and returns the result name."""
    bench = f"{prefix}_clock_slew" if prefix else "clock_slew"
    session.bench(bench, testbench(session.corner, netlist, models=models), SAVES)
    block = search(session.corner, prefix)
    session.add(bench, block)
    return block.results[0]


def fast_own(folder=FAST_OWN_FOLDER, report=None, netlist=EXTRACTED):
    """The tolerance in ns at mos_ff, 1.32 V, -40 C, the project's own run outside the signoff corners."""
    session = Session(FAST_OWN, folder)
    name = attach(session, FAST_OWN.name, netlist)
    return session.run(report)[name]


def _positive(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value) and value > 0)


def half_tolerance(smallest):
    """Half a clock slew tolerance in ns, rounded down to 10 ps: the max_transition that it allows."""
    return math.floor(smallest / 2 * 100 + 1e-9) / 100


def check_max_transition(tolerances, max_transition):
    """Holds CLK's max_transition in ns to half the smallest tolerance over the corners.

    `tolerances` maps each corner's name to its tolerance in ns. Returns the smallest
    tolerance and half of it."""
    if not tolerances:
        raise ClockSlewError("no clock slew tolerance given")
    for corner, value in tolerances.items():
        if not _positive(value):
            raise ClockSlewError(f"clock slew tolerance at {corner} is not a positive number: {value!r}")
    if not _positive(max_transition):
        raise ClockSlewError(f"CLK max_transition is not a positive number: {max_transition!r}")
    corner, smallest = min(tolerances.items(), key=lambda item: item[1])
    listed = ", ".join(f"{name} {value:g} ns" for name, value in tolerances.items())
    if smallest < 2 * max_transition:
        raise ClockSlewError(f"CLK max_transition {max_transition:g} ns is more than half the smallest clock slew "
                             f"tolerance, {smallest:g} ns at {corner} (tolerances: {listed})")
    # A value well under half the tolerance is left over from an earlier layout.
    if max_transition < STALE * smallest / 2:
        suggestion = half_tolerance(smallest)
        raise ClockSlewError(f"CLK max_transition {max_transition:g} ns is well under half the smallest clock slew "
                             f"tolerance, {smallest:g} ns at {corner} (tolerances: {listed}): set it to {suggestion:.2f}")
    return smallest, smallest / 2


def committed_max_transition(path=None):
    """CLK's max_transition of og_tspc_dff_2, as committed in the cell descriptions."""
    import tomllib
    from ogee.char.spec import DESCRIPTION

    path = Path(path or DESCRIPTION)
    try:
        entry = tomllib.loads(path.read_text())["cell"][CELL]
        return float(entry["max_transition"]["CLK"])
    except FileNotFoundError:
        raise ClockSlewError(f"{path}: missing") from None
    except (KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise ClockSlewError(f"{path}: no max_transition of CLK for {CELL} ({error})") from None


def bench():
    """signoff's clock_slew bench: the same search on signoff's header and netlist, one corner a run."""
    import os
    import sys

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = Corner(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"],
                        float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except (KeyError, ValueError) as error:
        print(f"clock_slew: signoff's environment is incomplete: {error}", file=sys.stderr)
        return 2
    try:
        limit = committed_max_transition()
        session = Session(corner, folder / "clock_slew")
        name = attach(session, "", netlist, models=[f".include {header}"])
        tolerance = session.run()[name]
    except OgeeError as error:
        print(f"clock_slew: {error}", file=sys.stderr)
        return 1
    print(f"tolerance_ns = {tolerance:.4f}")
    print(f"max_transition_ns = {limit:.4f}")
    print(f"tolerance_over_max_transition = {tolerance / limit:.4f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(bench())
