# Bias code step figures

import os

import numpy as np

import measure

TOLERANCE = 1e-3
WINDOW = 8
MIN_INPUT_V = 1e-3


def step_index(code):
    """Index of the first conversion at the new code; the code must change exactly once."""
    code = np.rint(np.asarray(code, dtype=float)).astype(int)
    changes = np.flatnonzero(np.diff(code) != 0)
    if len(changes) != 1:
        raise measure.MeasureError(f"the code changes {len(changes)} times, not once")
    return int(changes[0]) + 1


def line_fit(vin, residue):
    """Least-squares gain and offset of the residue against the input."""
    vin = np.asarray(vin, dtype=float)
    residue = np.asarray(residue, dtype=float)
    if len(vin) != len(residue) or len(vin) < 2:
        raise measure.MeasureError("a line fit needs at least two conversions")
    if np.ptp(vin) < MIN_INPUT_V:
        raise measure.MeasureError("a line fit needs inputs at two levels")
    gain, offset = np.polyfit(vin, residue, 1)
    return float(gain), float(offset)


def conversion_gains(vin, residue, offset):
    """Gain of each conversion, the residue less its offset over the input."""
    vin = np.asarray(vin, dtype=float)
    residue = np.asarray(residue, dtype=float)
    if len(vin) != len(residue) or len(vin) == 0:
        raise measure.MeasureError("per-conversion gains need equal, non-empty lists")
    if np.any(np.abs(vin) < MIN_INPUT_V):
        raise measure.MeasureError("an input is too close to zero for a gain")
    return (residue - offset) / vin


def settle_conversions(gains, tolerance=TOLERANCE, window=WINDOW):
    """Conversions from the first one after the step until the gain stays within tolerance
    of its final value, the mean of the last window. A record that still moves in its last
    window reads its full length."""
    gains = np.asarray(gains, dtype=float)
    if len(gains) < window:
        raise measure.MeasureError(f"{len(gains)} conversions after the step, fewer than {window}")
    final = float(np.mean(gains[-window:]))
    if final == 0:
        raise measure.MeasureError("the final gain is zero")
    outside = np.abs(gains - final) > tolerance * abs(final)
    if np.any(outside[-window:]):
        return len(gains)
    if not np.any(outside):
        return 0
    return int(np.flatnonzero(outside)[-1]) + 1


def code_step_figures(folder):
    table = measure.read_table(os.path.join(folder, "code_step.txt"),
                               ["vin", "res", "code", "high", "low", "vdd"])

    # check that every decision was zero
    decided = np.flatnonzero(measure.decisions(table["high"], table["low"], table["vdd"][0]))
    if len(decided):
        raise measure.MeasureError(f"conversion {decided[0]} decided; the input must stay inside the thresholds")

    # fit each settled end, then read every conversion after the step
    step = step_index(table["code"])
    if step < WINDOW:
        raise measure.MeasureError(f"only {step} conversions before the step, fewer than {WINDOW}")
    vin, residue = table["vin"], table["res"]
    gain_before, _ = line_fit(vin[step - WINDOW:step], residue[step - WINDOW:step])
    gain_after, offset_after = line_fit(vin[-WINDOW:], residue[-WINDOW:])
    gains = conversion_gains(vin[step:], residue[step:], offset_after)

    return {
        "settle_conversions": settle_conversions(gains),
        "gain_before": gain_before,
        "gain_after": gain_after,
        "gain_excursion_pct": 100 * measure.worst_signed(gains / gain_after - 1),
        "code_before": int(round(table["code"][step - 1])),
        "code_after": int(round(table["code"][step])),
    }


if __name__ == "__main__":
    measure.main(code_step_figures)
