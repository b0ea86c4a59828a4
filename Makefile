# ---------------------------------------------------------------------------
# Makefile  set-up, main job and tests
# ---------------------------------------------------------------------------

PYTHON ?= python3
VENV   := .venv
BIN    := $(VENV)/bin
STAMP  := $(VENV)/.installed
PLAN   ?= sample

.PHONY: run test venv signoff-sample signoff-library clean

# .venv is made on first use and again when the package list changes
$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e ".[test]"
	touch $(STAMP)

venv: $(STAMP)

run: $(STAMP)
ifeq ($(PLAN),sample)
	$(BIN)/wavestrike characterise --sample
else ifeq ($(PLAN),library)
	$(BIN)/wavestrike characterise
else
	$(error PLAN must be sample or library, not $(PLAN))
endif

test: $(STAMP)
	$(BIN)/python -m pytest -q

signoff-sample: $(STAMP)
	signoff run signoff/sample.toml

signoff-library: $(STAMP)
	signoff run signoff/library.toml

clean:
	rm -rf build
