# Study record cases

Inputs of `tests/test_study.py`. None of them is a measurement.

| File | Stands in for |
|---|---|
| `kit/*` | three kit files, so that a record can be written without the kit's digests |
| `run_output.txt` | lines in the shape of `surge run`'s output; Δmax and its load are those of the committed model files, from the study run of ef9d1bc, the hdll inv_8 capacitance is that of the 1e14372 CI run, and the other capacitances are made up |
| `timing_summary.json` | `build/checks/timing_summary.json` of run `run-1`, in the shape that `surge.timing_report` writes, with made-up figures |
