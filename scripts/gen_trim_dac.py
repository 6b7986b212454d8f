#!/usr/bin/env python3
"""Trim DAC and slice divider schematics

Types out the three regular trim leaves of kohl_rail as xschem schematics and symbols:
trim_dac (the ungated 8-bit DAC), trim_div_n (DN, the NMOS slice's divider) and trim_div_p
(DP, the PMOS slice's divider).

Usage: python3 scripts/gen_trim_dac.py [FOLDER]   (default: xschem/)
"""
import os
import sys

NBITS_DAC = 8
NBITS_DIV = 7

# steering switches: one small size for every bit, so the folding nodes see few, equal loads
N_SWITCH = dict(model="nfet_01v8_lvt", w=0.42, l=0.15)
P_SWITCH = dict(model="pfet_01v8_lvt", w=0.42, l=0.35)

# estimated wire loads (no layout drawn): about 0.1 fF/um of metal
CW_BIT = "3f"       # a bit's local node
CW_OUT = "10f"      # IA and IB, about 100 um to the folding nodes
CW_REF = "20f"      # a gate line across the unit array
CW_SLICE = "20f"    # the slice's tied drains, from the input pairs

LEAVES = {
    "trim_dac": dict(
        title="trim_dac: the ungated 8-bit DAC, sinking from IA (FB) or IB (FA) at every common mode",
        kind="dac",
        notes=[
            "Unit u: nfet_01v8 W 1 L 20 a unit (bit k: 2^k fingers), 23.2 nA at tt (16.9 ss_cold, 31.6 ff_hot; model bench fit, clean-clone run of bc5e194).",
            "FULL low searches bits 7 to 1 (2u, 0.37 to 0.42 mV at the input); bit 0 is its half step.",
            "With FULL high it carries 192 - DM, so that DM taken off here cancels DM added on both slices",
            "wherever one pair alone conducts.",
            "Reference: 22 units (MR and MR2, W 11 L 20 each) under the diode-connected cascodes MCR and MCR2,",
            "fed IREF from the bias cell's MDAC and MDAC2 (pfet_01v8 W 12 L 12.5 each, the tails' finger width,",
            "so u follows the tails over the corners). NG carries the gates of 291 units, about 26 pF: 22",
            "reference units, not 11, halve its settling time constant (6 us at ss_cold with 11).",
            "Reference start-up: MKR, a copy of MDAC, against MKS, 14 units on NG, holds KX high until NG",
            "carries 11/14 of its final current; until then MKN passes MKP's 1 uA into NG. The trip stays",
            "below the final current over mismatch and corners, since it is the ratio of two mirrors alike,",
            "so MKN is off in use (KX about 60 mV) and MKR's 11 u flows through MKS.",
            "Cascodes: nfet_01v8_lvt L 0.5, 0.42 um of width a unit, so every unit's drain sits at the",
            "reference's V_DS whatever its bit (without them the switch drop differs from bit 0 to bit 7).",
            "Switches: nfet_01v8_lvt W/L 0.42/0.15 into IA (gate Dk) or IB (gate DBk), one size for every bit.",
            "u sigma(I)/I about 1.7% a unit (kit Vt mismatch over 20 um2, near weak inversion).",
        ]),
    "trim_div_n": dict(
        title="trim_div_n: DN, the NMOS slice's divider, sinking from IA (FB) or IB (FA)",
        kind="div_n",
        notes=[
            "Common-gate nfet_01v8_lvt devices with their sources on the slice's tied drains DTN and their",
            "gates on VDD, in weak inversion, so the slice's current divides by width: bit k takes 2^k units",
            "(W 1 L 8 a unit, 2^k fingers), the half step half a unit (W 1 L 16). Sum: 127.5 units.",
            "Gate on VDD: at the high tap DTN sits 0.19 V or more above the tail node TN and 0.34 V or more",
            "below the folding nodes at every corner, so the slice and the divider both stay in saturation.",
            "u = 22.3 nA at tt (15.0 ss_cold, 32.1 ff_hot) where the NMOS pair alone conducts.",
            "Switches: pfet_01v8_lvt W/L 0.42/0.35 from IA (gate DBk) or IB (gate Dk); the half unit to",
            "IA while H is high, to IB in the compares that dump it.",
            "Unit sigma(I)/I about 6% (lvt Vt mismatch over 8 um2 in weak inversion): larger units would",
            "load DTN beyond its recovery after the NMOS pair turns back on.",
        ]),
    "trim_div_p": dict(
        title="trim_div_p: DP, the PMOS slice's divider, sourcing into IA (GA) or IB (GB)",
        kind="div_p",
        notes=[
            "Common-gate pfet_01v8_lvt devices with their sources and bodies on the slice's tied drains DTP",
            "and their gates on VSS, in weak inversion: bit k takes 2^k units (W 0.5 L 16 a unit), the half",
            "step half a unit (two units in series). Body on source keeps DTP as low as a grounded gate",
            "allows; the units' high current density (W/L 1/32) keeps it 0.19 V or more above GA and GB",
            "at every corner, where a divider at W/L 1/4 fell into triode at ff, 85 C (DTP 0.07 V over GA)",
            "and its resistive path between GA and GB cost 9 dB of gain and 13 deg of phase margin.",
            "At the low tap the slice keeps only 0.14 V across it, so its share falls there.",
            "u = 20.5 nA at tt (11.5 ss_cold, 32.0 ff_hot) at the low tap, where the PMOS pair alone conducts.",
            "Switches: nfet_01v8_lvt W/L 0.42/0.15 into IA (gate Dk) or IB (gate DBk); the half unit into",
            "IA while H is high.",
        ]),
}

