* chimed cell {{ name }}: continuous-time PWM comparator, rail-to-rail input, latch-free.
* Sizes and reasons: chimed/cells/comparator.py
*   nfet pair M1 (inp) / M2 (inm), tail M5 (nb);  pfet pair M3 (inp) / M4 (inm), tail M6 (pb),
*   each pfet in the n-well of its pair (body = common source).
*   pfet diodes PA (M1's drain) / PB (M2's drain); nfet diodes NA (M3's drain) / NB (M4's drain).
*   NA's mirror pulls I(M3) out of PB; PA's mirror pushes I(M1) into NB, so PB carries
*   I(M2) + I(M3) and NB carries I(M4) + I(M1).  PB's mirror sources x{{ k_out }} into x, NB's mirror
*   sinks x{{ k_out }}: x = high impedance summing node, low when inp > inm.
*   Three inverters to a full-swing out (out high when inp > inm).
.subckt {{ name }} {{ pins|join(' ') }}
* bias: ibias (nfet diode, unit current sourced into the pin), pfet bias branch
{{ fet('mb', 'ibias', 'ibias', 'vss', 'vss', 'n', wu_n * m_b, l_bias, nf=m_b) }}
{{ fet('mbp', 'pb', 'ibias', 'vss', 'vss', 'n', wu_n * m_pb, l_bias, nf=m_pb) }}
{{ fet('mbpd', 'pb', 'pb', 'vdd', 'vdd', 'p', wu_p * m_pbd, l_pbias, nf=m_pbd) }}
* input pairs
{{ fet('m5', 'tn', 'ibias', 'vss', 'vss', 'n', w_tn, l_tn, nf=nf_tn) }}
{{ fet('m1', 'pa', 'inp', 'tn', 'vss', 'n', w_n, l_in, nf=nf_n) }}
{{ fet('m2', 'pbn', 'inm', 'tn', 'vss', 'n', w_n, l_in, nf=nf_n) }}
{{ fet('m6', 'tp', 'pb', 'vdd', 'vdd', 'p', w_tp, l_tp, nf=nf_tp) }}
{{ fet('m3', 'na', 'inp', 'tp', 'tp', 'p', w_p, l_in, nf=nf_p) }}
{{ fet('m4', 'nbn', 'inm', 'tp', 'tp', 'p', w_p, l_in, nf=nf_p) }}
* diode loads and the cross-injection mirrors
{{ fet('mpa', 'pa', 'pa', 'vdd', 'vdd', 'p', w_dp, l_dp, nf=1) }}
{{ fet('mpb', 'pbn', 'pbn', 'vdd', 'vdd', 'p', w_dp, l_dp, nf=1) }}
{{ fet('mna', 'na', 'na', 'vss', 'vss', 'n', w_dn, l_dn, nf=1) }}
{{ fet('mnb', 'nbn', 'nbn', 'vss', 'vss', 'n', w_dn, l_dn, nf=1) }}
{{ fet('mpax', 'nbn', 'pa', 'vdd', 'vdd', 'p', w_dp, l_dp, nf=1) }}
{{ fet('mnax', 'pbn', 'na', 'vss', 'vss', 'n', w_dn, l_dn, nf=1) }}
* output summing node x
{{ fet('mxp', 'x', 'pbn', 'vdd', 'vdd', 'p', w_dp * k_out, l_dp, nf=k_out) }}
{{ fet('mxn', 'x', 'nbn', 'vss', 'vss', 'n', w_dn * k_out, l_dn, nf=k_out) }}
* inverters
{{ fet('mi1n', 'y1', 'x', 'vss', 'vss', 'n', w_i1n, l_i1, nf=1) }}
{{ fet('mi1p', 'y1', 'x', 'vdd', 'vdd', 'p', w_i1p, l_i1, nf=1) }}
{{ fet('mi2n', 'y2', 'y1', 'vss', 'vss', 'n', w_i2n, 0.15, nf=1) }}
{{ fet('mi2p', 'y2', 'y1', 'vdd', 'vdd', 'p', w_i2p, 0.15, nf=1) }}
{{ fet('mi3n', 'out', 'y2', 'vss', 'vss', 'n', w_i3n, l_i3, nf=1) }}
{{ fet('mi3p', 'out', 'y2', 'vdd', 'vdd', 'p', w_i3p, l_i3, nf=1) }}
.ends {{ name }}
