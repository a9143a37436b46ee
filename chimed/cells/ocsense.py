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

1. K for a replica whose L differs from the power device's is not m·W_n/W·L/L_power: a 0.15 or
   0.18 µm channel has series resistance and velocity saturation that a 10 µm one has not.  K is
   read from a measured table (TABLE_V, RHO_P, TABLE_L, R_REP below; ocsense_bench.replica_table,
   tt, 1.8 V, 27 °C, gates at 1.8 V): the power nfet's R_on·W per power-device L (0.15 µm, the
   earlier bridge, and 0.18 µm, the bridge's, both with 5 µm fingers; 3.5 µm fingers, which the
   bridge had for a while, give 2 % more at 0.18 µm — that row is no longer held), and the R of
   one W_REP nfet and of two in series per L, each vs V_DS (across the stack).  rho_power takes
   the power device's L (the bridge's) and refuses a length the table does not hold; the cell
   refuses a bridge finger other than the one its row was measured with.
   K = R_replica(V*)/R_on(V*) at V* = I_ref·R_replica, the voltage where the comparator compares
   them (``replica_k``); the replica's L is interpolated in the table for K·I_ref = trip_target
   (``replica_design``; R is linear in L to 0.1 %: ≈ 9.9 kΩ/µm at 0.1 V).  A stack is measured as
   a stack: its upper nfet's source is not at ground (body effect, less gate drive), so two in
   series are 1–7 % above twice one nfet at half the voltage (0.06–0.30 V across the stack, 4 %
   at 0.19 V); scaling one nfet put the trip of a two-nfet replica 4 % above K·I_ref.  The
   replica-only deck (ocsense_bench.tracking, an ideal comparator) reproduces K·I_ref within
   0.1 % at tt (tests/test_cell_ocsense.py measures it again, and the table itself).
2. Tracking, measured with the 0.18 µm power nfet (5 µm fingers): trip of an ideal comparator
   with an ideal I_ref, relative to tt/1.8 V/27 °C, over the 45 corners (ocsense_bench.tracking;
   earpiece as the core renders it, I_ref = 1 µA, L = 18.04 µm, V* = 190 mV); in brackets × the
   bias block's I_B at that corner (reports/cells/earpiece/bias.md, "I ibn_ocs": 0.40 µA at
   −40 °C, 0.49 µA at 27 °C, 0.61 µA at 125 °C, ×0.80…×1.245):

   | corner  | −40 °C        | 27 °C         | 125 °C        |
   |---------|---------------|---------------|---------------|
   | tt 1.62 | 0.953 (0.77)  | 0.986 (0.98)  | 1.019 (1.25)  |
   | tt 1.80 | 0.957 (0.79)  | 1.000 (1.00)  | 1.041 (1.28)  |
   | tt 1.98 | 0.955 (0.79)  | 1.004 (1.01)  | 1.049 (1.29)  |
   | ss 1.62 | 0.999 (0.81)  | 1.041 (1.04)  | 1.080 (1.34)  |
   | ss 1.80 | 1.007 (0.84)  | 1.060 (1.07)  | 1.110 (1.38)  |
   | ss 1.98 | 1.006 (0.85)  | 1.065 (1.08)  | 1.120 (1.39)  |
   | ff 1.62 | 0.924 (0.74)  | 0.944 (0.92)  | 0.964 (1.17)  |
   | ff 1.80 | 0.925 (0.76)  | 0.954 (0.94)  | 0.980 (1.19)  |
   | ff 1.98 | 0.922 (0.76)  | 0.957 (0.95)  | 0.987 (1.20)  |
   | sf 1.62 | 0.946 (0.76)  | 0.983 (0.97)  | 1.020 (1.25)  |
   | sf 1.80 | 0.947 (0.78)  | 0.994 (0.99)  | 1.038 (1.27)  |
   | sf 1.98 | 0.943 (0.78)  | 0.996 (0.99)  | 1.044 (1.28)  |
   | fs 1.62 | 0.958 (0.78)  | 0.988 (0.98)  | 1.017 (1.25)  |
   | fs 1.80 | 0.967 (0.81)  | 1.006 (1.01)  | 1.044 (1.29)  |
   | fs 1.98 | 0.967 (0.81)  | 1.012 (1.02)  | 1.053 (1.30)  |

   Span: 0.922…1.120 alone, 0.7395…1.394 with I_B (loud as the core renders it, L 13.215 µm,
   V* = 136 mV: 0.915…1.120 and 0.7395…1.394; earpiece at the cell's default I_ref 0.8 µA, two
   nfets of 11.255 µm: 0.923…1.115 and 0.7396…1.388).  With 3.5 µm fingers at 0.18 µm the same
   replica had spanned 0.886…1.141 alone and 0.720…1.418 with I_B (loud), with the 0.15 µm
   power nfet 0.871…1.180 and 0.732…1.474.  Other replicas, measured with the 0.15 µm power nfet
   at V* ≈ 0.1 V (min…max alone / with I_B): the old 125 × 1/0.15: 0.782…1.088 / 0.821…1.327;
   42 × 0.42/0.15: 0.719…1.198 / 0.801…1.396; 60 × 1/0.25: 0.828…1.084 / 0.788…1.325;
   18 × 0.42/0.5, 45 × 1/0.5, 23 × 1/1, 8 × 0.42/1.25, 2–4 × 0.42/2.5–5, 2 × 1/12, 1 × 0.5/12,
   1 × 1/20: 0.83–0.89 … 1.13–1.21 / 0.70–0.75 … 1.34–1.48.  From L ≈ 0.5 µm on the replica is a
   long-channel device whose resistance rises with temperature faster than the short power
   device's (against the 0.15 µm one +12 % at 125 °C, against the 0.18 µm one with 3.5 µm fingers
   +7 %, tt 1.8 V), in the same direction as the bias block's PTAT-like I_B: splitting it into
   more units does not help, only L ≤ 0.25 µm units tracked better — at 60–125 devices.
