# Behavioural model bench

import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

import deck
import hd_runs
import measure
import post_thresholds
import write_codes

MODEL = os.path.join(deck.ROOT, "model")
SOURCES = [os.path.join(MODEL, "viodeg_stage.sv"), os.path.join(MODEL, "viodeg_stage_tb.sv")]
CODES = os.path.join(deck.ROOT, "trim", "codes.spice")
BENCHES = os.path.join(deck.ROOT, "benches")
POWER_ON_CODE = 32
THRESHOLD_V = 0.125

# seeds of the comparator mismatch runs
SEEDS = (1, 2, 3)

# Run four transistor decks side by side, so that the stage ramp, the longest, sets the
# bench's wall time when the machine is otherwise idle (the planted faults).
MODEL_JOBS = 4

# Every fourth level of the stage bench's 52-level ramp and its last. The model converts
# them 64 times over, so that its noise moves its fitted gain by little more than the
# transistors' shorter ramp does (doc/benches.rst).
RAMP_LEVELS = tuple(round(-0.49 + 0.98 * index / 51, 9) for index in list(range(0, 52, 4)) + [51])
RAMP_REPEATS = 64

# D = +-1 levels for the DAC step, and the fine ramps through both thresholds
DAC_LEVELS = (0.2, 0.3, 0.4, -0.2, -0.3, -0.4)
RAMP_STEP_V = 0.001
RAMP_SPAN_V = 0.006

# D = 0 sines for the polynomial fits, at the stored code and at the power-on code
FIT_AMPLITUDE_V = 0.26
FIT_SAMPLES = 12

# smaller D = 0 sine at the power-on code, whose cubic misses the full-scale HD3 at tt
SMALL_FIT_AMPLITUDE_V = 0.2

# model records: the near-full-scale sine, the repeated DC input, the HD3 averaging
SNDR_COUNT = 4096
SNDR_CYCLES = 401
SNDR_AMPLITUDE_V = 0.49
NOISE_COUNT = 4096
HD3_REPEATS = 64

# thresholds far outside the input range keep the model's decisions at zero
HELD_AT_ZERO = {"e_hi": 10.0, "e_lo": -10.0}


class ModelError(measure.MeasureError):
    pass


# fits

def polynomial_fit(x, res):
    """G, a2, a3 and v_os of res = G (x + a2 x^2 + a3 x^3) + v_os, by least squares."""
    x = np.asarray(x, dtype=float)
    res = np.asarray(res, dtype=float)
    if len(x) != len(res) or len(x) < 6:
        raise ModelError("a polynomial fit needs at least six points, each with a residue")
    if not np.all(np.isfinite(x)) or not np.all(np.isfinite(res)):
        raise ModelError("a point of the polynomial fit is not finite")
    if len(np.unique(np.round(x, 9))) < 6:
        raise ModelError("a polynomial fit needs at least six distinct inputs")
    c3, c2, c1, c0 = np.polyfit(x, res, 3)
    if not c1 > 0:
        raise ModelError(f"fitted gain {c1} is not positive")
    return {"G": float(c1), "a2": float(c2 / c1), "a3": float(c3 / c1), "v_os": float(c0)}


def residue(x, fit):
    x = np.asarray(x, dtype=float)
    return fit["G"] * (x + fit["a2"] * x ** 2 + fit["a3"] * x ** 3) + fit["v_os"]


def invert(res, fit):
    """The input x that gives each residue, by Newton steps from the linear estimate."""
    res = np.asarray(res, dtype=float)
    x = (res - fit["v_os"]) / fit["G"]
    for _ in range(50):
        slope = fit["G"] * (1 + 2 * fit["a2"] * x + 3 * fit["a3"] * x ** 2)
        if np.any(slope <= 0):
            raise ModelError("the fitted polynomial turns over inside the residue range")
        step = (residue(x, fit) - res) / slope
        x = x - step
        if np.all(np.abs(step) < 1e-13):
            return x
    raise ModelError("the fitted polynomial could not be inverted")


