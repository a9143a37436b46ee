# DELIBERATE TEST BUG (a planted fault, applied by tests/test_cmloop.py to a copy of the drawn
# integrator in the test worker's build folder; never to the sources).
# What it breaks: the compensation of the integrator's CMFB loop.  It deletes the top plates
# (cap2m, GDS 97/44) of the two feed-forward capacitors across the CMFB's averaging resistors
# (Xccma, Xccmb: the CMFB's only capacitors, which put a zero at the averaged node cms) and the
# via4 cuts on them (left alone, they would land on the m4 bottom plates and short cms to the
# outputs).  Magic then extracts no MIM device there; the m4 bottom plates and the m5 strap to
# the top plates stay, as wiring.
# Which check must catch it: the CM loop's phase margin (>= 60 deg, specs/*.yaml
# stability.cm_loop) of the R+C-extracted cell at tt (chimed/benches/cmloop.py).
#
# The two capacitors are found by their drawn size: ccm_w x ccm_w = 17 x 17 um, the only MIMs of
# that size in the cell (C_int units are 29.125 um, the Miller caps Cc 18 um).  If the cell no
# longer holds exactly two such boxes, the script stops with an error: the fault no longer
# applies, and the test that uses it fails.
#
# usage: python integrator_cmfb_caps_removed.py IN.gds OUT.gds
import sys

import klayout.db as db

SIDE_UM = 17.0
CAP2M = (97, 44)
VIA4 = (71, 44)

src, dst = sys.argv[1], sys.argv[2]
ly = db.Layout()
ly.read(src)
top = ly.top_cell()
li = ly.find_layer(*CAP2M)
if li is None:
    sys.exit(f"{src}: no cap2m layer {CAP2M}: the fault does not apply")
side = round(SIDE_UM / ly.dbu)
hits = [sh for sh in top.shapes(li).each()
        if sh.is_box() and sh.box.width() == side and sh.box.height() == side]
if len(hits) != 2:
    sys.exit(f"{src}: {len(hits)} cap2m boxes of {SIDE_UM:g} x {SIDE_UM:g} um, expected 2 (the "
             f"CMFB's feed-forward caps): the fault does not apply")
boxes = [sh.box for sh in hits]
vi = ly.find_layer(*VIA4)
cuts = [] if vi is None else [sh for sh in top.shapes(vi).each()
                              if any(b.contains(sh.bbox().center()) for b in boxes)]
if not cuts:
    sys.exit(f"{src}: no via4 cut on the two caps' top plates: the fault does not apply")
for sh in cuts:
    top.shapes(vi).erase(sh)
for sh in hits:
    top.shapes(li).erase(sh)
ly.write(dst)
print(f"deleted {len(hits)} cap2m boxes of {SIDE_UM:g} um and their {len(cuts)} via4 cuts: {dst}")
