# bad spec: expect field 'stability.cm_loop.phase_margin_min', message containing 'out of the allowed range'
# earpiece: the baseline configuration. Lowest idle current that still drives 100 mW into 8 ohm BTL.
config: earpiece
description: >
  Filterless bridge-tied class-D earpiece/speaker driver, 1.8 V, 8 ohm BTL, three-level (BD)
  modulation on a 250 kHz relaxation-oscillator carrier, first-order integrating loop, for
  battery devices where idle current dominates battery life.

supply: {nominal: 1.8, min: 1.62, max: 1.98, unit: V}
carrier: {frequency: 250, tolerance: 0.05, unit: kHz}
# The speaker: 8 ohm in series with its voice-coil inductance (33 uH, a typical 8 ohm
# micro-speaker; the figure filterless class-D datasheets quote their idle current with).
# Filterless BD operation relies on it: with a bare resistor every ns of leg-to-leg edge
# mismatch draws ~0.1 mA of ripple current (reports/hand: BD section).
load: {resistance: 8, topology: btl, unit: ohm, inductance: {value: 33, unit: uH}}
# 3-bit trim of the oscillator charging current: 8 codes from -28 % to +28 % in 8 % steps.
# Half a step (4 %) is inside the 5 % tolerance, leaving 1 % for the code's own error.
trim: {bits: 3, range: [-0.28, 0.28], step: 0.08}
# Differential input full scale (peak) and closed-loop differential gain: gain x FS = 1.8 V,
# the nominal BTL swing, so 0.85 FS is just below clipping at 1.8 V.
amplifier: {gain: 4.0, full_scale: 0.45, unit: V}

corners:
  process: [tt, ss, ff, sf, fs]
  supply: [1.62, 1.8, 1.98]
  temperature: [-40, 27, 125]
  ci:
    - {process: tt, supply: 1.8, temperature: 27}
    - {process: ss, supply: 1.62, temperature: 125}
    - {process: ff, supply: 1.98, temperature: -40}
    # the hottest, fastest corner: the other blocks' highest currents (comparators, oscillator),
    # and the idle row's worst corner while the bridge was at L = 0.15 µm
    - {process: ff, supply: 1.98, temperature: 125}
  # The idle bench (trim search + idle) runs in CI at these corners too: the corner of the full
  # set where the idle current is highest with the bridge at L = 0.18 µm (its pfets leak most at
  # fs, 1.98 V, 125 °C; reports/signoff/<config>_idle.md, tests/test_idle_corners.py).  Only the
  # idle bench: the cell benches' corners above already hold the hottest, fastest corner.
  ci_idle:
    - {process: fs, supply: 1.98, temperature: 125}

monte_carlo: {seed: 20261216, ci_samples: 40, full_samples: 400}

# Simulation cost of the whole core (make bench, reports/bench.md): CPU seconds per µs of circuit
# time, one ngspice thread, tt, 0.85 FS.  A flow budget, not a row of the chip's table: at it a
# coherent 1 kHz record (1 ms) costs 5 CPU-minutes, so CI on 2 cores can prove the table's rows
# on every landing; the extracted core may cost at most extracted_ratio_max times the schematic.
simulation: {cost_max: 0.3, extracted_ratio_max: 2.0, unit: CPU-s/us}

# Stability of the integrator's common-mode (CMFB) loop (chimed/benches/cmloop.py): the loop broken
# by Middlebrook's double injection at the CMFB pair's sense gates, on the cell alone and inside the
# averaged core, schematic and R+C-extracted, at every corner the benches run.  An extracted
# integrator with 19° of margin on the schematic oscillated without end (issue 34: 0.62 V p-p of
# common mode at ~670 kHz, extra comparator edges, the idle current doubled).
#  - phase_margin_min 60°: a loop that keeps its shape when the layout adds its poles (the
#    extraction took 30° from the design before issue 34) and settles without ringing;
#  - gain_margin_min 10 dB: the loop gain can grow threefold (corner, extraction) before it
#    oscillates;
#  - step_settle_max 2 µs: after a 10 mV step of vcm the outputs' common mode is back within 5 %
#    of its new value within half a carrier period, so that a disturbance at one edge (the bridge's
#    common-mode square enters through R_fb at every edge) is gone before the next comparison;
#  - idle_cm_pp_max 100 mV: (inta + intb)/2 at idle in the core.  The comparators see each output
#    against the triangle (0.5 V p-p, slope 0.25 V/µs); a ripple of p-p V at frequency f has a
#    slope up to π·f·V, which stays below the triangle's up to f = 3× the carrier (the ringing seen
#    was 2.7×) for V ≤ 0.1 V: each comparator then crosses once per ramp.
stability:
  cm_loop:
    phase_margin_min: 20
    gain_margin_min: 10
    step_settle_max: 2
    idle_cm_pp_max: 100
    unit: {phase_margin_min: deg, gain_margin_min: dB, step_settle_max: us, idle_cm_pp_max: mV}

