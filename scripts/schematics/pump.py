#!/usr/bin/env python3
"""Pump schematic"""

from pathlib import Path

from pump_sheet import Sheet, output_folder, write

PORTS = [("vdd", "inout"), ("vss", "inout"), ("up", "in"), ("dn", "in"), ("pump_on", "in"),
         ("band2", "in"), ("band1", "in"), ("band0", "in"),
         ("trim4", "in"), ("trim3", "in"), ("trim2", "in"), ("trim1", "in"), ("trim0", "in"),
         ("ibias", "in"), ("clamp", "in"), ("v_low", "in"), ("vctrl", "inout")]

P = dict(
    pu_w=1.0, pu_l=2.0,          # reference pfet unit, 0.625 uA
    nu_w=2.0, nu_l=1.0,          # down source unit
    nc_w=2.0, nc_l=0.5,          # down cascode unit
    pp_w=4.0, pp_l=1.0,          # up source unit
    pc_w=4.0, pc_l=0.5,          # up cascode unit
    ncb_w=0.5, ncb_l=4.0,        # down cascode bias diode
    pcb_w=2.0, pcb_l=2.0,        # up cascode bias diode
    nt_w=1.0, nt_l=8.0, pt_w=1.0, pt_l=8.0,
    m_base=12, m_b0=1, m_b1=2, m_b2=4, m_tdiode=37,
    swp_w=4.0, swn_w=1.0,
    ota_nw=8.0, ota_nl=1.0, ota_pw=8.0, ota_pl=1.0,
    dump_w=15.6, dump_mf=2, ml_w=2.0, ml_l=1.0, pg_p=0.42, pg_n=1.0, ng_p=2.0, ng_n=0.42, clamp_w=4.0, clamp_l=0.5,
)

def nand(s, name, out, a, b, pw=1.0, nw=1.0, reason="speed: same on both sides"):
    s.fet("pfet", f"MP{name}a", out, a, "vdd", "vdd", pw, 0.15, reason=reason)
    s.fet("pfet", f"MP{name}b", out, b, "vdd", "vdd", pw, 0.15, reason=reason)
    s.fet("nfet", f"MN{name}a", out, a, f"{name}_n", "vss", nw, 0.15, reason=reason)
    s.fet("nfet", f"MN{name}b", f"{name}_n", b, "vss", "vss", nw, 0.15, reason=reason)


def inv(s, name, out, a, pw=1.0, nw=0.5, reason="speed: same on both sides"):
    s.fet("pfet", f"MP{name}", out, a, "vdd", "vdd", pw, 0.15, reason=reason)
    s.fet("nfet", f"MN{name}", out, a, "vss", "vss", nw, 0.15, reason=reason)


def gate(s, name, out, a):
    s.fet("pfet", f"MP{name}", out, "vss", a, "vdd", 1.0, 0.15, reason="delay: stands in for one inverter")
    s.fet("nfet", f"MN{name}", out, "vdd", a, "vss", 0.5, 0.15, reason="delay: stands in for one inverter")


