"""KitData: the measured sky130 device figures and the look-ups the hand analysis uses.

Tables are keyed by tuples and stored as plain records in JSON (to_dict/from_dict).  Look-ups
interpolate linearly in temperature, gate voltage and channel length between measured points
and refuse to extrapolate (ValueError), or to invent a process corner that was not simulated
(KeyError: run characterize(full=True) for sf/fs).
"""
from __future__ import annotations

import bisect
import math
from dataclasses import dataclass, field

RES_W = 1.41


def norm_dev(dev: str) -> str:
    """'nfet', 'nfet_01v8' and 'sky130_fd_pr__nfet_01v8' all mean the 1.8 V nfet."""
    d = dev.lower().removeprefix("sky130_fd_pr__").removesuffix("_01v8")
    if d not in ("nfet", "pfet"):
        raise KeyError(f"kit: unknown device {dev!r} (nfet_01v8 or pfet_01v8)")
    return d


def _bracket(xs: list[float], x: float, what: str) -> tuple[int, int, float]:
    """Indices i, j and weight f so that x = (1-f)*xs[i] + f*xs[j]; xs sorted ascending."""
    if len(xs) == 1:
        if abs(x - xs[0]) > 1e-9:
            raise ValueError(f"kit: {what}={x} not measured (only {xs[0]})")
        return 0, 0, 0.0
    tol = 1e-9 * max(1.0, abs(x))
    if x < xs[0] - tol or x > xs[-1] + tol:
        raise ValueError(f"kit: {what}={x} outside the measured range {xs[0]}..{xs[-1]}")
    j = min(max(bisect.bisect_left(xs, x), 1), len(xs) - 1)
    i = j - 1
    f = (x - xs[i]) / (xs[j] - xs[i])
    return i, j, min(max(f, 0.0), 1.0)


def _interp(table: dict, key_fixed: tuple, axes: list[tuple[str, float]]) -> float:
    """Multilinear interpolation of table[key_fixed + (a1, a2, ...)] over the given axes."""
    # grid values of each axis, among keys matching key_fixed
    n = len(key_fixed)
    keys = [k for k in table if k[:n] == key_fixed]
    if not keys:
        raise KeyError(f"kit: nothing measured for {key_fixed} "
                       "(sf/fs and the finer sweeps need characterize(full=True))")
    grids = [sorted({k[n + a] for k in keys}) for a in range(len(axes))]
    brackets = [_bracket(g, x, name) for g, (name, x) in zip(grids, axes)]
    total = 0.0
    for corner in range(2 ** len(axes)):
        w, key = 1.0, list(key_fixed)
        for a, (i, j, f) in enumerate(brackets):
            hi = (corner >> a) & 1
            w *= f if hi else (1.0 - f)
            key.append(grids[a][j if hi else i])
        if w == 0.0:
            continue
        k = tuple(key)
        if k not in table:
            raise KeyError(f"kit: grid point {k} missing")
        total += w * table[k]
    return total


