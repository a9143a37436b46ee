"""H-bridge bench: on-resistance, output edges, shoot-through, switching/idle current.

Both legs (each: dead-time cell + pfet/nfet tapered drivers + power devices, cells.bridge.Leg)
switch in phase at the carrier with 50 % duty — the BD modulator's idle pattern — with the ideal
8 Ω load between OUTA and OUTB.  Per corner:

* ``bench_br_ron``: DC operating point with leg a high and leg b low through the load:
  R_p = (V_DD − V_outa)/I, R_n = V_outb/I (the real load current, the real gate drive).
* ``bench_br_tran``: two carrier periods; the second is measured.  Average current of the
  driver supply and of the power supply (drivers + bridge: the drivers_bridge budget, judged
  here at the nominal corner; the hand analysis sizes against it at the worst corner of the
  full set, charge and leakage, and the core's idle bench judges it at every corner it runs,
  chimed/signoff/table.py bench figures; here other corners are information) and of
  the dead-time supply; 10–90 % rise/fall of OUTA; shoot-through charge per edge of leg a, the
  charge both channels conduct *forward* at the same time (pfet V_DD→OUT while V_out < V_DD and
  nfet OUT→0 while V_out > 0) with neither gate at its off rail: ∫ min(I_d,n, I_d,p) dt over
  the edge, from the devices' channel currents (@m…[id], capacitive currents excluded).

Short form: spec.ci_corners; full form: spec.all_corners.  Run with
``python -m chimed.benches.bridge_bench <config> [--full]``.
"""
from __future__ import annotations

import argparse
import time
from pathlib import Path

import numpy as np

from ..cells.bridge import Bridge, Leg, hand_defaults, ron_limit_total, shoot_limit
from ..ngspice import SimulationError, read_table, run_many
from ..render import render
from ..results import Figure
from ..spec import Corner, Spec
from . import corner_header

SUBDIR = "cells/bridge"
SHOOT_WINDOW = 100e-9  # after the input edge: covers dead time + driver delay at every code/corner,
#                        short enough that the off-device leakage (≈13 µA at ss/125 °C) adds < 2 fC
DEFAULT_CODE = 1  # dead-time code the bridge is signed off with (deadtime bench: safe at all corners)


# --- waveform helpers (shared by the dead-time and driver benches) ------------------------------
def crossings(t: np.ndarray, y: np.ndarray, level: float, rising: bool) -> np.ndarray:
    """All times where y crosses level in the given direction (linear interpolation)."""
    s = y - level
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0] if rising else \
        np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[idx] + (level - y[idx]) * (t[idx + 1] - t[idx]) / (y[idx + 1] - y[idx])


def cross(t: np.ndarray, y: np.ndarray, level: float, rising: bool, after: float = -np.inf,
          what: str = "signal") -> float:
    """Time of the first crossing of `level` in the given direction at or after `after`."""
    c = crossings(t, y, level, rising)
    c = c[c >= after]
    if c.size == 0:
        raise SimulationError(f"{what} never crosses {level:.3g} ({'rising' if rising else 'falling'}) "
                              f"after t = {after:.6g} s")
    return float(c[0])


def edge_time(t, y, lo, hi, rising, after, what="signal") -> float:
    """10–90 % (of lo…hi) transition time of the first complete edge after `after`: the far
    threshold's first crossing, back to the last crossing of the near threshold before it (a
    coupling glitch that crosses only the near threshold is not taken for an edge)."""
    a, b = lo + 0.1 * (hi - lo), lo + 0.9 * (hi - lo)
    near, far = (a, b) if rising else (b, a)
    t_far = cross(t, y, far, rising, after, what)
    c = crossings(t, y, near, rising)
    c = c[c <= t_far]
    if c.size == 0:
        raise SimulationError(f"{what}: no {near:.3g} crossing before the edge at {t_far:.6g} s")
    return t_far - float(c[-1])


def integrate(t, y, t0, t1) -> float:
    m = (t >= t0) & (t <= t1)
    return float(np.trapezoid(y[m], t[m]))


def load_data(res, name: str = "data.txt") -> dict[str, np.ndarray]:
    cols = read_table(res.workdir / name)
    return {k: np.asarray(v) for k, v in cols.items()}


def code_bits(code: int) -> tuple[int, int]:
    if not 0 <= code <= 3:
        raise ValueError(f"dead-time code must be 0..3, got {code}")
    return code // 2, code % 2


def idn_vec(leg: str) -> str:
    return f"@m.x{leg}.xpw.xmn.msky130_fd_pr__nfet_01v8[id]"


def idp_vec(leg: str) -> str:
    return f"@m.x{leg}.xpw.xmp.msky130_fd_pr__pfet_01v8[id]"


