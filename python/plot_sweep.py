# Bias code sweep plot

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def read_sweep(path):
    """The comment line and the columns of one sweep record."""
    with open(path) as handle:
        comment = handle.readline().lstrip("# ").strip()
    return comment, np.genfromtxt(path, delimiter=",", names=True, skip_header=1)


def main(png_path, csv_paths):
    figure, axis = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    sources = set()
    for path, color in zip(csv_paths, ("C0", "C1", "C2", "C3")):
        comment, data = read_sweep(path)
        corner = comment.split("corner ")[1].split(",")[0]
        sources.add(comment.split(": ")[1].split(",")[0])
        axis.plot(data["code"], data["hd3_dbc"], "o-", ms=3, color=color, label=f"HD3 {corner}")
        axis.plot(data["code"], data["hd2_dbc"], "s--", ms=2, lw=0.8, color=color, label=f"HD2 {corner}")
    axis.axhline(-60, color="grey", lw=0.8, ls=":", label="HD3 limit")
    axis.set_xlabel("bias code")
    axis.set_ylabel("dBc at 1 Vpp-diff residue")
    axis.set_title(f"Bias code sweep, {', '.join(sorted(sources))} (make sweep)", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(png_path)
    print(f"wrote {png_path}")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        print("usage: plot_sweep.py PNG CSV...", file=sys.stderr)
        sys.exit(2)
    main(sys.argv[1], sys.argv[2:])
