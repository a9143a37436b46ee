"""The specification table is frozen at milestone 1 (specs/record/milestone1.yaml).

A limit may change after milestone 1 only with a written engineering reason: the row must carry
a `revisions` entry whose limit equals the new limit and whose reason is a real sentence.  A row
of the brief can never disappear, and its brief figure can never change.
"""
from pathlib import Path

import pytest
import yaml

from chimed import spec

RECORD = Path(__file__).resolve().parent.parent / "specs" / "record" / "milestone1.yaml"


def _norm(x):
    return tuple(x) if isinstance(x, (list, tuple)) else x


def frozen_violations(s: spec.Spec, record: dict) -> list[str]:
    out = []
    rec = record["configs"][s.config]
    for rid, r in rec.items():
        if rid not in s.rows:
            out.append(f"{s.config}.{rid}: row removed")
            continue
        row = s.rows[rid]
        if _norm(row.brief_limit) != _norm(r["brief_limit"]):
            out.append(f"{s.config}.{rid}: brief figure changed")
        if _norm(row.limit) != _norm(r["limit"]):
            ok = any(_norm(v["limit"]) == _norm(row.limit) and len(str(v["reason"]).split()) >= 8
                     for v in row.revisions)
            if not ok:
                out.append(f"{s.config}.{rid}: limit {row.limit} differs from milestone 1 "
                           f"({r['limit']}) without a revisions entry giving its reason")
    return out


@pytest.mark.parametrize("config", ["earpiece", "loud"])
def test_table_matches_milestone1(config):
    record = yaml.safe_load(RECORD.read_text())
    assert frozen_violations(spec.load(config), record) == []


def test_changed_limit_without_reason_is_caught():
    record = yaml.safe_load(RECORD.read_text())
    s = spec.load("earpiece")
    s.rows["thd"].limit = s.rows["thd"].limit * 2  # a silently loosened limit
    assert any("thd" in v for v in frozen_violations(s, record))
    s.rows["thd"].revisions = [{"limit": s.rows["thd"].limit, "date": "2027-01-01",
                                "reason": "THD limit doubled because the measured loop gain at "
                                          "6 kHz is lower than the milestone-1 model assumed."}]
    assert frozen_violations(s, record) == []
