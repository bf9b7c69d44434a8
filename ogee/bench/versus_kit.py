"""Each drawn cell against its nearest kit cell: bare and driven delays, pin capacitance, setup and hold."""

import csv
import json
import math
import os
import sys
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

from ogee.bench import flop, sim
from ogee.bench.sim import BenchError, number
from ogee.cells import ROOT, drawn
from ogee.char import spec as spec_table
from ogee.char.logic import condition, sensitising, states
from ogee.files import install

COMPARE = ROOT / "build" / "char" / "compare.json"
CSV = "versus_kit.csv"

# the comparison point
SLEW = 96.6e-12
LOAD = 46.8e-15
# setup and hold at the first point of the Liberty's constraint tables
CONSTRAINT_SLEW = 18.6e-12
CONSTRAINT_LOAD = 1e-15

GROWTH = 1.05
MARGIN = 0.1
STEPS = 10
WORKERS = 2

# Largest transient step. 2 ps moves the delays of a 1 ps step by under 0.01%.
STEP = 2e-12

ROLES = ("ours", "kit")
WAYS = ("bare", "driven")

SWITCH_MODEL = ".model hold_switch sw vt=0.5 vh=0.1 ron=10 roff=1e13"
# the net between a driven pin's source and its buffer
BUFFER_IN = "buffer_in"


def ramp(slew):
    return slew * flop.RAMP_PER_SLEW


def settle(load):
    """Time an output edge needs to finish into `load`, with room for the driver."""
    return 0.4e-9 + 2.5e4 * load


# cells and their kit cells

@dataclass(frozen=True)
class Pair:
    ours: object
    kit: object

    def spec(self, role):
        return self.ours if role == "ours" else self.kit


def data_arcs(spec):
    """{(pin, output): [side states]} of every arc from a data input through the function."""
    arcs = {}
    for output, function in spec.function.items():
        enable = spec.three_state.get(output)
        for pin in spec.inputs:
            found = sensitising(function, pin, spec.inputs, enable)
            if found:
                arcs[(pin, output)] = [side for side, _ in found]
    return arcs


def senses(spec, pin, output):
    return {frozenset(side.items()): sense
            for side, sense in sensitising(spec.function[output], pin, spec.inputs, spec.three_state.get(output))}


def enable_pin(spec, output):
    names = spec.three_state[output].names
    if len(names) != 1:
        raise BenchError(f"{spec.name}: the enable of {output} must be one pin, not {spec.three_state[output].text}")
    return names[0]


def delay_arcs(spec):
    """(pin, output) of every arc that a delay ratio is taken on."""
    if spec.flop:
        return {(spec.flop["clock"], spec.flop["output"])}
    arcs = set(data_arcs(spec))
    arcs |= {(enable_pin(spec, output), output) for output in spec.three_state}
    return arcs


def check_pair(pair):
    """The kit cell must offer every pin, arc and side state of ours."""
    ours, kit = pair.ours, pair.kit
    for pin in ours.inputs:
        if pin not in kit.inputs:
            raise BenchError(f"{kit.name} lacks pin {pin} of {ours.name}")
    for pin in kit.inputs:
        if pin not in ours.inputs:
            raise BenchError(f"{kit.name} has input {pin}, which {ours.name} lacks and char.toml does not tie")
    for output in ours.outputs:
        if output not in kit.outputs:
            raise BenchError(f"{kit.name} lacks output {output} of {ours.name}")
    if ours.flop:
        if kit.flop != ours.flop:
            raise BenchError(f"{kit.name} is no flop with the clock, data and output of {ours.name}")
    else:
        kit_arcs = data_arcs(kit)
        for (pin, output), sides in data_arcs(ours).items():
            if (pin, output) not in kit_arcs:
                raise BenchError(f"{kit.name} has no arc from {pin} to {output}, which {ours.name} has")
            if senses(ours, pin, output) != senses(kit, pin, output):
                raise BenchError(f"{kit.name} and {ours.name} differ in the side states or sense of {pin} to {output}")
        for output in ours.three_state:
            pin = enable_pin(ours, output)
            if output not in kit.three_state or kit.three_state[output].names != [pin]:
                raise BenchError(f"{kit.name} has no enable arc from {pin} to {output}, which {ours.name} has")
    arc_pins = {pin for pin, _ in delay_arcs(ours)}
    for pin in ours.bounded:
        if pin not in arc_pins:
            raise BenchError(f"{ours.name}: bounded pin {pin} has no delay arc")


def load_pairs(names, extracted, description, netlists=None):
    """Each named cell with its kit cell, read from the characterisation description.

    netlists maps a cell to a netlist that stands in for its extracted one (signoff's own)."""
    extracted = Path(extracted)
    try:
        for name in names:
            sim.netlist(name, extracted)
        ours = spec_table.load(names, extracted, description)
        kits = {}
        for name in names:
            if not ours[name].kit:
                raise BenchError(f"{description}: {name} names no nearest kit cell")
            kits[name] = ours[name].kit
        for kit in sorted(set(kits.values())):
            sim.netlist(kit, extracted)
        kit_specs = spec_table.load(sorted(set(kits.values())), extracted, description)
    except spec_table.SpecError as error:
        raise BenchError(str(error)) from None
    if netlists is not None and not set(netlists) & set(names):
        raise BenchError(f"signoff's netlist holds none of {', '.join(names)}")
    for cell, path in (netlists or {}).items():
        if cell in ours:
            path = Path(path)
            if sim.ports(path, cell) != ours[cell].ports:
                raise BenchError(f"{path}: ports of {cell} differ from {ours[cell].netlist}")
            ours[cell].netlist = path
    pairs = [Pair(ours[name], kit_specs[kits[name]]) for name in names]
    for pair in pairs:
        check_pair(pair)
    return pairs


