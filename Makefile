# chimed — top-level flow. Two commands do everything on a fresh machine (README.md):
#   make run     the main job (today: hand analysis and reports; later the full sign-off of CONFIG)
#   make test    the test suite (what CI runs)
SHELL := /bin/bash
CONFIG ?= earpiece
PYTHON ?= python3
VENV := .venv
VPY := $(VENV)/bin/python
STAMP := $(VENV)/.installed
export TMPDIR ?= /tmp

.PHONY: run test hand kit setup clean rtl

$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install -q --upgrade pip
	$(VPY) -m pip install -q -e '.[test]'
	touch $@

setup: $(STAMP)

# Main job: sign-off of CONFIG (earpiece by default). Milestone 1: kit data + hand analysis.
run: $(STAMP)
	$(VPY) -m chimed.cli hand --config earpiece --config loud

hand: $(STAMP)
	$(VPY) -m chimed.cli hand --config $(CONFIG)

kit: $(STAMP)
	$(VPY) -m chimed.cli kit --full

test: $(STAMP)
	$(VPY) -m pytest -q -n $$(nproc) --durations=15 tests

clean:
	rm -rf build
