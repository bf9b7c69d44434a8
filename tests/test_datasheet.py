import json
import os
import re
import shutil
from pathlib import Path

import pytest

from ogee import datasheet
from ogee import liberty as reader
from ogee.char import corners
from ogee.char.engine import kit_liberty
from ogee.cli import main
from ogee.datasheet import DatasheetError, Driven
from ogee.errors import OgeeError

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "datasheet_compare.json"
OURS = ("og_tspc_dff_2", "og_msdff_2", "og_mux2_2", "og_tbuf_4")
KIT = ("sg13g2_dfrbpq_2", "sg13g2_mux2_2", "sg13g2_ebufn_4")
OUTPUTS = ("og_mux2_2.rst", "og_mux2_2.svg", "og_tbuf_4.rst", "index.rst")


def pdk_root():
    return Path(os.environ["PDK_ROOT"])


def typical_kit():
    return reader.read(kit_liberty(corners.configured()["typ"], pdk_root()))


def typical_ours():
    return reader.read(ROOT / "lib" / "ogee_typ_1p20V_25C.lib")


# worst, bounds and differences

def driven(ratio, related="A0", edge="rise", bounded=True):
    return Driven(related, "X", edge, ratio * 0.3, 0.3, bounded)


def test_the_worst_driven_ratio_is_the_largest_in_either_order():
    small, large = driven(0.95, "A0", "fall"), driven(0.97, "A1", "rise")
    assert datasheet.worst([small, large]) is large
    assert datasheet.worst([large, small]) is large


def test_no_driven_arc_has_no_worst():
    with pytest.raises(DatasheetError, match="no driven arc"):
        datasheet.worst([])


def test_a_driven_ratio_just_past_one_misses_and_just_under_meets():
    assert datasheet.driven_verdict(1.0001, bounded=True) == "no"
    assert datasheet.driven_verdict(1.0, bounded=True) == "no"
    assert datasheet.driven_verdict(0.9999, bounded=True) == "yes"
    assert datasheet.driven_verdict(1.2, bounded=False) == ""


def test_a_capacitance_ratio_just_past_one_and_a_half_misses():
    assert datasheet.capacitance_verdict(1.5001) == "no"
    assert datasheet.capacitance_verdict(1.5) == "yes"
    assert datasheet.capacitance_verdict(1.4999) == "yes"


def test_a_hold_against_a_negative_kit_hold_is_a_difference():
    difference = datasheet.difference_ps(0.020, -0.061)
    assert difference == pytest.approx(81.0)
    assert datasheet.signed_ps(difference) == "+81.0"
    assert datasheet.signed_ps(datasheet.difference_ps(-0.061, 0.020)) == "-81.0"
    assert datasheet.signed_ps(-0.00001) == "+0.0"


# table reading

def test_three_state_kit_tables_are_read_at_the_load_plus_z():
    library = typical_kit()
    cell = reader.cell(library, "sg13g2_ebufn_4")
    z = reader.pin(cell, "Z")
    timing = datasheet.timing_of(library, cell, "Z", "A", "combinational")
    rise, fall = reader.table(library, timing, "cell_rise"), reader.table(library, timing, "cell_fall")

    # the axes start at 1 fF plus Z's own capacitance of each edge
    assert datasheet.kit_load(z, "rise", 0.001) == pytest.approx(0.00984142, rel=1e-9)
    assert datasheet.kit_load(z, "fall", 0.001) == pytest.approx(0.0154988, rel=1e-9)
    assert datasheet.kit_load(z, "rise", 0.001) == pytest.approx(rise.index_2[0], rel=1e-9)
    assert datasheet.kit_load(z, "fall", 0.001) == pytest.approx(fall.index_2[0], rel=1e-9)
    assert datasheet.read_at(rise, 0.0186, datasheet.kit_load(z, "rise", 0.001)) == (rise.values[0][0], False)

    # 96.6 ps and 46.8 fF, by hand from the slew row 0.0966 of cell_rise: 0.117245 at 9.84142 fF,
    # 0.261097 at 102.441 fF, read at 46.8 + 8.84142 fF
    hand = 0.117245 + (0.261097 - 0.117245) * (0.0468 + 0.00884142 - 0.00984142) / (0.102441 - 0.00984142)
    value, interpolated = datasheet.read_at(rise, 0.0966, datasheet.kit_load(z, "rise", 0.0468))
    assert interpolated
    assert value == pytest.approx(hand, rel=1e-9)
    assert abs(value - datasheet.read_at(rise, 0.0966, 0.0468)[0]) > 0.010


