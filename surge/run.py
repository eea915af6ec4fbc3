"""The main job: capacitance, integration limit, curves and model files."""

import json
import os
import sys
from dataclasses import asdict
from pathlib import Path

from surge import capacitance, kit, liberty_read, logic, model_file, nrc, spice
from surge.model_file import sha256_of
from surge.pool import Cache, Pool

CORNER = "tt"
LOAD_MULTIPLES = (1, 4)
LIMIT_CELL = "inv_1"
LIMIT_FORM = "hd"
SUPPLY_PORTS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
RESULT_FIELDS = {"capacitance": ("pins",), "limit": ("widths", "delta_max"), "curves": ("curves", "trials")}


class Study:
    """Kit facts shared by every job of one run."""

    def __init__(self, build, workers):
        self.build = Path(build)
        self.models = kit.model_section(CORNER)
        root = kit.pdk_root()
        self.model_shas = {
            "$PDK_ROOT/" + str(Path(path).relative_to(root)): sha256_of(path) for path in kit.model_files(CORNER)
        }
        self.netlist_shas = {}
        for form in kit.FORMS:
            path = kit.form_info(form).netlist
            self.netlist_shas[form] = sha256_of(path)
        self.cache = Cache(self.build / "cache", {"models": self.model_shas, "ngspice": spice.version()})
        self.pool = Pool(self.build / "run", workers)

    def deck_context(self, form, cell):
        info = kit.form_info(form)
        full = kit.cell_name(info.library, cell)
        netlist = kit.cell_netlist(form, cell)
        pins = liberty_read.cell_pins(info.library, cell)
        inputs = [pin for pin, data in pins.items() if data["direction"] == "input"]
        outputs = [pin for pin, data in pins.items() if data["direction"] == "output"]
        if len(outputs) != 1:
            raise kit.KitError(f"{full}: expected one output pin, found {outputs}")
        nodes = []
        for port in kit.subckt_ports(netlist):
            if port in SUPPLY_PORTS:
                nodes.append(SUPPLY_PORTS[port])
            elif port in inputs:
                nodes.append(port.lower())
            elif port == outputs[0]:
                nodes.append("out")
            else:
                raise kit.KitError(f"{full}: port {port} is neither a supply nor a Liberty pin")
        vdd, temp = kit.operating_point(info.library, CORNER)
        return {
            "cell": full,
            "form": form,
            "models": self.models,
            "temp": temp,
            "vdd": vdd,
            "netlist": netlist,
            "inputs": inputs,
            "ports": nodes,
            "load": 1e-15,
            "three_state": pins[outputs[0]]["three_state"],
        }

    def key(self, kind, context, job):
        deck = json.dumps(context, sort_keys=True)
        return self.cache.key(deck, dict(job, kind=kind, netlist=self.netlist_shas[context["form"]]))

    def cached(self, folder, kind, context, job, work):
        """A job's result from the cache, or from work(folder); hits are marked cached."""
        key = self.key(kind, context, job)
        hit = self.cache.get(key, RESULT_FIELDS.get(kind, ()))
        if hit is not None:
            return dict(hit, cached=True)
        result = work(folder)
        if result.get("failed"):
            return result
        self.cache.put(key, result)
        return result


# capacitance of every pin of the study cells

def pin_levels(library, cell, inputs):
    """Side levels for each pin's capacitance: its first sensitising vector, else all low."""
    vectors = logic.sensitisation(library, cell)
    levels = []
    for pin in inputs:
        side = next((dict(vector.side) for vector in vectors if vector.pin == pin), {})
        levels.append((pin, side))
    return levels


def capacitance_job(study, folder, form, cell):
    context = study.deck_context(form, cell)
    library = kit.form_info(form).library
    levels = pin_levels(library, cell, context["inputs"])

    def work(folder):
        vdd = context["vdd"]
        return {"pins": capacitance.measure(folder, context, vdd, levels)}

    return study.cached(folder, "capacitance", context, {"levels": levels}, work)


# integration limit

def integration_limit(widths):
    """Δmax: the larger critical width of the two steady states."""
    if set(widths) != {"high", "low"}:
        raise ValueError(f"need both steady states, got {sorted(widths)}")
    return max(widths["high"], widths["low"])


