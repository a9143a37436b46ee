"""xschem symbol of the core ``chimed_core_<config>``, generated from the core's pin list.

    views/<config>/chimed_core_<config>.sym      (committed: a small hand-over view)

The pins are chimed.core.PINS in that order (xschem netlists ``@pinlist`` in the order of the
pin boxes in the file, so the instance line has the subcircuit's port order); the direction of
each comes from the core's docstring groups (supplies, inputs, outputs — ``DIRECTIONS`` below;
a pin added to the core without a direction here is an error, not a silent default).

Drawing: supplies on top (VSS at the bottom), inputs left (audio, enable, controller inputs),
outputs right (bridge outputs, then the flags to the controller).  The config name is a symbol
property (``config=<config>``) and is printed in the body.  ``spice_sym_def`` makes xschem emit a
comment instead of expanding an (absent) schematic into an empty ``.subckt``: the integrator
includes the core netlist (or the Verilog-A model, chimed/views/vamodel.py) beside it.

Checks (tests/test_views_symbol.py):

* ``check_against_schematic``: xschem (batch) loads a test schematic that instantiates the
  symbol with one ipin/opin/iopin per pin (the kind from the EXPECTED direction of that pin,
  so a pin with the wrong direction leaves a net undriven and xschem's netlister errs), netlists
  it, and the instance's nets in order must equal the ``.subckt chimed_core_<config>`` line of
  ``Core(spec).netlist()``; the directions in the file must equal ``DIRECTIONS``.
* ``check_against_layout``: the same comparison against the layout's port list (the extracted
  netlist's ``.subckt`` line, whose order is the order the ports were made; or a set of label
  names) — for when the core layout exists.
"""
from __future__ import annotations

import os
import re
from dataclasses import dataclass
from pathlib import Path

from .. import cores, paths
from ..core import CONTROL_INPUTS, PINS, core_name
from ..paths import ROOT, build_dir

XSCHEM = "xschem"
VIEWS = ROOT / "views"

SUPPLIES_TOP = ("VDD", "VDDO", "VDDD", "VDDP")
SUPPLIES_BOTTOM = ("VSS",)
AUDIO_IN = ("INP", "INN", "CMI")
ENABLE_IN = ("EN",)
AUDIO_OUT = ("OUTA", "OUTB")
FLAGS_OUT = ("CLK", "OC")

# the core docstring's groups: supplies (inout), inputs, outputs
DIRECTIONS: dict[str, str] = {
    **{p: "inout" for p in SUPPLIES_TOP + SUPPLIES_BOTTOM},
    **{p: "in" for p in AUDIO_IN + ENABLE_IN + CONTROL_INPUTS},
    **{p: "out" for p in AUDIO_OUT + FLAGS_OUT},
}

GRID = 20          # xschem's default snap
STUB = 20          # pin line length outside the body
PIN_KIND = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}


def directions() -> dict[str, str]:
    """Direction of every core pin; raises when chimed.core.PINS and DIRECTIONS disagree."""
    missing = [p for p in PINS if p not in DIRECTIONS]
    extra = [p for p in DIRECTIONS if p not in PINS]
    if missing or extra:
        raise ValueError(f"symbol: pins without a direction {missing}, directions of no pin "
                         f"{extra}: update chimed/views/symbol.py DIRECTIONS with chimed/core.py")
    return {p: DIRECTIONS[p] for p in PINS}


@dataclass
class Pin:
    name: str
    dir: str
    x: float          # connection point (centre of the pin box)
    y: float


def symbol_name(config: str) -> str:
    return f"chimed_core_{config}"


def symbol_path(config: str) -> Path:
    return VIEWS / config / f"{symbol_name(config)}.sym"


