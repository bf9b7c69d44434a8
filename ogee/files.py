"""Writes a built file under a temporary name and renames it into place when complete."""

import os
import tempfile
from pathlib import Path


def install(target, write):
    """Calls write(path) on a temporary file beside target, then renames it over target.

    A failure in write leaves target as it was."""
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=f".{target.stem}.", suffix=target.suffix, dir=target.parent)
    os.close(handle)
    try:
        write(temporary)
        os.chmod(temporary, 0o644)
        os.replace(temporary, target)
    finally:
        if os.path.exists(temporary):
            os.unlink(temporary)
    return target


def install_all(texts):
    """Writes each text under a temporary name beside its target, then renames them all.

    A failure while writing removes what was staged and leaves every target as it was."""
    staged = []
    try:
        for target, text in texts.items():
            target = Path(target)
            target.parent.mkdir(parents=True, exist_ok=True)
            temporary = target.with_name(f".{target.name}.new")
            temporary.write_text(text)
            staged.append((temporary, target))
    except BaseException:
        for temporary, _ in staged:
            temporary.unlink(missing_ok=True)
        raise
    for temporary, target in staged:
        os.replace(temporary, target)
