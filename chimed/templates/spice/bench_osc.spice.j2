* bench: oscillator — {{ title }}
{{ header }}
{{ bias }}
{{ osc }}
* supplies: the bias cell and the oscillator on separate sources (the oscillator's is measured)
Vdd vdd 0 PWL(0 0 {{ t_ramp }} {VDD})
Vddo vddo 0 PWL(0 0 {{ t_ramp }} {VDD})
* bias cell: ibn_osc feeds the oscillator; the other outputs into ideal terminations
Xb vdd 0 ib xn1 xn2 xn3 xp1 xp2 bias
Vxn1 xn1 0 0.9
Vxn2 xn2 0 0.9
Vxn3 xn3 0 0.9
Vxp1 xp1 0 0.55
Vxp2 xp2 0 0.55
Xo vddo 0 ib t2 t1 t0 tri clk oscillator
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
* loads (bench elements): the PWM comparators' gates on tri, the controller's input on clk
Ctri tri 0 {{ c_tri }}
Cclk clk 0 {{ c_clk }}
.option method=gear reltol={{ reltol }}
.control
set wr_singlescale
set wr_vecnames
save v(tri) v(clk) i(Vddo)
{% if mc %}
setseed {{ seed }}
{% endif %}
{% for run in runs %}
{% if mc and run.draw %}
mc_source
{% endif %}
{% if not run.skip %}
alter vt2 dc = {{ run.v[2] }}
alter vt1 dc = {{ run.v[1] }}
alter vt0 dc = {{ run.v[0] }}
tran {{ step }} {{ run.tstop }} 0 {{ run.maxstep }} uic
wrdata {{ run.file }} v(tri) v(clk) i(Vddo)
destroy all
{% endif %}
{% endfor %}
.endc
.end
