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


@pytest.fixture
def plain_deck():
    """Runs a plain ngspice deck in its own folder and returns its `figure NAME VALUE` lines."""
    import shutil
    import subprocess
    from pathlib import Path

    def run(folder, deck):
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder)
        (folder / "deck.sp").write_text(deck)
        output = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                env=dict(os.environ, PDK="ihp-sg13g2")).stdout
        values = {}
        for line in output.splitlines():
            if line.startswith("figure "):
                _, name, value = line.split()
                values[name] = float(value)
        return values
    return run


@pytest.fixture(scope="session")
def extracted(built):
    """signoff extract of the named cells into build/extracted, building our own cells first."""
    from ogee.char import run

    def extract(*cells):
        for cell in cells:
            if cell.startswith("og_"):
                built(cell)
        return run.extract(list(cells))
    return extract
