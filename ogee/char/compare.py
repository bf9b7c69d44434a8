"""The figures that the datasheets compare: the kit cells at the datasheets' points, and the driven
delays of our cells and the kit's, from the same sessions as the Liberty."""

from statistics import mean

from ogee.char.library import Results, input_states, pin_capacitance
from ogee.char.logic import condition, sensitising, states
from ogee.char.spec import DATASHEET_POINTS
from ogee.bench.flop import DRIVER

EDGES = ("rise", "fall")
GENERATOR = "ogee char (ogee/char/report.py)"


def slowest(results, base, states_, edge, i, j):
    """Delay and slew of the slowest state at one grid point."""
    worst = max(states_, key=lambda state: results[("delay",) + base + (state, edge, i, j)])
    return results[("delay",) + base + (worst, edge, i, j)], results[("slew",) + base + (worst, edge, i, j)]


def point_figures(results, spec, pin, base, states_, edges, with_slew=True):
    delays, slews = {}, {}
    for label, (slew, load) in DATASHEET_POINTS.items():
        i, j = spec.point(pin, slew, load)
        delays[label], slews[label] = {}, {}
        for edge in edges:
            if with_slew:
                delays[label][edge], slews[label][edge] = slowest(results, base, states_, edge, i, j)
            else:
                delays[label][edge] = max(results[("delay",) + base + (state, edge, i, j)] for state in states_)
    return (delays, slews) if with_slew else (delays, None)


def energy_figures(results, spec, pin, base, states_, edges):
    i, j = spec.point(pin, *DATASHEET_POINTS["middle"])
    return {edge: max(results[("energy",) + base + (state, edge, i, j)] for state in states_) for edge in edges}


def sweep(results, spec, pin, base, states_):
    slew = DATASHEET_POINTS["middle"][0]
    i = spec.slews[pin].index(slew)
    figures = {"slew": slew, "loads": list(spec.loads)}
    for edge in EDGES:
        figures[edge] = [slowest(results, base, states_, edge, i, j)[0] for j in range(len(spec.loads))]
    return figures


def arc(related, output, kind, delays, slews=None, energy=None, swept=None):
    entry = {"related": related, "output": output, "type": kind, "delay": delays}
    if slews is not None:
        entry["slew"] = slews
    if energy is not None:
        entry["energy"] = energy
    if swept is not None:
        entry["sweep"] = swept
    return entry


def logic_arcs(results, spec):
    arcs = []
    for output, function in spec.function.items():
        enable = spec.three_state.get(output)
        for pin in spec.inputs:
            sides = sensitising(function, pin, spec.inputs, enable)
            if not sides:
                continue
            base = (spec.name, output, pin)
            states_ = [condition(side) for side, _ in sides]
            delays, slews = point_figures(results, spec, pin, base, states_, EDGES)
            arcs.append(arc(pin, output, "combinational", delays, slews,
                            energy_figures(results, spec, pin, base, states_, EDGES),
                            sweep(results, spec, pin, base, states_)))
        if enable is not None:
            (pin,) = enable.names
            base = (spec.name, output, pin)
            edges = [edge for edge in EDGES if ("delay",) + base + ("enable", edge) + spec.point(pin, *DATASHEET_POINTS["middle"])
                     in results.values]
            if not edges:
                raise KeyError(("delay",) + base + ("enable",))
            delays, slews = point_figures(results, spec, pin, base, ["enable"], edges)
            arcs.append(arc(pin, output, "three_state_enable", delays, slews,
                            energy_figures(results, spec, pin, base, ["enable"], edges)))
            delays, _ = point_figures(results, spec, pin, base, ["disable"], EDGES, with_slew=False)
            arcs.append(arc(pin, output, "three_state_disable", delays))
    return arcs


def flop_arcs(results, spec):
    clock, output = spec.flop["clock"], spec.flop["output"]
    base = (spec.name, output, clock)
    delays, slews = point_figures(results, spec, clock, base, [""], EDGES)
    return [arc(clock, output, "rising_edge", delays, slews, energy_figures(results, spec, clock, base, [""], EDGES),
                sweep(results, spec, clock, base, [""]))]


def capacitances(results, spec):
    """Each input's capacitance as the Liberty gives it: the mean of rise and fall at the middle slew."""
    figures = {}
    for pin in spec.inputs:
        if spec.flop:
            clock = spec.flop["clock"]
            found = pin_capacitance(results, spec, pin, [""], len(spec.slews[clock]) // 2)
        else:
            found = pin_capacitance(results, spec, pin, input_states(results, spec, pin), len(spec.slews[pin]) // 2)
        figures[pin] = mean(found)
    return figures


def leakage(results, spec):
    pins = [spec.flop["clock"], spec.flop["data"], spec.flop["output"]] if spec.flop else list(spec.inputs)
    values = [results[("leakage", spec.name, condition(state))] for state in states(pins)]
    return {"least": min(values), "mean": mean(values), "greatest": max(values)}


def constraints(results, spec):
    data, clock = spec.flop["data"], spec.flop["clock"]
    figures = {"data_slew": spec.constraint_slews(data)[0], "clock_slew": spec.constraint_slews(clock)[0],
               "load": spec.loads[0]}
    for kind in ("setup", "hold"):
        for edge in EDGES:
            figures[f"{kind}_{edge}"] = results[(kind, spec.name, data, edge, 0, 0)]
    return figures


def kit_cell(values, spec):
    results = Results(values)
    entry = {"arcs": flop_arcs(results, spec) if spec.flop else logic_arcs(results, spec),
             "capacitance": capacitances(results, spec), "leakage": leakage(results, spec)}
    if spec.flop:
        entry["constraints"] = constraints(results, spec)
    return entry


def driven(values, spec, pins):
    """The slowest driven delay of each pin's arc, both output edges."""
    results = Results(values)
    arcs = []
    for pin in pins:
        if spec.flop:
            output, states_ = spec.flop["output"], [""]
        else:
            (output,) = [name for name, function in spec.function.items()
                         if sensitising(function, pin, spec.inputs, spec.three_state.get(name))]
            function = spec.function[output]
            states_ = [condition(side) for side, _ in sensitising(function, pin, spec.inputs,
                                                                   spec.three_state.get(output))]
        base = (spec.name, output, pin)
        entry = {"related": pin, "output": output}
        for edge in EDGES:
            entry[edge] = max(results[("driven",) + base + (state, edge, 0, 0)] for state in states_)
        arcs.append(entry)
    entry = {"arcs": arcs}
    if spec.kit:
        entry = {"kit": spec.kit, **entry}
    return entry


def figures(results, specs, kit, pins):
    """compare.json as a dictionary: results[corner] holds each corner's measured values."""
    corners = {}
    for corner, values in results.items():
        corners[corner] = {"kit": {name: kit_cell(values, specs[name]) for name in kit},
                           "driven": {name: driven(values, specs[name], pins[name]) for name in sorted(pins)}}
    return {"generator": GENERATOR, "driver": DRIVER,
            "points": {label: list(point) for label, point in DATASHEET_POINTS.items()}, "corners": corners}
