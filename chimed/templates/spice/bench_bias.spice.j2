* bench: bias cell — corner {{ corner }}
{{ header }}
{{ cell }}
Vdd vdd 0 {VDD}
* loads: each sink pin held one pfet V_SG (0.85 V) below vdd, each source pin at one nfet
* V_GS (0.55 V) — the diodes the consumers terminate them in (bench elements)
{% for o in outs_n %}
Eln_{{ o }} ln_{{ o }} 0 vol='V(vdd)-0.85'
Vmn_{{ o }} ln_{{ o }} ibn_{{ o }} 0
{% endfor %}
{% for o in outs_p %}
Vmp_{{ o }} ibp_{{ o }} 0 0.55
{% endfor %}
Xb vdd 0 {% for o in outs_n %}ibn_{{ o }} {% endfor %}{% for o in outs_p %}ibp_{{ o }} {% endfor %}bias
* start-up supplies (separate copies of the cell, same corner)
Vfast vddf 0 PWL(0 0 {{ t_fast }} {VDD})
Vslow vdds 0 PWL(0 0 {{ t_slow }} {VDD})
Efn vfn 0 vol='max(V(vddf)-0.85, 0)'
Vmf vfn pf 0
Esn vsn 0 vol='max(V(vdds)-0.85, 0)'
Vms vsn ps 0
Xf vddf 0 pf {% for i in range(outs_n|length - 1) %}xf{{ i }} {% endfor %}{% for o in outs_p %}0 {% endfor %}bias
Xs vdds 0 ps {% for i in range(outs_n|length - 1) %}xs{{ i }} {% endfor %}{% for o in outs_p %}0 {% endfor %}bias
{% for i in range(outs_n|length - 1) %}
Vxf{{ i }} xf{{ i }} 0 0.9
Vxs{{ i }} xs{{ i }} 0 0.9
{% endfor %}
.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
op
echo "MEAS idd = $&i(Vdd)"
{% for o in outs_n %}
echo "MEAS in_{{ o }} = $&i(Vmn_{{ o }})"
{% endfor %}
{% for o in outs_p %}
echo "MEAS ip_{{ o }} = $&i(Vmp_{{ o }})"
{% endfor %}
echo "MEAS v_st = $&v(xb.st)"
dc Vdd {{ vmin }} {{ vmax }} 0.01
wrdata dc.txt i(Vmn_osc) i(Vdd) {% for o in outs_p %}i(Vmp_{{ o }}) {% endfor %}

destroy all
tran {{ t_fast / 20 }} {{ t_fast_stop }} 0 {{ t_fast / 20 }} uic
wrdata fast.txt v(vddf) i(Vmf)
destroy all
tran {{ t_slow / 200 }} {{ t_slow_stop }} 0 {{ t_slow / 200 }} uic
wrdata slow.txt v(vdds) i(Vms)
.endc
.end
