Design review
=============

The plan was reviewed before any design work by reviewers who saw only the
requirements and the plan. Each finding below comes with the case that fails
without its fix. Later changes to the architecture got the same kind of
review, and their findings follow in their own tables.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - hd simulated from its SPICE netlist (no sa, sb, sd) and hdll from its
       CDL (sa = sb = 0.265, sd = 0.28). The stress model alone moves the hd
       inv_1 Vmin from 767.7 mV to 819.7 mV, so every twin shift would carry
       about 50 mV of netlist convention.
     - high
     - hd is measured twice, as shipped (hd) and converted from its CDL by
       our own converter (hd_cdl). The twin comparison pairs hd_cdl with
       hdll, and hd_cdl minus hd is reported as the netlist-form share.
     - The converter test checks every device of every cell used against its
       CDL line, sa, sb and sd included (``tests/test_kit.py``).
       ``signoff/hd_cdl.toml`` plays the hd_cdl models back in CI against
       signoff's own conversion. In the CI run the hd inv_8 Vmin is 766.9 mV
       and the hd_cdl one 819.1 mV. The share itself is reported with the
       findings, which are not built yet.
   * - 2
     - At a Δmax of about 300 ps the nand3_1 pin A curves are still 50 to
       168 mV above Vmin, so the closed form of equation 11 misses ψ by 15 to
       31 %.
     - high
     - Equation 11 is evaluated with the upper limit carried along,
       ψ' = β1·β2·ψ_base(Δmax/β2), and the closed form is only a reported
       comparison.
     - Built for the load and drive studies: ψ of every predicted curve is
       played back by the ``predict_<cell>`` benches, and the closed form's
       error is in ``doc/prediction_tables.rst``. ``tests/test_predict.py``
       checks one ψ against a hand integral. The length and VDD and VT
       studies stand in the pending list.
   * - 3
     - The a21oi_2 and xor2_1 faults make the product mark a curve failed and
       exit non-zero, which signoff counts as no catch.
     - high
     - Both faults are entered with ``command`` and ``says``. The product
       checks the rest level and the sensitisation before each curve.
     - The two checks have unit tests on deliberately wrong vectors
       (``tests/test_checks.py``). The two [[fault]] entries come with
       a21oi_2 and xor2_1 and stand on the pending list until then.
   * - 4
     - Refinement simulates every geometric midpoint, so playback at
       midpoints and a ψ reference at twice the density repeat widths that
       the product already simulated.
     - medium
     - The bench's unseen widths lie at one third and two thirds of each
       interval in ln Δ, the last interval included, and the ψ reference uses
       an offset grid.
     - The bench's wrong_side, height_error and psi_error rows in all three
       configurations, and the bench's own tests of the grid choice
       (``tests/test_playback.py``).
   * - 5
     - ``sw_vth0_*`` moves the twins' devices by different amounts, and
       ``delvto`` on an X instance is ignored without a warning.
     - medium
     - Every device gets the same VT shift inside the converted netlist, read
       back from the operating point.
     - Belongs to prediction and the Monte Carlo fallback, which are not built
       yet and stand on the pending list.
   * - 6
     - One "timestep too small" in a process that runs every search of a cell
       would void 4 to 24 curves.
     - medium
     - Every trial has its own status, a failed trial is retried once in its
       own process with a quarter of the step, and a curve that still fails
       is marked failed with no value.
     - ``tests/test_simulation.py`` runs ngspice on a deck whose trial fails
       once (the retry passes) and on one whose trial fails twice (only that
       curve fails, the next trial in the same process passes).
   * - 7
     - A ψ reference at twice the density and faults aimed at every bench
       would take CI to 55 to 60 minutes on two cores.
     - high
     - The ψ reference uses a grid of the same size, and each fault rebuilds
       one cell and aims at its rows.
     - The timed two-core CI run recorded in the README.
   * - 8
     - Monte Carlo at a ±300 mV bracket costs 8 to 10 hours.
     - medium
     - A ±60 mV bracket widened on a miss, the 1x load by default, and the
       fallback study on the inverter pairs only.
     - Belongs to Monte Carlo, which is not built yet and stands on the
       pending list.

Searches driven from Python
---------------------------

