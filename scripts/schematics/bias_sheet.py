"""xschem writer for the bias and bbpd"""

import sys
from pathlib import Path

JUNCTION = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
            'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
            'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')

PINS = {
    "nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "res": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
    "mim": {"c0": (0, -30), "c1": (0, 30)},
    "capa": {"p": (0, -30), "m": (0, 30)},
}

SYMBOLS = {
    "nfet_01v8": ("sky130_fd_pr/nfet_01v8.sym", "nfet"),
    "nfet_01v8_lvt": ("sky130_fd_pr/nfet_01v8_lvt.sym", "nfet"),
    "pfet_01v8": ("sky130_fd_pr/pfet_01v8.sym", "pfet"),
    "pfet_01v8_lvt": ("sky130_fd_pr/pfet_01v8_lvt.sym", "pfet"),
    "pfet_01v8_hvt": ("sky130_fd_pr/pfet_01v8_hvt.sym", "pfet"),
}


def output_folder():
    if len(sys.argv) > 1:
        folder = Path(sys.argv[1])
    else:
        folder = Path(__file__).resolve().parents[2] / "cells"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def note(script):
    return f"Drawn by scripts/schematics/{script}. Edit the script, not this file."


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0

    def label(self, x, y, net, right):
        self.labels += 1
        flip = 1 if right else 0
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} lab={net}}}")

    def text(self, x, y, words, size=0.2):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def fet(self, model, name, x, y, pins, W, L, nf=1, mult=1, reason=None):
        symbol, kind = SYMBOLS[model]
        self.lines.append(
            f"C {{{symbol}}} {x} {y} 0 0 {{name={name} W={W} L={L} nf={nf} mult={mult} model={model} spiceprefix=X\n"
            f"{JUNCTION}}}")
        for pin, net in pins.items():
            dx, dy = PINS[kind][pin]
            self.label(x + dx, y + dy, net, right=dx > 0)
        if reason:
            self.text(x - 40, y + 42, reason, 0.15)

    def res(self, model, name, x, y, pins, L, mult=1, reason=None):
        self.lines.append(
            f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={L} model={model} spiceprefix=X mult={mult}}}")
        for pin, net in pins.items():
            dx, dy = PINS["res"][pin]
            self.label(x + dx, y + dy, net, right=dx >= 0)
        if reason:
            self.text(x - 40, y + 42, reason, 0.15)

    def mim(self, name, x, y, pins, W, L, mf=1, reason=None):
        self.lines.append(
            f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={W} L={L} MF={mf} spiceprefix=X}}")
        for pin, net in pins.items():
            dx, dy = PINS["mim"][pin]
            self.label(x + dx, y + dy, net, right=False)
        if reason:
            self.text(x + 15, y + 30, reason, 0.15)

    def wire_cap(self, name, x, y, net, femto, ground="vss", reason=None):
        self.lines.append(
            f"C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value=\"'wire_load*{femto}f'\" footprint=1206 device=\"wire load\"}}")
        self.label(x, y - 30, net, right=False)
        self.label(x, y + 30, ground, right=False)
        if reason:
            self.text(x - 30, y + 42, reason, 0.15)

    def param(self, x, y, value):
        self.lines.append(f"C {{param.sym}} {x} {y} 0 0 {{name=s1 value=\"{value}\"}}")

    def port(self, kind, x, y, net, index):
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{index} lab={net}}}")

    def sub(self, symbol, name, x, y, pins, extra=""):
        """Instance of a block symbol, pins given as (dx, dy, net) from the symbol's B boxes."""
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={name}{extra}}}")
        for dx, dy, net in pins:
            self.label(x + dx, y + dy, net, right=dx > 0)

    def write(self, path):
        with open(path, "w") as handle:
            handle.write("\n".join(self.lines) + "\n")
        print(f"wrote {path}")


def symbol(path, pins, title):
    """Box symbol with pins on the left (inputs) and right (outputs); pins = [(name, dir, side)]."""
    left = [p for p in pins if p[2] == "left"]
    right = [p for p in pins if p[2] == "right"]
    rows = max(len(left), len(right))
    height = 20 * rows + 20
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}",
             f"P 4 5 -60 -20 60 -20 60 {height - 20} -60 {height - 20} -60 -20 {{}}"]
    position = {}
    for index, (name, direction, side) in enumerate(left):
        position[name] = (-80, 20 * index)
    for index, (name, direction, side) in enumerate(right):
        position[name] = (80, 20 * index)
    for name, direction, side in pins:
        x, y = position[name]
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={direction}}}")
    for name, direction, side in pins:
        x, y = position[name]
        if side == "left":
            lines.append(f"L 4 -80 {y} -60 {y} {{}}")
            lines.append(f"T {{{name}}} -55 {y - 6} 0 0 0.15 0.15 {{}}")
        else:
            lines.append(f"L 4 60 {y} 80 {y} {{}}")
            lines.append(f"T {{{name}}} 55 {y - 6} 0 1 0.15 0.15 {{}}")
    lines.append(f"T {{@name}} -60 -40 0 0 0.2 0.2 {{}}")
    lines.append(f"T {{{title}}} -20 {height - 15} 0 0 0.2 0.2 {{}}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"wrote {path}")
    return position
