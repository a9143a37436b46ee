{% macro inv(n, a, y, vdd='VDD') %}
{{ fet('n' ~ n, y, a, 'VSS', 'VSS', 'n', 0.42, 0.25) }}
{{ fet('p' ~ n, y, a, vdd, vdd, 'p', 0.84, 0.25) }}
{% endmacro %}
{% macro nand2(n, a, b, y, vdd='VDD') %}
{{ fet('n' ~ n ~ 'a', y, a, n ~ '_m', 'VSS', 'n', 0.84, 0.25) }}
{{ fet('n' ~ n ~ 'b', n ~ '_m', b, 'VSS', 'VSS', 'n', 0.84, 0.25) }}
{{ fet('p' ~ n ~ 'a', y, a, vdd, vdd, 'p', 0.84, 0.25) }}
{{ fet('p' ~ n ~ 'b', y, b, vdd, vdd, 'p', 0.84, 0.25) }}
{% endmacro %}
{% macro nor2(n, a, b, y, vdd='VDD') %}
{{ fet('n' ~ n ~ 'a', y, a, 'VSS', 'VSS', 'n', 0.42, 0.25) }}
{{ fet('n' ~ n ~ 'b', y, b, 'VSS', 'VSS', 'n', 0.42, 0.25) }}
{{ fet('p' ~ n ~ 'a', y, a, n ~ '_m', vdd, 'p', 1.68, 0.25) }}
{{ fet('p' ~ n ~ 'b', n ~ '_m', b, vdd, vdd, 'p', 1.68, 0.25) }}
{% endmacro %}
* ==========================================================================================
* chimed core, config {{ config }}: every cell's subcircuit (rendered from chimed/cells/*) and
* the top subcircuit {{ name }} (pins documented in chimed/core.py)
* ==========================================================================================
{% for s in subckts %}
{{ s }}
{% endfor %}
.subckt {{ name }} {{ pins|join(' ') }}
* --- bias: unit sinks ({{ bias_n|join(', ') }}) and sources ({{ bias_p|join(', ') }})
Xbias VDD VSS {% for o in bias_n %}ibn_{{ o }} {% endfor %}{% for o in bias_p %}ibp_{{ o }} {% endfor %}bias
* --- oscillator on its own supply pin; extra port: centre of the threshold string (triangle centre)
Xosc VDDO VSS ibn_osc TRIM2 TRIM1 TRIM0 tri CLK tcm core_oscillator
* --- mute / soft-start attenuator (ladders to CMI)
Xmute INP INN mp mn CMI RAMP3 RAMP2 RAMP1 RAMP0 MUTE VDD VSS mute
* --- integrator: leg a from INN's path, leg b from INP's (non-inverting bridge output)
{% if vcm == 'tri' %}
Xint mn mp OUTA OUTB inta intb tcm ibp_int VDD VSS integrator
{% else %}
Xint mn mp OUTA OUTB inta intb vcm ibp_int VDD VSS integrator
{% endif %}
* --- PWM comparators: each leg's integrator output against the one triangle
Xcmpa inta tri pwma ibp_cmpa VDD VSS comparator
Xcmpb intb tri pwmb ibp_cmpb VDD VSS comparator
* --- bridge enable = EN AND BEN
{{ nand2('en', 'EN', 'BEN', 'ben_n') }}
{{ inv('en', 'ben_n', 'ben_i') }}
* --- legs: dead time + tapered drivers (VDDD) + power devices (VDDP)
Xlega pwma ben_i DT1 DT0 OUTA pga nga VDDD VDDD VDDP VSS VSS leg
Xlegb pwmb ben_i DT1 DT0 OUTB pgb ngb VDDD VDDD VDDP VSS VSS leg
* --- over-current sense on each leg's power nfet, flags ORed to OC
Xocsa OUTA nga oca ibn_ocsa VDD VSS ocsense
Xocsb OUTB ngb ocb ibn_ocsb VDD VSS ocsense
{{ nor2('oc', 'oca', 'ocb', 'ocn') }}
{{ inv('oc', 'ocn', 'OC') }}
.ends {{ name }}
