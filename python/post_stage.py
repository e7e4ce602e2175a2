# Stage ramp figures

import os

import measure


def stage_figures(folder):
    table = measure.read_table(os.path.join(folder, "stage.txt"),
                               ["vin", "res_early", "res_final", "high", "low", "vdd"])
    code = measure.decisions(table["high"], table["low"], table["vdd"][0])
    gain = measure.stage_gain(table["vin"], code, table["res_final"])
    return {
        "gain_fit": gain,
        "error_lsb": measure.reconstruction_error_lsb(table["vin"], code, table["res_final"], gain),
        "settle_mv": measure.settling_error_mv(table["res_early"], table["res_final"]),
    }


if __name__ == "__main__":
    measure.main(stage_figures)
