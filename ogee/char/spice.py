"""One ngspice session per corner: the run folder, the control script and its `name = value` results."""

import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ogee.errors import OgeeError

RESULT = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
PROGRESS = re.compile(r"^ogee-progress (\d+)\s*$")
# Searches name their trial measurements try_*, which may fail by design.
TRIAL = re.compile(r"\btry_\w+")
FAILED_MEAS = re.compile(r"\bmeas\w*\s+\w+\s+(\w+).*failed!", re.IGNORECASE)
ERROR = re.compile(r"error|timestep too small|aborted|fatal|no such vector|singular matrix", re.IGNORECASE)
NOISE = re.compile(r"^\s*(Warning|Note|Reference value|No\. of Data Rows)", re.IGNORECASE)


class SpiceError(OgeeError):
    pass


def number(value):
    """A number as the control script writes it."""
    return f"{value:.9g}"


@dataclass
class Block:
    """Control lines for one measurement, the results they print and the transients they run."""
    lines: list
    results: tuple = ()
    runs: int = 1


@dataclass
class Bench:
    name: str
    netlist: str
    saves: tuple
    blocks: list = field(default_factory=list)


class Session:
    def __init__(self, corner, folder):
        self.corner = corner
        self.folder = Path(folder)
        self.benches = {}
        self.peak_kb = 0

    def bench(self, name, netlist, saves):
        if name in self.benches:
            raise SpiceError(f"testbench {name} is defined twice")
        self.benches[name] = Bench(name, netlist, tuple(saves))
        return self.benches[name]

    def add(self, bench, block):
        self.benches[bench].blocks.append(block)

    @property
    def expected(self):
        names = [name for bench in self.benches.values() for block in bench.blocks for name in block.results]
        repeated = sorted({name for name in names if names.count(name) > 1})
        if repeated:
            raise SpiceError(f"result names used twice: {', '.join(repeated[:5])}")
        return names

    @property
    def runs(self):
        return sum(block.runs for bench in self.benches.values() for block in bench.blocks)

    def script(self):
        lines = [f"* ogee characterisation, corner {self.corner.name}", ".control", "set num_threads=1"]
        done = 0
        for bench in self.benches.values():
            lines += [f"source {bench.name}.cir", "save " + " ".join(bench.saves)]
            for block in bench.blocks:
                lines += block.lines
                done += block.runs
                lines.append(f"echo \"ogee-progress {done}\"")
            lines.append("remcirc")
        lines += ["quit", ".endc", ".end", ""]
        return "\n".join(lines)

    def write(self):
        if self.folder.exists():
            shutil.rmtree(self.folder)
        self.folder.mkdir(parents=True)
        spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
        if not spiceinit.is_file():
            raise SpiceError(f"{spiceinit}: missing")
        shutil.copy(spiceinit, self.folder / ".spiceinit")
        for bench in self.benches.values():
            (self.folder / f"{bench.name}.cir").write_text(bench.netlist)
        deck = self.folder / "session.sp"
        deck.write_text(self.script())
        return deck

    def run(self, report=None):
        """Runs the session to its end and returns its results; any fault raises SpiceError."""
        if shutil.which("ngspice") is None:
            raise SpiceError("ngspice is not on PATH")
        deck = self.write()
        log = self.folder / "session.log"
        total = self.runs
        environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        step = max(1, total // 20)
        with open(log, "w") as out:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.folder, env=environment,
                                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            shown = 0
            for line in process.stdout:
                out.write(line)
                match = PROGRESS.match(line)
                if match and report and int(match.group(1)) - shown >= step:
                    shown = int(match.group(1))
                    report(f"{self.corner.name}: {shown}/{total} runs")
            # wait4 gives the session's own peak memory, which the budget records
            _, raw, usage = os.wait4(process.pid, 0)
            status = os.waitstatus_to_exitcode(raw)
            process.returncode = status
            self.peak_kb = usage.ru_maxrss
        if status != 0:
            raise SpiceError(f"ngspice exited with status {status} (deck {deck}, log {log})")
        return parse(log.read_text(), self.expected, deck, log)


def parse(text, expected, deck="deck", log="log"):
    """The expected `name = value` results of a session log.

    Fails on an ngspice error, a failed measurement other than a search's trial, and a result
    that is missing, repeated, not a number or not finite."""
    where = f"(deck {deck}, log {log})"
    wanted = set(expected)
    values = {}
    for number_, line in enumerate(text.splitlines(), 1):
        match = RESULT.match(line)
        if match and match.group(1) in wanted:
            name, text_value = match.groups()
            if name in values:
                raise SpiceError(f"result {name} printed twice, line {number_} {where}")
            try:
                value = float(text_value)
            except ValueError:
                raise SpiceError(f"result {name} is not a number: {text_value!r}, line {number_} {where}") from None
            if not math.isfinite(value):
                raise SpiceError(f"result {name} is not finite: {text_value!r}, line {number_} {where}")
            values[name] = value
            continue
        failed = FAILED_MEAS.search(line)
        if failed and not failed.group(1).startswith("try_"):
            raise SpiceError(f"measurement {failed.group(1)} failed, line {number_} {where}")
        if ERROR.search(line) and not NOISE.match(line) and not (failed or TRIAL.search(line)):
            raise SpiceError(f"ngspice: {line.strip()}, line {number_} {where}")
    missing = [name for name in expected if name not in values]
    if missing:
        shown = ", ".join(missing[:5]) + (" ..." if len(missing) > 5 else "")
        raise SpiceError(f"{len(missing)} results missing ({shown}) {where}")
    return values


def progress(message):
    print(f"ogee char: {message}", file=sys.stderr, flush=True)
