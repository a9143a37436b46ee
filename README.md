# chimed

A Python generator and sign-off flow for a low-idle-power, filterless, bridge-tied (BTL) class-D
audio driver on SKY130 1.8 V devices. One YAML spec per configuration (`specs/earpiece.yaml`, the
baseline; `specs/loud.yaml`, more output power for more idle power) drives hand analysis on kit
data measured with ngspice, transistor-level cells rendered from Jinja2 templates, their benches
over corners and Monte Carlo, and (as the issues land) layout, DRC/LVS/extraction and hand-over views.

## Two commands on a fresh machine

```sh
make run     # the main job: sign-off of CONFIG (default earpiece): kit + hand analysis, layout
             # sign-off of every cell, the system sign-off table (short form; FULL=1 every
             # corner), the planted-fault runner, the hand-over views (symbol, Verilog-A, datasheet)
make test    # the test suite (what CI runs: .ci/run calls it)
```

Both create `.venv/` with Python 3.11 and install chimed and its dependencies from `pyproject.toml`
on first use. The EDA tools (ngspice, Magic, netgen, KLayout, Yosys, Icarus, Verilator, OpenVAF,
xschem) and the sky130A kit are those of the `chip` machine; `PDK_ROOT` comes from the
environment (there is no default: a command that needs the kit stops with a message naming
`PDK_ROOT` when it is unset or holds no `sky130A/`).  `.ci/run` installs the Debian packages it
uses that an image may lack (`python3-venv`, `util-linux`, ...), checks that every tool is on
PATH and that `$PDK_ROOT/sky130A` is there (naming what is missing), prints the CPU budget and
runs `make test`.  Nothing reads `HOME`: xschem runs with `--rcfile` (the kit's xschemrc) and a
HOME of its own, every ngspice run (chimed's and `rtl/Makefile`'s) with a local `.spiceinit`,
Magic with `-rcfile`, KLayout with a HOME of its own and no Python user site;
`tests/test_home.py` runs a tool smoke set with HOME empty and with a poisoned HOME.

Other targets: `make unmet` (the list of unmet figures), `make release-check`, `make hand CONFIG=loud`, `make kit` (full-corner kit characterisation),
`make -C rtl all` (controller: RTL sim, synthesis, gate-level compare, Verilator build),
`make layout CONFIG=…` (every cell: KLayout + Magic DRC, LVS with properties, ring/current checks,
reports/layout/), `make signoff CONFIG=… [FORM=ci|short] [FULL=1]` (sign-off table,
reports/signoff/), `make mc CONFIG=… N=400` (PSRR Monte Carlo yield with its confidence interval),
`make faults CONFIG=…` (planted-fault runner: exits non-zero if a fault slips through its check),
`make views CONFIG=…` (views/: xschem symbol, Verilog-A model compiled with OpenVAF and validated),
`make loopstudy CONFIG=…` (the loop distortion study: the PWM loop alone with ideal stand-ins one
block at a time, reports/studies/<config>_loop_thd.md; single runs:
`python -m chimed.benches.loop_study earpiece --ideal-res --nper 250 …`).

### The test suite and its time
`make test` first makes the inputs that several workers read (`make prepare`, chimed/prepare.py:
the kit characterisation, the controller's four Verilator builds, the compiled Verilog-A models,
into `build/shared/`), then runs pytest with one worker per CPU and `--dist loadfile`: all tests
of a file run on one worker, so a file's module fixture (a cell's whole short-form bench, the
system benches) runs once, and its ngspice decks run in parallel inside it.  Each worker writes
only under its own folder, `build/tests/<worker>/` (emptied at the start of `make test`); the
shared inputs are read-only for the workers, and no test reads what another test may or may not
have written.

