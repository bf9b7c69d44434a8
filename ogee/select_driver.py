"""Study of og_tbuf_4 and og_mux2_2 against sg13g2_ebufn_4 and sg13g2_mux2_2: candidates drawn, extracted and compared."""

import json
import math
import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, fields
from pathlib import Path

from layout import mux, tristate
from layout.kernel import LayoutError
from ogee.bench import flop, sim, versus_kit
from ogee.cells import ROOT
from ogee.errors import OgeeError

FOLDER = ROOT / "build" / "select_driver"
DRAWN = FOLDER / "drawn"
RESULTS = FOLDER / "results.json"
KEPT = ROOT / "doc" / "select_driver_study.json"

CORNERS = ("typ", "slow")
# the comparison point's load, and the datasheets' last one
LOADS = (46.8e-15, 129.6e-15)
# settled-state conduction is judged at signoff's corners and our own fast points
CONDUCTION_POINTS = ("typ", "slow", "fast_own", "fast_hot")

RATIO_LIMIT = 1.0       # driven data-arc ratio, below
CAP_LIMIT = 1.5         # every input pin's capacitance ratio, at most
# An output device carrying more than this share of the enabled output current conducts.
CONDUCTION_SHARE = 0.01

JOBS = 6


class StudyError(OgeeError):
    pass


# circuits

def _device(name, kind, drain, gate, source, width, fingers=1):
    return (name, kind, drain, gate, source, width, fingers)


def stacked_devices(sizes):
    """og_tbuf_4 as sg13g2_ebufn_4 draws it: enable and data devices in series in both halves."""
    fingers = sizes.output_fingers
    return [
        _device("MP1", "p", "TE", "TE_B", "VDD", sizes.enable_pmos),
        _device("MN1", "n", "TE", "TE_B", "VSS", sizes.enable_nmos),
        _device("MP2", "p", "AN", "A", "VDD", sizes.data_pmos),
        _device("MN2", "n", "AN", "A", "VSS", sizes.data_nmos),
        _device("MP3", "p", "pull_up", "TE_B", "VDD", sizes.output_pmos, fingers),
        _device("MP4", "p", "Z", "AN", "pull_up", sizes.output_pmos, fingers),
        _device("MN4", "n", "Z", "AN", "pull_down", sizes.output_nmos, fingers),
        _device("MN3", "n", "pull_down", "TE", "VSS", sizes.output_nmos, fingers),
    ]


def split_devices(sizes):
    """The output PMOS alone from a NAND of A and TE, the output NMOS alone from a NOR of A and TE_B."""
    fingers = sizes.output_fingers
    return [
        _device("MP1", "p", "TE", "TE_B", "VDD", sizes.enable_pmos),
        _device("MN1", "n", "TE", "TE_B", "VSS", sizes.enable_nmos),
        _device("MP2", "p", "PG", "A", "VDD", sizes.nand_pmos),
        _device("MP3", "p", "PG", "TE", "VDD", sizes.nand_pmos),
        _device("MN2", "n", "PG", "A", "nand_mid", sizes.nand_nmos),
        _device("MN3", "n", "nand_mid", "TE", "VSS", sizes.nand_nmos),
        _device("MP4", "p", "nor_mid", "TE_B", "VDD", sizes.nor_pmos),
        _device("MP5", "p", "NG", "A", "nor_mid", sizes.nor_pmos),
        _device("MN4", "n", "NG", "A", "VSS", sizes.nor_nmos),
        _device("MN5", "n", "NG", "TE_B", "VSS", sizes.nor_nmos),
        _device("MP6", "p", "Z", "PG", "VDD", sizes.output_pmos, fingers),
        _device("MN6", "n", "Z", "NG", "VSS", sizes.output_nmos, fingers),
    ]


def mux_devices(sizes):
    """sg13g2_mux2_2's circuit: an S inverter, two clocked inverters onto XB and an output inverter."""
    return [
        _device("MP1", "p", "SB", "S", "VDD", sizes.inverter_pmos),
        _device("MN1", "n", "SB", "S", "VSS", sizes.inverter_nmos),
        _device("MP2", "p", "p0", "S", "VDD", sizes.select_pmos),
        _device("MP3", "p", "XB", "A0", "p0", sizes.data_pmos),
        _device("MN2", "n", "XB", "A0", "n0", sizes.data_nmos),
        _device("MN3", "n", "n0", "SB", "VSS", sizes.select_nmos),
        _device("MP4", "p", "p1", "SB", "VDD", sizes.select_pmos),
        _device("MP5", "p", "XB", "A1", "p1", sizes.data_pmos),
        _device("MN4", "n", "XB", "A1", "n1", sizes.data_nmos),
        _device("MN5", "n", "n1", "S", "VSS", sizes.select_nmos),
        _device("MP6", "p", "X", "XB", "VDD", sizes.output_pmos, sizes.output_fingers),
        _device("MN6", "n", "X", "XB", "VSS", sizes.output_nmos, sizes.output_fingers),
    ]


