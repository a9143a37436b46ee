* system bench (averaged model, AC): {{ title }} — corner {{ corner }}
* avgcore = the core's bias, mute (code 15) and fully differential integrator at transistor level,
* with the PWM comparators + bridge legs replaced by their average (bench elements):
*   leg x = V(vddp)·clamp((V(int_x) − VL)/(VH − VL), 0, 1) behind R_on per leg,
* VL = {{ vl|eng(5) }} V, VH = {{ vh|eng(5) }} V (the triangle's measured extremes at this corner, idle
* bench), R_on = {{ r_on }} ohm; comparator delay and dead time are not modelled (≈ 1° at the UGF).
{% if cm_probe %}
* CM probe (chimed/benches/cmloop.py avgcore_deck): the integrator is {{ broken }}, the cell with the
* gates of its CMFB sense device ms1 moved onto the port sg (sd: the net that drove them), so the
* CMFB loop runs through the averaged bridge and R_fb as in the core: the bridge's common mode
* follows (inta + intb)/2 with gain V(vddp)/(VH − VL) and returns through R_fb to the summing nodes.
{% endif %}
{{ header }}
{{ bias }}
{{ mute }}
{{ integ }}
.subckt avgcore vdd vddp inp inn cmi oa ob fa fb vcm{{ " sd sg" if cm_probe else "" }}
* bias: the integrator's source output; the other outputs into ideal terminations (bench)
Xbias vdd 0 {% for o in bias_n %}xn_{{ o }} {% endfor %}{% for o in bias_p %}{{ 'ibi' if o == 'int' else 'xp_' ~ o }} {% endfor %}bias
{% for o in bias_n %}
Vxn_{{ o }} xn_{{ o }} 0 0.9
{% endfor %}
{% for o in bias_p if o != 'int' %}
Vxp_{{ o }} xp_{{ o }} 0 0.55
{% endfor %}
Vrmp vr1 0 {VDD}
Xmute inp inn mp mn cmi vr1 vr1 vr1 vr1 0 vdd 0 mute
{% if cm_probe %}
Xint mn mp fa fb inta intb vcm ibi vdd 0 sd sg cmtail {{ broken }}
{% else %}
Xint mn mp fa fb inta intb vcm ibi vdd 0 integrator
{% endif %}
Bla sa 0 V = V(vddp) * min(max((V(inta) - {{ vl }}) / {{ vh - vl }}, 0), 1)
Blb sb 0 V = V(vddp) * min(max((V(intb) - {{ vl }}) / {{ vh - vl }}, 0), 1)
Rona sa oa {{ r_on }}
Ronb sb ob {{ r_on }}
.ends avgcore
Vdd vdd 0 DC {VDD} AC {{ ac_supply }}
Vddp vddp 0 DC {VDD} AC {{ ac_supply }}
Vcmi cmi 0 {VDD/2}
{% if vcm_internal %}
* vcm: the integrator's internal VDD/2 (its reference output, per copy)
{% else %}
Vvcm vcm 0 {{ vcm }}
{% endif %}
{% for cp in copies %}
* ---- copy {{ cp.name }}: {{ cp.desc }}
{% set vc = ('vcm_' ~ cp.name) if vcm_internal else 'vcm' %}
{% if cp.kind in ('cmv', 'cmi') %}
Xc{{ cp.name }} vdd vddp cmi cmi cmi oa{{ cp.name }} ob{{ cp.name }} oa{{ cp.name }} ob{{ cp.name }} {{ vc }} sd{{ cp.name }} sg{{ cp.name }} avgcore
{% if cp.kind == 'cmv' %}
Vzv{{ cp.name }} sg{{ cp.name }} sd{{ cp.name }} dc 0 ac 1
{% else %}
Vxi{{ cp.name }} sg{{ cp.name }} sd{{ cp.name }} dc 0
Izi{{ cp.name }} 0 sd{{ cp.name }} dc 0 ac 1
{% endif %}
{% elif cp.kind == 'vinj' %}
Xc{{ cp.name }} vdd vddp cmi cmi cmi oa{{ cp.name }} ob{{ cp.name }} fa{{ cp.name }} fb{{ cp.name }} {{ vc }} avgcore
Vza{{ cp.name }} fa{{ cp.name }} oa{{ cp.name }} DC 0 AC 0.5
Vzb{{ cp.name }} fb{{ cp.name }} ob{{ cp.name }} DC 0 AC 0.5 180
{% elif cp.kind == 'iinj' %}
Xc{{ cp.name }} vdd vddp cmi cmi cmi oa{{ cp.name }} ob{{ cp.name }} fa{{ cp.name }} fb{{ cp.name }} {{ vc }} avgcore
Vsxa{{ cp.name }} pa{{ cp.name }} fa{{ cp.name }} 0
Vsya{{ cp.name }} pa{{ cp.name }} oa{{ cp.name }} 0
Vsxb{{ cp.name }} pb{{ cp.name }} fb{{ cp.name }} 0
Vsyb{{ cp.name }} pb{{ cp.name }} ob{{ cp.name }} 0
Iza{{ cp.name }} 0 pa{{ cp.name }} DC 0 AC 0.5
Izb{{ cp.name }} 0 pb{{ cp.name }} DC 0 AC 0.5 180
{% else %}
{% if cp.input %}
Vip{{ cp.name }} ip{{ cp.name }} cmi DC 0 AC 0.5
Vin{{ cp.name }} in{{ cp.name }} cmi DC 0 AC 0.5 180
{% if cp.r_in_extra %}
Rinx{{ cp.name }} ip{{ cp.name }} ipx{{ cp.name }} {{ cp.r_in_extra }}
{% endif %}
{% set ip = ('ipx' if cp.r_in_extra else 'ip') ~ cp.name %}
Xc{{ cp.name }} vdd vddp {{ ip }} in{{ cp.name }} cmi oa{{ cp.name }} ob{{ cp.name }} oa{{ cp.name }} ob{{ cp.name }} {{ vc }} avgcore
{% else %}
{% if cp.r_in_extra %}
* planted input-resistor mismatch (bench element): {{ cp.r_in_extra }} ohm in series with INP
Rinx{{ cp.name }} cmi ipx{{ cp.name }} {{ cp.r_in_extra }}
{% set ip = 'ipx' ~ cp.name %}
{% else %}
{% set ip = 'cmi' %}
{% endif %}
Xc{{ cp.name }} vdd vddp {{ ip }} cmi cmi oa{{ cp.name }} ob{{ cp.name }} oa{{ cp.name }} ob{{ cp.name }} {{ vc }} avgcore
{% endif %}
{% endif %}
{% if cp.load == 'filter' %}
Lfa{{ cp.name }} oa{{ cp.name }} la{{ cp.name }} {{ l_f }}
Lfb{{ cp.name }} ob{{ cp.name }} lb{{ cp.name }} {{ l_f }}
Cfa{{ cp.name }} la{{ cp.name }} 0 {{ c_f }}
Cfb{{ cp.name }} lb{{ cp.name }} 0 {{ c_f }}
Rl{{ cp.name }} la{{ cp.name }} lb{{ cp.name }} {{ r_load }}
{% else %}
Rl{{ cp.name }} oa{{ cp.name }} lm{{ cp.name }} {{ r_load }}
Ll{{ cp.name }} lm{{ cp.name }} ob{{ cp.name }} {{ l_load }}
{% endif %}
{% if vcm_internal %}
* (vcm node of this copy is the integrator's own reference)
{% endif %}
{% endfor %}
{% if nodesets %}
* every node at the operating point of this deck's op pass (the same circuit with the extracted
* integrator's wiring shorted; chimed/benches/cmloop.py seed_nodesets)
{% for ln in nodesets %}
{{ ln }}
{% endfor %}
{% endif %}
{% if gminsteps0 %}
* operating point: straight to source stepping (.option gminsteps=0).  ngspice's dynamic and true
* gmin stepping fail on this deck before source stepping finds the operating point; skipping
* them gives the same operating point (loop gain, gain, filter identical) at ~1/4 of the CPU.
.option gminsteps=0
{% endif %}
.control
option reltol={{ reltol }}
set wr_singlescale
set wr_vecnames
{% if mc %}
setseed {{ seed }}
{% endif %}
{% for i in range(samples) %}
{% if mc %}
mc_source
{% endif %}
{% for f in spot %}
ac lin 1 {{ f }} {{ f }}
{% for name, expr in spot_meas %}
let m_ = {{ expr }}
echo "MEAS {{ name }}_{{ f|int }}_{{ i }} = $&m_"
{% endfor %}
destroy all
{% endfor %}
{% endfor %}
{% if op_only %}
op
print all > op_nodes.txt
{% endif %}
{% if sweep %}
ac dec {{ ppd }} {{ f_lo }} {{ f_hi }}
{% for name, expr in sweep_lets %}
let {{ name }} = {{ expr }}
{% endfor %}
wrdata sweep.txt {{ sweep_lets|map(attribute=0)|join(' ') }}
{% endif %}
{% if op_meas %}
* the state the figures assume, read at the operating point.  After the sweep the circuit is reset
* first: ngspice's second operating point in one session starts elsewhere than its first, and at
* ss 1.80 V -40 °C it failed gmin and source stepping and fell back to a transient op (measured;
* after reset it converges as the sweep's did, by source stepping, to the same solution)
{% if not op_only %}
reset
op
{% endif %}
{% for name, expr in op_meas %}
let m_ = {{ expr }}
echo "MEAS {{ name }} = $&m_"
{% endfor %}
{% endif %}
echo "MEAS done = 1"
.endc
.end