def dac_step(vin, code, res, fit):
    """V_DAC from D = +1 and D = -1 conversions: the mean of D (v_in - x), with x the input
    that the D = 0 polynomial needs for each residue."""
    vin = np.asarray(vin, dtype=float)
    code = np.asarray(code)
    res = np.asarray(res, dtype=float)
    if not len(vin) == len(code) == len(res):
        raise ModelError("the DAC step needs an input, a decision and a residue per conversion")
    if not np.any(code == 1) or not np.any(code == -1):
        raise ModelError("the DAC step needs conversions with D = +1 and with D = -1")
    steps = code * (vin - invert(res, fit))
    return float(np.mean(steps[code != 0]))


def worst_errors(figures):
    """The worst e_hi and e_lo in mV over the threshold runs of several seeds."""
    if not figures:
        raise ModelError("no threshold runs")
    return (measure.worst_signed([item["error_hi_mv"] for item in figures]),
            measure.worst_signed([item["error_lo_mv"] for item in figures]))


def gain_error_pct(gain_model, gain_stage):
    if not gain_model > 0 or not gain_stage > 0:
        raise ModelError(f"gains {gain_model} and {gain_stage} must both be positive")
    return 100 * abs(gain_model / gain_stage - 1)


def averaged_period(samples, period):
    """The mean of a record that repeats every period samples, over its repeats."""
    samples = np.asarray(samples, dtype=float)
    if period < 1 or len(samples) % period or len(samples) < 2 * period:
        raise ModelError(f"{len(samples)} samples are not two or more repeats of {period}")
    return samples.reshape(-1, period).mean(axis=0)


def coherent_sine(count, cycles, amplitude):
    phase = 2 * np.pi * cycles * np.arange(count) / count
    return amplitude * np.sin(phase + 0.1)


# decks

def printed(text, name):
    """The number that ngspice printed as 'name = number'."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
    if len(found) != 1:
        raise ModelError(f"'{name}' printed {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError:
        raise ModelError(f"'{name}' printed as {found[0]}") from None
    if not math.isfinite(value):
        raise ModelError(f"'{name}' is not finite")
    return value


def mismatch_header(header, seed, folder):
    """A copy of the corner header with mismatch on and a fixed seed."""
    with open(header) as handle:
        text = handle.read()
    text, switched = re.subn(r"^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", text, flags=re.MULTILINE)
    text, seeded = re.subn(r"^(\.option seed=)\d+", rf"\g<1>{seed}", text, flags=re.MULTILINE)
    if switched != 1 or seeded != 1:
        raise deck.DeckError(f"{header}: no single mismatch switch and seed to set")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "header.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def level_pwl(levels, warm=4):
    """PWL lines for vinp_src: the first level through warm periods, then one level per
    conversion, each changing 30 ns into the previous period with a 2 ns edge."""
    levels = [float(level) for level in levels]
    lines = ["vinp vinp_src 0 PWL(", f"+ 0 {{vcm+({levels[0]!r})/2}}"]
    for index in range(1, len(levels)):
        start = (index + warm - 1) * 50 + 30
        lines.append(f"+ {start}n {{vcm+({levels[index - 1]!r})/2}} {start + 2}n {{vcm+({levels[index]!r})/2}}")
    lines.append("+ )")
    return lines


def points_body(levels, code):
    return ([".param vcm=0.9", f".param code={code}", f".param points={len(levels)}"] + level_pwl(levels)
            + [deck.flatten(os.path.join(BENCHES, "lib", "stage_points.spice"))])


def fit_sine_body(code, amplitude):
    return [".param vcm=0.9", f".param code={code}", f".param amplitude={amplitude}",
            f".param samples={FIT_SAMPLES}", deck.flatten(os.path.join(BENCHES, "lib", "fit_sine.spice"))]


def transition_levels():
    count = int(round(2 * RAMP_SPAN_V / RAMP_STEP_V)) + 1
    offsets = -RAMP_SPAN_V + RAMP_STEP_V * np.arange(count)
    return [round(float(centre + offset), 9) for centre in (THRESHOLD_V, -THRESHOLD_V) for offset in offsets]


# the model in Icarus

def run_model(params, inputs, folder):
    """Convert inputs with the SystemVerilog model at params; returns D and res."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} is not on PATH")
    inputs = np.asarray(inputs, dtype=float)
    if len(inputs) == 0 or not np.all(np.isfinite(inputs)):
        raise ModelError("the model needs finite inputs")
    os.makedirs(folder, exist_ok=True)
    in_path = os.path.join(folder, "inputs.txt")
    out_path = os.path.join(folder, "outputs.txt")
    with open(in_path, "w") as handle:
        handle.write("".join(f"{float(value)!r}\n" for value in inputs))
    if os.path.exists(out_path):
        os.remove(out_path)

    # set the parameters at compile time
    overrides = []
    for name, value in params.items():
        if name == "seed":
            overrides.append(f"-Pviodeg_stage_tb.seed={int(value)}")
        else:
            overrides.append(f"-Pviodeg_stage_tb.{name}={float(value)!r}")
    compiled = os.path.join(folder, "model.vvp")
    commands = [["iverilog", "-g2012", "-s", "viodeg_stage_tb", *overrides, "-o", compiled, *SOURCES],
                ["vvp", "-n", compiled, f"+in={in_path}", f"+out={out_path}"]]
    with open(os.path.join(folder, "model.log"), "w") as log:
        for command in commands:
            log.write(" ".join(command) + "\n")
            log.flush()
            result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
            if result.returncode != 0:
                raise ModelError(f"{command[0]} failed in {folder} (exit {result.returncode})")

    table = measure.read_table(out_path, ["v_in", "D", "res"])
    if len(table["v_in"]) != len(inputs) or np.any(np.abs(table["v_in"] - inputs) > 1e-12):
        raise ModelError(f"{out_path} does not hold one conversion of each input")
    return table["D"].astype(int), table["res"]


