"""Tri-state phase-frequency detector with a delayed reset and complementary outputs."""

import sch

s = sch.Schematic("pfd")
for kind, net in (("io", "vdd"), ("io", "vss"), ("in", "ref"), ("in", "div"), ("in", "en"),
                  ("out", "up"), ("out", "upb"), ("out", "dn"), ("out", "dnb")):
    s.port(kind, net)

s.group("input inverters")
s.inverter("ref", "refb")
s.inverter("div", "divb")
s.note("kit-size inverters give both inputs real edges, the edge cells take the inverted clock")
s.inverter("en", "enb", nfin_n=1, nfin_p=1)
s.inverter("enb", "enr", nfin_n=1, nfin_p=1)
s.note("en is a slow logic level, so single-fin inverters are enough")
s.inverter("refb", "refd", nfin_n=1, nfin_p=1)
s.inverter("divb", "divd", nfin_n=1, nfin_p=1)
s.note("refd clocks the release cell, divd is its dummy so that refb and divb carry the same load")


def edge_cell(tag, clock, q, source, reset="rstb"):
    s.group(f"edge cell for {source}")
    s.nfet(f"a1_{tag}", reset, "vss")
    s.nfet(f"a_{tag}", clock, f"a1_{tag}")
    s.pfet(f"a_{tag}", reset, "vdd")
    s.nfet(q, f"a_{tag}", "vss", nfin=3)
    s.pfet(q, f"a_{tag}", f"b1_{tag}", nfin=3)
    s.pfet(f"b1_{tag}", clock, "vdd", nfin=3)
    s.pfet(q, f"{q}b", "vdd", nfin=1, l="40n")
    s.nfet(q, f"{q}b", "vss", nfin=1, l="40n")
    s.inverter(q, f"{q}b")
    s.note(f"{q} rises on the falling edge of {clock} and holds until {reset}, weak 1-fin 40n keepers hold it at 125 C")


edge_cell("r", "refb", "qu", "ref")
edge_cell("d", "divb", "qd", "div")
edge_cell("e", "refd", "qe", "the release", reset="enr")
s.note("with en low the cell is held cleared, so qeb holds the PFD in reset")
s.note("qe rises on the first falling edge of ref after en, half a period before the next reference edge,")
s.note("so the PFD starts on the branch of the real phase error")

s.group("reset, AND of both states and a delay")
s.pfet("rm", "qub", "vdd")
s.pfet("rst", "qdb", "rm")
s.nfet("rst", "qub", "vss")
s.nfet("rst", "qdb", "vss")
s.pfet("rh", "qeb", "vdd", nfin=2, note="wide, so the hold adds little to the release")
s.pfet("rstb", "rst", "rh", nfin=1, l="200n")
s.nfet("rstb", "rst", "vss", nfin=1, l="200n", note="long channel sets the reset delay")
s.nfet("rstb", "qeb", "vss", nfin=1)
s.note("rstb is the NOR of the AND of both states and the hold")
s.note("its long channels keep the reset delay above 40 ps, so both pulses reach full swing")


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
