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

.PHONY: run test prepare hand kit setup clean rtl signoff mc layout faults views loopstudy \
	unmet release-check bench solverstudy idletable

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

# Simulation cost of the whole core (chimed/benches/simcost.py; not a test): CPU-s per µs of
# circuit time, schematic and extracted, idle and 0.85 FS, three runs each → reports/bench.md
bench: $(STAMP) prepare
	$(VPY) -m chimed.benches.simcost $(CONFIG)

# Solver settings chosen by measurement (chimed/benches/solver_study.py): the CI form's figures
# under each candidate against a tight reference → reports/studies/<config>_solver_settings.md
solverstudy: $(STAMP) prepare
	$(VPY) -m chimed.benches.solver_study $(CONFIG)

# Idle current at all 45 corners of both configs, per supply pin and per block
# (chimed/benches/idle_corners.py) → reports/signoff/<config>_idle.md; the spec's CI corner list
# must hold the worst one (tests/test_idle_corners.py)
idletable: $(STAMP) prepare
	$(VPY) -m chimed.benches.idle_corners --config earpiece --config loud

hand: $(STAMP)
	$(VPY) -m chimed.cli hand --config $(CONFIG)

kit: $(STAMP)
	$(VPY) -m chimed.cli kit --full

# The inputs that several test workers read (kit characterisation, controller builds, compiled
# Verilog-A models), made once into build/shared/ before the workers start (chimed/prepare.py).
prepare: $(STAMP)
	$(VPY) -m chimed.prepare

# The test suite, then the list of unmet figures (unmet.yaml) with this run's values beside the
# recorded best; the list check fails the run when an entry that CI measures was not measured.
# Then the integrator's CM-loop margins this run measured (cell and averaged core, schematic and
# extracted), each with its verdict, and what backs them: T's sign at DC and the closed loop's
# least-damped pole (issue 34: CI prints them).
# Each pytest worker writes only under build/tests/<worker>/ (emptied first); nproc gives the CPUs
# this process may use (affinity), and one job server holds all workers' tool runs to that count.
test: $(STAMP) prepare
	@rm -rf build/tests build/unmet_seen.json
	@rc=0; $(VPY) -m pytest -q -n $$(nproc) --dist loadfile --durations=30 tests || rc=$$?; \
	$(VPY) -m chimed.unmet --seen build/unmet_seen.json --require-ci-seen \
	  --show '^CMFB (loop (phase|gain|gain-reduction) margin|loop gain at DC|closed-loop least damping)' \
	  || rc=$$((rc | $$?)); \
	exit $$rc

# The list of unmet figures and items not built (with the last test run's values, if any).
unmet: $(STAMP)
	$(VPY) -m chimed.unmet --seen build/unmet_seen.json

# Exits non-zero while any entry of unmet.yaml is not out of reach: no release is cut.
release-check: $(STAMP)
	$(VPY) -m chimed.unmet --release-check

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