@dataclass(frozen=True)
class Form:
    family: str
    name: str
    sizes: type
    draw: object
    devices: object
    short: str


@dataclass(frozen=True)
class Family:
    cell: str
    kit: str
    ports: tuple
    sites: int
    inputs: tuple
    width_row: str


FAMILIES = {
    "driver": Family("og_tbuf_4", "sg13g2_ebufn_4", ("A", "TE_B", "Z", "VDD", "VSS"), 15, ("A", "TE_B"),
                     "width_tbuf"),
    "select": Family("og_mux2_2", "sg13g2_mux2_2", ("A0", "A1", "S", "X", "VDD", "VSS"), 11, ("A0", "A1", "S"),
                     "width_mux2"),
}
CONFIG = ROOT / "signoff" / "ogee.toml"


def width_limit(family, config=CONFIG):
    """The largest layout bounding box in um that the family's width row of the sign-off
    configuration allows. The box includes the NWell past the cell's sides, as signoff measures it."""
    import tomllib

    name = FAMILIES[family].width_row
    try:
        rows = tomllib.loads(Path(config).read_text()).get("spec", [])
    except FileNotFoundError:
        raise StudyError(f"{config}: missing") from None
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{config}: {error}") from None
    found = [row for row in rows if row.get("name") == name]
    if len(found) != 1 or not isinstance(found[0].get("max"), (int, float)):
        raise StudyError(f"{config}: no single [[spec]] row {name} with a max")
    return float(found[0]["max"])
FORMS = {
    "stacked": Form("driver", "stacked", tristate.StackedSizes, tristate.stacked_driver, stacked_devices, "st"),
    "split": Form("driver", "split", tristate.SplitSizes, tristate.split_driver, split_devices, "sp"),
    "mux2": Form("select", "mux2", mux.MuxSizes, mux.mux2, mux_devices, "mx"),
}


def cdl(name, form, sizes):
    """The candidate's schematic netlist, in the CDL that `ogee netlist` writes."""
    family = FAMILIES[FORMS[form].family]
    model = {"p": "sg13_lv_pmos", "n": "sg13_lv_nmos"}
    lines = [f"* {name}: {form} candidate of {family.cell}, written by ogee select-driver",
             f".SUBCKT {name} {' '.join(family.ports)}",
             "*.PININFO " + " ".join(f"{port}:{_direction(family, port)}" for port in family.ports)]
    for device, kind, drain, gate, source, width, fingers in FORMS[form].devices(sizes):
        bulk = "VDD" if kind == "p" else "VSS"
        lines.append(f"{device} {drain} {gate} {source} {bulk} {model[kind]} w={width:g}u l=0.13u ng={fingers} m=1")
    lines += [".ENDS", ""]
    return "\n".join(lines)


def _direction(family, port):
    if port in family.inputs:
        return "I"
    return "B" if port in ("VDD", "VSS") else "O"


# candidates

def _sizes(form, **widths):
    return FORMS[form].sizes(**widths)


# the cells as they were before the study
BEFORE = {
    "stacked": dict(enable_pmos=0.64, enable_nmos=0.42, data_pmos=1.12, data_nmos=0.74, output_pmos=4.48,
                    output_nmos=2.96, output_fingers=4),
    "mux2": dict(inverter_pmos=0.84, inverter_nmos=0.50, select_pmos=0.84, select_nmos=0.50, data_pmos=0.84,
                 data_nmos=0.50, output_pmos=2.24, output_nmos=1.48, output_fingers=2),
}


