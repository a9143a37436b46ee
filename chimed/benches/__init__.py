"""Benches: ngspice control scripts rendered from templates, over corners and Monte Carlo."""
from __future__ import annotations

from ..ngspice import lib_line
from ..spec import Corner


def corner_header(corner: Corner, mismatch: bool = False) -> str:
    """Model library section, temperature and the supply parameter VDD for one corner.

    mismatch=True selects the <process>_mm section (device mismatch on); a Monte Carlo bench then
    calls `setseed N` and `mc_source` in its .control section to draw each sample repeatably.
    """
    section = corner.process + ("_mm" if mismatch else "")
    return (f"{lib_line(section)}\n.temp {corner.temperature:g}\n"
            f".param VDD={corner.supply:g}\n")
