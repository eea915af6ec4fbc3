Prediction files
================

``surge predict`` writes one JSON file per netlist form and target cell, at
``<predict>/tt/<form>/<cell>.predict.json`` for the hd and hdll forms. The
committed files of the last full study sit in ``predict/tt/``, and a fresh run
writes to ``build/predict/tt/``. A file holds a ``header`` and ``studies``,
one section for each prediction study of that cell (``load`` for inv_1 and the
six study cells, ``drive`` for inv_2, inv_4 and inv_8). Each section lists the
predicted curves of the study, and each curve carries its base curve, its
calibration curve and everything the prediction took from them, so a reader
can redo it from the file alone. Every number is in SI units (s, V, F and
V·s). The files are generated and must not be edited by hand.

How a curve is predicted
------------------------

Equations 9 and 10 of the paper scale a curve's widths by
β2 = (W_b/W)·(C_L' + W·C_d)/(C_L + W_b·C_d) at fixed heights (β1 = 1 in both
studies). We measured that the effective C_d is not one number a curve: at
one height the width ratio of two loads gives the same C_d for 2x, 3x, 4x and
6x loads within about 0.02 fF near the knee of hd inv_1, but C_d moves from
0.68 to 1.01 fF between 1.1 V and 1.8 V. One C_d a curve left the knee of the
4x prediction 18 to 36 mV off on five cells. So we fit the ratio
ρ = Δ_cal(H)/Δ_base(H) of the calibration curve to the base curve at every
height of the base curve, by the calibration curve's own interpolant
inverted. The first points pair up as the two Δc(VDD). β2 then follows from ρ
at each point (it is linear in ρ and stays defined at ρ = 1, where C_d itself
would be infinite), and the predicted curve is (β2_i·Δ_i, H_i). This is
interpolation in load between two measured curves at each height, good near
the loads it was fitted on, and C_d(H) is reported, not offered as a property
of the cell.

The calibration curve runs out to max(1, C_cal/C_base) times the base curve's
last width, which reaches every height of the base curve while C_d is 0 or
more. A height it does not reach takes the ρ of the nearest height it does,
and ``c_d_held`` marks that point.

The paper's own form, one C_d a curve, is kept beside it under ``paper``: the
one ρ whose scaled base curve meets the calibration curve best, by least
squares in height at the calibration curve's points, with its β2, widths and
ψ. The paper's closed form of ψ uses that β2.

ψ of a predicted curve is equation 1 over its points up to Δmax by the
trapezoidal rule, the height at Δmax from the curve's interpolant. With one
β2 for every point this is equation 11 with the upper limit carried along,
β2·ψ_base(Δmax/β2), and the code takes that form then. A predicted curve that
does not reach Δmax is an error, never cut short.

Header
------

.. list-table::
   :header-rows: 1
   :widths: 24 10 66

   * - Field
     - Unit
     - Content
   * - ``format``
     -
     - ``surge-predict 1``
   * - ``generator``
     -
     - the command and source file that wrote it
   * - ``surge_version``, ``library``, ``form``, ``corner``
     -
     - as in an NRC model file
   * - ``cell``
     -
     - the target cell, full name; the bench refuses a file of another cell
   * - ``vdd``, ``temperature``, ``eta``
     - V, C
     - the operating point and η of every base and calibration curve
   * - ``pulse``, ``window``
     -
     - the pulse and observation window, as in an NRC model file
   * - ``delta_max``
     - s
     - the integration limit of ψ, the same as in the NRC model files
   * - ``delta_c_resolution``
     - s
     - the bisection stop of Δc(VDD) (0.01 ps)
   * - ``units``, ``sha256``
     -
     - units, and the SHA-256 of the netlist and of every model file
   * - ``studies``
     -
     - the studies under ``studies``, in this order

Study sections
--------------

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Field
     - Content
   * - ``equations``
     - the paper's equations the study uses (``9 and 10 with W fixed``, or ``8, 9 and 10``)
   * - ``calibration``
     - the calibration curve the study fits on, which no check ever targets
   * - ``curves``
     - the predicted curves, below

Predicted curves
----------------

.. list-table::
   :header-rows: 1
   :widths: 24 10 66

   * - Field
     - Unit
     - Content
   * - ``pin``, ``side``, ``state``, ``rest``, ``direction``
     -
     - which curve, as in an NRC model file
   * - ``load``
     - F
     - the target's load capacitor on the output
   * - ``load_multiple``
     -
     - 2 or 4 (load study), 1 or 4 (drive study at the cell's own loads), or null for the fixed 10 fF
   * - ``load_per_unit``
     - F
     - ``load`` over W/W_base; inv_2 at 10 fF has the 5 fF of the drive study's own calibration
   * - ``base``
     -
     - the base curve: ``cell``, ``load``, ``load_multiple``, ``vmin``, ``delta_c``, ``widths``, ``heights``, ``psi``
   * - ``calibration``
     -
     - the calibration curve: ``cell``, ``load``, ``load_multiple``, ``widths``, ``heights``
   * - ``ratio``
     -
     - ρ at every base point
   * - ``c_d``
     - F
     - C_d at every base point from its ρ (null where ρ is exactly 1); negative where the calibration curve widens more than the load
   * - ``c_d_held``
     -
     - true at a base point that the calibration curve does not reach
   * - ``c_d_fitted``
     -
     - the count of base points the calibration curve reaches
   * - ``c_d_charge``
     - F
     - C_d by charge over swing at the base cell's output, reported beside the fit
   * - ``w_base``, ``w``
     - m
     - width of the pulling network of the base and target cell, w·m·mult of the devices on the output
   * - ``beta1``, ``beta2``
     -
     - 1, and β2 at every base point
   * - ``vmin``, ``delta_c``
     - V, s
     - the predicted Vmin (the base curve's) and Δc(VDD)
   * - ``widths``, ``heights``
     - s, V
     - the predicted curve
   * - ``psi``
     - V·s
     - ψ of the predicted curve
   * - ``psi_closed_form``
     - V·s
     - the paper's β·ψ_base + (1 − β)(VDD − Vmin)·Δmax with the one-C_d β2, reported, not checked
   * - ``paper``
     -
     - the one-C_d form: ``ratio``, ``c_d``, ``beta2``, ``widths`` and ``psi``

Files beside the prediction files
---------------------------------

``surge predict`` also writes, under ``<predict>/tt/<form>/``, the folder
``paper/`` with every study of the cell in the paper's one-C_d form, and
``left_out/`` with a study that a full study found to miss. Both have the
format above, and neither is judged by a configuration. ``python -m
surge.left_out`` plays every such file back with the same bench on our own
netlists (the kit's hd SPICE and our conversion of the hdll CDL), so their
errors stay measured in every study run.
