"""The main job: capacitance, integration limit, curves and model files."""

import json
import os
import sys
import threading
import time
from collections import Counter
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
LIMIT_STATES = ("high", "low")
RESULT_FIELDS = {"capacitance": ("pins",), "limit": ("width",), "curve": ("curve", "trials")}


class Interrupted(KeyboardInterrupt):
    """A run stopped by SIGINT; its text says what the cache kept."""


def kit_sha(path):
    try:
        return sha256_of(path)
    except OSError as error:
        raise kit.KitError(f"cannot read {path}: {error.strerror}; check the kit under PDK_ROOT") from None


class Study:
    """Kit facts shared by every job of one run."""

    _kept_lock = threading.Lock()

    def __init__(self, build, workers):
        self.build = Path(build)
        self.models = kit.model_section(CORNER)
        root = kit.pdk_root()
        self.model_shas = {
            "$PDK_ROOT/" + str(Path(path).relative_to(root)): kit_sha(path) for path in kit.model_files(CORNER)
        }
        self.netlist_shas = {}
        for form in kit.FORMS:
            path = kit.form_info(form).netlist
            self.netlist_shas[form] = kit_sha(path)
        self.cache = Cache(self.build / "cache", {"models": self.model_shas, "ngspice": spice.version()})
        self.pool = Pool(self.build / "run", workers)
        # results of this run that stand in the cache, by kind, for the interrupt's summary
        self.kept = Counter()

    def keep(self, kind):
        with self._kept_lock:
            self.kept[kind] += 1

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
        vdd, temp = liberty_read.operating_point(info.library, CORNER)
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
            self.keep(kind)
            return dict(hit, cached=True)
        result = work(folder)
        if result.get("failed"):
            return result
        self.cache.put(key, result)
        self.keep(kind)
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
    if set(widths) != set(LIMIT_STATES):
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


def limit_spec(load, state):
    library = kit.form_info(LIMIT_FORM).library
    for spec in curve_specs(library, LIMIT_CELL, {"A": 1.0}, multiples=(1,)):
        if spec.state == state:
            spec.load = load
            spec.load_multiple = 0
            return spec
    raise ValueError(f"{LIMIT_FORM} {LIMIT_CELL} has no curve with its output {state}")


def limit_job(study, folder, load, state):
    """Full-height critical width of the limit cell in one steady state."""
    context = study.deck_context(LIMIT_FORM, LIMIT_CELL)
    spec = limit_spec(load, state)

    def work(folder):
        bench = nrc.CellBench(folder, context, context["vdd"], nrc.ETA, log_name=f"limit_{state}.log")
        try:
            width, _ = bench.critical_width(spec)
        except nrc.CurveFailed as error:
            return {"failed": f"{spec.label}: {error}"}
        finally:
            bench.close()
        return {"width": width}

    return study.cached(folder, "limit", context, {"spec": asdict(spec), "eta": nrc.ETA}, work)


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


def curve_job(study, folder, form, cell, spec, delta_max, reach=None):
    """One curve in its own ngspice process; the result holds its model file record.

    A curve measured past its usual end (reach) is another cache entry.
    """
    context = study.deck_context(form, cell)

    def work(folder):
        bench = nrc.CellBench(folder, context, context["vdd"], nrc.ETA, log_name=f"{form}_{cell}_{spec.label}.log")
        try:
            curve = bench.curve(spec, delta_max, reach)
        finally:
            bench.close()
        result = {"curve": model_file.curve_record(curve), "trials": curve.trials}
        if curve.status != "ok":
            result["failed"] = curve.reason
        return result

    job = {"spec": asdict(spec), "delta_max": delta_max, "eta": nrc.ETA}
    if reach is not None:
        job["reach"] = reach
    return study.cached(folder, "curve", context, job, work)


def failed_record(spec, reason):
    return model_file.curve_record(nrc.Curve(spec, status="failed", reason=reason))


def job_order(specs):
    """Curve jobs as (form, cell, index), the cells with the most curves first.

    Jobs start in this order, so the run ends on the few curves of the small
    cells and the workers run out of work at about the same time.
    """
    cells = sorted(specs, key=lambda job: -len(specs[job]))
    return [(form, cell, index) for form, cell in cells for index in range(len(specs[(form, cell)]))]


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


