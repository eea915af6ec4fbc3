"""Output files written whole or not at all."""

import os
import tempfile
from pathlib import Path


def write_atomic(path, data):
    """Write text or bytes through a temporary file in the same folder, then rename it into place.

    A failed or killed write leaves the previous file, or none, never half a
    file. mkstemp makes the file private, so it gets the usual mode before the
    rename.
    """
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    try:
        with os.fdopen(handle, "wb" if isinstance(data, bytes) else "w") as stream:
            stream.write(data)
            stream.flush()
            os.fsync(stream.fileno())
        mask = os.umask(0)
        os.umask(mask)
        os.chmod(temporary, 0o666 & ~mask)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return path
