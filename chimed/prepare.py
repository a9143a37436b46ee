"""The inputs that several test workers read, made once before they start (``make prepare``, a
prerequisite of ``make test``; tests/conftest.py calls ``prepare()`` on the controlling process
too, before pytest-xdist starts its workers, so a bare ``pytest`` run is the same).

Into build/shared/ (chimed.paths.SHARED):

* the kit characterisation, short form (kit/cache/<hash>.json, chimed.kit) — every cell's hand
  values and the hand analysis read it;
* the controller's Verilator builds for ngspice's d_cosim (rtl/<variant>/chimed_ctrl_fast.so,
  chimed.benches.cosim.ensure_so: RETRY_EN 1/0 × RAMP_STEP_CYCLES 4/1) — the co-simulation, pop,
  over-current and system benches load them;
* the Verilog-A models of both configs compiled by OpenVAF (views/<config>/va/, the committed
  view and the one rendered from the committed reports, chimed.views.vamodel.compile_va).

After this, test workers run with CHIMED_SHARED_READONLY=1 and only read these files.  Every step
is a no-op when its output is up to date (cache hash, make, text hash), so calling it again costs
seconds.  ``python -m chimed.prepare`` prints what it made.
"""
from __future__ import annotations

import sys
import time
from concurrent.futures import ThreadPoolExecutor

from . import cores
from .paths import SHARED, shared_readonly


def prepare(verbose: bool = True) -> dict:
    """Make every shared input (see the module docstring); returns {step: seconds}."""
    if shared_readonly():
        raise RuntimeError("chimed.prepare: CHIMED_SHARED_READONLY=1 — a test worker may not "
                           "make the shared inputs; run `make prepare` before the tests")
    cores.ensure()
    out: dict[str, float] = {}

    def step(name, fn):
        t0 = time.monotonic()
        fn()
        out[name] = time.monotonic() - t0
        if verbose:
            print(f"prepare: {name} ({out[name]:.1f} s)", flush=True)

    from . import kit
    from .benches import cosim
    # the Verilator builds (each `make` in one job slot) alongside the kit decks (which take the
    # other slots): both wait for slots, neither oversubscribes
    with ThreadPoolExecutor(max_workers=len(cosim.SO_VARIANTS)) as ex:
        futs = [ex.submit(cosim.ensure_so, r, rs) for r, rs in cosim.SO_VARIANTS]
        step("kit characterisation (short form)", lambda: kit.characterize(full=False))
        t0 = time.monotonic()
        for f in futs:
            f.result()
        out["controller builds"] = time.monotonic() - t0
        if verbose:
            print(f"prepare: controller builds ({len(futs)} variants) ready", flush=True)
    step("Verilog-A models", _models)
    return out


def _models() -> None:
    from . import spec as spec_mod
    from .core import Core
    from .views import vamodel
    for c in spec_mod.configs():
        s = spec_mod.load(c)
        texts = [vamodel.render_va(s, core=Core(s))]
        committed = vamodel.va_path(c)
        if committed.exists():
            texts.append(committed.read_text())
        for t in texts:
            vamodel.compile_va(t, c, vamodel.SHARED_TAG)


def main(argv: list[str] | None = None) -> int:
    cores.ensure()
    print(cores.describe())
    print(f"shared inputs: {SHARED}")
    prepare()
    return 0


if __name__ == "__main__":
    sys.exit(main())
