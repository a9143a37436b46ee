"""The ngspice runner: measurements come from the simulation; failures raise with their log."""
import pytest

from chimed import ngspice

DIVIDER = """* divider
V1 a 0 1.8
R1 a b 1k
R2 b 0 2k
.control
op
echo MEAS vb = $&v(b)
.endc
.end
"""


def test_measurement_from_simulation():
    r = ngspice.run(DIVIDER, "divider", subdir="test_ngspice", expect=("vb",))
    assert r["vb"] == pytest.approx(1.8 * 2 / 3, rel=1e-6)  # Ohm's law, by hand
    assert r.cpu > 0 and r.wall >= r.cpu * 0.2


def test_broken_deck_raises_with_log():
    bad = DIVIDER.replace("R2 b 0 2k", "X2 b 0 no_such_subckt")
    with pytest.raises(ngspice.SimulationError) as e:
        ngspice.run(bad, "broken", subdir="test_ngspice", expect=("vb",))
    assert e.value.log is not None and e.value.log.exists()
    assert "log:" in str(e.value)


def test_missing_measurement_raises():
    deck = DIVIDER.replace("echo MEAS vb = $&v(b)", "echo nothing")
    with pytest.raises(ngspice.SimulationError, match="no valid value for vb"):
        ngspice.run(deck, "nomeas", subdir="test_ngspice", expect=("vb",))


def test_run_many_parallel():
    decks = [(f"div{i}", DIVIDER.replace("2k", f"{i + 1}k")) for i in range(4)]
    res = ngspice.run_many(decks, subdir="test_ngspice", expect=("vb",))
    for i, r in enumerate(res):
        assert r["vb"] == pytest.approx(1.8 * (i + 1) / (i + 2), rel=1e-6)
