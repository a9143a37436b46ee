"""Parasitic extraction with Magic into build/, for benches to simulate.

``extract(gds, top, mode)``:

* ``mode="c"``: the cell flattened, every parasitic capacitance kept (``ext2spice cthresh 0``),
  to ground and coupling;
* ``mode="rc"``: flattened, plus the resistance of the wiring by Magic's extresist flow
  (``ext2sim labels on; ext2sim; extresist tolerance N; extresist all; ext2spice extresist on;
  rthresh 0``): the power path's straps and vias become resistor networks.  **Coupling
  capacitances come from the C extraction** (``restore_coupling``): extresist adds each coupling
  capacitance between two nets to BOTH nets as a capacitance to the substrate, and ext2spice
  still writes the couplings between named nets as well (Magic issue #550, resis/ResReadExt.c;
  measured on the integrator, commit of issue 34: o1a carried 213 fF to vss in the R+C netlist
  against 20 fF to vss plus 213 fF of couplings in the C netlist, outa–outb's 82 fF came out
  twice).  The same Magic run writes both netlists; the R+C netlist keeps its resistors and
  devices, and its capacitances are replaced by the C netlist's: each net's capacitance to the
  substrate spread over its fragments in the proportion extresist gave them, each coupling
  between the two nets' largest fragments.

The netlist is a ``.subckt <top> <pins>`` with the kit's device subcircuits (X lines, W/L in
µm for the combined library's scale=1u), written to build/layout/<top>/pex_<mode>/<top>.spice.

The GDS is flattened with klayout first (extresist misbehaves on hierarchy — toolflow.md).
Magic's extract options stay at their defaults: ``extract no all`` followed by ``extract do
capacitance; extract do coupling`` gave coupling capacitances ~100x too large (measured on the
small bridge: 0.64 pF gate-drain for 8 fingers against 0.94 fF with the defaults, and ~5 fF
summed over the hierarchical netlist).

Limits (stated): on a
large array extresist takes minutes and its resistor network can be large; Magic's coupling
capacitances can come out negative in places (public reports; ``negative_caps`` reports how
many); R of li/licon is extracted, but a via array is reduced by extresist to few resistors.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..render import render
from .magic import MagicError, run_script


@dataclass
class PexResult:
    netlist: Path
    mode: str
    wall: float
    n_devices: int
    n_caps: int
    n_res: int
    negative_caps: int
    c_total_f: float


def _stats(text: str) -> tuple[int, int, int, int, float]:
    dev = len(re.findall(r"^\s*X\S*\s.*sky130_fd_pr__[np]fet", text, re.M | re.I))
    caps = re.findall(r"^\s*C\S*\s+\S+\s+\S+\s+([0-9.eE+-]+)([fpnu]?)", text, re.M)
    mult = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    vals = [float(v) * mult[u.lower()] for v, u in caps]
    res = len(re.findall(r"^\s*R\S*\s", text, re.M))
    return dev, len(vals), res, sum(1 for v in vals if v < 0), sum(vals)


def flatten_gds(gds: Path, top: str, out: Path) -> Path:
    """Write ``top`` flattened (all levels, other cells dropped) to ``out`` (klayout)."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise ValueError(f"{gds}: no cell {top}")
    cell.flatten(-1, True)
    ly.write(str(out))
    return out


