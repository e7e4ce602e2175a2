# Bias code search

import os
import sys

import deck
import hd_runs
import measure

CODES = range(0, 64)


def search(evaluate, low=CODES[0], high=CODES[-1], many=None, ways=4):
    """Narrow the sign change of the cubic term to two neighbouring codes, trying ways - 1
    codes of the bracket at once. Returns the best code and every code tried."""
    tried = {}
    if many is None:
        many = lambda codes: [evaluate(code) for code in codes]

    def try_codes(codes):
        codes = [code for code in codes if code not in tried]
        for code, figures in zip(codes, many(codes)):
            tried[code] = figures
            print(f"code {code}: a3 {figures['a3']:+.3e}, hd3 {figures['hd3_dbc']:.1f} dBc", file=sys.stderr)

    def positive(code):
        return tried[code]["a3"] > 0

    # the null must lie inside the code range
    try_codes([low, high])
    if positive(low) == positive(high):
        raise measure.MeasureError(f"the cubic term has one sign from code {low} to {high}: no null in range")

    # cut the bracket into equal parts and keep the part where the sign changes
    while high - low > 1:
        step = (high - low) / ways
        inner = sorted({low + max(1, round(step * part)) for part in range(1, ways)} - {high})
        inner = [code for code in inner if low < code < high]
        try_codes(inner)
        points = [low] + inner + [high]
        for left, right in zip(points, points[1:]):
            if positive(left) != positive(right):
                low, high = left, right
                break

    best = min((low, high), key=lambda code: tried[code]["hd3_dbc"])
    return best, tried


def main():
    header, netlist, folder = deck.signoff_inputs()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    best, tried = search(None, many=lambda codes: hd_runs.hd_many([(code, 0.9) for code in codes],
                                                                 header, netlist, folder))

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
