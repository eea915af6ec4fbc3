# SURGE: set-up, main job and checks
PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
CONFIGS := hd hd_cdl hdll
export PATH := $(abspath $(BIN)):$(PATH)

.PHONY: setup run check test signoff pending

$(BIN)/surge: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e ".[test]"
	@command -v ngspice >/dev/null || { echo "error: ngspice is not on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "error: signoff is not on PATH"; exit 1; }

setup: $(BIN)/surge

run: setup
	$(BIN)/surge run

test: setup
	$(BIN)/python -m pytest tests -q

signoff: setup
	@status=0; for config in $(CONFIGS); do \
		signoff run signoff/$$config.toml || status=1; \
	done; exit $$status

pending: setup
	$(BIN)/python -m surge.pending signoff/pending

check: test run signoff pending
