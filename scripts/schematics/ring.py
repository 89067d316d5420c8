#!/usr/bin/env python3
"""Ring schematics"""

import os
from pathlib import Path

from ring_sheet import Sch, Symbol, note, output_folder

P = dict(
    inv_wn=4.0, inv_wp=8.0,
    st_wp=2.0, st_lp=0.35, st_wn=1.0, st_ln=0.3, st_m=21,
    cap_u=1.15, sw_w=0.6,
    floor_m=2, vc_w=8.0, vc_l=0.5, r_l=12.0, dio_m=2, nb_m=2, dec=6.0,
    mux_wn=4.5, mux_wp=6.0, hold_wp=1.0, nand_wn=2.0, nand_wp=1.5,
    rep_m=64, rep_wn=4.0, lated_wn=1.5, lated_wp=6.0, late_mux_wn=8.0, gate_wn=3.5, gate_wp=0.6,
    wire=dict(n=3.0, fb=4.0, win=4.0, ref=3.0, logic=1.0),
)


def sym_ports(spec):
    out = []
    for item in spec.split():
        name, d = item.split(':')
        out.append((name, {'i': 'in', 'o': 'out', 'b': 'inout'}[d]))
    return out


SYMS = {}


def symbol(name, spec, title=None):
    s = Symbol(name, sym_ports(spec), title)
    SYMS[name] = s
    return s


