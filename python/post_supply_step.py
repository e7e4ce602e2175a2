# Supply step figures

import os

import numpy as np

import measure

COLUMNS = ["vin", "res", "high", "low", "supply", "region", "window"]
SETTLE, REFERENCE, STEPPED, RETURNED = 0, 1, 2, 3
SUPPLY_STEP_V = 10e-3
SUPPLY_TOLERANCE = 0.1
NAMES = {-1: "minus", 0: "zero", 1: "plus"}


def windows(table):
    """Region and window index of each conversion, as integers."""
    region = np.asarray(table["region"], dtype=float)
    window = np.asarray(table["window"], dtype=float)
    if np.any(region != np.rint(region)) or np.any(window != np.rint(window)):
        raise measure.MeasureError("a region or window index is not a whole number")
    window = np.rint(window).astype(int)
    if np.any((window < SETTLE) | (window > RETURNED)):
        raise measure.MeasureError("a window index is outside 0 to 3")
    return np.rint(region).astype(int), window


def region_decision(code, members):
    """The one decision of a region; every conversion in it must agree."""
    decided = set(int(value) for value in code[members])
    if len(decided) != 1:
        raise measure.MeasureError(f"decisions {sorted(decided)} within one region")
    return decided.pop()


def supply_step_v(supply, window):
    """VDD in the stepped window less VDD in the windows either side."""
    around = (window == REFERENCE) | (window == RETURNED)
    return float(np.mean(supply[window == STEPPED]) - np.mean(supply[around]))


def supply_step_figures(folder):
    table = measure.read_table(os.path.join(folder, "supply_step.txt"), COLUMNS)
    region, window = windows(table)
    supply = table["supply"]
    code = measure.decisions(table["high"], table["low"], float(np.mean(supply)))

    # find the three regions and check each one's windows
    regions = sorted(set(region))
    if len(regions) != 3:
        raise measure.MeasureError(f"{len(regions)} regions, not 3")
    decision_of = {}
    for index in regions:
        members = region == index
        for needed in (REFERENCE, STEPPED, RETURNED):
            if not np.any(members & (window == needed)):
                raise measure.MeasureError(f"region {index} has no conversion in window {needed}")
        if np.count_nonzero(members & (window == REFERENCE)) < 2:
            raise measure.MeasureError(f"region {index} has fewer than two reference conversions")
        decision_of[index] = region_decision(code, members)
        step = supply_step_v(supply[members], window[members])
        if abs(step - SUPPLY_STEP_V) > SUPPLY_TOLERANCE * SUPPLY_STEP_V:
            raise measure.MeasureError(f"VDD stepped by {step * 1e3:.3f} mV in region {index}, "
                                       f"not {SUPPLY_STEP_V * 1e3:.0f} mV")
    if sorted(decision_of.values()) != [-1, 0, 1]:
        raise measure.MeasureError(f"region decisions {sorted(decision_of.values())}, not -1, 0 and +1")

    # gain from the reference conversions of all three regions
    reference = window == REFERENCE
    gain = measure.stage_gain(table["vin"][reference], code[reference], table["res"][reference])
    if gain <= 0:
        raise measure.MeasureError(f"stage gain {gain:.4g} is not positive")

    # change of each stepped or returned conversion from its region's reference mean
    figures = {}
    worst = 0.0
    for index in regions:
        members = region == index
        residue = table["res"][members]
        base = float(np.mean(residue[window[members] == REFERENCE]))
        after = residue[window[members] >= STEPPED]
        change_lsb = np.abs(after - base) / gain / measure.LSB_V
        spread_lsb = np.ptp(residue[window[members] == REFERENCE]) / gain / measure.LSB_V
        name = NAMES[decision_of[index]]
        figures[f"step_lsb_{name}"] = float(np.max(change_lsb))
        figures[f"reference_spread_lsb_{name}"] = float(spread_lsb)
        worst = max(worst, float(np.max(change_lsb)))
    figures["step_lsb"] = worst
    figures["gain"] = gain
    figures["supply_step_mv"] = 1e3 * supply_step_v(supply, window)
    return figures


if __name__ == "__main__":
    measure.main(supply_step_figures)
