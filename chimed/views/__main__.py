"""python -m chimed.views --config earpiece [--config loud] [--validate]: write the hand-over views
(symbol + Verilog-A model) of each config into views/<config>/ (chimed.views.write_all)."""
from __future__ import annotations

import argparse
import sys
import time


def main(argv: list[str] | None = None) -> int:
    from .. import spec as spec_mod
    from . import ok, write_all
    ap = argparse.ArgumentParser(prog="chimed.views", description=__doc__)
    ap.add_argument("--config", action="append", default=None)
    ap.add_argument("--validate", action="store_true",
                    help="validate the model against the transistor-level averaged bench (tt)")
    a = ap.parse_args(argv)
    rc = 0
    for c in a.config or spec_mod.configs():
        t0 = time.monotonic()
        s = spec_mod.load(c)
        r = write_all(s, validate=a.validate)
        print(f"{c}: wrote {r['symbol']}, {r['va']} (compiled: {r['osdi']})")
        for e in r["symbol_errors"]:
            print(f"  SYMBOL: {e}")
        v = r["validation"]
        if v is not None:
            m, b = v["model"], v["bench"]
            print(f"  model vs transistor-level at {v['corner']}: gain 1 kHz {m['gain_1k']:.4f} / "
                  f"{b['gain_1k']:.4f}; PSRR (planted {v['r_in_extra']:g} ohm) 1 kHz "
                  f"{m['psrr_1k']:.2f} / {b['psrr_1k']:.2f} dB, 20 Hz {m['psrr_20']:.2f} / "
                  f"{b['psrr_20']:.2f} dB; clip at +1.2 FS {m['clip']:.4f} / bridge "
                  f"{b.get('clip_bridge', float('nan')):.4f} V (averaged bench {b['clip']:.4f} V"
                  f" = full duty); -3 dB "
                  f"{m['bw'] / 1e3:.1f} / {b['bw'] / 1e3:.1f} kHz")
            for e in v["errors"]:
                print(f"  MODEL: {e}")
        print(f"  {'ok' if ok(r) else 'FAILED'} ({time.monotonic() - t0:.1f} s)")
        rc |= 0 if ok(r) else 1
    return rc


if __name__ == "__main__":
    sys.exit(main())