def _layout() -> tuple[dict[str, tuple[float, float, str]], tuple[float, float, float, float]]:
    """Pin positions {name: (x, y, side)} and the body box (x0, y0, x1, y1)."""
    d = directions()
    left_groups = [AUDIO_IN, ENABLE_IN, CONTROL_INPUTS]
    right_groups = [AUDIO_OUT, FLAGS_OUT]
    for g in left_groups + right_groups:
        for p in g:
            if p not in d:
                raise ValueError(f"symbol: {p} is not a core pin")

    def column(groups):
        ys, y = [], 0
        for gi, g in enumerate(groups):
            if gi:
                y += GRID                      # one empty grid step between groups
            for p in g:
                ys.append((p, y))
                y += GRID
        return ys, y - GRID

    left, hl = column(left_groups)
    right, hr = column(right_groups)
    h = max(hl, hr) + 4 * GRID                 # room above and below the side pins
    w = max(len(SUPPLIES_TOP) + 1, 6) * 3 * GRID
    x0, x1 = -w / 2, w / 2
    y0, y1 = -h / 2, h / 2
    pos: dict[str, tuple[float, float, str]] = {}
    for p, y in left:
        pos[p] = (x0 - STUB, y0 + 2 * GRID + y, "left")
    for p, y in right:
        pos[p] = (x1 + STUB, y0 + 2 * GRID + y, "right")
    n = len(SUPPLIES_TOP)
    for i, p in enumerate(SUPPLIES_TOP):             # centred, 4 grid steps apart
        pos[p] = ((2 * i - (n - 1)) * 2 * GRID, y0 - STUB, "top")
    nb = len(SUPPLIES_BOTTOM)
    for i, p in enumerate(SUPPLIES_BOTTOM):
        pos[p] = ((2 * i - (nb - 1)) * 2 * GRID, y1 + STUB, "bottom")
    unplaced = [p for p in PINS if p not in pos]
    if unplaced:
        raise ValueError(f"symbol: no place for pins {unplaced}")
    return pos, (x0, y0, x1, y1)


def symbol_text(config: str) -> str:
    """The .sym text of chimed_core_<config>."""
    d = directions()
    pos, (x0, y0, x1, y1) = _layout()
    name = symbol_name(config)
    out = [
        "v {xschem version=3.4.7 file_version=1.2",
        f"* {name}: generated by chimed/views/symbol.py from chimed/core.py PINS (do not edit)",
        "}",
        "G {}",
        "K {type=subcircuit",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        f"config={config}",
        f'spice_sym_def="** {name}: include its netlist or chimed_amp_{config}.va"',
        "}",
        "V {}",
        "S {}",
        "E {}",
        f"L 4 {x0:g} {y0:g} {x1:g} {y0:g} {{}}",
        f"L 4 {x1:g} {y0:g} {x1:g} {y1:g} {{}}",
        f"L 4 {x1:g} {y1:g} {x0:g} {y1:g} {{}}",
        f"L 4 {x0:g} {y1:g} {x0:g} {y0:g} {{}}",
        f"T {{@symname}} 0 {-GRID:g} 0 0 0.3 0.3 {{hcenter=true}}",
        f"T {{config: {config}}} 0 {GRID / 2:g} 0 0 0.25 0.25 {{hcenter=true}}",
        f"T {{@name}} {x1:g} {y0 - 3 * GRID:g} 0 0 0.2 0.2 {{}}",
    ]
    for p in PINS:                      # file order = netlist order
        x, y, side = pos[p]
        b = 2.5
        out.append(f"B 5 {x - b:g} {y - b:g} {x + b:g} {y + b:g} {{name={p} dir={d[p]}}}")
        if side == "left":
            out.append(f"L 4 {x:g} {y:g} {x0:g} {y:g} {{}}")
            out.append(f"T {{{p}}} {x0 + 5:g} {y - 6:g} 0 0 0.2 0.2 {{}}")
        elif side == "right":
            out.append(f"L 4 {x1:g} {y:g} {x:g} {y:g} {{}}")
            out.append(f"T {{{p}}} {x1 - 5:g} {y - 6:g} 0 1 0.2 0.2 {{}}")
        elif side == "top":
            out.append(f"L 4 {x:g} {y:g} {x:g} {y0:g} {{}}")
            out.append(f"T {{{p}}} {x:g} {y0 + 5:g} 0 0 0.2 0.2 {{hcenter=true}}")
        else:
            out.append(f"L 4 {x:g} {y1:g} {x:g} {y:g} {{}}")
            out.append(f"T {{{p}}} {x:g} {y1 - 17:g} 0 0 0.2 0.2 {{hcenter=true}}")
    return "\n".join(out) + "\n"


def write(config: str, path: Path | None = None) -> Path:
    path = path or symbol_path(config)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(symbol_text(config))
    return path


# --------------------------------------------------------------------------------------------
# reading a symbol back, netlisting it with xschem, comparing pin lists
# --------------------------------------------------------------------------------------------
_BOX = re.compile(r"^B\s+5\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\{(.*)\}\s*$")
_ATTR = re.compile(r"(\w+)=(\"[^\"]*\"|\S+)")
_SYMPROP = re.compile(r"^K\s*\{(.*?)^\}", re.S | re.M)


