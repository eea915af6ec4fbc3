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
     - Belongs to prediction, which is not built yet and stands on the
       pending list.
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
change, worked cases through it on scratch decks.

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
       ``surge:montecarlo:samples``.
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
       ``surge:montecarlo:samples``.
