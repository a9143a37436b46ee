"""Turn the kit decks' MEAS lines and data files into KitData figures."""
from __future__ import annotations

import math

import numpy as np

from ..ngspice import Result, SimulationError, read_table
from . import decks as D
from .data import RES_W, KitData

VSW = 1.8  # gate swing of the gate-charge test and drain swing of the junction test


def _m(r: Result, key: str) -> float:
    v = r.meas.get(key, math.nan)
    if not math.isfinite(v):
        raise SimulationError(f"kit: {r.name} gave no valid {key}", r.log)
    return v


def vth_kp(v: np.ndarray, i: np.ndarray, w: float, l: float) -> tuple[float, float, float]:
    """Diode-connected sweep -> (Vth extrapolated, kp, Vgs at 100 nA*W/L).

    Vth and kp come from the tangent to sqrt(Id)(Vgs) at its steepest point: sqrt(Id) =
    sqrt(kp/2 * W/L) * (Vgs - Vth).  Constant-current Vth: Vgs where Id = 100 nA * W/L.
    """
    s = np.sqrt(np.maximum(i, 0.0))
    ds = np.gradient(s, v)
    k = int(np.argmax(ds[2:-2])) + 2
    slope = ds[k]
    vt = v[k] - s[k] / slope
    kp = 2.0 * slope ** 2 * l / w
    icc = 100e-9 * w / l
    li = np.log(np.maximum(i, 1e-30))
    j = int(np.searchsorted(i, icc))
    if j <= 0 or j >= len(i):
        raise SimulationError(f"kit: constant-current point {icc:g} A outside the sweep")
    f = (math.log(icc) - li[j - 1]) / (li[j] - li[j - 1])
    vcc = v[j - 1] + f * (v[j] - v[j - 1])
    return float(vt), float(kp), float(vcc)


def corner(r: Result, info: dict, kd: KitData, vgs: tuple[float, ...]) -> None:
    proc, t = info["process"], float(info["temp"])
    if info["fets"]:
        for n, d in enumerate(D.switch_devices()):
            for m, vg in enumerate(vgs):
                kd.ron[(d.dev, d.l, proc, t, float(vg))] = _m(r, f"ron_{n}_{m}")
                kd.leak[(d.dev, d.l, proc, t, float(vg))] = _m(r, f"leak_{n}_{m}")
            # the drain must have switched fully (to within 2 % of the swing) for Qg to be the
            # full-edge Miller charge
            vda = _m(r, f"vda_{n}")
            off = vda if d.dev == "nfet" else VSW - vda
            if off > 0.02 * VSW:
                raise SimulationError(f"kit: {r.name} Miller test drain did not switch "
                                      f"({d.dev} l={d.l}: v(d)={vda:g} V)", r.log)
            kd.qg[(d.dev, d.l, proc, t)] = abs(_m(r, f"qa_{n}")) / d.w
            kd.cgg[(d.dev, d.l, proc, t)] = abs(_m(r, f"qb_{n}")) / d.w / VSW
        for n, d in enumerate(D.cj_devices()):
            if d.layout_geo:
                kd.cj[(d.dev, proc, t)] = abs(_m(r, f"qjb_{n}")) / d.w / VSW
                kd.cdoff[(d.dev, proc, t)] = abs(_m(r, f"qjd_{n}")) / d.w / VSW
            else:
                kd.cj_nogeo[(d.dev, proc, t)] = abs(_m(r, f"qjb_{n}")) / d.w / VSW
        f = r.workdir / "vt.txt"
        if not f.exists():
            raise SimulationError(f"kit: {r.name} wrote no vt.txt", r.log)
        cols = read_table(f)
        for n, d in enumerate(D.vt_devices()):
            v = np.array(cols[f"c{2 * n}"])
            i = np.array(cols[f"c{2 * n + 1}"])
            vt, kp, vcc = vth_kp(v, i, d.w, d.l)
            kd.vth_t[(d.dev, d.l, proc, t)] = vt
            kd.kp_t[(d.dev, d.l, proc, t)] = kp
            kd.vth_cc[(d.dev, d.l, proc, t)] = vcc
    # resistor: R = rsh * L / W + r_end, least squares over the lengths
    ls = np.array(D.RES_L)
    rs = np.array([_m(r, f"res_{n}") for n in range(len(ls))])
    slope, icpt = np.polyfit(ls, rs, 1)
    kd.rsh[(proc, t)] = float(slope * RES_W)
    kd.rend[(proc, t)] = float(icpt)
    kd.rfit_err[(proc, t)] = float(np.max(np.abs((slope * ls + icpt) / rs - 1)))
    # MIM: C = Ca * W*L + Cp * 2(W+L)
    sz = np.array(D.CAP_SIZES)
    cs = np.array([_m(r, f"cap_{n}") for n in range(len(sz))])
    a = np.column_stack([sz[:, 0] * sz[:, 1], 2 * (sz[:, 0] + sz[:, 1])])
    wts = 1.0 / cs  # relative least squares
    (ca, cp), *_ = np.linalg.lstsq(a * wts[:, None], cs * wts, rcond=None)
    kd.cden[(proc, t)] = float(ca)
    kd.cper[(proc, t)] = float(cp)


def mc(results: list[tuple[Result, dict]], kd: KitData) -> None:
    """Pool the mismatch samples of all MC decks; sigma of value/mean per size."""
    res = {s: [] for s in D.MC_RES}
    cap = {s: [] for s in D.MC_CAP}
    for r, info in results:
        copies, samples = info["copies"], info["samples"]
        for q in range(samples):
            for n in range(len(D.MC_RES) * copies):
                res[D.MC_RES[n // copies]].append(_m(r, f"r_{n}_{q}"))
            for n in range(len(D.MC_CAP) * copies):
                cap[D.MC_CAP[n // copies]].append(_m(r, f"c_{n}_{q}"))

    def sig(x):
        x = 1.0 + np.array(x)  # value / reference
        return float(np.std(x, ddof=1) / np.mean(x)), len(x)

    kd.res_mc = [[l, m, *sig(x)] for (l, m), x in res.items()]
    kd.cap_mc = [[w, l, m, *sig(x)] for (w, l, m), x in cap.items()]
    # single-term Pelgrom fits: sigma = A / sqrt(area), least squares in log
    kd.res_A = float(np.exp(np.mean([math.log(s * math.sqrt(RES_W * l * m))
                                     for l, m, s, _ in kd.res_mc])))
    kd.cap_A = float(np.exp(np.mean([math.log(s * math.sqrt(w * l * m))
                                     for w, l, m, s, _ in kd.cap_mc])))
    # two-term resistor fit: sigma^2 = Ab^2 fb^2/(W l m) + Ah^2 fh^2/(W m)
    rsh, rend = kd.res_sheet("tt", 27.0), kd.res_end("tt", 27.0)
    rows, rhs = [], []
    for l, m, s, _ in kd.res_mc:
        rb = rsh * l / RES_W
        fb, fh = rb / (rb + rend), rend / (rb + rend)
        rows.append([fb ** 2 / (RES_W * l * m) / s ** 2, fh ** 2 / (RES_W * m) / s ** 2])
        rhs.append(1.0)
    (a2, b2), *_ = np.linalg.lstsq(np.array(rows), np.array(rhs), rcond=None)
    kd.res_A_body = float(math.sqrt(max(a2, 0.0)))
    kd.res_A_head = float(math.sqrt(max(b2, 0.0)))
