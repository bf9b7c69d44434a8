#!/usr/bin/env python3
"""Times a 200-run characterisation session at the typical corner, a mix of table runs and searches."""

import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ogee.char import corners, measure, run, spec  # noqa: E402
from ogee.char.spice import progress  # noqa: E402

CELLS = ("og_tspc_dff_2", "og_mux2_2", "og_tbuf_4")


def main():
    typ = corners.select(["typ"])[0]
    specs = spec.load(CELLS, run.extract(list(CELLS)))
    plan = measure.Plan(typ, run.BUILD / "char" / "calibration")
    for name in CELLS:
        measure.add_testbench(plan, specs[name])

    # 25 clock-to-Q table runs and 88 search runs of the flop
    flop = specs["og_tspc_dff_2"]
    measure.clock_to_q_runs(plan, flop, flop.name)
    measure.constraint_runs(plan, flop, flop.name, points=[(0, 0)])

    # the A0 arc of the select in both side states, the buffer's data arc, and leakage
    select = specs["og_mux2_2"]
    measure.toggle_runs(plan, select, select.name)
    del plan.session.benches[select.name].blocks[50:]
    measure.leakage_runs(plan, select, select.name)
    buffer = specs["og_tbuf_4"]
    measure.toggle_runs(plan, buffer, buffer.name)
    measure.leakage_runs(plan, buffer, buffer.name)

    runs = plan.session.runs
    start = time.monotonic()
    plan.session.run(progress)
    wall = time.monotonic() - start
    print(f"calibration: {runs} runs at {typ.name} in {wall:.1f} s, {wall / runs * 1000:.0f} ms a run, "
          f"peak {plan.session.peak_kb / 1024:.1f} MB (folder {plan.session.folder})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
