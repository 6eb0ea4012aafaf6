"""Bias block: beta multiplier with a CTAT share, start-up, unit bias outputs and the switched vmid divider."""

import sch

s = sch.Schematic("bias")
for kind, net in (("io", "vdd"), ("io", "vss"), ("in", "en"), ("in", "preset"), ("in", "psel_lo"), ("in", "psel_hi"),
                  ("out", "vbn_cp"), ("out", "vbp_cp"), ("out", "vbn_ring"), ("out", "vbp_ring"), ("out", "vmid")):
    s.port(kind, net)


# named NKn and NKp, nmos first, unlike sch.inverter
def inverter(number, a, y, note=""):
    s.nfet(y, a, "vss", name=f"N{number}n", note=note)
    s.pfet(y, a, "vdd", name=f"N{number}p")


s.group("enable")
inverter(1, "en", "enb", note="enable input inverter")
inverter(2, "enb", "enable")

s.group("beta multiplier, PTAT")
s.pfet("n1", "pg", "vdd", name="N10", l="40n", note="half unit, 5 uA per core branch")
s.pfet("pg", "pg", "vdd", name="N11", l="40n")
s.nfet("n1", "n1", "vss", name="N12", l="40n", nfin=4, nf=8, note="32 fins, weak inversion")
s.nfet("pg", "n1", "s2", name="N13", l="40n", nfin=4, nf=64, note="K = 8")
s.res("s2", "vss", "11.85k", name="R1", note="PTAT current nVt ln K over R")

s.group("Vgs over R, CTAT")
s.pfet("b", "pg", "vdd", name="N14", l="40n")
s.nfet("b", "a", "vss", name="N15", l="40n", nfin=4, nf=8, note="weak inversion for a steep CTAT Vgs")
s.res("a", "vss", "29.6k", name="R2", note="CTAT share, sets the temperature slope")
s.nfet("psum", "b", "a", name="N16", model="nmos_slvt", l="40n", nfin=4, nf=4, note="follower puts Vgs of N15 on R2")

s.group("PTAT share and sum")
s.nfet("psum", "n1", "vss", name="N17", l="40n", nfin=4, nf=4, note="half the PTAT core current")
s.pfet("psum", "psum", "vdd", name="N18", l="40n", nfin=4, note="unit pmos, 10 uA at tt")

s.group("start-up")
s.pfet("x", "pg", "vdd", name="N19", l="40n", nfin=1, note="senses core current, 2.5 uA when running")
s.res("x", "vss", "500k", name="R7", note="weak pull-down, N19 holds x high while running")
inverter(21, "x", "xb")
s.pfet("su", "enable", "vdd", name="N22")
s.pfet("su", "xb", "vdd", name="N23")
s.nfet("su", "xb", "y", name="N27")
s.nfet("y", "enable", "vss", name="N28")
s.pfet("n1", "su", "vdd", name="N29", l="40n", nfin=1, note="injects into n1 while the core is off")

s.group("disable")
s.pfet("pg", "enable", "vdd", name="N24")
s.nfet("n1", "enb", "vss", name="N25")
s.nfet("b", "enb", "vss", name="N26")

s.group("outputs, unit devices at 10 uA")
s.pfet("vbn_cp", "psum", "vdd", name="N30", l="40n", nfin=4)
s.nfet("vbn_cp", "vbn_cp", "vss", name="N31", l="40n", nfin=4, note="unit nmos diode")
s.pfet("vbn_ring", "psum", "vdd", name="N32", l="40n", nfin=4)
s.nfet("vbn_ring", "vbn_ring", "vss", name="N33", l="40n", nfin=4, note="unit nmos diode")
s.pfet("nref", "psum", "vdd", name="N34", l="40n", nfin=4)
s.nfet("nref", "nref", "vss", name="N35", l="40n", nfin=4, note="local reference for the pmos outputs")
s.nfet("vbp_cp", "nref", "vss", name="N36", l="40n", nfin=4)
s.pfet("vbp_cp", "vbp_cp", "vdd", name="N37", l="40n", nfin=4, note="unit pmos diode")
s.nfet("vbp_ring", "nref", "vss", name="N38", l="40n", nfin=4)
s.pfet("vbp_ring", "vbp_ring", "vdd", name="N39", l="40n", nfin=4, note="unit pmos diode")

s.group("preset and tap select logic")
inverter(40, "preset", "prb", note="preset input inverter")
inverter(41, "prb", "pr")
inverter(42, "psel_lo", "lob")
inverter(43, "lob", "lo")
inverter(44, "psel_hi", "hib")
inverter(45, "hib", "hi")
s.pfet("x1", "lo", "vdd", name="N46")
s.pfet("mid", "hi", "x1", name="N47")
s.nfet("mid", "lo", "vss", name="N48")
s.nfet("mid", "hi", "vss", name="N49")
inverter(50, "mid", "midb")

s.group("switched divider, taps at 2/7, 1/2 and 5/7")
s.pfet("dtop", "prb", "vdd", name="N51", nfin=4, nf=16, note="on only in preset")
s.res("dtop", "t10", "2.18k", name="R3", note="edge taps sit outward by the follower headroom loss")
s.res("t10", "t7", "2.02k", name="R4", note="t10 at 0.740 vdd")
s.res("t7", "t4", "1.92k", name="R5", note="t7 at vdd/2")
s.res("t4", "dbot", "2.28k", name="R6", note="t4 at 0.271 vdd")
s.nfet("dbot", "pr", "vss", name="N52", nfin=4, nf=16, note="matched to N51")
for number, tap, on, off in ((53, "t4", "lo", "lob"), (55, "t7", "mid", "midb"), (57, "t10", "hi", "hib")):
    s.nfet(tap, on, "tap", name=f"N{number}", nfin=4, nf=2)
    s.pfet(tap, off, "tap", name=f"N{number + 1}", nfin=4, nf=2)

s.group("class AB follower, replica string at the tap")
s.pfet("sb", "prb", "vdd", name="N60", nfin=4, nf=2)
s.pfet("bg", "psum", "sb", name="N61", l="40n", note="5 uA")
s.nfet("bg", "bg", "tap", name="N62", model="nmos_slvt", nfin=4, nf=10,
       note="replica of N66 at 1/20 size, low density for headroom")
s.pfet("cg", "cg", "tap", name="N63", model="pmos_slvt", nfin=4, nf=10, note="replica of N67 at 1/20 size")
s.nfet("cg", "nref", "sn", name="N64", l="40n", note="5 uA")
s.nfet("sn", "pr", "vss", name="N65", nfin=4, nf=2)
s.nfet("vdd", "bg", "vmid", name="N66", model="nmos_slvt", nfin=4, nf=200, note="100 uA quiescent, pull-up")
s.pfet("vss", "cg", "vmid", name="N67", model="pmos_slvt", nfin=4, nf=200, note="pull-down")
s.nfet("bg", "prb", "vss", name="N68", note="holds the follower off")
s.pfet("cg", "pr", "vdd", name="N69", note="holds the follower off")

sch.main(s)
