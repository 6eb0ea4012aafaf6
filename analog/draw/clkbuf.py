"""Clock buffer: tapered inverter chain into 20 fF."""

import sch

s = sch.Schematic("clkbuf")
for kind, net in (("io", "vdd"), ("io", "vss"), ("in", "in"), ("out", "out")):
    s.port(kind, net)

s.nfet("s1", "in", "vss", note="matches the divider input on the other ring phase")
s.pfet("s1", "in", "vdd")
s.nfet("s2", "s1", "vss", nfin=4, nf=2, note="taper 4")
s.pfet("s2", "s1", "vdd", nfin=4, nf=2)
s.nfet("s3", "s2", "vss", nfin=4, nf=6, note="taper 3")
s.pfet("s3", "s2", "vdd", nfin=4, nf=6)
s.nfet("out", "s3", "vss", nfin=4, nf=20, note="taper 3.3, drives 20 fF")
s.pfet("out", "s3", "vdd", nfin=4, nf=20)

sch.main(s)
