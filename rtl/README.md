# chimed controller RTL (`chimed_ctrl`)

Clocked by the relaxation oscillator (`clk`, 250 kHz nominal), active-low async reset
`rst_n`. Synthesisable Verilog-2005, no `#` delays; lint-clean with `verilator -Wall`.

| file | what |
|---|---|
| `chimed_ctrl.v` | the controller |
| `chimed_ctrl_fast.v` | wrapper with small parameters (RAMP_STEP_CYCLES=4, OC_QUAL=3, RETRY_CYCLES=20) for short transients; same ports |
| `tb_chimed_ctrl.v` | self-checking Icarus testbench, RTL and gate level |
| `cosim_smoke.cir` | ngspice d_cosim smoke bench (Verilator build of `chimed_ctrl_fast`) |
| `Makefile` | flow, outputs in `../build/rtl/` |

## Ports (declaration order = d_cosim order, buses MSB first)

Inputs: `clk, rst_n, en, trim_in[2:0], dt_in[1:0], scs_n, sdi, oc` (11 bits)
Outputs: `trim[2:0], dt[1:0], bridge_en, mute, ramp[3:0], fault, fault_count[3:0]` (16 bits)

Parameters: `RAMP_STEP_CYCLES` (256), `OC_QUAL` (3), `RETRY_CYCLES` (25000), `RETRY_EN` (1).

## Behaviour

* **Synchronisers**: `en`, `oc`, `scs_n`, `sdi` each pass two flops (2 cycles latency).
* **Trim / dead time**: while `rst_n` is low and until the first rising clock edge after reset,
  `trim`/`dt` follow `trim_in`/`dt_in`; at that edge the pins are captured and later pin changes
  are ignored (until the next reset). `dt` code 0 is legal (zero dead time) and loads like any other.
* **Serial interface** (no separate serial clock, sampled on `clk`): pull `scs_n` low, present one
  bit per `clk` cycle on `sdi` (change it away from the rising edge), MSB first:
  `trim[2], trim[1], trim[0], dt[1], dt[0]`, then raise `scs_n`. A frame with exactly 5 bits is
  applied 3 cycles after `scs_n` rises; any other length is discarded. Usable in any state.
* **FSM**: IDLE → (en) → RAMP → RUN; RAMP/RUN → (qualified oc) → FAULT → (RETRY_CYCLES) → RAMP.
  `en` low from any state returns to IDLE (clears `fault`, keeps `fault_count`).
  * `bridge_en` rises 3 clock edges after `en` rises (2 sync + 1 FSM).
  * Soft start: `ramp[3:0]` is **binary**, 0 = fully muted … 15 = full gain. After `bridge_en`
    rises, codes 0..14 are each held exactly `RAMP_STEP_CYCLES` cycles; `mute` is high in IDLE,
    FAULT and during the ramp, and falls at the same edge where `ramp` becomes 15 (RUN).
    Default: 15 × 256 cycles = 15.4 ms at 250 kHz.
  * Over-current: trips when the synchronised `oc` has been high for `OC_QUAL` consecutive cycles
    while the bridge is on, i.e. `bridge_en` falls `OC_QUAL+2` edges after `oc` rises. Shorter
    glitches do nothing.
  * **Safe state** (IDLE, FAULT, reset): `bridge_en=0` → both bridge outputs driven **low**
    (load shorted to ground, no DC across it); `mute=1`, `ramp=0`.
  * FAULT: `fault=1`, `fault_count` incremented (saturates at 15, cleared only by `rst_n`). After
    exactly `RETRY_CYCLES` cycles off, the controller restarts through the ramp (`fault` falls as
    `bridge_en` rises). With `RETRY_EN=0` it stays in FAULT (latched off) until `en` goes low or reset.
* All outputs except `trim`/`dt` come straight from flops (no decode glitches).
  `trim`/`dt` are a mux of the pins and the registers (pins only until the first edge after reset).

## Make targets (`make -C rtl <target>`)

