* bench: bridge on-resistance — corner {{ corner }}
* leg a: input high (its pfet on), leg b: input low (its nfet on), the load between them:
* R_p = (VDD - V(outa))/I, R_n = V(outb)/I with I = (V(outa) - V(outb))/R_load.
{{ header }}
{{ leg }}
Vdt vdt 0 {VDD}
Vdd vdd 0 {VDD}
Vddp vddp 0 {VDD}
Vssp vssp 0 0
Vina ina 0 {VDD}
Vinb inb 0 0
Ven en 0 {VDD}
Vd1 dt1 0 0
Vd0 dt0 0 {VDD}
Xa ina en dt1 dt0 outa pga nga vdt vdd vddp 0 vssp leg
Xb inb en dt1 dt0 outb pgb ngb vdt vdd vddp 0 vssp leg
Rload outa outb {{ r_load }}
.control
op
let iload = (v(outa) - v(outb)) / {{ r_load }}
let ron_p = (v(vddp) - v(outa)) / iload
let ron_n = v(outb) / iload
echo "MEAS iload = $&iload"
echo "MEAS ron_p = $&ron_p"
echo "MEAS ron_n = $&ron_n"
.endc
.end
