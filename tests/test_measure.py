# Measurement code tests

import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

import hd_runs  # noqa: E402
import measure  # noqa: E402
import post_hd  # noqa: E402
import post_offset  # noqa: E402
import post_stage  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def polynomial_sine(a1, a2, a3, amplitude, cycles=3, count=32, phase=0.4):
    x = amplitude * np.cos(2 * np.pi * cycles * np.arange(count) / count + phase)
    return x, a1 * x + a2 * x ** 2 + a3 * x ** 3


def expected_harmonics(a1, a2, a3, amplitude):
    first = a1 * amplitude + 0.75 * a3 * amplitude ** 3
    second = a2 * amplitude ** 2 / 2
    third = a3 * amplitude ** 3 / 4
    return first, 20 * math.log10(abs(second / first)), 20 * math.log10(abs(third / first)), third / first


def write_table(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join([names[0]] + names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in [row[0]] + list(row)) + "\n")


# spectrum

@pytest.mark.parametrize("a3", [2e-3, -2e-3, 0.05, -0.05])
def test_harmonics_known_polynomial(a3):
    a1, a2, amplitude = 1.9, 0.01, 0.26
    _, y = polynomial_sine(a1, a2, a3, amplitude)
    first, hd2, hd3, ratio = expected_harmonics(a1, a2, a3, amplitude)
    got_amplitude, got_hd2, got_hd3, got_ratio = measure.harmonics(y, 3)
    assert got_amplitude == pytest.approx(first, rel=1e-9)
    assert got_hd2 == pytest.approx(hd2, abs=1e-6)
    assert got_hd3 == pytest.approx(hd3, abs=1e-6)
    assert got_ratio == pytest.approx(ratio, rel=1e-6)
    assert math.copysign(1, got_ratio) == math.copysign(1, a3)


def test_harmonics_sign_follows_gain_sign():
    # an inverting stage with the same relative cubic term keeps the sign of a3/a1
    _, y = polynomial_sine(1.9, 0.0, -0.05, 0.26)
    _, inverted = polynomial_sine(-1.9, 0.0, 0.05, 0.26)
    assert measure.harmonics(y, 3)[3] < 0
    assert measure.harmonics(inverted, 3)[3] < 0


def test_harmonics_phase_does_not_matter():
    for phase in (0.0, 1.0, 2.5, -2.0):
        _, y = polynomial_sine(1.9, 0.0, 0.03, 0.26, phase=phase)
        assert measure.harmonics(y, 3)[3] > 0


def test_harmonics_amplitude_factor_two():
    _, y = polynomial_sine(1.0, 0.0, 0.0, 0.25)
    assert measure.harmonics(y, 3)[0] == pytest.approx(0.25, rel=1e-9)
    assert measure.harmonics(2 * y, 3)[0] == pytest.approx(0.5, rel=1e-9)


def test_harmonics_reject_incoherent_and_short_records():
    _, y = polynomial_sine(1.0, 0.0, 0.0, 0.25, cycles=4, count=32)
    with pytest.raises(measure.MeasureError):
        measure.harmonics(y, 4)
    with pytest.raises(measure.MeasureError):
        measure.harmonics(y[:4], 3)
    with pytest.raises(measure.MeasureError):
        measure.harmonics(np.zeros(32), 3)


# spectrum near Nyquist, where the harmonics alias

@pytest.mark.parametrize("a2,a3", [(0.01, 2e-3), (0.01, -2e-3), (-0.02, 0.05), (0.004, -0.05)])
def test_harmonics_aliased_known_polynomial(a2, a3):
    a1, amplitude = 1.9, 0.26
    _, y = polynomial_sine(a1, a2, a3, amplitude, cycles=15)
    first, hd2, hd3, ratio = expected_harmonics(a1, a2, a3, amplitude)
    got_amplitude, got_hd2, got_hd3, got_ratio = measure.harmonics(y, 15)
    assert got_amplitude == pytest.approx(first, rel=1e-9)
    assert got_hd2 == pytest.approx(hd2, abs=1e-6)
    assert got_hd3 == pytest.approx(hd3, abs=1e-6)
    assert got_ratio == pytest.approx(ratio, rel=1e-6)


