* bench: mixed-signal over-current / retry — {{ title }} — corner {{ corner }}
* H-bridge (2 x leg: dead-time cell + pfet/nfet tapered drivers + power devices), an ocsense cell
* on each leg's power nfet, and the controller chimed_ctrl_fast (Verilator build, d_cosim).
{{ header }}
{{ leg }}
{{ ocsense }}
* ---- supplies and bench sources (ideal, bench elements) ----
Vdd vdd 0 {VDD}
* controller clock (ideal here; the trim bench uses the transistor-level oscillator)
Vclk clk 0 pulse(0 {VDD} {{ t_clk0 }} {{ t_e }} {{ t_e }} {{ period / 2 - t_e }} {{ period }})
* PWM source at the carrier, legs in antiphase (a = in, b = not in): full V_DD across the load at
* all times.  Leg a is LOW (its nfet on) for +-T/4 around each clk rising edge, where the
* controller samples oc (as in BD modulation: clk rises at the triangle top, both outputs low)
Vina ina 0 pulse(0 {VDD} {{ t_clk0 + period / 4 }} {{ t_e }} {{ t_e }} {{ period / 2 - t_e }} {{ period }})
Vinb inb 0 pulse({VDD} 0 {{ t_clk0 + period / 4 }} {{ t_e }} {{ t_e }} {{ period / 2 - t_e }} {{ period }})
Vrst rst_n 0 pwl(0 0 {{ t_rst }} 0 {{ t_rst + 10e-9 }} {VDD})
Ven en 0 pwl(0 0 {{ t_en }} 0 {{ t_en + 10e-9 }} {VDD})
Vti2 trim_in2 0 {{ '{VDD}' if trim_code // 4 % 2 else 0 }}
Vti1 trim_in1 0 {{ '{VDD}' if trim_code // 2 % 2 else 0 }}
Vti0 trim_in0 0 {{ '{VDD}' if trim_code % 2 else 0 }}
Vdi1 dt_in1 0 {{ '{VDD}' if dt_code // 2 else 0 }}
Vdi0 dt_in0 0 {{ '{VDD}' if dt_code % 2 else 0 }}
Vcs scs_n 0 {VDD}
Vsdi sdi 0 0
* ---- the bridge: en and the dead-time code come from the controller ----
Xa ina bridge_en dt1 dt0 outa pga nga vdd vdd vdd 0 0 leg
Xb inb bridge_en dt1 dt0 outb pgb ngb vdd vdd vdd 0 0 leg
* load (bench): {{ r_load }} ohm + {{ l_load }} H between the outputs
Rload outa lm {{ r_load }}
Lload lm outb {{ l_load }}
* short across the load (bench): a conductance V(gsh) [S] between the outputs, ramped in from
* t_short over t_sramp (so the trip level is crossed slowly), removed at t_remove
Vgsh gsh 0 pwl(0 0 {{ t_short }} 0 {{ t_short + t_sramp }} {{ g_short }} {{ t_remove }} {{ g_short }} {{ t_remove + 1e-6 }} 0)
Vsh outa sha 0
Bsh sha outb I = V(sha,outb) * V(gsh)
* ---- over-current sense on each leg's power nfet; I_B ideal (bench) ----
Xoca outa nga oca ibna vdd 0 ocsense
Xocb outb ngb ocb ibnb vdd 0 ocsense
Iba ibna 0 {{ i_b }}
Ibb ibnb 0 {{ i_b }}
* ---- controller (d_cosim) with its bridges; the two flags ORed (top-level OR, bench gate) ----
.model a2d adc_bridge(in_low={{ 0.3 * vdd }} in_high={{ 0.7 * vdd }} rise_delay=1n fall_delay=1n)
.model d2a dac_bridge(out_low=0 out_high={VDD} out_undef={VDD/2} input_load=1f t_rise=1n t_fall=1n)
.model dor d_or(rise_delay=1n fall_delay=1n)
.model ctrl d_cosim(simulation="{{ so }}" delay=10n)
AOC [oca ocb] [d_oca d_ocb] a2d
AOR [d_oca d_ocb] d_oc dor
AIN [clk rst_n en trim_in2 trim_in1 trim_in0 dt_in1 dt_in0 scs_n sdi]
+   [d_clk d_rst_n d_en d_trim_in2 d_trim_in1 d_trim_in0 d_dt_in1 d_dt_in0 d_scs_n d_sdi] a2d
ADUT [d_clk d_rst_n d_en d_trim_in2 d_trim_in1 d_trim_in0 d_dt_in1 d_dt_in0 d_scs_n d_sdi d_oc]
+    [d_trim2 d_trim1 d_trim0 d_dt1 d_dt0 d_bridge_en d_mute d_ramp3 d_ramp2 d_ramp1 d_ramp0
+     d_fault d_fc3 d_fc2 d_fc1 d_fc0] ctrl
AOUT [d_trim2 d_trim1 d_trim0 d_dt1 d_dt0 d_bridge_en d_mute d_ramp3 d_ramp2 d_ramp1 d_ramp0
+     d_fault d_fc3 d_fc2 d_fc1 d_fc0 d_oc]
+    [trim2 trim1 trim0 dt1 dt0 bridge_en mute ramp3 ramp2 ramp1 ramp0 fault fc3 fc2 fc1 fc0 oc] d2a
.option method=gear reltol=1e-3
.control
set wr_singlescale
set wr_vecnames
save {{ saves|join(' ') }}
tran {{ step }} {{ t_stop }} 0 {{ maxstep }}
wrdata data.txt {{ saves|join(' ') }}
echo "MEAS done = 1"
.endc
.end
