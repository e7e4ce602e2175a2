# Comparator threshold tests

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

import measure  # noqa: E402
import post_thresholds  # noqa: E402

NAMES = ["vin", "high", "low", "staircase", "vdd"]
STEP = 0.5e-3


def window(centre, span=40e-3):
    return centre - span + STEP * np.arange(int(round(2 * span / STEP)) + 1)


def readings(vin, threshold_high, threshold_low):
    high = np.where(vin > threshold_high, 1.8, 0.0)
    low = np.where(vin < threshold_low, 1.8, 0.0)
    return high, low


def staircase_rows(threshold_high, threshold_low):
    vin = np.concatenate([window(0.125), window(-0.125)])
    high, low = readings(vin, threshold_high, threshold_low)
    return [list(row) for row in zip(vin, high, low, np.ones(len(vin)), np.full(len(vin), 1.8))]


def write_rows(folder, rows, names=NAMES):
    with open(os.path.join(folder, "thresholds.txt"), "w") as handle:
        handle.write(" ".join([names[0]] + names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in [row[0]] + list(row)) + "\n")


def figures(folder, rows):
    write_rows(str(folder), rows)
    return post_thresholds.threshold_figures(str(folder))


# known answers

def test_known_thresholds(tmp_path):
    got = figures(tmp_path, staircase_rows(0.13120, -0.12780))
    assert got["threshold_hi_mv"] == pytest.approx(131.25, abs=1e-6)
    assert got["threshold_lo_mv"] == pytest.approx(-127.75, abs=1e-6)
    assert got["error_hi_mv"] == pytest.approx(6.25, abs=1e-6)
    assert got["error_lo_mv"] == pytest.approx(-2.75, abs=1e-6)
    assert got["error_worst_mv"] == pytest.approx(6.25, abs=1e-6)


@pytest.mark.parametrize("high_at,low_at,worst", [
    (0.13120, -0.12780, 6.25),
    (0.12220, -0.11580, 9.25),
    (0.11580, -0.12220, 9.25),
    (0.12780, -0.13120, 6.25),
])
def test_worst_is_the_larger_magnitude(tmp_path, high_at, low_at, worst):
    got = figures(tmp_path, staircase_rows(high_at, low_at))
    assert got["error_worst_mv"] == pytest.approx(worst, abs=1e-6)
    assert got["error_worst_mv"] == max(abs(got["error_hi_mv"]), abs(got["error_lo_mv"]))


def test_search_rows_are_left_out(tmp_path):
    # the bisection read 131.0 mV as set and -128.0 mV as clear, the staircase the opposite
    search = [[0.125, 0.0, 0.0, 0.0, 1.8], [0.131, 1.8, 0.0, 0.0, 1.8],
              [-0.125, 0.0, 0.0, 0.0, 1.8], [-0.128, 0.0, 0.0, 0.0, 1.8]]
    upper = np.array([0.1305, 0.1310, 0.1315, 0.1320])
    lower = np.array([-0.1285, -0.1280, -0.1275, -0.1270])
    high, low = readings(np.concatenate([upper, lower]), 0.13120, -0.12780)
    staircase = [[v, h, lo, 1.0, 1.8] for v, h, lo in zip(np.concatenate([upper, lower]), high, low)]
    got = figures(tmp_path, search[:2] + staircase[:4] + search[2:] + staircase[4:])
    assert got["threshold_hi_mv"] == pytest.approx(131.25, abs=1e-6)
    assert got["threshold_lo_mv"] == pytest.approx(-127.75, abs=1e-6)


# wrong tables must fail

def test_swapped_comparators_fail(tmp_path):
    rows = [[v, lo, h, s, d] for v, h, lo, s, d in staircase_rows(0.13120, -0.12780)]
    with pytest.raises(measure.MeasureError):
        figures(tmp_path, rows)


def test_swapped_input_sign_fails(tmp_path):
    rows = [[-v, h, lo, s, d] for v, h, lo, s, d in staircase_rows(0.13120, -0.12780)]
    with pytest.raises(measure.MeasureError):
        figures(tmp_path, rows)


def test_threshold_outside_its_window_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="HIGH: no transition"):
        figures(tmp_path, staircase_rows(0.170, -0.12780))
    with pytest.raises(measure.MeasureError, match="LOW: no transition"):
        figures(tmp_path, staircase_rows(0.13120, -0.080))


def test_chattering_comparator_fails(tmp_path):
    rows = staircase_rows(0.13120, -0.12780)
    # one level above HIGH's transition reads clear again
    index = next(i for i, row in enumerate(rows) if row[1] > 0.9) + 2
    rows[index][1] = 0.0
    with pytest.raises(measure.MeasureError, match="chatters"):
        figures(tmp_path, rows)


def test_falling_staircase_fails(tmp_path):
    rows = staircase_rows(0.13120, -0.12780)
    upper = [row for row in rows if row[0] > 0][::-1]
    with pytest.raises(measure.MeasureError, match="does not rise"):
        figures(tmp_path, upper + [row for row in rows if row[0] < 0])


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        post_thresholds.threshold_figures(str(tmp_path))
    rows = staircase_rows(0.13120, -0.12780)
    write_rows(str(tmp_path), [row[:3] + row[4:] for row in rows], ["vin", "high", "low", "vdd"])
    with pytest.raises(measure.MeasureError, match="missing columns"):
        post_thresholds.threshold_figures(str(tmp_path))
    write_rows(str(tmp_path), rows)
    text = (tmp_path / "thresholds.txt").read_text().splitlines()
    text[40] = text[40].replace("e-01", "e-0x", 1)
    (tmp_path / "thresholds.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(measure.MeasureError, match="unreadable"):
        post_thresholds.threshold_figures(str(tmp_path))


def test_script_prints_no_figure_on_failure(tmp_path):
    script = os.path.join(ROOT, "python", "post_thresholds.py")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    write_rows(str(tmp_path), staircase_rows(0.170, -0.12780))
    result = subprocess.run([sys.executable, script], env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "measurement failed" in result.stderr
    write_rows(str(tmp_path), staircase_rows(0.13120, -0.12780))
    result = subprocess.run([sys.executable, script], env=env, capture_output=True, text=True)
    assert result.returncode == 0
    assert "error_worst_mv = 6.25" in result.stdout
