"""Loop filter: split R1 with the gear switch, C1, C2 and the preset switches to vmid."""

import sch

s = sch.Schematic("lf")
for kind, net in (("io", "vdd"), ("io", "vss"), ("io", "vctrl"), ("io", "vc1"), ("io", "vmid"),
                  ("in", "preset"), ("in", "gear")):
    s.port(kind, net)


# named NKn and NKp, nmos first, unlike sch.inverter
def inverter(number, a, y, nfin=2, note=""):
    s.nfet(y, a, "vss", name=f"N{number}n", nfin=nfin, note=note)
    s.pfet(y, a, "vdd", name=f"N{number}p", nfin=nfin)


s.group("filter")
s.res("vctrl", "rmid", "2.15k", name="R1", note="R1, first half, shorted in gear")
s.res("rmid", "vc1", "2.15k", name="R2", note="R1, second half")
s.cap("vc1", "vss", "34p", name="C1")
s.cap("vctrl", "vss", "1.5p", name="C2")

s.group("control inputs")
inverter(1, "preset", "prb", note="preset input inverter")
inverter(2, "prb", "pr", nfin=4)
inverter(3, "gear", "gb", note="gear input inverter")
inverter(4, "gb", "gon", nfin=4)

s.group("gear switch, about 150 ohm at ss against 2.58 kohm")
s.nfet("vctrl", "gon", "rmid", name="N10", nfin=4, nf=16, note="64 fins, half the pmos to limit GIDL")
s.pfet("vctrl", "gb", "rmid", name="N11", nfin=4, nf=32, note="128 fins")

s.group("preset switches, sram devices to hold off-state leakage near 1 nA at 125 C")
s.nfet("vc1", "pr", "vmid", name="N12", model="nmos_sram", nfin=4, nf=36, note="sram, low leakage, carries the C1 charge")
s.pfet("vc1", "prb", "vmid", name="N13", model="pmos_sram", nfin=4, nf=36)
s.nfet("vctrl", "pr", "vmid", name="N14", model="nmos_sram", nfin=4, nf=12, note="sram, vctrl side")
s.pfet("vctrl", "prb", "vmid", name="N15", model="pmos_sram", nfin=4, nf=12)

sch.main(s)
