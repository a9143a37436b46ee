* bench: mute attenuator, {{ mode }} — corner {{ corner }}
{{ header }}
{{ cell }}
Vdd vdd 0 {VDD}
Vcm cm 0 {VDD/2}
{% if mode == 'dc' %}
Vip inp cm {{ v_in }}
Vin inn cm {{ -v_in }}
{% else %}
Vip inp cm sin(0 {{ v_in }} {{ f_in }})
Vin inn cm sin(0 {{ -v_in }} {{ f_in }})
{% endif %}
Xm inp inn outp outn cm r3 r2 r1 r0 mu vdd 0 mute
* the integrator's input resistors into its virtual grounds (ideal, bench)
Rlp outp vgp {{ r_load }}
Vgp vgp cm 0
Rln outn vgn {{ r_load }}
Vgn vgn cm 0
{% for i in range(4) %}
Vr{{ i }} r{{ i }} 0 {{ vdd if (code0 // (2 ** i)) % 2 else 0 }}
{% endfor %}
Vmu mu 0 0
.option abstol=1e-15
.control
{% if mode == 'dc' %}
{% for code, mu in cases %}
{% for i in range(4) %}
alter vr{{ i }} = {{ vdd if (code // (2 ** i)) % 2 else 0 }}
{% endfor %}
alter vmu = {{ vdd if mu else 0 }}
op
let idiff = i(vgp) - i(vgn)
let isup = -i(vdd)
let iin = -i(vip)
echo "MEAS i_c{{ code }}_m{{ mu }} = $&idiff"
echo "MEAS iin_c{{ code }}_m{{ mu }} = $&iin"
echo "MEAS isup_c{{ code }}_m{{ mu }} = $&isup"
{% endfor %}
{% else %}
save i(vgp) i(vgn)
tran {{ t_step }} {{ t_stop }} 0 {{ t_step }}
let idiff = i(vgp) - i(vgn)
set wr_singlescale
set wr_vecnames
wrdata data.txt idiff
{% endif %}
.endc
.end
