# Planted faults for tests/test_cell_integrator.py: each renders the integrator with one device
# mis-sized and names the figure that must FAIL (at tt; n_mc Monte Carlo samples where the figure
# is a Monte Carlo one).
tail_10x_small:
  overrides: {tail_scale: 0.1}          # OTA tail device W/L 10x too small
  fails: "OTA GBW (integrator load)"
  n_mc: 0
cint_double:
  overrides: {n_c: 14}                  # C_int twice the design (14 units instead of 7)
  fails: "R_in·C_int (upper)"
  n_mc: 0
cint_half:
  overrides: {n_c: 3}                   # C_int less than half
  fails: "R_in·C_int (lower)"
  n_mc: 0
miller_cap_small:
  overrides: {cc_w: 6.0}                # Cc ~7x too small
  fails: "phase margin (differential loop)"
  n_mc: 0
cmfb_no_feedforward:
  overrides: {ccm_w: 0}                 # CMFB feed-forward caps left out
  fails: ["CMFB loop phase margin (Middlebrook), vcm 0.6 V, schematic", "CMFB loop phase margin (Middlebrook), vcm 1 V, schematic"]
  n_mc: 0
sink_too_large:
  overrides: {m_sink: 20}               # second-stage sinks 20 units instead of 8
  fails: "supply current (whole cell)"
  n_mc: 0
sink_too_small:
  overrides: {m_sink: 1}                # second-stage sinks cannot pull the output down
  fails: "output swing low"
  n_mc: 0
input_pair_tiny:
  overrides: {w_in: 1.0, nf_in: 1, l_in: 0.5}   # input pair 384x smaller in area
  fails: ["input-referred noise 20 Hz–20 kHz (differential)", "offset σ (differential, input-referred)"]
  n_mc: 10
segments_short:
  overrides: {unit_l: 9.5}              # resistor segments 10x shorter (10x the mismatch variance)
  fails: "(k_a − k_b)/k σ between legs"
  n_mc: 10