def driver_grid():
    """Stacked: the cell before the study and a wider A inverter. Split: both output widths with the
    predriver sweep, and one with its predrivers cut towards the bound on A's capacitance."""
    found = [("stacked", _sizes("stacked", **BEFORE["stacked"]), "og_tbuf_4 before the study")]
    for data_nmos in (0.80, 0.86):
        found.append(("stacked", _sizes("stacked", **{**BEFORE["stacked"], "data_nmos": data_nmos}),
                      "wider A inverter NMOS"))
    found.append(("stacked", _sizes("stacked", **{**BEFORE["stacked"], "data_pmos": 1.24, "data_nmos": 0.96}),
                  "wider A inverter"))
    for output_pmos, output_nmos, fingers in ((4.48, 2.96, 4), (2.24, 1.48, 2)):
        for nand_nmos in (0.74, 0.96):
            for nor_pmos in (0.84, 1.12):
                sizes = _sizes("split", enable_pmos=0.64, enable_nmos=0.42, nand_pmos=0.42, nand_nmos=nand_nmos,
                               nor_pmos=nor_pmos, nor_nmos=0.42, output_pmos=output_pmos, output_nmos=output_nmos,
                               output_fingers=fingers)
                found.append(("split", sizes, "NAND and NOR predrivers"))
    found.append(("split", _sizes("split", enable_pmos=0.64, enable_nmos=0.42, nand_pmos=0.30, nand_nmos=0.50,
                                  nor_pmos=0.84, nor_nmos=0.30, output_pmos=4.48, output_nmos=2.96, output_fingers=4),
                  "predrivers cut towards the A bound"))
    return found


def select_grid():
    """First-stage, select and output widths of the mux; today's cell among them."""
    found = [("mux2", _sizes("mux2", **BEFORE["mux2"]), "og_mux2_2 before the study")]
    for data in ((1.0, 0.74), (1.2, 0.9)):
        for select in (data, (1.24, 0.96)):
            for output_pmos, output_nmos, fingers in ((2.24, 1.48, 2), (2.48, 1.92, 2), (3.0, 2.0, 3)):
                sizes = _sizes("mux2", inverter_pmos=0.84, inverter_nmos=0.50, select_pmos=select[0],
                               select_nmos=select[1], data_pmos=data[0], data_nmos=data[1], output_pmos=output_pmos,
                               output_nmos=output_nmos, output_fingers=fingers)
                found.append(("mux2", sizes, "wider first stage"))
    return found


def label(sizes):
    return "_".join(f"{round(value * 100):03d}" if isinstance(value, float) else str(value)
                    for value in (getattr(sizes, item.name) for item in fields(sizes)))


def name_of(form, sizes):
    return f"og_{FORMS[form].short}_{label(sizes)}"


@dataclass
class Candidate:
    form: str
    sizes: object
    why: str
    drawable: str = ""
    width_sites: int = 0
    figures: dict = None
    width_um: float = 0.0

    @property
    def family(self):
        return FORMS[self.form].family

    @property
    def name(self):
        return name_of(self.form, self.sizes)

    def figure(self, key):
        value = (self.figures or {}).get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StudyError(f"{self.name}: figure {key} is missing or not a number ({value!r})")
        return value


# drawing

def draw(candidate, folder=DRAWN):
    """GDS, CDL and LEF of a candidate; a point that the generator refuses is marked, not drawn."""
    from ogee import cdl as cdl_reader
    from ogee import lef
    from layout.template import SITE_WIDTH

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = candidate.name
    try:
        canvas = FORMS[candidate.form].draw(name, candidate.sizes)
    except LayoutError as error:
        candidate.drawable = str(error)
        return candidate
    boundary = canvas.cell.dbbox_per_layer(canvas.layer("prBoundary.boundary"))
    candidate.width_sites = round(boundary.width() / SITE_WIDTH)
    candidate.width_um = round(canvas.cell.dbbox().width(), 3)
    if candidate.width_sites > FAMILIES[candidate.family].sites:
        raise StudyError(f"{name}: the generator drew {candidate.width_sites} sites, more than "
                         f"{FAMILIES[candidate.family].sites}")
    canvas.save(folder / f"{name}.gds")
    (folder / f"{name}.cdl").write_text(cdl(name, candidate.form, candidate.sizes))
    subckt = cdl_reader.read(folder / f"{name}.cdl", name)
    (folder / f"{name}.lef").write_text(lef.abstract(name, folder / f"{name}.gds", subckt), encoding="ascii")
    return candidate


