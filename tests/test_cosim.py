"""Mixed-signal benches (issue 4): the Verilator-built controller in ngspice (d_cosim) with
transistor-level cells.  Runs both benches at the CI corners and the over-current bench on the
RETRY_EN=0 build (planted fault) at tt, all decks in parallel (~5–10 min on a loaded machine).
The over-current bench runs in its CI form: the controller builds with RAMP_STEP_CYCLES=1
(rtl/Makefile: cosim_ramp1, cosim_noretry_ramp1), the same circuit and fault/retry sequence with a
4× shorter final soft start; the soft-start checks use the build's RAMP_STEP_CYCLES, read from the
-G override of its rule in rtl/Makefile.

The expectations are computed here independently of chimed.benches.cosim: the controller's
timing parameters are read from rtl/chimed_ctrl_fast.v, the trip window and the carrier window
from the spec's numbers by their closed forms, the trim curve from F ∝ (1 + range_lo + step·code)
(chimed/cells/oscillator.py's design equation), and edge counts from the raw waveforms with a
separately written threshold counter.
"""
import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from chimed import spec as spec_mod
from chimed import unmet
from chimed.benches import cosim
from chimed.ngspice import read_table

ROOT = Path(__file__).resolve().parents[1]
FAST_V = (ROOT / "rtl" / "chimed_ctrl_fast.v").read_text()


def vparam(name):
    m = re.search(rf"parameter\s+integer\s+{name}\s*=\s*(\d+)", FAST_V)
    assert m, name
    return int(m.group(1))


OQ, RC, RS = vparam("OC_QUAL"), vparam("RETRY_CYCLES"), vparam("RAMP_STEP_CYCLES")
MAKEFILE = (ROOT / "rtl" / "Makefile").read_text()


def build_param(build, name, default):
    """A parameter of one controller build: its -G override in the build's rule of rtl/Makefile,
    else the wrapper's default."""
    m = re.search(rf"cd \$\(B\)/{build} && \$\(NGSPICE\) -b \$\(call need_vlnggen\)([^>]*)>",
                  MAKEFILE)
    assert m, build
    g = re.search(rf"-G{name}=(\d+)", m.group(1))
    return int(g.group(1)) if g else default


# the over-current bench's CI builds (retry and planted fault): same OC_QUAL and RETRY_CYCLES
OC_BUILDS = ("cosim_ramp1", "cosim_noretry_ramp1")
RS_OC = build_param("cosim_ramp1", "RAMP_STEP_CYCLES", RS)
assert build_param("cosim_noretry_ramp1", "RAMP_STEP_CYCLES", RS) == RS_OC
assert all(build_param(b, n, d) == d for b in OC_BUILDS for n, d in
           (("OC_QUAL", OQ), ("RETRY_CYCLES", RC)))
SPEC = spec_mod.load("earpiece")
T = 1.0 / SPEC.carrier_hz
TOL = 0.1e-6
TT = [c for c in SPEC.ci_corners if c.process == "tt"][0]


@pytest.fixture(scope="module")
def det():
    d = {}
    figs = cosim.run(SPEC, SPEC.ci_corners, neg_corners=[TT], tag="t_", details=d,
                     oc_rs=RS_OC)
    d["figs"] = figs
    return d


def raw(det, name):
    return {k.lower(): np.asarray(v)
            for k, v in read_table(det["res"][name].workdir / "data.txt").items()}


def count_edges(y, level):
    """Rising and falling threshold crossings (written apart from the bench's helper)."""
    above = y > level
    ch = np.diff(above.astype(int))
    return int(np.sum(ch == 1)), int(np.sum(ch == -1))


def test_builds_come_from_the_makefile():
    for retry, rs in ((True, RS), (False, RS), (True, RS_OC), (False, RS_OC)):
        so = cosim.ensure_so(retry, rs)
        assert so.exists() and so.stat().st_size > 10000
        # up to date according to make itself (no rebuild needed)
        p = subprocess.run(["make", "-q", "-C", str(ROOT / "rtl"), f"B={so.parent.parent}",
                            str(so)], capture_output=True)
        assert p.returncode == 0


