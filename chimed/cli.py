"""chimed command line.  `chimed --help` lists the commands."""
from __future__ import annotations

import argparse
import sys
import time

from . import spec as spec_mod


def _cmd_check(args) -> int:
    for c in args.config:
        s = spec_mod.load(c)
        print(f"{s.file}: ok ({len(s.rows)} rows, {len(s.all_corners)} corners, "
              f"{len(s.ci_corners)} in CI)")
    return 0


def _cmd_hand(args) -> int:
    from . import kit
    from .hand import report
    t0 = time.monotonic()
    specs = [spec_mod.load(c) for c in args.config]  # all specs validated before any work
    data = kit.characterize(full=args.full)
    print(f"wrote {kit.write_report(data)}")
    ok = True
    for s in specs:
        path, passed = report.generate(s, full=args.full, kit=data)
        print(f"wrote {path} ({'all budgets met' if passed else 'SOME FIGURES FAIL'})")
        ok &= passed
    print(f"hand analysis: {time.monotonic() - t0:.1f} s wall")
    return 0 if ok else 1


def _cmd_kit(args) -> int:
    from . import kit
    t0 = time.monotonic()
    data = kit.characterize(full=args.full)
    path = kit.write_report(data)
    print(f"wrote {path}; {time.monotonic() - t0:.1f} s wall")
    return 0


def _cmd_signoff(args) -> int:
    from .signoff import table
    rc = 0
    for c in args.config:
        argv = ["--config", c] + (["--full"] if args.full else ["--form", args.form])
        argv += ["--reuse"] if args.reuse else []
        rc |= table.main(argv)
    return rc


def _cmd_views(args) -> int:
    from .views.__main__ import main as views_main
    argv = [x for c in args.config for x in ("--config", c)]
    return views_main(argv + (["--validate"] if args.validate else []))


LAYOUT_CELLS = ("bias", "oscillator", "mute", "integrator", "comparator", "deadtime", "driver",
                "bridge", "ocsense")


def _cmd_layout(args) -> int:
    """Every cell's layout sign-off and report (then the core's, once chimed.core_layout
    exists): a failing cell does not stop the others; the exit code says if any failed."""
    import importlib
    import importlib.util
    rc = 0
    mods = [f"chimed.cells.{c}_layout" for c in LAYOUT_CELLS]
    if importlib.util.find_spec("chimed.core_layout") is not None:
        mods.append("chimed.core_layout")
    argv = [x for c in args.config for x in ("--config", c)]
    for m in mods:
        t0 = time.monotonic()
        r = importlib.import_module(m).main(argv)
        print(f"[layout] {m}: {'clean' if r == 0 else 'NOT CLEAN'} ({time.monotonic() - t0:.0f} s)")
        rc |= r
    return rc


def _cmd_run(args) -> int:
    """The main job for one config: kit + hand analysis (both configs' reports), layout
    sign-off of every cell, the system sign-off table (short form; --full: every corner),
    the planted-fault runner and the hand-over views.  Every step runs even if an earlier
    one reports failures (each writes its own report); the exit code is non-zero if any failed."""
    import argparse as _a
    from .signoff import faults
    t0 = time.monotonic()
    steps = []
    steps.append(("hand", _cmd_hand(_a.Namespace(config=spec_mod.configs(), full=False))))
    steps.append(("layout", _cmd_layout(_a.Namespace(config=args.config))))
    steps.append(("signoff", _cmd_signoff(_a.Namespace(config=args.config, full=args.full,
                                                       form="short", reuse=args.reuse))))
    for c in args.config:
        steps.append((f"faults {c}", faults.main(["--config", c])))
    steps.append(("views", _cmd_views(_a.Namespace(config=args.config, validate=True))))
    print("\nmain job:")
    for n, r in steps:
        print(f"  {n:16s} {'ok' if r == 0 else 'FAILED'}")
    print(f"  total {time.monotonic() - t0:.0f} s wall")
    return 0 if all(r == 0 for _, r in steps) else 1


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="chimed", description=__doc__)
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("check", help="load and validate spec files")
    p.add_argument("--config", action="append", default=None)
    p.set_defaults(func=_cmd_check)
    p = sub.add_parser("hand", help="kit data + hand analysis and its report per config")
    p.add_argument("--config", action="append", default=None)
    p.add_argument("--full", action="store_true", help="all corners for the kit data")
    p.set_defaults(func=_cmd_hand)
    p = sub.add_parser("kit", help="characterise the sky130 devices with ngspice")
    p.add_argument("--full", action="store_true")
    p.set_defaults(func=_cmd_kit)
    p = sub.add_parser("signoff", help="system benches and the sign-off table per config")
    p.add_argument("--config", action="append", default=None)
    p.add_argument("--full", action="store_true", help="every bench at every corner")
    p.add_argument("--form", choices=("ci", "short", "full"), default="short")
    p.add_argument("--reuse", action="store_true", help="re-evaluate the last results")
    p.set_defaults(func=_cmd_signoff)
    p = sub.add_parser("views", help="hand-over views per config: xschem symbol, Verilog-A model")
    p.add_argument("--config", action="append", default=None)
    p.add_argument("--validate", action="store_true",
                   help="validate the model against the transistor-level averaged bench")
    p.set_defaults(func=_cmd_views)
    p = sub.add_parser("layout", help="layout sign-off (DRC, LVS, checks) and report of every cell")
    p.add_argument("--config", action="append", default=None)
    p.set_defaults(func=_cmd_layout)
    p = sub.add_parser("run", help="the main job: hand, layout, sign-off, faults, views")
    p.add_argument("--config", action="append", default=None)
    p.add_argument("--full", action="store_true", help="sign-off at every corner")
    p.add_argument("--reuse", action="store_true", help="re-evaluate the last sign-off results")
    p.set_defaults(func=_cmd_run)
    args = ap.parse_args(argv)
    if getattr(args, "config", "x") is None:
        args.config = spec_mod.configs()
    from . import cores
    from .paths import KitNotFound
    try:
        if args.cmd != "check":
            cores.ensure()      # one job server for this run and every process it starts
            print(f"chimed {args.cmd}: {cores.describe()}", flush=True)
        return args.func(args)
    except spec_mod.SpecError as e:
        print(f"chimed: spec error: {e}", file=sys.stderr)
        return 2
    except (KitNotFound, cores.BudgetError) as e:
        print(f"chimed: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
