<!-- command: CHIMED_JOBS=2 taskset -c 6,7 python -m chimed.benches.cmloop earpiece --view extracted --full ; tree: 837cf34 + .option itl2=500 in bench_int_cm.spice.j2 (the change committed as cf5bd69), before the integrator was re-routed (bcf2bbd, 850e4e4) -->
# The integrator's CM loop, R+C-extracted cell, all 45 corners — earpiece

`python -m chimed.benches.cmloop earpiece --view extracted --full` on the tree of **cf5bd69**'s template change (
837cf34 plus `.option itl2=500` in chimed/templates/spice/bench_int_cm.spice.j2; issue 34).
Run 2026-12-20 04:07–07:35 UTC on 2 cores (taskset 6,7, CHIMED_JOBS=2, shared with scratch runs
for part of the time).  The op pass (wiring shorted) and the seeded AC decks reached a DC solution
at every corner (no transient-op fallback, fb nodes on the outputs, outputs' CM within 50 mV of
vcm); the CM-step transient ran at every corner.  Exit status 1: 8 figures fail.

Limits (specs/earpiece.yaml `stability.cm_loop`): PM ≥ 60°, GM ≥ 10 dB, settling ≤ 2 µs.  UGF and
overshoot carry no limit.  Bold: fails its limit.

## Per corner (vcm 0.6 V | 1.0 V)

| corner | PM (°) 0.6 | PM (°) 1 | GM (dB) 0.6 | GM (dB) 1 | UGF (MHz) 0.6 | UGF (MHz) 1 | settle (µs) 0.6 | settle (µs) 1 | overshoot (%) 0.6 | overshoot (%) 1 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_1.62V_m40C | **59.06** | 61.69 | 23.18 | 21.10 | 0.864 | 0.894 | 0.858 | 0.779 | 18.4 | 14.8 |
| tt_1.62V_27C | **59.96** | 61.89 | 22.92 | 21.30 | 0.888 | 0.916 | 0.836 | 0.767 | 17.6 | 15.2 |
| tt_1.62V_125C | 61.58 | 62.95 | 23.12 | 21.83 | 0.870 | 0.900 | 0.863 | 0.791 | 16.3 | 14.7 |
| tt_1.80V_m40C | 60.44 | 62.43 | 23.10 | 21.77 | 0.864 | 0.915 | 0.814 | 0.752 | 16.8 | 14.4 |
| tt_1.80V_27C | 61.11 | 62.54 | 22.89 | 21.83 | 0.888 | 0.933 | 0.797 | 0.743 | 16.3 | 14.8 |
| tt_1.80V_125C | 62.62 | 63.52 | 23.13 | 22.20 | 0.870 | 0.912 | 0.824 | 0.769 | 15.1 | 14.3 |
| tt_1.98V_m40C | 60.69 | 62.44 | 22.93 | 21.71 | 0.860 | 0.912 | 0.805 | 0.749 | 16.4 | 14.3 |
| tt_1.98V_27C | 61.40 | 62.60 | 22.81 | 21.80 | 0.884 | 0.931 | 0.789 | 0.742 | 15.9 | 14.7 |
| tt_1.98V_125C | 62.97 | 63.66 | 23.11 | 22.21 | 0.867 | 0.910 | 0.811 | 0.766 | 14.7 | 14.1 |
| ss_1.62V_m40C | **57.74** | 61.01 | 23.31 | 20.99 | 0.855 | 0.892 | 0.883 | 0.783 | 20.0 | 15.4 |
| ss_1.62V_27C | **58.62** | 61.19 | 22.87 | 21.17 | 0.887 | 0.914 | 0.852 | 0.769 | 19.2 | 15.8 |
| ss_1.62V_125C | 60.37 | 62.24 | 23.05 | 21.69 | 0.871 | 0.898 | 0.877 | 0.796 | 17.6 | 15.3 |
| ss_1.80V_m40C | **59.73** | 61.84 | 23.26 | 21.63 | 0.857 | 0.913 | 0.822 | 0.752 | 17.6 | 14.9 |
| ss_1.80V_27C | 60.22 | 61.93 | 22.87 | 21.70 | 0.888 | 0.932 | 0.801 | 0.743 | 17.3 | 15.3 |
| ss_1.80V_125C | 61.75 | 62.90 | 23.08 | 22.09 | 0.872 | 0.911 | 0.826 | 0.772 | 16.0 | 14.8 |
| ss_1.98V_m40C | 60.12 | 61.89 | 23.09 | 21.57 | 0.853 | 0.911 | 0.809 | 0.749 | 17.1 | 14.8 |
| ss_1.98V_27C | 60.63 | 62.03 | 22.79 | 21.68 | 0.884 | 0.930 | 0.789 | 0.742 | 16.7 | 15.1 |
| ss_1.98V_125C | 62.22 | 63.07 | 23.07 | 22.10 | 0.869 | 0.909 | 0.809 | 0.766 | 15.4 | 14.5 |
| ff_1.62V_m40C | 60.27 | 62.31 | 23.12 | 21.20 | 0.868 | 0.895 | 0.843 | 0.777 | 16.9 | 14.3 |
| ff_1.62V_27C | 61.14 | 62.54 | 22.98 | 21.43 | 0.886 | 0.918 | 0.826 | 0.763 | 16.4 | 14.7 |
| ff_1.62V_125C | 62.60 | 63.62 | 23.15 | 21.95 | 0.868 | 0.902 | 0.853 | 0.787 | 15.3 | 14.2 |
| ff_1.80V_m40C | 61.24 | 63.00 | 23.03 | 21.89 | 0.867 | 0.917 | 0.809 | 0.752 | 15.8 | 13.9 |
| ff_1.80V_27C | 61.97 | 63.11 | 22.94 | 21.94 | 0.885 | 0.934 | 0.797 | 0.743 | 15.4 | 14.3 |
| ff_1.80V_125C | 63.38 | 64.11 | 23.16 | 22.30 | 0.867 | 0.912 | 0.822 | 0.772 | 14.4 | 13.8 |
| ff_1.98V_m40C | 61.38 | 62.97 | 22.88 | 21.83 | 0.862 | 0.914 | 0.803 | 0.749 | 15.6 | 13.9 |
| ff_1.98V_27C | 62.17 | 63.15 | 22.86 | 21.92 | 0.881 | 0.932 | 0.791 | 0.742 | 15.1 | 14.2 |
| ff_1.98V_125C | 63.66 | 64.21 | 23.14 | 22.31 | 0.864 | 0.911 | 0.811 | 0.766 | 14.1 | 13.7 |
| sf_1.62V_m40C | 60.45 | 66.13 | 23.00 | 22.15 | 0.863 | 0.601 | 0.836 | 1.161 | 16.5 | 7.3 |
| sf_1.62V_27C | 61.17 | 64.18 | 22.87 | 21.29 | 0.882 | 0.736 | 0.820 | 0.956 | 16.2 | 10.2 |
| sf_1.62V_125C | 62.46 | 63.32 | 23.07 | 21.18 | 0.866 | 0.829 | 0.843 | 0.852 | 15.3 | 13.1 |
| sf_1.80V_m40C | 61.20 | 62.67 | 22.91 | 21.80 | 0.865 | 0.914 | 0.805 | 0.749 | 15.7 | 14.1 |
| sf_1.80V_27C | 61.84 | 62.77 | 22.84 | 21.86 | 0.883 | 0.932 | 0.793 | 0.743 | 15.4 | 14.5 |
| sf_1.80V_125C | 63.13 | 63.74 | 23.07 | 22.24 | 0.866 | 0.910 | 0.818 | 0.769 | 14.5 | 14.0 |
| sf_1.98V_m40C | 61.28 | 62.68 | 22.74 | 21.80 | 0.861 | 0.914 | 0.801 | 0.748 | 15.5 | 14.1 |
| sf_1.98V_27C | 61.99 | 62.82 | 22.75 | 21.89 | 0.879 | 0.932 | 0.787 | 0.739 | 15.2 | 14.5 |
| sf_1.98V_125C | 63.36 | 63.86 | 23.04 | 22.28 | 0.864 | 0.910 | 0.807 | 0.763 | 14.2 | 13.9 |
| fs_1.62V_m40C | **57.38** | 61.54 | 23.57 | 21.57 | 0.848 | 0.911 | 0.915 | 0.776 | 20.7 | 15.2 |
| fs_1.62V_27C | **58.36** | 61.71 | 23.03 | 21.64 | 0.886 | 0.930 | 0.872 | 0.766 | 19.7 | 15.6 |
| fs_1.62V_125C | 60.27 | 62.72 | 23.13 | 22.03 | 0.873 | 0.909 | 0.896 | 0.793 | 17.9 | 15.1 |
| fs_1.80V_m40C | **59.89** | 62.13 | 23.53 | 21.68 | 0.852 | 0.914 | 0.832 | 0.756 | 17.6 | 14.6 |
| fs_1.80V_27C | 60.33 | 62.26 | 23.03 | 21.75 | 0.888 | 0.932 | 0.807 | 0.748 | 17.3 | 15.0 |
| fs_1.80V_125C | 61.91 | 63.26 | 23.17 | 22.14 | 0.874 | 0.912 | 0.832 | 0.773 | 16.0 | 14.5 |
| fs_1.98V_m40C | 60.39 | 62.20 | 23.37 | 21.61 | 0.848 | 0.910 | 0.816 | 0.752 | 17.0 | 14.5 |
| fs_1.98V_27C | 60.83 | 62.37 | 22.96 | 21.72 | 0.884 | 0.929 | 0.793 | 0.743 | 16.7 | 14.8 |
| fs_1.98V_125C | 62.45 | 63.45 | 23.16 | 22.14 | 0.871 | 0.910 | 0.814 | 0.767 | 15.3 | 14.3 |