def signoff_netlists(path):
    """The cells whose .subckt signoff's netlist holds, mapped to that netlist."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise BenchError(f"{path}: signoff's netlist is missing") from None
    except OSError as error:
        raise BenchError(f"{path}: cannot read signoff's netlist: {error.strerror}") from None
    found = {}
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            found[words[1]] = path
    return found


# results

@dataclass(frozen=True)
class Key:
    """One delay of a cell pair. edge is the output edge, or for a disable the level Z leaves."""
    quantity: str
    pin: str
    output: str
    edge: str


@dataclass
class Row:
    key: Key
    state: str
    delays: dict


@dataclass
class Charge:
    """Charge over swing of one input edge of the bare instances, in farads by role."""
    pin: str
    state: str
    edge: str
    values: dict


@dataclass
class Result:
    rows: list = field(default_factory=list)
    charges: list = field(default_factory=list)
    # (kind, data edge) -> {role: seconds}
    constraints: dict = field(default_factory=dict)

    def add(self, other):
        self.rows += other.rows
        self.charges += other.charges
        self.constraints.update(other.constraints)


def slowest(rows):
    """{Key: {(role, way): seconds}}, each the slowest side state of each cell."""
    table = {}
    for row in rows:
        entry = table.setdefault(row.key, {})
        for slot, value in row.delays.items():
            entry[slot] = max(entry.get(slot, -math.inf), value)
    return table


def ratio(table, key, way):
    try:
        return table[key][("ours", way)] / table[key][("kit", way)]
    except KeyError:
        raise BenchError(f"no {way} delay of {key.pin} to {key.output} ({key.edge}) for both cells") from None


def worst_ratio(table, keys, way):
    """The largest ratio of ours to the kit's over the keys."""
    return max(ratio(table, key, way) for key in keys)


def capacitances(charges, role):
    """{pin: farads} of one cell: the larger over side states of each edge, then the mean of both edges."""
    edges = {}
    for charge in charges:
        if role in charge.values:
            entry = edges.setdefault(charge.pin, {})
            entry[charge.edge] = max(entry.get(charge.edge, -math.inf), charge.values[role])
    found = {}
    for pin, entry in edges.items():
        if set(entry) != {"rise", "fall"}:
            raise BenchError(f"pin {pin} has a capacitance on its {', '.join(entry)} edge only")
        found[pin] = (entry["rise"] + entry["fall"]) / 2
    return found


def differences(constraints, kind):
    """The larger over both data edges of ours minus the kit's, in seconds."""
    found = [values["ours"] - values["kit"] for (kind_, _), values in constraints.items() if kind_ == kind]
    if not found:
        raise BenchError(f"no {kind} time measured")
    return max(found)


def figures(pair, result):
    """The printed figures of one cell, all but the datasheet gap."""
    name = pair.ours.name
    table = slowest(result.rows)
    delay_keys = [key for key in table if key.quantity in ("delay", "enable")]
    bounded = [key for key in delay_keys if key.quantity == "delay" and key.pin in pair.ours.bounded]
    recorded = [key for key in delay_keys if key not in bounded]
    found = {}
    if bounded:
        found[f"{name}_driven_ratio"] = worst_ratio(table, bounded, "driven")
        found[f"{name}_bare_ratio"] = worst_ratio(table, bounded, "bare")
    if recorded:
        found[f"{name}_recorded_ratio"] = worst_ratio(table, recorded, "driven")

    ours, kit = capacitances(result.charges, "ours"), capacitances(result.charges, "kit")
    for pin in pair.ours.inputs:
        if pin not in ours or pin not in kit:
            raise BenchError(f"{name}: no capacitance of pin {pin} measured on both cells")
    found[f"{name}_cap_ratio"] = max(ours[pin] / kit[pin] for pin in pair.ours.inputs)

    if pair.ours.flop:
        for kind in ("setup", "hold"):
            found[f"{name}_{kind}_diff_ps"] = differences(result.constraints, kind) * 1e12
    # disable delays are the bare ones, from the pin's own 50% point as in the Liberty
    if pair.ours.three_state:
        disables = [key for key in table if key.quantity == "disable"]
        if not disables:
            raise BenchError(f"{name}: no disable delay measured")
        found[f"{name}_disable_ps"] = max(table[key][("ours", "bare")] for key in disables) * 1e12
        found[f"{name}_kit_disable_ps"] = max(table[key][("kit", "bare")] for key in disables) * 1e12
    return found


# the characterisation's driven delays