The plan ran every search of a cell from a ``.control`` loop in the deck. We
drive the same single ngspice process per cell from Python instead, in pipe
mode (``ngspice -p``): the deck holds only the circuit, and Python sends the
``alter``, ``tran`` and ``print`` commands of each trial and reads the output
up to a marker. The refinement rule needs PCHIP, which the control language
lacks, and per-trial status and retry are simpler to detect and test this
way. The requirements ask for ngspice in batch mode; pipe mode is the
scripted, non-interactive mode that a driving program uses, and no run needs
a terminal. One reviewer, who saw only the requirements, the plan and the
change, worked cases through it on scratch decks. Those decks and their logs
were not kept, so the figures in the table below (the pfet Vth of the retry
folder, for example) can't be rerun from the repository.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - A retry in a subfolder without ``.spiceinit`` loses ``ngbehavior=hsa``
       and, under ``tt_mm``, runs on another mismatch draw (a pfet Vth of
       849.9 mV against 870.7 mV).
     - high
     - Every run folder, the retry folder included, gets the same
       ``.spiceinit`` before ngspice starts there.
     - ``tests/test_simulation.py`` (retry tests). The draw itself is checked
       when Monte Carlo is built.
   * - 2
     - ``alter V dc = ...`` on a source that also has a PULSE changes ``op``
       but not ``tran``, so side levels could differ between the rest check
       and the trials.
     - high
     - Every input level is set in both the DC value and the whole PULSE
       vector, and every trial prints the output at t = 0 and fails its curve
       with "state mismatch" when it is not within 10 % of the labelled rail.
     - ``tests/test_checks.py`` and every trial of every CI run.
   * - 3
     - ``print`` shows seven digits, so comparing the last time point with
       tstop exactly would fail about half of all windows.
     - high
     - The last time point must reach tstop within a relative 1e-6.
     - Every trial of the CI run.
   * - 4
     - ngspice writes its error lines to stderr, so reading stdout alone
       would accept a trial whose ``alter`` failed.
     - medium
     - stderr is merged into stdout, error text is matched without regard to
       case, and the level commands are checked for error lines as well.
     - ``tests/test_engine.py`` (error lines) and the failing-deck tests.
   * - 5
     - The requirements name batch mode, and pipe mode is another mode.
     - medium
     - The deviation and its reason are written here and in the README.
     - None needed.
   * - 6
     - A crash ends the process, and the next write raises
       ``BrokenPipeError``, which could end the worker thread.
     - low
     - End of output and a broken pipe both mark the session dead, the trial
       is retried in its own process and the main process is restarted. A
       failure outside a trial (the rest point, the DC sweep, the step
       response) fails only its curve, and the process is restarted for the
       next one.
     - ``tests/test_simulation.py`` kills the process on purpose, once before
       a trial and once before a curve.
   * - 7
     - Pipe mode may be slower per trial than a control loop.
     - low
     - The whole CI run is timed on two cores.
     - The timed run in the README.
   * - 8
     - The cache key did not name the ngspice version.
     - low
     - The version banner is part of every key, and CI starts from an empty
       cache.
     - ``tests/test_engine.py`` shows that any change of the hashed files
       changes the key. No test changes the ngspice version itself.

Cases from a second review of the plan
--------------------------------------

Two cases were found by reading the plan and the specification. Both concern
Monte Carlo, which is not built yet, so each rule now stands in the pending
row of that part. Each was first shown by the shortest simulation that would
show it, with the kit's mismatch (section ``tt_mm``) on scratch decks.
Those decks and their logs were not kept, so the spreads and sample counts
below can't be rerun from the repository. The Monte Carlo build will measure
them again with its own committed decks.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - The hd CDL writes inv_8 as one device per polarity with m = 8, like
       hdll, and the plan gave only hdll mult = m. The kit's mismatch term
       divides by sqrt(mult) and not by sqrt(m): over 40 seeds the switching
       point of hd_cdl inv_8 spread by 23.8 mV with mult = 1 and by 8.4 mV
       with mult = 8 (inv_1, 20.5 mV). The hd SPICE form, with 16 separate
       instances, drew each finger on its own and gave 8.3 mV.
     - high
     - Every converted device with m > 1 gets mult = m in Monte Carlo decks,
       in hd_cdl and hdll alike. A test compares the drawn VT sigma of inv_8
       with that of inv_1 in both forms (ratio about 1/sqrt(8)).
     - Not built yet. The rule and the test stand in the pending row
       ``surge:montecarlo:*/*``.
   * - 2
     - Monte Carlo reuses the nominal widths, so it never searches below the
       nominal Δc(VDD). For hd_cdl nand3_1 pin A (output high, 2.08 fF) the
       nominal Δc(VDD) is 16.54 ps, and 9 of 20 samples lay below it (down to
       15.27 ps). The strongest sample (17.32 ps) does not flip at full height
       at the nominal first width, so its bracket would widen past VDD.
     - high
     - Every sample searches its own Δc(VDD) in its own deck and starts its
       curve there. A sample that does not flip at VDD at a width is a valid
       result that adds nothing to ψ, and the envelope starts at the smallest
       Δc(VDD) of all samples.
     - Not built yet. The rule stands in the pending row
       ``surge:montecarlo:*/*``.

Review of the first path
------------------------

