#!/usr/bin/env python3
"""Divider and output buffer schematics"""

from pathlib import Path

from divider_sheet import Schematic, Symbol, output_folder

SCRIPT = Path(__file__).name
S = {}  # size overrides while tuning
PITCH = 500


def size(key, default):
    return S.get(key, default)


def inverter(sch, x, y, name, a, y_out, wn, wp, why_n, why_p):
    sch.mos("p", x, y, name + "p", wp, y_out, a, "vdd", why_p)
    sch.mos("n", x, y + 100, name + "n", wn, y_out, a, "vss", why_n)


def pins(sch, x, y, entries):
    for i, (kind, net) in enumerate(entries):
        sch.pin(kind, x, y + 30 * i, net)


def p_latch(sch, x, d, mid, out, clock, wp, wn, title, why_clock="speed: series pull-up"):
    """Two clocked-pull-up stages: transparent while the clock is low."""
    sch.text(x - 40, -420, title, 0.25)
    sch.mos("p", x, -300, "M%sa" % out, wp, "s" + mid, d, "vdd", "speed: series pull-up")
    sch.mos("p", x, -200, "M%sb" % out, wp, mid, clock, "s" + mid, why_clock)
    sch.mos("n", x, -100, "M%sc" % out, wn, mid, d, "vss", "speed: matches pull-up")


FLOP = dict(wp=1.0, wn=0.5, wp3=0.84, wn3=0.6)


def n_stage(sch, x, d, out, wp, wn, why_p, l=0.15, why_n="speed: series pull-down"):
    sch.mos("p", x, -300, "M%sa" % out, wp, out, d, "vdd", why_p, l=l)
    sch.mos("n", x, -200, "M%sb" % out, wn, out, "clk", "s" + out, why_n, l=l)
    sch.mos("n", x, -100, "M%sc" % out, wn, "s" + out, d, "vss", why_n, l=l)


def flop_back(sch, x, l=0.15, why=None):
    """p latch second half, then the n latch on clk (y -> z -> m -> q)."""
    wp = size("flop_wp", FLOP["wp"])
    wn = size("flop_wn", FLOP["wn"])
    wp3 = size("flop_wp3", FLOP["wp3"])
    wn3 = size("flop_wn3", FLOP["wn3"])
    sch.text(x - 40, -420, "p latch, second half", 0.25)
    sch.mos("p", x, -300, "Mza", wp, "sz", "y", "vdd", why or "speed: series pull-up", l=l)
    sch.mos("p", x, -200, "Mzb", wp, "z", "clk", "sz", why or "speed: series pull-up", l=l)
    sch.mos("n", x, -100, "Mzc", wn, "z", "y", "vss", why or "speed: matches pull-up", l=l)
    x += PITCH
    sch.text(x - 40, -420, "n latch, first half", 0.25)
    n_stage(sch, x, "z", "m", wp3, wn3, why or "speed: single pull-up", l, why or "speed: series pull-down")
    x += PITCH
    sch.text(x - 40, -420, "n latch, second half", 0.25)
    n_stage(sch, x, "m", "q", wp3, wn3, why or "drive: fanout of three", l, why or "speed: series pull-down")


def dff_symbol(block):
    return Symbol(block + "_dff", [("vdd", "inout", "top"), ("vss", "inout", "bottom"), ("clk", "in", "left"),
                                   ("d", "in", "left"), ("q", "out", "right")])


def dff(block, folder, l=0.15, why=None):
    sch = Schematic()
    sch.note(-400, -480, SCRIPT)
    wp = size("flop_wp", FLOP["wp"])
    wn = size("flop_wn", FLOP["wn"])
    sch.text(-40, -420, "p latch, first half", 0.25)
    sch.mos("p", 0, -300, "Mya", wp, "sy", "d", "vdd", why or "speed: series pull-up", l=l)
    sch.mos("p", 0, -200, "Myb", wp, "y", "clk", "sy", why or "speed: series pull-up", l=l)
    sch.mos("n", 0, -100, "Myc", wn, "y", "d", "vss", why or "speed: matches pull-up", l=l)
    flop_back(sch, PITCH, l, why)
    pins(sch, -400, -300, [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "clk"), ("ipin", "d"), ("opin", "q")])
    sch.write(folder / (block + "_dff.sch"))
    dff_symbol(block).write(folder / (block + "_dff.sym"))


