"""Output files written whole or not at all, and the lock of a build folder."""

import contextlib
import fcntl
import json
import os
import socket
import sys
import tempfile
import time
from pathlib import Path

LOCK_NAME = "surge.lock"

# A lock file can be removed by its holder between our open and our flock, so
# we open it again, at most this many times.
LOCK_TRIES = 10


class WriteError(OSError):
    """An output file that could not be written; the previous file, if any, is left as it was."""

    def __init__(self, path, error):
        reason = error.strerror or str(error)
        super().__init__(f"cannot write {path}: {reason}")
        self.path = Path(path)
        self.reason = reason


class FolderBusy(Exception):
    """A build folder that another surge command holds."""


class LockError(Exception):
    """A build folder whose lock cannot be taken at all."""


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


# build folder lock

def holder_text(command):
    return json.dumps({
        "pid": os.getpid(),
        "host": socket.gethostname(),
        "command": command,
        "started": time.strftime("%Y-%m-%d %H:%M:%S UTC", time.gmtime()),
    }) + "\n"


def describe_holder(text):
    """The holder of a lock as a reader wants it, from the lock file's text."""
    try:
        holder = json.loads(text)
        return f"\"{holder['command']}\" (pid {holder['pid']} on {holder['host']}, started {holder['started']})"
    except (ValueError, TypeError, KeyError):
        return "another surge command (its lock file names no holder)"


def _read_handle(handle):
    os.lseek(handle, 0, os.SEEK_SET)
    chunks = []
    while chunk := os.read(handle, 4096):
        chunks.append(chunk)
    return b"".join(chunks).decode("utf-8", "replace")


def _open_locked(folder, path):
    """An open handle of path holding its flock, or FolderBusy."""
    for _ in range(LOCK_TRIES):
        try:
            handle = os.open(path, os.O_RDWR | os.O_CREAT, 0o644)
        except OSError as error:
            raise LockError(f"cannot open the lock {path}: {error.strerror}; "
                            f"remove it if it is not a file, or pass another --build") from None
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            holder = describe_holder(_read_handle(handle))
            os.close(handle)
            raise FolderBusy(f"build folder {folder} is in use by {holder}; wait until it ends, "
                             f"or pass another --build") from None
        except OSError as error:
            os.close(handle)
            raise LockError(f"cannot lock {path}: {error.strerror}; pass a --build on a local disk") from None
        try:
            current = os.stat(path)
        except FileNotFoundError:
            current = None
        if current is not None and os.path.samestat(os.fstat(handle), current):
            return handle
        os.close(handle)
    raise LockError(f"cannot take the lock {path}: it was replaced {LOCK_TRIES} times while we opened it")


@contextlib.contextmanager
def build_lock(folder, command, note=None):
    """Hold BUILD/surge.lock while the body runs; a second holder gets FolderBusy at once.

    The kernel drops a flock when its process ends, however it ends, so a lock
    file whose flock is free was left by a killed run and is taken over.
    """
    note = note or sys.stderr
    folder = Path(folder)
    try:
        folder.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise LockError(f"cannot make the build folder {folder}: {error.strerror}; pass another --build") from None
    path = folder / LOCK_NAME
    handle = _open_locked(folder, path)
    try:
        left = _read_handle(handle)
        if left.strip():
            print(f"note: taking over {path}, left by {describe_holder(left)}, which no longer runs", file=note)
        try:
            os.ftruncate(handle, 0)
            os.pwrite(handle, holder_text(command).encode(), 0)
        except OSError as error:
            raise WriteError(path, error) from error
        yield path
    finally:
        # unlink while the flock is held, so a waiting opener sees a new file and retries
        with contextlib.suppress(FileNotFoundError):
            os.unlink(path)
        os.close(handle)
