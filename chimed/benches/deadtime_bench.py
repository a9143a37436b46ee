"""Dead-time bench: dead time at the power gates for every code, both edges, and its cost.

One complete leg (dead-time cell + both tapered drivers + power devices, cells.bridge.Leg) in BD
idle: the other leg switches in phase, so the load carries no current and one leg with its
output unloaded is the same circuit.  Per corner and code 0–3 (two carrier periods, the second
measured):

* dead time at the gates, rising output edge: t(PG falls through V_DD/2) − t(NG falls through
  V_DD/2); falling output edge: t(NG rises through V_DD/2) − t(PG rises through V_DD/2);
* shoot-through charge per edge (forward channel overlap, bridge_bench.shoot_charges);
* the dead-time cell's own supply current at the carrier (its budget is for two legs).

Plus, per corner, en = 0 with the input switching: PG must stay high (pfet off), NG high (nfet
on), OUT low — the safe state.  Code 0 is legal (no dead time) and reported for information;
the limits apply to codes 1–3.

``python -m chimed.benches.deadtime_bench <config> [--full]``
"""
from __future__ import annotations

import argparse
import time
from pathlib import Path

from ..cells.bridge import Leg
from ..ngspice import run_many
from ..results import Figure
from ..spec import Corner, Spec
from . import bridge_bench as bb

SUBDIR = "cells/deadtime"
SAVES = ["v(in)", "v(outa)", "v(pga)", "v(nga)", "i(vdt)", bb.idn_vec("a"), bb.idp_vec("a")]
DATA = ["v(in)", "v(outa)", "v(pga)", "v(nga)", "idn", "idp"]
LETS = [("idn", bb.idn_vec("a")), ("idp", bb.idp_vec("a"))]


def _decks(spec: Spec, corners: list[Corner], leg: Leg, codes, tag: str):
    out = []
    for c in corners:
        for code in codes:
            out.append((f"{tag}dt_c{code}_{c.name}", bb.tran_deck(
                spec, c, leg, ("a",), code, SAVES, DATA, LETS, [("i_dt", "-i(vdt)")],
                title=f"dead time, code {code}")))
        out.append((f"{tag}dt_en0_{c.name}", bb.tran_deck(
            spec, c, leg, ("a",), 1, SAVES, DATA, LETS, [("i_dt", "-i(vdt)")],
            title="safe state, en = 0", en=False)))
    return out


def measure(spec: Spec, res, corner: Corner, code: int) -> dict:
    period = 1.0 / spec.carrier_hz
    tm0 = 0.25 * period + period
    d = bb.load_data(res)
    t, vdd = d["time"], corner.supply
    h = vdd / 2
    ng_f = bb.cross(t, d["v(nga)"], h, False, tm0, "NG")
    pg_f = bb.cross(t, d["v(pga)"], h, False, tm0, "PG")
    pg_r = bb.cross(t, d["v(pga)"], h, True, tm0 + period / 2, "PG")
    ng_r = bb.cross(t, d["v(nga)"], h, True, tm0 + period / 2, "NG")
    q_r, q_f, leak = bb.shoot_charges(d, vdd, "v(outa)", "idn", "idp", tm0, tm0 + period / 2,
                                      bb.SHOOT_WINDOW, period / 2)
    e = {}
    for g, vec in (("ng", "v(nga)"), ("pg", "v(pga)")):
        e[g + "_f"] = bb.edge_time(t, d[vec], 0, vdd, False, tm0, g)
        e[g + "_r"] = bb.edge_time(t, d[vec], 0, vdd, True, tm0 + period / 2, g)
    # Required dead time at the V_DD/2 crossings: the turning-off gate must finish (its half
    # edge below/above mid-rail) before the turning-on gate starts (its half edge above/below):
    # t_req = (edge_off + edge_on)/2 with the 10–90 % edges scaled to the full swing (/0.8).
    req_r = 0.5 * (e["ng_f"] + e["pg_f"]) / 0.8
    req_f = 0.5 * (e["pg_r"] + e["ng_r"]) / 0.8
    return {"dt_rise": pg_f - ng_f, "dt_fall": ng_r - pg_r, "q_rise": q_r, "q_fall": q_f,
            "i_dt": res["i_dt"], "leak": leak, "req_rise": req_r, "req_fall": req_f}