3. Error budget of the trip over the window (0.297–0.742 A, a ratio of 2.50), the 0.18 µm power
   nfet with 5 µm fingers:
   * process/supply/temperature (replica tracking × I_B, same corner): 0.739…1.395 (the span
     above, 0.7395…1.3944, rounded outward; ratio 1.89); the nominal trip is put at the window's
     geometric middle / √(0.739·1.395) (trip_target: 0.4625 A), so the worst corners sit at
     0.342 A and 0.645 A, 15.1 % inside either limit;
   * replica mismatch (tt_mm, 40 samples, one 0.42 × 10 µm nfet at 0.1 V): σ = 0.33 % of R
     (the old 125-unit stack: 0.17 %) — negligible;
   * comparator offset and the pr/pb mirror (the rest of the Monte Carlo): σ ≈ 3.6–4.0 % of the
     trip (bench MC, 400 samples, tt/1.8 V/27 °C, ocsense_bench.run with the 5 µm-finger bridge:
     earpiece 3.6 %, loud 4.0 %, the same as with 3.5 µm fingers; with the 0.15 µm power nfet,
     V* ≈ 0.1 V against ≈ 0.19 V and 0.14 V now, the same runs gave 4.8 % and 5.7 %; the old
     cell 3.7 % and 5.1 % with other random draws of the same comparator);
   * the bench itself uses an ideal I_B: its corners show the tracking alone (≥ 42 % margin).
   At the two extreme corners (ff/1.62 V/−40 °C and ss/1.98 V/125 °C, both configurations) the
   15.1 % left is ≈ 4σ of the comparator's offset (earpiece 4.2σ, loud 3.8σ); at every other
   corner and at nominal more.  With 3.5 µm fingers the replica left 12.7 % there, ≈ 3σ; with
   the 0.15 µm power nfet 11.4 %, ≈ 2σ, and the old 125-unit stack ≈ 3σ.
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
RHO_P = {                # power nfet R_on·W (Ω·µm) per TABLE_V; key: its L (µm)
    0.15: (769.5, 792.9, 817.4, 843.3, 870.7, 915.3, 966.1),
    0.18: (892.8, 921.6, 951.9, 983.6, 1017.0, 1070.7, 1130.7),
}
RHO_P_FINGER = {0.15: 5.0, 0.18: 5.0}   # the finger width (µm) each row was measured with
TABLE_L = (1.0, 2.0, 4.0, 6.0, 8.0, 10.0, 12.0, 16.0, 20.0)   # replica L (µm); 20: the model's top
R_REP = {        # resistance (kΩ) of m nfets W_REP × L in series, per TABLE_L row and TABLE_V
    1: (         # (the voltage across the stack); key: m.  One nfet:
        (10.466, 10.673, 10.888, 11.111, 11.343, 11.707, 12.094),        # L = 1
        (19.915, 20.333, 20.769, 21.222, 21.694, 22.441, 23.239),        # L = 2
        (39.998, 40.796, 41.623, 42.482, 43.376, 44.783, 46.280),        # L = 4
        (59.200, 60.364, 61.573, 62.829, 64.135, 66.194, 68.384),        # L = 6
        (78.368, 79.899, 81.488, 83.139, 84.856, 87.566, 90.448),        # L = 8
        (97.504, 99.396, 101.362, 103.406, 105.530, 108.883, 112.449),   # L = 10
        (116.657, 118.914, 121.257, 123.693, 126.227, 130.224, 134.476),  # L = 12
        (154.992, 157.977, 161.078, 164.301, 167.654, 172.944, 178.572),  # L = 16
        (193.345, 197.061, 200.920, 204.932, 209.105, 215.690, 222.697),  # L = 20
    ),
    2: (         # two in series, measured as a stack (the upper nfet's source is not at ground)
        (20.915, 21.297, 21.694, 22.108, 22.540, 23.223, 23.954),        # L = 1
        (39.794, 40.555, 41.348, 42.175, 43.037, 44.402, 45.862),        # L = 2
        (79.952, 81.456, 83.021, 84.650, 86.347, 89.029, 91.889),        # L = 4
        (118.338, 120.542, 122.836, 125.224, 127.712, 131.648, 135.847),  # L = 6
        (156.658, 159.560, 162.580, 165.725, 169.003, 174.187, 179.721),  # L = 8
        (194.909, 198.497, 202.231, 206.120, 210.173, 216.585, 223.429),  # L = 10
        (233.195, 237.471, 241.920, 246.555, 251.385, 259.027, 267.184),  # L = 12
        (309.824, 315.477, 321.359, 327.488, 333.875, 343.979, 354.768),  # L = 16
        (386.490, 393.523, 400.840, 408.462, 416.408, 428.980, 442.402),  # L = 20
    ),
}
# Where the nominal trip is put: the measured trip factor over the 45 corners (replica tracking ×
# the bias block's I_B, module docstring) spans TRACK_LO..TRACK_HI of its tt/1.8 V/27 °C value;
# the nominal trip is the window's geometric middle divided by that span's geometric middle, so
# that the corners sit symmetrically (in ratio) inside the window
TRACK_LO, TRACK_HI = 0.739, 1.395


