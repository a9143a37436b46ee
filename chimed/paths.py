"""Where things live: the repository, the build tree (never committed) and the process kit.

Build folders:

* ``BUILD`` — this process's own build folder: ``build/`` for the chimed command; under pytest,
  ``build/tests/<worker>/`` for each pytest-xdist worker (tests/conftest.py sets CHIMED_BUILD),
  so that no two workers write into one folder.  ``CHIMED_BUILD`` moves it.
* ``SHARED`` — inputs that several workers read: the kit characterisation cache, the
  controller's RTL, gate-level and Verilator builds, the compiled Verilog-A model.  They are made
  once before the workers start (``python -m chimed.prepare``, a prerequisite of ``make test``)
  and only read afterwards: with ``CHIMED_SHARED_READONLY=1`` (set for pytest workers) a missing
  shared input is an error that says how to make it, never a build racing another worker's.

The kit: ``PDK_ROOT`` comes from the environment (no default of one machine); chimed is drawn for
sky130A only.  Asking for the kit without it stops with a message naming what is missing.
"""
from __future__ import annotations

import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPECS = ROOT / "specs"
REPORTS = ROOT / "reports"
TEMPLATES = Path(__file__).resolve().parent / "templates"
BUILD = Path(os.environ.get("CHIMED_BUILD", ROOT / "build"))
SHARED = Path(os.environ.get("CHIMED_SHARED", BUILD / "shared"))
KIT_NAME = "sky130A"


class KitNotFound(RuntimeError):
    """PDK_ROOT unset, or the sky130A kit not under it."""


class SharedInputMissing(RuntimeError):
    """A shared input (SHARED) is not there and this process may not make it."""


def shared_readonly() -> bool:
    return os.environ.get("CHIMED_SHARED_READONLY") == "1"


def pdk_root() -> Path:
    raw = os.environ.get("PDK_ROOT", "").strip()
    if not raw:
        raise KitNotFound("environment variable PDK_ROOT is not set: chimed needs the sky130A "
                          "process kit; set PDK_ROOT to the folder that holds sky130A/")
    return Path(raw)


def pdk() -> Path:
    """$PDK_ROOT/sky130A, checked (PDK, when set, must name sky130A)."""
    name = os.environ.get("PDK", KIT_NAME).strip() or KIT_NAME
    if name != KIT_NAME:
        raise KitNotFound(f"environment variable PDK={name!r}: chimed is drawn for {KIT_NAME} "
                          f"only (allowed: {KIT_NAME} or unset)")
    d = pdk_root() / name
    if not (d / "libs.tech").is_dir():
        raise KitNotFound(f"PDK_ROOT={pdk_root()}: no {name}/libs.tech there (the {KIT_NAME} "
                          f"process kit is not installed under PDK_ROOT)")
    return d


def __getattr__(name: str):
    # the kit's paths are looked up when asked for, so that what does not need the kit (the spec
    # loader, the unmet list) runs without it, and what does stops with KitNotFound
    if name == "PDK_ROOT":
        return pdk().parent
    if name == "PDK":
        return pdk()
    if name == "SKY130_LIB":
        # The combined model library loads ~3.5x faster than libs.tech/ngspice (toolflow.md);
        # all chimed simulations use it so that numbers are comparable between benches.
        return pdk() / "libs.tech" / "combined" / "sky130.lib.spice"
    raise AttributeError(f"module {__name__!r} has no attribute {name!r}")


def build_dir(*parts: str) -> Path:
    d = BUILD.joinpath(*parts)
    d.mkdir(parents=True, exist_ok=True)
    return d


def shared_dir(*parts: str) -> Path:
    d = SHARED.joinpath(*parts)
    if not shared_readonly():
        d.mkdir(parents=True, exist_ok=True)
    return d


def portable(text: str) -> str:
    """`text` with this machine's folders replaced by names valid on any machine: the build
    folders by ``build``, the repository by ``.``, the kit by ``$PDK_ROOT`` (for reports that are
    committed)."""
    subs = [(str(BUILD), "build"), (str(SHARED), "build/shared"), (str(ROOT), ".")]
    raw = os.environ.get("PDK_ROOT", "").strip()
    if raw:
        subs.append((str(Path(raw)), "$PDK_ROOT"))
        subs.append((os.path.realpath(raw), "$PDK_ROOT"))
    for a, b in sorted(subs, key=lambda p: -len(p[0])):
        if a and a not in ("/", "."):
            text = text.replace(a + "/", b + "/").replace(a, b)
    return text
