"""xschem writer for the ring cells"""

import sys
from pathlib import Path

HEAD = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
JUNCTION = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
            'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
            'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')
MODELS = {'n': 'nfet_01v8', 'nl': 'nfet_01v8_lvt', 'p': 'pfet_01v8', 'pl': 'pfet_01v8_lvt'}


def output_folder():
    if len(sys.argv) > 1:
        return Path(sys.argv[1])
    return Path(__file__).resolve().parents[2] / "cells"


def note(script):
    return f"Drawn by scripts/schematics/{script}. Edit the script, not this file."


def fmt(v):
    if isinstance(v, float):
        s = f"{v:.3f}".rstrip('0').rstrip('.')
        return s
    return str(v)


class Symbol:
    """Box symbol with pins on the left (inputs) and right (outputs) in port order."""

    def __init__(self, name, ports, title=None):
        self.name = name
        self.ports = ports  # list of (name, dir) with dir in, out, inout
        self.title = title or name
        left = [p for p in ports if p[1] == 'in' or p[0] in ('vdd', 'vss')]
        right = [p for p in ports if p not in left]
        self.pos = {}
        n = max(len(left), len(right))
        self.height = 20 * n + 20
        top = -self.height // 2 + 10
        for i, (p, d) in enumerate(left):
            self.pos[p] = (-80, top + 10 + 20 * i)
        for i, (p, d) in enumerate(right):
            self.pos[p] = (80, top + 10 + 20 * i)
        self.top = top - 10

    def text(self):
        lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
                 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
                 "V {}", "S {}", "E {}"]
        h = self.height
        top = self.top
        lines.append(f"P 4 5 -60 {top} 60 {top} 60 {top + h} -60 {top + h} -60 {top} {{}}")
        for p, d in self.ports:
            x, y = self.pos[p]
            lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={p} dir={d}}}")
            if x < 0:
                lines.append(f"L 4 {x} {y} -60 {y} {{}}")
                lines.append(f"T {{{p}}} -55 {y - 6} 0 0 0.15 0.15 {{}}")
            else:
                lines.append(f"L 4 60 {y} {x} {y} {{}}")
                lines.append(f"T {{{p}}} 55 {y - 6} 0 1 0.15 0.15 {{}}")
        lines.append(f"T {{@name}} -60 {top - 20} 0 0 0.2 0.2 {{}}")
        lines.append(f"T {{{self.title}}} 0 {top + 4} 0 0 0.2 0.2 {{hcenter=true}}")
        return "\n".join(lines) + "\n"


class Sch:
    def __init__(self):
        self.items = []
        self.count = 0

    def _lab(self, x, y, net, right=False):
        self.count += 1
        flip = 1 if right else 0
        self.items.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.count} lab={net}}}")

    def text(self, x, y, s, size=0.2):
        self.items.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}")

    def fet(self, name, kind, x, y, d, g, s, b, W, L, m=1, why=''):
        model = MODELS[kind]
        self.items.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} W={fmt(W)} L={fmt(L)} nf=1 mult={m} model={model} spiceprefix=X\n{JUNCTION}}}")
        if kind.startswith('n'):
            self._lab(x + 20, y - 30, d, True)
            self._lab(x + 20, y + 30, s, True)
        else:
            self._lab(x + 20, y + 30, d, True)
            self._lab(x + 20, y - 30, s, True)
        self._lab(x - 20, y, g)
        self._lab(x + 20, y, b, True)
        if why:
            self.text(x + 70, y - 10, why, 0.18)

    def mim(self, name, x, y, top, bottom, W, L, m=1, why=''):
        self.items.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={fmt(W)} L={fmt(L)} MF={m} spiceprefix=X}}")
        self._lab(x, y - 30, top, True)
        self._lab(x, y + 30, bottom, True)
        if why:
            self.text(x + 70, y - 10, why, 0.18)

    def res(self, name, x, y, plus, minus, body, L, m=1, why=''):
        self.items.append(f"C {{sky130_fd_pr/res_high_po_0p35.sym}} {x} {y} 0 0 {{name={name} L={fmt(L)} model=res_high_po_0p35 spiceprefix=X mult={m}}}")
        self._lab(x, y - 30, plus, True)
        self._lab(x, y + 30, minus, True)
        self._lab(x - 20, y, body)
        if why:
            self.text(x + 70, y - 10, why, 0.18)

    def wire_cap(self, name, x, y, net, femto):
        self.items.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value=\"'wire_load*{fmt(femto)}f'\" footprint=1206 device=\"wire estimate\"}}")
        self._lab(x, y - 30, net, True)
        self._lab(x, y + 30, 'vss', True)

    def param(self, x, y, value):
        self.items.append(f"C {{param.sym}} {x} {y} 0 0 {{name=s1 value=\"{value}\"}}")

    def port(self, kind, x, y, net, index):
        self.items.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{index} lab={net}}}")

    def inst(self, sym, name, x, y, pins, why=''):
        self.items.append(f"C {{{sym.name}.sym}} {x} {y} 0 0 {{name={name}}}")
        for p, _ in sym.ports:
            px, py = sym.pos[p]
            self._lab(x + px, y + py, pins[p], px > 0)
        if why:
            self.text(x - 60, y + sym.top + sym.height + 6, why, 0.18)

    def write(self, path):
        with open(path, 'w') as f:
            f.write(HEAD + "\n".join(self.items) + "\n")
