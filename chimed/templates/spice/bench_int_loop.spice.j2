* bench {{ cell }}: loop gains and input-referred noise ({{ corner }})
* Built from the cell's own sub-circuits.  In every copy fb is tied to out through an inductor
* (DC operating point: an inverting amplifier of gain -R_fb/R_in) and AC-grounded through a
* capacitor, as the bridge leg's low-impedance output is for the OTA; the inputs sit at vcm.
* Copy 1 - differential loop: broken at both OTA inputs (gates: no loading error); the summing
*   nodes reach the gates through Lbrk (DC only), +-1/2 V AC reaches the gates through Cinj.
*   A = -(v(outa)-v(outb))/(v(gia)-v(gib)) is the OTA gain with the networks as its load,
*   T = -(v(vga)-v(vgb))/(v(gia)-v(gib)) the integrator's loop gain.
* Copy 2 - common-mode loop: broken between the CMFB's output cmc and the OTA's load gates.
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
* copy 2
Xota2 vga2 vgb2 outa2 outb2 cmcg nb vdd 0 {{ cell }}_ota
Xcmfb2 outa2 outb2 vcm cmcs nb vdd 0 {{ cell }}_cmfb
Xneta2 cm fba2 vga2 outa2 0 {{ cell }}_net
Xnetb2 cm fbb2 vgb2 outb2 0 {{ cell }}_net
Lbrkc cmcs cmcg 1e9
Cinjc cmcg injc 1
Vinjc injc 0 dc 0 ac 1
Lfba2 outa2 fba2 1e9
Lfbb2 outb2 fbb2 1e9
Cfba2 fba2 0 1
Cfbb2 fbb2 0 1
Cla2 outa2 0 {{ c_load }}
Clb2 outb2 0 {{ c_load }}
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
let tc = -v(cmcs) / v(cmcg)
let adb = db(a)
let tdb = db(t)
let tcdb = db(tc)
let aph = 180/pi*cph(a)
let tph = 180/pi*cph(t)
let tcph = 180/pi*cph(tc)
meas ac a_dc find adb at=1
meas ac gbw when adb=0 fall=1
meas ac fc when tdb=0 fall=1
meas ac ph_c find tph when tdb=0 fall=1
meas ac tc_dc find tcdb at=1
meas ac fcm when tcdb=0 fall=1
meas ac ph_cm find tcph when tcdb=0 fall=1
echo "MEAS a_dc_db = $&a_dc"
echo "MEAS gbw = $&gbw"
echo "MEAS fc = $&fc"
echo "MEAS ph_c = $&ph_c"
echo "MEAS tcm_dc_db = $&tc_dc"
echo "MEAS fc_cm = $&fcm"
echo "MEAS ph_cm = $&ph_cm"
wrdata bode.txt adb aph tdb tph tcdb tcph
noise v(outa3, outb3) Vn dec 20 {{ f_lo }} {{ f_hi }}
setplot noise2
let vnin = inoise_total
echo "MEAS vn_in = $&vnin"
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