| target | what | time (8-core machine) |
|---|---|---|
| `lint` | verilator `--lint-only -Wall` | 0.2 s |
| `sim` | RTL testbench on Icarus, writes `trace_rtl.txt` | 0.05 s |
| `synth` | Yosys → sky130_fd_sc_hd tt, `chimed_ctrl_gl.v` (same params as the TB via `chparam`; lpflow cells excluded) | 1.1 s |
| `gl` | same TB on the gate netlist (`-DFUNCTIONAL -DUNIT_DELAY=#1`), `trace_gl.txt` | 0.25 s |
| `compare` | `diff` of the two traces, any difference fails | 0.01 s |
| `equiv` | Yosys `equiv_make / equiv_simple -seq / equiv_induct`, RTL vs gate netlist (with `async2sync`) | 1.6 s |
| `cosim` | `vlnggen` build of `chimed_ctrl_fast` → `build/rtl/cosim/chimed_ctrl_fast.so` (only rebuilt when the RTL changes) | 11 s |
| `cosim-check` | smoke bench, must print `COSIM_CHECK PASS` | 0.15 s |
| `cosim-neg` | builds `RETRY_EN=0` (`build/rtl/cosim_noretry/`), the same bench must print `COSIM_CHECK FAIL` | 11 s |
| `all` | all of the above | ~27 s from clean |

Variables: `RS OQ RC RE` (TB + synthesis parameters, default 4 3 20 1), `EXPECT_RE` (what the
TB expects, 1 = retry), `B` (build dir), `RTL` (controller source, for mutation tests).
With the production parameters (`RS=256 RC=25000`): sim+synth+gl+compare+equiv pass in 28 s
(470 k traced cycles, 237 cells, 2554 µm²). Small parameters: 159 cells, 1863 µm².

The TB assumes `OQ >= 2` and `RC >= 5` (it drops `oc` 2 cycles after the trip).

## Reusing the Verilator build in mixed-signal benches

Build: `make -C rtl cosim` (or by hand: `cd DIR && ngspice -b .../scripts/vlnggen [-- -GRETRY_EN=0]
/abs/rtl/chimed_ctrl_fast.v /abs/rtl/chimed_ctrl.v`; vlnggen exits 0 even when Verilator fails,
check that the `.so` exists; Verilator parameters need `--` so ngspice does not eat them).
The `.so` path in `.model` is relative to ngspice's working directory.

```spice
.model a2d  adc_bridge(in_low=0.54 in_high=1.26 rise_delay=1n fall_delay=1n)
.model d2a  dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=1n t_fall=1n)
.model ctrl d_cosim(simulation="./chimed_ctrl_fast.so" delay=10n)
AIN  [clk rst_n en trim_in2 trim_in1 trim_in0 dt_in1 dt_in0 scs_n sdi oc]
+    [d_clk d_rst_n d_en d_trim_in2 d_trim_in1 d_trim_in0 d_dt_in1 d_dt_in0 d_scs_n d_sdi d_oc] a2d
ADUT [d_clk d_rst_n d_en d_trim_in2 d_trim_in1 d_trim_in0 d_dt_in1 d_dt_in0 d_scs_n d_sdi d_oc]
+    [d_trim2 d_trim1 d_trim0 d_dt1 d_dt0 d_bridge_en d_mute d_ramp3 d_ramp2 d_ramp1 d_ramp0
+     d_fault d_fc3 d_fc2 d_fc1 d_fc0] ctrl
AOUT [d_trim2 d_trim1 d_trim0 d_dt1 d_dt0 d_bridge_en d_mute d_ramp3 d_ramp2 d_ramp1 d_ramp0
+     d_fault d_fc3 d_fc2 d_fc1 d_fc0]
+    [trim2 trim1 trim0 dt1 dt0 bridge_en mute ramp3 ramp2 ramp1 ramp0 fault fc3 fc2 fc1 fc0] d2a
```

Notes: with `delay=1n` on the d_cosim model ngspice printed `output scheduled with impossible
delay (-2e-12)` once at t≈1 ns; `delay=10n` avoids it. Drive `oc` from the comparator through
`a2d` (it is synchronised inside). The smoke bench checks: bridge on 3 cycles after `en`, ramp
240 µs (60 cycles), 1.5-cycle `oc` glitch ignored, shutdown within 407–425 µs for `oc` at 400 µs,
retry interval 80 µs ± 0.1 µs, pin trim/dt load; it exits 1 on failure.
