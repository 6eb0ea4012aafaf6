"""Tri-state phase-frequency detector with a delayed reset and complementary outputs."""

import sch

RESET_STAGES = 7

s = sch.Schematic("pfd")
for kind, net in (("io", "vdd"), ("io", "vss"), ("in", "ref"), ("in", "div"),
                  ("out", "up"), ("out", "upb"), ("out", "dn"), ("out", "dnb")):
    s.port(kind, net)

s.group("input inverters")
s.inverter("ref", "refb")
s.inverter("refb", "ck_r", nfin_p=3)
s.inverter("div", "divb")
s.inverter("divb", "ck_d", nfin_p=3)
s.note("kit-size inverters give both inputs real edges")


def edge_cell(tag, clock, q, source):
    s.group(f"edge cell for {source}")
    s.pfet(f"a1_{tag}", "rst", "vdd")
    s.pfet(f"a_{tag}", clock, f"a1_{tag}")
    s.nfet(f"a_{tag}", "rst", "vss")
    s.pfet(f"b_{tag}", f"a_{tag}", "vdd", nfin=3)
    s.nfet(f"b_{tag}", f"a_{tag}", f"b1_{tag}")
    s.nfet(f"b1_{tag}", clock, "vss")
    s.nfet(f"b_{tag}", q, "vss", nfin=1, l="40n")
    s.pfet(f"b_{tag}", q, "vdd", nfin=1, l="40n")
    s.inverter(f"b_{tag}", q)
    s.note("node b falls on the clock edge and holds until rst, weak 1-fin 40n keepers hold it through long pulses at 125 C")


edge_cell("r", "ck_r", "qu", "ref")
edge_cell("d", "ck_d", "qd", "div")

s.group("reset, AND of both states and a delay")
s.nand2("qu", "qd", "rstb", "rm")
chain = ["rstb"] + [f"rd{stage}" for stage in range(1, RESET_STAGES)] + ["rst"]
for a, y in zip(chain, chain[1:]):
    s.inverter(a, y, l="40n")
s.note(f"{RESET_STAGES} inverters at 40n set the reset delay so that both pulses reach full swing")


def outputs(q, true, complement):
    s.group(f"complementary drivers, {true}/{complement}")
    s.inverter(q, f"{q}_n")
    s.transmission_gate(q, f"{q}_t", "vdd", "vss")
    s.inverter(f"{q}_n", f"{q}_t", nfin_n=1, nfin_p=1, l="40n")
    s.inverter(f"{q}_t", f"{q}_n", nfin_n=1, nfin_p=1, l="40n")
    s.inverter(f"{q}_n", true, nfin_n=5, nfin_p=5)
    s.inverter(f"{q}_t", complement, nfin_n=5, nfin_p=5)
    s.note("an always-on gate matches one inverter, the weak cross pair aligns the crossings")


outputs("qu", "up", "upb")
outputs("qd", "dn", "dnb")

sch.main(s)
