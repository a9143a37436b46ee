"""H-bridge power stage (both legs) and the composite leg used by the benches.

Subcircuits (bridge.spice.j2):

    .subckt bridge_leg pg ng out vddp vssp
        pg   pfet gate (low = pfet on)        ng  nfet gate (high = nfet on)
        out  leg output (OUTA or OUTB)        vddp, vssp  power supply and ground of the leg
    .subckt bridge pga nga pgb ngb outa outb vddp vssp      (two bridge_leg instances)

Power devices: sky130_fd_pr__pfet_01v8 / nfet_01v8, multi-finger (nf = W / finger width),
sized by the hand analysis (chimed/hand/bridge.py, Section.derived) when it is there.

Composite leg (bridge_leg_full.spice.j2, class Leg) — dead time + two tapered drivers + power
devices, for the benches and the top level:

    .subckt leg in en dt1 dt0 out pg ng vdt vdd vddp vss vssp
        in   PWM comparator output (digital; high = OUT high)
        en   1 = run, 0 = safe state: pfet off, nfet on (OUT low) — the controller's "both
             outputs low" safe state
        dt1 dt0   dead-time code (0 = no dead time, 1–3 increasing)
        pg ng     power gates (exposed for measurement)
        vdt  dead-time cell supply   vdd  driver supply   vddp  power-device supply
        vss  logic/driver ground     vssp power ground
    (all supplies are one net on chip; the benches keep them apart to measure each current)
"""
from __future__ import annotations

import functools
import math
import subprocess

from ..paths import ROOT, build_dir
from ..render import render
from ..spec import Spec
from . import Cell, CellLimit, check_no_ideal
from .driver import fet

# Starting point until the hand analysis lands (issue 3 brief): W_n ≈ 3000 µm, W_p ≈ 7000 µm at
# L = 0.15 µm, ~5 µm fingers, taper 5 with 4 stages (even: non-inverting chain).
FALLBACK = {"w_nfet_um": 3000.0, "w_pfet_um": 7000.0, "l_um": 0.15, "finger_um": 5.0,
            "n_stages": 4, "taper": 5.0, "beta": 2.0, "source": "fallback (brief)"}


def _landed(*rel: str) -> bool:
    """True when every file is committed (the hand analysis is used once it has landed, not
    while its author is still editing it in the shared tree)."""
    try:
        r = subprocess.run(["git", "ls-files", "--error-unmatch", *rel], cwd=ROOT,
                           capture_output=True, text=True)
    except FileNotFoundError:
        return False
    return r.returncode == 0


@functools.lru_cache(maxsize=8)
def _hand(config: str, file: str) -> dict:
    """Bridge and taper values from the hand analysis, or the fallback when it is not there.

    The pfet and nfet chains use the hand analysis's stage count N and taper u; their widths are
    scaled to each chain's own load (stage_widths), the last stage of each chain driving its
    power gate.
    """
    from .. import spec as spec_mod
    out = dict(FALLBACK)
    if not _landed("chimed/hand/bridge.py", "chimed/hand/taper.py", "chimed/kit/__init__.py"):
        return out
    from .. import kit
    from ..hand import bridge as hb
    from ..hand import taper as ht
    s = spec_mod.load(file)
    k = kit.characterize()
    hb_d = hb.analyze(s, k, outdir=build_dir("hand_for_cells", config)).derived
    ht_d = ht.analyze(s, k, outdir=build_dir("hand_for_cells", config)).derived
    out.update(w_nfet_um=float(hb_d["w_nfet_um"]), w_pfet_um=float(hb_d["w_pfet_um"]),
               l_um=float(hb_d["l_um"]), finger_um=float(hb_d["finger_w_um"]),
               n_stages=int(ht_d["n_stages"]), taper=float(ht_d["taper"]),
               ron_n_worst=hb_d.get("ron_n_worst"), ron_p_worst=hb_d.get("ron_p_worst"),
               worst_corner=hb_d.get("worst_corner"), p10_w=hb_d.get("p10_w"),
               source="chimed/hand/bridge.py + taper.py")
    return out


def hand_defaults(spec: Spec) -> dict:
    return dict(_hand(spec.config, str(spec.file)))


# Source/drain stripe between two gates of the power devices as the layout draws it (µm; wider
# than the contacted minimum for the m1 current density, chimed/cells/bridge_layout.py SD): the
# netlist's AD/AS/PD/PS, and so the junction charge and leakage, follow it.
SD_UM = 0.34


