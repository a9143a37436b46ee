"""Post-layout oscillator: the extracted cell keeps the carrier inside its row after trim.

The oscillator is drawn (chimed/cells/oscillator_layout.py), extracted by Magic with every
parasitic capacitance (chimed/signoff/pex.py, mode "c") and run in its own bench
(chimed/benches/osc_bench.py: every trim code, real bias cell, the bench's loads) in place of the
schematic subcircuit, at the spec's CI corners (tt 1.8 V 27 °C, ss 1.62 V 125 °C, ff 1.98 V
−40 °C), beside the schematic in the same run.  Checks, per corner, on the extracted cell:

* some trim code lands inside the carrier row (237.5–262.5 kHz) and the trim is monotonic;
* no runt clk pulse, triangle amplitude and current inside the cell's limits (every figure of the
  bench that carries a limit passes; Monte Carlo is the schematic bench's business);
* the extracted F at the middle codes is within 25 % of the schematic's (the parasitic
  capacitance of the layout slowed it ~3x before the comparators were reworked).

The schematic-versus-extracted table goes to build/signoff/<config>/postlayout_oscillator.json.
"""
from __future__ import annotations

import json
import os
import re
import time

import numpy as np
import pytest

from chimed import spec as spec_mod
from chimed import unmet
from chimed.benches import osc_bench
from chimed.cells import oscillator_layout as ol
from chimed.cells.oscillator import Oscillator
from chimed.paths import build_dir

SPEC = spec_mod.load("specs/earpiece.yaml")
CODES = range(2 ** SPEC.trim_bits)
REL_GAP = 0.25


@pytest.fixture(scope="module")
def runs():
    w = os.environ.get("PYTEST_XDIST_WORKER", "w")
    t0 = time.monotonic()
    text = ol.extracted(SPEC, workdir=build_dir("layout", "osc_pex", f"test_{w}"))
    t_ext = time.monotonic() - t0
    t0 = time.monotonic()
    out = {}
    for name, osc in (("schematic", Oscillator(SPEC)),
                      ("extracted", ol.ExtractedOscillator(SPEC, text))):
        out[name] = osc_bench.run(SPEC, SPEC.ci_corners, osc=osc, n_mc=0,
                                  tag=f"postlayout_{name}_{w}_")
    return {"text": text, "figs": out, "t_extract": t_ext, "t_sim": time.monotonic() - t0}


def _freqs(figs, corner):
    return np.array([[x.value for x in figs if x.name == f"F code {k}" and x.corner == corner][0]
                     for k in CODES])


def test_extracted_oscillator_subckt(runs):
    text = runs["text"]
    head = re.search(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.M).groups()
    assert head[0] == "oscillator" and tuple(head[1].split()) == Oscillator.pins
    assert re.search(r"^C\S+ ", text, re.M), "no parasitic capacitance extracted"
    assert re.search(r"sky130_fd_pr__cap_mim_m3_2", text)


def test_postlayout_carrier_in_row_at_ci_corners(runs):
    f0 = SPEC.carrier_hz
    lo, hi = SPEC.rows["carrier"].limit_si
    rows, fails = [], []
    for c in SPEC.ci_corners:
        fs = {n: _freqs(f, c.name) for n, f in runs["figs"].items()}
        row = {"corner": c.name}
        for n, f in fs.items():
            best = int(np.argmin(np.abs(f / f0 - 1)))
            row[n] = {"f_code_hz": [float(x) for x in f], "best_code": best,
                      "f_best_hz": float(f[best])}
            if not lo <= f[best] <= hi:
                fails.append(f"{n} {c.name}: best code {best} at {f[best]:.0f} Hz")
            if not np.all(np.diff(f) > 0):
                fails.append(f"{n} {c.name}: trim not monotonic {f}")
        mid = [len(CODES) // 2 - 1, len(CODES) // 2]
        gap = float(np.mean(fs["extracted"][mid]) / np.mean(fs["schematic"][mid]) - 1)
        row["extracted_vs_schematic_mid"] = gap
        if abs(gap) > REL_GAP:
            fails.append(f"{c.name}: extracted F {100 * gap:+.1f} % from the schematic's")
        rows.append(row)
    bad = [(x.name, x.corner, x.value, x.limit) for x in runs["figs"]["extracted"]
           if x.passed is False]
    path = build_dir("signoff", SPEC.config) / "postlayout_oscillator.json"
    path.write_text(json.dumps({"config": SPEC.config, "extraction": "Magic, parasitic C "
                                "(pex mode c)", "rows": rows, "failing_figures": bad,
                                "wall_s": {"extract": runs["t_extract"],
                                           "simulate": runs["t_sim"]}}, indent=1, default=float))
    print(f"\npost-layout oscillator ({path})")
    for r in rows:
        print(f"{r['corner']:16s} schematic best c{r['schematic']['best_code']} "
              f"{r['schematic']['f_best_hz'] / 1e3:.1f} kHz, extracted best "
              f"c{r['extracted']['best_code']} {r['extracted']['f_best_hz'] / 1e3:.1f} kHz, "
              f"mid codes {100 * r['extracted_vs_schematic_mid']:+.1f} %")
    assert not fails, fails
    # every figure of the extracted cell's bench with a limit: the one gate (chimed.unmet)
    unmet.assert_met(runs["figs"]["extracted"], "cell:oscillator_pex", min_checked=10)
    assert not bad, bad
