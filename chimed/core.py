"""The whole driver at transistor level: every cell's subcircuit and the top ``chimed_core_<config>``.

    .subckt chimed_core_<config> VDD VDDO VDDD VDDP VSS INP INN CMI OUTA OUTB EN
    +        BEN MUTE RAMP3 RAMP2 RAMP1 RAMP0 TRIM2 TRIM1 TRIM0 DT1 DT0 CLK OC

Pins (all supplies are ONE net on the chip; the core keeps them apart so that a bench can measure
each block's current and put the same ripple on all of them):

    VDD    analog/logic supply: bias, integrator, PWM comparators, mute, over-current sense, glue
    VDDO   oscillator supply (its current is the osc_current row)
    VDDD   dead-time cells and tapered gate drivers of both legs
    VDDP   the H-bridge power devices
    VSS    ground (logic and power)
    INP INN  differential audio input around CMI; V(OUTA) − V(OUTB) = +gain·(V(INP) − V(INN))
    CMI    input common-mode reference: the bottom of the mute ladders (the source's reference,
           VDD/2; the benches hold it with an ideal source).  No current flows into it with a
           purely differential input.
    OUTA OUTB  bridge outputs (the speaker goes between them)
    EN     chip enable; also the controller's ``en`` input.  Inside the core it is ANDed with BEN
           so that pulling EN low puts the bridge in its safe state at once (no 3-cycle wait
           for the controller's synchroniser)
    --- driven by the controller (rtl/chimed_ctrl.v; d_cosim in the benches, or ideal sources
        holding its RUN-state outputs in the short forms) ---
    BEN    bridge_en: 0 = safe state (both outputs low)
    MUTE   1 = muted; RAMP3..0 soft-start code (binary, 15 = full gain)
    TRIM2..0  oscillator trim code; DT1 DT0 dead-time code
    --- to the controller ---
    CLK    oscillator clock (controller ``clk``)
    OC     over-current flag: OR of the two legs' ocsense flags (controller ``oc``)

Signal path: INP/INN → mute (attenuator) → integrator (fully differential, R_in/R_fb/C_int)
→ two PWM comparators against the one triangle (BD three-level) → per leg: dead time → tapered
drivers → power devices; R_fb feeds the bridge outputs back.  Leg a is driven from INN's path
(integrator ``ina``), leg b from INP's, so that the bridge output is non-inverting.

Assembly choices (the cells are rendered from their own modules, only parameters are set here):

* **Integrator common mode from the triangle's centre** (``vcm='tri'``, the default): the
  oscillator's threshold string R_t (rt_n equal segments from VH to VL) has its middle node at
  (VL + VH)/2; the core exposes it as an extra port of the oscillator subcircuit (renamed
  ``core_oscillator``) and feeds it to the integrator's ``vcm`` input (integrator rendered
  with vcm_internal=False).  Idle duty is then 50 % at every corner, which three-level BD needs
  for symmetric headroom; the integrator's internal VDD/2 reference (``vcm='vdd2'``) sits up to
  ~0.3 V above the triangle's centre at 1.98 V (the triangle is not supply-ratiometric,
  chimed/cells/oscillator.py) and is kept as an option for comparison.
* **Bias**: the bias cell is rendered with one output per consumer: sinks osc, ocsa, ocsb;
  sources int, cmpa, cmpb (its outs_n/outs_p parameters).
* **Over-current sense**: the bias unit is 0.5 µA, the ocsense cell was designed for a
  0.25 µA sink; it is rendered with n_ref = 2 at i_b = 0.5 µA so that I_ref = n_ref·I_B = 1 µA and
  the trip current K·I_ref are unchanged (its comparator tail doubles, 0.5 µA while the nfet is on).
* Glue logic (EN·BEN, OR of the flags) is drawn with the same ``fet()`` devices as the cells.

No ideal element inside any subcircuit (``check_no_ideal`` on the whole text).
"""
from __future__ import annotations

from dataclasses import dataclass, field

from .cells import check_no_ideal
from .cells.bias import Bias
from .cells.bridge import Leg
from .cells.comparator import Comparator
from .cells.driver import fet
from .cells.integrator import Integrator
from .cells.mute import Mute
from .cells.ocsense import OcSense
from .cells.oscillator import Oscillator
from .render import render
from .spec import Spec

PINS = ("VDD", "VDDO", "VDDD", "VDDP", "VSS", "INP", "INN", "CMI", "OUTA", "OUTB", "EN",
        "BEN", "MUTE", "RAMP3", "RAMP2", "RAMP1", "RAMP0", "TRIM2", "TRIM1", "TRIM0", "DT1", "DT0",
        "CLK", "OC")
