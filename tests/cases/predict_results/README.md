# Inputs of tests/test_predict_results.py

A hand-written hd run of three target cells, laid out as `make study` leaves
it: the prediction files under `predict/tt/hd/` with their `left_out/` and
`paper/` files beside them, signoff's report under `signoff/hd/`, the bench
record of each judged cell under `signoff/hd/spec/predict_<cell>/tt/`, and the
records of our own playback (`python -m surge.left_out`) under
`predict_left_out/<kind>/hd/<cell>/run/`. The `figures.json` that the playback
also writes is not read by the tables, so the case has none.

nand3_1 holds the load study from one base curve (2x and 4x). inv_8 holds the
load study from its two base curves and the drive study from inv_1 at 10 fF.
inv_2 holds only the drive study, left out, so it has no prediction file of
its own and no locked row in the report. Its 10 fF curve has a load per unit
width of 5 fF, the calibration load, so it replays the calibration curve.

The fitted fields follow from the ratios by the product's own equations,
rounded to six digits. The nand3_1 base curve has a negative C_d at 1.1 V
(ρ = 3.04, past C_cal/C_base = 3) and one held point. The inv_8 output-low
base curve has ρ exactly 1 at 1.0 V and at its held point below, so two of its
C_d are null. Every drive base curve reaches three of its four heights.

The errors are unequal on purpose, with the worst width in the first curve of
nand3_1 and in the last of inv_8 (a bound there). One width error (2.0001 %)
lies just past a bin edge and one (-5 %) on an edge. In the drive study curve 1
has a direct ψ of 0 (an infinite error, written `Infinity`), curve 2 failed
sensitisation, and the charge run of the output-low base curve failed (null).
The paper-form records carry other errors than signoff's, and their drive
curve 2 failed sensitisation on our netlist too.

Each paper file is `predict.paper_view` of the curves of the prediction or
left-out file, and the paper records play back their ψ. The report's `inputs`
hold the SHA-256 of the two prediction files, so a change to either must update
them. The tests copy the tree and refresh them.
