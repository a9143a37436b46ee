* bench {{ cell }}: loop gains and input-referred noise ({{ corner }})
* Built from the cell's own sub-circuits.  In every copy fb is tied to out through an inductor
* (DC operating point: an inverting amplifier of gain -R_fb/R_in) and AC-grounded through a
* capacitor, as the bridge leg's low-impedance output is for the OTA; the inputs sit at vcm.
* Copy 1 - differential loop: broken at both OTA inputs (gates: no loading error); the summing
*   nodes reach the gates through Lbrk (DC only), +-1/2 V AC reaches the gates through Cinj.
*   A = -(v(outa)-v(outb))/(v(gia)-v(gib)) is the OTA gain with the networks as its load,
*   T = -(v(vga)-v(vgb))/(v(gia)-v(gib)) the integrator's loop gain.
* (The common-mode loop has a bench of its own, with a probe that keeps the loop's loading:
* chimed/benches/cmloop.py.)
* Copy 3 - unbroken, differential noise source at the inputs: noise at outa-outb referred to it.
* Bench elements (ideal): supplies, bias current (bias-cell PTAT law at this temperature),
* input buffers copying vcm, the break/DC-bias L and C, the comparator-input loads Cl.
{{ header }}
{{ netlist }}
Vdd vdd 0 {VDD}
Vbb vbb 0 {VDD}
Iib vbb nb {{ i_bias }}
Xbias nb 0 {{ cell }}_bias
{% if vcm_internal %}
Xref vcm vdd 0 {{ cell }}_ref
{% else %}
Vcm vcm 0 {VDD/2}
{% endif %}
Ecm cm 0 vcm 0 1
* copy 1
Xota1 gia gib outa1 outb1 cmc1 nb vdd 0 {{ cell }}_ota
Xcmfb1 outa1 outb1 vcm cmc1 nb vdd 0 {{ cell }}_cmfb
Xneta1 cm fba1 vga1 outa1 0 {{ cell }}_net
Xnetb1 cm fbb1 vgb1 outb1 0 {{ cell }}_net
Lbrka vga1 gia 1e9
Lbrkb vgb1 gib 1e9
Cinja gia inja 1
Cinjb gib injb 1
Vinja inja 0 dc 0 ac 0.5
Vinjb injb 0 dc 0 ac 0.5 180
Lfba1 outa1 fba1 1e9
Lfbb1 outb1 fbb1 1e9
Cfba1 fba1 0 1
Cfbb1 fbb1 0 1
Cla1 outa1 0 {{ c_load }}
Clb1 outb1 0 {{ c_load }}
* copy 3
Vn dn 0 dc 0 ac 0
Bina ina3 0 V = v(cm) + 0.5 * v(dn)
Binb inb3 0 V = v(cm) - 0.5 * v(dn)
Xota3 vga3 vgb3 outa3 outb3 cmc3 nb vdd 0 {{ cell }}_ota
Xcmfb3 outa3 outb3 vcm cmc3 nb vdd 0 {{ cell }}_cmfb
Xneta3 ina3 fba3 vga3 outa3 0 {{ cell }}_net
Xnetb3 inb3 fbb3 vgb3 outb3 0 {{ cell }}_net
Lfba3 outa3 fba3 1e9
Lfbb3 outb3 fbb3 1e9
Cfba3 fba3 0 1
Cfbb3 fbb3 0 1
Cla3 outa3 0 {{ c_load }}
Clb3 outb3 0 {{ c_load }}
.control
op
let vo = (v(outa1) + v(outb1)) / 2
let vr = v(vcm)
echo "MEAS vout_cm = $&vo"
echo "MEAS vcm = $&vr"
ac dec {{ ppd }} 1 1e9
let a = -(v(outa1) - v(outb1)) / (v(gia) - v(gib))
let t = -(v(vga1) - v(vgb1)) / (v(gia) - v(gib))
let adb = db(a)
let tdb = db(t)
let aph = 180/pi*cph(a)
let tph = 180/pi*cph(t)
meas ac a_dc find adb at=1
meas ac gbw when adb=0 fall=1
meas ac fc when tdb=0 fall=1
meas ac ph_c find tph when tdb=0 fall=1
echo "MEAS a_dc_db = $&a_dc"
echo "MEAS gbw = $&gbw"
echo "MEAS fc = $&fc"
echo "MEAS ph_c = $&ph_c"
wrdata bode.txt adb aph tdb tph
noise v(outa3, outb3) Vn dec 20 {{ f_lo }} {{ f_hi }}
setplot noise2
let vnin = inoise_total
echo "MEAS vn_in = $&vnin"
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