@dataclass
class KitData:
    """Measured kit figures (SI units; widths and lengths in um)."""
    ron: dict = field(default_factory=dict)     # (dev, l, process, temp, vgs) -> ohm*um
    leak: dict = field(default_factory=dict)    # (dev, l, process, temp, vds) -> A/um, off
    qg: dict = field(default_factory=dict)      # (dev, l, process, temp) -> C/um, 0->1.8 V, Miller
    cgg: dict = field(default_factory=dict)     # (dev, l, process, temp) -> F/um, Q/1.8 V at Vds=0
    cj: dict = field(default_factory=dict)      # (dev, process, temp) -> F/um drain junction
    cdoff: dict = field(default_factory=dict)   # (dev, process, temp) -> F/um total drain, off
    cj_nogeo: dict = field(default_factory=dict)  # as cj, ad/as/pd/ps left at the model default
    vth_t: dict = field(default_factory=dict)   # (dev, l, process, temp) -> V (extrapolated)
    vth_cc: dict = field(default_factory=dict)  # (dev, l, process, temp) -> V (constant current)
    kp_t: dict = field(default_factory=dict)    # (dev, l, process, temp) -> A/V^2
    rsh: dict = field(default_factory=dict)     # (process, temp) -> ohm/sq (1.41 um drawn)
    rend: dict = field(default_factory=dict)    # (process, temp) -> ohm per resistor
    rfit_err: dict = field(default_factory=dict)  # (process, temp) -> max rel. deviation of fit
    cden: dict = field(default_factory=dict)    # (process, temp) -> F/um^2
    cper: dict = field(default_factory=dict)    # (process, temp) -> F/um of perimeter
    res_mc: list = field(default_factory=list)  # [l, mult, sigma, n]
    cap_mc: list = field(default_factory=list)  # [w, l, mult, sigma, n]
    res_A: float = math.nan          # single-term Pelgrom fit, fraction*um
    res_A_body: float = math.nan     # two-term fit: body (sheet) term
    res_A_head: float = math.nan     # two-term fit: head (end) term, fraction*sqrt(um)
    cap_A: float = math.nan
    meta: dict = field(default_factory=dict)

    # ---- FETs ----
    def ron_w(self, dev: str, l: float, process: str, temp: float, vgs: float) -> float:
        """On-resistance x total width [ohm*um], |Vds| = 50 mV, |Vgs| = vgs."""
        return self._lookup(self.ron, norm_dev(dev), l, process, temp, vgs=vgs)

    def leak_w(self, dev: str, l: float, process: str, temp: float, vds: float) -> float:
        """Off-state leakage per um of total width [A/um]: V_GS = 0, |V_DS| = vds (the supply
        across an off switch); subthreshold, junction and gate-induced drain leakage together.
        Leakage changes by orders of magnitude between grid points (134 to 0.7 nA/um from
        L = 0.15 to 0.18 um for the ff pfet at 125 degC), so its logarithm is interpolated
        (linear in L, temperature and V_DS), not the value."""
        logs = {k: math.log(max(v, 1e-30)) for k, v in self.leak.items()}
        return math.exp(self._lookup(logs, norm_dev(dev), l, process, temp, vgs=vds))

    def _lookup(self, table, dev, l, process, temp, vgs=None):
        # process is an exact key; l, temp (and vgs) are interpolated
        sub = {}
        for k, v in table.items():
            if k[0] == dev and k[2] == process:
                sub[(k[1], k[3]) + ((k[4],) if vgs is not None else ())] = v
        if not sub:
            raise KeyError(f"kit: nothing measured for {dev} at process {process!r} "
                           f"(measured: {sorted({k[2] for k in table})}; sf/fs need full=True)")
        axes = [("l", l), ("temp", temp)] + ([("vgs", vgs)] if vgs is not None else [])
        return _interp(sub, (), axes)

    def qg_w(self, dev: str, l: float, process: str, temp: float) -> float:
        """Gate charge per um for a 0 -> 1.8 V gate swing with the drain switching (Miller)."""
        return self._lookup(self.qg, norm_dev(dev), l, process, temp)

    def cgg_w(self, dev: str, l: float, process: str, temp: float) -> float:
        """Plain gate capacitance per um: gate charge 0 -> 1.8 V at Vds = 0, divided by 1.8 V."""
        return self._lookup(self.cgg, norm_dev(dev), l, process, temp)

    def _lookup3(self, table, dev, process, temp):
        sub = {(k[2],): v for k, v in table.items() if k[0] == dev and k[1] == process}
        if not sub:
            raise KeyError(f"kit: nothing measured for {dev} at process {process!r}")
        return _interp(sub, (), [("temp", temp)])

    def cj_w(self, dev: str, process: str, temp: float) -> float:
        """Drain junction capacitance per um of total width (0 -> 1.8 V charge / 1.8 V),
        20-finger layout with the drain on the shared strips (decks.fet_geometry)."""
        return self._lookup3(self.cj, norm_dev(dev), process, temp)

    def cdoff_w(self, dev: str, process: str, temp: float) -> float:
        """Total drain capacitance per um of the OFF device (junction + gate overlap/fringe)."""
        return self._lookup3(self.cdoff, norm_dev(dev), process, temp)

    def vth(self, dev: str, l: float, process: str, temp: float) -> float:
        """|Vth| [V], diode-connected device: extrapolation of sqrt(Id) at its maximum slope."""
        return self._lookup(self.vth_t, norm_dev(dev), l, process, temp)

    def vth_const_current(self, dev: str, l: float, process: str, temp: float) -> float:
        """|Vgs| [V] at |Id| = 100 nA * W/L, diode-connected."""
        return self._lookup(self.vth_cc, norm_dev(dev), l, process, temp)

    def kp(self, dev: str, l: float, process: str, temp: float) -> float:
        """Current factor mu*Cox [A/V^2]: Id = kp/2 * W/L * (|Vgs| - |Vth|)^2 (drawn W/L)."""
        return self._lookup(self.kp_t, norm_dev(dev), l, process, temp)

    # ---- passives ----
    def _pt(self, table, process, temp):
        sub = {(k[1],): v for k, v in table.items() if k[0] == process}
        if not sub:
            raise KeyError(f"kit: process {process!r} not measured "
                           f"({sorted({k[0] for k in table})})")
        return _interp(sub, (), [("temp", temp)])

    def res_sheet(self, process: str = "tt", temp: float = 27.0) -> float:
        """Sheet resistance [ohm/sq] of res_high_po_1p41, squares counted on the drawn 1.41 um."""
        return self._pt(self.rsh, process, temp)

    def res_end(self, process: str = "tt", temp: float = 27.0) -> float:
        """End (head/contact) resistance [ohm] of one resistor, both ends together."""
        return self._pt(self.rend, process, temp)

    def res_value(self, l_um: float, mult: int = 1, process: str = "tt",
                  temp: float = 27.0) -> float:
        """R of res_high_po_1p41 of length l, mult in parallel, from the fitted line."""
        return (self.res_sheet(process, temp) * l_um / RES_W + self.res_end(process, temp)) / mult

    def res_sigma(self, l_um: float, mult: int = 1) -> float:
        """sigma(dR/R) of one res_high_po_1p41 of length l, mult segments in parallel.

        Two-term fit to the Monte Carlo: the sheet (body) term A_b/sqrt(W*l*mult) weighted by
        the body's share of R, and the head term A_h/sqrt(W*mult) weighted by the head's share.
        """
        rb = self.res_sheet() * l_um / RES_W
        re = self.res_end()
        fb, fh = rb / (rb + re), re / (rb + re)
        return math.sqrt((self.res_A_body * fb) ** 2 / (RES_W * l_um * mult)
                         + (self.res_A_head * fh) ** 2 / (RES_W * mult))

    def cap_density(self, process: str = "tt", temp: float = 27.0) -> float:
        """Area capacitance [F/um^2] of cap_mim_m3_2."""
        return self._pt(self.cden, process, temp)

    def cap_perimeter(self, process: str = "tt", temp: float = 27.0) -> float:
        """Perimeter capacitance [F/um] of cap_mim_m3_2: C = Ca*W*L + Cp*2*(W+L)."""
        return self._pt(self.cper, process, temp)

    def cap_value(self, w_um: float, l_um: float, mf: int = 1, process: str = "tt") -> float:
        return mf * (self.cap_density(process) * w_um * l_um
                     + self.cap_perimeter(process) * 2 * (w_um + l_um))

    def cap_sigma(self, w_um: float, l_um: float, mf: int = 1) -> float:
        """sigma(dC/C) of mf parallel cap_mim_m3_2 of w x l: cap_A/sqrt(w*l*mf)."""
        return self.cap_A / math.sqrt(w_um * l_um * mf)

    # ---- bookkeeping ----
    @property
    def corners(self) -> list[tuple[str, float]]:
        return sorted({(k[2], k[3]) for k in self.qg},
                      key=lambda c: (["tt", "ss", "ff", "sf", "fs"].index(c[0])
                                     if c[0] in ("tt", "ss", "ff", "sf", "fs") else 9, c[1]))

    _TABLES = ("ron", "leak", "qg", "cgg", "cj", "cdoff", "cj_nogeo", "vth_t", "vth_cc", "kp_t", "rsh", "rend",
               "rfit_err", "cden", "cper")
    _SCALARS = ("res_A", "res_A_body", "res_A_head", "cap_A")

    def to_dict(self) -> dict:
        d = {t: [list(k) + [v] for k, v in sorted(getattr(self, t).items(), key=str)]
             for t in self._TABLES}
        d.update({s: getattr(self, s) for s in self._SCALARS})
        d["res_mc"] = self.res_mc
        d["cap_mc"] = self.cap_mc
        d["meta"] = self.meta
        return d

    @classmethod
    def from_dict(cls, d: dict) -> "KitData":
        k = cls()
        for t in cls._TABLES:
            setattr(k, t, {tuple(r[:-1]): float(r[-1]) for r in d.get(t, [])})
        for s in cls._SCALARS:
            setattr(k, s, float(d.get(s, math.nan)))
        k.res_mc = [list(r) for r in d.get("res_mc", [])]
        k.cap_mc = [list(r) for r in d.get("cap_mc", [])]
        k.meta = dict(d.get("meta", {}))
        return k
