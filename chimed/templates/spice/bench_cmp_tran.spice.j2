* bench {{ cell }}: delay, output edges and current ({{ corner }})
* One comparator per crossing level L (the common mode at the decision): inm = L (DC),
* inp = triangle L +- {{ amp }} V at {{ freq }} Hz (slope {{ slope }} V/s), so inp crosses L rising at
* T/4 and falling at 3T/4 of each period.  Output load {{ c_load }} F.  The second period is measured.
* Bench elements (ideal): supplies, bias current (bias-cell PTAT law), the input sources, C load.
{{ header }}
{{ netlist }}
{% for lv in levels %}
Vdd{{ loop.index0 }} vdd{{ loop.index0 }} 0 {VDD}
Iib{{ loop.index0 }} vdd{{ loop.index0 }} ib{{ loop.index0 }} {{ i_bias }}
Vm{{ loop.index0 }} inm{{ loop.index0 }} 0 {{ lv }}
Vp{{ loop.index0 }} inp{{ loop.index0 }} 0 PWL(0 {{ lv - amp }} {{ period / 2 }} {{ lv + amp }} {{ period }} {{ lv - amp }} {{ 1.5 * period }} {{ lv + amp }} {{ 2 * period }} {{ lv - amp }}) 
Xc{{ loop.index0 }} inp{{ loop.index0 }} inm{{ loop.index0 }} out{{ loop.index0 }} ib{{ loop.index0 }} vdd{{ loop.index0 }} 0 {{ cell }}
Cl{{ loop.index0 }} out{{ loop.index0 }} 0 {{ c_load }}
{% endfor %}
.option method=gear reltol=1e-4
.control
save {% for lv in levels %}out{{ loop.index0 }} vdd{{ loop.index0 }}#branch iib{{ loop.index0 }} {% endfor %}

tran 0.2n {{ 2 * period }} 0 {{ tmax }}
{% for lv in levels %}
{% set k = loop.index0 %}
meas tran tr{{ k }} when v(out{{ k }})={{ vdd / 2 }} rise=1 from={{ 1.25 * period - 0.2 * period }}
meas tran tf{{ k }} when v(out{{ k }})={{ vdd / 2 }} fall=1 from={{ 1.75 * period - 0.2 * period }}
meas tran er{{ k }} trig v(out{{ k }}) val={{ 0.1 * vdd }} rise=1 from={{ 1.05 * period }} targ v(out{{ k }}) val={{ 0.9 * vdd }} rise=1 from={{ 1.05 * period }}
meas tran ef{{ k }} trig v(out{{ k }}) val={{ 0.9 * vdd }} fall=1 from={{ 1.55 * period }} targ v(out{{ k }}) val={{ 0.1 * vdd }} fall=1 from={{ 1.55 * period }}
meas tran iavg{{ k }} avg i(vdd{{ k }}) from={{ period }} to={{ 2 * period }}
let dr{{ k }} = tr{{ k }} - {{ 1.25 * period }}
let df{{ k }} = tf{{ k }} - {{ 1.75 * period }}
let ia{{ k }} = -iavg{{ k }} - {{ i_bias }}
echo "MEAS delay_rise_{{ k }} = $&dr{{ k }}"
echo "MEAS delay_fall_{{ k }} = $&df{{ k }}"
echo "MEAS edge_rise_{{ k }} = $&er{{ k }}"
echo "MEAS edge_fall_{{ k }} = $&ef{{ k }}"
echo "MEAS idd_{{ k }} = $&ia{{ k }}"
{% endfor %}
.endc
.end
