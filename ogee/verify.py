"""`ogee verify`: the drawn checks of signoff, passed through."""

import shutil
import subprocess

from ogee.cells import ROOT
from ogee.errors import OgeeError

CONFIG = "signoff/ogee.toml"
CHECKS = "drc,abutment,lvs"


def verify(*, all_cells=True):
    if not all_cells:
        raise OgeeError("only --all is supported: signoff judges every configured cell together")
    command = shutil.which("signoff")
    if command is None:
        raise OgeeError("signoff is not on PATH")
    return subprocess.run([command, "run", CONFIG, "--only", CHECKS], cwd=ROOT).returncode