PIN_OFFSETS = dict(D=(20, -30), G=(-20, 0), S=(20, 30), B=(20, 0))
CAP_PINS = dict(p=(0, -30), m=(0, 30))


def ports(spec):
    if spec["kind"] == "dac":
        return (["VDD", "VSS", "IA", "IB", "IREF", "VBP"] + ["D%d" % k for k in range(NBITS_DAC)]
                + ["DB%d" % k for k in range(NBITS_DAC)])
    slice_node = "DTN" if spec["kind"] == "div_n" else "DTP"
    return (["VDD", "VSS", "IA", "IB", slice_node] + ["D%d" % k for k in range(NBITS_DIV)]
            + ["DB%d" % k for k in range(NBITS_DIV)] + ["H", "HB"])


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0

    def text(self, s, x, y, size=0.25):
        s = s.replace("{", "\\{").replace("}", "\\}")
        self.lines.append("T {%s} %d %d 0 0 %.2f %.2f {}" % (s, x, y, size, size))

    def place(self, sym, x, y, attrs, pins, nets):
        self.lines.append("C {%s} %d %d 0 0 {%s}" % (sym, x, y, attrs))
        for pin, (dx, dy) in pins.items():
            self.labels += 1
            self.lines.append("C {lab_pin.sym} %d %d 0 0 {name=l%d lab=%s}"
                              % (x + dx, y + dy, self.labels, nets[pin]))

    def fet(self, name, dev, fingers, x, y, d, g, s, b):
        w = round(dev["w"] * fingers, 4)
        attrs = ("name=%s W=%g L=%g nf=%d mult=1 "
                 "ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
                 "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
                 "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0 model=%s spiceprefix=X"
                 % (name, w, dev["l"], fingers, dev["model"]))
        self.place("sky130_fd_pr/%s.sym" % dev["model"], x, y, attrs, PIN_OFFSETS,
                   dict(D=d, G=g, S=s, B=b))

    def cap(self, name, value, x, y, p, m):
        self.place("capa.sym", x, y, "name=%s m=1 value=%s" % (name, value), CAP_PINS, dict(p=p, m=m))


def schematic(name, spec):
    sheet = Sheet()
    y = -1200
    for line in ["Generated by scripts/gen_trim_dac.py; not edited by hand.", spec["title"] + "."] + spec["notes"]:
        sheet.text(line, -400, y)
        y += 30
    y0 = y + 80
    for i, port in enumerate(ports(spec)):
        sym = "iopin.sym" if port in ("VDD", "VSS", "IA", "IB", "DTN", "DTP") else "ipin.sym"
        sheet.lines.append("C {%s} %d %d 0 0 {name=p%d lab=%s}" % (sym, -700, y0 + 30 * i, i + 1, port))
    if spec["kind"] == "dac":
        dac(sheet, y0)
    else:
        divider(sheet, y0, spec["kind"] == "div_n")
    return "\n".join(sheet.lines) + "\n"


