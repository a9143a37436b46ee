# chimed controller: RTL sim, synthesis, gate-level sim, trace compare, equivalence, d_cosim.
# Usage: make -C rtl [all|lint|sim|synth|gl|compare|equiv|cosim|cosim-check|cosim-neg|clean]
# All outputs under ../build/rtl (override B=...). RTL=... replaces the controller source
# (used by tests/test_rtl.py for planted mutations).

SHELL      := /bin/bash
.SHELLFLAGS := -o pipefail -c
RTLDIR     := $(CURDIR)
B          ?= $(abspath $(RTLDIR)/../build/rtl)
RTL        ?= $(RTLDIR)/chimed_ctrl.v
TB         := $(RTLDIR)/tb_chimed_ctrl.v
FAST       := $(RTLDIR)/chimed_ctrl_fast.v
DECK       := $(RTLDIR)/cosim_smoke.cir

# The kit: PDK_ROOT comes from the environment (no default).  Only synth, gl and equiv need it
# (the Liberty and the cells' Verilog); the check sits in the variables their recipes expand, so
# lint, sim, cosim* and clean run without it, and those three stop with a message that says why.
SCLIB       = $(call need_kit)/libs.ref/sky130_fd_sc_hd
LIB         = $(SCLIB)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELLV       = $(SCLIB)/verilog/primitives.v $(SCLIB)/verilog/sky130_fd_sc_hd.v
need_kit    = $(if $(strip $(PDK_ROOT)),$(if $(wildcard $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib),$(PDK_ROOT)/sky130A,$(error PDK_ROOT=$(PDK_ROOT) holds no sky130A/libs.ref/sky130_fd_sc_hd/lib: set PDK_ROOT to the folder holding the sky130A kit)),$(error PDK_ROOT is not set: synth, gl and equiv need the sky130A kit; export PDK_ROOT=<the folder holding sky130A>))

