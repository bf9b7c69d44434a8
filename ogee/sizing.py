"""Sizing study of og_tspc_dff_2: a schematic sweep of the stage widths, then the best points drawn and extracted."""

import csv
import hashlib
import itertools
import json
import math
import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import astuple, dataclass, fields
from pathlib import Path

from layout import tspc
from layout.kernel import LayoutError
from ogee import cdl
from ogee.bench import flop, glitch, hold_floor, search, sim, toggle
from ogee.cells import ROOT
from ogee.char import run
from ogee.errors import OgeeError

CELL = "og_tspc_dff_2"
FOLDER = ROOT / "build" / "tspc_sizing"
SWEEP = FOLDER / "sweep.csv"
KEPT_SWEEP = ROOT / "doc" / "tspc_sizing_sweep.csv"

# Widths in um of each swept device group; the landed sizes are one of the points.
GRID = {
    "stage1_pmos": (0.64, 0.84),
    "stage1_nmos": (0.50, 0.66),
    "precharge_pmos": (0.30, 0.42, 0.60),
    "stage2_nmos": (0.56, 0.66, 0.76),
    "stage3_pmos": (0.84, 1.12),
    "stage3_nmos": (0.30, 0.45, 0.60),
}
AXES = tuple(field.name for field in fields(tspc.Sizes))

LANDED = tspc.Sizes(stage1_pmos=0.84, stage1_nmos=0.66, precharge_pmos=0.42, stage2_nmos=0.66, stage3_pmos=0.84,
                    stage3_nmos=0.30)

# Where the sweep judges the races: signoff's two corners and our own fast cold point.
TOGGLE_POINTS = ("typ", "slow")
DROOP_POINTS = ("typ", "slow", "fast_own")
EDGES = ("sharp", "max_transition")
NODES = ("rise_q", "rise_qn", "fall_q", "fall_qn")
HOLD_POINTS = ("typ", "slow", "typ_hot", "fast_hot")

LIMIT = glitch.LIMIT
JOBS = 6


class SizingError(OgeeError):
    pass


# points

def points(grid=GRID):
    """Every point of the grid, in a fixed order, as Sizes."""
    if set(grid) != set(AXES):
        raise SizingError(f"the grid must vary exactly {', '.join(AXES)}")
    return [tspc.Sizes(**dict(zip(AXES, values))) for values in itertools.product(*(grid[axis] for axis in AXES))]


def label(sizes):
    return "_".join(f"{round(value * 100):03d}" for value in astuple(sizes))


def corner_of(name):
    """A signoff corner, or our own fast cold point, by name."""
    from ogee.char import corners
    from ogee.char.clock_slew import FAST_OWN

    return FAST_OWN if name == FAST_OWN.name else corners.select([name])[0]


def where(name):
    """A sweep point's simulation point by name."""
    corner = corner_of(name)
    return sim.Point.own(corner.name, corner.process, corner.vdd, corner.temp)


# netlist of a point

def junctions(canvas):
    """{(kind, gate net, drain/source nets): [(net, area um^2, perimeter um), ...]} of every drawn device."""
    found = {}
    for strip in canvas.strips.values():
        for gate, left, right in strip.junctions():
            key = (strip.kind, gate, frozenset((left[0], right[0])))
            found.setdefault(key, []).append((left, right))
    return found


