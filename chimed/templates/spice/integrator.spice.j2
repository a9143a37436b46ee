* chimed cell {{ name }}: fully differential integrator of the two bridge legs (one OTA with CMFB),
* its resistor/capacitor networks, an on-chip VDD/2 common-mode reference and the bias diode.
* Sizes and reasons: chimed/cells/integrator.py
*
* {{ name }}_ota  two-stage Miller OTA, fully differential.  nfet pair M1 (gate ga) / M2 (gate gb),
*   pfet current-source loads M3/M4 (gates at cmc, set by the CMFB), pfet common-source second
*   stages M6a/M6b, nfet sinks M7a/M7b, Miller Cc with nulling Rz on each side.
*   outa falls when ga rises (leg a's inverting integrator), outb falls when gb rises.
.subckt {{ name }}_ota ga gb outa outb cmc nb vdd vss
{{ fet('m5', 'tl', 'nb', 'vss', 'vss', 'n', w_tail, l_tail, nf=nf_tail) }}
{{ fet('m1', 'o1b', 'ga', 'tl', 'vss', 'n', w_in, l_in, nf=nf_in) }}
{{ fet('m2', 'o1a', 'gb', 'tl', 'vss', 'n', w_in, l_in, nf=nf_in) }}
{{ fet('m3', 'o1b', 'cmc', 'vdd', 'vdd', 'p', w_ld, l_ld, nf=nf_ld) }}
{{ fet('m4', 'o1a', 'cmc', 'vdd', 'vdd', 'p', w_ld, l_ld, nf=nf_ld) }}
{% for s in ('a', 'b') %}
{{ fet('m6' ~ s, 'out' ~ s, 'o1' ~ s, 'vdd', 'vdd', 'p', w_p2, l_p2, nf=nf_p2) }}
{{ fet('m7' ~ s, 'out' ~ s, 'nb', 'vss', 'vss', 'n', wu_n * m_sink, l_bias, nf=m_sink) }}
Xrz{{ s }} o1{{ s }} cz{{ s }} vss sky130_fd_pr__res_high_po_1p41 l={{ rz_l }}
Xcc{{ s }} cz{{ s }} out{{ s }} sky130_fd_pr__cap_mim_m3_2 w={{ cc_w }} l={{ cc_w }}
{% endfor %}
.ends {{ name }}_ota
*
* {{ name }}_cmfb  common-mode feedback: two equal res_high_po_1p41 ({{ rcm_l }} µm each) average
*   outa and outb into cms (linear for any differential swing); one nfet pair compares cms with
*   vcm; the current of the cms side flows in the pfet diode mcd ({{ nf_cd }} fingers) whose gate cmc
*   biases the OTA's loads M3/M4 ({{ nf_ld }} fingers of mcd's finger each, same L); the vcm side's
*   diode mcr keeps the pair's drains symmetric.  mcs ({{ m_cd }} unit of the nb mirror) feeds mcd a
*   fixed current beside ms1's: the CMFB's gain from ms1's current to the loads' (their current
*   over mcd's) drops from 6 to 2 and mcd's gm, which sets the pole at cmc, triples
*   (chimed/cells/integrator.py, the CM-loop figures in its report).
.subckt {{ name }}_cmfb outa outb vcm cmc nb vdd vss
Xrcma outa cms vss sky130_fd_pr__res_high_po_1p41 l={{ rcm_l }}
Xrcmb outb cms vss sky130_fd_pr__res_high_po_1p41 l={{ rcm_l }}
{% if ccm_w > 0 %}
* feed-forward caps across the averaging resistors: cancel the pole of cms (R_cm with its
* parasitic and gate capacitance) in the CMFB loop
Xccma outa cms sky130_fd_pr__cap_mim_m3_2 w={{ ccm_w }} l={{ ccm_w }}
Xccmb outb cms sky130_fd_pr__cap_mim_m3_2 w={{ ccm_w }} l={{ ccm_w }}
{% endif %}
{{ fet('mt', 'tc', 'nb', 'vss', 'vss', 'n', wu_n * m_cm, l_bias, nf=m_cm) }}
{{ fet('ms1', 'cmc', 'cms', 'tc', 'vss', 'n', w_cm, l_cm, nf=nf_cm) }}
{{ fet('ms2', 'dr', 'vcm', 'tc', 'vss', 'n', w_cm, l_cm, nf=nf_cm) }}
{{ fet('mcd', 'cmc', 'cmc', 'vdd', 'vdd', 'p', w_cd * nf_cd, l_ld, nf=nf_cd) }}
{{ fet('mcr', 'dr', 'dr', 'vdd', 'vdd', 'p', w_cd, l_ld, nf=1) }}
{{ fet('mcs', 'cmc', 'nb', 'vss', 'vss', 'n', wu_n * m_cd, l_bias, nf=m_cd) }}
.ends {{ name }}_cmfb
*
* {{ name }}_net  passive network of one leg (segments: res_high_po_1p41 of l={{ unit_l }} µm):
*   R_in = {{ n_par }} parallel strings of {{ s_in }} segments from in to the summing node vg,
*   R_fb = {{ n_par }} parallel strings of {{ s_fb }} segments from fb to vg,
*   C_int = {{ n_c }} parallel cap_mim_m3_2 of {{ c_w }} x {{ c_w }} µm, top plate c0 on vg, bottom c1 on out.
.subckt {{ name }}_net in fb vg out vss
{% for k in range(n_par) %}
{% for j in range(s_in) %}
Xri{{ k }}_{{ j }} {{ 'in' if j == 0 else 'i' ~ k ~ '_' ~ j }} {{ 'vg' if j == s_in - 1 else 'i' ~ k ~ '_' ~ (j + 1) }} vss sky130_fd_pr__res_high_po_1p41 l={{ unit_l }}
{% endfor %}
{% for j in range(s_fb) %}
Xrf{{ k }}_{{ j }} {{ 'fb' if j == 0 else 'f' ~ k ~ '_' ~ j }} {{ 'vg' if j == s_fb - 1 else 'f' ~ k ~ '_' ~ (j + 1) }} vss sky130_fd_pr__res_high_po_1p41 l={{ unit_l }}
{% endfor %}
{% endfor %}
{% for k in range(n_c) %}
Xci{{ k }} vg out sky130_fd_pr__cap_mim_m3_2 w={{ c_w }} l={{ c_w }}
{% endfor %}
{% if cff_w > 0 %}
* study option cff_w (chimed/benches/loop_study.py; not drawn): MIM across R_fb against its
* distributed substrate capacitance
Xcff fb vg sky130_fd_pr__cap_mim_m3_2 w={{ cff_w }} l={{ cff_w }}
{% endif %}
.ends {{ name }}_net
*
* {{ name }}_ref  VDD/2: two equal diode-connected pfets in series, each in its own n-well
*   (body = source), so both carry the same |V_GS| = VDD/2 at the same current; equal MIM caps to
*   vdd and to vss hold the ratio 1/2 at AC (supply ripple) too.  Loaded by gates only.
.subckt {{ name }}_ref vcm vdd vss
{{ fet('mr1', 'vcm', 'vcm', 'vdd', 'vdd', 'p', w_ref, l_ref, nf=1) }}
{{ fet('mr2', 'vss', 'vss', 'vcm', 'vcm', 'p', w_ref, l_ref, nf=1) }}
Xcr1 vcm vdd sky130_fd_pr__cap_mim_m3_2 w={{ cref_w }} l={{ cref_w }}
Xcr2 vcm vss sky130_fd_pr__cap_mim_m3_2 w={{ cref_w }} l={{ cref_w }}
.ends {{ name }}_ref
*
* {{ name }}_bias  nfet diode terminating the unit current sourced into ibias (pin = bias gate nb)
.subckt {{ name }}_bias ibias vss
{{ fet('mb', 'ibias', 'ibias', 'vss', 'vss', 'n', wu_n * m_b, l_bias, nf=m_b) }}
.ends {{ name }}_bias
*
.subckt {{ name }} {{ pins|join(' ') }}
Xbias ibias vss {{ name }}_bias
{% if vcm_internal %}
Xref vcm vdd vss {{ name }}_ref
{% endif %}
Xota vga vgb outa outb cmc ibias vdd vss {{ name }}_ota
Xcmfb outa outb vcm cmc ibias vdd vss {{ name }}_cmfb
Xnet_a ina fba vga outa vss {{ name }}_net
Xnet_b inb fbb vgb outb vss {{ name }}_net
{% if cmx %}
* study option cmx (chimed/benches/loop_study.py; not drawn): common-mode cancellation of the
* feedback.  Inverted copies of both bridge outputs (inverters on vdd from fba/fbb) ...
{{ fet('mxna', 'fxa', 'fba', 'vss', 'vss', 'n', 0.42, 0.15) }}
{{ fet('mxpa', 'fxa', 'fba', 'vdd', 'vdd', 'p', 0.84, 0.15) }}
{{ fet('mxnb', 'fxb', 'fbb', 'vss', 'vss', 'n', 0.42, 0.15) }}
{{ fet('mxpb', 'fxb', 'fbb', 'vdd', 'vdd', 'p', 0.84, 0.15) }}
* ... averaged on xcm through R_x each, xcm to both summing nodes through R_y each,
* R_x + R_y = R_fb: the CM current of R_y cancels R_fb's, the differential is untouched
{% for t, a, b in (('xa', 'fxa', 'xcm'), ('xb', 'fxb', 'xcm'), ('ya', 'xcm', 'vga'), ('yb', 'xcm', 'vgb')) %}
{% set n = cmx_x if t[0] == 'x' else cmx_y %}
{% for j in range(n) %}
Xr{{ t }}{{ j }} {{ a if j == 0 else t ~ '_' ~ j }} {{ b if j == n - 1 else t ~ '_' ~ (j + 1) }} vss sky130_fd_pr__res_high_po_1p41 l={{ unit_l }}
{% endfor %}
{% endfor %}
{% endif %}
.ends {{ name }}
