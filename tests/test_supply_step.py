# Supply step measurement tests

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

import measure  # noqa: E402
import post_supply_step  # noqa: E402

COLUMNS = post_supply_step.COLUMNS
GAIN = 1.9
VDD = 1.8
WINDOWS = [0] * 5 + [1] * 4 + [2] * 4 + [3] * 4


def record(shifts=(0.0, 0.0, 0.0), inputs=(-0.35, 0.0, 0.35), step=10e-3, gain=GAIN, offset=0.4e-3):
    """Columns of a three-region record. Each region's residue moves by its input-referred
    shift, in volts, while VDD is stepped up."""
    columns = {name: [] for name in COLUMNS}
    for region, (vin, shift) in enumerate(zip(inputs, shifts)):
        decision = 1 if vin > 0.125 else (-1 if vin < -0.125 else 0)
        for window in WINDOWS:
            stepped = window == 2
            columns["vin"].append(vin)
            columns["res"].append(gain * (vin - 0.25 * decision + offset + (shift if stepped else 0.0)))
            columns["high"].append(VDD if decision == 1 else 0.0)
            columns["low"].append(VDD if decision == -1 else 0.0)
            columns["supply"].append(VDD - step / 2 + (step if stepped else 0.0))
            columns["region"].append(region)
            columns["window"].append(window)
    return columns


def write_record(folder, columns, names=COLUMNS):
    count = len(columns["vin"])
    with open(os.path.join(folder, "supply_step.txt"), "w") as handle:
        handle.write(" ".join(["vin"] + list(names)) + "\n")
        for index in range(count):
            values = [columns["vin"][index]] + [columns[name][index] for name in names]
            handle.write(" ".join(f"{value:.12e}" for value in values) + "\n")


def figures_of(tmp_path, columns):
    write_record(str(tmp_path), columns)
    return post_supply_step.supply_step_figures(str(tmp_path))


# known answers

def test_quiet_record_reads_zero(tmp_path):
    figures = figures_of(tmp_path, record())
    assert figures["step_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["gain"] == pytest.approx(GAIN, rel=1e-9)
    assert figures["supply_step_mv"] == pytest.approx(10, rel=1e-9)


def test_known_shift_and_factor_two(tmp_path):
    one = figures_of(tmp_path, record(shifts=(0.0, 0.0, 0.5 * measure.LSB_V)))
    assert one["step_lsb"] == pytest.approx(0.5, rel=1e-6)
    assert one["step_lsb_plus"] == pytest.approx(0.5, rel=1e-6)
    assert one["step_lsb_minus"] == pytest.approx(0, abs=1e-9)
    two = figures_of(tmp_path, record(shifts=(0.0, 0.0, 1.0 * measure.LSB_V)))
    assert two["step_lsb"] == pytest.approx(1.0, rel=1e-6)


def test_referred_to_the_input_through_the_gain(tmp_path):
    # the same input-referred shift reads the same at another gain
    figures = figures_of(tmp_path, record(shifts=(0.3 * measure.LSB_V, 0.0, 0.0), gain=1.7))
    assert figures["gain"] == pytest.approx(1.7, rel=1e-9)
    assert figures["step_lsb"] == pytest.approx(0.3, rel=1e-6)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_either_sign_reads_its_size(tmp_path, sign):
    figures = figures_of(tmp_path, record(shifts=(sign * 0.2 * measure.LSB_V, 0.0, 0.0)))
    assert figures["step_lsb"] == pytest.approx(0.2, rel=1e-6)
    assert figures["step_lsb_minus"] == pytest.approx(0.2, rel=1e-6)


def test_worst_region_in_both_orders(tmp_path):
    small, large = 0.1 * measure.LSB_V, 0.4 * measure.LSB_V
    for shifts in ((small, 0.0, -large), (-large, 0.0, small), (0.0, large, small)):
        assert figures_of(tmp_path, record(shifts=shifts))["step_lsb"] == pytest.approx(0.4, rel=1e-6)


def test_region_order_does_not_matter(tmp_path):
    figures = figures_of(tmp_path, record(shifts=(0.3 * measure.LSB_V, 0.0, 0.0), inputs=(0.35, -0.35, 0.0)))
    assert figures["step_lsb_plus"] == pytest.approx(0.3, rel=1e-6)
    assert figures["step_lsb_minus"] == pytest.approx(0, abs=1e-9)


def test_returned_window_counts(tmp_path):
    # a residue that stays moved after VDD has come back is a change as well
    columns = record()
    late = len(WINDOWS) + WINDOWS.index(3) + 1
    columns["res"][late] += GAIN * 0.25 * measure.LSB_V
    assert figures_of(tmp_path, columns)["step_lsb_zero"] == pytest.approx(0.25, rel=1e-6)


def test_settling_window_is_left_out(tmp_path):
    columns = record()
    columns["res"][0] += 0.1
    assert figures_of(tmp_path, columns)["step_lsb"] == pytest.approx(0, abs=1e-9)


# records that cannot be judged

def test_missing_file_and_column_fail(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        post_supply_step.supply_step_figures(str(tmp_path))
    write_record(str(tmp_path), record(), names=[name for name in COLUMNS if name != "supply"])
    with pytest.raises(measure.MeasureError, match="missing columns"):
        post_supply_step.supply_step_figures(str(tmp_path))


def test_garbled_value_fails(tmp_path):
    write_record(str(tmp_path), record())
    path = tmp_path / "supply_step.txt"
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="unreadable"):
        post_supply_step.supply_step_figures(str(tmp_path))


@pytest.mark.parametrize("step", [0.0, 5e-3, 20e-3, -10e-3])
def test_wrong_supply_step_fails(tmp_path, step):
    with pytest.raises(measure.MeasureError, match="VDD stepped"):
        figures_of(tmp_path, record(step=step))


def test_missing_decision_region_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="region decisions"):
        figures_of(tmp_path, record(inputs=(-0.35, 0.0, 0.05)))


def test_mixed_decisions_in_a_region_fail(tmp_path):
    columns = record()
    columns["high"][len(WINDOWS) + 7] = VDD
    with pytest.raises(measure.MeasureError, match="within one region"):
        figures_of(tmp_path, columns)


def test_missing_window_fails(tmp_path):
    columns = record()
    columns["window"] = [1 if window == 3 else window for window in columns["window"]]
    with pytest.raises(measure.MeasureError, match="no conversion in window 3"):
        figures_of(tmp_path, columns)


def test_two_regions_fail(tmp_path):
    columns = record()
    columns["region"] = [min(region, 1) for region in columns["region"]]
    with pytest.raises(measure.MeasureError, match="regions"):
        figures_of(tmp_path, columns)


def test_garbled_index_fails(tmp_path):
    columns = record()
    columns["window"][6] = 1.5
    with pytest.raises(measure.MeasureError, match="whole number"):
        figures_of(tmp_path, columns)
    columns["window"][6] = 4
    with pytest.raises(measure.MeasureError, match="outside"):
        figures_of(tmp_path, columns)


def test_inverted_gain_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="not positive"):
        figures_of(tmp_path, record(gain=-1.9))


def test_script_fails_without_figures(tmp_path):
    script = os.path.join(ROOT, "python", "post_supply_step.py")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, script], env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "measurement failed" in result.stderr