def netlist(sizes, schematic, name=CELL):
    """The schematic's subcircuit at these widths, renamed, with each device's drain and source
    areas and perimeters as the generator draws them, as ngspice text."""
    subckt = cdl.read(schematic, CELL)
    try:
        canvas = tspc.tspc_flop(name, sizes)
    except LayoutError as error:
        raise SizingError(f"not drawable: {error}") from None
    drawn = junctions(canvas)
    widths = sizes.devices()
    lines = [f"* {name}: {CELL} at {label(sizes)}, schematic devices with drawn junctions",
             f".subckt {name} {' '.join(subckt.ports)}"]
    for device in subckt.devices:
        drain, gate, source, bulk = device.nets
        kind = "n" if "nmos" in device.model else "p"
        key = (kind, gate, frozenset((drain, source)))
        if key not in drawn:
            raise SizingError(f"{device.name} ({kind}MOS, gate {gate}) of {schematic} is not in the layout of {name}")
        width = widths.get(device.name, device.params["w"] * 1e6)
        fingers = drawn[key]
        if len(fingers) != round(device.params.get("ng", 1)):
            raise SizingError(f"{device.name} has {device.params.get('ng', 1):g} fingers in the schematic and "
                              f"{len(fingers)} in the layout")
        area = {drain: 0.0, source: 0.0}
        perimeter = {drain: 0.0, source: 0.0}
        for pair in fingers:
            for net, share_area, share_perimeter in pair:
                # a device between two diffusions of one net splits them by side
                area[net] += share_area / (2 if drain == source else 1)
                perimeter[net] += share_perimeter / (2 if drain == source else 1)
        lines.append(f"x{device.name.lower()} {drain} {gate} {source} {bulk} {device.model} w={width:.4g}u "
                     f"l={device.params['l'] * 1e6:.4g}u ng={round(device.params.get('ng', 1))} "
                     f"ad={area[drain]:.5g}p as={area[source]:.5g}p pd={perimeter[drain]:.5g}u "
                     f"ps={perimeter[source]:.5g}u")
    lines += [f".ends {name}", ""]
    return "\n".join(lines)


# one point of the sweep

@dataclass
class Result:
    sizes: tspc.Sizes
    drawable: str               # empty, or why the generator refuses the point
    toggle_ghz: dict            # point name -> GHz
    droop: dict                 # (point, edge, node) -> % of the supply
    float_start: dict           # (point, pattern) -> % of the supply

    def rules(self, limit=LIMIT):
        """Every node rule of the sweep at this point: Q and QN within limit % at each edge and
        droop point (the glitch bench's rule), and X, Y and QN within limit % as they start to
        float at each hold point (the hold floor bench's)."""
        if self.drawable:
            raise SizingError(f"{label(self.sizes)}: not drawable, so not measured")
        found = {}
        for figures, keys, what in ((self.droop, _droop_keys(), "droop"),
                                    (self.float_start, _float_keys(), "float start")):
            for key in keys:
                if key not in figures:
                    raise SizingError(f"{label(self.sizes)}: no {what} at {' '.join(key)}")
                found[(what, *key)] = Rule(figures[key], limit)
        return found

    def worst(self, node=None):
        keys = [key for key in _droop_keys() if node is None or key[2] == node]
        return max(self.droop[key] for key in keys)

    def worst_float(self):
        return max(self.float_start[key] for key in _float_keys())


@dataclass(frozen=True)
class Rule:
    """A figure against its limit; `most` when the figure may be at most the limit, else at least."""
    value: float
    limit: float
    most: bool = True

    def __post_init__(self):
        # infinity stands for a bench that failed outright
        if not (isinstance(self.value, (int, float)) and not math.isnan(self.value)):
            raise SizingError(f"figure {self.value!r} is not a number")

    @property
    def held(self):
        return self.value <= self.limit if self.most else self.value >= self.limit


def _droop_keys():
    return [(point, edge, node) for point in DROOP_POINTS for edge in EDGES for node in NODES]


def _float_keys():
    return [(point, pattern) for point in HOLD_POINTS for pattern in hold_floor.PATTERNS]


