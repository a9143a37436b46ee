"""Over-current sense of one bridge leg (low side: the power nfet).

    .subckt ocsense out ng oc ibn vdd vss
        out  the leg output = drain of the power nfet (its source is vss)
        ng   the power nfet's gate (the replica gets the same gate drive)
        oc   digital flag, high while the power nfet is on and carries more than the trip current
        ibn  bias: the bias block sinks I_B (nominal I_B_NOM) from this pin (a pfet diode here)
        vdd vss  supply

Scheme: the sense FET of Colli-Menchi 2015, §3.3.5, eq. 3.44 is a *replica* K times weaker than
the power nfet — one minimum-width nfet (W_REP = 0.42 µm) of long L (or m_stack of them in series),
gate on ng — so in triode its resistance is K·R_on and follows the power device over process,
supply and temperature (within the tracking measured below).  Instead of forcing equal V_DS with
an amplifier (bias current the budget has no room for), the replica carries a reference current
I_ref = n_ref·I_B; a comparator flags V(out) = I·R_on > V(rep) = I_ref·K·R_on, i.e.
I > I_trip = K·I_ref — eq. 3.44 with R_sense replaced by I_ref.  While the nfet is off the replica
is off, the reference source has no headroom and the comparator's tail sits in triode: the cell
draws current only while the nfet is on (half the time in BD idle).  The comparator output is
reset low while ng is low, so the switching edges cannot raise a false flag; the two legs' flags
are ORed at the top level.  Limitation: only the low-side current is seen (a short of OUT to
ground is carried by a pfet); in BTL a short across the load or to V_DD always passes through a
low-side nfet.

Replica sizing (issue 14, item 3).  The replica used to be 125 nfets of 1 µm × 0.15 µm in series
(the power device's L, K = m·W_n/w_u): 2 × 124 of the core's device instances.  What the trip needs
was measured instead (all numbers ngspice, combined models):

1. K for a replica whose L differs from the power device's is not m·W_n/W·L/0.15: a 0.15 µm
   channel has series resistance and velocity saturation that a 10 µm one has not.  K is read
   from a measured table (TABLE_V, RHO_P, TABLE_L, R_REP below; ocsense_bench.replica_table, tt,
   1.8 V, 27 °C, gates at 1.8 V): the power nfet's R_on·W (5 µm fingers) and one W_REP nfet's R
   per L, each vs V_DS.  K = R_replica(V*)/R_on(V*) at V* = I_ref·R_replica, the voltage where the
   comparator compares them (``replica_k``); the replica's L is interpolated in the table for
   K·I_ref = trip_target (``replica_design``; R is linear in L to 0.1 %: ≈ 9.9 kΩ/µm at 0.1 V).
   The replica-only deck (ocsense_bench.tracking, an ideal comparator) reproduces K·I_ref within
   0.1 % at tt (tests/test_cell_ocsense.py measures it again, and the table itself).
2. Tracking: trip of an ideal comparator with an ideal I_ref, relative to tt/1.8 V/27 °C, over the
   45 corners (ocsense_bench.tracking; earpiece as the core renders it, I_ref = 1 µA, L = 9.8 µm,
   V* = 99 mV); in brackets × the bias block's I_B at that corner (reports/cells/earpiece/bias.md,
   "I ibn_ocs": 0.40 µA at −40 °C, 0.49 µA at 27 °C, 0.61 µA at 125 °C, ×0.80…×1.245):

   | corner  | −40 °C        | 27 °C         | 125 °C        |
   |---------|---------------|---------------|---------------|
   | tt 1.62 | 0.969 (0.78)  | 1.019 (1.01)  | 1.130 (1.39)  |
   | tt 1.80 | 0.936 (0.77)  | 1.000 (1.00)  | 1.122 (1.38)  |
   | tt 1.98 | 0.892 (0.74)  | 0.970 (0.97)  | 1.103 (1.36)  |
   | ss 1.62 | 0.945 (0.77)  | 1.054 (1.05)  | 1.178 (1.46)  |
   | ss 1.80 | 0.935 (0.78)  | 1.049 (1.06)  | 1.180 (1.47)  |
   | ss 1.98 | 0.919 (0.77)  | 1.036 (1.05)  | 1.169 (1.46)  |
   | ff 1.62 | 0.925 (0.74)  | 1.036 (1.02)  | 0.910 (1.11)  |
   | ff 1.80 | 0.923 (0.75)  | 0.981 (0.97)  | 0.896 (1.09)  |
   | ff 1.98 | 0.914 (0.75)  | 0.908 (0.90)  | 0.871 (1.06)  |
   | sf 1.62 | 0.961 (0.77)  | 1.015 (1.00)  | 1.129 (1.38)  |
   | sf 1.80 | 0.929 (0.76)  | 0.995 (0.99)  | 1.120 (1.37)  |
   | sf 1.98 | 0.887 (0.73)  | 0.966 (0.96)  | 1.100 (1.35)  |
   | fs 1.62 | 0.977 (0.79)  | 1.023 (1.02)  | 1.130 (1.39)  |
   | fs 1.80 | 0.942 (0.79)  | 1.004 (1.01)  | 1.124 (1.39)  |
   | fs 1.98 | 0.898 (0.75)  | 0.974 (0.98)  | 1.105 (1.37)  |

   Span: 0.871…1.180 alone, 0.733…1.466 with I_B (earpiece at I_ref 0.8 µA, L 12.2: the same to
   0.002; loud, L 7.5: 0.866…1.188 and 0.732…1.474).  Other replicas, same measurement (min…max
   alone / with I_B): the old 125 × 1/0.15: 0.782…1.088 / 0.821…1.327; 42 × 0.42/0.15:
   0.719…1.198 / 0.801…1.396; 60 × 1/0.25: 0.828…1.084 / 0.788…1.325; 18 × 0.42/0.5, 45 × 1/0.5,
   23 × 1/1, 8 × 0.42/1.25, 2–4 × 0.42/2.5–5, 2 × 1/12, 1 × 0.5/12, 1 × 1/20: 0.83–0.89 …
   1.13–1.21 / 0.70–0.75 … 1.34–1.48.  From L ≈ 0.5 µm on the replica is a long-channel device
   whose resistance rises with temperature faster than the 0.15 µm power device's (+12 % at
   125 °C), in the same direction as the bias block's PTAT-like I_B: splitting it into more units
   does not help, only L ≤ 0.25 µm units track better — at 60–125 devices.
3. Error budget of the trip over the window (0.297–0.742 A, a ratio of 2.50):
   * process/supply/temperature (replica tracking × I_B, same corner): 0.732…1.474 (ratio 2.01);
     the nominal trip is put at the window's geometric middle / √(0.732·1.474) (trip_target:
     0.452 A), so the worst corners sit at 0.331 A and 0.666 A, 11.4 % inside either limit;
   * replica mismatch (tt_mm, 40 samples, one 0.42 × 10 µm nfet at 0.1 V): σ = 0.33 % of R
     (the old 125-unit stack: 0.17 %) — negligible;
   * comparator offset and the pr/pb mirror (the rest of the Monte Carlo): σ ≈ 5–6 % of the trip
     (bench MC, 40 samples, reports/cells/*/ocsense.md; the old cell gave 3.7 % and 5.1 % with
     other random draws of the same comparator);
   * the bench itself uses an ideal I_B: its corners show the tracking alone (≥ 25 % margin).
   At the two extreme corners (sf/1.98 V/−40 °C, ss/1.8 V/125 °C) the 11.4 % left is ≈ 2σ of the
   comparator's offset; at every other corner and at nominal more.  The old 125-unit stack left
   ≈ 3σ there: one device instead of 125 costs that margin (stated; 60 × 1/0.25 would restore
   most of it at 60 devices).
"""
from __future__ import annotations

