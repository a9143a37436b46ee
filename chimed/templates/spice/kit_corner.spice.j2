* chimed kit characterisation: process {{ process }}, {{ temp }} degC (chimed/kit/decks.py)
* scale=1u (set by the model library): W, L in um, W is the TOTAL width, AD in um^2, PD in um.
{{ lib }}
.temp {{ temp }}
.option gmin=1e-15
{% if fets %}
vdd vdd 0 1.8

* --- 1. on-resistance: deep triode, |Vds| = {{ vds_ron }} V, |Vgs| swept over the supply corners
vgr gr 0 {{ vgs[0] }}
egr grp 0 gr 0 -1
{% for d in sw %}
{% if d.dev == "nfet" %}
vr{{ loop.index0 }} rd{{ loop.index0 }} 0 {{ vds_ron }}
xr{{ loop.index0 }} rd{{ loop.index0 }} gr 0 0 sky130_fd_pr__nfet_01v8 w={{ d.w }} l={{ d.l }} nf={{ d.nf }} {{ d.geo }}
{% else %}
vr{{ loop.index0 }} rd{{ loop.index0 }} 0 {{ -vds_ron }}
xr{{ loop.index0 }} rd{{ loop.index0 }} grp 0 0 sky130_fd_pr__pfet_01v8 w={{ d.w }} l={{ d.l }} nf={{ d.nf }} {{ d.geo }}
{% endif %}
{% endfor %}

* --- 2. threshold and current factor: diode-connected devices (|Vds| = |Vgs|), |Vgs| swept
vgt gt 0 0
egt gtp 0 gt 0 -1
{% for d in vt %}
{% if d.dev == "nfet" %}
vt{{ loop.index0 }} gt td{{ loop.index0 }} 0
xt{{ loop.index0 }} td{{ loop.index0 }} td{{ loop.index0 }} 0 0 sky130_fd_pr__nfet_01v8 w={{ d.w }} l={{ d.l }} nf={{ d.nf }} {{ d.geo }}
{% else %}
vt{{ loop.index0 }} gtp td{{ loop.index0 }} 0
xt{{ loop.index0 }} td{{ loop.index0 }} td{{ loop.index0 }} 0 0 sky130_fd_pr__pfet_01v8 w={{ d.w }} l={{ d.l }} nf={{ d.nf }} {{ d.geo }}
{% endif %}
{% endfor %}

* --- 3. gate charge. (a) switch with Miller charge: gate 0 -> 1.8 V swing (ideal source), drain
*        loaded by {{ rload }} ohm to the opposite rail, so the drain swings 1.8 V -> ~0 (nfet) /
*        0 -> ~1.8 V (pfet) during the edge.  (b) plain: drain = source = bulk.
{% for d in sw %}
{% if d.dev == "nfet" %}
vqa{{ loop.index0 }} qag{{ loop.index0 }} 0 pwl(0 0 {{ t0 }} 0 {{ t1 }} 1.8)
rqa{{ loop.index0 }} vdd qad{{ loop.index0 }} {{ rload }}
xqa{{ loop.index0 }} qad{{ loop.index0 }} qag{{ loop.index0 }} 0 0 sky130_fd_pr__nfet_01v8 w={{ d.w }} l={{ d.l }} nf={{ d.nf }} {{ d.geo }}
vqb{{ loop.index0 }} qbg{{ loop.index0 }} 0 pwl(0 0 {{ t0 }} 0 {{ t1 }} 1.8)
xqb{{ loop.index0 }} 0 qbg{{ loop.index0 }} 0 0 sky130_fd_pr__nfet_01v8 w={{ d.w }} l={{ d.l }} nf={{ d.nf }} {{ d.geo }}
{% else %}
vqa{{ loop.index0 }} qag{{ loop.index0 }} 0 pwl(0 1.8 {{ t0 }} 1.8 {{ t1 }} 0)
rqa{{ loop.index0 }} qad{{ loop.index0 }} 0 {{ rload }}
xqa{{ loop.index0 }} qad{{ loop.index0 }} qag{{ loop.index0 }} vdd vdd sky130_fd_pr__pfet_01v8 w={{ d.w }} l={{ d.l }} nf={{ d.nf }} {{ d.geo }}
vqb{{ loop.index0 }} qbg{{ loop.index0 }} 0 pwl(0 1.8 {{ t0 }} 1.8 {{ t1 }} 0)
xqb{{ loop.index0 }} vdd qbg{{ loop.index0 }} vdd vdd sky130_fd_pr__pfet_01v8 w={{ d.w }} l={{ d.l }} nf={{ d.nf }} {{ d.geo }}
{% endif %}
{% endfor %}

* --- 4. drain junction: gate and source at their off rail, drain ramped through 1.8 V; the
*        junction charge is the charge leaving the BULK terminal, the total drain charge also
*        holds the gate-drain overlap/fringe charge.
{% for d in cj %}
{% if d.dev == "nfet" %}
vjd{{ loop.index0 }} jd{{ loop.index0 }} 0 pwl(0 0 {{ t0 }} 0 {{ t1 }} 1.8)
vjb{{ loop.index0 }} jb{{ loop.index0 }} 0 0
xj{{ loop.index0 }} jd{{ loop.index0 }} 0 0 jb{{ loop.index0 }} sky130_fd_pr__nfet_01v8 w={{ d.w }} l={{ d.l }} nf={{ d.nf }} {{ d.geo }}
{% else %}
vjd{{ loop.index0 }} jd{{ loop.index0 }} 0 pwl(0 1.8 {{ t0 }} 1.8 {{ t1 }} 0)
vjb{{ loop.index0 }} jb{{ loop.index0 }} vdd 0
xj{{ loop.index0 }} jd{{ loop.index0 }} vdd vdd jb{{ loop.index0 }} sky130_fd_pr__pfet_01v8 w={{ d.w }} l={{ d.l }} nf={{ d.nf }} {{ d.geo }}
{% endif %}
{% endfor %}