DFFC = Symbol("seldiv_dffc", [("vdd", "inout", "top"), ("vss", "inout", "bottom"), ("clk", "in", "left"),
                              ("a", "in", "left"), ("b", "in", "left"), ("c", "in", "left"),
                              ("q", "out", "right")])
DFFO = Symbol("seldiv_dffo", [("vdd", "inout", "top"), ("vss", "inout", "bottom"), ("clk", "in", "left"),
                              ("fb", "in", "left"), ("d", "in", "left"), ("q", "out", "right")])


def dffc(folder):
    """Flop whose input is a and (b or c), for the corrected Johnson bit."""
    sch = Schematic()
    sch.note(-400, -680, SCRIPT)
    wp = size("flopc_wp", 1.5)
    wn = size("flopc_wn", 0.6)
    sch.text(-40, -620, "p latch, first half, y = not (a and (b or c))", 0.25)
    sch.mos("p", 0, -500, "Mya", wp, "u1", "a", "vdd", "speed: series pull-up")
    sch.mos("p", PITCH, -500, "Myb", wp, "u2", "b", "vdd", "speed: three in series")
    sch.mos("p", PITCH, -400, "Myc", wp, "u1", "c", "u2", "speed: three in series")
    sch.mos("p", 0, -300, "Myd", wp, "y", "clk", "u1", "speed: three in series")
    sch.mos("n", 0, -200, "Mye", wn, "y", "a", "t1", "speed: series pull-down")
    sch.mos("n", 0, -100, "Myf", wn, "t1", "b", "vss", "speed: series pull-down")
    sch.mos("n", PITCH, -100, "Myg", wn, "t1", "c", "vss", "speed: series pull-down")
    flop_back(sch, 2 * PITCH)
    pins(sch, -400, -300, [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "clk"), ("ipin", "a"),
                           ("ipin", "b"), ("ipin", "c"), ("opin", "q")])
    sch.write(folder / "seldiv_dffc.sch")
    DFFC.write(folder / "seldiv_dffc.sym")


def dffo(folder):
    """count8 flop: p latch on clk, then a p latch clocked by fb itself."""
    sch = Schematic()
    sch.note(-400, -580, SCRIPT)
    wp = size("flop_wp", FLOP["wp"])
    wn = size("flop_wn", FLOP["wn"])
    wpo = size("out_wp", 1.5)
    wno = size("out_wn", 0.84)
    sch.text(-40, -520, "The output latch is clocked by fb, not clk, to save the clock inverter delay", 0.25)
    sch.text(-40, -490, "in count8. Its master on clk closes before d moves, so the overlap at fb falling is safe.", 0.25)
    p_latch(sch, 0, "d", "y", "y", "clk", wp, wn, "p latch on clk, first half")
    p_latch(sch, PITCH, "y", "z", "z", "clk", wp, wn, "p latch on clk, second half")
    p_latch(sch, 2 * PITCH, "z", "m", "m", "fb", wpo, wno, "p latch on fb, first half", "load on fb against delay")
    p_latch(sch, 3 * PITCH, "m", "q", "q", "fb", wpo, wno, "p latch on fb, second half", "load on fb against delay")
    pins(sch, -400, -300, [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "clk"), ("ipin", "fb"),
                           ("ipin", "d"), ("opin", "q")])
    sch.write(folder / "seldiv_dffo.sch")
    DFFO.write(folder / "seldiv_dffo.sym")


