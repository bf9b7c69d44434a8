"""Testbenches and control-script blocks of every measurement, and where each result goes.

Every run drives its inputs with straight ramps whose 20% to 80% time is the table's slew, and
measures delays at 50% and output slews from 20% to 80% of the supply, as the Liberty states.
Flop constraints and pulse widths are bisections of a fixed step count run inside ngspice."""

from dataclasses import dataclass, replace

from ogee.char.logic import condition, held_states, quiet_states, sensitising, states
from ogee.char.spec import DATASHEET_POINTS, SpecError
from ogee.char.spice import Block, Session, number

STEPS = 10
GROWTH = 1.05
RAMP = 0.6
NS = 1e-9
PF = 1e-12


@dataclass(frozen=True)
class Levels:
    vdd: float

    @property
    def half(self):
        return self.vdd / 2

    @property
    def low(self):
        return 0.2 * self.vdd

    @property
    def high(self):
        return 0.8 * self.vdd


def ramp(slew_ns):
    """Full 0% to 100% time of a straight ramp, in seconds."""
    return slew_ns / RAMP * NS


def settle(load_pf):
    """Time that an output of ours needs to finish its edge into load_pf, in seconds."""
    return 0.4 * NS + 25 * NS * load_pf


def step(slew_ns, load_pf):
    """Largest transient step: an eighth of the output edge that the run measures.

    Coarser steps move the 20% to 80% output slew by more than 1% on a 45 ps edge. Input
    ramps need no bound of their own, because their corners are breakpoints and a straight
    ramp interpolates exactly between them."""
    return min(max((0.03 * NS + 3 * NS * load_pf) / 8, 1e-12), 1e-10)


# Searches compare clock-to-Q with their own reference run, so a fixed 25 ps step keeps
# the comparison within 0.5% and the runs several times faster.
SEARCH_STEP = 2.5e-11
# Nodes between stacked off devices settle through leakage alone, over tens of microseconds,
# so a static flop's leakage is read long after its state is set. A dynamic flop would lose
# its state by then. Its leakage is read after 2 us, when the order in which the state was
# reached no longer moves it by more than about 10%, and QN has moved by under 50 mV.
LEAKAGE_SETTLE = 50000 * NS
DYNAMIC_SETTLE = 2000 * NS
DATA_DELAY = 0.5 * NS


def pwl(points):
    """PWL value list for alter, from (time, volts) pairs, with time strictly rising."""
    cleaned = []
    for time, volts in points:
        if cleaned and time <= cleaned[-1][0]:
            time = cleaned[-1][0] + 1e-13
        cleaned.append((time, volts))
    return "[ " + " ".join(f"{number(time)} {number(volts)}" for time, volts in cleaned) + " ]"


def level(value, vdd):
    return vdd if value else 0.0


class Plan:
    """The session of one corner, and the meaning of each result name it prints."""

    def __init__(self, corner, folder):
        self.corner = corner
        self.levels = Levels(corner.vdd)
        self.session = Session(corner, folder)
        self.meaning = {}
        self.searches = 0

    def name(self, key):
        name = f"r{len(self.meaning)}"
        self.meaning[name] = key
        return name

    def results(self, values):
        """Result values by their keys."""
        return {self.meaning[name]: value for name, value in values.items() if name in self.meaning}


def source(pin):
    return f"v_{pin.lower()}"


def load_cap(pin):
    return f"c_{pin.lower()}"


def driven(pin):
    """The node between a pin's source and its kit driver."""
    return f"{pin}_src"


def testbench(plan, spec, hold_output=None, driver=None):
    """Netlist of one cell at the plan's corner; hold_output adds a switch that can pin that output.

    With driver (the kit buffer's name, netlist and port order), every input is driven through
    its own buffer, whose input is the source's node driven(pin)."""
    corner = plan.corner
    title = "driven testbench" if driver else "testbench"
    lines = [f"ogee characterisation {title}, {spec.name} at corner {corner.name}",
             f".lib cornerMOSlv.lib {corner.section}",
             f".include {spec.netlist.resolve()}",
             f".temp {number(corner.temp)}",
             f"vvdd VDD 0 {number(corner.vdd)}",
             "vvss VSS 0 0"]
    if driver:
        name, path, ports = driver
        lines.insert(3, f".include {path.resolve()}")
    for pin in spec.inputs:
        if driver:
            nets = {"A": driven(pin), "X": pin, "VDD": "VDD", "VSS": "VSS"}
            lines += [f"{source(pin)} {driven(pin)} 0 pwl(0 0 1 0)",
                      f"xdrv_{pin.lower()} {' '.join(nets[port] for port in ports)} {name}"]
        else:
            lines.append(f"{source(pin)} {pin} 0 pwl(0 0 1 0)")
    for pin in spec.outputs:
        lines.append(f"{load_cap(pin)} {pin} 0 1e-15")
    if hold_output:
        lines += [f"s_hold {hold_output} held control 0 hold_switch",
                  ".model hold_switch sw vt=0.5 vh=0.1 ron=10 roff=1e13",
                  "v_held held 0 pwl(0 0 1 0)",
                  "v_control control 0 pwl(0 0 1 0)"]
    nets = [spec.tie.get(port, port) for port in spec.ports]
    lines += [f"xdut {' '.join(nets)} {spec.name}", ".end", ""]
    saves = [f"v({pin})" for pin in spec.inputs + spec.outputs] + ["i(vvdd)"]
    if driver:
        saves += [f"v({driven(pin)})" for pin in spec.inputs]
    saves += [f"i({source(pin)})" for pin in spec.inputs]
    if hold_output:
        saves.append("i(v_held)")
    return "\n".join(lines), saves


