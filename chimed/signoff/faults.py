"""Planted-fault runner: each fault is applied to a copy (a rendered netlist, a drawn layout or an
RTL file under build/, never the sources), the flow that owns the check runs, and the fault
counts as CAUGHT only if that intended check fails on it.  The runner fails (exit 1) if any
fault slips through.

    python -m chimed.signoff.faults [--config earpiece] [--only NAME ...] [--list]

Faults named in issue 8, each with the check that must catch it:

==================  ==========================================================================
nfet_halved         power nfet finger count (and width) halved in the schematic → the bridge
                    cell's R_on limit fails at the efficiency row's corner (ss/1.62 V/125 °C).
                    (Measured: the efficiency ROW itself keeps > 80 % with this fault; the R_on
                    limit is the cell-level guard derived from that row, see the note.)
cap_short           the integrator's C_int plates joined in the layout → post-layout loop gain
                    (extracted integrator in the averaged loop bench) leaves the closed form
rfb_open            a feedback resistor segment opened → closed-loop gain error > 2 %
spacing_m1          an m1 piece 0.10 µm from a ring (bias cell) → KLayout m1.2
dt_zero_rtl         the dead-time register removed in the RTL (dt output tied to the zero
                    code) → the controller drives code 0 → the leg bench's shoot-through
                    check fails.  (The issue asks for the idle row; measured, the idle row
                    does not catch it — see _dt_zero_rtl.)
ring_gap            a guard-ring segment deleted (bridge) → ring-closure check
==================  ==========================================================================

Generic faults: ``missize`` (a device drawn 50 % wider, bias) → LVS property error; ``short`` and
``open`` in the bridge layout → LVS mismatch; ``spacing_li`` (the bias slip on li) → KLayout li.3;
``narrow_strap`` (a drain bus narrowed) → current-density check; ``res_ring_gap`` (the licon and
mcon rows of one side of the integrator's resistor-array p-tap ring removed) → ring-closure
check (issue 12: rings that guard only resistors and MIM capacitors are checked too).

System-level faults need the corner's trim code and idle state (triangle extremes, time base):
``Context`` gets them from a finished system run (tests share test_system's) or runs the trim
search and idle bench at tt itself.
"""
from __future__ import annotations

import argparse
import copy
import json
import math
import re
import sys
import time
from dataclasses import dataclass, field
from typing import Callable

from .. import cores
from ..paths import ROOT, build_dir
from ..spec import Corner, Spec


@dataclass
class Outcome:
    name: str
    check: str
    caught: bool
    detail: str
    wall: float = 0.0


@dataclass
class Fault:
    name: str
    what: str
    check: str
    run: Callable[["Context"], tuple[bool, str]]
    system: bool = False      # needs the system's trim/idle state at tt


@dataclass
class Context:
    spec: Spec
    states: dict = field(default_factory=dict)    # corner name -> system.CornerState

    @classmethod
    def from_results(cls, spec: Spec, res: dict) -> "Context":
        """From the system benches' results dict (chimed.signoff.table.collect)."""
        from ..benches.system import CornerState
        ctx = cls(spec)
        for cn, c in res["corners"].items():
            corner = next(x for x in spec.all_corners if x.name == cn)
            st = CornerState(corner)
            for k in ("trim", "f_codes", "i_codes", "t0", "tc", "fc", "idle"):
                setattr(st, k, copy.deepcopy(c[k]))
            ctx.states[cn] = st
        return ctx

    def tt(self) -> Corner:
        return next(c for c in self.spec.ci_corners if c.process == "tt")

    def state(self):
        """The tt corner's trim/idle state: from the results given, else simulated now."""
        c = self.tt()
        if c.name not in self.states:
            from ..benches import system
            r = system.run(self.spec, "ci", benches=("trim", "idle"), only=[c.name])
            self.states.update(Context.from_results(self.spec, r).states)
        return self.states[c.name]


