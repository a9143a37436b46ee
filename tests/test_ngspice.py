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


PAUSED = """* RC with a pause the deck asks for
V1 a 0 PULSE(0 1 0 1n 1n 1u 2u)
R1 a b 1k
C1 b 0 1n
.control
stop when time > 5u
tran 10n 10u
echo MEAS paused_at = 1
delete all
resume
let tend = time[length(time) - 1]
echo MEAS tend = $&tend
echo MEAS done = 1
.endc
.end
"""


def test_a_pause_the_deck_asks_for_is_not_a_failure():
    """`stop when` + `resume` (the simulation-cost bench) prints 'simulation interrupted': that
    pause is not a failure, and the resumed run reaches its end."""
    r = ngspice.run(PAUSED, "paused", subdir="test_ngspice", expect=("done", "tend"))
    assert r["tend"] == pytest.approx(10e-6, rel=1e-3)


def test_an_interrupted_run_that_never_resumes_fails():
    """The same pause without `resume`: the run stops at 5 µs; ngspice still carries on with
    the control script, so only the interruption tells: it fails the run."""
    deck = PAUSED.replace("resume\n", "")
    with pytest.raises(ngspice.SimulationError, match="simulation interrupted"):
        ngspice.run(deck, "paused_no_resume", subdir="test_ngspice", expect=("done", "tend"))
