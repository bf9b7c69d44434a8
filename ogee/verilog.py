"""Behavioural Verilog models with specify blocks, generated from the typical Liberty."""

from dataclasses import dataclass, field
from pathlib import Path

from ogee import liberty
from ogee.cells import CELLS
from ogee.files import install
from ogee.liberty import LibertyError

SUPPLIES = ("VDD", "VSS")

# Nets and instances of the model itself
RESERVED = ("notifier", "clock", "data", "clear", "preset", "state")

UNSUPPORTED_STATE = ("latch", "statetable", "ff_bank", "latch_bank")

# Clock edge of each constraint type
CHECK_EDGES = {
    "setup_rising": ("setup", "posedge"),
    "hold_rising": ("hold", "posedge"),
    "setup_falling": ("setup", "negedge"),
    "hold_falling": ("hold", "negedge"),
    "recovery_rising": ("recovery", "posedge"),
    "removal_rising": ("removal", "posedge"),
    "recovery_falling": ("recovery", "negedge"),
    "removal_falling": ("removal", "negedge"),
}

# Output pins take these arcs; input pins take the checks above and min_pulse_width.
PATH_TYPES = ("combinational", "rising_edge", "falling_edge", "three_state_enable",
              "three_state_disable", "clear", "preset")

STATE_TABLE = """\
	table
	//	notifier clock data clear preset : q : q+
		*	?	?	?	? : ? : x;
		?	?	?	1	0 : ? : 0;
		?	?	?	0	1 : ? : 1;
		?	(01)	0	0	0 : ? : 0;
		?	(01)	1	0	0 : ? : 1;
		?	(0x)	0	0	0 : 0 : 0;
		?	(0x)	1	0	0 : 1 : 1;
		?	(x1)	0	0	0 : 0 : 0;
		?	(x1)	1	0	0 : 1 : 1;
		?	(10)	?	0	0 : ? : -;
		?	(1x)	?	0	0 : ? : -;
		?	(x0)	?	0	0 : ? : -;
		?	b	*	0	0 : ? : -;
		?	?	?	(10)	0 : ? : -;
		?	?	?	(x0)	0 : ? : -;
		?	?	?	(0x)	0 : 0 : 0;
		?	?	?	0	(10) : ? : -;
		?	?	?	0	(x0) : ? : -;
		?	?	?	0	(0x) : 1 : 1;
	endtable
"""


@dataclass
class _Model:
    library: liberty.Group
    cell: liberty.Group
    source_name: str
    ports: list = field(default_factory=list)
    directions: dict = field(default_factory=dict)
    pins: dict = field(default_factory=dict)
    state: tuple = ()
    delayed: list = field(default_factory=list)
    axis_lengths: set = field(default_factory=set)

    def fail(self, group, message):
        raise LibertyError(f"{group.where()}: cell {self.cell.name}: {message}")


def _verilog(tree, rename=lambda name: name, top=True):
    kind = tree[0]
    if kind == "name":
        return rename(tree[1])
    if kind == "constant":
        return f"1'b{tree[1]}"
    if kind == "not":
        return "~" + _verilog(tree[1], rename, top=False)
    operator = {"and": "&", "or": "|", "xor": "^"}[kind]
    text = f"{_verilog(tree[1], rename, False)} {operator} {_verilog(tree[2], rename, False)}"
    return text if top else f"({text})"


def _number(value, table):
    """Shortest text from four decimals up that still lies within the table's own range."""
    low, high = table.span()
    for digits in range(4, 13):
        text = f"{value:.{digits}f}"
        if low <= float(text) <= high:
            return text
    return repr(value)


def _middle(model, timing, kind, what, delay=False):
    if not timing.subgroups(kind):
        model.fail(timing, f"{what} has no {kind} table")
    table = liberty.table(model.library, timing, kind)
    value = table.middle()
    if delay and value < 0:
        model.fail(timing, f"{what} has a negative {kind} ({value} ns), which a path delay cannot take")
    model.axis_lengths.update(len(axis) for axis in (table.index_1, table.index_2) if axis)
    return value, _number(value, table)


def _delay(model, timing, kind, what):
    return _middle(model, timing, kind, what, delay=True)[1]


def _expression(model, group, attribute):
    text = group.attribute(attribute)
    tree = liberty.expression(text, f"{group.where()}: {attribute}")
    known = set(model.pins) | set(model.state)
    for name in liberty.names(tree):
        if name not in known:
            model.fail(group, f"{attribute} {text!r} names {name!r}, which is neither a pin nor a state of the cell")
    return tree


def _condition(model, timing):
    tree = _expression(model, timing, "when")
    for name in liberty.names(tree):
        if name in model.state:
            model.fail(timing, f"when {timing.attribute('when')!r} names the internal state {name!r}")
    return _verilog(tree)


