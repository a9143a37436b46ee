* bench {{ cell }}: common-mode (CMFB) loop, {{ mode }}, {{ view }} ({{ corner }})
* The integrator's CMFB loop is broken at the gate(s) of its sense device (the CMFB pair's side
* on the averaged outputs, cms): the netlist below is the cell with those gates moved onto the
* extra port cmsg, cmsd being the net that drove them (chimed/benches/cmloop.py break_sense_gate).
* Everything else of the loop stays connected, with its real loading on both sides of the break.
* mode 'ac': two copies at each vcm level, identical but for the probe:
*   v: series voltage source cmsd -> cmsg, AC 1 V        T_v = -v(cmsd)/v(cmsg)
*   i: shunt current source into cmsd, AC 1 A, a 0 V source between cmsd and cmsg carrying the
*      share that flows into the gates                   T_i = i_y/i_x
* T = (T_v·T_i − 1)/(T_v + T_i + 2) (chimed/benches/sys_avg.py middlebrook).
* Cell conditions as the core gives them: inputs at CMI = VDD/2 (bench source), fb tied to out
* through an inductor (DC: the loop's operating point) and AC-grounded through a capacitor (the
* bridge's low impedance), vcm an ideal source (the oscillator's triangle centre in the core, at
* each level of its range), bias current from an ideal source at the bias cell's PTAT value,
* comparator-input load on each output.
* mode 'op': the AC copies' circuit, its operating point only, every node voltage written (the
* AC deck of an R+C-extracted cell is then seeded with them).
* mode 'step' (a deck of its own, the cell unbroken, fb tied to out through 1 ohm: a transient
* with the AC copies' 1 GH / 1 F fails at its first steps): one copy per vcm level; vcm steps by {{ step|eng(3) }} V at {{ t_step|eng(3) }} s; the outputs'
* common mode (v(outa)+v(outb))/2 is written for the overshoot and decay of the CM loop.
* mode 'kick': the voltage-injection copy alone at each level, the same broken circuit as the AC
* deck, in the time domain: its series source steps by {{ kick|default(0)|eng(3) }} V at {{ t_kick|default(0)|eng(3) }} s
* and the outputs' common mode is written (the closed loop's own response: its poles, read by
* tests/test_cmloop.py, are the ones the AC deck's fit of 1/(1+T) reports).  The fb nodes are
* held by buffers of the outputs through a 1e6 s RC: at DC on the outputs, as the AC deck's
* inductors hold them, and fixed over the record as its 1 F capacitors hold them at AC (ngspice's
* transient failed at its first steps with the 1 GH / 1 F pair).
{{ header }}
{{ netlist }}
{% if nodesets %}
* every node at the operating point of this deck's op pass (mode 'op', the same circuit): the
* AC analysis's own operating point starts there (chimed/benches/cmloop.py cell_decks)
{% for ln in nodesets %}
{{ ln }}
{% endfor %}
{% endif %}
Vdd vdd 0 {VDD}
Vcmi cmi 0 {VDD/2}
{% for k, v in levels %}
* ---- vcm level {{ k }}: {{ v|eng(4) }} V
Vcm{{ k }} vcm{{ k }} 0 {{ v }}
{% set copies = ('s',) if mode == 'step' else ('v',) if mode == 'kick' else ('v', 'i') %}
{% for cp in copies %}
Iib{{ cp }}{{ k }} vdd ib{{ cp }}{{ k }} {{ i_bias }}
{% if cp == 's' %}
Vst{{ k }} vcms{{ k }} vcm{{ k }} dc 0 pulse(0 {{ step }} {{ t_step }} 1n 1n 1 2)
{% set vc = 'vcms' ~ k %}
{% else %}
{% set vc = 'vcm' ~ k %}
{% endif %}
{% if mode == 'step' %}
Xi{{ cp }}{{ k }} cmi cmi fa{{ cp }}{{ k }} fb{{ cp }}{{ k }} oa{{ cp }}{{ k }} ob{{ cp }}{{ k }} {{ vc }} ib{{ cp }}{{ k }} vdd 0 integrator
{% else %}
Xi{{ cp }}{{ k }} cmi cmi fa{{ cp }}{{ k }} fb{{ cp }}{{ k }} oa{{ cp }}{{ k }} ob{{ cp }}{{ k }} {{ vc }} ib{{ cp }}{{ k }} vdd 0 sd{{ cp }}{{ k }} sg{{ cp }}{{ k }} tc{{ cp }}{{ k }} {{ broken }}
{% endif %}
{% if mode == 'step' %}
Rfa{{ cp }}{{ k }} oa{{ cp }}{{ k }} fa{{ cp }}{{ k }} 1
Rfb{{ cp }}{{ k }} ob{{ cp }}{{ k }} fb{{ cp }}{{ k }} 1
{% elif mode == 'kick' %}
{% for o in ('a', 'b') %}
Rh{{ o }}{{ cp }}{{ k }} o{{ o }}{{ cp }}{{ k }} h{{ o }}{{ cp }}{{ k }} 1e6
Ch{{ o }}{{ cp }}{{ k }} h{{ o }}{{ cp }}{{ k }} 0 1
Eh{{ o }}{{ cp }}{{ k }} f{{ o }}{{ cp }}{{ k }} 0 h{{ o }}{{ cp }}{{ k }} 0 1
{% endfor %}
{% else %}
Lfa{{ cp }}{{ k }} oa{{ cp }}{{ k }} fa{{ cp }}{{ k }} 1e9
Lfb{{ cp }}{{ k }} ob{{ cp }}{{ k }} fb{{ cp }}{{ k }} 1e9
Cfa{{ cp }}{{ k }} fa{{ cp }}{{ k }} 0 1
Cfb{{ cp }}{{ k }} fb{{ cp }}{{ k }} 0 1
{% endif %}
Cla{{ cp }}{{ k }} oa{{ cp }}{{ k }} 0 {{ c_load }}
Clb{{ cp }}{{ k }} ob{{ cp }}{{ k }} 0 {{ c_load }}
{% endfor %}
* the operating point's first guess: the outputs and the averaged outputs at vcm (the state the
* loop holds; ngspice's own start, all nodes at 0, has settled on a rail in R+C-extracted and
* some schematic variants, or not converged).  A nodeset only seeds the first iteration.
{% if not nodesets %}
.nodeset {% for cp in copies %}v(oa{{ cp }}{{ k }})={{ v }} v(ob{{ cp }}{{ k }})={{ v }} {% if mode != 'step' %}v(sd{{ cp }}{{ k }})={{ v }} {% endif %}{% endfor %}
{% endif %}

