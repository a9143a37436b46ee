"""The kit characterisation decks: what is simulated, at which sizes, and how it is rendered.

Sizes and conditions are chosen here (and only here); chimed/kit/extract.py turns the decks'
MEAS lines back into numbers.  One deck per (process, temperature) measures everything that
depends on the corner (on-resistance, threshold, gate charge, junction charge, resistor and MIM
capacitor value), so the ~3.5 s model load is paid once per corner; the mismatch Monte Carlo runs
in a few decks of the tt_mm section with different seeds.  The decks run in parallel
(chimed.ngspice.run_many).
"""
from __future__ import annotations

from dataclasses import dataclass

from ..ngspice import lib_line
from ..render import render

# ---- geometry of a realistic multi-finger device ------------------------------------------
# The sky130 FET subcircuits default to ad = as = pd = ps = 0 and do NOT derive them from nf: a
# device netlisted without them has no area/sidewall junction capacitance at all (only the
# gate-edge sidewall term cjswg*W remains).  We therefore pass them explicitly, with the values
# Magic extracts for its own multi-finger generator (magic::gencell_create ... nf 20, w 5, read
# back with ext2spice): a diffusion strip shared by two fingers is 0.33 um long (ad = 0.825 um^2
# per 5 um finger side), an end strip 0.31 um; the perimeter of every strip, gate edges included
# (BSIM4 perMod = 1 subtracts the gate edges itself), is 2*(w_finger + strip length).
SD_SHARED_UM = 0.33
SD_END_UM = 0.31


def fet_geometry(w_total: float, nf: int) -> dict[str, float]:
    """AD/AS/PD/PS (um^2, um; scale=1u) of a device of nf fingers, total width w_total.

    Strips alternate S, D, S, ... from the left, so for even nf the drain is all shared interior
    strips (nf/2 of them) and the source has the two end strips: the layout a switch uses to keep
    its drain (switching node) capacitance low.
    """
    nf = int(nf)
    wf = w_total / nf
    acc = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
    for i in range(nf + 1):
        length = SD_END_UM if i in (0, nf) else SD_SHARED_UM
        a, p = ("as", "ps") if i % 2 == 0 else ("ad", "pd")
        acc[a] += wf * length
        acc[p] += 2.0 * (wf + length)
    return {k: round(v, 6) for k, v in acc.items()}


def geo_str(w_total: float, nf: int) -> str:
    g = fet_geometry(w_total, nf)
    return " ".join(f"{k}={v:g}" for k, v in g.items())


# ---- what is measured --------------------------------------------------------------------
DEVS = ("nfet", "pfet")
SW_W, SW_NF = 100.0, 20          # switch-like device: 20 fingers of 5 um
SW_L = (0.15, 0.18, 0.25)
VDS_RON = 0.05                   # |Vds| for on-resistance (deep triode)
# Off-state leakage: the switch devices again (same W, nf, layout junctions), gate at the source
# rail, |Vds| = each supply corner of the plan's vgs list (the whole supply across an off switch)
RLOAD = 10000.0                  # drain load of the Miller gate-charge test (>> ron of 100 um)
VT_W, VT_NF = 10.0, 2            # bias-type device for Vth and the current factor
VT_L = (0.5, 1.0)
VT_STEP = 0.005
RES_W = 1.41                     # res_high_po_1p41 drawn width
RES_L = (5.0, 10.0, 20.0, 40.0, 80.0)
VRES = 0.1
CAP_SIZES = ((10.0, 10.0), (20.0, 20.0), (40.0, 40.0), (5.0, 80.0))
T_EDGE = (100e-12, 600e-12)      # gate / drain ramp: 0.5 ns edge
TSTEP, TSTOP = 2e-12, 4e-9

# Every process corner of the spec (sf/fs included: the off-state leakage of a fast pfet beside a
# slow nfet decides the idle current at 125 degC), at the spec's three temperatures.
SHORT = {"processes": ("tt", "ss", "ff", "sf", "fs"), "temps": (-40.0, 27.0, 125.0),
         "vgs": (1.62, 1.8, 1.98), "res_processes": ("ll", "hh"),
         "mc_decks": 4, "mc_samples": 25, "mc_copies": 8}
FULL = {"processes": ("tt", "ss", "ff", "sf", "fs"), "temps": (-40.0, 0.0, 27.0, 85.0, 125.0),
        "vgs": (1.62, 1.68, 1.74, 1.8, 1.86, 1.92, 1.98), "res_processes": ("ll", "hh", "hl", "lh"),
        "mc_decks": 8, "mc_samples": 40, "mc_copies": 8}

