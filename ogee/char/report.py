"""What `ogee char` prints and keeps: time, runs and memory per corner, the engine check and the
flop comparison that the datasheets quote."""

import json
import os
import time
from pathlib import Path

from ogee import liberty as reader
from ogee.char import compare, engine
from ogee.char.run import BUILD, characterise, driven_pins
from ogee.files import install

FLOPS = ("og_tspc_dff_2", "og_msdff_2")
REFERENCE_FLOP = "sg13g2_dfrbpq_2"


def flop_figures(results, spec):
    """Clock-to-Q of both edges at the comparison point, and setup and hold at the sharpest slews."""
    clock = spec.flop["clock"]
    i, j = spec.comparison(clock)
    figures = {}
    for edge in ("rise", "fall"):
        figures[f"clock_to_q_{edge}"] = results[("delay", spec.name, spec.flop["output"], clock, "", edge, i, j)]
        for kind in ("setup", "hold"):
            figures[f"{kind}_{edge}"] = results[(kind, spec.name, spec.flop["data"], edge, 0, 0)]
    return figures


def kit_flop_figures(library, spec):
    cell = reader.cell(library, spec.name)
    clock, data = spec.flop["clock"], spec.flop["data"]
    i, j = spec.comparison(clock)
    arc = reader.timings(reader.pin(cell, spec.flop["output"]), related_pin=clock, type="rising_edge")[0]
    figures = {}
    for edge in ("rise", "fall"):
        table = reader.table(library, arc, f"cell_{edge}")
        figures[f"clock_to_q_{edge}"] = engine.interpolate(table, spec.slews[clock][i], spec.loads[j])
        for kind in ("setup", "hold"):
            constraint = reader.timings(reader.pin(cell, data), related_pin=clock, type=f"{kind}_rising")[0]
            table = reader.table(library, constraint, f"{edge}_constraint")
            figures[f"{kind}_{edge}"] = engine.interpolate(table, spec.constraint_slews(data)[0],
                                                           spec.constraint_slews(clock)[0])
    return figures


def main(corner_names, cells=None, build=BUILD):
    started = time.monotonic()
    results, specs, sessions, kit_cells, corners = characterise(corner_names, cells, build)
    pdk_root = Path(os.environ.get("PDK_ROOT", "/nonexistent"))
    summary = {"corners": {}, "wall_s": None}
    for corner in corners:
        library = reader.read(engine.kit_liberty(corner, pdk_root))
        rows = engine.comparisons(results[corner.name], specs, kit_cells, library)
        check = engine.summary(rows)
        flops = {name: flop_figures(results[corner.name], specs[name])
                 for name in FLOPS if name in specs and specs[name].flop}
        if REFERENCE_FLOP in specs:
            flops[f"{REFERENCE_FLOP} (ours)"] = flop_figures(results[corner.name], specs[REFERENCE_FLOP])
            flops[f"{REFERENCE_FLOP} (kit Liberty)"] = kit_flop_figures(library, specs[REFERENCE_FLOP])
        summary["corners"][corner.name] = {
            "session": sessions[corner.name],
            "engine_check": {key: value for key, value in check.items() if key != "over_limit"},
            "engine_over_limit": [{"what": what, "ours": round(ours, 5), "kit": round(kit, 5),
                                   "error_pct": round(100 * engine.error(ours, kit), 1)}
                                  for what, ours, kit in check["over_limit"]],
            "engine_rows": [{"what": what, "ours": round(ours, 5), "kit": round(kit, 5)} for what, ours, kit in rows],
            "flops_ns": {name: {key: round(value, 4) for key, value in figures.items()}
                         for name, figures in flops.items()},
        }
        session = sessions[corner.name]
        print(f"ogee char: {corner.name}: {session['runs']} runs, {session['wall_s']} s, "
              f"peak {session['peak_mb']} MB; engine check over {check['count']} figures: "
              f"median {check['median_pct']}%, worst {check['worst_pct']}% ({check['worst']}), "
              f"{len(check['over_limit'])} over {int(engine.LIMIT * 100)}%")
    summary["own_runs"] = {name: session for name, session in sessions.items()
                           if name not in summary["corners"]}
    for name, session in summary["own_runs"].items():
        print(f"ogee char: {name} (own run, outside signoff's corners): {session}")
    summary["wall_s"] = round(time.monotonic() - started, 1)
    target = build / "char" / "summary.json"
    install(target, lambda path: Path(path).write_text(json.dumps(summary, indent=1) + "\n"))
    figures = compare.figures({corner.name: results[corner.name] for corner in corners}, specs, kit_cells,
                              driven_pins(specs, [name for name in specs if specs[name].kit]))
    compared = build / "char" / "compare.json"
    install(compared, lambda path: Path(path).write_text(json.dumps(figures, indent=1) + "\n"))
    print(f"ogee char: done in {summary['wall_s']} s; figures in {target}, datasheet comparison in {compared}")
    return 0
