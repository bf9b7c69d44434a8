import os
from pathlib import Path

import pytest

from ogee import liberty
from ogee.errors import OgeeError
from ogee.liberty import LibertyError

CASES = Path(__file__).parent / "cases"
CELLS_LIB = CASES / "verilog_cells.lib"
KIT_TYP = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


@pytest.fixture(scope="module")
def library():
    return liberty.read(CELLS_LIB)


# Tree

def test_library_group_attributes_and_order(library):
    assert library.kind == "library"
    assert library.args == ["ogee_test_typ_1p20V_25C"]
    assert library.attribute("delay_model") == "table_lookup"
    assert library.attribute("time_unit") == "1ns"
    assert library.complex_attribute("capacitive_load_unit") == ["1", "pf"]
    assert [cell.name for cell in library.subgroups("cell")] == ["og_mux2_2", "og_tbuf_4", "og_tspc_dff_2"]


def test_pins_and_subgroups_in_order(library):
    mux = liberty.cell(library, "og_mux2_2")
    assert [name for name, _ in liberty.pins(mux)] == ["X", "A0", "A1", "S"]
    assert [group.attribute("when") for group in mux.subgroups("leakage_power")] == ["!A0&!A1&!S", "A0&A1&S"]
    output = liberty.pin(mux, "X")
    assert output.attribute("function") == "(!S*A0)+(S*A1)"
    flop = liberty.cell(library, "og_tspc_dff_2")
    ff = flop.subgroups("ff")[0]
    assert ff.args == ["IQ", "IQN"]
    assert ff.attribute("clocked_on") == "CLK"
    assert ff.attribute("next_state") == "D"


def test_timing_selection(library):
    output = liberty.pin(liberty.cell(library, "og_mux2_2"), "X")
    from_select = liberty.timings(output, related_pin="S")
    assert len(from_select) == 3
    assert [t.attribute("when") for t in liberty.timings(output, related_pin="S", when="(A0 * !A1)")] == ["(A0 * !A1)"]
    assert [t.attribute("timing_sense") for t in liberty.timings(output, related_pin="S", when=None)] == ["non_unate"]
    assert len(liberty.timings(output, type="combinational")) == 5
    assert liberty.timings(output, related_pin="S", type="rising_edge") == []

    data = liberty.pin(liberty.cell(library, "og_tspc_dff_2"), "D")
    assert [liberty.timing_type(t) for t in liberty.timings(data, related_pin="CLK")] == ["setup_rising", "hold_rising"]


def test_timing_without_type_is_combinational():
    text = 'library (x) { cell (c) { pin (Y) { direction : output; timing () { related_pin : "A"; } } } }'
    output = liberty.pin(liberty.cell(liberty.parse(text), "c"), "Y")
    assert len(liberty.timings(output, type="combinational")) == 1


# Tables

def test_table_with_own_indices(library):
    output = liberty.pin(liberty.cell(library, "og_mux2_2"), "X")
    timing = liberty.timings(output, related_pin="A0")[0]
    table = liberty.table(library, timing, "cell_rise")
    assert table.index_1 == (0.01, 0.05, 0.1, 0.2, 0.4)
    assert table.index_2 == (0.001, 0.005, 0.01, 0.02, 0.04)
    assert table.values[0][0] == 0.0891
    assert table.values[4][4] == 0.1331
    assert table.entry(1, 3) == 0.1021
    assert table.middle() == 0.1111


def test_table_takes_template_indices(library):
    output = liberty.pin(liberty.cell(library, "og_mux2_2"), "X")
    timing = liberty.timings(output, related_pin="A1")[0]
    assert timing.subgroups("cell_fall")[0].complex_attribute("index_1") is None
    table = liberty.table(library, timing, "cell_fall")
    assert table.index_1 == (0.01, 0.05, 0.1, 0.2, 0.4)
    assert table.middle() == 0.1313


def test_constraint_and_width_tables(library):
    flop = liberty.cell(library, "og_tspc_dff_2")
    hold = liberty.timings(liberty.pin(flop, "D"), type="hold_rising")[0]
    table = liberty.table(library, hold, "rise_constraint")
    assert (len(table.index_1), len(table.index_2)) == (3, 3)
    assert table.middle() == -0.0202
    width = liberty.timings(liberty.pin(flop, "CLK"), type="min_pulse_width")[0]
    table = liberty.table(library, width, "fall_constraint")
    assert table.index_2 == ()
    assert table.values == ((0.0708, 0.0808, 0.0908),)
    assert table.middle() == 0.0808


def test_scalar_table():
    text = """library (x) { cell (c) { pin (Y) { direction : output; timing () {
        related_pin : "A"; cell_rise (scalar) { values ("0.25"); } } } } }"""
    library = liberty.parse(text)
    timing = liberty.pin(liberty.cell(library, "c"), "Y").subgroups("timing")[0]
    table = liberty.table(library, timing, "cell_rise")
    assert (table.index_1, table.index_2, table.middle()) == ((), (), 0.25)


