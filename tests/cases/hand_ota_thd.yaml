# Synthetic signals for chimed.hand.ota.thd_coherent / resample_uniform.
# harmonics: order -> amplitude relative to the fundamental (phase in degrees optional);
# thd: the expected THD counting orders with order*f0 <= 20 kHz (computed by hand).
- {name: h3_1pct, f0: 1000, cycles: 2, harmonics: {3: [0.01, 0]}, thd: 0.01}
- {name: h2_h5, f0: 1000, cycles: 4, harmonics: {2: [0.005, 30], 5: [0.002, 70]}, thd: 0.005385164807134504}
- {name: out_of_band, f0: 1000, cycles: 2, harmonics: {3: [0.001, 0], 25: [0.05, 0]}, thd: 0.001}
- {name: six_khz, f0: 6000, cycles: 12, harmonics: {3: [0.0008, 10], 4: [0.1, 0]}, thd: 0.0008}