def extract(gds: Path | str, top: str, mode: str = "c", outdir: Path | str | None = None,
            rtol: float = 10, timeout: float = 3600, merge: str | None = None) -> PexResult:
    """merge: None, "conservative" or "aggressive" (Magic's ext2spice merge of parallel
    devices; the simulation netlist of a large array, not for LVS)."""
    if mode not in ("c", "rc"):
        raise ValueError("mode must be 'c' or 'rc'")
    gds = Path(gds).resolve()
    outdir = Path(outdir) if outdir else gds.parent / f"pex_{mode}"
    outdir.mkdir(parents=True, exist_ok=True)
    for f in list(outdir.glob("*.ext")) + list(outdir.glob("*.sim")) + list(outdir.glob("*.res*")):
        f.unlink(missing_ok=True)
    out = outdir / f"{top}.spice"
    out_c = outdir / f"{top}_c.spice"
    for f in (out, out_c):
        f.unlink(missing_ok=True)
    flat = flatten_gds(gds, top, outdir / f"{top}_flat.gds")
    script = render("magic/extract.tcl.j2", top=top, gds=str(flat), mode=mode, out=out.name,
                    out_c=out_c.name, rtol=rtol, merge=merge)
    run = run_script(script, outdir, f"pex_{mode}", timeout=timeout)
    if not out.exists() or out.stat().st_size == 0:
        raise MagicError(f"parasitic extraction of {top}: no netlist written", run.log)
    text = out.read_text()
    if mode == "rc":
        if not out_c.exists() or out_c.stat().st_size == 0:
            raise MagicError(f"parasitic extraction of {top}: no C netlist beside the R+C one "
                             f"(the coupling capacitances come from it)", run.log)
        out.with_name(f"{top}_extresist.spice").write_text(text)
        try:
            ext = (outdir / f"{top}.ext").read_text() if (outdir / f"{top}.ext").exists() else ""
            text = restore_coupling(text, out_c.read_text(), substrate_net(ext))
        except ValueError as e:
            raise MagicError(f"parasitic extraction of {top}: {e}", run.log) from None
        out.write_text(text)
    dev, nc, nr, neg, ctot = _stats(text)
    if dev == 0:
        raise MagicError(f"parasitic extraction of {top}: no devices in the netlist", run.log)
    return PexResult(out, mode, run.wall, dev, nc, nr, neg, ctot)


def subckt_with_pins(text: str, top: str, pins: tuple[str, ...] | list[str],
                     name: str | None = None) -> str:
    """The extracted netlist ``text`` with its ``.subckt top …`` header rewritten to list
    ``pins`` in that order (a schematic's pin order: the extracted subckt can then replace the
    schematic's text in a bench) and optionally renamed to ``name``.  The header's ports must be
    exactly the names in ``pins`` (a ValueError names the missing and the extra ones: e.g. a
    short that merged two pins)."""
    m = re.search(rf"^\.subckt\s+{re.escape(top)}\b((?:[^\n]*)(?:\n\+[^\n]*)*)", text,
                  re.M | re.I)
    if not m:
        raise ValueError(f"no .subckt {top} in the extracted netlist")
    got = m.group(1).replace("\n+", " ").split()
    if sorted(got) != sorted(pins):
        raise ValueError(f".subckt {top}: extracted ports {got} are not the pins {list(pins)} "
                         f"(missing {sorted(set(pins) - set(got))}, extra "
                         f"{sorted(set(got) - set(pins))})")
    new = name or top
    head = f".subckt {new} {' '.join(pins)}"
    out = text[:m.start()] + head + text[m.end():]
    if new != top:
        out = re.sub(rf"^\.ends\s+{re.escape(top)}\s*$", f".ends {new}", out, flags=re.M | re.I)
    return out


def short_nets(text: str, nets: tuple[str, ...] | list[str]) -> tuple[str, int]:
    """An R+C extraction with the parasitic resistor networks of ``nets`` (the supplies) shorted:
    every fragment ``net.tN`` or ``net.nN`` renamed to ``net`` and the resistors between two fragments of the
    same net dropped.  Returns (text, resistors dropped).  For benches of µA-level cells whose
    supply grid carries no current worth a drop (the integrator's 61 000 vss resistors make an AC
    sweep of it take minutes and a transient hours), not for the power path."""
    frag = re.compile(r"^(%s)\.[tn]\d+$" % "|".join(re.escape(n) for n in nets))
    out, dropped = [], 0
    for ln in text.splitlines():
        tok = ln.split()
        if tok and tok[0][:1] in "XxRrCc" and not ln.startswith(("*", "+")):
            tok = [frag.sub(r"\1", t) for t in tok]
            if tok[0][:1] in "Rr" and len(tok) >= 4 and tok[1] == tok[2] and tok[1] in nets:
                dropped += 1
                continue
            ln = " ".join(tok)
        out.append(ln)
    return "\n".join(out) + "\n", dropped


_UNIT = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def _cap_lines(text: str) -> list[tuple[str, str, float]]:
    """(node, node, farad) of every capacitor line; a line it cannot read is an error."""
    out = []
    for ln in text.splitlines():
        if not ln or ln[0] not in "Cc":
            continue
        tok = ln.split()
        m = re.fullmatch(r"([-+0-9.eE]+)([afpnu]?)", tok[3]) if len(tok) >= 4 else None
        if m is None:
            raise ValueError(f"capacitor line not read: {ln!r}")
        out.append((tok[1], tok[2], float(m.group(1)) * _UNIT[m.group(2).lower()]))
    return out