# transistor runs

def run_deck(name, title, body, folder, header, netlist):
    print(f"model: running {name}", file=sys.stderr)
    run_folder = deck.run(title, body, os.path.join(folder, name), header, netlist)
    print(f"model: {name} done", file=sys.stderr)
    return run_folder


def hd_record(code, header, netlist, folder):
    print(f"model: running the hd sine at code {code}", file=sys.stderr)
    figures = hd_runs.hd_at(code, header, netlist, os.path.join(folder, "hd"))
    table = measure.read_table(os.path.join(folder, "hd", f"code{code:02d}_cm0900", "hd.txt"),
                               ["vin", "res", "cycles"])
    print(f"model: hd sine at code {code} done", file=sys.stderr)
    return figures, table


def fit_record(name, code, amplitude, header, netlist, folder):
    run_folder = run_deck(name, f"D = 0 sine of {amplitude} V at code {code} for the model fit",
                          fit_sine_body(code, amplitude), folder, header, netlist)
    return measure.read_table(os.path.join(run_folder, "fit_sine.txt"), ["vin", "res"])


def thresholds_run(name, header, netlist, folder, seed=None):
    body = deck.body(os.path.join(BENCHES, "thresholds.sp"))
    if seed is not None:
        header = mismatch_header(header, seed, os.path.join(folder, name))
    run_folder = run_deck(name, "Comparator thresholds on a staircase", body, folder, header, netlist)
    return post_thresholds.threshold_figures(run_folder)


def transistor_runs(code, header, netlist, folder):
    """Every transistor simulation of the bench, MODEL_JOBS side by side, longest first."""
    runs = {
        "ramp": lambda: run_deck("ramp", "Viodeg stage on a short ramp", points_body(RAMP_LEVELS, code), folder,
                                 header, netlist),
        "points": lambda: run_deck("points", "Viodeg stage at DAC levels and through both thresholds",
                                   points_body(list(DAC_LEVELS) + transition_levels(), code), folder, header, netlist),
        "hd32": lambda: hd_record(POWER_ON_CODE, header, netlist, folder),
        "fit": lambda: fit_record("fit", code, FIT_AMPLITUDE_V, header, netlist, folder),
        "fit32": lambda: fit_record("fit32", POWER_ON_CODE, FIT_AMPLITUDE_V, header, netlist, folder),
        "fit32_small": lambda: fit_record("fit32_small", POWER_ON_CODE, SMALL_FIT_AMPLITUDE_V, header, netlist,
                                          folder),
        "thresholds": lambda: thresholds_run("thresholds", header, netlist, folder),
    }
    for seed in SEEDS:
        runs[f"thresholds_seed{seed}"] = (lambda seed=seed: thresholds_run(f"thresholds_seed{seed}", header, netlist,
                                                                          folder, seed))
    runs["noise"] = lambda: run_deck("noise", "Amplifier noise at the mid-integration operating point",
                                     deck.body(os.path.join(BENCHES, "noise.sp")), folder, header, netlist)
    with concurrent.futures.ThreadPoolExecutor(max_workers=hd_runs.jobs(MODEL_JOBS)) as pool:
        futures = {name: pool.submit(run) for name, run in runs.items()}
        return {name: future.result() for name, future in futures.items()}


