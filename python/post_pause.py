# Clock pause figures

import os

import numpy as np

import measure

COLUMNS = ["vin", "res", "high", "low", "pause", "vdd"]


def pause_figures(folder):
    table = measure.read_table(os.path.join(folder, "pause.txt"), COLUMNS)
    code = measure.decisions(table["high"], table["low"], table["vdd"][0])
    gain = measure.stage_gain(table["vin"], code, table["res"])
    if gain <= 0:
        raise measure.MeasureError(f"gain {gain} is not positive")

    # input error of each conversion after the backend's gain correction
    error = table["vin"] - (measure.DAC_STEP_V * code + table["res"] / gain)

    # compare the first conversion after each pause with the last one before it
    pause = table["pause"]
    firsts = np.flatnonzero(pause > 0)
    if len(firsts) == 0:
        raise measure.MeasureError("the record has no pause")
    if firsts[0] < 2:
        raise measure.MeasureError("a pause comes before two conversions have run")
    step = np.abs(error[firsts] - error[firsts - 1]) / measure.LSB_V
    drift = np.abs(error[firsts - 1] - error[firsts - 2]) / measure.LSB_V

    lengths = np.unique(pause[firsts])
    if len(lengths) != 2:
        raise measure.MeasureError(f"expected two pause lengths, found {len(lengths)}")
    short, long = lengths
    return {
        "error_lsb": float(np.max(step)),
        "error_short_lsb": float(np.max(step[pause[firsts] == short])),
        "error_long_lsb": float(np.max(step[pause[firsts] == long])),
        "drift_before_lsb": float(np.max(drift)),
        "gain": gain,
    }


if __name__ == "__main__":
    measure.main(pause_figures)
