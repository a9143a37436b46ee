* bench: over-current sense, {{ mode }} — corner {{ corner }}
{{ header }}
{{ bridge }}
{{ ocsense }}
Vdd vdd 0 {VDD}
Vddp vddp 0 {VDD}
Vdoc vdoc 0 {VDD}
* bias current the bias block sinks from ibn (ideal, bench)
Ib ibn 0 {{ i_b }}
{% if mode in ('dc', 'mc', 'delay') %}
* power nfet on, pfet off, both gates at the supply (the drivers' output level)
Vng ng 0 {VDD}
Vpg pg 0 {VDD}
{% else %}
* gates switching as in BD idle, with {{ dead }} s of dead time
Vng ng 0 pulse(0 {VDD} {{ t_on_n }} {{ t_e }} {{ t_e }} {{ period / 2 - 2 * dead - t_e }} {{ period }})
Vpg pg 0 pulse(0 {VDD} {{ t_on_n - dead }} {{ t_e }} {{ t_e }} {{ period / 2 }} {{ period }})
{% endif %}
{% if mode == 'delay' %}
Iload 0 out pwl(0 0 {{ t_step }} 0 {{ t_step + 10e-9 }} {{ i_step }})
{% elif mode in ('dc', 'mc') %}
* slow ramp of the load current (a DC sweep of this high-gain comparator needs source stepping
* at every point): {{ i_max }} A over {{ t_ramp }} s, the flag's lag adds < 0.5 %
Iload 0 out pwl(0 0 {{ t_ramp }} {{ i_max }})
{% else %}
Iload 0 out {{ i_load }}
{% endif %}
Xpw pg ng out vddp 0 bridge_leg
Xoc out ng oc ibn vdoc 0 ocsense
.option method=gear reltol=1e-3
.control
{% if mode == 'dc' %}
save v(oc)
tran 10n {{ t_ramp }} 0 {{ t_ramp / 2000 }}
meas tran ttrip when v(oc)={{ vdd / 2 }} rise=1
let itrip = ttrip * {{ i_max / t_ramp }}
echo "MEAS itrip = $&itrip"
{% elif mode == 'mc' %}
setseed {{ seed }}
{% for k in range(n_samples) %}
mc_source
save v(oc)
tran 10n {{ t_ramp }} 0 {{ t_ramp / 2000 }}
meas tran ttrip when v(oc)={{ vdd / 2 }} rise=1
let itrip = ttrip * {{ i_max / t_ramp }}
echo "MEAS itrip_{{ first + k }} = $&itrip"
destroy all
{% endfor %}
{% elif mode == 'delay' %}
save v(oc) i(vdoc)
tran 1n {{ t_step + 2e-6 }} 0 5n
meas tran tflag when v(oc)={{ vdd / 2 }} rise=1
let dly = tflag - {{ t_step }}
echo "MEAS delay = $&dly"
{% else %}
save v(oc) v(out) i(vdoc)
tran 1n {{ t_stop }} 0 5n
let i_oc = -i(vdoc)
meas tran i_avg avg i_oc from={{ t_stop - period }} to={{ t_stop }}
meas tran oc_max max v(oc) from={{ period / 4 }} to={{ t_stop }}
echo "MEAS i_avg = $&i_avg"
echo "MEAS oc_max = $&oc_max"
{% endif %}
.endc
.end