def read_compare(path, corner):
    """{cell: {"kit": name or None, "arcs": {(related, output): {"rise": s, "fall": s}}}} at a corner."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise BenchError(f"{path}: missing (ogee char writes it)") from None
    except OSError as error:
        raise BenchError(f"{path}: cannot read it: {error.strerror}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise BenchError(f"{path}: garbled JSON ({error.msg}, line {error.lineno})") from None

    def mapping(value, what):
        if not isinstance(value, dict):
            raise BenchError(f"{path}: {what} is not a table")
        return value

    corners = mapping(mapping(data, "the file").get("corners"), "corners")
    if corner not in corners:
        raise BenchError(f"{path}: no corner {corner} (it has {', '.join(sorted(corners)) or 'none'})")
    driven = mapping(corners[corner], f"corner {corner}").get("driven")
    if driven is None:
        raise BenchError(f"{path}: no driven delays at {corner}")
    found = {}
    for cell, entry in mapping(driven, f"driven delays at {corner}").items():
        entry = mapping(entry, f"{cell} at {corner}")
        arcs = entry.get("arcs")
        if not isinstance(arcs, list):
            raise BenchError(f"{path}: {cell} at {corner} has no list of arcs")
        kit = entry.get("kit")
        if kit is not None and not isinstance(kit, str):
            raise BenchError(f"{path}: the kit cell of {cell} at {corner} is not a name")
        delays = {}
        for arc in arcs:
            arc = mapping(arc, f"an arc of {cell} at {corner}")
            related, output = arc.get("related"), arc.get("output")
            if not isinstance(related, str) or not isinstance(output, str):
                raise BenchError(f"{path}: an arc of {cell} at {corner} lacks its related pin or output")
            if (related, output) in delays:
                raise BenchError(f"{path}: {cell} {related} to {output} at {corner} is given twice")
            edges = {}
            for edge in ("rise", "fall"):
                value = arc.get(edge)
                if isinstance(value, bool) or not isinstance(value, (int, float)):
                    raise BenchError(f"{path}: {cell} {related} to {output} at {corner} has no number for {edge}")
                if not math.isfinite(value) or value <= 0:
                    raise BenchError(f"{path}: {cell} {related} to {output} at {corner} has {edge} {value!r}")
                edges[edge] = value * 1e-9
            delays[(related, output)] = edges
        found[cell] = {"kit": kit, "arcs": delays}
    return found


def expected_driven(spec):
    """(related, output) of the characterisation's driven arcs of a cell: its bounded pins, and a flop's clock."""
    if spec.flop:
        return {(spec.flop["clock"], spec.flop["output"])}
    return {(pin, output) for pin, output in data_arcs(spec) if pin in spec.bounded}


def check_compare(compare, pairs, path, corner):
    """The file must give every driven arc of every cell and its kit cell, and only arcs the bench measures."""
    for pair in pairs:
        ours, kit = pair.ours, pair.kit
        entry = compare.get(ours.name)
        if entry is None:
            raise BenchError(f"{path}: no driven delays of {ours.name} at {corner}")
        if entry["kit"] != kit.name:
            raise BenchError(f"{path}: the kit cell of {ours.name} is {entry['kit']}, cells/char.toml says {kit.name}")
        if kit.name not in compare:
            raise BenchError(f"{path}: no driven delays of {kit.name} at {corner}")
        wanted = expected_driven(ours)
        for spec in (ours, kit):
            given = compare[spec.name]["arcs"]
            for related, output in sorted(wanted - set(given)):
                raise BenchError(f"{path}: no driven {related} to {output} of {spec.name} at {corner}")
            for related, output in sorted(set(given) - delay_arcs(spec)):
                raise BenchError(f"{path}: {spec.name} {related} to {output} is no delay arc of the bench")


def datasheet_gap(pair, result, compare):
    """The largest difference in percent between the bench's driven delays and the file's, over
    every arc that the file gives for the cell and its kit cell, both edges."""
    table = slowest(result.rows)
    gaps = []
    for role in ROLES:
        spec = pair.spec(role)
        for (related, output), edges in compare[spec.name]["arcs"].items():
            for edge, theirs in edges.items():
                key = Key("delay", related, output, edge)
                if key not in table or (role, "driven") not in table[key]:
                    raise BenchError(f"no driven delay of {spec.name} {related} to {output} ({edge}) "
                                     f"to hold against the characterisation's")
                gaps.append(abs(table[key][(role, "driven")] - theirs) / theirs * 100)
    if not gaps:
        raise BenchError(f"the characterisation gives no driven arc of {pair.ours.name} or {pair.kit.name}")
    return max(gaps)


# deck pieces

def points(initial, edges, end, full):
    """PWL points from `initial`, moving to each (start, level) over `full` and holding to `end`."""
    found = [(0.0, initial)]
    level = initial
    for start, target in edges:
        found += [(start, level), (start + full, target)]
        level = target
    found.append((end, level))
    return found


def held(level, end):
    return [(0.0, level), (end, level)]


def node(tag, pin):
    return f"{tag}_{pin.lower()}"


def source_name(tag, pin):
    return f"v{tag}_{pin.lower()}"


@dataclass
class Deck:
    """Instances side by side in one deck, each with its own sources and load."""
    point: object
    driver: Path
    lines: list = field(default_factory=list)
    probes: list = field(default_factory=list)
    includes: dict = field(default_factory=dict)

    def probe(self, name):
        if name not in self.probes:
            self.probes.append(name)
        return name

    def place(self, tag, spec, waves, load, driven=None, pinned=None):
        """One instance. waves gives every input's PWL points; `driven` names the pin that a
        kit buffer drives from that pin's own source; pinned maps an output to the level at
        which an ideal source holds it."""
        self.includes[spec.name] = Path(spec.netlist).resolve()
        pinned = pinned or {}
        nets = {}
        for port in spec.ports:
            if port in spec_table.SUPPLIES:
                nets[port] = port
            elif port in spec.tie:
                nets[port] = spec.tie[port]
            else:
                nets[port] = node(tag, port)
        for pin in spec.inputs:
            if pin == driven:
                self.includes[flop.DRIVER] = Path(self.driver).resolve()
                self.lines.append(flop.pwl(source_name(tag, BUFFER_IN), node(tag, BUFFER_IN), waves[pin]))
                self.lines.append(sim.instance(f"xbuffer_{tag}", flop.DRIVER, self.driver,
                                               {"A": node(tag, BUFFER_IN), "X": nets[pin], "VDD": "VDD",
                                                "VSS": "VSS"}))
            else:
                self.lines.append(flop.pwl(source_name(tag, pin), nets[pin], waves[pin]))
        for output in spec.outputs:
            self.lines.append(f"c{tag}_{output.lower()} {nets[output]} 0 {number(load)}")
            if output in pinned:
                self.lines.append(f"{source_name(tag, 'pin_' + output)} {nets[output]} 0 {number(pinned[output])}")
        self.lines.append(f"x{tag} {' '.join(nets[port] for port in spec.ports)} {spec.name}")

    def hold(self, tag, output, level, release, end):
        """A switch that holds an output at `level` until about 15 ps before `release`."""
        if SWITCH_MODEL not in self.lines:
            self.lines.append(SWITCH_MODEL)
        self.lines += [f"s{tag}_hold {node(tag, output)} {tag}_held {tag}_control 0 hold_switch",
                       f"v{tag}_held {tag}_held 0 {number(level)}",
                       flop.pwl(f"v{tag}_control", f"{tag}_control",
                                [(0.0, 1.0), (release - 20e-12, 1.0), (release - 10e-12, 0.0), (end, 0.0)])]

    def run(self, folder, title, end, step=STEP):
        body = [*self.point.models, *(f".include {path}" for path in self.includes.values()),
                *flop.supplies(self.point.vdd), *self.lines]
        # the run goes on past `end`, so that every window closes inside it
        stop = end + 20e-12
        wave = sim.run(folder, title, body, self.probes, f"{number(step)} {number(stop)} 0 {number(step)}")
        return Measured(wave, self.point.vdd, f"deck {Path(folder) / 'deck.sp'}")


@dataclass
class Measured:
    wave: object
    vdd: float
    where: str

    def crossing(self, name, level, sense, start, stop):
        for when, direction in self.wave.crossings(name, level, start, stop):
            if direction == sense:
                return when
        way = "rises" if sense > 0 else "falls"
        raise BenchError(f"{name} never {way} through {level:.4g} between {start * 1e9:.4g} and "
                         f"{stop * 1e9:.4g} ns ({self.where})")

    def delay(self, source, output, source_sense, output_sense, start, stop):
        """From the source's 50% point to the output's, the output ending within 10% of its new rail."""
        level = self.vdd / 2
        begin = self.crossing(source, level, source_sense, start, stop)
        end = self.crossing(output, level, output_sense, start, stop)
        self.ends_at(output, self.vdd if output_sense > 0 else 0.0, stop)
        return end - begin

    def ends_at(self, name, target, when):
        value = self.wave.at(name, when)
        if abs(value - target) > MARGIN * self.vdd:
            raise BenchError(f"{name} is at {value:.3f} V at {when * 1e9:.4g} ns, not within 10% of the supply "
                             f"of {target:.3g} V ({self.where})")

    def integral(self, name, start, stop):
        """Trapezoidal integral of a signal from start to stop."""
        time, values = self.wave.time, self.wave[name]
        inside = [index for index, when in enumerate(time) if start < when < stop]
        samples = [(start, self.wave.at(name, start))] + [(time[index], values[index]) for index in inside]
        samples.append((stop, self.wave.at(name, stop)))
        return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(samples, samples[1:]))

    def capacitance(self, current, start, stop):
        return abs(self.integral(current, start, stop)) / self.vdd


SLOTS = tuple((role, way) for way in WAYS for role in ROLES)


def tag(role, way):
    return f"{role[0]}{way[0]}"


def source_node(role, way, pin):
    return node(tag(role, way), BUFFER_IN if way == "driven" else pin)


def side_name(side):
    return "_".join(f"{name}-{value}" for name, value in side.items()) or "none"


# delay decks

def place_slots(deck, pair, pin, side, wave, end, load=LOAD, pinned=None):
    """All four instances: side inputs held, `wave` on the pin (through the buffer when driven),
    the pin's source probed, and the bare pin's current for its charge."""
    for role, way in SLOTS:
        spec = pair.spec(role)
        waves = {name: held(deck.point.vdd * side[name], end) for name in spec.inputs if name != pin}
        waves[pin] = wave
        deck.place(tag(role, way), spec, waves, load, driven=pin if way == "driven" else None, pinned=pinned)
        deck.probe(f"v({source_node(role, way, pin)})")
        if way == "bare":
            deck.probe(f"i({source_name(tag(role, way), pin)})")

def data_deck(point, pair, driver, pin, output, side, folder, load=LOAD):
    """A data arc under one side state: the pin rises, then falls, in one transient."""
    vdd = point.vdd
    full = ramp(SLEW)
    start = 0.1e-9
    window = full + settle(load)
    second = start + window
    end = second + window
    deck = Deck(point, driver)
    place_slots(deck, pair, pin, side, points(0.0, [(start, vdd), (second, 0.0)], end, full), end, load)
    for role, way in SLOTS:
        deck.probe(f"v({node(tag(role, way), output)})")
    state = condition(side)
    measured = deck.run(folder, f"versus_kit, {pair.ours.name} and {pair.kit.name}, {pin} to {output} "
                                f"when {state or 'always'}, {point.name}", end)

    result = Result()
    positive = senses(pair.ours, pin, output)[frozenset(side.items())] == "positive"
    for input_edge, (begin, finish), input_sense in (("rise", (start, second), 1), ("fall", (second, end), -1)):
        output_sense = input_sense if positive else -input_sense
        delays = {(role, way): measured.delay(f"v({source_node(role, way, pin)})",
                                              f"v({node(tag(role, way), output)})", input_sense, output_sense,
                                              begin, finish)
                  for role, way in SLOTS}
        edge = "rise" if output_sense > 0 else "fall"
        result.rows.append(Row(Key("delay", pin, output, edge), state, delays))
        result.charges.append(Charge(pin, state, input_edge, {
            role: measured.capacitance(f"i({source_name(tag(role, 'bare'), pin)})", begin, finish)
            for role in ROLES}))
    return result


def enable_deck(point, pair, driver, output, side, folder, load=LOAD):
    """The enable pin falls with Z held at the other rail until just before, for one data state."""
    vdd = point.vdd
    pin = enable_pin(pair.ours, output)
    value = pair.ours.function[output](side)
    full = ramp(SLEW)
    enable_at = 0.7e-9
    end = enable_at + full + settle(load)
    for role in ROLES:
        if pair.spec(role).function[output](side) != value:
            raise BenchError(f"{pair.spec(role).name}: {output} is not {int(value)} when {condition(side)}")
    deck = Deck(point, driver)
    place_slots(deck, pair, pin, side, points(vdd, [(enable_at, 0.0)], end, full), end, load)
    for role, way in SLOTS:
        deck.hold(tag(role, way), output, 0.0 if value else vdd, enable_at, end)
        deck.probe(f"v({node(tag(role, way), output)})")
    state = condition(side)
    measured = deck.run(folder, f"versus_kit, {pair.ours.name} and {pair.kit.name}, {pin} enables {output} "
                                f"when {state}, {point.name}", end)
    sense = 1 if value else -1
    delays = {(role, way): measured.delay(f"v({source_node(role, way, pin)})", f"v({node(tag(role, way), output)})",
                                          -1, sense, enable_at - 20e-12, end)
              for role, way in SLOTS}
    edge = "rise" if value else "fall"
    charges = {role: measured.capacitance(f"i({source_name(tag(role, 'bare'), pin)})", enable_at, end)
               for role in ROLES}
    return Result([Row(Key("enable", pin, output, edge), state, delays)], [Charge(pin, state, "fall", charges)])


def disable_deck(point, pair, driver, output, side, folder, load=LOAD):
    """The enable pin rises with Z pinned at mid-supply. The delay runs from the pin's source at 50%
    to the pinned source's current falling to a tenth of its enabled value, which no load enters."""
    vdd = point.vdd
    pin = enable_pin(pair.ours, output)
    value = pair.ours.function[output](side)
    full = ramp(SLEW)
    disable_at = 0.5e-9
    end = disable_at + full + 1.0e-9
    deck = Deck(point, driver)
    place_slots(deck, pair, pin, side, points(0.0, [(disable_at, vdd)], end, full), end, load,
                pinned={output: vdd / 2})
    for role, way in SLOTS:
        deck.probe(f"i({source_name(tag(role, way), 'pin_' + output)})")
    state = condition(side)
    measured = deck.run(folder, f"versus_kit, {pair.ours.name} and {pair.kit.name}, {pin} disables {output} "
                                f"when {state}, {point.name}", end)
    delays = {}
    for role, way in SLOTS:
        current = f"i({source_name(tag(role, way), 'pin_' + output)})"
        enabled = measured.wave.at(current, disable_at)
        if enabled == 0:
            raise BenchError(f"{current} carries no current before the disable edge ({measured.where})")
        begin = measured.crossing(f"v({source_node(role, way, pin)})", vdd / 2, 1, disable_at, end)
        tenth = next((when for when, _ in measured.wave.crossings(current, enabled / 10, disable_at, end)), None)
        if tenth is None:
            raise BenchError(f"{current} never falls to a tenth of {enabled:.4g} A ({measured.where})")
        delays[(role, way)] = tenth - begin
    edge = "high" if value else "low"
    charges = {role: measured.capacitance(f"i({source_name(tag(role, 'bare'), pin)})", disable_at, end)
               for role in ROLES}
    return Result([Row(Key("disable", pin, output, edge), state, delays)], [Charge(pin, state, "rise", charges)])


