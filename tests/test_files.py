import os
import stat

import pytest

from surge.files import write_atomic


def test_text_and_bytes_are_written_whole(tmp_path):
    write_atomic(tmp_path / "sub" / "a.txt", "text\n")
    write_atomic(tmp_path / "b.bin", b"\x00\x01")
    assert (tmp_path / "sub" / "a.txt").read_text() == "text\n"
    assert (tmp_path / "b.bin").read_bytes() == b"\x00\x01"


def test_the_file_gets_the_usual_mode_not_the_private_one(tmp_path):
    mask = os.umask(0o022)
    try:
        path = write_atomic(tmp_path / "a.txt", "x")
    finally:
        os.umask(mask)
    assert stat.S_IMODE(path.stat().st_mode) == 0o644


def test_a_failed_write_leaves_the_old_file_and_no_temporary(tmp_path):
    path = tmp_path / "a.txt"
    path.write_text("old\n")
    with pytest.raises(TypeError):
        write_atomic(path, ["not", "text"])
    assert path.read_text() == "old\n"
    assert [entry.name for entry in tmp_path.iterdir()] == ["a.txt"]

