"""Writes a built file under a temporary name and renames it into place when complete."""

import os
import tempfile
from contextlib import contextmanager
from pathlib import Path

from ogee.errors import OgeeError


class WriteError(OgeeError):
    pass


@contextmanager
def writing(path):
    """Turns an OSError inside the block into a WriteError naming path and the system's reason."""
    try:
        yield
    except OSError as error:
        raise WriteError(f"cannot write {path}: {error.strerror or error}") from None


def folder(path):
    """Creates path and its parents where missing."""
    path = Path(path)
    with writing(path):
        path.mkdir(parents=True, exist_ok=True)
    return path


def install(target, write):
    """Calls write(path) on a temporary file beside target, then renames it over target.

    A failure in write leaves target as it was."""
    target = Path(target)
    folder(target.parent)
    with writing(target):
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
            folder(target.parent)
            temporary = target.with_name(f".{target.name}.new")
            staged.append((temporary, target))
            with writing(target):
                temporary.write_text(text)
        for temporary, target in staged:
            with writing(target):
                os.replace(temporary, target)
    finally:
        for temporary, _ in staged:
            temporary.unlink(missing_ok=True)