Once inv_8 and nand3_1 were built in the three forms, the code and the method
were read again, and each suspected fault was tried as a change on a copy. The
search itself held: an independent critical-height search at widths that
neither the product nor its bench uses agreed with the committed models
within 2 mV. The cases below are the places where a fault passed CI, a
finished result was lost, or a figure had no test that could fail. The copies
used in that review were not kept. Each fix came with a test that failed on
the code before it, and the planted bench bugs are kept as patches in
``tests/mutants/``, each applied to a copy by ``tests/test_mutants.py``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - The pending check matched check names and keywords, so ``hd:spec``,
       ``hd:spec:*``, ``hd:spec:inv_8_*`` and ``*:spec:nand3_1*`` passed it,
       signoff ended SIGNOFF OPEN with exit 0 and CI was green with a
       playback row missed. A row at 12 mV against 10 mV under
       ``toy:spec:*  tool: ...`` did the same.
     - high
     - The keyword matcher is gone. ``surge.verdict`` reads every item of
       each report.json after signoff and accepts OPEN only for a
       ``liberty:.../present`` item under a row that names it and gives its
       measured error, or for an item of signoff's own checks (never
       ``spec`` or ``goals``) under a ``tool:`` row whose ``stand-in: NAME``
       recorded a pass in ``build/checks/NAME.json`` during the same make
       invocation. The pending list refuses a row whose name is neither a
       configuration nor ``surge``.
     - ``tests/test_verdict.py`` on ten real signoff reports in
       ``tests/fixtures/signoff_reports/`` (made by
       ``tests/cases/verdict/make_fixtures.py``); ``tests/test_pending.py``
   * - 2
     - A ``ValueError`` in one curves job was re-raised before any model
       file was written, so the finished cells were lost.
     - high
     - Every exception of a capacitance, limit or curves job, and of a
       curve, becomes a failed record with its reason. Every other model
       file is written, a model file of the failed cell left by an earlier
       run is removed, and the run exits 1.
     - ``test_one_crashed_job_loses_no_other_model_file`` (four jobs, one
       raises) and the other crashed-job tests in ``tests/test_run.py``
   * - 3
     - The step response ran outside the checked path with no end-time
       check, so an injected "Timestep too small" still gave a time
       constant, and a failed measurement read "does not sensitise", the
       text by which the a21oi_2 fault is to be caught.
     - high
     - The rest point, the DC sweep and the step response run through the
       checked path with the end-time check. Only ngspice's own "out of
       interval" line of the ``meas`` is taken as a missed target. Any other
       failure reads "ngspice failed outside a trial" with the log line.
     - ``tests/test_phase_failures.py`` injects every caught error text
       into each phase and checks that none gives "does not sensitise" or
       "state mismatch"; ``tests/test_ngspice_errors.py`` uses real ngspice
       failures
   * - 4
     - Linear interpolation in Δ in place of PCHIP in ln Δ inside the
       playback bench moved a height by 31 mV and passed every test. Dead
       code stood in the package (``CurveModel``, ``width_at``,
       ``library_cells``, ``Vector.inverting``, the ``eta`` argument of
       ``Study``).
     - high
     - The bench's lookups are tested against hand-computed
       Fritsch-Carlson values. The dead code is removed.
     - ``test_model_height_against_hand_values`` and
       ``test_model_width_against_hand_values`` (first, a middle and the
       last interval, both directions); mutant ``linear_in_delta``
   * - 5
     - Loosening the bench's rest check to 10 VDD or removing its
       long-pulse flip check passed every test.
     - high
     - Model files with a swapped state label and with nand3_1 B at 0 are
       played back against the kit netlist, and the rest check is tested
       just past and just inside 10 % of the rail.
     - ``test_swapped_state_label_is_a_state_mismatch``,
       ``test_side_input_at_0_is_unsensitized`` and the rest-level tests;
       mutants ``rest_ten_vdd`` and ``no_long_pulse_check``
   * - 6
     - Δmax at the largest capacitance instead of four times it, or loads
       at 1x and 2x, passed every test.
     - medium
     - The limit's load is one product function, ``run.limit_load``.
     - ``test_delta_max_against_a_bisection_of_our_own`` (301.22 ps from
       the test's own deck and bisection against the product's 301.38 ps,
       +0.05 %); the load tests in ``tests/test_run.py``
   * - 7
     - The pool test passed when every worker got ``worker0``, and a cache
       key without the model files' digests passed every test.
     - medium
     - None needed in the product.
     - ``test_jobs_in_flight_at_once_have_different_folders`` (a barrier);
       ``test_study_key_follows_every_model_file_byte_and_the_ngspice_version``
   * - 8
     - The bench and the product differed in the step response's sample
       step (stop/400 against stop/1000), the end-time tolerance (1e-6
       against 1e-5) and the ``.subckt`` reading, and the bench hard-coded
       the pulse and window that the model header declares.
     - medium
     - Both sample at stop/1000 and check the end time two-sided at 1e-6.
       The bench reads the pulse and window from the header and
       refuses a shape it does not implement or a header without
       ``temperature``. Real ngspice failures whose lines the driver
       missed (a singular matrix and a missing vector) are caught now.
     - the header and agreement tests in ``tests/test_playback.py``;
       ``tests/test_ngspice_errors.py``
   * - 9
     - At a maximum step of Δ/20 the hd inv_8 (output high, 1x load) read
       3.53 mV low at Δc(VDD) against the same search at Δ/200, and nine
       of 36 curve points of inv_8 and nand3_1 in the three forms were more
       than 2 mV off.
     - medium
     - The product's step was made finer, and the model header states it;
       row 15 gives the present step.
     - ``test_height_against_a_four_times_finer_step``; the table in
       ``tests/cases/time_step/step_40.txt`` and its generator
   * - 10
     - The hd_cdl ``no_liberty`` reason said that the hd Liberty is signed
       off in hd.toml, which no Liberty yet is. ``make setup`` with a
       virtual environment present and ngspice off PATH said "Nothing to
       be done". This file quoted scratch decks that are not kept.
     - low
     - The reason says what is true. Every make target checks the tools
       first. The sections above say that their decks were not kept.
     - the make tests in ``tests/test_verdict.py``
   * - 11
     - ``surge run`` was silent for minutes.
     - low
     - One numbered line per finished capacitance, limit or curves job on
       stderr, with the figures of that job.
     - ``test_progress_is_one_numbered_line_per_finished_job``
   * - 12
     - Mutants of the bench's searches survived every test: the height
       bisection's midpoint and its two flags, the width search's first
       bracket, doubling and halving steps, the offset grid's clearance
       and the height bound above VDD.
     - medium
     - Tests of the searches on synthetic flip rules with hand values.
     - ``tests/test_playback_search.py``; eleven mutants of these in
       ``tests/mutants/``, each killed
   * - 13
     - A cache entry overwritten with ``{garbage`` ended ``surge run`` with
       a JSON traceback.
     - medium
     - An unreadable entry, or one that lacks a field, is a miss, is
       reported in one line with its path and is simulated again.
     - ``test_an_unreadable_cache_entry_is_simulated_again``
   * - 14
     - Found while signing off these repairs: the width grid's last point
       was ``exp(log(end))``, which can fall an ulp short of Δmax, and ψ
       then refused the curve. Under the η fault the hd inv_8 build failed
       this way, which signoff counts as no catch.
     - high
     - The grid's first and last widths are set to the limits exactly.
     - ``test_grid_ends_exactly_at_its_limits``; the η fault in CI
   * - 15
     - Δ/40 read slow 4x knees 8 to 15 mV high, and the benches took it
       from the file.
     - high
     - The product and the benches each step at Δ/160, and the benches
       search the first interval.
     - ``tests/test_knee_step.py``; ``tests/cases/knee_step/``

One curve per job
-----------------

With a job per cell, a fresh run of the 48 curves of inv_8 and nand3_1 on
eight cores kept them busy less than half the time (66 s wall against 243 s
of CPU), and a run stopped part-way kept nothing of an unfinished cell. A job
is now one curve, with its own ngspice process and the cell's deck, and each
curve is cached as soon as it finishes. The integration limit is two jobs,
one per steady state. One reviewer, who saw only the requirements, the plan
and this change, worked cases through it and timed model loading on scratch
decks, which were not kept. The first three rows concern parts that are not
built yet, so their fix is a rule for that part.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - The curve's cache key holds Δmax but not the end of its width range.
       A prediction study that needs a base curve out to Δmax/β2 (about
       333 ps for β2 = 0.9) would get the nominal curve, which ends near
       300 ps, from the cache, or the nominal model would gain the study's
       widths.
     - medium
     - None yet: today the range end follows from Δmax and Δc(VDD) by a
       rule in the code, which is part of the key. The prediction step must
       put every setting that it sends as a command (range end, VT shift,
       VDD, ``sw_polycd``) into the key. The load is keyed in farads, not by
       its multiple.
     - ``test_a_failed_run_keeps_its_finished_curves`` for today's key;
       the prediction build for its own
   * - 2
     - One process per curve under Monte Carlo loads the models 16,000 times
       for 100 samples of 160 curves. The reviewer timed 0.71 s a load for
       ``tt_mm``, which adds about 2.9 h to the plan's Monte Carlo budget.
     - medium
     - Monte Carlo keeps one process per sample, cell and form, as its
       pending row states, and caches each curve with the seed in the deck
       text. The reviewer showed that one deck text with ``.option seed``
       gives the same draw in two processes.
     - the Monte Carlo build
   * - 3
     - The plan's Monte Carlo CPU figure, 3.2 h, implies 10 ms a transient,
       while its own measurement is 18 to 25 ms, which gives 5.8 to 8.0 h.
     - medium
     - None here. The Monte Carlo build measures its own budget before CI
       takes any part of it.
     - the Monte Carlo build
   * - 4
     - Every curve depends on Δmax. If one of the two limit jobs failed and
       the run went on with the other state's width, every ψ would be
       wrong.
     - low
     - Already so: without both states no curve is queued, no model file is
       written, a model file of an earlier run is removed, and the run exits
       1.
     - ``test_a_crashed_limit_state_fails_every_cell``
   * - 5
     - The plan gives an ngspice failure exit status 2, while a curve that
       fails inside a job exits 1 with its record written.
     - low
     - The README states the rule: 2 for bad input found before any job
       starts, 1 for failed curves, ngspice failures in a job included.
     - ``test_bad_selection_exits_with_status_2``,
       ``test_a_crashed_curve_is_a_failed_record_in_its_own_cell``
   * - 6
     - A run killed while it stores a curve could leave a truncated entry
       under a valid key.
     - low
     - Already so: an entry is written to a temporary file and renamed, and
       an unreadable entry is a miss that is simulated again.
     - ``test_an_unreadable_cache_entry_is_simulated_again``
   * - 7
     - The CPU time counts only child processes that ``surge run`` itself
       waits for, so a pool on remote workers would report almost none.
     - low
     - None: the pool runs local threads only. A pool on other machines must
       return each job's ngspice CPU with its result.
     - ``test_the_reported_cpu_time_holds_a_child_process``

Timing Liberty
--------------

The timing Liberty of hd and hdll was built as the plan describes, with
four changes made while it was built: ebufn_2 is left out of the library
that signoff reads, the refinement probes each interval off its centre, the
side vectors of one sense share one job, and a disable arc's transition is
the driver's turn-off. One reviewer, who saw only the requirements, the
plan and these changes, worked cases through them on scratch decks and
OpenSTA runs, which were not kept.

Before that, ebufn_2's A to Z tables, indexed by total net capacitance and
measured with the index less C_Z, were put through signoff's arcs check by
hand (``tests/cases/three_state_trial/``). signoff placed the index itself
on Z (4.009 fF at a 10 ps slew), so the table read 13.5 % (fall delay) and
28.1 % (rise delay) fast, and the slews 34.0 % and 49.2 % fast. The same
decks showed that the kit's own Z tables follow the index as the external
capacitor, not the index less C_Z as the plan says: at the kit's first
point, 3.2537 fF, the kit gives 87.75 ps (rise) and 102.30 ps (fall), and
ngspice gives 84.37 and 97.45 ps with 3.2537 fF on Z, and 57.97 and
82.04 ps with 0.44 fF. The reviewer reproduced all four numbers.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - A disable transition taken as Z moving under the 100 kΩ resistor is
       set by the resistor and the load (0.43 to 17.7 ns on hd ebufn_2 at
       0.75 to 125 fF). OpenSTA carries the largest transition of any arc
       into Z onto every path through it, and with such tables a path
       through ebufn_2 into a nand2_1 went from 248 to 492 ps.
     - high
     - A disable transition is the driver's turn-off: with Z held at half
       VDD, the time for the driver's current into Z to fall between the
       slew thresholds of its value before the edge, over the derate. The
       disable delay stays as the plan defines it (the resistor, 10 % of the
       swing). It is set by the resistor and the load too, so it lies far
       from the kit's flat disable tables, and its median error against
       them is reported and not gated. The reviewer proposed the turn-off
       for the delay as well, and it became the delay's definition after
       the next review (finding 25 below).
     - ``timing_ebufn_2`` on the three-state library; the disable median in
       the timing report
   * - 2
     - The plan's CI table adds up to 79 CPU-min, and the timing tables
       (first measured at 54 min of CPU) and the unseen-point benches had
       no line. At that rate CI would pass 60 min on two cores.
     - high
     - One job per pin and sense, off-centre probes, and a time step and
       window guessed from the nearest measured point. Both forms took 14 min
       of CPU in the two-core CI run of 1e14372, which took 50 min 52 s in
       all (README).
     - the two-core CI run in the README
   * - 3
     - A side file that holds only ebufn_2 under the main library's name
       clashes with it when both are read ("library already exists"), and
       with no buffer it can't be mapped, while every library written must
       map a small design.
     - medium
     - The second file is the whole library plus the left-out cells, under
       its own name (``..._three_state``), and the timed-path check maps and
       times the adder with it as with the main library.
     - the timed-path check on both libraries of each form
   * - 4
     - Once ebufn_2 is out of the library that signoff reads, nothing
       compares C_Z with a second simulation, and ``timing_ebufn_2`` can't
       see a wrong C_Z, because the same value sets its external capacitor
       and OpenSTA's sum. C_Z also depends on A (2.55 fF at A = 0, 2.97 and
       3.17 fF at A = 1 with TE_B high).
     - medium
     - C_Z is the mean charge over swing over every input vector that turns
       the driver off, both edges, and a unit test compares it with a second
       simulation of its own.
     - ``tests/test_timing_spice.py``
   * - 5
     - The error at the probe, one third of an interval in ln slew and two
       thirds in ln load, is 0.37 to 1.49 times the error at the centre on
       hd inv_1 (median about 0.9), so a table that passes its probes at a
       share s of the bar can miss it at a centre by up to s / 0.37.
     - medium
     - None in the method. The share is 0.6, and no centre of any table
       missed: the worst bench figure of the CI run is given in the results.
       A table whose centre misses fails its locked row, and the cell is
       then left out with its error.
     - the ``timing_<cell>`` rows
   * - 6
     - In s0 = a0 ^ b0 ^ ci, side levels with a0 ≠ b0 also sensitise ci to
       s0 but turn a rising path into a falling one, so taking the slowest
       sensitising vector could compare the wrong edge.
     - medium
     - Already so: a vector is taken only when every net of the path moves
       with the edge that OpenSTA reports, and the slowest of those counts.
       The ramp's 20 to 80 % time is the 0.1 ns input transition times the
       derate, so its full length is 167 ps on hd.
     - ``test_every_side_vector_of_a_path_is_found``,
       ``test_edges_no_vector_gives_are_a_false_path``

