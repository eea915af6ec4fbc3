"""NRC model files: one JSON file per cell, corner and netlist form."""

import hashlib
import json
from pathlib import Path

from surge import __version__, interpolate, nrc
from surge.files import write_atomic

FORMAT = "surge-nrc 1"

PULSE = {
    "shape": "symmetric trapezoid from an ideal source",
    "width": "at half height",
    "delay_per_width": 0.25,
    "edge_per_width": 0.25,
    "flat_per_width": 0.75,
}

WINDOW = {
    "end": "end of the trailing edge plus time_constants output time constants",
    "time_constants": 5,
    "max_step_per_width": nrc.MAX_STEP_PER_WIDTH,
}

CURVE_FIELDS = (
    "pin", "side", "state", "rest", "direction", "load", "load_multiple",
    "vmin", "noise_margin", "tau", "delta_c", "widths", "heights", "psi", "status", "reason",
)


class ModelError(Exception):
    """A model file that is missing a field or holds garbled values."""


def sha256_of(path):
    digest = hashlib.sha256()
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def model_path(root, corner, form, cell):
    return Path(root) / corner / form / f"{cell}.nrc.json"


def header(library, form, cell, corner, vdd, temperature, eta, delta_max, netlist_sha, model_shas):
    return {
        "format": FORMAT,
        "generator": "surge run, surge/model_file.py; generated, do not edit",
        "surge_version": __version__,
        "library": library,
        "form": form,
        "cell": cell,
        "corner": corner,
        "vdd": vdd,
        "temperature": temperature,
        "eta": eta,
        "pulse": PULSE,
        "window": WINDOW,
        "delta_max": delta_max,
        "units": {"time": "s", "voltage": "V", "capacitance": "F", "psi": "V*s"},
        "sha256": {"netlist": netlist_sha, "models": model_shas},
    }


def curve_record(curve):
    spec = curve.spec
    return {
        "pin": spec.pin,
        "side": dict(sorted(spec.side.items())),
        "state": spec.state,
        "rest": spec.rest,
        "direction": spec.direction,
        "load": spec.load,
        "load_multiple": spec.load_multiple,
        "vmin": curve.vmin,
        "noise_margin": curve.noise_margin,
        "tau": curve.tau,
        "delta_c": curve.delta_c,
        "widths": curve.widths,
        "heights": curve.heights,
        "psi": curve.psi,
        "status": curve.status,
        "reason": curve.reason,
    }


def write(path, model):
    return write_atomic(path, json.dumps(model, indent=1) + "\n")


def load(path):
    """Read a model file and check every field that playback needs."""
    path = Path(path)
    if not path.exists():
        raise ModelError(f"no model file {path}")
    try:
        model = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error})") from error
    for key in ("header", "curves"):
        if key not in model:
            raise ModelError(f"{path}: no {key}")
    head = model["header"]
    if head.get("format") != FORMAT:
        raise ModelError(f"{path}: format {head.get('format')!r}, expected {FORMAT!r}")
    for key in ("vdd", "eta", "delta_max", "cell", "form"):
        if key not in head:
            raise ModelError(f"{path}: header has no {key}")
    for index, curve in enumerate(model["curves"]):
        missing = [key for key in CURVE_FIELDS if key not in curve]
        if missing:
            raise ModelError(f"{path}: curve {index} has no " + ", ".join(missing))
        if curve["status"] == "ok":
            try:
                interpolate.curve_function(curve["widths"], curve["heights"])
            except ValueError as error:
                raise ModelError(f"{path}: curve {index}: {error}") from error
    return model