def flop_deck(point, pair, driver, folder):
    """Clock-to-Q of both Q edges: clock edges capture 0, 1, 0 and 0 again, D set long before each."""
    vdd = point.vdd
    clock, data, output = (pair.ours.flop[name] for name in ("clock", "data", "output"))
    full = ramp(SLEW)
    phase = full + 1.0e-9
    rises = [0.3e-9 + 2 * phase * cycle for cycle in range(4)]
    falls = [when + phase for when in rises]
    end = falls[3] + phase
    data_rise, data_fall = falls[0] + full + 0.1e-9, falls[1] + full + 0.1e-9
    deck = Deck(point, driver)
    for role, way in SLOTS:
        spec = pair.spec(role)
        waves = {name: held(0.0, end) for name in spec.inputs}
        waves[clock] = points(0.0, [edge for cycle in range(4) for edge in ((rises[cycle], vdd), (falls[cycle], 0.0))],
                              end, full)
        waves[data] = points(0.0, [(data_rise, vdd), (data_fall, 0.0)], end, full)
        deck.place(tag(role, way), spec, waves, LOAD, driven=clock if way == "driven" else None)
        deck.probe(f"v({source_node(role, way, clock)})")
        deck.probe(f"v({node(tag(role, way), output)})")
        if way == "bare":
            deck.probe(f"i({source_name(tag(role, way), clock)})")
            deck.probe(f"i({source_name(tag(role, way), data)})")
    measured = deck.run(folder, f"versus_kit, {pair.ours.name} and {pair.kit.name}, {clock} to {output}, "
                                f"{point.name}", end)

    result = Result()
    for edge, cycle, sense in (("rise", 1, 1), ("fall", 2, -1)):
        delays = {(role, way): measured.delay(f"v({source_node(role, way, clock)})",
                                              f"v({node(tag(role, way), output)})", 1, sense,
                                              rises[cycle], falls[cycle])
                  for role, way in SLOTS}
        result.rows.append(Row(Key("delay", clock, output, edge), "", delays))
    for role, way in SLOTS:
        measured.ends_at(f"v({node(tag(role, way), output)})", 0.0, end)

    # The clock's charge is taken on edges that leave Q alone, and D's while the clock is low.
    windows = {(clock, "rise"): (rises[3], falls[3]), (clock, "fall"): (falls[2], rises[3]),
               (data, "rise"): (data_rise - 20e-12, rises[1]), (data, "fall"): (data_fall - 20e-12, rises[2])}
    for (pin, edge), (begin, finish) in windows.items():
        result.charges.append(Charge(pin, "", edge, {
            role: measured.capacitance(f"i({source_name(tag(role, 'bare'), pin)})", begin, finish)
            for role in ROLES}))
    return result