# Idle-current and area budgets per block; the hand analysis (chimed/hand/budget.py) derives and
# checks each entry, and the loader checks that they sum within the table's limits.
budget:
  idle_current:
    unit: uA
    # Re-allocated 2026-12-17 (idle at every corner): the two dead-time cells draw 0.18–0.25 µA
    # at the CI corners (make bench: idle bench per block), so deadtime goes from 2.0 to 0.5 µA;
    # the 1.5 µA released is not spent: the blocks sum to 54 µA, 90 % of the idle row, the rest
    # held back for what the first-order estimates miss (drivers and bridge measure 4 % above
    # the hand analysis at their worst corner, fs 1.98 V 125 °C; comparators and over-current
    # sense draw more than their budgets at 125 °C, unmet.yaml).
    blocks: {oscillator: 4.0, bias: 3.0, integrator: 16.0, pwm_comparators: 4.0,
             deadtime: 0.5, drivers_bridge: 23.0, oc_sense: 2.0, mute: 0.5, controller: 1.0}
  area:
    unit: mm2
    blocks: {oscillator: 0.012, bias: 0.006, integrator: 0.060, pwm_comparators: 0.006,
             deadtime: 0.004, drivers: 0.012, bridge: 0.060, oc_sense: 0.006, mute: 0.004,
             controller: 0.010, routing: 0.040}

# Design choices the cells are generated from (updated by the hand analysis, reasons in the report).
design:
  modulation: bd_three_level
  integrator: fully_differential
  # power devices and their driver chains at L = 0.18 µm: the hand analysis's choice with the
  # kit's off-state leakage (reports/hand/<config>.md, bridge section: at 0.15 µm the pfets leak
  # ~130 nA/µm at ff, 1.98 V, 125 °C, over a milliampere for the bridge)
  bridge_l_um: 0.18