def measure(sizes, schematic, folder, max_transition, inverter, report=None):
    """Toggle at typ and slow, the droops at every droop point and the start of the float at every
    hold point, on the schematic at these widths.

    A point whose folder holds the result of the same netlist is read back instead of run again,
    so a sweep that was stopped goes on where it was."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        text = netlist(sizes, schematic)
    except SizingError as error:
        return Result(sizes, str(error).removeprefix("not drawable: "), {}, {}, {})
    done = folder / "result.json"
    digest = _digest(text, Path(inverter).read_text(), f"{max_transition:.6g}")
    kept = _kept(done, digest)
    if kept is not None:
        try:
            return Result(sizes, "", kept["toggle"], {tuple(key.split()): value for key, value in kept["droop"].items()},
                          {tuple(key.split()): value for key, value in kept["float_start"].items()})
        except (KeyError, AttributeError):
            pass
    path = folder / f"{CELL}.spice"
    path.write_text(text)
    toggles = {}
    for name in TOGGLE_POINTS:
        found = toggle.highest(where(name), CELL, path, inverter, folder / "toggle" / name)
        toggles[name] = found.passing / 1e9
    droop = {}
    for name in DROOP_POINTS:
        for edge, slew in glitch.slews(max_transition).items():
            run = glitch.trial(where(name), path, inverter, folder / "glitch" / name / edge, slew)
            for node in NODES:
                droop[(name, edge, node)] = run.excursions[node].percent
    float_start = {}
    places = hold_floor.places()
    paths = hold_floor.Paths(path, inverter)
    for name in HOLD_POINTS:
        point = places[name].point()
        for pattern in hold_floor.PATTERNS:
            verdict = hold_floor.trial(point, CELL, paths, folder / "hold" / name / pattern, hold_floor.START,
                                       pattern, hold_floor.max_transition())
            float_start[(name, pattern)] = 100 * verdict.start_loss / point.vdd
    _keep(done, digest, {"toggle": toggles, "droop": {" ".join(key): value for key, value in droop.items()},
                         "float_start": {" ".join(key): value for key, value in float_start.items()}})
    if report:
        report(f"{label(sizes)}: toggle {toggles['typ']:.3f} GHz typ, {toggles['slow']:.3f} GHz slow, "
               f"worst droop {max(droop.values()):.2f}%, worst float start {max(float_start.values()):.2f}%")
    return Result(sizes, "", toggles, droop, float_start)


def _digest(*texts):
    return hashlib.sha256("".join(texts).encode()).hexdigest()


def _kept(path, digest):
    """What a finished run left in path, if it ran on inputs of this digest; else None."""
    try:
        kept = json.loads(Path(path).read_text())
    except (FileNotFoundError, json.JSONDecodeError, UnicodeDecodeError):
        return None
    return kept if isinstance(kept, dict) and kept.get("digest") == digest else None


def _keep(path, digest, data):
    Path(path).write_text(json.dumps({"digest": digest, **data}))


def sweep(schematic=None, out=SWEEP, folder=FOLDER / "sweep", jobs=JOBS, grid=GRID, report=None):
    """Every point of the grid, `jobs` at a time, each in its own folder; writes the table to `out`.

    A point that fails stops the sweep once the points already started have ended; the points
    finished so far are kept in their folders."""
    from ogee.char.clock_slew import committed_max_transition

    schematic = Path(schematic or ROOT / "build" / "netlist" / f"{CELL}.cdl")
    if not schematic.is_file():
        raise SizingError(f"{schematic}: schematic netlist missing (run ogee netlist {CELL})")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # a copy of the kit inverter, so that extractions elsewhere cannot pull it from under the runs
    inverter = folder / f"{flop.INVERTER}.spice"
    shutil.copyfile(sim.netlist(flop.INVERTER), inverter)
    max_transition = committed_max_transition() * 1e-9
    chosen = points(grid)
    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(measure, sizes, schematic, folder / label(sizes), max_transition, inverter): sizes
                   for sizes in chosen}
        try:
            for done, future in enumerate(as_completed(futures), 1):
                sizes = futures[future]
                results[sizes] = future.result()
                if report:
                    result = results[sizes]
                    text = (f"not drawable ({result.drawable})" if result.drawable else
                            f"{result.toggle_ghz['slow']:.3f} GHz slow, worst droop {result.worst():.2f}%, "
                            f"worst float start {result.worst_float():.2f}%")
                    report(f"[{done}/{len(chosen)}] {label(sizes)}: {text}")
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    write(out, [results[sizes] for sizes in chosen])
    return [results[sizes] for sizes in chosen]


# the table

def columns():
    return [*AXES, "drawable", *(f"toggle_{name}_ghz" for name in TOGGLE_POINTS),
            *(f"{point}_{edge}_{node}_pct" for point, edge, node in _droop_keys()),
            *(f"{point}_{pattern}_float_start_pct" for point, pattern in _float_keys())]


def write(path, results):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(columns())
        for result in results:
            row = [f"{value:g}" for value in astuple(result.sizes)] + [result.drawable]
            if result.drawable:
                row += [""] * (len(columns()) - len(row))
            else:
                row += [f"{result.toggle_ghz[name]:.6g}" for name in TOGGLE_POINTS]
                row += [f"{result.droop[key]:.4f}" for key in _droop_keys()]
                row += [f"{result.float_start[key]:.4f}" for key in _float_keys()]
            writer.writerow(row)


def read(path):
    """The sweep's table. A missing file, column or figure, or one that is not a number, is an error."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SizingError(f"{path}: missing (run ogee sizing sweep)") from None
    rows = list(csv.reader(text.splitlines()))
    if not rows or rows[0] != columns():
        raise SizingError(f"{path}: garbled, the header is not the sweep's columns")
    results = []
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(columns()):
            raise SizingError(f"{path}:{number}: {len(row)} fields, {len(columns())} expected")
        fields_ = dict(zip(columns(), row))
        try:
            sizes = tspc.Sizes(**{axis: float(fields_[axis]) for axis in AXES})
            if fields_["drawable"]:
                results.append(Result(sizes, fields_["drawable"], {}, {}, {}))
                continue
            toggles = {name: float(fields_[f"toggle_{name}_ghz"]) for name in TOGGLE_POINTS}
            droop = {key: float(fields_["{}_{}_{}_pct".format(*key)]) for key in _droop_keys()}
            float_start = {key: float(fields_["{}_{}_float_start_pct".format(*key)]) for key in _float_keys()}
        except ValueError as error:
            raise SizingError(f"{path}:{number}: garbled ({error})") from None
        if not all(math.isfinite(value) and value > 0 for value in toggles.values()):
            raise SizingError(f"{path}:{number}: a toggle figure is not a positive number")
        results.append(Result(sizes, "", toggles, droop, float_start))
    if not results:
        raise SizingError(f"{path}: no points")
    return results


