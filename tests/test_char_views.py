import shutil

import pytest

from ogee.char import run
from ogee.char.spice import Block

needs_tools = pytest.mark.skipif(not (shutil.which("ngspice") and shutil.which("signoff")),
                                 reason="ngspice or signoff is not on PATH")


@needs_tools
def test_a_failing_corner_leaves_every_view_unchanged(tmp_path, built, sentinel):
    built("og_mux2_2")
    views = [sentinel(tmp_path / "lib" / "ogee_typ_1p20V_25C.lib", "typ view before\n"),
             sentinel(tmp_path / "lib" / "ogee_slow_1p08V_125C.lib", "slow view before\n"),
             sentinel(tmp_path / "verilog" / "og_mux2_2.v", "model before\n")]
    before = [path.read_bytes() for path in views]

    def plant(plans, specs):
        # a short session per corner, and a deck in the slow one that ngspice cannot run
        for plan in plans.values():
            for bench in plan.session.benches.values():
                del bench.blocks[2:]
        plans["slow"].session.add("og_mux2_2", Block(["let r_planted = no_such_vector", "print r_planted"],
                                                     ("r_planted",)))

    with pytest.raises(run.CharError, match="slow: ngspice: Error: RHS \"no_such_vector\" invalid"):
        run.characterise(["typ", "slow"], ["og_mux2_2"], build=tmp_path, extra=plant)
    assert [path.read_bytes() for path in views] == before
    assert "ogee-progress" in (tmp_path / "char" / "typ" / "session.log").read_text()
    assert sorted(path.name for path in (tmp_path / "lib").iterdir()) == sorted(
        ["ogee_typ_1p20V_25C.lib", "ogee_slow_1p08V_125C.lib"])


def test_the_verilog_needs_the_typical_corner():
    with pytest.raises(run.CharError, match="typ must be among the corners"):
        run.characterise(["slow"], ["og_mux2_2"])


def test_an_unknown_cell_fails():
    from ogee.cells import CellError
    with pytest.raises(CellError, match="unknown cell 'nokit_cell'"):
        run.characterise(["typ", "slow"], ["nokit_cell"])
