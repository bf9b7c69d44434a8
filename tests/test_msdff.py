import pytest

from layout import kernel, msdff

CELL = "og_msdff_2"


def test_latch_channel_at_its_limit_is_drawn(monkeypatch):
    monkeypatch.setattr(msdff, "LATCH_PMOS", 0.70)
    assert msdff.og_msdff_2().name == CELL


def test_latch_channel_just_past_its_limit_fails(monkeypatch):
    monkeypatch.setattr(msdff, "LATCH_PMOS", 0.705)
    with pytest.raises(kernel.LayoutError, match="channel"):
        msdff.og_msdff_2()


def test_latch_rows_at_the_template_edge_are_drawn(monkeypatch):
    monkeypatch.setattr(msdff, "ROW_NMOS_BOTTOM", 0.71)
    assert msdff.og_msdff_2().name == CELL


def test_latch_rows_just_past_the_template_edge_fail(monkeypatch):
    monkeypatch.setattr(msdff, "ROW_NMOS_BOTTOM", 0.715)
    with pytest.raises(kernel.LayoutError, match="row template"):
        msdff.og_msdff_2()