import math

import numpy as np

from ..render import render
from ..spec import Spec
from . import Cell, CellLimit, check_no_ideal
from .driver import fet

I_B_NOM = 0.2e-6  # bias current the bias block sinks from ibn (A)
I_TAIL = 2 * I_B_NOM  # comparator tail while the nfet is on (A): see default_params


def i_peak_max(spec: Spec) -> float:
    """Largest load current of normal operation: full clipping (square wave) at the highest
    supply into R_L with zero switch resistance, V_DD,max / R_L (≥ the P10 % peak)."""
    return spec.supply_max / spec.load_ohm


def trip_window(spec: Spec) -> tuple[float, float]:
    """(lowest, highest) allowed trip current.

    Low: 1.2 × the largest normal peak (a speaker's impedance dips to ~0.8 × its nominal value
    near resonance).  High: 3 × that peak — the power nfet then still works in triode
    (V_DS = I·R_on ≤ 0.3 V, its saturation current is several amperes) and the output straps and
    pads must carry it: the layout sizes them for this current (stated constraint)."""
    i = i_peak_max(spec)
    return 1.2 * i, 3.0 * i


# ---- replica: measured kit data (chimed.benches.ocsense_bench.replica_table: tt, 1.8 V, 27 °C,
# combined models, gates at 1.8 V; `python -m chimed.benches.ocsense_bench --table`) -------------
W_REP = 0.42                                   # replica width (µm): one minimum-width nfet
TABLE_V = (0.02, 0.06, 0.10, 0.14, 0.18, 0.24, 0.30)   # drain voltage (V)
RHO_P = (769.5, 792.9, 817.4, 843.3, 870.7, 915.3, 966.1)  # power R_on·W (Ω·µm), 5 µm fingers
TABLE_L = (1.0, 2.0, 4.0, 6.0, 8.0, 10.0, 12.0, 16.0, 20.0)   # replica L (µm); 20: the model's top
R_REP = (                                      # resistance (kΩ) of one nfet W_REP × L, per TABLE_V
    (10.466, 10.673, 10.888, 11.111, 11.343, 11.707, 12.094),        # L = 1
    (19.915, 20.333, 20.769, 21.222, 21.694, 22.441, 23.239),        # L = 2
    (39.998, 40.796, 41.623, 42.482, 43.376, 44.783, 46.280),        # L = 4
    (59.200, 60.364, 61.573, 62.829, 64.135, 66.194, 68.384),        # L = 6
    (78.368, 79.899, 81.488, 83.139, 84.856, 87.566, 90.448),        # L = 8
    (97.504, 99.396, 101.362, 103.406, 105.530, 108.883, 112.449),   # L = 10
    (116.657, 118.914, 121.257, 123.693, 126.227, 130.224, 134.476),  # L = 12
    (154.992, 157.977, 161.078, 164.301, 167.654, 172.944, 178.572),  # L = 16
    (193.345, 197.061, 200.920, 204.932, 209.105, 215.690, 222.697),  # L = 20
)
# Where the nominal trip is put: the measured trip factor over the 45 corners (replica tracking ×
# the bias block's I_B, module docstring) spans TRACK_LO..TRACK_HI of its tt/1.8 V/27 °C value;
# the nominal trip is the window's geometric middle divided by that span's geometric middle, so
# that the corners sit symmetrically (in ratio) inside the window
TRACK_LO, TRACK_HI = 0.732, 1.474


