"""CDL of a cell's xschem schematic, in the kit's LVS style."""

import os
import shlex
import shutil
import subprocess
from pathlib import Path

from layout.kit import KIT
from ogee import cdl
from ogee.cells import ROOT, lookup
from ogee.errors import OgeeError
from ogee.files import folder, install, writing

TIMEOUT = 120

# Undo is kept in memory, because with undo files on disk xschem drops
# netlists when several runs start in the same second.
SETTINGS = "set undo_type memory; set lvs_netlist 1; set top_is_subckt 1; set uppercase_subckt 1"


class NetlistError(OgeeError):
    pass


def netlist(name, *, schematic=None, out_dir=None):
    cell = lookup(name)
    schematic = Path(schematic) if schematic is not None else cell.schematic
    if not schematic.is_file():
        raise NetlistError(f"{name}: missing schematic {schematic}")
    out_dir = Path(out_dir) if out_dir is not None else ROOT / "build" / "netlist"
    run_dir = folder(out_dir / "run" / name)

    checked = run_dir / f"{name}.cdl"
    with writing(checked):
        checked.unlink(missing_ok=True)
    raw = run_xschem(schematic.resolve(), run_dir, f"{name}.xschem.cdl")
    text = rewrite(raw.read_text(errors="replace"), cell, schematic)
    with writing(checked):
        checked.write_text(text)

    # validate before anything reaches out_dir
    subckt = cdl.read(checked, name)
    cdl.check_ports(subckt, cell.ports)
    undirected = [port for port in cell.ports if port not in subckt.directions]
    if undirected:
        raise NetlistError(f"{checked}: no *.PININFO direction for {' '.join(undirected)}")

    return install(out_dir / f"{name}.cdl", lambda path: shutil.copyfile(checked, path))


def run_xschem(schematic, run_dir, output):
    program = shutil.which("xschem")
    if program is None:
        raise NetlistError("xschem is not on PATH")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise NetlistError("PDK_ROOT is not set")
    rcfile = Path(pdk_root) / KIT / "libs.tech" / "xschem" / "xschemrc"
    if not rcfile.is_file():
        raise NetlistError(f"missing xschemrc {rcfile}")

    # Create HOME/.xschem ourselves, because xschem can fail silently without
    # it and CI may run with an empty HOME.
    home = Path.home()
    try:
        (home / ".xschem").mkdir(exist_ok=True)
    except OSError as error:
        raise NetlistError(f"cannot create {home / '.xschem'}: {error}") from None

    raw = run_dir / output
    with writing(raw):
        raw.unlink(missing_ok=True)
    log = run_dir / "xschem.log"

    # Without --pipe xschem closes stdout and stderr when they are not a terminal, and its
    # errors never reach the log.
    command = [
        program, "-n", "-s", "-q", "-x", "--pipe",
        "--rcfile", str(rcfile),
        "--tcl", SETTINGS,
        "-o", str(run_dir),
        "-N", output,
        str(schematic),
    ]
    environment = dict(os.environ, PDK=KIT, HOME=str(home))
    with writing(log):
        stream = open(log, "w")
    with stream:
        stream.write(shlex.join(command) + "\n")
        stream.flush()
        try:
            result = subprocess.run(command, cwd=run_dir, env=environment, stdout=stream,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                    timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            raise NetlistError(f"xschem took over {TIMEOUT} s on {schematic}, see {log}{excerpt(log)}") from None

    if result.returncode != 0:
        raise NetlistError(f"xschem exited with status {result.returncode} on {schematic}, see {log}{excerpt(log)}")
    if not raw.is_file() or raw.stat().st_size == 0:
        raise NetlistError(f"xschem wrote no netlist for {schematic}, see {log}{excerpt(log)}")
    return raw


# xschem's start-up lines, which come before anything it has to say about the schematic
BANNER = ("Using run time directory", "Sourcing ", "MODELS_")


def excerpt(log, count=3, width=100):
    """The first few lines of xschem's own output in its log, trimmed, as ' (line; line; N more lines)'."""
    try:
        text = log.read_text(errors="replace")
    except OSError:
        return ""
    lines = []
    for line in text.splitlines()[1:]:
        line = line.strip()
        # xschem frames its net warnings with a row of dashes and the schematic's path
        if line and not line.startswith(BANNER) and not line.startswith("---"):
            lines.append(line if len(line) <= width else line[:width - 3] + "...")
    if not lines:
        return ""
    shown = lines[:count]
    if len(lines) > count:
        shown.append(f"{len(lines) - count} more lines")
    return f" ({'; '.join(shown)})"


def rewrite(text, cell, schematic):
    """xschem's LVS netlist with the cell's name, port order and device names."""
    lines = [f"* {cell.name} from {schematic.name}"]
    top = False
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""

        if "IS MISSING" in line:
            raise NetlistError(f"{schematic}: xschem could not find a symbol ({line.strip(' *')})")
        if line.startswith("** sch_path:"):
            continue

        # xschem names the top subcircuit after the schematic file
        if head == ".subckt" and len(words) > 1 and words[1] == schematic.stem:
            top = True
            ports = words[2:]
            if sorted(ports) == sorted(cell.ports):
                ports = list(cell.ports)
            line = " ".join([".SUBCKT", cell.name, *ports])
        elif head == ".ends":
            top = False
        elif top and head == "*.pininfo":
            directions = dict(word.partition(":")[::2] for word in words[1:])
            if sorted(directions) == sorted(cell.ports):
                line = "*.PININFO " + " ".join(f"{port}:{directions[port]}" for port in cell.ports)

        # The kit's lvs_format puts an M in front of the instance name, so MN1
        # comes out as MMN1. We drop one M to keep the schematic's names.
        elif line.startswith("MM"):
            line = line[1:]

        lines.append(line)
    return "\n".join(lines) + "\n"
