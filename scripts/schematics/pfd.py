#!/usr/bin/env python3
"""PFD schematic"""

from pathlib import Path

from pump_sheet import Sheet, output_folder, write

PORTS = [("vdd", "inout"), ("vss", "inout"), ("ref_g", "in"), ("fb_g", "in"), ("late", "in"),
         ("en", "in"), ("up", "out"), ("dn", "out")]

P = dict(ynw=1.5, xnw=2.0, clrw=1.03, clrl=0.15, keepl=1.0, qpw=3.0, qnw=2.0, latenw=0.5, killw=2.0, clrm=1)


def build(p=P):
    p = dict(P, **p)
    s = Sheet("pfd: tri-state detector, reset width set by a starved pfet")
    s.note(Path(__file__).name)
    s.pins(PORTS)

    s.group("en and late inverters")
    s.fet("pfet", "MPen", "enb", "en", "vdd", "vdd", 1, 0.15, reason="minimum: en is static")
    s.fet("nfet", "MNen", "enb", "en", "vss", "vss", 0.5, 0.15, reason="minimum: en is static")
    s.fet("pfet", "MPlate", "lateb", "late", "vdd", "vdd", 2, 0.15, reason="drive: four gates, late clears at once")
    s.fet("nfet", "MNlate", "lateb", "late", "vss", "vss", 1, 0.15, reason="drive: four gates, late clears at once")
    s.param("wire_load=1")

    for side, inp, out in (("u", "ref_g", "up"), ("d", "fb_g", "dn")):
        x, y, q, qb = f"x{side}", f"y{side}", f"q{side}", f"qb{side}"
        s.group(f"{out} side")
        s.fet("pfet", f"MParm{side}", f"p1{side}", inp, "vdd", "vdd", 1, 0.15, reason="small: precharge has a whole frame")
        s.fet("pfet", f"MPheld{side}", f"p2{side}", q, f"p1{side}", "vdd", 1, 0.15, reason="small: precharge has a whole frame")
        s.fet("pfet", f"MPlate{side}", f"p3{side}", "late", f"p2{side}", "vdd", 1, 0.15, reason="small: precharge has a whole frame")
        s.fet("pfet", f"MPen{side}", x, "enb", f"p3{side}", "vdd", 1, 0.15, reason="small: precharge has a whole frame")
        s.fet("nfet", f"MNbothu{side}", x, "qu", f"r{side}", "vss", p["xnw"], 0.15, reason="speed: quick next to the delay pfet")
        s.fet("nfet", f"MNbothd{side}", f"r{side}", "qd", "vss", "vss", p["xnw"], 0.15, reason="speed: quick next to the delay pfet")
        s.fet("nfet", f"MNlate{side}", x, "late", "vss", "vss", p["latenw"], 0.15, reason="small: the kill pfet clears y")
        s.fet("nfet", f"MNen{side}", x, "enb", "vss", "vss", 0.42, 0.15, reason="minimum: en is static")
        s.fet("pfet", f"MPclr{side}", y, x, "vdd", "vdd", p["clrw"], p["clrl"], int(p["clrm"]), reason="delay: sets the reset width, pfet current spreads least over corners")
        s.fet("pfet", f"MPkill{side}", y, "lateb", "vdd", "vdd", p["killw"], 0.15, reason="drive: late clears y at once")
        s.fet("nfet", f"MNclk{side}", y, inp, f"m{side}", "vss", p["ynw"], 0.15, reason="speed: input edge to output")
        s.fet("nfet", f"MNset{side}", f"m{side}", x, f"n{side}", "vss", p["ynw"], 0.15, reason="speed: stacked with the input")
        s.fet("nfet", f"MNcut{side}", f"n{side}", "lateb", "vss", "vss", p["ynw"], 0.15, reason="speed: stacked with the input")
        s.fet("pfet", f"MPkeep{side}", y, q, "vdd", "vdd", 0.42, p["keepl"], reason="weak: long, only holds against leakage")
        s.fet("pfet", f"MPq{side}", q, y, "vdd", "vdd", p["qpw"], 0.15, reason="speed: inside the reset loop")
        s.fet("nfet", f"MNq{side}", q, y, "vss", "vss", p["qnw"], 0.15, reason="speed: inside the reset loop")
        s.fet("pfet", f"MPqb{side}", qb, q, "vdd", "vdd", 1.5, 0.15, reason="taper: 3x to the output")
        s.fet("nfet", f"MNqb{side}", qb, q, "vss", "vss", 0.75, 0.15, reason="taper: 3x to the output")
        s.fet("pfet", f"MPout{side}", out, qb, "vdd", "vdd", 4, 0.15, reason="drive: pump gates and wire")
        s.fet("nfet", f"MNout{side}", out, qb, "vss", "vss", 2, 0.15, reason="drive: pump gates and wire")
        s.wire(f"Cwx{side}", x, 1)
        s.wire(f"Cwy{side}", y, 1)
        s.wire(f"Cwq{side}", q, 2)
        s.wire(f"Cwo{side}", out, 5)
    return s


if __name__ == "__main__":
    write(output_folder(), "pfd", build(), PORTS)