# selection

def _speed(entry, index):
    for name in TOGGLE_POINTS:
        value = entry.toggle_ghz.get(name)
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise SizingError(f"{label(entry.sizes)}: no toggle figure at {name}")
    return (-entry.toggle_ghz["slow"], -entry.toggle_ghz["typ"], index)


def select(entries, count):
    """The `count` fastest entries at the slow corner among those that hold every rule that any
    entry holds, fastest first, and the rules that no entry holds.

    Ties at slow go to the faster entry at typ, then to the order given. When every rule is
    held somewhere this is simply the fastest entries that hold every rule."""
    if not entries:
        raise SizingError("nothing to choose from")
    rules = [entry.rules() for entry in entries]
    keys = set(rules[0])
    if any(set(found) != keys for found in rules):
        raise SizingError("the entries are judged on different rules")
    reachable = {key for found in rules for key, rule in found.items() if rule.held}
    eligible = [index for index, found in enumerate(rules) if all(found[key].held for key in reachable)]
    order = sorted(eligible, key=lambda index: _speed(entries[index], index))
    return [entries[index] for index in order[:count]], sorted(keys - reachable)


def rank(results, count=3):
    """The sweep's best points: drawn and measured, fastest first (see select)."""
    measured = [result for result in results if not result.drawable]
    return select(measured, count)


# drawn candidates

STUDY = FOLDER / "study.toml"
DRAWN = FOLDER / "drawn"


def name_of(sizes):
    return f"og_tspc_sz_{label(sizes)}"


def schematic_text(sizes, schematic, name):
    """The schematic's CDL at these widths, under another cell name."""
    subckt = cdl.read(schematic, CELL)
    widths = sizes.devices()
    lines = []
    for line in Path(schematic).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1] == CELL:
            line = " ".join([words[0], name, *words[2:]])
        elif words and words[0] in widths:
            line = " ".join(f"w={widths[words[0]]:g}u" if word.lower().startswith("w=") else word for word in words)
        lines.append(line)
    text = "\n".join(lines) + "\n"
    if sum(line.split()[0] in widths for line in lines if line.split()) != len(widths):
        raise SizingError(f"{schematic}: not every device of {', '.join(widths)} is in {subckt.name}")
    return text


