"""The engine check: our runs of the nearest kit cells against the kit's shipped Liberty."""

import bisect
from statistics import median

from ogee import liberty as reader
from ogee.errors import OgeeError

# Errors are relative to the kit's value, but never to less than 10 ps, so that a hold time
# near zero does not turn a 2 ps difference into a large percentage.
FLOOR_NS = 0.01
LIMIT = 0.10


class EngineError(OgeeError):
    pass


def kit_liberty(corner, pdk_root):
    return pdk_root / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / f"sg13g2_stdcell_{corner.suffix}.lib"


def interpolate(table, x, y=None):
    """Bilinear interpolation inside a table's grid; a point outside it is an error."""
    def bracket(axis, value):
        if not axis[0] <= value <= axis[-1]:
            raise EngineError(f"{value} lies outside the axis {axis[0]} to {axis[-1]}")
        upper = min(max(bisect.bisect_left(axis, value), 1), len(axis) - 1)
        lower = upper - 1
        share = (value - axis[lower]) / (axis[upper] - axis[lower])
        return lower, upper, share

    i0, i1, a = bracket(table.index_1, x)
    if y is None or not table.index_2:
        row = table.values[0] if len(table.values) == 1 else [r[0] for r in table.values]
        return row[i0] * (1 - a) + row[i1] * a
    j0, j1, b = bracket(table.index_2, y)
    values = table.values
    top = values[i0][j0] * (1 - b) + values[i0][j1] * b
    bottom = values[i1][j0] * (1 - b) + values[i1][j1] * b
    return top * (1 - a) + bottom * a


def table_load(pin, edge, load):
    """Where a load falls on the kit's axis of a pin's tables.

    The kit's three-state tables count the output's own capacitance in their load axis
    (sg13g2_ebufn_4's rise axis starts at 1 fF plus Z's rise_capacitance), while our load is
    what is hung on the pin, so a three-state pin's figure is read at the load plus its own
    capacitance for that edge."""
    if pin.attribute("three_state") is None:
        return load
    own = pin.attribute(f"{edge}_capacitance")
    try:
        return load + float(own)
    except (TypeError, ValueError):
        raise EngineError(f"{pin.where()}: three-state pin {pin.name} has no usable {edge}_capacitance") from None


def error(ours, kit):
    return (ours - kit) / max(abs(kit), FLOOR_NS)


def comparisons(results, specs, kit_cells, library):
    """(what, ours, kit) for every figure of the kit cells that our runs measured."""
    rows = []
    for name in kit_cells:
        spec = specs[name]
        cell = reader.cell(library, name)
        if spec.flop:
            rows += flop_rows(results, spec, cell, library)
        else:
            rows += logic_rows(results, spec, cell, library)
    if not rows:
        raise EngineError("no figure to compare")
    return rows


def measured(results, prefix):
    return {key[len(prefix):]: value for key, value in results.items() if key[:len(prefix)] == prefix}


