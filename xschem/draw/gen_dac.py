"""Write xschem/bias_dac.sch from its size table."""
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import Sheet

P = dict(
    wn=2.0, ln=8.0,            # NMOS unit, 1.25 uA
    wp=0.84, lp=8.0,           # PMOS unit, I_unit
    wc1=5.0, wc2=40.0, lc=0.5,  # cascodes, equal density at code 0
    wb=0.42, lb=4.0,           # cascode bias diode
    wnb=1.0,                   # cascode bias sink
    diode_units=8,
)


def build(p, path):
    sheet = Sheet()
    sheet.pins([("IREF", "in"), ("CODE0", "in"), ("CODE1", "in"), ("CODE2", "in"), ("CODE3", "in"),
                ("CODE4", "in"), ("CODE5", "in"), ("IOUT", "out"), ("VDD", "io"), ("VSS", "io")])
    row = lambda k: -600 + 140 * k
    sheet.text(-440, -900, "Bias current DAC")

    # NMOS input and its copies
    x = 0
    sheet.text(x - 40, row(0) - 80, "IREF in, NMOS copies")
    sheet.fet(x, row(0), "M1", "nfet_01v8", "IREF", "IREF", "VSS", "VSS", p["wn"], p["ln"], mult=8,
              note="8 units, strong inversion, long")
    sheet.fet(x, row(1), "M2", "nfet_01v8", "pbias", "IREF", "VSS", "VSS", p["wn"], p["ln"], mult=1,
              note="1 unit, IREF / 8 to the PMOS side")
    sheet.fet(x, row(2), "M3", "nfet_01v8", "vcasc", "IREF", "VSS", "VSS", p["wnb"], p["ln"], mult=1,
              note="half unit, cascode bias only")

    # PMOS side
    x = 560
    sheet.text(x - 40, row(0) - 80, "PMOS mirror with low-voltage cascodes")
    sheet.fet(x, row(0), "M4", "pfet_01v8", "diode_drain", "pbias", "VDD", "VDD", p["wp"], p["lp"],
              mult=p["diode_units"], note="8 units, long for output resistance")
    sheet.fet(x, row(1), "M5", "pfet_01v8_lvt", "pbias", "vcasc", "diode_drain", "VDD", p["wc1"], p["lc"],
              note="low threshold, headroom at 0.8 V out")
    sheet.fet(x, row(2), "M6", "pfet_01v8", "vcasc", "vcasc", "VDD", "VDD", p["wb"], p["lb"],
              note="narrow, about 0.7 V across the mirror")
    sheet.fet(x, row(3), "M7", "pfet_01v8_lvt", "IOUT", "vcasc", "sum", "VDD", p["wc2"], p["lc"], nf=8,
              note="8x M5, equal density at code 0")
    sheet.fet(x, row(4), "M8", "pfet_01v8", "sum", "pbias", "VDD", "VDD", p["wp"], p["lp"], mult=64,
              note="64-unit pedestal")

    # binary bits, gate switched
    for bit in range(6):
        x = 1120 + 560 * (bit % 3)
        base = 0 if bit < 3 else 5
        gate = f"gate{bit}"
        code = f"CODE{bit}"
        index = 10 + 10 * bit
        units = 2 ** bit
        sheet.text(x - 40, row(base) - 80, f"bit {bit}")
        sheet.fet(x, row(base), f"M{index}", "pfet_01v8", "sum", gate, "VDD", "VDD", p["wp"], p["lp"],
                  mult=units, note=f"{units} unit" + ("s" if units > 1 else ""))
        sheet.fet(x, row(base + 1), f"M{index + 1}", "nfet_01v8", gate, code, "pbias", "VSS", 0.42, 1.0,
                  note="passes the bias, long for low leakage")
        sheet.fet(x, row(base + 2), f"M{index + 2}", "pfet_01v8", gate, code, "VDD", "VDD", 0.42, 1.0,
                  note="gate to VDD when clear, low leakage")

    # wire loads
    x = 0
    sheet.text(x - 40, row(5) - 60, "estimated wire loads")
    sheet.wire_cap(x, row(5), "CW1", "pbias", "VSS", "20f")
    sheet.wire_cap(x + 120, row(5), "CW2", "sum", "VSS", "10f")
    sheet.wire_cap(x + 240, row(5), "CW3", "IOUT", "VSS", "10f")

    sheet.write(path)
    return sheet


if __name__ == "__main__":
    build(P, sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "bias_dac.sch"))