def run(spec: Spec, corners: list[Corner] | None = None, full: bool = False,
        leg: Leg | None = None, codes=(0, 1, 2, 3), tag: str = "") -> list[Figure]:
    corners = corners or (spec.all_corners if full else spec.ci_corners)
    leg = leg or Leg(spec)
    lim = {l.name: l for l in leg.dt.limits()}
    res = {r.name: r for r in run_many(_decks(spec, corners, leg, codes, tag), subdir=SUBDIR)}
    figs, cfg = [], spec.config
    for c in corners:
        prev = None
        for code in codes:
            m = measure(spec, res[f"{tag}dt_c{code}_{c.name}"], c, code)
            op = code != 0  # limits for the operating codes; code 0 = no dead time, by design
            for edge in ("rise", "fall"):
                v = m[f"dt_{edge}"]
                figs.append(Figure(f"dead time code {code}, {edge} edge", cfg, c.name, v, "s",
                                   note="code 0: no dead time by design" if not op else ""))
                if op:
                    figs.append(Figure(f"dead time code {code}, {edge} edge, margin over "
                                       "required", cfg, c.name, v - m[f"req_{edge}"], "s",
                                       lim["deadtime_min"].limit, "min",
                                       lim["deadtime_min"].reason + " (required "
                                       f"{m[f'req_{edge}'] * 1e9:.2f} ns here)"))
                if op:
                    figs.append(Figure(f"dead time code {code}, {edge} edge (max)", cfg, c.name,
                                       v, "s", lim["deadtime_max"].limit, "max",
                                       lim["deadtime_max"].reason))
                figs.append(Figure(f"shoot-through code {code}, {edge} edge", cfg, c.name,
                                   m[f"q_{edge}"], "C",
                                   lim["shoot_charge"].limit if op else None,
                                   "max" if op else "info", lim["shoot_charge"].reason))
            if prev is not None and code >= 1:
                step = min(m["dt_rise"] - prev["dt_rise"], m["dt_fall"] - prev["dt_fall"])
                figs.append(Figure(f"dead-time step code {code - 1}→{code}", cfg, c.name, step,
                                   "s", 0.0, "min", "dead time increases with the code "
                                   "(monotonic)"))
            prev = m
        figs.append(Figure("I dead-time cell (1 leg)", cfg, c.name, m["i_dt"], "A",
                           lim["idle_current"].limit, "max", lim["idle_current"].reason))
        # safe state
        d = bb.load_data(res[f"{tag}dt_en0_{c.name}"])
        t = d["time"]
        m0 = t > 0.25 / spec.carrier_hz
        figs += [Figure("en=0: max V(OUT)", cfg, c.name, float(d["v(outa)"][m0].max()), "V",
                        0.1 * c.supply, "max", "safe state: OUT held low (nfet on)"),
                 Figure("en=0: min V(PG)", cfg, c.name, float(d["v(pga)"][m0].min()), "V",
                        0.9 * c.supply, "min", "safe state: pfet gate high (pfet off)"),
                 Figure("en=0: min V(NG)", cfg, c.name, float(d["v(nga)"][m0].min()), "V",
                        0.9 * c.supply, "min", "safe state: nfet gate high (nfet on)")]
    return figs


def report(spec: Spec, full: bool = False) -> Path:
    from .cellreport import write_cell_report
    corners = spec.all_corners if full else spec.ci_corners
    t0 = time.monotonic()
    figs = run(spec, corners, full)
    wall = time.monotonic() - t0
    leg = Leg(spec)
    p = leg.dt.params
    intro = f"""
Non-overlap / dead-time generator (`deadtime`, pins in chimed/cells/deadtime.py).  x = in·en is
delayed through a line of inverter pairs (nfet {p['wn_d']:g} µm / pfet {p['wp_d']:g} µm at
L = {p['l_d']:g} µm; no resistor, capacitor or bias current), tapped after
{'/'.join(map(str, p['taps']))} units for codes 1/2/3; code 0 takes x itself.  The pfet request is
NAND(x, dx), the nfet request NOR(x, dx) (both inverted once more for the
{leg.drv_n.n_stages}-stage, inverting drivers), so each device turns off on the undelayed edge and
on only after the delay.  **en = 0 → pfet off, nfet on (leg output low)**, the controller's
safe state "both outputs low".  Code 0 is legal and gives no dead time: its shoot-through is
shown for information; run as the operating code it fails the shoot-through limit
(tests/test_cell_bridge.py::test_code0_fails_shoot_through).  Required dead time at each corner =
half the turning-off gate's edge + half the turning-on gate's edge (10–90 % scaled to the full
swing), from the same simulation; the chains' skew is in the code-0 row.  Bench: one
complete leg (dead time + drivers + power devices) in BD idle (the other leg is in phase, so
the load carries no current), {spec.carrier_hz / 1e3:g} kHz, 50 % duty; dead time measured at
the power gates at V_DD/2.
"""
    return write_cell_report("deadtime", spec.config, intro, figs, [c.name for c in corners],
                             timing={"dead-time bench (wall)": wall})


def main(argv=None) -> int:
    from .. import spec as spec_mod
    ap = argparse.ArgumentParser()
    ap.add_argument("config", nargs="*", default=["earpiece"])
    ap.add_argument("--full", action="store_true")
    a = ap.parse_args(argv)
    for c in a.config:
        print(f"wrote {report(spec_mod.load(c), a.full)}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
