"""chimed.signoff.pex.restore_coupling: the R+C netlist's capacitances replaced by the C netlist's.

Magic's extresist adds each coupling capacitance between two nets to both nets as a capacitance
to the substrate, and ext2spice still writes the couplings between named nets (Magic issue #550);
restore_coupling keeps the R+C netlist's resistors and devices and takes every capacitance from
the C extraction of the same layout.  The cases are written here (tests/cases would hold them if
they grew): a two-net layout whose R+C netlist shows exactly that defect.
"""
from __future__ import annotations

import pytest

from chimed.signoff import pex

# C extraction: a and b couple by 10 fF; a has 4 fF and b 6 fF to the substrate (vss); the
# unlabelled net n1# couples 2 fF to a and has 1 fF to vss
C_NET = """* C extraction
.subckt top a b vss
X0 a n1# vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
C0 a b 10f
C1 a vss 4f
C2 b vss 6f
C3 n1# a 2f
C4 n1# vss 1f
.ends
"""
# R+C extraction of the same: a in two fragments (a.t0 near the device, a.n1 along the wire,
# 3:1 of a's capacitance), the couplings added to both nets as capacitance to vss and the named
# coupling a-b written as well
RC_NET = """* R+C extraction
.subckt top a b vss
X0 a.t0 n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
R0 a.t0 a.n1 12.5
R1 a.n1 a 3.1
C0 a b 10f
C1 a.t0 vss 12f
C2 a.n1 vss 4f
C3 b vss 16f
C4 n1 vss 3f
.ends
"""


def _caps(text):
    return sorted((min(a, b), max(a, b), round(v * 1e15, 6))
                  for a, b, v in pex._cap_lines(text))


def test_couplings_come_back_and_nothing_is_counted_twice():
    out = pex.restore_coupling(RC_NET, C_NET, "vss")
    caps = _caps(out)
    # a's 4 fF to vss spread 12:4 over its fragments, b's and n1's whole
    assert ("a.t0", "vss", 3.0) in caps and ("a.n1", "vss", 1.0) in caps
    assert ("b", "vss", 6.0) in caps and ("n1", "vss", 1.0) in caps
    # the couplings once each, at the largest fragment of each net
    assert ("a.t0", "b", 10.0) in caps and ("a.t0", "n1", 2.0) in caps
    assert len(caps) == 6
    # totals per net equal the C extraction's; the R+C netlist had a's and b's coupling twice
    tot = lambda t, n: sum(v for a, b, v in pex._cap_lines(t) if n in (pex._base(a),
                                                                      pex._base(b)))
    for n, want in (("a", 16e-15), ("b", 16e-15), ("n1", 3e-15)):
        assert tot(out, n) == pytest.approx(want)
        assert tot(C_NET, n) == pytest.approx(want)
    assert tot(RC_NET, "a") == pytest.approx(26e-15)
    # resistors and devices untouched, the capacitors before .ends
    assert "R0 a.t0 a.n1 12.5" in out and "X0 a.t0 n1 vss vss" in out
    assert out.strip().splitlines()[-1] == ".ends"


def test_a_net_missing_from_the_rc_netlist_is_an_error():
    c = C_NET.replace("C4 n1# vss 1f", "C4 n1# vss 1f\nC5 stray# vss 1f")
    with pytest.raises(ValueError, match="stray"):
        pex.restore_coupling(RC_NET, c, "vss")


def test_garbled_capacitor_line_is_an_error():
    with pytest.raises(ValueError, match="not read"):
        pex.restore_coupling(RC_NET, C_NET.replace("C2 b vss 6f", "C2 b vss six"), "vss")


def test_no_capacitance_or_none_to_the_substrate_is_an_error():
    empty = "\n".join(ln for ln in C_NET.splitlines() if not ln.startswith("C"))
    with pytest.raises(ValueError, match="no capacitance"):
        pex.restore_coupling(RC_NET, empty, "vss")
    with pytest.raises(ValueError, match="substrate net 'gnd'"):
        pex.restore_coupling(RC_NET, C_NET, "gnd")


def test_substrate_net_from_the_ext_file():
    assert pex.substrate_net('tech sky130A\nsubstrate "vss" 0 0 1 2 m3 0 0\n') == "vss"
    with pytest.raises(ValueError, match="no substrate line"):
        pex.substrate_net("tech sky130A\nnode \"a\" 1 2\n")
