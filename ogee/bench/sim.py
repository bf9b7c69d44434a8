"""One bench run: a plain ngspice deck in its own folder, its log checked, its waveforms read."""

import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from ogee.bench.wave import Wave
from ogee.cells import ROOT
from ogee.char.spice import NOISE
from ogee.errors import OgeeError

EXTRACTED = ROOT / "build" / "extracted"

ABORT = re.compile(r"timestep too small|tran simulation\(s\) aborted", re.IGNORECASE)
ERROR = re.compile(r"error|fatal|singular matrix|no such vector|could not find", re.IGNORECASE)


class BenchError(OgeeError):
    pass


class SolverAbort(BenchError):
    """ngspice gave up on a transient. The bench counts it as a failed run, never as a pass."""


class EnvironmentIncomplete(BenchError):
    """signoff's bench variables are missing or garbled."""


def number(value):
    return f"{value:.9g}"


@dataclass(frozen=True)
class Point:
    """Where a bench runs: a corner's models and temperature, and its supply.

    models holds the deck lines that load the device models and set the temperature, either
    signoff's header or the project's own lines for a point outside signoff's corners."""
    name: str
    vdd: float
    temp: float
    models: tuple

    @classmethod
    def own(cls, name, process, vdd, temp):
        return cls(name, vdd, temp, (f".lib cornerMOSlv.lib mos_{process}", f".temp {number(temp)}"))

    @classmethod
    def from_signoff(cls, environment=None):
        """The point of a signoff [[bench]] command, from the variables signoff sets."""
        environment = os.environ if environment is None else environment
        try:
            header = environment["SIGNOFF_HEADER"]
            return cls(environment["SIGNOFF_CORNER"], float(environment["SIGNOFF_VDD"]),
                       float(environment["SIGNOFF_TEMP"]), (f".include {header}",))
        except KeyError as error:
            raise EnvironmentIncomplete(f"signoff's bench environment has no {error.args[0]}") from None
        except ValueError as error:
            raise EnvironmentIncomplete(f"signoff's bench environment is garbled: {error}") from None


def command(name, measure):
    """A signoff [[bench]] command: prints the figures that measure() returns as `name = value`.

    A missing or garbled signoff variable exits 2 and any failure of the bench 1, each with
    one line on stderr and no figure printed."""
    try:
        figures = measure()
    except KeyError as error:
        print(f"{name}: signoff's bench environment has no {error.args[0]}", file=sys.stderr, flush=True)
        return 2
    except EnvironmentIncomplete as error:
        print(f"{name}: {error}", file=sys.stderr, flush=True)
        return 2
    except (OgeeError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr, flush=True)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0


def netlist(cell, folder=EXTRACTED):
    """The extracted netlist of a cell, which must exist."""
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise BenchError(f"{path}: extracted netlist of {cell} missing (make library extracts it)")
    return path


def ports(path, cell):
    """The port order of a cell's .subckt line."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{path}: cannot read the netlist of {cell}: {error.strerror}") from None
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return tuple(words[2:])
    raise BenchError(f"{path}: no .subckt {cell}")


def instance(name, cell, path, connections):
    """An instance line that connects the cell's ports by name.

    A port missing from `connections` is an error, so a flop with a reset or set pin must
    say where that pin goes."""
    order = ports(path, cell)
    missing = [port for port in order if port not in connections]
    if missing:
        raise BenchError(f"{cell}: no connection for port {', '.join(missing)}")
    return f"{name} {' '.join(connections[port] for port in order)} {cell}"


def spiceinit():
    path = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise BenchError(f"{path}: the kit's ngspice set-up is missing (is PDK_ROOT set?)")
    return path


def run(folder, title, body, probes, tran, options=()):
    """Runs one transient and returns the probed waveforms.

    `body` holds the deck's element lines, `probes` the vectors to save and read back and
    `tran` the arguments of the tran line. Any ngspice error fails the run, an abort as
    SolverAbort; both name the deck and the log."""
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(spiceinit(), folder / ".spiceinit")

    saved = " ".join(probes)
    deck = folder / "deck.sp"
    deck.write_text("\n".join([
        title, *options, *body,
        ".control", "set num_threads=1", f"save {saved}", f"tran {tran}",
        "set wr_singlescale", "set wr_vecnames", f"wrdata wave.txt {saved}", "quit", ".endc", ".end", ""]))
    log = folder / "deck.log"
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                stdout=out, stderr=subprocess.STDOUT).returncode
    check_log(log.read_text(), deck, log)
    if status != 0:
        raise BenchError(f"ngspice exited with status {status} (deck {deck}, log {log})")
    wave = folder / "wave.txt"
    if not wave.is_file():
        raise BenchError(f"ngspice wrote no waveforms (deck {deck}, log {log})")
    return Wave.read(wave, probes)


def check_log(text, deck="deck", log="log"):
    for number_, line in enumerate(text.splitlines(), 1):
        if ABORT.search(line):
            raise SolverAbort(f"ngspice aborted the transient: {line.strip()[-160:]} (deck {deck}, log {log})")
        if ERROR.search(line) and not NOISE.match(line):
            raise BenchError(f"ngspice: {line.strip()}, line {number_} (deck {deck}, log {log})")
