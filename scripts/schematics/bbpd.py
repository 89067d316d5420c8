#!/usr/bin/env python3
"""BBPD schematic"""

from pathlib import Path

from bias_sheet import Sheet, note, output_folder, symbol

CELLS = output_folder()
P = dict(tail_w=4, in_w=2, in_l=0.15, in_model="nfet_01v8_lvt", nx_w=1, px_w=1, pre_w=0.42, inv_p=1.5, inv_n=0.75, nor_p=2, nor_na=1.5, nor_nb=0.5,
         out_p=2, out_n=1, tail_l=0.15, tail_model="nfet_01v8_lvt", pre_model="pfet_01v8", x_reset=0)

s = Sheet()
s.text(-400, -700, "bbpd: StrongARM sampler of fb against ref, SR latch", 0.4)
s.text(-400, -740, note(Path(__file__).name))

# ports
s.port("iopin", -380, -620, "vdd", 1)
s.port("iopin", -380, -600, "vss", 2)
s.port("ipin", -380, -580, "ref", 3)
s.port("ipin", -380, -560, "fb", 4)
s.port("opin", -330, -540, "bb", 5)
s.param(-380, -480, "wire_load=1")

# sense amplifier
s.text(0, -700, "sampler: fb and ref enter as equal inputs, so edges of equal slope balance at zero delay", 0.25)
s.text(0, -670, "xp and xn have no reset device and recharge through MXP and MXN while ref is low", 0.25)
s.fet(P["in_model"], "MIP", 0, -200, {"D": "xp", "G": "fb", "S": "tail", "B": "vss"}, P["in_w"], P["in_l"],
      reason="lvt, W=2: decides early, fb load 2.5 fF")
s.fet(P["in_model"], "MIN", 300, -200, {"D": "xn", "G": "ref", "S": "tail", "B": "vss"}, P["in_w"], P["in_l"],
      reason="same as MIP: symmetry sets offset")
s.fet(P["tail_model"], "MT", 150, -80, {"D": "tail", "G": "ref", "S": "vss", "B": "vss"}, P["tail_w"], P["tail_l"],
      reason="speed: twice MIP, less slope offset")
s.fet("nfet_01v8", "MXP", 0, -320, {"D": "outn", "G": "outp", "S": "xp", "B": "vss"}, P["nx_w"], 0.15,
      reason="speed: regeneration gain")
s.fet("nfet_01v8", "MXN", 300, -320, {"D": "outp", "G": "outn", "S": "xn", "B": "vss"}, P["nx_w"], 0.15,
      reason="speed: regeneration gain")
s.fet("pfet_01v8", "MPP", 0, -440, {"S": "vdd", "G": "outp", "D": "outn", "B": "vdd"}, P["px_w"], 0.15,
      reason="speed: regeneration, full swing")
s.fet("pfet_01v8", "MPN", 300, -440, {"S": "vdd", "G": "outn", "D": "outp", "B": "vdd"}, P["px_w"], 0.15,
      reason="speed: regeneration, full swing")
resets = (("MRP", "outn"), ("MRN", "outp"), ("MRXP", "xp"), ("MRXN", "xn"))
for index, (name, node) in enumerate(resets[:4 if P["x_reset"] else 2]):
    s.fet(P["pre_model"], name, 550 + 160 * index, -440, {"S": "vdd", "G": "ref", "D": node, "B": "vdd"},
          P["pre_w"], 0.15, reason="reset only: keeps ref load low")

# set-reset latch
s.text(0, 100, "latch: inverters keep the latch state off the sampler outputs", 0.25)
for base, (prefix, sense, out) in ((0, ("S", "outn", "set")), (300, ("R", "outp", "reset"))):
    s.fet("pfet_01v8", f"MPI{prefix}", base, 200, {"S": "vdd", "G": sense, "D": out, "B": "vdd"}, P["inv_p"], 0.15,
          reason="symmetry: equal load on outp and outn")
    s.fet("nfet_01v8", f"MNI{prefix}", base, 320, {"D": out, "G": sense, "S": "vss", "B": "vss"}, P["inv_n"], 0.15,
          reason="symmetry: equal load on outp and outn")
for base, (prefix, first, second, out) in ((600, ("S", "set", "q", "qb")), (1000, ("R", "reset", "qb", "q"))):
    s.fet("pfet_01v8", f"MP{prefix}A", base, 200, {"S": "vdd", "G": first, "D": f"{prefix.lower()}m", "B": "vdd"},
          P["nor_p"], 0.15, reason="series pair: 2x width")
    s.fet("pfet_01v8", f"MP{prefix}B", base, 320, {"S": f"{prefix.lower()}m", "G": second, "D": out, "B": "vdd"},
          P["nor_p"], 0.15, reason="series pair: 2x width")
    s.fet("nfet_01v8", f"MN{prefix}A", base, 440, {"D": out, "G": first, "S": "vss", "B": "vss"}, P["nor_na"], 0.15,
          reason="speed: flips the latch")
    s.fet("nfet_01v8", f"MN{prefix}B", base + 160, 440, {"D": out, "G": second, "S": "vss", "B": "vss"}, P["nor_nb"],
          0.15, reason="hold: latch node only")

# output buffer
s.text(1400, 100, "output", 0.25)
s.fet("pfet_01v8", "MPO", 1400, 200, {"S": "vdd", "G": "qb", "D": "bb", "B": "vdd"}, P["out_p"], 0.15,
      reason="drive: synchroniser and wire")
s.fet("nfet_01v8", "MNO", 1400, 320, {"D": "bb", "G": "qb", "S": "vss", "B": "vss"}, P["out_n"], 0.15,
      reason="drive: synchroniser and wire")

# wire loads
s.text(0, 560, "wire loads", 0.25)
wires = (("outp", 0.5), ("outn", 0.5), ("set", 0.3), ("reset", 0.3), ("q", 0.5), ("qb", 0.5), ("xp", 0.2),
         ("xn", 0.2), ("tail", 0.3))
for index, (net, femto) in enumerate(wires):
    s.wire_cap(f"CW{index + 1}", 100 * index, 660, net, femto, reason="local")
s.wire_cap("CW10", 100 * len(wires) + 40, 660, "bb", 5, reason="to logic synchroniser")

s.write(f"{CELLS}/bbpd.sch")
symbol(f"{CELLS}/bbpd.sym", [("vdd", "inout", "left"), ("vss", "inout", "left"), ("ref", "in", "left"),
                             ("fb", "in", "left"), ("bb", "out", "right")], "bbpd")
