* chimed hand analysis: behavioural loop model of the filterless BTL BD class-D amplifier
* (analysis deck, not a cell: ideal elements on purpose).  Per leg: an inverting integrator
* (R_in from the audio input, R_fb from the switched output leg, C_int) around an "ideal OTA"
* = DC gain A0 and one pole (VCVS + RC + unity buffer clamped to the rails, Fan Fig. 3.3);
* a comparator against the one triangle (B-source tanh), a bridge leg = ideal source + R_on.
* Leg A gets -vin/2, leg B +vin/2 around VCM, so both legs compare the same triangle with
* opposite signals: three-level (BD) modulation; V(outa)-V(outb) = +gain*vin.
.option method=gear reltol={{ reltol }}
.param vdd={{ vdd }} vcm={{ vdd / 2 }}
Vcm vcm 0 {{ vdd / 2 }}
Vtri tri 0 PULSE({{ vtri_lo }} {{ vtri_hi }} 0 {{ 0.5 / fc }} {{ 0.5 / fc }} 1e-12 {{ 1 / fc }})
{% for leg, sgn, os, dly in (("a", -1, 0.0, 0.0), ("b", 1, comp_os_b, delay_b)) %}
* ---- leg {{ leg }}
Vin{{ leg }} in{{ leg }} 0 SIN({{ vdd / 2 }} {{ sgn * vin_amp / 2 }} {{ fin }})
Rin{{ leg }} in{{ leg }} n{{ leg }} {{ rin }}
Rfb{{ leg }} out{{ leg }} n{{ leg }} {{ rfb }}
Cint{{ leg }} int{{ leg }} n{{ leg }} {{ cint }}
Eota{{ leg }} x{{ leg }} 0 vcm n{{ leg }} {{ a0 }}
Rota{{ leg }} x{{ leg }} y{{ leg }} 1k
Cota{{ leg }} y{{ leg }} 0 {{ a0 / (2 * 3.141592653589793 * 1e3 * gbw) }}
Bbuf{{ leg }} int{{ leg }} 0 V = min(max(v(y{{ leg }}), 0), {{ vdd }})
Bcmp{{ leg }} c{{ leg }} 0 V = {{ vdd / 2 }} * (1 + tanh({{ kcmp }} * (v(int{{ leg }}) - v(tri) - ({{ os }}))))
{% if dly > 0 %}
Tdl{{ leg }} c{{ leg }} 0 cd{{ leg }} 0 Z0=50 TD={{ dly }}
Rdl{{ leg }} cd{{ leg }} 0 50
Ebr{{ leg }} s{{ leg }} 0 cd{{ leg }} 0 1
{% else %}
Ebr{{ leg }} s{{ leg }} 0 c{{ leg }} 0 1
{% endif %}
Ron{{ leg }} s{{ leg }} out{{ leg }} {{ ron }}
{% endfor %}
Rload outa outb {{ rload }}
.ic v(ya)={{ vdd / 2 }} v(yb)={{ vdd / 2 }} v(na)={{ vdd / 2 }} v(nb)={{ vdd / 2 }}
.save v(outa) v(outb)
.control
set wr_singlescale
tran {{ tstep }} {{ tstop }} {{ tstart }} {{ tmax }} uic
let vd = v(outa) - v(outb)
wrdata vd.txt vd
let npts = length(vd)
echo "MEAS npts = $&npts"
quit
.endc
.end
