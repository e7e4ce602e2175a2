# Residue spectrum figures

import os

import measure

CYCLES = 3


def hd_figures(folder):
    table = measure.read_table(os.path.join(folder, "hd.txt"), ["vin", "res", "gate_cm"])
    amplitude_in, _, _, _ = measure.harmonics(table["vin"], CYCLES)
    amplitude_out, hd2, hd3, signed_third = measure.harmonics(table["res"], CYCLES)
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
