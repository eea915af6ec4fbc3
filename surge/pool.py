"""Job pool with one run folder a worker, and the result cache."""

import hashlib
import json
import queue
import sys
import threading
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from surge.files import write_atomic

SOURCES = Path(__file__).parent


def method_digest():
    """Hash of the package's code and deck templates, so a changed method never hits an old entry."""
    digest = hashlib.sha256()
    for path in sorted(SOURCES.glob("*.py")) + sorted(SOURCES.glob("decks/*.sp")):
        digest.update(path.name.encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


class Cache:
    """Results keyed by SHA-256 of the deck text, the job, the netlist and every model file."""

    def __init__(self, folder, file_digests):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.base = method_digest() + json.dumps(file_digests, sort_keys=True)

    def key(self, deck_text, job):
        digest = hashlib.sha256()
        digest.update(self.base.encode())
        digest.update(deck_text.encode())
        digest.update(json.dumps(job, sort_keys=True).encode())
        return digest.hexdigest()

    def get(self, key, fields=()):
        """The stored result, or None; an entry that is unreadable or lacks a field is a miss and is reported."""
        path = self.folder / f"{key}.json"
        if not path.exists():
            return None
        try:
            result = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            reason = str(error)
        else:
            if not isinstance(result, dict):
                reason = f"holds a {type(result).__name__}, not a result"
            elif any(field not in result for field in fields):
                reason = "no " + ", ".join(field for field in fields if field not in result)
            else:
                return result
        print(f"cache: unreadable entry {path} ({reason}), simulating again", file=sys.stderr)
        return None

    def put(self, key, result):
        write_atomic(self.folder / f"{key}.json", json.dumps(result))


class Pool:
    """Threads that each own one run folder; every job runs one ngspice process at a time."""

    def __init__(self, root, workers):
        self.root = Path(root)
        self.workers = max(1, int(workers))
        self.free = queue.Queue()
        for index in range(self.workers):
            self.free.put(self.root / f"worker{index}")

    def _run(self, function, argument):
        folder = self.free.get()
        try:
            return function(folder, argument)
        finally:
            self.free.put(folder)

    def map(self, function, arguments, done=None):
        """Results in the order of the arguments; an exception in a job is returned, not raised.

        done(argument, result) is called in the calling thread as each job finishes.
        """
        arguments = list(arguments)
        stopping = threading.Event()

        def guarded(argument):
            # After an interrupt no queued job starts, even one that a free worker takes
            # before the calling thread has cancelled the queue.
            if stopping.is_set():
                return RuntimeError("not run: the run was interrupted")
            try:
                return self._run(function, argument)
            except Exception as error:  # every job reports, so one crash loses no other result
                return error
            except BaseException:
                stopping.set()
                raise

        results = [None] * len(arguments)
        executor = ThreadPoolExecutor(max_workers=self.workers)
        try:
            futures = {executor.submit(guarded, argument): index for index, argument in enumerate(arguments)}
            for future in as_completed(futures):
                index = futures[future]
                results[index] = future.result()
                if done is not None:
                    done(arguments[index], results[index])
        finally:
            # On an interrupt the queued jobs are dropped and the running ones finish, so a stopped run
            # ends soon and keeps what its finished jobs stored.
            executor.shutdown(wait=True, cancel_futures=True)
        return results
