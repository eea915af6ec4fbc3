Results
=======

The figures below come from one run: the CI run on a clean clone of commit
959e838 restricted to two cores (``taskset -c 0,1``). Its ``surge run`` wrote
model files equal to the committed samples in ``models/tt`` (signoff's
[[rebuilt]] check passed), and its signoff reports gave the playback figures.
They were read from those files and from ``build/signoff/<form>/report.json``.

Operating point and integration limit
-------------------------------------

Both libraries' tt Liberty headers give 1.8 V and 25 C. The largest input
capacitance of any study pin in any form is the hdll inv_8 pin A at 18.05 fF,
so the largest load is 72.20 fF, and the hd inv_1 at that load needs 301.38 ps
at full height (Δmax). The bisection of our own in ``tests/test_limit.py``,
with its own deck, gave 301.22 ps (``pytest -s tests/test_limit.py`` on the
same code, outside CI).

Pin A curves at the 1x load
---------------------------

Heights are amplitudes from the pin's rest rail. ψ is in V·ps.

.. list-table::
   :header-rows: 1

   * - Form
     - Cell
     - Output
     - Load (fF)
     - Vmin (mV)
     - Noise margin (mV)
     - Δc(VDD) (ps)
     - ψ
   * - hd
     - inv_8
     - high
     - 16.45
     - 766.9
     - 695.9
     - 5.52
     - 273.4
   * - hd
     - inv_8
     - low
     - 16.45
     - 982.6
     - 924.2
     - 12.10
     - 200.1
   * - hd
     - nand3_1
     - high
     - 2.06
     - 779.3
     - 707.5
     - 15.07
     - 241.8
   * - hd
     - nand3_1
     - low
     - 2.06
     - 970.1
     - 911.3
     - 14.06
     - 192.3
   * - hd_cdl
     - inv_8
     - high
     - 16.67
     - 819.1
     - 742.2
     - 6.03
     - 259.8
   * - hd_cdl
     - inv_8
     - low
     - 16.67
     - 929.2
     - 868.7
     - 10.33
     - 219.1
   * - hd_cdl
     - nand3_1
     - high
     - 2.08
     - 834.8
     - 757.0
     - 16.54
     - 227.3
   * - hd_cdl
     - nand3_1
     - low
     - 2.08
     - 913.5
     - 852.2
     - 12.03
     - 212.0
   * - hdll
     - inv_8
     - high
     - 18.05
     - 803.9
     - 733.4
     - 6.53
     - 259.0
   * - hdll
     - inv_8
     - low
     - 18.05
     - 953.5
     - 898.7
     - 12.31
     - 201.3
   * - hdll
     - nand3_1
     - high
     - 2.26
     - 816.9
     - 746.3
     - 17.79
     - 225.4
   * - hdll
     - nand3_1
     - low
     - 2.26
     - 941.5
     - 886.6
     - 14.14
     - 192.9

Note that hd and hd_cdl differ by up to 57 mV in Vmin for the same cell. That
share comes from the netlist form alone (the CDL's sa, sb and sd), which is
why the twins are compared as hd_cdl against hdll. The twin findings
themselves are not built yet.

Playback through signoff
------------------------

Worst figure over all curves of each cell, against the locked bounds
(wrong_side 0, height 10 mV, width ratio 1, ψ 5 %). Every curve count,
unsensitized and state_mismatch figure met its row as well.

.. list-table::
   :header-rows: 1

   * - Form
     - Cell
     - wrong_side
     - height_error_mv
     - width_error_ratio
     - psi_error_pct
   * - hd
     - inv_8
     - 0
     - 0.55
     - 0.010
     - 0.041
   * - hd
     - nand3_1
     - 0
     - 0.69
     - 0.020
     - 0.044
   * - hd_cdl
     - inv_8
     - 0
     - 0.63
     - 0.017
     - 0.040
   * - hd_cdl
     - nand3_1
     - 0
     - 0.53
     - 0.027
     - 0.081
   * - hdll
     - inv_8
     - 0
     - 1.02
     - 0.010
     - 0.036
   * - hdll
     - nand3_1
     - 0
     - 0.51
     - 0.027
     - 0.038

The width ratio moves in steps of about 0.02, because the bench's direct
width search stops at 0.1 % of the width, which is 0.02 of the 5 % rule.
Both planted faults were caught in that run: the η fault made the hd inv_8
wrong_side row fail (88 pulses on the wrong side), and the doubled pull-down
length of the hdll nand3_1 made its psi_error row fail (31.1 %).