def description(candidates, path, with_kit=True):
    """A characterisation description of the candidates, each described as its family's cell is in
    cells/char.toml. Without the kit cell the engine runs a candidate at the datasheets' loads."""
    from ogee.char import spec as spec_table

    cells = spec_table.read(spec_table.DESCRIPTION)
    lines = ["# Written by ogee select-driver from cells/char.toml.", "[axes]"]
    for axis, values in cells["axes"].items():
        lines.append(f"{axis} = [{', '.join(f'{value:g}' for value in values)}]")
    entries = {}
    for candidate in candidates:
        entry = dict(cells["cell"][FAMILIES[candidate.family].cell])
        if not with_kit:
            entry.pop("kit"), entry.pop("bounded")
        entries[candidate.name] = entry
    for family in FAMILIES.values():
        entries[family.kit] = cells["cell"][family.kit]
    for name, entry in entries.items():
        lines.append(f"\n[cell.{name}]")
        for key, value in entry.items():
            lines.append(f"{key} = {_toml(value)}")
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def _toml(value):
    if isinstance(value, dict):
        return "{ " + ", ".join(f"{key} = {_toml(item)}" for key, item in value.items()) + " }"
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_toml(item) for item in value) + "]"
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return json.dumps(value)
    return f"{value:g}"


# measuring

def load_name(load):
    return f"{load * 1e15:g}fF"


def compare(candidates, folder, driver, description_path, report=None, jobs=JOBS):
    """The versus_kit decks of every candidate against its kit cell at each corner and load."""
    from ogee.sizing import where

    names = [candidate.name for candidate in candidates]
    pairs = {pair.ours.name: pair for pair in versus_kit.load_pairs(names, sim.EXTRACTED, description_path)}
    work = []
    for corner in CORNERS:
        for load in LOADS:
            place = Path(folder) / corner / load_name(load)
            for label_, name, job in versus_kit.tasks(where(corner), list(pairs.values()), driver, place, load):
                work.append(((corner, load, name), f"{corner} {load_name(load)} {label_}", job))
    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [(key, text, pool.submit(job)) for key, text, job in work]
        try:
            for done, (key, text, future) in enumerate(futures, 1):
                results.setdefault(key, versus_kit.Result()).add(future.result())
                if report and done % 20 == 0:
                    report(f"versus_kit decks: {done}/{len(futures)}")
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    return pairs, results


def compare_figures(pair, result, corner, load):
    """Driven delays of every arc of ours and the kit's, the worst data-arc and recorded ratios, and at
    the comparison load each pin's capacitance."""
    table = versus_kit.slowest(result.rows)
    prefix = f"{corner}_{load_name(load)}"
    found = {}
    for key, delays in table.items():
        if key.quantity == "disable":
            if load == LOADS[0]:
                found[f"{corner}_disable_{key.edge}_ours_ps"] = delays[("ours", "bare")] * 1e12
                found[f"{corner}_disable_{key.edge}_kit_ps"] = delays[("kit", "bare")] * 1e12
            continue
        for role in versus_kit.ROLES:
            found[f"{prefix}_{key.pin}_{key.edge}_{role}_ps"] = delays[(role, "driven")] * 1e12
    bounded = [key for key in table if key.quantity == "delay" and key.pin in pair.ours.bounded]
    recorded = [key for key in table if key.quantity in ("delay", "enable") and key not in bounded]
    found[f"{prefix}_data_ratio"] = versus_kit.worst_ratio(table, bounded, "driven")
    found[f"{prefix}_recorded_ratio"] = versus_kit.worst_ratio(table, recorded, "driven")
    if load == LOADS[0]:
        ours = versus_kit.capacitances(result.charges, "ours")
        kit = versus_kit.capacitances(result.charges, "kit")
        for pin in pair.ours.inputs:
            found[f"{corner}_{pin}_ours_ff"] = ours[pin] * 1e15
            found[f"{corner}_{pin}_kit_ff"] = kit[pin] * 1e15
            found[f"{corner}_{pin}_cap_ratio"] = ours[pin] / kit[pin]
    return found