def test_a_cell_without_three_state_is_read_at_the_load_itself():
    library = typical_kit()
    x = reader.pin(reader.cell(library, "sg13g2_mux2_2"), "X")
    assert datasheet.kit_load(x, "rise", 0.0468) == 0.0468


def test_interpolation_is_exact_at_grid_points():
    library = typical_ours()
    cell = reader.cell(library, "og_tspc_dff_2")
    clock = reader.table(library, datasheet.timing_of(library, cell, "Q", "CLK", "rising_edge"), "cell_rise")
    assert clock.index_1 == (0.0186, 0.0424, 0.0966, 0.2062, 0.44)
    for i, slew in enumerate(clock.index_1):
        for j, load in enumerate(clock.index_2):
            assert datasheet.read_at(clock, slew, load) == (clock.values[i][j], False)

    # CLK's slew axis is cut at 0.44 ns, so 329.4 ps lies between 206.2 and 440 ps
    value, interpolated = datasheet.read_at(clock, 0.3294, 0.1296)
    assert interpolated
    assert clock.values[3][2] < value < clock.values[4][2]

    cell = reader.cell(library, "og_tbuf_4")
    data = reader.table(library, datasheet.timing_of(library, cell, "Z", "A", "combinational"), "cell_fall")
    assert data.index_2[:3] == (0.001, 0.0936, 0.2592)
    for load in (0.0468, 0.1296):
        assert datasheet.read_at(data, 0.0966, load)[1]


def test_a_point_off_the_table_fails():
    library = typical_ours()
    cell = reader.cell(library, "og_mux2_2")
    table = reader.table(library, datasheet.timing_of(library, cell, "X", "A0", "combinational"), "cell_rise")
    with pytest.raises(DatasheetError, match="outside the axis"):
        datasheet.read_at(table, 3.0, 0.0468)


# whole runs

@pytest.fixture(scope="module")
def prepared(extracted):
    """Our cells built and every cell extracted into build/, as make cells and signoff extract do."""
    extracted(*OURS, *KIT)
    return ROOT / "build"


@pytest.fixture
def tree(tmp_path, prepared):
    """A build folder of its own: the committed Liberty, the hand-made compare.json, and the built
    LEF and netlists."""
    def make(name="one"):
        build = tmp_path / name / "build"
        (build / "lib").mkdir(parents=True)
        for path in (ROOT / "lib").glob("*.lib"):
            shutil.copy(path, build / "lib")
        (build / "char").mkdir()
        shutil.copy(CASE, build / "char" / "compare.json")
        for folder, suffix, cells in (("lef", "lef", OURS), ("netlist", "cdl", OURS),
                                      ("extracted", "spice", OURS + KIT)):
            (build / folder).mkdir()
            for cell in cells:
                shutil.copy(prepared / folder / f"{cell}.{suffix}", build / folder)
        return build
    return make


def compare_of(build):
    return json.loads((build / "char" / "compare.json").read_text())


def rewrite(build, change):
    data = compare_of(build)
    change(data)
    (build / "char" / "compare.json").write_text(json.dumps(data, indent=1))


def kit_arc(data, corner, cell, related, kind):
    for arc in data["corners"][corner]["kit"][cell]["arcs"]:
        if arc["related"] == related and arc["type"] == kind:
            return arc
    raise AssertionError(f"no {related} {kind} arc of {cell} in the case")