def logic_rows(results, spec, cell, library):
    """Data arcs and enable arcs. Disable arcs are left out: the kit's are load-independent
    figures of its own definition, while ours time the driver's current down to a tenth."""
    rows = []
    for output in spec.outputs:
        pin = reader.pin(cell, output)
        for related in spec.inputs:
            delays = measured(results, ("delay", spec.name, output, related))
            slews = measured(results, ("slew", spec.name, output, related))
            where = spec.comparison(related)
            points = sorted({(edge, i, j) for (state, edge, i, j) in delays
                             if state not in ("enable", "disable") and (i, j) == where})
            arcs = reader.timings(pin, related_pin=related)
            conditional = [arc for arc in arcs if arc.attribute("when") is not None]
            plain = [arc for arc in arcs if arc.attribute("when") is None and reader.timing_type(arc) == "combinational"]
            for edge, i, j in points:
                states = [state for (state, edge_, i_, j_) in delays
                          if (edge_, i_, j_) == (edge, i, j) and state not in ("enable", "disable")]
                picks = []
                for state in states:
                    matching = [arc for arc in conditional if same_condition(arc.attribute("when"), state)]
                    if matching:
                        picks.append((state, matching[0]))
                if not picks:
                    if not plain:
                        raise EngineError(f"{spec.name}: no kit arc from {related} to {output}")
                    # an arc without a when stands for its slowest state
                    slowest = max(states, key=lambda state: delays[(state, edge, i, j)])
                    picks = [(slowest, plain[0])]
                for state, arc in picks:
                    for kind, values, table_of in (("delay", delays, "cell_{}"), ("slew", slews, "{}_transition")):
                        table = reader.table(library, arc, table_of.format(edge))
                        kit = interpolate(table, spec.slews[related][i], table_load(pin, edge, spec.loads[j]))
                        rows.append((f"{spec.name} {related}->{output} {kind} {edge} [{state}]",
                                     values[(state, edge, i, j)], kit))
            enable = [arc for arc in arcs if reader.timing_type(arc) == "three_state_enable"]
            for (state, edge, i, j), value in sorted(delays.items()):
                if state != "enable" or (i, j) != where:
                    continue
                if not enable:
                    raise EngineError(f"{spec.name}: the kit has no enable arc from {related}")
                for kind, values, table_of in (("delay", delays, "cell_{}"), ("slew", slews, "{}_transition")):
                    table = reader.table(library, enable[0], table_of.format(edge))
                    kit = interpolate(table, spec.slews[related][i], table_load(pin, edge, spec.loads[j]))
                    rows.append((f"{spec.name} {related}->{output} enable {kind} {edge}",
                                 values[(state, edge, i, j)], kit))
    return rows


def same_condition(when, state):
    """True when a kit `when` such as "(!A0 * A1)" names the same state as ours ("!A0&A1")."""
    def literals(text):
        cleaned = text.replace("(", " ").replace(")", " ").replace("*", "&").replace(" ", "")
        return set(part for part in cleaned.split("&") if part)
    return literals(when) == literals(state)


def flop_rows(results, spec, cell, library):
    rows = []
    clock, data, output = spec.flop["clock"], spec.flop["data"], spec.flop["output"]
    q_pin = reader.pin(cell, output)
    edge_arcs = reader.timings(q_pin, related_pin=clock, type="rising_edge")
    if not edge_arcs:
        raise EngineError(f"{spec.name}: the kit has no clock-to-{output} arc")
    where = spec.comparison(clock)
    for kind, table_of in (("delay", "cell_{}"), ("slew", "{}_transition")):
        for (state, edge, i, j), value in sorted(measured(results, (kind, spec.name, output, clock)).items()):
            if (i, j) != where:
                continue
            table = reader.table(library, edge_arcs[0], table_of.format(edge))
            kit = interpolate(table, spec.slews[clock][i], spec.loads[j])
            rows.append((f"{spec.name} {clock}->{output} {kind} {edge}", value, kit))
    d_pin = reader.pin(cell, data)
    constraint_clock = spec.constraint_slews(clock)
    constraint_data = spec.constraint_slews(data)
    for kind in ("setup", "hold"):
        arcs = reader.timings(d_pin, related_pin=clock, type=f"{kind}_rising")
        if not arcs:
            raise EngineError(f"{spec.name}: the kit has no {kind} arc")
        for edge in ("rise", "fall"):
            for i in range(3):
                for k in range(3):
                    key = (kind, spec.name, data, edge, i, k)
                    if key not in results:
                        continue
                    table = reader.table(library, arcs[0], f"{edge}_constraint")
                    kit = interpolate(table, constraint_data[i], constraint_clock[k])
                    rows.append((f"{spec.name} {kind} {edge} [{constraint_data[i]}, {constraint_clock[k]}]",
                                 results[key], kit))
    return rows


def summary(rows):
    errors = [abs(error(ours, kit)) for _, ours, kit in rows]
    worst = max(range(len(rows)), key=lambda index: errors[index])
    return {"count": len(rows), "median_pct": round(100 * median(errors), 1),
            "worst_pct": round(100 * errors[worst], 1), "worst": rows[worst][0],
            "over_limit": [row for row, err in zip(rows, errors) if err > LIMIT]}
