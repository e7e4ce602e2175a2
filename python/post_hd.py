# Residue spectrum figures

import os

import numpy as np

import measure


def cycles_of(column):
    """The sine's cycle count, written by the deck in every row."""
    values = np.asarray(column, dtype=float)
    count = int(round(values[0]))
    if count < 1 or np.any(np.abs(values - count) > 1e-6):
        raise measure.MeasureError(f"cycle count {values[0]} is not one positive integer in every row")
    return count


def hd_figures(folder):
    table = measure.read_table(os.path.join(folder, "hd.txt"), ["vin", "res", "gate_cm", "cycles"])
    cycles = cycles_of(table["cycles"])
    amplitude_in, _, _, _ = measure.harmonics(table["vin"], cycles)
    amplitude_out, hd2, hd3, signed_third = measure.harmonics(table["res"], cycles)
    return {
        "hd3_dbc": hd3,
        "hd2_dbc": hd2,
        "a3": signed_third,
        "gain": amplitude_out / amplitude_in,
        "residue_vpp": 2 * amplitude_out,
        "gate_cm_mv": 1e3 * measure.worst_signed(table["gate_cm"]),
    }


if __name__ == "__main__":
    measure.main(hd_figures)