def _interp(xs, ys, x, what):
    if not xs[0] - 1e-12 <= x <= xs[-1] + 1e-12:
        raise ValueError(f"ocsense replica: {what} = {x:.4g} outside the measured "
                         f"{xs[0]:g}..{xs[-1]:g}")
    return float(np.interp(x, xs, ys))


def rho_power(v: float) -> float:
    """Power nfet R_on·W (Ω·µm) at drain voltage v (measured, TABLE_V)."""
    return _interp(TABLE_V, RHO_P, v, "V_DS")


def r_replica_unit(l: float, v: float) -> float:
    """Resistance (Ω) of one replica nfet W_REP × l at drain voltage v (measured table,
    bilinear: R is linear in L to 0.1 % over 4–20 µm)."""
    col = [_interp(TABLE_V, row, v, "V_DS") for row in R_REP]
    return 1e3 * _interp(TABLE_L, col, l, "replica L")


def replica_k(m: int, l: float, i_ref: float, w_power: float) -> tuple[float, float]:
    """(K, V*): the replica of m series nfets W_REP × l carries i_ref at V*; K = R_replica/R_on of
    the power nfet of width w_power, both at V* (the comparator compares them at equal voltage),
    from the measured table.  K is not m·W_n/W_REP·l/0.15: the long replica and the 0.15 µm
    power device differ per square (series resistance, velocity saturation), so it is read from
    kit data, not scaled."""
    v = 0.1
    for _ in range(30):
        v_new = i_ref * m * r_replica_unit(l, v / m)
        if abs(v_new - v) < 1e-9:
            break
        v = v_new
    return m * r_replica_unit(l, v / m) * w_power / rho_power(v), v


def trip_target(spec: Spec) -> float:
    """Nominal (tt, 1.8 V, 27 °C, ideal I_B) trip current the replica is sized for."""
    lo, hi = trip_window(spec)
    return math.sqrt(lo * hi) / math.sqrt(TRACK_LO * TRACK_HI)