def tone(bin_index, amplitude, count=32):
    return amplitude * np.cos(2 * np.pi * bin_index * np.arange(count) / count + 0.3)


def test_harmonics_read_at_aliased_bins():
    # 15 cycles in 32: the second harmonic folds to bin 2, the third to bin 13
    fundamental = tone(15, 0.5)
    third_only = measure.harmonics(fundamental + tone(13, 0.5e-3), 15)
    second_only = measure.harmonics(fundamental + tone(2, 0.5e-3), 15)
    assert third_only[2] == pytest.approx(-60, abs=1e-6)
    assert third_only[1] < -200
    assert second_only[1] == pytest.approx(-60, abs=1e-6)
    assert second_only[2] < -200
    # the bins that the unfolded orders would name hold nothing here
    elsewhere = measure.harmonics(fundamental + tone(3, 0.5e-3) + tone(6, 0.5e-3), 15)
    assert elsewhere[1] < -200 and elsewhere[2] < -200


def test_harmonics_aliased_rejects_colliding_bins():
    # 16 cycles in 32 puts the fundamental at Nyquist and the second harmonic on DC
    with pytest.raises(measure.MeasureError):
        measure.harmonics(tone(16, 0.5), 16)


# short records, where higher harmonics may fold onto the bins that are read

def test_harmonics_short_record_known_polynomial():
    a1, a2, a3, amplitude = 1.9, 0.01, -2e-3, 0.26
    x = amplitude * np.cos(2 * np.pi * np.arange(16) / 16 + 0.4)
    first, hd2, hd3, ratio = expected_harmonics(a1, a2, a3, amplitude)
    # a fifth-order term adds to the fundamental and the third, and alone fills bin 5
    fifth = 1e-4 * np.cos(5 * (2 * np.pi * np.arange(16) / 16 + 0.4))
    got = measure.harmonics(a1 * x + a2 * x ** 2 + a3 * x ** 3 + fifth, 1)
    assert got[0] == pytest.approx(first, rel=1e-9)
    assert got[1] == pytest.approx(hd2, abs=1e-6)
    assert got[2] == pytest.approx(hd3, abs=1e-6)
    assert got[3] == pytest.approx(ratio, rel=1e-6)


@pytest.mark.parametrize("count,cycles", [(8, 1), (8, 3), (10, 3), (12, 1), (12, 5), (14, 3)])
def test_harmonics_reject_records_that_fold_low_orders(count, cycles):
    with pytest.raises(measure.MeasureError, match="folds onto"):
        measure.harmonics(tone(cycles, 0.5, count), cycles)


@pytest.mark.parametrize("count,cycles", [(16, 1), (16, 3), (32, 3), (32, 15)])
def test_harmonics_accept_records_that_fold_none(count, cycles):
    assert measure.harmonics(tone(cycles, 0.5, count), cycles)[0] == pytest.approx(0.5, rel=1e-9)


def record_of(lines):
    values = {}
    for line in lines:
        match = re.match(r"\.param (cycles|samples)=(\d+)\s*$", line.strip())
        if match:
            values[match.group(1)] = int(match.group(2))
    return values["cycles"], values["samples"]


@pytest.mark.parametrize("bench", ["hd", "gain", "hd_cm_step", "hd_nyquist", "floor"])
def test_bench_records_are_readable(bench):
    with open(os.path.join(ROOT, "benches", f"{bench}.sp")) as handle:
        cycles, count = record_of(handle)
    assert measure.harmonics(tone(cycles, 0.5, count), cycles)[0] == pytest.approx(0.5, rel=1e-9)


