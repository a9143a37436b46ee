"""LVS: Magic extraction of the GDS, netgen against the cell's own rendered SPICE subcircuit.

Extraction (templates/magic/extract.tcl.j2, mode lvs): ``gds read; extract all;
ext2spice lvs; ext2spice -o <top>.spice`` in build/layout/<top>/lvs/.  The schematic side is
the cell's subcircuit rendered from its template (Cell.netlist(): the same source the benches
simulate).  netgen: ``netgen -batch lvs "lay.spice TOP" "sch.spice TOP" sky130A_setup.tcl
out.txt -json``.

Pass = the top circuits match uniquely, the pin lists are equivalent, and no property error:
netgen prints "Circuits match uniquely" even when W or L differ (toolflow.md), so the report
is also searched for "Property errors were found".  Parallel fingers merge in netgen (widths
add); W and L are compared (1 % tolerance in the kit setup), nf/mult are not.
"""
from __future__ import annotations

import json
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import cores
from ..paths import PDK
from ..render import render
from .magic import MagicError, run_script

SETUP = PDK / "libs.tech" / "netgen" / "sky130A_setup.tcl"


class LvsError(RuntimeError):
    pass


@dataclass
class LvsResult:
    passed: bool
    reason: str
    report: Path
    layout_spice: Path
    schematic_spice: Path
    extract_wall: float
    netgen_wall: float
    devices_layout: int | None = None
    devices_schematic: int | None = None
    details: list[str] = field(default_factory=list)


def extract(gds: Path | str, top: str, outdir: Path | str | None = None,
            flat: bool = False) -> tuple[Path, float]:
    """Magic LVS extraction of ``top`` from ``gds``: returns (netlist path, wall time).
    ``flat``: extract a klayout-flattened copy of the GDS (one subcircuit)."""
    gds = Path(gds).resolve()
    outdir = Path(outdir) if outdir else gds.parent / "lvs"
    outdir.mkdir(parents=True, exist_ok=True)
    for f in outdir.glob("*.ext"):
        f.unlink()
    out = outdir / f"{top}.spice"
    t0 = time.monotonic()
    if flat:
        from .pex import flatten_gds
        gds = flatten_gds(gds, top, outdir / f"{top}_flat.gds")
    script = render("magic/extract.tcl.j2", top=top, gds=str(gds), mode="lvs", out=out.name,
                    rtol=10)
    run = run_script(script, outdir, "extract")
    if not out.exists() or out.stat().st_size == 0:
        raise MagicError(f"extraction of {top}: no netlist written", run.log)
    return out, time.monotonic() - t0


def _count_devices(spice_text: str) -> int:
    return len(re.findall(r"^\s*[XM]\S*\s.*sky130_fd_pr__[np]fet", spice_text, re.M | re.I))


def compare(layout_spice: Path, top: str, schematic_spice: Path, sch_top: str | None = None,
            outdir: Path | None = None, timeout: float = 3600) -> tuple[bool, str, Path, float,
                                                                        list[str]]:
    outdir = Path(outdir) if outdir else Path(layout_spice).parent
    report = outdir / f"{top}.lvs.txt"
    cmd = ["netgen", "-batch", "lvs", f"{Path(layout_spice).resolve()} {top}",
           f"{Path(schematic_spice).resolve()} {sch_top or top}", str(SETUP), str(report),
           "-json"]
    try:
        r = cores.run(cmd, outdir, what=f"netgen LVS of {top}", hang_after=timeout,
                      log=outdir / f"{top}.netgen.log")
    except cores.ToolHung as e:
        raise LvsError(str(e)) from e
    wall = r.wall
    if not report.exists():
        raise LvsError(f"netgen LVS of {top}: no report (exit {r.returncode})\n"
                       + "\n".join((r.stdout + r.stderr).splitlines()[-30:]))
    text = report.read_text(errors="replace")
    passed, reason, details = judge(text, top)
    return passed, reason, report, wall, details


def judge(text: str, top: str = "") -> tuple[bool, str, list[str]]:
    """Pass/fail and the reason from a netgen report (the text file)."""
    details: list[str] = []
    # the last comparison in the file is the top cell's
    blocks = re.split(r"\n(?=Circuit 1 cell name:|Subcircuit summary:)", text)
    final = re.findall(r"^Final result:\s*(.*)$", text, re.M)
    uniquely = re.search(r"Netlists match uniquely|Circuits match uniquely", text)
    no_match = re.search(r"Netlists do not match|Circuits do not match|not match", text)
    # netgen words it several ways ("Property errors were found.", "Netlists match uniquely
    # with property errors.", "The following cells had property errors:")
    prop = ("Property errors were found" in text or "with property errors" in text
            or "had property errors" in text)
    pin_bad = re.search(r"(?i)pin(s)? (list|matching).*(fail|do not|mismatch)|"
                        r"Cell pin lists for .* altered to match|"
                        r"Pin mismatch|not equivalent", text)
    for m in re.finditer(r"^(.*(?:Property errors|mismatch|do not match|unmatched|"
                         r"Top level cell failed|has no match).*)$", text, re.M | re.I):
        if len(details) < 25:
            details.append(m.group(1).strip())
    if prop:
        for m in re.finditer(r"^\s*(\S+)\s+\|\s*(.*?)\s*\|\s*(.*?)\s*$", text, re.M):
            pass
    if final and "match uniquely" in final[-1] and not no_match and not prop and not pin_bad:
        return True, f"final result: {final[-1].strip()}; pins equivalent; no property errors", \
            details
    reasons = []
    if not final:
        reasons.append("no final result in the report")
    elif "match uniquely" not in final[-1]:
        reasons.append(f"final result: {final[-1].strip()}")
    if no_match:
        reasons.append("netlists do not match")
    if prop:
        reasons.append("property errors were found")
    if pin_bad:
        reasons.append(f"pins: {pin_bad.group(0)}")
    if not uniquely and not reasons:
        reasons.append("no unique match")
    return False, "; ".join(reasons) or "unknown", details


def run(gds: Path | str, top: str, schematic: str, sch_top: str | None = None,
        outdir: Path | str | None = None, flat: bool = False) -> LvsResult:
    """Extract ``top`` from ``gds`` and compare it with ``schematic`` (SPICE text holding the
    subcircuit ``sch_top``, default ``top``)."""
    gds = Path(gds).resolve()
    outdir = Path(outdir) if outdir else gds.parent / "lvs"
    outdir.mkdir(parents=True, exist_ok=True)
    lay, t_ext = extract(gds, top, outdir, flat)
    sch = outdir / f"{sch_top or top}.sch.spice"
    sch.write_text(schematic if schematic.endswith("\n") else schematic + "\n")
    passed, reason, report, t_ng, details = compare(lay, top, sch, sch_top, outdir)
    return LvsResult(passed, reason, report, lay, sch, t_ext, t_ng,
                     _count_devices(lay.read_text()), _count_devices(schematic), details)
