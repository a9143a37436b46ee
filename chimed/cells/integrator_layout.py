"""Layout of the loop integrator (fully differential Miller OTA, CMFB, VDD/2 reference, both legs'
R_in/R_fb networks and C_int).

Drawn from the Integrator cell's rendered netlist, flattened (``flat_netlist``: every device of the
sub-circuits _ota, _cmfb, _net (×2), _ref, _bias in one subcircuit, instance path joined by '_'),
by chimed.signoff.rowlayout:

* **R_in / R_fb of both legs in one common-centroid array with dummies** (``ResArray``, a
  rowlayout.Block): every res_high_po_1p41 segment of the four groups (ri_a, rf_a, ri_b, rf_b)
  is one vertical segment in one row; the left part holds the groups interleaved evenly in pairs
  (largest remainder), the right part is its mirror image; groups with an odd count (9 R_in
  segments) take three slots each around the centre ({c−3, c+1, c+2} for leg a, the mirror image
  {c+3, c−1, c−2} for leg b), so that every group's centroid is exactly the array centre.  A dummy
  segment sits at each end of the array and at the centre.  Each series string runs through its
  group's segments in position order, linked alternately over the top and the bottom heads on m2
  (one track per group in each head band); a fifth track per band is vss and ties every dummy's
  two heads to the p-tap ring.  The array has its own closed p-tap ring.
* **Dummies in LVS**: a dummy is a complete res_high_po_1p41 (heads contacted) with both ends and
  its body on vss: Magic extracts it as a resistor vss–vss–vss.  netgen does not drop shorted
  devices (tried: it reports them as unmatched), so the LVS reference is the rendered netlist
  flattened, plus one line per dummy ``Xdum<k> vss vss vss sky130_fd_pr__res_high_po_1p41
  l=<unit>`` (``lvs_netlist``).  Such a device carries no current and connects nothing to
  anything else: the simulated circuit is unchanged (the benches keep simulating the cell's own
  netlist); the test checks that every added line is of that form.  Nothing is ignored by LVS.
* Rz (2 segments) and the CMFB averaging resistors R_cm (``RCM_SEG`` segments each, one
  serpentine each, the two beside each other) in p-tap rings at both ends of the array row; the
  extra heads are reported (rowlayout.head_error).
* MIM capacitors (cap_mim_m3_2, m4/m5): C_int of leg a and b alternating, then Cc, C_cm, C_ref.
* OTA input pair m1/m2 as 24 one-finger units in two rows, ABBA ABBA ABBA / BAAB BAAB BAAB
  (2-D common centroid); the nb-gated mirror (m7a, m5, m7b, mb; mt and the CMFB diode's fixed
  share mcs at mb's image) as unit fingers in two rows, the second the point image of the first;
  the CMFB pair ms1/ms2 ABBA; the pfet loads m3/m4 (unit = one finger of the CMFB diode mcd)
  mirrored about mcd's fingers; m6a/m6b ABBA; the reference pfets, mr2 in its own n-well
  (body vcm).
* **Routing** by rowlayout's channel router, with rules of this cell against the CM loop's
  bypass of its sense gates (QUIET, APART, FIRST, SPREAD_NB, SPREAD_LOADS below; issue 34): the
  bias line nb on its own track between vss and vdd in each channel, cmc next after it; o1a/o1b,
  cmc and vcm never on a track next to an output's (nor cmc next to cms) over a common range;
  the gate and drain stubs of the nb mirror's units and of the pfet loads spread over their
  slots.  Measured by the R+C extraction (``bypass_coupling``), nb to outa/outb/o1a/o1b
  14.5/33.2/8.4/16.5 fF before, 4.4/5.0/1.6/0.6 after; cmc to them 5.6/2.4/4.4/5.3 before,
  0.3/0.4/2.9/2.7 after.  tests/test_postlayout_integrator.py holds both sums.

Post-layout: ``extracted(spec, faults, rc, **overrides)`` draws the cell and returns Magic's
parasitic extraction (chimed.signoff.pex) as ``.subckt integrator`` with the schematic's pin order,
to replace ``Integrator(spec).netlist()`` in a bench (sys_avg ``integ_text``).  Planted layout
fault ``cap_short``: one C_int unit of leg a has its top-plate m4 island drawn onto its bottom
plate (DRC-clean; LVS and the loop-gain check fail: tests/test_postlayout_integrator.py).
Planted fault ``res_ring_gap``: the licon and mcon rows of the left side of the resistor array's
p-tap ring removed (its tap, li and m1 stay): only that ring is open, and the ring check
(chimed.signoff.checks.guard_rings) must fail on the array's segments (chimed.signoff.faults).
"""
from __future__ import annotations

import hashlib
import re

from ..signoff import rowlayout as rl
from .integrator import Integrator

FAULTS = ("missize", "spacing", "cc_order", "no_dummy", "cap_short",
          "res_ring_gap")