def dac(sheet, y0):
    unit = dict(model="nfet_01v8", w=1, l=20)
    cascode = dict(model="nfet_01v8_lvt", w=0.42, l=0.5)
    sheet.text("Reference: 2 x 11 units and their cascodes, all diode-connected.", -400, y0 - 90)
    sheet.fet("MR", unit, 11, -400, y0, "NG", "NG", "VSS", "VSS")
    sheet.fet("MCR", cascode, 11, -250, y0, "IREF", "IREF", "NG", "VSS")
    sheet.fet("MR2", unit, 11, -100, y0, "NG", "NG", "VSS", "VSS")
    sheet.fet("MCR2", cascode, 11, 50, y0, "IREF", "IREF", "NG", "VSS")
    # charge NG from MKP until MKS outweighs MKR (the kit's pfet symbol has its source at the top pin)
    sheet.text("Reference start-up: MKN passes MKP's current into NG while KX is high.", 200, y0 - 150)
    sheet.text("MKR: a copy of MDAC, 11 u. MKS: 14 units, so KX falls once NG carries 11/14 of its final current.",
               200, y0 - 120)
    sheet.text("MKP: W/L 6/2, half the bias diode MB3, about 1 uA. MKN: L 0.5, under 3 aA in use.", 200, y0 - 90)
    sheet.fet("MKR", dict(model="pfet_01v8", w=12, l=12.5), 1, 200, y0, "VDD", "VBP", "KX", "VDD")
    sheet.fet("MKS", unit, 14, 350, y0, "KX", "NG", "VSS", "VSS")
    sheet.fet("MKP", dict(model="pfet_01v8", w=6, l=2), 1, 500, y0, "VDD", "VBP", "KS", "VDD")
    sheet.fet("MKN", dict(model="nfet_01v8", w=0.42, l=0.5), 1, 650, y0, "KS", "KX", "NG", "VSS")
    sheet.cap("Cw_KX", CW_BIT, 800, y0, "KX", "VSS")
    sheet.cap("Cw_KS", CW_BIT, 900, y0, "KS", "VSS")
    for k in range(NBITS_DAC):
        y = y0 + 200 * (k + 1)
        sheet.text("Bit %d: %d unit%s." % (k, 2 ** k, "" if k == 0 else "s"), -400, y - 90)
        sheet.fet("MSA%d" % k, N_SWITCH, 1, -400, y, "IA", "D%d" % k, "N%d" % k, "VSS")
        sheet.fet("MSB%d" % k, N_SWITCH, 1, -400, y + 100, "IB", "DB%d" % k, "N%d" % k, "VSS")
        sheet.cap("Cw_N%d" % k, CW_BIT, -300, y, "N%d" % k, "VSS")
        sheet.fet("MC%d" % k, cascode, 2 ** k, -200, y, "N%d" % k, "IREF", "U%d" % k, "VSS")
        sheet.cap("Cw_U%d" % k, CW_BIT, -100, y + 60, "U%d" % k, "VSS")
        sheet.fet("MU%d" % k, unit, 2 ** k, 0, y, "U%d" % k, "NG", "VSS", "VSS")
    y = y0 + 200 * (NBITS_DAC + 1)
    sheet.text("Estimated wire loads (no layout drawn).", -400, y - 60)
    sheet.cap("Cw_IA", CW_OUT, -400, y, "IA", "VSS")
    sheet.cap("Cw_IB", CW_OUT, -250, y, "IB", "VSS")
    sheet.cap("Cw_NG", CW_REF, -100, y, "NG", "VSS")
    sheet.cap("Cw_IREF", CW_REF, 50, y, "IREF", "VSS")


