import os
import re
from fnmatch import fnmatch
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from ogee import liberty
from ogee.char.library import Writer

ROOT = Path(__file__).resolve().parent.parent
OURS = {"typ": ROOT / "lib" / "ogee_typ_1p20V_25C.lib", "slow": ROOT / "lib" / "ogee_slow_1p08V_125C.lib"}
KIT = {"typ": "sg13g2_stdcell_typ_1p20V_25C.lib", "slow": "sg13g2_stdcell_slow_1p08V_125C.lib"}
DESIGN = ROOT / "tests" / "cases" / "synth_select_flop.v"
CHAR = tomllib.loads((ROOT / "cells" / "char.toml").read_text())
DYNAMIC = sorted(name for name, entry in CHAR["cell"].items() if entry.get("dynamic"))

# ABC hangs on a long TMPDIR when TERM is unset, as it is in CI
TOOL_ENV = dict(os.environ, TMPDIR="/tmp")
GUARD_S = 300


def kit_liberty(corner):
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / KIT[corner]
    assert path.is_file(), f"{path}: the kit's Liberty is missing"
    return path


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def abc_cells(*libraries):
    """The cells that ABC keeps from these Liberty files; any failure of ABC fails."""
    script = f"read_lib -w {' '.join(str(path) for path in libraries)}; print_lib"
    result = subprocess.run([tool("yosys-abc"), "-c", script], capture_output=True, text=True,
                            env=TOOL_ENV, timeout=GUARD_S)
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise AssertionError(f"yosys-abc exited {result.returncode} on {script}: {output[-500:]}")
    return set(re.findall(r"^\s*\d+\s*:\s*(\S+)\s+\d+\s+A\s*=", output, re.MULTILINE))


def synthesise(design, top, *libraries, folder):
    """Yosys synthesis mapped onto the given Liberty files; the masters of the result by count."""
    reads = "; ".join(f"read_liberty -lib {path}" for path in libraries)
    liberties = " ".join(f"-liberty {path}" for path in libraries)
    netlist = folder / f"{top}.v"
    script = (f"{reads}; read_verilog {design}; synth -top {top}; dfflibmap {liberties}; "
              f"abc {liberties}; opt_clean; write_verilog -noattr {netlist}")
    result = subprocess.run([tool("yosys"), "-q", "-p", script], capture_output=True, text=True, cwd=folder,
                            env=TOOL_ENV, timeout=GUARD_S)
    if result.returncode != 0:
        raise AssertionError(f"yosys failed: {(result.stdout + result.stderr)[-800:]}")
    masters = {}
    for master in re.findall(r"^\s*(\\?\w+)\s+\S+\s*\(", netlist.read_text(), re.MULTILINE):
        if master.lstrip("\\") not in ("module", "input", "output", "wire", "assign"):
            masters[master.lstrip("\\")] = masters.get(master.lstrip("\\"), 0) + 1
    return masters


# templates

def test_a_template_is_named_once_for_each_set_of_axes():
    writer = Writer()
    first = writer.template("delay", [0.1, 0.2], [1, 2])
    assert writer.template("delay", [0.1, 0.2], [1, 2]) == first
    second = writer.template("delay", [0.1, 0.4], [1, 2])
    assert second != first
    assert writer.template("passive", [0.1, 0.2]) == "passive_2_1"
    assert (first, second) == ("delay_2x2_1", "delay_2x2_2")


@pytest.mark.parametrize("corner", sorted(OURS))
def test_every_table_matches_the_axes_of_its_template(corner):
    library = liberty.read(OURS[corner])
    templates = {group.name: group for group in library.groups if group.kind.endswith("_template")}
    assert templates
    for group in templates.values():
        variables = [name for name in group.attributes if name.startswith("variable_")]
        axes = [axis for axis in ("index_1", "index_2") if group.complex_attribute(axis) is not None]
        assert len(axes) == len(variables), f"{group.where()}: {variables} but indices {axes}"

    def tables(group):
        for child in group.groups:
            if child.complex_attribute("values") is not None:
                yield child
            yield from tables(child)

    seen = 0
    for cell in library.subgroups("cell"):
        for table in tables(cell):
            assert table.name in templates, table.where()
            template = templates[table.name]
            for axis in ("index_1", "index_2"):
                assert table.complex_attribute(axis) == template.complex_attribute(axis), table.where()
            seen += 1
    assert seen > 50


# ABC's reader

@pytest.mark.parametrize("corner", sorted(OURS))
def test_abc_reads_our_liberty_and_keeps_the_select(corner):
    kept = abc_cells(kit_liberty(corner), OURS[corner])
    assert "og_mux2_2" in kept
    assert "sg13g2_mux2_2" in kept


def test_abc_check_fails_on_templates_without_axes(tmp_path):
    text = OURS["typ"].read_text()
    stripped = re.sub(r"(_template \([^)]*\) \{\n(?:\s*variable_\d.*\n)+)(?:\s*index_\d.*\n)+", r"\1", text)
    assert stripped != text
    broken = tmp_path / "no_axes.lib"
    broken.write_text(stripped)
    with pytest.raises(AssertionError, match="exited|og_mux2_2"):
        assert "og_mux2_2" in abc_cells(kit_liberty("typ"), broken)


def test_abc_check_fails_on_a_missing_file(tmp_path):
    kept = abc_cells(kit_liberty("typ"), tmp_path / "missing.lib")
    assert "og_mux2_2" not in kept


# dynamic flops stay out of synthesis

@pytest.mark.parametrize("corner", sorted(OURS))
def test_dont_use_marks_exactly_the_dynamic_cells(corner):
    library = liberty.read(OURS[corner])
    marked = sorted(cell.name for cell in library.subgroups("cell") if cell.attribute("dont_use") == "true")
    drawn = {cell.name for cell in library.subgroups("cell")}
    assert marked == [name for name in DYNAMIC if name in drawn]
    assert "og_tspc_dff_2" in marked


@pytest.mark.parametrize("corner", sorted(OURS))
def test_synthesis_with_logic_maps_onto_our_cells_and_no_dynamic_flop(corner, tmp_path):
    masters = synthesise(DESIGN, "select_flop", kit_liberty(corner), OURS[corner], folder=tmp_path)
    assert not set(masters) & set(DYNAMIC), masters
    assert masters.get("og_msdff_2") == 1, masters
    assert masters.get("og_tbuf_4") == 1, masters
    assert any(master.startswith(("og_mux2", "sg13g2_mux2")) for master in masters), masters


def test_a_plain_flop_without_dont_use_would_become_the_tspc_flop(tmp_path):
    text = OURS["typ"].read_text()
    unmarked = tmp_path / "unmarked.lib"
    unmarked.write_text(text.replace("dont_use : true;", ""))
    design = tmp_path / "plain.v"
    design.write_text("module plain (input clk, input d, output reg q);\n"
                      "  always @(posedge clk) q <= d;\nendmodule\n")
    masters = synthesise(design, "plain", kit_liberty("typ"), unmarked, folder=tmp_path)
    assert set(masters) & set(DYNAMIC), masters


def test_the_orfs_example_keeps_every_dont_use_cell_out():
    config = (ROOT / "doc" / "orfs_example" / "config.mk").read_text()
    patterns = []
    for line in re.findall(r"^export DONT_USE_CELLS\s*\+?=\s*(.*)$", config, re.MULTILINE):
        patterns += line.split()
    assert patterns
    assert all(any(fnmatch(name, pattern) for pattern in patterns) for name in DYNAMIC), patterns
    assert not any(fnmatch("og_msdff_2", pattern) for pattern in patterns)