def grid(i, cols=4, dx=360, dy=200, x0=0, y0=0):
    return x0 + (i % cols) * dx, y0 + (i // cols) * dy


class Cell:
    def __init__(self, name, spec, title=None, heading=None, cols=4, dx=360, dy=200):
        self.sym = symbol(name, spec, title)
        self.sch = Sch()
        self.cols, self.dx, self.dy = cols, dx, dy
        self.col = 0
        self.row_y = 0
        self.started = False
        self.sch.text(-320, -140 - 20 * len(self.sym.ports) - 60, heading or (title or name).capitalize(), 0.5)
        self.sch.text(-320, -140 - 20 * len(self.sym.ports) - 20, note(Path(__file__).name))
        kinds = {'in': 'ipin', 'out': 'opin', 'inout': 'iopin'}
        for i, (p, d) in enumerate(self.sym.ports):
            self.sch.port(kinds[d], -300, -120 - 20 * (len(self.sym.ports) - i), p, i + 1)

    def group(self, label):
        if self.started:
            self.row_y += self.dy + 60
        self.col = 0
        self.started = True
        self.sch.text(-40, self.row_y - 110, label, 0.3)

    def place(self):
        if not self.started:
            self.started = True
        if self.col == self.cols:
            self.col = 0
            self.row_y += self.dy
        x, y = self.col * self.dx, self.row_y
        self.col += 1
        return x, y

    def fet(self, name, kind, d, g, s, b, W, L, m=1, why=''):
        x, y = self.place()
        self.sch.fet(name, kind, x, y, d, g, s, b, W, L, m, why)

    def mim(self, name, top, bottom, W, L, m=1, why=''):
        x, y = self.place()
        self.sch.mim(name, x, y, top, bottom, W, L, m, why)

    def res(self, name, plus, minus, body, L, why=''):
        x, y = self.place()
        self.sch.res(name, x, y, plus, minus, body, L, 1, why)

    def inst(self, cell, name, why='', **pins):
        x, y = self.place()
        pins = {k.rstrip('_'): v for k, v in pins.items()}
        self.sch.inst(SYMS[cell], name, x, y, pins, why)

    def write(self, folder):
        self.sch.write(os.path.join(folder, self.sym.name + '.sch'))
        with open(os.path.join(folder, self.sym.name + '.sym'), 'w') as f:
            f.write(self.sym.text())
        print(f"wrote {self.sym.name}.sch and .sym in {folder}")


def logic_cells(p):
    cells = []
    # plain inverters
    for name, wn, title in (('ring_not', 0.5, 'not'), ('ring_not4', 2.0, 'not x4'), ('ring_not8', 4.0, 'not x8')):
        c = Cell(name, 'vdd:b vss:b a:i y:o', title)
        c.fet('M1', 'p', 'y', 'a', 'vdd', 'vdd', 2 * wn, 0.15, why='speed: Lmin')
        c.fet('M2', 'n', 'y', 'a', 'vss', 'vss', wn, 0.15, why='speed: Lmin')
        cells.append(c)
    c = Cell('ring_nand2x4', 'vdd:b vss:b a:i b:i y:o', 'nand2 x4')
    c.fet('M1', 'p', 'y', 'a', 'vdd', 'vdd', 4.0, 0.15, why='drive: detector input')
    c.fet('M2', 'p', 'y', 'b', 'vdd', 'vdd', 4.0, 0.15, why='drive: detector input')
    c.fet('M3', 'n', 'y', 'a', 'x', 'vss', 4.0, 0.15, why='drive: 2-stack')
    c.fet('M4', 'n', 'x', 'b', 'vss', 'vss', 4.0, 0.15, why='drive: 2-stack')
    cells.append(c)
    c = Cell('ring_nand2', 'vdd:b vss:b a:i b:i y:o', 'nand2')
    c.fet('M1', 'p', 'y', 'a', 'vdd', 'vdd', p['nand_wp'], 0.15, why='speed: Lmin')
    c.fet('M2', 'p', 'y', 'b', 'vdd', 'vdd', p['nand_wp'], 0.15, why='speed: Lmin')
    c.fet('M3', 'n', 'y', 'a', 'x', 'vss', p['nand_wn'], 0.15, why='drive: 2-stack')
    c.fet('M4', 'n', 'x', 'b', 'vss', 'vss', p['nand_wn'], 0.15, why='drive: 2-stack')
    cells.append(c)
    c = Cell('ring_nor2', 'vdd:b vss:b a:i b:i y:o', 'nor2')
    c.fet('M1', 'p', 'y', 'a', 'x', 'vdd', 2.0, 0.15, why='drive: 2-stack')
    c.fet('M2', 'p', 'x', 'b', 'vdd', 'vdd', 2.0, 0.15, why='drive: 2-stack')
    c.fet('M3', 'n', 'y', 'a', 'vss', 'vss', 0.5, 0.15, why='speed: Lmin')
    c.fet('M4', 'n', 'y', 'b', 'vss', 'vss', 0.5, 0.15, why='speed: Lmin')
    cells.append(c)
    # transparent while clk is high, output inverted
    c = Cell('ring_latch', 'vdd:b vss:b d:i clk:i clkn:i q:o', 'latch')
    c.fet('M1', 'n', 'x', 'clk', 'd', 'vss', 0.5, 0.15, why='speed: Lmin')
    c.fet('M2', 'p', 'x', 'clkn', 'd', 'vdd', 0.5, 0.15, why='speed: Lmin')
    c.fet('M3', 'p', 'q', 'x', 'vdd', 'vdd', 1.0, 0.15, why='drive: output')
    c.fet('M4', 'n', 'q', 'x', 'vss', 'vss', 0.5, 0.15, why='drive: output')
    c.fet('M5', 'p', 'f1', 'q', 'vdd', 'vdd', 0.42, 0.15, why='hold only: small')
    c.fet('M6', 'p', 'x', 'clk', 'f1', 'vdd', 0.42, 0.15, why='hold only: small')
    c.fet('M7', 'n', 'x', 'clkn', 'f2', 'vss', 0.42, 0.15, why='hold only: small')
    c.fet('M8', 'n', 'f2', 'q', 'vss', 'vss', 0.42, 0.15, why='hold only: small')
    cells.append(c)
    # split enable: the pull-up of en (enl) releases after the stack of en opens
    c = Cell('ring_gate', 'vdd:b vss:b a:i b:i c:i en:i enl:i y:o', 'gated nand')
    for i, g in enumerate(['a', 'b', 'c', 'enl']):
        c.fet(f'M{i + 1}', 'p', 'y', g, 'vdd', 'vdd', p['gate_wp'], 0.15, why='restore only: small, keeps the input load low')
    c.fet('M5', 'n', 'y', 'a', 'x1', 'vss', p['gate_wn'], 0.15, why='speed: 4-stack, a is the timed input')
    c.fet('M6', 'n', 'x1', 'b', 'x2', 'vss', p['gate_wn'], 0.15, why='speed: 4-stack')
    c.fet('M7', 'n', 'x2', 'c', 'x3', 'vss', p['gate_wn'], 0.15, why='speed: 4-stack')
    c.fet('M8', 'n', 'x3', 'en', 'vss', 'vss', p['gate_wn'], 0.15, why='speed: 4-stack')
    cells.append(c)
    return cells


def analog_cells(p):
    cells = []
    c = Cell('ring_inv', 'vdd:b vss:b vp:i vn:i in:i out:o', 'starved inverter')
    c.fet('M1', 'pl', 'vpi', 'vp', 'vdd', 'vdd', p['st_wp'], p['st_lp'], p['st_m'], why='flicker: long, lvt for headroom')
    c.fet('M2', 'p', 'out', 'in', 'vpi', 'vdd', p['inv_wp'], 0.15, why='speed: Lmin, strong vs starve')
    c.fet('M3', 'n', 'out', 'in', 'vni', 'vss', p['inv_wn'], 0.15, why='speed: Lmin, strong vs starve')
    c.fet('M4', 'n', 'vni', 'vn', 'vss', 'vss', p['st_wn'], p['st_ln'], p['st_m'], why='flicker: 2x Lmin')
    cells.append(c)
    c = Cell('ring_band', 'vss:b bandn2:i bandn1:i bandn0:i node:b', 'band')
    for bit in range(3):
        m = 1 << bit
        c.mim(f'C{bit + 1}', 'node', f'bottom{bit}', p['cap_u'], p['cap_u'], m, why='band step: binary units')
        c.fet(f'M{bit + 1}', 'n', f'bottom{bit}', f'bandn{bit}', 'vss', 'vss', p['sw_w'], 0.15, m, why='on-resistance vs off load')
    cells.append(c)
    c = Cell('ring_mux', 'vdd:b vss:b vp:i vn:i fb:i opened:i win:i winn:i armed:i ref:i late:i n1:o', 'injection mux')
    c.group('pull-up, the static complement of the pull-down')
    c.fet('M1', 'pl', 'vpi', 'vp', 'vdd', 'vdd', p['st_wp'], p['st_lp'], p['st_m'], why='flicker: matches stages')
    c.fet('M2', 'p', 'x2', 'win', 'vpi', 'vdd', p['mux_wp'], 0.15, why='load: x2 hangs on n1 while ref injects, so it is kept small')
    c.fet('M3', 'p', 'x3', 'ref', 'vpi', 'vdd', p['hold_wp'], 0.15, why='hold in the window only')
    c.fet('M4', 'p', 'x3', 'armed', 'vpi', 'vdd', p['hold_wp'], 0.15, why='hold in the window only')
    c.fet('M5', 'p', 'x2', 'late', 'x3', 'vdd', p['hold_wp'], 0.15, why='hold in the window only')
    c.fet('M6', 'p', 'n1', 'fb', 'x2', 'vdd', p['mux_wp'], 0.15, why='load: x2 hangs on n1 while ref injects, so it is kept small')
    c.fet('M7', 'p', 'n1', 'opened', 'x2', 'vdd', p['hold_wp'], 0.15, why='hold in the window only')
    c.group('fb branch, outside the window')
    c.fet('M8', 'n', 'n1', 'winn', 'y1', 'vss', p['mux_wn'], 0.15, why='speed: 3-stack')
    c.fet('M9', 'nl', 'y1', 'fb', 'y2', 'vss', p['mux_wn'], 0.15, why='matching: ref device')
    c.fet('M10', 'n', 'y2', 'vdd', 'vni', 'vss', p['mux_wn'], 0.15, why='matching: ref stack')
    c.group('ref branch, gated at both ends so ref never loads n1 or vni outside the window')
    c.fet('M11', 'n', 'n1', 'win', 'y3', 'vss', p['mux_wn'], 0.15, why='speed: 3-stack')
    c.fet('M12', 'nl', 'y3', 'ref', 'y4', 'vss', p['mux_wn'], 0.15, why='speed: lvt, ref fast path')
    c.fet('M13', 'n', 'y4', 'armed', 'vni', 'vss', p['mux_wn'], 0.15, why='speed: 3-stack')
    c.fet('M14', 'p', 'pc', 'armed', 'vdd', 'vdd', 0.5, 0.15, why='precharge: small')
    c.fet('M15', 'p', 'y3', 'win', 'pc', 'vdd', 0.5, 0.15, why='precharge: small')
    c.group('late branch and starve')
    c.fet('M16', 'n', 'n1', 'late', 'lx', 'vss', p['late_mux_wn'], 0.15, why='timeout: not starved, so n1 follows late at once')
    c.fet('M18', 'n', 'lx', 'fb', 'vss', 'vss', p['late_mux_wn'], 0.15, why='release: n1 is free to rise once fb falls')
    c.fet('M17', 'n', 'vni', 'vn', 'vss', 'vss', p['st_wn'], p['st_ln'], p['st_m'], why='flicker: matches stages')
    cells.append(c)
    c = Cell('ring_vtoi', 'vdd:b vss:b vctrl:i ibias:i vp:o vn:o', 'V to I')
    c.group('floor from ibias and control current')
    c.fet('M1', 'n', 'vp', 'ibias', 'vss', 'vss', 2, 2, p['floor_m'], why='matching: unit mirror, floor')
    c.fet('M2', 'nl', 'vp', 'vctrl', 'source', 'vss', p['vc_w'], p['vc_l'], why='headroom: lvt, on at 0.5 V')
    c.res('R1', 'source', 'vss', 'vss', p['r_l'], why='linearity: degeneration')
    c.group('mirrors to the starve gates')
    c.fet('M3', 'pl', 'vp', 'vp', 'vdd', 'vdd', p['st_wp'], p['st_lp'], p['dio_m'], why='matching: starve unit')
    c.fet('M4', 'pl', 'vn', 'vp', 'vdd', 'vdd', p['st_wp'], p['st_lp'], p['dio_m'], why='matching: starve unit')
    c.fet('M5', 'n', 'vn', 'vn', 'vss', 'vss', p['st_wn'], p['st_ln'], p['nb_m'], why='matching: starve unit')
    c.mim('C1', 'vp', 'vdd', p['dec'], p['dec'], why='decoupling: stage kickback')
    c.mim('C2', 'vn', 'vss', p['dec'], p['dec'], why='decoupling: stage kickback')
    cells.append(c)
    c = Cell('ring_late', 'vdd:b vss:b vp:i vn:i fbg:i rgn:i lgn:o late:o', 'timeout replica')
    c.group('starved gate on fb_g: late always reaches the detector after fb_g')
    c.fet('M1', 'p', 'lgn', 'fbg', 'vdd', 'vdd', 0.5, 0.15, why='restore only: small')
    c.fet('M2', 'p', 'lgn', 'rgn', 'vdd', 'vdd', 0.5, 0.15, why='restore only: small')
    c.fet('M3', 'n', 'lgn', 'fbg', 'x1', 'vss', p['rep_wn'], 0.15, why='speed: strong vs starve')
    c.fet('M4', 'n', 'x1', 'rgn', 'vr', 'vss', p['rep_wn'], 0.15, why='speed: strong vs starve')
    c.fet('M5', 'n', 'vr', 'vn', 'vss', 'vss', p['st_wn'], p['st_ln'], p['rep_m'], why='timeout: starve share tracks the stage delay')
    c.group('sharp late, so the mux passes it like fb')
    c.fet('M6', 'p', 'late', 'lgn', 'vdd', 'vdd', p['lated_wp'], 0.15, why='speed: drives the mux late branch')
    c.fet('M7', 'n', 'late', 'lgn', 'vss', 'vss', p['lated_wn'], 0.15, why='fall not timed')
    cells.append(c)
    return cells


def arm_cell(p):
    c = Cell('ring_arm', 'vdd:b vss:b ref:i refn:i win:i winn:i en:i enn:i arm:o armn:o', 'arm latch')
    c.group('armn = not(arm + refn.winn.en), sets on ref low outside the window')
    c.fet('M1', 'n', 'armn', 'arm', 'vss', 'vss', 0.5, 0.15, why='speed: Lmin')
    c.fet('M2', 'n', 'armn', 'refn', 'a1', 'vss', 0.75, 0.15, why='drive: 3-stack')
    c.fet('M3', 'n', 'a1', 'winn', 'a2', 'vss', 0.75, 0.15, why='drive: 3-stack')
    c.fet('M4', 'n', 'a2', 'en', 'vss', 'vss', 0.75, 0.15, why='drive: 3-stack')
    c.fet('M5', 'p', 'a3', 'arm', 'vdd', 'vdd', 1.0, 0.15, why='drive: 2-stack')
    c.fet('M6', 'p', 'armn', 'refn', 'a3', 'vdd', 1.0, 0.15, why='drive: 2-stack')
    c.fet('M7', 'p', 'armn', 'winn', 'a3', 'vdd', 1.0, 0.15, why='drive: 2-stack')
    c.fet('M8', 'p', 'armn', 'en', 'a3', 'vdd', 1.0, 0.15, why='drive: 2-stack')
    c.group('arm = not(armn + used.winn + enn), clears after a used window')
    c.fet('M9', 'n', 'arm', 'armn', 'vss', 'vss', 0.5, 0.15, why='speed: Lmin')
    c.fet('M10', 'n', 'arm', 'used', 'a4', 'vss', 0.5, 0.15, why='speed: Lmin')
    c.fet('M11', 'n', 'a4', 'winn', 'vss', 'vss', 0.5, 0.15, why='speed: Lmin')
    c.fet('M12', 'n', 'arm', 'enn', 'vss', 'vss', 0.5, 0.15, why='speed: Lmin')
    c.fet('M13', 'p', 'a5', 'armn', 'vdd', 'vdd', 1.5, 0.15, why='drive: 3-stack')
    c.fet('M14', 'p', 'a6', 'enn', 'a5', 'vdd', 1.5, 0.15, why='drive: 3-stack')
    c.fet('M15', 'p', 'arm', 'used', 'a6', 'vdd', 1.5, 0.15, why='drive: 3-stack')
    c.fet('M16', 'p', 'arm', 'winn', 'a6', 'vdd', 1.5, 0.15, why='drive: 3-stack')
    c.group('usedn = not(used + win.arm.ref)')
    c.fet('M17', 'n', 'usedn', 'used', 'vss', 'vss', 0.5, 0.15, why='speed: Lmin')
    c.fet('M18', 'n', 'usedn', 'ref', 'a7', 'vss', 0.75, 0.15, why='drive: 3-stack')
    c.fet('M19', 'n', 'a7', 'arm', 'a8', 'vss', 0.75, 0.15, why='drive: 3-stack')
    c.fet('M20', 'n', 'a8', 'win', 'vss', 'vss', 0.75, 0.15, why='drive: 3-stack')
    c.fet('M21', 'p', 'a9', 'used', 'vdd', 'vdd', 1.0, 0.15, why='drive: 2-stack')
    c.fet('M22', 'p', 'usedn', 'ref', 'a9', 'vdd', 1.0, 0.15, why='drive: 2-stack')
    c.fet('M23', 'p', 'usedn', 'arm', 'a9', 'vdd', 1.0, 0.15, why='drive: 2-stack')
    c.fet('M24', 'p', 'usedn', 'win', 'a9', 'vdd', 1.0, 0.15, why='drive: 2-stack')
    c.group('used = not(usedn + armn), cleared once arm is clear')
    c.fet('M25', 'n', 'used', 'usedn', 'vss', 'vss', 0.5, 0.15, why='speed: Lmin')
    c.fet('M26', 'n', 'used', 'armn', 'vss', 'vss', 0.5, 0.15, why='speed: Lmin')
    c.fet('M27', 'p', 'a10', 'usedn', 'vdd', 'vdd', 1.0, 0.15, why='drive: 2-stack')
    c.fet('M28', 'p', 'used', 'armn', 'a10', 'vdd', 1.0, 0.15, why='drive: 2-stack')
    return c


def flags_cell(p):
    c = Cell('ring_flags', 'vdd:b vss:b win:i arm:i ref:i late:i early:o late_first:o', 'window flags')
    c.group('non-overlapping inside and outside phases')
    c.inst('ring_not', 'x1', vdd='vdd', vss='vss', a='win', y='delayn')
    c.inst('ring_not', 'x2', vdd='vdd', vss='vss', a='delayn', y='delayed')
    c.inst('ring_nand2', 'x3', vdd='vdd', vss='vss', a='win', b='delayed', y='insiden')
    c.inst('ring_not', 'x4', vdd='vdd', vss='vss', a='insiden', y='inside')
    c.inst('ring_nor2', 'x5', vdd='vdd', vss='vss', a='win', b='delayed', y='outside')
    c.inst('ring_not', 'x6', vdd='vdd', vss='vss', a='outside', y='outsiden')
    c.group('early: armed ref already high at the opening, moved out at the close')
    c.inst('ring_nand2', 'x7', vdd='vdd', vss='vss', a='arm', b='ref', y='armedn')
    c.inst('ring_latch', 'x8', vdd='vdd', vss='vss', d='armedn', clk='outside', clkn='outsiden', q='opening')
    c.inst('ring_latch', 'x9', vdd='vdd', vss='vss', d='opening', clk='inside', clkn='insiden', q='earlyn')
    c.inst('ring_latch', 'x10', vdd='vdd', vss='vss', d='earlyn', clk='outside', clkn='outsiden', q='early')
    c.group('late won: set by late, cleared inside the next window unless late wins again')
    c.inst('ring_not', 'x12', vdd='vdd', vss='vss', a='late', y='latn')
    c.fet('M1', 'n', 'lostn', 'late', 'vss', 'vss', 0.42, 0.15, why='speed: Lmin')
    c.fet('M2', 'n', 'lostn', 'won', 'vss', 'vss', 0.5, 0.15, why='speed: Lmin')
    c.fet('M3', 'p', 'b1', 'late', 'vdd', 'vdd', 0.84, 0.15, why='drive: 2-stack')
    c.fet('M4', 'p', 'lostn', 'won', 'b1', 'vdd', 1.0, 0.15, why='drive: 2-stack')
    c.fet('M5', 'n', 'won', 'lostn', 'vss', 'vss', 0.5, 0.15, why='speed: Lmin')
    c.fet('M6', 'n', 'won', 'inside', 'b2', 'vss', 0.75, 0.15, why='drive: 2-stack')
    c.fet('M7', 'n', 'b2', 'latn', 'vss', 'vss', 0.42, 0.15, why='drive: 2-stack')
    c.fet('M8', 'p', 'b3', 'lostn', 'vdd', 'vdd', 1.0, 0.15, why='drive: 2-stack')
    c.fet('M9', 'p', 'won', 'inside', 'b3', 'vdd', 1.0, 0.15, why='drive: 2-stack')
    c.fet('M10', 'p', 'won', 'latn', 'b3', 'vdd', 0.84, 0.15, why='drive: 2-stack')
    c.group('late_first moved out at the close')
    c.inst('ring_latch', 'x11', vdd='vdd', vss='vss', d='lostn', clk='outside', clkn='outsiden', q='late_first')
    return c


def top_cell(p):
    c = Cell('ring', 'vdd:b vss:b vctrl:i ibias:i ref_in:i count8:i inj_en:i band2:i band1:i band0:i '
                     'fb:o ref_g:o fb_g:o late:o early:o late_first:o', 'ring',
             heading='Five-stage starved ring with reference injection')
    S = dict(vdd='vdd', vss='vss')
    c.group('starve bias')
    c.inst('ring_vtoi', 'xbias', vctrl='vctrl', ibias='ibias', vp='vp', vn='vn', **S)

    c.group('stages, fb = n5')
    c.inst('ring_mux', 'xstage1', vp='vp', vn='vn', fb='fb', opened='opened', win='win', winn='winn', armed='armed', ref='ref', late='late', n1='n1', **S)
    c.inst('ring_inv', 'xstage2', vp='vp', vn='vn', in_='n1', out='n2', **S)
    c.inst('ring_inv', 'xstage3', vp='vp', vn='vn', in_='n2', out='n3', **S)
    c.inst('ring_inv', 'xstage4', vp='vp', vn='vn', in_='n3', out='n4', **S)
    c.inst('ring_inv', 'xstage5a', vp='vp', vn='vn', in_='n4', out='fb', why='drive: fb carries twice a node load', **S)
    c.inst('ring_inv', 'xstage5b', vp='vp', vn='vn', in_='n4', out='fb', **S)

    c.group('bands, code 0 = all capacitors on')
    for b in range(3):
        c.inst('ring_not', f'xbandn{b}', a=f'band{b}', y=f'bandn{b}', **S)
    for i, node in enumerate(['n1', 'n2', 'n3', 'n4', 'fb', 'fb']):
        c.inst('ring_band', f'xband{i + 1}', node=node, bandn2='bandn2', bandn1='bandn1', bandn0='bandn0', vss='vss',
               why='matching: fb gets two banks' if i == 4 else '')

    c.group('window = count8 and n3')
    c.inst('ring_nand2', 'xwindown', a='count8', b='n3', y='opened', **S)
    c.inst('ring_not8', 'xwindow', a='opened', y='win', why='speed: sets the window lead', **S)
    c.inst('ring_not4', 'xwinn', a='win', y='winn', **S)
    c.inst('ring_not4', 'xwinl', a='winn', y='winl', why='timing: releases gate pull-ups late', **S)
    c.inst('ring_not', 'xwinlogic', a='winn', y='winlogic', **S)
    for i, node in enumerate(['n1', 'n2', 'n4', 'fb']):
        c.inst('ring_nand2', f'xdummy{i + 1}', a='vss', b=node, y=f'dummy{i + 1}', why='matching: window gate load', **S)

    c.group('reference buffer and arm latch')
    c.inst('ring_not4', 'xrefn', a='ref_in', y='refn', why='speed: sharp ref at the multiplexer', **S)
    c.inst('ring_not8', 'xref', a='refn', y='ref', why='drive: multiplexer, gate and arm latch', **S)
    c.inst('ring_not', 'xenn', a='inj_en', y='enn', **S)
    c.inst('ring_arm', 'xarm', ref='ref', refn='refn', win='winlogic', winn='winn', en='inj_en', enn='enn', arm='arm', armn='armn', **S)
    c.inst('ring_nand2', 'xarmedn', a='arm', b='count8', y='armedn', why='timing: ready a cycle before the window', **S)
    c.inst('ring_not', 'xarmed', a='armedn', y='armed', **S)

    c.group('detector edges, ref_g and late exclude each other')
    c.inst('ring_gate', 'xrefg', a='ref', b='arm', c='lgn', en='win', enl='winl', y='rgn', **S)
    c.inst('ring_nand2x4', 'xrefgo', a='rgn', b='lgn', y='ref_g', why='acquisition: late also sets the detector, so a late frame pumps down for the timeout', **S)
    c.inst('ring_gate', 'xfbg', a='fb', b='vdd', c='vdd', en='win', enl='winl', y='fbgn', why='matching: ref_g path', **S)
    c.inst('ring_nand2x4', 'xfbgo', a='fbgn', b='vdd', y='fb_g', why='matching: ref_g path', **S)
    c.inst('ring_late', 'xtimeout', vp='vp', vn='vn', fbg='fb_g', rgn='rgn', lgn='lgn', late='late', why='timing: starts from fb_g, so the detector sees fb_g first', **S)

    c.group('early and late_first flags')
    c.inst('ring_flags', 'xflags', win='winlogic', arm='arm', ref='ref', late='late', early='early', late_first='late_first', **S)

    c.group('estimated wire loads')
    w = p['wire']
    caps = [('n1', w['n']), ('n2', w['n']), ('n3', w['n']), ('n4', w['n']), ('fb', w['fb']), ('win', w['win']),
            ('winn', w['logic']), ('ref', w['ref']), ('arm', w['logic']), ('lgn', w['logic']), ('rgn', w['logic']),
            ('late', w['logic']), ('ref_g', w['logic']), ('fb_g', w['logic'])]
    for i, (node, f) in enumerate(caps):
        x, y = c.place()
        c.sch.wire_cap(f'C{i + 1}', x, y, node, f)
    x, y = c.place()
    c.sch.param(x, y, 'wire_load=1')
    return c


def build(p, folder):
    os.makedirs(folder, exist_ok=True)
    cells = logic_cells(p) + analog_cells(p) + [arm_cell(p), flags_cell(p), top_cell(p)]
    for c in cells:
        c.write(folder)


if __name__ == '__main__':
    build(P, output_folder())