def ron_limit_total(spec: Spec) -> float:
    """Rp + Rn at the worst corner: the largest on-resistance both rows of the table allow.

    Efficiency ≥ η at 50 mW: P_CL/P_o = (R_n + R_p)/R_L (chimed/hand/bridge.py's model), and
    the whole chip's quiescent power at the idle row's limit, V_DD,min·I_idle, comes out of the
    same loss: R ≤ R_L·(1/η − 1 − V_DD,min·I_idle/50 mW).  Output power: P10 = k_THD·P_clip
    with P_clip = (V_DD,min·R_L/(R_L + R))²/(2 R_L) (bridge.p_clip, k_THD from
    bridge.thd_power_factor): R ≤ V_DD,min·R_L/√(2 R_L·P10/k_THD) − R_L.  The smaller of the two."""
    from ..hand import bridge as hb
    rl, v = spec.load_ohm, spec.supply_min
    eta = spec.row("efficiency").limit_si
    i_idle = spec.row("idle_current").limit_si
    r_eta = rl * (1 / eta - 1 - v * i_idle / hb.P_EFF_W)
    kt = hb.thd_power_factor()["factor_total"]
    r_p10 = v * rl / math.sqrt(2 * rl * spec.row("output_power").limit_si / kt) - rl
    return min(r_eta, r_p10)


class Bridge(Cell):
    name = "bridge"
    template = "spice/bridge.spice.j2"
    pins = ("pga", "nga", "pgb", "ngb", "outa", "outb", "vddp", "vssp")
    leg_pins = ("pg", "ng", "out", "vddp", "vssp")

    def default_params(self, spec: Spec) -> dict:
        h = hand_defaults(spec)
        l = float(h["l_um"])
        return {"w_n": float(h["w_nfet_um"]), "w_p": float(h["w_pfet_um"]), "l": l,
                "nf_n": int(math.ceil(h["w_nfet_um"] / h["finger_um"] - 1e-9)),
                "nf_p": int(math.ceil(h["w_pfet_um"] / h["finger_um"] - 1e-9))}

    def netlist(self) -> str:
        text = render(self.template, name=self.name, pins=self.pins, leg_pins=self.leg_pins,
                      fet=functools.partial(fet, sd=SD_UM), **self.params)
        check_no_ideal(text, self.name)
        return text

    def limits(self) -> list[CellLimit]:
        s = self.spec
        budget = s.budget_current["drivers_bridge"]
        return [
            CellLimit("ron_total", "max", ron_limit_total(s), "ohm",
                      "Rp+Rn at the worst corner: the smaller of what the efficiency row (the "
                      "conduction loss and the chip's quiescent power at the idle limit within "
                      "1/η − 1 of 50 mW) and the output-power row (clipping at V_DD,min, "
                      "10 % THD+N) allow (chimed/cells/bridge.py: ron_limit_total)"),
            CellLimit("idle_current", "max", budget, "A",
                      "budget.idle_current.drivers_bridge (both legs switching in phase at the "
                      "carrier, 50 % duty, drivers and power devices)"),
            CellLimit("shoot_charge", "max", shoot_limit(s), "C",
                      "shoot-through charge per power edge ≤ 10 % of the drivers_bridge budget "
                      "spread over the 4 power edges per carrier period (2 legs × 2 edges)"),
        ]


def shoot_limit(spec: Spec) -> float:
    """Shoot-through charge per edge: at most 10 % of the drivers_bridge budget spread over the
    four power edges per carrier period (two per leg, two legs)."""
    return 0.10 * spec.budget_current["drivers_bridge"] / (4 * spec.carrier_hz)


class Leg(Cell):
    """Dead time + pfet/nfet drivers + power devices of one leg (composite of the cells)."""
    name = "leg"
    template = "spice/bridge_leg_full.spice.j2"
    pins = ("in", "en", "dt1", "dt0", "out", "pg", "ng", "vdt", "vdd", "vddp", "vss", "vssp")

    def __init__(self, spec: Spec, dt: dict | None = None, drv_p: dict | None = None,
                 drv_n: dict | None = None, bridge: dict | None = None):
        from .deadtime import DeadTime
        from .driver import Driver
        self.spec = spec
        self.drv_p = Driver(spec, "p", **(drv_p or {}))
        self.drv_n = Driver(spec, "n", **(drv_n or {}))
        if self.drv_p.inverting != self.drv_n.inverting:
            raise ValueError("pfet and nfet chains must have the same stage-count parity")
        dt = dict(dt or {})
        dt.setdefault("invert", self.drv_n.inverting)
        self.dt = DeadTime(spec, **dt)
        self.bridge = Bridge(spec, **(bridge or {}))
        self.params = {}

    def default_params(self, spec: Spec) -> dict:
        return {}

    def netlist(self) -> str:
        text = render(self.template, name=self.name, pins=self.pins,
                      subckts=[self.dt.netlist(), self.drv_p.netlist(), self.drv_n.netlist(),
                               self.bridge.netlist()])
        check_no_ideal(text, self.name)
        return text

    def limits(self) -> list[CellLimit]:
        return self.bridge.limits()