# Monte Carlo sizes: resistor (l, parallel count), capacitor (w, l, parallel count)
MC_RES = ((10.0, 1), (20.0, 1), (40.0, 1), (20.0, 4))
MC_CAP = ((10.0, 10.0, 1), (20.0, 20.0, 1), (10.0, 10.0, 4))


@dataclass(frozen=True)
class Dev:
    dev: str
    l: float
    w: float
    nf: int
    layout_geo: bool = True  # False: leave ad/as/pd/ps at the model's defaults (zero)

    @property
    def geo(self) -> str:
        return geo_str(self.w, self.nf) if self.layout_geo else ""


def switch_devices() -> list[Dev]:
    return [Dev(d, l, SW_W, SW_NF) for d in DEVS for l in SW_L]


def vt_devices() -> list[Dev]:
    return [Dev(d, l, VT_W, VT_NF) for d in DEVS for l in VT_L]


def cj_devices() -> list[Dev]:
    """Layout AD/PD first (the kit figure), then the same devices with the model defaults."""
    return [Dev(d, SW_L[0], SW_W, SW_NF, g) for g in (True, False) for d in DEVS]


def tname(t: float) -> str:
    return (f"m{-t:g}" if t < 0 else f"{t:g}").replace(".", "p")


def corner_deck(process: str, temp: float, vgs: tuple[float, ...], fets: bool = True) -> str:
    steps = [round(b - a, 9) for a, b in zip(vgs, vgs[1:])]
    return render("spice/kit_corner.spice.j2",
                  lib=lib_line(process), process=process, temp=f"{temp:g}", fets=fets,
                  sw=switch_devices(), vt=vt_devices(), cj=cj_devices(),
                  vgs=list(vgs), vgs_step=steps[0] if steps else 0.1, vds_ron=VDS_RON,
                  vt_step=VT_STEP, rload=RLOAD, t0=f"{T_EDGE[0]:g}", t1=f"{T_EDGE[1]:g}",
                  tstep=f"{TSTEP:g}", tstop=f"{TSTOP:g}",
                  res_l=RES_L, vres=VRES, caps=CAP_SIZES)


def res_ref(l: float, mult: int) -> float:
    """Rough nominal (model-card arithmetic) used only as the reference the MC deck prints
    deviations against, for numeric resolution; statistics are taken about the sample mean."""
    return (325.0 * (l + 0.247) / 1.409 + 345.83 / 1.5648) / mult


def cap_ref(w: float, l: float, mult: int) -> float:
    return 2e-15 * (w + 0.15) * (l + 0.15) * mult


def mc_deck(seed: int, samples: int, copies: int) -> str:
    res = [{"l": l, "mult": m, "ref": f"{res_ref(l, m):.6g}"}
           for (l, m) in MC_RES for _ in range(copies)]
    caps = [{"w": w, "l": l, "mult": m, "ref": f"{cap_ref(w, l, m):.6g}"}
            for (w, l, m) in MC_CAP for _ in range(copies)]
    return render("spice/kit_mc.spice.j2", lib=lib_line("tt_mm"), section="tt_mm", seed=seed,
                  samples=samples, res=res, caps=caps, vres=VRES)


def plan(full: bool) -> dict:
    return FULL if full else SHORT


def build(full: bool) -> list[tuple[str, str, dict]]:
    """All decks of a characterisation: (name, deck text, what it is)."""
    p = plan(full)
    out = []
    for proc in p["processes"]:
        for t in p["temps"]:
            out.append((f"c_{proc}_{tname(t)}", corner_deck(proc, t, p["vgs"], True),
                        {"kind": "corner", "process": proc, "temp": t, "fets": True}))
    for proc in p["res_processes"]:
        for t in p["temps"]:
            out.append((f"r_{proc}_{tname(t)}", corner_deck(proc, t, p["vgs"], False),
                        {"kind": "corner", "process": proc, "temp": t, "fets": False}))
    for s in range(p["mc_decks"]):
        out.append((f"mc_{s + 1}", mc_deck(s + 1, p["mc_samples"], p["mc_copies"]),
                    {"kind": "mc", "seed": s + 1, "samples": p["mc_samples"],
                     "copies": p["mc_copies"]}))
    return out
