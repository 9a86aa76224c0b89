#!/usr/bin/env python3
"""Writes xschem/integrator.sch from the device table below.

Usage: draw_integrator.py [OUT.sch]
"""
import sys

P = dict(
    # input pair
    w_in=100, l_in=1.0, nf_in=8,
    # tail (units of the VBP diode)
    w_pu=2.5, l_pu=2, m_vbp=10, m_tail=80, m_sinkfeed=15, m_ncfeed=4,
    # nmos mirrors from IBIAS
    w_nu=2, l_nu=1, m_ib=4, m_vbpfeed=10, m_vbpsfeed=5, m_pcfeed=4,
    # sinks and cascodes, m units per side
    w_sink=48, l_sink=2, m_sink=4,
    w_nc=16, l_nc=1, m_nc=4,
    # top sources and cascodes, m units per side
    w_ps=48, l_ps=2, m_ps=4,
    w_pc=32, l_pc=1, m_pc=4,
    # cascode gate generators, res_high_po w=0.35 lengths in um
    r_ncb_l=24, r_pcb_l=21,
    # common-mode sense halves with their degeneration, and the gate stoppers
    w_sn=8, l_sn=1, sn_model='nfet_01v8_lvt', r_sn_l=6,
    w_sp=16, l_sp=1, r_sp_l=6,
    r_gate_l=2,
    # vcm divider
    r_div_l=150,
    # switches
    w_st=2, w_park=1, w_clr=8, w_clro=20, w_clrop=20,
    # input resistors, w=1
    r_in_l=113.45,
    # cint
    c_int=22.2, c_comp=12,
    # inverters
    w_invn=0.84, w_invp=1.68,
)

MOSATTR = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
           "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
           "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")

PINS = {
    "nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "res": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
    "cap": {"c0": (0, -30), "c1": (0, 30)},
}

lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
         "T {Written by scripts/draw_integrator.py from its device table; edit the table, not this file} -1600 -850 0 0 0.3 0.3 {}"]
label_count = [0]


def label(x, y, net, right):
    label_count[0] += 1
    flip = 1 if right else 0
    lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{label_count[0]} lab={net}}}")


def mos(kind, model, name, x, y, d, g, s, b, w, l, note, nf=1, m=1):
    lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} W={w:g} L={l:g} nf={nf} mult={m} "
                 f"model={model} spiceprefix=X\n{MOSATTR}}}")
    for pin, net in (("D", d), ("G", g), ("S", s), ("B", b)):
        dx, dy = PINS[kind][pin]
        label(x + dx, y + dy, net, dx > 0)
    lines.append(f"T {{{note}}} {x + 40} {y - 50} 0 0 0.2 0.2 {{}}")


def nmos(*a, **k):
    model = k.pop("model", "nfet_01v8")
    mos("nfet", model, *a, **k)


def pmos(*a, **k):
    model = k.pop("model", "pfet_01v8")
    mos("pfet", model, *a, **k)


def res(name, x, y, p, mnet, b, w, l, note):
    lines.append(f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={name} W={w:g} L={l:g} model=res_high_po "
                 f"spiceprefix=X mult=1}}")
    for pin, net in (("P", p), ("M", mnet), ("B", b)):
        dx, dy = PINS["res"][pin]
        label(x + dx, y + dy, net, dx > 0 or (dx == 0))
    lines.append(f"T {{{note}}} {x + 20} {y - 50} 0 0 0.2 0.2 {{}}")


def cap(name, x, y, c0, c1, w, l, note):
    lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={w:g} L={l:g} "
                 f"MF=1 spiceprefix=X}}")
    for pin, net in (("c0", c0), ("c1", c1)):
        dx, dy = PINS["cap"][pin]
        label(x + dx, y + dy, net, True)
    lines.append(f"T {{{note}}} {x + 20} {y - 50} 0 0 0.2 0.2 {{}}")