def build(p=P):
    p = dict(P, **p)
    s = Sheet("pump: current-steering charge pump with offset trim, C_int and clamp")
    s.note(Path(__file__).name)
    s.pins(PORTS)
    m = lambda key: int(p[key])

    s.group("reference, 0.625 uA a pfet unit")
    s.fet("nfet", "MNref", "pref", "ibias", "vss", "vss", 2, 2, reason="unit: mirrors ibias 1:1")
    s.fet("pfet", "MPref", "pref", "pref", "vdd", "vdd", p["pu_w"], p["pu_l"], 16, reason="matching: 16 units, long")
    s.param("wire_load=1")
    s.wire("Cwibias", "ibias", 5)

    s.group("band legs, Icp/4 = (m_base + band) units")
    s.fet("pfet", "MPbase", "lbase", "pref", "vdd", "vdd", p["pu_w"], p["pu_l"], m("m_base"), reason="Icp base, re-weight by m")
    s.fet("pfet", "MPband0", "lb0", "pref", "vdd", "vdd", p["pu_w"], p["pu_l"], m("m_b0"), reason="Icp step, re-weight by m")
    s.fet("pfet", "MPband1", "lb1", "pref", "vdd", "vdd", p["pu_w"], p["pu_l"], m("m_b1"), reason="Icp step, re-weight by m")
    s.fet("pfet", "MPband2", "lb2", "pref", "vdd", "vdd", p["pu_w"], p["pu_l"], m("m_b2"), reason="Icp step, re-weight by m")
    s.fet("nfet", "MNsbase", "lbase", "vdd", "nin", "vss", 1, 0.15, reason="matching: same drop as a band switch")
    s.fet("nfet", "MNsb0", "lb0", "band0", "nin", "vss", 1, 0.15, reason="headroom: small drop at 12 uA")
    s.fet("nfet", "MNsb1", "lb1", "band1", "nin", "vss", 1, 0.15, reason="headroom: small drop at 12 uA")
    s.fet("nfet", "MNsb2", "lb2", "band2", "nin", "vss", 1, 0.15, reason="headroom: small drop at 12 uA")

    s.group("down reference")
    s.fet("nfet", "MNcasr", "nin", "vbnc", "nrm", "vss", p["nc_w"], p["nc_l"], 4, reason="matching: one quarter of the output cascode")
    s.fet("nfet", "MNsrcr", "nrm", "nin", "vss", "vss", p["nu_w"], p["nu_l"], 4, reason="matching: 4 of the 16 output units")
    s.fet("pfet", "MPcb", "vbnc", "pref", "vdd", "vdd", p["pu_w"], p["pu_l"], 4, reason="unit: cascode bias current")
    s.fet("nfet", "MNcb", "vbnc", "vbnc", "vss", "vss", p["ncb_w"], p["ncb_l"], reason="headroom: weak diode leaves the source 0.2 V")

    s.group("up reference")
    s.fet("nfet", "MNsrcm", "nmm", "nin", "vss", "vss", p["nu_w"], p["nu_l"], 4, reason="matching: copies the down reference")
    s.fet("nfet", "MNcasm", "pin", "vbnc", "nmm", "vss", p["nc_w"], p["nc_l"], 4, reason="matching: same drain voltage")
    s.fet("pfet", "MPcasr", "pin", "vbpc", "prm", "vdd", p["pc_w"], p["pc_l"], 4, reason="matching: one quarter of the output cascode")
    s.fet("pfet", "MPsrcr", "prm", "pin", "vdd", "vdd", p["pp_w"], p["pp_l"], 4, reason="matching: 4 of the 16 output units")
    s.fet("nfet", "MNpb", "vbpc", "nin", "vss", "vss", p["nu_w"], p["nu_l"], 1, reason="unit: cascode bias current")
    s.fet("pfet", "MPpb", "vbpc", "vbpc", "vdd", "vdd", p["pcb_w"], p["pcb_l"], reason="headroom: weak diode leaves the source 0.2 V")

    s.group("output sources and steering switches")
    s.fet("pfet", "MPsrc", "pm", "pin", "vdd", "vdd", p["pp_w"], p["pp_l"], 16, reason="matching and flicker: 16 long units")
    s.fet("pfet", "MPcas", "pc", "vbpc", "pm", "vdd", p["pc_w"], p["pc_l"], 16, reason="headroom at the window ends, two fingers halve the switch node", nf=2)
    s.fet("pfet", "MPup", "vctrl", "gupb", "pc", "vdd", p["swp_w"], 0.15, reason="small: charge injection")
    s.fet("pfet", "MPupd", "dump", "gup", "pc", "vdd", p["swp_w"], 0.15, reason="matching: same as the up switch")
    s.fet("nfet", "MNdn", "vctrl", "gdn", "nc", "vss", p["swn_w"], 0.15, reason="small: charge injection")
    s.fet("nfet", "MNdnd", "dump", "gdnb", "nc", "vss", p["swn_w"], 0.15, reason="matching: same as the down switch")
    s.fet("nfet", "MNcas", "nc", "vbnc", "nmo", "vss", p["nc_w"], p["nc_l"], 16, reason="headroom at the window ends, two fingers halve the switch node", nf=2)
    s.fet("nfet", "MNsrc", "nmo", "nin", "vss", "vss", p["nu_w"], p["nu_l"], 16, reason="matching and flicker: 16 long units")
    s.wire("Cwpc", "pc", 2)
    s.wire("Cwnc", "nc", 2)

    s.group("switch drivers")
    nand(s, "ua", "ua", "up", "pump_on")
    inv(s, "ub", "ub", "ua")
    inv(s, "gupb", "gupb", "ub", p["pg_p"], p["pg_n"], reason="skew: both pfet switches on at the crossing")
    gate(s, "tgu", "uc", "ua")
    inv(s, "gup", "gup", "uc", p["pg_p"], p["pg_n"], reason="skew: both pfet switches on at the crossing")
    nand(s, "da", "da", "dn", "pump_on")
    inv(s, "db", "db", "da")
    inv(s, "gdnb", "gdnb", "db", p["ng_p"], p["ng_n"], reason="skew: both nfet switches on at the crossing")
    gate(s, "tgd", "dc", "da")
    inv(s, "gdn", "gdn", "dc", p["ng_p"], p["ng_n"], reason="skew: both nfet switches on at the crossing")
    s.wire("Cwup", "up", 2)
    s.wire("Cwdn", "dn", 2)

    s.group("dump buffer")
    s.fet("nfet", "MNtail", "tn", "ibias", "vss", "vss", 2, 2, 2, reason="drive: 20 uA during a lone pulse")
    s.fet("nlvt", "MNinp", "od1", "vctrl", "tn", "vss", p["ota_nw"], p["ota_nl"], reason="headroom: lvt, long against drain-induced offset")
    s.fet("nlvt", "MNinm", "dump", "dump", "tn", "vss", p["ota_nw"], p["ota_nl"], reason="headroom: lvt, long against drain-induced offset")
    s.fet("plvt", "MPld", "od1", "od1", "vdd", "vdd", p["ml_w"], p["ml_l"], reason="headroom: lvt keeps the pair saturated")
    s.fet("plvt", "MPlo", "dump", "od1", "vdd", "vdd", p["ml_w"], p["ml_l"], reason="headroom: lvt keeps the pair saturated")
    s.fet("pfet", "MPtail", "tp", "pref", "vdd", "vdd", p["pu_w"], p["pu_l"], 32, reason="drive: 20 uA during a lone pulse")
    s.fet("plvt", "MPinp", "od2", "vctrl", "tp", "tp", p["ota_pw"], p["ota_pl"], reason="headroom: lvt in its own well, long")
    s.fet("plvt", "MPinm", "dump", "dump", "tp", "tp", p["ota_pw"], p["ota_pl"], reason="headroom: lvt in its own well, long")
    s.fet("nfet", "MNld", "od2", "od2", "vss", "vss", p["ml_w"], p["ml_l"], reason="matching: long load")
    s.fet("nfet", "MNlo", "dump", "od2", "vss", "vss", p["ml_w"], p["ml_l"], reason="matching: long load")
    s.mim("Cdump", "dump", "vss", p["dump_w"], p["dump_w"], int(p["dump_mf"]), reason="hold: dump droops 30 mV in a 1 ns lone pulse")
    s.wire("Cwdump", "dump", 5)

    s.group("offset trim, (code - 16) LSB into vctrl")
    s.fet("pfet", "MPtr", "ntd", "pref", "vdd", "vdd", p["pu_w"], p["pu_l"], 1, reason="unit: 0.625 uA feeds the trim")
    s.fet("nfet", "MNtd", "ntd", "ntd", "vss", "vss", p["nt_w"], p["nt_l"], m("m_tdiode"), reason="LSB 0.625 uA / m, re-weight by m")
    s.fet("nfet", "MNtsink", "tsk", "ntd", "vss", "vss", p["nt_w"], p["nt_l"], 16, reason="matching: 16 long LSB units")
    s.fet("nfet", "MNtsw", "vctrl", "pump_on", "tsk", "vss", 0.42, 0.5, reason="leakage: long, holds vctrl")
    s.fet("nfet", "MNtm", "ptd", "ntd", "vss", "vss", p["nt_w"], p["nt_l"], 16, reason="matching: 16 long LSB units")
    s.fet("pfet", "MPtd", "ptd", "ptd", "vdd", "vdd", p["pt_w"], p["pt_l"], 16, reason="matching: 16 long LSB units")
    for bit in range(5):
        s.fet("pfet", f"MPt{bit}", f"tl{bit}", "ptd", "vdd", "vdd", p["pt_w"], p["pt_l"], 2 ** bit, reason="monotonic: binary count of long units")
        s.fet("pfet", f"MPts{bit}", "vctrl", f"tg{bit}", f"tl{bit}", "vdd", 0.42, 0.5, reason="leakage: long, holds vctrl")
        nand(s, f"tn{bit}", f"tg{bit}", f"trim{bit}", "pump_on", pw=0.42, nw=0.42, reason="minimum: trim is static")

    s.group("integrating capacitor and clamp")
    s.mim("Cint", "vctrl", "vss", 15.6, 15.6, 4, reason="C_int 2 pF")
    s.fet("nfet", "MNclamp", "vctrl", "clamp", "v_low", "vss", p["clamp_w"], p["clamp_l"], reason="leakage: long, still settles 2 pF in 25 ns")
    s.wire("Cwvctrl", "vctrl", 10)
    return s


if __name__ == "__main__":
    write(output_folder(), "pump", build(), PORTS)
