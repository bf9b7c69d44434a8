"""`ogee char`: extraction, one ngspice session per corner in parallel, then every view at once."""

import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor

from ogee.bench.flop import DRIVER, INVERTER
from ogee.cells import ROOT, drawn, lookup
from ogee.char import clock_slew
from ogee.char import corners as corner_table
from ogee.char import spec as spec_table
from ogee.char.library import area, liberty
from ogee.char.measure import Plan, plan_cell, plan_driven
from ogee.char.spice import progress
from ogee.errors import OgeeError
from ogee.files import install_all

BUILD = ROOT / "build"
CONFIG = "signoff/ogee.toml"


class CharError(OgeeError):
    pass


def extract(cells, root=ROOT, config=CONFIG):
    """signoff extract of the named cells; each netlist must exist afterwards."""
    if shutil.which("signoff") is None:
        raise CharError("signoff is not on PATH")
    command = ["signoff", "extract", str(config)] + list(cells)
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-5:]
        raise CharError(f"{' '.join(command)} failed: " + " | ".join(tail))
    missing = [cell for cell in cells if not (root / "build" / "extracted" / f"{cell}.spice").is_file()]
    if missing:
        raise CharError(f"signoff extract wrote no netlist for {', '.join(missing)}")
    return root / "build" / "extracted"


def driven_pins(specs, ours):
    """The pins whose driven delay each cell gets: our cells' bounded pins and every flop's clock,
    and on a kit cell the pins that any of our cells drives on it."""
    pins = {}
    for name in ours:
        spec = specs[name]
        wanted = set(spec.bounded) | ({spec.flop["clock"]} if spec.flop else set())
        for cell in (name, spec.kit):
            pins.setdefault(cell, set()).update(wanted)
    return {name: tuple(pin for pin in specs[name].inputs if pin in chosen) for name, chosen in pins.items()}


def session_plan(corner, specs, ours, kit, folder, driver):
    plan = Plan(corner, folder)
    for name in ours:
        plan_cell(plan, specs[name])
    for name in kit:
        plan_cell(plan, specs[name], compare_only=True)
    for name, pins in driven_pins(specs, ours).items():
        plan_driven(plan, specs[name], pins, driver)
    return plan


def run_session(plan):
    """Runs one corner's session; returns its results, wall time and peak memory."""
    start = time.monotonic()
    values = plan.session.run(progress)
    return {"values": values, "wall_s": round(time.monotonic() - start, 1),
            "peak_mb": round(plan.session.peak_kb / 1024, 1), "runs": plan.session.runs}


def characterise(corner_names, cells=None, build=BUILD, extra=None):
    """Characterises the drawn cells (or the named ones) at the named corners.

    Liberty of every corner and the Verilog from the typical one are written to temporary names
    and moved into build/lib and build/verilog together, only after every corner has finished."""
    corners = corner_table.select(corner_names)
    if "typ" not in [corner.name for corner in corners]:
        raise CharError("the Verilog models come from the typical corner, so typ must be among the corners")
    ours = [cell.name for cell in drawn()] if cells is None else list(cells)
    if not ours:
        raise CharError("no drawn cells to characterise")
    for name in ours:
        lookup(name)
    kit = sorted(set(spec_table.kit_cells(ours).values()))
    # the benches' kit inverter and the driving buffer are extracted beside the cells
    extracted = extract(ours + kit + [INVERTER, DRIVER])
    specs = spec_table.load(ours + kit, extracted)
    areas = {name: area(name) for name in ours}
    driver_path = extracted / f"{DRIVER}.spice"
    driver = (DRIVER, driver_path, spec_table.ports_of(driver_path, DRIVER))

    plans = {corner.name: session_plan(corner, specs, ours, kit, build / "char" / corner.name, driver)
             for corner in corners}
    slew_results = {}
    if clock_slew.CELL in ours:
        for name, plan in plans.items():
            slew_results[name] = clock_slew.attach(plan.session, name, specs[clock_slew.CELL].netlist)
        # the fast point is our own run outside signoff's corners, in a session of its own
        own = Plan(clock_slew.FAST_OWN, build / "char" / "clock_slew_fast_own")
        slew_results[clock_slew.FAST_OWN.name] = clock_slew.attach(own.session, clock_slew.FAST_OWN.name,
                                                                   specs[clock_slew.CELL].netlist)
        plans[clock_slew.FAST_OWN.name] = own
    if extra:
        extra(plans, specs)
    for name, plan in plans.items():
        progress(f"{name}: {plan.session.runs} runs in one ngspice session")

    outcomes, failures = {}, []
    with ThreadPoolExecutor(max_workers=len(plans)) as pool:
        futures = {name: pool.submit(run_session, plan) for name, plan in plans.items()}
        for name, future in futures.items():
            try:
                outcomes[name] = future.result()
            except OgeeError as error:
                failures.append(f"{name}: {error}")
    if failures:
        raise CharError("characterisation failed, no view was changed: " + "; ".join(failures))

    tolerances = {name: outcomes[name]["values"][result] for name, result in slew_results.items()}
    if tolerances:
        clock_slew.check_max_transition(tolerances, specs[clock_slew.CELL].max_transition.get("CLK"))

    results = {name: plans[name].results(outcomes[name]["values"]) for name in plans}
    texts = {}
    for corner in corners:
        texts[build / "lib" / corner.liberty_name] = liberty(corner, [specs[name] for name in ours],
                                                             results[corner.name], areas)
    install_together(texts, build, ours, corners)

    summary = {name: {key: outcome[key] for key in ("wall_s", "peak_mb", "runs")}
               for name, outcome in outcomes.items()}
    for name, tolerance in tolerances.items():
        summary[name]["clock_slew_tolerance_ns"] = round(tolerance, 4)
    return results, specs, summary, kit, corners


def install_together(texts, build, cells, corners):
    """Writes every Liberty and the Verilog under temporary names, then renames them all."""
    from ogee import liberty as liberty_reader
    from ogee import verilog

    typical = build / "lib" / next(corner.liberty_name for corner in corners if corner.name == "typ")
    library = liberty_reader.parse(texts[typical], source=str(typical))
    outputs = dict(texts)
    for cell in cells:
        outputs[build / "verilog" / f"{cell}.v"] = verilog.verilog_text(library, cell)
    install_all(outputs)