def draw(sizes, schematic, folder=DRAWN):
    """GDS, CDL and LEF of a candidate in folder; returns its name."""
    from ogee import lef

    name = name_of(sizes)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        canvas = tspc.tspc_flop(name, sizes)
    except LayoutError as error:
        raise SizingError(f"{name}: not drawable: {error}") from None
    canvas.save(folder / f"{name}.gds")
    (folder / f"{name}.cdl").write_text(schematic_text(sizes, schematic, name))
    subckt = cdl.read(folder / f"{name}.cdl", name)
    (folder / f"{name}.lef").write_text(lef.abstract(name, folder / f"{name}.gds", subckt), encoding="ascii")
    return name


def study_config(names, folder=DRAWN, path=STUDY,
                 header="ogee sizing: the drawn candidates of the sizing study of og_tspc_dff_2"):
    """A signoff configuration of the drawn candidates, for their extraction and drawn checks."""
    root = ROOT.resolve()
    relative = Path(folder).resolve().relative_to(root)
    cells = ", ".join(f'"{name}"' for name in names)
    Path(path).write_text("\n".join([
        f"# Written by {header}.",
        'kind = "cells"', 'kit = "ihp-sg13g2"', "", "[library]", f"cells = [{cells}]",
        f'layout = "{relative}/{{cell}}.gds"', f'schematic = "{relative}/{{cell}}.cdl"',
        f'lef = ["{relative}/{{cell}}.lef"]', ""]))
    return path


def signoff(*arguments):
    """Runs signoff from the project's root; a failure names its last lines."""
    import subprocess

    program = shutil.which("signoff")
    if program is None:
        raise SizingError("signoff is not on PATH")
    result = subprocess.run([program, *arguments], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        tail = " | ".join((result.stdout + result.stderr).strip().splitlines()[-4:])
        raise SizingError(f"signoff {' '.join(arguments)} failed: {tail}")
    return result.stdout


# the candidates' extracted figures

CANDIDATES = FOLDER / "candidates.json"
KEPT_CANDIDATES = ROOT / "doc" / "tspc_sizing_candidates.json"

GLITCH_POINTS = ("typ", "slow", "fast_own")
SLEW_POINTS = ("typ", "slow", "fast_own")
SLEW_MARGIN = 2.0


@dataclass
class Candidate:
    sizes: tspc.Sizes
    why: str
    figures: dict

    @property
    def name(self):
        return name_of(self.sizes)

    @property
    def toggle_ghz(self):
        return {name: self.figures.get(f"toggle_{name}_ghz") for name in TOGGLE_POINTS}

    def _figure(self, key):
        value = self.figures.get(key)
        if not (isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)):
            raise SizingError(f"{self.name}: figure {key} is missing or not a number ({value!r})")
        return value

    def rules(self, limit=LIMIT):
        """The node rules of the benches at each point they use: glitch, clock slew over CLK's
        max_transition, and the hold floor bench's start of the float."""
        found = {}
        for point in GLITCH_POINTS:
            found[("glitch", point)] = Rule(self._figure(f"glitch_{point}_worst_pct"), limit)
        for point in SLEW_POINTS:
            found[("clock_slew", point)] = Rule(self._figure(f"clock_slew_{point}_over_max_transition"), SLEW_MARGIN,
                                                most=False)
        for point in HOLD_POINTS:
            if f"hold_{point}_failed" in self.figures:
                found[("float_start", point)] = Rule(math.inf, limit)
            else:
                found[("float_start", point)] = Rule(self._figure(f"hold_{point}_float_start_pct"), limit)
        return found


def own_max_transition(tolerances):
    """CLK's max_transition in ns that ogee char would ask of a cell with these clock slew
    tolerances: half the smallest, rounded down to 10 ps."""
    from ogee.char.clock_slew import check_max_transition, half_tolerance

    for point, tolerance in tolerances.items():
        if not (isinstance(tolerance, (int, float)) and math.isfinite(tolerance) and tolerance > 0):
            raise SizingError(f"clock slew tolerance at {point} is not a positive number: {tolerance!r}")
    value = half_tolerance(min(tolerances.values()))
    check_max_transition(tolerances, value)
    return value


