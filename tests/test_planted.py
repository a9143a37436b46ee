"""The planted-fault helpers of the tests (tests/planted.py) refuse what they cannot apply: a
fault file or target that is missing, a diff whose context is not in the target, a diff that
would apply only with an offset, an edit script that stops with an error or writes nothing, and
the CMFB-caps edit script on a layout without those caps.  A fault that does not apply fails
its test; it never passes as 'caught' or skips."""
import subprocess
import sys

import pytest

from planted import FAULTS, FaultDoesNotApply, apply_patch, run_edit_script

DIFF = """DELIBERATE TEST BUG (a test input of tests/test_planted.py)
--- a/t.txt
+++ b/t.txt
@@ -1,3 +1,4 @@
 one
 two
+inserted
 three
"""


def test_patch_applies_where_its_context_is(tmp_path):
    p, t = tmp_path / "f.patch", tmp_path / "t.txt"
    p.write_text(DIFF)
    t.write_text("one\ntwo\nthree\n")
    apply_patch(p, t)
    assert t.read_text() == "one\ntwo\ninserted\nthree\n"


@pytest.mark.parametrize("target,why", [
    ("one\nTWO\nthree\n", "context not in the target"),
    ("zero\none\ntwo\nthree\n", "only with an offset"),
])
def test_patch_refuses_another_text(tmp_path, target, why):
    p, t = tmp_path / "f.patch", tmp_path / "t.txt"
    p.write_text(DIFF)
    t.write_text(target)
    with pytest.raises(FaultDoesNotApply):
        apply_patch(p, t)


def test_patch_refuses_missing_files(tmp_path):
    t = tmp_path / "t.txt"
    t.write_text("one\ntwo\nthree\n")
    with pytest.raises(FaultDoesNotApply, match="no such fault file"):
        apply_patch(tmp_path / "none.patch", t)
    (tmp_path / "f.patch").write_text(DIFF)
    with pytest.raises(FaultDoesNotApply, match="nothing to patch"):
        apply_patch(tmp_path / "f.patch", tmp_path / "absent.txt")


def test_every_fault_file_says_it_is_a_deliberate_test_bug():
    files = sorted(p for p in FAULTS.iterdir() if p.is_file())
    assert files
    for p in files:
        head = "\n".join(p.read_text().splitlines()[:3])
        assert "DELIBERATE TEST BUG" in head, p.name


def test_edit_script_failures_raise(tmp_path):
    bad = tmp_path / "stop.py"
    bad.write_text("import sys\nsys.exit('cannot apply')\n")
    with pytest.raises(FaultDoesNotApply, match="cannot apply"):
        run_edit_script(bad, tmp_path / "in.gds", tmp_path / "out.gds")
    silent = tmp_path / "silent.py"
    silent.write_text("pass\n")
    with pytest.raises(FaultDoesNotApply, match="exit 0"):
        run_edit_script(silent, tmp_path / "in.gds", tmp_path / "out.gds")
    with pytest.raises(FaultDoesNotApply, match="no such fault file"):
        run_edit_script(tmp_path / "none.py", tmp_path / "in.gds", tmp_path / "out.gds")


def test_cmfb_caps_script_refuses_a_layout_without_them(tmp_path):
    """A GDS with one 17 µm cap2m box (not the two the integrator holds) is not the cell the
    script damages: it stops, and writes nothing."""
    import klayout.db as db
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("integrator")
    top.shapes(ly.layer(97, 44)).insert(db.Box(0, 0, 17000, 17000))
    top.shapes(ly.layer(71, 44)).insert(db.Box(1000, 1000, 1800, 1800))
    src = tmp_path / "one_cap.gds"
    ly.write(str(src))
    with pytest.raises(FaultDoesNotApply, match="expected 2"):
        run_edit_script(FAULTS / "integrator_cmfb_caps_removed.py", src, tmp_path / "out.gds")
    assert not (tmp_path / "out.gds").exists()
