"""Output files written whole or not at all."""

import os
import tempfile
from pathlib import Path


class WriteError(OSError):
    """An output file that could not be written; the previous file, if any, is left as it was."""

    def __init__(self, path, error):
        reason = error.strerror or str(error)
        super().__init__(f"cannot write {path}: {reason}")
        self.path = Path(path)
        self.reason = reason


def write_atomic(path, data):
    """Write text or bytes through a temporary file in the same folder, then rename it into place.

    A failed or killed write leaves the previous file, or none, never half a
    file. An OSError comes out as a WriteError that names the path. mkstemp
    makes the file private, so it gets the usual mode before the rename.
    """
    path = Path(path)
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    except OSError as error:
        raise WriteError(path, error) from error
    try:
        with os.fdopen(handle, "wb" if isinstance(data, bytes) else "w") as stream:
            stream.write(data)
            stream.flush()
            os.fsync(stream.fileno())
        mask = os.umask(0)
        os.umask(mask)
        os.chmod(temporary, 0o666 & ~mask)
        os.replace(temporary, path)
    except OSError as error:
        Path(temporary).unlink(missing_ok=True)
        raise WriteError(path, error) from error
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return path
