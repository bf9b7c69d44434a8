import pytest

from layout import kernel, msdff

CELL = "og_msdff_2"


# each limit, and one grid step past it
@pytest.mark.parametrize("name, value, message", [
    ("LATCH_PMOS", 0.70, None),
    ("LATCH_PMOS", 0.705, "channel"),
    ("NMOS_BOTTOM", 0.71, None),
    ("NMOS_BOTTOM", 0.715, "row template"),
])
def test_latch_rows_against_their_limits(monkeypatch, name, value, message):
    monkeypatch.setattr(msdff, name, value)
    if message is None:
        assert msdff.og_msdff_2().name == CELL
    else:
        with pytest.raises(kernel.LayoutError, match=message):
            msdff.og_msdff_2()