RCM_SEG = 23            # segments of each CMFB averaging resistor (≈ the array's height)
RZ_SEG = 2
ROW_ORDER = ("res", "fa", "fb", "c0", "c1")   # bottom to top
CAP_GAP = 1000          # extra space between two MIM capacitors (capm to another plate 1.34 µm, m5 1.6)
DUMMY_END = 1           # dummy segments at each end of the array
P_R = rl.RW + rl.R_SP   # array pitch (nm)
TRK_Y = (60, 500, 940, 1380, 1820)   # m2 tracks in a head band (from the head's bottom)
TOP = "integrator"
# Routing against the CM loop's bypass (issue 34).  The bias line nb (pin ibias: the gates of m5,
# m7a/b, mt and mcs, whose drains are the CMFB's tail and output cmc) must not pick up the
# outputs' common mode beside the sense gates.  Plain left-edge tracks ran it beside outb over
# 217 µm and beside o1b, outa and o1a: 33.2, 16.5, 14.5 and 8.4 fF (R+C extraction at 837cf34).
# QUIET: nb between vss and vdd in every channel it runs in (rowlayout.Plan.quiet);
QUIET = {"ibias": ("vss", "vdd")}
# APART: in those channels, no track next to another over a common x range for the second
# stages' inputs o1a/o1b and the outputs (nb used to lie between o1b and outb and between o1a and
# outa: side by side they add 15–17 fF across the Miller caps), nor for cmc and the CMFB's
# reference vcm (in the core the middle of the oscillator's threshold string, not a stiff node)
# and any of o1a/o1b/outa/outb, nor for cmc and the sensed common mode cms (the same bypass);
APART = ({frozenset((o, q)) for o in ("ota_o1a", "ota_o1b") for q in ("outa", "outb")}
         | {frozenset((s, q)) for s in ("cmc", "vcm")
            for q in ("ota_o1a", "ota_o1b", "outa", "outb")}
         | {frozenset(("cmc", "cmfb_cms"))})
# FIRST: cmc takes its track right after nb's stack, on vdd's far side: its stubs (the loads'
# gates) then cross no output track;
FIRST = ["cmc"]
# SPREAD_NB: the nb-gated mirror's units (one finger, L 4 µm: a slot 4.8 µm wide for two stub
# columns) with their gate and drain columns spread over the slot (rowlayout.Fet.spread): at the
# stub pitch, m7a's/m7b's nb and output stubs ran 0.31 µm apart up to the channel.
SPREAD_NB = True
# SPREAD_LOADS: the same for the pfet loads m3/m4 and the CMFB diodes mcd/mcr (one finger, L 2.8
# µm, slot 3.6 µm): the loads' cmc gate stubs ran 0.31 µm from their o1a/o1b drain stubs.
SPREAD_LOADS = True
# The sums of nb's and of cmc's couplings to outa, outb, o1a and o1b in the extraction may not
# exceed these (``bypass_coupling``; tests/test_postlayout_integrator.py).  Measured (R+C
# extraction, core variant vcm_internal=False): nb 72.6 fF, cmc 17.7 fF with plain left-edge
# tracks (837cf34); nb 11.6 fF, cmc 6.3 fF with the rules above.
NB_COUPLING_MAX = 20e-15
CMC_COUPLING_MAX = 12e-15


# --- netlist ---------------------------------------------------------------------------------

def _subckts(text: str) -> dict[str, tuple[list[str], list[list[str]]]]:
    out, cur, lines = {}, None, []
    for raw in text.splitlines():
        ln = raw.strip()
        if not ln or ln.startswith("*"):
            continue
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
            continue
        lines.append(ln)
    for ln in lines:
        tok = ln.split()
        low = tok[0].lower()
        if low == ".subckt":
            cur = tok[1]
            out[cur] = (tok[2:], [])
        elif low == ".ends":
            cur = None
        elif cur is not None and low[0] == "x":
            out[cur][1].append(tok)
    return out


def flat_netlist(text: str, top: str = TOP) -> str:
    """The subcircuit ``top`` with every sub-circuit instance expanded (device names and internal
    nets prefixed by the instance path, '_'-joined): the same devices and connections."""
    subs = _subckts(text)
    pins, _ = subs[top]
    out = []

    def expand(name, nets, prefix):
        spins, lines = subs[name]
        for tok in lines:
            params = [t for t in tok[1:] if "=" in t]
            pos = [t for t in tok[1:] if "=" not in t]
            model, conn = pos[-1], pos[:-1]
            inst = prefix + tok[0][1:]
            mapped = [nets.get(n, (prefix + n) if prefix else n) for n in conn]
            if model in subs:
                expand(model, dict(zip(subs[model][0], mapped)), inst + "_")
            else:
                out.append(" ".join(["X" + inst] + mapped + [model] + params))
    expand(top, {p: p for p in pins}, "")
    return f".subckt {top} {' '.join(pins)}\n" + "\n".join(out) + f"\n.ends {top}\n"


def lvs_netlist(cell: Integrator, placed: rl.Placed) -> str:
    """The flattened netlist plus the drawn dummies (each: all three terminals on vss)."""
    flat = flat_netlist(cell.netlist())
    dums = placed.meta["array"]["dummies"]
    lines = [f"X{n} vss vss vss sky130_fd_pr__res_high_po_1p41 l={l:.6g}" for n, l in dums]
    return flat.replace(f"\n.ends {TOP}", "\n" + "\n".join(lines) + f"\n.ends {TOP}")


# --- the common-centroid resistor array ------------------------------------------------------

