# Model bench tests

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

import deck  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402

KNOWN = {"G": 1.87, "a2": 0.012, "a3": -0.045, "v_os": 2.5e-3}
ICARUS = shutil.which("iverilog") is not None and shutil.which("vvp") is not None


def sine_points(amplitude=0.26, count=16):
    return amplitude * np.sin(2 * np.pi * (np.arange(count) + 0.25) / count)


# polynomial fit

def test_polynomial_fit_recovers_known_terms():
    x = sine_points()
    fit = model.polynomial_fit(x, model.residue(x, KNOWN))
    for name, value in KNOWN.items():
        assert fit[name] == pytest.approx(value, rel=1e-9, abs=1e-12)


def test_polynomial_fit_sign_and_factor_two():
    x = sine_points()
    flipped = dict(KNOWN, a3=-KNOWN["a3"], a2=-KNOWN["a2"])
    fit = model.polynomial_fit(x, model.residue(x, flipped))
    assert fit["a3"] > 0 and fit["a2"] < 0
    doubled = model.polynomial_fit(x, 2 * (model.residue(x, KNOWN) - KNOWN["v_os"]))
    assert doubled["G"] == pytest.approx(2 * KNOWN["G"], rel=1e-9)
    assert doubled["a3"] == pytest.approx(KNOWN["a3"], rel=1e-9)


def test_polynomial_fit_ignores_a_quadrature_error():
    # an input seen a little late on a whole cycle leaves the fitted terms in place
    phase = 2 * np.pi * (np.arange(16) + 0.25) / 16
    sampled = 0.26 * np.sin(phase - 0.03)
    fit = model.polynomial_fit(0.26 * np.sin(phase), model.residue(sampled, KNOWN))
    assert fit["G"] == pytest.approx(KNOWN["G"], rel=2e-3)
    assert fit["a3"] == pytest.approx(KNOWN["a3"], rel=3e-2)


def test_polynomial_fit_rejects_bad_records():
    x = sine_points()
    res = model.residue(x, KNOWN)
    with pytest.raises(model.ModelError):
        model.polynomial_fit(x[:5], res[:5])
    with pytest.raises(model.ModelError):
        model.polynomial_fit(x, res[:-1])
    with pytest.raises(model.ModelError):
        model.polynomial_fit(np.full(16, 0.1), res)
    garbled = res.copy()
    garbled[3] = np.nan
    with pytest.raises(model.ModelError):
        model.polynomial_fit(x, garbled)
    with pytest.raises(model.ModelError):
        model.polynomial_fit(x, -res)


# DAC step and thresholds

def test_invert_and_dac_step_known_value():
    x = np.linspace(-0.25, 0.25, 11)
    assert model.invert(model.residue(x, KNOWN), KNOWN) == pytest.approx(x, abs=1e-12)
    vin = np.array([0.2, 0.3, 0.4, -0.2, -0.3, -0.4])
    code = np.sign(vin).astype(int)
    for v_dac in (0.25, 0.2813):
        res = model.residue(vin - code * v_dac, KNOWN)
        assert model.dac_step(vin, code, res, KNOWN) == pytest.approx(v_dac, rel=1e-9)


def test_dac_step_needs_both_decisions():
    vin = np.array([0.2, 0.3, 0.4])
    res = model.residue(vin - 0.25, KNOWN)
    with pytest.raises(model.ModelError):
        model.dac_step(vin, np.ones(3, dtype=int), res, KNOWN)
    with pytest.raises(model.ModelError):
        model.dac_step(vin, np.array([1, -1]), res, KNOWN)


def test_worst_errors_keep_sign():
    runs = [{"error_hi_mv": 2.0, "error_lo_mv": -1.0}, {"error_hi_mv": -6.5, "error_lo_mv": 3.0},
            {"error_hi_mv": 4.0, "error_lo_mv": -0.5}]
    assert model.worst_errors(runs) == (-6.5, 3.0)
    with pytest.raises(model.ModelError):
        model.worst_errors([])


def test_gain_error_and_averaging():
    assert model.gain_error_pct(1.9, 1.88) == pytest.approx(100 * (1.9 / 1.88 - 1))
    assert model.gain_error_pct(1.86, 1.88) == pytest.approx(100 * (1 - 1.86 / 1.88))
    with pytest.raises(model.ModelError):
        model.gain_error_pct(0.0, 1.88)
    period = np.arange(8.0)
    noisy = np.tile(period, 4) + np.repeat([1.0, -1.0, -1.0, 1.0], 8)
    assert model.averaged_period(noisy, 8) == pytest.approx(period)
    with pytest.raises(model.ModelError):
        model.averaged_period(noisy[:-1], 8)


