"""System benches of the whole driver (CI form: chimed.signoff.table.collect(spec, "ci")).

One run of the CI form for earpiece (trim search + idle at the CI corners, THD at 6 kHz at tt on
a short coherent record (42 carrier periods, 2 segments; the 1 kHz thd row needs a 1 ms record and
is measured by ``make signoff``), averaged model: loop gain at the CI corners, PSRR nominal + 40-sample Monte
Carlo at tt, start-up pop with the co-simulated controller at tt).  Checks against independent
calculations:

* the core netlist: every cell inside, no ideal element, the documented pins;
* carrier: the system's F at the chosen code against the trim search's F of that code (two
  separate circuits: oscillator alone vs inside the core) within half a trim step, and inside ±5 %;
* loop UGF (averaged model, Middlebrook) against the closed form VDD/(2π·V_tri·R_fb·C_int) with
  the measured triangle, within 15 %; phase margin ≥ 45°;
* closed-loop gain (switching transient at 6 kHz, averaged model at 1 kHz) against the resistor
  counts s_fb/s_in within 2 % (the first-order loop takes 0.7 % at 6 kHz);
* PSRR with a planted 2 kΩ in series with INP against the closed form (1 + k)/(D·k·ε), ε the
  resulting ratio error of leg b (through the mute ladder's Thevenin resistance), within 2 dB;
* filtered load: the averaged model's response against the closed form at 1–10 kHz within 0.5 dB;
* pop bench: the co-simulated controller loaded the trim code from its pins and un-muted;
* every row this form measures at every corner it ran and every bench figure with a limit
  (THD at 6 kHz, phase margin, gain error, pop bench, …) through the one gate (chimed.unmet:
  a miss not on unmet.yaml fails, a listed figure that now passes fails); the corners, Monte
  Carlo seed and sample count the form ran against the spec's;
* planted faults of chimed.signoff.faults that need the system state: a feedback resistor
  opened (gain check), C_int shorted in the integrator layout (post-layout loop gain).
"""
import math

import pytest

from chimed import spec as spec_mod
from chimed import unmet
from chimed.benches import sys_avg
from chimed.cells import check_no_ideal
from chimed.core import PINS, Core
from chimed.ngspice import run_many
from chimed.signoff import faults, table


@pytest.fixture(scope="module")
def s():
    return spec_mod.load("earpiece")


@pytest.fixture(scope="module")
def res(s):
    return table.collect(s, "ci")


def test_core_netlist(s):
    core = Core(s)
    text = core.netlist()
    check_no_ideal(text, core.name)
    head = next(l for l in text.splitlines() if l.startswith(f".subckt {core.name} "))
    assert head.split()[2:] == list(PINS)
    for sub in ("bias", "core_oscillator", "integrator", "comparator", "leg", "deadtime",
                "drv_p", "drv_n", "bridge_leg", "ocsense", "mute"):
        assert f".subckt {sub} " in text, sub
    # leg a from INN's path (integrator ina = mute outn): OUTA − OUTB = +gain·(INP − INN)
    xint = next(l for l in text.splitlines() if l.startswith("Xint "))
    assert xint.split()[1:3] == ["mn", "mp"]
    assert xint.split()[7] == "tcm"      # vcm from the triangle's centre tap


def test_carrier_and_trim(s, res):
    for cn, c in res["corners"].items():
        f_sys = c["idle"]["fc"]
        fc = c["f_codes"]
        k = c["trim"]
        f_trim = fc[k]
        # The trim search runs the core's bias, oscillator and both PWM comparators on tri
        # (integrator outputs and the other bias outputs held by sources); inside the whole core
        # the integrators' ripple, the legs' supply noise and the wiring still move F (measured
        # +1.5 % at tt).  What matters is that the search still picks the right code: its
        # prediction must be off by less than half the local trim step (then no neighbour code
        # would land nearer 250 kHz).  The ±5 % window itself is checked on the system's F below.
        step = min(abs(fc[j] / f_trim - 1) for j in (k - 1, k + 1) if 0 <= j < len(fc))
        assert abs(f_sys / f_trim - 1) < step / 2, (cn, f_sys, f_trim, step)
        # the carrier, oscillator-current and idle-current rows themselves: the one gate
        # (test_rows_and_bench_figures_of_the_ci_form)


def test_loop_gain_closed_form(s, res):
    core = Core(s)
    p = core.integ.params
    r_fb = p["r_in"] * core.integ.ratio
    for cn, lo in res["avg"]["loop"].items():
        vdd = res["corners"][cn]["corner_supply"]
        calc = vdd / (2 * math.pi * lo["v_tri_pp"] * r_fb * p["c_int"])
        assert lo["ugf"] == pytest.approx(calc, rel=0.15), cn
        # the phase margin (≥ 45°) is a bench figure: the one gate


