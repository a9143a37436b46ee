# Hand-over views

Generated per config by `chimed views [--config X] [--validate]` (= `python -m chimed.views`,
`chimed.views.write_all(spec)`); do not edit them by hand.

| file | what |
|---|---|
| `<config>/chimed_core_<config>.sym` | xschem symbol of the core `chimed_core_<config>` (chimed/views/symbol.py) |
| `<config>/chimed_core_<config>.lef` | LEF abstract of the core layout (chimed/views/lef.py) |
| `<config>/chimed_amp_<config>.va` | Verilog-A averaged model of the whole amplifier (chimed/views/vamodel.py, template chimed/templates/va/chimed_amp.va.j2) |

## Symbol

The 24 pins of `chimed.core.PINS`, in that order (xschem netlists `@pinlist` in file order, so
an instance line has the subcircuit's port order), directions from the core's docstring groups:
supplies VDD VDDO VDDD VDDP on top and VSS at the bottom (inout); INP INN CMI, EN and the
controller inputs (BEN MUTE RAMP3..0 TRIM2..0 DT1 DT0) on the left (in); OUTA OUTB, then CLK OC
on the right (out).  `config=<config>` is a symbol property, printed in the body.
`spice_sym_def` keeps xschem from expanding a (non-existent) schematic into an empty `.subckt`:
include the core netlist or the Verilog-A model beside it.

Checked (tests/test_views_symbol.py, both configs): xschem 3.4.7 in batch netlists a test
schematic with one instance and one ipin/opin/iopin per pin chosen from the *expected* direction
(a pin with a wrong direction leaves a net undriven and xschem exits with an error); the
instance's nets equal the `.subckt chimed_core_<config>` line of `Core(spec).netlist()`.  Planted
faults fail: a renamed pin (EN → ENA), OUTA marked as input, INP/INN swapped.
`symbol.check_against_layout(spec, extracted_netlist_or_pins)` is the comparison with the
layout's ports, for when the core layout exists.

## LEF

`chimed.views.lef.write(spec)` (a step of `write_all`, `lef=False` skips it) draws the core with
`chimed.core_layout.plan` + `chimed.signoff.magic.build` (no sign-off steps) into
build/views/<config>/lef/ and has Magic 8.3 write `lef write FILE -hide -pinonly`: `CLASS BLOCK`,
`SYMMETRY X Y`, `ORIGIN 0 3` (the core's box starts at y = −3 µm), SIZE = the layout's bounding box
(earpiece 714.435 × 433.180 µm, loud 789.110 × 433.180 µm), the 24 pins of `chimed.core.PINS` with the
directions of the symbol (INPUT/OUTPUT/INOUT) and USE POWER (VDD, VDDO, VDDD, VDDP), GROUND (VSS) or
SIGNAL, each pin its port rectangle only — m3 1 µm deep at the top edge, OUTA/VDDP/VSS m5 2 µm at the
top edge, OUTB m5 at the bottom edge — and per layer (nwell, li1, met1..met5) one obstruction over the
layer's extent with the pins cut out (~5.2 kB; the full-detail LEF would be ~1.2 MB). The controller
reserve is inside the box and obstructed like the rest: a controller placed there must be part of the
same hard macro (or the LEF redone with the reserve cut out). Checked (tests/test_views_lef.py, both
configs): a small parser reads the LEF back; SIZE/ORIGIN against the GDS top cell's bounding box
(KLayout), pin names against PINS, directions and uses, each pin's layer and rectangle against the
label (datatype 5) and pin shape (datatype 16) in the GDS, pins inside the box and on its boundary,
OBS on met1..met5, `symbol.check_against_layout` with the GDS labels; planted faults in a copy fail
(EN renamed ENA, SIZE 1 µm wider, OC on met4, OUTA as INPUT, an empty file).

## Verilog-A averaged model

Pins `VDD VDDO VDDD VDDP VSS INP INN CMI OUTA OUTB EN` (the core's names; the controller pins are
left out: the model is the amplifier in its RUN state at full gain).  Cycle-averaged, per leg:

* input: mute ladder R_lad (INP/INN to CMI, code 15) and R_in to the integrator's summing node
  (leg a from INN, leg b from INP: V(OUTA) − V(OUTB) = +k·(V(INP) − V(INN)), k = R_fb/R_in =
  s_fb/s_in);
* loop: fully differential integrator, C_int per side, an OTA of DC gain a0 and one pole at
  gbw/a0 sensing only the summing nodes' difference, R_fb from each output; UGF =
  VDDP/(2π·V_tri,pp·R_fb·C_int);
* modulator + bridge: VDDP·d behind R_on(d) = d·R_on,p + (1 − d)·R_on,n,
  d = clamp((V_int − V_L)/V_tri,pp, 0, 1) — so supply ripple reaches the output through any leg
  mismatch ε (`eps_leg`, or a source resistance in series with one input):
  PSRR ≈ (1 + k)/(D·k·ε), D = 0.5; clipping at d = 0/1;
* supplies: VDDP delivers d_a·i_a + d_b·i_b; each pin draws its idle current while EN is high
  (EN low: both outputs low).

Each parameter's value and source is listed in the model's header: cell parameters
(`Core(spec)`), measured cell reports (integrator OTA gain/GBW, oscillator triangle, bridge R_on
and block currents at tt — another config's report when its cell netlist is identical), the
sign-off results when `build/signoff/<config>/results/` holds them (triangle and idle current
of each supply pin from the idle bench), else the idle-current row of `reports/signoff/<config>.json`
or the hand analysis.

### Validation (tests/test_views_vamodel.py; tt, 1.80 V, 27 °C)

Compiled with OpenVAF (~0.3 s) into `build/views/<config>/`, loaded in ngspice 45 with
`pre_osdi`, and run in the same test circuit (same copies, load 8 Ω + 33 µH, same `.control`
measurements) as the transistor-level reference: the averaged bench of chimed/benches/sys_avg.py
(transistor-level bias + mute + integrator, averaged modulator; rendered by its own template) and,
for the clipping level, the core's two bridge legs at transistor level in the clipped state (the
bridge bench's R_on deck).  Planted input mismatch: 2 kΩ in series with INP.

| figure | tolerance | earpiece: model / transistor-level | loud: model / transistor-level |
|---|---|---|---|
| closed-loop gain at 1 kHz | ±2 % | 3.9971 / 3.9967 | 3.9973 / 3.9967 |
| PSRR at 1 kHz, planted mismatch | ±3 dB | 48.44 / 47.62 dB | 48.44 / 47.62 dB |
| PSRR at 20 Hz, planted mismatch | ±3 dB | 48.44 / 47.62 dB | 48.44 / 47.62 dB |
| output at +1.2 FS (clipping) | ±5 % | 1.6664 / 1.6664 V | 1.7285 / 1.7285 V |
| closed-loop −3 dB frequency | ±15 % | 44.8 / 43.8 kHz | 46.4 / 43.8 kHz |

Closed forms with the same parameters: PSRR 48.46 dB, UGF 48.3 kHz, clipping
VDD·R_L/(R_L + R_on,n + R_on,p) = 1.666 V (earpiece) / 1.729 V (loud).  The averaged bench is
itself saturated at +1.2 FS (1.600 V = full duty behind its assumed 0.5 Ω per leg): the
transistor-level integrator clips as the model's does.  The clipping comparison with the bridge
deck checks the model's clamp and R_on(d) against the transistor-level bridge at the real load
current; R_on comes from the same kind of measurement (the bridge cell report), so it mainly
catches a stale report or a wrong model, not an independent R_on estimate.  Planted faults fail:
R_fb/R_in × 1.05 (gain error 5 %) and R_on,p × 3 (clipping level).
