* tests/test_kit.py: off-state leakage, {{ process }} {{ temp }} degC, an operating point of single
* devices written separately from chimed/templates/spice/kit_corner.spice.j2: twice the width
* (W = 200 um in nf = 40 fingers of 5 um, drain on the 20 shared strips of 0.33 um), one device
* per supply, op instead of a dc sweep.
{{ lib }}
.temp {{ temp }}
* pfet, L = {{ lp }}: source, gate, n-well at {{ vp }} V, drain through a 0 V source to ground
vsp sp 0 {{ vp }}
vdp dp 0 0
xp dp sp sp sp sky130_fd_pr__pfet_01v8 w=200 l={{ lp }} nf=40 ad=33 pd=213.2 as=34.45 ps=223.78
* nfet, L = {{ ln }}: drain at {{ vn }} V through a 0 V source, gate, source, bulk at 0
vsn sn 0 {{ vn }}
vdn sn dn 0
xn dn 0 0 0 sky130_fd_pr__nfet_01v8 w=200 l={{ ln }} nf=40 ad=33 pd=213.2 as=34.45 ps=223.78
.control
op
let ip = abs(i(vdp))/200
let in = abs(i(vdn))/200
echo "MEAS ip = $&ip"
echo "MEAS in = $&in"
.endc
.end
