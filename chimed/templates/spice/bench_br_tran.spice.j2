* bench: {{ title }} — corner {{ corner }}
{{ header }}
{{ leg }}
Vdt vdt 0 {VDD}
Vdd vdd 0 {VDD}
Vddp vddp 0 {VDD}
Vssp vssp 0 0
* PWM input: both legs in phase (BD idle), 50 % duty at the carrier
Vin in 0 pulse(0 {VDD} {{ t0 }} {{ t_edge }} {{ t_edge }} {{ period / 2 - t_edge }} {{ period }})
Ven en 0 {{ '{VDD}' if en else 0 }}
Vd1 dt1 0 {{ '{VDD}' if code // 2 else 0 }}
Vd0 dt0 0 {{ '{VDD}' if code % 2 else 0 }}
{% for leg_name in legs %}
X{{ leg_name }} in en dt1 dt0 out{{ leg_name }} pg{{ leg_name }} ng{{ leg_name }} vdt vdd vddp 0 vssp leg
{% endfor %}
{% if legs|length == 2 %}
* load: ideal 8 ohm between the outputs (bench element)
Rload outa outb {{ r_load }}
{% endif %}
.option method=gear reltol=1e-3
.control
set wr_singlescale
set wr_vecnames
save {{ saves|join(' ') }}
tran 0.1n {{ t_stop }} 0 {{ maxstep }}
{% for vname, expr in lets %}
let {{ vname }} = {{ expr }}
{% endfor %}
{% for name, expr in averages %}
let v_{{ name }} = {{ expr }}
meas tran {{ name }} avg v_{{ name }} from={{ t_meas0 }} to={{ t_meas1 }}
echo "MEAS {{ name }} = $&{{ name }}"
{% endfor %}
wrdata {{ datafile }} {{ data|join(' ') }}
.endc
.end