def meas_delay(name, trigger, trigger_edge, target, target_edge, levels, after, count=1):
    return (f"meas tran {name} trig v({trigger}) val={number(levels.half)} {trigger_edge}={count} "
            f"td={number(after)} targ v({target}) val={number(levels.half)} {target_edge}=1 td={number(after)}")


def meas_slew(name, target, edge, levels, after):
    start, end = (levels.low, levels.high) if edge == "rise" else (levels.high, levels.low)
    return (f"meas tran {name} trig v({target}) val={number(start)} {edge}=1 td={number(after)} "
            f"targ v({target}) val={number(end)} {edge}=1 td={number(after)}")


class Emitter:
    """Collects the lines of one block and names its results."""

    def __init__(self, plan):
        self.plan = plan
        self.lines = []
        self.results = []
        self.count = 0

    def measure(self, text):
        self.count += 1
        name = f"m{self.count}"
        self.lines.append(text.format(name=name))
        return name

    def result(self, key, expression):
        name = self.plan.name(key)
        self.lines += [f"let {name} = {expression}", f"print {name}"]
        self.results.append(name)
        return name

    def block(self, runs):
        return Block(self.lines, tuple(self.results), runs)


def alter_sources(spec, waves, levels_vdd, end):
    """alter lines for every input: waves[pin] is a point list, other pins hold their level."""
    lines = []
    for pin in spec.inputs:
        points = waves[pin]
        if not isinstance(points, list):
            points = [(0.0, level(points, levels_vdd)), (end, level(points, levels_vdd))]
        lines.append(f"alter @{source(pin)}[pwl] = {pwl(points)}")
    return lines


def energy(emitter, key, start, stop, leakage, load_pf, vdd, charges_load):
    """Internal energy in pJ from the supply between start and stop, less leakage and the load's CV2."""
    charge = emitter.measure(f"meas tran {{name}} integ i(vvdd) from={number(start)} to={number(stop)}")
    load = load_pf * PF * vdd * vdd if charges_load else 0.0
    expression = f"(-{charge} * {number(vdd)} - {leakage} * {number(vdd)} * {number(stop - start)} - {number(load)}) * 1e12"
    emitter.result(key, expression)


def input_charge(emitter, key, pin, start, stop, vdd):
    charge = emitter.measure(f"meas tran {{name}} integ i({source(pin)}) from={number(start)} to={number(stop)}")
    emitter.result(key, f"abs({charge}) / {number(vdd)} * 1e12")


# combinational and three-state data arcs

def toggle_runs(plan, spec, bench, points=None, pins=None, drive=False):
    """Every sensitising side state of every input (or the given pins), over the slew and load grid
    (or the given points).

    With drive, the bench is the driven testbench and only the delay from the buffer's input is
    kept, under the key "driven"."""
    vdd = plan.corner.vdd
    levels = plan.levels
    for output, function in spec.function.items():
        enable = spec.three_state.get(output)
        for pin in spec.inputs if pins is None else pins:
            for side, sense in sensitising(function, pin, spec.inputs, enable):
                grid = points or [(i, j) for i in range(len(spec.slews[pin])) for j in range(len(spec.loads))]
                state = condition(side)
                for i, j in grid:
                    slew, load = spec.slews[pin][i], spec.loads[j]
                    emitter = Emitter(plan)
                    full = ramp(slew)
                    window = full + settle(load)
                    start = 0.1 * NS
                    second = start + window
                    end = second + window
                    waves = dict(side)
                    waves[pin] = [(0.0, 0.0), (start, 0.0), (start + full, vdd), (second, vdd),
                                  (second + full, 0.0), (end, 0.0)]
                    emitter.lines += alter_sources(spec, waves, vdd, end)
                    emitter.lines.append(f"alter {load_cap(output)} = {number(load * PF)}")
                    size = step(slew, load)
                    emitter.lines.append(f"tran {number(size)} {number(end)} 0 {number(size)}")
                    first_edge, second_edge = ("rise", "fall") if sense == "positive" else ("fall", "rise")
                    base = (spec.name, output, pin, state)
                    if drive:
                        for edge_in, edge_out, after in (("rise", first_edge, 0.0), ("fall", second_edge, second)):
                            delay = emitter.measure(
                                meas_delay("{name}", driven(pin), edge_in, output, edge_out, levels, after))
                            emitter.result(("driven",) + base + (edge_out, i, j), f"{delay} * 1e9")
                        emitter.lines.append("destroy all")
                        plan.session.add(bench, emitter.block(1))
                        continue
                    for edge_in, edge_out, after in (("rise", first_edge, 0.0), ("fall", second_edge, second)):
                        delay = emitter.measure(
                            meas_delay("{name}", pin, edge_in, output, edge_out, levels, after))
                        transition = emitter.measure(meas_slew("{name}", output, edge_out, levels, after))
                        emitter.result(("delay",) + base + (edge_out, i, j), f"{delay} * 1e9")
                        emitter.result(("slew",) + base + (edge_out, i, j), f"{transition} * 1e9")
                    leakage = emitter.measure(f"meas tran {{name}} find i(vvdd) at={number(start)}")
                    leakage = f"(-{leakage})"
                    energy(emitter, ("energy",) + base + (first_edge, i, j), start, second, leakage, load, vdd,
                           first_edge == "rise")
                    energy(emitter, ("energy",) + base + (second_edge, i, j), second, end, leakage, load, vdd,
                           second_edge == "rise")
                    input_charge(emitter, ("capacitance", spec.name, pin, state, "rise", i, j), pin,
                                 start, second, vdd)
                    input_charge(emitter, ("capacitance", spec.name, pin, state, "fall", i, j), pin,
                                 second, end, vdd)
                    emitter.lines.append("destroy all")
                    plan.session.add(bench, emitter.block(1))