def test_search_record_is_readable():
    cycles, count = record_of(hd_runs.hd_body(35)[:-1])
    assert measure.harmonics(tone(cycles, 0.5, count), cycles)[0] == pytest.approx(0.5, rel=1e-9)


# gain, decisions, reconstruction, settling

def test_gain_fit_known_slope_and_sign():
    x = np.array([-0.2, -0.1, 0.1, 0.25])
    assert measure.gain_fit(x, 1.87 * x) == pytest.approx(1.87)
    assert measure.gain_fit(x, -1.87 * x) == pytest.approx(-1.87)
    with pytest.raises(measure.MeasureError):
        measure.gain_fit(np.zeros(3), np.ones(3))
    with pytest.raises(measure.MeasureError):
        measure.gain_fit(x, x[:2])


def test_decisions_levels():
    code = measure.decisions([1.8, 0.0, 0.1, 1.7], [0.0, 1.8, 0.0, 0.2], 1.8)
    assert list(code) == [1, -1, 0, 1]
    with pytest.raises(measure.MeasureError):
        measure.decisions([1.8], [1.8], 1.8)


def test_stage_gain_and_reconstruction_exact():
    vin = np.array([-0.4, -0.2, -0.05, 0.0, 0.1, 0.3, 0.45])
    code = np.where(vin > 0.125, 1, np.where(vin < -0.125, -1, 0))
    residue = 1.9 * (vin - 0.25 * code)
    gain = measure.stage_gain(vin, code, residue)
    assert gain == pytest.approx(1.9)
    assert measure.reconstruction_error_lsb(vin, code, residue, gain) == pytest.approx(0, abs=1e-9)


def test_reconstruction_error_picks_worst_in_both_orders():
    vin = np.array([0.0, 0.1])
    code = np.array([0, 0])
    for errors in ([2e-3, -5e-3], [-5e-3, 2e-3]):
        residue = 2.0 * (vin + np.array(errors))
        got = measure.reconstruction_error_lsb(vin, code, residue, 2.0)
        assert got == pytest.approx(5e-3 / measure.LSB_V)


def test_reconstruction_wrong_decision_shows():
    # a decision of +1 where the residue was made with 0 is one DAC step wrong
    vin = np.array([0.1])
    got = measure.reconstruction_error_lsb(vin, np.array([1]), np.array([0.19]), 1.9)
    assert got == pytest.approx(0.25 / measure.LSB_V)


def test_reconstruction_clips_residue():
    got = measure.reconstruction_error_lsb([0.3], [0], [0.57], 1.9)
    assert got == pytest.approx((0.3 - 0.5 / 1.9) / measure.LSB_V)
    with pytest.raises(measure.MeasureError):
        measure.reconstruction_error_lsb([0.3], [0], [0.57], 0.0)


def test_settling_worst_in_both_orders_and_sign():
    final = np.array([0.1, -0.2, 0.3])
    assert measure.settling_error_mv(final + [0.0, 2e-3, -0.5e-3], final) == pytest.approx(2.0)
    assert measure.settling_error_mv(final + [-0.5e-3, 0.0, 2e-3], final) == pytest.approx(2.0)
    assert measure.settling_error_mv(final - [0.0, 2e-3, 0.0], final) == pytest.approx(2.0)
    with pytest.raises(measure.MeasureError):
        measure.settling_error_mv([], [])


def test_worst_signed_both_orders():
    assert measure.worst_signed([0.2, -0.5]) == -0.5
    assert measure.worst_signed([-0.5, 0.2]) == -0.5
    assert measure.worst_signed([0.6, -0.5]) == 0.6


# tables and post scripts