def divider(sheet, y0, sink):
    if sink:
        unit = dict(model="nfet_01v8_lvt", w=1, l=8)
        half = dict(model="nfet_01v8_lvt", w=1, l=16)
        switch, node, gate, body, rail = P_SWITCH, "DTN", "VDD", "VSS", "VDD"
    else:
        unit = dict(model="pfet_01v8_lvt", w=0.5, l=16)
        half = dict(model="pfet_01v8_lvt", w=0.5, l=16)
        switch, node, gate, body, rail = N_SWITCH, "DTP", "VSS", "DTP", "VSS"
    bits = [(str(k), 2 ** k, unit, "D%d" % k, "DB%d" % k) for k in range(NBITS_DIV)] + [("H", 1, half, "H", "HB")]
    for row, (bit, fingers, device, on, off) in enumerate(bits):
        y = y0 + 200 * row
        label = "half a unit" if bit == "H" else "%d unit%s" % (fingers, "" if fingers == 1 else "s")
        sheet.text("Bit %s: %s." % (bit, label), -400, y - 90)
        steer = "Y" + bit
        # steer to IA or IB: pfet switches conduct with the gate low, nfet ones with it high
        gate_a, gate_b = (off, on) if sink else (on, off)
        sheet.fet("MSA" + bit, switch, 1, -400, y, "IA" if sink else steer, gate_a, steer if sink else "IA", rail)
        sheet.fet("MSB" + bit, switch, 1, -400, y + 100, "IB" if sink else steer, gate_b, steer if sink else "IB", rail)
        sheet.cap("Cw_Y" + bit, CW_BIT, -300, y, steer, "VSS")
        # the kit's pfet symbol has its source at the top pin: DTP goes there
        if sink:
            sheet.fet("MD" + bit, device, fingers, -200, y, steer, gate, node, body)
        elif bit == "H":
            # half a unit: two units in series, as long as the kit's longest binned device allows
            sheet.fet("MDH", device, 1, -200, y, node, gate, "ZH", body)
            sheet.fet("MDHB", device, 1, -50, y, "ZH", gate, steer, body)
        else:
            sheet.fet("MD" + bit, device, fingers, -200, y, node, gate, steer, body)
    y = y0 + 200 * len(bits)
    sheet.text("Estimated wire loads (no layout drawn).", -400, y - 60)
    sheet.cap("Cw_IA", CW_OUT, -400, y, "IA", "VSS")
    sheet.cap("Cw_IB", CW_OUT, -250, y, "IB", "VSS")
    sheet.cap("Cw_" + node, CW_SLICE, -100, y, node, "VSS")


def symbol(name, spec):
    names = ports(spec)
    left = [p for p in names if p not in ("VDD", "VSS", "IA", "IB")]
    height = 20 * len(left) + 40
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}",
             "L 4 -120 -40 120 -40 {}", "L 4 -120 %d 120 %d {}" % (height, height),
             "L 4 -120 -40 -120 %d {}" % height, "L 4 120 -40 120 %d {}" % height,
             "T {%s} -60 -65 0 0 0.3 0.3 {}" % name]
    for number, port in enumerate(names, 1):
        if port in ("VDD", "VSS", "IA", "IB"):
            x, y, direction = 140, {"VDD": -20, "VSS": 0, "IA": 40, "IB": 60}[port], "inout"
            lines.append("B 5 %.1f %.1f %.1f %.1f {name=%s dir=%s pinnumber=%d}"
                         % (x - 2.5, y - 2.5, x + 2.5, y + 2.5, port, direction, number))
            lines.append("L 4 120 %d 140 %d {}" % (y, y))
            lines.append("T {%s} 115 %d 0 1 0.2 0.2 {}" % (port, y - 6))
        else:
            y = 20 * left.index(port) - 20
            direction = "inout" if port in ("DTN", "DTP") else "in"
            lines.append("B 5 -142.5 %.1f -137.5 %.1f {name=%s dir=%s pinnumber=%d}"
                         % (y - 2.5, y + 2.5, port, direction, number))
            lines.append("L 4 -140 %d -120 %d {}" % (y, y))
            lines.append("T {%s} -115 %d 0 0 0.2 0.2 {}" % (port, y - 6))
    return "\n".join(lines) + "\n"


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    folder = sys.argv[1] if len(sys.argv) > 1 else os.path.join(root, "xschem")
    os.makedirs(folder, exist_ok=True)
    for name, spec in LEAVES.items():
        print("gen_trim_dac: writing %s.sch and %s.sym" % (name, name))
        with open(os.path.join(folder, name + ".sch"), "w") as f:
            f.write(schematic(name, spec))
        with open(os.path.join(folder, name + ".sym"), "w") as f:
            f.write(symbol(name, spec))


if __name__ == "__main__":
    main()
