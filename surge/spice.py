"""ngspice decks and sessions."""

import os
import re
import subprocess
import threading
from pathlib import Path

import jinja2

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

DECKS = Path(__file__).parent / "decks"

ERROR_PATTERNS = (
    re.compile(r"^\s*(fatal )?error", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"could not find a valid modelname", re.IGNORECASE),
    re.compile(r"unknown (subckt|model|device)", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"is not available or has zero length", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
)

# relative distance of a transient's last time point from its stop time
END_TOLERANCE = 1e-6

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(" + NUMBER + r")\s*$")


class SpiceError(Exception):
    """An ngspice run that failed or printed something we cannot read."""

    def __init__(self, message, log=""):
        super().__init__(message)
        self.log = log


_environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(DECKS)),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
    lstrip_blocks=True,
)


# live sessions, so that an interrupt can end their processes
_sessions = set()
# reentrant, because the SIGINT handler calls stop_sessions in whatever the main thread was doing
_sessions_lock = threading.RLock()
_stopped = False


def stop_sessions():
    """Kill every live ngspice process and start no new one until resume_sessions(); returns the count.

    A worker whose process is killed sees ngspice end and fails its job, and a
    failed job is never cached, so nothing half measured is kept.
    """
    global _stopped
    with _sessions_lock:
        _stopped = True
        live = list(_sessions)
    for session in live:
        session.kill()
    return len(live)


def resume_sessions():
    global _stopped
    with _sessions_lock:
        _stopped = False


def render(template, **context):
    return _environment.get_template(template).render(**context)


def num(value):
    """A number as ngspice reads it; numpy reprs would break a command."""
    return format(float(value), ".10g")


def version():
    """The ngspice banner line, part of every cache key."""
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, check=False)
    lines = [line.strip() for line in result.stdout.splitlines() if "ngspice" in line.lower()]
    if result.returncode != 0 or not lines:
        raise SpiceError("ngspice -v did not name a version")
    return lines[0]


def prepare_folder(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return folder


def error_lines(lines):
    return [line for line in lines if any(p.search(line) for p in ERROR_PATTERNS)]


def measure_missed(line, name):
    """True for the line ngspice 45 prints when `meas` finds no target crossing."""
    return re.match(rf"^\s*Error: measure\s+{re.escape(name)}\s+trig\(TARG\)\s*:\s*out of interval", line) is not None


def check_end(end, stop):
    if not abs(end - stop) <= END_TOLERANCE * stop:
        raise SpiceError(f"transient stopped at {end:g} s of {stop:g} s")


def parse_values(lines, names):
    """Pick `name = value` lines; a missing name or an unreadable number fails."""
    found = {}
    garbled = {}
    for line in lines:
        match = VALUE_LINE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
            continue
        for name in names:
            if re.match(rf"^\s*{re.escape(name)}\s*=\s*$|^\s*{re.escape(name)}\s*=\s*[^-+.\d\s]", line):
                garbled[name] = line.strip()
    for name in names:
        if name not in found and name in garbled:
            raise SpiceError(f"unreadable value line: {garbled[name]}")
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError("missing values: " + ", ".join(missing))
    return {name: found[name] for name in names}


class Session:
    """One ngspice process in pipe mode, fed command by command.

    We drive the searches of one curve from Python through one process, so
    the deck loads once a curve and the trials of that curve share it.
    """

    def __init__(self, folder, deck_text, deck_name="deck.sp", log_name="ngspice.log"):
        self.folder = prepare_folder(folder)
        self.deck_path = self.folder / deck_name
        self.deck_path.write_text(deck_text)
        self.log_path = self.folder / log_name
        self._log = open(self.log_path, "w")
        self._count = 0
        self.dead = False
        with _sessions_lock:
            if _stopped:
                self._log.close()
                raise SpiceError("ngspice not started: the run was interrupted")
            self.process = subprocess.Popen(
                ["ngspice", "-p"],
                cwd=self.folder,
                stdin=subprocess.PIPE,
                stdout=subprocess.PIPE,
                stderr=subprocess.STDOUT,
                text=True,
                bufsize=1,
                env=dict(os.environ, OMP_NUM_THREADS="1"),
            )
            _sessions.add(self)
        lines = self.command(f"source {deck_name}")
        errors = error_lines(lines)
        if errors:
            self.close()
            raise SpiceError("deck failed to load: " + errors[0].strip(), "\n".join(lines))

    def command(self, text):
        """Send commands and return what ngspice printed for them."""
        if self.dead:
            raise SpiceError("ngspice ended in an earlier command of this session")
        if self.process.poll() is not None:
            self.dead = True
            raise SpiceError(f"ngspice exited with status {self.process.poll()}")
        self._count += 1
        marker = f"@@surge{self._count}@@"
        try:
            self.process.stdin.write(f"{text}\necho {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError as error:
            self.dead = True
            raise SpiceError("ngspice closed its input") from error
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.dead = True
                self._log.write("\n".join(lines) + "\n")
                self._log.flush()
                raise SpiceError("ngspice ended in the middle of a command", "\n".join(lines))
            line = line.rstrip("\n")
            if line.strip() == marker:
                break
            lines.append(line)
        self._log.write("\n".join(lines) + "\n")
        self._log.flush()
        return lines

    def checked(self, text):
        """Run commands and fail on any error line."""
        lines = self.command(text)
        errors = error_lines(lines)
        if errors:
            raise SpiceError(errors[0].strip(), "\n".join(lines))
        return lines

    def values(self, text, names):
        """Run commands that must print each name once, and fail on any error line."""
        return parse_values(self.checked(text), names)

    def transient(self, text, stop, names=(), keep=False):
        """Run commands holding one `tran`, print names, and fail unless it reached its stop time.

        The plot is destroyed afterwards unless keep is set.
        """
        prints = "".join(f"print {name}\n" for name in names)
        values = self.values(
            f"{text}\nlet surge_end = time[length(time)-1]\nprint surge_end\n{prints}"
            + ("" if keep else "destroy all"),
            ["surge_end", *names],
        )
        check_end(values["surge_end"], stop)
        return values

    def measure(self, text, name):
        """Run a `meas` on the current plot: its value, or None when the target is never crossed.

        ngspice prints an error line for a `meas` whose target is not reached
        in the window. We take only that line as an answer, and any other
        error line, a missed trigger included, fails as usual.
        """
        lines = self.command(text)
        missed = [line for line in lines if measure_missed(line, name)]
        errors = [line for line in error_lines(lines) if line not in missed]
        if errors:
            raise SpiceError(errors[0].strip(), "\n".join(lines))
        if missed:
            return None
        return self.values(f"print {name}", [name])[name]

    def kill(self):
        self.dead = True
        if self.process.poll() is None:
            self.process.kill()

    def close(self):
        with _sessions_lock:
            _sessions.discard(self)
        if self.process.poll() is None and not self.dead:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
        if self.dead and self.process.poll() is None:
            self.process.kill()
        self.process.wait()
        self._log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