def test_read_table_missing_empty_garbled(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.read_table(str(tmp_path / "none.txt"), ["vin"])
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(measure.MeasureError, match="no data"):
        measure.read_table(str(empty), ["vin"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("vin vin res\n1.0 1.0 x\n")
    with pytest.raises(measure.MeasureError, match="unreadable"):
        measure.read_table(str(garbled), ["vin", "res"])
    short = tmp_path / "short.txt"
    short.write_text("vin vin res\n1.0 1.0\n")
    with pytest.raises(measure.MeasureError, match="ragged"):
        measure.read_table(str(short), ["vin", "res"])
    nan = tmp_path / "nan.txt"
    nan.write_text("vin vin res\n1.0 1.0 nan\n")
    with pytest.raises(measure.MeasureError, match="finite"):
        measure.read_table(str(nan), ["vin", "res"])
    with pytest.raises(measure.MeasureError, match="missing columns"):
        measure.read_table(str(nan), ["vin", "gate_cm"])


def test_post_stage_case():
    figures = post_stage.stage_figures(os.path.join(CASES, "stage_ideal"))
    assert figures["gain_fit"] == pytest.approx(1.87, rel=1e-6)
    assert figures["error_lsb"] == pytest.approx(1.5, rel=1e-3)
    assert figures["settle_mv"] == pytest.approx(0.7, rel=1e-3)


def test_post_stage_without_usable_gain(tmp_path):
    # D = +1 residues that vanish and D = -1 residues of the wrong slope fit a negative gain
    vin = np.linspace(-0.49, 0.49, 40)
    code = np.where(vin > 0.125, 1, np.where(vin < -0.125, -1, 0))
    res = np.where(code == 0, 1.87 * vin, np.where(code == 1, 0.0, -2.0 * (vin + 0.25)))
    high, low = 1.8 * (code == 1), 1.8 * (code == -1)
    write_table(str(tmp_path / "stage.txt"), ["vin", "res_early", "res_final", "high", "low", "vdd"],
                zip(vin, res, res, high, low, np.full(40, 1.8)))
    figures = post_stage.stage_figures(str(tmp_path))
    assert figures["gain_fit"] <= 0
    assert figures["error_lsb"] == pytest.approx(0.24 / measure.LSB_V, rel=1e-2)


@pytest.mark.parametrize("cycles, count", [(3, 32), (1, 16)])
def test_post_hd_case(tmp_path, cycles, count):
    x, y = polynomial_sine(1.87, 0.004, -0.02, 0.2674, cycles=cycles, count=count)
    gate = np.full(count, 0.2e-3)
    gate[7] = -0.9e-3
    write_table(str(tmp_path / "hd.txt"), ["vin", "res", "gate_cm", "cycles"],
                zip(x, y, gate, np.full(count, float(cycles))))
    figures = post_hd.hd_figures(str(tmp_path))
    first, hd2, hd3, ratio = expected_harmonics(1.87, 0.004, -0.02, 0.2674)
    assert figures["hd3_dbc"] == pytest.approx(hd3, abs=1e-4)
    assert figures["hd2_dbc"] == pytest.approx(hd2, abs=1e-4)
    assert figures["a3"] < 0
    assert figures["gain"] == pytest.approx(first / 0.2674, rel=1e-6)
    assert figures["gate_cm_mv"] == pytest.approx(-0.9)


def test_post_hd_reads_its_cycle_count(tmp_path):
    x, y = polynomial_sine(1.87, 0.004, -0.02, 0.2674, cycles=15)
    gate = np.zeros(32)
    write_table(str(tmp_path / "hd.txt"), ["vin", "res", "gate_cm", "cycles"], zip(x, y, gate, np.full(32, 15.0)))
    figures = post_hd.hd_figures(str(tmp_path))
    first, hd2, hd3, _ = expected_harmonics(1.87, 0.004, -0.02, 0.2674)
    assert figures["hd3_dbc"] == pytest.approx(hd3, abs=1e-4)
    assert figures["hd2_dbc"] == pytest.approx(hd2, abs=1e-4)
    assert figures["a3"] < 0
    assert figures["gain"] == pytest.approx(first / 0.2674, rel=1e-6)
    assert figures["residue_vpp"] == pytest.approx(2 * first, rel=1e-6)


@pytest.mark.parametrize("cycles", [[15.5] * 32, [15.0] * 31 + [3.0], [0.0] * 32, [-15.0] * 32])
def test_post_hd_garbled_cycle_count_fails(tmp_path, cycles):
    x, y = polynomial_sine(1.87, 0.004, -0.02, 0.2674, cycles=15)
    write_table(str(tmp_path / "hd.txt"), ["vin", "res", "gate_cm", "cycles"], zip(x, y, np.zeros(32), cycles))
    with pytest.raises(measure.MeasureError):
        post_hd.hd_figures(str(tmp_path))


def test_post_hd_without_cycle_count_fails(tmp_path):
    x, y = polynomial_sine(1.87, 0.004, -0.02, 0.2674)
    write_table(str(tmp_path / "hd.txt"), ["vin", "res", "gate_cm"], zip(x, y, np.zeros(32)))
    with pytest.raises(measure.MeasureError, match="missing columns"):
        post_hd.hd_figures(str(tmp_path))


def test_post_offset_case(tmp_path):
    vin = [0.0, 0.0, 0.1, -0.1]
    res = [1.87 * (v + 2e-3) for v in vin]
    write_table(str(tmp_path / "offset.txt"), ["vin", "res"], zip(vin, res))
    figures = post_offset.offset_figures(str(tmp_path))
    assert figures["offset_mv"] == pytest.approx(2.0, rel=1e-6)
    assert figures["gain"] == pytest.approx(1.87, rel=1e-6)
    write_table(str(tmp_path / "offset.txt"), ["vin", "res"], zip([0.0, 0.0], [0.1, 0.1]))
    with pytest.raises(measure.MeasureError):
        post_offset.offset_figures(str(tmp_path))


def test_post_script_fails_without_figures(tmp_path):
    script = os.path.join(ROOT, "python", "post_stage.py")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    (tmp_path / "stage.txt").write_text("vin vin res_early\n0.1 0.1 oops\n")
    result = subprocess.run([sys.executable, script], env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "measurement failed" in result.stderr
    env.pop("SIGNOFF_DIR")
    result = subprocess.run([sys.executable, script], env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


# SNDR, quantiser, backend, transitions, spread

def test_sndr_known_spur_and_factor_two():
    count, cycles = 1024, 13
    signal = tone(cycles, 0.5, count)
    assert measure.sndr_db(signal + tone(100, 0.5e-3, count), cycles) == pytest.approx(60.0, abs=1e-9)
    assert measure.sndr_db(signal + tone(100, 1e-3, count), cycles) == pytest.approx(20 * math.log10(500), abs=1e-9)
    # DC is left out
    assert measure.sndr_db(signal + 0.3 + tone(100, 0.5e-3, count), cycles) == pytest.approx(60.0, abs=1e-9)


def test_sndr_white_noise_known_sigma():
    count, cycles = 4096, 401
    noise = np.random.default_rng(7).normal(0, 1e-3, count)
    expected = 10 * math.log10(0.5 ** 2 / 2 / np.var(noise))
    assert measure.sndr_db(tone(cycles, 0.5, count) + noise, cycles) == pytest.approx(expected, abs=0.05)


def test_sndr_rejects_bad_records():
    signal = tone(13, 0.5, 1024)
    with pytest.raises(measure.MeasureError):
        measure.sndr_db(signal, 16)
    with pytest.raises(measure.MeasureError):
        measure.sndr_db(signal, 600)
    with pytest.raises(measure.MeasureError):
        measure.sndr_db(signal[:8], 3)
    with pytest.raises(measure.MeasureError):
        measure.sndr_db(signal, 13)
    garbled = signal.copy()
    garbled[5] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.sndr_db(garbled + tone(100, 1e-3, 1024), 13)


def test_quantise_levels_and_clipping():
    step = 1.0 / 512
    got = measure.quantise([0.0, 0.4 * step, -0.4 * step, 1.6 * step, 0.7, -0.7], 9, 1.0)
    assert list(got) == pytest.approx([0.5 * step, 0.5 * step, -0.5 * step, 1.5 * step, 0.5 - step / 2, -0.5 + step / 2])
    with pytest.raises(measure.MeasureError):
        measure.quantise([0.1], 0, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.quantise([np.nan], 9, 1.0)


def test_quantised_sine_sndr_is_ideal():
    # a full-scale sine through an ideal N-bit quantiser reads 6.02 N + 1.76 dB
    count, cycles = 4096, 401
    got = measure.sndr_db(measure.quantise(tone(cycles, 0.4999, count), 9, 1.0), cycles)
    assert got == pytest.approx(6.02 * 9 + 1.76, abs=0.5)
    got = measure.sndr_db(measure.quantise(tone(cycles, 0.4999, count), 8, 1.0), cycles)
    assert got == pytest.approx(6.02 * 8 + 1.76, abs=0.5)


def test_ideal_backend_rebuilds_input():
    vin = np.array([-0.45, -0.2, 0.0, 0.1, 0.3, 0.49])
    code = np.where(vin > 0.125, 1, np.where(vin < -0.125, -1, 0))
    residue = 1.9 * (vin - 0.25 * code)
    rebuilt = measure.ideal_backend(code, residue, 1.9)
    assert np.max(np.abs(rebuilt - vin)) <= 0.5 / 512 / 1.9 + 1e-15
    # a DAC step 10% off shows as 25 mV at each D = +-1 point
    wrong = measure.ideal_backend(code, 1.9 * (vin - 0.275 * code), 1.9)
    assert np.max(np.abs(wrong - vin)) == pytest.approx(0.025, abs=0.5 / 512 / 1.9)
    with pytest.raises(measure.MeasureError):
        measure.ideal_backend(code, residue, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.ideal_backend(2 * code, residue, 1.9)
    with pytest.raises(measure.MeasureError):
        measure.ideal_backend(code[:3], residue, 1.9)


def test_transition_clean_step_and_chatter():
    vin = 0.117 + 0.001 * np.arange(17)
    assert measure.transition_v(vin, vin > 0.1284) == pytest.approx(0.1285)
    assert measure.transition_v(vin, vin > 0.1216) == pytest.approx(0.1215)
    # one reading either side of the step moves the estimate by nothing
    chatter = vin > 0.1254
    chatter[7], chatter[9] = True, False
    assert measure.transition_v(vin, chatter) == pytest.approx(0.1255)


def test_transition_rejects_missing_step_and_bad_order():
    vin = 0.117 + 0.001 * np.arange(17)
    with pytest.raises(measure.MeasureError):
        measure.transition_v(vin, vin > 0.2)
    with pytest.raises(measure.MeasureError):
        measure.transition_v(vin, vin > 0.0)
    with pytest.raises(measure.MeasureError):
        measure.transition_v(vin[::-1], vin[::-1] > 0.125)
    with pytest.raises(measure.MeasureError):
        measure.transition_v(vin, (vin > 0.125)[:5])


def test_spread_known_sigma_and_factor_two():
    record = np.random.default_rng(3).normal(0.01, 2e-4, 4096)
    assert measure.spread_error_pct(record, 2e-4) < 3
    assert measure.spread_error_pct(record, 1e-4) == pytest.approx(100, abs=3)
    assert measure.spread_error_pct(record, 4e-4) == pytest.approx(50, abs=2)
    assert measure.spread_error_pct(np.zeros(4096) + 0.01, 2e-4) == pytest.approx(100)
    with pytest.raises(measure.MeasureError):
        measure.spread_error_pct(record[:10], 2e-4)
    with pytest.raises(measure.MeasureError):
        measure.spread_error_pct(record, 0.0)
