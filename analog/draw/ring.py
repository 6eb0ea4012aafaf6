"""Ring oscillator: three pseudo-differential current-starved stages, each with a four-bit capacitor bank."""

import sch

BANK = ("5.04f", "10.08f", "20.16f", "40.32f")
P_NODES = ("p0", "p1", "ckp")
N_NODES = ("n0", "n1", "ckn")

s = sch.Schematic("ring")
for kind, net in (("io", "vdd"), ("io", "vss"), ("in", "vctrl"), ("in", "b0"), ("in", "b1"),
                  ("in", "b2"), ("in", "b3"), ("in", "en"), ("in", "vbn"), ("in", "vbp"),
                  ("out", "ckp"), ("out", "ckn")):
    s.port(kind, net)
s.note("vbn and vbp are unused. vctrl alone starves the stages.")
s.note("band 15 (all bits high) is the highest frequency, band 0 the lowest")

s.group("control inverters")
for bit in range(4):
    s.nfet(f"bb{bit}", f"b{bit}", "vss",
           note="band bit input inverters, bbK high switches the K bank in" if bit == 0 else "")
    s.pfet(f"bb{bit}", f"b{bit}", "vdd")
s.nfet("enb", "en", "vss", nfin=4, nf=4, note="enable input inverter, sized for the stage 0 enable switches")
s.pfet("enb", "en", "vdd", nfin=4, nf=4)
s.nfet("eni", "enb", "vss", nfin=4, nf=4)
s.pfet("eni", "enb", "vdd", nfin=4, nf=4)

for stage in range(3):
    p_in, n_in = P_NODES[stage - 1], N_NODES[stage - 1]
    p_out, n_out = P_NODES[stage], N_NODES[stage]
    foot = f"foot{stage}"
    first = stage == 0
    s.group(f"stage {stage}")

    # main inverters
    if first:
        s.nfet(p_out, p_in, "sp0", l="75n", nfin=4, nf=12,
               note="stage 0 halves are gates, p0 a NAND of ckp and en, n0 a NOR of ckn and enb")
        s.nfet("sp0", "eni", foot, nfin=8, nf=24)
        s.pfet(p_out, p_in, "tp0", l="75n", nfin=4, nf=12)
        s.pfet("tp0", "vss", "vdd", nfin=8, nf=24, note="always-on stack devices keep the p and n halves equal")
        s.nfet(n_out, n_in, "sn0", l="75n", nfin=4, nf=12)
        s.nfet("sn0", "vdd", foot, nfin=8, nf=24)
        s.pfet(n_out, n_in, "tn0", l="75n", nfin=4, nf=12)
        s.pfet("tn0", "enb", "vdd", nfin=8, nf=24)
        s.pfet(p_out, "eni", "vdd", nfin=4, nf=4, note="en low holds p0 high and n0 low, no path conducts")
        s.nfet(n_out, "enb", "vss", nfin=4, nf=4)
    else:
        s.nfet(p_out, p_in, foot, l="75n", nfin=4, nf=12,
               note="main inverters, l=75n for flicker noise and to put the top band near 7 GHz at tt"
               if stage == 1 else "")
        s.pfet(p_out, p_in, "vdd", l="75n", nfin=4, nf=12)
        s.nfet(n_out, n_in, foot, l="75n", nfin=4, nf=12)
        s.pfet(n_out, n_in, "vdd", l="75n", nfin=4, nf=12)

    # latch
    s.nfet(n_out, p_out, foot, l="75n", nf=12,
           note="cross-coupled latch, half of the main inverter, holds ckp and ckn complementary" if first else "")
    s.pfet(n_out, p_out, "vdd", l="75n", nf=12)
    s.nfet(p_out, n_out, foot, l="75n", nf=12)
    s.pfet(p_out, n_out, "vdd", l="75n", nf=12)

    # starving
    s.nfet(foot, "vctrl", "vss", l="40n", nfin=4, nf=12, note="vctrl starving device" if first else "")
    s.nfet(foot, "vdd", "vss", l="130n", nf=12,
           note="fixed share of the footer, l=130n sets the band span near 30 % at tt and ss" if first else "")

    # band bank
    for node in (p_out, n_out):
        for bit, value in enumerate(BANK):
            switch = f"x{node}{bit}"
            lsb = first and node == p_out and bit == 0
            s.cap(node, switch, value,
                  note="bank bit 0, LSB 5.04 fF sized from the ss overlap and ff low end" if lsb else "")
            s.nfet(switch, f"bb{bit}", "vss", nfin=2 * 2**bit, nf=12,
                   note="bank switches scale with their capacitors" if lsb else "")

sch.main(s)
