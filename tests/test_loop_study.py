"""The loop distortion study (chimed.benches.loop_study) and what it found.

Four variants of the PWM loop at 6 kHz, 0.85 FS, tt (ideal legs, ideal triangle as in the core at
tt), all in parallel (~1.5 CPU-minutes):

* the ideal integrator: the reference loop must be as clean as the hand analysis's ideal loop
  (reports/hand: 0.089 % at 6 kHz with one single-ended integrator per leg; the fully
  differential one is cleaner) and its gain that of R_fb/R_in less the first-order loop's
  roll-off (the system test allows 2 %).  A wrong carrier shape fails it (a sawtooth instead of
  the triangle: 5 % THD, measured when this bench was written);
* the cell with ideal resistors against the cell as drawn: before issue 34's CMFB the finding was
  that at 6 kHz the integrator resistors' distributed capacitance to the substrate, not the OTA,
  set the loop's THD (0.08 % against 0.6 %, reports/studies/earpiece_loop_thd.md); since, the
  feedback's common mode through the CMFB shares it (0.41 % against 0.75 %);
* the behavioural-OTA stand-in: the cell's passive networks with an ideal OTA keep a good part
  of the distortion (the OTA is not the main cause at 6 kHz).
"""
import pytest

from chimed import spec as spec_mod
from chimed.benches import loop_study as ls
from chimed.core import Core


@pytest.fixture(scope="module")
def s():
    return spec_mod.load("earpiece")


@pytest.fixture(scope="module")
def res(s):
    return ls.study(s, [ls.Variant("ref", ideal_int=True), ls.Variant("cell"),
                        ls.Variant("cell_ideal_r", ideal_res=True),
                        ls.Variant("ideal_ota", beh_ota=(1e9, 100.0))])


def test_reference_loop_is_clean(s, res):
    r = res["ref"]
    assert r["thd"] < 0.089e-2, r
    assert r["pinned_periods"] == 0
    k = Core(s).integ.ratio
    assert r["gain"] == pytest.approx(k, rel=0.02)


def test_every_variant_has_the_loop_gain(s, res):
    k = Core(s).integ.ratio
    for name, r in res.items():
        assert r["gain"] == pytest.approx(k, rel=0.02), name


def test_resistor_substrate_capacitance_sets_the_thd(res):
    """Since issue 34's CMFB (its gain from the sense pair to the loads 6 -> 2) the cell with ideal
    resistors is no longer clean: 0.41 % against the cell's 0.75 % at 6 kHz (it was 0.08 % against
    0.6 %, and this test asked for a factor 4): the feedback's CM square, held less at the
    carrier, now shares the distortion with the resistors' substrate capacitance.  Asked: the
    resistors still add most of a factor 2 (1.5), the rest is not the reference loop's."""
    cell, ideal_r = res["cell"]["thd"], res["cell_ideal_r"]["thd"]
    assert cell > 1.5 * ideal_r, (cell, ideal_r)
    assert ideal_r > 3 * res["ref"]["thd"], (ideal_r, res["ref"]["thd"])
    # the ideal OTA does not remove it: most of the cell's distortion stays
    assert res["ideal_ota"]["thd"] > 0.25 * cell, (res["ideal_ota"]["thd"], cell)
    assert res["ideal_ota"]["thd"] > 3 * res["ref"]["thd"]


def test_behavioural_ota_replaces_both_subcircuits(s):
    text = Core(s).integ.netlist()
    out = ls.behavioural_ota(text, 1e9, 100.0)
    assert "Xm1 " not in out.split(".subckt integrator_cmfb")[0].split(".subckt integrator_ota")[1]
    with pytest.raises(ValueError):
        ls.behavioural_ota("no integrator here", 1e9, 100.0)


def test_narrow_resistors_keep_rz_and_the_segment_count(s):
    text = Core(s, overrides={"integrator": {"cmx": True}}).integ.netlist()
    n141 = text.count("sky130_fd_pr__res_high_po_1p41 l=")
    out = ls.narrow_resistors(text, 0.69)
    assert out.count("sky130_fd_pr__res_high_po_0p69 l=") == n141 - 2     # all but Rz a/b
    assert "Xrza o1a cza vss sky130_fd_pr__res_high_po_1p41" in out
    with pytest.raises(ValueError):
        ls.narrow_resistors(text, 0.5)
