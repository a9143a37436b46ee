{% macro inv(n, a, y, w1=none, w2=none, ln=none) %}
{{ fet('n' ~ n, y, a, 'vss', 'vss', 'n', w1 or wn, ln or l) }}
{{ fet('p' ~ n, y, a, 'vdd', 'vdd', 'p', w2 or wp, ln or l) }}
{% endmacro %}
{% macro nand2(n, a, b, y) %}
{{ fet('n' ~ n ~ 'a', y, a, n ~ '_m', 'vss', 'n', 2 * wn, l) }}
{{ fet('n' ~ n ~ 'b', n ~ '_m', b, 'vss', 'vss', 'n', 2 * wn, l) }}
{{ fet('p' ~ n ~ 'a', y, a, 'vdd', 'vdd', 'p', wp, l) }}
{{ fet('p' ~ n ~ 'b', y, b, 'vdd', 'vdd', 'p', wp, l) }}
{% endmacro %}
{% macro nor2(n, a, b, y) %}
{{ fet('n' ~ n ~ 'a', y, a, 'vss', 'vss', 'n', wn, l) }}
{{ fet('n' ~ n ~ 'b', y, b, 'vss', 'vss', 'n', wn, l) }}
{{ fet('p' ~ n ~ 'a', y, a, n ~ '_m', 'vdd', 'p', 2 * wp, l) }}
{{ fet('p' ~ n ~ 'b', n ~ '_m', b, 'vdd', 'vdd', 'p', 2 * wp, l) }}
{% endmacro %}
{% macro tg(n, a, y, s, sb) %}
{{ fet('n' ~ n, y, s, a, 'vss', 'n', w_tg, l) }}
{{ fet('p' ~ n, y, sb, a, 'vdd', 'p', w_tg, l) }}
{% endmacro %}
* {{ name }}: non-overlap / dead-time generator
*   x  = in AND en                       (en = 0 forces x = 0: pfet off, nfet on)
*   dx = x through {{ taps[2] }} delay units, tapped at {{ taps|join('/') }} units, selected by dt1 dt0
*        (code 0 takes x itself) through a 2-level transmission-gate mux and a 2-inverter buffer;
*   xm = x through an always-on copy of the same mux path and buffer (equal delay for code 0)
*   gate request for the pfet:  NAND(xm, dx)  (falls only after both: delayed turn-on)
*   gate request for the nfet:  NOR(xm, dx)   (rises only after both low: delayed turn-on)
*   delay unit: two inverters wn={{ wn_d }} wp={{ wp_d }} L={{ l_d }} µm
.subckt {{ name }} {{ pins|join(' ') }}
* input gating
{{ nand2('g', 'in', 'en', 'xb') }}
{{ inv('x', 'xb', 'x') }}
* select decoding
{{ inv('s0', 'dt0', 'dt0b') }}
{{ inv('s1', 'dt1', 'dt1b') }}
* delay line
{% for k in range(taps[2]) %}
{% set a = 'x' if k == 0 else 'd' ~ k %}
{{ inv('da' ~ k, a, 'e' ~ k, wn_d, wp_d, l_d) }}
{{ inv('db' ~ k, 'e' ~ k, 'd' ~ (k + 1), wn_d, wp_d, l_d) }}
{% endfor %}
* mux: level 1 by dt0, level 2 by dt1
{{ tg('m00', 'x', 'ma', 'dt0b', 'dt0') }}
{{ tg('m01', 'd' ~ taps[0], 'ma', 'dt0', 'dt0b') }}
{{ tg('m02', 'd' ~ taps[1], 'mb', 'dt0b', 'dt0') }}
{{ tg('m03', 'd' ~ taps[2], 'mb', 'dt0', 'dt0b') }}
{{ tg('m10', 'ma', 'mo', 'dt1b', 'dt1') }}
{{ tg('m11', 'mb', 'mo', 'dt1', 'dt1b') }}
{{ inv('b1', 'mo', 'mo1') }}
{{ inv('b2', 'mo1', 'dx') }}
* matched path for x (transmission gates always on)
{{ tg('r0', 'x', 'ra', 'vdd', 'vss') }}
{{ tg('r1', 'ra', 'ro', 'vdd', 'vss') }}
{{ inv('c1', 'ro', 'ro1') }}
{{ inv('c2', 'ro1', 'xm') }}
* non-overlapping requests
{% if invert %}
{{ nand2('op', 'xm', 'dx', 'gpr') }}
{{ nor2('on', 'xm', 'dx', 'gnr') }}
* inverted outputs: the driver chains have an odd stage count
{{ inv('op2', 'gpr', 'gp') }}
{{ inv('on2', 'gnr', 'gn') }}
{% else %}
{{ nand2('op', 'xm', 'dx', 'gp') }}
{{ nor2('on', 'xm', 'dx', 'gn') }}
{% endif %}
.ends {{ name }}
