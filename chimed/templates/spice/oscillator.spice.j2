* chimed cell {{ name }}: relaxation oscillator, triangle on a MIM capacitor between VL and VH,
* thresholds from a current through a res_high_po (F = (I_chg/I_t)/(2·R·C)), 3-bit current trim.
{% import 'spice/osc_macros.spice.j2' as m with context %}
.subckt {{ name }} {{ pins|join(' ') }}
* --- reference: the bias cell sinks I_b from this diode; every current below mirrors it
{{ fet('pref', 'ibias', 'ibias', 'vdd', 'vdd', 'p', wpu * n_ref, lpu, nf=n_ref) }}
* --- thresholds: I_t = (n_t/n_ref)·I_b through rt; VL = V_GS of the nfet diode nl, VH = VL + I_t·R
{{ fet('pt', 'vh', 'ibias', 'vdd', 'vdd', 'p', wpu * n_t, lpu, nf=n_t) }}
{% for i in range(rt_n) %}
Xrt{{ i }} {{ 'vh' if i == 0 else 'rt' ~ i }} {{ 'vl' if i == rt_n - 1 else 'rt' ~ (i + 1) }} vss sky130_fd_pr__res_high_po_{{ rt_dev }} l={{ rt_l }} mult=1
{% endfor %}
{{ fet('nl', 'vl', 'vl', 'vss', 'vss', 'n', wnl, lnl, nf=nfnl) }}
* --- trim inputs: inverted copies drive the pfet switches of the two current DACs
{% for k in range(3) %}
{{ m.inv('tr' ~ k, 'trim' ~ k, 'trb' ~ k) }}
{% endfor %}
* --- DAC 1 (discharge reference): (dac_fixed + code) units into the nfet diode nd
{{ m.dac('d1', 'nd') }}
{{ fet('nd', 'nd', 'nd', 'vss', 'vss', 'n', wnu * n_nd, lnu, nf=n_nd) }}
* --- DAC 2 (charge): (dac_fixed + code) units straight into the capacitor, always on
{{ m.dac('d2', 'tri') }}
* --- discharge: sink_ratio x the DAC current, switched on while dnd = 1: net -(sink_ratio-1)·I_chg
{{ fet('ns', 'sx', 'nd', 'vss', 'vss', 'n', wnu * n_nd * sink_ratio, lnu, nf=n_nd * 2) }}
{{ fet('sdn', 'tri', 'dnd', 'sx', 'vss', 'n', wsw, lsw) }}
* --- timing capacitor
Xc tri vss sky130_fd_pr__cap_mim_m3_2 w={{ cw }} l={{ cl }}
* --- comparator L (pfet input): cl = 1 when tri < VL.  tri drives the output-side input l2, VL
* the diode side: as tri falls through VL, lo1 rises and turns l5 on, which pulls lo2 down hard
* (the fast edge of the class-A second stage is the one that triggers the latch; the slow one,
* l6's current pulling lo2 up, is the reset half a period later)
{{ fet('lt', 'ls', 'ibias', 'vdd', 'vdd', 'p', wpu * n_cmp_t, lpu, nf=n_cmp_t) }}
{{ fet('l1', 'la', 'vl', 'ls', 'ls', 'p', wcl, lcl) }}
{{ fet('l2', 'lo1', 'tri', 'ls', 'ls', 'p', wcl, lcl) }}
{{ fet('l3', 'la', 'la', 'vss', 'vss', 'n', wcln, lcln) }}
{{ fet('l4', 'lo1', 'la', 'vss', 'vss', 'n', wcln, lcln) }}
{{ fet('l5', 'lo2', 'lo1', 'vss', 'vss', 'n', wc2n, lc2) }}
{{ fet('l6', 'lo2', 'ibias', 'vdd', 'vdd', 'p', wpu * n_cmp_2, lpu, nf=n_cmp_2) }}
{{ m.inv('l7', 'lo2', 'cl') }}
* --- comparator H (nfet input): ch = 1 when tri > VH.  tri on the output-side input h2: as tri
* rises through VH, ho1 falls and turns h5 on, which pulls ho2 up hard (the fast edge)
{{ fet('ht', 'hs', 'vl', 'vss', 'vss', 'n', wnl * n_cmp_t / n_t, lnl) }}
{{ fet('h1', 'ha', 'vh', 'hs', 'vss', 'n', wch, lch) }}
{{ fet('h2', 'ho1', 'tri', 'hs', 'vss', 'n', wch, lch) }}
{{ fet('h3', 'ha', 'ha', 'vdd', 'vdd', 'p', wchp, lchp) }}
{{ fet('h4', 'ho1', 'ha', 'vdd', 'vdd', 'p', wchp, lchp) }}
{{ fet('h5', 'ho2', 'ho1', 'vdd', 'vdd', 'p', wc2p, lc2) }}
{{ fet('h6', 'ho2', 'vl', 'vss', 'vss', 'n', wnl * n_cmp_2 / n_t, lnl) }}
{{ m.inv('h7', 'ho2', 'ho3') }}
{{ m.inv('h8', 'ho3', 'ch') }}
* --- SR latch (NOR): ch sets dn (ramp down), cl resets it (ramp up)
{{ m.nor2('q1', 'cl', 'dnb', 'dn', l_latch) }}
{{ m.nor2('q2', 'ch', 'dn', 'dnb', l_latch) }}
* --- clock output: clk = dn buffered (rises at the triangle's top, falls at its bottom)
{{ m.inv('k1', 'dn', 'clkb') }}
{{ m.inv('k2', 'clkb', 'clk', wn_out, wp_out) }}
* the discharge switch is driven two gate delays after the latch (dnd = dn delayed): the
* charge its drain node takes from tri (a ~40 mV step) must not arrive before the latch has
* regenerated, or the set pulse from comparator H is cut short and the latch chatters
{{ m.inv('k3', 'clkb', 'dnd') }}
.ends {{ name }}