def tran_deck(spec: Spec, corner: Corner, leg: Leg, legs: tuple[str, ...], code: int,
              saves: list[str], data: list[str], lets: list[tuple[str, str]] = (),
              averages: list[tuple[str, str]] = (), title: str = "leg transient",
              periods: int = 2, en: bool = True, template: str = "spice/bench_br_tran.spice.j2"
              ) -> str:
    period = 1.0 / spec.carrier_hz
    t0 = 0.25 * period
    return render(template, title=title, corner=corner.name, header=corner_header(corner),
                  leg=leg.netlist(), legs=legs, r_load=spec.load_ohm, code=code, en=en,
                  period=period, t0=t0, t_edge=0.2e-9, t_stop=t0 + periods * period,
                  t_meas0=t0 + (periods - 1) * period, t_meas1=t0 + periods * period,
                  maxstep="2n", saves=saves, data=data, lets=list(lets),
                  averages=list(averages), datafile="data.txt")


GATE_ON_V = 0.25  # a gate within this of its off rail counts as off (leakage, not shoot-through)


def shoot_charges(d: dict, vdd: float, out: str, idn: str, idp: str, t_rise: float,
                  t_fall: float, window: float, half: float, ng: str = "v(nga)",
                  pg: str = "v(pga)") -> tuple[float, float, float]:
    """Shoot-through charge at the rising and the falling output edge, and the static
    through-current (off-device leakage, for information).

    Shoot-through current is min(I_n, I_p) while both channels conduct forward (pfet V_DD→OUT
    with V_out < V_DD, nfet OUT→0 with V_out > 0) *and* neither gate sits at its off rail
    (NG > GATE_ON_V, PG < V_DD − GATE_ON_V): with a gate at its rail the current is the off
    device's leakage (large at hot fast corners), which is reported, not counted.  Integrated
    from 2 ns before the input edge over `window`.
    """
    t, v = d["time"], d[out]
    fwd_n = np.abs(d[idn]) * (v > 0.0)
    fwd_p = np.abs(d[idp]) * (v < vdd)
    st_all = np.minimum(fwd_n, fwd_p)
    st = st_all * (d[ng] > GATE_ON_V) * (d[pg] < vdd - GATE_ON_V)
    q, leak = [], []
    for te in (t_rise, t_fall):
        q.append(integrate(t, st, te - 2e-9, te + window))
        m = (t >= te + half / 2) & (t <= te + half - 5e-9)
        leak.append(float(np.trapezoid(st_all[m], t[m]) / (t[m][-1] - t[m][0]))
                    if m.sum() > 2 else 0.0)
    return q[0], q[1], max(leak)


# --- the bench ------------------------------------------------------------------------------
def _decks(spec: Spec, corners: list[Corner], leg: Leg, code: int, tag: str):
    saves = ["v(in)", "v(outa)", "v(outb)", "v(pga)", "v(nga)", "i(vdd)", "i(vddp)", "i(vdt)",
             idn_vec("a"), idp_vec("a")]
    lets = [("idn", idn_vec("a")), ("idp", idp_vec("a"))]
    avgs = [("i_drv", "-i(vdd)"), ("i_pwr", "-i(vddp)"), ("i_dt", "-i(vdt)")]
    out = []
    for c in corners:
        out.append((f"{tag}ron_{c.name}", render(
            "spice/bench_br_ron.spice.j2", corner=c.name, header=corner_header(c),
            leg=leg.netlist(), r_load=spec.load_ohm)))
        out.append((f"{tag}tran_c{code}_{c.name}", tran_deck(
            spec, c, leg, ("a", "b"), code, saves, ["v(in)", "v(outa)", "v(pga)", "v(nga)",
                                                    "idn", "idp"],
            lets, avgs, title="bridge, both legs in phase (BD idle)")))
    return out


