"""Playback of the predictions that no configuration judges, on our own netlists: the left-out studies and the
paper's one-C_d form of every study, so that their error stays measured."""

import argparse
import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from surge import kit, liberty_read, predict
from surge.files import write_atomic

BENCH = Path("benches/predict_playback.py")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
PLAYBACK = "predict_playback.json"


class LeftOutError(Exception):
    pass


KINDS = (predict.LEFT_OUT_FOLDER, predict.PAPER_FOLDER)


def side_files(predict_root):
    """(kind, path) of every left-out and paper-form prediction file."""
    return [(kind, path) for kind in KINDS
            for path in sorted(Path(predict_root).glob(f"{predict.CORNER}/*/{kind}/*.predict.json"))]


def header_text(vdd, temp):
    """The deck header that signoff gives a bench at the typical corner, from our own reading of the kit."""
    lines = ["* tt", *kit.model_section(predict.CORNER), f".temp {temp:g}", f".param vdd={vdd:g}", ""]
    return "\n".join(lines)


def figures_of(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def locked_eta(form, root="."):
    """η as the locked limits file of the form gives it to signoff's benches."""
    path = Path(root) / "signoff" / f"{form}.limits.toml"
    try:
        text = tomllib.loads(path.read_text())["vars"]["eta"]
        return float(text)
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise LeftOutError(f"{path}: no [vars] eta that reads as a number ({error})") from None


def play(path, folder, jobs=None):
    """Run the bench on one left-out file in its own folder; its figures, or LeftOutError."""
    data = predict.load(path)
    head = data["header"]
    form, cell = head["form"], head["cell"].split("__", 1)[1]
    vdd, temp = liberty_read.operating_point(kit.form_info(form).library, predict.CORNER)
    folder = Path(folder)
    run_folder = folder / "run"
    run_folder.mkdir(parents=True, exist_ok=True)
    write_atomic(folder / "header.spice", header_text(vdd, temp))
    write_atomic(folder / "cells.spice", kit.cell_netlist(form, cell))
    environ = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
                   SIGNOFF_DIR=str(run_folder), SIGNOFF_VDD=f"{vdd:g}", SIGNOFF_TEMP=f"{temp:g}",
                   SIGNOFF_CORNER=predict.CORNER)
    command = [sys.executable, str(BENCH), "--predict", str(path), "--eta", f"{locked_eta(form):g}"]
    if jobs:
        command += ["--jobs", str(jobs)]
    result = subprocess.run(command, capture_output=True, text=True, env=environ, check=False)
    (folder / "bench.log").write_text(result.stdout + result.stderr)
    figures = figures_of(result.stdout)
    if result.returncode != 0 or not figures:
        raise LeftOutError(f"{path}: the bench exited {result.returncode} with {len(figures)} figures; "
                           f"see {folder / 'bench.log'}")
    return form, cell, figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m surge.left_out", description=__doc__.splitlines()[0])
    parser.add_argument("--predict", default="build/predict", help="prediction folder (default: build/predict)")
    parser.add_argument("--out", default="build/predict_left_out", help="run folders and figures")
    parser.add_argument("--jobs", type=int, default=None, help="bench workers (default: the bench's own)")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    summary = {}
    status = 0
    for kind, path in side_files(arguments.predict):
        folder = out / kind / path.parent.parent.name / path.name.removesuffix(".predict.json")
        try:
            form, cell, figures = play(path, folder, arguments.jobs)
        except (LeftOutError, predict.PredictError, kit.KitError, OSError) as error:
            print(f"failed: {error}")
            status = 1
            continue
        summary.setdefault(kind, {})[f"{form}/{cell}"] = {"figures": figures,
                                                          "playback": str(folder / "run" / PLAYBACK)}
        shown = ", ".join(f"{name} {value:g}" for name, value in figures.items())
        print(f"{kind}: {form} {cell}: {shown}")
    write_atomic(out / "figures.json", json.dumps(summary, indent=1) + "\n")
    count = sum(len(files) for files in summary.values())
    print(f"side files: {count} played back on our own netlists, {out / 'figures.json'}")
    return status


if __name__ == "__main__":
    sys.exit(main())
