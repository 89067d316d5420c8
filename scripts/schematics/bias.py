#!/usr/bin/env python3
"""Bias schematic"""

from pathlib import Path

from bias_sheet import Sheet, note, output_folder, symbol

CELLS = output_folder()
P = dict(ln=2, rs_l=37, wp=4, lp=2, mp=2, rd_l=5.0, rd_top_l=4.96, top_units=13, bottom_units=5, ps2_l=2, st_w=1, ns1_w=2,
         pd_w=40, pd_model="pfet_01v8_hvt")

DX, DY = 260, 150


def at(column, row):
    return column * DX, row * DY


s = Sheet()
s.text(-520, -260, "bias: beta multiplier with start-up and v_low divider", 0.5)
s.text(-520, -210, note(Path(__file__).name))

# ports
s.port("iopin", -500, -160, "vdd", 1)
s.port("iopin", -500, -130, "vss", 2)
s.port("ipin", -500, -100, "bias_en", 3)
s.port("opin", -440, -70, "ibias", 4)
s.port("opin", -440, -40, "v_low", 5)
s.param(-500, 40, "wire_load=1")

# core
s.text(-40, -140, "core: 5 uA a branch, 10 uA out", 0.3)
for column, (name, drain, mult) in enumerate((("MP3", "pg", P["mp"]), ("MP4", "ng", P["mp"]),
                                              ("MP5", "ibias", 2 * P["mp"]))):
    reason = "matching: 2:1 from equal fingers" if name == "MP5" else "flicker, matching: long L"
    s.fet("pfet_01v8", name, *at(column, 0), {"S": "vdd", "G": "pg", "D": drain, "B": "vdd"},
          P["wp"], P["lp"], mult=mult, reason=reason)
s.fet("nfet_01v8", "MN2", *at(0, 1), {"D": "pg", "G": "ng", "S": "rs", "B": "vss"}, 2, P["ln"], mult=4,
      reason="K=4 sets the gm ratio")
s.fet("nfet_01v8", "MN1", *at(1, 1), {"D": "ng", "G": "ng", "S": "vss", "B": "vss"}, 2, P["ln"],
      reason="matching: unit of MN2")
s.fet("nfet_01v8", "MNO", *at(2, 1), {"D": "ibias", "G": "ibias", "S": "vss", "B": "vss"}, 2, 2,
      reason="unit diode that consumers mirror")
s.res("res_high_po_0p69", "RS", 20, 2 * DY, {"P": "rs", "M": "vss", "B": "vss"}, P["rs_l"],
      reason="sets 5 uA, I ~ 1/R^2")

# enable
s.text(-40, 3 * DY - 90, "enable: bias_en low holds every node off", 0.3)
s.fet("pfet_01v8", "MPI", *at(0, 3), {"S": "vdd", "G": "bias_en", "D": "en_b", "B": "vdd"}, 0.42, 0.15,
      reason="logic: minimum size")
s.fet("nfet_01v8", "MNI", *at(0, 4), {"D": "en_b", "G": "bias_en", "S": "vss", "B": "vss"}, 0.42, 0.15,
      reason="logic: minimum size")
s.fet("pfet_01v8", "MPE", *at(1, 3), {"S": "vdd", "G": "bias_en", "D": "pg", "B": "vdd"}, 0.42, 0.5,
      reason="leakage: L=0.5 while off")
s.fet("nfet_01v8", "MNE1", *at(1, 4), {"D": "ng", "G": "en_b", "S": "vss", "B": "vss"}, 0.42, 0.5,
      reason="leakage: L=0.5 while off")
s.fet("nfet_01v8", "MNE2", *at(2, 4), {"D": "ibias", "G": "en_b", "S": "vss", "B": "vss"}, 0.42, 0.5,
      reason="leakage: L=0.5 while off")

# start-up
s.text(3 * DX - 40, -140, "start-up: st high while ng is under the trip point", 0.3)
s.fet("pfet_01v8", "MPS1", *at(3, 0), {"S": "vdd", "G": "en_b", "D": "su", "B": "vdd"}, 0.42, 0.5,
      reason="leakage: off when disabled")
s.fet("pfet_01v8", "MPS2", *at(3, 1), {"S": "su", "G": "ng", "D": "st", "B": "vdd"}, 0.42, P["ps2_l"],
      reason="weak: trip near Vth, 0.2 uA idle")
s.fet("nfet_01v8", "MNS1", *at(3, 2), {"D": "st", "G": "ng", "S": "vss", "B": "vss"}, P["ns1_w"], 1,
      reason="Vth near MN1: trip tracks ng")
s.fet("nfet_01v8", "MNS2", *at(4, 2), {"D": "st", "G": "en_b", "S": "vss", "B": "vss"}, 0.42, 0.15,
      reason="logic: holds start-up off")
s.fet("nfet_01v8", "MNST", *at(4, 1), {"D": "pg", "G": "st", "S": "vss", "B": "vss"}, P["st_w"], 0.5,
      reason="drive: pulls pg to vss, any corner")

# v_low divider
s.text(5 * DX - 40, -140, "v_low divider: 5 of 18 equal units", 0.3)
s.fet(P["pd_model"], "MPD", *at(5, 0), {"S": "vdd", "G": "en_b", "D": "dtop", "B": "vdd"}, P["pd_w"], 0.15, nf=4,
      reason="hvt for leakage, Ron 0.4% of divider")
units = P["top_units"] + P["bottom_units"]
nodes = ["dtop"] + [f"d{index}" for index in range(1, units)] + ["vss"]
nodes[P["top_units"]] = "v_low"
for index in range(units):
    column, row = divmod(index, 6)
    x = 6 * DX + 160 * column
    y = 100 * row
    if index == 0:
        reason = "matching: equal units set the ratio"
    elif index == 1:
        reason = "top units 0.8% short for MPD"
    else:
        reason = "equal unit"
    s.res("res_high_po_1p41", f"RD{index + 1}", x, y, {"P": nodes[index], "M": nodes[index + 1], "B": "vss"},
          P["rd_top_l"] if index < P["top_units"] else P["rd_l"], reason=reason)

# wire loads
s.text(3 * DX - 40, 3 * DY - 90, "wire loads", 0.3)
wires = (("ibias", 20, "to ring, pump"), ("v_low", 10, "to pump"), ("ng", 2, "local"), ("pg", 2, "local"),
         ("st", 1, "local"), ("en_b", 2, "local"))
for index, (net, femto, reason) in enumerate(wires):
    s.wire_cap(f"CW{index + 1}", 3 * DX + 120 * index, 3 * DY + 30, net, femto, reason=reason)

s.write(f"{CELLS}/bias.sch")
symbol(f"{CELLS}/bias.sym", [("vdd", "inout", "left"), ("vss", "inout", "left"), ("bias_en", "in", "left"),
                             ("ibias", "out", "right"), ("v_low", "out", "right")], "bias")
