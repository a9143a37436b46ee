"""The idle bench's per-block supply taps (chimed/benches/idle_split.py) on the real core text and
on planted inputs; no simulation."""
from __future__ import annotations

import re

import numpy as np
import pytest

from chimed import spec as spec_mod
from chimed.benches import idle_split
from chimed.benches.system import avg
from chimed.core import Core

WAVE = "PWL(0 0 1e-06 {VDD})"


@pytest.fixture(scope="module")
def core():
    return Core(spec_mod.load("earpiece"))


@pytest.fixture(scope="module")
def text(core):
    return core.netlist()


@pytest.fixture(scope="module")
def tapped(core, text):
    return idle_split.tap(text, core.name, WAVE)


def _top(text, name):
    m = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S)
    assert m
    return m.group(0).split("\n")


def test_every_supply_connection_has_its_own_source(core, text, tapped):
    plain = text
    text, taps = tapped
    lines = _top(text, core.name)
    inst = [ln.split() for ln in lines[1:] if ln[:1].lower() == "x"]
    for tok in inst:                       # no instance is left on a bare supply net
        assert not set(tok[1:]) & set(idle_split.SUPPLIES), tok
    nodes = {tp["node"] for tp in taps}
    used = {t for tok in inst for t in tok[1:]}
    assert nodes <= used                   # every tap feeds something
    src = [ln.split() for ln in lines if ln.startswith("vtap_")]
    assert len(src) == len(taps) == 15
    assert all(s[2] == "0" and " ".join(s[3:]) == WAVE for s in src)
    assert {tp["block"] for tp in taps} == {
        "bias", "oscillator", "mute", "integrator", "pwm_comparators", "deadtime", "drivers",
        "bridge", "oc_sense", "glue"}
    legs = {(tp["inst"], tp["port"]): tp["block"] for tp in taps if tp["inst"].startswith("xleg")}
    assert legs[("xlega", "vdt")] == "deadtime" and legs[("xlegb", "vddp")] == "bridge"
    assert legs[("xlega", "vdd")] == "drivers"
    # the product netlist is untouched and the copy keeps every other line
    assert "vtap_" not in plain
    assert len(text.split("\n")) == len(plain.split("\n")) + len(taps) + 1


@pytest.mark.parametrize("garble", ["continuation", "nodes", "unknown", "no_subckt"])
def test_garbled_core_is_refused(core, text, garble):
    if garble == "continuation":
        text = text.replace("Xcmpb intb tri pwmb ibp_cmpb VDD VSS comparator",
                            "Xcmpb intb tri pwmb ibp_cmpb VDD VSS\n+ comparator")
    elif garble == "nodes":
        text = text.replace("Xcmpb intb tri pwmb ibp_cmpb VDD VSS comparator",
                            "Xcmpb intb tri pwmb VDD VSS comparator")
    elif garble == "unknown":
        text = text.replace("Xcmpb intb tri pwmb ibp_cmpb VDD VSS comparator",
                            "Xcmpc intb tri pwmb ibp_cmpb VDD VSS comparator")
    name = "nosuch" if garble == "no_subckt" else core.name
    with pytest.raises(ValueError):
        idle_split.tap(text, name, WAVE)


def test_split_signs_and_sums():
    taps = [{"source": "vtap_a", "vector": "i(a)", "net": "VDD", "block": "bias"},
            {"source": "vtap_b", "vector": "i(b)", "net": "VDD", "block": "mute"},
            {"source": "vtap_c", "vector": "i(c)", "net": "VDDP", "block": "bridge"}]
    t = np.linspace(0, 1e-6, 101)
    data = {"i(a)": np.full(101, -2e-6), "i(b)": np.full(101, -0.5e-6),
            "i(c)": np.where(t < 0.5e-6, -4e-6, 0.0)}
    sp = idle_split.split(taps, t, data, 0.0, 1e-6, avg)
    assert sp["blocks"]["bias"] == pytest.approx(2e-6)
    assert sp["blocks"]["mute"] == pytest.approx(0.5e-6)
    assert sp["blocks"]["bridge"] == pytest.approx(2e-6, rel=0.02)
    assert sp["pins"]["VDD"] == pytest.approx(2.5e-6)


def test_untapped_current_on_a_pin_fails_just_past_the_tolerance():
    tapped = {"VDD": 20e-6}
    lim = 1e-3 * 20e-6 + 1e-9
    idle_split.check_untapped({"VDD": 0.999 * lim}, tapped)
    idle_split.check_untapped({"VDD": -0.999 * lim}, tapped)
    with pytest.raises(ValueError):
        idle_split.check_untapped({"VDD": 1.001 * lim}, tapped)
    with pytest.raises(ValueError):
        idle_split.check_untapped({"VDD": -1.001 * lim}, tapped)
    # one pin of four off while the rest are clean
    pins = {"VDD": 0.0, "VDDO": 0.0, "VDDD": 12e-9, "VDDP": 0.0}
    with pytest.raises(ValueError, match="VDDD"):
        idle_split.check_untapped(pins, {"VDD": 20e-6, "VDDO": 2e-6, "VDDD": 10e-6,
                                         "VDDP": 8e-6})


def test_feedback_estimate_closed_form():
    # two resistors of 800 kΩ, each driven half the time with 0.9 V across
    assert idle_split.feedback_estimate(800e3, 1.8, 0.9) == pytest.approx(0.9 / 800e3)