**One budget of cores** (chimed/cores.py): the CPUs the process may use
(`os.sched_getaffinity`; `taskset` narrows it, `CHIMED_JOBS=N` may only lower it).  Every tool
process (ngspice, Magic, KLayout, netgen, xschem, OpenVAF, the rtl `make`s) runs in a job slot of
one job server for the whole run (a named pipe holding one token per CPU, as GNU make's): the
pytest workers, their thread pools and the planted-fault runner's forks together never run more
tools than CPUs.  ngspice runs one thread each.  The budget is printed at the start of the run
(first lines of the pytest run; `chimed` commands print it too).  No test passes or fails on a time: a tool
has a hang guard far above its run, which reports it as hung with its log; `tests/test_cores.py`
shows the slot logic by counts.  At the end pytest prints a timing
table per stage (spec/unit, kit + hand, cells, layout, controller, system, faults, views) and
writes it to `build/ci_timing.json`.  The system CI form is the same circuit as the sign-off with
shorter records: trim + idle at the CI corners, THD at 6 kHz on a 42-period record at tt, the
averaged model (the differential loop gain and the integrator's CMFB loop at the CI corners,
PSRR nominal + 40-sample Monte Carlo at tt) and the
start-up pop with the co-simulated controller at tt (a 15-period un-mute ramp: the short and
full forms use 60; the production controller 15.4 ms).  Rows that fail honestly are entries
of `unmet.yaml` (above) with their measured values: the suite turns red the day one of them
passes, or the day a miss appears that the list does not hold.
After the list, `make test` prints every CMFB-loop phase, gain and gain-reduction margin the run
measured, with T's value at DC and the closed loop's least damping that back them (the
cell and the averaged core, schematic and extracted, per corner, with its verdict; `python -m
chimed.unmet --seen build/unmet_seen.json --show REGEX` prints any other figure the same way).

**CI time at 0041b78, over its budget** (a clean clone, `HOME=<empty folder> taskset -c 0,1
bash .ci/run`, 2026-12-18, nothing else running on the machine): green, but **86.4 min on 2
cores** from the first line to the last (628 passed in 83.2 min, 9 935 s of test CPU; per stage:
system 3 214 s, cells 2 367 s, post-layout 1 993 s, controller 1 030 s).  The hour is not held;
`unmet.yaml` lists it (ci-time-over-60-min).  The earlier measurements below are kept for
comparison.

**CI time at 6e4354e** (the CM loop bench and the idle steady-state check added; same command,
2026-12-18, with other simulations running on the machine's six other cores): **55.7 min on 2
cores** from the first line to the last, all green (585 passed in 52.8 min), 6 230 s of test CPU;
the stage table below is d9e9561's.

**CI time, measured from a clean clone** (`git clone . <folder> && cd <folder> && HOME=<empty
folder> taskset -c 0,1 bash .ci/run`, 2026-12-18, commit d9e9561, machine otherwise idle):
**47.6 min on 2 cores** from the first line to the last, all green (525 passed in 45.2 min, the
list printed: 62 figures, 30 not built), 5 387 s of test CPU.  That commit runs the idle bench at
five corners (the four CI corners and `corners.ci_idle`, fs 1.98 V 125 °C) in earpiece's CI form
and in loud's idle test; the earlier pinned runs: 17f3077 (four CI corners, the idle bench of loud
at one) 54.3 min, ab810cc (three CI corners, beside a second run on the other six cores) 65.4 min.
Per stage, pinned to 2 cores at d9e9561 (summed test time includes waiting for a job slot):

| stage | tests | sum (s) | CPU (s) | longest test (s) |
|---|---|---|---|---|
| spec/unit (incl. job slots, HOME, simcost) | 133 | 108 | 62 | 28 `test_signoff_table::test_main_exits_nonzero_on_failure` |
| kit + hand analysis | 110 | 89 | 100 | 23 `test_hand_bd::test_closed_loop_matches_predictions` |
| cells (schematic benches) | 66 | 1 461 | 1 605 | 436 `test_cell_oscillator::test_short_bench_passes` |
| layout (DRC, LVS, checks) | 44 | 599 | 313 | 104 `test_layout_bias::test_bias_layout_clean` |
| controller (RTL, gates, cosim) | 16 | 714 | 614 | 668 `test_cosim::test_oc_bench_passes[tt_1.80V_27C]` |
| system sign-off (pre-layout, incl. the idle tables' tests) | 37 | 1 416 | 1 690 | 909 `test_system::test_carrier_and_trim` |
| post-layout | 6 | 742 | 907 | 445 `test_postlayout_oscillator::test_extracted_oscillator_subckt` |
| planted faults | 13 | 170 | 52 | 59 `test_faults::test_runner_fails_when_a_fault_slips` |
| views | 42 | 76 | 39 | 24 `test_views_lef::test_committed_lef_is_generated[loud]` |
| other (unmet list, flow vs spec) | 58 | 9 | 5 | 7 |
| **all** | 525 | 5 385 | 5 387 | session wall 2 723 s |

## Where the design stands: `unmet.yaml`

`unmet.yaml` at the root is the one list of what is not met yet: every **figure** that misses
its limit (config, row or figure name, view — `schematic`, `extracted`, `cell:<name>`,
`layout:<name>`, `hand` — corner, the limit as the flow states it, the best value measured with
its commit, whether CI measures it, and at most three dated attempts), and every row, bench,
view, cell, fault or phase-2 item of the brief that chimed does **not build** or does not
measure in CI.  `chimed/unmet.py` loads and validates it (a bad entry names the file, the entry
and the field).

Every figure with a limit that a test measures goes through one gate, `chimed.unmet.assert_met`:
a miss that is not on the list fails CI; a listed figure that now meets its limit fails CI too
("remove it from unmet.yaml"); a listed limit that differs from the flow's fails; an entry that
says CI does not measure a figure that CI measured fails.  There is no `xfail` or `skip` in the
suite.  `make test` (and so CI) ends by printing the list, each figure with this run's value
beside its recorded best and a count line `unmet: N figures, M not built`; it also fails when an
entry marked `ci: true` was not measured (a renamed figure cannot leave a stale entry).
`make unmet` prints the list; `make release-check` exits non-zero while any entry is not
`out_of_reach` (three recorded attempts and a written analysis).  The record changes only by a
commit.

## Layout of the repository

| path | what |
|---|---|
| `specs/*.yaml` | one spec per configuration: supply, carrier, load, trim, corners, Monte Carlo, budgets, the specification table (limit, brief figure, status, reason, bench) |
| `chimed/spec.py` | loads and validates a spec; every error names file, field and allowed range |
| `chimed/kit/` | ngspice characterisation of the sky130 devices the analysis uses |
| `chimed/hand/` | milestone-1 hand analysis (bridge sizing, tapered driver, BD modulation, OTA spec, PSRR, feed-forward contour, budgets) |
| `chimed/cells/`, `chimed/templates/spice/` | transistor-level cells (parameters → netlist) |
| `chimed/benches/` | cell and system benches (ngspice control scripts from templates) |
| `chimed/signoff/` | DRC, LVS, extraction, layout checks, the sign-off table, post-layout core, planted faults |
| `chimed/views/` | hand-over views: xschem symbol, LEF, Verilog-A model, datasheet |
| `rtl/` | the controller (Verilog), its testbench, synthesis and the Verilator build for d_cosim |
| `unmet.yaml`, `chimed/unmet.py` | the list of unmet figures and items not built; the gate every figure with a limit passes through |
| `reports/` | committed short reports, each with a JSON twin (name, config, corner, value, unit, limit, margin, pass); `reports/studies/`: design studies (not sign-off) |
| `tests/` | pytest; `tests/cases/` inputs we write, `tests/fixtures/` files from elsewhere |
| `build/` | everything generated (decks, logs, waveforms, GDS, binaries): never committed |

### Post-layout
`make signoff` (and `make run`) also run the form's system benches on the **extracted core**
(`chimed/signoff/postlayout.py`; `--schematic-only` skips it): the core layout is flattened with
probe labels on the internal nets the benches save (triangle, its centre tap, integrator outputs,
mute outputs, PWM), extracted by Magic with every parasitic capacitance (ground and coupling)
and parallel fingers merged (`ext2spice merge aggressive`: one finger per device made the
extracted core ~7× the schematic's device count and ~20× slower), and put in place of the
schematic core under the same name and pins.  The trim code is re-picked from the extracted
carrier, as the controller's search would.  The report `reports/signoff/<config>.md` carries an
extracted-versus-schematic table (schematic, extracted, delta, pass against the row's limit);
the datasheet's extracted columns read the same results.

Simulations run in parallel, one ngspice thread each, in the job slots of the run's core budget
(chimed/cores.py; `CHIMED_JOBS=N` lowers it).
All simulations use the kit's combined model library (`libs.tech/combined/sky130.lib.spice`),
which loads ~3.5× faster than `libs.tech/ngspice`; currents differ by a few per cent between them.

### Idle current at every corner
The idle row (≤ 60 µA, switching included) holds at every corner of the spec's full set, so
`make idletable` (chimed/benches/idle_corners.py) runs the sign-off's own trim search and idle
bench at all 45 corners of both configs and writes `reports/signoff/<config>_idle.md` (JSON
twin beside it): total and per supply pin at each corner, sorted from the worst, the corners
above the row and above the sum of the spec's block budgets, and where the current goes at the
worst corner, block by block, against the spec's block budget and the hand analysis's estimate.
The idle bench gives every block's supply connection a source of its own
(chimed/benches/idle_split.py, a bench copy of the core; the product netlist is unchanged), so
the per-block figures add up to the pin currents; why the outputs are not tapped is written
there.  The worst corner of the table must be one of the corners CI runs the idle bench at
(tests/test_idle_corners.py): the spec's CI corners and `corners.ci_idle`, the corner of the
full set where the idle is highest (fs 1.98 V 125 °C), which only the idle bench (with its trim
search) runs at.  CI runs them in earpiece's CI form and, for loud (whose other system benches
are not in CI), as the trim search and idle bench at all five; every corner is judged against
the row and, as "idle current, all pins", against the sum of the block budgets.  An average is a
figure only if its record is a steady state (chimed/benches/system.py `idle_steady`: the mean
total current of the record's two halves within `IDLE_SPREAD_MAX`, 2 %, of each other, and each
leg crossing VDD/2 once each way in every carrier period; the schematic spread and the run behind
the limit are in the comment there): a record that is not fails the idle figures of its corner
with the reason (the rows read FAILED), and the figures "idle record: …" say which test it failed.

**The design.** What decided the row was the off-state leakage of the power and driver pfets at
L = 0.15 µm (the kit report's off-state leakage section: 133 nA/µm for the pfet at ff, 125 °C,
1.98 V; 0.71 at 0.18 µm): 1 143.6 µA (earpiece) and 1 454.6 µA (loud) at ff 1.98 V 125 °C with
the earlier bridge (commit 8cc9d98).  The bridge's hand analysis (reports/hand/<config>.md,
bridge section) now sizes the bridge against all three limits at their own worst corners —
efficiency at 50 mW and P10 at ss 1.62 V 125 °C, the drivers' and bridge's idle (gate and
junction charge and the off-state leakage of bridge and driver chains) at the worst corner of
the full set — and makes the trade over the channel length: **L = 0.18 µm** for the power devices
and their driver chains (`design.bridge_l_um`), earpiece W_n/W_p 2 500/5 305 µm, loud
3 340/7 080 µm, in 5 µm fingers (the pfet model leaks 1.6–2.3× more per µm in 3.5 µm fingers,
its width bins; the m1 current density is met by a 0.34 µm source/drain stripe).  The block
budgets were re-allocated with their reasons in the specs: the dead-time cells draw 0.25 µA of
their 2 µA, so deadtime is 0.5 µA; earpiece's blocks sum to 54 µA (10 % of the row held back for
what the estimates miss), loud's drivers and bridge take the 1.5 µA and the sum is 60 µA.  loud's
180 mW at 10 % THD+N is out of reach inside that budget (reports/hand/loud.md: 180 mW needs W_n
≈ 5 860 µm and ≈ 51 µA of drivers and bridge at the worst corner, while the other blocks draw
28.6 µA of the 60 there): loud's bridge is the largest inside its budget and the output-power row
is on `unmet.yaml` with three attempts.

The committed tables were simulated again with issue 34's CMFB (`python -m
chimed.benches.idle_corners --config earpiece --config loud`, started at b5b1b57 with 4 tool
processes; 11 011 s of ngspice CPU for earpiece and 10 454 s for loud, beside other simulations;
the reports' headers name the trees they were written from, whose circuits and idle bench are
b5b1b57's).  The five corners are the idle table's own runs at the CI corners:

| config | worst corner | idle there | corners above 60 µA | corners above the budgets' sum | at tt / ss 1.62 V 125 °C / ff −40 °C / ff 125 °C / fs 125 °C |
|---|---|---|---|---|---|
| earpiece | fs 1.98 V 125 °C | 52.4 µA (VDD 25.3, VDDO 3.6, VDDD 12.7, VDDP 10.7) | 0 of 45 | 0 (sum 54 µA) | 39.5 / 43.0 / 36.6 / 52.1 / 52.4 µA |
| loud | fs 1.98 V 125 °C | 59.4 µA (VDD 25.3, VDDO 3.6, VDDD 16.7, VDDP 13.8) | 0 of 45 | 0 (sum 60 µA) | 44.4 / 47.9 / 41.7 / 59.0 / 59.4 µA |

(the same at 8060740, before the CMFB's +0.5 µA: earpiece 51.7, loud 58.8 µA at fs 1.98 V
125 °C.)  At 8060740 the worst corner's drivers and bridge together, less the integrator's
feedback current the bridge supply carries, were within 2 % of the hand analysis (earpiece 21.6
against 22.0 µA, loud 28.6 against 29.0 µA; tests/test_idle_corners.py holds the sum within
10 %); not read again from the new tables.  What still misses at the pin groups: loud's VDDD +
VDDP at ff and fs 1.98 V 125 °C (30.2 and 30.4 µA in the new table against its 29.5 µA budget
of deadtime and drivers_bridge, the row held), on the list.  The smaller bridge
also limits a short: the co-simulation's over-current bench puts 0.5 Ω across the load, and at
ss 1.62 V 125 °C the L = 0.18 µm bridge drives only 0.507 A into it, below the sense's trip
there, so that corner's over-current figures are on the list (tests/test_cosim.py checks that the
waveform shows exactly that).  The extracted core's idle is issue 22's (the power path after
extraction).

**Efficiency and output power after the redesign** (the short form's efficiency and output-power
benches at the worst power corner, ss 1.62 V 125 °C, schematic; commit 8060740, the system
benches' `run(spec, "short", benches=("efficiency", "output_power"), only=["ss_1.62V_125C"])`):
earpiece 82.7 % at 50 mW (≥ 80 %) and 144.0 mW at 10 % THD+N (≥ 100 mW; THD+N 8.2 % at
138.3 mW, 14.7 % at 155.8 mW); loud 86.4 % and **158.4 mW** against its 180 mW (THD+N 8.0 % at 151.3 mW, 14.5 % at
170.7 mW; the hand analysis gave 160.8 mW for this bridge).  The output-power sweep's points are now placed
from the drawn bridge's on-resistance at the corner (chimed/benches/system.py `clip_input`).
These are not in CI (`unmet.yaml`: the efficiency and output-power rows' not-built entries).

### The integrator's common-mode loop
The fully differential integrator holds its outputs' common mode with a CMFB loop (averaging
resistors with feed-forward caps, one nfet pair against vcm, a pfet diode that biases the first
stage's loads).  `chimed/benches/cmloop.py` measures that loop with the loop closed: it breaks it
at the gates of the CMFB pair's sense side by Middlebrook's double injection (a series voltage and
a shunt current probe, T = (T_v·T_i − 1)/(T_v + T_i + 2)), on the cell as the core draws it (vcm
an input, at 0.6 and 1.0 V, the ends of the triangle-centre range), and a 10 mV step of vcm gives
the common mode's settling.  The limits are the spec's `stability.cm_loop` (phase margin ≥ 60°,
gain margin ≥ 10 dB, settling ≤ 2 µs, and (inta + intb)/2 at idle ≤ 100 mV p-p in the core's idle
bench), with their reasons there.  It runs in the integrator's cell bench (schematic, every corner
the bench runs) and on the R+C-extracted cell (`python -m chimed.benches.cmloop CONFIG --view
extracted [--full] [--set name=value]`; CI: tests/test_cmloop.py, the AC probe at the CI corners; the extracted step is not in CI).
The earlier bench broke the loop between the CMFB diode and the load gates, so the diode no longer
carried their capacitance: it read 62° where the loop has 19°.

**Inside the averaged core.**  The cell bench AC-grounds the feedback inputs.  In the core the
bridge follows the integrator: its common mode is V(VDDP)·((inta + intb)/2 − V_L)/(V_H − V_L)
and returns through R_fb to both summing nodes.  `cmloop.avgcore_deck` therefore puts the same
break and probe into the averaged core of `chimed/benches/sys_avg.py`: bias and mute cells at
transistor level, the averaged legs, the speaker load, and vcm at the corner's triangle centre.
Before it reads the margins, the deck must be at a DC solution with the common mode at vcm and
both outputs inside the triangle.  Where it runs:
* the system forms, with the schematic integrator at every loop corner (CI: the CI corners,
  tests/test_system.py; full form: every corner);
* tests/test_cmloop.py, with the R+C-extracted integrator at tt, beside the cell bench on the same
  netlist.
* by hand at any corner a system run measured: `python -m chimed.benches.cmloop CONFIG --avgcore
  [--view extracted] [--full]`.  The triangles come from the CI form's results, or with `--full`
  from the idle table's (`make idletable`).

Measured at tt (`python -m pytest tests/test_cmloop.py`, on the tree committed as 632d6b1):

| integrator | UGF | PM | GM |
|---|---|---|---|
| schematic, averaged core | 1.16 MHz | 71.2° | 25.7 dB |
| schematic, cell at vcm 0.6 / 1.0 V | 1.10 / 1.16 MHz | 72.5 / 73.4° | 26.7 / 24.6 dB |
| R+C-extracted, averaged core | 0.90 MHz | 61.7° | 23.3 dB |
| R+C-extracted, cell at vcm 0.6 / 1.0 V | 0.89 / 0.93 MHz | 61.1 / 62.5° | 22.9 / 21.8 dB |

The bridge's path changes the loop little.  At all 45 corners, with each corner's triangle from
the idle table (`python -m chimed.benches.cmloop earpiece --avgcore --full [--view extracted]`,
on the tree committed as 61969b9):
* schematic integrator in the averaged core: 68.3–74.4° and 24.7–26.9 dB (worst sf 1.62 V
  −40 °C);
* R+C-extracted integrator: 59.7–63.8° and 23.0–23.8 dB. Two corners fell 0.3° short of the 60°
  limit: fs and ss at 1.62 V −40 °C (59.67° and 59.75°), before the re-routing below.

**Re-routed for the CM loop (issue 34).**  After extraction the bias line nb (the gates of mt, mcs
and the sinks: its current sources drive the CMFB's tail and its output cmc) ran beside outb over
217 µm and beside o1b, outa and o1a: 33.2, 16.5, 14.5 and 8.4 fF, a path for the outputs' common
mode to cmc that bypasses the sense gates (shared notes: it lowered the closed loop's damping
from 0.795 to 0.742).  The integrator's routing now keeps nb on its own track between vss and vdd
in every channel, gives cmc the track after nb's stack, keeps o1a/o1b, cmc and vcm off the
outputs' neighbour tracks and spreads the nb mirror's and the loads' stubs
(`integrator_layout.QUIET`, `APART`, `FIRST`, `SPREAD_*`; default-off options of
`chimed/signoff/rowlayout.py`, so no other cell's layout changed).  The schematic is unchanged.
R+C extraction, fF (837cf34 → 850e4e4): nb to outa/outb/o1a/o1b 72.6 → 11.6 in all, cmc to them
17.7 → 6.3 (tests/test_postlayout_integrator.py holds nb ≤ 20 fF and cmc ≤ 12 fF).  The price:
cms–outb 23.7 → 41.0 fF and o1–out 11.2/3.1 → 15.1/9.4 fF (beside 0.58 pF of C_cm and 0.65 pF
of C_c), and the bounding box +0.21 % (0.06323 mm², a listed miss before and after).  CM phase
margin, R+C-extracted (the runs of 850e4e4's message, sense-gate break, the margin code before
a084201): averaged core tt 61.71 → 63.56°, fs 1.62 V −40 °C 59.67 → 61.41°, ss 1.62 V −40 °C
59.75 → 61.52° (23.4–23.5 dB); cell at the CI corners 60.4–64.2° → 62.3–66.0°.  The averaged core
was not run again at the other 42 corners.

**What backs a margin read at one break.**  The loop also closes through R_fb and the bridge in
the core, and through couplings after extraction (at the CMFB output cmc the extracted core reads
4–5° less than at the sense gates, shared notes).  So each margin is read beside
* T's sign at DC: the sweep starts at 0.1 Hz (the cell's first pole lies near 25 Hz; at 1 kHz ∠T
  is already −89°, where a negative T cannot be told from two poles below the sweep) and must be
  flat over its first decade.  The cell is a negative-feedback loop at DC (T(0) ≈ +6.4e4 at tt).
  Inside the averaged core T(0) is negative: the bridge's common mode returns through R_fb as a
  positive loop around the OTA, and the loop broken at the sense gates holds a right-half-plane
  pole; the closed loop is stable only while its gain stays large enough.  That lower bound is
  the **gain-reduction margin** (the least |T| at a −180° point below the unity crossing, |T(0)|
  here: 37.8 dB at tt, schematic), judged against the same 10 dB;
* the closed loop's poles, fitted to the same sweep as 1/(1 + T) (`chimed/benches/loopfit.py`,
  relaxed vector fitting, the lowest order within 1e-4): a margin whose closed loop has a pole on
  or right of the imaginary axis, or whose poles could not be fitted, carries no value and fails.
  The least damping is printed (`CMFB closed-loop least damping`).  At tt: schematic cell 1.16 /
  1.19 MHz ζ 0.88 / 0.90 (vcm 0.6 / 1.0 V), R+C-extracted cell 1.05 / 1.11 MHz ζ 0.74 / 0.78,
  schematic averaged core 1.27 MHz ζ 0.89.  Checked against the loop's own time response: the
  AC deck's circuit with a 1 mV step in its series source, its common mode fitted by the matrix
  pencil, gives 1.167 / 1.206 MHz ζ 0.871 / 0.883 (schematic) and 1.039 / 1.085 MHz ζ 0.746 /
  0.764 (extracted) (tests/test_cmloop.py -k kick at a084201); tests/test_loopfit.py holds the fit
  against the exact poles of loops whose characteristic polynomial is known;
* both probe copies' operating points (the voltage- and the current-injection copy both feed T),
  and the CMFB tail's node, mt's V_DS, reported beside them (at vcm 0.6 V on the schematic: 57 mV
  at ff 1.98 V −40 °C, 89 mV at tt, below 4·kT/q: the CMFB pair's tail leaves saturation at the
  bottom of the vcm range; reported, not judged, `unmet.yaml`).

The averaged-core deck reads its state with a second operating point after the sweep.  At
ss 1.80 V −40 °C that op fell back to a transient op, so the deck now resets the circuit first;
the op then converges by source stepping, as the sweep's did.

Planted patches (tests/faults/, each a deliberate test bug applied to a copy by the test
named):
* `integrator_cmfb_caps_removed.py` deletes the CMFB's feed-forward capacitors from the drawn
  cell. The extracted cell's CM phase margin then fails: 51.3–54.5° at the CI corners;
  tests/test_cmloop.py runs it at tt.
* `core_inta_coupled_100f.patch` couples inta to pwmb by 100 fF in the extracted core's netlist.
  The idle check at tt then fails: the integrator's common mode rings 178.3 mV p-p against the
  100 mV limit (clean 98 mV), while the idle current stays 32.8 µA (tests/test_postlayout_system.py).

**The redesign (issue 34).** Before it, the schematic cell had 18–23° of CM phase margin at the CI
corners and the R+C-extracted cell −7 to −13° (it oscillated, 0.6–0.7 V p-p at ~0.7 MHz, as the
extracted core's integrator common mode did: 594 mV p-p, no clean carrier period).  The loop's
gain from the sense pair's current to the loads' was 6 (the CMFB diode carried 0.25 µA against
1.5 µA per load), and the pole at the diode's node (its gm over the loads' gates and wiring) sat
inside the loop's band.  Now:

* a unit of the nb mirror (`mcs`, +0.5 µA at tt) feeds the CMFB diode beside the sense pair: the
  gain drops to 2 and the diode's gm triples;
* the loads are 0.7/2.8 µm fingers (were 1/4, same W/L): half the gate area on that node (offset σ
  0.88 → 1.19 mV, against earpiece's 1.66 mV limit);
* the averaging resistors 2200 → 1100 µm and their feed-forward caps 10² → 17² µm² (the cms pole;
  larger caps load the outputs differentially and took the OTA's GBW under its 7 MHz limit).

Measured (the CM bench at the CI corners, commands as above; the extracted cell with the coupling
capacitances restored, below): schematic 72–75° and ≥ 21 dB, settling 0.5–0.7 µs; R+C-extracted
60.4–64.2° and 21.7–23.1 dB, settling 0.75–0.88 µs.  The extracted core at tt
(tests/test_postlayout_system.py): one edge each way per leg in every carrier period, halves of the
record 0.05 % apart, 98 mV p-p of integrator common mode (limit 100 mV), idle 32.7 µA.  That p-p
was read at reltol 1e-3; at the reference setting (reltol 1e-4, where every idle verdict is now
read: `system.RELTOL_IDLE`) the same deck reads 101.68 mV, a listed miss (edge feedthrough
spikes shorter than 100 ns at each bridge edge, not loop ringing).  Costs:
+0.5 µA at tt; THD at 6 kHz in the CI form 0.48 → 0.56 % (the CM loop's gain at the carrier is
lower; `unmet.yaml`); the extracted margin at ss 1.62 V 125 °C, vcm 0.6 V is 0.4° above its limit.
Levers tried and not kept, each on the cell at the CI corners (C-only extraction, scratch runs):
two shunt units (+1 µA: 64.5–69.3°, over loud's idle row), a fractional sense side (lower unity
gain, but a larger diode node: 54.5–59.5°), first-stage loads on a fixed bias with the CMFB
injecting into the first stage's outputs (too little range: the outputs latched at a rail), loads
of 0.5/2 µm (offset σ 1.66 mV, at earpiece's limit) and of 0.5/4 µm (55.6–60.1°).

**R+C extraction keeps the couplings** (chimed/signoff/pex.py `restore_coupling`).  Magic's
extresist adds every coupling capacitance to both nets as capacitance to the substrate and
ext2spice still writes the couplings between named nets (Magic issue #550): on the integrator the
R+C netlist held 5.56 pF against the C netlist's 3.44 pF, with no coupling on any unnamed net.  The
R+C netlist now takes its capacitances from the C netlist of the same Magic run.  The CM bench of
the extracted cell first solves the operating point with the wiring resistance shorted and seeds
the AC decks with it: seeded only at the outputs, ngspice fell back to a transient op at one CI
corner or another (no DC solution, and a loop gain of the wrong sign); the bench now refuses such
a deck (the fb nodes off the outputs in either probe copy, or a transient op in the log, or a T
of neither sign at DC: ∠T more than 10° off the real axis at 0.1 Hz).

### Simulation cost and solver settings
Every system figure is a transient of the whole core at transistor level, so what one µs of
circuit time costs decides how much of the table CI can prove.  `make bench` (chimed/benches/
simcost.py, not a test) measures it: CPU seconds of one ngspice thread per µs, for the schematic
and the extracted core, idle and at 0.85 FS, at tt, over a window of 5 carrier periods after
the start-up (the deck pauses there with `stop when`, reads its own CPU from /proc and ngspice's
statistics, and resumes: ngspice's "analysis time" is a wall-clock time in this build), three
runs each (min / median / max), with equations, non-zeroes, devices by kind, nodes, accepted and
rejected time points and Newton iterations per point; the figures are cross-checked (CPU read by
the deck against the OS's count, accepted points against the points written) and judged against
the spec's `simulation` budget (≤ 0.3 CPU-s per µs at 0.85 FS; extracted ≤ 2× the schematic).
`make solverstudy` (chimed/benches/solver_study.py) runs the CI form's figures (carrier, idle and
oscillator current at every CI corner; THD at 6 kHz and the averaged model's PSRR at tt) under
each candidate setting against a tight reference (reltol 1e-4, tmax 2 ns) and keeps a setting
only when every figure moves by < 1 % and THD by < 0.5 dB.

Measured (`make bench`, reports/bench.md, stamped cdf1867 — "+dirty" for an unmet.yaml edit made
during the run; the study: reports/studies/earpiece_solver_settings.md at 0e6c321):

| core, reltol | MOSFETs | equations | CPU-s per µs at 0.85 FS, median (idle) |
|---|---|---|---|
| before: e65ab56's mute (264 FETs) and over-current cells (2 × 125-FET replicas), 1e-3 | 854 | 5 136 | 5.52 (4.86) |
| now: mute cascade (114 FETs), one-device replicas, 1e-3 (the signal benches' setting) | 456 | 2 813 | **2.83** (2.20) |
| now, extracted, 1e-3 | 456 | 2 916 | 5.80 (6.11): **2.05×** the schematic |
| before / now at reltol 3e-3 (not kept, below) | 854 / 456 | | 2.20 / 1.29 |

"Before" is the old cells checked out over this tree in a separate work tree and benched beside
"now" on the same loaded machine (`python -m chimed.benches.simcost earpiece --views schematic`);
compare within a row pair, not across runs.  The solver study kept no candidate: reltol 3e-3
halved the cost and held every figure at tt, but moved the idle current at ss 1.62 V 125 °C by
+1.2 % (60.1 against the reference's 59.4 µA — across the row's 60 µA limit); 2e-3 moved idle
by −1.3 % (tt) and −2.7 % (ff); tmax 10 and 20 ns and trap moved idle or carrier by more than
1 %; the present 1e-3 holds carrier and idle within 0.7 % at every CI corner and reads THD
0.57 dB above the reference (a THD that misses its limit fourfold), so it stays
(`system.RELTOL_SIG`).  Both budgets are still missed (unmet.yaml, with the analysis): the step
stays near the 5 ns limit the PWM edges need (~280 accepted points per µs, ~3.8 Newton
iterations each, 74 % of the time in evaluating 456 BSIM4 devices); 0.3 CPU-s per µs needs about
nine times fewer device evaluations per µs, which no solver setting gives.
