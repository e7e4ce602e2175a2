# Model spectrum through an ideal backend

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import measure  # noqa: E402
import model  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COUNT = model.SNDR_COUNT
CYCLES = model.SNDR_CYCLES
PRINTED = {"sigma_n": ("sigma_n_uv", 1e-6), "e_hi": ("e_hi_mv", 1e-3), "e_lo": ("e_lo_mv", 1e-3),
           "V_DAC": ("v_dac_v", 1.0), "G": ("g_fit", 1.0), "a2": ("a2", 1.0), "a3": ("a3", 1.0),
           "v_os": ("v_os_mv", 1e-3)}


def read_params(log_path):
    """The fitted parameters that a model bench printed as 'name = number'."""
    if not os.path.isfile(log_path):
        raise measure.MeasureError(f"{log_path}: no model bench output")
    with open(log_path) as handle:
        text = handle.read()
    params = {}
    for name, (printed, scale) in PRINTED.items():
        try:
            params[name] = scale * model.printed(text, printed)
        except model.ModelError as error:
            raise measure.MeasureError(f"{log_path}: {error}") from None
    params["seed"] = 1
    return params


def spectrum_db(samples):
    """Power spectrum in dB relative to the largest bin, first half."""
    samples = np.asarray(samples, dtype=float) - np.mean(samples)
    power = np.abs(np.fft.rfft(samples)) ** 2
    return 10 * np.log10(power / power.max() + 1e-30)


def main(run_root, png_path, folder):
    figure, axes = plt.subplots(len(CORNERS), 1, figsize=(6.4, 6.4), dpi=100, sharex=True)
    lines = []
    for axis, corner in zip(axes, CORNERS):
        params = read_params(os.path.join(run_root, corner, "command.log"))
        print(f"spectrum: {corner}, G {params['G']:.4f}, sigma_n {1e6 * params['sigma_n']:.1f} uV", file=sys.stderr)
        sine = model.coherent_sine(COUNT, CYCLES, model.SNDR_AMPLITUDE_V)
        code, residue = model.run_model(params, sine, os.path.abspath(os.path.join(folder, corner)))
        output = measure.ideal_backend(code, residue, params["G"])
        sndr = measure.sndr_db(output, CYCLES)
        _, hd2, hd3, _ = measure.harmonics(output, CYCLES)
        lines.append(f"{corner}: SNDR {sndr:.2f} dB, HD2 {hd2:.1f} dBc, HD3 {hd3:.1f} dBc")
        axis.plot(np.arange(COUNT // 2 + 1) / COUNT * 20, spectrum_db(output), lw=0.5)
        axis.set_ylim(-130, 5)
        axis.set_ylabel("dB to carrier")
        axis.set_title(f"{corner}: SNDR {sndr:.1f} dB", fontsize=9)
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("frequency (MHz) at 20 MS/s")
    figure.suptitle(f"Model with an ideal 9-bit backend, {COUNT} points", fontsize=10)
    figure.tight_layout()
    figure.savefig(png_path)
    for line in lines:
        print(line)
    print(f"wrote {png_path}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: spectrum.py MODEL_RUN_FOLDER PNG WORK_FOLDER", file=sys.stderr)
        sys.exit(2)
    measure.command(lambda: main(*sys.argv[1:]), "spectrum")