def _base(node: str) -> str:
    """The net of an extraction node: ``net.t3``/``net.n12`` (extresist fragments) and ``net#``
    (an unlabelled net in ext2spice) are ``net``."""
    return re.sub(r"(\.[tn]\d+|#)$", "", node)


def substrate_net(ext: str) -> str:
    """The net Magic's .ext file names as the substrate (``substrate "vss" …``)."""
    m = re.search(r'^substrate\s+"([^"]+)"', ext, re.M)
    if m is None:
        raise ValueError("no substrate line in the .ext file")
    return _base(m.group(1))


def restore_coupling(rc: str, c: str, ground: str) -> str:
    """The R+C netlist ``rc`` with its capacitors replaced by those of the C netlist ``c`` of the
    same layout (see the module's text); ``ground`` is the substrate net (``substrate_net``).
    Raises ValueError when a net of ``c`` is not in ``rc``, or ``c`` holds no capacitance or
    none to ``ground``."""
    caps_c = _cap_lines(c)
    if not caps_c:
        raise ValueError("the C netlist holds no capacitance")
    gnd = ground
    if not any(gnd in (_base(a), _base(b)) for a, b, _ in caps_c):
        raise ValueError(f"no capacitance to the substrate net {gnd!r} in the C netlist")
    # fragments of each net in the R+C netlist, weighted by the capacitance extresist gave them
    weight: dict[str, dict[str, float]] = {}
    nodes: set[str] = set()
    keep = []
    for ln in rc.splitlines():
        tok = ln.split()
        if tok and ln[0] in "Cc":
            continue
        keep.append(ln)
        if tok and ln[0] in "XxRrMm":
            nodes.update(t for t in tok[1:] if "=" not in t)
        elif tok and tok[0].lower() == ".subckt":
            nodes.update(tok[2:])
    for a, b, v in _cap_lines(rc):
        nodes.update((a, b))
        # the weights from the capacitances to the substrate only (the couplings between named
        # nets that ext2spice keeps say nothing of where along the net they sit)
        if (_base(a) == gnd) != (_base(b) == gnd):
            n = b if _base(a) == gnd else a
            weight.setdefault(_base(n), {}).setdefault(n, 0.0)
            weight[_base(n)][n] += max(v, 0.0)
    by_net: dict[str, list[str]] = {}
    for n in nodes:
        by_net.setdefault(_base(n), []).append(n)
    gnd_node = gnd if gnd in nodes else min(by_net.get(gnd, [gnd]))

    def spread(net: str) -> list[tuple[str, float]]:
        w = weight.get(net, {})
        tot = sum(w.values())
        if tot > 0:
            return [(n, v / tot) for n, v in sorted(w.items()) if v > 0]
        if net in nodes:
            return [(net, 1.0)]
        if net in by_net:
            return [(min(by_net[net]), 1.0)]
        raise ValueError(f"net {net!r} of the C netlist is not in the R+C netlist")

    def largest(net: str) -> str:
        return max(spread(net), key=lambda nv: (nv[1], nv[0]))[0]
    to_gnd: dict[str, float] = {}
    pairs: dict[tuple[str, str], float] = {}
    for a, b, v in caps_c:
        na, nb = _base(a), _base(b)
        if na == nb:
            continue
        if gnd in (na, nb):
            n = nb if na == gnd else na
            to_gnd[n] = to_gnd.get(n, 0.0) + v
        else:
            k = tuple(sorted((na, nb)))
            pairs[k] = pairs.get(k, 0.0) + v
    lines, k = [], 0
    for net in sorted(to_gnd):
        for node, f in spread(net):
            lines.append(f"Cg{k} {node} {gnd_node} {to_gnd[net] * f:.6g}")
            k += 1
    for (na, nb), v in sorted(pairs.items()):
        lines.append(f"Cc{k} {largest(na)} {largest(nb)} {v:.6g}")
        k += 1
    ends = max(i for i, ln in enumerate(keep) if ln.strip().lower().startswith(".ends"))
    return "\n".join(keep[:ends] + lines + keep[ends:]) + "\n"