def _interp(xs, ys, x, what):
    if not xs[0] - 1e-12 <= x <= xs[-1] + 1e-12:
        raise ValueError(f"ocsense replica: {what} = {x:.4g} outside the measured "
                         f"{xs[0]:g}..{xs[-1]:g}")
    return float(np.interp(x, xs, ys))


def rho_power(v: float, l_power: float) -> float:
    """Power nfet R_on·W (Ω·µm) at drain voltage v (measured, TABLE_V) for the power device of
    length l_power (µm): only the lengths RHO_P was measured at; another length is an error (its
    row has to be measured: ``python -m chimed.benches.ocsense_bench --table``)."""
    for l_m, row in RHO_P.items():
        if abs(l_power - l_m) < 1e-6:
            return _interp(TABLE_V, row, v, "V_DS")
    raise ValueError(f"ocsense replica: power nfet L = {l_power:g} µm is not in the measured "
                     f"table (RHO_P holds L = {', '.join(f'{l:g}' for l in RHO_P)} µm); measure "
                     f"its row with ocsense_bench.replica_table(..., l_p={l_power:g})")


def _stack_rows(m: int):
    if m not in R_REP:
        raise ValueError(f"ocsense replica: a stack of {m} nfets is not in the measured table "
                         f"(R_REP holds stacks of {', '.join(str(k) for k in R_REP)})")
    return R_REP[m]


