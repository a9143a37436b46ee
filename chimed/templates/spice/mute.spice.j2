{% macro inv(n, a, y) %}
{{ fet('n' ~ n, y, a, 'vss', 'vss', 'n', 0.42, l) }}
{{ fet('p' ~ n, y, a, 'vdd', 'vdd', 'p', 0.84, l) }}
{% endmacro %}
{% macro nor2(n, a, b, y) %}
{{ fet('n' ~ n ~ 'a', y, a, 'vss', 'vss', 'n', 0.42, l) }}
{{ fet('n' ~ n ~ 'b', y, b, 'vss', 'vss', 'n', 0.42, l) }}
{{ fet('p' ~ n ~ 'a', y, a, n ~ '_m', 'vdd', 'p', 1.68, l) }}
{{ fet('p' ~ n ~ 'b', n ~ '_m', b, 'vdd', 'vdd', 'p', 1.68, l) }}
{% endmacro %}
* {{ name }}: soft-start / mute attenuator, 3 dB per code (dB-linear), code 0 = cm (muted)
*   ladder per side: res_high_po_1p41, R_lad = {{ r_lad|eng(3) }} ohm, segments (l um / count in parallel) code 1..15:
*   {{ segments|map('join', '/')|join(' ') }}
{% if shorted %}
*   SHORTED segments (fault): {{ shorted|join(' ') }}
{% endif %}
.subckt {{ name }} {{ pins|join(' ') }}
* ladders
{% for rn, a, b, lr in resistors %}
X{{ rn }} {{ a }} {{ b }} vss sky130_fd_pr__res_high_po_1p41 l={{ '%.4g' % lr }}
{% endfor %}
* code gating: g_i = ramp_i AND NOT mute; complements
{% for i in range(4) %}
{{ inv('rb' ~ i, 'ramp' ~ i, 'rb' ~ i) }}
{{ nor2('g' ~ i, 'rb' ~ i, 'mute', 'g' ~ i) }}
{{ inv('gb' ~ i, 'g' ~ i, 'gb' ~ i) }}
{% endfor %}
* 4 -> 16 decoder (NAND4 -> selb_k, INV -> sel_k) and one transmission gate per tap and side
{% for k in range(n_codes) %}
{% set lits = literals[k] %}
{{ fet('dn' ~ k ~ 'a', 'selb' ~ k, lits[0], 'd' ~ k ~ '_1', 'vss', 'n', 0.84, l) }}
{{ fet('dn' ~ k ~ 'b', 'd' ~ k ~ '_1', lits[1], 'd' ~ k ~ '_2', 'vss', 'n', 0.84, l) }}
{{ fet('dn' ~ k ~ 'c', 'd' ~ k ~ '_2', lits[2], 'd' ~ k ~ '_3', 'vss', 'n', 0.84, l) }}
{{ fet('dn' ~ k ~ 'd', 'd' ~ k ~ '_3', lits[3], 'vss', 'vss', 'n', 0.84, l) }}
{% for i in range(4) %}
{{ fet('dp' ~ k ~ 'abcd'[i], 'selb' ~ k, lits[i], 'vdd', 'vdd', 'p', 0.42, l) }}
{% endfor %}
{{ inv('ds' ~ k, 'selb' ~ k, 'sel' ~ k) }}
{% set w = w_tg_top if k == n_codes - 1 else w_tg %}
{{ fet('tnp' ~ k, 'outp', 'sel' ~ k, taps_p[k], 'vss', 'n', w, l) }}
{{ fet('tpp' ~ k, 'outp', 'selb' ~ k, taps_p[k], 'vdd', 'p', w, l) }}
{{ fet('tnn' ~ k, 'outn', 'sel' ~ k, taps_n[k], 'vss', 'n', w, l) }}
{{ fet('tpn' ~ k, 'outn', 'selb' ~ k, taps_n[k], 'vdd', 'p', w, l) }}
{% endfor %}
.ends {{ name }}
