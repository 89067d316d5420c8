"""xschem writer for the dividers and output buffer"""

import sys
from pathlib import Path

HEAD = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
JUNCTION = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
            'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
            'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')


def output_folder():
    if len(sys.argv) > 1:
        folder = Path(sys.argv[1])
    else:
        folder = Path(__file__).resolve().parents[2] / "cells"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def fmt(v):
    return ("%g" % v)


class Schematic:
    def __init__(self):
        self.lines = []
        self.labels = 0
        self.caps = 0

    def label(self, x, y, net, right=False):
        self.labels += 1
        self.lines.append("C {lab_pin.sym} %d %d 0 %d {name=l%d sig_type=std_logic lab=%s}"
                          % (x, y, 1 if right else 0, self.labels, net))

    def note(self, x, y, script):
        self.text(x, y, "Drawn by scripts/schematics/%s. Edit the script, not this file." % script, 0.25)

    def text(self, x, y, words, size=0.2):
        self.lines.append("T {%s} %d %d 0 0 %g %g {}" % (words, x, y, size, size))

    def mos(self, kind, x, y, name, w, d, g, s, reason, l=0.15, nf=1, mult=1, b=None, model=None):
        model = model or ("nfet_01v8" if kind == "n" else "pfet_01v8")
        b = b or ("vss" if kind == "n" else "vdd")
        self.lines.append("C {sky130_fd_pr/%s.sym} %d %d 0 0 {name=%s W=%s L=%s nf=%d mult=%d model=%s spiceprefix=X\n%s}"
                          % (model, x, y, name, fmt(w), fmt(l), nf, mult, model, JUNCTION))
        top, bottom = (d, s) if kind == "n" else (s, d)
        self.label(x + 20, y - 30, top, right=True)
        self.label(x + 20, y + 30, bottom, right=True)
        self.label(x + 20, y, b, right=True)
        self.label(x - 20, y, g)
        self.text(x + 150, y - 8, reason, 0.2)

    def pin(self, kind, x, y, net):
        self.lines.append("C {%s.sym} %d %d 0 0 {name=p_%s lab=%s}" % (kind, x, y, net, net))

    def cap(self, x, y, net, femto, reason="wire"):
        self.caps += 1
        self.lines.append("C {capa.sym} %d %d 0 0 {name=Cw%d m=1 value=\"'wire_load*%gf'\" footprint=1206 device=\"wire estimate\"}"
                          % (x, y, self.caps, femto))
        self.label(x, y - 30, net)
        self.label(x, y + 30, "vss")
        self.text(x + 20, y - 8, reason, 0.2)

    def param(self, x, y, value):
        self.lines.append("C {param.sym} %d %d 0 0 {name=s1 value=\"%s\"}" % (x, y, value))

    def inst(self, symbol, x, y, name, nets, reason=None):
        self.lines.append("C {%s.sym} %d %d 0 0 {name=%s}" % (symbol.name, x, y, name))
        for pin, (px, py, side) in symbol.pins.items():
            self.label(x + px, y + py, nets[pin], right=(side == "right"))
        if reason:
            self.text(x - 60, y + symbol.height // 2 + 30, reason, 0.2)

    def write(self, path):
        with open(path, "w") as handle:
            handle.write(HEAD + "\n".join(self.lines) + "\n")
        print("wrote %s" % path)


class Symbol:
    """Box symbol; pins given in port order as (name, dir, side)."""

    def __init__(self, name, ports, title=None):
        self.name = name
        self.ports = ports
        left = [p for p in ports if p[2] == "left"]
        right = [p for p in ports if p[2] == "right"]
        rows = max(len(left), len(right), 1)
        self.height = 40 * rows + 40
        self.width = 160
        self.pins = {}
        half = self.width // 2
        top = -self.height // 2
        for i, (pin, _, side) in enumerate(left):
            self.pins[pin] = (-half - 20, top + 40 + 40 * i, "left")
        for i, (pin, _, side) in enumerate(right):
            self.pins[pin] = (half + 20, top + 40 + 40 * i, "right")
        for pin, _, side in ports:
            if side == "top":
                self.pins[pin] = (0, top - 20, "top")
            if side == "bottom":
                self.pins[pin] = (0, -top + 20, "bottom")
        self.title = title or name

    def write(self, path):
        half = self.width // 2
        top = -self.height // 2
        out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
               'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}"]
        out.append("P 4 5 %d %d %d %d %d %d %d %d %d %d {}" % (-half, top, half, top, half, -top, -half, -top, -half, top))
        for pin, direction, side in self.ports:
            px, py, _ = self.pins[pin]
            out.append("B 5 %g %g %g %g {name=%s dir=%s}" % (px - 2.5, py - 2.5, px + 2.5, py + 2.5, pin, direction))
            if side == "left":
                out.append("L 4 %d %d %d %d {}" % (px, py, -half, py))
                out.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (pin, -half + 5, py - 7))
            elif side == "right":
                out.append("L 4 %d %d %d %d {}" % (half, py, px, py))
                out.append("T {%s} %d %d 0 1 0.2 0.2 {}" % (pin, half - 5, py - 7))
            elif side == "top":
                out.append("L 4 %d %d %d %d {}" % (px, py, px, top))
                out.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (pin, px + 5, top + 3))
            else:
                out.append("L 4 %d %d %d %d {}" % (px, -top, px, py))
                out.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (pin, px + 5, -top - 20))
        out.append("T {%s} %d %d 0 0 0.3 0.3 {}" % (self.title, -half + 5, top - 30))
        out.append("T {@name} %d %d 0 0 0.2 0.2 {}" % (-half + 5, -top + 5))
        with open(path, "w") as handle:
            handle.write("\n".join(out) + "\n")
        print("wrote %s" % path)
