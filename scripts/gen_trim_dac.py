#!/usr/bin/env python3
"""Gated trim DAC schematics

Types out the three regular trim DAC leaves of kohl_rail as xschem schematics and symbols:
trim_dac_n (DN), trim_dac_p (DP) and trim_dac_m (DM).

Usage: python3 scripts/gen_trim_dac.py [FOLDER]   (default: xschem/)
"""
import os
import sys

NBITS = 7

# Each bit is a replica of an input pair's half: a scaled copy of the pair's tail (gate on VBN or
# VBP) under a gating device with its gate on GP, scaled from the pair's input device. The bit's
# current therefore stops where its pair's tail current does, and only the bit's own small nodes
# move. Steering switches above (DN, DM) or below (DP) send it to IA or IB. The tail copy and the
# gating device of bit k have 2^k fingers of the unit's width, so all bits run at one current
# density; the kit's mismatch scales with the whole area, as 2^k repeated units would.
DACS = {
    "trim_dac_n": dict(
        title="trim_dac_n: DN, the correction that acts where the NMOS pair conducts",
        kind="sink", tail="VBN", gates=["n"],
        tail_model="nfet_01v8", tail_w=0.5, tail_l=20, tail_series=3,
        gate_n=dict(model="nfet_01v8_lvt", w=0.42, l=16),
        notes=[
            "Unit: 16.5 nA at tt (16.1 ss_cold, 23.0 ff_hot), 0.24 mV at the input with the NMOS pair alone.",
            "Tail copy: three nfet_01v8 W 0.5 L 20 in series (an L of 60) on VBN, the tail's current",
            "density (MNT W/L 12/2 at 13 uA). W 0.42 gives no operating point at ss, -40 C.",
            "Gating: nfet_01v8_lvt W 0.42 L 16 a unit. L 16 puts its V_GS at the input device's, so the",
            "tail copy leaves saturation near the common mode where MNT does (about 20 mV lower at ss_cold).",
            "Switches: pfet_01v8_lvt W/L 0.42/0.35 from FB (IA) or FA (IB), gate low to conduct.",
            "Half step: to IA, or to VDD, through two pfet_01v8 W/L 0.42/0.5. While it is dumped its node",
            "sits at VDD, and an lvt switch to IA leaked about 0.1 uA there at ff, 85 C (two units).",
        ]),
    "trim_dac_p": dict(
        title="trim_dac_p: DP, the correction that acts where the PMOS pair conducts",
        kind="source", tail="VBP", gates=["p"],
        tail_model="pfet_01v8", tail_w=0.42, tail_l=20, tail_series=2,
        gate_p=dict(model="pfet_01v8_lvt", w=0.42, l=0.8),
        switch=dict(model="pfet_01v8_lvt", w=0.42, l=5.2),
        notes=[
            "Unit: 15.7 nA at tt (18.7 ss_cold, 15.3 ff_hot), 0.32 mV at the input with the PMOS pair alone",
            "(0.60 mV at ss_cold, where the PMOS pair's gm at the low tap is lowest).",
            "Tail copy: two pfet_01v8 W 0.42 L 20 in series on VBP.",
            "Current switch copy: pfet_01v8_lvt W 0.42 L 5.2 a unit from the tail copy to VSS, gate VCP,",
            "at MPSW's current density, so the copy's source is clamped where TP is.",
            "Gating: pfet_01v8_lvt W 0.42 L 0.8 a unit; its 50% point lies within 11 mV of the PMOS pair's.",
            "Switches: nfet_01v8_lvt W/L 0.42/0.15 into GA (IA) or GB (IB).",
            "Half step: to IA, or to VSS, through two nfet_01v8 W/L 0.42/0.5 (low leakage while dumped).",
        ]),
    "trim_dac_m": dict(
        title="trim_dac_m: DM, the correction that acts only where both pairs conduct",
        kind="sink", tail="VBN", gates=["p", "n"],
        tail_model="nfet_01v8", tail_w=1.35, tail_l=20, tail_series=3,
        gate_n=dict(model="nfet_01v8_lvt", w=0.42, l=7.2),
        gate_p=dict(model="pfet_01v8_lvt", w=0.42, l=0.8),
        notes=[
            "Unit: 51 nA at tt (43 ss_cold, 63 ff_hot), 0.43 mV at the input with both pairs: the only",
            "correction when FULL is low, as the single DAC was.",
            "Tail copy: three nfet_01v8 W 1.35 L 20 in series on VBN (the core's VBNM). Gating: an",
            "nfet_01v8_lvt W 0.42 L 7.2 a unit (the NMOS pair's V_GS) in each bit, and above the switches",
            "one pfet_01v8_lvt a side (W 0.42 L 0.8 a unit, 64 units) with its gate on GP and its source on",
            "FA or FB. FA sits at VCP plus MP7's V_SG, the level at which MPSW clamps the PMOS pair's tail,",
            "so the series pair stops where either input pair does. On its own node the PMOS device's",
            "source does not move with the bit's switch drop (bit 6's drop took it to its turn-off at",
            "ss, -40 C, when each bit had its own).",
            "Switches: pfet_01v8_lvt W/L 0.42/0.35 from FB (IA) or FA (IB), gate low to conduct.",
            "Half step: to IA, or to VDD, through two pfet_01v8 W/L 0.42/0.5 (low leakage while dumped).",
        ]),
}