CONTROL_INPUTS = ("BEN", "MUTE", "RAMP3", "RAMP2", "RAMP1", "RAMP0", "TRIM2", "TRIM1", "TRIM0",
                  "DT1", "DT0")
BIAS_OUTS_N = ("osc", "ocsa", "ocsb")
BIAS_OUTS_P = ("int", "cmpa", "cmpb")
VCM_CHOICES = ("tri", "vdd2")


def core_name(spec: Spec) -> str:
    return f"chimed_core_{spec.config}"


@dataclass
class Core:
    """The assembled core of one config.  ``overrides`` maps a cell key (bias, oscillator,
    integrator, comparator, leg_dt, leg_drv_p, leg_drv_n, bridge, ocsense, mute) to parameter
    overrides of that cell (a planted fault renders the core with one of them changed)."""
    spec: Spec
    vcm: str = "tri"
    overrides: dict = field(default_factory=dict)

    def __post_init__(self):
        if self.vcm not in VCM_CHOICES:
            raise ValueError(f"vcm must be one of {VCM_CHOICES}, got {self.vcm!r}")
        s, o = self.spec, self.overrides
        unknown = set(o) - {"bias", "oscillator", "integrator", "comparator", "leg_dt",
                            "leg_drv_p", "leg_drv_n", "bridge", "ocsense", "mute"}
        if unknown:
            raise KeyError(f"core: unknown cell key(s) {sorted(unknown)}")
        self.bias = Bias(s, **{"outs_n": list(BIAS_OUTS_N), "outs_p": list(BIAS_OUTS_P),
                               **o.get("bias", {})})
        self.bias.pins = ("vdd", "vss") + tuple(f"ibn_{x}" for x in self.bias.params["outs_n"]) \
            + tuple(f"ibp_{x}" for x in self.bias.params["outs_p"])
        self.osc = Oscillator(s, **o.get("oscillator", {}))
        rt_n = self.osc.params["rt_n"]
        if rt_n % 2:
            raise ValueError(f"core: oscillator rt_n={rt_n} must be even for a centre tap")
        # expose the middle node of the threshold string: (VL + VH)/2, the triangle's centre
        self.osc.name = "core_oscillator"
        self.osc.pins = Oscillator.pins + (f"rt{rt_n // 2}",)
        self.integ = Integrator(s, **{"vcm_internal": self.vcm == "vdd2",
                                      **o.get("integrator", {})})
        self.cmp = Comparator(s, **o.get("comparator", {}))
        self.leg = Leg(s, dt=o.get("leg_dt"), drv_p=o.get("leg_drv_p"),
                       drv_n=o.get("leg_drv_n"), bridge=o.get("bridge"))
        ocs = {"n_ref": 2, "i_b": 0.5e-6}
        ocs.update(o.get("ocsense", {}))
        self.ocs = OcSense(s, **ocs)
        self.mute = Mute(s, **o.get("mute", {}))

    @property
    def name(self) -> str:
        return core_name(self.spec)

    @property
    def pins(self) -> tuple[str, ...]:
        return PINS

    def subckts(self) -> list[str]:
        return [self.bias.netlist(), self.osc.netlist(), self.integ.netlist(),
                self.cmp.netlist(), self.leg.netlist(), self.ocs.netlist(), self.mute.netlist()]

    def netlist(self) -> str:
        text = render("spice/core.spice.j2", name=self.name, pins=PINS, subckts=self.subckts(),
                      fet=fet, vcm=self.vcm, tcm=self.osc.pins[-1],
                      bias_n=self.bias.params["outs_n"], bias_p=self.bias.params["outs_p"],
                      config=self.spec.config)
        check_no_ideal(text, self.name)
        return text

    def describe(self) -> str:
        i = self.integ.params
        return (f"`{self.name}`: bias (outputs {', '.join(BIAS_OUTS_N)} sinks / "
                f"{', '.join(BIAS_OUTS_P)} sources), relaxation oscillator with 3-bit trim, "
                f"mute ladder, fully differential integrator (R_in {i['r_in'] / 1e3:g} kΩ, "
                f"R_fb/R_in = {self.integ.ratio:g}, C_int {i['c_int'] * 1e12:g} pF, vcm from "
                f"{'the triangle centre' if self.vcm == 'tri' else 'its internal VDD/2'}), two "
                f"PWM comparators, two legs (dead time, {self.leg.drv_n.n_stages}-stage drivers, "
                f"W_n {self.leg.bridge.params['w_n']:g} µm / W_p "
                f"{self.leg.bridge.params['w_p']:g} µm), two over-current sense cells")


def netlist(spec: Spec, **kw) -> str:
    return Core(spec, **kw).netlist()