def seldiv(folder):
    dff("seldiv", folder)
    dffc(folder)
    dffo(folder)
    flop = dff_symbol("seldiv")
    sch = Schematic()
    sch.note(-1000, -820, SCRIPT)
    pins(sch, -1000, -600, [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "fb"), ("ipin", "inj_en"),
                            ("opin", "count8"), ("opin", "div8")])
    sch.param(-1000, -380, "wire_load=1")

    # clock chain, clk1 and clk2 rise after fb falls
    sch.text(-640, -720, "clock from fb falling", 0.3)
    inverter(sch, -600, -600, "Mc1", "fb", "clk1", size("c1n", 0.5), size("c1p", 1.0),
             "load on fb: about 2 fF", "clock duty: p/n of 2")
    inverter(sch, -600, -350, "Mc2", "clk1", "clk1b", size("c2n", 0.7), size("c2p", 1.4),
             "speed: fanout of three", "clock duty: p/n of 2")
    inverter(sch, -600, -100, "Mc3", "clk1b", "clk2", size("c3n", 1.8), size("c3p", 3.6),
             "drive: twenty clock gates", "clock duty: p/n of 2")

    # Johnson counter
    sch.text(60, -760, "Johnson counter q0 to q3, bit 2 takes q1 and (q0 or q2) to leave unused states", 0.3)
    nets = {"vdd": "vdd", "vss": "vss", "clk": "clk2"}
    sch.inst(flop, 200, -600, "xbit0", dict(nets, d="q3b", q="q0"))
    sch.inst(flop, 700, -600, "xbit1", dict(nets, d="q0", q="q1"))
    sch.inst(DFFC, 1200, -600, "xbit2", dict(nets, a="q1", b="q0", c="q2", q="q2"))
    sch.inst(flop, 1700, -600, "xbit3", dict(nets, d="q2", q="q3"))

    # div8 output
    sch.text(2160, -720, "div8 output", 0.3)
    inverter(sch, 2200, -600, "Mo1", "q3", "q3b", size("o1n", 0.5), size("o1p", 1.2),
             "speed: feeds bit 0", "speed: balanced edge")
    inverter(sch, 2200, -350, "Mo2", "q3b", "div8", size("o2n", 1.0), size("o2p", 2.4),
             "drive: div4 and wiring", "drive: balanced edge")

    # inj_en sampling and count8
    sch.text(60, 80, "inj_en sampled on clk2", 0.3)
    sch.inst(flop, 200, 200, "xinject", dict(nets, d="inj_en", q="inj_s"))
    sch.text(560, 80, "sel_n low in state q0..q3 = 1111 with inj_s high", 0.3)
    wn3 = size("nand_wn", 0.84)
    wp3 = size("nand_wp", 0.84)
    sch.mos("p", 700, 200, "Mg1", wp3, "sel_n", "q0", "vdd", "speed: setup at 1.6 GHz")
    sch.mos("p", 700, 300, "Mg2", wp3, "sel_n", "q3", "vdd", "speed: setup at 1.6 GHz")
    sch.mos("p", 700, 400, "Mg3", wp3, "sel_n", "inj_s", "vdd", "speed: setup at 1.6 GHz")
    sch.mos("n", 1200, 200, "Mg4", wn3, "sel_n", "q0", "g1", "speed: three in series")
    sch.mos("n", 1200, 300, "Mg5", wn3, "g1", "q3", "g2", "speed: three in series")
    sch.mos("n", 1200, 400, "Mg6", wn3, "g2", "inj_s", "vss", "speed: three in series")
    sch.text(1560, 80, "count8 flop, output latch on fb", 0.3)
    sch.inst(DFFO, 1700, 200, "xcount", dict(nets, clk="clk1", fb="fb", d="sel_n", q="count8_n"))
    inverter(sch, 2200, 200, "Mo3", "count8_n", "count8", size("o3n", 0.84), size("o3p", 2.0),
             "drive: window gate in ring", "drive: balanced edge")

    # wire estimates
    sch.text(-640, 560, "wire estimates", 0.3)
    for i, (net, femto, why) in enumerate([("fb", 1, "route from ring"), ("clk1", 2, "wire"), ("clk2", 5, "clock spine"),
                                           ("q0", 1, "wire"), ("q3", 1, "wire"), ("sel_n", 1, "wire"),
                                           ("count8", 5, "route to ring"), ("div8", 5, "route to div4")]):
        sch.cap(-600 + 250 * i, 700, net, femto, why)
    sch.write(folder / "seldiv.sch")
    Symbol("seldiv", [("vdd", "inout", "top"), ("vss", "inout", "bottom"), ("fb", "in", "left"),
                      ("inj_en", "in", "left"), ("count8", "out", "right"), ("div8", "out", "right")]).write(folder / "seldiv.sym")