def largest_capacitance(capacitances):
    """The largest input capacitance of any pin of any cell in any form."""
    values = [value for pins in capacitances.values() for value in pins.values()]
    if not values:
        raise ValueError("no pin capacitance measured")
    return max(values)


def limit_load(capacitances):
    """The largest load of the study, at which Δmax is measured."""
    return max(LOAD_MULTIPLES) * largest_capacitance(capacitances)


def limit_job(study, folder, load):
    context = study.deck_context(LIMIT_FORM, LIMIT_CELL)
    library = kit.form_info(LIMIT_FORM).library

    def work(folder):
        widths = {}
        bench = nrc.CellBench(folder, context, context["vdd"], nrc.ETA, log_name="limit.log")
        try:
            for spec in curve_specs(library, LIMIT_CELL, {"A": 1.0}, multiples=(1,)):
                spec.load = load
                spec.load_multiple = 0
                try:
                    width, _ = bench.critical_width(spec)
                except nrc.CurveFailed as error:
                    return {"failed": f"{spec.label}: {error}"}
                widths[spec.state] = width
        finally:
            bench.close()
        return {"widths": widths, "delta_max": integration_limit(widths)}

    return study.cached(folder, "limit", context, {"load": load, "eta": nrc.ETA}, work)


# curves

def curve_specs(library, cell, capacitances, multiples=LOAD_MULTIPLES):
    specs = []
    for curve in logic.curves(library, cell):
        for multiple in multiples:
            specs.append(nrc.CurveSpec(
                pin=curve.pin,
                side=dict(curve.side),
                state=curve.state,
                rest=curve.rest,
                load_multiple=multiple,
                load=multiple * capacitances[curve.pin],
            ))
    return specs


def curves_job(study, folder, form, cell, capacitances, delta_max):
    context = study.deck_context(form, cell)
    library = kit.form_info(form).library
    specs = curve_specs(library, cell, capacitances)

    def work(folder):
        bench = nrc.CellBench(folder, context, context["vdd"], nrc.ETA, log_name=f"{form}_{cell}.log")
        try:
            curves = [bench.curve(spec, delta_max) for spec in specs]
        finally:
            bench.close()
        records = [model_file.curve_record(curve) for curve in curves]
        result = {"curves": records, "trials": sum(c.trials for c in curves)}
        if any(record["status"] != "ok" for record in records):
            result["failed"] = "; ".join(
                f"{spec.label}: {record['reason']}" for spec, record in zip(specs, records) if record["status"] != "ok"
            )
        return result

    job = {"specs": [asdict(spec) for spec in specs], "delta_max": delta_max, "eta": nrc.ETA}
    return study.cached(folder, "curves", context, job, work)


# progress and failures

def failure(result):
    """The reason a job failed, or None."""
    if isinstance(result, Exception):
        return f"{type(result).__name__}: {result}"
    return result.get("failed")


def counter(stream, total, describe):
    """A pool callback that prints one numbered line per finished job."""
    count = 0

    def done(job, result):
        nonlocal count
        count += 1
        print(f"[{count}/{total}] {describe(job, result)}", file=stream, flush=True)

    return done


def cached_mark(result):
    return " (cached)" if isinstance(result, dict) and result.get("cached") else ""


def describe_capacitance(job, result):
    form, cell = job
    if isinstance(result, Exception):
        return f"capacitance {form} {cell}: failed: {failure(result)}"
    pins = ", ".join(f"{pin} {data['capacitance'] * 1e15:.3f} fF" for pin, data in result["pins"].items())
    return f"capacitance {form} {cell}: {pins}{cached_mark(result)}"


def describe_limit(load, result):
    head = f"integration limit, {LIMIT_FORM} {LIMIT_CELL} at {load * 1e15:.2f} fF"
    reason = failure(result)
    if reason:
        return f"{head}: failed: {reason}"
    widths = ", ".join(f"{state} {width * 1e12:.2f} ps" for state, width in sorted(result["widths"].items()))
    return f"{head}: delta_max {result['delta_max'] * 1e12:.2f} ps ({widths}){cached_mark(result)}"