# setup and hold

@dataclass
class Search:
    role: str
    kind: str
    edge: str
    passing: float
    failing: float
    limit: float = None

    @property
    def tag(self):
        return f"{self.role[0]}{self.kind[0]}{self.edge[0]}"

    @property
    def new(self):
        return 1 if self.edge == "rise" else 0

    @property
    def captured(self):
        """The level that the measured clock edge must put on Q."""
        return self.new if self.kind == "setup" else 1 - self.new


@dataclass(frozen=True)
class Timeline:
    """A first clock edge that loads Q, then the measured edge centred at `centre`."""
    vdd: float
    clock_full: float
    data_full: float
    load: float

    @property
    def span(self):
        return self.clock_full / 2 + self.data_full / 2

    @property
    def reach(self):
        return self.span + 1.0e-9

    @property
    def first_rise(self):
        return 0.1e-9

    @property
    def first_fall(self):
        return self.first_rise + self.clock_full + settle(self.load) + 0.3e-9

    @property
    def low_start(self):
        return self.first_fall + self.clock_full

    @property
    def centre(self):
        return self.low_start + 0.2e-9 + self.data_full + self.reach + self.data_full / 2

    @property
    def second_rise(self):
        return self.centre - self.clock_full / 2

    @property
    def end(self):
        return self.second_rise + self.clock_full + settle(self.load) + 0.6e-9 + self.reach + self.data_full

    def bounds(self, kind):
        """(passing, failing) offsets of a search."""
        if kind == "setup":
            return self.span + 1.0e-9, -(self.span + 0.3e-9)
        return self.span + 0.6e-9, -(self.span + 0.5e-9)

    def clock(self):
        return points(0.0, [(self.first_rise, self.vdd), (self.first_fall, 0.0), (self.second_rise, self.vdd)],
                      self.end, self.clock_full)

    def data(self, search, offset):
        """Setup: D moves to the new value `offset` before the clock's 50% point. Hold: D settles at
        the captured value early in the low phase and moves to the new one `offset` after it."""
        vdd, full = self.vdd, self.data_full
        new = vdd * search.new
        if search.kind == "setup":
            change = self.centre - offset - full / 2
            return [(0.0, vdd - new), (change, vdd - new), (change + full, new), (self.end, new)]
        captured = vdd - new
        settle_at = self.low_start + 0.1e-9
        change = self.centre + offset - full / 2
        return [(0.0, new), (settle_at, new), (settle_at + full, captured), (change, captured),
                (change + full, new), (self.end, new)]


