* Verilog-A model validation: {{ module }} (config {{ config }}) at {{ corner }}
* the same copies, load and measurements as the transistor-level reference (chimed/views/vamodel.py)
.control
pre_osdi {{ osdi }}
.endc
.param VDD={{ vdd }}
Vdd vdd 0 DC {VDD} AC 1
Vddp vddp 0 DC {VDD} AC 1
Vcmi cmi 0 {VDD/2}
Ven en 0 {VDD}
{% for cp in copies %}
* ---- copy {{ cp.name }}: {{ cp.desc }}
{% if cp.input %}
Vip{{ cp.name }} ip{{ cp.name }} cmi DC 0 AC 0.5
Vin{{ cp.name }} in{{ cp.name }} cmi DC 0 AC 0.5 180
{% set ip = 'ip' ~ cp.name %}
{% set inn = 'in' ~ cp.name %}
{% else %}
{% set inn = 'cmi' %}
{% if cp.r_in_extra %}
Rinx{{ cp.name }} cmi ipx{{ cp.name }} {{ cp.r_in_extra }}
{% set ip = 'ipx' ~ cp.name %}
{% else %}
{% set ip = 'cmi' %}
{% endif %}
{% endif %}
N{{ cp.name }} vdd vdd vdd vddp 0 {{ ip }} {{ inn }} cmi oa{{ cp.name }} ob{{ cp.name }} en amp
Rl{{ cp.name }} oa{{ cp.name }} lm{{ cp.name }} {{ r_load }}
Ll{{ cp.name }} lm{{ cp.name }} ob{{ cp.name }} {{ l_load }}
{% endfor %}
.model amp {{ module }}
