* system bench: trim search (the controller's production-test step) — corner {{ corner }}
* The core's bias cell and oscillator (the same subcircuits as in {{ core_name }}), every trim code
* run in turn (alter of the trim pins); loads as in the core: the two PWM comparators of the core
* (the same subcircuit, biased by the bias cell's cmpa/cmpb outputs) with tri on their inm and the
* idle integrator level (a copy of the triangle's centre) on their inp, so that their input
* capacitance and kick-back load tri as in the core; {{ c_tri }} F of wiring on tri, the
* controller's input on clk ({{ c_clk }} F), the dead-time cells' inputs on the comparator
* outputs ({{ c_pwm }} F).
{{ header }}
{{ bias }}
{{ osc }}
{{ cmp }}
Vdd vdd 0 PWL(0 0 {{ t_ramp }} {VDD})
Vddo vddo 0 PWL(0 0 {{ t_ramp }} {VDD})
Xb vdd 0 {% for o in bias_n %}{{ 'ib' if o == 'osc' else 'xn_' ~ o }} {% endfor %}{% for o in bias_p %}xp_{{ o }} {% endfor %}bias
{% for o in bias_n if o != 'osc' %}
Vxn_{{ o }} xn_{{ o }} 0 0.9
{% endfor %}
{% for o in bias_p if o not in ('cmpa', 'cmpb') %}
Vxp_{{ o }} xp_{{ o }} 0 0.55
{% endfor %}
Xo vddo 0 ib t2 t1 t0 tri clk tcm core_oscillator
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Ctri tri 0 {{ c_tri }}
Eint vint 0 tcm 0 1
Xca vint tri pwa xp_cmpa vdd 0 comparator
Xcb vint tri pwb xp_cmpb vdd 0 comparator
Cpwa pwa 0 {{ c_pwm }}
Cpwb pwb 0 {{ c_pwm }}
Cclk clk 0 {{ c_clk }}
{{ option }}
.control
option reltol={{ reltol }} abstol={{ abstol }} vntol={{ vntol }}
set wr_singlescale
set wr_vecnames
save v(tri) v(clk) v(tcm) i(Vddo)
{% for code in codes %}
alter vt2 dc = {{ vdd if code // 4 % 2 else 0 }}
alter vt1 dc = {{ vdd if code // 2 % 2 else 0 }}
alter vt0 dc = {{ vdd if code % 2 else 0 }}
tran {{ tstep }} {{ tstop }} 0 {{ tmax }} uic
wrdata code{{ code }}.txt v(tri) v(clk) v(tcm) i(Vddo)
destroy all
{% endfor %}
echo "MEAS done = 1"
.endc
.end
