# flint-cv: make run (the default job) and make test (tests, CI sample, sign-off)
SHELL := /bin/bash
PYTHON ?= python3
# The virtual environment. .ci/run sets VENV to a folder outside the project, so that the
# copies of the project that signoff makes for its planted faults do not each carry it.
VENV ?= .venv
BIN := $(VENV)/bin
# make run WORKERS=4 and make test WORKERS=4 set the worker processes (default: up to 8).
# pytest runs on WORKERS processes too, by default one per core.
WORKERS ?=
FLINT := $(BIN)/flint-cv $(if $(WORKERS),--workers $(WORKERS))
# nproc honours taskset, but it also reports OMP_NUM_THREADS when that is set, so we unset it.
CORES := $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
TEST_WORKERS := $(or $(WORKERS),$(CORES))
PYTEST := $(BIN)/pytest -q -p no:cacheprovider -n $(TEST_WORKERS) --dist loadgroup --durations=25

.PHONY: run test venv

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

run: venv
	$(FLINT) run

# Each step prints its wall time; the sample prints its own stage times too. pytest runs after
# the sample, whose tables of inv_2's devices the slow tests read where their keys match.
test: venv
	@echo "== cores: $(CORES) (nproc), workers: $(TEST_WORKERS)"
	@set -o pipefail; total=$$(date +%s); \
	step() { local name=$$1; shift; local start=$$(date +%s); echo "== step $$name"; \
	  "$$@" || { echo "== step $$name failed after $$(( $$(date +%s) - start )) s"; exit 1; }; \
	  echo "== step $$name: $$(( $$(date +%s) - start )) s"; }; \
	step sample $(FLINT) sample; \
	step pytest env FLINTCV_TEST_TABLES=build $(PYTEST); \
	step pending cat signoff/pending; \
	step signoff env PATH="$(abspath $(BIN)):$$PATH" signoff run signoff/flint-cv.toml; \
	step compare $(FLINT) compare --job sample; \
	echo "== make test: $$(( $$(date +%s) - total )) s"
