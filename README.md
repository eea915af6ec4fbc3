# SURGE

SURGE measures noise rejection curves (NRCs) of sky130_fd_sc_hdll cells and
of their sky130_fd_sc_hd twins with ngspice, writes them as NRC model files
and plays the models back against the transistor netlists. An NRC gives, for
every input pulse width Δ (at half height), the smallest pulse height that
moves the cell output by a quarter of the supply. The method follows
"Parameter-Variation-Aware Analysis for Noise Robustness" (Mondal, Mohanram
and Massoud), Sections 2 to 4.

## Two commands

On a fresh machine of this kind, from the repository root:

| Command | What it does |
|---|---|
| `make run` | creates `.venv`, installs the package and runs the main job, `surge run`, `surge lib` and `surge predict`, on the kits here |
| `make check` | creates `.venv`, runs the unit tests, checks the tree against the study record, builds the CI sample, signs off the three CI configurations, runs the timed-path check and the timing histograms, judges the reports and prints the pending list |

`.ci/run` calls `make check`. The full study, every cell and library signed
off by the full configurations, runs outside CI as `make study` (see "The CI
sample and the full study" below). `surge run` measures the six study cells
(inv_8, nand3_1, a21oi_2, mux2i_1, xor2_1 and ebufn_2) in the three netlist
forms, 80 curves per form, and writes
`build/models/tt/<form>/<cell>.nrc.json`. `surge run --forms hd --cells inv_8`
restricts it, `surge run --sample signoff/sample.toml` measures what the
sample file names, and `surge twins` looks up the six study cells in both
libraries and names each pair. `surge query` reads one curve of a model file
(see "Reading a curve"). `surge lib` writes the timing Liberty of hd and hdll (see below),
and takes `--forms`, `--cells` and `--sample` the same way. `surge predict`
predicts shifted curves from base curves and writes
`build/predict/tt/<form>/<cell>.predict.json` (see "Predicting a shifted
curve"), and takes `--studies` beside the same options.

## What the machine must have

| Tool | Use |
|---|---|
| Python 3.11 with `venv` | the package; pip installs numpy, scipy, jinja2, liberty-parser, lark, sympy and pytest into `.venv` |
| ngspice 45 on PATH | every simulation, one thread a run (`set num_threads=1` in each run folder's `.spiceinit`) |
| `signoff` on PATH | the project's sign-off. Only a last line of `SIGNOFF PASS` is signed off |
| OpenSTA 3.1.0 (`sta`), Yosys 0.69 and `yosys-abc` on PATH | the unseen-point bench and the timed-path check |
| `$PDK_ROOT` | sky130A with sky130_fd_sc_hd and sky130_fd_pr, and sky130_fd_sc_hdll |

No Debian package is needed beyond what the machine ships. Every `make`
target checks for ngspice, signoff, OpenSTA, Yosys and yosys-abc first and
stops with an error when one is missing.

## Netlist forms

| Form | Netlist | Used for |
|---|---|---|
| hd | the kit's hd SPICE netlist, as shipped | hd models, Δmax |
| hd_cdl | the kit's hd CDL, converted by `surge.kit.convert_cdl` | the twin comparison |
| hdll | the kit's hdll CDL, converted the same way | hdll models, the twin comparison |

hdll ships no SPICE netlist, so its CDL is the plain netlist we use. The CDLs
give every device sa, sb and sd, which the hd SPICE netlist lacks, and that
alone moves the hd inv_8 Vmin from 766.9 mV (hd) to 819.1 mV (hd_cdl). The
twins are therefore compared in the same form, hd_cdl against hdll.

## How a curve is measured

Each curve is one job of the pool, with its own ngspice process and deck.
The process is started in pipe mode (`ngspice -p`) and driven from Python,
which sends the `alter`, `tran` and `print` commands of each trial. The requirements name batch mode.
We use pipe mode because the refinement rule needs PCHIP between trials, and
a failed trial must be seen and retried on its own. doc/design_review.rst
records the review of that change.

1. Every input pin of the six study cells gets its capacitance as charge over
   swing (50 ps ramp, output unloaded), in all three forms.
2. Δmax is the critical width at full height of the hd inv_1 at four times
   the largest of those capacitances, the larger of its two steady states.
3. For each curve the product checks that the output rests at the labelled
   rail and that the pin sensitises the output, then takes Vmin and the static
   noise margin from a 1 mV DC sweep and the output time constant from a step.
   The rest point is solved with a 1 µA test current drawn toward the other
   rail, so a floating output fails as a state mismatch instead of resting
   near a rail on leakage (the weakest driven hd output moved 8.4 mV, see
   `tests/cases/rest_pull/`). ebufn_2 is measured enabled, with TE_B held
   low, and a curve whose levels would disable Z is refused before any
   simulation.
4. Δc(VDD) is found by bisection on Δ at full height, 12 log-spaced widths
   follow up to max(Δmax, 4 Δc), and each height is a bisection to 0.5 mV.
   Geometric midpoints are kept where they differ from the PCHIP
   interpolant by more than 2 mV, up to 32 widths. Two pulses decide that
   first, one at the interpolant plus 2 mV, which must flip, and one at minus
   2 mV, which must hold. Only a midpoint that fails either is bisected. On
   the 36 hd curves of inv_8, nand3_1 and a21oi_2 this cut the trials from
   218 to 157 a curve, and the model files came out byte for byte the same.
5. ψ is the trapezoid of VDD − H up to Δmax.

The maximum time step of a trial is Δ/160, and the model header states it.
At the knees of the mux2i_1 S curves at 4x load (side A0=1 A1=0, output
low), which fall about 33 mV a picosecond, Δ/40 read critical heights 8 to
15 mV above Δ/640 and Δ/80 up to 2.6 mV. Δ/160 reads them within 1.03 mV,
and halving it moves none by more than 0.88 mV
(`tests/cases/knee_step/knee_step.txt`, which its script made with the NRC
bench's trials). With an empty cache, `surge run --forms hd --jobs 3` took
660 s of CPU at Δ/40 (commit b7a545e) and 1654 s at Δ/160.

`surge run` prints one numbered line per finished job on stderr, for example
`[17/240] hd nand3_1 A_B1C1_high_x1: delta_c 15.07 ps, psi 241.8 V*ps, 211 trials`,
and ends with its wall time, its CPU time (its own and that of the ngspice
processes) and their ratio, for example
`time: wall 480.6 s, cpu 941.4 s, cpu/wall 1.96 on 2 workers, 80 curves (0 cached)`.
The cells with the most curves are queued first. Each curve is cached in
`build/cache` as soon as it finishes, under the SHA-256 of the deck, the
curve, Δmax, η, the netlist, every model file, the ngspice version and the
package's source, so a run that is stopped part-way keeps every finished
curve. An unreadable cache entry is reported with its path and simulated
again. A failed curve is never cached and gets no value. It is written as a
failed record with its reason in its cell's model file, every other curve and
model file is still written, and the run exits 1. Without Δmax no curve is
measured, a model file left by an earlier run is removed, and the run exits 1.
An ngspice failure in the rest point, the DC sweep or the step response reads
"ngspice failed outside a trial", so it can never pass for a curve that does
not sensitise.

## Running surge

`surge run --help`, `surge lib --help` and `surge predict --help` list the
forms, cells and studies that each command takes, and the defaults: every
form, cell and study, `--build build`, and
`--jobs` equal to the cores available (at least 1). `surge --version` prints
the version, and `surge twins` prints each hd and hdll pair it found, for
example `twin: sky130_fd_sc_hd__inv_8 and sky130_fd_sc_hdll__inv_8`, then any
finding.

| Exit status | Meaning |
|---|---|
| 0 | every curve or table was measured and every file written |
| 1 | a curve or cell failed (its failed record and every other file are still written), or an output file could not be written |
| 2 | bad input found before any simulation: an unknown form or cell, a bad `--sample`, `--jobs` below 1, ngspice not on PATH, a `$PDK_ROOT` without sky130A and sky130_fd_sc_hdll side by side, a kit file that is missing or can't be read, or a build folder that another command holds |
| 130 | stopped by SIGINT |

Before any work, `surge run`, `surge lib` and `surge predict` check that ngspice is on PATH
and that `$PDK_ROOT` holds every kit file they read, and each message names
the file or folder and what to do. The hdll kit is needed even with
`--forms hd`, because the twin check reads it.

One command at a time works in a build folder. `surge run`, `surge lib` and `surge predict`
take an flock on `BUILD/surge.lock` before they write anything there, and
the file names the holder's pid, host, command line and start time. A second
command on the same folder stops at once with status 2 and names the holder
(wait until it ends, or pass another `--build`). The kernel drops an flock
when its process ends, however it ends, so a lock file left by a killed run
is taken over with a note that names the run that left it. `make study` runs
`surge run`, `surge lib` and `surge predict` one after the other, and each
takes the lock in turn.

Every model file, library record, Liberty, check record, cache entry and
report is written to a temporary file in the same folder and renamed into
place, so a full disk or a killed run leaves the previous file or none, never
a truncated one. A failed write ends the command with
`error: cannot write PATH: REASON` and status 1. Model files and libraries
are written only after the last simulation, so an interrupted run leaves the
earlier files as they were. A cell whose curves failed still gets a new
model file with the failed records, because keeping the earlier file would
pass its numbers off as this run's.

Ctrl-C (SIGINT) ends every ngspice process of the run and stops with status
130 and one line, for example `surge run interrupted: 37 of 240 curves are
kept in build/cache, so the same command measures only the rest`. Running the
same command again simulates only what is not in the cache (curves for
`surge run`, timing arcs for `surge lib`).

## Reading a curve

`surge query` answers from the model files without a simulation. It takes
the form, cell, pin, side vector (`--side B=1,C=1`), output state and load
multiple (`--load 4x`, default the smallest) of one curve. With `--width` in
ps it gives the critical height, with `--height` in mV the critical width,
and with neither the curve's Vmin, noise margin, Δc(VDD), ψ and Δmax. Where a
file holds several choices and one is left out, the command lists them. It
reads the committed `models/` unless `--models` names another folder, such as
`build/models`. At 40 ps, what glitch height flips hdll nand3_1 pin A, output
high?

```
$ surge query --form hdll --cell nand3_1 --pin A --state high --width 40
curve: hdll sky130_fd_sc_hdll__nand3_1 pin A, side B=1,C=1, output high, pin at 0 V with a rising pulse, load 1x (2.256 fF), models/tt/hdll/nand3_1.nrc.json
critical height at 40.00 ps: 1291.5 mV
PCHIP in (ln width, height) between 38.39 ps (1308.0 mV) and 49.67 ps (1214.0 mV)
```

Below Δc(VDD) it says that no pulse up to VDD flips the output, and beyond
the last width it gives only the DC bound, Vmin. doc/model_file.rst describes
every field of a model file and the answers at the ends of a curve.

## Predicting a shifted curve

`surge predict` predicts curves at another load or drive strength from
measured base curves with equations 8 to 11 of the paper, and writes
`build/predict/tt/<form>/<cell>.predict.json` for the hd and hdll forms
(doc/predict_file.rst describes every field). Both studies keep every
height and scale the widths (β1 = 1).

| Study | Base curves | Targets, checked by the bench | Calibration, never checked |
|---|---|---|---|
| load | every 1x curve of inv_1 and the six study cells | the same curve at 2x and 4x | a direct curve at 3x |
| drive | inv_1 at 10 fF, output high and low | inv_2, inv_4 and inv_8 at 10 fF and at their own 1x and 4x loads | inv_1 at 5 fF |

The width ratio of the calibration curve to the base curve at one height
gives C_d there by equations 9 and 10, and every base point is predicted with
the β2 of its own height. One C_d a curve, as the paper has it, left the
knee of the 4x curves 18 to 36 mV off, because the ratio moves with the
pulse height. The one-C_d form is still in every file (`paper`), and C_d by
charge over swing at the output is reported beside the fit. ψ of a predicted
curve is the trapezoidal rule over its points up to Δmax, which with one β2
is equation 11 with the upper limit carried along, β2·ψ_base(Δmax/β2). The
paper's closed form is reported for comparison.

signoff runs `benches/predict_playback.py` as bench `predict_<cell>` on its
own netlist of the target cell. For every predicted curve it puts the
target's load on the output, checks the rest state and sensitisation as the
NRC playback does, searches the critical height directly at a tenth of the
first predicted interval and at one and two thirds of every predicted
interval in ln Δ (starting 5 mV either side of the predicted height), with
the NRC playback's own time step, searches the critical width at heights halfway between the
predicted heights of the curve's first half, and integrates ψ from a direct
curve on an offset grid. The locked rows hold, per study, the curves checked
(`<study>_curves`), none skipped, the worst width error over the larger of
10 % and 2 ps (the one class bound that the requirements allow the scaling
predictions), the worst height error at 10 mV and the ψ error at 10 %. Every
checked point goes to `predict_playback.json` in the bench's run folder.

A study that misses on a cell is left out of that cell's file (the product
lists it in `surge.predict.LEFT_OUT`), its locked file
`signoff/spec/predict/<form>_<cell>_<study>.toml` is not included, and it
stands in `signoff/pending` as `surge:predict:<form>/<cell>/<study>` with its
measured error. `surge predict` writes it to `left_out/<cell>.predict.json`
beside the file, and writes every study in the one-C_d form to
`paper/<cell>.predict.json`. `python -m surge.left_out` plays both kinds back
with the same bench on our own netlists, so their errors stay measured in
every study run. The verdict checks that every locked file under
`signoff/spec/` is included by `signoff/hd.toml`, `signoff/hd_cdl.toml` or
`signoff/hdll.toml` or named by a pending row (`surge:nrc:<form>/<cell>`,
`surge:timing:<form>/<cell>`, `surge:predict:<form>/<cell>/<study>` or
`surge:montecarlo:<form>/<cell>`, with `*` allowed), that a row without a
wildcard names a file that exists and is not included and gives its measured
error, and it fails on any other name or an include of a missing file.

In the study run started 2026-12-21 06:00 UTC on commit ef9d1bc (its
tables are in `doc/prediction_tables.rst`), the load study passed on hd
inv_1, inv_8 and nand3_1 and on hdll inv_1, inv_8 and nand3_1, with a worst
height error of 9.69 mV (hd inv_1 and inv_8), a worst width error of 0.22 of
the bar and a worst ψ error of 0.84 %. It missed the 10 mV height bound a
tenth of the way into the first interval of a predicted curve, at its knee,
on hd a21oi_2 (15.31 mV), mux2i_1 (11.56 mV, a 2x curve) and ebufn_2
(12.50 mV), on hdll a21oi_2 (13.75 mV), mux2i_1 (10.31 mV) and ebufn_2
(11.25 mV), and on xor2_1 by far (138.75 and 130.31 mV). The drive study
missed on every inverter of both kits (42.81 and 31.88 mV on inv_2 and inv_4,
89.69 and 75.31 mV with a width error of 2.13 and 2.82 times the bar on
inv_8), where a target's load per unit width lies below the 5 fF
calibration. Those fourteen studies stand in `signoff/pending`. The paper's
one-C_d form missed the height bound in every study (22 to 295 mV), and its
closed form of ψ was up to 349 % off. A predicted curve costs half a
calibration curve in the load study and no simulation at its target, where
the bench spends a median of 323 to 327 trials on each direct check.

## How a timing table is measured

`surge lib` writes one timing Liberty per kit at tt,
`build/lib/tt/surge_<kit library>__tt_025C_1v80.lib`, from the hd SPICE
netlist and the hdll CDL, with twelve cells: the six study cells and inv_1,
inv_2, inv_4, buf_1, nand2_1 and nor2_1. Operating conditions, thresholds and
slew derating come from each shipped header, and each cell's area from the
kit's LEF. No value of a shipped table is read, only its indices.

| Quantity | Definition |
|---|---|
| input ramp | straight, its full swing lasting index_1 × derate × 100 / (upper − lower slew threshold) |
| cell_rise, cell_fall | input threshold to output threshold (50 % and 50 %) |
| rise_transition, fall_transition | time between the slew thresholds (20 % and 80 %), over slew_derate_from_library (1.0 hd, 0.75 hdll) |
| index_2 | total output net capacitance; a three-state Z gets an external capacitor of index − C_Z, because OpenSTA adds C_Z to the net |
| pin capacitance | charge over swing, rise and fall separately, side inputs sensitising the pin |
| C_Z | charge over swing of a source on Z with the driver off, the mean over every input vector that turns it off |

It runs one job per related pin and timing sense, each in one ngspice
process. A job holds every side vector of that sense, and at each point of a
table it simulates all of them and keeps the one with the largest delay,
together with its transition, because the tables carry no `when`. A pin
that drives the output in both senses (xor2_1 A and B, mux2i_1 S) gets one
positive_unate and one negative_unate group. The tables start from the
shipped grid. Each interval is then probed at a third of its ln slew span
and two thirds of its ln load span, and a midpoint is added where bilinear
interpolation misses the probe by more than 0.6 of the bar (5 % or 2 ps).
We stay off the interval centres because the unseen-point bench checks
exactly those. To pick the axis, the slew midpoint is simulated on both load
edges of a missed interval, and these points lie on grid loads, so they are
never a centre either.

The largest time step is 1/25 of the output's 20-80 % time, guessed from the
points already measured along the load in the neighbouring slew rows. The
input ramp is a PWL of 25 equal pieces, so its corners keep the step under
1/25 of the ramp while it lasts. A point whose output comes out more than
1.5 times faster than guessed runs again at the finer step. The window ends
5 ps after 1.2 times the guessed delay and edge past the input threshold,
and it doubles (four times at most) when the output has not crossed its last
slew threshold. At the corners of the hd inv_1 grid a ten times finer step
moved no delay or transition by more than 0.33 ps, 0.08 %
(`tests/cases/timing_step/step_check.py`).

ebufn_2 has its A to Z arc and the TE_B to Z three_state_enable and
three_state_disable arcs. An enabling edge starts Z at the rail opposite its
final level through a switch that opens before the edge. A disable arc is the
driver's turn-off. Z is held at half VDD by an ideal source, and the current
that the driver pushes into it is recorded. The delay runs from TE_B's input
threshold to the instant at which that current has fallen to half of its
value before the edge, and the transition is the time in which it falls from
the upper to the lower slew threshold of that value, over the derate. Neither
depends on the load, as in the kit's own disable tables, so one transient per
slew gives a whole row, at a 1 ps step (a ten times finer step moved no
delay by more than 0.03 ps). TE_B drives the pull-up's gate directly, so a
slow ramp turns the pull-up off before TE_B reaches its threshold, and such a
delay is negative (hd, Z driven high: −5.6 ps at a 53 ps slew). It is
written as measured. The header comment of the library states the
definition. `tests/test_timing_spice.py` checks the delay of hd ebufn_2 at
the 53 ps grid slew against a deck of our own in `tests/cases/disable_delay/`,
within 1 ps. A resistor from Z to the opposite rail with a 10 % move of Z was
used first and was dropped, because the resistor and the load set that
delay.

signoff's arcs check places each index of a three-state output on Z as the
external capacitor, so it reads our Z tables 13.5 % to 28.1 % fast in delay
(`tests/cases/three_state_trial/`). ebufn_2 is therefore left out of the
library that signoff reads, and `surge lib` also writes the three-state
library, `build/lib/tt/three_state/surge_<kit library>__tt_025C_1v80_three_state.lib`,
which holds all twelve cells. OpenSTA and Yosys read it and the timed-path
check maps both of its designs with it, and the bench `timing_ebufn_2` times ebufn_2
in it. A cell whose measurement fails is in neither file, is listed under
`left_out` in the JSON record with its error, and `surge lib` exits 1.

Some delays in our tables are negative, at the slowest ramps and lightest
loads. In hd nand2_1 the A to Y fall delay is −27.4 ps at a 1.5 ns ramp and
0.5 fF, where the kit gives +33.2 ps. The delay runs from the input's 50 %
crossing to the output's, and the input is a straight ramp. On a slow ramp
the cell switches as the input passes its switching point, well before the
input's 50 % crossing, and a light load lets the output follow at once, so
the output crosses its threshold first. The kit has such entries too (hdll
inv_8, −42.5 ps at 1.5 ns and 0.5 fF). They are written as measured, and the
timing report lists each one.

The committed `lib/tt/` holds the four libraries of the last `make study`,
which signoff's [[rebuilt]] check compares with each fresh build.

## Sign-off

`signoff/hd.toml`, `signoff/hd_cdl.toml` and `signoff/hdll.toml` are the full
configurations, and `signoff/ci/<form>.toml` sign off the CI sample. Both
include the locked limits and specification rows. signoff runs `benches/nrc_playback.py`
as bench `nrc_<cell>` against its own netlist of the cell and holds the seven
figures it prints to the locked rows. The bench is a second implementation
of the searches, which shares only the ngspice driver and the model file
reader with the product. It takes the pulse and window from the model
header, and every trial's maximum time step is its own Δ/160, which it never
reads from the file under test, so a file measured at a coarser step is
judged against it; halving it moved no knee height of
`tests/cases/knee_step/` by more than 0.88 mV. It searches the critical height
at a tenth and a third of the way into each curve's first interval, where the
curve is steepest, and at two later points. Its height searches start from a bracket of the model's
height ±5 mV, try both ends, and move a wrong end outward (10, 20, 40 and
80 mV, then the full bracket of Vmin − 20 mV to VDD + 50 mV), so every
figure still comes from trials on both sides of the answer. On the 80 hd
curves this took the bench from 244 to 181 trials a curve, and no direct
height moved by more than 0.42 mV, within the search's 0.5 mV. The four planted faults built so far are patches in
`tests/faults/`, each entered as a [[fault]] of its configuration. η at 75 %
must fail the hd inv_8 wrong_side row, and the doubled pull-down length of
the hdll nand3_1 must fail its psi_error row. The steady states swapped on
xor2_1 and a side input made controlling on a21oi_2 make the product itself
refuse the curves, so those entries run the product on the hd cell and look
for "state mismatch" and "does not sensitise". `tests/test_faults.py` applies
both patches to a copy and shows that the product's checks, not a crash,
print these texts. Deliberate bugs of the bench are patches in
`tests/mutants/`, each applied to a copy by `tests/test_mutants.py`.

The written Liberty is checked between its grid points by
`benches/timing_points.py`, which signoff runs as bench `timing_<cell>` once
for each cell and library. It reads the cell with liberty-parser and takes
the geometric midpoint of every interval of both indices of each cell_rise,
cell_fall, rise_transition and fall_transition table, the last interval
included, so a 7 × 7 table gives 36 points. One OpenSTA run per cell looks
every point up with `report_dcalc`, and the bench checks each lookup against
its own bilinear interpolation of the table. Note that OpenSTA adds an output
pin's own capacitance to the net, so the load is set to the index less that
capacitance, and the same capacitor goes into the deck. ngspice then
simulates each point on signoff's netlist with a straight ramp on the
related pin, at every side vector of the arc's sense, and keeps the slowest.
Like the playback bench, it shares only the ngspice driver with the product.

| Figure | Meaning |
|---|---|
| points | delay and slew values compared |
| skipped | centres of tables that the bench cannot simulate, for example one whose load index starts below the output pin's own capacitance |
| worst_error_ratio | largest \|table − ngspice\| over the larger of 5 % of ngspice and 2 ps |

Every point goes to `timing_points.csv` in the run folder. A three-state
output is held at the rail opposite its final level by a switch that opens
25 ps before an enabling ramp starts. A disable arc is measured as the
driver's turn-off, with Z held at half VDD by an ideal source. Its delay runs
from the input threshold to the instant at which the driver's current into Z
has fallen to 50 % of its value before the edge, and its transition is the
time between the slew thresholds of that value, over the derate. One run per
slew serves every load. The bench exits 2 on a cell with disable arcs whose
library header does not state this definition with the same 50 %, or names
a resistor, so it never judges tables measured another way.
The largest time step is 1/25 of the faster of the input ramp and the output
edge (or the driver current's fall) just measured. A point whose output turns out faster than the first
guess is run again, because ngspice's own error control let a 15 ps output
edge after a 300 ps ramp through with a 0.8 ps error at a 4 ps step.

signoff ends SIGNOFF OPEN, with exit 0, when everything that failed stands on
the pending list, so CI does not stop at signoff's verdict. After signoff,
`python -m surge.verdict` reads every item of each report.json. It accepts
SIGNOFF PASS, and SIGNOFF OPEN only where each open item is either a cell or
corner left out of the Liberty (its `present` row names the item and gives
the measured error) or an item of signoff's own checks under a `tool:` row
whose `stand-in: NAME` recorded a pass in `build/checks/NAME.json` during the
same make invocation. A row of our benches (`spec`) is never accepted. What
is not built yet stands in `signoff/pending`, which CI prints, and a row
there must name a configuration or `surge`.

The committed `models/tt/<form>/*.nrc.json` are generated files. They are
written by `surge run` (see `surge/model_file.py`) in the last `make study`,
say so in their header, and signoff's [[rebuilt]] check compares the sample's
with each fresh build in CI.

## Timed paths

`python -m surge.paths --lib build/lib/tt/<library>.lib --form hd` (or
`--form hdll`) checks a written library on two small designs of our own.
Both are mapped, timed and simulated the same way and judged under the same
locked limits.

| Design | Source | Outputs | Why it is there |
|---|---|---|---|
| adder4 | `synth/adder4.v` | s[3:0], co | a four-bit ripple-carry adder, nine stages to co |
| compare4 | `synth/compare4.v` | gt, eq, lt, parity | a four-bit magnitude comparator with the parity of both operands, which has reconvergent fanout |

Yosys maps each design onto the library with `synth/map.tcl`, which takes the
top module and its source from `SURGE_TOP` and `SURGE_VERILOG`. Its single
`abc` pass runs `synth/abc.script`, Yosys's default script without `scorr`,
which only notes that the network is combinational. No `hilomap` or `insbuf`
is needed, because neither design has a constant or an output wired straight
to an input. OpenSTA then runs `sta/paths.tcl` on the mapped netlist and
reports the 40 longest paths, at most 8 to one output, with the slew, load
and edge at every pin.

| Setting | Value |
|---|---|
| input transition of every input | 0.1 ns |
| load on every output | 0.01 pF |
| wire capacitance of every net | 0 (the deck has no wires) |

Every path is then simulated at transistor level on the whole mapped
netlist, built from the kit's cell netlists of the form given (hd SPICE, or
the hdll CDL converted). Only the path's start input moves, as a straight
ramp whose 20 to 80 % time is the slew times `slew_derate_from_library`. The
other inputs are held at a set of levels (a vector) chosen from the cells'
Liberty functions. A vector counts when every net of the path moves with the
edge that OpenSTA gives, and when every side input of a gate on the path has
a known level while the start input is taken as unknown (a gate's output is
then known only where its known inputs already fix it). Under such a vector
each gate on the path sees one clean edge, and nothing but the path can reach
the output.

A side input that merely ends at the level it started from is not enough,
because it can glitch through a shorter branch from the start and switch the
output first. In `tests/cases/paths/hazard.v`, `s = nand(a, !a)` drops on a
rising `a` until the slow `!a` catches up, and the earlier rule compared
`a rise -> y rise` at +49.8 % (OpenSTA 0.2112 ns, ngspice 0.1410 ns). The
deliberate-bug patch `tests/mutants/side_levels_equal.patch` puts that rule
back on a copy, and `tests/test_paths.py` must then fail.

Where several vectors qualify, each is simulated and the slowest counts, as
it does in the tables. Before the edge and at the end of the transient every
net must sit within 10 % of the rail that the functions predict. The crossing
at every pin of the path is measured, so the record holds the stage delays
of both tools.

A path without such a vector is false and is printed with its reason. Either
no vector moves it with those edges, or every vector that moves it leaves a
side input (instance/pin) depending on the start. The evaluation with an
unknown start assumes any delay on every branch, so where branches reconverge
a few paths that would switch cleanly are called false too (the falling edge
of the hazard case is one).

Every output must have a compared path. OpenSTA's worst paths carry the worst
edge at every pin, and many of these edge sequences cannot occur together, so
an output may have no sensitised path among its eight. Such an output is
asked for again alone with 32 paths, then 128, 512 and 1024, and the longest
sensitised path among them is compared. An output that still has none fails
the check. Each output gets a line with the compared path's stage count and
error beside the longest path reported to it:

```
output gt: compared 4 stages 0.6317 ns, error +1.66 %; 32 reported paths, 28 false, the longest 5 stages 0.7492 ns (false)
```

The check then prints `paths = N` and `worst_error_pct = X` over both designs
and writes `build/checks/paths_<library>.json`, with one part per design
(paths, false paths with their reasons, outputs and failures) and a flat
list `paths` that the timing report reads. It exits 1 when either tool prints
a line containing "warn" (in any case), when a stage's slew or load lies
outside its tables, or when, in either design, fewer paths than `least_paths`
are compared, an output has no compared path, or a path is off by more than
`worst_error_pct`. The limits are read from the locked
`signoff/checks/paths.toml`. A missing tool, limits file, library or design,
a failed tool or transient, and any line of the report or netlist that the
check does not read exit 2. `tests/cases/paths/hand.lib` is a five-cell
library with made-up tables, used by `tests/test_paths.py`.

In the study run started 2026-12-21 06:00 UTC on commit ef9d1bc the check
gave these figures on both libraries of each form (the three-state library
reads the same):

| Library | Design | Paths compared | Worst error | False paths |
|---|---|---|---|---|
| hd | adder4 | 24 | 2.63 % | 16 |
| hd | compare4 | 18 | 6.61 % | 16 |
| hdll | adder4 | 28 | 3.23 % | 12 |
| hdll | compare4 | 18 | 6.18 % | 16 |

The held-out comparator of finding 23 in the design review ("The timing
Liberty on a held-out design, and the plan for prediction") read +207 % on
`a[3] fall -> gt fall`. Our compare4 maps to a path of the same shape, whose
side input `lt` depends on `a[3]`, but its glitch is short, and the earlier
rule read +3.26 % on it. The new rule calls that path false and compares a
four-stage path to gt.

## Timing histograms

`python -m surge.timing_report` runs in CI after signoff and the timed-path
check, and prints an error histogram of every timing check of both
libraries: signoff's arcs items (a delay against the slowest side state, a
slew against the nearest one) and its comparison with the kit's tables
(`models/reference.tt.csv`), the unseen-point benches (error over the bar),
the timed paths of both libraries of each form, and ebufn_2's tables against
the kit's, the disable delays apart. Each library's summary line also gives the median
error of our disable delays against the kit's disable tables, which nothing
gates. The report needs `SURGE_RUN` and fails on a missing or garbled input.
It writes the stand-in record `three_state_<form>`, which passes when signoff
judged all three timing rows of ebufn_2 and each passed, and
`build/checks/timing_summary.json` with each library's figures, which the
study record takes. It also lists every negative delay or transition of the
main and the three-state library of each form, with the kit's value at the
same point (`none` where the kit's grid has no such point), and counts them.
The main library is read from `--libraries` (default `build/lib/tt`). The
summary is written to a temporary file and renamed,
and a report that fails leaves none. With
`--out doc/timing_errors.rst --run "..."` it writes the committed report.

| Figure | Meaning |
|---|---|
| kit_median_pct | signoff's median error against the kit's tables |
| unseen_points, unseen_worst_ratio, unseen_worst_cell | points of every `timing_<cell>` bench, and the largest worst ratio with its cell |
| paths, paths_worst_pct | timed paths compared on the main library, and the signed error of the worst |
| three_state_paths, three_state_paths_worst_pct | the same on the three-state library |
| disable_delays, disable_delay_median_pct | disable delays compared with the kit's, and their median error |
| negative_entries, three_state_negative_entries | negative delay and transition entries of the main and the three-state library, not gated |

## The CI sample and the full study

CI measures a fixed sample of the study and signs it off, and the full study
runs outside CI. The sample is named once, in `signoff/sample.toml`.

| Section | Forms | Cells | Built by |
|---|---|---|---|
| [nrc] | hd, hd_cdl, hdll | inv_8, nand3_1, xor2_1 | `surge run --sample signoff/sample.toml` |
| [timing] | hd, hdll | the twelve timing cells | `surge lib --sample signoff/sample.toml` |
| [predict] | hd, hdll | nand3_1 for the load study, none for the drive study | `surge predict --sample signoff/sample.toml` |

The `[predict]` section names the cells of each study. A cell is picked for
every study that its full configuration includes or for none, because its
prediction file holds them all, and a study may be given no cell only when
no full configuration includes its rows (every drive study missed, so the
sample has none).

`--sample` takes no `--forms` or `--cells`. `surge run --sample` still
measures the pin capacitance of all six study cells in the three forms, so
Δmax, and with it every sample model file, is the same as in the full run.

`signoff/ci/hd.toml`, `signoff/ci/hd_cdl.toml` and `signoff/ci/hdll.toml`
sign off the sample. They are generated by `python -m surge.sample` from
`signoff/sample.toml` and the full configuration of the same form. Each keeps
its form's file name, so it includes the same locked limits, writes its
report to `build/signoff/<form>/`, and is covered by the same rows of
`signoff/pending`. It holds the locked rows and benches of the sample cells,
every [[fault]] of the full configuration, the library comparisons and one
[[rebuilt]] entry per sample model file and per sample prediction file. hd_cdl names the kit's CDL as its
schematic, so its [library] lists the three NRC cells. After a change to the
sample or to a full configuration, run `python -m surge.sample` and commit
what it writes. A unit test fails while a CI configuration is stale.

`make study` is the full study. It runs `surge run`, `surge lib` and
`surge predict` on every cell (on every core unless `JOBS=N` is given), plays
back the left-out and one-C_d prediction files with `python -m
surge.left_out`, copies `build/models/tt/<form>/*.nrc.json`,
`build/lib/tt/**/*.lib` and `build/predict/tt/<form>/*.predict.json` over
`models/tt/`, `lib/tt/` and `predict/tt/`, signs off `signoff/hd.toml`,
`signoff/hd_cdl.toml` and `signoff/hdll.toml` whole, runs the timed paths and
the timing histograms, and judges the three reports with the CI rule and the
locked files with the verdict's check. It then rewrites `doc/nrc_tables.rst`,
`doc/timing_errors.rst` and `doc/prediction_tables.rst`, whose tables name
the run, and writes `doc/study.json` last. Every step runs even when an earlier one
failed, each step's output is kept in `build/study/`, and the run exits 1 if
any step failed. The copies come before signoff, so its [[rebuilt]] check
in the study compares the new files with themselves, and CI's [[rebuilt]]
check on the sample compares a fresh build with them. Commit the record with
the files it copied and the two documents.

| Record field | Content |
|---|---|
| run | start time (UTC), HEAD commit and the inputs that differed from it, cores, wall and CPU seconds, each step's wall time and exit status |
| verdicts | for each full configuration, signoff's verdict, accepted or refused by the CI rule, the rule's lines, the open items and the stand-in records it used |
| figures | Δmax and its load, the largest pin capacitance, curves and failed curves per form, the timing summary of each library, the faults with signoff's text, and each check's passed items |
| committed | SHA-256 of every model, library and prediction file copied |
| inputs | SHA-256 of every input file (kit files by their path under `$PDK_ROOT`), the versions of ngspice, OpenSTA, Yosys and signoff, and one digest per part |

The inputs are the package source and deck templates, `pyproject.toml`, the
benches, `sta/`, `synth/`, the fault patches, every signoff configuration,
the sample file, the locked rows, the pending list, the kit files read
(model files, the three netlists, the tt Liberty and LEF of both libraries)
and the tool versions. The nominal part is `surge.run` with the package
modules it imports, `nrc.sp`, `capacitance.sp` and `benches/nrc_playback.py`.
The timing part is `surge.timing`, `surge.paths` and `surge.timing_report`
with their imports, `timing.sp`, `paths.sp`, `benches/timing_points.py`,
`sta/` and `synth/`. The predict part is `surge.predict`,
`surge.predict_results` and `surge.left_out` with their imports, `nrc.sp`,
`capacitance.sp`, `output_capacitance.sp`, `benches/predict_playback.py` and
`benches/nrc_playback.py`, whose searches the prediction bench imports.
Everything else is common to the three parts. Every part
reruns in each study for now, and the result cache keeps the curves of an
unchanged part cheap.

`make check` runs `python -m surge.study check` (`make record`) after the unit
tests and before the sample. It recomputes the inputs on the tree it checks
and fails when an input differs from the record (naming each changed, added
or removed file and every part that moved), when the CI rule would not
accept a recorded verdict (judged again against the current pending list and
the recorded stand-ins), when a committed model, library or prediction file differs from
the copy the study made, when a step of the recorded run failed, or when the
record is missing, garbled or incomplete. In every case the fix is a fresh
`make study`. So a change that moves only a cell outside the sample can't
land on stale committed files.

## CI time

A whole `.ci/run` on a clean clone of commit 2787707 with an empty HOME,
restricted to two cores with `taskset -c 0,1`, passed in 75 min 1 s of wall time
(4501 s). It measured and played back the 96 curves of the sample at
Δ/160, predicted the load study of nand3_1 in hd and hdll (12 curves each,
from 6 calibration curves each) and played it back, wrote both timing
libraries in full, signed off the three CI configurations with the four
faults, every bench trial at the bench's own Δ/160, ran the timed paths of
both designs on the four libraries and checked the tree against the study
record.

| Part | Wall time |
|---|---|
| unit tests (2294) | 778 s |
| `surge run --sample`, 96 curves on two workers (CPU 1616 s) | 811 s |
| `surge lib --sample`, both forms on two workers | 356 s |
| `surge predict --sample`, 12 new curves and 12 from the cache | 81 s |
| set-up, record check, signoff of the three CI configurations, timed paths, timing histograms and verdict | the other 2475 s |

signoff's spec check took 596 s on hd, 322 s on hd_cdl and 557 s on hdll,
and its fault check 506 s on hd and 202 s on hdll. The host ran slower
that day than for the clean clone of commit 21edf45 (15 min 49 s on the same
two cores, at Δ/40): `surge lib --sample`, whose code and inputs did not
change, took 356 s against 113 s. So this run does not show the 60-minute
bound on this host; the time of the same commit on a host of the earlier
speed is not measured.

The last `make study`, on commit ef9d1bc and this machine's 8 cores, took
69 min 32 s of wall time and 7 h 12 min 48 s of CPU (`doc/study.json` gives
each step). `surge run` measured every curve afresh at Δ/160 in 500 s,
`surge predict` took 301 s, and the playback of the 14 left-out studies and
the 18 one-C_d files on our own netlists 2097 s, at the benches' own step of
Δ/160. signoff took 433 s on hd, 203 s on hd_cdl and 341 s on hdll, and each
library's timed-path check 41 to 45 s on two workers. The study of commit
de671cf, at Δ/40 and with every curve in the cache, took 10 min 16 s, and
the study before the predictions, on commit 1eb1849, 5 min 42 s.

The earlier record, 50 min 52 s on commit 1e14372, re-measured all 240
curves on a slower host: its `surge lib` took 429 s, where that of commit
6bed208, the same measurement, took 112 s here. For a comparison on this
host, the CI steps of commit 6bed208 after set-up (`make run signoff
pending`, which measures and signs off every curve) took 15 min 12 s under
`taskset -c 2,3`. Its `surge run` took 288 s for 240 curves against 114 s
for the sample. Its signoff runs failed only the lock check, on the locked
files that came after it. Its unit tests were left out of that comparison,
because one of them (a CPU-time test since mended) fails on this host, and
they took 83 s.
