# Code step measurement tests

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

import measure  # noqa: E402
import post_code_step  # noqa: E402

COLUMNS = ["vin", "res", "code", "high", "low", "vdd"]


def settling_record(outside, final=1.87, after=40):
    """Gains after a step: `outside` conversions 2% low, then the final gain."""
    return np.array([final * 0.98] * outside + [final] * (after - outside))


def write_record(folder, gains, before=20, offset=0.4e-3, code_before=29, code_after=33):
    """A code step table whose conversions have the given gains after the step."""
    count = before + len(gains)
    vin = 0.1 * np.where(np.arange(count) % 2 == 0, -1.0, 1.0)
    gain = np.concatenate([np.full(before, 1.83), gains])
    residue = gain * vin + offset
    code = np.where(np.arange(count) < before, code_before, code_after)
    rows = zip(vin, residue, code, np.zeros(count), np.zeros(count), np.full(count, 1.8))
    with open(os.path.join(folder, "code_step.txt"), "w") as handle:
        handle.write(" ".join(["vin"] + COLUMNS) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in (row[0],) + tuple(row)) + "\n")


# settling count

@pytest.mark.parametrize("outside", [0, 1, 3, 7, 20])
def test_settle_reads_exact_count(outside):
    assert post_code_step.settle_conversions(settling_record(outside)) == outside


def test_settle_tight_on_both_sides():
    # the last conversion outside lies just below the band, the next just inside above it
    gains = np.full(40, 1.87)
    gains[:4] = 1.87 * 0.95
    gains[4] = 1.87 * (1 - 1.2e-3)
    gains[5] = 1.87 * (1 + 0.9e-3)
    assert post_code_step.settle_conversions(gains) == 5
    gains[4] = 1.87 * (1 + 1.2e-3)
    gains[5] = 1.87 * (1 - 0.9e-3)
    assert post_code_step.settle_conversions(gains) == 5


def test_settle_never_reads_full_count():
    drifting = np.linspace(1.80, 1.87, 40)
    assert post_code_step.settle_conversions(drifting) == 40
    # one late conversion off by 0.4% leaves the others inside the band about the mean
    late = np.full(40, 1.87)
    late[-8] = 1.87 * 1.004
    assert post_code_step.settle_conversions(late) == 40


def test_settle_short_record_fails():
    with pytest.raises(measure.MeasureError):
        post_code_step.settle_conversions(np.full(5, 1.87))


# gains, step and fit

def test_conversion_gains_remove_offset_and_keep_sign():
    vin = np.array([-0.1, 0.1, -0.1, 0.1])
    for gain in (1.87, -1.87):
        residue = gain * vin + 2e-3
        fitted, offset = post_code_step.line_fit(vin, residue)
        assert fitted == pytest.approx(gain)
        assert offset == pytest.approx(2e-3)
        assert post_code_step.conversion_gains(vin, residue, offset) == pytest.approx(np.full(4, gain))
    with pytest.raises(measure.MeasureError):
        post_code_step.conversion_gains([0.0, 0.1], [0.0, 0.187], 0.0)


def test_step_index_once_only():
    assert post_code_step.step_index([29, 29, 29, 33, 33]) == 3
    with pytest.raises(measure.MeasureError):
        post_code_step.step_index([29, 29, 29])
    with pytest.raises(measure.MeasureError):
        post_code_step.step_index([29, 33, 29])


# post script on written tables

def test_post_reads_known_record(tmp_path):
    write_record(str(tmp_path), settling_record(3))
    figures = post_code_step.code_step_figures(str(tmp_path))
    assert figures["settle_conversions"] == 3
    assert figures["gain_before"] == pytest.approx(1.83)
    assert figures["gain_after"] == pytest.approx(1.87)
    assert figures["gain_excursion_pct"] == pytest.approx(-2.0)
    assert (figures["code_before"], figures["code_after"]) == (29, 33)


def test_post_reads_full_count_when_unsettled(tmp_path):
    write_record(str(tmp_path), np.linspace(0.9, 1.87, 40))
    assert post_code_step.code_step_figures(str(tmp_path))["settle_conversions"] == 40


def test_post_rejects_a_decision(tmp_path):
    write_record(str(tmp_path), settling_record(3))
    path = tmp_path / "code_step.txt"
    lines = path.read_text().splitlines()
    fields = lines[5].split()
    fields[4] = "1.8"
    lines[5] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="decided"):
        post_code_step.code_step_figures(str(tmp_path))


def test_post_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        post_code_step.code_step_figures(str(tmp_path))
    (tmp_path / "code_step.txt").write_text("vin vin res code\n0.1 0.1 oops 29\n")
    with pytest.raises(measure.MeasureError):
        post_code_step.code_step_figures(str(tmp_path))
    write_record(str(tmp_path), settling_record(3))
    path = tmp_path / "code_step.txt"
    path.write_text(path.read_text().replace("vdd", "supply", 1))
    with pytest.raises(measure.MeasureError, match="missing columns"):
        post_code_step.code_step_figures(str(tmp_path))


def test_post_script_fails_without_figures(tmp_path):
    script = os.path.join(ROOT, "python", "post_code_step.py")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    (tmp_path / "code_step.txt").write_text("vin vin res\n0.1 0.1 0.187\n")
    result = subprocess.run([sys.executable, script], env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "measurement failed" in result.stderr