def driven_arc(data, corner, cell, related):
    for arc in data["corners"][corner]["driven"][cell]["arcs"]:
        if arc["related"] == related:
            return arc
    raise AssertionError(f"no driven {related} arc of {cell} in the case")


def row(text, *starts):
    """The table line that begins with the given columns."""
    for line in text.splitlines():
        if line.split()[:len(starts)] == list(starts):
            return line.split()
    raise AssertionError(f"no row {starts}")


def outputs(build):
    return build / "doc" / "datasheets"


def section(text, title):
    """The lines of one section of a datasheet, up to the next heading of any level."""
    lines = text.splitlines()
    start = lines.index(title) + 2
    for number in range(start, len(lines) - 1):
        underline = lines[number + 1]
        if underline and set(underline) <= set("=-~") and len(underline) == len(lines[number]):
            return "\n".join(lines[start:number])
    return "\n".join(lines[start:])


def prose(text):
    """A sheet's text with its paragraphs unwrapped."""
    return " ".join(text.split())


def test_every_drawn_cell_gets_a_datasheet_plot_and_index_row(tree):
    build = tree()
    written = datasheet.write(build=build)
    names = sorted(path.name for path in outputs(build).iterdir())
    assert names == sorted([f"{cell}.{kind}" for cell in OURS for kind in ("rst", "svg")] + ["index.rst"])
    assert sorted(path.name for path in written) == names
    for path in outputs(build).iterdir():
        first = path.read_text().splitlines()[0]
        assert "Generated by ogee datasheet (ogee/datasheet.py)" in first
        assert "build/char/compare.json" in first
    index = (outputs(build) / "index.rst").read_text()
    for cell in OURS:
        assert datasheet.spec_table.kit_cells([cell])[cell] in row(index, cell)
    assert "recorded" in " ".join(row(index, "og_msdff_2"))
    assert "recorded" not in " ".join(row(index, "og_mux2_2"))


def test_two_runs_give_the_same_bytes(tree):
    first, second = tree("one"), tree("two")
    datasheet.write(build=first)
    datasheet.write(build=second)
    for path in sorted(outputs(first).iterdir()):
        assert path.read_bytes() == (outputs(second) / path.name).read_bytes(), path.name


def test_the_datasheets_show_what_was_interpolated_and_how_the_kit_was_read(tree):
    build = tree()
    datasheet.write(build=build)
    tspc = (outputs(build) / "og_tspc_dff_2.rst").read_text()
    assert row(tspc, "CLK", "to", "Q", "rise", "329.4")[6].endswith("*")
    assert not row(tspc, "CLK", "to", "Q", "rise", "96.6")[6].endswith("*")
    assert "Figures marked *" in tspc
    assert "doc/benches.rst" in tspc
    tbuf = (outputs(build) / "og_tbuf_4.rst").read_text()
    assert row(tbuf, "A", "to", "Z", "rise", "96.6", "46.80")[6].endswith("*")
    assert "load plus Z's rise capacitance" in tbuf
    mux = (outputs(build) / "og_mux2_2.rst").read_text()
    assert "Figures marked *" not in mux
    assert "load plus" not in mux
    assert "doc/benches.rst" not in mux


def test_a_sheet_gives_both_port_orders_and_footprints(tree):
    build = tree()
    datasheet.write(build=build)
    tbuf = (outputs(build) / "og_tbuf_4.rst").read_text()
    table = section(tbuf, "Port order and footprint")
    assert row(table, "og_tbuf_4") == ["og_tbuf_4", "A", "TE_B", "Z", "VDD", "VSS", "og_tbuf"]
    assert row(table, "sg13g2_ebufn_4") == ["sg13g2_ebufn_4", "Z", "A", "TE_B", "VDD", "VSS", "ebufn"]
    assert "The two port orders differ" in prose(table)
    mux = section((outputs(build) / "og_mux2_2.rst").read_text(), "Port order and footprint")
    assert row(mux, "og_mux2_2")[1:] == ["A0", "A1", "S", "X", "VDD", "VSS", "og_mux2"]
    assert row(mux, "sg13g2_mux2_2")[1:] == ["X", "A0", "A1", "S", "VDD", "VSS", "mux2"]
    tspc = section((outputs(build) / "og_tspc_dff_2.rst").read_text(), "Port order and footprint")
    assert row(tspc, "sg13g2_dfrbpq_2")[1:] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS", "dfrbpq"]