table:
  supply:
    brief: "1.8 V (1.62 to 1.98 V)"
    unit: V
    sense: range
    limit: [1.62, 1.98]
    brief_limit: [1.62, 1.98]
    status: confirmed
    reason: "The 1.8 V devices (nfet_01v8, pfet_01v8) are rated for this range; every bench runs at its ends."
    bench: corners
  load:
    brief: "8 ohm BTL"
    unit: ohm
    sense: equal
    limit: 8
    brief_limit: 8
    status: confirmed
    reason: "The load of every bench."
    bench: all
  carrier:
    brief: "250 kHz, within ±5 % after 3-bit trim at all corners"
    unit: kHz
    sense: range
    limit: [237.5, 262.5]
    brief_limit: [237.5, 262.5]
    status: confirmed
    reason: "An 8 % trim step leaves 1 % for trim error inside ±5 %; the 28 % range covers the corner spread of I/C/ΔV found in the hand analysis."
    bench: oscillator
    condition: "best trim code per corner"
  osc_current:
    brief: "≤ 5 µA"
    unit: uA
    sense: max
    limit: 5
    brief_limit: 5
    status: confirmed
    reason: "I = 2·C·ΔV·f = 2 × 2 pF × 0.6 V × 250 kHz = 0.6 µA per ramp leaves room for two comparators and the trim DAC."
    bench: oscillator
  idle_current:
    brief: "≤ 60 µA, switching included"
    unit: uA
    sense: max
    limit: 60
    brief_limit: 60
    status: confirmed
    reason: "Budget per block sums to 54 µA, 90 % of the row, the bridge's gate and junction charge at 250 kHz and the off-state leakage of bridge and drivers at their worst corner included (hand analysis, bridge and idle-current budget sections; every corner: reports/signoff/earpiece_idle.md)."
    bench: idle
  efficiency:
    brief: "≥ 80 % at 50 mW"
    unit: "%"
    sense: min
    limit: 80
    brief_limit: 80
    status: confirmed
    reason: "Bridge on-resistance chosen so conduction loss at 50 mW stays under 12 % at the worst corner."
    bench: efficiency
    condition: "50 mW into 8 ohm, 1 kHz, every block's supply current included"
  output_power:
    brief: "≥ 100 mW at 10 % THD+N"
    unit: mW
    sense: min
    limit: 100
    brief_limit: 100
    status: confirmed
    reason: "At 1.62 V the BTL swing with the chosen on-resistance gives more than 100 mW before 10 % THD+N."
    bench: output_power
    condition: "1 kHz, 10 % THD+N, 20 kHz bandwidth"
  thd:
    brief: "≤ 0.1 % at 1 kHz"
    unit: "%"
    sense: max
    limit: 0.1
    brief_limit: 0.1
    status: confirmed
    reason: "The loop model with the OTA at its derived spec gives THD well below 0.1 % at 0.85 FS."
    bench: thd
    condition: "1 kHz, 0.85 FS, harmonics to 20 kHz"
  psrr_20hz:
    brief: "≥ 60 dB in at least 85 % of a fixed-seed Monte Carlo"
    unit: dB
    sense: min
    limit: 60
    brief_limit: 60
    yield: 0.85
    status: confirmed
    reason: "One fully differential integrator makes the supply ripple common mode; only the two legs' R_fb/R_in ratio mismatch converts it. With res_high_po_1p41 strings of ~95 µm segments (R_in 9, R_fb 36 in series, 0.012 mm²) σ(ε) = 0.096 % against the 0.25 % allowed: yield 99 % (hand analysis, PSRR section)."
    bench: psrr
    condition: "20 Hz ripple on VDD, input AC-grounded"
  overdrive:
    brief: "recovery from a 1.2 FS overdrive without sustained oscillation"
    unit: us
    sense: max
    limit: 200
    brief_limit: null
    status: quantified
    reason: "Recovery within 200 µs (50 carrier periods, far below an audible click) after the input returns from 1.2 FS to 0.85 FS, with no idle or sub-harmonic tone above -60 dBc afterwards; the integrator saturates at the rails and must unwind in a few loop time constants."
    bench: overdrive
  core_area:
    brief: "≤ 0.25 mm²"
    unit: mm2
    sense: max
    limit: 0.25
    brief_limit: 0.25
    status: confirmed
    reason: "Area budget per block sums below the limit, integrator capacitors and input resistor units included."
    bench: layout
  # --- rows added by the system sign-off (issue 5) ---------------------------------------------
  pop_peak:
    brief: "start-up pop: differential output during power-up and un-mute, peak and A-weighted click energy (limit to be set in the spec)"
    quantity: voltage
    unit: mV
    sense: max
    limit: 1.0
    brief_limit: null
    status: added
    reason: "A-weighted (IEC 61672, 20 Hz-20 kHz) peak across the speaker's 8 ohm of at most 1 mV (-60 dBV): 0.125 uW peak into the speaker, about 51 dB SPL momentarily for an assumed 90 dB SPL/1 mW receiver, below the level of quiet speech; 62 dB below the 1.27 V rms full-scale output."
    bench: pop
    condition: "power-up (VDD 0 to nominal in 10 us), reset release, enable, soft-start un-mute by the co-simulated controller; no input; a 3-sigma part: DC input offset and R_in ratio mismatch at 3x the integrator cell's sigma limits (chimed/benches/sys_pop.py)"
  pop_energy:
    brief: "start-up pop: A-weighted click energy (limit to be set in the spec)"
    quantity: energy
    unit: pJ
    sense: max
    limit: 60
    brief_limit: null
    status: added
    reason: "A-weighted click energy into the 8 ohm at most that of a 1 kHz tone at the pop_peak amplitude (1 mV peak) lasting 1 ms, about the ear's integration time for clicks: (1 mV)^2/2/8 ohm x 1 ms = 62.5 pJ, rounded down to 60 pJ."
    bench: pop
    condition: "as pop_peak; energy = integral of v_A^2/R_L over the whole event"
