"""Tri-state phase-frequency detector with a delayed reset and complementary outputs."""

import sch

s = sch.Schematic("pfd")
for kind, net in (("io", "vdd"), ("io", "vss"), ("in", "ref"), ("in", "div"),
                  ("out", "up"), ("out", "upb"), ("out", "dn"), ("out", "dnb")):
    s.port(kind, net)

s.group("input inverters")
s.inverter("ref", "refb")
s.inverter("div", "divb")
s.note("kit-size inverters give both inputs real edges, the edge cells take the inverted clock")


def edge_cell(tag, clock, q, source):
    s.group(f"edge cell for {source}")
    s.nfet(f"a1_{tag}", "rstb", "vss")
    s.nfet(f"a_{tag}", clock, f"a1_{tag}")
    s.pfet(f"a_{tag}", "rstb", "vdd")
    s.nfet(q, f"a_{tag}", "vss", nfin=3)
    s.pfet(q, f"a_{tag}", f"b1_{tag}", nfin=3)
    s.pfet(f"b1_{tag}", clock, "vdd", nfin=3)
    s.pfet(q, f"{q}b", "vdd", nfin=1, l="40n")
    s.nfet(q, f"{q}b", "vss", nfin=1, l="40n")
    s.inverter(q, f"{q}b")
    s.note(f"{q} rises on the falling edge of {clock} and holds until rstb, weak 1-fin 40n keepers hold it at 125 C")


edge_cell("r", "refb", "qu", "ref")
edge_cell("d", "divb", "qd", "div")

s.group("reset, AND of both states and a delay")
s.pfet("rm", "qub", "vdd")
s.pfet("rst", "qdb", "rm")
s.nfet("rst", "qub", "vss")
s.nfet("rst", "qdb", "vss")
s.inverter("rst", "rstb", nfin_n=1, nfin_p=1, l="200n")
s.note("the NOR and two capacitors set the reset delay so that both pulses reach full swing")


def outputs(q, true, complement):
    s.group(f"complementary drivers, {true}/{complement}")
    s.nfet(q, "vdd", f"{q}t", nfin=1)
    s.pfet(q, "vss", f"{q}t", nfin=1)
    s.inverter(f"{q}b", true, nfin_n=5, nfin_p=6)
    s.cap(f"{q}t", "vss", "0.2f")
    s.inverter(f"{q}t", complement, nfin_n=4, nfin_p=5)
    s.note("an always-on gate matches the inverter of the edge cell, so both drivers switch together")


outputs("qu", "up", "upb")
outputs("qd", "dn", "dnb")

sch.main(s)
