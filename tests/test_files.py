import os
import stat
import subprocess
import sys

import pytest

from surge.files import WriteError, write_atomic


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



# writes that fail on a real file size limit

# We run as root, so a read-only mode stops no write. A file size limit does:
# with SIGXFSZ ignored, a write past it fails with EFBIG for every user.
UNDER_LIMIT = """
import resource, signal, sys
signal.signal(signal.SIGXFSZ, signal.SIG_IGN)
limit = int(sys.argv[1])
resource.setrlimit(resource.RLIMIT_FSIZE, (limit, limit))
{body}
"""


def under_limit(limit, body, *arguments, cwd=None):
    return subprocess.run([sys.executable, "-c", UNDER_LIMIT.format(body=body), str(limit), *map(str, arguments)],
                          capture_output=True, text=True, cwd=cwd)


WRITE = """
from surge.files import WriteError, write_atomic
try:
    write_atomic(sys.argv[2], "x" * int(sys.argv[3]))
except WriteError as error:
    print(error)
    sys.exit(1)
"""


@pytest.mark.parametrize("size, written", [(4096, True), (4097, False)])
def test_a_write_past_the_file_size_limit_keeps_the_old_file(tmp_path, size, written):
    path = tmp_path / "model.nrc.json"
    path.write_text("good\n")
    result = under_limit(4096, WRITE, path, size)
    if written:
        assert result.returncode == 0, result.stderr
        assert path.read_text() == "x" * size
    else:
        assert result.returncode == 1, result.stderr
        assert result.stdout == f"cannot write {path}: File too large\n"
        assert path.read_text() == "good\n"
    assert [entry.name for entry in tmp_path.iterdir()] == ["model.nrc.json"]


WRITERS = {
    "model file": "from surge import model_file; model_file.write(sys.argv[2], {'curves': ['x' * 100]})",
    "Liberty": ("from surge import liberty_write; liberty_write.text = lambda *a: 'x' * 100\n"
                "liberty_write.write(sys.argv[2], {})"),
    "check record": "from surge import verdict; verdict.write_record(sys.argv[2], 'paths_hd', True, run='r' * 100)",
    "paths record": ("from surge import paths\n"
                     "paths.write_record(sys.argv[2], 'surge_x.lib', True, {'note': 'x' * 100})"),
}


@pytest.mark.parametrize("writer", WRITERS)
def test_every_output_writer_keeps_the_old_file_on_a_failed_write(tmp_path, writer):
    if writer == "check record":
        folder = target = tmp_path / "checks"
        name = "paths_hd.json"
    elif writer == "paths record":
        folder = tmp_path / "checks"
        name = "paths_surge_x.json"
        target = tmp_path
    else:
        folder = tmp_path
        name = "out"
        target = tmp_path / name
    folder.mkdir(exist_ok=True)
    (folder / name).write_text("good\n")
    result = under_limit(64, WRITERS[writer] + "\n", target)
    assert result.returncode == 1
    assert result.stderr.splitlines()[-1] == f"surge.files.WriteError: cannot write {folder / name}: File too large"
    assert (folder / name).read_text() == "good\n"
    assert [entry.name for entry in folder.iterdir()] == [name]


def test_a_folder_that_cannot_be_made_is_a_write_error(tmp_path):
    (tmp_path / "file").write_text("")
    with pytest.raises(WriteError, match=f"cannot write {tmp_path}/file/a.json: File exists"):
        write_atomic(tmp_path / "file" / "a.json", "{}")


def test_a_write_error_is_an_os_error_for_the_callers_that_catch_those(tmp_path):
    error = WriteError(tmp_path / "a", OSError(28, "No space left on device"))
    assert isinstance(error, OSError) and str(error) == f"cannot write {tmp_path / 'a'}: No space left on device"


RESULTS = """
from surge import results
sys.exit(results.main(sys.argv[2:]))
"""


def test_the_results_tables_keep_the_old_file_and_exit_1_on_a_failed_write(tmp_path):
    from test_results import RUN, tree

    root = tree(tmp_path)
    out = tmp_path / "nrc_tables.rst"
    out.write_text("good\n")
    result = under_limit(1024, RESULTS, "--models", root / "models", "--signoff", root / "signoff",
                         "--cells", "inv_8", "--run", RUN, "--out", out)
    assert result.returncode == 1
    assert result.stderr == f"error: cannot write {out}: File too large; the previous file, if any, is kept\n"
    assert out.read_text() == "good\n"
    assert not list(tmp_path.glob(".nrc_tables.rst.*"))