The timing Liberty on a held-out design, and the plan for prediction
--------------------------------------------------------------------

The landed timing Liberty was tried on two held-out designs and as a new
user would, and one reviewer who had no part in the plan read the
requirements and the changed plan (prediction, the CI sample, the
three-state conventions and the budgets) and ran scratch ngspice decks for
the figures below. None of those designs, decks or logs is in the
repository. The rows carry the plan's own numbers of the findings, and a
row whose work belongs to a later issue says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 23
     - On a held-out comparator and parity design the timed-path check
       compared OpenSTA's ``a[3] fall -> gt fall`` through five cells
       (0.687 ns on hd, 0.713 ns on hdll) with an ngspice run in which gt
       fell after 0.224 ns (0.252 ns), +207 % and +183 %. The launching
       input also reaches gt through a shorter path, and the check's vector
       let that one switch gt first. The adder has no such reconvergence, so
       CI passed.
     - high
     - A path is compared only under a vector in which no side input of a
       gate on it depends on the launching input, or the arrival is measured
       at every pin and the stages are compared. A path with neither is
       reported as false.
     - Built. A vector counts only when every side input of every gate on
       the path has a known level with the launching input taken as unknown,
       and a false path is printed with its reason. The case
       ``tests/cases/paths/hazard.v`` read +49.8 % under the earlier rule
       (``test_the_reconvergent_case_with_ngspice``, and the deliberate-bug
       patch ``side_levels_equal``). The comparator ``compare4`` joins the
       adder in the check. Its ``a[3] fall -> gt fall`` path has the held-out
       design's shape but read only +3.26 % under the earlier rule, so the
       +207 % did not reproduce on our own design.
   * - 24
     - The plan said that the kit's ebufn_2 Z tables hold the index less
       C_Z. Measured, the kit's grid starts at 0.5 fF plus C_Z, but its
       values agree with the whole index placed on Z (87.75 and 102.30 ps
       against ngspice's 84.37 and 97.45 ps at 3.2537 fF, and 57.97 and
       82.04 ps with 0.44 fF), so the kit counts C_Z twice when OpenSTA
       reads it.
     - high
     - Already so: our Z tables keep the index less C_Z, because OpenSTA
       adds C_Z to the net, and ebufn_2 stays out of the main library under
       its ``tool:`` rows, in the three-state library with its stand-ins.
     - ``timing_ebufn_2`` and the timed-path check on the three-state
       library, in CI and in the study; ``tests/cases/three_state_trial/``
   * - 25
     - A disable delay measured with a 100 kΩ resistor and a 10 % move of
       Z is set by the resistor and the load, and sat 261 % (hd) and 278 %
       (hdll) above the kit's flat disable tables.
     - medium
     - The disable delay is the driver's turn-off, like its transition:
       with Z held at half VDD, from TE_B's input threshold to the instant
       at which the driver's current into Z has fallen to half of its
       enabled value. The resistor is gone from ``surge lib``, the bench
       and the configurations. The plan's figures for that turn-off, 34.5
       and 29.6 ps, did not reproduce: the product, the bench and a plain
       deck of our own all give 11.6 ps (Z driven high) and 19.6 ps (Z
       driven low) at a 10 ps slew on hd, against the kit's 37.4 and
       46.7 ps. The median error against the kit's disable tables is
       therefore −75.9 % (hd) and −66.9 % (hdll) in the study run, reported
       and not gated.
     - ``timing_ebufn_2`` on the three-state library (worst 0.594 of the bar
       on hd and 0.577 on hdll in the study run);
       ``test_disable_delay_against_a_second_simulation``, which compares
       one delay of each edge with our own deck within 1 ps; the disable
       median in the timing report
   * - 26
     - A two-core CI run took 50 min 52 s with only the nominal study and
       the timing Liberty, 16 min of it re-measuring the 240 curves, so the
       prediction, Monte Carlo and noise studies could not join it under
       60 min.
     - high
     - CI measures the fixed sample named in ``signoff/sample.toml`` (the
       NRC curves of inv_8, nand3_1 and xor2_1 in the three forms, and both
       timing libraries) and signs it off with ``signoff/ci/<form>.toml``.
       The full study runs as ``make study`` against the full
       configurations.
     - The two-core CI run of commit 023a650 in the README, 11 min 48 s on
       a clean clone, with the four faults caught, and the study run of
       d7b7afd, 4 min 26 s on 8 cores, in ``doc/study.json``
   * - 27
     - With CI on a sample, a patch that holds TE_B at 1 changes only the
       ebufn_2 models, which CI neither rebuilds nor plays back, so the
       stale committed files would land.
     - high
     - ``make study`` writes ``doc/study.json`` with the verdict of each full
       configuration and a digest of every input that can move a committed
       file or its check. ``make check`` computes the same digest and fails,
       naming the differing inputs, when it differs or when a recorded
       verdict is one that the CI rule would not accept.
     - ``test_a_changed_input_fails_and_names_itself_and_its_part`` and the
       other record tests in ``tests/test_study.py``, which change, add and
       remove inputs in a copy and record refused verdicts; ``make record``
       in every CI run
   * - 28
     - ``.param sw_polycd`` in a deck, before or after the model lines, is
       ignored without a warning (hd inv_1 Vmin 767.66 mV against 779.60 mV
       with the kit's parameters file edited), and ``alterparam`` does not
       find it, so a length check would compare a correct prediction with a
       nominal curve.
     - high
     - The product and the bench write their own copy of the model section
       with the parameters file replaced, and the bench prints
       ``length_unapplied`` and ``vddvt_unapplied``, held at 0.
     - Not built here. It belongs to the second prediction issue (length,
       VDD and VT), with a unit test of the realised length, and stands in
       the pending list under ``surge:predict:*/*/length`` and
       ``surge:predict:*/*/vddvt``.
   * - 29
     - One ``sw_polycd`` step moves the hd nfet's effective length by 7.5 %
       and the hvt pfet's by 5.45 % (lint 11.93 nm and −11.76 nm), so the hd
       inv_1 Vmin moves by −26.3 and +18.4 mV, and the −15 % curve crosses
       the nominal one.
     - high
     - A DC sweep at each target gives V′min, β1 and the final voltage of
       equation 5. L is the effective length of the pulling network, γ is
       fitted per base curve at the extremes, and a study that no power law
       fits is a listed miss.
     - Not built here. It belongs to the second prediction issue, and its
       length rows stand in the pending list under
       ``surge:predict:*/*/length``.
   * - 30
     - C_d by charge over swing (1.17 fF on hd nand3_1 pin A, output high)
       makes equation 10 predict the 4x curve 12.8 % wide at 1.0 V, and
       inv_1's charge C_d puts inv_8 at 10 fF 9.8 % off.
     - high
     - C_d is fitted from a direct curve at 3x (load study) and from inv_1
       at 5 fF (drive study), loads that are never checked, and the charge
       figure is reported beside it.
     - Built, and refined after its own review (below): the calibration
       curve gives C_d at every height of the base curve, and the paper's
       one C_d a curve is kept beside it. The charge C_d is in every
       prediction file. The load and drive rows of the ``predict_<cell>``
       benches judge the result, and every study that missed stands in the
       pending list as ``surge:predict:<form>/<cell>/<study>`` with its
       measured error.
   * - 31
     - Recounted at CI's measured 8 s a curve, a prediction sample of three
       cells a study needs 14 min on two cores, and a Monte Carlo sample of
       three cells 35 to 48 min.
     - medium
     - The sample is named once and grows by one cell a study. The study
       record keeps one digest per part (nominal and timing now).
     - The sample file's ``[predict]`` section names one cell of each study
       that has included rows (the load study of nand3_1 in hd and hdll; every
       drive study missed, so none is sampled), and the two-core CI run in
       the README times it. The record keeps a digest of the predict part
       too. The Monte Carlo section and the per-part rerun come with Monte
       Carlo, and the rerun stands in the pending list as
       ``surge:study:parts``.
   * - 32
     - Two ``surge run`` commands on one build folder overwrote each
       other's decks, and on a full disk a model file was left at 0 bytes. A
       missing ngspice ends in a traceback.
     - medium
     - One run per build folder, refused with a clear error. Every output
       is written to a temporary file and renamed. Missing tools and kit
       files exit 2 with a message.
     - Built. ``surge run`` and ``surge lib`` hold an flock on
       ``BUILD/surge.lock``, and a second command exits 2 naming the holder
       (``tests/test_lock.py``). Every output goes through a temporary file
       and a rename, tested in a process whose file-size limit makes the
       write fail (``tests/test_files.py``). A missing ngspice or hdll kit
       exits 2 with a message (``tests/test_cli.py``).
   * - 33
     - The class bound's reason, the width error at 1.40 V and VT +30 mV, is
       printed but gates nothing, so the 10 % rows would stand even if that
       error fell inside 5 %.
     - low
     - The locked rows are tightened to 5 % at the next review in which the
       printed error lies inside 5 %.
     - Not built here. It belongs to the second prediction issue.
   * - 34
     - On a held-out multiplier with a priority encoder, the timed-path
       check called 30 of OpenSTA's 40 worst paths false and compared ten
       paths of two and four stages. No path of five of the eight outputs,
       and no six-stage path, was judged, yet the check passed.
     - high
     - For every output the longest path that some vector moves is
       compared, OpenSTA is asked for more paths until each output has one,
       and an output with no compared path fails the check.
     - Built. An output without a compared path among the first 40 paths
       is asked for again alone with 32, 128, 512 and at most 1024 paths, its
       longest sensitised path is compared, and an output left without one
       fails the check. Each output's line gives the compared path's stage
       count beside the longest reported one. The held-out multiplier is not
       in the repository, so it was not run.

The effective C_d fitted at every height
----------------------------------------

The load and drive studies first fitted one C_d a base curve, by least
squares in height at the calibration curve's points. Against direct runs at
the targets the knee of the 4x curves stayed 18 to 36 mV off on inv_1,
nand3_1, a21oi_2, ebufn_2 and mux2i_1, against the 10 mV of the
requirements, while width and ψ stayed inside their bounds. The width ratio
of two loads at one height, turned into C_d by equations 9 and 10, moved with
the height, so the change fits that ratio at every height of the base curve
and predicts each base point with its own β2. One reviewer, who saw only the
requirements, the plan and this change, ran scratch decks of hd inv_1 and hd
xor2_1 (not kept) for the figures below. The rows are numbered in this
review's own order.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - C_d(H) does not depend on the load only near the knee (1.011 to
       1.015 fF at 1.79 V from 2x, 3x, 4x and 6x on hd inv_1). At 1.1 V it
       came out 0.672, 0.762, 0.828 and 0.901 fF from the four pairs, so the
       fit is interpolation in load at each height, good near the loads it
       was fitted on (inv_1 at 6x, never checked, 9.9 mV).
     - high
     - The prediction file's document and the README call it interpolation
       in load between two measured curves, and C_d(H) is reported, not
       offered as a property of the cell. The paper's one C_d a curve is
       kept beside it.
     - The held-out 6x check that the reviewer asked for is not built.
   * - 2
     - The drive study checks its own calibration: with identical fingers
       inv_2 at 10 fF is inv_1 at 5 fF to five digits, and inv_8 at 10 fF is
       inv_1 at 1.25 fF. No calibration load brought the targets below 5 fF
       per unit width inside 10 mV (1.0 fF gave 10.5 to 16.0 mV, 0.5 fF 34
       to 119 mV).
     - high
     - Every predicted curve records its load per unit width, and the
       prediction tables mark a curve that replays its calibration. The
       calibration load stays at the plan's 5 fF. Every drive study that
       misses stands in the pending list with its measured error.
     - ``test_a_judged_curve_that_replays_its_base_is_marked``; the drive
       rows of the study run and their pending rows
   * - 3
     - The change did not bring every cell inside 10 mV (xor2_1 about
       100 mV, the drive study 27 to 84 mV, a few load studies 10 to 14 mV).
     - high
     - ``predict_<cell>`` runs on every cell and form in the study, a study
       that misses is left out of its file and listed with its figures, and
       no bound is widened.
     - The study run, ``signoff/pending``
   * - 4
     - A C_d at every height is no longer the paper's equations as stated,
       which have one C_d a gate, so the one-C_d result is the answer to
       whether they hold on sky130.
     - high
     - Every prediction file keeps the one-C_d form under ``paper``, and
       ``surge predict`` writes every study in that form beside the file
       (``paper/``). ``python -m surge.left_out`` plays those files back
       with the same bench on our own netlists in every study run, and the
       prediction tables give both forms side by side. The one-C_d form is
       reported, not gated, because no locked row names it.
     - ``test_the_paper_form_stands_below_each_table``,
       ``test_the_paper_view_puts_the_one_c_d_form_in_the_file_shape``; the
       study run
   * - 5
     - At the knee a 10 mV height bound is a width bound below 1 ps (inv_1
       at 4x rises about 52 mV a picosecond), while Δc(VDD) was bisected to
       0.1 ps.
     - medium
     - Δc(VDD) is bisected to 0.01 ps, and the header of every prediction
       file records it. The bench records every checked point, the first
       interval's among them, in ``predict_playback.json``, and the first
       interval is not printed on its own.
     - ``test_every_predicted_point_and_psi_follows_from_the_written_file_alone``
       checks the recorded resolution
   * - 6
     - A base height that the calibration curve does not reach took the
       nearest fitted value. On the drive study's 5 fF curve, measured only to
       300 ps, that moved the inv_8 tail width error from 7.2 % to 13.4 %.
     - medium
     - The calibration curve runs out to max(1, C_cal/C_base) times its base
       curve's last width, which reaches every base height while C_d is 0
       or more, and a point that still takes a held value is marked.
     - ``test_heights_below_the_calibration_take_the_nearest_fitted_ratio``
       and its mirror; the held count in the C_d tables
   * - 7
     - Extrapolation (4x, and the drive study to 1.25 fF per unit) can fold
       the predicted widths or make them negative.
     - medium
     - A factor that is not positive, or widths that do not rise, fail the
       curve as a folded prediction. Nothing is sorted or dropped.
     - ``test_factors_that_cannot_map_the_curve_fail``
   * - 8
     - C_d = (C_cal − ρ·C_base)/(ρ − 1) is infinite at ρ = 1 and negative
       past C_cal/C_base, while β2 is linear in ρ.
     - medium
     - β2 comes straight from ρ, ρ is recorded, C_d is null at ρ = 1, and a
       negative C_d is kept and counted.
     - ``test_a_ratio_of_exactly_1_gives_factor_1_and_no_c_d``,
       ``test_a_ratio_just_outside_the_old_range_is_kept_with_a_negative_c_d``,
       ``test_negative_c_d_are_counted_in_any_order``
   * - 9
     - Two equal heights in a row leave the inverse undefined, and the flat
       tail makes the inverse noisy.
     - low
     - A calibration curve whose heights do not fall at every width fails
       the fit with a message. None of the 240 curves of the last study had
       two equal heights. The noise is not tested.
     - ``test_a_calibration_curve_whose_heights_do_not_fall_fails``
   * - 10
     - With a β2 at every point, "equation 11" needs a definition, and a
       geometric mean of the β2 depends on which points it takes.
     - medium
     - ψ is equation 1 over the predicted curve, which is equation 11 with
       the limit carried along when every β2 is equal. The closed form uses
       the one-C_d β2. A curve that does not reach Δmax fails.
     - ``test_psi_of_one_ratio_is_the_carried_psi``,
       ``test_scaled_psi_with_factors_a_point_by_hand``,
       ``test_the_closed_form_with_the_paper_factor_by_hand``,
       ``test_a_load_base_curve_short_of_delta_max_fails_as_a_prediction_error``
   * - 11
     - The record could not be redone from C_d(H) and β2 alone.
     - low
     - Each predicted curve holds its base and calibration points, loads,
       widths of both networks, ρ, C_d, held flags, β2, the one-C_d form
       and the charge C_d, and the header the Δc resolution and Δmax.
     - ``test_every_predicted_point_and_psi_follows_from_the_written_file_alone``
