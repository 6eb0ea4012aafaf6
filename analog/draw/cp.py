"""Charge pump: current steering with a dummy branch, replica bias and the fractional-mode offset path."""

import sch

s = sch.Schematic("cp")
for kind, net in (("io", "vdd"), ("io", "vss"), ("in", "up"), ("in", "upb"), ("in", "dn"), ("in", "dnb"),
                  ("in", "en"), ("in", "gear"), ("in", "ofs"), ("in", "os0"), ("in", "os1"),
                  ("in", "vbn"), ("in", "vbp"), ("io", "vctrl")):
    s.port(kind, net)

s.group("control inputs")
for bit in ("en", "gear"):
    s.inverter(bit, f"{bit}b")
    s.inverter(f"{bit}b", f"{bit}i")
for bit in ("ofs", "os0", "os1"):
    s.inverter(bit, f"{bit}b")
s.note("every control bit enters through an inverter, en and gear need both polarities")

s.group("steering, en low turns both vctrl switches off")
s.pfet("upb_s", "up", "vdd", nfin=5)
s.pfet("upb_s", "eni", "vdd", nfin=4)
s.nfet("upb_s", "up", "upb_m", nfin=10)
s.nfet("upb_m", "eni", "vss", nfin=10)
s.inverter("upb", "up_s", nfin_n=6, nfin_p=4)
s.pfet("dn_m", "enb", "vdd", nfin=6)
s.pfet("dn_s", "dnb", "dn_m", nfin=6)
s.nfet("dn_s", "dnb", "vss", nfin=4)
s.nfet("dn_s", "enb", "vss", nfin=4)
s.inverter("dn", "dnb_s", nfin_n=4, nfin_p=6)
s.note("one gate per switch, a NAND and a NOR hold the vctrl switches off, inverters drive the dummy switches")
s.note("input sizes load up like upb with the one-shot, and dn like dnb")
s.note("the sources stay biased with en low, so the pump starts at full current on the first pulse")

s.group("gear leg gating")
s.nfet("vbn", "geari", "vbn_g", model="nmos_slvt")
s.nfet("vbn_g", "gearb", "vss")
s.pfet("vbp_int", "gearb", "vbp_g", model="pmos_slvt")
s.pfet("vbp_g", "geari", "vdd")
s.note("gear switches only the gear leg's source gates, so no switch sits in the output path")


def leg(tag, units, bias_p, bias_n):
    s.group(f"{tag} leg, {10 * units} uA")
    s.pfet(f"ps_{tag}", bias_p, "vdd", l="40n", nfin=4, nf=units)
    s.pfet("vctrl", "upb_s", f"ps_{tag}", nf=units)
    s.pfet("dummy", "up_s", f"ps_{tag}", nf=units)
    s.nfet("vctrl", "dn_s", f"ns_{tag}", nf=units)
    s.nfet("dummy", "dnb_s", f"ns_{tag}", nf=units)
    s.nfet(f"ns_{tag}", bias_n, "vss", l="40n", nfin=4, nf=units)
    s.note(f"{units} unit devices of the bias contract, switches 2 fins per unit like the replica")


leg("main", 4, "vbp_int", "vbn")
leg("gear", 12, "vbp_g", "vbn_g")

s.group("replica, 10 uA, switches held on")
s.pfet("pr", "vbp_int", "vdd", l="40n", nfin=4)
s.pfet("vrep", "vss", "pr")
s.nfet("vrep", "vdd", "nr")
s.nfet("nr", "vbn", "vss", l="40n", nfin=4)
s.note("one unit of a leg with both switches on")


