"""Ring oscillator: three pseudo-differential current-starved stages, each with a four-bit capacitor bank."""

import sch

BANK = ("2.52f", "5.04f", "10.08f", "20.16f")
P_NODES = ("p0", "p1", "ckp")
N_NODES = ("n0", "n1", "ckn")
FIXED_UNITS = 13
TUNING_UNITS = 14

s = sch.Schematic("ring")
for kind, net in (("io", "vdd"), ("io", "vss"), ("in", "vctrl"), ("in", "b0"), ("in", "b1"),
                  ("in", "b2"), ("in", "b3"), ("in", "en"), ("in", "vbn"), ("in", "vbp"),
                  ("out", "ckp"), ("out", "ckn")):
    s.port(kind, net)
s.note("band 15 (all bits high) is the highest frequency, band 0 the lowest")
s.note("each stage is starved from both rails by a fixed share mirrored from vbn and vbp plus a tuning share from vctrl")

s.group("control inverters")
for bit in range(4):
    s.nfet(f"bb{bit}", f"b{bit}", "vss",
           note="band bit input inverters, bbK high switches the K bank in" if bit == 0 else "")
    s.pfet(f"bb{bit}", f"b{bit}", "vdd")
s.nfet("enb", "en", "vss", nfin=4, nf=4, note="enable input inverter, sized for the stage 0 enable switches")
s.pfet("enb", "en", "vdd", nfin=4, nf=4)
s.nfet("eni", "enb", "vss", nfin=4, nf=4)
s.pfet("eni", "enb", "vdd", nfin=4, nf=4)

s.group("tuning transconductor")
s.nfet("tune_p", "vctrl", "tune_s", model="nmos_slvt", l="40n", nf=2,
       note="slvt, in weak inversion at 0.2 V, so the tuning current bends upward across the window")
s.res("tune_s", "vss", "20k", note="degeneration, holds the tuning share near 1/R over corners")
s.pfet("tune_p", "tune_p", "vdd", l="40n", nfin=4, nf=2, note="tuning diode, gate of the tuning headers")
s.pfet("tune_n", "tune_p", "vdd", l="40n", nfin=4, nf=2)
s.nfet("tune_n", "tune_n", "vss", l="40n", nfin=4, nf=2, note="gate of the tuning footers")
s.note("the starving sources are 40n units of 4 fins, like the bias's unit diodes, so the fixed share mirrors 1 to 1")
s.note("the ring's frequency rises more slowly than its current, and the upward bend of the tuning current offsets that")
s.note("the tuning path has no enable switch, one in series with R stalled the time step at the enable edge at ff")
s.note("so the tuning path draws 2 to 15 uA while the ring is stopped")

for stage in range(3):
    p_in, n_in = P_NODES[stage - 1], N_NODES[stage - 1]
    p_out, n_out = P_NODES[stage], N_NODES[stage]
    foot, head = f"foot{stage}", f"head{stage}"
    first = stage == 0
    s.group(f"stage {stage}")

    # main inverters
    if first:
        s.nfet(p_out, p_in, "sp0", l="40n", nfin=4, nf=12,
               note="stage 0 halves are gates, p0 a NAND of ckp and en, n0 a NOR of ckn and enb")
        s.nfet("sp0", "eni", foot, nfin=8, nf=24)
        s.pfet(p_out, p_in, "tp0", l="40n", nfin=4, nf=12)
        s.pfet("tp0", "vss", head, nfin=8, nf=24, note="always-on stack devices keep the p and n halves equal")
        s.nfet(n_out, n_in, "sn0", l="40n", nfin=4, nf=12)
        s.nfet("sn0", "vdd", foot, nfin=8, nf=24)
        s.pfet(n_out, n_in, "tn0", l="40n", nfin=4, nf=12)
        s.pfet("tn0", "enb", head, nfin=8, nf=24)
        s.pfet(p_out, "eni", "vdd", nfin=4, nf=4, note="en low holds p0 high and n0 low, no path conducts")
        s.nfet(n_out, "enb", "vss", nfin=4, nf=4)
    else:
        s.nfet(p_out, p_in, foot, l="40n", nfin=4, nf=12,
               note="main inverters, l=40n, strong against the starving sources" if stage == 1 else "")
        s.pfet(p_out, p_in, head, l="40n", nfin=4, nf=12)
        s.nfet(n_out, n_in, foot, l="40n", nfin=4, nf=12)
        s.pfet(n_out, n_in, head, l="40n", nfin=4, nf=12)

    # latch
    s.nfet(n_out, p_out, foot, l="40n", nf=6,
           note="cross-coupled latch at a quarter of the main inverter, holds ckp and ckn complementary" if first else "")
    s.pfet(n_out, p_out, head, l="40n", nf=6)
    s.nfet(p_out, n_out, foot, l="40n", nf=6)
    s.pfet(p_out, n_out, head, l="40n", nf=6)

    # starving
    s.pfet(head, "vbp", "vdd", l="40n", nfin=4, nf=FIXED_UNITS, note="fixed share from the bias" if first else "")
    s.pfet(head, "tune_p", "vdd", l="40n", nfin=4, nf=TUNING_UNITS, note="tuning share" if first else "")
    s.nfet(foot, "vbn", "vss", l="40n", nfin=4, nf=FIXED_UNITS)
    s.nfet(foot, "tune_n", "vss", l="40n", nfin=4, nf=TUNING_UNITS)

    # band bank
    for node in (p_out, n_out):
        for bit, value in enumerate(BANK):
            switch = f"x{node}{bit}"
            lsb = first and node == p_out and bit == 0
            s.cap(node, switch, value,
                  note="bank bit 0, LSB 2.52 fF, a top band step near 15 % against the stage's own load" if lsb else "")
            s.nfet(switch, f"bb{bit}", "vss", nfin=2 * 2**bit, nf=6,
                   note="bank switches scale with their capacitors" if lsb else "")

sch.main(s)
