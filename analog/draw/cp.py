"""Charge pump: current steering with a dummy branch, replica bias and the fractional-mode offset path."""

import sch

# one 10 uA unit of the main leg and the replica
# Long units keep UP/DN matching under threshold mismatch. The bias contract's l=40n nfin=4 unit gave a
# worst seed of 25% at tt (pump bench, schematic). The NMOS length sets 10 uA from the bias diode's vbn.
UNIT_P = dict(l="240n", nfin=20)
UNIT_N = dict(l="306n", nfin=24)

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
s.nor2("ofsb", "enb", "ofs_on", "ofs_m")
s.inverter("ofs_on", "ofs_off")
s.note("every control bit enters through an inverter, en and gear need both polarities")

s.group("steering, en routes both currents to the dummy")
s.nand2("up", "eni", "upb_s", "upb_m")
s.nand2("dn", "eni", "dnb_s", "dnb_m")
s.nor2("upb", "enb", "up_s", "up_m")
s.nor2("dnb", "enb", "dn_s", "dn_m")
s.note("one gate per switch, NAND for the active-low drives and NOR for the active-high, so the four edges stay aligned")
s.note("the sources stay biased with en low, so the pump starts at full current on the first pulse")

s.group("gear leg gating")
s.nfet("vbn", "geari", "vbn_g", model="nmos_slvt")
s.nfet("vbn_g", "gearb", "vss")
s.pfet("vbp_int", "gearb", "vbp_g", model="pmos_slvt")
s.pfet("vbp_g", "geari", "vdd")
s.note("gear switches only the gear leg's source gates, so no switch sits in the output path")


def leg(tag, units, bias_p, bias_n, unit_p=UNIT_P, unit_n=UNIT_N):
    s.group(f"{tag} leg, {10 * units} uA")
    s.pfet(f"ps_{tag}", bias_p, "vdd", nf=units, **unit_p)
    s.pfet("vctrl", "upb_s", f"ps_{tag}", nf=units)
    s.pfet("dummy", "up_s", f"ps_{tag}", nf=units)
    s.nfet("vctrl", "dn_s", f"ns_{tag}", nf=units)
    s.nfet("dummy", "dnb_s", f"ns_{tag}", nf=units)
    s.nfet(f"ns_{tag}", bias_n, "vss", nf=units, **unit_n)
    s.note(f"{units} units, switches 2 fins per unit like the replica")


leg("main", 4, "vbp_int", "vbn")

# Long units in the gear leg put their drain capacitance on the steering nodes with gear off and cut the
# offset width by 5% (14% in gear) in blocks.pfd_and_offset at tt (schematic). Its mismatch gates no row.
leg("gear", 12, "vbp_g", "vbn_g", dict(l="40n", nfin=4), dict(l="40n", nfin=4))

s.group("replica, 40 uA, switches held on")
s.pfet("pr", "vbp_int", "vdd", nf=4, **UNIT_P)
s.pfet("vrep", "vss", "pr", nf=4)
s.nfet("vrep", "vdd", "nr", nf=4)
s.nfet("nr", "vbn", "vss", nf=4, **UNIT_N)
s.note("a copy of the main leg with both switches on")


def amplifier(tag, title, plus, minus, out, tail_fins, ratio, length="40n", fins=1):
    s.group(f"{title}, symmetrical OTA, output mirrors x{ratio}")
    s.nfet(f"xa_{tag}", plus, f"tn_{tag}", model="nmos_slvt", l=length, nfin=4 * fins, nf=2)
    s.nfet(f"xb_{tag}", minus, f"tn_{tag}", model="nmos_slvt", l=length, nfin=4 * fins, nf=2)
    s.nfet(f"tn_{tag}", "vbn", "vss", l="40n", nfin=tail_fins)
    s.pfet(f"xa_{tag}", f"xa_{tag}", "vdd", model="pmos_slvt", l=length, nfin=2 * fins)
    s.pfet(f"xb_{tag}", f"xb_{tag}", "vdd", model="pmos_slvt", l=length, nfin=2 * fins)
    s.pfet(f"xc_{tag}", f"xb_{tag}", "vdd", model="pmos_slvt", l=length, nfin=2 * fins)
    s.nfet(f"xc_{tag}", f"xc_{tag}", "vss", model="nmos_slvt", l=length, nfin=2 * fins)
    s.pfet(out, f"xa_{tag}", "vdd", model="pmos_slvt", l=length, nfin=2 * fins, nf=ratio)
    s.nfet(out, f"xc_{tag}", "vss", model="nmos_slvt", l=length, nfin=2 * fins, nf=ratio)
    s.note("slvt diode loads leave the pair room up to vctrl 0.5 V at 0.665 V, the mirrors free the output level")


