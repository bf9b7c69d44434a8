import importlib
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
read_template = importlib.import_module("read_template")

from layout import kit, template  # noqa: E402


def test_committed_template_matches_the_kit():
    fresh = read_template.render(read_template.read_template(kit.stdcell_gds(), kit.stdcell_lef()))
    assert fresh == (ROOT / "layout" / "template.py").read_text()


def test_nwell_spread_names_the_lower_flops():
    assert template.NWELL_BOTTOM == 1.75
    assert template.NWELL_BOTTOM_SPREAD[1.75] > sum(
        count for edge, count in template.NWELL_BOTTOM_SPREAD.items() if edge != 1.75)
    assert template.NWELL_BOTTOM_SPREAD[1.65] >= 1
    assert "sg13g2_dfrbpq_2" in template.NWELL_BOTTOM_OTHER_CELLS
    assert "sg13g2_inv_1" not in template.NWELL_BOTTOM_OTHER_CELLS


def test_template_figures_of_the_row():
    assert (template.SITE_WIDTH, template.ROW_HEIGHT) == (0.48, 3.78)
    assert template.RAIL_WIDTH == 0.44
    assert template.VSS_RAIL == (-0.22, 0.22) and template.VDD_RAIL == (3.56, 4.0)


@pytest.mark.parametrize("values", [[1.75, 1.75, 1.65], [1.65, 1.75, 1.75]])
def test_majority_in_either_order(values):
    assert read_template.majority(values, "edge") == 1.75


def test_no_majority_fails():
    with pytest.raises(read_template.TemplateError, match="no majority"):
        read_template.majority([1.75, 1.65], "edge")


def test_missing_gds_fails(tmp_path, capsys):
    assert read_template.main(["--gds", str(tmp_path / "absent.gds"), "--print"]) == 1
    assert "missing file" in capsys.readouterr().err


def test_garbled_gds_fails(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02garbage" * 4)
    assert read_template.main(["--gds", str(garbled), "--print"]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_named_cell_missing_fails():
    with pytest.raises(read_template.TemplateError, match="nokit_inv_1"):
        read_template.read_template(kit.stdcell_gds(), kit.stdcell_lef(), named=["nokit_inv_1"])


def test_lef_without_site_fails(tmp_path):
    lef = tmp_path / "nosite.lef"
    lef.write_text("VERSION 5.8 ;\nEND LIBRARY\n")
    with pytest.raises(read_template.TemplateError, match="CoreSite"):
        read_template.read_site(lef)