def _read_model(library, cell_name):
    cell = liberty.cell(library, cell_name)
    unit = library.attribute("time_unit", "1ns").replace(" ", "")
    if unit != "1ns":
        raise LibertyError(f"{library.where()}: time_unit is {unit!r}, the models need 1ns")
    model = _Model(library, cell, Path(library.source).name)

    for name, group in liberty.pins(cell):
        if name in SUPPLIES:
            continue
        direction = group.attribute("direction")
        if direction not in ("input", "output", "inout"):
            model.fail(group, f"pin {name} has direction {direction!r}")
        model.pins[name] = group
        model.directions[name] = direction

    liberty_order = list(model.pins)
    if cell_name in CELLS:
        table_order = list(CELLS[cell_name].signals)
        if sorted(table_order) != sorted(liberty_order):
            model.fail(cell, f"Liberty pins {' '.join(liberty_order)} differ from the cell table's {' '.join(table_order)}")
        model.ports = table_order
    else:
        model.ports = liberty_order
    if not model.ports:
        model.fail(cell, "no signal pins")

    for kind in UNSUPPORTED_STATE:
        if cell.subgroups(kind):
            model.fail(cell.subgroups(kind)[0], f"{kind} groups are not supported by the model generator")
    flops = cell.subgroups("ff")
    if len(flops) > 1:
        model.fail(flops[1], "more than one ff group")
    if flops:
        model.state = tuple(flops[0].args)
        if len(model.state) != 2:
            model.fail(flops[0], f"ff group needs two state names, found {len(model.state)}")
        for name in model.state:
            if name in model.pins or name in RESERVED:
                model.fail(flops[0], f"state name {name!r} clashes with a pin or a net of the model")
    for name in model.pins:
        if name in RESERVED or name.startswith(("delayed_", "data_", "off_")):
            model.fail(model.pins[name], f"pin name {name!r} clashes with a net of the model")
    return model


# Function

def _state_lines(model, flop):
    rename = _renamer(model)
    lines = []
    for attribute in ("clocked_on", "next_state"):
        if flop.attribute(attribute) is None:
            model.fail(flop, f"ff group has no {attribute}")
    clock = _expression(model, flop, "clocked_on")
    data = _expression(model, flop, "next_state")
    clear = _expression(model, flop, "clear") if flop.attribute("clear") else ("constant", 0)
    preset = _expression(model, flop, "preset") if flop.attribute("preset") else ("constant", 0)

    # Both asserted gives x in the state table unless clear_preset_var1 says which wins.
    winner = flop.attribute("clear_preset_var1")
    if flop.attribute("clear") and flop.attribute("preset"):
        if winner == "L":
            preset = ("and", preset, ("not", clear))
        elif winner == "H":
            clear = ("and", clear, ("not", preset))
        elif winner not in (None, "X"):
            model.fail(flop, f"clear_preset_var1 {winner!r} is not supported")

    state, inverse = model.state
    lines.append(f"\twire {state}, {inverse}, clock, data, clear, preset;")
    lines.append("")
    lines.append(f"\tassign clock = {_verilog(clock, rename)};")
    lines.append(f"\tassign data = {_verilog(data, rename)};")
    lines.append(f"\tassign clear = {_verilog(clear, rename)};")
    lines.append(f"\tassign preset = {_verilog(preset, rename)};")
    lines.append(f"\t{_udp_name(model)} state ({state}, notifier, clock, data, clear, preset);")
    lines.append(f"\tassign {inverse} = ~{state};")
    return lines


def _renamer(model):
    return lambda name: f"delayed_{name}" if name in model.delayed else name


def _output_lines(model, name):
    group = model.pins[name]
    if group.attribute("function") is None:
        model.fail(group, f"output {name} has no function")
    rename = _renamer(model)
    function = _verilog(_expression(model, group, "function"), rename)
    if group.attribute("three_state") is None:
        return [f"\tassign {name} = {function};"]
    off = _verilog(_expression(model, group, "three_state"), rename)
    return [
        f"\twire data_{name}, off_{name};",
        f"\tassign data_{name} = {function};",
        f"\tassign off_{name} = {off};",
        f"\tbufif0 ({name}, data_{name}, off_{name});",
    ]


# Timing

def _related(timing, model):
    related = timing.attribute("related_pin")
    if not related:
        model.fail(timing, "timing group has no related_pin")
    pins = related.split()
    for pin in pins:
        if pin not in model.pins:
            model.fail(timing, f"related_pin {pin!r} is not a pin of the cell")
    return pins


