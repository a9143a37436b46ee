{% macro inv(n, a, y) %}
{{ fet('n' ~ n, y, a, 'vss', 'vss', 'n', 0.42, l_logic) }}
{{ fet('p' ~ n, y, a, 'vdd', 'vdd', 'p', 0.84, l_logic) }}
{% endmacro %}
{% macro nor2(n, a, b, y) %}
{{ fet('n' ~ n ~ 'a', y, a, 'vss', 'vss', 'n', 0.42, l_logic) }}
{{ fet('n' ~ n ~ 'b', y, b, 'vss', 'vss', 'n', 0.42, l_logic) }}
{{ fet('p' ~ n ~ 'a', y, a, n ~ '_m', 'vdd', 'p', 1.68, l_logic) }}
{{ fet('p' ~ n ~ 'b', n ~ '_m', b, 'vdd', 'vdd', 'p', 1.68, l_logic) }}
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
{% if body_mode == 'shared' %}
* shared wells per side: all nfet TGs of a side in one isolated p-well at min(in, cm), all pfet
* TGs in one n-well at max(in, cm) (the taps and the output lie between in and cm: no junction
* is forward biased, body effect at most |in - cm|); cross-coupled selectors in the same wells
{% for side in ('p', 'n') %}
{{ fet('sna' ~ side, 'bn' ~ side, 'cm', 'in' ~ side, 'bn' ~ side, 'n', w_sel, l) }}
{{ fet('snb' ~ side, 'bn' ~ side, 'in' ~ side, 'cm', 'bn' ~ side, 'n', w_sel, l) }}
{{ fet('spa' ~ side, 'bp' ~ side, 'cm', 'in' ~ side, 'bp' ~ side, 'p', w_sel, l) }}
{{ fet('spb' ~ side, 'bp' ~ side, 'in' ~ side, 'cm', 'bp' ~ side, 'p', w_sel, l) }}
{% endfor %}
{% endif %}
* 4 -> 16 decoder (NAND4 -> selb_k, INV -> sel_k) and one transmission gate per tap and side
* (body_mode switched: TG bodies to the tap side when on, to the rails when off — pfet own n-well,
*  nfet isolated p-well in deep n-well)
{% for k in range(n_codes) %}
{% set lits = literals[k] %}
{{ fet('dn' ~ k ~ 'a', 'selb' ~ k, lits[0], 'd' ~ k ~ '_1', 'vss', 'n', 0.84, l_logic) }}
{{ fet('dn' ~ k ~ 'b', 'd' ~ k ~ '_1', lits[1], 'd' ~ k ~ '_2', 'vss', 'n', 0.84, l_logic) }}
{{ fet('dn' ~ k ~ 'c', 'd' ~ k ~ '_2', lits[2], 'd' ~ k ~ '_3', 'vss', 'n', 0.84, l_logic) }}
{{ fet('dn' ~ k ~ 'd', 'd' ~ k ~ '_3', lits[3], 'vss', 'vss', 'n', 0.84, l_logic) }}
{% for i in range(4) %}
{{ fet('dp' ~ k ~ 'abcd'[i], 'selb' ~ k, lits[i], 'vdd', 'vdd', 'p', 0.42, l_logic) }}
{% endfor %}
{{ inv('ds' ~ k, 'selb' ~ k, 'sel' ~ k) }}
{% set w = w_tg_top if k == n_codes - 1 else w_tg %}
{% for side, tap in (('p', taps_p[k]), ('n', taps_n[k])) %}
{% if body_mode == 'shared' %}
{% set nbody, pbody = 'bn' ~ side, 'bp' ~ side %}
{% elif body_mode == 'switched' %}
* bodies switched: to the tap side while selected (no body effect), to the rails while off;
* bna/bpa share the switch's well, bnb/bpb sit in the substrate / a v_dd n-well
{{ fet('bna' ~ side ~ k, 'nb' ~ side ~ k, 'sel' ~ k, tap, 'nb' ~ side ~ k, 'n', 0.42, l) }}
{{ fet('bnb' ~ side ~ k, 'nb' ~ side ~ k, 'selb' ~ k, 'vss', 'vss', 'n', 0.42, l) }}
{{ fet('bpa' ~ side ~ k, 'pb' ~ side ~ k, 'selb' ~ k, tap, 'pb' ~ side ~ k, 'p', 0.42, l) }}
{{ fet('bpb' ~ side ~ k, 'pb' ~ side ~ k, 'sel' ~ k, 'vdd', 'vdd', 'p', 0.42, l) }}
{% set nbody, pbody = 'nb' ~ side ~ k, 'pb' ~ side ~ k %}
{% else %}
{% set nbody, pbody = 'vss', 'vdd' %}
{% endif %}
{{ fet('tn' ~ side ~ k, 'out' ~ side, 'sel' ~ k, tap, nbody, 'n', w, l) }}
{{ fet('tp' ~ side ~ k, 'out' ~ side, 'selb' ~ k, tap, pbody, 'p', w, l) }}
{% endfor %}
{% endfor %}
.ends {{ name }}
