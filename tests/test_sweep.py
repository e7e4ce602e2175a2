# Sweep code list tests

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

import hd_runs  # noqa: E402
import measure  # noqa: E402
import sweep  # noqa: E402


def test_sweep_codes():
    assert sweep.sweep_codes(1, 35) == list(range(64))
    codes = sweep.sweep_codes(8, 35)
    assert codes == [0, 8, 16, 24, 32, 33, 34, 35, 36, 37, 40, 48, 56, 63]
    assert sweep.sweep_codes(8, 63)[-3:] == [61, 62, 63]
    with pytest.raises(measure.MeasureError):
        sweep.sweep_codes(0, 35)


def test_jobs_default_and_override(monkeypatch):
    monkeypatch.delenv("SWEEP_JOBS", raising=False)
    assert hd_runs.jobs() == 2
    assert hd_runs.jobs(4) == 4
    monkeypatch.setenv("SWEEP_JOBS", "3")
    assert hd_runs.jobs(4) == 3
    monkeypatch.setenv("SWEEP_JOBS", "three")
    with pytest.raises(ValueError):
        hd_runs.jobs()
