"""Where things live: the repository, the build tree (never committed) and the process kit."""
from __future__ import annotations

import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPECS = ROOT / "specs"
REPORTS = ROOT / "reports"
TEMPLATES = Path(__file__).resolve().parent / "templates"
BUILD = Path(os.environ.get("CHIMED_BUILD", ROOT / "build"))

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = PDK_ROOT / os.environ.get("PDK", "sky130A")
# The combined model library loads ~3.5x faster than libs.tech/ngspice (toolflow.md); all
# chimed simulations use it so that numbers are comparable between benches.
SKY130_LIB = PDK / "libs.tech" / "combined" / "sky130.lib.spice"


def build_dir(*parts: str) -> Path:
    d = BUILD.joinpath(*parts)
    d.mkdir(parents=True, exist_ok=True)
    return d
