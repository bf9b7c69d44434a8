"""Reads the CDL that `ogee netlist` writes: one subcircuit, its pin directions and its devices."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from ogee.errors import OgeeError

DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
NUMBER = re.compile(r"^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class CdlError(OgeeError):
    pass


@dataclass
class Device:
    name: str
    nets: tuple
    model: str
    params: dict


@dataclass
class Subckt:
    name: str
    ports: tuple
    directions: dict = field(default_factory=dict)
    devices: list = field(default_factory=list)


def value(text, where):
    match = NUMBER.match(text.strip())
    if not match or match.group(2).lower() not in SCALE:
        raise CdlError(f"{where}: {text!r} is not a number")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def read(path, name):
    """The subcircuit `name` of a CDL file; anything unreadable is an error that names the line."""
    path = Path(path)
    if not path.is_file():
        raise CdlError(f"missing netlist {path}")
    lines = []
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if raw.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:])
        else:
            lines.append((number, raw))

    found = None
    inside = False
    for number, line in lines:
        where = f"{path}:{number}"
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise CdlError(f"{where}: .SUBCKT without a name")
            if words[1] == name:
                if found:
                    raise CdlError(f"{where}: {name} is defined twice")
                found = Subckt(name, tuple(words[2:]))
                inside = True
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if head.startswith("*.pininfo"):
            for item in words[1:]:
                pin, _, direction = item.partition(":")
                if direction.upper() not in DIRECTIONS:
                    raise CdlError(f"{where}: pin direction {item!r} is not I, O or B")
                found.directions[pin] = DIRECTIONS[direction.upper()]
            continue
        if head.startswith("*"):
            continue
        if head[0] in "mx":
            found.devices.append(_device(words, where))
            continue
        raise CdlError(f"{where}: cannot read {line.strip()!r}")

    if found is None:
        raise CdlError(f"{path}: no .SUBCKT {name}")
    if inside:
        raise CdlError(f"{path}: .SUBCKT {name} has no .ENDS")
    if not found.devices:
        raise CdlError(f"{path}: .SUBCKT {name} has no devices")
    return found


def _device(words, where):
    positional = [word for word in words[1:] if "=" not in word]
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, _, text = word.partition("=")
            params[key.lower()] = value(text, where)
    if len(positional) != 5:
        raise CdlError(f"{where}: a MOS device needs four nets and a model, found {positional}")
    model = positional[4]
    if model not in MODELS:
        raise CdlError(f"{where}: unknown device model {model!r}")
    for key in ("w", "l"):
        if key not in params:
            raise CdlError(f"{where}: device {words[0]} has no {key}")
    return Device(words[0], tuple(positional[:4]), model, params)


def check_ports(subckt, ports):
    """The subcircuit's ports must be the cell's, in the cell's order."""
    if tuple(subckt.ports) != tuple(ports):
        raise CdlError(f"{subckt.name}: ports are {' '.join(subckt.ports)}, expected {' '.join(ports)}")