def div4(folder):
    dff("div4", folder, l=size("d4l", 0.35), why="leakage: holds at 37.5 MHz hot")
    flop = dff_symbol("div4")
    sch = Schematic()
    sch.note(-1000, -800, SCRIPT)
    pins(sch, -1000, -600, [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "div8"), ("opin", "div32")])
    sch.param(-1000, -440, "wire_load=1")

    # clock from div8 falling
    sch.text(-640, -720, "clock from div8 falling", 0.3)
    inverter(sch, -600, -600, "Mc1", "div8", "clk", size("d4c1n", 0.6), size("d4c1p", 1.4),
             "drive: eight clock gates", "drive: balanced edge")

    # two-bit Johnson counter
    sch.text(60, -720, "two-bit Johnson counter, no unused state", 0.3)
    nets = {"vdd": "vdd", "vss": "vss", "clk": "clk"}
    sch.inst(flop, 200, -600, "xbit0", dict(nets, d="q1b", q="q0"))
    sch.inst(flop, 700, -600, "xbit1", dict(nets, d="q0", q="q1"))

    # div32 output
    sch.text(1160, -720, "div32 output", 0.3)
    inverter(sch, 1200, -600, "Mo1", "q1", "q1b", size("d4o1n", 0.5), size("d4o1p", 1.2),
             "speed: feeds bit 0", "speed: balanced edge")
    inverter(sch, 1200, -350, "Mo2", "q1b", "div32", size("d4o2n", 0.84), size("d4o2p", 2.0),
             "drive: counter clock and wiring", "drive: balanced edge")

    # wire estimates
    sch.text(-640, -100, "wire estimates", 0.3)
    for i, (net, femto, why) in enumerate([("div8", 1, "route from seldiv"), ("clk", 2, "wire"), ("q0", 1, "wire"),
                                           ("q1", 1, "wire"), ("div32", 10, "route to logic")]):
        sch.cap(-600 + 250 * i, 0, net, femto, why)
    sch.write(folder / "div4.sch")
    Symbol("div4", [("vdd", "inout", "top"), ("vss", "inout", "bottom"), ("div8", "in", "left"),
                    ("div32", "out", "right")]).write(folder / "div4.sym")


def outbuf(folder):
    sch = Schematic()
    sch.note(-1000, -800, SCRIPT)
    pins(sch, -1000, -600, [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "in"), ("opin", "clk_out")])
    sch.param(-1000, -440, "wire_load=1")
    sch.text(-640, -720, "four inverters, clk_out in phase with in", 0.3)
    stages = [
        ("M1", "in", "a1", size("b1n", 0.7), size("b1p", 1.68), (1, 1), "load on ring: 3 fF", "duty: p/n of 2.4"),
        ("M2", "a1", "a2", size("b2n", 2.0), size("b2p", 5.2), (1, 1), "speed: fanout of three", "duty: p/n of 2.6"),
        ("M3", "a2", "a3", size("b3n", 6.0), size("b3p", 14.4), (1, 3), "speed: fanout of three", "duty: p/n of 2.4"),
        ("M4", "a3", "clk_out", size("b4n", 18.0), size("b4p", 46.8), (9, 9), "edge: 200 fF under 100 ps",
         "duty: p/n of 2.6"),
    ]
    for i, (name, a, y, wn, wp, (nf_n, nf_p), why_n, why_p) in enumerate(stages):
        x = -600 + PITCH * i
        sch.mos("p", x, -600, name + "p", wp, y, a, "vdd", why_p, nf=nf_p)
        sch.mos("n", x, -500, name + "n", wn, y, a, "vss", why_n, nf=nf_n)
    sch.text(-640, -320, "The finger counts avoid W/nf splits whose model bin fails its parameter check at tt or ff.", 0.25)
    sch.text(-640, -180, "wire estimates", 0.3)
    for i, (net, femto, why) in enumerate([("in", 1, "route from ring"), ("a1", 1, "wire"), ("a2", 2, "wire"),
                                           ("a3", 5, "wide gate wire"), ("clk_out", 5, "output strap")]):
        sch.cap(-600 + 250 * i, -60, net, femto, why)
    sch.write(folder / "outbuf.sch")
    Symbol("outbuf", [("vdd", "inout", "top"), ("vss", "inout", "bottom"), ("in", "in", "left"),
                      ("clk_out", "out", "right")]).write(folder / "outbuf.sym")


if __name__ == "__main__":
    folder = output_folder()
    seldiv(folder)
    div4(folder)
    outbuf(folder)
