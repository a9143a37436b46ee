* {{ name }}: tapered inverter chain, {{ stages|length }} stages (nfet/pfet widths in µm)
.subckt {{ name }} {{ pins|join(' ') }}
{% for wn, wp in stages %}
{% set a = 'in' if loop.first else 's' ~ (loop.index0) %}
{% set y = 'out' if loop.last else 's' ~ loop.index %}
* stage {{ loop.index }}: wn={{ wn|eng(4) }} wp={{ wp|eng(4) }}
{{ fet('n' ~ loop.index, y, a, 'vss', 'vss', 'n', wn, l) }}
{{ fet('p' ~ loop.index, y, a, 'vdd', 'vdd', 'p', wp, l) }}
{% endfor %}
.ends {{ name }}