# --- the faults --------------------------------------------------------------------------------
def _nfet_halved(ctx: Context) -> tuple[bool, str]:
    from ..benches import bridge_bench
    from ..cells.bridge import Bridge, Leg
    s = ctx.spec
    b = Bridge(s).params
    leg = Leg(s, bridge={"w_n": b["w_n"] / 2, "nf_n": b["nf_n"] // 2})
    worst = Corner("ss", s.supply_min, 125.0)
    figs = bridge_bench.run(s, [worst], leg=leg, tag="fault_half_")
    f = next(f for f in figs if f.name == "R_on nfet + pfet" and f.corner == worst.name)
    return f.passed is False, f"R_on nfet + pfet {f.value:.3f} Ω at {worst.name} (limit {f.limit:.3f})"


def _rfb_open(ctx: Context) -> tuple[bool, str]:
    from ..benches import sys_avg
    from ..core import Core
    from ..ngspice import run_many
    s = ctx.spec
    core = Core(s)
    lines = core.integ.netlist().splitlines()
    i = next(n for n, l in enumerate(lines) if l.startswith("Xrf0_0 "))
    parts = lines[i].split()
    parts[1] = "rf_open"            # the segment's first terminal on a floating node
    lines[i] = " ".join(parts)
    text = "\n".join(lines) + "\n"
    core.integ.netlist = lambda: text
    st = ctx.state()
    r = run_many([("fault_rfb_open", sys_avg.loop_deck(s, core, st.corner, st.idle))],
                 subdir=f"faults/{s.config}", expect=("done",))[0]
    lo = sys_avg.loop_analyze(s, r, st.idle)
    k = core.integ.params["s_fb"] / core.integ.params["s_in"]
    err = abs(lo["gain_1k_avg"] / k - 1) * 100
    return err > 2.0, f"gain at 1 kHz {lo['gain_1k_avg']:.4g} vs R_fb/R_in {k:g}: error {err:.3g} % (limit 2 %)"


DT_LINE = re.compile(r"^\s*assign\s+dt\s*=.*;\s*$", re.M)


def controller_dt(rtl_text: str, dt_in: int, wd) -> int:
    """Run the controller (Icarus) from reset with dt_in on its pins and return its dt output
    after the registers have loaded: the code the controller gives the dead-time cells."""
    wd.mkdir(parents=True, exist_ok=True)
    (wd / "ctrl.v").write_text(rtl_text)
    (wd / "probe.v").write_text(f"""`timescale 1ns/1ps
module probe;
  reg clk = 0, rst_n = 0, en = 0, scs_n = 1, sdi = 0, oc = 0;
  reg [2:0] trim_in = 3'd4; reg [1:0] dt_in = 2'd{dt_in};
  wire [2:0] trim; wire [1:0] dt; wire bridge_en, mute, fault; wire [3:0] ramp, fault_count;
  chimed_ctrl dut(.clk(clk), .rst_n(rst_n), .en(en), .trim_in(trim_in), .dt_in(dt_in),
    .scs_n(scs_n), .sdi(sdi), .oc(oc), .trim(trim), .dt(dt), .bridge_en(bridge_en),
    .mute(mute), .ramp(ramp), .fault(fault), .fault_count(fault_count));
  always #2000 clk = ~clk;
  initial begin
    #5000 rst_n = 1; #3000 en = 1;
    #40000 $display("DT %0d", dt); $finish;
  end
endmodule
""")
    for cmd in (["iverilog", "-g2012", "-o", "probe.vvp", "ctrl.v", "probe.v"],
                ["vvp", "-n", "probe.vvp"]):
        p = cores.run(cmd, wd, what=f"controller probe: {cmd[0]}", hang_after=600,
                      log=wd / f"{cmd[0]}.log")
        if p.returncode != 0:
            raise RuntimeError(f"controller probe: {' '.join(cmd)} failed (exit {p.returncode}) "
                               f"in {wd}:\n{p.stdout}\n{p.stderr}")
    m = re.search(r"^DT (\d+)", p.stdout, re.M)
    if not m:
        raise RuntimeError(f"controller probe printed no DT line:\n{p.stdout}\n{p.stderr}")
    return int(m.group(1))


def _dt_zero_rtl(ctx: Context) -> tuple[bool, str]:
    """The RTL with its dead-time register removed drives the zero code: the dead-time code the
    controller gives (Icarus, from reset) goes to the leg bench (dead-time cell + tapered drivers
    + power devices, speaker load, full swing) and its shoot-through check must fail.
    (The idle-current row does NOT catch this fault in this design: measured at tt with dt = 0
    the whole core idles at 41.9 µA against 42.2 µA with the default code — at idle the load
    carries no current and the drivers' own break-before-make leaves ~1 pC per edge; the
    overlap appears once the bridge commutates load current: 50 pC on the falling edge.)"""
    from ..benches import bridge_bench, system
    s = ctx.spec
    good = (ROOT / "rtl" / "chimed_ctrl.v").read_text()
    if len(DT_LINE.findall(good)) != 1:
        raise RuntimeError("rtl/chimed_ctrl.v: expected one 'assign dt = ...' line to mutate")
    bad = DT_LINE.sub("    assign dt = 2'b00;   // PLANTED FAULT: dead-time register removed", good)
    wd = build_dir("faults", s.config, "dt_zero_rtl")
    code_good = controller_dt(good, system.DT_CODE, wd / "good")
    code = controller_dt(bad, system.DT_CODE, wd / "bad")
    if code_good != system.DT_CODE:
        raise RuntimeError(f"controller probe: the good RTL gives dt {code_good}, "
                           f"expected {system.DT_CODE}")
    tt = ctx.tt()
    figs = bridge_bench.run(s, [tt], code=code, tag="fault_dt_rtl_")
    st = [f for f in figs if f.name.startswith("shoot-through charge")]
    bad_f = [f for f in st if f.passed is False]
    return bool(bad_f), (f"controller dt = {code} (good RTL: {code_good}); shoot-through "
                         + ", ".join(f"{f.name.split(', ')[-1]} {f.value * 1e12:.3g} pC"
                                     for f in st) + f" (limit {st[0].limit * 1e12:.3g} pC)")


def _layout(cell: str, fault: str, steps: tuple[str, ...], judge, size: str = "small"):
    def go(ctx: Context) -> tuple[bool, str]:
        wd = build_dir("faults", ctx.spec.config, f"{cell}_{fault}")
        if cell == "bridge":
            from ..cells import bridge_layout as m
            r = m.run(ctx.spec, size, faults=(fault,), steps=steps, workdir=wd)
        else:
            import importlib
            m = importlib.import_module(f"chimed.cells.{cell}_layout")
            r = m.run(ctx.spec, workdir=wd, steps=steps, faults=(fault,))
        return judge(r)
    return go


def _kdrc(rule):
    return lambda r: (r.kdrc.by_rule.get(rule, 0) >= 1,
                      f"KLayout: {dict(r.kdrc.by_rule)} (expected {rule})")


def _lvs(word=""):
    return lambda r: (not r.lvs.passed and word in r.lvs.reason, f"LVS: {r.lvs.reason}")


def _rings(r):
    return (not r.rings.passed, "rings: " + "; ".join(r.rings.failures[:3]))


def _current(r):
    bad = [f.what for f in r.current.failures]
    return (not r.current.passed, f"current density: {bad[:3]}")


def _cap_short(ctx: Context) -> tuple[bool, str]:
    """The integrator drawn with one C_int unit's m4 island on its bottom plate, extracted (C),
    in the averaged loop bench in place of the schematic integrator (at tt): the loop-gain check
    of the sign-off (UGF within 15 % of VDD/(2π·V_tri,pp·R_fb·C_int), PM ≥ 45°) must fail."""
    from ..benches import sys_avg
    from ..cells import integrator_layout as il
    from ..core import Core
    from ..ngspice import run_many
    s = ctx.spec
    st = ctx.state()
    core = Core(s)
    text = il.extracted(s, faults=("cap_short",), vcm_internal=False,
                        workdir=build_dir("faults", s.config, "cap_short_layout"))
    deck = sys_avg.loop_deck(s, core, st.corner, st.idle, integ_text=text)
    # source stepping straight away: the same operating point, found ~4x faster (gmin stepping
    # fails on this deck first; tests/test_postlayout_integrator.py)
    deck = deck.replace("\n.control\n", "\n.option gminsteps=0\n.control\n", 1)
    r = run_many([("fault_cap_short", deck)], subdir=f"faults/{s.config}", expect=("done",))[0]
    lo = sys_avg.loop_analyze(s, r, st.idle)
    calc = sys_avg.ugf_closed_form(s, core, st.corner.supply, lo["v_tri_pp"])
    ok = (math.isfinite(lo["ugf"]) and abs(lo["ugf"] / calc - 1) <= 0.15
          and math.isfinite(lo["pm"]) and lo["pm"] >= 45)
    return not ok, (f"extracted integrator with C_int shorted: UGF {lo['ugf'] / 1e3:.4g} kHz vs "
                    f"closed form {calc / 1e3:.4g} kHz (±15 %), PM {lo['pm']:.3g}° (≥ 45°), max "
                    f"|T| {max(lo['t_db']):.1f} dB, gain at 1 kHz {lo['gain_1k_avg']:.4g}")


FAULTS: dict[str, Fault] = {f.name: f for f in (
    Fault("nfet_halved", "power nfet finger count halved (schematic)",
          "bridge R_on ≤ limit at ss/1.62 V/125 °C", _nfet_halved),
    Fault("cap_short", "integrator C_int plates shorted in the layout",
          "post-layout loop gain vs closed form", _cap_short, system=True),
    Fault("rfb_open", "one R_fb segment opened", "closed-loop gain error ≤ 2 %", _rfb_open,
          system=True),
    Fault("spacing_m1", "m1 piece 0.10 µm from a ring (bias layout)", "KLayout DRC m1.2",
          _layout("bias", "spacing", ("kdrc",), _kdrc("m1.2"))),
    Fault("dt_zero_rtl", "dead-time register removed in the RTL (dt = 0)",
          "shoot-through charge per edge (leg bench)", _dt_zero_rtl),
    Fault("ring_gap", "guard-ring segment deleted (bridge layout)", "guard-ring closure",
          _layout("bridge", "ring_gap", ("rings",), _rings)),
    Fault("missize", "device drawn 50 % wider (bias layout)", "LVS property error",
          _layout("bias", "missize", ("lvs",), _lvs("property errors"))),
    Fault("short", "OUTA drain bus joined to a VSS strap (bridge layout)", "LVS mismatch",
          _layout("bridge", "short", ("lvs",), _lvs("not match"))),
    Fault("open", "a sub-array's drain bus cut from OUT (bridge layout)", "LVS mismatch",
          _layout("bridge", "open", ("lvs",), _lvs())),
    Fault("spacing_li", "li piece 0.10 µm from a ring (bias layout)", "KLayout DRC li.3",
          _layout("bias", "spacing_li", ("kdrc",), _kdrc("li.3"))),
    Fault("narrow_strap", "a drain bus narrowed over 4 µm (bridge layout)",
          "current density on the output path",
          _layout("bridge", "narrow_strap", ("current",), _current, size="medium")),
    Fault("res_ring_gap",
          "contacts removed from one side of the resistor array's p-tap ring (integrator layout)",
          "guard-ring closure", _layout("integrator", "res_ring_gap", ("rings",), _rings)),
)}


def run_one(ctx: Context, name: str) -> Outcome:
    f = FAULTS[name]
    t0 = time.monotonic()
    try:
        caught, detail = f.run(ctx)
    except Exception as e:          # a flow that breaks has not caught the fault: report it
        caught, detail = False, f"flow error: {type(e).__name__}: {str(e)[:400]}"
    return Outcome(name, f.check, bool(caught), detail, time.monotonic() - t0)


def _run_named(args) -> Outcome:
    ctx, name = args
    return run_one(ctx, name)


def run_all(ctx: Context, names=None) -> list[Outcome]:
    """All (or the named) faults in parallel, each in its own forked process: the flows build
    cells and draw plots (matplotlib's text parser is not thread-safe), and a process is what a
    fault's flow would be on its own.  Each flow's simulations run in parallel inside it."""
    import multiprocessing as mp
    from concurrent.futures import ProcessPoolExecutor
    names = list(names or FAULTS)
    if any(FAULTS[n].system for n in names):
        ctx.state()                 # once, before the parallel part
    cores.ensure()                  # the forks share this run's job slots (chimed.cores)
    n = max(1, min(4, len(names)))
    with ProcessPoolExecutor(max_workers=n, mp_context=mp.get_context("fork")) as ex:
        return list(ex.map(_run_named, [(ctx, x) for x in names]))


def table(outs: list[Outcome]) -> str:
    lines = ["| fault | check that must fail | caught | detail | wall (s) |", "|---|---|---|---|---|"]
    for o in outs:
        lines.append(f"| {o.name} | {o.check} | {'yes' if o.caught else '**SLIPPED**'} | "
                     f"{o.detail} | {o.wall:.0f} |")
    return "\n".join(lines)


def main(argv=None) -> int:
    from .. import spec as spec_mod
    ap = argparse.ArgumentParser(prog="python -m chimed.signoff.faults", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--config", default="earpiece")
    ap.add_argument("--only", action="append", choices=sorted(FAULTS))
    ap.add_argument("--list", action="store_true")
    a = ap.parse_args(argv)
    if a.list:
        for f in FAULTS.values():
            print(f"{f.name:14s} {f.what} → {f.check}")
        return 0
    s = spec_mod.load(a.config)
    outs = run_all(Context(s), a.only)
    print(table(outs))
    out = build_dir("faults", s.config) / "faults.json"
    out.write_text(json.dumps([o.__dict__ for o in outs], indent=1))
    slipped = [o.name for o in outs if not o.caught]
    if slipped:
        print(f"FAULTS SLIPPED THROUGH: {', '.join(slipped)}")
        return 1
    print(f"all {len(outs)} planted faults caught")
    return 0


if __name__ == "__main__":
    sys.exit(main())
