{# macros of the oscillator cell (digital gates and the binary-weighted current DAC) #}
{% macro inv(n, a, y, w1=none, w2=none) %}
{{ fet('n' ~ n, y, a, 'vss', 'vss', 'n', w1 or wn, l) }}
{{ fet('p' ~ n, y, a, 'vdd', 'vdd', 'p', w2 or wp, l) }}
{% endmacro %}
{% macro nor2(n, a, b, y, ll=none) %}
{{ fet('n' ~ n ~ 'a', y, a, 'vss', 'vss', 'n', wn, ll or l) }}
{{ fet('n' ~ n ~ 'b', y, b, 'vss', 'vss', 'n', wn, ll or l) }}
{{ fet('p' ~ n ~ 'a', y, a, n ~ '_m', 'vdd', 'p', 2 * wp, ll or l) }}
{{ fet('p' ~ n ~ 'b', n ~ '_m', b, 'vdd', 'vdd', 'p', 2 * wp, ll or l) }}
{% endmacro %}
{% macro dac(n, out) %}
* DAC {{ n }}: {{ dac_fixed }} fixed units + binary-weighted 1/2/4 units switched by trim2..0
{{ fet(n ~ 'f', out, 'ibias', 'vdd', 'vdd', 'p', wpu * dac_scale * dac_fixed, lpu, nf=dac_scale * dac_fixed) }}
{% for k in range(3) %}
{{ fet(n ~ 'u' ~ k, n ~ '_m' ~ k, 'ibias', 'vdd', 'vdd', 'p', wpu * dac_scale * 2 ** k, lpu, nf=dac_scale * 2 ** k) }}
{{ fet(n ~ 's' ~ k, out, 'trb' ~ k, n ~ '_m' ~ k, 'vdd', 'p', wsw, lsw) }}
{% endfor %}
{% endmacro %}
