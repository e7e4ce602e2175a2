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


def sign_change(tried):
    """The first pair of neighbouring tried codes whose cubic terms differ in sign, else None."""
    codes = sorted(tried)
    for left, right in zip(codes, codes[1:]):
        if (tried[left]["a3"] > 0) != (tried[right]["a3"] > 0):
            return left, right
    return None


def secant_guess(tried):
    """Fractional code where the cubic term reaches zero on the line through two tried codes:
    the ends of the sign change when there is one, else the two codes nearest to zero."""
    bracket = sign_change(tried)
    if bracket:
        left, right = bracket
    else:
        left, right = sorted(sorted(tried, key=lambda code: abs(tried[code]["a3"]))[:2])
    a3_left, a3_right = tried[left]["a3"], tried[right]["a3"]
    if a3_left == a3_right:
        raise measure.MeasureError(f"equal cubic terms at codes {left} and {right}: no slope to follow")
    return left + (right - left) * a3_left / (a3_left - a3_right)


def search_near(many, center, half=3, rounds=6):
    """The trim search on one part: two codes +-half around center, then the two neighbouring
    codes around the secant's zero, until a sign change between neighbouring codes is found.
    A null near the stored code costs three or four runs in two rounds, one several codes
    away a round or two more. The codes of each round run side by side."""
    tried = {}

    def cached(codes):
        missing = [code for code in codes if code not in tried]
        for code, figures in zip(missing, many(missing) if missing else []):
            tried[code] = figures
        return [tried[code] for code in codes]

    first, last = trim.CODES[0], trim.CODES[-1]
    cached(sorted({max(first, center - half), min(last, center + half)}))
    for _ in range(rounds):
        bracket = sign_change(tried)
        if bracket and bracket[1] - bracket[0] == 1:
            break
        guess = secant_guess(tried)
        below = min(max(int(guess // 1), first), last - 1)
        if bracket:
            # stay inside the bracket; take its middle once the secant stops moving
            below = min(max(below, bracket[0]), bracket[1] - 1)
            if below in tried and below + 1 in tried:
                below = (bracket[0] + bracket[1]) // 2
        elif below in tried and below + 1 in tried:
            raise measure.MeasureError(f"the cubic term keeps one sign out to code {below + (guess > below)}: "
                                       f"no null in range (secant zero at {guess:.1f})")
        cached(sorted({below, below + 1}))
    bracket = sign_change(tried)
    if not bracket:
        raise measure.MeasureError(f"no sign change of the cubic term in {sorted(tried)} after {rounds} rounds")
    best, _ = trim.search(None, bracket[0], bracket[1], many=cached)
    return best, tried


def printed(best, tried):
    """The figures that the bench prints for one search; the stored code itself is tried
    only when the secant lands on it, so nothing here reads it."""
    return {"null_code": null_code(tried), "trim_code": best, "trim_hd3_dbc": tried[best]["hd3_dbc"],
            "trim_runs": len(tried)}


def main():
    header, netlist, folder = deck.signoff_inputs()
    corner, temp, seed = records.run_label()
    center = write_codes.stored_code(corner, os.path.join(deck.ROOT, "trim", "codes.spice"))
    with open(header) as handle:
        sample = "mismatch" if MISMATCH.search(handle.read()) else "nominal"
    print(f"trim_spread: {corner} at {temp} C, {sample} seed {seed}, from code {center}", file=sys.stderr)

    best, tried = search_near(lambda codes: hd_runs.hd_many([(code, 0.9) for code in codes],
                                                            header, netlist, folder), center)
    figures = printed(best, tried)

    # keep the record where make trim-spread collects it
    target = os.path.join(deck.ROOT, "build", "trim_spread")
    os.makedirs(target, exist_ok=True)
    name = f"{corner}_t{float(temp or 'nan'):g}_{sample}_seed{seed}.txt"
    with open(os.path.join(target, name), "w") as handle:
        handle.write(f"corner {corner} temp {temp} sample {sample} seed {seed} "
                     f"amplifier {records.amplifier_source(netlist)} stored {center} best {best} "
                     f"null {figures['null_code']:.3f}\n")
        for code in sorted(tried):
            run = tried[code]
            handle.write(f"code {code} a3 {run['a3']:+.4e} hd3_dbc {run['hd3_dbc']:.2f} "
                         f"hd2_dbc {run['hd2_dbc']:.2f} gain {run['gain']:.4f}\n")
    measure.report(figures)


if __name__ == "__main__":
    measure.command(main, "trim_spread")
