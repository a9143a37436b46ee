"""Planted-fault runner (chimed.signoff.faults): every fault that needs no system state is run
here and must be caught by its intended check; the system-level faults (rfb_open, cap_short)
run in tests/test_system.py on the same trim/idle state as the system benches.  The
runner itself must fail when a fault slips through (a 'fault' that changes nothing)."""
import pytest

from chimed import spec as spec_mod
from chimed.signoff import faults

SPEC = spec_mod.load("earpiece")
LOCAL = [n for n, f in faults.FAULTS.items() if not f.system]
SYSTEM = [n for n, f in faults.FAULTS.items() if f.system]


def test_every_issue_fault_is_registered():
    named = {"nfet_halved", "cap_short", "rfb_open", "spacing_m1", "dt_zero_rtl", "ring_gap",
             "missize", "short", "open", "spacing_li", "res_ring_gap"}
    assert named <= set(faults.FAULTS)
    assert set(SYSTEM) == {"rfb_open", "cap_short"}


@pytest.mark.parametrize("name", LOCAL)
def test_fault_is_caught(name):
    o = faults.run_one(faults.Context(SPEC), name)
    print(o)
    assert o.caught, o.detail


def test_runner_fails_when_a_fault_slips(monkeypatch, capsys):
    # a "fault" that leaves the bias layout as it is: its DRC check passes, so it slips

    def null(ctx):
        from chimed.cells import bias_layout
        from chimed.paths import build_dir
        r = bias_layout.run(ctx.spec, workdir=build_dir("faults", "null"), steps=("kdrc",))
        return faults._kdrc("m1.2")(r)
    monkeypatch.setattr(faults, "FAULTS", {"null": faults.Fault("null", "nothing", "KLayout m1.2",
                                                               null)})
    assert faults.main([]) == 1
    assert "SLIPPED" in capsys.readouterr().out


def test_controller_probe_reads_the_rtl_code(tmp_path):
    from chimed.paths import ROOT
    good = (ROOT / "rtl" / "chimed_ctrl.v").read_text()
    assert faults.controller_dt(good, 2, tmp_path / "g") == 2
    bad = faults.DT_LINE.sub("assign dt = 2'b00;", good)
    assert faults.controller_dt(bad, 2, tmp_path / "b") == 0
