# Planted faults for tests/test_cell_comparator.py: the comparator rendered with one device
# mis-sized, and the figure that must FAIL (at tt; n_mc samples for Monte Carlo figures).
tail_10x_small:
  overrides: {tail_scale: 0.1}          # both tail devices' W/L 10x too small
  fails: "delay (mean of edges) @ 0.9 V"
  n_mc: 0
output_inverter_long:
  overrides: {l_i3: 3.0}                # output inverter 20x too long: weak drive
  fails: "output rise 10–90 % @ 0.9 V"
  n_mc: 0
tails_too_large:
  overrides: {m_tn: 24, m_tp: 24}       # 4x the tail currents
  fails: "supply current @ 0.9 V"
  n_mc: 0
mirrors_and_pairs_tiny:
  overrides: {l_dn: 0.5, w_n: 1.0, nf_n: 1, w_p: 1.0, nf_p: 1, l_in: 0.5}
  fails: "offset σ (DC trip point)"
  n_mc: 10
