"""The spec loader: good specs load, every bad spec in tests/cases/bad_specs is rejected with an
error that names the file, the field and what is allowed."""
import re
from pathlib import Path

import pytest

from chimed import spec

CASES = Path(__file__).parent / "cases" / "bad_specs"
BAD = sorted(CASES.glob("*.yaml"))


@pytest.mark.parametrize("config", ["earpiece", "loud"])
def test_good_specs_load(config):
    s = spec.load(config)
    assert s.config == config
    assert set(spec.BRIEF_ROWS) <= set(s.rows)
    assert s.supply_min == pytest.approx(1.62) and s.supply_max == pytest.approx(1.98)
    assert s.carrier_hz == pytest.approx(250e3)
    assert len(s.all_corners) == len(s.process) * len(s.supplies) * len(s.temperatures)
    assert s.mc_ci_samples == 40
    procs = {c.process for c in s.ci_corners}
    assert "tt" in procs and len(s.ci_corners) >= 3


def test_at_least_ten_bad_specs():
    assert len(BAD) >= 10


@pytest.mark.parametrize("path", BAD, ids=[p.stem for p in BAD])
def test_bad_spec_rejected_with_clear_message(path):
    head = path.read_text().splitlines()[0]
    m = re.match(r"# bad spec: expect field '([^']+)', message containing '([^']+)'", head)
    assert m, f"{path} lacks its expectation header"
    field, fragment = m.groups()
    with pytest.raises(spec.SpecError) as ei:
        spec.load(path)
    e = ei.value
    assert e.field == field, str(e)
    assert str(path) in str(e)
    assert fragment.lower() in str(e).lower(), str(e)


def test_si_conversion():
    s = spec.load("earpiece")
    # independent: 60 uA written in the YAML is 6e-5 A; 0.25 mm2 is 2.5e-7 m2
    assert s.rows["idle_current"].limit_si == pytest.approx(60e-6)
    assert s.rows["core_area"].limit_si == pytest.approx(0.25e-6)
    ok, margin = s.rows["idle_current"].check(55e-6)
    assert ok and margin == pytest.approx(5.0)
    ok, margin = s.rows["idle_current"].check(61e-6)
    assert not ok
    ok, _ = s.rows["carrier"].check(236e3)
    assert not ok
    ok, _ = s.rows["carrier"].check(251e3)
    assert ok


def test_missing_file_names_configs(tmp_path):
    with pytest.raises(spec.SpecError, match="earpiece"):
        spec.load("no_such_config")


def test_cli_check_reports_spec_error(tmp_path, capsys):
    from chimed import cli
    rc = cli.main(["check", "--config", str(BAD[0])])
    assert rc == 2
    assert str(BAD[0]) in capsys.readouterr().err