def parse_pins(text: str) -> list[Pin]:
    """Pin boxes (layer 5) of a .sym text in file order."""
    pins = []
    for line in text.splitlines():
        m = _BOX.match(line)
        if not m:
            continue
        a = dict(_ATTR.findall(m.group(5)))
        x = (float(m.group(1)) + float(m.group(3))) / 2
        y = (float(m.group(2)) + float(m.group(4))) / 2
        pins.append(Pin(a.get("name", ""), a.get("dir", ""), x, y))
    return pins


def symbol_props(text: str) -> dict[str, str]:
    m = _SYMPROP.search(text)
    if not m:
        return {}
    return {k: v.strip('"') for k, v in _ATTR.findall(m.group(1))}


def testbench_sch(sym: Path, pins: list[Pin], expected_dir: dict[str, str]) -> str:
    """A schematic with one instance of `sym` and, on each of its pins, a schematic pin named
    after it whose kind (ipin/opin/iopin) is the EXPECTED direction of that name (an unknown
    name gets an iopin; the name comparison reports it)."""
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{sym.resolve()}}} 0 0 0 0 {{name=x1}}"]
    for i, p in enumerate(pins):
        kind = PIN_KIND.get(expected_dir.get(p.name, "inout"), "iopin.sym")
        lines.append(f"C {{{kind}}} {p.x:g} {p.y:g} 0 0 {{name=p{i} lab={p.name}}}")
    return "\n".join(lines) + "\n"


class XschemError(RuntimeError):
    pass


def xschemrc() -> Path:
    """The kit's xschemrc, the rc file every xschem run names (``--rcfile``): without it xschem
    reads ./xschemrc or ~/.xschem/xschemrc, so a file in HOME could change a netlist.  Looked up
    when needed (chimed.paths: PDK_ROOT unset stops with KitNotFound)."""
    return paths.pdk() / "libs.tech" / "xschem" / "xschemrc"


def xschem_command(sch: Path, net: Path, log: Path) -> list[str]:
    """xschem batch netlisting of `sch` into `net` (SPICE), its messages in `log`.

    ``--rcfile`` names the kit's xschemrc (else ~/.xschem/xschemrc or ./xschemrc is read);
    ``set undo_type memory`` keeps runs started together from clashing on disk undo files
    (toolflow.md: ten or more in one second, some exit 1)."""
    return [XSCHEM, "-n", "-s", "-q", "-x", "-l", str(log),
            "--rcfile", str(xschemrc()), "--tcl", "set undo_type memory",
            "--netlist_path", str(net.parent), "--netlist_filename", net.name, str(sch)]


def xschem_env(workdir: Path) -> dict[str, str]:
    """The environment of an xschem run: HOME is a folder of the run's own.

    xschem makes ~/.xschem at start-up when it is missing and copies its system xschemrc into
    it, even with --rcfile; runs started together with no ~/.xschem race on that copy (some
    exit 1 with no netlist), and the kit's xschemrc puts ~/.xschem/xschem_library on the symbol
    path.  A HOME under the run's work folder removes both: nothing of the user's HOME is read
    and nothing is written there.  PDK_ROOT and PDK are the kit chimed uses (the kit's
    xschemrc reads them)."""
    home = workdir / ".xschem_home"
    home.mkdir(parents=True, exist_ok=True)
    kit = paths.pdk()
    return {**os.environ, "HOME": str(home), "PDK_ROOT": str(kit.parent), "PDK": kit.name}


def netlist_instance(sym: Path, workdir: Path, expected_dir: dict[str, str] | None = None,
                     timeout: float = 600.0) -> tuple[list[str], str]:
    """Netlist a test schematic instantiating `sym` with xschem in batch; returns (the nets of
    the instance line in order, the netlist text).  Raises XschemError when xschem reports an
    error (its exit status: e.g. an undriven node) or writes no instance line."""
    expected_dir = directions() if expected_dir is None else expected_dir
    pins = parse_pins(sym.read_text())
    if not pins:
        raise XschemError(f"{sym}: no pins")
    sch = workdir / "tb_symbol.sch"
    sch.write_text(testbench_sch(sym, pins, expected_dir))
    net = workdir / "tb_symbol.spice"
    net.unlink(missing_ok=True)
    log = workdir / "xschem.log"
    if not xschemrc().is_file():
        raise XschemError(f"no xschem rc file {xschemrc()} in the kit")
    try:
        r = cores.run(xschem_command(sch, net, log), workdir, what="xschem netlist",
                      hang_after=timeout, env=xschem_env(workdir))
    except cores.ToolHung as e:
        raise XschemError(str(e)) from e
    text = net.read_text() if net.exists() else ""
    logtext = log.read_text(errors="replace") if log.exists() else ""
    if r.returncode != 0:
        errs = [l for l in logtext.splitlines() if "rror" in l or "arning" in l]
        raise XschemError(f"xschem exit {r.returncode} netlisting {sch}: "
                          f"{'; '.join(errs) or r.stderr.strip()}")
    sname = sym.stem
    joined = re.sub(r"\n\+", " ", text)              # SPICE continuation lines
    inst = [l for l in joined.splitlines() if l.split()[:1] == ["x1"]]
    if len(inst) != 1 or inst[0].split()[-1] != sname:
        raise XschemError(f"{net}: no single instance line 'x1 ... {sname}'")
    return inst[0].split()[1:-1], text


