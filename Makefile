# SURGE: set-up, main job and checks
PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
CONFIGS := hd hd_cdl hdll
export PATH := $(abspath $(BIN)):$(PATH)

# One identifier for each make invocation. Our own checks record it with their
# result, and the verdict counts only records of this run as stand-ins.
override SURGE_RUN := $(shell od -An -N8 -tx8 /dev/urandom | tr -d ' ')
export SURGE_RUN

.PHONY: tools setup run check test signoff verdict pending

tools:
	@command -v ngspice >/dev/null || { echo "error: ngspice is not on PATH" >&2; exit 1; }
	@command -v signoff >/dev/null || { echo "error: signoff is not on PATH" >&2; exit 1; }

$(BIN)/surge: pyproject.toml | tools
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e ".[test]"

setup: tools $(BIN)/surge

run: tools setup
	$(BIN)/surge run

test: tools setup
	$(BIN)/python -m pytest tests -q

# every configuration runs whole, and then the verdict reads each report
signoff: tools setup
	@status=0; for config in $(CONFIGS); do \
		signoff run signoff/$$config.toml || status=1; \
	done; \
	$(BIN)/python -m surge.verdict $(CONFIGS) || status=1; \
	exit $$status

verdict: tools setup
	$(BIN)/python -m surge.verdict $(CONFIGS)

pending: tools setup
	$(BIN)/python -m surge.pending signoff/pending

check: tools test run signoff pending
