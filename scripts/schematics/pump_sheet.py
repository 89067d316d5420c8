"""xschem writer for the pump and pfd"""

import sys
from pathlib import Path

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

JUNCTIONS = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
             'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
             'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')

FETS = {
    "nfet": "nfet_01v8", "pfet": "pfet_01v8",
    "nlvt": "nfet_01v8_lvt", "plvt": "pfet_01v8_lvt",
}


def output_folder():
    if len(sys.argv) > 1:
        return Path(sys.argv[1])
    return Path(__file__).resolve().parents[2] / "cells"


def write(folder, name, sheet, ports):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sch").write_text(sheet.text())
    (folder / f"{name}.sym").write_text(symbol(ports, name))
    print(f"wrote {name}.sch and .sym in {folder}")


def fmt(value):
    if isinstance(value, float):
        text = f"{value:.4f}".rstrip("0").rstrip(".")
        return text
    return str(value)


class Sheet:
    def __init__(self, title="", per_row=7, dx=300, dy=260):
        self.lines = [f"T {{{title}}} -400 -120 0 0 0.5 0.5 {{}}"] if title else []
        self.per_row = per_row
        self.dx = dx
        self.dy = dy
        self.x0 = 0
        self.row_y = 0
        self.col = 0
        self.labels = 0
        self.ports = 0
        self.names = set()

    def note(self, script):
        self.lines.append(f"T {{Drawn by scripts/schematics/{script}. Edit the script, not this file.}} -400 -60 0 0 0.2 0.2 {{}}")

    def _name(self, name):
        if name in self.names:
            raise ValueError(f"duplicate name {name}")
        self.names.add(name)

    def group(self, title):
        if self.col or self.lines:
            self.row_y += self.dy + 80
        self.col = 0
        self.lines.append(f"T {{{title}}} {self.x0 - 60} {self.row_y - 120} 0 0 0.4 0.4 {{}}")

    def _slot(self):
        if self.col == self.per_row:
            self.col = 0
            self.row_y += self.dy
        x = self.x0 + self.col * self.dx
        self.col += 1
        return x, self.row_y

    def label(self, x, y, net, right):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{self.labels} lab={net}}}")

    def reason(self, x, y, text):
        self.lines.append(f"T {{{text}}} {x - 40} {y + 48} 0 0 0.2 0.2 {{}}")

    def fet(self, kind, name, d, g, s, b, W, L, m=1, reason="", nf=1):
        self._name(name)
        x, y = self._slot()
        model = FETS[kind]
        self.lines.append(
            f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} W={fmt(W)} L={fmt(L)} nf={nf} mult={m} "
            f"model={model} spiceprefix=X\n{JUNCTIONS}}}")
        top, bottom = (d, s) if kind in ("nfet", "nlvt") else (s, d)
        self.label(x + 20, y - 30, top, True)
        self.label(x + 20, y + 30, bottom, True)
        self.label(x + 20, y, b, True)
        self.label(x - 20, y, g, False)
        if reason:
            self.reason(x, y, reason)

    def res(self, name, p, n, body, W, L, m=1, reason=""):
        self._name(name)
        x, y = self._slot()
        self.lines.append(
            f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={name} W={fmt(W)} L={fmt(L)} "
            f"model=res_high_po spiceprefix=X mult={m}}}")
        self.label(x, y - 30, p, True)
        self.label(x, y + 30, n, True)
        self.label(x - 20, y, body, False)
        if reason:
            self.reason(x, y, reason)

    def mim(self, name, top, bottom, W, L, MF=1, reason=""):
        self._name(name)
        x, y = self._slot()
        self.lines.append(
            f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 "
            f"W={fmt(W)} L={fmt(L)} MF={MF} spiceprefix=X}}")
        self.label(x, y - 30, top, True)
        self.label(x, y + 30, bottom, True)
        if reason:
            self.reason(x, y, reason)

    def wire(self, name, net, femto, ground="vss"):
        self._name(name)
        x, y = self._slot()
        self.lines.append(
            f"C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value=\"'wire_load*{fmt(femto)}f'\" "
            f"footprint=1206 device=\"wire estimate\"}}")
        self.label(x, y - 30, net, True)
        self.label(x, y + 30, ground, True)

    def param(self, value):
        x, y = self._slot()
        self.lines.append(f"C {{param.sym}} {x} {y} 0 0 {{name=s1 value=\"{value}\"}}")

    def pins(self, ports):
        for index, (name, direction) in enumerate(ports):
            symbol = {"in": "ipin", "out": "opin", "inout": "iopin"}[direction]
            self.lines.append(
                f"C {{{symbol}.sym}} {self.x0 - 400} {index * 30} 0 0 {{name=p{index + 1} lab={name}}}")

    def text(self):
        return HEADER + "\n".join(self.lines) + "\n"


def symbol(ports, title):
    """Box symbol whose pin order is the port order."""
    left = [p for p in ports if p[1] != "out"]
    right = [p for p in ports if p[1] == "out"]
    rows = max(len(left), len(right))
    height = rows * 20 + 20
    lines = [
        "v {xschem version=3.4.5 file_version=1.2}",
        "G {}",
        'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
        "V {}", "S {}", "E {}",
        f"P 4 5 -80 -20 80 -20 80 {height - 20} -80 {height - 20} -80 -20 {{}}",
    ]
    position = {}
    for index, (name, _) in enumerate(left):
        position[name] = (-100, index * 20)
    for index, (name, _) in enumerate(right):
        position[name] = (100, index * 20)
    for name, direction in ports:
        x, y = position[name]
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={direction}}}")
    for name, direction in ports:
        x, y = position[name]
        if x < 0:
            lines.append(f"L 4 -100 {y} -80 {y} {{}}")
            lines.append(f"T {{{name}}} -75 {y - 6} 0 0 0.2 0.2 {{}}")
        else:
            lines.append(f"L 4 80 {y} 100 {y} {{}}")
            lines.append(f"T {{{name}}} 75 {y - 6} 0 1 0.2 0.2 {{}}")
    lines.append(f"T {{{title}}} 0 -40 0 0 0.3 0.3 {{hcenter=true}}")
    lines.append("T {@name} 0 " + str(height - 15) + " 0 0 0.2 0.2 {hcenter=true}")
    return "\n".join(lines) + "\n"