def test_gain_against_resistor_counts(s, res):
    core = Core(s)
    k = core.integ.params["s_fb"] / core.integ.params["s_in"]
    for cn, v in res["benches"]["thd6k"].items():
        assert v["gain"] == pytest.approx(k, rel=0.02), cn
        # THD at 6 kHz and the segment-joint check are bench figures: the one gate
    for cn, lo in res["avg"]["loop"].items():
        assert lo["gain_1k_avg"] == pytest.approx(k, rel=0.02), cn


def test_planted_psrr_closed_form(s, res):
    from chimed.benches.system import PSRR_DR
    core = Core(s)
    k = core.integ.ratio
    r_in = core.integ.params["r_in"]
    r_lad = core.mute.params["r_lad"]
    # INP node: ΔR from the (AC-grounded) source, the ladder R_lad to CMI: Thevenin ΔR‖R_lad
    r_th = PSRR_DR * r_lad / (PSRR_DR + r_lad)
    eps = k / (r_in / (r_in + r_th)) / k - 1         # leg b: R_fb/(R_in + r_th) vs R_fb/R_in
    calc = 20 * math.log10((1 + k) / (0.5 * k * abs(eps)))
    for cn, v in res["avg"]["psrr"].items():
        assert v["psrr_planted_20"] == pytest.approx(calc, abs=2.0), cn


def test_filter_closed_form(s, res):
    for cn, lo in res["avg"]["loop"].items():
        for f_, m in zip(lo["f"], lo["filter_mag"]):
            if 1e3 <= f_ <= 10e3:
                calc = abs(sys_avg.filter_h(f_, s))
                assert 20 * math.log10(m / calc) == pytest.approx(0.0, abs=0.5), (cn, f_)


# the rows the CI form measures (a row that silently stops being measured is a defect too)
CI_ROWS = {"supply", "load", "carrier", "osc_current", "idle_current", "psrr_20hz",
           "pop_peak", "pop_energy"}


def test_rows_and_bench_figures_of_the_ci_form(s, res):
    """Every row this form measures, at every corner it ran, and every bench figure with a
    limit (THD at 6 kHz, phase margin, gain error, pop bench, …) through the one gate
    (chimed.unmet): a miss not on unmet.yaml fails, and so does a listed figure that passes."""
    rows = table.evaluate(s, res)
    assert {r.row.id for r in rows if r.passed is not None} == CI_ROWS
    figs = table.row_figures(s, rows) + table.bench_figures(s, res)
    unmet.assert_met(figs, "schematic", min_checked=30)


def test_the_form_ran_what_the_spec_says(s, res):
    """Corners, Monte Carlo seed and sample count the CI form used are the spec's."""
    ci = [c.name for c in s.ci_corners]
    ci_idle = [c.name for c in s.ci_idle_corners]
    assert ci_idle[:len(ci)] == ci and len(ci_idle) > len(ci)   # corners.ci_idle: fs 1.98 V 125 °C
    tt = [c.name for c in s.ci_corners if c.process == "tt"][:1]
    assert res["form_corners"]["trim"] == ci_idle and res["form_corners"]["idle"] == ci_idle
    assert list(res["corners"]) == ci_idle
    assert res["form_corners"]["thd6k"] == tt
    assert sorted(res["avg"]["loop"]) == sorted(ci)
    # the integrator's CMFB loop in the averaged core at the same corners, its margins gated
    # through test_rows_and_bench_figures_of_the_ci_form
    assert sorted(res["avg"]["cm"]) == sorted(ci)
    cm_figs = [f for f in table.bench_figures(s, res) if "averaged core" in f.name
               and f.sense != "info"]
    # phase, gain and gain-reduction margin (T < 0 at DC inside the averaged core: judged)
    assert len(cm_figs) == 3 * len(ci)
    mc = res["avg"]["mc"]
    assert mc["seed"] == s.mc_seed and len(mc["psrr_20"]) == s.mc_ci_samples
    assert mc["corner"] == tt[0]
    assert list(res["pop"]) == tt


def test_pop_controller(s, res):
    for cn, v in res["pop"].items():
        assert v["unmuted"], cn
        assert v["trim_applied"] == res["corners"][cn]["trim"], cn


def test_system_faults_are_caught(s, res):
    """rfb_open → gain, cap_short → post-layout loop gain: on the
    same trim/idle state as the benches above (chimed.signoff.faults), run in parallel."""
    names = [n for n, f in faults.FAULTS.items() if f.system]
    outs = faults.run_all(faults.Context.from_results(s, res), names)
    print(faults.table(outs))
    assert [o.name for o in outs] == names
    assert all(o.caught for o in outs), [(o.name, o.detail) for o in outs if not o.caught]
