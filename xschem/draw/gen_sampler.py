"""Write xschem/sampler.sch from its size table.

python3 gen_sampler.py [OUT.sch [key=value ...]]: key=value overrides a size for a trial copy.
"""
import math
import os
import sys

SIZES = dict(
    # input transmission gates and their dummies
    tg_n_w=5, tg_n_l=0.35, tg_n_nf=2,
    tg_p_w=40, tg_p_l=0.35, tg_p_nf=8,
    tg_p_body="VREFP",  # VREFP, VDD or source (the side's input pin)
    dummy_p_body="source",  # node (its own bottom plate) or as tg_p_body
    dummy_n_w=2.5, dummy_n_nf=1,
    dummy_p_w=20.84, dummy_p_nf=4,
    dummy_n_drv_wn=1, dummy_n_drv_wp=2, dummy_p_drv_wn=3, dummy_p_drv_wp=6,
    # bottom-plate short
    short_n_w=120, short_n_l=0.15, short_n_nf=24,
    short_p_w=12, short_p_l=0.35, short_p_nf=4,  # 0: no PMOS half
    short_p_body="VREFP",
    short_dummies=1, short_present=1, short_static=0, short_dummy_n_w=60, short_dummy_p_w=6,
    # top-plate switch to VB, optional half-size dummy (0: none)
    top_w=4, top_l=0.15, top_dummy_w=2, top_vb_dummy_w=0, top_model="nfet_01v8_lvt",
    top_drv_wn=3, top_drv_wp=6,
    # DAC unit switches
    dac_n_w=8, dac_p_w=32,
    # capacitor units (about 0.2 pF)
    unit_w=9.8, unit_l=9.8,
    # reference decoupling (10 x 2 pF)
    decap_w=31.5, decap_l=31.5, decap_mf=10,
    # track drivers
    drv_n_wn=3, drv_n_wp=6, drv_p_wn=18, drv_p_wp=45,
    pre_n_wn=1, pre_n_wp=2, pre_p_wn=6, pre_p_wp=12,
    first_wn=2, first_wp=2,
    # PH2 delay, step launch and switch gating
    delay_l=1.15, delay_wn=1, delay_wp=2, delay_stages=2, late_wn=8, late_wp=16,
    gate_wn=18, gate_wp=12,
    drive_wn=8, drive_wp=16,
    # short chain: a copy of the decision gate, then four inverters
    short_inv1_wn=3, short_inv1_wp=3, short_inv2_wn=6, short_inv2_wp=16,
    short_inv3_wn=32, short_inv3_wp=80, short_inv4_wn=20, short_inv4_wp=40,
    # wire estimates
    cw_plate="15f", cw_track="10f",
)

FET_TAIL = (
    "nf={nf}\n"
    "mult=1\n"
    "ad=\"'int((nf+1)/2) * W/nf * 0.29'\" \n"
    "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
    "as=\"'int((nf+2)/2) * W/nf * 0.29'\" \n"
    "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
    "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\n"
    "sa=0 sb=0 sd=0\n"
)

OFFSETS = {
    "n": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "p": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
}


