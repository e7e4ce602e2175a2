# Bias code search

import os
import sys

import deck
import hd_runs
import measure

CODES = range(0, 64)


def search(evaluate, low=CODES[0], high=CODES[-1]):
    """Bisect on the sign of the cubic term. Returns the best code and every code tried."""
    tried = {}

    def sign_at(code):
        if code not in tried:
            tried[code] = evaluate(code)
            figures = tried[code]
            print(f"code {code}: a3 {figures['a3']:+.3e}, hd3 {figures['hd3_dbc']:.1f} dBc", file=sys.stderr)
        return tried[code]["a3"] > 0

    # the null must lie inside the code range
    low_sign, high_sign = sign_at(low), sign_at(high)
    if low_sign == high_sign:
        raise measure.MeasureError(f"the cubic term has one sign from code {low} to {high}: no null in range")

    # narrow the bracket to two neighbouring codes
    while high - low > 1:
        middle = (low + high) // 2
        if sign_at(middle) == low_sign:
            low = middle
        else:
            high = middle

    best = min((low, high), key=lambda code: tried[code]["hd3_dbc"])
    return best, tried


def main():
    header, netlist, folder = deck.signoff_inputs()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    best, tried = search(lambda code: hd_runs.hd_at(code, header, netlist, folder))

    # keep the record where make trim collects it
    os.makedirs(os.path.join(deck.ROOT, "build", "trim"), exist_ok=True)
    with open(os.path.join(deck.ROOT, "build", "trim", f"{corner}.txt"), "w") as handle:
        handle.write(f"best {best}\n")
        for code in sorted(tried):
            figures = tried[code]
            handle.write(f"code {code} a3 {figures['a3']:+.4e} hd3_dbc {figures['hd3_dbc']:.2f} "
                         f"hd2_dbc {figures['hd2_dbc']:.2f} gain {figures['gain']:.4f}\n")
    measure.report({"trim_code": best, "trim_hd3_dbc": tried[best]["hd3_dbc"], "trim_runs": len(tried)})


if __name__ == "__main__":
    measure.command(main, "trim")
