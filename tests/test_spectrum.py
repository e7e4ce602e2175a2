# Model spectrum tests

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

import measure  # noqa: E402
import spectrum  # noqa: E402

PRINTED = """model: SNDR on a near-full-scale sine
code = 35
g_fit = 1.8945
a2 = -0.000155
a3 = 0.00315
v_os_mv = 0.087
v_dac_v = 0.25023
e_hi_mv = 4.75
e_lo_mv = -4.25
sigma_n_uv = 157.45
"""


def write_log(folder, text):
    path = os.path.join(folder, "command.log")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def test_read_params_scales(tmp_path):
    params = spectrum.read_params(write_log(tmp_path, PRINTED))
    assert params["G"] == pytest.approx(1.8945)
    assert params["sigma_n"] == pytest.approx(157.45e-6)
    assert params["e_hi"] == pytest.approx(4.75e-3)
    assert params["e_lo"] == pytest.approx(-4.25e-3)
    assert params["v_os"] == pytest.approx(0.087e-3)
    assert params["V_DAC"] == pytest.approx(0.25023)


@pytest.mark.parametrize("text", [PRINTED.replace("g_fit = 1.8945\n", ""),
                                  PRINTED.replace("a3 = 0.00315", "a3 = nokit"),
                                  PRINTED + "g_fit = 1.9\n"])
def test_read_params_garbled(tmp_path, text):
    with pytest.raises(measure.MeasureError):
        spectrum.read_params(write_log(tmp_path, text))


def test_read_params_missing(tmp_path):
    with pytest.raises(measure.MeasureError):
        spectrum.read_params(os.path.join(tmp_path, "command.log"))


def test_spectrum_db_tone_and_harmonic():
    """A -40 dB third harmonic reads -40 dB below the carrier, not -20 or -80."""
    count, cycles = 1024, 31
    phase = 2 * np.pi * cycles * np.arange(count) / count
    power = spectrum.spectrum_db(np.sin(phase) + 0.01 * np.sin(3 * phase))
    assert power[cycles] == pytest.approx(0, abs=1e-9)
    assert power[3 * cycles] == pytest.approx(-40, abs=0.01)