def build(p):
    # ports, in the channel's order
    ports = [("ipin", "PRE"), ("ipin", "INV"), ("ipin", "VREF"), ("ipin", "PHIR"), ("ipin", "PHIS"),
             ("ipin", "CLR"), ("opin", "OUTP"), ("opin", "OUTN"), ("ipin", "IBIAS"), ("iopin", "VDD"),
             ("iopin", "VSS")]
    for i, (kind, net) in enumerate(ports):
        x = 2400 if kind == "opin" else -1600
        lines.append(f"C {{devices/{kind}.sym}} {x} {-700 + 40 * i} 0 {1 if kind == 'opin' else 0} "
                     f"{{name=p{i + 1} lab={net}}}")

    # window and clear drivers
    X0, Y0 = -1300, -300
    for k, (inp, mid, out, tag) in enumerate((("PHIR", "PHIRB", "PHIRD", "window"),
                                              ("PHIS", "PHISB", "PHISD", "window"),
                                              ("CLR", "CLRB", "CLRD", "clear"))):
        y = Y0 + 220 * k
        for j, (a, z) in enumerate(((inp, mid), (mid, out))):
            x = X0 + 200 * j
            pmos(f"MD{2 * k + j + 1}P", x, y, z, a, "VDD", "VDD", p["w_invp"], 0.15,
                 f"{tag} driver, matched" if tag == "window" else "clear driver")
            nmos(f"MD{2 * k + j + 1}N", x, y + 100, z, a, "VSS", "VSS", p["w_invn"], 0.15, "min inverter")

    # input resistors
    res("RA", -700, -500, "PRE", "RA", "VSS", 1, p["r_in_l"], "Ra, 40k with switch and OTA 1/gm")
    res("RB", -700, -250, "INV", "RB", "VSS", 1, p["r_in_l"], "Rb, 40k with switch and OTA 1/gm")

    # steering, park and clear switches
    nmos("MSAP", -500, -560, "RA", "PHIRD", "SUMP", "VSS", p["w_st"], 0.15, "steer, about 0.4k")
    nmos("MSAN", -500, -440, "RA", "PHISD", "SUMN", "VSS", p["w_st"], 0.15, "steer, crossed")
    nmos("MSBN", -500, -320, "RB", "PHIRD", "SUMN", "VSS", p["w_st"], 0.15, "steer")
    nmos("MSBP", -500, -200, "RB", "PHISD", "SUMP", "VSS", p["w_st"], 0.15, "steer, crossed")
    nmos("MPA1", -300, -560, "RA", "PHIRB", "PA", "VSS", p["w_park"], 0.15, "park")
    nmos("MPA2", -300, -440, "PA", "PHISB", "VREF", "VSS", p["w_park"], 0.15, "park")
    nmos("MPB1", -300, -320, "RB", "PHIRB", "PB", "VSS", p["w_park"], 0.15, "park")
    nmos("MPB2", -300, -200, "PB", "PHISB", "VREF", "VSS", p["w_park"], 0.15, "park")
    nmos("MCP", -500, 0, "SUMP", "CLRD", "VREF", "VSS", p["w_clr"], 0.15, "clear, about 0.15k")
    nmos("MCN", -300, 0, "SUMN", "CLRD", "VREF", "VSS", p["w_clr"], 0.15, "clear")
    nmos("MCON", 1900, -560, "OUTP", "CLRD", "OUTN", "VSS", p["w_clro"], 0.15, "output short, lvt for mid-rail",
         model="nfet_01v8_lvt")
    pmos("MCOP", 1900, -420, "OUTN", "CLRB", "OUTP", "VDD", p["w_clrop"], 0.35, "output short, lvt for mid-rail",
         model="pfet_01v8_lvt")

    # integrating capacitors
    cap("CIP", 1700, -560, "SUMP", p.get("cip_out", "OUTP"), p["c_int"], p["c_int"], "Cint 1 pF")
    cap("CIN", 1700, -420, "SUMN", p.get("cin_out", "OUTN"), p["c_int"], p["c_int"], "Cint 1 pF")
    if p["c_comp"]:
        cap("CC", 2100, -420, "OUTP", "OUTN", p["c_comp"], p["c_comp"], "loop compensation, 0.3 pF")

    # input pair and tail
    pmos("MTAIL", 300, -600, "TAIL", "VBP", "VDD", "VDD", p["w_pu"], p["l_pu"], "tail, 200 uA", m=p["m_tail"])
    pmos("MIP", 200, -450, "FP", "SUMP", "TAIL", "TAIL", p["w_in"], p["l_in"], "input pair, 100 uA, 0.94 mS",
         nf=p["nf_in"], model="pfet_01v8_lvt")
    pmos("MIN", 400, -450, "FN", "SUMN", "TAIL", "TAIL", p["w_in"], p["l_in"], "input pair",
         nf=p["nf_in"], model="pfet_01v8_lvt")

    # folded cascode
    pmos("MSP", 800, -650, "PXP", "VBPS", "VDD", "VDD", p["w_ps"], p["l_ps"], "top source, 84 uA with sense", m=p["m_ps"])
    pmos("MSN", 1000, -650, "PXN", "VBPS", "VDD", "VDD", p["w_ps"], p["l_ps"], "top source, 84 uA with sense", m=p["m_ps"])
    pmos("MCPP", 800, -500, "OUTP", "VBPC", "PXP", "VDD", p["w_pc"], p["l_pc"], "p cascode, 50 uA", m=p["m_pc"])
    pmos("MCPN", 1000, -500, "OUTN", "VBPC", "PXN", "VDD", p["w_pc"], p["l_pc"], "p cascode, 50 uA", m=p["m_pc"])
    nmos("MCNP", 800, -350, "OUTP", "VBNC", "FP", "VSS", p["w_nc"], p["l_nc"], "n cascode, 50 uA", m=p["m_nc"])
    nmos("MCNN", 1000, -350, "OUTN", "VBNC", "FN", "VSS", p["w_nc"], p["l_nc"], "n cascode, 50 uA", m=p["m_nc"])
    nmos("MKP", 800, -200, "FP", "VBNS", "VSS", "VSS", p["w_sink"], p["l_sink"], "folding sink, 190 uA", m=p["m_sink"])
    nmos("MKN", 1000, -200, "FN", "VBNS", "VSS", "VSS", p["w_sink"], p["l_sink"], "folding sink, 190 uA", m=p["m_sink"])

    # common-mode sense, split drains so only the common mode reaches the branches
    res("RGP", 1300, -650, "OUTP", "CMP", "VSS", 0.35, p["r_gate_l"], "gate stopper, loop-break point")
    res("RGN", 1500, -650, "OUTN", "CMN", "VSS", 0.35, p["r_gate_l"], "gate stopper, loop-break point")
    nmos("MNSP1", 1300, -450, "PXP", "CMP", "SNP", "VSS", p["w_sn"], p["l_sn"], "cm sense, half to each side", model=p["sn_model"])
    nmos("MNSP2", 1300, -330, "PXN", "CMP", "SNP", "VSS", p["w_sn"], p["l_sn"], "cm sense", model=p["sn_model"])
    nmos("MNSN1", 1500, -450, "PXP", "CMN", "SNN", "VSS", p["w_sn"], p["l_sn"], "cm sense", model=p["sn_model"])
    nmos("MNSN2", 1500, -330, "PXN", "CMN", "SNN", "VSS", p["w_sn"], p["l_sn"], "cm sense", model=p["sn_model"])
    res("RSNP", 1300, -200, "SNP", "VSS", "VSS", 0.35, p["r_sn_l"], "7k, linear over the swing")
    res("RSNN", 1500, -200, "SNN", "VSS", "VSS", 0.35, p["r_sn_l"], "7k, linear over the swing")
    res("RSPP", 1300, 0, "VDD", "SPP", "VSS", 0.35, p["r_sp_l"], "7k, linear over the swing")
    res("RSPN", 1500, 0, "VDD", "SPN", "VSS", 0.35, p["r_sp_l"], "7k, linear over the swing")
    pmos("MPSP1", 1300, 150, "FP", "CMP", "SPP", "SPP", p["w_sp"], p["l_sp"], "cm sense for low outputs",
         model="pfet_01v8_lvt")
    pmos("MPSP2", 1300, 270, "FN", "CMP", "SPP", "SPP", p["w_sp"], p["l_sp"], "cm sense", model="pfet_01v8_lvt")
    pmos("MPSN1", 1500, 150, "FP", "CMN", "SPN", "SPN", p["w_sp"], p["l_sp"], "cm sense", model="pfet_01v8_lvt")
    pmos("MPSN2", 1500, 270, "FN", "CMN", "SPN", "SPN", p["w_sp"], p["l_sp"], "cm sense", model="pfet_01v8_lvt")

    # bias from IBIAS
    BX, BY = -100, 700
    nmos("MB0", BX, BY, "IBIAS", "IBIAS", "VSS", "VSS", p["w_nu"], p["l_nu"], "input diode, 10 uA", m=p["m_ib"])
    nmos("MB1", BX + 200, BY, "VBP", "IBIAS", "VSS", "VSS", p["w_nu"], p["l_nu"], "25 uA", m=p["m_vbpfeed"])
    nmos("MB2", BX + 400, BY, "VBPS", "IBIAS", "VSS", "VSS", p["w_nu"], p["l_nu"], "12.5 uA, a quarter of I_out",
         m=p["m_vbpsfeed"])
    nmos("MB3", BX + 600, BY, "VBPC", "IBIAS", "VSS", "VSS", p["w_nu"], p["l_nu"], "10 uA", m=p["m_pcfeed"])
    pmos("MB4", BX + 200, BY - 200, "VBP", "VBP", "VDD", "VDD", p["w_pu"], p["l_pu"], "tail diode", m=p["m_vbp"])
    pmos("MB5", BX + 400, BY - 200, "VBNS", "VBP", "VDD", "VDD", p["w_pu"], p["l_pu"], "sink feed, 37.5 uA",
         m=p["m_sinkfeed"])
    pmos("MB6", BX + 600, BY - 200, "VBNC", "VBP", "VDD", "VDD", p["w_pu"], p["l_pu"], "10 uA", m=p["m_ncfeed"])

    # sink bias, low-voltage cascode
    nmos("MB7", BX + 800, BY + 150, "VBNS", "VBNC", "FR", "VSS", p["w_nc"], p["l_nc"], "cascode replica", m=3)
    nmos("MB8", BX + 800, BY + 300, "FR", "VBNS", "VSS", "VSS", p["w_sink"], p["l_sink"], "sink replica, 1/4")
    nmos("MB9", BX + 1000, BY + 150, "VBNC", "VBNC", "NCB", "VSS", p["w_nc"], p["l_nc"], "sets folding node")
    res("RB9", BX + 1000, BY + 300, "NCB", "VSS", "VSS", 0.35, p["r_ncb_l"], "folding node near 0.23 V")

    # top source bias, low-voltage cascode
    pmos("MB10", BX + 800, BY - 350, "PR", "VBPS", "VDD", "VDD", p["w_ps"], p["l_ps"], "source replica, 1/4")
    pmos("MB11", BX + 800, BY - 200, "VBPS", "VBPC", "PR", "VDD", p["w_pc"], p["l_pc"], "cascode replica")
    res("RB12", BX + 1000, BY - 350, "VDD", "PCB", "VSS", 0.35, p["r_pcb_l"], "source drains 0.2 V below VDD")
    pmos("MB12", BX + 1000, BY - 200, "VBPC", "VBPC", "PCB", "VDD", p["w_pc"], p["l_pc"], "sets source drain voltage")

    # common-mode reference and replicas of the sense
    res("RD1", BX + 1200, BY - 350, "VDD", "VCM", "VSS", 0.35, p["r_div_l"], "VDD/2")
    res("RD2", BX + 1200, BY - 150, "VCM", "VSS", "VSS", 0.35, p["r_div_l"], "VDD/2")
    nmos("MB13", BX + 1800, BY - 350, "VBPS", "VCM", "RNR", "VSS", p["w_sn"] / 2, p["l_sn"],
         "sense replica, 1/4", model=p["sn_model"])
    res("RB13", BX + 1800, BY - 200, "RNR", "VSS", "VSS", 0.35, 4 * p["r_sn_l"] + 3 * 0.968, "4x degeneration")
    res("RB14", BX + 1800, BY + 0, "VDD", "RPR", "VSS", 0.35, 4 * p["r_sp_l"] + 3 * 0.968, "4x degeneration")
    pmos("MB14", BX + 1800, BY + 150, "VBNS", "VCM", "RPR", "RPR", p["w_sp"] / 2, p["l_sp"],
         "sense replica, 1/4", model="pfet_01v8_lvt")


if __name__ == "__main__":
    build(P)
    with open(sys.argv[1] if len(sys.argv) > 1 else "xschem/integrator.sch", "w") as out:
        out.write("\n".join(lines) + "\n")
