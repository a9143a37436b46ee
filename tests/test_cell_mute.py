"""Mute attenuator: the short form passes; the measured attenuation per code agrees with a
separately written calculation of the two-stage loaded network (kit sheet and head resistance,
segment geometry, nominal gate resistance, R_in load, solved by nodal analysis); the code
logic (tree selects, bypass, shunt) is right for every code and mute state; a shorted ladder
resistor fails the code-error limit."""
import math

import numpy as np
import pytest

from chimed import unmet
from chimed import kit, spec
from chimed.benches import mute_bench
from chimed.cells import check_no_ideal
from chimed.cells.mute import R_ON_W, Mute


@pytest.fixture(scope="module")
def s():
    return spec.load("earpiece")


def _ladder_r(segs, r_sheet, r_end):
    """Segment resistances, cm first: (l, parallel count, series count) each."""
    return [n_s * (r_sheet * l / 1.41 + r_end) / n_p for l, n_p, n_s in segs]


def network_atten_db(params, r_sheet, r_end):
    """Independent: nodal analysis of one side (ladder A from the input, its tap through the
    two stage A gates into ladder B, ladder B's tap through two gates into R_load at a virtual
    ground), for the taps each code selects; code 15 the bypass gate alone."""
    ra = _ladder_r(params["segments_a"], r_sheet, r_end)
    rb = _ladder_r(params["segments_b"], r_sheet, r_end)
    r_ga, r_gb = 2 * R_ON_W / params["w_a"], 2 * R_ON_W / params["w_b"]
    rl = params["r_load"]
    out = {15: -20 * math.log10(rl / (rl + R_ON_W / params["w_by"]))}
    for code in range(1, 15):
        i, j = 3 - (code >> 2), 3 - (code & 3)      # taps counted from the top
        # nodes: A ladder nodes 0 (cm) … 4 (input, fixed at 1 V), B ladder nodes 0 … 4
        # unknowns: A1..A3, B1..B4 (B4 = ladder B's top)
        n = 7
        g = np.zeros((n, n))
        rhs = np.zeros(n)

        def idx(st, k):
            return None if k == 0 or (st == "a" and k == 4) else (k - 1 if st == "a" else 2 + k)

        def add(st1, k1, st2, k2, r):
            a, b = idx(st1, k1), idx(st2, k2)
            v1 = 1.0 if (st1 == "a" and k1 == 4) else 0.0
            v2 = 1.0 if (st2 == "a" and k2 == 4) else 0.0
            for p, q, vq in ((a, b, v2), (b, a, v1)):
                if p is None:
                    continue
                g[p, p] += 1 / r
                if q is not None:
                    g[p, q] -= 1 / r
                else:
                    rhs[p] += vq / r

        for k in range(4):
            add("a", k, "a", k + 1, ra[k])
            add("b", k, "b", k + 1, rb[k])
        add("a", 4 - i, "b", 4, r_ga)
        # ladder B's tap 4 - j into R_load + gates to ground (virtual ground at cm = 0)
        kb = 4 - j
        g[idx("b", kb), idx("b", kb)] += 1 / (r_gb + rl)
        v = np.linalg.solve(g, rhs)
        i_out = v[idx("b", kb)] / (r_gb + rl)
        out[code] = -20 * math.log10(i_out * rl)
    return out


def test_netlist(s):
    m = Mute(s)
    text = m.netlist()
    check_no_ideal(text, "mute")
    p = m.params
    n_res = 2 * sum(n_p * n_s for st in ("segments_a", "segments_b") for _, n_p, n_s in p[st])
    assert text.count("sky130_fd_pr__res_high_po_1p41 l=") == n_res
    lines = [ln for ln in text.splitlines() if ln.startswith("X")]
    n_fet = sum(1 for ln in lines if "fet_01v8" in ln)
    # the point: far fewer devices than the 264 FETs + 52 resistors of the decoder design
    assert n_fet <= 120 and n_res <= 32, (n_fet, n_res)


def test_shared_wells(s):
    """body_mode shared: per side one p-well body and one n-well body for all gates, each set
    by a cross-coupled pair between the side's input and cm (min for the p-well, max for the
    n-well): 4 well nets, no per-gate body switch."""
    from chimed.signoff import rowlayout as rl
    sub = rl.parse_subckt(Mute(s).netlist(), "mute")
    d = sub.devices
    bodies = {x.nets[3] for x in d.values() if x.kind in "np"} - {"vss", "vdd"}
    assert bodies == {"bnp", "bnn", "bpp", "bpn"}
    for side in "pn":
        assert d[f"sna{side}"].nets == [f"bn{side}", "cm", f"in{side}", f"bn{side}"]
        assert d[f"snb{side}"].nets == [f"bn{side}", f"in{side}", "cm", f"bn{side}"]
        assert d[f"spa{side}"].nets == [f"bp{side}", "cm", f"in{side}", f"bp{side}"]
        assert d[f"spb{side}"].nets == [f"bp{side}", f"in{side}", "cm", f"bp{side}"]
        tgs = [x for n, x in d.items() if n.startswith((f"tn{side}_", f"tp{side}_"))]
        # 6 + 6 tree gates, bypass and shunt, each an nfet and a pfet
        assert len(tgs) == 28 and {x.nets[3] for x in tgs} == {f"bn{side}", f"bp{side}"}