def test_equal_port_orders_are_not_flagged(tree):
    build = tree()
    netlist = build / "netlist" / "og_mux2_2.cdl"
    text = netlist.read_text()
    assert ".SUBCKT og_mux2_2 A0 A1 S X VDD VSS\n" in text
    netlist.write_text(text.replace("og_mux2_2 A0 A1 S X VDD VSS\n", "og_mux2_2 X A0 A1 S VDD VSS\n"))
    datasheet.write(["og_mux2_2"], build=build)
    table = prose(section((outputs(build) / "og_mux2_2.rst").read_text(), "Port order and footprint"))
    assert "The two port orders are the same." in table
    assert "differ, so an instance" not in table


def test_only_a_three_state_sheet_says_how_our_load_axis_counts_the_output(tree):
    build = tree()
    datasheet.write(build=build)
    sentence = "Our load axis is the external load alone, the capacitor hung on Z."
    assert sentence in prose((outputs(build) / "og_tbuf_4.rst").read_text())
    assert "Z's own capacitance, given in the pin table, is part of the cell" in prose(
        (outputs(build) / "og_tbuf_4.rst").read_text())
    assert "Our load axis" not in prose((outputs(build) / "og_mux2_2.rst").read_text())


def test_the_tspc_sheet_says_it_is_never_inferred(tree):
    build = tree()
    datasheet.write(build=build)
    tspc = prose((outputs(build) / "og_tspc_dff_2.rst").read_text())
    assert "og_tspc_dff_2 is marked dont_use in the Liberty." in tspc
    assert "never inferred by synthesis" in tspc
    assert "maps a plain flop onto og_msdff_2 or a kit flop instead" in tspc
    assert "dont_use" not in (outputs(build) / "og_msdff_2.rst").read_text()


def test_the_index_gives_each_cell_its_function(tree):
    build = tree()
    datasheet.write(build=build)
    index = (outputs(build) / "index.rst").read_text()
    assert row(index, "cell", "function", "kit", "cell")
    expected = {"og_tspc_dff_2": "true single-phase clock (TSPC) D flip-flop, Q = D at rising CLK",
                "og_msdff_2": "static master-slave D flip-flop, Q = D at rising CLK",
                "og_mux2_2": "2:1 select, X = S ? A1 : A0",
                "og_tbuf_4": "three-state driver, Z = A while TE_B is low"}
    for cell, function in expected.items():
        line = " ".join(row(index, cell))
        assert line.startswith(f"{cell} {function} {datasheet.spec_table.kit_cells([cell])[cell]} ")


def test_the_middle_point_quotes_the_kit_liberty(tree):
    build = tree()
    datasheet.write(build=build)
    library = typical_kit()
    cell = reader.cell(library, "sg13g2_mux2_2")
    timing = datasheet.timing_of(library, cell, "X", "S", "combinational")
    shipped = reader.table(library, timing, "cell_fall").values[1][1]
    mux = (outputs(build) / "og_mux2_2.rst").read_text().split("at slow")[0]
    assert row(mux, "S", "to", "X", "fall", "96.6")[9] == datasheet.ps(shipped)


