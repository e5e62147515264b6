# Files written by the product

import os
import tempfile
from pathlib import Path

from .errors import PadModelsError

# Read the umask once, at import and before any thread writes, because os.umask can only be read by setting it
UMASK = os.umask(0o022)
os.umask(UMASK)


class OutputError(PadModelsError):
    """A folder or file that can't be written."""


def writable(folder):
    """Make the folder, and fail with its name unless a file can be written in it."""
    folder = Path(folder)
    try:
        folder.mkdir(parents=True, exist_ok=True)
        handle, probe = tempfile.mkstemp(prefix=".padmodels.", suffix=".probe", dir=folder)
        os.close(handle)
        os.unlink(probe)
    except OSError as error:
        raise OutputError(f"can't write in {folder}: {error.strerror or error}") from None
    return folder


def write_text(path, text):
    """Write text under a temporary name in the same folder, then rename it into place.

    A write that fails part-way leaves the file that was there before and no temporary file."""
    path = Path(path)
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise OutputError(f"can't write {path}: its folder can't be made ({error.strerror or error})") from None
    try:
        handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".tmp", dir=path.parent)
    except OSError as error:
        raise OutputError(f"can't write {path}: {error.strerror or error}") from None
    try:
        with os.fdopen(handle, "w", encoding="utf-8") as stream:
            # Give the file the mode that open() would, because mkstemp makes it readable by its owner only
            os.fchmod(stream.fileno(), 0o666 & ~UMASK)
            stream.write(text)
            stream.flush()
            os.fsync(stream.fileno())
        os.replace(temporary, path)
    except OSError as error:
        Path(temporary).unlink(missing_ok=True)
        kept = "; the earlier file is left as it was" if path.exists() else ""
        raise OutputError(f"can't write {path}: {error.strerror or error}{kept}") from None
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return path
