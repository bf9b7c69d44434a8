"""What each cell is to the characterisation: pins, logic, axes and limits, from cells/char.toml."""

import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from ogee.cells import ROOT
from ogee.char.logic import Function
from ogee.errors import OgeeError

DESCRIPTION = ROOT / "cells" / "char.toml"
SUPPLIES = ("VDD", "VSS")
SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE | re.MULTILINE)
# Datasheets and the engine check compare cells at these clock/input slews and loads (ns, pF).
COMPARISON_SLEW = 0.0966
COMPARISON_LOAD = {"load_2": 0.0468, "load_4": 0.0936}
# The datasheets' first, middle and last points (slew, load), the same for every cell. The
# middle one is where the driven delays are taken.
DATASHEET_POINTS = {"first": (0.0186, 0.001), "middle": (0.0966, 0.0468), "last": (0.3294, 0.1296)}


class SpecError(OgeeError):
    pass


@dataclass
class CellSpec:
    name: str
    netlist: Path
    ports: tuple
    outputs: tuple
    inputs: tuple
    function: dict = field(default_factory=dict)
    three_state: dict = field(default_factory=dict)
    flop: dict = None
    tie: dict = field(default_factory=dict)
    slews: dict = field(default_factory=dict)
    loads: tuple = ()
    load_axis: str = ""
    max_transition: dict = field(default_factory=dict)
    dynamic: bool = False
    kit: str = ""
    bounded: tuple = ()

    def constraint_slews(self, pin):
        axis = self.slews[pin]
        return (axis[0], axis[len(axis) // 2], axis[-1])

    def point(self, pin, slew, load):
        """Indices of an exact (slew, load) point on this pin's axes; a point off the axes is an error."""
        try:
            return self.slews[pin].index(slew), self.loads.index(load)
        except ValueError:
            raise SpecError(f"{self.name}: ({slew} ns, {load} pF) is not on the axes of {pin}") from None

    def comparison(self, pin):
        """Indices of the comparison point on this pin's slew axis and the load axis."""
        return (nearest(self.slews[pin], COMPARISON_SLEW), nearest(self.loads, COMPARISON_LOAD[self.load_axis]))


def nearest(axis, value):
    return min(range(len(axis)), key=lambda index: abs(axis[index] - value))


def slew_axis(base, limit):
    """The library's slew axis, cut at a pin's max_transition with the comparison slew kept."""
    if limit is None or limit >= base[-1]:
        return tuple(base)
    if limit <= COMPARISON_SLEW:
        raise SpecError(f"max_transition {limit} ns is below the comparison slew {COMPARISON_SLEW} ns")
    low = base[0]
    return (low, round(math.sqrt(low * COMPARISON_SLEW), 4), COMPARISON_SLEW,
            round(math.sqrt(COMPARISON_SLEW * limit), 4), limit)


def ports_of(netlist, name):
    try:
        text = netlist.read_text()
    except FileNotFoundError:
        raise SpecError(f"{netlist}: missing (run signoff extract first)") from None
    for match in SUBCKT.finditer(text):
        if match.group(1) == name:
            return tuple(match.group(2).split())
    raise SpecError(f"{netlist}: no .subckt {name}")


def read(path=DESCRIPTION):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise SpecError(f"{path}: missing") from None
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: {error}") from None


def kit_cells(names, path=DESCRIPTION):
    """The nearest kit cell of each named cell, by the cell's name, before any netlist exists."""
    cells = read(path).get("cell", {})
    found = {}
    for name in names:
        kit = cells.get(name, {}).get("kit")
        if not kit:
            raise SpecError(f"{path}: {name} names no nearest kit cell")
        found[name] = kit
    return found


def load(names, extracted, path=DESCRIPTION):
    """The CellSpec of each named cell, with its ports from its extracted netlist."""
    data = read(path)
    axes = data.get("axes", {})
    cells = data.get("cell", {})
    specs = {}
    for name in names:
        if name not in cells:
            raise SpecError(f"{path}: no characterisation entry for {name}")
        entry = cells[name]
        netlist = Path(extracted) / f"{name}.spice"
        ports = ports_of(netlist, name)
        tie = dict(entry.get("tie", {}))
        flop = entry.get("flop")
        function = {pin: Function(text) for pin, text in entry.get("function", {}).items()}
        three_state = {pin: Function(text) for pin, text in entry.get("three_state", {}).items()}
        outputs = (flop["output"],) if flop else tuple(function)
        if not outputs:
            raise SpecError(f"{path}: {name} has neither a function nor a flop")
        signals = [port for port in ports if port not in SUPPLIES]
        for pin in list(outputs) + list(tie):
            if pin not in signals:
                raise SpecError(f"{path}: {name} has no port {pin} in {netlist}")
        inputs = tuple(port for port in signals if port not in outputs and port not in tie)
        used = set(flop.values()) - set(outputs) if flop else set()
        for expression in list(function.values()) + list(three_state.values()):
            used |= set(expression.names)
        unknown = sorted(used - set(inputs))
        if unknown:
            raise SpecError(f"{path}: {name} names {', '.join(unknown)}, which are not its inputs")
        load_axis = entry.get("load", "")
        if load_axis not in axes or load_axis not in COMPARISON_LOAD:
            raise SpecError(f"{path}: {name}: unknown load axis {load_axis!r}")
        limits = dict(entry.get("max_transition", {}))
        slews = {pin: slew_axis(axes["slew"], limits.get(pin)) for pin in inputs}
        kit, bounded = comparison_entry(path, name, entry, cells, inputs)
        loads = tuple(axes[load_axis])
        if not kit:
            # a kit cell is also run at the datasheets' loads, which a _4 axis does not hold
            loads = tuple(sorted(set(loads) | {load for _, load in DATASHEET_POINTS.values()}))
        specs[name] = CellSpec(name, netlist, ports, outputs, inputs, function, three_state, flop, tie,
                               slews, loads, load_axis, limits, bool(entry.get("dynamic", False)),
                               kit, bounded)
    return specs


def comparison_entry(path, name, entry, cells, inputs):
    """The nearest kit cell and the bounded pins of one of our cells; kit cells have neither."""
    kit = entry.get("kit", "")
    bounded = entry.get("bounded")
    if not kit:
        if bounded is not None:
            raise SpecError(f"{path}: {name} has bounded pins but no kit cell")
        return "", ()
    if not isinstance(kit, str) or kit not in cells:
        raise SpecError(f"{path}: {name}: kit cell {kit!r} has no characterisation entry")
    if "kit" in cells[kit]:
        raise SpecError(f"{path}: {name}: {kit} is itself one of our cells")
    if bounded is None or not isinstance(bounded, list):
        raise SpecError(f"{path}: {name}: bounded must list its bounded input pins (empty for none)")
    unknown = [pin for pin in bounded if pin not in inputs]
    if unknown:
        raise SpecError(f"{path}: {name}: bounded pin {', '.join(map(str, unknown))} is not an input")
    return kit, tuple(bounded)
