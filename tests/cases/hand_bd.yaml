# Idle BD modulator cases (open loop): delay mismatch dt [s] or comparator offset vos [V] on leg B.
vdd: 1.8
r_load: 8.0
fc: 250000.0
v_tri_pp: 0.6
delays: [1.0e-9, 5.0e-9, 20.0e-9]
offsets: [2.0e-3, 10.0e-3]