def run(spec: Spec, corners: list[Corner] | None = None, full: bool = False, code: int | None = None,
        leg: Leg | None = None, tag: str = "") -> list[Figure]:
    corners = corners or (spec.all_corners if full else spec.ci_corners)
    code = DEFAULT_CODE if code is None else code
    leg = leg or Leg(spec)
    lim = {l.name: l for l in leg.bridge.limits()}
    res = run_many(_decks(spec, corners, leg, code, tag), subdir=SUBDIR)
    by = {r.name: r for r in res}
    figs: list[Figure] = []
    cfg = spec.config
    period = 1.0 / spec.carrier_hz
    t0 = 0.25 * period
    nominal = Corner("tt", spec.supply_nom, 27.0)
    for c in corners:
        ron = by[f"{tag}ron_{c.name}"]
        tr = by[f"{tag}tran_c{code}_{c.name}"]
        for k in ("ron_n", "ron_p", "iload"):
            if k not in ron.meas:
                raise SimulationError(f"no {k} from the on-resistance deck", ron.log)
        figs += [Figure("R_on nfet", cfg, c.name, ron["ron_n"], "ohm",
                        note=f"at I_load = {ron['iload']:.3f} A"),
                 Figure("R_on pfet", cfg, c.name, ron["ron_p"], "ohm"),
                 Figure("R_on nfet + pfet", cfg, c.name, ron["ron_n"] + ron["ron_p"], "ohm",
                        lim["ron_total"].limit, "max", lim["ron_total"].reason)]
        d = load_data(tr)
        t = d["time"]
        tm0 = t0 + period  # second period: rising input at tm0, falling at tm0 + T/2
        vdd = c.supply
        rise = edge_time(t, d["v(outa)"], 0, vdd, True, tm0, "OUTA")
        fall = edge_time(t, d["v(outa)"], 0, vdd, False, tm0 + period / 2, "OUTA")
        q_r, q_f, leak = shoot_charges(d, vdd, "v(outa)", "idn", "idp", tm0,
                                       tm0 + period / 2, SHOOT_WINDOW, period / 2)
        i_db = tr["i_drv"] + tr["i_pwr"]
        edge_lim = 0.005 * period
        figs += [
            Figure("OUTA rise 10-90", cfg, c.name, rise, "s", edge_lim, "max",
                   "≤ 0.5 % of the carrier period"),
            Figure("OUTA fall 10-90", cfg, c.name, fall, "s", edge_lim, "max",
                   "≤ 0.5 % of the carrier period"),
            Figure("shoot-through charge, rising edge", cfg, c.name, q_r, "C",
                   lim["shoot_charge"].limit, "max", lim["shoot_charge"].reason),
            Figure("shoot-through charge, falling edge", cfg, c.name, q_f, "C",
                   lim["shoot_charge"].limit, "max", lim["shoot_charge"].reason),
            Figure("static through-current (leakage), leg a", cfg, c.name, leak, "A",
                   note="off-device leakage (gates at their rails), not counted as shoot-through"),
            Figure("I drivers (2 legs)", cfg, c.name, tr["i_drv"], "A", note="driver supply"),
            Figure("I power devices (2 legs)", cfg, c.name, tr["i_pwr"], "A",
                   note="output-node and junction charge"),
            Figure("I drivers + bridge (2 legs)", cfg, c.name, i_db, "A",
                   *((lim["idle_current"].limit, "max", lim["idle_current"].reason
                      + " — judged here at the nominal corner") if c == nominal else
                     (None, "info", "other corners: information here; the core's idle bench "
                      "judges drivers and bridge at every corner it runs"))),
            Figure("I dead-time cells (2 legs)", cfg, c.name, tr["i_dt"], "A",
                   spec.budget_current["deadtime"], "max", "budget.idle_current.deadtime"),
        ]
    for f in figs:
        f.note = (f.note + f"; dead-time code {code}").lstrip("; ")
    return figs


def report(spec: Spec, full: bool = False) -> Path:
    from .cellreport import write_cell_report
    corners = spec.all_corners if full else spec.ci_corners
    t0 = time.monotonic()
    figs = run(spec, corners, full)
    wall = time.monotonic() - t0
    h = hand_defaults(spec)
    b = Bridge(spec)
    intro = f"""
Power devices of both legs: pfet W = {b.params['w_p']:g} µm (nf = {b.params['nf_p']}), nfet
W = {b.params['w_n']:g} µm (nf = {b.params['nf_n']}), L = {b.params['l']:g} µm; sizes from
{h['source']} (hand worst-corner R_on: n {h.get('ron_n_worst') or float('nan'):.3f} Ω,
p {h.get('ron_p_worst') or float('nan'):.3f} Ω).  Bench: both legs complete (dead-time cell,
{len(Leg(spec).drv_n.params['wn'])}-stage drivers, power devices), in phase at
{spec.carrier_hz / 1e3:g} kHz, 50 % duty (BD idle), ideal {spec.load_ohm:g} Ω between OUTA and
OUTB, dead-time code {DEFAULT_CODE}.  R_on is the DC operating point with leg a high and leg b
low through the load.  Shoot-through is the charge both channels of leg a conduct forward at
once during an edge while neither gate is at its off rail (channel currents, capacitive
currents excluded; with a gate at its rail the current is leakage, reported separately — it
reaches ~10 µA at ss/125 °C and is part of the idle current there).  Transient: gear,
reltol 1e-3, max step 2 ns, only the needed vectors saved.
"""
    return write_cell_report("bridge", spec.config, intro, figs, [c.name for c in corners],
                             timing={"bridge bench (wall)": wall})


def main(argv=None) -> int:
    from .. import spec as spec_mod
    ap = argparse.ArgumentParser()
    ap.add_argument("config", nargs="*", default=["earpiece"])
    ap.add_argument("--full", action="store_true")
    a = ap.parse_args(argv)
    for c in a.config:
        p = report(spec_mod.load(c), a.full)
        print(f"wrote {p}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