def subckt_pins(netlist: str, name: str) -> list[str]:
    """Port list of `.subckt name ...` (continuation lines joined)."""
    lines = netlist.splitlines()
    for i, l in enumerate(lines):
        t = l.split()
        if len(t) >= 2 and t[0].lower() == ".subckt" and t[1] == name:
            ports = t[2:]
            for c in lines[i + 1:]:
                if not c.startswith("+"):
                    break
                ports += c[1:].split()
            return [p for p in ports if "=" not in p]
    raise KeyError(f"no .subckt {name}")


def compare(got: list[str], want: list[str], what: str) -> list[str]:
    """Differences of two ordered pin lists (empty when equal)."""
    if got == want:
        return []
    errs = []
    gs, ws = set(got), set(want)
    if ws - gs:
        errs.append(f"{what}: missing {sorted(ws - gs)}")
    if gs - ws:
        errs.append(f"{what}: not in the reference {sorted(gs - ws)}")
    if not errs:
        first = next(i for i, (a, b) in enumerate(zip(got, want)) if a != b)
        errs.append(f"{what}: order differs from position {first}: {got[first:first + 4]} "
                    f"vs {want[first:first + 4]}")
    elif len(got) != len(want):
        errs.append(f"{what}: {len(got)} pins vs {len(want)}")
    return errs


def check_against_schematic(spec, sym: Path | None = None, schematic: str | None = None,
                            workdir: Path | None = None) -> list[str]:
    """Errors (empty = pass): the symbol `sym` (default views/<config>/…sym) netlisted by
    xschem against the ``.subckt`` line of the core's schematic netlist, pin directions against
    DIRECTIONS, and the config property."""
    sym = sym or symbol_path(spec.config)
    name = core_name(spec)
    if schematic is None:
        from ..core import Core
        schematic = Core(spec).netlist()
    want = subckt_pins(schematic, name)
    errs = []
    if sym.stem != name:
        errs.append(f"{sym.name}: symbol name is not {name}")
    text = sym.read_text()
    if symbol_props(text).get("config") != spec.config:
        errs.append(f"{sym.name}: config property {symbol_props(text).get('config')!r} is not "
                    f"{spec.config!r}")
    d = directions()
    for p in parse_pins(text):
        if p.name in d and p.dir != d[p.name]:
            errs.append(f"{sym.name}: pin {p.name} dir={p.dir}, the core says {d[p.name]}")
    workdir = workdir or build_dir("views", spec.config, "symbol_check")
    try:
        got, _ = netlist_instance(sym, workdir, d)
    except XschemError as e:
        return errs + [str(e)]
    return errs + compare(got, want, f"{sym.name} (xschem netlist) vs schematic .subckt {name}")


def check_against_layout(spec, layout_pins, sym: Path | None = None,
                         ordered: bool = True) -> list[str]:
    """Errors (empty = pass) of the symbol's pins against the layout's.

    layout_pins: the extracted layout netlist's text (its ``.subckt chimed_core_<config>`` line
    is used: ports in the order they were made, chimed.signoff ``port()`` call order), or a
    sequence of pin names (ordered=False: compared as sets, e.g. the labels of a .mag/.lef)."""
    sym = sym or symbol_path(spec.config)
    got = [p.name for p in parse_pins(sym.read_text())]
    if isinstance(layout_pins, str):
        want = subckt_pins(layout_pins, core_name(spec))
    else:
        want = list(layout_pins)
    if not ordered:
        got, want = sorted(got), sorted(want)
    return compare(got, want, f"{sym.name} vs layout ports")
