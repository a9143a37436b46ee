* chimed_ctrl d_cosim smoke bench (Verilator build of rtl/chimed_ctrl_fast.v)
* Run from the directory holding chimed_ctrl_fast.so (make -C rtl cosim-check does this):
*   ngspice -b <path>/rtl/cosim_smoke.cir
* Parameters of the build: RAMP_STEP_CYCLES=4 OC_QUAL=3 RETRY_CYCLES=20 (RETRY_EN=1, or 0
* for the latch-off variant, which must make this check FAIL).
* Prints "COSIM_CHECK PASS" or "COSIM_CHECK FAIL" and exits 0 / 1.

.param vdd=1.8 tck=4u
VDD vdd 0 {vdd}
* clock 250 kHz, reset released at 10 us, enable at 20 us
VCLK clk 0 PULSE(0 {vdd} 2u 10n 10n {tck/2-10n} {tck})
VRST rst_n 0 PWL(0 0 10u 0 10.01u {vdd})
VEN en 0 PWL(0 0 20u 0 20.01u {vdd})
* over-current: a 1.5-cycle glitch at 300 us (must not trip), then 40 us at 400 us
VOC oc 0 PWL(0 0 300u 0 300.01u {vdd} 306u {vdd} 306.01u 0 400u 0 400.01u {vdd} 440u {vdd} 440.01u 0)
* pins: trim_in=5, dt_in=2, serial idle
VT2 trim_in2 0 {vdd}
VT1 trim_in1 0 0
VT0 trim_in0 0 {vdd}
VD1 dt_in1 0 {vdd}
VD0 dt_in0 0 0
VCS scs_n 0 {vdd}
VSDI sdi 0 0

.model a2d adc_bridge(in_low=0.54 in_high=1.26 rise_delay=1n fall_delay=10n)
.model d2a dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=1n t_fall=1n)
.model ctrl d_cosim(simulation="./chimed_ctrl_fast.so" delay=10n)

* --- d_cosim instance: inputs then outputs, in Verilog declaration order, buses MSB first ---
AIN [clk rst_n en trim_in2 trim_in1 trim_in0 dt_in1 dt_in0 scs_n sdi oc]
+   [d_clk d_rst_n d_en d_trim_in2 d_trim_in1 d_trim_in0 d_dt_in1 d_dt_in0 d_scs_n d_sdi d_oc] a2d
ADUT [d_clk d_rst_n d_en d_trim_in2 d_trim_in1 d_trim_in0 d_dt_in1 d_dt_in0 d_scs_n d_sdi d_oc]
+    [d_trim2 d_trim1 d_trim0 d_dt1 d_dt0 d_bridge_en d_mute d_ramp3 d_ramp2 d_ramp1 d_ramp0
+     d_fault d_fc3 d_fc2 d_fc1 d_fc0] ctrl
AOUT [d_trim2 d_trim1 d_trim0 d_dt1 d_dt0 d_bridge_en d_mute d_ramp3 d_ramp2 d_ramp1 d_ramp0
+     d_fault d_fc3 d_fc2 d_fc1 d_fc0]
+    [trim2 trim1 trim0 dt1 dt0 bridge_en mute ramp3 ramp2 ramp1 ramp0 fault fc3 fc2 fc1 fc0] d2a

.control
set noaskquit
save clk oc bridge_en mute fault ramp3 ramp0 trim2 trim1 trim0 dt1 dt0 fc0
tran 100n 600u
let ok = 1
* failed measurements leave these defaults, which fail the checks below
let t_on1 = -1
let t_unm = -1
let br_390 = -1
let t_off = -1
let t_on2 = -1
let tr_50 = -1
let tr1_50 = 9
let dt_50 = -1
meas tran t_on1  when v(bridge_en)=0.9 rise=1
meas tran t_unm  when v(mute)=0.9 fall=1
meas tran br_390 find v(bridge_en) at=390u
meas tran t_off  when v(bridge_en)=0.9 fall=1
meas tran t_on2  when v(bridge_en)=0.9 rise=2
meas tran tr_50  find v(trim2) at=50u
meas tran tr1_50 find v(trim1) at=50u
meas tran dt_50  find v(dt1) at=50u
* (tck = 4 us: 60 cycles = 240 us, 20 cycles = 80 us)
* start: bridge on ~3 cycles after en, unmuted 15 steps x 4 cycles later
if ( t_on1 < 20u ) | ( t_on1 > 36u )
  echo CHECK_FAIL start time $&t_on1
  let ok = 0
end
let ramp_t = t_unm - t_on1
if ( abs(ramp_t - 240u) > 0.1u )
  echo CHECK_FAIL ramp duration $&ramp_t
  let ok = 0
end
if br_390 < 0.9
  echo CHECK_FAIL glitch tripped the bridge
  let ok = 0
end
* qualification: 2 sync + 3 qualify cycles after 400 us, +/- 1 cycle
if ( t_off < 407u ) | ( t_off > 425u )
  echo CHECK_FAIL shutdown time $&t_off
  let ok = 0
end
let t_retry = t_on2 - t_off
if ( abs(t_retry - 80u) > 0.1u )
  echo CHECK_FAIL retry interval $&t_retry
  let ok = 0
end
if ( tr_50 < 0.9 ) | ( tr1_50 > 0.9 ) | ( dt_50 < 0.9 )
  echo CHECK_FAIL trim/dt pin load
  let ok = 0
end
echo t_on1=$&t_on1 t_unmute=$&t_unm t_off=$&t_off t_on2=$&t_on2 t_retry=$&t_retry
if ok = 1
  echo COSIM_CHECK PASS
  quit 0
else
  echo COSIM_CHECK FAIL
  quit 1
end
.endc
.end
