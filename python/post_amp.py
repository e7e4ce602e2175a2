# Amplifier settling figures

import os

import measure


def amp_figures(folder):
    table = measure.read_table(os.path.join(folder, "amp.txt"), ["res_early", "res_final"])
    return {
        "settle_mv": measure.settling_error_mv(table["res_early"], table["res_final"]),
        "residue_peak_mv": 1e3 * measure.worst_signed(table["res_final"]),
    }


if __name__ == "__main__":
    measure.main(amp_figures)