def replica_design(spec: Spec, i_ref: float, w_power: float, m: int | None = None
                   ) -> tuple[int, float]:
    """(m, L): the fewest series nfets W_REP (one unless L would pass the table's 20 µm) and
    their L (5 nm grid) for K·I_ref = trip_target."""
    i_t = trip_target(spec)
    v = 0.1
    for _ in range(30):   # V* of the power device carrying i_t
        v_new = i_t * rho_power(v) / w_power
        if abs(v_new - v) < 1e-9:
            break
        v = v_new
    r_need = v / i_ref
    if m is None:
        m = max(1, math.ceil(r_need / r_replica_unit(TABLE_L[-1], v)))
    col = [1e3 * _interp(TABLE_V, row, v / m, "V_DS") for row in R_REP]
    l = _interp(col, TABLE_L, r_need / m, "replica R")
    return m, round(round(l / 0.005) * 0.005, 3)


class OcSense(Cell):
    name = "ocsense"
    template = "spice/ocsense.spice.j2"
    pins = ("out", "ng", "oc", "ibn", "vdd", "vss")

    def __init__(self, spec: Spec, **overrides):
        super().__init__(spec, **overrides)
        p = self.params
        if "l_u" not in overrides:
            # the replica follows the reference current actually used (the core renders the cell
            # with n_ref = 2 at i_b = 0.5 µA: I_ref = 1 µA, not the 0.8 µA of the defaults)
            m, p["l_u"] = replica_design(spec, p["n_ref"] * p["i_b"], p["w_power"],
                                         p["m_stack"] if "m_stack" in overrides else None)
            p["m_stack"] = m
        if p["w_u"] != W_REP:
            raise ValueError(f"ocsense: the replica table is measured at W = {W_REP} µm, "
                             f"not {p['w_u']}")
        if "n_tail" not in overrides:
            # the comparator tail is a current (I_TAIL), whatever unit the bias block delivers
            p["n_tail"] = max(1, round(I_TAIL / p["i_b"]))

    def default_params(self, spec: Spec) -> dict:
        from .bridge import Bridge
        b = Bridge(spec).params
        # replica: one nfet W_REP × l_u (l_u from the measured table for K·I_ref = trip_target,
        # set in __init__ from the reference current actually used); m_stack series units
        n_ref = 4
        m, l_u = replica_design(spec, n_ref * I_B_NOM, b["w_n"])
        return {"w_u": W_REP, "l_u": l_u, "m_stack": m, "l": b["l"], "w_power": b["w_n"],
                "n_ref": n_ref,
                # comparator: at the trip its inputs differ by only I_trip·R_on ≈ 25–50 mV, so
                # its offset is the trip's spread: input pair 8/2 µm and mirror load 1/4 µm
                # (4× the pair's and 2× the load's gate area, the load further into strong
                # inversion: offset σ ≈ 7 % of the trip, was 11 %); tail two units of I_B so
                # the larger load's gates settle after the reset within a switching edge
                "n_tail": 2, "w_mir": 1.0, "l_mir": 4.0, "w_in": 8.0, "l_in": 2.0,
                "w_ld": 1.0, "l_ld": 4.0, "i_b": I_B_NOM}

    @property
    def k_ratio(self) -> float:
        """R_replica / R_on of the power nfet at the trip voltage (measured table)."""
        p = self.params
        return replica_k(p["m_stack"], p["l_u"], p["n_ref"] * p["i_b"], p["w_power"])[0]

    @property
    def i_trip_design(self) -> float:
        return self.k_ratio * self.params["n_ref"] * self.params["i_b"]

    def netlist(self) -> str:
        text = render(self.template, name=self.name, pins=self.pins, fet=fet,
                      k_ratio=self.k_ratio, **self.params)
        check_no_ideal(text, self.name)
        return text

    def limits(self) -> list[CellLimit]:
        s = self.spec
        lo, hi = trip_window(s)
        ipk = i_peak_max(s)
        return [
            CellLimit("trip_min", "min", lo, "A",
                      f"1.2 × the largest normal peak current V_DD,max/R_L = {ipk:.3f} A "
                      "(full clipping, zero switch resistance; speaker impedance dips ~20 %)"),
            CellLimit("trip_max", "max", hi, "A",
                      f"3 × {ipk:.3f} A: power nfet still in triode, output metal/pads sized for "
                      "it (layout constraint)"),
            CellLimit("flag_delay", "max", 0.1 / s.carrier_hz, "s",
                      "≤ 10 % of a carrier period at 1.5 × the trip current: the controller "
                      "qualifies oc over 3 clock cycles (rtl/README.md), the flag must be there "
                      "within the nfet's on-time"),
            CellLimit("idle_current", "max", s.budget_current["oc_sense"] / 2, "A",
                      "budget.idle_current.oc_sense shared by the two legs, BD idle"),
            CellLimit("false_flag", "max", 0.5, "V/VDD",
                      "no flag while switching at the largest normal peak current"),
        ]
