* bench {{ cell }}: DC figures of the complete cell ({{ corner }})
* Both legs with fb tied to out (the integrator becomes an inverting amplifier of gain
* -R_fb/R_in at DC), inputs at vcm + vx/2 and vcm - vx/2: supply current, output common mode,
* differential input-referred offset (vx = 0), each leg's R_fb/R_in from KCL at its summing node
* (exact whatever the OTA gain: -(v_out - v_vg)/(v_in - v_vg)), the output swing (DC sweep of
* vx) and the time constant: in -> out is -(R_fb/R_in)/(1 + s R_fb C_int), so
* R_fb·C_int = 1/(2 pi f_3dB).
* Bench elements (ideal): supplies, bias current (bias-cell PTAT law), input sources from vcm.
{{ header }}
{{ netlist }}
Vdd vdd 0 {VDD}
Vbb vbb 0 {VDD}
Iib vbb ibias {{ i_bias }}
{% if not vcm_internal %}
Vcm vcm 0 {VDD/2}
{% endif %}
Xdut ina inb outa outb outa outb vcm ibias vdd 0 {{ cell }}
Vx dx 0 dc 0 ac 1
Bina ina 0 V = v(vcm) + 0.5 * v(dx)
Binb inb 0 V = v(vcm) - 0.5 * v(dx)
Cla outa 0 {{ c_load }}
Clb outb 0 {{ c_load }}
.control
op
let idd = -i(vdd)
let os = (v(outa) - v(outb)) / (1 + {{ ratio }})
let cme = (v(outa) + v(outb)) / 2 - v(vcm)
let vr = v(vcm)
echo "MEAS idd = $&idd"
echo "MEAS vos = $&os"
echo "MEAS cm_err = $&cme"
echo "MEAS vcm = $&vr"
alter Vx dc={{ 2 * dv }}
op
let ra = -(v(outa) - v(xdut.vga)) / (v(ina) - v(xdut.vga))
let rb = -(v(outb) - v(xdut.vgb)) / (v(inb) - v(xdut.vgb))
echo "MEAS ratio_a = $&ra"
echo "MEAS ratio_b = $&rb"
alter Vx dc=0
dc Vx {{ sweep_lo }} {{ sweep_hi }} {{ sweep_step }}
wrdata swing.txt v(outa) v(outb)
ac dec 40 100 1e6
let h = db(v(outa) - v(outb))
meas ac h0 find h at=100
let h3 = h0 - 3.0103
meas ac f3db when h=h3 fall=1
echo "MEAS f3db = $&f3db"
echo "MEAS h0_db = $&h0"
.endc
.end
