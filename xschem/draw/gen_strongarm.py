"""Write xschem/strongarm.sch from its size table."""
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import Sheet

P = dict(
    win=6.0, lin=0.7, min_model="nfet_01v8",  # input and reference pairs
    wtail=16.0, ltail=0.15, wclkp=8.0, wclkn=4.0, wmid_p=3.0, wmid_n=1.5,
    wn3=1.5, wp5=1.5, ln3=0.15, lp5=0.15,  # cross-coupled pairs
    wrst=0.84, wrstx=4.0, lrstx=0.35,  # reset devices
    wsn=0.84, wsp=0.42, lsp=0.3,  # skewed output inverters
    late_reset=True, xreset=True, wlate_p=3.0, wlate_n=1.5,
)


def build(p, path):
    sheet = Sheet()
    sheet.pins([("INP", "in"), ("INN", "in"), ("REFP", "in"), ("REFN", "in"), ("PH1", "in"),
                ("PH2", "in"), ("OUT", "out"), ("VDD", "io"), ("VSS", "io")])

    col = [0, 560, 1120, 1680, 2240]
    row = lambda k: -600 + 140 * k
    sheet.text(-440, -900, "StrongARM comparator with decision capture")

    # clock buffers
    x = col[0]
    sheet.text(x - 40, row(0) - 80, "PH1 inverted for the latch")
    sheet.fet(x, row(0), "M20", "pfet_01v8", "ph1_b", "PH1", "VDD", "VDD", 0.84, 0.15, note="min, light PH1 load")
    sheet.fet(x, row(1), "M21", "nfet_01v8", "ph1_b", "PH1", "VSS", "VSS", 0.42, 0.15, note="min")
    sheet.fet(x, row(2), "M22", "pfet_01v8", "ph1_buf", "ph1_b", "VDD", "VDD", p["wmid_p"], 0.15, note="taper x3.5")
    sheet.fet(x, row(3), "M23", "nfet_01v8", "ph1_buf", "ph1_b", "VSS", "VSS", p["wmid_n"], 0.15, note="taper x3.5")
    sheet.fet(x, row(4), "M24", "pfet_01v8", "clk", "ph1_buf", "VDD", "VDD", p["wclkp"], 0.15, nf=2,
              note="fast tail turn-on")
    sheet.fet(x, row(5), "M25", "nfet_01v8", "clk", "ph1_buf", "VSS", "VSS", p["wclkn"], 0.15, note="fast reset")
    sheet.text(x - 40, row(6) - 60, "PH2 for the capture")
    sheet.fet(x, row(6), "M26", "pfet_01v8", "ph2_b", "PH2", "VDD", "VDD", 0.84, 0.15, note="min, light PH2 load")
    sheet.fet(x, row(7), "M27", "nfet_01v8", "ph2_b", "PH2", "VSS", "VSS", 0.42, 0.15, note="min")
    sheet.fet(x, row(8), "M28", "pfet_01v8", "ph2_buf", "ph2_b", "VDD", "VDD", 1.26, 0.15, note="four TG gates")
    sheet.fet(x, row(9), "M29", "nfet_01v8", "ph2_buf", "ph2_b", "VSS", "VSS", 0.63, 0.15, note="four TG gates")

    # latch core
    x = col[1]
    sheet.text(x - 40, row(0) - 80, "INP and REFN pull outl low for a high input")
    sheet.fet(x, row(0), "M1", p["min_model"], "xl", "INP", "tail", "VSS", p["win"], p["lin"], nf=2,
              note="area for 5 mV offset, long for low CM shift")
    sheet.fet(x, row(1), "M2", p["min_model"], "xr", "INN", "tail", "VSS", p["win"], p["lin"], nf=2, note="matches M1")
    sheet.fet(x, row(2), "M3", p["min_model"], "xr", "REFP", "tail", "VSS", p["win"], p["lin"], nf=2,
              note="equal to the signal pair")
    sheet.fet(x, row(3), "M4", p["min_model"], "xl", "REFN", "tail", "VSS", p["win"], p["lin"], nf=2, note="matches M3")
    sheet.fet(x, row(4), "M5", "nfet_01v8", "tail", "clk", "VSS", "VSS", p["wtail"], p["ltail"], nf=4,
              note="holds tail low, less CM shift")
    sheet.fet(x, row(5), "M6", "nfet_01v8", "outl", "outr", "xl", "VSS", p["wn3"], p["ln3"], note="regeneration")
    sheet.fet(x, row(6), "M7", "nfet_01v8", "outr", "outl", "xr", "VSS", p["wn3"], p["ln3"], note="matches M6")
    sheet.fet(x, row(7), "M8", "pfet_01v8", "outl", "outr", "VDD", "VDD", p["wp5"], p["lp5"], note="regeneration")
    sheet.fet(x, row(8), "M9", "pfet_01v8", "outr", "outl", "VDD", "VDD", p["wp5"], p["lp5"], note="matches M8")

    # resets
    x = col[2]
    sheet.text(x - 40, row(0) - 80, "reset while PH1 is high")
    sheet.fet(x, row(0), "M10", "pfet_01v8", "outl", "clk", "VDD", "VDD", p["wrst"], 0.15, note="outputs reset in under 1 ns")
    sheet.fet(x, row(1), "M11", "pfet_01v8", "outr", "clk", "VDD", "VDD", p["wrst"], 0.15, note="matches M10")
    xreset = "clk_late" if p["late_reset"] else "clk"
    if p["xreset"]:
        sheet.fet(x, row(2), "M12", "pfet_01v8", "xl", xreset, "VDD", "VDD", p["wrstx"], p["lrstx"], note="holds xl at VDD while the tail falls, long for matching")
        sheet.fet(x, row(3), "M13", "pfet_01v8", "xr", xreset, "VDD", "VDD", p["wrstx"], p["lrstx"], note="matches M12")
    if p["late_reset"]:
        xd = col[1]
        sheet.text(xd - 40, row(9) + 40, "release xl and xr after the tail is on, so that they stay below VDD + 0.3 V")
        sheet.fet(xd, row(10), "M18", "pfet_01v8", "clk_b", "clk", "VDD", "VDD", 0.84, 0.15, note="min delay stage")
        sheet.fet(xd, row(11), "M19", "nfet_01v8", "clk_b", "clk", "VSS", "VSS", 0.42, 0.15, note="min delay stage")
        sheet.fet(xd, row(12), "M38", "pfet_01v8", "clk_late", "clk_b", "VDD", "VDD", p["wlate_p"], 0.15,
                  note="sharp release of M12 and M13")
        sheet.fet(xd, row(13), "M39", "nfet_01v8", "clk_late", "clk_b", "VSS", "VSS", p["wlate_n"], 0.15,
                  note="sharp release of M12 and M13")

    # output inverters
    sheet.text(x - 40, row(4) - 60, "low threshold, so an unresolved latch reads 0")
    sheet.fet(x, row(4), "M14", "pfet_01v8", "dec", "outl", "VDD", "VDD", p["wsp"], p["lsp"], note="weak, trips near 0.5 V")
    sheet.fet(x, row(5), "M15", "nfet_01v8", "dec", "outl", "VSS", "VSS", p["wsn"], 0.15, note="strong pull-down")
    sheet.fet(x, row(6), "M16", "pfet_01v8", "dummy", "outr", "VDD", "VDD", p["wsp"], p["lsp"], note="dummy, matches M14")
    sheet.fet(x, row(7), "M17", "nfet_01v8", "dummy", "outr", "VSS", "VSS", p["wsn"], 0.15, note="dummy, matches M15")

    # capture master
    x = col[3]
    sheet.text(x - 40, row(0) - 80, "capture master, open while PH2 is low")
    sheet.fet(x, row(0), "M30", "nfet_01v8", "master", "ph2_b", "dec", "VSS", 0.42, 0.15, note="min TG")
    sheet.fet(x, row(1), "M31", "pfet_01v8", "master", "ph2_buf", "dec", "VDD", 0.42, 0.15, note="min TG")
    sheet.fet(x, row(2), "M32", "pfet_01v8", "master_b", "master", "VDD", "VDD", 0.84, 0.15, note="min inverter")
    sheet.fet(x, row(3), "M33", "nfet_01v8", "master_b", "master", "VSS", "VSS", 0.42, 0.15, note="min inverter")
    sheet.fet(x, row(4), "M34", "pfet_01v8", "master_fb", "master_b", "VDD", "VDD", 0.42, 0.15, note="weak keeper")
    sheet.fet(x, row(5), "M35", "nfet_01v8", "master_fb", "master_b", "VSS", "VSS", 0.42, 0.15, note="weak keeper")
    sheet.fet(x, row(6), "M36", "nfet_01v8", "master", "ph2_buf", "master_fb", "VSS", 0.42, 0.15, note="min TG")
    sheet.fet(x, row(7), "M37", "pfet_01v8", "master", "ph2_b", "master_fb", "VDD", 0.42, 0.15, note="min TG")

    # capture slave
    x = col[4]
    sheet.text(x - 40, row(0) - 80, "capture slave, open while PH2 is high, cleared by PH1")
    sheet.fet(x, row(0), "M40", "nfet_01v8", "slave", "ph2_buf", "master_b", "VSS", 0.42, 0.15, note="min TG")
    sheet.fet(x, row(1), "M41", "pfet_01v8", "slave", "ph2_b", "master_b", "VDD", 0.42, 0.15, note="min TG")
    sheet.fet(x, row(2), "M42", "pfet_01v8", "nor_mid", "ph1_buf", "VDD", "VDD", 1.68, 0.15, note="NOR, series pull-up")
    sheet.fet(x, row(3), "M43", "pfet_01v8", "held", "slave", "nor_mid", "VDD", 1.68, 0.15, note="NOR, series pull-up")
    sheet.fet(x, row(4), "M44", "nfet_01v8", "held", "slave", "VSS", "VSS", 0.42, 0.15, note="min")
    sheet.fet(x, row(5), "M45", "nfet_01v8", "held", "ph1_buf", "VSS", "VSS", 0.42, 0.15, note="clear, min")
    sheet.fet(x, row(6), "M46", "pfet_01v8", "held_b", "held", "VDD", "VDD", 0.84, 0.15, note="min inverter")
    sheet.fet(x, row(7), "M47", "nfet_01v8", "held_b", "held", "VSS", "VSS", 0.42, 0.15, note="min inverter")
    sheet.fet(x, row(8), "M48", "nfet_01v8", "slave", "ph2_b", "held_b", "VSS", 0.42, 0.15, note="keeper TG")
    sheet.fet(x, row(9), "M49", "pfet_01v8", "slave", "ph2_buf", "held_b", "VDD", 0.42, 0.15, note="keeper TG")
    sheet.fet(x, row(10), "M50", "pfet_01v8", "OUT", "held_b", "VDD", "VDD", 2.0, 0.15, note="20 fF of gating and a pin")
    sheet.fet(x, row(11), "M51", "nfet_01v8", "OUT", "held_b", "VSS", "VSS", 1.0, 0.15, note="20 fF of gating and a pin")

    # wire loads
    x = col[2]
    sheet.text(x - 40, row(9) - 60, "estimated wire loads")
    sheet.wire_cap(x, row(9), "CW1", "clk", "VSS", "5f")
    sheet.wire_cap(x + 120, row(9), "CW2", "outl", "VSS", "1f")
    sheet.wire_cap(x + 240, row(9), "CW3", "outr", "VSS", "1f")
    sheet.wire_cap(x, row(11), "CW4", "ph2_buf", "VSS", "2f")
    sheet.wire_cap(x + 120, row(11), "CW5", "ph1_buf", "VSS", "2f")

    sheet.write(path)
    return sheet


if __name__ == "__main__":
    build(P, sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "strongarm.sch"))
