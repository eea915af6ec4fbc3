NRC model files
===============

``surge run`` writes one JSON file per corner, netlist form and cell, at
``<models>/tt/<form>/<cell>.nrc.json``. The committed files of the last full
study sit in ``models/tt/``, and a fresh run writes to ``build/models/tt/``.
A file holds a ``header``, which says what was simulated and how, and
``curves``, a list of records, one for every noise pin, side vector, steady
output state and load multiple of the cell. Each record carries the measured points of one
noise rejection curve and the DC figures of the same pin. The files are
generated and must not be edited by hand. Every number is in SI units (s, V,
F and V·s), so a width of 40 ps is stored as ``4e-11``.

A curve is only its points. Between two widths we interpolate with a monotone
piecewise cubic (PCHIP) in (ln Δ, H), which is ``surge/interpolate.py``. The
refinement of ``surge run``, the height at Δmax that closes the ψ integral and
``surge query`` all use it, and the playback bench has its own copy of the
same interpolant. The critical width at a height is its inverse. Below the first width (Δc(VDD)) no pulse up
to VDD flips the output. Beyond the last width the file gives no height, only
the DC bound Vmin.

Header
------

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Field
     - Unit
     - Content
   * - ``format``
     -
     - ``surge-nrc 1``. A reader refuses any other value.
   * - ``generator``
     -
     - the command that wrote the file
   * - ``surge_version``
     -
     - version of the surge package
   * - ``library``
     -
     - kit library, ``sky130_fd_sc_hd`` or ``sky130_fd_sc_hdll``
   * - ``form``
     -
     - netlist form, ``hd``, ``hd_cdl`` or ``hdll`` (see the README)
   * - ``cell``
     -
     - full cell name, for example ``sky130_fd_sc_hdll__nand3_1``
   * - ``corner``
     -
     - process corner of the device models, ``tt``
   * - ``vdd``
     - V
     - supply, read from the library's tt Liberty header (1.8)
   * - ``temperature``
     - °C
     - read from the same header (25)
   * - ``eta``
     -
     - η, the share of VDD by which the output must move to count as
       flipped (0.25). The output threshold Vc is VDD − ηVDD for a high output
       and ηVDD for a low one.
   * - ``pulse``
     -
     - the noise pulse: ``shape`` (a symmetric trapezoid from an ideal
       source), ``width`` (Δ is taken at half height), and
       ``delay_per_width``, ``edge_per_width`` and ``flat_per_width``, the
       start delay, each edge and the flat top as multiples of Δ (0.25, 0.25
       and 0.75)
   * - ``window``
     -
     - the observation window of a trial: ``end`` (the end of the trailing
       edge plus ``time_constants`` output time constants, 5) and
       ``max_step_per_width``, the largest time step as a multiple of Δ
       (0.00625, Δ/160)
   * - ``delta_max``
     - s
     - Δmax, the upper limit of the ψ integral, the same in every file of
       one run. It is the full-height critical width of the hd inv_1 at four
       times the largest input capacitance of the study, the larger of its
       two steady states (301.37 ps in the committed files).
   * - ``units``
     -
     - the units of the numbers: ``time`` s, ``voltage`` V, ``capacitance``
       F, ``psi`` V*s
   * - ``sha256``
     -
     - SHA-256 of the shipped netlist file of the form (``netlist``) and of
       every device model file that the tt section reaches (``models``, keyed
       by path under ``$PDK_ROOT``)

Curve record
------------

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Field
     - Unit
     - Content
   * - ``pin``
     -
     - the input that takes the noise pulse
   * - ``side``
     -
     - levels of the other inputs while the curve is measured, as a map of
       pin to 0 or 1 (empty for an inverter). Each side vector sensitises the
       pin, so the pin alone sets the output.
   * - ``state``
     -
     - steady output before the pulse, ``high`` or ``low``
   * - ``rest``
     -
     - level of ``pin`` at rest, 0 or 1, the level that gives ``state``
       under ``side``
   * - ``direction``
     -
     - ``rise`` when the pin rests at 0 and the pulse goes up, ``fall`` when
       it rests at 1 and the pulse goes down
   * - ``load``
     - F
     - the ideal capacitor on the output
   * - ``load_multiple``
     -
     - ``load`` as a multiple of the pin's own input capacitance, measured on
       the same cell and form (1 or 4)
   * - ``vmin``
     - V
     - Vmin, the DC amplitude on the pin at which the output crosses Vc
   * - ``noise_margin``
     - V
     - static noise margin, the DC amplitude at the first point where
       \|dVout/dVin\| reaches 1
   * - ``tau``
     - s
     - output time constant at this load, from the input's half-swing
       crossing to the output's 63.2 % point after a full-swing step. The
       window and the sensitisation check are set by it.
   * - ``delta_c``
     - s
     - Δc(VDD), the smallest width at which a full-height pulse flips the
       output, bisected to 0.01 ps. It is also the first of ``widths``.
   * - ``widths``
     - s
     - pulse widths at half height, rising, from Δc(VDD) to
       max(Δmax, 4·Δc(VDD)), at most 32
   * - ``heights``
     - V
     - critical height at each width, the smallest height seen to flip the
       output (bisection to 0.5 mV)
   * - ``psi``
     - V·s
     - ψ, the area between VDD and the curve from 0 to Δmax by the
       trapezoidal rule over the curve's widths, taking H = VDD below
       Δc(VDD). A curve whose Δc(VDD) is beyond Δmax has ψ = 0.
   * - ``status``
     -
     - ``ok`` for a measured curve, ``failed`` otherwise
   * - ``reason``
     -
     - why the curve failed, for example ``state mismatch`` or ``does not
       sensitise``, and empty for a measured curve

