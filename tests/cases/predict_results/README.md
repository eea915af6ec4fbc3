# Inputs of tests/test_predict_results.py

A hand-written hd run of two target cells, laid out as `make study` leaves it:
the prediction files under `predict/tt/hd/`, signoff's report under
`signoff/hd/` and the bench record of each cell under
`signoff/hd/spec/predict_<cell>/tt/`.

nand3_1 holds the load study from one base curve (2x and 4x). inv_8 holds the
load study from its two base curves and the drive study from inv_1 at 10 fF.
The errors are unequal on purpose, with the worst width in the first curve of
nand3_1 and in the last of inv_8 (a bound there). One width error (2.0001 %)
lies just past a bin edge and one (-5 %) on an edge. In the drive study curve 1
has a direct ψ of 0 (an infinite error, written `Infinity`), curve 2 failed
sensitisation, and the charge run of the output-low base curve failed (null).

The report's `inputs` hold the SHA-256 of the two prediction files, so a change
to either must update them. The tests copy the tree and refresh them.
