* A one-pole loop with a loaded break point, probed as chimed/templates/spice/bench_int_cm.spice.j2
* probes the integrator's CMFB loop (tests/test_cmloop.py).  Written for the test, not taken from
* elsewhere.
*   forward: node g (the "gates" side) -> VCVS of gain -A -> R_s -> node d (the "driving" side)
*   loop closes d -> g; g is loaded by R_L || C_L (a finite load: voltage injection alone errs)
* Return ratio at the break, by hand: T = A·Z_L/(R_s + Z_L), Z_L = R_L/(1 + s·R_L·C_L).
* Two copies: v (series source sg -> sd, AC 1 V) and i (shunt AC 1 A into sd, 0 V source sg -> sd).
Ev ev 0 sgv 0 -10
Rsv ev sdv 10k
Vzv sgv sdv dc 0 ac 1
RLv sgv 0 100k
CLv sgv 0 1n
Ei ei 0 sgi 0 -10
Rsi ei sdi 10k
Vxi sgi sdi dc 0
Izi 0 sdi dc 0 ac 1
RLi sgi 0 100k
CLi sgi 0 1n
.control
set wr_singlescale
set wr_vecnames
ac dec 10 10 1e7
let tvn_re = real(-v(sdv))
let tvn_im = imag(-v(sdv))
let tvd_re = real(v(sgv))
let tvd_im = imag(v(sgv))
let tin_re = real(1 + i(vxi))
let tin_im = imag(1 + i(vxi))
let tid_re = real(-i(vxi))
let tid_im = imag(-i(vxi))
wrdata probe.txt tvn_re tvn_im tvd_re tvd_im tin_re tin_im tid_re tid_im
.endc
.end
