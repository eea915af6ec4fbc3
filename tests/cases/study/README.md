# Study record cases

Inputs of `tests/test_study.py`. None of them is a measurement.

| File | Stands in for |
|---|---|
| `kit/*` | three kit files, so that a record can be written without the kit's digests |
| `run_output.txt` | lines in the shape of `surge run`'s output; Δmax, its load and the hdll inv_8 capacitance are the figures of the 1e14372 CI run quoted in doc/results.rst, the other capacitances are made up |
| `timing_summary.json` | `build/checks/timing_summary.json` of run `run-1`, in the shape that `surge.timing_report` writes, with made-up figures |
