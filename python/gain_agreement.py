# Residue gain of the hd bench against the stage ramp

import concurrent.futures
import os
import sys

import deck
import hd_runs
import measure
import post_hd
import post_stage

DECKS = {
    "hd": ("Residue distortion at the stored bias code", os.path.join(deck.ROOT, "benches", "hd.sp")),
    "stage": ("Viodeg stage on a ramp", os.path.join(deck.ROOT, "benches", "stage.sp")),
}


def agreement_pct(gain_hd, gain_fit):
    """Distance of the hd bench's gain from the ramp's fitted gain, in percent of the latter."""
    if not gain_hd > 0 or not gain_fit > 0:
        raise measure.MeasureError(f"gains {gain_hd} and {gain_fit} must both be positive")
    return 100 * abs(gain_hd / gain_fit - 1)


def run_deck(name, header, netlist, folder):
    title, path = DECKS[name]
    print(f"gain_agreement: running {name} ({os.path.relpath(path, deck.ROOT)})", file=sys.stderr)
    run_folder = deck.run(title, deck.body(path), os.path.join(folder, name), header, netlist)
    print(f"gain_agreement: {name} done", file=sys.stderr)
    return run_folder


def main():
    header, netlist, folder = deck.signoff_inputs()

    # run both decks side by side
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(2, hd_runs.jobs())) as pool:
        futures = {name: pool.submit(run_deck, name, header, netlist, folder) for name in DECKS}
        folders = {name: future.result() for name, future in futures.items()}

    gain_hd = post_hd.hd_figures(folders["hd"])["gain"]
    gain_fit = post_stage.stage_figures(folders["stage"])["gain_fit"]
    measure.report({"gain_hd": gain_hd, "gain_fit": gain_fit,
                    "gain_agreement_pct": agreement_pct(gain_hd, gain_fit)})


if __name__ == "__main__":
    measure.command(main, "gain_agreement")
