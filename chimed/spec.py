"""Load and validate a configuration spec (specs/<config>.yaml).

Every error names the file, the field (as a dotted path) and what is allowed, so a designer can
fix the YAML without reading this module.  Values in the YAML are written in the unit stated
beside them; the loader converts them to SI (``*_si`` attributes) so that the rest of chimed
never sees a prefix.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path
from typing import Any

import yaml

from .paths import SPECS


class SpecError(ValueError):
    def __init__(self, file: Path | str, field_: str, message: str):
        self.file, self.field = str(file), field_
        super().__init__(f"{file}: field '{field_}': {message}")


# --- units -------------------------------------------------------------------------------
# quantity -> {unit: factor to SI}
UNITS: dict[str, dict[str, float]] = {
    "voltage": {"V": 1.0, "mV": 1e-3, "uV": 1e-6},
    "current": {"A": 1.0, "mA": 1e-3, "uA": 1e-6, "nA": 1e-9},
    "frequency": {"Hz": 1.0, "kHz": 1e3, "MHz": 1e6},
    "resistance": {"ohm": 1.0, "kohm": 1e3},
    "power": {"W": 1.0, "mW": 1e-3, "uW": 1e-6},
    "ratio": {"%": 1e-2, "fraction": 1.0},
    "decibel": {"dB": 1.0},
    "area": {"mm2": 1e-6, "um2": 1e-12},
    "time": {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9},
    "energy": {"J": 1.0, "nJ": 1e-9, "pJ": 1e-12},
    "gain": {"V/V": 1.0},
    "inductance": {"H": 1.0, "mH": 1e-3, "uH": 1e-6},
}

# The brief's table: every row must be present in every config (rows may be added, never removed).
BRIEF_ROWS: dict[str, str] = {
    "supply": "voltage",
    "load": "resistance",
    "carrier": "frequency",
    "osc_current": "current",
    "idle_current": "current",
    "efficiency": "ratio",
    "output_power": "power",
    "thd": "ratio",
    "psrr_20hz": "decibel",
    "overdrive": "time",
    "core_area": "area",
}
SENSES = ("min", "max", "range", "equal")
EQUAL_TOL = 0.01   # an "equal" row holds within 1 % of its stated value
STATUSES = ("confirmed", "revised", "quantified", "added")
# quantified: the brief gives a qualitative figure (e.g. "no sustained oscillation"); the row
# states the number that makes it measurable, with its reason.
PROCESS_CORNERS = ("tt", "ss", "ff", "sf", "fs", "ll", "hh", "hl", "lh")


@dataclass(frozen=True)
class Corner:
    process: str
    supply: float
    temperature: float

    @property
    def name(self) -> str:
        t = f"{self.temperature:g}".replace("-", "m")
        return f"{self.process}_{self.supply:.2f}V_{t}C"

    def __str__(self) -> str:
        return f"{self.process}/{self.supply:.2f} V/{self.temperature:g} °C"


@dataclass
class Row:
    id: str
    quantity: str
    unit: str
    sense: str
    limit: float | tuple[float, float]
    brief: str
    brief_limit: float | tuple[float, float]
    status: str
    reason: str
    bench: str
    condition: str = ""
    yield_min: float | None = None  # Monte Carlo rows: fraction of samples that must pass
    revisions: list[dict] = field(default_factory=list)

    @property
    def scale(self) -> float:
        return UNITS[self.quantity][self.unit]

    @property
    def limit_si(self) -> float | tuple[float, float]:
        if isinstance(self.limit, tuple):
            return (self.limit[0] * self.scale, self.limit[1] * self.scale)
        return self.limit * self.scale

    def check(self, value_si: float) -> tuple[bool, float]:
        """(pass, margin in the row's unit); positive margin passes."""
        v = value_si / self.scale
        if not math.isfinite(v):
            return False, math.nan
        if self.sense == "min":
            m = v - self.limit
        elif self.sense == "max":
            m = self.limit - v
        elif self.sense == "range":
            lo, hi = self.limit
            m = min(v - lo, hi - v)
        elif self.sense == "equal":  # within 1 % of the stated value
            m = EQUAL_TOL * abs(self.limit) - abs(v - self.limit) + 1e-12 * max(abs(self.limit), 1)
        else:
            raise ValueError(f"row {self.id}: sense {self.sense!r} is not one of {list(SENSES)}")
        return m >= 0, m

    def figure(self, config: str, corner: str, value_si: float, note: str = "",
               name: str | None = None):
        """This row's measurement at one corner as a gated Figure in the row's unit."""
        from .results import Figure
        v = value_si / self.scale
        if self.sense == "equal":
            return Figure(name or self.id, config, corner, v, self.unit, self.limit, "equal",
                          note, tol=EQUAL_TOL * abs(self.limit))
        return Figure(name or self.id, config, corner, v, self.unit, self.limit, self.sense,
                      note)


@dataclass
class Spec:
    file: Path
    config: str
    description: str
    supply_nom: float
    supply_min: float
    supply_max: float
    carrier_hz: float
    carrier_tol: float
    load_ohm: float
    load_henry: float
    trim_bits: int
    trim_range: tuple[float, float]
    trim_step: float
    gain: float
    full_scale_v: float
    process: list[str]
    supplies: list[float]
    temperatures: list[float]
    ci_corners: list[Corner]
    mc_seed: int
    mc_ci_samples: int
    mc_full_samples: int
    budget_current: dict[str, float]  # A
    budget_area: dict[str, float]  # m^2
    design: dict[str, Any]
    rows: dict[str, Row]
    raw: dict
    # simulation cost budget of the whole core (make bench): CPU-s per µs of circuit time of the
    # schematic core at 0.85 FS, and the extracted core's cost over the schematic's (None: the
    # spec states none, and the bench says so instead of judging)
    sim_cost_max: float | None = None
    sim_extracted_ratio_max: float | None = None
    # corners the idle bench (trim search + idle) runs in CI beside ci_corners: the corner of the
    # full set where the idle current is highest, when the cell benches' CI corners miss it
    ci_idle_extra: list[Corner] = field(default_factory=list)
    # limits of the integrator's common-mode (CMFB) loop (stability.cm_loop; chimed/benches/
    # cmloop.py): phase_margin_min [deg], gain_margin_min [dB], step_settle_max [s],
    # idle_cm_pp_max [V]; None: the spec states none and the bench refuses to judge
    cm_loop: dict[str, float] | None = None

    @property
    def ci_idle_corners(self) -> list[Corner]:
        """The corners CI runs the idle bench at: the CI corners, then corners.ci_idle."""
        return list(self.ci_corners) + [c for c in self.ci_idle_extra if c not in self.ci_corners]

    @property
    def all_corners(self) -> list[Corner]:
        return [Corner(p, v, t) for p in self.process for v in self.supplies
                for t in self.temperatures]

    def row(self, rid: str) -> Row:
        return self.rows[rid]


# --- a small validating reader -----------------------------------------------------------
class _Reader:
    def __init__(self, file: Path):
        self.file = file

    def err(self, path: str, msg: str) -> SpecError:
        return SpecError(self.file, path, msg)

    def mapping(self, node: Any, path: str, required: set[str], optional: set[str] = frozenset()
                ) -> dict:
        if not isinstance(node, dict):
            raise self.err(path, f"must be a mapping with keys {sorted(required | set(optional))}")
        unknown = set(node) - required - set(optional)
        if unknown:
            raise self.err(f"{path}.{sorted(unknown)[0]}" if path else sorted(unknown)[0],
                           f"unknown key; allowed keys here: {sorted(required | set(optional))}")
        missing = required - set(node)
        if missing:
            m = sorted(missing)[0]
            raise self.err(f"{path}.{m}" if path else m, "missing (required)")
        return node

    def number(self, node: Any, path: str, lo: float, hi: float, integer: bool = False) -> float:
        if isinstance(node, bool) or not isinstance(node, (int, float)) or (
                integer and not isinstance(node, int)):
            kind = "an integer" if integer else "a number"
            raise self.err(path, f"must be {kind} in [{lo:g}, {hi:g}], got {node!r}")
        if not math.isfinite(node) or not lo <= node <= hi:
            raise self.err(path, f"{node!r} is out of the allowed range [{lo:g}, {hi:g}]")
        return node

    def text(self, node: Any, path: str, choices: tuple[str, ...] | None = None,
             nonempty: bool = True) -> str:
        if not isinstance(node, str) or (nonempty and not node.strip()):
            raise self.err(path, "must be a non-empty string"
                           + (f", one of {list(choices)}" if choices else ""))
        if choices and node not in choices:
            raise self.err(path, f"{node!r} is not allowed; one of {list(choices)}")
        return node

    def unit(self, node: Any, path: str, quantity: str) -> str:
        allowed = tuple(UNITS[quantity])
        if node not in allowed:
            raise self.err(path, f"unit {node!r} is wrong for a {quantity}; allowed: {list(allowed)}")
        return node

    def quantity(self, node: Any, path: str, quantity: str, lo_si: float, hi_si: float,
                 keys: tuple[str, ...] = ("value",), extra: set[str] = frozenset()
                 ) -> tuple[dict[str, float], dict]:
        """A mapping of numbers sharing one `unit` key; returns SI values per key."""
        m = self.mapping(node, path, set(keys) | {"unit"}, extra)
        u = self.unit(m["unit"], f"{path}.unit", quantity)
        f = UNITS[quantity][u]
        out = {k: self.number(m[k], f"{path}.{k}", lo_si / f, hi_si / f) * f for k in keys}
        return out, m


def load(path: str | Path) -> Spec:
    """Load specs/<name>.yaml (a bare config name is looked up in specs/)."""
    p = Path(path)
    if not p.suffix and not p.exists():
        p = SPECS / f"{p.name}.yaml"
    if not p.exists():
        raise SpecError(p, "<file>", "no such spec file; configs in specs/: "
                        + ", ".join(sorted(x.stem for x in SPECS.glob("*.yaml"))))
    try:
        raw = yaml.safe_load(p.read_text())
    except yaml.YAMLError as e:
        mark = getattr(e, "problem_mark", None)
        where = f"line {mark.line + 1}, column {mark.column + 1}" if mark else "unknown place"
        raise SpecError(p, "<yaml>", f"malformed YAML at {where}: {getattr(e, 'problem', e)}")
    return parse(raw, p)


TOP_KEYS = {"config", "description", "supply", "carrier", "load", "trim", "amplifier",
            "corners", "monte_carlo", "budget", "design", "table"}
OPTIONAL_TOP_KEYS = {"simulation", "stability"}


def parse(raw: Any, file: Path) -> Spec:
    r = _Reader(file)
    top = r.mapping(raw, "", TOP_KEYS, OPTIONAL_TOP_KEYS)
    config = r.text(top["config"], "config")
    if config != Path(file).stem and Path(file).parent == SPECS:
        raise r.err("config", f"{config!r} must equal the file name stem {Path(file).stem!r}")
    desc = r.text(top["description"], "description")

    sup, _ = r.quantity(top["supply"], "supply", "voltage", 0.9, 2.0, ("nominal", "min", "max"))
    if not sup["min"] <= sup["nominal"] <= sup["max"]:
        raise r.err("supply", "need min <= nominal <= max")
    if sup["max"] > 1.98 + 1e-9:
        raise r.err("supply.max", "sky130 1.8 V devices allow at most 1.98 V")

    car, cm = r.quantity(top["carrier"], "carrier", "frequency", 10e3, 2e6, ("frequency",),
                         {"tolerance"})
    tol = r.number(cm.get("tolerance"), "carrier.tolerance", 0.001, 0.5)

    ld, lm = r.quantity(top["load"], "load", "resistance", 2.0, 64.0, ("resistance",),
                        {"topology", "inductance"})
    r.text(lm.get("topology"), "load.topology", ("btl",))
    # The speaker's voice-coil inductance: filterless operation relies on it to keep the
    # carrier-frequency ripple current (and so the idle current) small; benches of the
    # filterless driver put it in series with the load resistance.
    lind, _ = r.quantity(lm.get("inductance"), "load.inductance", "inductance", 0.0, 1e-3)

    tr = r.mapping(top["trim"], "trim", {"bits", "range", "step"})
    bits = int(r.number(tr["bits"], "trim.bits", 1, 6, integer=True))
    rng = tr["range"]
    if not (isinstance(rng, list) and len(rng) == 2):
        raise r.err("trim.range", "must be [low, high] as fractions of the carrier, e.g. [-0.28, 0.28]")
    lo = r.number(rng[0], "trim.range[0]", -0.9, 0.0)
    hi = r.number(rng[1], "trim.range[1]", 0.0, 0.9)
    step = r.number(tr["step"], "trim.step", 1e-3, 0.5)
    if abs((hi - lo) - step * (2 ** bits - 1)) > 1e-6:
        raise r.err("trim.step", f"{bits} bits at step {step:g} span {step * (2 ** bits - 1):g}, "
                    f"but trim.range spans {hi - lo:g}; they must agree")
    if step / 2 > tol:
        raise r.err("trim.step", f"half a step ({step / 2:g}) exceeds the carrier tolerance "
                    f"({tol:g}): no code could be guaranteed to land inside it")

    amp = r.mapping(top["amplifier"], "amplifier", {"gain", "full_scale", "unit"})
    r.unit(amp["unit"], "amplifier.unit", "voltage")
    gain = r.number(amp["gain"], "amplifier.gain", 0.5, 100.0)
    fs = r.number(amp["full_scale"], "amplifier.full_scale", 0.01, 2.0) * UNITS["voltage"][amp["unit"]]
    if gain * fs > 2 * sup["max"]:
        raise r.err("amplifier", f"gain × full_scale = {gain * fs:g} V exceeds the BTL swing "
                    f"2·supply.max = {2 * sup['max']:g} V")

    co = r.mapping(top["corners"], "corners", {"process", "supply", "temperature", "ci"},
                   {"ci_idle"})
    procs = co["process"]
    if not isinstance(procs, list) or not procs:
        raise r.err("corners.process", f"must be a list from {list(PROCESS_CORNERS)}")
    for i, pc in enumerate(procs):
        r.text(pc, f"corners.process[{i}]", PROCESS_CORNERS)
    supplies = [r.number(v, f"corners.supply[{i}]", sup["min"], sup["max"])
                for i, v in enumerate(_list(r, co["supply"], "corners.supply"))]
    temps = [r.number(v, f"corners.temperature[{i}]", -55, 150)
             for i, v in enumerate(_list(r, co["temperature"], "corners.temperature"))]
    ci = []
    for i, c in enumerate(_list(r, co["ci"], "corners.ci")):
        cm_ = r.mapping(c, f"corners.ci[{i}]", {"process", "supply", "temperature"})
        ci.append(Corner(r.text(cm_["process"], f"corners.ci[{i}].process", tuple(procs)),
                         r.number(cm_["supply"], f"corners.ci[{i}].supply", sup["min"], sup["max"]),
                         r.number(cm_["temperature"], f"corners.ci[{i}].temperature", -55, 150)))
    if len(ci) < 3 or not any(c.process == "tt" for c in ci):
        raise r.err("corners.ci", "needs tt and at least two extreme corners")
    ci_idle = []
    for i, c in enumerate(_list(r, co["ci_idle"], "corners.ci_idle") if "ci_idle" in co else []):
        path = f"corners.ci_idle[{i}]"
        cm_ = r.mapping(c, path, {"process", "supply", "temperature"})
        cor = Corner(r.text(cm_["process"], f"{path}.process", tuple(procs)),
                     r.number(cm_["supply"], f"{path}.supply", sup["min"], sup["max"]),
                     r.number(cm_["temperature"], f"{path}.temperature", -55, 150))
        if cor.supply not in supplies or cor.temperature not in temps:
            raise r.err(path, f"{cor.name} is not a corner of the full set (supplies "
                        f"{supplies}, temperatures {temps})")
        if cor in ci or cor in ci_idle:
            raise r.err(path, f"{cor.name} is already a CI corner")
        ci_idle.append(cor)

    mc = r.mapping(top["monte_carlo"], "monte_carlo", {"seed", "ci_samples", "full_samples"})
    seed = int(r.number(mc["seed"], "monte_carlo.seed", 1, 2 ** 31 - 1, integer=True))
    n_ci = int(r.number(mc["ci_samples"], "monte_carlo.ci_samples", 10, 10000, integer=True))
    n_full = int(r.number(mc["full_samples"], "monte_carlo.full_samples", n_ci, 100000, integer=True))

    bu = r.mapping(top["budget"], "budget", {"idle_current", "area"})
    bi = r.mapping(bu["idle_current"], "budget.idle_current", {"unit", "blocks"})
    bi_u = UNITS["current"][r.unit(bi["unit"], "budget.idle_current.unit", "current")]
    bcur = {k: r.number(v, f"budget.idle_current.blocks.{k}", 0, 1e6) * bi_u
            for k, v in r.mapping(bi["blocks"], "budget.idle_current.blocks", set(),
                                  set(bi["blocks"] or {})).items()}
    ba = r.mapping(bu["area"], "budget.area", {"unit", "blocks"})
    ba_u = UNITS["area"][r.unit(ba["unit"], "budget.area.unit", "area")]
    barea = {k: r.number(v, f"budget.area.blocks.{k}", 0, 1e12) * ba_u
             for k, v in r.mapping(ba["blocks"], "budget.area.blocks", set(),
                                   set(ba["blocks"] or {})).items()}
    design = top["design"]
    if not isinstance(design, dict):
        raise r.err("design", "must be a mapping of design choices")

    sim_cost = sim_ratio = None
    if top.get("simulation") is not None:
        sm = r.mapping(top["simulation"], "simulation", {"cost_max", "extracted_ratio_max",
                                                          "unit"})
        if sm["unit"] != "CPU-s/us":
            raise r.err("simulation.unit", f"must be 'CPU-s/us' (CPU seconds per µs of circuit "
                        f"time), got {sm['unit']!r}")
        sim_cost = r.number(sm["cost_max"], "simulation.cost_max", 0.001, 1000.0)
        sim_ratio = r.number(sm["extracted_ratio_max"], "simulation.extracted_ratio_max",
                             1.0, 1000.0)

    cm_loop = _cm_loop(r, top["stability"]) if top.get("stability") is not None else None

    rows = _rows(r, top["table"])
    spec = Spec(file=Path(file), config=config, description=desc, supply_nom=sup["nominal"],
                supply_min=sup["min"], supply_max=sup["max"], carrier_hz=car["frequency"],
                carrier_tol=tol, load_ohm=ld["resistance"],
                load_henry=lind["value"], trim_bits=bits, trim_range=(lo, hi),
                trim_step=step, gain=gain, full_scale_v=fs, process=list(procs),
                supplies=supplies, temperatures=temps, ci_corners=ci, mc_seed=seed,
                mc_ci_samples=n_ci, mc_full_samples=n_full, budget_current=bcur,
                budget_area=barea, design=design, rows=rows, raw=raw,
                sim_cost_max=sim_cost, sim_extracted_ratio_max=sim_ratio,
                ci_idle_extra=ci_idle, cm_loop=cm_loop)
    _cross_check(r, spec)
    return spec


CM_LOOP_FIELDS = {  # field: (low, high, unit, SI factor)
    "phase_margin_min": (30.0, 90.0, "deg", 1.0),
    "gain_margin_min": (3.0, 40.0, "dB", 1.0),
    "step_settle_max": (0.05, 100.0, "us", 1e-6),
    "idle_cm_pp_max": (1.0, 900.0, "mV", 1e-3),
}


def _cm_loop(r: _Reader, node: Any) -> dict[str, float]:
    st = r.mapping(node, "stability", {"cm_loop"})
    cm = r.mapping(st["cm_loop"], "stability.cm_loop", set(CM_LOOP_FIELDS) | {"unit"})
    want = {k: v[2] for k, v in CM_LOOP_FIELDS.items()}
    if cm["unit"] != want:
        raise r.err("stability.cm_loop.unit", f"must be {want}, got {cm['unit']!r}")
    return {k: r.number(cm[k], f"stability.cm_loop.{k}", lo, hi) * f
            for k, (lo, hi, _, f) in CM_LOOP_FIELDS.items()}


def _list(r: _Reader, node: Any, path: str) -> list:
    if not isinstance(node, list) or not node:
        raise r.err(path, "must be a non-empty list")
    return node


ROW_KEYS = {"unit", "sense", "limit", "brief", "brief_limit", "status", "reason", "bench"}
ROW_OPT = {"condition", "yield", "revisions", "quantity"}


def _limit(r: _Reader, node: Any, path: str, sense: str) -> float | tuple[float, float]:
    if sense == "range":
        if not (isinstance(node, list) and len(node) == 2):
            raise r.err(path, "a range row needs [low, high]")
        lo = r.number(node[0], f"{path}[0]", -1e12, 1e12)
        hi = r.number(node[1], f"{path}[1]", lo, 1e12)
        return (lo, hi)
    return r.number(node, path, -1e12, 1e12)


def _rows(r: _Reader, node: Any) -> dict[str, Row]:
    if not isinstance(node, dict):
        raise r.err("table", "must be a mapping row-id -> row")
    missing = [k for k in BRIEF_ROWS if k not in node]
    if missing:
        raise r.err(f"table.{missing[0]}", "row of the brief's table is missing; every row stays: "
                    + ", ".join(BRIEF_ROWS))
    rows = {}
    for rid, rn in node.items():
        path = f"table.{rid}"
        m = r.mapping(rn, path, ROW_KEYS, ROW_OPT)
        if rid in BRIEF_ROWS:
            q = BRIEF_ROWS[rid]
        else:
            q = r.text(m.get("quantity"), f"{path}.quantity", tuple(UNITS))
        unit = r.unit(m["unit"], f"{path}.unit", q)
        sense = r.text(m["sense"], f"{path}.sense", SENSES)
        limit = _limit(r, m["limit"], f"{path}.limit", sense)
        blim = _limit(r, m["brief_limit"], f"{path}.brief_limit", sense) \
            if m["brief_limit"] is not None else None
        status = r.text(m["status"], f"{path}.status", STATUSES)
        reason = r.text(m["reason"], f"{path}.reason")
        if status == "revised" and len(reason.split()) < 8:
            raise r.err(f"{path}.reason", "a revised limit needs a written engineering reason "
                        "(at least a sentence)")
        if status in ("confirmed", "revised") and blim is None:
            raise r.err(f"{path}.brief_limit", "a confirmed or revised row needs the brief's figure "
                        "(use status 'quantified' where the brief gives none)")
        if status == "confirmed" and blim is not None and blim != limit:
            raise r.err(f"{path}.status", f"limit {limit} differs from the brief's {blim}: "
                        "status must be 'revised' with a reason")
        if blim is not None and status in ("confirmed", "revised") and _eases(sense, limit, blim):
            raise r.err(f"{path}.limit", f"limit {limit} eases the brief's {blim} ({sense}): a "
                        "limit of the brief's table is never eased, in any configuration "
                        "(a revision may only tighten it)")
        y = m.get("yield")
        if y is not None:
            y = r.number(y, f"{path}.yield", 0.01, 1.0)
        revs = m.get("revisions") or []
        if not isinstance(revs, list):
            raise r.err(f"{path}.revisions", "must be a list of {limit, reason, date}")
        for i, rv in enumerate(revs):
            rm = r.mapping(rv, f"{path}.revisions[{i}]", {"limit", "reason", "date"})
            _limit(r, rm["limit"], f"{path}.revisions[{i}].limit", sense)
            r.text(rm["reason"], f"{path}.revisions[{i}].reason")
        rows[rid] = Row(id=rid, quantity=q, unit=unit, sense=sense, limit=limit,
                        brief=r.text(m["brief"], f"{path}.brief"), brief_limit=blim, status=status,
                        reason=reason, bench=r.text(m["bench"], f"{path}.bench"),
                        condition=str(m.get("condition") or ""), yield_min=y, revisions=revs)
    return rows


def _eases(sense: str, limit, brief) -> bool:
    """True when ``limit`` lets through a value that the brief's figure would not."""
    if sense == "max":
        return limit > brief
    if sense == "min":
        return limit < brief
    if sense == "range":
        return limit[0] < brief[0] or limit[1] > brief[1]
    if sense == "equal":
        return limit != brief
    raise ValueError(f"sense {sense!r} is not one of {list(SENSES)}")


def _cross_check(r: _Reader, s: Spec) -> None:
    """Relations between sections that a typo would break."""
    sup = s.rows["supply"]
    lo, hi = sup.limit_si if isinstance(sup.limit_si, tuple) else (None, None)
    if lo is None or abs(lo - s.supply_min) > 1e-9 or abs(hi - s.supply_max) > 1e-9:
        raise r.err("table.supply.limit", f"must equal [supply.min, supply.max] = "
                    f"[{s.supply_min:g}, {s.supply_max:g}] V")
    ld = s.rows["load"]
    if abs(ld.limit_si - s.load_ohm) > 1e-9:
        raise r.err("table.load.limit", f"must equal load.resistance = {s.load_ohm:g} ohm")
    car = s.rows["carrier"]
    want = (s.carrier_hz * (1 - s.carrier_tol), s.carrier_hz * (1 + s.carrier_tol))
    if not isinstance(car.limit_si, tuple) or any(abs(a - b) > 1e-6 * b
                                                  for a, b in zip(car.limit_si, want)):
        raise r.err("table.carrier.limit", f"must be carrier ± tolerance = "
                    f"[{want[0]:g}, {want[1]:g}] Hz")
    total = sum(s.budget_current.values())
    idle = s.rows["idle_current"].limit_si
    if total > idle * (1 + 1e-9):
        raise r.err("budget.idle_current", f"blocks sum to {total * 1e6:.2f} uA, more than the "
                    f"idle-current limit {idle * 1e6:.2f} uA")
    osc = s.budget_current.get("oscillator")
    if osc is None or osc > s.rows["osc_current"].limit_si * (1 + 1e-9):
        raise r.err("budget.idle_current.blocks.oscillator",
                    f"required, and at most the osc_current limit "
                    f"{s.rows['osc_current'].limit_si * 1e6:g} uA")
    area = sum(s.budget_area.values())
    if area > s.rows["core_area"].limit_si * (1 + 1e-9):
        raise r.err("budget.area", f"blocks sum to {area * 1e6:.4f} mm2, more than the core-area "
                    f"limit {s.rows['core_area'].limit_si * 1e6:g} mm2")
    if s.rows["psrr_20hz"].yield_min is None:
        raise r.err("table.psrr_20hz.yield", "the PSRR row is a Monte Carlo row and needs a yield")


def configs() -> list[str]:
    return sorted(p.stem for p in SPECS.glob("*.yaml"))
