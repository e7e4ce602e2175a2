# HD3 at the stored code with another temperature law of IREF

import os
import sys

import deck
import hd_runs
import measure
import post_hd
import records
import write_codes

PTAT = "10u*(temper+273.15)/300.15"


def body_with_exponent(code, exponent):
    """The hd body at one code, with IREF = 10 uA x (T / 300.15 K) ^ exponent."""
    *params, text = hd_runs.hd_body(code)
    if text.count(PTAT) != 1:
        raise measure.MeasureError(f"the IREF law '{PTAT}' is not in the bench exactly once")
    return params + [text.replace(PTAT, f"10u*pow((temper+273.15)/300.15, {exponent})")]


def main():
    header, netlist, folder = deck.signoff_inputs()
    corner, temp, _ = records.run_label()
    exponent = float(os.environ.get("IREF_EXPONENT", "1"))
    code = write_codes.stored_code(corner, os.path.join(deck.ROOT, "trim", "codes.spice"))
    print(f"iref_tc: {corner} at {temp} C, code {code}, IREF exponent {exponent:g}", file=sys.stderr)
    run_folder = deck.run(f"Residue distortion, IREF exponent {exponent:g}", body_with_exponent(code, exponent),
                          os.path.join(folder, f"exponent{exponent:g}"), header, netlist)
    figures = post_hd.hd_figures(run_folder)
    measure.report({"iref_exponent": exponent, "code": code, "hd3_dbc": figures["hd3_dbc"], "a3": figures["a3"],
                    "gain": figures["gain"]})


if __name__ == "__main__":
    measure.command(main, "iref_tc")
