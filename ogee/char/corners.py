"""Corners of the characterisation, read from the specification's part of the configuration."""

import tomllib
from dataclasses import dataclass

from ogee.cells import ROOT
from ogee.errors import OgeeError

LIMITS = ROOT / "signoff" / "ogee.limits.toml"
PROCESSES = {"tt", "ss", "ff"}


class CornerError(OgeeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def section(self):
        return f"mos_{self.process}"

    @property
    def suffix(self):
        """The kit's corner naming, as in typ_1p20V_25C."""
        volts = f"{self.vdd:.2f}".replace(".", "p")
        temp = f"m{-self.temp:g}" if self.temp < 0 else f"{self.temp:g}"
        return f"{self.name}_{volts}V_{temp}C"

    @property
    def liberty_name(self):
        return f"ogee_{self.suffix}.lib"

    @property
    def library(self):
        return self.liberty_name[:-len(".lib")]


def configured(path=LIMITS):
    """Every [[corner]] of the limits file, by name."""
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CornerError(f"{path}: missing") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from None
    corners = {}
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"{path}: corner {entry.get('name', '?')}: bad or missing {error}") from None
        if corner.process not in PROCESSES:
            raise CornerError(f"{path}: corner {corner.name}: unknown process {corner.process!r}")
        corners[corner.name] = corner
    if not corners:
        raise CornerError(f"{path}: no [[corner]]")
    return corners


def select(names, path=LIMITS):
    """The named corners, in the order given; an unknown name is an error."""
    corners = configured(path)
    chosen = []
    for name in names:
        if name not in corners:
            raise CornerError(f"unknown corner {name!r} (configured: {', '.join(corners)})")
        chosen.append(corners[name])
    return chosen
