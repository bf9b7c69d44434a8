import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ogee import liberty
from ogee.errors import OgeeError
from ogee.verilog import verilog_text, write_verilog

CASES = Path(__file__).parent / "cases"
CELLS_LIB = CASES / "verilog_cells.lib"
BENCH = CASES / "verilog_bench.v"
KIT_TYP = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


@pytest.fixture(scope="module")
def library():
    return liberty.read(CELLS_LIB)


def specify_lines(text):
    body = text.split("\tspecify\n", 1)[1].split("\tendspecify", 1)[0]
    return [line.strip() for line in body.splitlines()]


def middle(library, cell, pin, kind, **selection):
    [timing] = liberty.timings(liberty.pin(liberty.cell(library, cell), pin), **selection)
    return liberty.table(library, timing, kind).middle()


def flat_table(value):
    """The case Liberty with every entry of the A0 to X cell_rise table set to value."""
    text = CELLS_LIB.read_text()
    start = text.index("cell_rise (delay_5x5)", text.index('related_pin : "A0"'))
    end = text.index("}", start)
    row = '"' + ", ".join([value] * 5) + '"'
    return liberty.parse(text[:start] + "cell_rise (delay_5x5) {\n values (" + ", ".join([row] * 5) + ");\n" + text[end:], "flat.lib")


# Specify values

def test_mux_paths_take_middle_entries(library):
    lines = specify_lines(verilog_text(CELLS_LIB, "og_mux2_2"))
    assert lines == [
        "(A0 +=> X) = (0.1111, 0.1212);",
        "(A1 +=> X) = (0.1414, 0.1313);",
        "if (~A0 & A1) (S +=> X) = (0.1515, 0.1616);",
        "if (A0 & ~A1) (S -=> X) = (0.1818, 0.1717);",
        "ifnone (S => X) = (0.1999, 0.1888);",
    ]
    # Rise below fall on A0 and above it on A1, so a swapped pair would show.
    for source, rise, fall in (("A0", 0.1111, 0.1212), ("A1", 0.1414, 0.1313)):
        assert middle(library, "og_mux2_2", "X", "cell_rise", related_pin=source) == rise
        assert middle(library, "og_mux2_2", "X", "cell_fall", related_pin=source) == fall
    assert middle(library, "og_mux2_2", "X", "cell_rise", related_pin="S", when="(!A0 * A1)") == 0.1515


def test_tbuf_enable_paths(library):
    lines = specify_lines(verilog_text(CELLS_LIB, "og_tbuf_4"))
    assert lines[0] == "(A +=> Z) = (0.2020, 0.1919);"
    # 01, 10, 0z, z1, 1z, z0
    assert lines[1] == "(TE_B => Z) = (0.2121, 0.2323, 0.0505, 0.2121, 0.0606, 0.2323);"
    assert middle(library, "og_tbuf_4", "Z", "cell_rise", type="three_state_disable") == 0.0505
    assert middle(library, "og_tbuf_4", "Z", "cell_fall", type="three_state_enable") == 0.2323


def test_flop_checks_take_middle_entries(library):
    lines = specify_lines(verilog_text(CELLS_LIB, "og_tspc_dff_2"))
    assert lines == [
        "(posedge CLK => (Q : D)) = (0.2525, 0.2424);",
        "$setuphold (posedge CLK, posedge D, 0.0404, -0.0202, notifier,,, delayed_CLK, delayed_D);",
        "$setuphold (posedge CLK, negedge D, 0.0303, -0.0101, notifier,,, delayed_CLK, delayed_D);",
        "$width (posedge CLK, 0.0707, 0, notifier);",
        "$width (negedge CLK, 0.0808, 0, notifier);",
    ]
    # Setup has rise above fall and hold the other way round.
    assert middle(library, "og_tspc_dff_2", "D", "rise_constraint", type="setup_rising") == 0.0404
    assert middle(library, "og_tspc_dff_2", "D", "fall_constraint", type="setup_rising") == 0.0303
    assert middle(library, "og_tspc_dff_2", "D", "rise_constraint", type="hold_rising") == -0.0202
    assert middle(library, "og_tspc_dff_2", "D", "fall_constraint", type="hold_rising") == -0.0101


