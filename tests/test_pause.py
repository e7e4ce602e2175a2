# Clock pause measurement tests

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

import measure  # noqa: E402
import post_pause  # noqa: E402

GAIN = 1.9
VDD = 1.8

# runs of the pause deck: (input level, count, pause before the run)
SCHEDULE = [(0.45, 6, 0), (0.45, 4, 2e-6), (0.45, 1, 10e-6), (0.1, 4, 0), (0.1, 4, 2e-6),
            (0.1, 1, 10e-6), (-0.45, 4, 0), (-0.45, 4, 2e-6), (-0.45, 2, 10e-6)]


def record(kicks=None):
    """A pause record of an ideal stage; kicks maps a pause's index to the input-referred
    error, in LSB, that the first conversion after it carries."""
    kicks = kicks or {}
    rows = []
    index = 0
    for level, count, pause in SCHEDULE:
        for position in range(count):
            decision = int(np.sign(level)) if abs(level) > 0.125 else 0
            error = 0.0
            paused = pause if position == 0 else 0.0
            if paused:
                error = kicks.get(index, 0.0) * measure.LSB_V
                index += 1
            residue = GAIN * (level - 0.25 * decision - error)
            rows.append((level, residue, VDD * (decision == 1), VDD * (decision == -1), paused, VDD))
    return rows


def write(folder, rows, columns=post_pause.COLUMNS):
    with open(os.path.join(folder, "pause.txt"), "w") as handle:
        handle.write(" ".join(["vin"] + columns) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in (row[0],) + tuple(row)) + "\n")


def test_ideal_stage_reads_zero(tmp_path):
    write(tmp_path, record())
    figures = post_pause.pause_figures(str(tmp_path))
    assert figures["error_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["gain"] == pytest.approx(GAIN)


def test_known_error_and_its_sign(tmp_path):
    for kick in (0.7, -0.7, 1.4):
        write(tmp_path, record({2: kick}))
        figures = post_pause.pause_figures(str(tmp_path))
        assert figures["error_lsb"] == pytest.approx(abs(kick), rel=1e-3)
        assert figures["error_short_lsb"] == pytest.approx(abs(kick), rel=1e-3)
        assert figures["error_long_lsb"] == pytest.approx(0, abs=1e-6)


def test_worst_of_both_lengths_in_either_order(tmp_path):
    write(tmp_path, record({1: 0.3, 4: 0.9}))
    first = post_pause.pause_figures(str(tmp_path))
    write(tmp_path, record({1: 0.9, 4: 0.3}))
    second = post_pause.pause_figures(str(tmp_path))
    assert first["error_lsb"] == pytest.approx(0.9, rel=1e-3)
    assert second["error_lsb"] == pytest.approx(0.9, rel=1e-3)
    assert first["error_long_lsb"] == pytest.approx(0.3, rel=1e-3)
    assert first["error_short_lsb"] == pytest.approx(0.9, rel=1e-3)
    assert second["error_long_lsb"] == pytest.approx(0.9, rel=1e-3)
    assert second["error_short_lsb"] == pytest.approx(0.3, rel=1e-3)


def test_drift_before_a_pause_is_reported(tmp_path):
    rows = record()
    level, residue, high, low, pause, vdd = rows[4]
    rows[4] = (level, residue + GAIN * 0.5 * measure.LSB_V, high, low, pause, vdd)
    write(tmp_path, rows)
    assert post_pause.pause_figures(str(tmp_path))["drift_before_lsb"] == pytest.approx(0.5, rel=1e-3)


def test_record_without_pause_fails(tmp_path):
    write(tmp_path, [row[:4] + (0.0, row[5]) for row in record()])
    with pytest.raises(measure.MeasureError):
        post_pause.pause_figures(str(tmp_path))


def test_record_with_one_pause_length_fails(tmp_path):
    rows = [row[:4] + (2e-6 if row[4] else 0.0, row[5]) for row in record()]
    write(tmp_path, rows)
    with pytest.raises(measure.MeasureError):
        post_pause.pause_figures(str(tmp_path))


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        post_pause.pause_figures(str(tmp_path))
    write(tmp_path, record(), columns=["vin", "res", "high", "low", "vdd", "pause"][:5])
    with pytest.raises(measure.MeasureError):
        post_pause.pause_figures(str(tmp_path))
    with open(os.path.join(tmp_path, "pause.txt"), "w") as handle:
        handle.write("vin vin res high low pause vdd\n0.1 0.1 nan 0 0 0 1.8\n")
    with pytest.raises(measure.MeasureError):
        post_pause.pause_figures(str(tmp_path))
