* ocsense replica vs power nfet, triode resistance ({{ mode }}) — corner {{ corner }}
{{ header }}
* gates at the supply (the drivers' on level); one drain voltage for all devices
Vg g 0 {VDD}
Vd d 0 0
* power nfet: {{ w_p }} um of {{ w_p / nf_p }} um fingers (the bridge's finger), L = {{ l_p }} um
Vp d dp 0
{{ fet('p', 'dp', 'g', '0', '0', 'n', w_p, l_p, nf=nf_p) }}
{% for st in stacks %}
{% set i = loop.index0 %}
* replica {{ i }}: {{ st[0] }} nfet(s) W = {{ st[1] }} um, L = {{ st[2] }} um in series
V{{ i }} d d{{ i }}_0 0
{% for k in range(st[0]) %}
{{ fet('r' ~ i ~ '_' ~ k, 'd' ~ i ~ '_' ~ k, 'g', '0' if loop.last else 'd' ~ i ~ '_' ~ (k + 1), '0', 'n', st[1], st[2]) }}
{% endfor %}
{% endfor %}
.control
dc vd {{ v_lo }} {{ v_hi }} {{ v_step }}
{% if mode == 'table' %}
{% for v in vs %}
{% set vi = loop.index0 %}
meas dc ip_{{ vi }} find i(vp) at={{ v }}
echo "MEAS ip_{{ vi }} = $&ip_{{ vi }}"
{% for st in stacks %}
meas dc ir_{{ loop.index0 }}_{{ vi }} find i(v{{ loop.index0 }}) at={{ v }}
echo "MEAS ir_{{ loop.index0 }}_{{ vi }} = $&ir_{{ loop.index0 }}_{{ vi }}"
{% endfor %}
{% endfor %}
{% else %}
* trip of an ideal comparator: the drain voltage at which replica i carries i_ref, and the
* power device's current at that voltage
{% for st in stacks %}
meas dc vx_{{ loop.index0 }} when i(v{{ loop.index0 }})={{ i_ref }}
meas dc ip_{{ loop.index0 }} find i(vp) at=vx_{{ loop.index0 }}
echo "MEAS vx_{{ loop.index0 }} = $&vx_{{ loop.index0 }}"
echo "MEAS ip_{{ loop.index0 }} = $&ip_{{ loop.index0 }}"
{% endfor %}
{% endif %}
.endc
.end
