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

.PHONY: run test hand kit setup clean rtl signoff mc layout faults views loopstudy

$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install -q --upgrade pip
	$(VPY) -m pip install -q -e '.[test]'
	touch $@

setup: $(STAMP)

# Main job: sign-off of CONFIG (earpiece by default): kit data + hand analysis (both configs),
# layout sign-off of every cell, the system sign-off table (short form; FULL=1: every corner),
# the planted-fault runner, the hand-over views (symbol, Verilog-A model validated, datasheet).
run: $(STAMP)
	$(VPY) -m chimed.cli run --config $(CONFIG) $(if $(FULL),--full,)

layout: $(STAMP)
	$(VPY) -m chimed.cli layout --config $(CONFIG)

faults: $(STAMP)
	$(VPY) -m chimed.signoff.faults --config $(CONFIG)

views: $(STAMP)
	$(VPY) -m chimed.cli views --config $(CONFIG) --validate

# Loop distortion study of CONFIG (design aid, chimed/benches/loop_study.py):
# reports/studies/<config>_loop_thd.md
loopstudy: $(STAMP)
	$(VPY) -m chimed.benches.loop_study $(CONFIG) --report

hand: $(STAMP)
	$(VPY) -m chimed.cli hand --config $(CONFIG)

kit: $(STAMP)
	$(VPY) -m chimed.cli kit --full

test: $(STAMP)
	$(VPY) -m pytest -q -n $$(nproc) --dist loadfile --durations=30 tests

clean:
	rm -rf build

# Sign-off table of CONFIG (chimed/signoff/table.py): FORM=short (default: every bench, short
# records, the spec's CI corners), FORM=ci (what the tests run), FULL=1 (every corner: long).
FORM ?= short
signoff: $(STAMP)
	$(VPY) -m chimed.signoff.table --config $(CONFIG) $(if $(FULL),--full,--form $(FORM))

# PSRR Monte Carlo of CONFIG with N samples (averaged model, fixed seed): yield and its CI.
N ?= 400
mc: $(STAMP)
	$(VPY) -m chimed.signoff.table --config $(CONFIG) --mc $(N)