def cc_order(counts: dict[str, int], pairs: tuple[tuple[str, str], ...] = ()) -> list[str]:
    """1-D common-centroid order of groups (no end dummies).  Even groups: mirrored pairs spread
    evenly over the left part (largest remainder) and its mirror image.  Odd groups come in
    ``pairs`` (a, b) of equal count ≥ 3: a takes {c−3, c+1, c+2}, b {c+3, c−1, c−2} around the
    centre slot c (a dummy, 'D'), the rest mirrored pairs.  Every group's centroid is c."""
    odd = [k for k, v in counts.items() if v % 2]
    if sorted(x for p in pairs for x in p) != sorted(odd):
        raise ValueError(f"odd groups {odd} must be paired, got {pairs}")
    core = []
    half = {k: v // 2 for k, v in counts.items()}
    for a, b in pairs:
        if counts[a] != counts[b] or counts[a] < 3:
            raise ValueError(f"odd pair {a}, {b}: equal counts ≥ 3 required")
        half[a] = half[b] = (counts[a] - 3) // 2
    if len(pairs) > 1:
        raise ValueError("one odd pair supported")
    n = sum(half.values())
    got = {k: 0 for k in half}
    left = []
    for i in range(n):
        k = max(half, key=lambda k: ((i + 1) * half[k] / n - got[k], half[k], k))
        got[k] += 1
        left.append(k)
    if pairs:
        a, b = pairs[0]
        core = [a, b, b, "D", a, a, b]       # c-3 … c+3
    return left + core + left[::-1]


def centroid_problems(order: list[str], xs: list[float], tol: float) -> list[str]:
    """Problems (empty: none) of a 1-D array: a dummy ('D…') at each end, and every group's
    centroid (mean x) within ``tol`` of the centre of the whole array."""
    out = []
    if not order or not order[0].startswith("D") or not order[-1].startswith("D"):
        out.append("no dummy at an end of the array")
    c = (xs[0] + xs[-1]) / 2
    for g in sorted({o for o in order if not o.startswith("D")}):
        xg = [x for o, x in zip(order, xs) if o == g]
        m = sum(xg) / len(xg)
        if abs(m - c) > tol:
            out.append(f"group {g}: centroid {m:.3f} vs centre {c:.3f} (tolerance {tol})")
    return out


class ResArray:
    """Vertical res_high_po_1p41 segments at pitch P_R; order[i] the group of slot i ('D': a
    dummy); strings[g]: list of chains, each a list of (device, first net, last net) in series
    order; the chains of a group take its slots in position order."""

    def __init__(self, order: list[str], strings: dict[str, list[list[tuple[str, str, str]]]],
                 l_nm: int, track_of: dict[str, int]):
        self.order = order
        self.l = l_nm
        self.body = l_nm - rl.R_DL
        self.N = len(order)
        self.w = self.N * P_R - rl.R_SP
        self.h0 = rl.R_Y0
        self.h1 = self.h0 + rl.RHEAD + self.body
        self.h = self.h1 + rl.RHEAD
        self.track_of = track_of
        self.dummies = []
        self.segs = []          # (slot, device, start band 'b'|'t')
        self.links = []         # (band, track, slot a, slot b)
        self.pins = []          # (tag, net, x, y)
        self.vias = []          # (slot, band, track)
        slots = {g: [i for i, o in enumerate(order) if o == g] for g in set(order)}
        for g, chains in strings.items():
            sl = slots.get(g, [])
            need = sum(len(c) for c in chains)
            if len(sl) != need:
                raise ValueError(f"group {g}: {len(sl)} slots for {need} segments")
            k0 = 0
            for chain in chains:
                my = sl[k0:k0 + len(chain)]
                k0 += len(chain)
                t = track_of[g]
                for k, (dev, a, b) in enumerate(chain):
                    start = "b" if k % 2 == 0 else "t"
                    end = "t" if start == "b" else "b"
                    self.segs.append((my[k], dev, start))
                    if k + 1 < len(chain):
                        self.links.append((end, t, my[k], my[k + 1]))
                # terminals: the chain's first head (bottom of its first slot) and its last
                first_net, last_net = chain[0][1], chain[-1][2]
                last_band = "t" if len(chain) % 2 else "b"
                for band, slot, net in (("b", my[0], first_net), (last_band, my[-1], last_net)):
                    self.vias.append((slot, band, t))
                    cx = slot * P_R + rl.RW // 2
                    self.pins.append((f"r_{g}", net, cx + 300, self._ty(band, t) + 10))
        for i, o in enumerate(order):
            if o == "D":
                name = f"dum{len(self.dummies)}"
                self.dummies.append((name, l_nm / 1000))
                self.segs.append((i, name, "b"))
                self.vias += [(i, "b", 0), (i, "t", 0)]
        self.segs.sort()

    def _ty(self, band: str, t: int) -> int:
        return (self.h0 if band == "b" else self.h1) + TRK_Y[t]

    def centres_um(self) -> list[float]:
        return [(i * P_R + rl.RW / 2) / 1000 for i in range(self.N)]

    def paint(self, R, xs: int, yb: int) -> None:
        self.origin = (xs, yb)
        RW, RH = rl.RW, rl.RHEAD
        for i, _, _ in self.segs:
            x = xs + i * P_R
            R("ppolyres", x, yb + self.h0 + RH, x + RW, yb + self.h1)
            for hy in (yb + self.h0, yb + self.h1):
                R("xpolycontact", x, hy, x + RW, hy + RH)
                R("viali", x + 80, hy + 85, x + RW - 80, hy + RH - 85)
                R("m1", x + 50, hy + 25, x + RW - 50, hy + RH - 25)

        def via1(i, band, t):
            cx = xs + i * P_R + RW // 2
            y = yb + self._ty(band, t)
            R("via1", cx - 130, y + 20, cx + 130, y + 280)
            R("m2", cx - 165, y, cx + 165, y + 300)
        for band, t, a, b in self.links:
            y = yb + self._ty(band, t)
            R("m2", xs + a * P_R + RW // 2 - 165, y, xs + b * P_R + RW // 2 + 165, y + 300)
            via1(a, band, t)
            via1(b, band, t)
        for i, band, t in self.vias:
            if t == 0:
                via1(i, band, t)
        for _, net, x, y in self.pins:       # terminal: via1 on the head, via2 300 nm right
            cx = xs + x - 300
            y0 = yb + y - 10
            R("via1", cx - 130, y0 + 20, cx + 130, y0 + 280)
            R("m2", cx - 165, y0, cx + 600, y0 + 300)
            R("via2", cx + 300 - 140, y0 + 10, cx + 300 + 140, y0 + 290)
        # vss tracks of both bands: across the array onto the ring's m1 sides
        xl, xr = xs - rl.EDGE, xs + self.w + rl.EDGE
        for band in ("b", "t"):
            y = yb + self._ty(band, 0)
            R("m2", xl - 165, y, xr + 165, y + 300)
            for xx in (xl, xr):
                R("via1", xx - 130, y + 20, xx + 130, y + 280)

    def block(self) -> rl.Block:
        drawn = {}
        for _, dev, _ in self.segs:
            drawn.setdefault(dev, {"segs": [], "kind": "r"})["segs"].append([self.l / 1000])
        return rl.Block("rarray", self.w, self.h, self.paint, list(self.pins), drawn)


def _net_strings(sub: rl.Subckt, leg: str, kind: str) -> list[list[tuple[str, str, str]]]:
    """The series strings of R_in (kind 'ri') or R_fb ('rf') of leg a/b, from the flat netlist:
    devices net_<leg>_<kind><k>_<j>, chain j = 0 … in order."""
    d = sub.devices
    pat = re.compile(rf"^net_{leg}_{kind}(\d+)_(\d+)$")
    by = {}
    for n in d:
        m = pat.match(n)
        if m:
            by.setdefault(int(m.group(1)), []).append((int(m.group(2)), n))
    out = []
    for k in sorted(by):
        chain = []
        for _, n in sorted(by[k]):
            a, b = d[n].nets[0], d[n].nets[1]
            if chain and chain[-1][2] != a:
                raise ValueError(f"{n}: string broken")
            chain.append((n, a, b))
        out.append(chain)
    return out


# --- plan ------------------------------------------------------------------------------------

def _cap_rows(cints: list, others: list) -> list[list]:
    """Two rows of capacitors of about equal width: the first k C_int units (a/b alternating,
    k even) in row 1, the rest in row 2, each of the others in either row (its order kept);
    the split with the narrowest wider row."""
    wid = lambda cs: sum(c.w + 800 + rl.SLOT_GAP + CAP_GAP for c in cs)
    best = None
    for k in range(0, len(cints) + 1, 2):
        for mask in range(1 << len(others)):
            r1 = cints[:k] + [c for i, c in enumerate(others) if mask >> i & 1]
            r2 = cints[k:] + [c for i, c in enumerate(others) if not mask >> i & 1]
            if not r1 or not r2:
                continue
            key = max(wid(r1), wid(r2))
            if best is None or key < best[0]:
                best = (key, r1, r2)
    return [best[1], best[2]]


def _units(d, n, nf=1):
    return rl.fet_units(d, n, nf=nf)


def plan(cell: Integrator, faults: tuple[str, ...] = ()) -> rl.Placed:
    bad = set(faults) - set(FAULTS)
    if bad:
        raise KeyError(f"unknown faults {sorted(bad)}")
    p = cell.params
    study = (["cff_w"] if p.get("cff_w", 0) > 0 else []) + (["cmx"] if p.get("cmx") else [])
    if study:
        # chimed/benches/loop_study.py options for the THD study, not drawn yet
        raise NotImplementedError(f"integrator layout: study option(s) {study} are not drawn")
    sub = rl.parse_subckt(flat_netlist(cell.netlist()), TOP)
    d = sub.devices
    # ---- resistor array
    strings = {"A": _net_strings(sub, "a", "ri"), "B": _net_strings(sub, "b", "ri"),
               "C": _net_strings(sub, "a", "rf"), "E": _net_strings(sub, "b", "rf")}
    counts = {g: sum(len(c) for c in v) for g, v in strings.items()}
    pairs = tuple(pr for pr in (("A", "B"), ("C", "E")) if counts[pr[0]] % 2)
    core = cc_order(counts, pairs)
    if "cc_order" in faults:      # swap one R_in unit of leg a with its R_fb neighbour
        i = core.index("A")
        j = next(k for k in range(i + 1, len(core)) if core[k] == "C")
        core[i], core[j] = core[j], core[i]
    order = ["D"] * DUMMY_END + core + ["D"] * DUMMY_END
    if "no_dummy" in faults:
        order = order[1:]
    l_nm = rl.g5(p["unit_l"] * 1000)
    arr = ResArray(order, strings, l_nm, {"A": 1, "C": 2, "B": 3, "E": 4})
    rz = {s: rl.res_unit(d[f"ota_rz{s}"], RZ_SEG) for s in "ab"}
    rcm = {s: rl.res_unit(d[f"cmfb_rcm{s}"], RCM_SEG) for s in "ab"}
    # ---- capacitors: C_int a/b alternating, then Cc, C_cm, C_ref
    def cap(n):
        x = d[n]
        return rl.Cap(n, x.nets[0], x.nets[1], rl.g5(x.params["w"] * 1000),
                      rl.g5(x.params["l"] * 1000))
    ci = {s: sorted((n for n in d if re.match(rf"net_{s}_ci\d+$", n)),
                    key=lambda n: int(n.rsplit("ci", 1)[1])) for s in "ab"}
    cints = [cap(n) for pr in zip(ci["a"], ci["b"]) for n in pr]
    others = [cap(n) for n in ("ota_cca", "ota_ccb", "cmfb_ccma", "cmfb_ccmb", "ref_cr1",
                               "ref_cr2") if n in d]
    # ---- FETs
    pa, pb = _units(d["ota_m1"], int(d["ota_m1"].params["nf"])), \
        _units(d["ota_m2"], int(d["ota_m2"].params["nf"]))
    if len(pa) % 4:
        raise ValueError("input pair: unit count must be a multiple of 4 (ABBA rows)")
    if "missize" in faults:       # one m1 unit drawn 50 % wider
        pa[0] = rl.Fet(**{**pa[0].__dict__, "wf": rl.g5(pa[0].wf * 1.5)})
    row_a, row_b = [], []
    for k in range(len(pa) // 4):
        row_a += [pa.pop(), pb.pop(), pb.pop(), pa.pop()]
    for k in range(len(pb) // 2):
        row_b += [pb.pop(), pa.pop(), pa.pop(), pb.pop()]
    wu = p["wu_n"]
    mir_names = ["ota_m7a", "ota_m5", "ota_m7b"]
    mcount = {n: round(d[n].params["w"] / wu) for n in mir_names}
    pool = {n: _units(d[n], mcount[n]) for n in mir_names}
    pool["bias_mb"] = _units(d["bias_mb"], round(d["bias_mb"].params["w"] / wu))
    pool["cmfb_mt"] = _units(d["cmfb_mt"], round(d["cmfb_mt"].params["w"] / wu))
    pool["cmfb_mcs"] = _units(d["cmfb_mcs"], round(d["cmfb_mcs"].params["w"] / wu))
    # row 1: the three big devices interleaved, half their units each, mb in the middle; row 2:
    # the point image of row 1 (mt at mb's image)
    seq = []
    half = {n: mcount[n] // 2 for n in mir_names}
    n_mt = len(pool["cmfb_mt"])
    if any(mcount[n] % 2 for n in mir_names) or len(pool["bias_mb"]) != 1 or n_mt < 1:
        raise ValueError(f"nb mirror: even unit counts, one unit mb and at least one unit mt "
                         f"expected {mcount}")
    while any(half.values()):
        for n in mir_names:
            if half[n]:
                seq.append(n)
                half[n] -= 1
    mid = len(seq) // 2 + 1
    r1 = seq[:mid] + ["bias_mb"] + seq[mid:]
    r2 = list(reversed(r1))
    i_mb = r2.index("bias_mb")
    # mt's units side by side at mb's image, then the units of mcs (the CMFB diode's fixed share)
    r2[i_mb:i_mb + 1] = ["cmfb_mt"] * n_mt + ["cmfb_mcs"] * len(pool["cmfb_mcs"])
    mrow1 = [pool[n].pop() for n in r1]
    mrow2 = [pool[n].pop() for n in r2]
    for u in mrow1 + mrow2:       # the nb gate's stub far from the drain's (SPREAD_NB)
        u.spread = SPREAD_NB
    ms = [_units(d["cmfb_ms1"], 2), _units(d["cmfb_ms2"], 2)]
    ms_row = [ms[0][0], ms[1][0], ms[1][1], ms[0][1]]
    # pfet loads: m3/m4 units (= one finger of mcd) mirrored about mcd's fingers; mcr at the end.  An even count per load
    # mirrors each load onto itself (ABBA… | …ABBA); an odd count cannot (each side would need
    # half a unit of each), so the right side is the left's mirror image with m3 and m4 swapped
    # (ABA | BAB): each load has its units on both sides of mcd, centroids one pitch apart
    nl = int(d["ota_m3"].params["nf"])
    l3, l4 = _units(d["ota_m3"], nl), _units(d["ota_m4"], nl)
    left = []
    for k in range(nl):
        left.append(l3.pop() if (k % 4 in (0, 3) if nl % 2 == 0 else k % 2 == 0) else l4.pop())
    mapr = {"ota_m3": l3, "ota_m4": l4}
    swap = {"ota_m3": l4, "ota_m4": l3}
    right = [(mapr if nl % 2 == 0 else swap)[u.dev].pop() for u in reversed(left)]
    loads = (_units(d["cmfb_mcr"], 1) + left
             + _units(d["cmfb_mcd"], int(d["cmfb_mcd"].params["nf"])) + right)
    for u in loads:               # cmc's gate stubs far from the loads' o1 drains (SPREAD_LOADS)
        u.spread = SPREAD_LOADS
    m6 = [_units(d["ota_m6a"], 2, nf=int(d["ota_m6a"].params["nf"]) // 2),
          _units(d["ota_m6b"], 2, nf=int(d["ota_m6b"].params["nf"]) // 2)]
    m6_row = [m6[0][0], m6[1][0], m6[1][1], m6[0][1]]
    refs = [x for x in ("ref_mr1", "ref_mr2") if x in d]
    done = {"ota_m1", "ota_m2", "ota_m3", "ota_m4", "ota_m5", "ota_m6a", "ota_m6b", "ota_m7a",
            "ota_m7b", "bias_mb", "cmfb_mt", "cmfb_mcs", "cmfb_ms1", "cmfb_ms2", "cmfb_mcd",
            "cmfb_mcr"} \
        | set(refs)
    left_over = [n for n, x in d.items() if x.kind in "np" and n not in done]
    if left_over:
        raise ValueError(f"integrator layout: FETs not placed {left_over}")
    # ---- rows
    caps = cints + others
    ncap = len(caps)
    rows_c = _cap_rows(cints, others)
    pisl = [rl.Island("p", "vdd", m6_row + (_units(d["ref_mr1"], 1) if "ref_mr1" in d else []))]
    if "ref_mr2" in d:
        pisl.append(rl.Island("p", d["ref_mr2"].nets[3], _units(d["ref_mr2"], 1)))
    rows = {"res": [rl.Island("r", "vss", [rcm["a"], rz["a"]]),
                    rl.Island("r", "vss", [arr.block()]),
                    rl.Island("r", "vss", [rz["b"], rcm["b"]])],
            "fa": [rl.Island("n", "vss", row_a), rl.Island("n", "vss", mrow1),
                   rl.Island("n", "vss", ms_row), *pisl],
            "fb": [rl.Island("n", "vss", row_b), rl.Island("n", "vss", mrow2),
                   rl.Island("p", "vdd", loads)],
            "c0": [rl.Island("r", "vss", rows_c[0], gap=CAP_GAP)],
            "c1": [rl.Island("r", "vss", rows_c[1], gap=CAP_GAP)]}
    pl = rl.Plan(TOP, cell.pins)
    pl.quiet = dict(QUIET)
    pl.apart = set(APART)
    pl.first = list(FIRST)
    for key in ROW_ORDER:
        pl.row(*rows[key])
        if key.startswith("c"):
            # no m4 jumper over a capacitor row: a jumper's m4 (165 nm half width) must stay
            # 1.34 µm from the MIM (cap2m.11) and 0.4 µm from the wide bottom plate (m4.5b)
            pl.m4_keepout.append((-1000, rl.Plan._slots(rows[key][0], 0)[1] + 1000,
                                  len(pl.rows) - 1))
    placed = pl.build()
    if "spacing" in faults:       # m1 0.10 µm right of the bottom row's left ring side
        placed.layout.cells[TOP].rect("m1", 245, 2000, 445, 3000)
    if "cap_short" in faults:
        _short_cap(placed.layout.cells[TOP], rows_c, "net_a_ci0")
    if "res_ring_gap" in faults:
        _open_ring_side(placed.layout.cells[TOP], arr.origin[0] - rl.EDGE)
    placed.meta.update({
        "array": {"order": order, "dummies": arr.dummies, "x_um": arr.centres_um(),
                  "origin_um": [v / 1000 for v in arr.origin],
                  "l_um": l_nm / 1000, "groups": {"A": "R_in leg a", "B": "R_in leg b",
                                                  "C": "R_fb leg a", "E": "R_fb leg b"},
                  "counts": counts},
        "pair_rows": [[u.dev for u in row_a], [u.dev for u in row_b]],
        "mirror_rows": [r1, r2], "loads": [u.dev for u in loads],
        "rz_head_error": rl.head_error(rz["a"]), "rcm_head_error": rl.head_error(rcm["a"]),
        "cap_rows": [[c.dev for c in r] for r in rows_c], "n_caps": ncap})
    return placed


def _short_cap(top, rows_c: list[list], dev: str) -> None:
    """Planted fault ``cap_short``: the m4 island under the top-plate tab of MIM ``dev``
    (which carries the via4 up to the m5 top plate, net c0) drawn 1.1 µm too long, down onto the
    m4 bottom plate (net c1): one C_int unit's plates joined, a slip of one rectangle.  Every
    C_int unit of the leg is in parallel, so the leg's summing node vg is tied to its output:
    that integrator becomes a follower.  The cap is found in the drawn geometry
    (rowlayout.Plan._cap): the capm2 rectangles of one row share their bottom y, in the row's
    order (``rows_c``) by x; its via4 (ct ± 590, Q + 10 … Q + 1190, ct inside the capm2's x
    range) sits over the m4 island (ct ± 600, Q … Q + 1800) 1 µm above the plate (P = Q − 1000)."""
    caps = [r for r in top.rects if r[0] == "mimcap2"]
    rows = {}
    for r in caps:
        rows.setdefault(r[2], []).append(r)
    rows = [sorted(v, key=lambda r: r[1]) for _, v in sorted(rows.items())]
    if [len(r) for r in rows] != [len(r) for r in rows_c]:
        raise ValueError(f"cap_short: capm2 rows {[len(r) for r in rows]} do not match the "
                         f"capacitor rows {[len(r) for r in rows_c]}")
    hit = [m for mr, cr in zip(rows, rows_c) for m, c in zip(mr, cr) if c.dev == dev]
    if not hit:
        raise KeyError(f"cap_short: no capacitor {dev}")
    _, mx0, _, mx1, my1 = hit[0]
    v4 = [r for r in top.rects if r[0] == "via4" and mx0 < (r[1] + r[3]) / 2 < mx1
          and r[2] > my1]
    if not v4:
        raise ValueError(f"cap_short: no top-plate via4 above {dev}")
    _, x0, y0, x1, _ = min(v4, key=lambda r: r[2])
    q = y0 - 10
    top.rect("m4", x0 - 10, q - 1100, x1 + 10, q + 100)


def _open_ring_side(top, xl: int) -> None:
    """Planted fault ``res_ring_gap``: the contact rows (psc, which Magic cuts into licon, and
    mcon) of the ring side on centre line x = ``xl`` deleted: the resistor array's p-tap ring
    (rowlayout.Plan._ring; its left side lies EDGE left of the array's slot start) keeps its
    tap, li and m1, but its licon and mcon rows are open over that whole side."""
    side = [r for r in top.rects
            if r[0] in ("psc", "mcon") and (r[1], r[3]) == (xl - 85, xl + 85)]
    if sorted(r[0] for r in side) != ["mcon", "psc"]:
        raise ValueError(f"res_ring_gap: expected one psc and one mcon row at x = {xl} nm, "
                         f"found {side}")
    top.rects[:] = [r for r in top.rects if r not in side]


def extracted(spec, faults: tuple[str, ...] = (), rc: bool = False, workdir=None,
              **overrides) -> str:
    """The integrator drawn (``plan``/``run``, draw step only: the sign-off checks are
    ``run``'s business), extracted by Magic with every parasitic capacitance (``rc``: plus the
    wiring resistance, extresist) through chimed.signoff.pex, returned as SPICE text:
    ``.subckt integrator`` with the schematic's pin order (Integrator.pins), the kit's devices
    as X lines of sky130_fd_pr__* (W/L in µm, as the schematic's: the benches' combined library
    resolves them the same way), so the text can replace ``Integrator(spec).netlist()`` in a
    bench.  ``overrides`` are the Integrator's (the core renders it with vcm_internal=False:
    pass the same to draw that variant, without the VDD/2 reference).  The netlist is kept in
    ``workdir`` (default build/layout/integrator_pex/<variant>/)."""
    from ..paths import build_dir
    from ..signoff import pex
    cell = Integrator(spec, **overrides)
    if workdir is None:
        # a variant with other parameters (a design trial) draws into a folder of its own
        trial = {k: v for k, v in overrides.items() if k != "vcm_internal"}
        tag = "_".join([spec.config, "int" if cell.params["vcm_internal"] else "ext",
                        "rc" if rc else "c", *sorted(faults),
                        *([hashlib.sha1(repr(sorted(trial.items())).encode()).hexdigest()[:8]]
                          if trial else [])])
        workdir = build_dir("layout", "integrator_pex", tag)
    res = run(spec, workdir=workdir, steps=(), faults=faults, **overrides)
    px = pex.extract(res.built.gds, TOP, "rc" if rc else "c")
    text = pex.subckt_with_pins(px.netlist.read_text(), TOP, cell.pins, cell.name)
    (px.netlist.parent / f"{TOP}_pins.spice").write_text(text)
    return text


def bypass_coupling(text: str) -> dict[str, dict[str, float]]:
    """Coupling capacitance (F) of the bias line (net ibias) and of the CMFB's output cmc to
    outa, outb, o1a and o1b in a Magic extraction of the cell (C or R+C: fragments ``net.tN``
    count as their net): {"ibias": {...}, "cmc": {...}}.  Magic leaves the internal nets
    unnamed: o1a/o1b are the gate nets of the pfets between vdd and outa/outb (the second
    stages m6a/m6b), cmc the gate-drain net of the widest pfet diode (mcd, against mcr); a
    netlist where they are not found once each is an error."""
    from ..signoff import pex
    o1: dict[str, set[str]] = {"o1a": set(), "o1b": set()}
    diodes: dict[str, float] = {}
    for ln in text.splitlines():
        if not ln[:1] in "Xx" or "pfet_01v8" not in ln:
            continue
        tok = ln.split()[1:]
        pos = [t for t in tok if "=" not in t]
        d, g, s_ = (pex._base(n) for n in pos[:3])
        for out in ("outa", "outb"):
            if {d, s_} == {out, "vdd"}:
                o1["o1" + out[-1]].add(g)
        if g in (d, s_) and "vdd" in (d, s_):
            w = next((float(t[2:]) for t in tok if t.lower().startswith("w=")), 0.0)
            diodes[g] = diodes.get(g, 0.0) + w
    if any(len(v) != 1 for v in o1.values()) or len(diodes) < 2:
        raise ValueError(f"bypass_coupling: second-stage gate nets {o1}, pfet diodes "
                         f"{sorted(diodes)}: not the integrator's")
    name = {next(iter(v)): k for k, v in o1.items()}
    name[max(diodes, key=diodes.get)] = "cmc"
    out = {v: {k: 0.0 for k in ("outa", "outb", "o1a", "o1b")} for v in ("ibias", "cmc")}
    for a, b, v in pex._cap_lines(text):
        a, b = (name.get(pex._base(n), pex._base(n)) for n in (a, b))
        for x, y in ((a, b), (b, a)):
            if x in out and y in out[x]:
                out[x][y] += v
    return out


def array_problems(placed: rl.Placed, tol_um: float = 0.01) -> list[str]:
    a = placed.meta["array"]
    return centroid_problems(a["order"], a["x_um"], tol_um)


def run(spec, workdir=None, steps=None, faults=(), **overrides):
    from ..signoff import cellflow
    cell = Integrator(spec, **overrides)
    placed = plan(cell, faults)
    res = cellflow.run(placed, lvs_netlist(cell, placed), TOP, workdir,
                       **({"steps": steps} if steps is not None else {}))
    res.array = array_problems(placed)
    return res


def report(spec, res, write: bool = True) -> tuple:
    """reports/layout/<config>/<cell>.md, JSON twin and PNG; write=False: (path, figures)."""
    from ..results import Figure
    from ..signoff import cellflow
    m = res.placed.meta
    a = m["array"]
    order = " ".join(a["order"])
    text = f"""Drawn by chimed/cells/integrator_layout.py from the integrator's netlist, flattened (the
sub-circuits _ota, _cmfb, _net ×2, _ref, _bias expanded; chimed/signoff/rowlayout.py: devices from
poly over diffusion, every island in a closed tap ring, automatic m2/m3 channel routing with m4
jumpers, pins on m3 at the top edge).

Bottom row, the **resistor array** (common centroid, with dummies, own p-tap ring): every
res_high_po_1p41 segment of R_in and R_fb of both legs ({a['l_um']:g} µm each; A = R_in leg a,
B = R_in leg b, C = R_fb leg a, E = R_fb leg b, D = dummy), one vertical segment per slot:

    {order}

The left part and its mirror image hold the groups' pairs spread evenly; the odd R_in groups take
{{c−3, c+1, c+2}} (A) and {{c+3, c−1, c−2}} (B) around the central dummy, so every group's centroid is
the array centre exactly (checked: {len(res.array)} problems). Each string runs through its group's
slots in position order, linked alternately over the top and bottom heads on m2 (one track per
group per head band); the vss track of each band ties the dummies' heads to the ring. **Dummies in
LVS**: each dummy is a full resistor with both heads and its body on vss, extracted as a resistor
vss–vss–vss; netgen does not drop shorted devices, so the LVS reference is the rendered netlist
flattened plus one such line per dummy ({len(a['dummies'])} lines; a device with every terminal on vss
changes nothing in simulation; the benches simulate the cell's own netlist). Nothing is ignored.

Beside the array: Rz ({RZ_SEG} segments each) and the CMFB averaging resistors ({RCM_SEG} segments
each), in their own rings; their extra heads add {100 * m['rz_head_error']:.2f} % (Rz) and
{100 * m['rcm_head_error']:.2f} % (R_cm, equal on both: the common-mode average is unchanged). Two rows of
MIM capacitors (C_int of the legs alternating, then Cc, C_cm, C_ref). Then the FETs: OTA input pair
as one-finger units in two rows ({' '.join(x.split('_')[1] for x in m['pair_rows'][0])} /
{' '.join(x.split('_')[1] for x in m['pair_rows'][1])}: 2-D common centroid); the nb-gated mirror in two
rows, the second the point image of the first; CMFB pair ABBA; m6a/m6b ABBA; the pfet loads m3/m4
(units of the CMFB diode) mirrored about mcd; the reference pfets, mr2 in its own n-well (body vcm)."""
    figs = [Figure("resistor array: groups off the common centroid / missing end dummy",
                   spec.config, "layout", len(res.array), "", 0, "max", "; ".join(res.array[:2])),
            Figure("Rz resistance added by the extra segment heads", spec.config, "layout",
                   100 * m["rz_head_error"], "%", None, "info", f"{RZ_SEG} series segments"),
            Figure("R_cm resistance added by the extra segment heads", spec.config, "layout",
                   100 * m["rcm_head_error"], "%", None, "info", f"{RCM_SEG} series segments")]
    return cellflow.report(res, spec, "Integrator", text, "integrator", extra_figs=figs,
                           png_size=(760, 700), extra={"array": a}, write=write)


def main(argv=None) -> int:
    import argparse
    from .. import spec as spec_mod
    from ..paths import SPECS
    ap = argparse.ArgumentParser(description="integrator layout + sign-off + report")
    ap.add_argument("--config", action="append", default=None)
    a = ap.parse_args(argv)
    ok = True
    for cfg in a.config or ["earpiece"]:
        s = spec_mod.load(SPECS / f"{cfg}.yaml")
        res = run(s)
        path, figs = report(s, res)
        ok &= res.clean and not res.array
        print(path, "clean" if res.clean and not res.array else "NOT CLEAN", res.times)
    return 0 if ok else 1


if __name__ == "__main__":
    raise SystemExit(main())