def limit_describer(load):
    def describe(state, result):
        head = f"integration limit, {LIMIT_FORM} {LIMIT_CELL} at {load * 1e15:.2f} fF, output {state}"
        reason = failure(result)
        if reason:
            return f"{head}: failed: {reason}"
        return f"{head}: delta_c {result['width'] * 1e12:.2f} ps{cached_mark(result)}"

    return describe


def describe_curve(job, result):
    form, cell, spec = job
    head = f"{form} {cell} {spec.label}"
    reason = failure(result)
    if reason:
        return f"{head}: failed: {reason}{cached_mark(result)}"
    record = result["curve"]
    return (f"{head}: delta_c {record['delta_c'] * 1e12:.2f} ps, psi {record['psi'] * 1e12:.1f} V*ps, "
            f"{result['trials']} trials{cached_mark(result)}")


def drop_stale(path, out):
    """Remove a model file left by an earlier run, so that nothing judges it as this run's."""
    if path.exists():
        path.unlink()
        print(f"removed the model file of an earlier run, {path}", file=out)


# run time

CPU_FIELDS = ("user", "system", "children_user", "children_system")


def run_time(start, end, wall):
    """Wall and CPU seconds and their ratio, from two os.times() readings and the wall clock.

    CPU counts the process and every child it has waited for, which is where
    the ngspice runs show up.
    """
    cpu = sum(getattr(end, name) - getattr(start, name) for name in CPU_FIELDS)
    if not wall > 0:
        raise ValueError(f"wall time {wall!r} s is not positive")
    if not cpu >= 0:
        raise ValueError(f"CPU time {cpu!r} s is negative, the readings are swapped or garbled")
    return wall, cpu, cpu / wall


def time_line(start, end, wall, workers, curves, cached):
    wall, cpu, ratio = run_time(start, end, wall)
    return (f"time: wall {wall:.1f} s, cpu {cpu:.1f} s, cpu/wall {ratio:.2f} on {workers} workers, "
            f"{curves} curves ({cached} cached)")


# interrupt

def interrupted_line(command, kept, total, unit, cache):
    """What an interrupted run kept, in one line; total is None before the jobs are listed."""
    if total is None:
        return f"{command} interrupted before its {unit} started, so no {unit} are kept; run the same command again"
    return (f"{command} interrupted: {kept} of {total} {unit} are kept in {cache}, "
            f"so the same command measures only the rest")


class NoLimit(Exception):
    """Δmax could not be measured; the lines that say why are printed already."""


def capacitance_results(study, jobs, out, progress):
    """Pin capacitances of (form, cell) jobs, and the jobs that failed."""
    results = study.pool.map(
        lambda folder, job: capacitance_job(study, folder, *job), jobs,
        done=counter(progress, len(jobs), describe_capacitance),
    )
    capacitances, missing = {}, []
    for (form, cell), result in zip(jobs, results):
        if isinstance(result, Exception):
            print(f"failed: capacitance {form} {cell}: {failure(result)}", file=out)
            missing.append(f"{form} {cell}")
            continue
        capacitances[(form, cell)] = {pin: data["capacitance"] for pin, data in result["pins"].items()}
        for pin, data in result["pins"].items():
            print(f"capacitance {form} {cell} {pin} = {data['capacitance'] * 1e15:.3f} fF", file=out)
    return capacitances, missing


def integration_limit_of(study, findings, out, progress):
    """(capacitances, Δmax): every pin of every study cell in every form, then the limit at the largest load."""
    present = [cell for cell in kit.STUDY_CELLS if not any(f.cell == cell for f in findings)]
    cap_jobs = [(form, cell) for form in kit.FORMS for cell in present]
    capacitances, missing = capacitance_results(study, cap_jobs, out, progress)

    # the limit needs every pin's capacitance
    if missing:
        print(f"error: integration limit: no capacitance of {', '.join(missing)}", file=out)
        raise NoLimit
    load = limit_load(capacitances)
    results = study.pool.map(
        lambda folder, state: limit_job(study, folder, load, state), LIMIT_STATES,
        done=counter(progress, len(LIMIT_STATES), limit_describer(load)),
    )
    reasons = [f"{state}: {failure(result)}" for state, result in zip(LIMIT_STATES, results) if failure(result)]
    if reasons:
        print(f"error: integration limit: {'; '.join(reasons)}", file=out)
        raise NoLimit
    delta_max = integration_limit({state: result["width"] for state, result in zip(LIMIT_STATES, results)})
    print(f"delta_max = {delta_max * 1e12:.2f} ps (hd {LIMIT_CELL} at {load * 1e15:.2f} fF)", file=out)
    return capacitances, delta_max