def r_replica(m: int, l: float, v: float) -> float:
    """Resistance (Ω) of the replica, m nfets W_REP × l in series, at voltage v across the stack
    (measured table, bilinear: R is linear in L to 0.1 % over 4–20 µm).  Stacks are measured as
    stacks, not scaled from one nfet: the upper nfet's source sits at a fraction of v (body effect,
    less gate drive), two in series are 1–7 % above twice one nfet at half the voltage."""
    col = [_interp(TABLE_V, row, v, "V_DS") for row in _stack_rows(m)]
    return 1e3 * _interp(TABLE_L, col, l, "replica L")


def r_replica_unit(l: float, v: float) -> float:
    """Resistance (Ω) of one replica nfet W_REP × l at drain voltage v (measured table)."""
    return r_replica(1, l, v)


def replica_k(m: int, l: float, i_ref: float, w_power: float, l_power: float
              ) -> tuple[float, float]:
    """(K, V*): the replica of m series nfets W_REP × l carries i_ref at V*; K = R_replica/R_on of
    the power nfet of width w_power and length l_power, both at V* (the comparator compares them
    at equal voltage), from the measured table.  K is not m·W_n/W_REP·l/l_power: the long replica
    and the short power device differ per square (series resistance, velocity saturation), so it
    is read from kit data, not scaled."""
    v = 0.1
    for _ in range(30):
        v_new = i_ref * r_replica(m, l, v)
        if abs(v_new - v) < 1e-9:
            break
        v = v_new
    return r_replica(m, l, v) * w_power / rho_power(v, l_power), v


def trip_target(spec: Spec) -> float:
    """Nominal (tt, 1.8 V, 27 °C, ideal I_B) trip current the replica is sized for."""
    lo, hi = trip_window(spec)
    return math.sqrt(lo * hi) / math.sqrt(TRACK_LO * TRACK_HI)


def replica_design(spec: Spec, i_ref: float, w_power: float, l_power: float,
                   m: int | None = None) -> tuple[int, float]:
    """(m, L): the fewest series nfets W_REP (one unless L would pass the table's 20 µm; the
    stacks the table holds) and their L (5 nm grid) for K·I_ref = trip_target, the power nfet
    w_power × l_power."""
    i_t = trip_target(spec)
    v = 0.1
    for _ in range(30):   # V* of the power device carrying i_t
        v_new = i_t * rho_power(v, l_power) / w_power
        if abs(v_new - v) < 1e-9:
            break
        v = v_new
    r_need = v / i_ref
    if m is None:
        fit = [k for k in sorted(R_REP) if r_replica(k, TABLE_L[-1], v) >= r_need]
        if not fit:
            raise ValueError(f"ocsense replica: {r_need / 1e3:.4g} kΩ at {v:.3g} V is more than "
                             f"the longest measured stack ({max(R_REP)} × {TABLE_L[-1]:g} µm)")
        m = fit[0]
    col = [1e3 * _interp(TABLE_V, row, v, "V_DS") for row in _stack_rows(m)]
    l = _interp(col, TABLE_L, r_need, "replica R")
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
            m, p["l_u"] = replica_design(spec, p["n_ref"] * p["i_b"], p["w_power"], p["l"],
                                         p["m_stack"] if "m_stack" in overrides else None)
            p["m_stack"] = m
        l_m = next((l for l in RHO_P_FINGER if abs(l - p["l"]) < 1e-6), None)
        if l_m is not None and abs(p["w_finger"] - RHO_P_FINGER[l_m]) > 0.01:
            raise ValueError(f"ocsense: the power nfet's R_on·W at L = {l_m:g} µm is measured "
                             f"with {RHO_P_FINGER[l_m]:g} µm fingers, the bridge has "
                             f"{p['w_finger']:.3g} µm (measure the row again)")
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
        m, l_u = replica_design(spec, n_ref * I_B_NOM, b["w_n"], b["l"])
        return {"w_u": W_REP, "l_u": l_u, "m_stack": m, "l": b["l"], "w_power": b["w_n"],
                "w_finger": b["w_n"] / b["nf_n"], "n_ref": n_ref,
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
        return replica_k(p["m_stack"], p["l_u"], p["n_ref"] * p["i_b"], p["w_power"],
                         p["l"])[0]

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
