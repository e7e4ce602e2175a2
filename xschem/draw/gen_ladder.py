"""Write xschem/threshold_ladder.sch from its size table."""
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import Sheet

P = dict(wr=1, lr=18, wcg=30, wcf=22)


def build(p, path):
    sheet = Sheet()
    sheet.text(-440, -400, "Comparator threshold ladder")
    sheet.pins([("VREFP", "in"), ("VREFN", "in"), ("THP", "out"), ("THN", "out"), ("VSS", "io")])

    # sixteen equal units, taps after the seventh and ninth
    nets = ["VREFP"] + [f"n{k}" for k in range(1, 16)] + ["VREFN"]
    nets[7] = "THP"
    nets[9] = "THN"
    for k in range(16):
        note = "unit, matches R1"
        if k == 0:
            note = "6.2k unit for 10 uA, wide for matching"
        sheet.res(0, 80 * k, f"R{k + 1}", nets[k], nets[k + 1], "VSS", p["wr"], p["lr"], note=note)

    # tap decoupling
    sheet.text(360, 420, "tap decoupling")
    sheet.mim(400, 520, "C1", "THP", "VSS", p["wcg"], p["wcg"], note="1.8 pF against common-mode kickback")
    sheet.mim(400, 680, "C2", "THN", "VSS", p["wcg"], p["wcg"], note="matches C1")
    sheet.mim(400, 840, "C3", "THP", "THN", p["wcf"], p["wcf"], note="1 pF, holds THP - THN")

    # wire loads
    sheet.text(760, 420, "estimated wire loads")
    sheet.wire_cap(800, 520, "CW1", "THP", "VSS", "10f")
    sheet.wire_cap(800, 680, "CW2", "THN", "VSS", "10f")

    sheet.write(path)
    return sheet


if __name__ == "__main__":
    build(P, sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "threshold_ladder.sch"))
