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
    # the deck ran with the local .spiceinit: one thread, HSPICE compatibility
    init = (r.workdir / ".spiceinit").read_text()
    assert "set num_threads=1" in init and "set ngbehavior=hsa" in init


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


def test_run_many_refuses_repeated_names():
    """Two decks of one name would share a folder (and overwrite each other's deck and log)."""
    with pytest.raises(ValueError, match="repeated: div"):
        ngspice.run_many([("div", DIVIDER), ("div", DIVIDER)], subdir="test_ngspice")


def test_hang_guard_reports_hung_with_log():
    """A deck that would run for hours is killed by the hang guard and reported as hung (with its
    log), never as a number.  The guard is far below the run here on purpose: 10¹² time points."""
    deck = DIVIDER.replace("op\n", "tran 1p 1\n")
    with pytest.raises(ngspice.SimulationError, match="hung") as e:
        ngspice.run(deck, "endless", subdir="test_ngspice", expect=("vb",), timeout=2)
    assert e.value.log is not None and e.value.log.exists()
