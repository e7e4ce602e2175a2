# Input-referred offset

import os

import measure


def offset_figures(folder):
    table = measure.read_table(os.path.join(folder, "offset.txt"), ["vin", "res"])
    vin, residue = table["vin"], table["res"]
    zero = abs(vin) < 1e-3
    if not zero.any() or zero.all():
        raise measure.MeasureError("offset needs conversions at zero input and at a non-zero input")
    offset_out = float(residue[zero].mean())
    gain = measure.gain_fit(vin[~zero], residue[~zero] - offset_out)
    return {"offset_mv": 1e3 * offset_out / gain, "gain": gain}


if __name__ == "__main__":
    measure.main(offset_figures)
