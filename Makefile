# SURGE: set-up, main job and checks
PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
CONFIGS := hd hd_cdl hdll
LIBRARY_FORMS := hd hdll
SAMPLE := signoff/sample.toml
export PATH := $(abspath $(BIN)):$(PATH)

# One identifier for each make invocation. Our own checks record it with their
# result, and the verdict counts only records of this run as stand-ins.
override SURGE_RUN := $(shell od -An -N8 -tx8 /dev/urandom | tr -d ' ')
export SURGE_RUN

.PHONY: tools setup run sample study record check test signoff verdict pending

tools:
	@command -v ngspice >/dev/null || { echo "error: ngspice is not on PATH" >&2; exit 1; }
	@command -v signoff >/dev/null || { echo "error: signoff is not on PATH" >&2; exit 1; }
	@command -v sta >/dev/null || { echo "error: OpenSTA (sta) is not on PATH" >&2; exit 1; }
	@command -v yosys >/dev/null || { echo "error: yosys is not on PATH" >&2; exit 1; }
	@command -v yosys-abc >/dev/null || { echo "error: yosys-abc is not on PATH" >&2; exit 1; }

$(BIN)/surge: pyproject.toml | tools
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e ".[test]"

setup: tools $(BIN)/surge

run: tools setup
	$(BIN)/surge run
	$(BIN)/surge lib
	$(BIN)/surge predict

# what CI measures, signed off by signoff/ci/
sample: tools setup
	$(BIN)/surge run --sample $(SAMPLE)
	$(BIN)/surge lib --sample $(SAMPLE)
	$(BIN)/surge predict --sample $(SAMPLE)

# every cell and study, signed off by the full configurations, and its record
# doc/study.json; JOBS=N limits surge run and surge lib
study: tools setup
	$(BIN)/python -m surge.study run $(if $(JOBS),--jobs $(JOBS))

# the tree against doc/study.json, ahead of the long steps
record: tools setup
	$(BIN)/python -m surge.study check

test: tools setup
	$(BIN)/python -m pytest tests -q

# every CI configuration runs whole, then our own timing checks, then the
# verdict reads each report; a failed step does not stop the later ones
signoff: tools setup
	@status=0; for config in $(CONFIGS); do \
		signoff run signoff/ci/$$config.toml || status=1; \
	done; \
	for form in $(LIBRARY_FORMS); do \
		name=surge_sky130_fd_sc_$${form}__tt_025C_1v80; \
		for lib in build/lib/tt/$$name.lib build/lib/tt/three_state/$${name}_three_state.lib; do \
			$(BIN)/python -m surge.paths --lib $$lib --form $$form || status=1; \
		done; \
	done; \
	$(BIN)/python -m surge.timing_report || status=1; \
	$(BIN)/python -m surge.verdict $(CONFIGS) || status=1; \
	exit $$status

verdict: tools setup
	$(BIN)/python -m surge.verdict $(CONFIGS)

pending: tools setup
	$(BIN)/python -m surge.pending signoff/pending

check: tools test record sample signoff pending