def test_driven_ratios_just_past_and_just_under_the_bound(tree):
    build = tree()

    def change(data):
        kit = driven_arc(data, "typ", "sg13g2_mux2_2", "A0")
        ours = driven_arc(data, "typ", "og_mux2_2", "A0")
        ours["rise"] = kit["rise"] * 1.0001
        ours["fall"] = kit["fall"] * 0.9999
    rewrite(build, change)
    datasheet.write(build=build)
    mux = (outputs(build) / "og_mux2_2.rst").read_text().split("Driven delay")[1]
    assert row(mux, "typ", "A0", "to", "X", "rise")[-1] == "no"
    assert row(mux, "typ", "A0", "to", "X", "fall")[-1] == "yes"


def test_a_capacitance_ratio_just_past_the_bound_is_shown(tree):
    build = tree()
    cell = reader.cell(typical_ours(), "og_mux2_2")
    ours = {pin: float(reader.pin(cell, pin).attribute("capacitance")) for pin in ("A0", "A1")}

    def change(data):
        data["corners"]["typ"]["kit"]["sg13g2_mux2_2"]["capacitance"]["A0"] = ours["A0"] / 1.5001
        data["corners"]["typ"]["kit"]["sg13g2_mux2_2"]["capacitance"]["A1"] = ours["A1"] / 1.4999
    rewrite(build, change)
    datasheet.write(build=build)
    mux = (outputs(build) / "og_mux2_2.rst").read_text().split("Input capacitance")[1]
    assert row(mux, "typ", "A0")[-2:] == ["1.500", "no"]
    assert row(mux, "typ", "A1")[-1] == "yes"


def test_a_negative_kit_hold_gives_a_difference_not_a_ratio(tree):
    build = tree()
    library = typical_ours()
    cell = reader.cell(library, "og_tspc_dff_2")
    timing = datasheet.timing_of(library, cell, "D", "CLK", "hold_rising")
    ours = reader.table(library, timing, "rise_constraint").values[0][0]
    assert ours > 0

    def change(data):
        data["corners"]["typ"]["kit"]["sg13g2_dfrbpq_2"]["constraints"]["hold_rise"] = ours - 0.081
    rewrite(build, change)
    datasheet.write(build=build)
    tspc = (outputs(build) / "og_tspc_dff_2.rst").read_text().split("Setup and hold")[1]
    line = row(tspc, "typ", "hold", "rise")
    assert float(line[4]) < 0
    assert line[5] == "+81.0"