def amplifier(tag, title, plus, minus, out, tail_fins, ratio):
    s.group(f"{title}, symmetrical OTA, output mirrors x{ratio}")
    s.nfet(f"xa_{tag}", plus, f"tn_{tag}", model="nmos_slvt", l="40n", nfin=4, nf=2)
    s.nfet(f"xb_{tag}", minus, f"tn_{tag}", model="nmos_slvt", l="40n", nfin=4, nf=2)
    s.nfet(f"tn_{tag}", "vbn", "vss", l="40n", nfin=tail_fins)
    s.pfet(f"xa_{tag}", f"xa_{tag}", "vdd", model="pmos_slvt", l="40n")
    s.pfet(f"xb_{tag}", f"xb_{tag}", "vdd", model="pmos_slvt", l="40n")
    s.pfet(f"xc_{tag}", f"xb_{tag}", "vdd", model="pmos_slvt", l="40n")
    s.nfet(f"xc_{tag}", f"xc_{tag}", "vss", model="nmos_slvt", l="40n")
    s.pfet(out, f"xa_{tag}", "vdd", model="pmos_slvt", l="40n", nf=ratio)
    s.nfet(out, f"xc_{tag}", "vss", model="nmos_slvt", l="40n", nf=ratio)
    s.note("slvt diode loads leave the pair room up to vctrl 0.5 V at 0.665 V, the mirrors free the output level")


amplifier("replica", "replica amplifier", "vrep", "vctrl", "vbp_int", 2, 4)
s.cap("vdd", "vbp_int", "1p", note="dominant pole of the replica loop")
amplifier("dummy", "dummy buffer", "vctrl", "dummy", "dummy", 4, 4)
s.cap("dummy", "vss", "1p", note="holds the dummy node through one pulse")

s.group("offset one-shot, clocked by the falling edge of upb")
s.nfet("oa1", "rstb_os", "vss")
s.nfet("oa", "upb", "oa1")
s.pfet("oa", "rstb_os", "vdd")
s.nfet("osp", "oa", "vss", nfin=3)
s.pfet("osp", "oa", "ob1", nfin=3)
s.pfet("ob1", "upb", "vdd", nfin=3)
s.pfet("osp", "ospb", "vdd", nfin=1, l="40n")
s.nfet("osp", "ospb", "vss", nfin=1, l="40n")
s.inverter("osp", "ospb")
s.note("the PFD edge cell, osp rises with up and holds until rstb_os, weak 1-fin 40n keepers hold it")

s.group("offset ramp, quarter-unit current into a mixed capacitor")
s.pfet("ramp", "vbp", "vdd", l="40n", nfin=1, note="2.5 uA")
s.nfet("ramp", "ospb", "vss")
s.pfet("vdd", "ramp", "vdd", model="pmos_slvt", l="40n", nfin=2, nf=4, note="gate capacitance")
s.cap("ramp", "vss", "1.2f")
s.pfet("k0", "ramp", "k0", model="pmos_slvt", l="40n", nfin=2, nf=6)
s.cap("ramp", "k0", "1f")
s.pfet("k0", "os0b", "vdd")
s.pfet("k1", "ramp", "k1", model="pmos_slvt", l="40n", nfin=4, nf=6)
s.cap("ramp", "k1", "2f")
s.pfet("k1", "os1b", "vdd")
s.note("between pulses ospb holds the ramp at ground against the source")
s.note("gate capacitance grows at ff where the capacitors shrink, so the mix keeps the width steady")
s.note("os0 and os1 tie the code sections to vdd, a released section floats and adds almost nothing")

s.group("end of pulse, and reset while ofs is low")
s.nor2("ramp", "ofsb", "rstb_os", "tr1")
s.note("the NOR falls when the ramp crosses its threshold and clears osp")

s.group("offset leg, 40 uA, on only during the pulse and with en high")
s.nfet("vctrl", "eni", "no_os", nf=4)
s.nfet("no_os", "osp", "ns_os", nf=4)
s.nfet("ns_os", "vbn", "vss", l="40n", nfin=4, nf=4)
s.note("matched to the main DN leg, the en switch next to vctrl keeps the pulse edges off vctrl with en low")

sch.main(s)