def engine(candidates, folder, description_path, report=None):
    """Leakage, internal energy at the comparison point and, for drivers, Z's capacitance with the
    driver off, from the characterisation engine: one session per corner, the kit cells beside."""
    from ogee.char import corners as corner_table
    from ogee.char import spec as spec_table
    from ogee.char.compare import leakage
    from ogee.char.library import Results
    from ogee.char.logic import condition, sensitising
    from ogee.char.measure import Plan, add_testbench, leakage_runs, three_state_runs, toggle_runs
    from ogee.char.spec import DATASHEET_POINTS

    names = [candidate.name for candidate in candidates]
    kits = sorted({FAMILIES[candidate.family].kit for candidate in candidates})
    specs = spec_table.load(names + kits, sim.EXTRACTED, description_path)
    plans = {}
    for corner in corner_table.select(CORNERS):
        plan = Plan(corner, Path(folder) / corner.name)
        for name in names + kits:
            spec = specs[name]
            bench = add_testbench(plan, spec)
            middle = [spec.point(spec.inputs[0], *DATASHEET_POINTS["middle"])]
            toggle_runs(plan, spec, bench, middle)
            if spec.three_state:
                three_state_runs(plan, spec, bench, middle)
            leakage_runs(plan, spec, bench)
        plans[corner.name] = plan
    with ThreadPoolExecutor(max_workers=len(plans)) as pool:
        futures = {name: pool.submit(plan.session.run, report) for name, plan in plans.items()}
        values = {name: future.result() for name, future in futures.items()}

    found = {name: {} for name in names + kits}
    for corner, plan in plans.items():
        results = Results(plan.results(values[corner]))
        for name in names + kits:
            spec = specs[name]
            figures = found[name]
            spread = leakage(results, spec)
            figures[f"{corner}_leakage_mean_nw"] = spread["mean"] / 1e3
            figures[f"{corner}_leakage_greatest_nw"] = spread["greatest"] / 1e3
            i, j = spec.point(spec.inputs[0], *DATASHEET_POINTS["middle"])
            for output, function in spec.function.items():
                pin = spec.inputs[0]
                states = [condition(side) for side, _ in sensitising(function, pin, spec.inputs,
                                                                    spec.three_state.get(output))]
                for edge in ("rise", "fall"):
                    value = max(results[("energy", name, output, pin, state, edge, i, j)] for state in states)
                    figures[f"{corner}_{pin}_energy_{edge}_fj"] = value * 1e3
                if spec.three_state:
                    figures[f"{corner}_{output}_off_ff"] = sum(
                        results[("capacitance", name, output, "off", edge, 0, 0)] for edge in ("rise", "fall")) / 2e-3
    return found


# settled-state conduction of a driver's output stage

@dataclass(frozen=True)
class Settled:
    """Currents in A at one input state with Z pinned at mid-supply: out of VDD, into VSS, and out of Z."""
    supply: float
    ground: float
    output: float


def conduction_deck(where_, netlist, cell, a, te_b):
    vdd = where_.vdd
    half = vdd / 2
    return [*where_.models, f".include {Path(netlist).resolve()}", *flop.supplies(vdd),
            f"va A 0 {sim.number(vdd * a)}", f"vte_b TE_B 0 {sim.number(vdd * te_b)}",
            f"vz Z 0 {sim.number(half)}", f"xdut A TE_B Z VDD VSS {cell}"]


def settled(where_, netlist, cell, folder):
    """The currents of each of the four input states, each from its own run's settled end."""
    found = {}
    for a in (0, 1):
        for te_b in (0, 1):
            body = conduction_deck(where_, netlist, cell, a, te_b)
            probes = ["i(vvdd)", "i(vvss)", "i(vz)"]
            wave = sim.run(Path(folder) / f"a{a}_te_b{te_b}", f"settled state of {cell}, A={a} TE_B={te_b}, "
                                                                f"{where_.name}", body, probes, "10p 1n")
            end = wave.time[-1]
            # ngspice's source current flows into the + node, so a source that delivers is negative
            found[(a, te_b)] = Settled(-wave.at("i(vvdd)", end), wave.at("i(vvss)", end), wave.at("i(vz)", end))
    return found


