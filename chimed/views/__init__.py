"""Hand-over views of a config (issue 7), written into views/<config>/ (small, committed):

* ``chimed_core_<config>.sym`` — xschem symbol of the core (chimed/views/symbol.py);
* ``reports/datasheet/<config>.md`` (+ JSON twin, PNGs) — datasheet from the sign-off results
  (chimed/views/datasheet.py; ``datasheet=False`` skips it);
* ``chimed_amp_<config>.va`` — Verilog-A averaged model of the amplifier (chimed/views/vamodel.py),
  compiled with OpenVAF into build/views/<config>/ and validated against the transistor-level
  averaged bench when ``validate=True``;
* ``chimed_core_<config>.lef`` — LEF of the core drawn by chimed.core_layout, written by Magic and
  checked against the GDS (chimed/views/lef.py; ``lef=False`` skips it).

``write_all(spec)`` is what the main command calls (``chimed views --config X``,
``python -m chimed.views --config X``).
"""
from __future__ import annotations

from pathlib import Path


def write_all(spec, validate: bool = False, check_symbol: bool = True,
              datasheet: bool = True, lef: bool = True) -> dict:
    """Write both views of `spec`'s config; returns {"symbol": path, "va": path, "osdi": path,
    "symbol_errors": [...], "validation": dict | None}.  The symbol is checked against the
    schematic (xschem netlist) unless check_symbol=False; the model is always compiled, and
    validated against the transistor-level bench when validate=True."""
    from ..core import Core
    from ..paths import BUILD
    from . import symbol, vamodel
    core = Core(spec)
    out: dict = {"symbol": symbol.write(spec.config)}
    out["symbol_errors"] = (symbol.check_against_schematic(spec, schematic=core.netlist())
                            if check_symbol else [])
    if datasheet:   # reports/datasheet/<config>.md + .json + PNGs (chimed/views/datasheet.py)
        from . import datasheet as ds
        out["datasheet"] = ds.write(spec, core=core)
    text = vamodel.render_va(spec, core=core, build=BUILD)
    out["va"] = vamodel.write_va(spec, text)
    out["osdi"] = vamodel.compile_va(text, spec.config)
    out["validation"] = None
    if validate:
        res = vamodel.validate(spec, va_text=text, core=core, build=BUILD)
        vamodel.write_validation(res)
        out["validation"] = res
    if lef:         # views/<config>/chimed_core_<config>.lef (chimed/views/lef.py)
        from . import lef as lef_mod
        r = lef_mod.write(spec)
        out["lef"], out["lef_errors"] = r.path, r.errors
    return out


def ok(result: dict) -> bool:
    v = result.get("validation")
    return (not result["symbol_errors"] and not result.get("lef_errors")
            and (v is None or not v["errors"]))


__all__ = ["write_all", "ok", "Path"]