def _edge_of_output(timing, rises, model):
    sense = timing.attribute("timing_sense", "non_unate")
    if sense == "non_unate":
        return ""
    if sense not in ("positive_unate", "negative_unate"):
        model.fail(timing, f"timing_sense {sense!r} is not supported")
    return "posedge " if (sense == "positive_unate") == rises else "negedge "


def _path_lines(model, output):
    pin_group = model.pins[output]
    timings = pin_group.subgroups("timing")
    lines = []
    conditional_sources = {
        related
        for timing in timings
        if liberty.timing_type(timing) == "combinational" and timing.attribute("when")
        for related in _related(timing, model)
    }
    three_state = {}

    for timing in timings:
        kind = liberty.timing_type(timing)
        if kind not in PATH_TYPES:
            model.fail(timing, f"timing_type {kind} on output {output} is not supported")
        for related in _related(timing, model):
            what = f"the {kind} arc from {related} to {output}"
            when = timing.attribute("when")
            prefix = f"if ({_condition(model, timing)}) " if when else ""

            if kind == "combinational":
                if not when and related in conditional_sources:
                    prefix = "ifnone "
                rise = _delay(model, timing, "cell_rise", what)
                fall = _delay(model, timing, "cell_fall", what)
                polarity = {"positive_unate": "+", "negative_unate": "-"}.get(timing.attribute("timing_sense"), "")
                lines.append(f"\t\t{prefix}({related} {polarity}=> {output}) = ({rise}, {fall});")

            elif kind in ("rising_edge", "falling_edge"):
                edge = "posedge" if kind == "rising_edge" else "negedge"
                rise = _delay(model, timing, "cell_rise", what)
                fall = _delay(model, timing, "cell_fall", what)
                target = f"({output} : {_data_source(model)})"
                lines.append(f"\t\t{prefix}({edge} {related} => {target}) = ({rise}, {fall});")

            elif kind in ("clear", "preset"):
                present = [table for table in ("cell_rise", "cell_fall") if timing.subgroups(table)]
                if len(present) != 1:
                    model.fail(timing, f"{what} needs exactly one of cell_rise and cell_fall")
                rises = present[0] == "cell_rise"
                delay = _delay(model, timing, present[0], what)
                edge = _edge_of_output(timing, rises, model)
                target = f"({output} : 1'b{int(rises)})" if edge else output
                lines.append(f"\t\t{prefix}({edge}{related} => {target}) = {delay};")

            else:
                key = (related, when)
                three_state.setdefault(key, {})[kind] = (timing, prefix, what)

    # Enable and disable arcs of one pin and condition make one path with six delays.
    for (related, when), arcs in three_state.items():
        for kind in ("three_state_enable", "three_state_disable"):
            if kind not in arcs:
                timing = next(iter(arcs.values()))[0]
                model.fail(timing, f"the arcs from {related} to {output} have no {kind} group")
        enable, prefix, enable_what = arcs["three_state_enable"]
        disable, _, disable_what = arcs["three_state_disable"]
        to_one = _delay(model, enable, "cell_rise", enable_what)
        to_zero = _delay(model, enable, "cell_fall", enable_what)
        zero_off = _delay(model, disable, "cell_rise", disable_what)
        one_off = _delay(model, disable, "cell_fall", disable_what)
        delays = ", ".join((to_one, to_zero, zero_off, to_one, one_off, to_zero))
        lines.append(f"\t\t{prefix}({related} => {output}) = ({delays});")
    return lines


def _data_source(model):
    """next_state as the data source of an edge path, which Verilog requires there."""
    flops = model.cell.subgroups("ff")
    if not flops:
        return "1'bx"
    return _verilog(_expression(model, flops[0], "next_state"))