def constraint_run(point, pair, driver, timeline, searches, offsets, folder):
    """One transient with every search's instance at its offset: clock-to-Q and Q's final level of each."""
    clock, data, output = (pair.ours.flop[name] for name in ("clock", "data", "output"))
    deck = Deck(point, driver)
    for search in searches:
        spec = pair.spec(search.role)
        waves = {name: held(0.0, timeline.end) for name in spec.inputs}
        waves[clock] = timeline.clock()
        waves[data] = timeline.data(search, offsets[search.tag])
        deck.place(search.tag, spec, waves, CONSTRAINT_LOAD)
        deck.probe(f"v({node(search.tag, clock)})")
        deck.probe(f"v({node(search.tag, output)})")
    measured = deck.run(folder, f"versus_kit, setup and hold of {pair.ours.name} and {pair.kit.name}, "
                                f"{point.name}", timeline.end)
    found = {}
    after = timeline.second_rise - 10e-12
    for search in searches:
        clock_name, q_name = f"v({node(search.tag, clock)})", f"v({node(search.tag, output)})"
        begin = measured.crossing(clock_name, point.vdd / 2, 1, after, timeline.end)
        sense = 1 if search.captured else -1
        target = next((when for when, direction in measured.wave.crossings(q_name, point.vdd / 2, after)
                       if direction == sense), None)
        final = measured.wave.at(q_name, timeline.end)
        found[search.tag] = (None if target is None else target - begin, final)
    return found, measured.where