def test_header_entry_comment_and_ports():
    text = verilog_text(CELLS_LIB, "og_tspc_dff_2")
    assert text.splitlines()[0] == "// Generated from verilog_cells.lib by ogee/verilog.py."
    assert "`timescale 1ns/10ps" in text and "`celldefine" in text and "`endcelldefine" in text
    assert "// Every delay and limit is the Liberty table entry at the middle of each axis (index 2 of 5, index 1 of 3)." in text
    # The cell table's order, not the Liberty's (Q, CLK, D)
    assert "module og_tspc_dff_2 (D, CLK, Q);" in text
    assert "VDD" not in text and "VSS" not in text
    assert "og_tspc_dff_2_state state (IQ, notifier, clock, data, clear, preset);" in text
    assert "wire delayed_D, delayed_CLK;" in text


def test_cell_outside_the_table_keeps_liberty_order():
    text = CELLS_LIB.read_text().replace("cell (og_tbuf_4)", "cell (og_nokit_tbuf)")
    model = verilog_text(liberty.parse(text, "renamed.lib"), "og_nokit_tbuf")
    assert "module og_nokit_tbuf (Z, A, TE_B);" in model


def test_values_keep_enough_digits_to_stay_in_range():
    # Every entry 0.123456, so four decimals (0.1235) would fall outside the table.
    lines = specify_lines(verilog_text(flat_table("0.123456"), "og_mux2_2"))
    assert lines[0] == "(A0 +=> X) = (0.123456, 0.1212);"


# Failures

def test_missing_liberty_fails_and_leaves_target(tmp_path, sentinel):
    target = sentinel(tmp_path / "og_mux2_2.v")
    with pytest.raises(OgeeError, match="nokit_typ.lib: Liberty file not found"):
        write_verilog(tmp_path / "nokit_typ.lib", "og_mux2_2", target)
    assert target.read_text() == "earlier output\n"


def test_unknown_cell_fails_and_leaves_target(tmp_path, sentinel):
    target = sentinel(tmp_path / "og_nokit_2.v")
    with pytest.raises(OgeeError, match=r"verilog_cells\.lib: no cell 'og_nokit_2'"):
        write_verilog(CELLS_LIB, "og_nokit_2", target)
    assert target.read_text() == "earlier output\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["og_nokit_2.v"]


def drop_table(kind, related, timing_type):
    """The case Liberty without one table of one arc."""
    text = CELLS_LIB.read_text()
    arcs = re.finditer(r'related_pin : "(\w+)";\n(?:.*\n)??\s*timing_type : (\w+);', text)
    arc = next(match.end() for match in arcs if match.groups() == (related, timing_type))
    start = text.index(f"{kind} (", arc)
    end = text.index("}", start) + 1
    return liberty.parse(text[:start] + text[end:], "dropped.lib")


@pytest.mark.parametrize("cell, kind, related, timing_type, message", [
    ("og_mux2_2", "cell_fall", "A0", "combinational", "the combinational arc from A0 to X has no cell_fall table"),
    ("og_tbuf_4", "cell_rise", "TE_B", "three_state_disable", "the three_state_disable arc from TE_B to Z has no cell_rise table"),
    ("og_tspc_dff_2", "cell_rise", "CLK", "rising_edge", "the rising_edge arc from CLK to Q has no cell_rise table"),
    ("og_tspc_dff_2", "fall_constraint", "CLK", "hold_rising", "the hold of D against CLK has no fall_constraint table"),
])
def test_arc_without_needed_table_fails_and_leaves_target(tmp_path, sentinel, cell, kind, related, timing_type, message):
    target = sentinel(tmp_path / f"{cell}.v")
    with pytest.raises(OgeeError, match=rf"dropped\.lib:\d+: cell {cell}: {message}"):
        write_verilog(drop_table(kind, related, timing_type), cell, target)
    assert target.read_text() == "earlier output\n"


def test_setup_without_hold_fails():
    text = CELLS_LIB.read_text().replace("timing_type : hold_rising;", "timing_type : setup_falling;")
    with pytest.raises(OgeeError, match="D has a setup check against CLK but no hold group"):
        verilog_text(liberty.parse(text, "no_hold.lib"), "og_tspc_dff_2")


def test_enable_without_disable_fails():
    text = CELLS_LIB.read_text().replace("timing_type : three_state_disable;", "timing_type : three_state_enable;")
    with pytest.raises(OgeeError, match="the arcs from TE_B to Z have no three_state_disable group"):
        verilog_text(liberty.parse(text, "no_disable.lib"), "og_tbuf_4")


