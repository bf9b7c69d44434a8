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


@pytest.fixture(scope="session")
def built():
    """Builds a cell's netlist, layout and LEF into build/, as `make cells` does for every cell."""
    import subprocess
    import sys
    from pathlib import Path

    root = Path(__file__).resolve().parent.parent
    done = set()

    def build(cell):
        if cell not in done:
            for step in ("netlist", "layout", "lef"):
                subprocess.run([sys.executable, "-m", "ogee.cli", step, cell], cwd=root, check=True,
                               capture_output=True)
            done.add(cell)
        return root / "build"
    return build
