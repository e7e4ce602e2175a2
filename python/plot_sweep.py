# Bias code sweep plot

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(csv_path, png_path):
    data = np.genfromtxt(csv_path, delimiter=",", names=True, skip_header=1)
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.plot(data["code"], data["hd3_dbc"], "o-", ms=3, label="HD3")
    axis.plot(data["code"], data["hd2_dbc"], "s-", ms=3, label="HD2")
    axis.axhline(-60, color="grey", lw=0.8, ls="--", label="HD3 limit")
    axis.set_xlabel("bias code")
    axis.set_ylabel("dBc at 1 Vpp-diff residue")
    axis.set_title("Bias sweep at tt, schematic transistors (make sweep)", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png_path)
    print(f"wrote {png_path}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