# main job

def timed(command, work, build, workers, out, progress):
    """work(workers, out, progress, tally), then the run time; the exit status.

    SIGINT ends it with Interrupted, whose text counts the curves kept.
    """
    out = out or sys.stdout
    progress = progress or sys.stderr
    workers = workers or len(os.sched_getaffinity(0)) or 1
    start, clock = os.times(), time.monotonic()
    tally = {"curves": None, "cached": 0, "kept": Counter()}
    try:
        status = work(workers, out, progress, tally)
    except KeyboardInterrupt:
        line = interrupted_line(command, tally["kept"]["curve"], tally["curves"], "curves", Path(build) / "cache")
        raise Interrupted(line) from None
    wall = time.monotonic() - clock
    print(time_line(start, os.times(), wall, workers, tally["curves"] or 0, tally["cached"]), file=out)
    return status


def run(forms, cells, build="build", models_root=None, workers=None, out=None, progress=None):
    """Measure and write the model files, then print the run time; returns the exit status."""
    def work(workers, out, progress, tally):
        return measure(forms, cells, build, models_root, workers, out, progress, tally)

    return timed("surge run", work, build, workers, out, progress)


def measure(forms, cells, build, models_root, workers, out, progress, tally):
    study = Study(build, workers)
    tally["kept"] = study.kept
    models_root = Path(models_root or Path(build) / "models")
    jobs = [(form, cell) for form in forms for cell in cells]
    paths = {job: model_file.model_path(models_root, CORNER, *job) for job in jobs}

    def fail_every_cell(reason):
        for form, cell in jobs:
            print(f"failed: {form} {cell}: {reason}", file=out)
            drop_stale(paths[(form, cell)], out)
        return 1

    findings = liberty_read.twin_check(kit.STUDY_CELLS)
    for finding in findings:
        print(f"finding: {finding.cell} is missing in {finding.library} ({finding.what})", file=out)
    try:
        capacitances, delta_max = integration_limit_of(study, findings, out, progress)
    except NoLimit:
        return fail_every_cell("no integration limit")

    # curves, one job each
    status = 0
    specs = {}
    for form, cell in jobs:
        try:
            specs[(form, cell)] = curve_specs(kit.form_info(form).library, cell, capacitances[(form, cell)])
        except Exception as error:
            print(f"failed: {form} {cell}: no curves: {failure(error)}", file=out)
            drop_stale(paths[(form, cell)], out)
            status = 1
    order = job_order(specs)
    curve_jobs = [(form, cell, specs[(form, cell)][index]) for form, cell, index in order]
    tally["curves"] = len(curve_jobs)
    results = study.pool.map(
        lambda folder, job: curve_job(study, folder, *job, delta_max), curve_jobs,
        done=counter(progress, len(curve_jobs), describe_curve),
    )
    tally["cached"] = sum(bool(cached_mark(result)) for result in results)
    records = {}
    for slot, (form, cell, spec), result in zip(order, curve_jobs, results):
        records[slot] = failed_record(spec, failure(result)) if isinstance(result, Exception) else result["curve"]

    # model files, curves in their spec order
    for form, cell in jobs:
        if (form, cell) not in specs:
            continue
        path = paths[(form, cell)]
        curves = [records[(form, cell, index)] for index in range(len(specs[(form, cell)]))]
        info = kit.form_info(form)
        vdd, temp = liberty_read.operating_point(info.library, CORNER)
        head = model_file.header(
            info.library, form, kit.cell_name(info.library, cell), CORNER, vdd, temp, nrc.ETA, delta_max,
            study.netlist_shas[form], study.model_shas,
        )
        model_file.write(path, {"header": head, "curves": curves})
        good = sum(record["status"] == "ok" for record in curves)
        print(f"{form} {cell}: {good} of {len(curves)} curves, {path}", file=out)
        for spec, record in zip(specs[(form, cell)], curves):
            if record["status"] != "ok":
                print(f"failed: {form} {cell} {spec.label}: {record['reason']}", file=out)
                status = 1
    return status