def _check_lines(model, pin):
    pin_group = model.pins[pin]
    lines = []
    checks = {}
    for timing in pin_group.subgroups("timing"):
        kind = liberty.timing_type(timing)
        if kind == "min_pulse_width":
            for table, edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                if timing.subgroups(table):
                    what = f"the min_pulse_width of {pin}"
                    value, text = _middle(model, timing, table, what)
                    if value < 0:
                        model.fail(timing, f"{what} is negative ({text} ns)")
                    lines.append(f"\t\t$width ({edge} {pin}, {text}, 0, notifier);")
            continue
        if kind not in CHECK_EDGES:
            model.fail(timing, f"timing_type {kind} on input {pin} is not supported")
        role, clock_edge = CHECK_EDGES[kind]
        for related in _related(timing, model):
            key = (related, clock_edge, timing.attribute("when"), role in ("setup", "hold"))
            checks.setdefault(key, {})[role] = timing

    for (related, clock_edge, when, is_setuphold), roles in checks.items():
        first, second = ("setup", "hold") if is_setuphold else ("recovery", "removal")
        for role in (first, second):
            if role not in roles:
                other = roles[second if role == first else first]
                model.fail(other, f"{pin} has a {next(iter(roles))} check against {related} but no {role} group")
        condition = f" &&& ({_condition(model, roles[first])})" if when else ""
        task = "$setuphold" if is_setuphold else "$recrem"

        # Setup and hold need both data edges. Recovery and removal take the edges that recovery gives.
        if is_setuphold:
            tables = ("rise_constraint", "fall_constraint")
        else:
            tables = [table for table in ("rise_constraint", "fall_constraint") if roles[first].subgroups(table)]
        for table in tables:
            data_edge = "posedge" if table == "rise_constraint" else "negedge"
            limits = []
            for role in (first, second):
                _, text = _middle(model, roles[role], table, f"the {role} of {pin} against {related}")
                limits.append(text)
            clock_event = f"{clock_edge} {related}"
            pin_event = f"{data_edge} {pin}{condition}"
            if is_setuphold:
                events, delayed = f"{clock_event}, {pin_event}", f"delayed_{related}, delayed_{pin}"
            else:
                # Recovery and removal take the asynchronous pin as the reference event.
                events, delayed = f"{pin_event}, {clock_event}", f"delayed_{pin}, delayed_{related}"
            lines.append(f"\t\t{task} ({events}, {limits[0]}, {limits[1]}, notifier,,, {delayed});")
    return lines


def _checked_pins(model):
    """Pins that a setup, hold, recovery or removal check names, which the model reads through delayed_ nets."""
    found = []
    for name, group in model.pins.items():
        for timing in group.subgroups("timing"):
            if liberty.timing_type(timing) in CHECK_EDGES:
                for pin in [name, *timing.attribute("related_pin", "").split()]:
                    if pin not in found:
                        found.append(pin)
    return [pin for pin in model.ports if pin in found]


def _udp_name(model):
    return f"{model.cell.name}_state"


def _entry_comment(model):
    lengths = sorted(model.axis_lengths, reverse=True)
    if not lengths:
        return "// Every delay and limit is a scalar Liberty value."
    points = ", ".join(f"index {length // 2} of {length}" for length in lengths)
    return f"// Every delay and limit is the Liberty table entry at the middle of each axis ({points})."


# Text

def verilog_text(liberty_path, cell_name):
    """The model of one cell as text. liberty_path can also be a library group that liberty.read returned."""
    library = liberty_path if isinstance(liberty_path, liberty.Group) else liberty.read(liberty_path)
    model = _read_model(library, cell_name)
    flops = model.cell.subgroups("ff")
    model.delayed = _checked_pins(model) if flops else []

    specify = []
    outputs = [name for name in model.ports if model.directions[name] != "input"]
    for name in outputs:
        specify.extend(_path_lines(model, name))
    for name in model.ports:
        if model.directions[name] != "output":
            specify.extend(_check_lines(model, name))
    if any("notifier" in line for line in specify) and not flops:
        model.fail(model.cell, "timing checks on a cell without an ff group")

    inputs = [name for name in model.ports if model.directions[name] == "input"]
    inouts = [name for name in model.ports if model.directions[name] == "inout"]
    outputs_only = [name for name in model.ports if model.directions[name] == "output"]

    lines = [f"// Generated from {model.source_name} by ogee/verilog.py.", "`timescale 1ns/10ps", ""]
    if flops:
        lines += [
            f"primitive {_udp_name(model)} (q, notifier, clock, data, clear, preset);",
            "\toutput q;",
            "\treg q;",
            "\tinput notifier, clock, data, clear, preset;",
            "",
            STATE_TABLE.rstrip("\n"),
            "endprimitive",
            "",
        ]
    lines += ["`celldefine", f"module {model.cell.name} ({', '.join(model.ports)});"]
    for keyword, names in (("input", inputs), ("inout", inouts), ("output", outputs_only)):
        if names:
            lines.append(f"\t{keyword} {', '.join(names)};")
    if flops:
        lines.append("\treg notifier;")
    if model.delayed:
        lines.append(f"\twire {', '.join('delayed_' + name for name in model.delayed)};")

    lines += ["", "\t// Function"]
    if flops:
        lines += _state_lines(model, flops[0])
    for name in outputs:
        lines += _output_lines(model, name)

    lines += ["", "\t// Timing", "\t" + _entry_comment(model), "\tspecify"]
    lines += specify
    lines += ["\tendspecify", "endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def write_verilog(liberty_path, cell_name, out_path):
    """Writes the model of one cell to out_path; any failure leaves out_path as it was."""
    text = verilog_text(liberty_path, cell_name)
    return install(out_path, lambda temporary: Path(temporary).write_text(text))
