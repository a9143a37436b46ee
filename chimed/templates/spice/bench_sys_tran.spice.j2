* system bench (switching transient): {{ title }} — corner {{ corner }}
* The core {{ core_name }} at transistor level; bench elements (ideal): supplies, input sources,
* load, {{ 'the co-simulated controller (d_cosim) and its bridges' if cosim else 'ideal sources holding the controller outputs in RUN (bridge_en=1, ramp=15, mute=0, trim=' ~ trim ~ ', dt=' ~ dt ~ ')' }}.
{{ header }}
{{ core }}
* ---- supplies: one source per core supply pin (same value; measured apart){% if ripple_amp %}, ripple {{ ripple_amp }} V at {{ ripple_f }} Hz on all{% endif %}

{% for s in ('vdd', 'vddo', 'vddd', 'vddp') %}
{% if ripple_amp %}
V{{ s }} {{ s }}_r 0 PWL({{ (vdd_ramp or [0, 0, t_ramp, '{VDD}'])|join(' ') }})
Vr{{ s }} {{ s }} {{ s }}_r SIN(0 {{ ripple_amp }} {{ ripple_f }} 0 0 {{ ripple_phase }})
{% else %}
V{{ s }} {{ s }} 0 PWL({{ (vdd_ramp or [0, 0, t_ramp, '{VDD}'])|join(' ') }})
{% endif %}
{% endfor %}
* ---- input: INP/INN = CMI ± s(t)/2, s(t) = {{ sig_desc }} (differential, V)
Vcmi cmi 0 {{ '{VDD/2}' if not vdd_ramp else 'PWL(' ~ cmi_ramp|join(' ') ~ ')' }}
Vamp amp 0 PWL({{ amp_pwl|join(' ') }})
{% if r_in_extra %}
* planted input-resistor mismatch (bench element): {{ r_in_extra }} ohm in series with INP
Binp inps 0 V = v(cmi) + 0.5 * ({{ sig }})
Rinx inps inp {{ r_in_extra }}
{% else %}
Binp inp 0 V = v(cmi) + 0.5 * ({{ sig }})
{% endif %}
Binn inn 0 V = v(cmi) - 0.5 * ({{ sig }})
* ---- the core
Xcore vdd vddo vddd vddp 0 inp inn cmi outa outb en ben mute ramp3 ramp2 ramp1 ramp0 trim2 trim1 trim0 dt1 dt0 clk oc {{ core_name }}
* ---- load (bench): {{ load_desc }}
{% if load == 'speaker' %}
Rload outa lm {{ r_load }}
Lload lm li {{ l_load }}
Vil li outb 0
{% elif load == 'filter' %}
* BTL LC filter, one {{ l_f }} H in series with each output, {{ c_f }} F from each filter node to
* ground (and the load {{ r_load }} ohm between the filter nodes)
Lfa outa fa {{ l_f }}
Lfb outb fb {{ l_f }}
Cfa fa 0 {{ c_f }}
Cfb fb 0 {{ c_f }}
Rload fa li {{ r_load }}
Vil li fb 0
{% endif %}
{% if cosim %}
* ---- controller: rtl/chimed_ctrl_fast.v (Verilator, d_cosim) with adc/dac bridges at the supply
Vrst rst_n 0 PWL({{ rst_pwl|join(' ') }})
Ven en 0 PWL({{ en_pwl|join(' ') }})
Vti2 trim_in2 0 {{ '{VDD}' if trim // 4 % 2 else 0 }}
Vti1 trim_in1 0 {{ '{VDD}' if trim // 2 % 2 else 0 }}
Vti0 trim_in0 0 {{ '{VDD}' if trim % 2 else 0 }}
Vdi1 dt_in1 0 {{ '{VDD}' if dt // 2 else 0 }}
Vdi0 dt_in0 0 {{ '{VDD}' if dt % 2 else 0 }}
Vcs scs_n 0 {VDD}
Vsdi sdi 0 0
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
+    [trim2 trim1 trim0 dt1 dt0 ben mute ramp3 ramp2 ramp1 ramp0 fault fc3 fc2 fc1 fc0] d2a
{% else %}
* ---- controller outputs held by ideal sources (RUN state)
Ven en 0 {VDD}
Vben ben 0 {VDD}
Vmute mute 0 0
{% for k in (3, 2, 1, 0) %}
Vramp{{ k }} ramp{{ k }} 0 {VDD}
{% endfor %}
{% for k in (2, 1, 0) %}
Vtrim{{ k }} trim{{ k }} 0 {{ '{VDD}' if trim // (2 ** k) % 2 else 0 }}
{% endfor %}
Vdt1 dt1 0 {{ '{VDD}' if dt // 2 else 0 }}
Vdt0 dt0 0 {{ '{VDD}' if dt % 2 else 0 }}
{% endif %}
{% if klu %}
* KLU instead of the default SPARSE 1.3 solver (measured at tt, same load, side by side:
* THD-6k segment 1056 -> 669 s CPU, pop 1501 -> 946 s; THD within 2.2 %, gain 0.02 %, pop
* peak and energy 0.03 %).  The idle deck uses it too: it sets the records' carrier period.
{% endif %}
{{ option }}
.control
set wr_singlescale
set wr_vecnames
save {{ saves|join(' ') }}
* tolerances inside .control (a .option reltol line in the netlist did not take effect here:
* identical iteration counts for 1e-3 and 1e-2)
option reltol={{ reltol }} abstol={{ abstol }} vntol={{ vntol }} trtol={{ trtol }}
{% if cost_from %}
* cost measurement: pause at {{ cost_from }} s, ngspice's statistics there and at the end
stop when time > {{ cost_from }}
{% endif %}
tran {{ tstep }} {{ tstop }} {{ tstart }} {{ tmax }} uic
{% if cost_from %}
* (cpu.sh, written beside the deck by chimed/benches/simcost.py: this process's CPU seconds;
* ngspice's own analysis times are wall-clock times)
shell sh cpu.sh start
echo "COST mark = start"
rusage all
delete all
resume
shell sh cpu.sh end
echo "COST mark = end"
rusage all
{% endif %}
{% for name, expr in lets %}
let {{ name }} = {{ expr }}
{% endfor %}
wrdata data.txt {{ data|join(' ') }}
let npts = length(time)
echo "MEAS npts = $&npts"
echo "MEAS done = 1"
.endc
.end