@pytest.mark.parametrize("kind, line, counts", [
    ("cell_rise", 19, "3, 2, 3"),
    ("cell_fall", 26, "3, 3"),
])
def test_table_with_wrong_value_count_fails(kind, line, counts):
    library = liberty.read(CASES / "liberty_table_count.lib")
    timing = liberty.pin(liberty.cell(library, "og_clkbuf_8"), "X").subgroups("timing")[0]
    with pytest.raises(LibertyError, match=rf"liberty_table_count\.lib:{line}: {kind} values do not match its indices .*rows of {counts}\)"):
        liberty.table(library, timing, kind)


def test_one_axis_table_with_wrong_value_count_fails():
    library = liberty.read(CASES / "liberty_table_count.lib")
    timing = liberty.pin(liberty.cell(library, "og_clkbuf_8"), "A").subgroups("timing")[0]
    with pytest.raises(LibertyError, match=r"liberty_table_count\.lib:39: rise_constraint values do not match .*expected 3 values"):
        liberty.table(library, timing, "rise_constraint")


def test_missing_table_fails(library):
    timing = liberty.pin(liberty.cell(library, "og_tspc_dff_2"), "Q").subgroups("timing")[0]
    with pytest.raises(LibertyError, match=r"verilog_cells\.lib:\d+: timing group has no rise_constraint table"):
        liberty.table(library, timing, "rise_constraint")


# The kit's own Liberty

def test_reads_kit_typical_liberty():
    library = liberty.read(KIT_TYP)
    assert len(library.subgroups("cell")) > 80
    flop = liberty.cell(library, "sg13g2_dfrbpq_2")
    [arc] = liberty.timings(liberty.pin(flop, "Q"), related_pin="CLK", type="rising_edge")
    table = liberty.table(library, arc, "cell_rise")
    assert len(table.index_1) == 7 and len(table.index_2) == 7
    assert all(len(row) == 7 for row in table.values) and len(table.values) == 7
    assert table.index_1[0] == 0.0186 and table.index_2[-1] == 0.6
    assert table.values[0][0] == 0.167509
    assert table.middle() == 0.455974


# Garbled input

@pytest.mark.parametrize("case, line, message", [
    ("liberty_unclosed_group.lib", 1, "group library (garbled) is not closed"),
    ("liberty_extra_brace.lib", 7, "'}' without a matching '{'"),
    ("liberty_missing_semicolon.lib", 4, "expected ';' after attribute 'area'"),
    ("liberty_unterminated_string.lib", 6, "unterminated string"),
    ("liberty_outside_group.lib", 2, "attribute 'delay_model' outside a group"),
    ("liberty_empty.lib", 1, "empty Liberty file"),
])
def test_garbled_input_fails_with_line(case, line, message):
    with pytest.raises(LibertyError) as caught:
        liberty.read(CASES / case)
    assert str(caught.value).startswith(f"{CASES / case}:{line}: {message}")


def test_unterminated_comment_fails():
    with pytest.raises(LibertyError, match=r"^<text>:2: unterminated comment"):
        liberty.parse("library (x) {\n  /* open\n}\n")


def test_attribute_after_library_fails():
    with pytest.raises(LibertyError, match=r"^<text>:3: attribute 'area' outside a group"):
        liberty.parse("library (x) {\n}\narea : 1;\n")


def test_backslash_continuation_and_comment_keep_lines():
    text = 'library (x) { /* one\ntwo */\n  index_1 ("0.1, \\\n0.2"); \\\n  area : 2\n}\n'
    with pytest.raises(LibertyError, match=r"^<text>:5: expected ';' after attribute 'area'"):
        liberty.parse(text)
    library = liberty.parse(text.replace("area : 2", "area : 2;"))
    assert library.complex_attribute("index_1") == ["0.1, 0.2"]


def test_missing_file_fails(tmp_path):
    missing = tmp_path / "nokit_typ.lib"
    with pytest.raises(OgeeError, match="nokit_typ.lib: Liberty file not found"):
        liberty.read(missing)


def test_unknown_cell_fails(library):
    with pytest.raises(LibertyError, match=r"verilog_cells\.lib: no cell 'og_nokit_9'"):
        liberty.cell(library, "og_nokit_9")


def test_unknown_pin_fails(library):
    with pytest.raises(LibertyError, match=r"cell og_mux2_2 has no pin 'Y'"):
        liberty.pin(liberty.cell(library, "og_mux2_2"), "Y")


# Expressions

def test_expression_precedence():
    tree = liberty.expression("A' B ^ C + D")
    assert tree == ("or", ("and", ("not", ("name", "A")), ("xor", ("name", "B"), ("name", "C"))), ("name", "D"))
    assert liberty.names(liberty.expression("(!S*A0)+(S*A1)")) == ["S", "A0", "A1"]
    select = liberty.expression("(!S*A0)+(S*A1)")
    assert liberty.evaluate(select, {"S": 0, "A0": 1, "A1": 0}) == 1
    assert liberty.evaluate(select, {"S": 1, "A0": 1, "A1": 0}) == 0


@pytest.mark.parametrize("text", ["(A", "A +", "", "A $ B", "A)"])
def test_garbled_expression_fails(text):
    with pytest.raises(LibertyError):
        liberty.expression(text)