def _logic(d, code, mute):
    """Switch-level evaluation of the rendered code logic: every logic FET as a switch, each
    gate output from its pull-up / pull-down networks (iterated until stable)."""
    v = {"vdd": 1, "vss": 0, "mute": mute}
    for i in range(4):
        v[f"ramp{i}"] = (code >> i) & 1
    logic = [x for n, x in d.items() if x.kind in "np" and x.nets[3] in ("vss", "vdd")]
    outs = {x.nets[0] for x in logic} | {x.nets[2] for x in logic}
    outs -= {"vdd", "vss"}
    for _ in range(20):
        for o in outs:
            for rail, val in (("vdd", 1), ("vss", 0)):
                # a conducting path from o to the rail through on devices
                seen, todo = {o}, [o]
                while todo:
                    a = todo.pop()
                    for x in logic:
                        on = v.get(x.nets[1]) == (1 if x.kind == "n" else 0)
                        if not on:
                            continue
                        for p, q in ((x.nets[0], x.nets[2]), (x.nets[2], x.nets[0])):
                            if p == a and q not in seen:
                                seen.add(q)
                                todo.append(q)
                if rail in seen:
                    v[o] = val
    return v


def test_code_logic(s):
    """For every code and mute state: exactly the intended gates conduct — the stage A tree
    selects tap 3 − (RAMP3 RAMP2), the stage B tree tap 3 − (RAMP1 RAMP0) with its output
    level on only when not muted, code ≠ 0 and not the bypass; the bypass only at code 15 and
    mute = 0; the shunt exactly when muted or at code 0; every gate pair complementary."""
    from chimed.signoff import rowlayout as rl
    d = rl.parse_subckt(Mute(s).netlist(), "mute").devices
    for mute in (0, 1):
        for code in range(16):
            v = _logic(d, code, mute)

            def on(name):
                n, p = d[f"tnp_{name}"], d[f"tpp_{name}"]
                gn, gp = v[n.nets[1]], v[p.nets[1]]
                assert gn == 1 - gp, (name, code, mute)      # complementary drive
                return gn == 1

            hi, lo = code >> 2, code & 3
            muted = mute == 1 or code == 0
            assert on("a0") == bool(hi & 1) and on("a1") == (not hi & 1)
            assert on("a2") == bool(hi & 1) and on("a3") == (not hi & 1)
            assert on("ah") == bool(hi & 2) and on("al") == (not hi & 2)
            assert on("b0") == bool(lo & 1) and on("b1") == (not lo & 1)
            assert on("by") == (code == 15 and mute == 0), (code, mute)
            assert on("sh") == muted, (code, mute)
            assert on("bh") == (bool(lo & 2) and not muted and code != 15), (code, mute)
            assert on("bl") == ((not lo & 2) and not muted), (code, mute)


@pytest.fixture(scope="module")
def short_form(s):
    return mute_bench.run(s, tag="t_")


def test_short_form_passes(short_form):
    unmet.assert_met(short_form, "cell:mute", min_checked=10)


def test_attenuation_matches_network(short_form, s):
    k = kit.characterize()
    c = s.ci_corners[0]
    p = Mute(s).params
    want = network_atten_db(p, k.res_sheet(c.process, c.temperature),
                            k.res_end(c.process, c.temperature))
    # the module's closed form agrees with the nodal analysis
    design = Mute(s).design_gains()
    for code in range(1, 16):
        assert -20 * math.log10(design[code]) == pytest.approx(want[code], abs=1e-6), code
    for code in range(1, 16):
        got = next(f for f in short_form if f.name == f"attenuation code {code}"
                   and f.corner == c.name).value
        assert got == pytest.approx(want[code], abs=0.1), code


def test_input_load_matches_the_ladders(short_form, s):
    """The source's load at full gain, simulated (INP's current at code 15), against the
    ladders' closed form (Mute.input_shunt, the averaged model's r_lad) beside R_in through the
    bypass: within 3 % at every CI corner (sheet resistance moves both alike)."""
    m = Mute(s)
    k = kit.characterize()
    for c in s.ci_corners:
        scale = k.res_sheet(c.process, c.temperature) / m.params["r_sheet"]
        want_shunt = m.input_shunt() * scale
        r_path = m.params["r_load"] + R_ON_W / m.params["w_by"]
        want = 1 / (1 / want_shunt + 1 / r_path)
        got = next(f for f in short_form if f.name == "input resistance per side at code 15"
                   and f.corner == c.name).value
        assert got == pytest.approx(want, rel=0.03), c.name


def test_shorted_resistor_fails(s):
    cell = Mute(s, shorted=["a2"])
    c = s.ci_corners[0]
    figs = mute_bench.run(s, [c], cell=cell, tag="t_short_")
    f = next(f for f in figs if f.name == "largest code error (codes 1–15)")
    assert f.passed is False, f.value
