# IREF temperature law tests

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

import iref_tc  # noqa: E402
import measure  # noqa: E402


def test_exponent_replaces_the_ptat_law():
    body = "\n".join(iref_tc.body_with_exponent(35, 1.4))
    assert "pow((temper+273.15)/300.15, 1.4)" in body
    assert iref_tc.PTAT not in body
    assert ".param code=35" in body


def test_missing_law_fails(monkeypatch):
    monkeypatch.setattr(iref_tc, "PTAT", "10u*(temper+273.15)/nokit")
    with pytest.raises(measure.MeasureError):
        iref_tc.body_with_exponent(35, 1.4)
