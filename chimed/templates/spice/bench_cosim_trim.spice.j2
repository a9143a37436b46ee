* bench: mixed-signal trim — {{ title }} — corner {{ corner }}
* bias cell + oscillator (transistor level) clock the controller chimed_ctrl_fast (d_cosim); the
* controller's trim outputs drive the oscillator's trim pins.  Codes {{ codes|join(', ') }} loaded
* through trim_in during one reset pulse each; after each release the pins change to a decoy
* code that the controller must ignore.
{{ header }}
{{ bias }}
{{ osc }}
* supplies (ideal, bench): bias cell and oscillator on separate sources, as in the oscillator bench
Vdd vdd 0 PWL(0 0 {{ t_ramp }} {VDD})
Vddo vddo 0 PWL(0 0 {{ t_ramp }} {VDD})
Xb vdd 0 ib xn1 xn2 xn3 xp1 xp2 bias
Vxn1 xn1 0 0.9
Vxn2 xn2 0 0.9
Vxn3 xn3 0 0.9
Vxp1 xp1 0 0.55
Vxp2 xp2 0 0.55
Xo vddo 0 ib trim2 trim1 trim0 tri clk oscillator
Ctri tri 0 {{ c_tri }}
Cclk clk 0 {{ c_clk }}
* controller pins (bench sources)
Vrst rst_n 0 PWL({{ pwl_rst }})
Vti2 trim_in2 0 PWL({{ pwl_t2 }})
Vti1 trim_in1 0 PWL({{ pwl_t1 }})
Vti0 trim_in0 0 PWL({{ pwl_t0 }})
Ven en 0 0
Vdi1 dt_in1 0 0
Vdi0 dt_in0 0 {VDD}
Vcs scs_n 0 {VDD}
Vsdi sdi 0 0
Voc oc 0 0
.model a2d adc_bridge(in_low={{ 0.3 * vdd }} in_high={{ 0.7 * vdd }} rise_delay=1n fall_delay=1n)
.model d2a dac_bridge(out_low=0 out_high={VDD} out_undef={VDD/2} input_load=1f t_rise=1n t_fall=1n)
.model ctrl d_cosim(simulation="{{ so }}" delay=10n)
AIN [clk rst_n en trim_in2 trim_in1 trim_in0 dt_in1 dt_in0 scs_n sdi oc]
+   [d_clk d_rst_n d_en d_trim_in2 d_trim_in1 d_trim_in0 d_dt_in1 d_dt_in0 d_scs_n d_sdi d_oc] a2d
ADUT [d_clk d_rst_n d_en d_trim_in2 d_trim_in1 d_trim_in0 d_dt_in1 d_dt_in0 d_scs_n d_sdi d_oc]
+    [d_trim2 d_trim1 d_trim0 d_dt1 d_dt0 d_bridge_en d_mute d_ramp3 d_ramp2 d_ramp1 d_ramp0
+     d_fault d_fc3 d_fc2 d_fc1 d_fc0] ctrl
AOUT [d_trim2 d_trim1 d_trim0 d_dt1 d_dt0 d_bridge_en d_mute d_ramp3 d_ramp2 d_ramp1 d_ramp0
+     d_fault d_fc3 d_fc2 d_fc1 d_fc0]
+    [trim2 trim1 trim0 dt1 dt0 bridge_en mute ramp3 ramp2 ramp1 ramp0 fault fc3 fc2 fc1 fc0] d2a
.option method=gear reltol=1e-3
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(rst_n) v(trim2) v(trim1) v(trim0) v(trim_in2) v(trim_in1) v(trim_in0) i(Vddo)
tran {{ step }} {{ t_stop }} 0 {{ maxstep }} uic
wrdata data.txt v(clk) v(rst_n) v(trim2) v(trim1) v(trim0) v(trim_in2) v(trim_in1) v(trim_in0) i(Vddo)
echo "MEAS done = 1"
.endc
.end