# sink DACs: switches from the folding nodes (pfet, gate low = on); source DAC: into them (nfet)
# One small size for every bit: the switches sit on the folding nodes, and switches scaled with
# their bits (bit 6 at 64 fingers, 53 um of each kind on each node) took the phase margin at
# ff_hot from 62.8 to 54.1 deg (openloop, characteristics run).
SINK_SWITCH = dict(model="pfet_01v8_lvt", w=0.42, l=0.35)
SOURCE_SWITCH = dict(model="nfet_01v8_lvt", w=0.42, l=0.15)
SINK_DUMP = dict(model="pfet_01v8", w=0.42, l=0.5)
SOURCE_DUMP = dict(model="nfet_01v8", w=0.42, l=0.5)

# estimated wire loads (no layout drawn): about 0.1 fF/um of metal
CW_BIT = "3f"       # a bit's local nodes
CW_OUT = "10f"      # IA and IB, about 100 um to the folding nodes
CW_GP = "20f"       # the gating gate line
CW_TAIL = "20f"     # the tail copies' gate line

PIN_OFFSETS = dict(D=(20, -30), G=(-20, 0), S=(20, 30), B=(20, 0))
CAP_PINS = dict(p=(0, -30), m=(0, 30))


def ports(spec):
    bias = ["VBP", "VCP"] if spec["kind"] == "source" else ["VBN"]
    return (["VDD", "VSS", "IA", "IB", "GP"] + bias
            + ["D%d" % k for k in range(NBITS)] + ["DB%d" % k for k in range(NBITS)] + ["H", "HB"])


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
    y = -1600
    for line in ["Generated by scripts/gen_trim_dac.py; not edited by hand.", spec["title"] + "."] + spec["notes"]:
        sheet.text(line, -400, y)
        y += 30
    y0 = y + 80
    for i, port in enumerate(ports(spec)):
        sym = "ipin.sym" if port[0] in "DHG" or port[:2] == "VB" or port == "VCP" else "iopin.sym"
        sheet.lines.append("C {%s} %d %d 0 0 {name=p%d lab=%s}" % (sym, -700, y0 + 30 * i, i + 1, port))

    sink = spec["kind"] == "sink"
    rail, ground = ("VDD", "VSS") if sink else ("VSS", "VDD")
    switch = SINK_SWITCH if sink else SOURCE_SWITCH
    dump = SINK_DUMP if sink else SOURCE_DUMP
    tail = dict(model=spec["tail_model"], w=spec["tail_w"], l=spec["tail_l"])
    bits = [(str(k), 2 ** k, "D%d" % k, "DB%d" % k) for k in range(NBITS)] + [("H", 1, "H", "HB")]
    for row, (bit, fingers, on, off) in enumerate(bits):
        y = y0 + 200 * row
        sheet.text("Bit %s: %d unit%s." % (bit, fingers, "" if fingers == 1 else "s"), -400, y - 90)
        steer = "Y" + bit
        # steer to IA or IB: pfet switches conduct with the gate low, nfet ones with it high
        gate_a, gate_b = (off, on) if sink else (on, off)
        top_a, top_b = ("ZA", "ZB") if "p" in spec["gates"] and sink else ("IA", "IB")
        other = top_b if bit != "H" else rail
        sheet.fet("MSA" + bit, dump if bit == "H" else switch, 1, -400, y, top_a if sink else steer, gate_a,
                  steer if sink else "IA", rail if sink else "VSS")
        sheet.fet("MSB" + bit, dump if bit == "H" else switch, 1, -400, y + 100,
                  other if sink else steer, gate_b, steer if sink else other, rail if sink else "VSS")
        sheet.cap("Cw_Y" + bit, CW_BIT, -300, y, steer, "VSS")
        node = steer
        x = -200
        for kind in spec["gates"]:
            if kind == "p" and sink:
                continue
            gate = spec["gate_" + kind]
            lower = ("Z" + bit) if (kind == "p" and len(spec["gates"]) > 1) else ("S" + bit)
            if kind == "p" and sink:
                sheet.fet("MGP" + bit, gate, fingers, x, y, lower, "GP", node, "VDD")
            elif kind == "p":
                sheet.fet("MGP" + bit, gate, fingers, x, y, node, "GP", lower, "VDD")
            else:
                sheet.fet("MGN" + bit, gate, fingers, x, y, node, "GP", lower, "VSS")
            node = lower
            x += 150
        if not sink:
            sheet.fet("MW" + bit, spec["switch"], fingers, x, y, "VSS", "VCP", node, "VDD")
            x += 150
        sheet.cap("Cw_S" + bit, CW_BIT, x, y + 60, node, "VSS")
        x += 100
        chain = [node] + ["T%s_%d" % (bit, j) for j in range(spec["tail_series"] - 1)] + [ground if sink else "VDD"]
        for j in range(spec["tail_series"]):
            upper, lower = chain[j], chain[j + 1]
            if sink:
                sheet.fet("MT%s_%d" % (bit, j), tail, fingers, x, y, upper, spec["tail"], lower, "VSS")
            else:
                sheet.fet("MT%s_%d" % (bit, j), tail, fingers, x, y, upper, spec["tail"], lower, "VDD")
            x += 150
    y = y0 + 200 * len(bits)
    if "p" in spec["gates"] and sink:
        # one PMOS gating device a side, above the switches, with its source on the folding node
        side = dict(spec["gate_p"])
        sheet.text("PMOS gating, one a side, sized for 64 units at the bits' density.", -400, y - 90)
        sheet.fet("MGPA", side, 64, -400, y, "ZA", "GP", "IA", "VDD")
        sheet.fet("MGPB", side, 64, -250, y, "ZB", "GP", "IB", "VDD")
        sheet.cap("Cw_ZA", CW_BIT, -100, y, "ZA", "VSS")
        sheet.cap("Cw_ZB", CW_BIT, 50, y, "ZB", "VSS")
        y += 200
    sheet.text("Estimated wire loads (no layout drawn).", -400, y - 60)
    sheet.cap("Cw_IA", CW_OUT, -400, y, "IA", "VSS")
    sheet.cap("Cw_IB", CW_OUT, -250, y, "IB", "VSS")
    sheet.cap("Cw_GP", CW_GP, -100, y, "GP", "VSS")
    sheet.cap("Cw_T", CW_TAIL, 50, y, spec["tail"], "VSS")
    return "\n".join(sheet.lines) + "\n"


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
            lines.append("B 5 -142.5 %.1f -137.5 %.1f {name=%s dir=in pinnumber=%d}" % (y - 2.5, y + 2.5, port, number))
            lines.append("L 4 -140 %d -120 %d {}" % (y, y))
            lines.append("T {%s} -115 %d 0 0 0.2 0.2 {}" % (port, y - 6))
    return "\n".join(lines) + "\n"


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    folder = sys.argv[1] if len(sys.argv) > 1 else os.path.join(root, "xschem")
    os.makedirs(folder, exist_ok=True)
    for name, spec in DACS.items():
        print("gen_trim_dac: writing %s.sch and %s.sym" % (name, name))
        with open(os.path.join(folder, name + ".sch"), "w") as f:
            f.write(schematic(name, spec))
        with open(os.path.join(folder, name + ".sym"), "w") as f:
            f.write(symbol(name, spec))


if __name__ == "__main__":
    main()
