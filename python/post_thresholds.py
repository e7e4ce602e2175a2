# Comparator threshold figures

import os

import numpy as np

import measure

THRESHOLD_MV = 125.0


def transition_mv(vin, below, label):
    """Input midway between the last staircase level that read below the threshold and
    the first that read above it, in mV."""
    if len(vin) < 2:
        raise measure.MeasureError(f"{label}: fewer than two staircase levels in its window")
    if np.any(np.diff(vin) <= 0):
        raise measure.MeasureError(f"{label}: the staircase does not rise through its window")
    changes = np.flatnonzero(below[1:] != below[:-1])
    if len(changes) == 0:
        raise measure.MeasureError(f"{label}: no transition inside its window")
    if len(changes) > 1:
        raise measure.MeasureError(f"{label}: {len(changes)} transitions in its window, so it chatters")
    index = int(changes[0]) + 1
    if below[index]:
        raise measure.MeasureError(f"{label}: reads above the threshold below it")
    return 1e3 * (vin[index - 1] + vin[index]) / 2


def threshold_figures(folder):
    table = measure.read_table(os.path.join(folder, "thresholds.txt"),
                               ["vin", "high", "low", "staircase", "vdd"])
    code = measure.decisions(table["high"], table["low"], table["vdd"][0])

    # keep the staircase, and split its windows by the input's sign
    staircase = table["staircase"] > 0.5
    vin = table["vin"][staircase]
    high, low = code[staircase] == 1, code[staircase] == -1
    upper, lower = vin > 0, vin < 0
    if np.any(low[upper]):
        raise measure.MeasureError("LOW is set in the window of the upper threshold")
    if np.any(high[lower]):
        raise measure.MeasureError("HIGH is set in the window of the lower threshold")

    # HIGH reads below its threshold while clear, LOW while set
    threshold_high = transition_mv(vin[upper], ~high[upper], "HIGH")
    threshold_low = transition_mv(vin[lower], low[lower], "LOW")
    error_high = threshold_high - THRESHOLD_MV
    error_low = threshold_low + THRESHOLD_MV
    return {
        "threshold_hi_mv": threshold_high,
        "threshold_lo_mv": threshold_low,
        "error_hi_mv": error_high,
        "error_lo_mv": error_low,
        "error_worst_mv": max(abs(error_high), abs(error_low)),
    }


if __name__ == "__main__":
    measure.main(threshold_figures)
