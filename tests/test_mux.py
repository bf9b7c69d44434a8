import importlib.util
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from layout import kernel, kit, mux
from ogee.cells import CELLS, ROOT

CELL = "og_mux2_2"


def labels(canvas):
    index = canvas.layout.find_layer(*kit.layer("Metal1.text"))
    found = {}
    for shape in canvas.cell.shapes(index).each():
        found.setdefault(shape.text.string, []).append(shape.text.trans.disp.to_dtype(canvas.layout.dbu))
    return found


def region(canvas, name):
    index = canvas.layout.find_layer(*kit.layer(name))
    if index is None:
        return db.Region()
    return db.Region(canvas.cell.begin_shapes_rec(index))


# widths at each limit of the row and the channel, and one grid step past it
@pytest.mark.parametrize("widths, message", [
    ({"data_pmos": 0.69}, None),
    ({"data_pmos": 0.685}, "no room for its XB contact"),
    ({"data_nmos": 0.96}, None),
    ({"data_nmos": 0.965}, "reaches above"),
    ({"select_pmos": 1.24}, None),
    ({"select_pmos": 1.245}, "reaches below"),
    ({"output_pmos": 3.0, "output_nmos": 2.0, "output_fingers": 3}, None),
    ({"output_pmos": 3.0, "output_nmos": 2.0, "output_fingers": 4}, "more than 11 sites"),
])
def test_widths_against_the_row_and_the_channel(widths, message):
    sizes = mux.MuxSizes(**widths)
    if message is None:
        assert sorted(mux.mux2("og_mux_test", sizes).pins) == sorted(CELLS[CELL].ports)
    else:
        with pytest.raises(kernel.LayoutError, match=message):
            mux.mux2("og_mux_test", sizes)


def test_planted_fault_swaps_only_the_input_labels(tmp_path):
    copy = tmp_path / "tree"
    shutil.copytree(ROOT / "layout", copy / "layout")
    patch = ROOT / "tests" / "faults" / "mux_inputs_swapped.patch"
    result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    spec = importlib.util.spec_from_file_location("mux_swapped", copy / "layout" / "mux.py")
    swapped = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(swapped)

    good, bad = mux.og_mux2_2(), swapped.og_mux2_2()
    good_labels, bad_labels = labels(good), labels(bad)
    assert bad_labels["A0"] == good_labels["A1"] and bad_labels["A1"] == good_labels["A0"]
    for port in ("S", "X", "VDD", "VSS"):
        assert bad_labels[port] == good_labels[port]
    for name in ("Activ", "GatPoly", "Cont", "Metal1"):
        assert (region(good, name) ^ region(bad, name)).is_empty(), name