* --- 4b. off-state leakage: the switch devices with the gate at the source rail and the whole
*         supply across them (|Vds| = vleak, swept over the supply corners).  nfet: drain at
*         vleak, gate/source/bulk at 0; pfet: source/bulk/gate at vleak, drain at 0.  The drain
*         current (through a 0 V source) holds subthreshold, junction and gate-induced drain
*         leakage: what an off switch draws from the supply.
vleak lk 0 {{ vgs[0] }}
{% for d in sw %}
{% if d.dev == "nfet" %}
vlk{{ loop.index0 }} lk lkd{{ loop.index0 }} 0
xlk{{ loop.index0 }} lkd{{ loop.index0 }} 0 0 0 sky130_fd_pr__nfet_01v8 w={{ d.w }} l={{ d.l }} nf={{ d.nf }} {{ d.geo }}
{% else %}
vlk{{ loop.index0 }} lkd{{ loop.index0 }} 0 0
xlk{{ loop.index0 }} lkd{{ loop.index0 }} lk lk lk sky130_fd_pr__pfet_01v8 w={{ d.w }} l={{ d.l }} nf={{ d.nf }} {{ d.geo }}
{% endif %}
{% endfor %}
{% endif %}

* --- 5. res_high_po_1p41: R vs L at {{ vres }} V
{% for l in res_l %}
vres{{ loop.index0 }} rr{{ loop.index0 }} 0 {{ vres }}
xres{{ loop.index0 }} rr{{ loop.index0 }} 0 0 sky130_fd_pr__res_high_po_1p41 l={{ l }}
{% endfor %}

* --- 6. cap_mim_m3_2: C from a 1 MHz AC current
{% for c in caps %}
vcap{{ loop.index0 }} cc{{ loop.index0 }} 0 dc 0 ac 1
xcap{{ loop.index0 }} cc{{ loop.index0 }} 0 sky130_fd_pr__cap_mim_m3_2 w={{ c[0] }} l={{ c[1] }}
{% endfor %}

.control
set numdgt=10
{% if fets %}
dc vgr {{ vgs[0] }} {{ vgs[-1] + 1e-6 }} {{ vgs_step }}
let nv = length(v(gr))
if nv <> {{ vgs | length }}
  echo "kit: fatal error on line dc vgr: got $&nv points"
end
{% for d in sw %}
let rw = {{ vds_ron }}/abs(i(vr{{ loop.index0 }}))*{{ d.w }}
{% set i = loop.index0 %}
{% for v in vgs %}
let rx = rw[{{ loop.index0 }}]
echo "MEAS ron_{{ i }}_{{ loop.index0 }} = $&rx"
{% endfor %}
{% endfor %}

dc vleak {{ vgs[0] }} {{ vgs[-1] + 1e-6 }} {{ vgs_step }}
let nv = length(v(lk))
if nv <> {{ vgs | length }}
  echo "kit: fatal error on line dc vleak: got $&nv points"
end
{% for d in sw %}
let lw = abs(i(vlk{{ loop.index0 }}))/{{ d.w }}
{% set i = loop.index0 %}
{% for v in vgs %}
let lx = lw[{{ loop.index0 }}]
echo "MEAS leak_{{ i }}_{{ loop.index0 }} = $&lx"
{% endfor %}
{% endfor %}

dc vgt 0 1.8 {{ vt_step }}
wrdata vt.txt {% for d in vt %}abs(i(vt{{ loop.index0 }})) {% endfor %}

tran {{ tstep }} {{ tstop }}
{% for d in sw %}
meas tran qa{{ loop.index0 }} integ i(vqa{{ loop.index0 }}) from=0 to={{ tstop }}
meas tran qb{{ loop.index0 }} integ i(vqb{{ loop.index0 }}) from=0 to={{ tstop }}
meas tran vda{{ loop.index0 }} find v(qad{{ loop.index0 }}) at={{ tstop }}
echo "MEAS qa_{{ loop.index0 }} = $&qa{{ loop.index0 }}"
echo "MEAS qb_{{ loop.index0 }} = $&qb{{ loop.index0 }}"
echo "MEAS vda_{{ loop.index0 }} = $&vda{{ loop.index0 }}"
{% endfor %}
{% for d in cj %}
meas tran qjb{{ loop.index0 }} integ i(vjb{{ loop.index0 }}) from=0 to={{ tstop }}
meas tran qjd{{ loop.index0 }} integ i(vjd{{ loop.index0 }}) from=0 to={{ tstop }}
echo "MEAS qjb_{{ loop.index0 }} = $&qjb{{ loop.index0 }}"
echo "MEAS qjd_{{ loop.index0 }} = $&qjd{{ loop.index0 }}"
{% endfor %}
{% endif %}

op
{% for l in res_l %}
let rx = {{ vres }}/abs(i(vres{{ loop.index0 }}))
echo "MEAS res_{{ loop.index0 }} = $&rx"
{% endfor %}

ac lin 1 1e6 1e6
{% for c in caps %}
let cx = abs(imag(i(vcap{{ loop.index0 }})))/(2*pi*1e6)
echo "MEAS cap_{{ loop.index0 }} = $&cx"
{% endfor %}
.endc
.end
