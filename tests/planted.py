"""Planted faults kept as files under tests/faults/ (each says in its first lines that it is a
deliberate test bug, what it breaks and which check must catch it), applied by the tests to a
copy in the worker's build folder, never to a source:

* ``apply_patch``: a unified diff, with GNU patch; a patch that does not apply cleanly (a hunk
  rejected, or applied with an offset or fuzz to a text of another shape) raises, so the test
  that uses it fails, never skips;
* ``run_edit_script``: a KLayout Python edit script ``script IN.gds OUT.gds`` on a copy of a
  drawn layout; an exit status other than 0, or no output file, raises.
"""
from __future__ import annotations

import shutil
import subprocess
import sys
from pathlib import Path

FAULTS = Path(__file__).parent / "faults"


class FaultDoesNotApply(RuntimeError):
    pass


def apply_patch(patch: Path, target: Path) -> Path:
    """Apply ``patch`` (its file names with one leading directory, a/ b/) to the file
    ``target`` in place; returns target."""
    patch, target = Path(patch), Path(target)
    if not patch.is_file():
        raise FaultDoesNotApply(f"{patch}: no such fault file")
    if not target.is_file():
        raise FaultDoesNotApply(f"{target}: nothing to patch")
    r = subprocess.run(["patch", "--forward", "--batch", "--no-backup-if-mismatch", "--fuzz=0",
                        "-r", "-", "-i", str(patch.resolve()), str(target.resolve())],
                       capture_output=True, text=True, timeout=120)
    out = r.stdout + r.stderr
    if r.returncode != 0 or "offset" in out or "fuzz" in out.lower():
        raise FaultDoesNotApply(f"{patch.name} on {target}: exit {r.returncode}: {out.strip()}")
    return target


def run_edit_script(script: Path, gds_in: Path, gds_out: Path) -> Path:
    script = Path(script)
    if not script.is_file():
        raise FaultDoesNotApply(f"{script}: no such fault file")
    gds_out = Path(gds_out)
    gds_out.unlink(missing_ok=True)
    r = subprocess.run([sys.executable, str(script), str(gds_in), str(gds_out)],
                       capture_output=True, text=True, timeout=600)
    if r.returncode != 0 or not gds_out.is_file():
        raise FaultDoesNotApply(f"{script.name} on {gds_in}: exit {r.returncode}: "
                                f"{(r.stdout + r.stderr).strip()}")
    print(r.stdout.strip())
    return gds_out


def fresh_copy(src: Path, folder: Path) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    dst = folder / Path(src).name
    shutil.copyfile(src, dst)
    return dst
