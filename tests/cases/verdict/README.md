# Verdict cases

The scratch project in `project/` gives signoff one small configuration for
each case of the CI verdict, and `make_fixtures.py` runs signoff on a copy of
it outside the repository (a copy inside would be compared with the lock). The
reports land in `tests/fixtures/signoff_reports/`. To regenerate them, run from
the repository root:

    .venv/bin/python tests/cases/verdict/make_fixtures.py

| Configuration | What signoff sees | signoff | CI verdict |
|---|---|---|---|
| pass | inv_1, wholly in the Liberty | PASS | accepted |
| left | inv_8 left out, under its `present` row with an error | OPEN | accepted |
| corner | corner ss left out, under its `present` row with an error | OPEN | accepted |
| wild | inv_8 left out, under a `present` row with a wildcard | OPEN | refused |
| bare | inv_8 left out, under a `present` row with no error | OPEN | refused |
| failing | inv_8 left out and not listed | FAIL | refused |
| hd | a bench row of 12 mV against 10 mV under `hd:spec:inv_8_*` | OPEN | refused |
| toy | the same row under `toy:spec:*` with a `tool:` reason | OPEN | refused |
| rebuilt | a committed view that differs from the built one, under a `tool:` row | OPEN | accepted only with a passing record of its stand-in from the same run |
| nostand | the same, under a `tool:` row that names no stand-in | OPEN | refused |

`project/lib/inv_1.lib` is written by `make_fixtures.py` too. Its pin
capacitance is measured by `surge.capacitance` on the hd inv_1 at 1.8 V and
25 C, and its area is taken from the cell's size in the kit's LEF. It has no
timing groups. The toy bench prints the figure given on its command line, and
the errors quoted in `project/signoff/pending` are test inputs. Neither is a
measurement.