def main():
    header, netlist, folder = deck.signoff_inputs()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    code = write_codes.stored_code(corner, CODES)
    runs = transistor_runs(code, header, netlist, folder)
    models = os.path.join(folder, "model")

    # fit G, a2, a3 and v_os to the D = 0 sine at the stored code
    fit = polynomial_fit(runs["fit"]["vin"], runs["fit"]["res"])

    # fit V_DAC to the D = +-1 levels of the whole stage
    points = measure.read_table(os.path.join(runs["points"], "points.txt"), ["vin", "res", "high", "low", "vdd"])
    points_code = measure.decisions(points["high"], points["low"], points["vdd"][0])
    dac_count = len(DAC_LEVELS)
    if list(points_code[:dac_count]) != [int(math.copysign(1, level)) for level in DAC_LEVELS]:
        raise ModelError(f"the stage did not decide D = +-1 at the DAC levels: {list(points_code[:dac_count])}")
    v_dac = dac_step(points["vin"][:dac_count], points_code[:dac_count], points["res"][:dac_count], fit)

    # take the threshold errors: worst over the seeds, and the nominal one
    e_hi_mv, e_lo_mv = worst_errors([runs[f"thresholds_seed{seed}"] for seed in SEEDS])
    e_hi_nominal_mv = runs["thresholds"]["error_hi_mv"]
    e_lo_nominal_mv = runs["thresholds"]["error_lo_mv"]

    # take sigma_n from the noise estimate (amplifier and sampled kT/C terms, input-referred)
    with open(os.path.join(runs["noise"], "run.log")) as handle:
        sigma_n = 1e-6 * printed(handle.read(), "noise_uvrms")

    params = {"sigma_n": sigma_n, "e_hi": 1e-3 * e_hi_mv, "e_lo": 1e-3 * e_lo_mv, "V_DAC": v_dac,
              "G": fit["G"], "a2": fit["a2"], "a3": fit["a3"], "v_os": fit["v_os"], "seed": 1}

    # SNDR through an ideal 9-bit backend with 1/G correction, worst threshold errors
    print("model: SNDR on a near-full-scale sine", file=sys.stderr)
    sine = coherent_sine(SNDR_COUNT, SNDR_CYCLES, SNDR_AMPLITUDE_V)
    sine_code, sine_res = run_model(params, sine, os.path.join(models, "sndr"))
    sndr = measure.sndr_db(measure.ideal_backend(sine_code, sine_res, fit["G"]), SNDR_CYCLES)

    # gain on the stage's own ramp points, model against transistors, worst threshold errors
    print("model: gain on the stage ramp", file=sys.stderr)
    stage = measure.read_table(os.path.join(runs["ramp"], "points.txt"), ["vin", "res", "high", "low", "vdd"])
    stage_code = measure.decisions(stage["high"], stage["low"], stage["vdd"][0])
    gain_stage = measure.stage_gain(stage["vin"], stage_code, stage["res"])
    ramp_inputs = np.tile(stage["vin"], RAMP_REPEATS)
    ramp_code, ramp_res = run_model(params, ramp_inputs, os.path.join(models, "ramp"))
    gain_model = measure.stage_gain(ramp_inputs, ramp_code, ramp_res)

    # output spread of one repeated DC input against sigma_n x G
    print("model: noise spread at zero input", file=sys.stderr)
    _, noise_res = run_model(params, np.zeros(NOISE_COUNT), os.path.join(models, "noise"))
    spread_error = measure.spread_error_pct(noise_res, sigma_n * fit["G"])

    # HD3 at code 32: model fitted to its own D = 0 sine, run on the hd run's full-scale inputs
    print("model: HD3 at the power-on code", file=sys.stderr)
    fit32 = polynomial_fit(runs["fit32"]["vin"], runs["fit32"]["res"])
    hd32_figures, hd32_table = runs["hd32"]
    cycles32 = int(round(hd32_table["cycles"][0]))
    params32 = dict(params, G=fit32["G"], a2=fit32["a2"], a3=fit32["a3"], v_os=fit32["v_os"], **HELD_AT_ZERO)
    _, res32 = run_model(params32, np.tile(hd32_table["vin"], HD3_REPEATS), os.path.join(models, "hd32"))
    _, _, hd3_model, _ = measure.harmonics(averaged_period(res32, len(hd32_table["vin"])), cycles32)
    hd3_stage = hd32_figures["hd3_dbc"]

    # the same with the cubic of the smaller sine, kept as a printed miss
    fit32_small = polynomial_fit(runs["fit32_small"]["vin"], runs["fit32_small"]["res"])
    params32_small = dict(params32, G=fit32_small["G"], a2=fit32_small["a2"], a3=fit32_small["a3"],
                          v_os=fit32_small["v_os"])
    _, res32_small = run_model(params32_small, np.tile(hd32_table["vin"], HD3_REPEATS),
                               os.path.join(models, "hd32_small"))
    _, _, hd3_model_small, _ = measure.harmonics(averaged_period(res32_small, len(hd32_table["vin"])), cycles32)

    # transitions on the fine ramps: the stage against the model with the nominal threshold errors
    print("model: transitions on the fine ramps", file=sys.stderr)
    fine_vin = points["vin"][dac_count:]
    fine_stage = points_code[dac_count:]
    nominal = dict(params, e_hi=1e-3 * e_hi_nominal_mv, e_lo=1e-3 * e_lo_nominal_mv)
    fine_model, _ = run_model(nominal, fine_vin, os.path.join(models, "transitions"))
    upper, lower = slice(0, len(fine_vin) // 2), slice(len(fine_vin) // 2, None)
    transitions = {
        "stage_hi": measure.transition_v(fine_vin[upper], fine_stage[upper] == 1),
        "stage_lo": measure.transition_v(fine_vin[lower], fine_stage[lower] != -1),
        "model_hi": measure.transition_v(fine_vin[upper], fine_model[upper] == 1),
        "model_lo": measure.transition_v(fine_vin[lower], fine_model[lower] != -1),
    }
    transition_error = 1e3 * max(abs(transitions["model_hi"] - transitions["stage_hi"]),
                                 abs(transitions["model_lo"] - transitions["stage_lo"]))

    measure.report({
        "code": code,
        "g_fit": fit["G"], "a2": fit["a2"], "a3": fit["a3"], "v_os_mv": 1e3 * fit["v_os"],
        "v_dac_v": v_dac, "e_hi_mv": e_hi_mv, "e_lo_mv": e_lo_mv,
        "e_hi_nominal_mv": e_hi_nominal_mv, "e_lo_nominal_mv": e_lo_nominal_mv,
        "sigma_n_uv": 1e6 * sigma_n,
        "sndr_db": sndr,
        "gain_model": gain_model, "gain_stage": gain_stage,
        "gain_error_pct": gain_error_pct(gain_model, gain_stage),
        "noise_spread_error_pct": spread_error,
        "g32_fit": fit32["G"], "a3_32": fit32["a3"],
        "hd3_model_dbc": hd3_model, "hd3_stage_dbc": hd3_stage,
        "hd3_delta_db": abs(hd3_model - hd3_stage),
        "hd3_model_small_fit_dbc": hd3_model_small,
        "hd3_delta_small_fit_db": abs(hd3_model_small - hd3_stage),
        "transition_hi_stage_mv": 1e3 * transitions["stage_hi"],
        "transition_hi_model_mv": 1e3 * transitions["model_hi"],
        "transition_lo_stage_mv": 1e3 * transitions["stage_lo"],
        "transition_lo_model_mv": 1e3 * transitions["model_lo"],
        "transition_error_mv": transition_error,
    })


if __name__ == "__main__":
    measure.command(main, "model")