def passive_runs(plan, spec, bench):
    """Energy of each input's edges that leave the outputs where they are, over the pin's slews at
    the smallest load.

    An enable pin always turns its output on or off, so its edges are taken with the output held
    at the level that the data inputs drive, as on a bus where another driver already holds it."""
    vdd = plan.corner.vdd
    for pin in spec.inputs:
        runs = [(side, None, None) for side in quiet_states(spec, pin)] or held_states(spec, pin)
        for side, output, driven_high in runs:
            state = condition(side)
            for i in range(len(spec.slews[pin])):
                emitter = Emitter(plan)
                full = ramp(spec.slews[pin][i])
                start = 0.1 * NS
                second = start + full + 0.5 * NS
                end = second + full + 0.5 * NS
                waves = dict(side)
                waves[pin] = [(0.0, 0.0), (start, 0.0), (start + full, vdd), (second, vdd),
                              (second + full, 0.0), (end, 0.0)]
                emitter.lines += alter_sources(spec, waves, vdd, end)
                if spec.three_state:
                    held = vdd if driven_high else 0.0
                    control = 1.0 if output else 0.0
                    emitter.lines += [f"alter @v_held[pwl] = {pwl([(0.0, held), (end, held)])}",
                                      f"alter @v_control[pwl] = {pwl([(0.0, control), (end, control)])}"]
                for name in spec.outputs:
                    emitter.lines.append(f"alter {load_cap(name)} = {number(spec.loads[0] * PF)}")
                size = step(spec.slews[pin][i], spec.loads[0])
                emitter.lines.append(f"tran {number(size)} {number(end)} 0 {number(size)}")
                leakage = emitter.measure(f"meas tran {{name}} find i(vvdd) at={number(start)}")
                leakage = f"(-{leakage})"
                energy(emitter, ("passive", spec.name, pin, state, "rise", i), start, second, leakage, 0, vdd, False)
                energy(emitter, ("passive", spec.name, pin, state, "fall", i), second, end, leakage, 0, vdd, False)
                emitter.lines.append("destroy all")
                plan.session.add(bench, emitter.block(1))


def source_power(spec, state, vdd, current):
    """Expression of the power that every source delivers, in pW, with current(name) giving each current."""
    terms = [f"{number(vdd)} * {current('vvdd')}"]
    terms += [f"{number(vdd)} * {current(source(pin))}" for pin in spec.inputs if state.get(pin)]
    return f"-({' + '.join(terms)}) * 1e12"


def leakage_runs(plan, spec, bench):
    """Power from every source at the DC operating point of every input state, with a three-state
    output floating where the state disables it."""
    vdd = plan.corner.vdd
    for state in states(list(spec.inputs)):
        emitter = Emitter(plan)
        emitter.lines += alter_sources(spec, dict(state), vdd, 1.0)
        if spec.three_state:
            emitter.lines += ["alter @v_held[pwl] = [ 0 0 1 0 ]", "alter @v_control[pwl] = [ 0 0 1 0 ]"]
        emitter.lines.append("op")
        emitter.result(("leakage", spec.name, condition(state)), source_power(spec, state, vdd, lambda name: f"i({name})"))
        emitter.lines.append("destroy all")
        plan.session.add(bench, emitter.block(1))


# three-state enable and disable

