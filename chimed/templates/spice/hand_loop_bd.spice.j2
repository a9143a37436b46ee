* chimed hand analysis: behavioural loop model of the filterless BTL BD class-D amplifier
* (analysis deck, not a cell: ideal elements on purpose).  Per leg: an inverting integrator
* (R_in from the audio input, R_fb from the switched output leg, C_int) around an "ideal OTA"
* = DC gain A0 and one pole (VCVS + RC + unity buffer clamped to the rails, Fan Fig. 3.3);
* a comparator against the one triangle (B-source tanh), a bridge leg = ideal source + R_on.
* Leg A gets -vin/2, leg B +vin/2 around VCM, so both legs compare the same triangle with
* opposite signals: three-level (BD) modulation; V(outa)-V(outb) = +gain*vin.
* Optional second-order loop filter (order2): a second integrator per leg after the first,
* int2 = VCM - (int1 - VCM)/(s R2 C2) + zero: R2 with (R2z + C2) in the feedback, so the loop
* is 1/s^2 below f_z = 1/(2 pi R2z C2) and 1/s above it (stable).
* The load is the speaker: R_load in series with its voice-coil inductance L_load (lload = 0:
* a bare resistor), current sensed by a 0 V source.
.option method=gear reltol={{ reltol }}
.param vdd={{ vdd }} vcm={{ vdd / 2 }}
Vcm vcm 0 {{ vdd / 2 }}
Vtri tri 0 PULSE({{ vtri_lo }} {{ vtri_hi }} 0 {{ 0.5 / fc }} {{ 0.5 / fc }} 1e-12 {{ 1 / fc }})
{% for leg, sgn, os, dly, oos in (("a", -1, 0.0, 0.0, 0.0), ("b", 1, comp_os_b, delay_b, ota_os_b)) %}
* ---- leg {{ leg }}
Vin{{ leg }} in{{ leg }} 0 SIN({{ vdd / 2 }} {{ sgn * vin_amp / 2 }} {{ fin }})
Rin{{ leg }} in{{ leg }} n{{ leg }} {{ rin }}
Rfb{{ leg }} out{{ leg }} n{{ leg }} {{ rfb }}
Cint{{ leg }} int{{ leg }} n{{ leg }} {{ cint }}
Vos{{ leg }} r{{ leg }} vcm {{ oos }}
Eota{{ leg }} x{{ leg }} 0 r{{ leg }} n{{ leg }} {{ a0 }}
Rota{{ leg }} x{{ leg }} y{{ leg }} 1k
Cota{{ leg }} y{{ leg }} 0 {{ a0 / (2 * 3.141592653589793 * 1e3 * gbw) }}
Bbuf{{ leg }} int{{ leg }} 0 V = min(max(v(y{{ leg }}), 0), {{ vdd }})
{% if order2 %}
R2{{ leg }} int{{ leg }} m{{ leg }} {{ r2 }}
R2z{{ leg }} q{{ leg }} m{{ leg }} {{ r2z }}
C2{{ leg }} cmp{{ leg }} q{{ leg }} {{ c2 }}
E2{{ leg }} x2{{ leg }} 0 vcm m{{ leg }} {{ a0 }}
R2o{{ leg }} x2{{ leg }} y2{{ leg }} 1k
C2o{{ leg }} y2{{ leg }} 0 {{ a0 / (2 * 3.141592653589793 * 1e3 * gbw) }}
B2{{ leg }} cmp{{ leg }} 0 V = min(max(v(y2{{ leg }}), 0), {{ vdd }})
* second stage inverts: compare the other way round
Bcmp{{ leg }} c{{ leg }} 0 V = {{ vdd / 2 }} * (1 + tanh({{ kcmp }} * (v(tri) - v(cmp{{ leg }}) - ({{ os }}))))
{% else %}
Bcmp{{ leg }} c{{ leg }} 0 V = {{ vdd / 2 }} * (1 + tanh({{ kcmp }} * (v(int{{ leg }}) - v(tri) - ({{ os }}))))
{% endif %}
{% if dly > 0 %}
Tdl{{ leg }} c{{ leg }} 0 cd{{ leg }} 0 Z0=50 TD={{ dly }}
Rdl{{ leg }} cd{{ leg }} 0 50
Ebr{{ leg }} s{{ leg }} 0 cd{{ leg }} 0 1
{% else %}
Ebr{{ leg }} s{{ leg }} 0 c{{ leg }} 0 1
{% endif %}
Ron{{ leg }} s{{ leg }} out{{ leg }} {{ ron }}
{% endfor %}
* ---- load: R_load (outa-ml) + L_load (ml-mi) + current sense (mi-outb)
Rload outa ml {{ rload }}
{% if lload > 0 %}
Lload ml mi {{ lload }}
{% else %}
Rlshort ml mi 1e-6
{% endif %}
Vil mi outb 0
.ic v(ya)={{ vdd / 2 }} v(yb)={{ vdd / 2 }} v(na)={{ vdd / 2 }} v(nb)={{ vdd / 2 }}
.save v(outa) v(outb) v(ml) v(sa) v(sb) i(vil)
.control
set wr_singlescale
tran {{ tstep }} {{ tstop }} {{ tstart }} {{ tmax }} uic
let vd = v(outa) - v(outb)
let vr = v(outa) - v(ml)
let il = i(vil)
let vsw = v(sa) - v(sb)
wrdata vd.txt vd vr il vsw
let npts = length(vd)
echo "MEAS npts = $&npts"
quit
.endc
.end