def bench_candidate(sizes, extracted, folder, report=None):
    """Every figure of the project's toggle, glitch, clock_slew and hold_floor benches at each
    of their points, on a candidate's extracted netlist.

    CLK's max_transition follows each candidate's own clock slew tolerance, as ogee char would
    set it, and the glitch and hold floor benches run at it."""
    from ogee.char import clock_slew
    from ogee.char.spice import Session

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = name_of(sizes)
    try:
        text = Path(extracted).read_text()
    except FileNotFoundError:
        raise SizingError(f"{extracted}: extracted netlist of {name} missing") from None
    # the benches instantiate og_tspc_dff_2, so the candidate takes its name in its own folder
    if f".subckt {name} " not in text:
        raise SizingError(f"{extracted}: no .subckt {name}")
    path = folder / f"{CELL}.spice"
    path.write_text(text.replace(f".subckt {name} ", f".subckt {CELL} ").replace(f".ends {name}", f".ends {CELL}"))
    inverter = folder / f"{flop.INVERTER}.spice"
    shutil.copyfile(sim.netlist(flop.INVERTER), inverter)

    # a candidate already benched on the same netlists is read back
    done = folder / "figures.json"
    digest = _digest(path.read_text(), inverter.read_text())
    kept = _kept(done, digest)
    if kept is not None and isinstance(kept.get("figures"), dict):
        return kept["figures"]
    figures = {}

    tolerances = {}
    for point in SLEW_POINTS:
        session = Session(corner_of(point), folder / "clock_slew" / point)
        result = clock_slew.attach(session, "", path)
        tolerances[point] = session.run()[result]
    max_transition = own_max_transition(tolerances)
    figures["max_transition_ns"] = max_transition
    for point, tolerance in tolerances.items():
        figures[f"clock_slew_{point}_ns"] = tolerance
        figures[f"clock_slew_{point}_over_max_transition"] = tolerance / max_transition
    for point in TOGGLE_POINTS:
        found = toggle.highest(where(point), CELL, path, inverter, folder / "toggle" / point)
        figures[f"toggle_{point}_ghz"] = found.passing / 1e9
    for point in GLITCH_POINTS:
        found, _ = glitch.measure(where(point), path, inverter, folder / "glitch" / point, max_transition)
        for key in ("worst_pct", "rise_qn_pct", "fall_qn_pct", "rise_q_pct", "fall_q_pct"):
            figures[f"glitch_{point}_{key}"] = found[key]
    places = hold_floor.places()
    for point in HOLD_POINTS:
        try:
            found, _ = hold_floor.measure(places[point].point(), CELL, hold_floor.Paths(path, inverter),
                                          folder / "hold" / point, slew=max_transition * 1e-9)
        except search.SearchError as error:
            # the candidate loses its state even at the search's first clock: the hold floor bench fails
            if "fails at the starting point" not in str(error):
                raise
            figures[f"hold_{point}_failed"] = str(error)
            continue
        figures[f"hold_{point}_floor_khz"] = found["floor_khz"]
        figures[f"hold_{point}_float_start_pct"] = found["float_start_pct"]
    _keep(done, digest, {"figures": figures})
    if report:
        report(f"{name}: {figures['toggle_typ_ghz']:.3f} GHz typ, {figures['toggle_slow_ghz']:.3f} GHz slow, "
               f"max_transition {max_transition:g} ns")
    return figures