def describe_curves(job, result):
    form, cell = job
    if isinstance(result, Exception):
        return f"{form} {cell}: failed: {failure(result)}"
    records = result["curves"]
    good = [record for record in records if record["status"] == "ok"]
    text = f"{form} {cell}: {len(good)} of {len(records)} curves"
    psis = [record["psi"] for record in good]
    if psis:
        text += f", psi {min(psis) * 1e12:.1f} to {max(psis) * 1e12:.1f} V*ps"
    return text + f", {result['trials']} trials{cached_mark(result)}"


def drop_stale(path, out):
    """Remove a model file left by an earlier run, so that nothing judges it as this run's."""
    if path.exists():
        path.unlink()
        print(f"removed the model file of an earlier run, {path}", file=out)


def run(forms, cells, build="build", models_root=None, workers=None, out=None, progress=None):
    """Measure and write the model files; returns the exit status."""
    out = out or sys.stdout
    progress = progress or sys.stderr
    workers = workers or len(os.sched_getaffinity(0)) or 1
    study = Study(build, workers)
    models_root = Path(models_root or Path(build) / "models")
    jobs = [(form, cell) for form in forms for cell in cells]
    paths = {job: model_file.model_path(models_root, CORNER, *job) for job in jobs}

    def fail_every_cell(reason):
        for form, cell in jobs:
            print(f"failed: {form} {cell}: {reason}", file=out)
            drop_stale(paths[(form, cell)], out)
        return 1

    findings = kit.twin_check(kit.STUDY_CELLS)
    for finding in findings:
        print(f"finding: {finding.cell} is missing in {finding.library} ({finding.what})", file=out)
    present = [cell for cell in kit.STUDY_CELLS if not any(f.cell == cell for f in findings)]

    # capacitance of every pin, every form
    cap_jobs = [(form, cell) for form in kit.FORMS for cell in present]
    results = study.pool.map(
        lambda folder, job: capacitance_job(study, folder, *job), cap_jobs,
        done=counter(progress, len(cap_jobs), describe_capacitance),
    )
    capacitances = {}
    missing = []
    for (form, cell), result in zip(cap_jobs, results):
        if isinstance(result, Exception):
            print(f"failed: capacitance {form} {cell}: {failure(result)}", file=out)
            missing.append(f"{form} {cell}")
            continue
        capacitances[(form, cell)] = {pin: data["capacitance"] for pin, data in result["pins"].items()}
        for pin, data in result["pins"].items():
            print(f"capacitance {form} {cell} {pin} = {data['capacitance'] * 1e15:.3f} fF", file=out)

    # integration limit, which needs every pin's capacitance
    if missing:
        print(f"error: integration limit: no capacitance of {', '.join(missing)}", file=out)
        return fail_every_cell("no integration limit")
    load = limit_load(capacitances)
    limit = study.pool.map(
        lambda folder, load: limit_job(study, folder, load), [load],
        done=counter(progress, 1, describe_limit),
    )[0]
    reason = failure(limit)
    if reason:
        print(f"error: integration limit: {reason}", file=out)
        return fail_every_cell("no integration limit")
    delta_max = limit["delta_max"]
    print(f"delta_max = {delta_max * 1e12:.2f} ps (hd {LIMIT_CELL} at {load * 1e15:.2f} fF)", file=out)

    # curves
    results = study.pool.map(
        lambda folder, job: curves_job(study, folder, job[0], job[1], capacitances[job], delta_max), jobs,
        done=counter(progress, len(jobs), describe_curves),
    )
    status = 0
    for (form, cell), result in zip(jobs, results):
        path = paths[(form, cell)]
        if isinstance(result, Exception):
            print(f"failed: {form} {cell}: {failure(result)}", file=out)
            drop_stale(path, out)
            status = 1
            continue
        info = kit.form_info(form)
        vdd, temp = kit.operating_point(info.library, CORNER)
        head = model_file.header(
            info.library, form, kit.cell_name(info.library, cell), CORNER, vdd, temp, nrc.ETA, delta_max,
            study.netlist_shas[form], study.model_shas,
        )
        model_file.write(path, {"header": head, "curves": result["curves"]})
        good = sum(record["status"] == "ok" for record in result["curves"])
        print(f"{form} {cell}: {good} of {len(result['curves'])} curves, {path}", file=out)
        for record in result["curves"]:
            if record["status"] != "ok":
                print(f"failed: {form} {cell} {record['pin']} {record['state']} x{record['load_multiple']}: "
                      f"{record['reason']}", file=out)
                status = 1
    return status