## Worst of each figure

| figure | vcm (V) | worst | best |
|---|---|---|---|
| PM (°) | 0.6 | 57.38 at fs_1.62V_m40C | 63.66 at ff_1.98V_125C |
| PM (°) | 1 | 61.01 at ss_1.62V_m40C | 66.13 at sf_1.62V_m40C |
| GM (dB) | 0.6 | 22.74 at sf_1.98V_m40C | 23.57 at fs_1.62V_m40C |
| GM (dB) | 1 | 20.99 at ss_1.62V_m40C | 22.31 at ff_1.98V_125C |
| UGF (MHz) (no limit) | 0.6 | lowest 0.848 at fs_1.98V_m40C | highest 0.888 at tt_1.62V_27C |
| UGF (MHz) (no limit) | 1 | lowest 0.601 at sf_1.62V_m40C | highest 0.934 at ff_1.80V_27C |
| settle (µs) | 0.6 | 0.915 at fs_1.62V_m40C | 0.787 at sf_1.98V_27C |
| settle (µs) | 1 | 1.161 at sf_1.62V_m40C | 0.739 at sf_1.98V_27C |
| overshoot (%) | 0.6 | 20.7 at fs_1.62V_m40C | 14.1 at ff_1.98V_125C |
| overshoot (%) | 1 | 15.8 at ss_1.62V_27C | 7.3 at sf_1.62V_m40C |

## Failing figures (8, all the phase margin at vcm 0.6 V)

| corner | PM at vcm 0.6 V | reason |
|---|---|---|
| fs_1.62V_m40C | 57.38° | below 60° |
| ss_1.62V_m40C | 57.74° | below 60° |
| fs_1.62V_27C | 58.36° | below 60° |
| ss_1.62V_27C | 58.62° | below 60° |
| tt_1.62V_m40C | 59.06° | below 60° |
| ss_1.80V_m40C | 59.73° | below 60° |
| fs_1.80V_m40C | 59.89° | below 60° |
| tt_1.62V_27C | 59.96° | below 60° |

No corner failed to run; GM (≥ 20.99 dB) and settling (≤ 1.161 µs) pass everywhere.

## Operating point at vcm 0.6 V (from the op pass, no further simulation)