# vlnggen (the Verilator build script shipped with ngspice): beside the ngspice on PATH, else the
# usual install folders.  Only the cosim builds need it.
NGSPICE_BIN := $(shell command -v ngspice 2>/dev/null)
ifndef VLNGGEN
VLNGGEN := $(firstword $(wildcard $(foreach b,$(NGSPICE_BIN) $(realpath $(NGSPICE_BIN)),$(abspath $(dir $(b))../share/ngspice/scripts/vlnggen)) /usr/local/share/ngspice/scripts/vlnggen /usr/share/ngspice/scripts/vlnggen))
endif
need_vlnggen = $(if $(VLNGGEN),$(VLNGGEN),$(error no vlnggen script: none beside ngspice on PATH ($(or $(NGSPICE_BIN),ngspice not found)) nor in /usr/local/share or /usr/share; set VLNGGEN=<path of ngspice's scripts/vlnggen>))

# Every ngspice run here starts in its own run folder with a local .spiceinit written first:
# ngspice reads ./.spiceinit and then no other (without one it reads ~/.spiceinit, so a file in
# HOME could change a run).  One thread per run (several runs at once); the rest as chimed's
# own decks (chimed/ngspice.py SPICEINIT).
SPICEINIT   := set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset skywaterpdk\n
NGSPICE     := printf '$(SPICEINIT)' > .spiceinit && OMP_NUM_THREADS=1 ngspice
# Verilator's C++ build in one process: a make of this folder runs in one job slot of chimed's
# budget (chimed/cores.py), which a parallel g++ build would overrun
VLBUILD     := --build-jobs 1

# Parameters used by the testbench AND by synthesis (the gate netlist is built with these).
RS ?= 4
OQ ?= 3
RC ?= 20
RE ?= 1
EXPECT_RE ?= 1
TBP := -Ptb_chimed_ctrl.RS=$(RS) -Ptb_chimed_ctrl.OQ=$(OQ) -Ptb_chimed_ctrl.RC=$(RC) \
       -Ptb_chimed_ctrl.RE=$(RE) -Ptb_chimed_ctrl.EXPECT_RE=$(EXPECT_RE)
PSTAMP := $(B)/params_$(RS)_$(OQ)_$(RC)_$(RE)

export TMPDIR := /tmp
# Yosys's embedded Python and Verilator's build (python3 verilator_includer) import the user's
# site folder under HOME (~/.local/lib/python3.*/site-packages, its usercustomize): not here.
export PYTHONNOUSERSITE := 1

.PHONY: all lint sim synth gl compare equiv cosim cosim-check cosim-neg clean
all: lint sim synth gl compare equiv cosim cosim-check cosim-neg

$(B) $(B)/cosim $(B)/cosim_noretry:
	mkdir -p $@

lint: | $(B)
	verilator --lint-only -Wall $(RTL) 2>&1 | tee $(B)/lint.log
	verilator --lint-only -Wall --top-module chimed_ctrl_fast $(FAST) $(RTL) 2>&1 | tee -a $(B)/lint.log

# ---------------- RTL simulation ----------------
sim: | $(B)
	iverilog -g2012 $(TBP) -o $(B)/tb_rtl.vvp $(TB) $(RTL)
	vvp -n $(B)/tb_rtl.vvp +trace=$(B)/trace_rtl.txt 2>&1 | tee $(B)/sim_rtl.log
	grep -Eq '^[0-9]+ passed, 0 failed' $(B)/sim_rtl.log

# ---------------- synthesis ----------------
synth: $(B)/chimed_ctrl_gl.v

$(PSTAMP): | $(B)
	rm -f $(B)/params_*; touch $@

$(B)/synth.ys: $(PSTAMP) Makefile | $(B)
	{ echo "read_liberty -lib $(LIB)"; \
	  echo "read_verilog -sv $(RTL)"; \
	  echo "chparam -set RAMP_STEP_CYCLES $(RS) -set OC_QUAL $(OQ) -set RETRY_CYCLES $(RC) -set RETRY_EN $(RE) chimed_ctrl"; \
	  echo "synth -top chimed_ctrl -flatten -nofsm"; \
	  echo "dfflibmap -liberty $(LIB)"; \
	  echo "abc -liberty $(LIB) -dont_use sky130_fd_sc_hd__lpflow_*"; \
	  echo "opt_clean -purge"; \
	  echo "hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO"; \
	  echo "setundef -zero"; \
	  echo "check -assert"; \
	  echo "tee -o $(B)/synth_stat.txt stat -liberty $(LIB)"; \
	  echo "write_verilog -noattr -noexpr $(B)/chimed_ctrl_gl.v"; } > $@

$(B)/chimed_ctrl_gl.v: $(RTL) $(B)/synth.ys
	yosys -q -l $(B)/synth.log $(B)/synth.ys

# ---------------- gate-level simulation (same TB, unit delays) ----------------
gl: $(B)/chimed_ctrl_gl.v
	iverilog -g2012 -DGL -DFUNCTIONAL -DUNIT_DELAY=#1 $(TBP) -o $(B)/tb_gl.vvp \
	    $(TB) $(B)/chimed_ctrl_gl.v $(CELLV)
	vvp -n $(B)/tb_gl.vvp +trace=$(B)/trace_gl.txt 2>&1 | tee $(B)/sim_gl.log
	grep -Eq '^[0-9]+ passed, 0 failed' $(B)/sim_gl.log

# cycle-by-cycle comparison of the RTL and gate-level traces (run sim and gl first)
compare:
	test -s $(B)/trace_rtl.txt && test -s $(B)/trace_gl.txt
	diff $(B)/trace_rtl.txt $(B)/trace_gl.txt > $(B)/compare.diff \
	  && echo "compare: RTL and GL traces identical ($$(grep -vc '^#' $(B)/trace_rtl.txt) cycles)" \
	  || { echo "compare: RTL and GL traces DIFFER (see $(B)/compare.diff)"; head -20 $(B)/compare.diff; exit 1; }

# ---------------- formal equivalence RTL vs gate netlist (yosys equiv_*) ----------------
$(B)/equiv.ys: $(PSTAMP) Makefile | $(B)
	{ echo "read_verilog -sv $(RTL)"; \
	  echo "chparam -set RAMP_STEP_CYCLES $(RS) -set OC_QUAL $(OQ) -set RETRY_CYCLES $(RC) -set RETRY_EN $(RE) chimed_ctrl"; \
	  echo "prep -top chimed_ctrl -flatten"; \
	  echo "async2sync"; \
	  echo "rename chimed_ctrl gold"; \
	  echo "design -stash gold"; \
	  echo "read_liberty -ignore_miss_func $(LIB)"; \
	  echo "read_verilog $(B)/chimed_ctrl_gl.v"; \
	  echo "hierarchy -top chimed_ctrl"; \
	  echo "flatten"; echo "proc"; echo "opt_clean"; echo "async2sync"; \
	  echo "rename chimed_ctrl gate"; \
	  echo "design -stash gate"; \
	  echo "design -copy-from gold -as gold gold"; \
	  echo "design -copy-from gate -as gate gate"; \
	  echo "equiv_make gold gate equiv"; \
	  echo "hierarchy -top equiv"; \
	  echo "equiv_simple -seq 5"; \
	  echo "equiv_induct -seq 5"; \
	  echo "tee -o $(B)/equiv_status.txt equiv_status -assert"; } > $@

equiv: $(B)/chimed_ctrl_gl.v $(B)/equiv.ys
	yosys -q -l $(B)/equiv.log $(B)/equiv.ys
	grep -q 'Equivalence successfully proven' $(B)/equiv_status.txt && echo "equiv: proven"

# ---------------- Verilator shared objects for ngspice d_cosim ----------------
# cosim          -> $(B)/cosim/chimed_ctrl_fast.so          (RETRY_EN=1)
# cosim_noretry  -> $(B)/cosim_noretry/chimed_ctrl_fast.so  (RETRY_EN=0, planted fault)
# vlnggen exits 0 even when Verilator fails, hence the test -s.
cosim: $(B)/cosim/chimed_ctrl_fast.so

$(B)/cosim/chimed_ctrl_fast.so: $(FAST) $(RTL) | $(B)/cosim
	rm -rf $(B)/cosim/chimed_ctrl_fast_obj_dir $@
	cd $(B)/cosim && $(NGSPICE) -b $(call need_vlnggen) -- $(VLBUILD) $(FAST) $(RTL) > vlnggen.log 2>&1; \
	  test -s $@ || { tail -20 $(B)/cosim/vlnggen.log; exit 1; }

$(B)/cosim_noretry/chimed_ctrl_fast.so: $(FAST) $(RTL) | $(B)/cosim_noretry
	rm -rf $(B)/cosim_noretry/chimed_ctrl_fast_obj_dir $@
	cd $(B)/cosim_noretry && $(NGSPICE) -b $(call need_vlnggen) -- $(VLBUILD) -GRETRY_EN=0 $(FAST) $(RTL) > vlnggen.log 2>&1; \
	  test -s $@ || { tail -20 $(B)/cosim_noretry/vlnggen.log; exit 1; }

# cosim_ramp1    -> $(B)/cosim_ramp1/chimed_ctrl_fast.so    (RAMP_STEP_CYCLES=1: the CI form of
#                   the start-up pop bench, 15 carrier periods of ramp: a harsher un-mute)
$(B)/cosim_ramp1:
	mkdir -p $@

$(B)/cosim_ramp1/chimed_ctrl_fast.so: $(FAST) $(RTL) | $(B)/cosim_ramp1
	rm -rf $(B)/cosim_ramp1/chimed_ctrl_fast_obj_dir $@
	cd $(B)/cosim_ramp1 && $(NGSPICE) -b $(call need_vlnggen) -- $(VLBUILD) -GRAMP_STEP_CYCLES=1 $(FAST) $(RTL) > vlnggen.log 2>&1; \
	  test -s $@ || { tail -20 $(B)/cosim_ramp1/vlnggen.log; exit 1; }

# cosim_noretry_ramp1 -> $(B)/cosim_noretry_ramp1/chimed_ctrl_fast.so (RETRY_EN=0 and
#                   RAMP_STEP_CYCLES=1: the planted fault of the CI form of the over-current bench,
#                   which runs on cosim_ramp1: same sequence, 45 fewer switching carrier periods)
$(B)/cosim_noretry_ramp1:
	mkdir -p $@

$(B)/cosim_noretry_ramp1/chimed_ctrl_fast.so: $(FAST) $(RTL) | $(B)/cosim_noretry_ramp1
	rm -rf $(B)/cosim_noretry_ramp1/chimed_ctrl_fast_obj_dir $@
	cd $(B)/cosim_noretry_ramp1 && $(NGSPICE) -b $(call need_vlnggen) -- $(VLBUILD) -GRETRY_EN=0 -GRAMP_STEP_CYCLES=1 $(FAST) $(RTL) > vlnggen.log 2>&1; \
	  test -s $@ || { tail -20 $(B)/cosim_noretry_ramp1/vlnggen.log; exit 1; }

# smoke bench: must report PASS
cosim-check: $(B)/cosim/chimed_ctrl_fast.so
	cd $(B)/cosim && $(NGSPICE) -b $(DECK) > cosim_smoke.log 2>&1; rc=$$?; \
	  grep -E 'CHECK_FAIL|t_on1=|COSIM_CHECK' cosim_smoke.log; \
	  test $$rc -eq 0 && grep -q 'COSIM_CHECK PASS' cosim_smoke.log

# negative check: the same bench on the RETRY_EN=0 build must report FAIL
cosim-neg: $(B)/cosim_noretry/chimed_ctrl_fast.so
	cd $(B)/cosim_noretry && $(NGSPICE) -b $(DECK) > cosim_smoke.log 2>&1; rc=$$?; \
	  grep -E 'CHECK_FAIL|t_on1=|COSIM_CHECK' cosim_smoke.log; \
	  if test $$rc -ne 0 && grep -q 'COSIM_CHECK FAIL' cosim_smoke.log; then \
	    echo "cosim-neg: retry-disabled build fails the retry check, as it must"; \
	  else echo "cosim-neg: retry-disabled build was NOT caught"; exit 1; fi

clean:
	rm -rf $(B)