def fingers(width, longest=5.0):
    """Fewest fingers of at most `longest` um that keep each finger on the 5 nm grid."""
    count = max(1, math.ceil(width / longest - 1e-9))
    while abs(width / count * 200 - round(width / count * 200)) > 1e-6:
        count += 1
    return count


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0
        self.names = set()

    def _name(self, name):
        assert name not in self.names, name
        self.names.add(name)

    def text(self, x, y, words, size=0.25):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, x, y, net):
        self.labels += 1
        self.lines.append(
            f"C {{devices/lab_pin.sym}} {x} {y} 0 0 {{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def pin(self, kind, x, y, net, number):
        sym = {"in": "ipin", "out": "opin", "io": "iopin"}[kind]
        self.lines.append(f"C {{devices/{sym}.sym}} {x} {y} 0 0 {{name=p{number} lab={net}}}")

    def fet(self, x, y, name, model, d, g, s, b, w, l, nf=None, note=None):
        self._name(name)
        if nf is None:
            nf = fingers(w)
        kind = "n" if model.startswith("nfet") else "p"
        self.lines.append(
            f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\nW={w:g}\nL={l:g}\n"
            + FET_TAIL.format(nf=nf) + f"model={model}\nspiceprefix=X\n}}")
        for pin, net in (("D", d), ("G", g), ("S", s), ("B", b)):
            dx, dy = OFFSETS[kind][pin]
            self.label(x + dx, y + dy, net)
        if note:
            self.text(x + 50, y - 40, note, 0.2)

    def mim(self, x, y, name, top, bottom, w, l, mf=1, note=None):
        self._name(name)
        self.lines.append(
            f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 "
            f"{{name={name} model=cap_mim_m3_1 W={w} L={l} MF={mf} spiceprefix=X}}")
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)
        if note:
            self.text(x + 20, y - 10, note, 0.2)

    def wire_cap(self, x, y, name, net, value, note=None):
        self._name(name)
        self.lines.append(f"C {{devices/capa.sym}} {x} {y} 0 0 {{name={name}\nm=1\nvalue={value}}}")
        self.label(x, y - 30, net)
        self.label(x, y + 30, "VSS")
        if note:
            self.text(x + 20, y - 10, note, 0.2)

    # logic in transistors, one gate a cell of the grid
    def inv(self, x, y, name, a, out, wn, wp, l=0.15, note=None):
        self.fet(x, y - 40, f"M{name}P", "pfet_01v8", out, a, "VDD", "VDD", wp, l, note=note)
        self.fet(x, y + 40, f"M{name}N", "nfet_01v8", out, a, "VSS", "VSS", wn, l, note=note)

    def nand(self, x, y, name, a, b, out, wn, wp, l=0.15, note=None):
        mid = f"{name.lower()}_stack"
        self.fet(x, y - 60, f"M{name}PA", "pfet_01v8", out, a, "VDD", "VDD", wp, l, note=note)
        self.fet(x + 160, y - 60, f"M{name}PB", "pfet_01v8", out, b, "VDD", "VDD", wp, l, note=note)
        self.fet(x, y + 20, f"M{name}NA", "nfet_01v8", out, a, mid, "VSS", wn, l, note=note)
        self.fet(x, y + 100, f"M{name}NB", "nfet_01v8", mid, b, "VSS", "VSS", wn, l, note=note)

    def nand3(self, x, y, name, a, b, c, out, wn, wp, l=0.15, note=None):
        """Input a sits next to the output, c next to VSS."""
        low, high = f"{name.lower()}_stack1", f"{name.lower()}_stack2"
        self.fet(x, y - 60, f"M{name}PA", "pfet_01v8", out, a, "VDD", "VDD", wp, l, note=note)
        self.fet(x + 160, y - 60, f"M{name}PB", "pfet_01v8", out, b, "VDD", "VDD", wp, l, note=note)
        self.fet(x + 320, y - 60, f"M{name}PC", "pfet_01v8", out, c, "VDD", "VDD", wp, l, note=note)
        self.fet(x, y + 20, f"M{name}NA", "nfet_01v8", out, a, high, "VSS", wn, l, note=note)
        self.fet(x, y + 100, f"M{name}NB", "nfet_01v8", high, b, low, "VSS", wn, l, note=note)
        self.fet(x, y + 180, f"M{name}NC", "nfet_01v8", low, c, "VSS", "VSS", wn, l, note=note)

    def nor(self, x, y, name, a, b, out, wn, wp, l=0.15, note=None):
        mid = f"{name.lower()}_stack"
        self.fet(x, y - 100, f"M{name}PA", "pfet_01v8", mid, a, "VDD", "VDD", wp, l, note=note)
        self.fet(x, y - 20, f"M{name}PB", "pfet_01v8", out, b, mid, "VDD", wp, l, note=note)
        self.fet(x, y + 60, f"M{name}NA", "nfet_01v8", out, a, "VSS", "VSS", wn, l, note=note)
        self.fet(x + 160, y + 60, f"M{name}NB", "nfet_01v8", out, b, "VSS", "VSS", wn, l, note=note)

    def write(self, path):
        with open(path, "w") as handle:
            handle.write("\n".join(self.lines) + "\n")


