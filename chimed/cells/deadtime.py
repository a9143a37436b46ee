"""Non-overlap / dead-time generator of one bridge leg.

    .subckt deadtime in en dt1 dt0 gp gn vdd vss
        in       PWM comparator output (digital, high = leg output high)
        en       1 = run; 0 = safe state: pfet off, nfet on (leg output low).  This is the
                 controller's safe state "both outputs low" (rtl/chimed_ctrl.v, bridge_en).
        dt1 dt0  dead-time code from the controller's 2-bit register: 0 = no dead time (legal;
                 used by a planted fault), 1–3 increasing (taps of a delay line)
        gp       gate request of the pfet driver chain (low = pfet on, at the chain's output)
        gn       gate request of the nfet driver chain (high = nfet on, at the chain's output)
        vdd vss  supply

The dead time is the delay of a line of inverter pairs with long-channel devices (no resistor,
no capacitor, no bias current): x = in·en is delayed to dx; the pfet request NAND(x, dx) turns
the pfet on only once both are high, the nfet request NOR(x, dx) turns the nfet on only once
both are low; each device turns off on the undelayed edge.  With an odd driver stage count the
outputs are inverted once more (param ``invert``) so that the chain output has the right sense.
"""
from __future__ import annotations

from ..render import render
from ..spec import Spec
from . import Cell, CellLimit, check_no_ideal
from .driver import fet


class DeadTime(Cell):
    name = "deadtime"
    template = "spice/deadtime.spice.j2"
    pins = ("in", "en", "dt1", "dt0", "gp", "gn", "vdd", "vss")

    def default_params(self, spec: Spec) -> dict:
        from .driver import STAGES
        # logic at L = 0.25 µm: at ff/1.98 V/125 °C the cell's leakage at L = 0.15 µm was
        # 1.2 µA per leg (budget 1 µA), 0.13 µA at 0.25 µm; the speed is not needed here
        return {"wn": 0.42, "wp": 0.84, "l": 0.25, "w_tg": 0.84,
                # delay unit (two inverters); L sets the unit delay
                "wn_d": 0.42, "wp_d": 0.84, "l_d": 2.0,
                "taps": [1, 2, 4], "invert": STAGES % 2 == 1}

    def netlist(self) -> str:
        p = dict(self.params)
        if not (0 < p["taps"][0] < p["taps"][1] < p["taps"][2]):
            raise ValueError(f"deadtime taps must increase: {p['taps']}")
        text = render(self.template, name=self.name, pins=self.pins, fet=fet, **p)
        check_no_ideal(text, self.name)
        return text

    def limits(self) -> list[CellLimit]:
        from .bridge import shoot_limit
        s = self.spec
        return [
            CellLimit("idle_current", "max", s.budget_current["deadtime"] / 2, "A",
                      "budget.idle_current.deadtime shared by the two legs (one leg here), "
                      "switching at the carrier with 50 % duty"),
            CellLimit("deadtime_min", "min", 0.5e-9, "s",
                      "codes 1–3: dead time at the gates' V_DD/2 crossings minus the required "
                      "(turning-off gate's half edge + turning-on gate's half edge, from the "
                      "measured 10–90 % edges at this corner) ≥ 0.5 ns"),
            CellLimit("deadtime_max", "max", 0.02 / s.carrier_hz, "s",
                      "codes 1–3: dead time ≤ 2 % of the period (80 ns): the leg floats during "
                      "it and the distortion it adds grows with it"),
            CellLimit("shoot_charge", "max", shoot_limit(s), "C",
                      "codes 1–3: shoot-through charge per power edge ≤ 10 % of the drivers_bridge "
                      "budget over the 4 power edges per period (bridge.shoot_limit)"),
        ]
