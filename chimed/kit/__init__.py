"""Kit data, measured: sky130 device figures obtained with ngspice sweeps (combined models).

    from chimed import kit
    data = kit.characterize()          # short form: tt/ss/ff/sf/fs x -40/27/125 degC (+ ll/hh for R, C)
    data.ron_w("nfet", 0.15, "tt", 27, 1.8)       # ohm*um
    kit.write_report(data)             # reports/kit/kit.md + kit.json + PNGs

Results are cached in build/shared/kit/cache/<hash>.json (chimed.paths.SHARED), the hash taken
over every rendered deck (and the extraction code's version), so a second call in the same tree is
instant and any change of a deck, template, size or model path re-simulates.  The short form's
cache is made once before test workers start (chimed.prepare); a worker, which may not write the
shared folder, keeps a characterisation of changed decks in its own build folder.
"""
from __future__ import annotations

import hashlib
import json
import os
import time
from pathlib import Path

from .. import ngspice
from ..paths import build_dir, shared_dir, shared_readonly
from . import decks
from .data import KitData, norm_dev
from .decks import fet_geometry

__all__ = ["KitData", "characterize", "write_report", "fet_geometry", "norm_dev", "cache_key"]

# bump when extract.py changes how numbers are derived from the same deck output
EXTRACT_VERSION = "3"
SUBDIR = "kit"


def cache_key(deck_list: list[tuple[str, str, dict]]) -> str:
    h = hashlib.sha256(EXTRACT_VERSION.encode())
    for name, text, info in deck_list:
        h.update(name.encode())
        h.update(text.encode())
        h.update(json.dumps(info, sort_keys=True).encode())
    return h.hexdigest()[:20]


def _cache_paths(key: str) -> list[Path]:
    """Where a characterisation may be found: the shared cache, then this process's own."""
    return [shared_dir(SUBDIR, "cache") / f"{key}.json", build_dir(SUBDIR, "cache") / f"{key}.json"]


def characterize(full: bool = False) -> KitData:
    """Run (or load from cache) the kit characterisation; see the module docstring."""
    deck_list = decks.build(full)
    key = cache_key(deck_list)
    shared, own = _cache_paths(key)
    for cp in (shared, own):
        if cp.exists():
            try:
                kd = KitData.from_dict(json.loads(cp.read_text()))
                kd.meta["cached"] = True
                return kd
            except (ValueError, KeyError):
                pass  # a corrupt cache file is simply recomputed
    # written atomically (tmp + rename): two processes that miss at once only both simulate
    return _characterize(full, deck_list, key, own if shared_readonly() else shared)


def _characterize(full, deck_list, key, cp) -> KitData:
    from . import extract

    t0, c0 = time.monotonic(), os.times()
    results = ngspice.run_many([(n, d) for n, d, _ in deck_list], subdir=SUBDIR)
    wall, c1 = time.monotonic() - t0, os.times()
    # CPU of all ngspice children together (Result.cpu of a job run in a thread pool also
    # counts the other jobs that finished meanwhile, so it is not summed)
    cpu = (c1.children_user - c0.children_user) + (c1.children_system - c0.children_system)
    by_name = {r.name: r for r in results}
    kd = KitData()
    vgs = decks.plan(full)["vgs"]
    # FET and resistor/capacitor decks first (the MC fit uses the tt/27 sheet resistance)
    for name, _, info in deck_list:
        if info["kind"] == "corner":
            extract.corner(by_name[name], info, kd, vgs)
    extract.mc([(by_name[n], info) for n, _, info in deck_list if info["kind"] == "mc"], kd)
    kd.meta = {
        "full": full, "key": key, "decks": len(deck_list),
        "wall_s": round(wall, 2),
        "cpu_s": round(cpu, 2),
        "deck_wall_s": {r.name: round(r.wall, 2) for r in results},
        "jobs": ngspice.jobs(),
        **{k: decks.plan(full)[k] for k in ("mc_decks", "mc_samples", "mc_copies")},
        "models": ngspice.lib_line("<section>"),
        "cached": False,
    }
    tmp = cp.with_suffix(f".tmp{os.getpid()}")
    tmp.write_text(json.dumps(kd.to_dict(), indent=0))
    tmp.replace(cp)
    return kd


def write_report(data: KitData) -> Path:
    from .report import write
    return write(data)
