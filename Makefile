# ---------------------------------------------------------------------------
# Makefile  set-up, tests and the CI sample
# ---------------------------------------------------------------------------

PYTHON ?= python3
VENV   := .venv
BIN    := $(VENV)/bin

.PHONY: setup test sample clean

setup:
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e ".[test]"

test:
	$(BIN)/python -m pytest -q

sample:
	$(BIN)/wavestrike characterise --sample

clean:
	rm -rf build