def three_state_runs(plan, spec, bench, points=None):
    """Enable arcs from the other rail, disable arcs with the output pinned at mid-supply,
    and the output's capacitance with the driver off."""
    vdd = plan.corner.vdd
    levels = plan.levels
    for output, enable in spec.three_state.items():
        (pin,) = enable.names
        data = [name for name in spec.inputs if name != pin]
        function = spec.function[output]
        grid = points or [(i, j) for i in range(len(spec.slews[pin])) for j in range(len(spec.loads))]
        for value in (1, 0):
            side = {name: 0 for name in data}
            for name in data:
                side[name] = value
            if function({**side, pin: 0}) != bool(value):
                continue
            edge_out = "rise" if value else "fall"
            for i, j in grid:
                slew, load = spec.slews[pin][i], spec.loads[j]
                emitter = Emitter(plan)
                full = ramp(slew)
                # the output rests at the other rail, held there until the enable edge starts
                start = 0.2 * NS
                enable_at = start + 0.5 * NS
                end = enable_at + full + settle(load)
                waves = {name: bool(value) for name in data}
                waves[pin] = [(0.0, vdd), (enable_at, vdd), (enable_at + full, 0.0), (end, 0.0)]
                emitter.lines += alter_sources(spec, waves, vdd, end)
                other = 0.0 if value else vdd
                emitter.lines += [f"alter @v_held[pwl] = {pwl([(0.0, other), (end, other)])}",
                                  f"alter @v_control[pwl] = {pwl([(0.0, 1.0), (enable_at - 0.02 * NS, 1.0), (enable_at - 0.01 * NS, 0.0), (end, 0.0)])}",
                                  f"alter {load_cap(output)} = {number(load * PF)}"]
                size = step(slew, load)
                emitter.lines.append(f"tran {number(size)} {number(end)} 0 {number(size)}")
                base = (spec.name, output, pin, "enable")
                delay = emitter.measure(meas_delay("{name}", pin, "fall", output, edge_out, levels, enable_at))
                transition = emitter.measure(meas_slew("{name}", output, edge_out, levels, enable_at))
                emitter.result(("delay",) + base + (edge_out, i, j), f"{delay} * 1e9")
                emitter.result(("slew",) + base + (edge_out, i, j), f"{transition} * 1e9")
                leakage = emitter.measure(f"meas tran {{name}} find i(vvdd) at={number(start)}")
                energy(emitter, ("energy",) + base + (edge_out, i, j), enable_at, end, f"(-{leakage})", load, vdd,
                       edge_out == "rise")
                input_charge(emitter, ("capacitance", spec.name, pin, condition(side), "fall", i, j), pin,
                             enable_at, end, vdd)
                emitter.lines.append("destroy all")
                plan.session.add(bench, emitter.block(1))

            # disable: output pinned at mid-supply, delay until the driver's current is down to a tenth
            # (0 to Z is a low output letting go, so it is the rise table)
            slew_points = sorted({i for i, _ in grid})
            disable_edge = "fall" if value else "rise"
            for i in slew_points:
                slew = spec.slews[pin][i]
                emitter = Emitter(plan)
                full = ramp(slew)
                disable_at = 0.5 * NS
                end = disable_at + full + 1.0 * NS
                waves = {name: bool(value) for name in data}
                waves[pin] = [(0.0, 0.0), (disable_at, 0.0), (disable_at + full, vdd), (end, vdd)]
                emitter.lines += alter_sources(spec, waves, vdd, end)
                emitter.lines += [f"alter @v_held[pwl] = {pwl([(0.0, levels.half), (end, levels.half)])}",
                                  f"alter @v_control[pwl] = {pwl([(0.0, 1.0), (end, 1.0)])}",
                                  f"alter {load_cap(output)} = {number(1e-15)}"]
                size = step(slew, 0.001)
                emitter.lines.append(f"tran {number(size)} {number(end)} 0 {number(size)}")
                on = emitter.measure(f"meas tran {{name}} find i(v_held) at={number(disable_at)}")
                emitter.lines.append(f"let tenth_{on} = {on} / 10")
                delay = emitter.measure(
                    f"meas tran {{name}} trig v({pin}) val={number(levels.half)} rise=1 "
                    f"targ i(v_held) val=$&tenth_{on} cross=1 td={number(disable_at)}")
                for j in sorted({j for _, j in grid}):
                    emitter.result(("delay", spec.name, output, pin, "disable", disable_edge, i, j),
                                   f"{delay} * 1e9")
                input_charge(emitter, ("capacitance", spec.name, pin, condition(side), "rise", i, 0), pin,
                             disable_at, end, vdd)
                emitter.lines.append("destroy all")
                plan.session.add(bench, emitter.block(1))

        # output capacitance with the driver off: the pinned output ramps through the switch
        emitter = Emitter(plan)
        slew = spec.slews[pin][len(spec.slews[pin]) // 2]
        full = ramp(slew)
        start, end = 0.5 * NS, 0.5 * NS + 2 * (full + 1.0 * NS)
        second = start + full + 1.0 * NS
        waves = {name: 0 for name in data}
        waves[pin] = 1
        emitter.lines += alter_sources(spec, waves, vdd, end)
        emitter.lines += [f"alter @v_held[pwl] = {pwl([(0.0, 0.0), (start, 0.0), (start + full, vdd), (second, vdd), (second + full, 0.0), (end, 0.0)])}",
                          f"alter @v_control[pwl] = {pwl([(0.0, 1.0), (end, 1.0)])}",
                          f"alter {load_cap(output)} = {number(1e-18)}"]
        emitter.lines.append(f"tran {number(step(slew, 0.001))} {number(end)}")
        for edge, begin, finish in (("rise", start, second), ("fall", second, end)):
            charge = emitter.measure(f"meas tran {{name}} integ i(v_held) from={number(begin)} to={number(finish)}")
            emitter.result(("capacitance", spec.name, output, "off", edge, 0, 0), f"abs({charge}) / {number(vdd)} * 1e12")
        emitter.lines.append("destroy all")
        plan.session.add(bench, emitter.block(1))


# flops

class FlopTimeline:
    """Clock and data waveforms of one flop run, built edge by edge."""

    def __init__(self, vdd, clock_slew, data_slew):
        self.vdd = vdd
        self.clock_full = ramp(clock_slew)
        self.data_full = ramp(data_slew)
        self.clock = [(0.0, 0.0)]
        self.data = [(0.0, 0.0)]

    def clock_to(self, start, high):
        level_before = self.clock[-1][1]
        target = self.vdd if high else 0.0
        self.clock += [(start, level_before), (start + self.clock_full, target)]
        return start + self.clock_full / 2

    def data_to(self, start, high):
        level_before = self.data[-1][1]
        target = self.vdd if high else 0.0
        self.data += [(start, level_before), (start + self.data_full, target)]
        return start + self.data_full / 2

    def close(self, end):
        self.clock.append((end, self.clock[-1][1]))
        self.data.append((end, self.data[-1][1]))


def flop_waves(spec, timeline):
    flop = spec.flop
    waves = {flop["clock"]: timeline.clock, flop["data"]: timeline.data}
    for pin in spec.inputs:
        waves.setdefault(pin, 0)
    return waves


def clock_to_q_runs(plan, spec, bench, points=None, drive=False):
    """Clock-to-Q of both edges over the clock slew and load grid, with the clock and data pins'
    passive energy and capacitance on the runs at the smallest load.

    With drive, the bench is the driven testbench and only clock-to-Q from the clock buffer's
    input is kept, under the key "driven"."""
    vdd = plan.corner.vdd
    levels = plan.levels
    clock, data, output = spec.flop["clock"], spec.flop["data"], spec.flop["output"]
    grid = points or [(i, j) for i in range(len(spec.slews[clock])) for j in range(len(spec.loads))]
    for i, j in grid:
        clock_slew, load = spec.slews[clock][i], spec.loads[j]
        data_slew = spec.slews[data][min(i, len(spec.slews[data]) - 1)]
        timeline = FlopTimeline(vdd, clock_slew, data_slew)
        phase = timeline.clock_full + settle(load) + 0.3 * NS
        data_phase = timeline.data_full + 0.3 * NS
        time = 0.1 * NS
        edges = []
        # E0 loads 0, E1 captures 1, E2 captures 0, E3 clocks 0 again with no change at Q
        data_edges = []
        for capture in (0, 1, 0, 0):
            low_start = time
            if capture != (timeline.data[-1][1] > 0):
                # the data moves once the clock's falling edge has settled, so that each
                # pin's energy is read in its own window
                data_edges.append(time + DATA_DELAY)
                timeline.data_to(time + DATA_DELAY, capture)
            time = low_start + max(phase, DATA_DELAY + data_phase + 0.2 * NS)
            edges.append(time)
            timeline.clock_to(time, True)
            time += phase
            timeline.clock_to(time, False)
            edges.append(time)
            time += timeline.clock_full
        end = time + 0.1 * NS
        timeline.close(end)
        emitter = Emitter(plan)
        emitter.lines += alter_sources(spec, flop_waves(spec, timeline), vdd, end)
        emitter.lines.append(f"alter {load_cap(output)} = {number(load * PF)}")
        size = step(min(clock_slew, data_slew), load)
        emitter.lines.append(f"tran {number(size)} {number(end)} 0 {number(size)}")
        base = (spec.name, output, clock, "")
        if drive:
            for edge_out, rise_at in (("rise", edges[2]), ("fall", edges[4])):
                delay = emitter.measure(meas_delay("{name}", driven(clock), "rise", output, edge_out, levels,
                                                   rise_at - 0.01 * NS))
                emitter.result(("driven",) + base + (edge_out, i, j), f"{delay} * 1e9")
            emitter.lines.append("destroy all")
            plan.session.add(bench, emitter.block(1))
            continue
        leakage = emitter.measure(f"meas tran {{name}} find i(vvdd) at={number(edges[0] - 0.01 * NS)}")
        leakage = f"(-{leakage})"
        for edge_out, rise_at, fall_at in (("rise", edges[2], edges[3]), ("fall", edges[4], edges[5])):
            delay = emitter.measure(meas_delay("{name}", clock, "rise", output, edge_out, levels,
                                               rise_at - 0.01 * NS))
            transition = emitter.measure(meas_slew("{name}", output, edge_out, levels, rise_at - 0.01 * NS))
            emitter.result(("delay",) + base + (edge_out, i, j), f"{delay} * 1e9")
            emitter.result(("slew",) + base + (edge_out, i, j), f"{transition} * 1e9")
            energy(emitter, ("energy",) + base + (edge_out, i, j), rise_at, fall_at, leakage, load, vdd,
                   edge_out == "rise")
        if j == 0:
            # passive energy: clock edges E3 (rise) and the fall after E2, data edges while the clock is low
            energy(emitter, ("passive", spec.name, clock, "rise", i), edges[6], edges[7], leakage, 0, vdd, False)
            energy(emitter, ("passive", spec.name, clock, "fall", i), edges[5], edges[6], leakage, 0, vdd, False)
            input_charge(emitter, ("capacitance", spec.name, clock, "", "rise", i, j), clock,
                         edges[6], edges[7], vdd)
            input_charge(emitter, ("capacitance", spec.name, clock, "", "fall", i, j), clock,
                         edges[5], edges[6], vdd)
            data_rise = (data_edges[0] - 0.02 * NS, edges[2])
            data_fall = (data_edges[1] - 0.02 * NS, edges[4])
            for edge, (begin, finish) in (("rise", data_rise), ("fall", data_fall)):
                energy(emitter, ("passive", spec.name, data, edge, i), begin, finish, leakage, 0, vdd, False)
                input_charge(emitter, ("capacitance", spec.name, data, "", edge, i, j), data, begin, finish, vdd)
        emitter.lines.append("destroy all")
        plan.session.add(bench, emitter.block(1))


def verdict(tag, expected, vdd):
    """Control lines that move the passing or the failing bound to the trial offset.

    A trial passes when its clock-to-Q (try_TAG) is at most 5% over the reference (limit_TAG)
    and the output ends within 10% of the supply of the captured value (final_TAG)."""
    return [f"if (try_{tag} le {GROWTH} * $limit_{tag}) & (abs(final_{tag} - {number(expected)}) lt {number(0.1 * vdd)})",
            f"set pass_{tag} = \"$&mid_{tag}\"",
            "else",
            f"set fail_{tag} = \"$&mid_{tag}\"",
            "end"]


def pwl_vector(name, pin, points):
    """Control lines that build a PWL vector whose times may be control-script expressions."""
    lines = [f"let {name} = unitvec({2 * len(points)}) * 0"]
    for index, (time, volts) in enumerate(points):
        volts = volts if isinstance(volts, str) else number(volts)
        lines += [f"let {name}[{2 * index}] = {time}", f"let {name}[{2 * index + 1}] = {volts}"]
    return lines + [f"alter @{source(pin)}[pwl] = {name}"]


def search_run(spec, end, load):
    """Other inputs held low, the load, and the transient of one search trial."""
    lines = [f"alter @{source(pin)}[pwl] = {pwl([(0.0, 0.0), (end, 0.0)])}"
             for pin in spec.inputs if pin not in (spec.flop["clock"], spec.flop["data"])]
    lines.append(f"alter {load_cap(spec.flop['output'])} = {number(load * PF)}")
    return lines, f"tran {number(SEARCH_STEP)} {number(end)} 0 {number(SEARCH_STEP)}"


def search(plan, bench, spec, key, pass_bound, fail_bound, build, check, reference):
    """Bisection of one offset between a passing and a failing bound, STEPS runs after a reference run.

    build(offset) gives (alter lines, tran line) with offset a control-script expression; check
    names the output edge and rail that a passing run must show; reference is the offset of the
    reference run, whose clock-to-Q sets the 5% limit."""
    emitter = Emitter(plan)
    plan.searches += 1
    tag = f"s{plan.searches}"
    edge, expected, after = check
    levels = plan.levels
    lines, tran = build(number(reference))
    emitter.lines += lines + [tran]
    base = emitter.measure(meas_delay("{name}", spec.flop["clock"], "rise", spec.flop["output"], edge, levels,
                                      after))
    emitter.result(key + ("reference",), f"{base} * 1e9")
    emitter.lines += [f"set limit_{tag} = \"$&{base}\"", "destroy all",
                      f"set pass_{tag} = {number(pass_bound)}", f"set fail_{tag} = {number(fail_bound)}",
                      f"repeat {STEPS}",
                      f"let mid_{tag} = ($pass_{tag} + $fail_{tag}) / 2"]
    lines, tran = build(f"mid_{tag}")
    emitter.lines += lines + [tran, f"let try_{tag} = 1"]
    emitter.lines.append(meas_delay(f"try_{tag}", spec.flop["clock"], "rise", spec.flop["output"], edge, levels,
                                    after))
    output = spec.flop["output"].lower()
    emitter.lines += [f"let final_{tag} = v({output})[length(v({output})) - 1]"]
    emitter.lines += verdict(tag, expected, plan.corner.vdd) + ["destroy all", "end"]
    emitter.result(key, f"$pass_{tag} * 1e9")
    plan.session.add(bench, emitter.block(STEPS + 1))


def constraint_runs(plan, spec, bench, points=None):
    """Setup and hold of both data edges over the 3x3 grid, and the minimum clock pulse widths."""
    vdd = plan.corner.vdd
    clock, data, output = spec.flop["clock"], spec.flop["data"], spec.flop["output"]
    clock_axis = spec.constraint_slews(clock)
    data_axis = spec.constraint_slews(data)
    load = spec.loads[0]
    grid = points or [(i, k) for i in range(3) for k in range(3)]
    for i, k in grid:
        data_slew, clock_slew = data_axis[i], clock_axis[k]
        clock_full, data_full = ramp(clock_slew), ramp(data_slew)
        span = clock_full / 2 + data_full / 2
        for kind in ("setup", "hold"):
            for data_edge in ("rise", "fall"):
                new = 1 if data_edge == "rise" else 0
                if kind == "setup":
                    # Q starts at the old value and must take the new one at the second edge
                    captured, initial = new, 1 - new
                    pass_bound, fail_bound = span + 1.0 * NS, -(span + 0.3 * NS)
                else:
                    # the edge captures the old data, which then changes offset after the edge
                    captured, initial = 1 - new, new
                    pass_bound, fail_bound = span + 0.6 * NS, -(span + 0.5 * NS)
                edge_out = "rise" if captured else "fall"
                first_rise = 0.1 * NS
                first_fall = first_rise + clock_full + settle(load) + 0.3 * NS
                low_start = first_fall + clock_full
                centre = low_start + 0.2 * NS + data_full + max(pass_bound, -fail_bound) + data_full / 2
                second_rise = centre - clock_full / 2
                end = second_rise + clock_full + settle(load) + 0.6 * NS + max(pass_bound, -fail_bound) + data_full

                def build(offset, kind=kind, initial=initial, captured=captured, new=new,
                          centre=centre, second_rise=second_rise, end=end, clock_full=clock_full,
                          data_full=data_full, low_start=low_start, first_rise=first_rise, first_fall=first_fall):
                    old = vdd * initial
                    lines = [f"alter @{source(clock)}[pwl] = " + pwl([(0.0, 0.0), (first_rise, 0.0),
                             (first_rise + clock_full, vdd), (first_fall, vdd), (first_fall + clock_full, 0.0),
                             (second_rise, 0.0), (second_rise + clock_full, vdd), (end, vdd)])]
                    if kind == "setup":
                        change = f"({number(centre)} - {offset} - {number(data_full / 2)})"
                        points_ = [("0", old), (change, old), (f"({change} + {number(data_full)})", vdd * new),
                                   (number(end), vdd * new)]
                    else:
                        # data settles at the captured value early in the low phase
                        settle_at = low_start + 0.1 * NS
                        change = f"({number(centre)} + {offset} - {number(data_full / 2)})"
                        points_ = [("0", old), (number(settle_at), old),
                                   (number(settle_at + data_full), vdd * captured),
                                   (change, vdd * captured), (f"({change} + {number(data_full)})", vdd * new),
                                   (number(end), vdd * new)]
                    lines += pwl_vector("pw_d", data, points_)
                    tail, tran = search_run(spec, end, load)
                    return lines + tail, tran

                search(plan, bench, spec, (kind, spec.name, data, data_edge, i, k), pass_bound, fail_bound, build,
                       (edge_out, vdd * captured, second_rise - 0.01 * NS), pass_bound)

    # pulse widths on the clock's three constraint slews
    data_full = ramp(data_axis[0])
    for k in sorted({k for _, k in grid}):
        clock_full = ramp(clock_axis[k])
        phase = clock_full + settle(load) + 0.3 * NS
        for pulse in ("high", "low"):
            for new in (1, 0):
                pass_bound = phase + 0.3 * NS
                first_fall = 0.1 * NS + clock_full + phase + data_full
                # the pulse starts once the data has moved to its new value
                start = first_fall + clock_full + 0.3 * NS if pulse == "high" else first_fall
                end = start + pass_bound + clock_full + phase + 0.5 * NS

                def build(width, pulse=pulse, new=new, clock_full=clock_full, first_fall=first_fall, start=start,
                          end=end):
                    old = vdd * (1 - new)
                    if pulse == "high":
                        data_at = first_fall + clock_full + 0.1 * NS
                        rest, peak = 0.0, vdd
                        head = [(number(0.0), 0.0), (number(0.1 * NS), 0.0), (number(0.1 * NS + clock_full), vdd),
                                (number(first_fall), vdd), (number(first_fall + clock_full), 0.0)]
                    else:
                        data_at = 0.1 * NS + clock_full + 0.2 * NS
                        rest, peak = vdd, 0.0
                        head = [(number(0.0), 0.0), (number(0.1 * NS), 0.0), (number(0.1 * NS + clock_full), vdd)]
                    # a pulse narrower than one ramp turns back before reaching the far rail
                    lines = [f"let turn = ({width} + {number(clock_full)}) / 2",
                             f"let turn = turn - ({width} gt {number(clock_full)}) * (turn - {number(clock_full)})",
                             f"let depth = {number(rest)} + ({number(peak - rest)}) * turn / {number(clock_full)}"]
                    wave = head + [(number(start), rest), (f"({number(start)} + turn)", "depth"),
                                   (f"({number(start)} + {width} + {number(clock_full)} - turn + 1e-13)", "depth"),
                                   (f"({number(start)} + {width} + {number(clock_full)} + 2e-13)", rest),
                                   (number(end), rest)]
                    lines += pwl_vector("pw_c", clock, wave)
                    data_wave = [(0.0, old), (data_at, old), (data_at + data_full, vdd * new), (end, vdd * new)]
                    lines.append(f"alter @{source(data)}[pwl] = {pwl(data_wave)}")
                    tail, tran = search_run(spec, end, load)
                    return lines + tail, tran

                # the high pulse captures on its own rise, the low pulse on the rise that ends it
                edge_out = "rise" if new else "fall"
                search(plan, bench, spec, ("pulse", spec.name, clock, pulse, edge_out, k), pass_bound, 0.0,
                       build, (edge_out, vdd * new, start - 0.01 * NS), pass_bound)


def flop_leakage_runs(plan, spec, bench):
    """Supply current with the clock, data and stored value in each of their eight states."""
    vdd = plan.corner.vdd
    clock, data, output = spec.flop["clock"], spec.flop["data"], spec.flop["output"]
    for state in states([clock, data, output]):
        clock_level, data_level, stored = state[clock], state[data], state[output]
        clock_points = [(0.0, 0.0), (0.5 * NS, 0.0), (0.55 * NS, vdd)]
        if not clock_level:
            clock_points += [(1.5 * NS, vdd), (1.55 * NS, 0.0)]
        data_points = [(0.0, vdd * stored), (2.0 * NS, vdd * stored), (2.05 * NS, vdd * data_level)]
        end = DYNAMIC_SETTLE if spec.dynamic else LEAKAGE_SETTLE
        clock_points.append((end, clock_points[-1][1]))
        data_points.append((end, data_points[-1][1]))
        emitter = Emitter(plan)
        emitter.lines += alter_sources(spec, {clock: clock_points, data: data_points}, vdd, end)
        # gear integration, because the trapezoidal rule rings by microamps on these long steps
        emitter.lines += ["option method=gear", f"tran 1n {number(end)} 0 {number(end / 100)}", "option method=trap"]
        levels = {pin: (clock_level if pin == clock else data_level if pin == data else 0) for pin in spec.inputs}
        currents = {}
        for name in ["vvdd"] + [source(pin) for pin in spec.inputs if levels[pin]]:
            currents[name] = emitter.measure(f"meas tran {{name}} avg i({name}) from={number(0.75 * end)} "
                                             f"to={number(0.95 * end)}")
        emitter.result(("leakage", spec.name, condition(state)),
                       source_power(spec, levels, vdd, lambda name: currents[name]))
        emitter.lines.append("destroy all")
        plan.session.add(bench, emitter.block(1))


def add_testbench(plan, spec):
    """The cell's testbench in the plan's session, with the output switch of a three-state cell."""
    text, saves = testbench(plan, spec, hold_output=next(iter(spec.three_state), None))
    plan.session.bench(spec.name, text, saves)
    return spec.name


def comparison_points(spec, pin):
    """Grid indices of every point at which a kit cell is compared: the datasheets' three points, the
    96.6 ps row over every load, and the middle slew at the smallest load, where the Liberty takes
    pin capacitance and passive energy."""
    points = {spec.point(pin, slew, load) for slew, load in DATASHEET_POINTS.values()}
    row = spec.point(pin, *DATASHEET_POINTS["middle"])[0]
    points |= {(row, j) for j in range(len(spec.loads))}
    points.add((len(spec.slews[pin]) // 2, 0))
    points.add(spec.comparison(pin))
    return sorted(points)


def plan_cell(plan, spec, compare_only=False):
    """Adds every measurement of a cell to the plan; compare_only keeps the points that the engine
    check and the datasheets compare."""
    bench = add_testbench(plan, spec)
    if spec.flop:
        clock = spec.flop["clock"]
        points = comparison_points(spec, clock) if compare_only else None
        clock_to_q_runs(plan, spec, bench, points)
        constraint_runs(plan, spec, bench, [(0, 0)] if compare_only else None)
        flop_leakage_runs(plan, spec, bench)
        return
    points = comparison_points(spec, spec.inputs[0]) if compare_only else None
    toggle_runs(plan, spec, bench, points)
    if spec.three_state:
        three_state_runs(plan, spec, bench, points)
    if not compare_only:
        passive_runs(plan, spec, bench)
    leakage_runs(plan, spec, bench)


def plan_driven(plan, spec, pins, driver):
    """Delays of the given pins' arcs at the datasheets' middle point, each pin driven by the kit
    buffer from the ramp and timed from the buffer's input."""
    if not pins:
        return
    text, saves = testbench(plan, spec, driver=driver)
    bench = f"{spec.name}_driven"
    plan.session.bench(bench, text, saves)
    # the point need not lie on the cell's own axes (a _4 cell's loads), so it becomes a 1 by 1 grid
    slew, load = DATASHEET_POINTS["middle"]
    point = replace(spec, slews={pin: (slew,) for pin in spec.inputs}, loads=(load,))
    if spec.flop:
        clock = spec.flop["clock"]
        if list(pins) != [clock]:
            raise SpecError(f"{spec.name}: only the clock of a flop is driven, not {', '.join(pins)}")
        clock_to_q_runs(plan, point, bench, [(0, 0)], drive=True)
        return
    for pin in pins:
        toggle_runs(plan, point, bench, [(0, 0)], pins=[pin], drive=True)