Every height, Vmin and the noise margin are amplitudes from the pin's rest
rail, so a rising and a falling pulse are on the same scale. A falling pulse
of height 1.0 V takes a pin that rests at 1.8 V down to 0.8 V. A failed
record has no widths and no heights, and its other numbers are either null
or what was measured before the failure, so none of them may be used.

State, rest and direction
-------------------------

The three fields name one situation from two sides. ``state`` is what the
output holds, and ``rest`` is the pin level that makes it hold that under
the side vector. The pulse always drives the pin away from its rest level,
so ``direction`` follows from ``rest``. Take the hdll nand3_1 with B and C
held at 1, where the output is the inverse of A:

.. list-table::
   :header-rows: 1

   * - ``state``
     - ``rest``
     - ``direction``
     - What is simulated
     - Flipped when the output
   * - ``high``
     - 0
     - ``rise``
     - A sits at 0 V and a pulse of height H rises to H
     - falls to 1.35 V
   * - ``low``
     - 1
     - ``fall``
     - A sits at 1.8 V and a pulse of height H falls to 1.8 V − H
     - rises to 0.45 V

For a cell with several side vectors per pin (xor2_1, mux2i_1, a21oi_2 B1)
the same pin and state appear once for each side vector, with their own
curves.

Example
-------

The first record of ``models/tt/hdll/nand3_1.nrc.json``, with ``widths`` and
``heights`` cut to their first three and last points (the file holds 12 of
each):

.. code-block:: json

   {
    "pin": "A",
    "side": {"B": 1, "C": 1},
    "state": "high",
    "rest": 0,
    "direction": "rise",
    "load": 2.2560311111111113e-15,
    "load_multiple": 1,
    "vmin": 0.8168975017136066,
    "noise_margin": 0.7463081107814024,
    "tau": 4.623673e-11,
    "delta_c": 1.772821886352539e-11,
    "widths": [1.772821886352539e-11, 2.293630551851483e-11, 2.9674391707844656e-11,
               3.013748917732239e-10],
    "heights": [1.8, 1.5892666031505243, 1.4304934626695953,
                0.8695145486799247],
    "psi": 2.253550289622508e-10,
    "status": "ok",
    "reason": ""
   }

So a 17.73 ps pulse on A needs the full 1800.0 mV to pull the output below
1.35 V, and a 301.37 ps pulse needs 869.5 mV, still 52.6 mV above Vmin
(816.9 mV).

Asking surge query
------------------

``surge query`` reads one curve and answers in ps, mV and V·ps. The curve is
named by its form, cell, pin, side vector, output state and load multiple.

.. list-table::
   :header-rows: 1

   * - Option
     - Meaning
     - Default
   * - ``--form``, ``--cell``
     - netlist form and cell without the library prefix
     - required
   * - ``--pin``
     - noise pin
     - the only one
   * - ``--side``
     - side vector, for example ``B=1,C=1``, or ``none``
     - the pin's only one
   * - ``--state``
     - steady output, ``high`` or ``low``
     - the only one
   * - ``--load``
     - load multiple, ``1`` or ``4x``
     - the smallest in the file
   * - ``--models``
     - folder that holds ``tt/<form>/<cell>.nrc.json``
     - ``models``
   * - ``--width PS`` or ``--height MV``
     - the critical height at a width, or the critical width at a height
     - neither, which prints the figures of the curve

Where a choice is left out and the file holds several, the command stops and
lists them. The question "at 40 ps, what glitch height flips hdll nand3_1
pin A, output high?" reads, from the repository root::

   $ surge query --form hdll --cell nand3_1 --pin A --state high --width 40
   curve: hdll sky130_fd_sc_hdll__nand3_1 pin A, side B=1,C=1, output high, pin at 0 V with a rising pulse, load 1x (2.256 fF), models/tt/hdll/nand3_1.nrc.json
   critical height at 40.00 ps: 1291.5 mV
   PCHIP in (ln width, height) between 38.39 ps (1308.0 mV) and 49.67 ps (1214.0 mV)

The same curve read the other way, and without a point:

.. code-block:: text

   $ surge query --form hdll --cell nand3_1 --pin A --state high --height 1100
   ...
   critical width at 1100.0 mV: 71.29 ps
   inverse of the PCHIP in (ln width, height) between 64.26 ps (1130.6 mV) and 83.14 ps (1058.3 mV)

   $ surge query --form hdll --cell nand3_1 --pin A --state high
   ...
   Vmin           816.9 mV
   noise margin   746.3 mV
   delta_c(VDD)   17.73 ps
   psi            225.4 V*ps, as stored in the model file
   delta_max      301.37 ps
   time constant  46.24 ps
   points         12, from 17.73 ps (1800.0 mV) to 301.37 ps (869.5 mV)

ψ is the stored value. For a record without one it is computed from the
points up to Δmax the way ``surge run`` computes it, and the line says so.
Outside the curve the answer says what holds instead of a number:

.. list-table::
   :header-rows: 1

   * - Question
     - Answer
   * - a width below Δc(VDD)
     - no pulse up to VDD flips the output
   * - a width beyond the last one
     - no height, only the DC bound Vmin
   * - a height from the first point's height up to VDD
     - Δc(VDD)
   * - a height between Vmin and the last point's height
     - a wide enough pulse flips the output, but the model gives no width
   * - a height at or below Vmin
     - no pulse of that height flips the output at any width

The command exits 0 with an answer, 1 when the chosen curve failed in its run
(the reason is printed), and 2 on bad input: an unknown form, cell, pin, side
vector, state or load (the message lists the allowed values), a missing or
garbled model file, a width or height that is not a positive number, or a
height above VDD.
