* chimed kit mismatch Monte Carlo: section {{ section }}, seed {{ seed }}, {{ samples }} samples
* Every instance draws its own mismatch (AGAUSS per instance).  A "mult m" resistor/capacitor is
* built as m separate instances in parallel (the subcircuits' mult parameter only scales the
* mismatch term, not the element; see chimed/kit/decks.py).  Printed: value/ref - 1 per instance.
{{ lib }}
.temp 27

{% for r in res %}
vr{{ loop.index0 }} ra{{ loop.index0 }} 0 {{ vres }}
{% set i = loop.index0 %}
{% for k in range(r.mult) %}
xr{{ i }}_{{ k }} ra{{ i }} 0 0 sky130_fd_pr__res_high_po_1p41 l={{ r.l }}
{% endfor %}
{% endfor %}

{% for c in caps %}
vc{{ loop.index0 }} ca{{ loop.index0 }} 0 dc 0 ac 1
{% set i = loop.index0 %}
{% for k in range(c.mult) %}
xc{{ i }}_{{ k }} ca{{ i }} 0 sky130_fd_pr__cap_mim_m3_2 w={{ c.w }} l={{ c.l }}
{% endfor %}
{% endfor %}

.control
set numdgt=10
setseed {{ seed }}
let s = 0
while s < {{ samples }}
  mc_source
  op
{% for r in res %}
  let x = {{ vres }}/abs(i(vr{{ loop.index0 }}))/{{ r.ref }} - 1
  echo "MEAS r_{{ loop.index0 }}_$&s = $&x"
{% endfor %}
  ac lin 1 1e6 1e6
{% for c in caps %}
  let x = abs(imag(i(vc{{ loop.index0 }})))/(2*pi*1e6)/{{ c.ref }} - 1
  echo "MEAS c_{{ loop.index0 }}_$&s = $&x"
{% endfor %}
  let s = s + 1
end
.endc
.end
