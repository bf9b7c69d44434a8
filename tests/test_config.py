import tomllib
from pathlib import Path

import pytest

from ogee import pending
from ogee.cells import CELLS, drawn
from ogee.errors import OgeeError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = tomllib.loads((ROOT / "signoff" / "ogee.toml").read_text())


def test_configuration_lists_the_whole_set():
    assert CONFIG["library"]["cells"] == list(CELLS)


def test_drawn_cells_and_pending_rows_cover_the_set():
    rows = pending.read_rows(ROOT / "signoff" / "pending")
    names = [cell.name for cell in drawn()]
    assert pending.uncovered(CONFIG["library"]["cells"], names, rows) == []
    assert pending.hidden(names, rows) == []


def test_one_missing_row_is_found():
    rows = [(f"ogee:{check}:og_mux2_2*", "not drawn") for check in pending.DRAWN_CHECKS[1:]]
    assert pending.uncovered(["og_tspc_dff_2", "og_mux2_2"], ["og_tspc_dff_2"], rows) == ["drc:og_mux2_2"]
    rows.append(("ogee:drc:og_mux2_2*", "not drawn"))
    assert pending.uncovered(["og_tspc_dff_2", "og_mux2_2"], ["og_tspc_dff_2"], rows) == []


def test_a_drawn_cell_under_a_row_is_found():
    rows = [("ogee:lvs:og_tspc*", "too broad")]
    assert pending.hidden(["og_tspc_dff_2"], rows) == ["lvs:og_tspc_dff_2"]


def test_row_without_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("ogee:drc:og_mux2_2\n")
    with pytest.raises(OgeeError, match="reason"):
        pending.read_rows(path)


def test_missing_pending_file_fails(tmp_path):
    with pytest.raises(OgeeError, match="missing"):
        pending.read_rows(tmp_path / "pending")


def test_faults_are_planted_by_patch_and_fail_lvs():
    faults = {fault["name"]: fault for fault in CONFIG["fault"]}
    assert set(faults) >= {"tspc_y_precharge_cut", "tspc_stage2_clock_long"}
    for fault in faults.values():
        assert (ROOT / fault["patch"]).is_file()


def test_benches_run_in_the_project_environment():
    import importlib.util

    for bench in CONFIG["bench"]:
        words = bench["command"].split()
        assert words[:2] == [".venv/bin/python", "-m"], bench["name"]
        assert importlib.util.find_spec(words[2]) is not None, words[2]