amplifier("replica", "replica amplifier", "vrep", "vctrl", "vbp_int", 2, 4, length="160n", fins=4)
s.note("16 times the area of the dummy buffer, because its offset moves the UP source's drain near vctrl 0.5 V")
s.cap("vdd", "vbp_int", "1p", note="dominant pole of the replica loop")
amplifier("dummy", "dummy buffer", "vctrl", "dummy", "dummy", 4, 4)
s.cap("dummy", "vss", "1p", note="holds the dummy node through one pulse")

s.group("offset one-shot, clocked by the rising edge of up")
s.pfet("oa1", "rst_os", "vdd")
s.pfet("oa", "up", "oa1")
s.nfet("oa", "rst_os", "vss")
s.pfet("ob", "oa", "vdd", nfin=3)
s.nfet("ob", "oa", "ob1")
s.nfet("ob1", "up", "vss")
s.nfet("ob", "osp", "vss", nfin=1, l="40n")
s.pfet("ob", "osp", "vdd", nfin=1, l="40n")
s.inverter("ob", "osp", nfin_n=4, nfin_p=4)
s.inverter("upb", "upb_load")
s.note("weak 1-fin 40n keepers hold ob, the last inverter loads upb like the one-shot loads up")

s.group("offset ramp, quarter-unit current into a mixed capacitor")
s.pfet("rs", "vbp", "vdd", l="40n", nfin=1, note="2.5 uA")
s.pfet("ramp", "ob", "rs")
s.nfet("ramp", "ob", "vss")
s.pfet("vdd", "ramp", "vdd", model="pmos_slvt", l="40n", nfin=2, nf=4, note="gate capacitance")
s.cap("ramp", "vss", "1.2f")
s.pfet("k0", "ramp", "k0", model="pmos_slvt", l="40n", nfin=2, nf=6)
s.cap("ramp", "k0", "1f")
s.pfet("k0", "os0b", "vdd")
s.pfet("k1", "ramp", "k1", model="pmos_slvt", l="40n", nfin=4, nf=6)
s.cap("ramp", "k1", "2f")
s.pfet("k1", "os1b", "vdd")
s.note("gate capacitance grows at ff where the capacitors shrink, so the mix keeps the width steady")
s.note("os0 and os1 tie the code sections to vdd, a released section floats and adds almost nothing")

s.group("end of pulse, and reset while ofs is low")
s.pfet("tr1", "ofs_off", "vdd")
s.pfet("trip", "ramp", "tr1")
s.nfet("trip", "ramp", "vss")
s.nfet("trip", "ofs_off", "vss")
s.inverter("trip", "rst_os")
s.note("the NOR trips when the ramp crosses its threshold, then rst_os clears ob")

s.group("offset leg, 40 uA, on only during the pulse")
s.nfet("vctrl", "osp", "ns_os", nf=4)
s.nfet("ns_os", "vbn", "vss", l="40n", nfin=4, nf=4)
s.note("bias-contract units, the same 40 uA as the main DN leg")

s.group("offset gear leg, 110 uA, on with the gear leg")
s.inverter("osp", "osp_b")
s.inverter("osp_b", "osp_gear", nfin_n=4, nfin_p=4)
s.nfet("vctrl", "osp_gear", "ns_os_gear", nf=11)
s.nfet("ns_os_gear", "vbn_g", "vss", l="40n", nfin=4, nf=11)
s.note("the offset scales with DN in gear, so the locked UP width stays tos and releasing gear moves no phase")
s.note("11 units, not 12, from the offset charge measured in gear at tt: 12 gave 7% too much")

sch.main(s)