def body_net(choice, source):
    return source if choice == "source" else choice


def build(z):
    s = Sheet()
    s.text(-1400, -1900, "Bottom-plate sampler and 1.5-bit sub-DAC", 0.5)
    s.text(-1400, -1960, "Generated by xschem/draw/gen_sampler.py from its size table")

    # ports in order
    ports = [("in", "VINP"), ("in", "VINN"), ("io", "TOPP"), ("io", "TOPN"), ("in", "VB"),
             ("in", "VREFP"), ("in", "VREFN"), ("in", "HIGH"), ("in", "LOW"), ("in", "PH1"),
             ("in", "PH1E"), ("in", "PH2"), ("io", "VDD"), ("io", "VSS")]
    for k, (kind, net) in enumerate(ports):
        s.pin(kind, -1400, -1700 + 40 * k, net, k + 1)

    # input switches and dummies
    x0, y0 = -800, -1700
    s.text(x0 - 60, y0 - 110, "input switches and dummies")
    s.text(x0 - 60, y0 - 80, "P wells on VREFP: on the input pins they would be forward-biased while BP and BN are shorted.", 0.2)
    for side, vin, bp, col in (("P", "VINP", "BP", 0), ("N", "VINN", "BN", 1)):
        x = x0 + 900 * col
        well = body_net(z["tg_p_body"], vin)
        s.fet(x, y0, f"MTN{side}", "nfet_01v8_lvt", vin, "track_n", bp, "VSS",
              z["tg_n_w"], z["tg_n_l"], z["tg_n_nf"], note="flat resistance at ss_cold")
        s.fet(x, y0 + 160, f"MTP{side}", "pfet_01v8_lvt", vin, "track_p", bp, well,
              z["tg_p_w"], z["tg_p_l"], z["tg_p_nf"], note="HD3 at ss_cold")
        s.fet(x + 400, y0, f"MDN{side}", "nfet_01v8_lvt", bp, "dummy_n", bp, "VSS",
              z["dummy_n_w"], z["tg_n_l"], z["dummy_n_nf"], note="half of MTN")
        dummy_well = bp if z["dummy_p_body"] == "node" else well
        s.fet(x + 400, y0 + 160, f"MDP{side}", "pfet_01v8_lvt", bp, "dummy_p", bp, dummy_well,
              z["dummy_p_w"], z["tg_p_l"], z["dummy_p_nf"], note="half of MTP, trimmed for zero net charge")

    # bottom-plate short
    x, y = x0, y0 + 400
    s.text(x - 60, y - 110, "bottom-plate short, closed with the DAC flips")
    s.text(x - 60, y - 80, "Wide because the DAC flip kicks BP and BN apart, and the step delay grows with the "
           "short's resistance.", 0.2)
    # measurement variant only: short held open, dummies held on
    gate_n, gate_p = ("VSS", "VDD") if z["short_static"] else ("short_n", "short_p")
    dummy_n, dummy_p = ("VDD", "VSS") if z["short_static"] else ("short_p", "short_n")
    # two halves with drain and source swapped, so BP and BN carry equal junctions
    for k, (drain, source) in enumerate((("BP", "BN"), ("BN", "BP")) if z["short_present"] else ()):
        s.fet(x + 800 * k, y, f"MSN{k + 1}", "nfet_01v8_lvt", drain, gate_n, source, "VSS",
              z["short_n_w"] / 2, z["short_n_l"], max(1, z["short_n_nf"] // 2), note="step skew at ss_cold")
        if z["short_p_w"]:
            s.fet(x + 800 * k + 400, y, f"MSP{k + 1}", "pfet_01v8_lvt", drain, gate_p, source, z["short_p_body"],
                  z["short_p_w"] / 2, z["short_p_l"], max(1, z["short_p_nf"] // 2), note="small: evens out the dummy charge curvature")
    if z["short_dummies"]:
        half_n, half_p = z["short_dummy_n_w"], z["short_dummy_p_w"]
        nf_n, nf_p = max(1, z["short_n_nf"] // 2), max(1, z["short_p_nf"] // 2)
        for k, node in enumerate(("BP", "BN")):
            s.fet(x + 400 * k, y + 160, f"MSDN{node[1]}", "nfet_01v8_lvt", node, dummy_n, node, "VSS",
                  half_n, z["short_n_l"], nf_n, note="half of MSN")
            if half_p:
                s.fet(x + 400 * k, y + 320, f"MSDP{node[1]}", "pfet_01v8_lvt", node, dummy_p, node, z["short_p_body"],
                      half_p, z["short_p_l"], nf_p, note="half of MSP")

    # top-plate switches
    s.text(x + 900 - 60, y - 80, "top plates to VB")
    x += 400
    s.fet(x + 900, y, "MBP", z["top_model"], "TOPP", "top_gate", "VB", "VSS",
          z["top_w"], z["top_l"], note="1 ns at ss_cold with VB at 0.65 V")
    s.fet(x + 1300, y, "MBN", z["top_model"], "TOPN", "top_gate", "VB", "VSS",
          z["top_w"], z["top_l"], note="1 ns at ss_cold with VB at 0.65 V")
    if z["top_dummy_w"]:
        s.fet(x + 900, y + 160, "MBDP", z["top_model"], "TOPP", "top_dummy", "TOPP", "VSS",
              z["top_dummy_w"], z["top_l"], note="half of MBP")
        s.fet(x + 1300, y + 160, "MBDN", z["top_model"], "TOPN", "top_dummy", "TOPN", "VSS",
              z["top_dummy_w"], z["top_l"], note="half of MBN")
    if z["top_vb_dummy_w"]:
        s.fet(x + 1700, y + 160, "MBDB", z["top_model"], "VB", "top_dummy", "VB", "VSS",
              z["top_vb_dummy_w"], z["top_l"], note="takes the VB share of both switches")

    # capacitor array
    x, y = x0, y0 + 700
    s.text(x - 60, y - 80, "input capacitors, 8 units a side")
    for side, top, bottom, row in (("P", "TOPP", "BP", 0), ("N", "TOPN", "BN", 1)):
        for k in range(8):
            s.mim(x + 220 * k, y + 160 * row, f"CI{side}{k + 1}", top, bottom,
                  z["unit_w"], z["unit_l"], note="unit 0.2 pF")

    # DAC units
    x, y = x0, y0 + 1100
    s.text(x - 60, y - 80, "DAC units: A precharged to VREFP, B to VREFN")
    units = (("CDAP", "TOPP", "DAP"), ("CDBP", "TOPP", "DBP"), ("CDAN", "TOPN", "DAN"), ("CDBN", "TOPN", "DBN"))
    for k, (name, top, bottom) in enumerate(units):
        s.mim(x + 220 * k, y, name, top, bottom, z["unit_w"], z["unit_l"], note="C_in / 8")

    # DAC switches: hold keeps the precharge level, flip goes to the other reference
    x, y = x0, y0 + 1350
    s.text(x - 60, y - 80, "DAC switches")
    switches = (
        ("AP", ("p", "VREFP", "hold_low_b"), ("n", "VREFN", "flip_low")),
        ("BP", ("n", "VREFN", "hold_high"), ("p", "VREFP", "flip_high_b")),
        ("AN", ("p", "VREFP", "hold_high_b"), ("n", "VREFN", "flip_high")),
        ("BN", ("n", "VREFN", "hold_low"), ("p", "VREFP", "flip_low_b")),
    )
    for k, (unit, hold, flip) in enumerate(switches):
        for j, (role, (kind, ref, gate)) in enumerate((("H", hold), ("F", flip))):
            if kind == "n":
                s.fet(x + 400 * k, y + 160 * j, f"M{role}{unit}", "nfet_01v8", f"D{unit}", gate, ref, "VSS",
                      z["dac_n_w"], 0.15, note="flip settles in 0.3 ns at ss_cold")
            else:
                s.fet(x + 400 * k, y + 160 * j, f"M{role}{unit}", "pfet_01v8", f"D{unit}", gate, ref, "VDD",
                      z["dac_p_w"], 0.15, note="as fast as the NMOS")

    # reference decoupling
    x, y = x0 + 1700, y0 + 1100
    s.text(x - 60, y - 80, "reference decoupling")
    s.mim(x, y, "CRP", "VREFP", "VSS", z["decap_w"], z["decap_l"], z["decap_mf"], note="20 pF")
    s.mim(x + 300, y, "CRN", "VREFN", "VSS", z["decap_w"], z["decap_l"], z["decap_mf"], note="20 pF")

    # wire estimates
    x, y = x0 + 1700, y0 + 1350
    s.text(x - 60, y - 80, "wire estimates")
    for k, net in enumerate(("TOPP", "TOPN", "BP", "BN")):
        s.wire_cap(x + 200 * k, y, f"CW{k + 1}", net, z["cw_plate"], note="array routing")
    for k, net in enumerate(("track_n", "track_p")):
        s.wire_cap(x + 200 * k, y + 160, f"CW{k + 5}", net, z["cw_track"], note="to both sides")

    # track drivers: each starts once the short is open
    x, y = x0 + 2500, y0
    s.text(x - 60, y - 150, "track drivers")
    s.text(x - 60, y - 120, "The first gate waits for short_p, so the input switches never meet a closed short.", 0.2)
    chain_n = [(z["pre_n_wn"], z["pre_n_wp"], "fanout 2"), (z["pre_n_wn"] * 2, z["pre_n_wp"] * 2, "fanout 2"),
               (z["drv_n_wn"], z["drv_n_wp"], "fall meets track_p rise")]
    chain_p = [(z["pre_p_wn"], z["pre_p_wp"], "fanout 3.4"),
               (z["drv_p_wn"], z["drv_p_wp"], "fast rise: MTP charge split stays even")]
    for chain, name, row in ((chain_n, "track_n", 0), (chain_p, "track_p", 1)):
        net = f"{name}_start"
        s.nand(x, y + 300 * row, f"{'AB'[row]}0", "PH1", "short_p", net, z["first_wn"], z["first_wp"],
               note="PH1 and short open")
        for k, (wn, wp, note) in enumerate(chain):
            out = name if k == len(chain) - 1 else f"{name}{k + 1}"
            s.inv(x + 400 * (k + 1), y + 300 * row, f"{'AB'[row]}{k + 1}", net, out, wn, wp, note=note)
            net = out
    s.inv(x + 1700, y, "C1", "track_n", "dummy_n", z["dummy_n_drv_wn"], z["dummy_n_drv_wp"],
          note="dummy follows its switch")
    s.inv(x + 1700, y + 300, "C2", "track_p", "dummy_p", z["dummy_p_drv_wn"], z["dummy_p_drv_wp"],
          note="dummy follows its switch")

    # top-plate driver
    y += 700
    s.text(x - 60, y - 80, "top-plate driver")
    s.inv(x, y, "E", "PH1E", "ph1e_b", 1, 2, note="minimum")
    s.inv(x + 400, y, "F", "ph1e_b", "top_gate", z["top_drv_wn"], z["top_drv_wp"], note="fast sampling edge")
    if z["top_dummy_w"] or z["top_vb_dummy_w"]:
        s.inv(x + 800, y, "G", "top_gate", "top_dummy", 1, 2, note="dummy follows its switch")

    # delayed PH2
    y += 300
    s.text(x - 60, y - 80, "PH2 delay: HIGH and LOW settle first")
    net = "PH2"
    for k in range(z["delay_stages"]):
        last = k == z["delay_stages"] - 1
        out = "ph2_late" if last else f"ph2_delay{k + 1}"
        if last:
            s.inv(x + 400 * k, y, f"L{k + 1}", net, out, z["late_wn"], z["late_wp"], note="drives three gates")
        else:
            s.inv(x + 400 * k, y, f"L{k + 1}", net, out, z["delay_wn"], z["delay_wp"], z["delay_l"],
                  note="long L: after HIGH settles")
        net = out

    # step launch: the short and the flips start from one delayed PH2 edge through matched chains
    y += 450
    s.text(x - 60, y - 190, "step launch and switch gating, break-before-make")
    s.text(x - 60, y - 160, "The short starts from a copy of the decision gate, four gates after ph2_late like the "
           "flips, so the input step and the DAC step arrive together.", 0.2)
    s.text(x - 60, y - 130, "PH2 itself ends every enable, so all of them release at the PH2 fall.", 0.2)
    gn, gp, dn, dp = z["gate_wn"], z["gate_wp"], z["drive_wn"], z["drive_wp"]
    chains = (
        ("high", "HIGH", ("hold_high_b", "hold_high", "flip_high", "flip_high_b")),
        ("low", "LOW", ("hold_low_b", "hold_low", "flip_low", "flip_low_b")),
    )
    for k, (tag, cond, (first, second, third, fourth)) in enumerate(chains):
        yy = y + 450 * k
        letter = tag[0].upper()
        enable_b = f"enable_{tag}_b"
        s.nand3(x, yy, f"N{letter}", "ph2_late", cond, "PH2", enable_b, gn, gp, note="decision gate")
        s.nand(x + 500, yy, f"H{letter}", enable_b, fourth, first, dn, dp, note="drives hold PMOS")
        s.inv(x + 900, yy, f"J{letter}", first, second, dn, dp, note="drives hold NMOS")
        s.nor(x + 1300, yy, f"F{letter}", enable_b, second, third, dn, 2 * dp, note="drives flip NMOS")
        s.inv(x + 1700, yy, f"K{letter}", third, fourth, dn, dp, note="drives flip PMOS")

    # the short needs no break-before-make of its own, so plain inverters give it a sharp final edge
    yy = y + 900
    s.nand3(x, yy, "NS", "ph2_late", "track_p", "PH2", "enable_short_b", gn, gp,
            note="copy of the decision gate")
    net = "enable_short_b"
    notes = ("aligns the short with the flips", "aligns the short with the flips", "drives MSN",
             "drives MSP and dummies")
    for j, (out, note) in enumerate(zip(("short_delay1", "short_delay2", "short_n", "short_p"), notes)):
        s.inv(x + 500 + 400 * j, yy, f"S{j + 1}", net, out, z[f"short_inv{j + 1}_wn"], z[f"short_inv{j + 1}_wp"],
              note=note)
        net = out
    return s


if __name__ == "__main__":
    sizes = dict(SIZES)
    for arg in sys.argv[2:]:
        key, _, value = arg.partition("=")
        assert key in sizes, key
        if isinstance(sizes[key], str):
            sizes[key] = value
        else:
            number = float(value)
            sizes[key] = int(number) if number == int(number) and isinstance(sizes[key], int) else number
    default = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "sampler.sch")
    build(sizes).write(sys.argv[1] if len(sys.argv) > 1 else default)
