# Stage ramp plot

import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import measure  # noqa: E402

RAMP = 52
CELLS = ("sampler", "threshold_ladder", "strongarm", "cdl_amp", "bias_dac")


def netlist_source(note):
    """The title's source from signoff's note, which names the cells simulated from their
    schematics; every other cell of the stage was simulated from its extraction."""
    found = re.findall(r"^Not a sign-off\. Schematic of ([a-z_, ]+);", note, re.MULTILINE)
    if len(found) != 1:
        raise measure.MeasureError("signoff's output names no schematic cells")
    schematic = [name.strip() for name in found[0].split(",")]
    unknown = [name for name in schematic if name not in CELLS]
    if unknown:
        raise measure.MeasureError(f"signoff's note names unknown cells: {', '.join(unknown)}")
    extracted = [name for name in CELLS if name not in schematic]
    parts = []
    if extracted:
        parts.append(f"{', '.join(extracted)} extracted")
    parts.append(f"{', '.join(name for name in CELLS if name in schematic)} schematic")
    return "; ".join(parts)


def main(table_path, note_path, png_path):
    with open(note_path) as handle:
        source = netlist_source(handle.read())
    table = measure.read_table(table_path, ["vin", "res_final", "high", "low", "vdd"])
    code = measure.decisions(table["high"], table["low"], table["vdd"][0])
    conversions = range(len(table["vin"]))

    figure, (transfer, sequence) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=100)

    # residue against input on the ramp
    vin, residue = table["vin"][:RAMP], table["res_final"][:RAMP]
    for value, colour, label in ((-1, "tab:blue", "D = -1"), (0, "tab:green", "D = 0"), (1, "tab:red", "D = +1")):
        picked = code[:RAMP] == value
        transfer.plot(vin[picked], residue[picked], "o", ms=3, color=colour, label=label)
    transfer.axvline(0.125, color="grey", lw=0.5)
    transfer.axvline(-0.125, color="grey", lw=0.5)
    transfer.set_xlabel("input (V, differential)")
    transfer.set_ylabel("residue (V, differential)")
    transfer.legend(fontsize=8)
    transfer.grid(alpha=0.3)

    # every conversion in order
    sequence.step(conversions, table["vin"], where="mid", label="input")
    sequence.step(conversions, 0.25 * code, where="mid", label="D x 250 mV")
    sequence.plot(conversions, table["res_final"], ".", ms=3, label="residue")
    sequence.set_xlabel("conversion")
    sequence.set_ylabel("V")
    sequence.legend(fontsize=8)
    sequence.grid(alpha=0.3)

    figure.suptitle(f"Stage at tt: {source} (make sim)", fontsize=10)
    figure.tight_layout()
    figure.savefig(png_path)
    print(f"wrote {png_path}")


if __name__ == "__main__":
    measure.command(lambda: main(sys.argv[1], sys.argv[2], sys.argv[3]), "plot")
