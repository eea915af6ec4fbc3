import os
import shutil
import time

import pytest

from surge.spice import Session, SpiceError

CASES = os.path.join(os.path.dirname(__file__), "cases", "session")


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    shutil.copy(os.path.join(CASES, "ngspice"), folder / "ngspice")
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return tmp_path / "run"


def test_output_closed_in_a_command_marks_the_session_dead(stand_in):
    session = Session(stand_in, "* empty\n")
    try:
        assert session.command("echo alive") == ["alive"]
        with pytest.raises(SpiceError, match="ended in the middle of a command"):
            session.command("surge_close_output")
        assert session.dead
        # the stand-in still runs and reads, so only the dead mark keeps the next command from it
        assert session.process.poll() is None
        with pytest.raises(SpiceError, match="ended in an earlier command"):
            session.command("echo later")
        time.sleep(0.2)
        assert "echo later" not in (stand_in / "received.log").read_text()
    finally:
        session.close()
    assert session.process.poll() is not None


def test_ngspice_quitting_in_a_command_marks_the_session_dead(tmp_path):
    session = Session(tmp_path, "* empty\n.end\n")
    try:
        with pytest.raises(SpiceError, match="ended in the middle of a command"):
            session.command("quit")
        assert session.dead
        with pytest.raises(SpiceError):
            session.command("echo later")
    finally:
        session.close()