def passes(search, clock_to_q, final, vdd, limit):
    """A trial passes when clock-to-Q is at most 5% over the reference and Q ends within 10% of the
    supply of the captured value."""
    if clock_to_q is None:
        return False
    return clock_to_q <= GROWTH * limit and abs(final - vdd * search.captured) < MARGIN * vdd


SEARCHES = tuple((role, kind, edge) for role in ROLES for kind in ("setup", "hold") for edge in ("rise", "fall"))


def constraints(point, pair, driver, folder, report=None, which=SEARCHES):
    """Setup and hold of both data edges of both flops (or the (role, kind, edge) searches named),
    every search in the same runs: a reference run at the passing bounds, then STEPS bisections."""
    timeline = Timeline(point.vdd, ramp(CONSTRAINT_SLEW), ramp(CONSTRAINT_SLEW), CONSTRAINT_LOAD)
    searches = [Search(role, kind, edge, *timeline.bounds(kind)) for role, kind, edge in which]
    folder = Path(folder)

    offsets = {search.tag: search.passing for search in searches}
    found, where = constraint_run(point, pair, driver, timeline, searches, offsets, folder / "reference")
    for search in searches:
        clock_to_q, final = found[search.tag]
        if clock_to_q is None or abs(final - point.vdd * search.captured) >= MARGIN * point.vdd:
            raise BenchError(f"{pair.spec(search.role).name} fails its {search.kind} reference run, "
                             f"data {search.edge} ({where})")
        search.limit = clock_to_q

    for step in range(STEPS):
        offsets = {search.tag: (search.passing + search.failing) / 2 for search in searches}
        found, _ = constraint_run(point, pair, driver, timeline, searches, offsets, folder / f"step{step:02d}")
        for search in searches:
            clock_to_q, final = found[search.tag]
            if passes(search, clock_to_q, final, point.vdd, search.limit):
                search.passing = offsets[search.tag]
            else:
                search.failing = offsets[search.tag]
        if report:
            report(f"{pair.ours.name} setup and hold, step {step + 1} of {STEPS}")

    result = Result()
    for search in searches:
        result.constraints.setdefault((search.kind, search.edge), {})[search.role] = search.passing
    return result


# the whole bench

def tasks(point, pairs, driver, folder, load=LOAD):
    """(label, pair name, job) of every run; the searches come first, because they are the longest.
    A load other than the comparison point's applies to the data, enable and disable decks."""
    folder = Path(folder)
    found = []
    for pair in pairs:
        if pair.ours.flop:
            found.append((f"{pair.ours.name} setup and hold", pair.ours.name,
                          lambda pair=pair: constraints(point, pair, driver, folder / pair.ours.name / "constraints")))
    for pair in pairs:
        name = pair.ours.name
        place = folder / name
        if pair.ours.flop:
            found.append((f"{name} clock to Q", name, lambda pair=pair, place=place:
                          flop_deck(point, pair, driver, place / "clock_to_q")))
            continue
        for (pin, output), sides in data_arcs(pair.ours).items():
            for side in sides:
                found.append((f"{name} {pin} to {output} when {condition(side)}", name,
                              lambda pair=pair, pin=pin, output=output, side=side, place=place:
                              data_deck(point, pair, driver, pin, output, side,
                                        place / f"delay_{pin}_{side_name(side)}", load)))
        for output in pair.ours.three_state:
            pin = enable_pin(pair.ours, output)
            data = [other for other in pair.ours.inputs if other != pin]
            for side in states(data):
                for kind, job in (("enable", enable_deck), ("disable", disable_deck)):
                    found.append((f"{name} {pin} {kind}s {output} when {condition(side)}", name,
                                  lambda pair=pair, output=output, side=side, place=place, job=job, kind=kind:
                                  job(point, pair, driver, output, side, place / f"{kind}_{side_name(side)}",
                                      load)))
    return found


