* bridge: power devices of both legs (W total in µm, nf fingers)
.subckt bridge_leg {{ leg_pins|join(' ') }}
{{ fet('mp', 'out', 'pg', 'vddp', 'vddp', 'p', w_p, l, nf=nf_p) }}
{{ fet('mn', 'out', 'ng', 'vssp', 'vssp', 'n', w_n, l, nf=nf_n) }}
.ends bridge_leg

.subckt {{ name }} {{ pins|join(' ') }}
Xa pga nga outa vddp vssp bridge_leg
Xb pgb ngb outb vddp vssp bridge_leg
.ends {{ name }}