@pytest.mark.parametrize("corner", SPEC.ci_corners, ids=lambda c: c.name)
def test_oc_bench_passes(det, corner):
    """The over-current bench's figures at this corner through the one gate (chimed.unmet), then
    the raw waveform read apart from the bench's analysis.  Where the short never trips the sense
    (a listed miss: at ss 1.62 V 125 °C the L = 0.18 µm bridge drives only ~0.5 A into the
    bench's 0.5 Ω short, below the trip there), the waveform must show exactly that: one start,
    no trip, the short's current below the trip window's top all along."""
    name = f"t_oc_{corner.name}"
    ev = det["events"][name]
    v = corner.supply
    d = raw(det, name)
    unmet.assert_met([f for f in det["figs"] if f.corner == corner.name], "cell:controller",
                     min_checked=10)
    if not math.isfinite(ev["t_flag1"]):
        assert count_edges(d["v(bridge_en)"], v / 2) == (1, 0)
        assert np.max(d["v(oc)"]) < v / 2
        assert np.max(np.abs(d["i(vsh)"])) < 3.0 * SPEC.supply_max / SPEC.load_ohm
        return
    # edge counts from the raw waveform: 3 starts, 2 trips
    assert count_edges(d["v(bridge_en)"], v / 2) == (3, 2)
    # trip current inside the window 1.2 … 3 × V_DD,max / R_L
    ipk = SPEC.supply_max / SPEC.load_ohm
    assert 1.2 * ipk <= ev["i_trip"] <= 3.0 * ipk, ev["i_trip"]
    # and it is the current that was flowing: the short conducted at least that much
    assert ev["i_short_peak"] > ev["i_trip"]
    # bridge_en falls OC_QUAL+2 clk edges (incl. the first that sees oc) after the flag
    for k in (1, 2):
        dt = ev[f"t_off{k}"] - ev[f"t_edge{k}"]
        assert (OQ + 1) * T - 1e-9 <= dt <= (OQ + 1) * T + TOL, (k, dt)
        # both outputs low (short current collapsed) within 10 % of a period
        assert ev[f"t_pwr_off{k}"] - ev[f"t_off{k}"] <= 0.1 * T
    # retry after RETRY_CYCLES clk cycles, twice
    assert abs(ev["retry1"] - RC * T) <= TOL
    assert abs(ev["retry2"] - RC * T) <= TOL
    # fault counter progression
    assert (ev["fc_before"], ev["fc_after1"], ev["fc_after2"], ev["fc_end"]) == (0, 1, 2, 2)
    # restarts go through the soft start; the last one reaches full gain and stays on
    assert ev["ramp_ok_2"] and ev["ramp_ok_3"]
    assert abs(ev["ramp_time3"] - 15 * RS_OC * T) <= TOL
    assert ev["bridge_end"] and ev["ramp_end"] == 15


def test_retry_disabled_fails_oc_bench(det):
    name = f"t_oc_noretry_{TT.name}"
    ev = det["events"][name]
    d = raw(det, name)
    # latched off after the first fault: one start, one trip, no restart
    assert count_edges(d["v(bridge_en)"], TT.supply / 2) == (1, 1)
    assert math.isnan(ev["retry1"])
    failing = [f for f in det["neg"][TT.name] if f.passed is False]
    assert any("retry interval 1" in f.name for f in failing)
    assert len(failing) >= 3


@pytest.mark.parametrize("corner", SPEC.ci_corners, ids=lambda c: c.name)
def test_trim_bench(det, corner):
    rows = sorted(det["trim"][corner.name], key=lambda r: r["code"])
    codes = [r["code"] for r in rows]
    assert codes == list(range(2 ** SPEC.trim_bits))
    # the controller drove exactly the loaded code (decoy pin change after capture ignored)
    assert all(r["driven"] == r["code"] for r in rows)
    assert all(r["n"] >= 8 for r in rows)
    f = np.array([r["f"] for r in rows])
    # monotonic, each step about spec.trim_step of the mid-range frequency
    assert np.all(np.diff(f) > 0)
    f_mid = 0.5 * (f[3] + f[4])
    steps = np.diff(f) / f_mid
    assert np.all(np.abs(steps / SPEC.trim_step - 1) < 0.5), steps
    # shape: the ramps take 2CΔV/I with I ∝ 1 + range_lo + step·code (design equation) plus a
    # fixed comparator/latch delay: 1/F = a/shape + b, a > 0, 0 <= b < 25 % of the period,
    # residuals < 1 %
    shape = np.array([1 + SPEC.trim_range[0] + SPEC.trim_step * c for c in codes])
    A = np.vstack([1 / shape, np.ones_like(shape)]).T
    (a, b), *_ = np.linalg.lstsq(A, 1 / f, rcond=None)
    assert a > 0 and 0 <= b < 0.25 / SPEC.carrier_hz, (a, b)
    assert np.max(np.abs(A @ [a, b] * f - 1)) < 0.01
    # the code closest to the carrier lands inside F0 (1 ± tol)
    best = int(np.argmin(np.abs(f / SPEC.carrier_hz - 1)))
    assert abs(f[best] / SPEC.carrier_hz - 1) <= SPEC.carrier_tol, f[best]
    assert det["runts"][corner.name] == 0
