* bench {{ cell }}: Monte Carlo (device mismatch, {{ section }}), samples {{ first }}..{{ first + count - 1 }}
* Sample i: setseed {{ seed }}+i, mc_source (redraws every mismatch parameter), then the operating
* points of bench_int_dc: differential offset with both inputs at vcm, then each leg's resistor
* ratio from KCL at its summing node with the inputs at vcm +- {{ dv }} V.
{{ header }}
{{ netlist }}
Vdd vdd 0 {VDD}
Vbb vbb 0 {VDD}
Iib vbb ibias {{ i_bias }}
{% if not vcm_internal %}
Vcm vcm 0 {VDD/2}
{% endif %}
Xdut ina inb outa outb outa outb vcm ibias vdd 0 {{ cell }}
Vx dx 0 dc 0
Bina ina 0 V = v(vcm) + 0.5 * v(dx)
Binb inb 0 V = v(vcm) - 0.5 * v(dx)
.control
{% for i in range(first, first + count) %}
setseed {{ seed + i }}
mc_source
alter Vx dc=0
op
let os = (v(outa) - v(outb)) / (1 + {{ ratio }})
let idd = -i(vdd)
let vr = v(vcm) / {{ vdd }}
echo "MEAS vos_{{ i }} = $&os"
echo "MEAS idd_{{ i }} = $&idd"
echo "MEAS vcmratio_{{ i }} = $&vr"
alter Vx dc={{ 2 * dv }}
op
let ra = -(v(outa) - v(xdut.vga)) / (v(ina) - v(xdut.vga))
let rb = -(v(outb) - v(xdut.vgb)) / (v(inb) - v(xdut.vgb))
echo "MEAS ratioa_{{ i }} = $&ra"
echo "MEAS ratiob_{{ i }} = $&rb"
{% endfor %}
.endc
.end