def conduction(states, share=CONDUCTION_SHARE):
    """Judges the four settled states: (held, worst share, what). Enabled with A high, Z must draw
    from VDD and VSS carry under `share` of that current; with A low the reverse; and with TE_B
    high both rails must stay under `share` of the smaller enabled current."""
    for key in ((0, 0), (1, 0), (0, 1), (1, 1)):
        if key not in states:
            raise StudyError(f"no settled state A={key[0]} TE_B={key[1]}")
        for value in asdict(states[key]).values():
            if not (isinstance(value, (int, float)) and math.isfinite(value)):
                raise StudyError(f"settled state A={key[0]} TE_B={key[1]}: current {value!r} is not a number")
    high, low = states[(1, 0)], states[(0, 0)]
    if high.output <= 0:
        raise StudyError("with A high and TE_B low the output does not drive Z towards VDD")
    if low.output >= 0:
        raise StudyError("with A low and TE_B low the output does not drive Z towards VSS")
    shares = {"pull-down with A high": abs(high.ground) / high.output,
              "pull-up with A low": abs(low.supply) / -low.output}
    smaller = min(high.output, -low.output)
    for a in (0, 1):
        off = states[(a, 1)]
        shares[f"pull-up with TE_B high, A={a}"] = abs(off.supply) / smaller
        shares[f"pull-down with TE_B high, A={a}"] = abs(off.ground) / smaller
    what, worst = max(shares.items(), key=lambda item: item[1])
    return worst < share, worst, what


def conduction_points():
    from ogee.bench import hold_floor
    from ogee.sizing import corner_of

    found = {}
    for name in CONDUCTION_POINTS:
        if name == hold_floor.FAST_HOT[0]:
            found[name] = hold_floor.places()[name].point()
        else:
            corner = corner_of(name)
            found[name] = sim.Point.own(corner.name, corner.process, corner.vdd, corner.temp)
    return found


def conduction_figures(name, folder, points=None):
    figures = {}
    for where_name, where_ in (points or conduction_points()).items():
        states = settled(where_, sim.netlist(name), name, Path(folder) / where_name)
        held, worst, what = conduction(states)
        figures[f"{where_name}_conduction_share"] = worst
        figures[f"{where_name}_conduction_held"] = 1.0 if held else 0.0
        figures[f"{where_name}_pull_up_ua"] = states[(1, 0)].output * 1e6
        figures[f"{where_name}_pull_down_ua"] = -states[(0, 0)].output * 1e6
    return figures


# the whole study

def run_study(families=("driver", "select"), jobs=JOBS, out=RESULTS, report=None):
    """Draws every candidate, checks and extracts the drawable ones, and measures them; writes `out`."""
    from ogee.char.run import extract
    from ogee.sizing import signoff, study_config

    grid = []
    if "driver" in families:
        grid += driver_grid()
    if "select" in families:
        grid += select_grid()
    candidates = [draw(Candidate(form, sizes, why)) for form, sizes, why in grid]
    drawn = [candidate for candidate in candidates if not candidate.drawable]
    if report:
        report(f"{len(drawn)} of {len(candidates)} candidates drawable; drc and lvs by signoff")
    if not drawn:
        raise StudyError("no candidate is drawable")
    config = study_config([candidate.name for candidate in drawn], DRAWN, FOLDER / "select_driver.toml",
                          "ogee select-driver: the drawn candidates of the study of og_tbuf_4 and og_mux2_2")
    relative = str(Path(config).resolve().relative_to(ROOT.resolve()))
    checked = signoff("run", relative, "--only", "drc,lvs")
    if "PASS  drc" not in checked or "PASS  lvs" not in checked:
        raise StudyError("signoff's drc or lvs did not pass on the candidates (build/signoff/select_driver)")
    extract([candidate.name for candidate in drawn], config=relative)
    kits = sorted({FAMILIES[candidate.family].kit for candidate in drawn})
    extract(kits + [flop.DRIVER])

    paired = description(drawn, FOLDER / "versus_kit.toml")
    bare = description(drawn, FOLDER / "engine.toml", with_kit=False)
    driver = sim.netlist(flop.DRIVER)
    pairs, compared = compare(drawn, FOLDER / "versus_kit", driver, paired, report, jobs)
    if report:
        report("characterisation engine: leakage, energy and Z's capacitance")
    measured = engine(drawn, FOLDER / "engine", bare, report)
    kit_figures = {family.kit: measured[family.kit] for family in FAMILIES.values() if family.kit in measured}
    for candidate in drawn:
        figures = dict(measured[candidate.name])
        for corner in CORNERS:
            for load in LOADS:
                figures.update(compare_figures(pairs[candidate.name], compared[(corner, load, candidate.name)],
                                               corner, load))
        if candidate.family == "driver":
            figures.update(conduction_figures(candidate.name, FOLDER / "conduction" / candidate.name))
        candidate.figures = figures
        if report:
            report(f"{candidate.name}: data ratio {figures['typ_46.8fF_data_ratio']:.3f} typ, "
                   f"{figures['slow_46.8fF_data_ratio']:.3f} slow")
    write(out, candidates, kit_figures)
    return candidates, kit_figures


