{% macro inv(n, a, y, wn=0.42, wp=0.84, ln=0.25) %}
{{ fet('n' ~ n, y, a, 'vss', 'vss', 'n', wn, ln) }}
{{ fet('p' ~ n, y, a, 'vdd', 'vdd', 'p', wp, ln) }}
{% endmacro %}
* {{ name }}: over-current sense of one leg's power nfet (replica scheme, eq. 3.44 with the
* sense resistor replaced by a reference current):
*   replica: {{ m_stack }} nfet(s) W={{ w_u }} L={{ l_u }} in series, gate = the power gate ng (same
*            gate drive): K = {{ '%.4g' % k_ratio }} times the power nfet's resistance (W={{ w_power }}
*            L={{ l }}; measured table, chimed/cells/ocsense.py), carrying I_ref = {{ n_ref }} x I_B (pfet
*            mirror of the bias current I_B the bias block sinks from pin ibn)
*   comparator: pfet pair (out vs rep), nfet mirror load, output reset low while ng is low
*   oc = NOR(inverted comparator, NOT ng): high when V(out) > V(rep), i.e. I_nfet > K x I_ref,
*        while the power nfet is on
.subckt {{ name }} {{ pins|join(' ') }}
* bias: pfet diode (the bias block sinks I_B), reference and tail sources
{{ fet('pb', 'ibn', 'ibn', 'vdd', 'vdd', 'p', w_mir, l_mir) }}
{{ fet('pr', 'rep', 'ibn', 'vdd', 'vdd', 'p', w_mir * n_ref, l_mir, nf=n_ref) }}
{{ fet('pt', 'tail', 'ibn', 'vdd', 'vdd', 'p', w_mir * n_tail, l_mir, nf=n_tail) }}
* replica
{% for k in range(m_stack) %}
{% set d = 'rep' if k == 0 else 'r' ~ k %}
{% set s = 'vss' if loop.last else 'r' ~ (k + 1) %}
{{ fet('r' ~ k, d, 'ng', s, 'vss', 'n', w_u, l_u) }}
{% endfor %}
* comparator
{{ fet('i1', 'ca', 'out', 'tail', 'vdd', 'p', w_in, l_in) }}
{{ fet('i2', 'cb', 'rep', 'tail', 'vdd', 'p', w_in, l_in) }}
{{ fet('l1', 'ca', 'ca', 'vss', 'vss', 'n', w_ld, l_ld) }}
{{ fet('l2', 'cb', 'ca', 'vss', 'vss', 'n', w_ld, l_ld) }}
{{ fet('rs', 'cb', 'ngb', 'vss', 'vss', 'n', 0.42, 0.15) }}
{{ inv('g', 'ng', 'ngb') }}
{{ inv('o', 'cb', 'ob', 0.42, 0.42, 0.5) }}
* logic at L = 0.25 um (leakage at hot fast corners)
* oc = NOR(ob, ngb)
{{ fet('na', 'oc', 'ob', 'vss', 'vss', 'n', 0.42, 0.25) }}
{{ fet('nb', 'oc', 'ngb', 'vss', 'vss', 'n', 0.42, 0.25) }}
{{ fet('pa', 'oc', 'ob', 'om', 'vdd', 'p', 0.84, 0.25) }}
{{ fet('pc', 'om', 'ngb', 'vdd', 'vdd', 'p', 0.84, 0.25) }}
.ends {{ name }}
