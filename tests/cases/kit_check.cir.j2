* tests/test_kit.py: independent checks of the kit data, {{ process }} {{ temp }} degC
* (written separately from chimed/templates/spice/kit_*.spice.j2; other sizes, other drives)
{{ lib }}
.temp {{ temp }}
vdd vdd 0 1.8

* long resistors, 1 V across: Ohm's law
vl1 l1 0 1
xl1 l1 0 0 sky130_fd_pr__res_high_po_1p41 l=400
vl2 l2 0 1
xl2 l2 0 0 sky130_fd_pr__res_high_po_1p41 l=150

* on-resistance of a 50 um / 10-finger nfet driven by a 1 mA drain current at Vgs = 1.8 V
ion 0 dn 1m
xon dn vdd 0 0 sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10

* 2 mm nfet switch, gate driven 0 -> 1.8 V in 2 ns, drain pulled to 1.8 V by 500 ohm
vgs2 g2 0 pwl(0 0 1n 0 3n 1.8)
rl2 vdd d2 500
xs2 d2 g2 0 0 sky130_fd_pr__nfet_01v8 w=2000 l=0.15 nf=400

* two junctions differing only in drain area: ad = 16.5 vs 0 (pd = 106.6, W = 100, nf = 20)
vja ja 0 pwl(0 0 1n 0 3n 1.8)
vba ba 0 0
xja ja 0 0 ba sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=16.5 pd=106.6 as=17.95 ps=117.18
vjb jb 0 pwl(0 0 1n 0 3n 1.8)
vbb bb 0 0
xjb jb 0 0 bb sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=0 pd=100 as=17.95 ps=117.18

* diode-connected nfet W = 20 (nf = 4), L = 1, at a fixed gate voltage
vdi di 0 {{ vdiode }}
xdi di di 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4

.control
op
let r1 = 1/abs(i(vl1))
let r2 = 1/abs(i(vl2))
let von = v(dn)
let idi = abs(i(vdi))
echo "MEAS r400 = $&r1"
echo "MEAS r150 = $&r2"
echo "MEAS von = $&von"
echo "MEAS idiode = $&idi"
tran 5p 8n
meas tran qg2 integ i(vgs2) from=0 to=8n
meas tran vd2 find v(d2) at=8n
meas tran qba integ i(vba) from=0 to=8n
meas tran qbb integ i(vbb) from=0 to=8n
echo "MEAS qg2 = $&qg2"
echo "MEAS vd2 = $&vd2"
echo "MEAS qba = $&qba"
echo "MEAS qbb = $&qbb"
.endc
.end
