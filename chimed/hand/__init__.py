"""Hand analysis: sizes and limits from kit data measured with ngspice, not textbook constants.

Each analysis module exposes ``analyze(spec, kit) -> Section``.  A Section carries a paragraph of
markdown, the figures it computed (each a results.Figure, so the report's JSON twin has them),
the plots it drew (PNG paths under reports/hand/<config>/) and the design values it fixes
(``derived``), which later cells read through chimed.hand.design_values().
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from ..results import Figure


@dataclass
class Section:
    key: str
    title: str
    text: str
    figures: list[Figure] = field(default_factory=list)
    plots: list[Path] = field(default_factory=list)
    derived: dict = field(default_factory=dict)