def write(path, candidates, kit_figures):
    data = {"kit": kit_figures, "candidates": [
        {"form": candidate.form, "sizes": asdict(candidate.sizes), "why": candidate.why,
         "drawable": candidate.drawable, "width_sites": candidate.width_sites, "width_um": candidate.width_um,
         "figures": candidate.figures or {}}
        for candidate in candidates]}
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")


def read(path):
    """The study's candidates and the kit cells' engine figures; anything missing or garbled is an error."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise StudyError(f"{path}: missing (run ogee select-driver run)") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise StudyError(f"{path}: garbled ({error})") from None
    try:
        kit = {str(name): dict(figures) for name, figures in data["kit"].items()}
        candidates = []
        for entry in data["candidates"]:
            form = str(entry["form"])
            if form not in FORMS:
                raise StudyError(f"{path}: unknown form {form!r}")
            sizes = FORMS[form].sizes(**entry["sizes"])
            candidates.append(Candidate(form, sizes, str(entry["why"]), str(entry["drawable"]),
                                        int(entry["width_sites"]), dict(entry["figures"]), float(entry["width_um"])))
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise StudyError(f"{path}: garbled ({error!r})") from None
    if not candidates:
        raise StudyError(f"{path}: no candidates")
    return candidates, kit


# the pick

def verdict(candidate, widest):
    """Why a measured candidate cannot be picked, or an empty list when it can. `widest` is the
    largest bounding box in um that the family's width row allows."""
    family = FAMILIES[candidate.family]
    reasons = []
    if candidate.width_um > widest:
        reasons.append(f"a bounding box of {candidate.width_um:g} um, over the {family.width_row} row's {widest:g} um")
    for corner in CORNERS:
        ratio = candidate.figure(f"{corner}_{load_name(LOADS[0])}_data_ratio")
        if not ratio < RATIO_LIMIT:
            reasons.append(f"driven data ratio {ratio:.3f} at {corner}")
        for pin in family.inputs:
            cap = candidate.figure(f"{corner}_{pin}_cap_ratio")
            if cap > CAP_LIMIT:
                reasons.append(f"{pin} capacitance {cap:.3f} times the kit's at {corner}")
    if candidate.family == "driver":
        for where_name in CONDUCTION_POINTS:
            if candidate.figure(f"{where_name}_conduction_held") != 1.0:
                share = candidate.figure(f"{where_name}_conduction_share")
                reasons.append(f"an output device conducts in a settled state at {where_name} "
                               f"({share * 100:.2f}% of the enabled current)")
    return reasons


def speed(candidate):
    """The worse of the two corners' driven data ratios at the comparison load."""
    return max(candidate.figure(f"{corner}_{load_name(LOADS[0])}_data_ratio") for corner in CORNERS)


def pick(candidates, family, widest=None):
    """The fastest candidate of a family that may be picked, and every candidate's reasons against.
    Ties go to the candidate listed first. `widest` defaults to the width row's limit."""
    members = [candidate for candidate in candidates if candidate.family == family]
    if not members:
        raise StudyError(f"no {family} candidates")
    widest = width_limit(family) if widest is None else widest
    reasons = {}
    for candidate in members:
        reasons[candidate.name] = ([f"not drawable: {candidate.drawable}"] if candidate.drawable
                                   else verdict(candidate, widest))
    eligible = [(speed(candidate), index, candidate) for index, candidate in enumerate(members)
                if not reasons[candidate.name]]
    chosen = min(eligible, key=lambda item: item[:2])[2] if eligible else None
    return chosen, reasons


# command

def log(message):
    print(f"ogee select-driver: {message}", file=sys.stderr, flush=True)


def main(step, jobs=JOBS):
    if jobs < 1:
        raise StudyError(f"--jobs {jobs}: at least one")
    if step == "run":
        candidates, _ = run_study(jobs=jobs, report=log)
        for family in FAMILIES:
            chosen, _ = pick(candidates, family)
            log(f"{family}: " + (f"the pick is {chosen.name}" if chosen else "no candidate may be picked"))
        log(f"wrote {RESULTS}")
        return 0
    raise StudyError(f"unknown step {step!r}")


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1], int(os.environ.get("JOBS", JOBS))))
