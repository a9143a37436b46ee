* bench {{ cell }}: Monte Carlo (device mismatch, {{ section }}), samples {{ first }}..{{ first + count - 1 }}
* Sample i: setseed {{ seed }}+i, mc_source, then on the same instance (1) the input offset: inm =
* {{ level }} V, the DC value of inp swept through it, the trip point where out crosses VDD/2 (no
* hysteresis: the chain is continuous); (2) the delays of bench_cmp_tran at the same level.
{{ header }}
{{ netlist }}
Vdd vdd 0 {VDD}
Iib vdd ib {{ i_bias }}
Vm inm 0 {{ level }}
Vp inp 0 dc {{ level }} PWL(0 {{ level - amp }} {{ period / 2 }} {{ level + amp }} {{ period }} {{ level - amp }} {{ 1.5 * period }} {{ level + amp }} {{ 2 * period }} {{ level - amp }})
Xc inp inm out ib vdd 0 {{ cell }}
Cl out 0 {{ c_load }}
.option method=gear reltol=1e-3
.control
save out
{% for i in range(first, first + count) %}
setseed {{ seed + i }}
mc_source
dc Vp {{ level - 0.1 }} {{ level + 0.1 }} 0.0005
meas dc trip when v(out)={{ vdd / 2 }} rise=1
let os = trip - {{ level }}
echo "MEAS offset_{{ i }} = $&os"
tran 0.2n {{ 0.85 * period }} 0 {{ tmax }}
meas tran tr when v(out)={{ vdd / 2 }} rise=1 from={{ 0.05 * period }}
meas tran tf when v(out)={{ vdd / 2 }} fall=1 from={{ 0.55 * period }}
let dr = tr - {{ 0.25 * period }}
let df = tf - {{ 0.75 * period }}
echo "MEAS delayrise_{{ i }} = $&dr"
echo "MEAS delayfall_{{ i }} = $&df"
{% endfor %}
.endc
.end
