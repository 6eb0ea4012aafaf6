"""Charge pump: current steering with a dummy branch, replica bias and the fractional-mode offset path."""

import sch

TAPS = (2, 4, 6, 8)

s = sch.Schematic("cp")
for kind, net in (("io", "vdd"), ("io", "vss"), ("in", "up"), ("in", "upb"), ("in", "dn"), ("in", "dnb"),
                  ("in", "en"), ("in", "gear"), ("in", "ofs"), ("in", "os0"), ("in", "os1"),
                  ("in", "vbn"), ("in", "vbp"), ("io", "vctrl")):
    s.port(kind, net)

s.group("control inputs")
for bit in ("en", "gear", "ofs", "os0", "os1"):
    s.inverter(bit, f"{bit}b")
    s.inverter(f"{bit}b", f"{bit}i")
s.note("every control bit enters through an inverter")

s.group("bias gating of the output sources by en and gear")
s.transmission_gate("vbn", "vbn_e", "eni", "enb")
s.nfet("vbn_e", "enb", "vss")
s.transmission_gate("vbn_e", "vbn_g", "geari", "gearb")
s.nfet("vbn_g", "gearb", "vss")
s.transmission_gate("vbp_int", "vbp_e", "eni", "enb")
s.pfet("vbp_e", "eni", "vdd")
s.transmission_gate("vbp_e", "vbp_g", "geari", "gearb")
s.pfet("vbp_g", "geari", "vdd")
s.cap("vbn_e", "vss", "0.5p")
s.cap("vdd", "vbp_e", "0.5p")
s.note("only the gates of the output sources are switched, so no switch sits in the output path")
s.note("the replica, both amplifiers and the delay chain stay biased with en low, which keeps every node defined")


def leg(tag, units, bias_p, bias_n):
    s.group(f"{tag} leg, {10 * units} uA")
    s.pfet(f"ps_{tag}", bias_p, "vdd", l="40n", nfin=4, nf=units)
    s.pfet("vctrl", "upb", f"ps_{tag}", nf=units)
    s.pfet("dummy", "up", f"ps_{tag}", nf=units)
    s.nfet("vctrl", "dn", f"ns_{tag}", nf=units)
    s.nfet("dummy", "dnb", f"ns_{tag}", nf=units)
    s.nfet(f"ns_{tag}", bias_n, "vss", l="40n", nfin=4, nf=units)
    s.note(f"{units} unit devices of the bias contract, switches 2 fins per unit")


leg("main", 4, "vbp_e", "vbn_e")
leg("gear", 12, "vbp_g", "vbn_g")

s.group("replica, 10 uA, switches held on")
s.pfet("pr", "vbp_int", "vdd", l="40n", nfin=4)
s.pfet("vrep", "vss", "pr")
s.nfet("vrep", "vdd", "nr")
s.nfet("nr", "vbn", "vss", l="40n", nfin=4)
s.note("one unit of a leg with both switches on")


