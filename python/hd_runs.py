# Residue distortion runs for searches and sweeps

import concurrent.futures
import os

import deck
import post_hd

BODY = os.path.join(deck.ROOT, "benches", "lib", "hd_body.spice")


def hd_body(code, vcm=0.9):
    """The lines of the hd bench at one bias code and input common mode."""
    return [f".param vcm={vcm}", ".param cm_step=0", f".param code={code}", ".param cycles=1", ".param samples=16",
            deck.flatten(BODY)]


def hd_at(code, header, netlist, folder, vcm=0.9):
    """HD figures of the residue at one bias code and input common mode."""
    body = hd_body(code, vcm)
    name = f"code{code:02d}_cm{round(vcm * 1000):04d}"
    run_folder = deck.run(f"Residue distortion at code {code}, input common mode {vcm} V",
                          body, os.path.join(folder, name), header, netlist)
    return post_hd.hd_figures(run_folder)


def jobs(default=2):
    """ngspice runs side by side in one command bench: SWEEP_JOBS, else the bench's default."""
    return int(os.environ.get("SWEEP_JOBS", str(default)))


def hd_many(points, header, netlist, folder):
    """hd_at over (code, vcm) points, jobs() ngspice runs side by side, results in order."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs()) as pool:
        futures = [pool.submit(hd_at, code, header, netlist, folder, vcm) for code, vcm in points]
        return [future.result() for future in futures]