def test_liberty_pins_must_match_cell_table():
    text = CELLS_LIB.read_text().replace("pin (TE_B)", "pin (OE)").replace('"TE_B"', '"OE"')
    with pytest.raises(OgeeError, match="Liberty pins Z A OE differ from the cell table's A TE_B Z"):
        verilog_text(liberty.parse(text, "renamed.lib"), "og_tbuf_4")


def test_write_installs_text(tmp_path):
    target = write_verilog(CELLS_LIB, "og_mux2_2", tmp_path / "verilog" / "og_mux2_2.v")
    assert target.read_text() == verilog_text(CELLS_LIB, "og_mux2_2")


# Icarus

def icarus(tmp_path, top, *sources):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not on PATH"
    binary = tmp_path / f"{top}.vvp"
    compiled = subprocess.run(["iverilog", "-gspecify", "-s", top, "-o", str(binary), *map(str, sources)],
                              capture_output=True, text=True)
    errors = [line for line in compiled.stderr.splitlines() if "Timing checks are not supported" not in line]
    assert compiled.returncode == 0 and not errors, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return [line for line in run.stdout.splitlines() if "$finish" not in line]


@pytest.mark.parametrize("cell", ["og_mux2_2", "og_tbuf_4", "og_tspc_dff_2"])
def test_model_compiles(tmp_path, cell):
    model = write_verilog(CELLS_LIB, cell, tmp_path / f"{cell}.v")
    assert shutil.which("iverilog"), "Icarus Verilog is not on PATH"
    compiled = subprocess.run(["iverilog", "-gspecify", "-o", os.devnull, str(model)], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr


def test_mux_simulation(tmp_path):
    model = write_verilog(CELLS_LIB, "og_mux2_2", tmp_path / "og_mux2_2.v")
    assert icarus(tmp_path, "bench_mux", BENCH, model) == [
        "select A0 X=0",
        "select A1 X=1",
        "S rise to X rise 0.15",
        "S fall to X rise 0.18",
    ]


def test_tbuf_simulation(tmp_path):
    model = write_verilog(CELLS_LIB, "og_tbuf_4", tmp_path / "og_tbuf_4.v")
    assert icarus(tmp_path, "bench_tbuf", BENCH, model) == [
        "disabled Z=z",
        "enabled A=1 Z=1",
        "enabled A=0 Z=0",
        "disabled Z=z",
    ]


def test_flop_simulation(tmp_path):
    model = write_verilog(CELLS_LIB, "og_tspc_dff_2", tmp_path / "og_tspc_dff_2.v")
    assert icarus(tmp_path, "bench_dff", BENCH, model) == [
        "rise with D=1 Q=1",
        "D=0 while CLK high Q=1",
        "fall Q=1",
        "rise with D=0 Q=0",
    ]


def test_kit_flop_model_from_kit_liberty(tmp_path):
    library = liberty.read(KIT_TYP)
    text = verilog_text(library, "sg13g2_dfrbpq_2")
    lines = specify_lines(text)
    rise = middle(library, "sg13g2_dfrbpq_2", "Q", "cell_rise", related_pin="CLK")
    fall = middle(library, "sg13g2_dfrbpq_2", "Q", "cell_fall", related_pin="CLK")
    assert lines[0] == f"(posedge CLK => (Q : D)) = ({rise:.4f}, {fall:.4f});"
    assert "(negedge RESET_B => (Q : 1'b0)) = 0.5239;" in lines
    assert any(line.startswith("$recrem (posedge RESET_B, posedge CLK, ") for line in lines)
    assert "index 3 of 7" in text
    model = tmp_path / "sg13g2_dfrbpq_2.v"
    model.write_text(text)
    assert icarus(tmp_path, "bench_dffr", BENCH, model) == [
        "rise in reset Q=0",
        "rise after release Q=1",
        "reset Q=0",
    ]


def test_zero_path_delay_is_written():
    assert specify_lines(verilog_text(flat_table("0.0"), "og_mux2_2"))[0] == "(A0 +=> X) = (0.0000, 0.1212);"


def test_negative_path_delay_fails():
    with pytest.raises(OgeeError, match=r"the combinational arc from A0 to X has a negative cell_rise \(-0.0001 ns\)"):
        verilog_text(flat_table("-0.0001"), "og_mux2_2")
