# Stage ramp figures

import os

import numpy as np

import measure


def stage_figures(folder):
    table = measure.read_table(os.path.join(folder, "stage.txt"),
                               ["vin", "res_early", "res_final", "high", "low", "vdd"])
    code = measure.decisions(table["high"], table["low"], table["vdd"][0])
    gain = measure.stage_gain(table["vin"], code, table["res_final"])

    # A stage whose fitted gain is not positive gives the backend no residue to use, so
    # the input is rebuilt from D x 250 mV alone.
    if gain > 0:
        error = measure.reconstruction_error_lsb(table["vin"], code, table["res_final"], gain)
    else:
        error = float(np.max(np.abs(table["vin"] - measure.DAC_STEP_V * code))) / measure.LSB_V
    return {
        "gain_fit": gain,
        "error_lsb": error,
        "settle_mv": measure.settling_error_mv(table["res_early"], table["res_final"]),
    }


if __name__ == "__main__":
    measure.main(stage_figures)
