* leg: dead time + pfet/nfet tapered drivers + power devices (composite of the cells below)
{% for s in subckts %}
{{ s }}
{% endfor %}
.subckt {{ name }} {{ pins|join(' ') }}
Xdt in en dt1 dt0 gpi gni vdt vss deadtime
Xdp gpi pg vdd vss drv_p
Xdn gni ng vdd vss drv_n
Xpw pg ng out vddp vssp bridge_leg
.ends {{ name }}
