"""xschem symbol of the core (chimed/views/symbol.py): the committed view is the generated one,
xschem (batch) netlists an instance of it with the schematic's port order, and planted faults
(a renamed pin, a wrong direction, two pins swapped) make the check fail."""
import shutil

import pytest

from chimed import spec as spec_mod
from chimed.core import PINS, Core, core_name
from chimed.paths import build_dir
from chimed.views import symbol

CONFIGS = ("earpiece", "loud")


@pytest.fixture(scope="module", params=CONFIGS)
def case(request):
    s = spec_mod.load(request.param)
    return s, Core(s).netlist()


def test_directions_cover_the_core_pins():
    d = symbol.directions()
    assert list(d) == list(PINS)
    assert {d[p] for p in ("VDD", "VDDO", "VDDD", "VDDP", "VSS")} == {"inout"}
    assert d["OUTA"] == d["OUTB"] == d["OC"] == d["CLK"] == "out"
    assert d["INP"] == d["INN"] == d["EN"] == "in"


def test_committed_symbol_is_generated(case):
    s, _ = case
    p = symbol.symbol_path(s.config)
    assert p.exists(), f"{p}: run python -m chimed.views --config {s.config}"
    assert p.read_text() == symbol.symbol_text(s.config)
    assert symbol.symbol_props(p.read_text())["config"] == s.config
    assert [q.name for q in symbol.parse_pins(p.read_text())] == list(PINS)


def test_symbol_netlists_like_the_schematic(case):
    s, net = case
    want = symbol.subckt_pins(net, core_name(s))
    assert want == list(PINS)
    assert symbol.check_against_schematic(s, schematic=net) == []


def _planted(s, name, edit):
    d = build_dir("views", s.config, "symbol_planted", name)
    sym = d / f"{core_name(s)}.sym"
    shutil.copy(symbol.symbol_path(s.config), sym)
    text = sym.read_text()
    new = edit(text)
    assert new != text
    sym.write_text(new)
    return sym, d


def test_planted_renamed_pin_fails(case):
    s, net = case
    sym, d = _planted(s, "renamed", lambda t: t.replace("{name=EN dir=in}", "{name=ENA dir=in}"))
    errs = symbol.check_against_schematic(s, sym=sym, schematic=net, workdir=d)
    assert errs and any("missing ['EN']" in e for e in errs), errs


def test_planted_wrong_direction_fails(case):
    s, net = case
    sym, d = _planted(s, "direction",
                      lambda t: t.replace("{name=OUTA dir=out}", "{name=OUTA dir=in}"))
    errs = symbol.check_against_schematic(s, sym=sym, schematic=net, workdir=d)
    assert any("OUTA dir=in" in e for e in errs), errs
    assert any("xschem exit" in e for e in errs), errs     # xschem itself: OUTA undriven


def test_planted_swapped_pins_fail(case):
    s, net = case

    def swap(t):
        lines = t.splitlines(keepends=True)
        i = next(n for n, l in enumerate(lines) if "{name=INP " in l)
        j = next(n for n, l in enumerate(lines) if "{name=INN " in l)
        lines[i], lines[j] = lines[j], lines[i]
        return "".join(lines)
    sym, d = _planted(s, "swapped", swap)
    errs = symbol.check_against_schematic(s, sym=sym, schematic=net, workdir=d)
    assert any("order differs" in e for e in errs), errs


def test_layout_check_function(case):
    s, net = case
    # the layout does not exist yet: exercise the comparison with the schematic's port list
    assert symbol.check_against_layout(s, net) == []
    assert symbol.check_against_layout(s, list(reversed(PINS)), ordered=False) == []
    assert symbol.check_against_layout(s, [p for p in PINS if p != "OC"], ordered=False)