def test_the_command_reports_an_unknown_cell_in_one_line(capsys):
    assert main(["datasheet", "og_nothing_2"]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1
    assert "unknown cell 'og_nothing_2'" in error


def earlier(sentinel, build):
    return {name: sentinel(outputs(build) / name, f"earlier {name}\n") for name in OUTPUTS}


def unchanged(files):
    assert {name: path.read_text() for name, path in files.items()} == {
        name: f"earlier {name}\n" for name in files}
    assert not [path for path in next(iter(files.values())).parent.iterdir() if path.name.endswith(".new")]


@pytest.mark.parametrize("cells, message", [
    (["og_nothing_2"], "unknown cell 'og_nothing_2'"),
    (["og_mux2_2", "og_tspc_dff_4"], "og_tspc_dff_4 is not drawn yet"),
])
def test_unknown_or_undrawn_cells_fail_and_leave_the_files(tree, sentinel, cells, message):
    build = tree()
    files = earlier(sentinel, build)
    with pytest.raises(DatasheetError, match=message):
        datasheet.write(cells, build=build)
    unchanged(files)


def drop_arc(data):
    arcs = data["corners"]["slow"]["kit"]["sg13g2_mux2_2"]["arcs"]
    arcs[:] = [arc for arc in arcs if arc["related"] != "S"]


def drop_point(data):
    del kit_arc(data, "typ", "sg13g2_ebufn_4", "TE_B", "three_state_disable")["delay"]["middle"]


def word_for_number(data):
    kit_arc(data, "typ", "sg13g2_mux2_2", "A1", "combinational")["slew"]["last"]["fall"] = "fast"


def true_for_number(data):
    data["corners"]["slow"]["kit"]["sg13g2_dfrbpq_2"]["constraints"]["setup_rise"] = True


@pytest.mark.parametrize("change, message", [
    (lambda data: data["corners"]["typ"]["kit"].pop("sg13g2_mux2_2"), r"corners\.typ\.kit\.sg13g2_mux2_2 is missing"),
    (drop_arc, r"corners\.slow\.kit\.sg13g2_mux2_2\.arcs has no arc S to X \(combinational\)"),
    (drop_point, r"corners\.typ\.kit\.sg13g2_ebufn_4\.arcs\[2\]\.delay\.middle is missing"),
    (lambda data: data["corners"].pop("slow"), r"corners\.slow is missing"),
    (word_for_number, r"arcs\[1\]\.slew\.last\.fall is not a number \(\"fast\"\)"),
    (true_for_number, r"constraints\.setup_rise is not a number \(true\)"),
    (lambda data: data["points"].update(middle=[0.0966, 0.0936]), r"points\.middle is \[0\.0966, 0\.0936\]"),
    (lambda data: data["corners"]["typ"]["driven"].pop("og_tbuf_4"), r"corners\.typ\.driven\.og_tbuf_4 is missing"),
    (lambda data: driven_arc(data, "slow", "sg13g2_dfrbpq_2", "CLK").update(rise=-0.2),
     r"driven\.sg13g2_dfrbpq_2\.arcs\[0\]\.rise must be above zero"),
])
def test_a_garbled_compare_file_fails_and_leaves_the_files(tree, sentinel, change, message):
    build = tree()
    files = earlier(sentinel, build)
    rewrite(build, change)
    with pytest.raises(DatasheetError, match=message):
        datasheet.write(build=build)
    unchanged(files)


def test_a_compare_file_that_is_not_json_fails(tree, sentinel):
    build = tree()
    files = earlier(sentinel, build)
    (build / "char" / "compare.json").write_text('{"corners": {"typ": ')
    with pytest.raises(DatasheetError, match=r"compare\.json: not JSON"):
        datasheet.write(build=build)
    unchanged(files)


def missing_compare(build):
    (build / "char" / "compare.json").unlink()


def missing_liberty(build):
    (build / "lib" / "ogee_slow_1p08V_125C.lib").unlink()


def missing_lef(build):
    (build / "lef" / "og_tbuf_4.lef").unlink()


def missing_cdl(build):
    (build / "netlist" / "og_mux2_2.cdl").unlink()


def missing_extracted(build):
    (build / "extracted" / "sg13g2_ebufn_4.spice").unlink()


def liberty_without_cell(build):
    path = build / "lib" / "ogee_typ_1p20V_25C.lib"
    path.write_text(path.read_text().replace("cell (og_msdff_2)", "cell (og_msdff_9)"))


def liberty_without_arc(build):
    path = build / "lib" / "ogee_slow_1p08V_125C.lib"
    path.write_text(path.read_text().replace("timing_type : three_state_disable;",
                                             "timing_type : three_state_enable;"))


def cdl_without_port(build):
    path = build / "netlist" / "og_tbuf_4.cdl"
    path.write_text(path.read_text().replace(".SUBCKT og_tbuf_4 A TE_B Z VDD VSS", ".SUBCKT og_tbuf_4 A Z VDD VSS"))


def liberty_without_footprint(build):
    path = build / "lib" / "ogee_slow_1p08V_125C.lib"
    path.write_text(path.read_text().replace('cell_footprint : "og_mux2";', ""))


def liberty_without_dont_use(build):
    path = build / "lib" / "ogee_slow_1p08V_125C.lib"
    path.write_text(re.sub(r"\n\s*dont_use : true;", "", path.read_text()))


@pytest.mark.parametrize("damage, message", [
    (missing_compare, r"compare\.json: missing"),
    (missing_liberty, r"ogee_slow_1p08V_125C\.lib: Liberty file not found"),
    (missing_lef, r"og_tbuf_4\.lef: missing LEF"),
    (missing_cdl, r"missing netlist .*og_mux2_2\.cdl"),
    (missing_extracted, r"sg13g2_ebufn_4\.spice: missing"),
    (liberty_without_cell, r"og_msdff_2: .*ogee_typ_1p20V_25C\.lib: no cell 'og_msdff_2'"),
    (liberty_without_arc, r"ogee_slow_1p08V_125C\.lib: og_tbuf_4 has no three_state_disable arc from TE_B to Z"),
    (cdl_without_port, r"og_tbuf_4\.cdl: \.SUBCKT og_tbuf_4 lists A Z VDD VSS, while .*ogee_typ_1p20V_25C\.lib:\d+ "
                       r"and the supplies give A TE_B VDD VSS Z"),
    (liberty_without_footprint, r"ogee_slow_1p08V_125C\.lib:\d+: og_mux2_2 has no cell_footprint"),
    (liberty_without_dont_use, r"ogee_slow_1p08V_125C\.lib: og_tspc_dff_2 is not marked dont_use"),
])
def test_a_missing_or_incomplete_source_fails_and_leaves_the_files(tree, sentinel, damage, message):
    build = tree()
    files = earlier(sentinel, build)
    damage(build)
    with pytest.raises(OgeeError, match=message):
        datasheet.write(build=build)
    unchanged(files)


# the kit's CDL

@pytest.fixture
def kit_root(tmp_path):
    """A PDK root of our own whose sg13g2_stdcell CDL can be damaged; its other views are the kit's."""
    kit = pdk_root() / datasheet.KIT_VIEWS
    views = tmp_path / "pdk" / datasheet.KIT_VIEWS
    (views / "cdl").mkdir(parents=True)
    for folder in ("lib", "lef"):
        (views / folder).symlink_to(kit / folder)
    shutil.copy(kit / "cdl" / "sg13g2_stdcell.cdl", views / "cdl")
    return tmp_path / "pdk"


def kit_cdl(root):
    return root / datasheet.KIT_VIEWS / "cdl" / "sg13g2_stdcell.cdl"


def edit_kit_cdl(old, new):
    def change(root):
        path = kit_cdl(root)
        text = path.read_text()
        assert text.count(old) == 1, old
        path.write_text(text.replace(old, new))
    return change


@pytest.mark.parametrize("damage, message", [
    (lambda root: kit_cdl(root).unlink(), r"missing netlist .*sg13g2_stdcell\.cdl"),
    (edit_kit_cdl(".SUBCKT sg13g2_ebufn_4 ", ".SUBCKT sg13g2_ebufn_8 "),
     r"sg13g2_stdcell\.cdl: no \.SUBCKT sg13g2_ebufn_4"),
    (edit_kit_cdl(".SUBCKT sg13g2_mux2_2 X A0 A1 S VDD VSS", ".SUBCKT sg13g2_mux2_2 X A0 A1 VDD VSS"),
     r"sg13g2_stdcell\.cdl: \.SUBCKT sg13g2_mux2_2 lists X A0 A1 VDD VSS, while .*sg13g2_stdcell_typ_1p20V_25C\.lib:"
     r"\d+ and the supplies give A0 A1 S VDD VSS X"),
    (edit_kit_cdl(".SUBCKT sg13g2_dfrbpq_2 Q CLK D RESET_B VDD VSS", ".SUBCKT"),
     r"sg13g2_stdcell\.cdl:\d+: \.SUBCKT without a name"),
])
def test_a_missing_or_garbled_kit_cdl_fails_in_one_line(tree, kit_root, sentinel, damage, message):
    build = tree()
    files = earlier(sentinel, build)
    damage(kit_root)
    with pytest.raises(OgeeError, match=message) as failure:
        datasheet.write(build=build, pdk_root=kit_root)
    assert "\n" not in str(failure.value)
    unchanged(files)