def kit_toggle(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copies = {}
    for cell in (flop.INVERTER, toggle.KIT):
        copies[cell] = folder / f"{cell}.spice"
        shutil.copyfile(sim.netlist(cell), copies[cell])
    return {point: toggle.highest(where(point), toggle.KIT, copies[toggle.KIT], copies[flop.INVERTER],
                                  folder / point).passing / 1e9 for point in TOGGLE_POINTS}


def candidates(results, count=3):
    """The points to draw, each with the reason: the sweep's best, the least droop, and the landed sizes.

    The wiring of a drawn cell adds to the droop that the schematic shows, so the points with the
    least droop are drawn beside the fastest ones. Ties in droop go to the faster point at slow."""
    chosen, _ = rank(results, count)
    picked = {result.sizes: ["fastest at slow of those that hold what the sweep can hold"] for result in chosen}
    measured = [(index, result) for index, result in enumerate(results) if not result.drawable]
    calm = sorted(measured, key=lambda item: (round(item[1].worst(), 6), _speed(item[1], item[0])))
    for _, result in calm[:count]:
        picked.setdefault(result.sizes, []).append("least droop on the schematic")
    picked.setdefault(LANDED, []).append("landed")
    return [(sizes, ", ".join(reasons)) for sizes, reasons in picked.items()]


def measure_candidates(sweep_path=SWEEP, schematic=None, out=CANDIDATES, jobs=JOBS, report=None):
    """Draws, checks, extracts and benches the sweep's candidates, side by side; writes `out`."""

    from ogee.char.clock_slew import committed_max_transition

    schematic = Path(schematic or ROOT / "build" / "netlist" / f"{CELL}.cdl")
    picked = candidates(read(sweep_path))
    names = [draw(sizes, schematic) for sizes, _ in picked]
    config = study_config(names)
    relative = str(Path(config).resolve().relative_to(ROOT.resolve()))
    if report:
        report(f"drawn {', '.join(names)}; drc and lvs by signoff")
    drawn = signoff("run", relative, "--only", "drc,lvs")
    if "PASS  drc" not in drawn or "PASS  lvs" not in drawn:
        raise SizingError(f"signoff's drc or lvs did not pass on the candidates (build/signoff/study)")
    run.extract(names, config=relative)
    folder = FOLDER / "candidates"
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        kit = pool.submit(kit_toggle, folder / toggle.KIT)
        futures = {pool.submit(bench_candidate, sizes, ROOT / "build" / "extracted" / f"{name}.spice",
                               folder / name, report): (sizes, why)
                   for (sizes, why), name in zip(picked, names)}
        measured = [Candidate(*futures[future], future.result()) for future in futures]
        kit_ghz = kit.result()
    data = {"committed_max_transition_ns": committed_max_transition(), "kit_toggle_ghz": kit_ghz,
            "candidates": [{"sizes": dict(zip(AXES, astuple(entry.sizes))), "why": entry.why,
                            "figures": entry.figures} for entry in measured]}
    Path(out).write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    return measured, kit_ghz


def read_candidates(path):
    """The candidates' figures as written by measure_candidates; anything missing or garbled is an error."""

    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"{path}: missing (run ogee sizing candidates)") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"{path}: garbled ({error})") from None
    try:
        kit = {point: float(data["kit_toggle_ghz"][point]) for point in TOGGLE_POINTS}
        found = [Candidate(tspc.Sizes(**{axis: float(entry["sizes"][axis]) for axis in AXES}), str(entry["why"]),
                           dict(entry["figures"])) for entry in data["candidates"]]
        max_transition = float(data["committed_max_transition_ns"])
    except (KeyError, TypeError, ValueError) as error:
        raise SizingError(f"{path}: garbled ({error!r})") from None
    if not found:
        raise SizingError(f"{path}: no candidates")
    for entry in found:
        entry.rules()
    return found, kit, max_transition


def pick(measured):
    """The fastest candidate at slow that holds every node rule that some candidate holds."""
    chosen, unheld = select(measured, 1)
    if not chosen:
        raise SizingError("no candidate holds the rules that the others hold")
    return chosen[0], unheld


# command

def log(message):
    print(f"ogee sizing: {message}", file=sys.stderr, flush=True)


def main(step, jobs=JOBS):
    if jobs < 1:
        raise SizingError(f"--jobs {jobs}: at least one")
    if step == "sweep":
        results = sweep(jobs=jobs, report=log)
        chosen, unheld = rank(results)
        log(f"wrote {SWEEP}; best points: " + ", ".join(label(result.sizes) for result in chosen))
        if unheld:
            log(f"no point holds {len(unheld)} rules, among them {' '.join(unheld[0])}")
        return 0
    if step == "candidates":
        measured, kit = measure_candidates(jobs=jobs, report=log)
        chosen, unheld = pick(measured)
        log(f"wrote {CANDIDATES}; the pick is {chosen.name}")
        return 0
    raise SizingError(f"unknown step {step!r}")


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1], int(os.environ.get("JOBS", JOBS))))
