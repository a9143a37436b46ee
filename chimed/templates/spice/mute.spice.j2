{% macro inv(n, a, y) %}
{{ fet('n' ~ n, y, a, 'vss', 'vss', 'n', 0.42, l_logic) }}
{{ fet('p' ~ n, y, a, 'vdd', 'vdd', 'p', 0.84, l_logic) }}
{% endmacro %}
{% macro nor(n, ins, y) %}
{% for a in ins %}
{{ fet('n' ~ n ~ 'abcd'[loop.index0], y, a, 'vss', 'vss', 'n', 0.42, l_logic) }}
{% endfor %}
{% for a in ins %}
{% set top = 'vdd' if loop.last else n ~ '_m' ~ loop.index0 %}
{% set bot = y if loop.first else n ~ '_m' ~ (loop.index0 - 1) %}
{{ fet('p' ~ n ~ 'abcd'[loop.index0], bot, a, top, 'vdd', 'p', 0.84 * ins|length, l_logic) }}
{% endfor %}
{% endmacro %}
{% macro nand(n, ins, y) %}
{% for a in ins %}
{% set top = 'vss' if loop.last else n ~ '_m' ~ loop.index0 %}
{% set bot = y if loop.first else n ~ '_m' ~ (loop.index0 - 1) %}
{{ fet('n' ~ n ~ 'abcd'[loop.index0], bot, a, top, 'vss', 'n', 0.42 * ins|length, l_logic) }}
{% endfor %}
{% for a in ins %}
{{ fet('p' ~ n ~ 'abcd'[loop.index0], y, a, 'vdd', 'vdd', 'p', 0.84, l_logic) }}
{% endfor %}
{% endmacro %}
{% macro tg(n, a, b, g, gb, side, w) %}
{{ fet('tn' ~ side ~ '_' ~ n, a, g, b, 'bn' ~ side, 'n', w, l) }}
{{ fet('tp' ~ side ~ '_' ~ n, a, gb, b, 'bp' ~ side, 'p', w, l) }}
{% endmacro %}
* {{ name }}: soft-start / mute attenuator, 3 dB per code (dB-linear), code 0 = muted
*   per side a two-stage cascade of res_high_po_1p41 ladders with binary-tree selection:
*   stage A (coarse, from the input, R = {{ r_lad|eng(3) }} ohm) taps 0/-12/-24/-36 dB by RAMP3 RAMP2,
*   stage B (fine, R = {{ r_lad_b|eng(3) }} ohm, fed by stage A's tree) taps 0/-3/-6/-9 dB by RAMP1 RAMP0;
*   a bypass gate in -> out at code 15 (not muted), a shunt gate out -> cm when muted or code 0
*   segments (l um / count in parallel / count in series), cm first: A {{ segments_a|map('join', '/')|join(' ') }}
*                                                    B {{ segments_b|map('join', '/')|join(' ') }}
{% if shorted %}
*   SHORTED segments (fault): {{ shorted|join(' ') }}
{% endif %}
.subckt {{ name }} {{ pins|join(' ') }}
* ladders
{% for rn, a, b, lr in resistors %}
X{{ rn }} {{ a }} {{ b }} vss sky130_fd_pr__res_high_po_1p41 l={{ '%.4g' % lr }}
{% endfor %}
* code logic: complements; m = mute OR code 0 (shunt on, output level of the fine tree off);
* by = code 15 AND NOT mute (bypass on); sh / sl = RAMP1 / NOT RAMP1, both off when m, sh also
* off when by (at code 15 the bypass alone carries the signal: no nonlinear tree path beside it)
{% for i in range(4) %}
{{ inv('irb' ~ i, 'ramp' ~ i, 'rb' ~ i) }}
{% endfor %}
{{ nor('gz', ['ramp3', 'ramp2', 'ramp1', 'ramp0'], 'z') }}
{{ nor('gmb', ['z', 'mute'], 'mb') }}
{{ inv('im', 'mb', 'm') }}
{{ nor('gsh', ['rb1', 'm', 'by'], 'sh') }}
{{ inv('ish', 'sh', 'shb') }}
{{ nor('gsl', ['ramp1', 'm'], 'sl') }}
{{ inv('isl', 'sl', 'slb') }}
{{ nand('gf', ['ramp3', 'ramp2', 'ramp1', 'ramp0'], 'fb') }}
{{ nor('gby', ['fb', 'mute'], 'by') }}
{{ inv('iby', 'by', 'byb') }}
* shared wells per side: all nfet gates of a side in one isolated p-well at min(in, cm), all pfet
* gates in one n-well at max(in, cm) (every node of a side lies between in and cm: no junction is
* forward biased, body effect at most |in - cm|); cross-coupled selectors in the same wells
{% for side in ('p', 'n') %}
{{ fet('sna' ~ side, 'bn' ~ side, 'cm', 'in' ~ side, 'bn' ~ side, 'n', w_sel, l) }}
{{ fet('snb' ~ side, 'bn' ~ side, 'in' ~ side, 'cm', 'bn' ~ side, 'n', w_sel, l) }}
{{ fet('spa' ~ side, 'bp' ~ side, 'cm', 'in' ~ side, 'bp' ~ side, 'p', w_sel, l) }}
{{ fet('spb' ~ side, 'bp' ~ side, 'in' ~ side, 'cm', 'bp' ~ side, 'p', w_sel, l) }}
{% endfor %}
* per side: stage A tree (RAMP2 at the taps, RAMP3 next), stage B tree (RAMP0 at the taps,
* sh/sl at the output), bypass and shunt
{% for side in ('p', 'n') %}
{% set A = taps_a[side] %}
{% set B = taps_b[side] %}
{{ tg('a0', A[0], 'xh' ~ side, 'ramp2', 'rb2', side, w_a) }}
{{ tg('a1', A[1], 'xh' ~ side, 'rb2', 'ramp2', side, w_a) }}
{{ tg('a2', A[2], 'xl' ~ side, 'ramp2', 'rb2', side, w_a) }}
{{ tg('a3', A[3], 'xl' ~ side, 'rb2', 'ramp2', side, w_a) }}
{{ tg('ah', 'xh' ~ side, B[0], 'ramp3', 'rb3', side, w_a) }}
{{ tg('al', 'xl' ~ side, B[0], 'rb3', 'ramp3', side, w_a) }}
{{ tg('b0', B[0], 'yh' ~ side, 'ramp0', 'rb0', side, w_b) }}
{{ tg('b1', B[1], 'yh' ~ side, 'rb0', 'ramp0', side, w_b) }}
{{ tg('b2', B[2], 'yl' ~ side, 'ramp0', 'rb0', side, w_b) }}
{{ tg('b3', B[3], 'yl' ~ side, 'rb0', 'ramp0', side, w_b) }}
{{ tg('bh', 'yh' ~ side, 'out' ~ side, 'sh', 'shb', side, w_b) }}
{{ tg('bl', 'yl' ~ side, 'out' ~ side, 'sl', 'slb', side, w_b) }}
{{ tg('by', 'in' ~ side, 'out' ~ side, 'by', 'byb', side, w_by) }}
{{ tg('sh', 'out' ~ side, 'cm', 'm', 'mb', side, w_sh) }}
{% endfor %}
.ends {{ name }}
