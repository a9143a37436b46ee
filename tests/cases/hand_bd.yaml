# Idle BD modulator cases (open loop): delay mismatch dt [s] or comparator offset vos [V] on leg B.
# Speaker load: r_load in series with l_load; r_on per switch (two conduct at any time).
vdd: 1.8
r_load: 8.0
l_load: 33.0e-6
r_on: 0.5
fc: 250000.0
v_tri_pp: 0.6
delays: [1.0e-9, 5.0e-9, 20.0e-9]
offsets: [2.0e-3, 10.0e-3]