The CMFB tail (mt's drain, net a_18810_24223 of the extraction) sits at 35–166 mV at vcm 0.6 V
over the 45 corners (330–489 mV at vcm 1.0 V): 35.5 mV at fs_1.62V_m40C, 40.1 mV at
ss_1.62V_m40C, 46.7 mV at tt_1.62V_m40C.  The outputs' common mode sits up to 29.1 mV above vcm
there (fs, −40 °C), inside the bench's 50 mV window.  The failing margins are the cold, low-supply,
slow-nfet corners.

## Printed output

```
tt_1.62V_m40C    CMFB loop unity frequency (Middlebrook), vcm 0.6 V, extracted     8.64e+05 Hz            — info
tt_1.62V_m40C    CMFB loop phase margin (Middlebrook), vcm 0.6 V, extracted           59.06 deg        ≥ 60 FAIL
tt_1.62V_m40C    CMFB loop gain margin (Middlebrook), vcm 0.6 V, extracted            23.18 dB         ≥ 10 pass
tt_1.62V_m40C    CM settling after a 10 mV vcm step, vcm 0.6 V, extracted         8.575e-07 s       ≤ 2e-06 pass
tt_1.62V_m40C    CM overshoot after a 10 mV vcm step, vcm 0.6 V, extracted           0.1837               — info
tt_1.62V_m40C    CMFB loop unity frequency (Middlebrook), vcm 1 V, extracted      8.938e+05 Hz            — info
tt_1.62V_m40C    CMFB loop phase margin (Middlebrook), vcm 1 V, extracted             61.69 deg        ≥ 60 pass
tt_1.62V_m40C    CMFB loop gain margin (Middlebrook), vcm 1 V, extracted               21.1 dB         ≥ 10 pass
tt_1.62V_m40C    CM settling after a 10 mV vcm step, vcm 1 V, extracted           7.795e-07 s       ≤ 2e-06 pass
tt_1.62V_m40C    CM overshoot after a 10 mV vcm step, vcm 1 V, extracted             0.1483               — info
tt_1.62V_27C     CMFB loop unity frequency (Middlebrook), vcm 0.6 V, extracted    8.881e+05 Hz            — info
tt_1.62V_27C     CMFB loop phase margin (Middlebrook), vcm 0.6 V, extracted           59.96 deg        ≥ 60 FAIL
tt_1.62V_27C     CMFB loop gain margin (Middlebrook), vcm 0.6 V, extracted            22.92 dB         ≥ 10 pass
tt_1.62V_27C     CM settling after a 10 mV vcm step, vcm 0.6 V, extracted         8.355e-07 s       ≤ 2e-06 pass
tt_1.62V_27C     CM overshoot after a 10 mV vcm step, vcm 0.6 V, extracted           0.1762               — info
tt_1.62V_27C     CMFB loop unity frequency (Middlebrook), vcm 1 V, extracted      9.162e+05 Hz            — info
tt_1.62V_27C     CMFB loop phase margin (Middlebrook), vcm 1 V, extracted             61.89 deg        ≥ 60 pass
tt_1.62V_27C     CMFB loop gain margin (Middlebrook), vcm 1 V, extracted               21.3 dB         ≥ 10 pass
tt_1.62V_27C     CM settling after a 10 mV vcm step, vcm 1 V, extracted           7.675e-07 s       ≤ 2e-06 pass
tt_1.62V_27C     CM overshoot after a 10 mV vcm step, vcm 1 V, extracted             0.1522               — info
tt_1.62V_125C    CMFB loop unity frequency (Middlebrook), vcm 0.6 V, extracted    8.698e+05 Hz            — info
tt_1.62V_125C    CMFB loop phase margin (Middlebrook), vcm 0.6 V, extracted           61.58 deg        ≥ 60 pass
tt_1.62V_125C    CMFB loop gain margin (Middlebrook), vcm 0.6 V, extracted            23.12 dB         ≥ 10 pass
tt_1.62V_125C    CM settling after a 10 mV vcm step, vcm 0.6 V, extracted         8.635e-07 s       ≤ 2e-06 pass
tt_1.62V_125C    CM overshoot after a 10 mV vcm step, vcm 0.6 V, extracted           0.1632               — info
tt_1.62V_125C    CMFB loop unity frequency (Middlebrook), vcm 1 V, extracted      9.004e+05 Hz            — info
tt_1.62V_125C    CMFB loop phase margin (Middlebrook), vcm 1 V, extracted             62.95 deg        ≥ 60 pass
tt_1.62V_125C    CMFB loop gain margin (Middlebrook), vcm 1 V, extracted              21.83 dB         ≥ 10 pass
tt_1.62V_125C    CM settling after a 10 mV vcm step, vcm 1 V, extracted           7.915e-07 s       ≤ 2e-06 pass
tt_1.62V_125C    CM overshoot after a 10 mV vcm step, vcm 1 V, extracted             0.1472               — info
tt_1.80V_m40C    CMFB loop unity frequency (Middlebrook), vcm 0.6 V, extracted    8.644e+05 Hz            — info
tt_1.80V_m40C    CMFB loop phase margin (Middlebrook), vcm 0.6 V, extracted           60.44 deg        ≥ 60 pass
tt_1.80V_m40C    CMFB loop gain margin (Middlebrook), vcm 0.6 V, extracted             23.1 dB         ≥ 10 pass
tt_1.80V_m40C    CM settling after a 10 mV vcm step, vcm 0.6 V, extracted         8.135e-07 s       ≤ 2e-06 pass
tt_1.80V_m40C    CM overshoot after a 10 mV vcm step, vcm 0.6 V, extracted           0.1675               — info
tt_1.80V_m40C    CMFB loop unity frequency (Middlebrook), vcm 1 V, extracted      9.152e+05 Hz            — info
tt_1.80V_m40C    CMFB loop phase margin (Middlebrook), vcm 1 V, extracted             62.43 deg        ≥ 60 pass
tt_1.80V_m40C    CMFB loop gain margin (Middlebrook), vcm 1 V, extracted              21.77 dB         ≥ 10 pass
tt_1.80V_m40C    CM settling after a 10 mV vcm step, vcm 1 V, extracted           7.515e-07 s       ≤ 2e-06 pass
tt_1.80V_m40C    CM overshoot after a 10 mV vcm step, vcm 1 V, extracted             0.1437               — info
tt_1.80V_27C     CMFB loop unity frequency (Middlebrook), vcm 0.6 V, extracted    8.877e+05 Hz            — info
tt_1.80V_27C     CMFB loop phase margin (Middlebrook), vcm 0.6 V, extracted           61.11 deg        ≥ 60 pass
tt_1.80V_27C     CMFB loop gain margin (Middlebrook), vcm 0.6 V, extracted            22.89 dB         ≥ 10 pass
tt_1.80V_27C     CM settling after a 10 mV vcm step, vcm 0.6 V, extracted         7.975e-07 s       ≤ 2e-06 pass
tt_1.80V_27C     CM overshoot after a 10 mV vcm step, vcm 0.6 V, extracted           0.1628               — info
tt_1.80V_27C     CMFB loop unity frequency (Middlebrook), vcm 1 V, extracted      9.331e+05 Hz            — info
tt_1.80V_27C     CMFB loop phase margin (Middlebrook), vcm 1 V, extracted             62.54 deg        ≥ 60 pass
tt_1.80V_27C     CMFB loop gain margin (Middlebrook), vcm 1 V, extracted              21.83 dB         ≥ 10 pass
tt_1.80V_27C     CM settling after a 10 mV vcm step, vcm 1 V, extracted           7.435e-07 s       ≤ 2e-06 pass
tt_1.80V_27C     CM overshoot after a 10 mV vcm step, vcm 1 V, extracted             0.1477               — info
tt_1.80V_125C    CMFB loop unity frequency (Middlebrook), vcm 0.6 V, extracted    8.695e+05 Hz            — info
tt_1.80V_125C    CMFB loop phase margin (Middlebrook), vcm 0.6 V, extracted           62.62 deg        ≥ 60 pass
tt_1.80V_125C    CMFB loop gain margin (Middlebrook), vcm 0.6 V, extracted            23.13 dB         ≥ 10 pass
tt_1.80V_125C    CM settling after a 10 mV vcm step, vcm 0.6 V, extracted         8.235e-07 s       ≤ 2e-06 pass
tt_1.80V_125C    CM overshoot after a 10 mV vcm step, vcm 0.6 V, extracted           0.1512               — info
tt_1.80V_125C    CMFB loop unity frequency (Middlebrook), vcm 1 V, extracted      9.116e+05 Hz            — info
tt_1.80V_125C    CMFB loop phase margin (Middlebrook), vcm 1 V, extracted             63.52 deg        ≥ 60 pass
tt_1.80V_125C    CMFB loop gain margin (Middlebrook), vcm 1 V, extracted               22.2 dB         ≥ 10 pass
tt_1.80V_125C    CM settling after a 10 mV vcm step, vcm 1 V, extracted           7.695e-07 s       ≤ 2e-06 pass
tt_1.80V_125C    CM overshoot after a 10 mV vcm step, vcm 1 V, extracted             0.1426               — info
tt_1.98V_m40C    CMFB loop unity frequency (Middlebrook), vcm 0.6 V, extracted    8.601e+05 Hz            — info
tt_1.98V_m40C    CMFB loop phase margin (Middlebrook), vcm 0.6 V, extracted           60.69 deg        ≥ 60 pass
tt_1.98V_m40C    CMFB loop gain margin (Middlebrook), vcm 0.6 V, extracted            22.93 dB         ≥ 10 pass
tt_1.98V_m40C    CM settling after a 10 mV vcm step, vcm 0.6 V, extracted         8.055e-07 s       ≤ 2e-06 pass
tt_1.98V_m40C    CM overshoot after a 10 mV vcm step, vcm 0.6 V, extracted            0.164               — info
tt_1.98V_m40C    CMFB loop unity frequency (Middlebrook), vcm 1 V, extracted      9.125e+05 Hz            — info
tt_1.98V_m40C    CMFB loop phase margin (Middlebrook), vcm 1 V, extracted             62.44 deg        ≥ 60 pass
tt_1.98V_m40C    CMFB loop gain margin (Middlebrook), vcm 1 V, extracted              21.71 dB         ≥ 10 pass
tt_1.98V_m40C    CM settling after a 10 mV vcm step, vcm 1 V, extracted           7.495e-07 s       ≤ 2e-06 pass
tt_1.98V_m40C    CM overshoot after a 10 mV vcm step, vcm 1 V, extracted              0.143               — info
tt_1.98V_27C     CMFB loop unity frequency (Middlebrook), vcm 0.6 V, extracted    8.838e+05 Hz            — info
tt_1.98V_27C     CMFB loop phase margin (Middlebrook), vcm 0.6 V, extracted            61.4 deg        ≥ 60 pass
tt_1.98V_27C     CMFB loop gain margin (Middlebrook), vcm 0.6 V, extracted            22.81 dB         ≥ 10 pass
tt_1.98V_27C     CM settling after a 10 mV vcm step, vcm 0.6 V, extracted         7.895e-07 s       ≤ 2e-06 pass
tt_1.98V_27C     CM overshoot after a 10 mV vcm step, vcm 0.6 V, extracted            0.159               — info
tt_1.98V_27C     CMFB loop unity frequency (Middlebrook), vcm 1 V, extracted      9.309e+05 Hz            — info
tt_1.98V_27C     CMFB loop phase margin (Middlebrook), vcm 1 V, extracted              62.6 deg        ≥ 60 pass
tt_1.98V_27C     CMFB loop gain margin (Middlebrook), vcm 1 V, extracted               21.8 dB         ≥ 10 pass
tt_1.98V_27C     CM settling after a 10 mV vcm step, vcm 1 V, extracted           7.415e-07 s       ≤ 2e-06 pass
tt_1.98V_27C     CM overshoot after a 10 mV vcm step, vcm 1 V, extracted             0.1466               — info
tt_1.98V_125C    CMFB loop unity frequency (Middlebrook), vcm 0.6 V, extracted    8.666e+05 Hz            — info
tt_1.98V_125C    CMFB loop phase margin (Middlebrook), vcm 0.6 V, extracted           62.97 deg        ≥ 60 pass
tt_1.98V_125C    CMFB loop gain margin (Middlebrook), vcm 0.6 V, extracted            23.11 dB         ≥ 10 pass
tt_1.98V_125C    CM settling after a 10 mV vcm step, vcm 0.6 V, extracted         8.115e-07 s       ≤ 2e-06 pass
tt_1.98V_125C    CM overshoot after a 10 mV vcm step, vcm 0.6 V, extracted           0.1467               — info
tt_1.98V_125C    CMFB loop unity frequency (Middlebrook), vcm 1 V, extracted      9.103e+05 Hz            — info
tt_1.98V_125C    CMFB loop phase margin (Middlebrook), vcm 1 V, extracted             63.66 deg        ≥ 60 pass
tt_1.98V_125C    CMFB loop gain margin (Middlebrook), vcm 1 V, extracted              22.21 dB         ≥ 10 pass
tt_1.98V_125C    CM settling after a 10 mV vcm step, vcm 1 V, extracted           7.655e-07 s       ≤ 2e-06 pass
tt_1.98V_125C    CM overshoot after a 10 mV vcm step, vcm 1 V, extracted             0.1409               — info
ss_1.62V_m40C    CMFB loop unity frequency (Middlebrook), vcm 0.6 V, extracted    8.545e+05 Hz            — info
ss_1.62V_m40C    CMFB loop phase margin (Middlebrook), vcm 0.6 V, extracted           57.74 deg        ≥ 60 FAIL
ss_1.62V_m40C    CMFB loop gain margin (Middlebrook), vcm 0.6 V, extracted            23.31 dB         ≥ 10 pass
ss_1.62V_m40C    CM settling after a 10 mV vcm step, vcm 0.6 V, extracted         8.835e-07 s       ≤ 2e-06 pass
ss_1.62V_m40C    CM overshoot after a 10 mV vcm step, vcm 0.6 V, extracted           0.1998               — info
ss_1.62V_m40C    CMFB loop unity frequency (Middlebrook), vcm 1 V, extracted      8.922e+05 Hz            — info
ss_1.62V_m40C    CMFB loop phase margin (Middlebrook), vcm 1 V, extracted             61.01 deg        ≥ 60 pass
ss_1.62V_m40C    CMFB loop gain margin (Middlebrook), vcm 1 V, extracted              20.99 dB         ≥ 10 pass
ss_1.62V_m40C    CM settling after a 10 mV vcm step, vcm 1 V, extracted           7.835e-07 s       ≤ 2e-06 pass
ss_1.62V_m40C    CM overshoot after a 10 mV vcm step, vcm 1 V, extracted             0.1543               — info
ss_1.62V_27C     CMFB loop unity frequency (Middlebrook), vcm 0.6 V, extracted    8.868e+05 Hz            — info
ss_1.62V_27C     CMFB loop phase margin (Middlebrook), vcm 0.6 V, extracted           58.62 deg        ≥ 60 FAIL
ss_1.62V_27C     CMFB loop gain margin (Middlebrook), vcm 0.6 V, extracted            22.87 dB         ≥ 10 pass
ss_1.62V_27C     CM settling after a 10 mV vcm step, vcm 0.6 V, extracted         8.515e-07 s       ≤ 2e-06 pass
ss_1.62V_27C     CM overshoot after a 10 mV vcm step, vcm 0.6 V, extracted           0.1916               — info
ss_1.62V_27C     CMFB loop unity frequency (Middlebrook), vcm 1 V, extracted       9.14e+05 Hz            — info
ss_1.62V_27C     CMFB loop phase margin (Middlebrook), vcm 1 V, extracted             61.19 deg        ≥ 60 pass
ss_1.62V_27C     CMFB loop gain margin (Middlebrook), vcm 1 V, extracted              21.17 dB         ≥ 10 pass
ss_1.62V_27C     CM settling after a 10 mV vcm step, vcm 1 V, extracted           7.695e-07 s       ≤ 2e-06 pass
ss_1.62V_27C     CM overshoot after a 10 mV vcm step, vcm 1 V, extracted             0.1582               — info
ss_1.62V_125C    CMFB loop unity frequency (Middlebrook), vcm 0.6 V, extracted    8.712e+05 Hz            — info
ss_1.62V_125C    CMFB loop phase margin (Middlebrook), vcm 0.6 V, extracted           60.37 deg        ≥ 60 pass
ss_1.62V_125C    CMFB loop gain margin (Middlebrook), vcm 0.6 V, extracted            23.05 dB         ≥ 10 pass
ss_1.62V_125C    CM settling after a 10 mV vcm step, vcm 0.6 V, extracted         8.775e-07 s       ≤ 2e-06 pass
ss_1.62V_125C    CM overshoot after a 10 mV vcm step, vcm 0.6 V, extracted           0.1759               — info
ss_1.62V_125C    CMFB loop unity frequency (Middlebrook), vcm 1 V, extracted      8.982e+05 Hz            — info
ss_1.62V_125C    CMFB loop phase margin (Middlebrook), vcm 1 V, extracted             62.24 deg        ≥ 60 pass
ss_1.62V_125C    CMFB loop gain margin (Middlebrook), vcm 1 V, extracted              21.69 dB         ≥ 10 pass
ss_1.62V_125C    CM settling after a 10 mV vcm step, vcm 1 V, extracted           7.955e-07 s       ≤ 2e-06 pass
ss_1.62V_125C    CM overshoot after a 10 mV vcm step, vcm 1 V, extracted             0.1533               — info
ss_1.80V_m40C    CMFB loop unity frequency (Middlebrook), vcm 0.6 V, extracted     8.57e+05 Hz            — info
ss_1.80V_m40C    CMFB loop phase margin (Middlebrook), vcm 0.6 V, extracted           59.73 deg        ≥ 60 FAIL
ss_1.80V_m40C    CMFB loop gain margin (Middlebrook), vcm 0.6 V, extracted            23.26 dB         ≥ 10 pass
ss_1.80V_m40C    CM settling after a 10 mV vcm step, vcm 0.6 V, extracted         8.215e-07 s       ≤ 2e-06 pass
ss_1.80V_m40C    CM overshoot after a 10 mV vcm step, vcm 0.6 V, extracted           0.1762               — info
ss_1.80V_m40C    CMFB loop unity frequency (Middlebrook), vcm 1 V, extracted      9.134e+05 Hz            — info
ss_1.80V_m40C    CMFB loop phase margin (Middlebrook), vcm 1 V, extracted             61.84 deg        ≥ 60 pass
ss_1.80V_m40C    CMFB loop gain margin (Middlebrook), vcm 1 V, extracted              21.63 dB         ≥ 10 pass
ss_1.80V_m40C    CM settling after a 10 mV vcm step, vcm 1 V, extracted           7.515e-07 s       ≤ 2e-06 pass
ss_1.80V_m40C    CM overshoot after a 10 mV vcm step, vcm 1 V, extracted             0.1486               — info
ss_1.80V_27C     CMFB loop unity frequency (Middlebrook), vcm 0.6 V, extracted     8.88e+05 Hz            — info
ss_1.80V_27C     CMFB loop phase margin (Middlebrook), vcm 0.6 V, extracted           60.22 deg        ≥ 60 pass
ss_1.80V_27C     CMFB loop gain margin (Middlebrook), vcm 0.6 V, extracted            22.87 dB         ≥ 10 pass
ss_1.80V_27C     CM settling after a 10 mV vcm step, vcm 0.6 V, extracted         8.015e-07 s       ≤ 2e-06 pass
ss_1.80V_27C     CM overshoot after a 10 mV vcm step, vcm 0.6 V, extracted           0.1726               — info
ss_1.80V_27C     CMFB loop unity frequency (Middlebrook), vcm 1 V, extracted      9.318e+05 Hz            — info
ss_1.80V_27C     CMFB loop phase margin (Middlebrook), vcm 1 V, extracted             61.93 deg        ≥ 60 pass
ss_1.80V_27C     CMFB loop gain margin (Middlebrook), vcm 1 V, extracted               21.7 dB         ≥ 10 pass
ss_1.80V_27C     CM settling after a 10 mV vcm step, vcm 1 V, extracted           7.435e-07 s       ≤ 2e-06 pass
ss_1.80V_27C     CM overshoot after a 10 mV vcm step, vcm 1 V, extracted             0.1529               — info
ss_1.80V_125C    CMFB loop unity frequency (Middlebrook), vcm 0.6 V, extracted    8.719e+05 Hz            — info
ss_1.80V_125C    CMFB loop phase margin (Middlebrook), vcm 0.6 V, extracted           61.75 deg        ≥ 60 pass
ss_1.80V_125C    CMFB loop gain margin (Middlebrook), vcm 0.6 V, extracted            23.08 dB         ≥ 10 pass
ss_1.80V_125C    CM settling after a 10 mV vcm step, vcm 0.6 V, extracted         8.255e-07 s       ≤ 2e-06 pass
ss_1.80V_125C    CM overshoot after a 10 mV vcm step, vcm 0.6 V, extracted           0.1596               — info
ss_1.80V_125C    CMFB loop unity frequency (Middlebrook), vcm 1 V, extracted      9.107e+05 Hz            — info
ss_1.80V_125C    CMFB loop phase margin (Middlebrook), vcm 1 V, extracted              62.9 deg        ≥ 60 pass
ss_1.80V_125C    CMFB loop gain margin (Middlebrook), vcm 1 V, extracted              22.09 dB         ≥ 10 pass
ss_1.80V_125C    CM settling after a 10 mV vcm step, vcm 1 V, extracted           7.715e-07 s       ≤ 2e-06 pass
ss_1.80V_125C    CM overshoot after a 10 mV vcm step, vcm 1 V, extracted             0.1477               — info
ss_1.98V_m40C    CMFB loop unity frequency (Middlebrook), vcm 0.6 V, extracted    8.532e+05 Hz            — info
ss_1.98V_m40C    CMFB loop phase margin (Middlebrook), vcm 0.6 V, extracted           60.12 deg        ≥ 60 pass
ss_1.98V_m40C    CMFB loop gain margin (Middlebrook), vcm 0.6 V, extracted            23.09 dB         ≥ 10 pass
ss_1.98V_m40C    CM settling after a 10 mV vcm step, vcm 0.6 V, extracted         8.095e-07 s       ≤ 2e-06 pass
ss_1.98V_m40C    CM overshoot after a 10 mV vcm step, vcm 0.6 V, extracted           0.1712               — info
ss_1.98V_m40C    CMFB loop unity frequency (Middlebrook), vcm 1 V, extracted      9.108e+05 Hz            — info
ss_1.98V_m40C    CMFB loop phase margin (Middlebrook), vcm 1 V, extracted             61.89 deg        ≥ 60 pass
ss_1.98V_m40C    CMFB loop gain margin (Middlebrook), vcm 1 V, extracted              21.57 dB         ≥ 10 pass
ss_1.98V_m40C    CM settling after a 10 mV vcm step, vcm 1 V, extracted           7.495e-07 s       ≤ 2e-06 pass
ss_1.98V_m40C    CM overshoot after a 10 mV vcm step, vcm 1 V, extracted             0.1476               — info
ss_1.98V_27C     CMFB loop unity frequency (Middlebrook), vcm 0.6 V, extracted    8.845e+05 Hz            — info
ss_1.98V_27C     CMFB loop phase margin (Middlebrook), vcm 0.6 V, extracted           60.63 deg        ≥ 60 pass
ss_1.98V_27C     CMFB loop gain margin (Middlebrook), vcm 0.6 V, extracted            22.79 dB         ≥ 10 pass
ss_1.98V_27C     CM settling after a 10 mV vcm step, vcm 0.6 V, extracted         7.895e-07 s       ≤ 2e-06 pass
ss_1.98V_27C     CM overshoot after a 10 mV vcm step, vcm 0.6 V, extracted           0.1674               — info
ss_1.98V_27C     CMFB loop unity frequency (Middlebrook), vcm 1 V, extracted      9.296e+05 Hz            — info
ss_1.98V_27C     CMFB loop phase margin (Middlebrook), vcm 1 V, extracted             62.03 deg        ≥ 60 pass
ss_1.98V_27C     CMFB loop gain margin (Middlebrook), vcm 1 V, extracted              21.68 dB         ≥ 10 pass
ss_1.98V_27C     CM settling after a 10 mV vcm step, vcm 1 V, extracted           7.415e-07 s       ≤ 2e-06 pass
ss_1.98V_27C     CM overshoot after a 10 mV vcm step, vcm 1 V, extracted             0.1514               — info
ss_1.98V_125C    CMFB loop unity frequency (Middlebrook), vcm 0.6 V, extracted    8.692e+05 Hz            — info
ss_1.98V_125C    CMFB loop phase margin (Middlebrook), vcm 0.6 V, extracted           62.22 deg        ≥ 60 pass
ss_1.98V_125C    CMFB loop gain margin (Middlebrook), vcm 0.6 V, extracted            23.07 dB         ≥ 10 pass
ss_1.98V_125C    CM settling after a 10 mV vcm step, vcm 0.6 V, extracted         8.095e-07 s       ≤ 2e-06 pass
ss_1.98V_125C    CM overshoot after a 10 mV vcm step, vcm 0.6 V, extracted           0.1539               — info
ss_1.98V_125C    CMFB loop unity frequency (Middlebrook), vcm 1 V, extracted      9.094e+05 Hz            — info
ss_1.98V_125C    CMFB loop phase margin (Middlebrook), vcm 1 V, extracted             63.07 deg        ≥ 60 pass
ss_1.98V_125C    CMFB loop gain margin (Middlebrook), vcm 1 V, extracted               22.1 dB         ≥ 10 pass
ss_1.98V_125C    CM settling after a 10 mV vcm step, vcm 1 V, extracted           7.655e-07 s       ≤ 2e-06 pass
ss_1.98V_125C    CM overshoot after a 10 mV vcm step, vcm 1 V, extracted             0.1455               — info
ff_1.62V_m40C    CMFB loop unity frequency (Middlebrook), vcm 0.6 V, extracted    8.678e+05 Hz            — info
ff_1.62V_m40C    CMFB loop phase margin (Middlebrook), vcm 0.6 V, extracted           60.27 deg        ≥ 60 pass
ff_1.62V_m40C    CMFB loop gain margin (Middlebrook), vcm 0.6 V, extracted            23.12 dB         ≥ 10 pass
ff_1.62V_m40C    CM settling after a 10 mV vcm step, vcm 0.6 V, extracted         8.435e-07 s       ≤ 2e-06 pass
ff_1.62V_m40C    CM overshoot after a 10 mV vcm step, vcm 0.6 V, extracted           0.1693               — info
ff_1.62V_m40C    CMFB loop unity frequency (Middlebrook), vcm 1 V, extracted       8.95e+05 Hz            — info
ff_1.62V_m40C    CMFB loop phase margin (Middlebrook), vcm 1 V, extracted             62.31 deg        ≥ 60 pass
ff_1.62V_m40C    CMFB loop gain margin (Middlebrook), vcm 1 V, extracted               21.2 dB         ≥ 10 pass
ff_1.62V_m40C    CM settling after a 10 mV vcm step, vcm 1 V, extracted           7.775e-07 s       ≤ 2e-06 pass
ff_1.62V_m40C    CM overshoot after a 10 mV vcm step, vcm 1 V, extracted             0.1431               — info
ff_1.62V_27C     CMFB loop unity frequency (Middlebrook), vcm 0.6 V, extracted    8.863e+05 Hz            — info
ff_1.62V_27C     CMFB loop phase margin (Middlebrook), vcm 0.6 V, extracted           61.14 deg        ≥ 60 pass
ff_1.62V_27C     CMFB loop gain margin (Middlebrook), vcm 0.6 V, extracted            22.98 dB         ≥ 10 pass
ff_1.62V_27C     CM settling after a 10 mV vcm step, vcm 0.6 V, extracted         8.255e-07 s       ≤ 2e-06 pass
ff_1.62V_27C     CM overshoot after a 10 mV vcm step, vcm 0.6 V, extracted           0.1635               — info
ff_1.62V_27C     CMFB loop unity frequency (Middlebrook), vcm 1 V, extracted      9.179e+05 Hz            — info
ff_1.62V_27C     CMFB loop phase margin (Middlebrook), vcm 1 V, extracted             62.54 deg        ≥ 60 pass
ff_1.62V_27C     CMFB loop gain margin (Middlebrook), vcm 1 V, extracted              21.43 dB         ≥ 10 pass
ff_1.62V_27C     CM settling after a 10 mV vcm step, vcm 1 V, extracted           7.635e-07 s       ≤ 2e-06 pass
ff_1.62V_27C     CM overshoot after a 10 mV vcm step, vcm 1 V, extracted             0.1467               — info
ff_1.62V_125C    CMFB loop unity frequency (Middlebrook), vcm 0.6 V, extracted    8.681e+05 Hz            — info
ff_1.62V_125C    CMFB loop phase margin (Middlebrook), vcm 0.6 V, extracted            62.6 deg        ≥ 60 pass
ff_1.62V_125C    CMFB loop gain margin (Middlebrook), vcm 0.6 V, extracted            23.15 dB         ≥ 10 pass
ff_1.62V_125C    CM settling after a 10 mV vcm step, vcm 0.6 V, extracted         8.535e-07 s       ≤ 2e-06 pass
ff_1.62V_125C    CM overshoot after a 10 mV vcm step, vcm 0.6 V, extracted           0.1531               — info
ff_1.62V_125C    CMFB loop unity frequency (Middlebrook), vcm 1 V, extracted      9.021e+05 Hz            — info
ff_1.62V_125C    CMFB loop phase margin (Middlebrook), vcm 1 V, extracted             63.62 deg        ≥ 60 pass
ff_1.62V_125C    CMFB loop gain margin (Middlebrook), vcm 1 V, extracted              21.95 dB         ≥ 10 pass
ff_1.62V_125C    CM settling after a 10 mV vcm step, vcm 1 V, extracted           7.875e-07 s       ≤ 2e-06 pass
ff_1.62V_125C    CM overshoot after a 10 mV vcm step, vcm 1 V, extracted             0.1418               — info
ff_1.80V_m40C    CMFB loop unity frequency (Middlebrook), vcm 0.6 V, extracted    8.667e+05 Hz            — info
ff_1.80V_m40C    CMFB loop phase margin (Middlebrook), vcm 0.6 V, extracted           61.24 deg        ≥ 60 pass
ff_1.80V_m40C    CMFB loop gain margin (Middlebrook), vcm 0.6 V, extracted            23.03 dB         ≥ 10 pass
ff_1.80V_m40C    CM settling after a 10 mV vcm step, vcm 0.6 V, extracted         8.095e-07 s       ≤ 2e-06 pass
ff_1.80V_m40C    CM overshoot after a 10 mV vcm step, vcm 0.6 V, extracted           0.1582               — info
ff_1.80V_m40C    CMFB loop unity frequency (Middlebrook), vcm 1 V, extracted      9.167e+05 Hz            — info
ff_1.80V_m40C    CMFB loop phase margin (Middlebrook), vcm 1 V, extracted                63 deg        ≥ 60 pass
ff_1.80V_m40C    CMFB loop gain margin (Middlebrook), vcm 1 V, extracted              21.89 dB         ≥ 10 pass
ff_1.80V_m40C    CM settling after a 10 mV vcm step, vcm 1 V, extracted           7.515e-07 s       ≤ 2e-06 pass
ff_1.80V_m40C    CM overshoot after a 10 mV vcm step, vcm 1 V, extracted             0.1391               — info
ff_1.80V_27C     CMFB loop unity frequency (Middlebrook), vcm 0.6 V, extracted    8.849e+05 Hz            — info
ff_1.80V_27C     CMFB loop phase margin (Middlebrook), vcm 0.6 V, extracted           61.97 deg        ≥ 60 pass
ff_1.80V_27C     CMFB loop gain margin (Middlebrook), vcm 0.6 V, extracted            22.94 dB         ≥ 10 pass
ff_1.80V_27C     CM settling after a 10 mV vcm step, vcm 0.6 V, extracted         7.975e-07 s       ≤ 2e-06 pass
ff_1.80V_27C     CM overshoot after a 10 mV vcm step, vcm 0.6 V, extracted           0.1539               — info
ff_1.80V_27C     CMFB loop unity frequency (Middlebrook), vcm 1 V, extracted      9.341e+05 Hz            — info
ff_1.80V_27C     CMFB loop phase margin (Middlebrook), vcm 1 V, extracted             63.11 deg        ≥ 60 pass
ff_1.80V_27C     CMFB loop gain margin (Middlebrook), vcm 1 V, extracted              21.94 dB         ≥ 10 pass
ff_1.80V_27C     CM settling after a 10 mV vcm step, vcm 1 V, extracted           7.435e-07 s       ≤ 2e-06 pass
ff_1.80V_27C     CM overshoot after a 10 mV vcm step, vcm 1 V, extracted             0.1429               — info
ff_1.80V_125C    CMFB loop unity frequency (Middlebrook), vcm 0.6 V, extracted    8.671e+05 Hz            — info
ff_1.80V_125C    CMFB loop phase margin (Middlebrook), vcm 0.6 V, extracted           63.38 deg        ≥ 60 pass
ff_1.80V_125C    CMFB loop gain margin (Middlebrook), vcm 0.6 V, extracted            23.16 dB         ≥ 10 pass
ff_1.80V_125C    CM settling after a 10 mV vcm step, vcm 0.6 V, extracted         8.215e-07 s       ≤ 2e-06 pass
ff_1.80V_125C    CM overshoot after a 10 mV vcm step, vcm 0.6 V, extracted            0.144               — info
ff_1.80V_125C    CMFB loop unity frequency (Middlebrook), vcm 1 V, extracted      9.122e+05 Hz            — info
ff_1.80V_125C    CMFB loop phase margin (Middlebrook), vcm 1 V, extracted             64.11 deg        ≥ 60 pass
ff_1.80V_125C    CMFB loop gain margin (Middlebrook), vcm 1 V, extracted               22.3 dB         ≥ 10 pass
ff_1.80V_125C    CM settling after a 10 mV vcm step, vcm 1 V, extracted           7.715e-07 s       ≤ 2e-06 pass
ff_1.80V_125C    CM overshoot after a 10 mV vcm step, vcm 1 V, extracted             0.1379               — info
ff_1.98V_m40C    CMFB loop unity frequency (Middlebrook), vcm 0.6 V, extracted    8.619e+05 Hz            — info
ff_1.98V_m40C    CMFB loop phase margin (Middlebrook), vcm 0.6 V, extracted           61.38 deg        ≥ 60 pass
ff_1.98V_m40C    CMFB loop gain margin (Middlebrook), vcm 0.6 V, extracted            22.88 dB         ≥ 10 pass
ff_1.98V_m40C    CM settling after a 10 mV vcm step, vcm 0.6 V, extracted         8.035e-07 s       ≤ 2e-06 pass
ff_1.98V_m40C    CM overshoot after a 10 mV vcm step, vcm 0.6 V, extracted           0.1558               — info
ff_1.98V_m40C    CMFB loop unity frequency (Middlebrook), vcm 1 V, extracted       9.14e+05 Hz            — info
ff_1.98V_m40C    CMFB loop phase margin (Middlebrook), vcm 1 V, extracted             62.97 deg        ≥ 60 pass
ff_1.98V_m40C    CMFB loop gain margin (Middlebrook), vcm 1 V, extracted              21.83 dB         ≥ 10 pass
ff_1.98V_m40C    CM settling after a 10 mV vcm step, vcm 1 V, extracted           7.495e-07 s       ≤ 2e-06 pass
ff_1.98V_m40C    CM overshoot after a 10 mV vcm step, vcm 1 V, extracted             0.1388               — info
ff_1.98V_27C     CMFB loop unity frequency (Middlebrook), vcm 0.6 V, extracted    8.806e+05 Hz            — info
ff_1.98V_27C     CMFB loop phase margin (Middlebrook), vcm 0.6 V, extracted           62.17 deg        ≥ 60 pass
ff_1.98V_27C     CMFB loop gain margin (Middlebrook), vcm 0.6 V, extracted            22.86 dB         ≥ 10 pass
ff_1.98V_27C     CM settling after a 10 mV vcm step, vcm 0.6 V, extracted         7.915e-07 s       ≤ 2e-06 pass
ff_1.98V_27C     CM overshoot after a 10 mV vcm step, vcm 0.6 V, extracted            0.151               — info
ff_1.98V_27C     CMFB loop unity frequency (Middlebrook), vcm 1 V, extracted      9.319e+05 Hz            — info
ff_1.98V_27C     CMFB loop phase margin (Middlebrook), vcm 1 V, extracted             63.15 deg        ≥ 60 pass
ff_1.98V_27C     CMFB loop gain margin (Middlebrook), vcm 1 V, extracted              21.92 dB         ≥ 10 pass
ff_1.98V_27C     CM settling after a 10 mV vcm step, vcm 1 V, extracted           7.415e-07 s       ≤ 2e-06 pass
ff_1.98V_27C     CM overshoot after a 10 mV vcm step, vcm 1 V, extracted             0.1422               — info
ff_1.98V_125C    CMFB loop unity frequency (Middlebrook), vcm 0.6 V, extracted     8.64e+05 Hz            — info
ff_1.98V_125C    CMFB loop phase margin (Middlebrook), vcm 0.6 V, extracted           63.66 deg        ≥ 60 pass
ff_1.98V_125C    CMFB loop gain margin (Middlebrook), vcm 0.6 V, extracted            23.14 dB         ≥ 10 pass
ff_1.98V_125C    CM settling after a 10 mV vcm step, vcm 0.6 V, extracted         8.115e-07 s       ≤ 2e-06 pass
ff_1.98V_125C    CM overshoot after a 10 mV vcm step, vcm 0.6 V, extracted           0.1405               — info
ff_1.98V_125C    CMFB loop unity frequency (Middlebrook), vcm 1 V, extracted      9.108e+05 Hz            — info
ff_1.98V_125C    CMFB loop phase margin (Middlebrook), vcm 1 V, extracted             64.21 deg        ≥ 60 pass
ff_1.98V_125C    CMFB loop gain margin (Middlebrook), vcm 1 V, extracted              22.31 dB         ≥ 10 pass
ff_1.98V_125C    CM settling after a 10 mV vcm step, vcm 1 V, extracted           7.655e-07 s       ≤ 2e-06 pass
ff_1.98V_125C    CM overshoot after a 10 mV vcm step, vcm 1 V, extracted             0.1365               — info
sf_1.62V_m40C    CMFB loop unity frequency (Middlebrook), vcm 0.6 V, extracted    8.634e+05 Hz            — info
sf_1.62V_m40C    CMFB loop phase margin (Middlebrook), vcm 0.6 V, extracted           60.45 deg        ≥ 60 pass
sf_1.62V_m40C    CMFB loop gain margin (Middlebrook), vcm 0.6 V, extracted               23 dB         ≥ 10 pass
sf_1.62V_m40C    CM settling after a 10 mV vcm step, vcm 0.6 V, extracted         8.355e-07 s       ≤ 2e-06 pass
sf_1.62V_m40C    CM overshoot after a 10 mV vcm step, vcm 0.6 V, extracted           0.1652               — info
sf_1.62V_m40C    CMFB loop unity frequency (Middlebrook), vcm 1 V, extracted      6.008e+05 Hz            — info
sf_1.62V_m40C    CMFB loop phase margin (Middlebrook), vcm 1 V, extracted             66.13 deg        ≥ 60 pass
sf_1.62V_m40C    CMFB loop gain margin (Middlebrook), vcm 1 V, extracted              22.15 dB         ≥ 10 pass
sf_1.62V_m40C    CM settling after a 10 mV vcm step, vcm 1 V, extracted           1.161e-06 s       ≤ 2e-06 pass
sf_1.62V_m40C    CM overshoot after a 10 mV vcm step, vcm 1 V, extracted            0.07278               — info
sf_1.62V_27C     CMFB loop unity frequency (Middlebrook), vcm 0.6 V, extracted    8.823e+05 Hz            — info
sf_1.62V_27C     CMFB loop phase margin (Middlebrook), vcm 0.6 V, extracted           61.17 deg        ≥ 60 pass
sf_1.62V_27C     CMFB loop gain margin (Middlebrook), vcm 0.6 V, extracted            22.87 dB         ≥ 10 pass
sf_1.62V_27C     CM settling after a 10 mV vcm step, vcm 0.6 V, extracted         8.195e-07 s       ≤ 2e-06 pass
sf_1.62V_27C     CM overshoot after a 10 mV vcm step, vcm 0.6 V, extracted           0.1616               — info
sf_1.62V_27C     CMFB loop unity frequency (Middlebrook), vcm 1 V, extracted      7.355e+05 Hz            — info
sf_1.62V_27C     CMFB loop phase margin (Middlebrook), vcm 1 V, extracted             64.18 deg        ≥ 60 pass
sf_1.62V_27C     CMFB loop gain margin (Middlebrook), vcm 1 V, extracted              21.29 dB         ≥ 10 pass
sf_1.62V_27C     CM settling after a 10 mV vcm step, vcm 1 V, extracted           9.555e-07 s       ≤ 2e-06 pass
sf_1.62V_27C     CM overshoot after a 10 mV vcm step, vcm 1 V, extracted             0.1018               — info
sf_1.62V_125C    CMFB loop unity frequency (Middlebrook), vcm 0.6 V, extracted    8.659e+05 Hz            — info
sf_1.62V_125C    CMFB loop phase margin (Middlebrook), vcm 0.6 V, extracted           62.46 deg        ≥ 60 pass
sf_1.62V_125C    CMFB loop gain margin (Middlebrook), vcm 0.6 V, extracted            23.07 dB         ≥ 10 pass
sf_1.62V_125C    CM settling after a 10 mV vcm step, vcm 0.6 V, extracted         8.435e-07 s       ≤ 2e-06 pass
sf_1.62V_125C    CM overshoot after a 10 mV vcm step, vcm 0.6 V, extracted           0.1529               — info
sf_1.62V_125C    CMFB loop unity frequency (Middlebrook), vcm 1 V, extracted      8.291e+05 Hz            — info
sf_1.62V_125C    CMFB loop phase margin (Middlebrook), vcm 1 V, extracted             63.32 deg        ≥ 60 pass
sf_1.62V_125C    CMFB loop gain margin (Middlebrook), vcm 1 V, extracted              21.18 dB         ≥ 10 pass
sf_1.62V_125C    CM settling after a 10 mV vcm step, vcm 1 V, extracted           8.515e-07 s       ≤ 2e-06 pass
sf_1.62V_125C    CM overshoot after a 10 mV vcm step, vcm 1 V, extracted             0.1311               — info
sf_1.80V_m40C    CMFB loop unity frequency (Middlebrook), vcm 0.6 V, extracted    8.651e+05 Hz            — info
sf_1.80V_m40C    CMFB loop phase margin (Middlebrook), vcm 0.6 V, extracted            61.2 deg        ≥ 60 pass
sf_1.80V_m40C    CMFB loop gain margin (Middlebrook), vcm 0.6 V, extracted            22.91 dB         ≥ 10 pass
sf_1.80V_m40C    CM settling after a 10 mV vcm step, vcm 0.6 V, extracted         8.055e-07 s       ≤ 2e-06 pass
sf_1.80V_m40C    CM overshoot after a 10 mV vcm step, vcm 0.6 V, extracted           0.1568               — info
sf_1.80V_m40C    CMFB loop unity frequency (Middlebrook), vcm 1 V, extracted      9.141e+05 Hz            — info
sf_1.80V_m40C    CMFB loop phase margin (Middlebrook), vcm 1 V, extracted             62.67 deg        ≥ 60 pass
sf_1.80V_m40C    CMFB loop gain margin (Middlebrook), vcm 1 V, extracted               21.8 dB         ≥ 10 pass
sf_1.80V_m40C    CM settling after a 10 mV vcm step, vcm 1 V, extracted           7.495e-07 s       ≤ 2e-06 pass
sf_1.80V_m40C    CM overshoot after a 10 mV vcm step, vcm 1 V, extracted             0.1414               — info
sf_1.80V_27C     CMFB loop unity frequency (Middlebrook), vcm 0.6 V, extracted    8.827e+05 Hz            — info
sf_1.80V_27C     CMFB loop phase margin (Middlebrook), vcm 0.6 V, extracted           61.84 deg        ≥ 60 pass
sf_1.80V_27C     CMFB loop gain margin (Middlebrook), vcm 0.6 V, extracted            22.84 dB         ≥ 10 pass
sf_1.80V_27C     CM settling after a 10 mV vcm step, vcm 0.6 V, extracted         7.935e-07 s       ≤ 2e-06 pass
sf_1.80V_27C     CM overshoot after a 10 mV vcm step, vcm 0.6 V, extracted            0.154               — info
sf_1.80V_27C     CMFB loop unity frequency (Middlebrook), vcm 1 V, extracted      9.317e+05 Hz            — info
sf_1.80V_27C     CMFB loop phase margin (Middlebrook), vcm 1 V, extracted             62.77 deg        ≥ 60 pass
sf_1.80V_27C     CMFB loop gain margin (Middlebrook), vcm 1 V, extracted              21.86 dB         ≥ 10 pass
sf_1.80V_27C     CM settling after a 10 mV vcm step, vcm 1 V, extracted           7.435e-07 s       ≤ 2e-06 pass
sf_1.80V_27C     CM overshoot after a 10 mV vcm step, vcm 1 V, extracted             0.1454               — info
sf_1.80V_125C    CMFB loop unity frequency (Middlebrook), vcm 0.6 V, extracted     8.66e+05 Hz            — info
sf_1.80V_125C    CMFB loop phase margin (Middlebrook), vcm 0.6 V, extracted           63.13 deg        ≥ 60 pass
sf_1.80V_125C    CMFB loop gain margin (Middlebrook), vcm 0.6 V, extracted            23.07 dB         ≥ 10 pass
sf_1.80V_125C    CM settling after a 10 mV vcm step, vcm 0.6 V, extracted         8.175e-07 s       ≤ 2e-06 pass
sf_1.80V_125C    CM overshoot after a 10 mV vcm step, vcm 0.6 V, extracted           0.1453               — info
sf_1.80V_125C    CMFB loop unity frequency (Middlebrook), vcm 1 V, extracted      9.099e+05 Hz            — info
sf_1.80V_125C    CMFB loop phase margin (Middlebrook), vcm 1 V, extracted             63.74 deg        ≥ 60 pass
sf_1.80V_125C    CMFB loop gain margin (Middlebrook), vcm 1 V, extracted              22.24 dB         ≥ 10 pass
sf_1.80V_125C    CM settling after a 10 mV vcm step, vcm 1 V, extracted           7.695e-07 s       ≤ 2e-06 pass
sf_1.80V_125C    CM overshoot after a 10 mV vcm step, vcm 1 V, extracted             0.1403               — info
sf_1.98V_m40C    CMFB loop unity frequency (Middlebrook), vcm 0.6 V, extracted    8.609e+05 Hz            — info
sf_1.98V_m40C    CMFB loop phase margin (Middlebrook), vcm 0.6 V, extracted           61.28 deg        ≥ 60 pass
sf_1.98V_m40C    CMFB loop gain margin (Middlebrook), vcm 0.6 V, extracted            22.74 dB         ≥ 10 pass
sf_1.98V_m40C    CM settling after a 10 mV vcm step, vcm 0.6 V, extracted         8.015e-07 s       ≤ 2e-06 pass
sf_1.98V_m40C    CM overshoot after a 10 mV vcm step, vcm 0.6 V, extracted           0.1552               — info
sf_1.98V_m40C    CMFB loop unity frequency (Middlebrook), vcm 1 V, extracted      9.145e+05 Hz            — info
sf_1.98V_m40C    CMFB loop phase margin (Middlebrook), vcm 1 V, extracted             62.68 deg        ≥ 60 pass
sf_1.98V_m40C    CMFB loop gain margin (Middlebrook), vcm 1 V, extracted               21.8 dB         ≥ 10 pass
sf_1.98V_m40C    CM settling after a 10 mV vcm step, vcm 1 V, extracted           7.475e-07 s       ≤ 2e-06 pass
sf_1.98V_m40C    CM overshoot after a 10 mV vcm step, vcm 1 V, extracted             0.1412               — info
sf_1.98V_27C     CMFB loop unity frequency (Middlebrook), vcm 0.6 V, extracted    8.791e+05 Hz            — info
sf_1.98V_27C     CMFB loop phase margin (Middlebrook), vcm 0.6 V, extracted           61.99 deg        ≥ 60 pass
sf_1.98V_27C     CMFB loop gain margin (Middlebrook), vcm 0.6 V, extracted            22.75 dB         ≥ 10 pass
sf_1.98V_27C     CM settling after a 10 mV vcm step, vcm 0.6 V, extracted         7.875e-07 s       ≤ 2e-06 pass
sf_1.98V_27C     CM overshoot after a 10 mV vcm step, vcm 0.6 V, extracted           0.1518               — info
sf_1.98V_27C     CMFB loop unity frequency (Middlebrook), vcm 1 V, extracted       9.32e+05 Hz            — info
sf_1.98V_27C     CMFB loop phase margin (Middlebrook), vcm 1 V, extracted             62.82 deg        ≥ 60 pass
sf_1.98V_27C     CMFB loop gain margin (Middlebrook), vcm 1 V, extracted              21.89 dB         ≥ 10 pass
sf_1.98V_27C     CM settling after a 10 mV vcm step, vcm 1 V, extracted           7.395e-07 s       ≤ 2e-06 pass
sf_1.98V_27C     CM overshoot after a 10 mV vcm step, vcm 1 V, extracted             0.1447               — info
sf_1.98V_125C    CMFB loop unity frequency (Middlebrook), vcm 0.6 V, extracted    8.635e+05 Hz            — info
sf_1.98V_125C    CMFB loop phase margin (Middlebrook), vcm 0.6 V, extracted           63.36 deg        ≥ 60 pass
sf_1.98V_125C    CMFB loop gain margin (Middlebrook), vcm 0.6 V, extracted            23.04 dB         ≥ 10 pass
sf_1.98V_125C    CM settling after a 10 mV vcm step, vcm 0.6 V, extracted         8.075e-07 s       ≤ 2e-06 pass
sf_1.98V_125C    CM overshoot after a 10 mV vcm step, vcm 0.6 V, extracted           0.1423               — info
sf_1.98V_125C    CMFB loop unity frequency (Middlebrook), vcm 1 V, extracted      9.104e+05 Hz            — info
sf_1.98V_125C    CMFB loop phase margin (Middlebrook), vcm 1 V, extracted             63.86 deg        ≥ 60 pass
sf_1.98V_125C    CMFB loop gain margin (Middlebrook), vcm 1 V, extracted              22.28 dB         ≥ 10 pass
sf_1.98V_125C    CM settling after a 10 mV vcm step, vcm 1 V, extracted           7.635e-07 s       ≤ 2e-06 pass
sf_1.98V_125C    CM overshoot after a 10 mV vcm step, vcm 1 V, extracted              0.139               — info
fs_1.62V_m40C    CMFB loop unity frequency (Middlebrook), vcm 0.6 V, extracted    8.484e+05 Hz            — info
fs_1.62V_m40C    CMFB loop phase margin (Middlebrook), vcm 0.6 V, extracted           57.38 deg        ≥ 60 FAIL
fs_1.62V_m40C    CMFB loop gain margin (Middlebrook), vcm 0.6 V, extracted            23.57 dB         ≥ 10 pass
fs_1.62V_m40C    CM settling after a 10 mV vcm step, vcm 0.6 V, extracted         9.155e-07 s       ≤ 2e-06 pass
fs_1.62V_m40C    CM overshoot after a 10 mV vcm step, vcm 0.6 V, extracted           0.2068               — info
fs_1.62V_m40C    CMFB loop unity frequency (Middlebrook), vcm 1 V, extracted      9.112e+05 Hz            — info
fs_1.62V_m40C    CMFB loop phase margin (Middlebrook), vcm 1 V, extracted             61.54 deg        ≥ 60 pass
fs_1.62V_m40C    CMFB loop gain margin (Middlebrook), vcm 1 V, extracted              21.57 dB         ≥ 10 pass
fs_1.62V_m40C    CM settling after a 10 mV vcm step, vcm 1 V, extracted           7.755e-07 s       ≤ 2e-06 pass
fs_1.62V_m40C    CM overshoot after a 10 mV vcm step, vcm 1 V, extracted             0.1525               — info
fs_1.62V_27C     CMFB loop unity frequency (Middlebrook), vcm 0.6 V, extracted    8.856e+05 Hz            — info
fs_1.62V_27C     CMFB loop phase margin (Middlebrook), vcm 0.6 V, extracted           58.36 deg        ≥ 60 FAIL
fs_1.62V_27C     CMFB loop gain margin (Middlebrook), vcm 0.6 V, extracted            23.03 dB         ≥ 10 pass
fs_1.62V_27C     CM settling after a 10 mV vcm step, vcm 0.6 V, extracted         8.715e-07 s       ≤ 2e-06 pass
fs_1.62V_27C     CM overshoot after a 10 mV vcm step, vcm 0.6 V, extracted           0.1968               — info
fs_1.62V_27C     CMFB loop unity frequency (Middlebrook), vcm 1 V, extracted        9.3e+05 Hz            — info
fs_1.62V_27C     CMFB loop phase margin (Middlebrook), vcm 1 V, extracted             61.71 deg        ≥ 60 pass
fs_1.62V_27C     CMFB loop gain margin (Middlebrook), vcm 1 V, extracted              21.64 dB         ≥ 10 pass
fs_1.62V_27C     CM settling after a 10 mV vcm step, vcm 1 V, extracted           7.655e-07 s       ≤ 2e-06 pass
fs_1.62V_27C     CM overshoot after a 10 mV vcm step, vcm 1 V, extracted             0.1561               — info
fs_1.62V_125C    CMFB loop unity frequency (Middlebrook), vcm 0.6 V, extracted    8.728e+05 Hz            — info
fs_1.62V_125C    CMFB loop phase margin (Middlebrook), vcm 0.6 V, extracted           60.27 deg        ≥ 60 pass
fs_1.62V_125C    CMFB loop gain margin (Middlebrook), vcm 0.6 V, extracted            23.13 dB         ≥ 10 pass
fs_1.62V_125C    CM settling after a 10 mV vcm step, vcm 0.6 V, extracted         8.955e-07 s       ≤ 2e-06 pass
fs_1.62V_125C    CM overshoot after a 10 mV vcm step, vcm 0.6 V, extracted           0.1789               — info
fs_1.62V_125C    CMFB loop unity frequency (Middlebrook), vcm 1 V, extracted      9.093e+05 Hz            — info
fs_1.62V_125C    CMFB loop phase margin (Middlebrook), vcm 1 V, extracted             62.72 deg        ≥ 60 pass
fs_1.62V_125C    CMFB loop gain margin (Middlebrook), vcm 1 V, extracted              22.03 dB         ≥ 10 pass
fs_1.62V_125C    CM settling after a 10 mV vcm step, vcm 1 V, extracted           7.935e-07 s       ≤ 2e-06 pass
fs_1.62V_125C    CM overshoot after a 10 mV vcm step, vcm 1 V, extracted              0.151               — info
fs_1.80V_m40C    CMFB loop unity frequency (Middlebrook), vcm 0.6 V, extracted    8.519e+05 Hz            — info
fs_1.80V_m40C    CMFB loop phase margin (Middlebrook), vcm 0.6 V, extracted           59.89 deg        ≥ 60 FAIL
fs_1.80V_m40C    CMFB loop gain margin (Middlebrook), vcm 0.6 V, extracted            23.53 dB         ≥ 10 pass
fs_1.80V_m40C    CM settling after a 10 mV vcm step, vcm 0.6 V, extracted         8.315e-07 s       ≤ 2e-06 pass
fs_1.80V_m40C    CM overshoot after a 10 mV vcm step, vcm 0.6 V, extracted           0.1765               — info
fs_1.80V_m40C    CMFB loop unity frequency (Middlebrook), vcm 1 V, extracted      9.136e+05 Hz            — info
fs_1.80V_m40C    CMFB loop phase margin (Middlebrook), vcm 1 V, extracted             62.13 deg        ≥ 60 pass
fs_1.80V_m40C    CMFB loop gain margin (Middlebrook), vcm 1 V, extracted              21.68 dB         ≥ 10 pass
fs_1.80V_m40C    CM settling after a 10 mV vcm step, vcm 1 V, extracted           7.555e-07 s       ≤ 2e-06 pass
fs_1.80V_m40C    CM overshoot after a 10 mV vcm step, vcm 1 V, extracted             0.1463               — info
fs_1.80V_27C     CMFB loop unity frequency (Middlebrook), vcm 0.6 V, extracted    8.877e+05 Hz            — info
fs_1.80V_27C     CMFB loop phase margin (Middlebrook), vcm 0.6 V, extracted           60.33 deg        ≥ 60 pass
fs_1.80V_27C     CMFB loop gain margin (Middlebrook), vcm 0.6 V, extracted            23.03 dB         ≥ 10 pass
fs_1.80V_27C     CM settling after a 10 mV vcm step, vcm 0.6 V, extracted         8.075e-07 s       ≤ 2e-06 pass
fs_1.80V_27C     CM overshoot after a 10 mV vcm step, vcm 0.6 V, extracted           0.1733               — info
fs_1.80V_27C     CMFB loop unity frequency (Middlebrook), vcm 1 V, extracted      9.324e+05 Hz            — info
fs_1.80V_27C     CMFB loop phase margin (Middlebrook), vcm 1 V, extracted             62.26 deg        ≥ 60 pass
fs_1.80V_27C     CMFB loop gain margin (Middlebrook), vcm 1 V, extracted              21.75 dB         ≥ 10 pass
fs_1.80V_27C     CM settling after a 10 mV vcm step, vcm 1 V, extracted           7.475e-07 s       ≤ 2e-06 pass
fs_1.80V_27C     CM overshoot after a 10 mV vcm step, vcm 1 V, extracted             0.1503               — info
fs_1.80V_125C    CMFB loop unity frequency (Middlebrook), vcm 0.6 V, extracted     8.74e+05 Hz            — info
fs_1.80V_125C    CMFB loop phase margin (Middlebrook), vcm 0.6 V, extracted           61.91 deg        ≥ 60 pass
fs_1.80V_125C    CMFB loop gain margin (Middlebrook), vcm 0.6 V, extracted            23.17 dB         ≥ 10 pass
fs_1.80V_125C    CM settling after a 10 mV vcm step, vcm 0.6 V, extracted         8.315e-07 s       ≤ 2e-06 pass
fs_1.80V_125C    CM overshoot after a 10 mV vcm step, vcm 0.6 V, extracted           0.1595               — info
fs_1.80V_125C    CMFB loop unity frequency (Middlebrook), vcm 1 V, extracted      9.118e+05 Hz            — info
fs_1.80V_125C    CMFB loop phase margin (Middlebrook), vcm 1 V, extracted             63.26 deg        ≥ 60 pass
fs_1.80V_125C    CMFB loop gain margin (Middlebrook), vcm 1 V, extracted              22.14 dB         ≥ 10 pass
fs_1.80V_125C    CM settling after a 10 mV vcm step, vcm 1 V, extracted           7.735e-07 s       ≤ 2e-06 pass
fs_1.80V_125C    CM overshoot after a 10 mV vcm step, vcm 1 V, extracted             0.1452               — info
fs_1.98V_m40C    CMFB loop unity frequency (Middlebrook), vcm 0.6 V, extracted    8.481e+05 Hz            — info
fs_1.98V_m40C    CMFB loop phase margin (Middlebrook), vcm 0.6 V, extracted           60.39 deg        ≥ 60 pass
fs_1.98V_m40C    CMFB loop gain margin (Middlebrook), vcm 0.6 V, extracted            23.37 dB         ≥ 10 pass
fs_1.98V_m40C    CM settling after a 10 mV vcm step, vcm 0.6 V, extracted         8.155e-07 s       ≤ 2e-06 pass
fs_1.98V_m40C    CM overshoot after a 10 mV vcm step, vcm 0.6 V, extracted           0.1702               — info
fs_1.98V_m40C    CMFB loop unity frequency (Middlebrook), vcm 1 V, extracted      9.098e+05 Hz            — info
fs_1.98V_m40C    CMFB loop phase margin (Middlebrook), vcm 1 V, extracted              62.2 deg        ≥ 60 pass
fs_1.98V_m40C    CMFB loop gain margin (Middlebrook), vcm 1 V, extracted              21.61 dB         ≥ 10 pass
fs_1.98V_m40C    CM settling after a 10 mV vcm step, vcm 1 V, extracted           7.515e-07 s       ≤ 2e-06 pass
fs_1.98V_m40C    CM overshoot after a 10 mV vcm step, vcm 1 V, extracted             0.1449               — info
fs_1.98V_27C     CMFB loop unity frequency (Middlebrook), vcm 0.6 V, extracted    8.842e+05 Hz            — info
fs_1.98V_27C     CMFB loop phase margin (Middlebrook), vcm 0.6 V, extracted           60.83 deg        ≥ 60 pass
fs_1.98V_27C     CMFB loop gain margin (Middlebrook), vcm 0.6 V, extracted            22.96 dB         ≥ 10 pass
fs_1.98V_27C     CM settling after a 10 mV vcm step, vcm 0.6 V, extracted         7.935e-07 s       ≤ 2e-06 pass
fs_1.98V_27C     CM overshoot after a 10 mV vcm step, vcm 0.6 V, extracted           0.1671               — info
fs_1.98V_27C     CMFB loop unity frequency (Middlebrook), vcm 1 V, extracted      9.292e+05 Hz            — info
fs_1.98V_27C     CMFB loop phase margin (Middlebrook), vcm 1 V, extracted             62.37 deg        ≥ 60 pass
fs_1.98V_27C     CMFB loop gain margin (Middlebrook), vcm 1 V, extracted              21.72 dB         ≥ 10 pass
fs_1.98V_27C     CM settling after a 10 mV vcm step, vcm 1 V, extracted           7.435e-07 s       ≤ 2e-06 pass
fs_1.98V_27C     CM overshoot after a 10 mV vcm step, vcm 1 V, extracted             0.1485               — info
fs_1.98V_125C    CMFB loop unity frequency (Middlebrook), vcm 0.6 V, extracted    8.712e+05 Hz            — info
fs_1.98V_125C    CMFB loop phase margin (Middlebrook), vcm 0.6 V, extracted           62.45 deg        ≥ 60 pass
fs_1.98V_125C    CMFB loop gain margin (Middlebrook), vcm 0.6 V, extracted            23.16 dB         ≥ 10 pass
fs_1.98V_125C    CM settling after a 10 mV vcm step, vcm 0.6 V, extracted         8.135e-07 s       ≤ 2e-06 pass
fs_1.98V_125C    CM overshoot after a 10 mV vcm step, vcm 0.6 V, extracted            0.153               — info
fs_1.98V_125C    CMFB loop unity frequency (Middlebrook), vcm 1 V, extracted      9.097e+05 Hz            — info
fs_1.98V_125C    CMFB loop phase margin (Middlebrook), vcm 1 V, extracted             63.45 deg        ≥ 60 pass
fs_1.98V_125C    CMFB loop gain margin (Middlebrook), vcm 1 V, extracted              22.14 dB         ≥ 10 pass
fs_1.98V_125C    CM settling after a 10 mV vcm step, vcm 1 V, extracted           7.675e-07 s       ≤ 2e-06 pass
fs_1.98V_125C    CM overshoot after a 10 mV vcm step, vcm 1 V, extracted             0.1428               — info
```
