from pathlib import Path

import pytest

from surge import pending

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = ["hd", "hd_cdl", "hdll"]


def write(tmp_path, text, configs=CONFIGS):
    for name in configs:
        (tmp_path / f"{name}.toml").write_text("")
        (tmp_path / f"{name}.limits.toml").write_text("")
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_pending_rows_are_read_and_printed(tmp_path, capsys):
    path = write(tmp_path, "# comment\n\nsurge:cells:hd/a21oi_2  not built yet: second step\n")
    assert pending.main([str(path)]) == 0
    assert "surge:cells:hd/a21oi_2" in capsys.readouterr().out


def test_project_pending_list_is_read():
    assert pending.main([str(ROOT / "signoff" / "pending")]) == 0


@pytest.mark.parametrize("text", ["surge:cells:hd\n", "no key here at all\n", "hd  reason without a check\n",
                                  "hd:spec:inv_8:more  four parts\n"])
def test_garbled_pending_fails(tmp_path, text):
    assert pending.main([str(write(tmp_path, text))]) == 1


def test_missing_pending_fails(tmp_path):
    assert pending.main([str(tmp_path / "pending")]) == 1


def test_a_key_given_twice_fails(tmp_path):
    text = "surge:cells:hd/a  first reason here\nsurge:cells:hd/a  second reason here\n"
    assert pending.main([str(write(tmp_path, text))]) == 1


# row names

@pytest.mark.parametrize("key", [
    "surge:cells:hd/a21oi_2",
    "hd:spec:inv_8_*",
    "hd_cdl:spec",
    "hdll:liberty:sky130_fd_sc_hdll__inv_8/tt/present",
    "*:spec:nand3_1*",
    "hd*:spec",
])
def test_rows_of_a_configuration_or_surge_are_read(tmp_path, key):
    assert pending.main([str(write(tmp_path, f"{key}  some reason here\n"))]) == 0


@pytest.mark.parametrize("key", [
    "toy:spec:*",
    "hd_cd:spec",
    "hd_cdl_:spec",
    "hdl:spec",
    "hdll2:spec",
    "surg:cells:x",
    "surges:cells:x",
    "s*:cells:x",
    "hd.limits:spec",
    "x*:spec",
])
def test_rows_of_no_configuration_fail(tmp_path, key):
    assert pending.main([str(write(tmp_path, f"{key}  some reason here\n"))]) == 1


@pytest.mark.parametrize("rows", [
    ["surge:cells:hd/a  a good row", "toy:spec:*  tool: a bad row"],
    ["toy:spec:*  tool: a bad row", "surge:cells:hd/a  a good row"],
])
def test_a_bad_row_fails_before_or_after_a_good_one(tmp_path, rows):
    assert pending.main([str(write(tmp_path, "\n".join(rows) + "\n"))]) == 1


def test_without_configurations_only_surge_rows_stand(tmp_path):
    assert pending.main([str(write(tmp_path, "surge:cells:x  some reason here\n", configs=[]))]) == 0
    assert pending.main([str(write(tmp_path, "hd:spec  some reason here\n", configs=[]))]) == 1


def test_reasons_lose_what_signoff_strips(tmp_path):
    rows = pending.read(write(tmp_path, "hd:spec:x  a reason here |#\n"))
    assert rows == [("hd:spec:x", "a reason here")]


def test_the_sample_file_is_no_configuration(tmp_path):
    path = write(tmp_path, "sample:spec  some reason here\n")
    (tmp_path / "sample.toml").write_text("[nrc]\n")
    assert pending.configurations(tmp_path) == CONFIGS
    assert pending.main([str(path)]) == 1


def test_the_parts_not_built_stand_under_wildcard_rows():
    keys = {key for key, _ in pending.read(ROOT / "signoff" / "pending")}
    assert {"surge:predict:*/*/length", "surge:predict:*/*/vddvt", "surge:montecarlo:*/*"} <= keys
    assert not keys & {"surge:predict:scaling", "surge:predict:psi", "surge:montecarlo:samples"}