def amplifier(tag, title, plus, minus, out, tail_fins, ratio):
    s.group(f"{title}, complementary inputs")
    s.nfet(f"xa_{tag}", plus, f"tn_{tag}", model="nmos_slvt", l="40n", nfin=4, nf=2)
    s.nfet(f"xb_{tag}", minus, f"tn_{tag}", model="nmos_slvt", l="40n", nfin=4, nf=2)
    s.nfet(f"tn_{tag}", "vbn", "vss", l="40n", nfin=tail_fins)
    s.pfet(f"xc_{tag}", plus, f"tp_{tag}", model="pmos_slvt", l="40n", nfin=4, nf=2)
    s.pfet(f"xd_{tag}", minus, f"tp_{tag}", model="pmos_slvt", l="40n", nfin=4, nf=2)
    s.pfet(f"tp_{tag}", "vbp", "vdd", l="40n", nfin=tail_fins)
    s.note("both pairs keep vctrl 0.2 to 0.5 V inside the input range at 0.665 V")

    s.group(f"{title}, loads and output mirrors x{ratio}")
    s.pfet(f"xa_{tag}", f"xa_{tag}", "vdd", model="pmos_slvt", l="40n")
    s.pfet(f"xb_{tag}", f"xb_{tag}", "vdd", model="pmos_slvt", l="40n")
    s.nfet(f"xc_{tag}", f"xc_{tag}", "vss", model="nmos_slvt", l="40n")
    s.nfet(f"xd_{tag}", f"xd_{tag}", "vss", model="nmos_slvt", l="40n")
    s.pfet(f"xc_{tag}", f"xb_{tag}", "vdd", model="pmos_slvt", l="40n")
    s.nfet(f"xa_{tag}", f"xd_{tag}", "vss", model="nmos_slvt", l="40n")
    s.pfet(out, f"xa_{tag}", "vdd", model="pmos_slvt", l="40n", nf=ratio)
    s.nfet(out, f"xc_{tag}", "vss", model="nmos_slvt", l="40n", nf=ratio)
    s.note("the cross mirrors fold each pair onto both output devices, so the output swings near the rails")


amplifier("replica", "replica amplifier", "vrep", "vctrl", "vbp_int", 2, 2)
s.cap("vdd", "vbp_int", "1p", note="dominant pole of the replica loop")
amplifier("dummy", "dummy buffer", "vctrl", "dummy", "dummy", 2, 4)
s.cap("dummy", "vss", "1p", note="holds the dummy node through one pulse")

s.group("offset one-shot, clocked by the rising edge of up")
s.pfet("oa1", "rst_os", "vdd")
s.pfet("oa", "up", "oa1")
s.nfet("oa", "rst_os", "vss")
s.pfet("ob", "oa", "vdd", nfin=3)
s.nfet("ob", "oa", "ob1")
s.nfet("ob1", "up", "vss")
s.nfet("ob", "oq", "vss", nfin=1, l="40n")
s.pfet("ob", "oq", "vdd", nfin=1, l="40n")
s.inverter("ob", "oq")
s.inverter("ob", "osp", nfin_n=4, nfin_p=4)
s.inverter("upb", "upb_load")
s.note("the last inverter loads upb like the one-shot loads up")

s.group("offset delay chain, current starved")
chain = ["oq"] + [f"dl{stage}" for stage in range(1, max(TAPS) + 1)]
for stage, (a, y) in enumerate(zip(chain, chain[1:]), start=1):
    s.pfet(f"dp{stage}", "vbp", "vdd", l="40n", nfin=1)
    s.pfet(y, a, f"dp{stage}", nfin=1)
    s.nfet(y, a, f"dn{stage}", nfin=1)
    s.nfet(f"dn{stage}", "vbn", "vss", l="40n", nfin=1)
    s.cap(y, "vss", "0.6f")
s.note("quarter-unit starving ties the step to the bias current, the load capacitor sets its size")

s.group("tap select by os1 os0, then reset")
tap = [chain[stage] for stage in TAPS]
s.transmission_gate(tap[0], "m0", "os0b", "os0i")
s.transmission_gate(tap[1], "m0", "os0i", "os0b")
s.transmission_gate(tap[2], "m1", "os0b", "os0i")
s.transmission_gate(tap[3], "m1", "os0i", "os0b")
s.transmission_gate("m0", "mo", "os1b", "os1i")
s.transmission_gate("m1", "mo", "os1i", "os1b")
s.inverter("mo", "mob")
s.nand2("mob", "ofsi", "rst_os", "rom")
s.note("with ofs low the one-shot is held in reset")

s.group("offset leg, 40 uA, on only during the pulse")
s.nfet("vctrl", "osp", "ns_os", nf=4)
s.nfet("ns_os", "vbn_e", "vss", l="40n", nfin=4, nf=4)
s.note("matched to the main DN leg")

sch.main(s)
