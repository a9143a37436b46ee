"""Transistor-level cells: one module per cell (parameters -> netlist and layout).

A cell module defines a subclass of Cell.  Its parameters come from the spec and the hand
analysis (``default_params``), can be overridden (a planted fault renders the same cell with one
device mis-sized), and render a SPICE subcircuit from chimed/templates/spice/<cell>.spice.j2.
No ideal element (switch, source, behavioural gain, ideal capacitor) may appear in a cell's
subcircuit; ``check_no_ideal`` enforces it on every rendered netlist.
"""
from __future__ import annotations

import re
from dataclasses import dataclass

from ..render import render
from ..spec import Spec

# Element letters allowed inside a signed-off cell: subcircuit instances of kit devices (X)
# only.  R, C, L, V, I, E, F, G, H, B, S, W, A at the start of a line are ideal elements.
_IDEAL = re.compile(r"^\s*([RCLVIEFGHBSWA])\S*\s", re.I)


class IdealElementError(ValueError):
    pass


def check_no_ideal(netlist: str, cell: str) -> None:
    inside = False
    for n, line in enumerate(netlist.splitlines(), 1):
        low = line.strip().lower()
        if low.startswith(".subckt"):
            inside = True
        elif low.startswith(".ends"):
            inside = False
        elif inside and _IDEAL.match(line) and not low.startswith("*"):
            raise IdealElementError(f"cell {cell}: ideal element inside the subcircuit at line {n}: "
                                    f"{line.strip()!r}")


@dataclass
class CellLimit:
    name: str
    sense: str  # min | max
    limit: float
    unit: str
    reason: str  # where the limit comes from (top table row, budget, hand analysis)


class Cell:
    name: str = ""
    template: str = ""
    pins: tuple[str, ...] = ()

    def __init__(self, spec: Spec, **overrides):
        self.spec = spec
        params = self.default_params(spec)
        unknown = set(overrides) - set(params)
        if unknown:
            raise KeyError(f"cell {self.name}: unknown parameter(s) {sorted(unknown)}; "
                           f"known: {sorted(params)}")
        params.update(overrides)
        self.params = params

    def default_params(self, spec: Spec) -> dict:
        raise NotImplementedError

    def limits(self) -> list[CellLimit]:
        raise NotImplementedError

    def netlist(self) -> str:
        text = render(self.template, name=self.name, pins=self.pins, **self.params)
        check_no_ideal(text, self.name)
        return text