{% if mode == 'kick' %}
Vzv{{ k }} sgv{{ k }} sdv{{ k }} dc 0 pwl(0 0 {{ t_kick }} 0 {{ t_kick + 1e-9 }} {{ kick }})
{% elif mode != 'step' %}
Vzv{{ k }} sgv{{ k }} sdv{{ k }} dc 0 ac 1
Vxi{{ k }} sgi{{ k }} sdi{{ k }} dc 0
Izi{{ k }} 0 sdi{{ k }} dc 0 ac 1
{% endif %}
{% endfor %}
* Newton's iteration limit for the operating point 1000 (ngspice's 100), and the AC decks at
* ngspice's default reltol: with reltol 1e-4 or 100 iterations, R+C-extracted variants failed
* gmin and source stepping and took ngspice's transient op, whose fb nodes sat far from the
* outputs: no DC solution, and the sweep around it read a loop gain of the wrong sign.
* itl2 500 (ngspice's 50): the iterations allowed at each gmin (and source) step.  With 50, the
* op pass of the R+C-extracted cell (its wiring shorted) failed gmin and source stepping at
* tt and ss 1.62 V -40 C and took the transient op; with 500 it reached a DC solution at all 45
* corners of earpiece (issue 34).  srcsteps (itl6) 500 alone, or spice3 gmin stepping
* (gminsteps 100), still failed there.
.option itl1=1000 itl2=500
.control
{% if mode in ('step', 'kick') %}
* the 10 mV step's settling is read to ±0.5 mV: a tighter tolerance for the transient
option reltol=1e-4
{% endif %}
set wr_singlescale
set wr_vecnames
{% if mode == 'op' %}
op
print all > op_nodes.txt
{% for k, v in levels %}
let dfb{{ k }} = abs(v(fav{{ k }}) - v(oav{{ k }})) + abs(v(fbv{{ k }}) - v(obv{{ k }}))
echo "MEAS dfb_{{ k }} = $&dfb{{ k }}"
{% endfor %}
{% elif mode == 'kick' %}
tran {{ t_print }} {{ t_kick_stop }} 0 {{ t_max }}
{% for k, v in levels %}
let cm{{ k }} = (v(oav{{ k }}) + v(obv{{ k }})) / 2
{% endfor %}
wrdata cm_kick.txt {% for k, v in levels %}cm{{ k }} {% endfor %}

{% elif mode == 'step' %}
tran {{ t_print }} {{ t_stop }} 0 {{ t_max }}
{% for k, v in levels %}
let cm{{ k }} = (v(oas{{ k }}) + v(obs{{ k }})) / 2
{% endfor %}
wrdata cm_step.txt {% for k, v in levels %}cm{{ k }} {% endfor %}

{% else %}
ac dec {{ ppd }} {{ f_lo }} {{ f_hi }}
{% for k, v in levels %}
let tvn{{ k }}_re = real(-v(sdv{{ k }}))
let tvn{{ k }}_im = imag(-v(sdv{{ k }}))
let tvd{{ k }}_re = real(v(sgv{{ k }}))
let tvd{{ k }}_im = imag(v(sgv{{ k }}))
* i_x: into the gates (forward side) = i(Vxi) flows sgi -> sdi inside the source, so -i(Vxi);
* i_y: into the driving net = 1 - i_x
let tin{{ k }}_re = real(1 + i(vxi{{ k }}))
let tin{{ k }}_im = imag(1 + i(vxi{{ k }}))
let tid{{ k }}_re = real(-i(vxi{{ k }}))
let tid{{ k }}_im = imag(-i(vxi{{ k }}))
{% endfor %}
wrdata cm_ac.txt {% for k, v in levels %}tvn{{ k }}_re tvn{{ k }}_im tvd{{ k }}_re tvd{{ k }}_im tin{{ k }}_re tin{{ k }}_im tid{{ k }}_re tid{{ k }}_im {% endfor %}

* the state the margins assume: the loop closed at its operating point (the outputs' common mode
* at vcm).  The operating point again, after the sweep: it starts from the sweep's own solution
* (run first, on some extracted variants it failed to converge from scratch where the sweep's
* converged)
op
* Both copies feed T (the voltage-injection copy T_v, the current-injection copy T_i): both are
* checked.  vtc: the CMFB tail's node, mt's V_DS (reported; chimed/benches/cmloop.py)
{% for k, v in levels %}
{% for cp in ('v', 'i') %}
let ocm{{ cp }}{{ k }} = (v(oa{{ cp }}{{ k }}) + v(ob{{ cp }}{{ k }})) / 2
echo "MEAS ocm{{ '' if cp == 'v' else 'i' }}_{{ k }} = $&ocm{{ cp }}{{ k }}"
* a DC solution has the fb nodes on the outputs (the inductors are shorts at DC)
let dfb{{ cp }}{{ k }} = abs(v(fa{{ cp }}{{ k }}) - v(oa{{ cp }}{{ k }})) + abs(v(fb{{ cp }}{{ k }}) - v(ob{{ cp }}{{ k }}))
echo "MEAS dfb{{ '' if cp == 'v' else 'i' }}_{{ k }} = $&dfb{{ cp }}{{ k }}"
echo "MEAS vtc{{ '' if cp == 'v' else 'i' }}_{{ k }} = $&v(tc{{ cp }}{{ k }})"
{% endfor %}
{% endfor %}

{% endif %}
echo "MEAS done = 1"
.endc
.end