def run_all(jobs, report=None):
    """Runs the jobs on WORKERS threads; the first failure cancels what has not started and is raised."""
    def run(label, job):
        result = job()
        if report:
            report(f"{label}: done")
        return result

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [(label, name, pool.submit(run, label, job)) for label, name, job in jobs]
        wait([future for _, _, future in futures], return_when=FIRST_EXCEPTION)
        for _, _, future in futures:
            future.cancel()
    for label, _, future in futures:
        if not future.cancelled() and future.exception() is not None:
            raise future.exception()
    results = {}
    for label, name, future in futures:
        if future.cancelled():
            raise BenchError(f"{label}: not run")
        results.setdefault(name, Result()).add(future.result())
    return results


def measure(point, folder, cells=None, extracted=None, compare=None, description=None, netlists=None,
            report=None):
    """Every figure of the bench for the drawn cells (or the named ones), and versus_kit.csv in folder.

    extracted, compare and description default to build/extracted, build/char/compare.json and
    cells/char.toml."""
    extracted = sim.EXTRACTED if extracted is None else extracted
    compare = COMPARE if compare is None else compare
    description = spec_table.DESCRIPTION if description is None else description
    names = [cell.name for cell in drawn()] if cells is None else list(cells)
    if not names:
        raise BenchError("no drawn cells to hold against the kit")
    pairs = load_pairs(names, extracted, description, netlists)
    driver = sim.netlist(flop.DRIVER, extracted)
    datasheet = read_compare(compare, point.name)
    check_compare(datasheet, pairs, compare, point.name)

    results = run_all(tasks(point, pairs, driver, folder), report)
    found = {}
    for pair in pairs:
        result = results[pair.ours.name]
        found.update(figures(pair, result))
        found[f"{pair.ours.name}_datasheet_gap_pct"] = datasheet_gap(pair, result, datasheet)
    write_table(Path(folder) / CSV, pairs, results)
    return found


# the table

COLUMNS = ("cell", "kit", "quantity", "pin", "output", "state", "edge", "role",
           "ours_bare_ps", "kit_bare_ps", "bare_ratio", "ours_driven_ps", "kit_driven_ps", "driven_ratio",
           "ours_ff", "kit_ff", "cap_ratio", "difference_ps")


def figure(value):
    return "" if value is None else f"{value:.6g}"


def table_rows(pair, result):
    rows = []
    base = {"cell": pair.ours.name, "kit": pair.kit.name}
    for row in result.rows:
        key = row.key
        if key.quantity == "disable":
            role = "recorded"
        else:
            role = "bounded" if key.quantity == "delay" and key.pin in pair.ours.bounded else "recorded"
        line = dict(base, quantity=key.quantity, pin=key.pin, output=key.output, state=row.state, edge=key.edge,
                    role=role)
        for way in WAYS:
            ours, kit = row.delays[("ours", way)], row.delays[("kit", way)]
            line[f"ours_{way}_ps"] = figure(ours * 1e12)
            line[f"kit_{way}_ps"] = figure(kit * 1e12)
            line[f"{way}_ratio"] = "" if key.quantity == "disable" else figure(ours / kit)
        rows.append(line)
    for charge in result.charges:
        ours, kit = charge.values["ours"], charge.values["kit"]
        rows.append(dict(base, quantity="capacitance", pin=charge.pin, state=charge.state, edge=charge.edge,
                         ours_ff=figure(ours * 1e15), kit_ff=figure(kit * 1e15), cap_ratio=figure(ours / kit)))
    ours, kit = capacitances(result.charges, "ours"), capacitances(result.charges, "kit")
    for pin in pair.ours.inputs:
        rows.append(dict(base, quantity="capacitance", pin=pin, edge="mean", ours_ff=figure(ours[pin] * 1e15),
                         kit_ff=figure(kit[pin] * 1e15), cap_ratio=figure(ours[pin] / kit[pin])))
    for (kind, edge), values in sorted(result.constraints.items()):
        rows.append(dict(base, quantity=kind, pin=pair.ours.flop["data"], edge=edge,
                         ours_bare_ps=figure(values["ours"] * 1e12), kit_bare_ps=figure(values["kit"] * 1e12),
                         difference_ps=figure((values["ours"] - values["kit"]) * 1e12)))
    return rows


def write_table(path, pairs, results):
    def write(temporary):
        with open(temporary, "w", newline="") as out:
            writer = csv.DictWriter(out, COLUMNS, restval="")
            writer.writeheader()
            for pair in pairs:
                writer.writerows(table_rows(pair, results[pair.ours.name]))
    install(path, write)


def log(message):
    print(f"versus_kit: {message}", file=sys.stderr, flush=True)


def bench():
    """signoff's versus_kit bench at signoff's corner, on the extracted netlists."""
    def run():
        point = sim.Point.from_signoff()
        folder = Path(os.environ["SIGNOFF_DIR"]) / "versus_kit"
        netlists = signoff_netlists(os.environ["SIGNOFF_NETLIST"])
        return measure(point, folder, netlists=netlists, report=log)
    return sim.command("versus_kit", run)


if __name__ == "__main__":
    raise SystemExit(bench())
