"""Verilog-A averaged model (chimed/views/vamodel.py): OpenVAF compiles it, ngspice loads it, and
it agrees with the transistor-level circuit at tt — the averaged bench of chimed/benches/sys_avg.py
(transistor-level bias + mute + integrator, averaged modulator) for the closed-loop gain at 1 kHz
(±2 %), PSRR at 1 kHz and 20 Hz with the planted 2 kΩ input mismatch (±3 dB) and the closed-loop
bandwidth (±15 %); the core's two bridge legs at transistor level in the clipped state for the
clipping level at +1.2 FS (±5 %).  Planted faults (a wrong gain, a wrong R_on in the model) make
the validation fail.  One model run is ~0.1 s; the transistor-level decks run once (module
fixture) and the faults reuse their figures."""
import math
import re

import pytest

from chimed import spec as spec_mod
from chimed.core import Core
from chimed.views import vamodel


@pytest.fixture(scope="module")
def s():
    return spec_mod.load("earpiece")


@pytest.fixture(scope="module")
def core(s):
    return Core(s)


@pytest.fixture(scope="module")
def good(s, core):
    """One validation per module (pytest-xdist --dist loadfile gives a module to one worker);
    its parameters come from the committed reports only (vamodel.model_params without a build
    folder), so they do not depend on which tests ran before in this worker."""
    return vamodel.validate(s, core=core)


def _va_params(text):
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r"parameter real (\w+) = ([-+0-9.eE]+);", text)}


def test_committed_view_has_the_design_values(s, core):
    """The committed view's design parameters are the cells' (measured parameters — triangle,
    OTA, R_on, idle currents — may move with newer results; the validation runs on a fresh
    rendering)."""
    p = vamodel.va_path(s.config)
    assert p.exists(), f"{p}: run python -m chimed.views --config {s.config}"
    got = _va_params(p.read_text())
    want = {q.name: q.value for q in vamodel.model_params(s, core)}
    assert set(got) >= set(want)
    for k in ("r_fb_over_r_in", "r_in", "c_int", "r_lad"):
        assert got[k] == pytest.approx(want[k], rel=1e-6), k
    assert f"module {vamodel.module_name(s.config)}(" in p.read_text()
    vamodel.compile_va(p.read_text(), s.config, "committed")


def test_model_agrees_with_transistor_level(s, good):
    m, b = good["model"], good["bench"]
    print(f"\nmodel vs transistor-level ({good['corner']}): gain 1k {m['gain_1k']:.4f} / "
          f"{b['gain_1k']:.4f}; PSRR planted 1k {m['psrr_1k']:.2f} / {b['psrr_1k']:.2f} dB, 20 Hz "
          f"{m['psrr_20']:.2f} / {b['psrr_20']:.2f} dB; clip {m['clip']:.4f} / "
          f"{b['clip_bridge']:.4f} V; bw {m['bw']:.0f} / {b['bw']:.0f} Hz; "
          f"compile {good['compile_s']:.2f} s, wall {good['wall']:.1f} s")
    assert good["errors"] == []


def test_compile_error_is_reported(s):
    with pytest.raises(vamodel.CompileError):
        vamodel.compile_va("module broken(a); endmodule oops\n", s.config, "broken")


def test_model_against_its_closed_forms(s, good):
    m, cf = good["model"], good["closed_form"]
    assert m["gain_20"] == pytest.approx(cf["gain"], rel=2e-3)
    assert m["psrr_20"] == pytest.approx(cf["psrr_planted_db"], abs=0.5)
    assert m["clip"] == pytest.approx(cf["clip"], rel=1e-3)
    assert m["clip_neg"] == pytest.approx(-cf["clip"], rel=1e-3)
    # the deck has two model instances on the same supplies, both idle at zero input
    assert m["isup_idle"] == pytest.approx(2 * cf["idle_total"], rel=1e-3)
    # first-order loop with the integrator's summing node a virtual ground: the loop gain is
    # UGF/f and the closed loop k/(1 + jf/UGF), so its -3 dB frequency is the UGF; the load
    # divider (R_on against the speaker) lowers it by a few per cent — the sign-off's 15 %
    assert m["bw"] == pytest.approx(cf["ugf"], rel=0.15)


@pytest.mark.parametrize("name,factor,what", [
    ("r_fb_over_r_in", 1.05, "closed-loop gain at 1 kHz"),
    ("r_on_p", 3.0, "clipping level"),
])
def test_planted_fault_fails(s, core, good, name, factor, what):
    params = vamodel.model_params(s, core)
    v = next(p.value for p in params if p.name == name)
    bad = vamodel.render_va(s, params, core, override={name: v * factor})
    assert "OVERRIDE (planted)" in bad
    r = vamodel.validate(s, va_text=bad, core=core, tag=f"planted_{name}", bench=good["bench"])
    assert any(e.startswith(what) for e in r["errors"]), r["errors"]


def test_compare_needs_finite_figures(good):
    r = {**good, "model": {**good["model"], "psrr_1k": math.nan}}
    assert any("PSRR at 1 kHz" in e for e in vamodel.compare(r))