# deck text

def test_printed_value():
    text = "beta_value = 6.9e-01\nnoise_uvrms = 1.431e+02\n"
    assert model.printed(text, "noise_uvrms") == pytest.approx(143.1)
    with pytest.raises(model.ModelError):
        model.printed(text, "power_mw")
    with pytest.raises(model.ModelError):
        model.printed(text + "noise_uvrms = 1.5e+02\n", "noise_uvrms")
    with pytest.raises(model.ModelError):
        model.printed("noise_uvrms = nan\n", "noise_uvrms")


def test_mismatch_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.include models.spice\n.option seed=1 reltol=1e-4\n")
    path = model.mismatch_header(str(header), 7, str(tmp_path / "seed7"))
    text = open(path).read()
    assert ".param MC_MM_SWITCH=1\n" in text
    assert ".option seed=7 reltol=1e-4\n" in text
    header.write_text("* tt\n.option seed=1\n")
    with pytest.raises(deck.DeckError):
        model.mismatch_header(str(header), 7, str(tmp_path / "again"))


def test_level_pwl_times():
    lines = model.level_pwl([0.2, -0.3, 0.118])
    assert lines[1] == "+ 0 {vcm+(0.2)/2}"
    assert lines[2] == "+ 230n {vcm+(0.2)/2} 232n {vcm+(-0.3)/2}"
    assert lines[3] == "+ 280n {vcm+(-0.3)/2} 282n {vcm+(0.118)/2}"


def test_transition_levels_cover_both_thresholds():
    levels = model.transition_levels()
    half = len(levels) // 2
    assert min(levels[:half]) < 0.125 < max(levels[:half])
    assert min(levels[half:]) < -0.125 < max(levels[half:])
    assert np.all(np.diff(levels[:half]) > 0) and np.all(np.diff(levels[half:]) > 0)


# the model in Icarus

@pytest.mark.skipif(not ICARUS, reason="Icarus Verilog is not installed")
def test_model_matches_equations(tmp_path):
    params = {"sigma_n": 0.0, "e_hi": 0.004, "e_lo": -0.003, "V_DAC": 0.26, **KNOWN, "seed": 1}
    inputs = np.array([0.0, 0.1, 0.128, 0.13, 0.45, -0.127, -0.129, -0.45])
    code, res = model.run_model(params, inputs, str(tmp_path))
    expected_code = np.where(inputs > 0.129, 1, np.where(inputs < -0.128, -1, 0))
    assert list(code) == list(expected_code)
    assert res == pytest.approx(model.residue(inputs - 0.26 * expected_code, KNOWN), abs=1e-12)


@pytest.mark.skipif(not ICARUS, reason="Icarus Verilog is not installed")
def test_model_noise_has_its_sigma(tmp_path):
    params = {"sigma_n": 1.5e-4, "G": 1.9, "seed": 3}
    _, res = model.run_model(params, np.zeros(4000), str(tmp_path / "a"))
    assert measure.spread_error_pct(res, 1.9 * 1.5e-4) < 5
    _, again = model.run_model(params, np.zeros(4000), str(tmp_path / "b"))
    assert list(again) == list(res)
    _, other = model.run_model(dict(params, seed=4), np.zeros(4000), str(tmp_path / "c"))
    assert np.count_nonzero(other != res) > 3900


def test_model_without_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(model.ModelError, match="not on PATH"):
        model.run_model({"G": 1.9}, [0.1], str(tmp_path / "run"))


@pytest.mark.skipif(not ICARUS, reason="Icarus Verilog is not installed")
def test_model_rejects_bad_inputs_and_parameters(tmp_path):
    with pytest.raises(model.ModelError):
        model.run_model({"G": 1.9}, [], str(tmp_path / "empty"))
    with pytest.raises(model.ModelError):
        model.run_model({"G": 1.9}, [0.1, np.inf], str(tmp_path / "inf"))
    with pytest.raises(model.ModelError):
        model.run_model({"gain": 1.9}, [0.1], str(tmp_path / "name"))


def test_command_fails_outside_signoff():
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    script = os.path.join(ROOT, "python", "model.py")
    result = subprocess.run([sys.executable, script], env=env, capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "not run by signoff" in result.stderr
