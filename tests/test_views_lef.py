"""LEF of the core (chimed/views/lef.py): the committed view is what Magic writes from the drawn
core; read back by a small parser, it agrees with the layout's GDS (bounding box, pin names,
directions, uses, layers and shapes, pins on the boundary, obstructions); planted faults in a
copy (a renamed pin, a wrong SIZE, a pin on the wrong layer, a wrong direction) fail the check.

One core drawn per config (module fixture: chimed.core_layout.plan + chimed.signoff.magic.build,
no sign-off steps, ~20 s each) and one Magic ``lef write`` (~1 s)."""
import os

import klayout.db as kdb
import pytest

from chimed import spec as spec_mod
from chimed.core import PINS, core_name
from chimed.paths import build_dir
from chimed.views import lef, symbol

CONFIGS = ("earpiece", "loud")


@pytest.fixture(scope="module", params=CONFIGS)
def drawn(request):
    s = spec_mod.load(request.param)
    wd = build_dir("views", s.config, f"lef_test_{os.environ.get('PYTEST_XDIST_WORKER', 'w')}")
    cp, built = lef.draw(s, wd)
    out = lef.write_lef(cp.top, built.workdir, wd / "generated.lef")
    return s, cp, built, out.read_text()


def _gds(built, top):
    ly = kdb.Layout()
    ly.read(str(built.gds))
    return ly, ly.cell(top)


def test_committed_lef_is_generated(drawn):
    s, cp, built, text = drawn
    p = lef.lef_path(s.config)
    assert p.exists(), f"{p}: run python -m chimed.views --config {s.config}"
    assert p.read_text() == text
    assert 1000 < p.stat().st_size < 20_000          # an abstract, not the full detail


def test_lef_matches_the_layout(drawn):
    s, cp, built, text = drawn
    assert lef.check(text, built.gds, cp.top) == []


def test_size_pins_layers_independently(drawn):
    """The same facts read here directly from the GDS, without chimed.views.lef's GDS reader."""
    s, cp, built, text = drawn
    m = lef.parse(text)
    ly, top = _gds(built, cp.top)
    b = top.dbbox()
    assert m.name == core_name(s) and m.cls == "BLOCK"
    assert m.size == pytest.approx((b.width(), b.height()), abs=1e-3)
    assert (-m.origin[0], -m.origin[1]) == pytest.approx((b.left, b.bottom), abs=1e-3)
    assert list(m.pins) == list(PINS)
    d = symbol.directions()
    for p, pin in m.pins.items():
        assert pin.direction == {"in": "INPUT", "out": "OUTPUT", "inout": "INOUT"}[d[p]], p
        assert pin.use == ("GROUND" if p == "VSS" else "POWER" if p.startswith("VDD")
                           else "SIGNAL"), p
    # label layer of every pin in the GDS top cell (datatype 5 of met1..met5 = GDS 68..72)
    names = {68: "met1", 69: "met2", 70: "met3", 71: "met4", 72: "met5"}
    label_layer = {}
    pin_shapes = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if info.layer in names and info.datatype == 5:
            for sh in top.shapes(li).each():
                if sh.is_text():
                    label_layer[sh.text_string] = names[info.layer]
        if info.layer in names and info.datatype == 16:
            for sh in top.shapes(li).each():
                bx = sh.dbbox()
                pin_shapes.setdefault(names[info.layer], []).append(
                    (round(bx.left, 3), round(bx.bottom, 3), round(bx.right, 3), round(bx.top, 3)))
    assert set(label_layer) == set(PINS)
    for p, pin in m.pins.items():
        assert {r[0] for r in pin.rects} == {label_layer[p]}, p
        for r in pin.rects:
            assert tuple(round(v, 3) for v in r[1:]) in pin_shapes[r[0]], (p, r)
            assert b.left - 1e-3 <= r[1] and r[3] <= b.right + 1e-3
            assert b.bottom - 1e-3 <= r[2] and r[4] <= b.top + 1e-3
        assert any(abs(r[4] - b.top) < 1e-3 or abs(r[2] - b.bottom) < 1e-3
                   or abs(r[1] - b.left) < 1e-3 or abs(r[3] - b.right) < 1e-3
                   for r in pin.rects), p
    assert m.obs and {"met1", "met2", "met3", "met4", "met5"} <= {r[0] for r in m.obs}
    # the symbol's pins equal the layout's labels
    assert symbol.check_against_layout(s, sorted(label_layer), ordered=False) == []


def test_parser_reads_the_magic_lef(drawn):
    _, _, _, text = drawn
    m = lef.parse(text)
    assert all(p.rects for p in m.pins.values())
    assert sum(len(p.rects) for p in m.pins.values()) == len(PINS)
    assert len(m.obs) >= 5


def _planted(drawn, edit):
    s, cp, built, text = drawn
    new = edit(text)
    assert new != text
    return lef.check(new, built.gds, cp.top)


def test_planted_renamed_pin_fails(drawn):
    errs = _planted(drawn, lambda t: t.replace("PIN EN\n", "PIN ENA\n")
                    .replace("END EN\n", "END ENA\n"))
    assert any("missing ['EN']" in e and "ENA" in e for e in errs), errs


def test_planted_wrong_size_fails(drawn):
    def edit(t):
        m = lef.parse(t)
        w, h = m.size
        return t.replace(f"SIZE {w:.3f} BY {h:.3f}", f"SIZE {w + 1:.3f} BY {h:.3f}")
    errs = _planted(drawn, edit)
    assert any("GDS bbox" in e for e in errs), errs


def test_planted_wrong_layer_fails(drawn):
    def edit(t):
        i = t.index("PIN OC\n")
        return t[:i] + t[i:].replace("LAYER met3", "LAYER met4", 1)
    errs = _planted(drawn, edit)
    assert any("pin OC: LEF layers ['met4']" in e for e in errs), errs


def test_planted_wrong_direction_and_empty_fail(drawn):
    def edit(t):
        i = t.index("PIN OUTA\n")
        return t[:i] + t[i:].replace("DIRECTION OUTPUT", "DIRECTION INPUT", 1)
    errs = _planted(drawn, edit)
    assert any("pin OUTA: DIRECTION INPUT" in e for e in errs), errs
    s, cp, built, _ = drawn
    assert lef.check("", built.gds, cp.top) == ["LEF is empty"]
