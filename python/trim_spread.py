# Bias code search on one mismatch sample

import os
import re
import sys

import deck
import hd_runs
import measure
import records
import trim
import write_codes

MISMATCH = re.compile(r"^\s*\.param\s+MC_MM_SWITCH\s*=\s*1\b", re.IGNORECASE | re.MULTILINE)


def null_code(tried):
    """Fractional code where the cubic term crosses zero, interpolated between the
    neighbouring codes on either side of the sign change."""
    codes = sorted(tried)
    for left, right in zip(codes, codes[1:]):
        a3_left, a3_right = tried[left]["a3"], tried[right]["a3"]
        if right - left == 1 and (a3_left > 0) != (a3_right > 0):
            return left + a3_left / (a3_left - a3_right)
    raise measure.MeasureError(f"no sign change of the cubic term between neighbouring codes in {codes}")


def search_near(many, center, half=4):
    """The trim search started from a bracket of +-half codes around center, so that a
    sample whose null sits near the stored code costs five or six runs. Falls back to the
    whole code range when the null is outside the bracket."""
    tried = {}

    def cached(codes):
        missing = [code for code in codes if code not in tried]
        for code, figures in zip(missing, many(missing) if missing else []):
            tried[code] = figures
        return [tried[code] for code in codes]

    # bracket the stored code
    low = max(trim.CODES[0], center - half)
    high = min(trim.CODES[-1], center + half)
    cached(sorted({low, center, high}))

    # aim at the interpolated zero, else search the half that holds it, else everything
    points = sorted(tried)
    bracket = None
    for left, right in zip(points, points[1:]):
        if (tried[left]["a3"] > 0) != (tried[right]["a3"] > 0):
            bracket = (left, right)
            break
    if bracket:
        left, right = bracket
        a3_left, a3_right = tried[left]["a3"], tried[right]["a3"]
        guess = left + (right - left) * a3_left / (a3_left - a3_right)
        below = min(max(int(guess), left), right - 1)
        cached(sorted({below, below + 1}))
        if (tried[below]["a3"] > 0) != (tried[below + 1]["a3"] > 0):
            bracket = (below, below + 1)
        elif (tried[left]["a3"] > 0) != (tried[below]["a3"] > 0):
            bracket = (left, below)
        else:
            bracket = (below + 1, right)
        best, _ = trim.search(None, bracket[0], bracket[1], many=cached)
    else:
        best, _ = trim.search(None, many=cached)
    return best, tried


def main():
    header, netlist, folder = deck.signoff_inputs()
    corner, temp, seed = records.run_label()
    center = write_codes.stored_code(corner, os.path.join(deck.ROOT, "trim", "codes.spice"))
    with open(header) as handle:
        sample = "mismatch" if MISMATCH.search(handle.read()) else "nominal"
    print(f"trim_spread: {corner} at {temp} C, {sample} seed {seed}, from code {center}", file=sys.stderr)

    best, tried = search_near(lambda codes: hd_runs.hd_many([(code, 0.9) for code in codes],
                                                            header, netlist, folder), center)
    null = null_code(tried)

    # keep the record where make trim-spread collects it
    target = os.path.join(deck.ROOT, "build", "trim_spread")
    os.makedirs(target, exist_ok=True)
    name = f"{corner}_t{float(temp or 'nan'):g}_{sample}_seed{seed}.txt"
    with open(os.path.join(target, name), "w") as handle:
        handle.write(f"corner {corner} temp {temp} sample {sample} seed {seed} "
                     f"amplifier {records.amplifier_source(netlist)} stored {center} best {best} null {null:.3f}\n")
        for code in sorted(tried):
            figures = tried[code]
            handle.write(f"code {code} a3 {figures['a3']:+.4e} hd3_dbc {figures['hd3_dbc']:.2f} "
                         f"hd2_dbc {figures['hd2_dbc']:.2f} gain {figures['gain']:.4f}\n")
    measure.report({"null_code": null, "trim_code": best, "trim_hd3_dbc": tried[best]["hd3_dbc"],
                    "stored_code_hd3_dbc": tried[center]["hd3_dbc"], "trim_runs": len(tried)})


if __name__ == "__main__":
    measure.command(main, "trim_spread")
