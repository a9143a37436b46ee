"""Controller RTL checks (issue 4): RTL sim, gate-level sim, trace compare, equivalence,
d_cosim smoke bench, and negative tests (retry disabled, planted RTL mutations).

Uses rtl/ and this worker's own build folder (chimed.paths.BUILD/rtl: every make here writes
there only, the shared controller builds of build/shared/rtl are not touched).  Each make runs in
one job slot (chimed.cores).  Needs iverilog, yosys, verilator, ngspice and $PDK_ROOT.
"""
import re
from pathlib import Path

import pytest

from chimed import cores
from chimed.paths import build_dir

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
BUILD = build_dir("rtl")
RESULT_RE = re.compile(r"^(\d+) passed, (\d+) failed$", re.M)


def make(*args, hang_after=3600):
    """make -C rtl ARGS (B= this worker's folder unless ARGS name another); (exit code, log)."""
    if not any(a.startswith("B=") for a in args):
        args = (f"B={BUILD}", *args)
    r = cores.run(["make", "-C", str(RTL), *args], ROOT, what=f"make -C rtl {' '.join(args)}",
                  hang_after=hang_after)
    return r.returncode, r.stdout + r.stderr


def tb_result(text):
    m = RESULT_RE.findall(text)
    assert m, "testbench printed no 'N passed, N failed' line:\n" + text[-3000:]
    return int(m[-1][0]), int(m[-1][1])


def test_flow_rtl_gl_compare_equiv_cosim():
    rc, out = make("sim", "synth", "gl", "compare", "equiv", "cosim", "cosim-check")
    assert rc == 0, out[-4000:]
    for log in ("sim_rtl.log", "sim_gl.log"):
        npass, nfail = tb_result((BUILD / log).read_text())
        assert nfail == 0 and npass >= 50, (log, npass, nfail)
    rtl = (BUILD / "trace_rtl.txt").read_text().splitlines()
    gl = (BUILD / "trace_gl.txt").read_text().splitlines()
    assert len(rtl) > 500 and rtl == gl
    assert "Equivalence successfully proven" in (BUILD / "equiv_status.txt").read_text()
    log = (BUILD / "cosim" / "cosim_smoke.log").read_text()
    assert "COSIM_CHECK PASS" in log and "CHECK_FAIL" not in log


def test_retry_disabled_fails_cosim_retry_check():
    rc, out = make("cosim-neg")
    assert rc == 0, out[-4000:]
    log = (BUILD / "cosim_noretry" / "cosim_smoke.log").read_text()
    assert "COSIM_CHECK FAIL" in log and "CHECK_FAIL retry interval" in log


def test_retry_disabled_fails_testbench():
    b = BUILD / "tb_re0"
    rc, out = make("sim", f"B={b}", "RE=0")
    assert rc != 0
    npass, nfail = tb_result((b / "sim_rtl.log").read_text())
    assert nfail > 0
    # and with the latch-off behaviour expected, the same RTL passes
    rc, out = make("sim", f"B={b}", "RE=0", "EXPECT_RE=0")
    assert rc == 0, out[-4000:]


MUTATIONS = {
    # over-current qualified after 1 cycle instead of OC_QUAL
    "oc_qual_1": ("oc_s && (qcnt == Q_LAST)", "oc_s && 1'b1"),
    # soft-start ramp skipped: enable goes straight to full gain
    "ramp_skipped": ("state <= S_RAMP; bridge_en <= 1'b1; mute <= 1'b1;\n                    ramp <= 4'd0;",
                     "state <= S_RUN; bridge_en <= 1'b1; mute <= 1'b0;\n                    ramp <= 4'd15;"),
    # fault counter wraps instead of saturating
    "count_wraps": ("if (fault_count != 4'hf) fault_count <=", "fault_count <="),
}


@pytest.mark.parametrize("name", sorted(MUTATIONS))
def test_planted_mutation_fails_testbench(name):
    old, new = MUTATIONS[name]
    src = (RTL / "chimed_ctrl.v").read_text()
    assert src.count(old) == 1, f"mutation anchor for {name} not found exactly once"
    b = BUILD / f"mut_{name}"
    b.mkdir(parents=True, exist_ok=True)
    mut = b / "chimed_ctrl.v"
    mut.write_text(src.replace(old, new))
    rc, out = make("sim", f"B={b}", f"RTL={mut}")
    assert rc != 0, f"mutation {name} was not caught:\n" + out[-3000:]
    npass, nfail = tb_result((b / "sim_rtl.log").read_text())
    assert nfail > 0, f"mutation {name}: failure was not a check failure:\n" + out[-3000:]
