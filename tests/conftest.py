import os

import pytest

os.environ["PDK"] = "ihp-sg13g2"


@pytest.fixture
def sentinel(tmp_path):
    """A file standing where a command would write, to prove a failure leaves it alone."""
    def make(path, text="earlier output\n"):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        return path
    return make
