"""Δmax against a width bisection of our own, in ngspice's control language."""

import re
import subprocess

import pytest

from surge import kit, run

VDD = 1.8
TEMPERATURE = 25
ETA = 0.25

# Every vector is made before the first tran, so that it lives in the const plot and
# survives destroy all. A flip is read from the output's extreme, and the pulse is the
# method's symmetric trapezoid (edges of a quarter width, flat top of three quarters). The window runs 4 ns past the
# trailing edge, longer than the product's five time constants (3.6 ns at most here), and
# the step is a fiftieth of the width.
TRIAL = """let edge = width / 4
let flat = 0.75 * width
let stop = 1.25 * width + 4e-9
let step = width / 50
alter @vin[pulse] = [ {rest} {peak} $&edge $&edge $&edge $&flat 1 ]
tran $&step $&stop 0 $&step
let flips = {extreme}(v(y)) {compare} {threshold}
destroy all
"""

BISECTION = """* inv_1 full-height width bisection, {state} output
.include models.inc
.include inv_1.sp
.temp {temperature}
vdd vdd 0 {vdd}
vin a 0 pulse({rest} {rest} 1n 1p 1p 1p 1)
xinv a 0 0 vdd vdd y sky130_fd_sc_hd__inv_1
cy y 0 {load}
.control
let low = 50e-12
let high = 2e-9
let count = 0
let flips = 0
let low_flips = 0
let high_flips = 0
let width = low
{trial}let low_flips = flips
let width = high
{trial}let high_flips = flips
while high - low > 0.05e-12
let width = (low + high) / 2
{trial}if flips
let high = width
else
let low = width
end
let count = count + 1
end
print low_flips high_flips low high count
.endc
.end
"""


def start_bisection(folder, state, load):
    folder.mkdir()
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "models.inc").write_text("\n".join(kit.model_section("tt")) + "\n")
    (folder / "inv_1.sp").write_text(kit.cell_netlist("hd", "inv_1"))
    high = state == "high"
    levels = {"rest": 0 if high else VDD, "peak": VDD if high else 0}
    trial = TRIAL.format(**levels, extreme="vecmin" if high else "vecmax", compare="le" if high else "ge",
                         threshold=VDD * (1 - ETA) if high else VDD * ETA)
    (folder / "bisection.sp").write_text(BISECTION.format(
        **levels, state=state, temperature=TEMPERATURE, vdd=VDD, load=f"{load:.6e}", trial=trial))
    return subprocess.Popen(["ngspice", "-b", "bisection.sp"], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)


def critical_width(process):
    output, _ = process.communicate()
    values = dict(re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE))
    assert process.returncode == 0 and len(values) == 5, output
    assert float(values["low_flips"]) == 0 and float(values["high_flips"]) == 1
    assert float(values["high"]) - float(values["low"]) <= 0.1e-12
    return float(values["high"])


def test_delta_max_against_a_bisection_of_our_own(tmp_path):
    study = run.Study(tmp_path / "build", 2)
    # Only the inv_8 pins are measured, to keep the test short. In the capacitances that
    # surge run prints they are about four times any other pin, so the load is the run's own.
    jobs = [(form, "inv_8") for form in kit.FORMS]
    results = study.pool.map(lambda folder, job: run.capacitance_job(study, folder, *job), jobs)
    capacitances = {job: {pin: data["capacitance"] for pin, data in result["pins"].items()}
                    for job, result in zip(jobs, results)}
    load = 4 * max(value for pins in capacitances.values() for value in pins.values())
    assert run.limit_load(capacitances) == load

    bisections = [start_bisection(tmp_path / state, state, load) for state in ("high", "low")]
    ours = max(critical_width(process) for process in bisections)
    product = {state: run.limit_job(study, tmp_path / f"limit_{state}", run.limit_load(capacitances), state)
               for state in run.LIMIT_STATES}
    assert not any("failed" in result for result in product.values()), product
    delta_max = run.integration_limit({state: result["width"] for state, result in product.items()})
    print(f"delta_max: product {delta_max * 1e12:.2f} ps, own bisection {ours * 1e12:.2f} ps")
    assert delta_max == pytest.approx(ours, rel=0.01, abs=0)
