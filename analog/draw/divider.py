"""Divider, 4 to 31: four TSPC 2/3 cells with range extension and a latched P."""

import itertools

import sch

s = sch.Schematic("divider")
inner = itertools.count(1)
for kind, net in (("io", "vdd"), ("io", "vss"), ("in", "ck"), ("in", "p0"), ("in", "p1"),
                  ("in", "p2"), ("in", "p3"), ("in", "p4"), ("out", "out")):
    s.port(kind, net)
s.note("Each cell keeps Q1 and the window flag X = Q1 and modin, registered. A cell in its window")
s.note("swallows one input period when its p bit is set, and its X is modin of the cell before it.")
s.note("Cells 1 and 3 store Q1b and Xb, cells 2 and 4 store Q1 and X, so that no cell needs an")
s.note("inverter between its flops or towards the next cell's window input.")
s.note("The flops are TSPC with the cell logic in the first stage: 2-fin logic, clock and output devices,")
s.note("a 1-fin precharge pmos. In each series stack the P and bypass inputs sit next to x and the flop")
s.note("outputs next to the rail. A flop output that turns its device on just after the edge would")
s.note("otherwise share the stack node's charge with x and lift it far enough to flip the flop.")


def network(kind, expression, top, bottom, tag, fins):
    """Series ('s', ...) and parallel ('p', ...) groups of gate nets, placed from top to bottom."""
    if isinstance(expression, str):
        place = s.nfet if kind == "n" else s.pfet
        place(top, expression, bottom, nfin=fins)
        return
    join, *parts = expression
    if join == "p":
        for part in parts:
            network(kind, part, top, bottom, tag, fins)
        return
    nodes = [top] + [f"{tag}{next(inner)}" for _ in parts[1:]] + [bottom]
    for part, upper, lower in zip(parts, nodes, nodes[1:]):
        network(kind, part, upper, lower, tag, fins)


def flop(name, ck, q, pull_down, pull_up):
    """Positive-edge TSPC flop: q takes the complement of the pull-down function at the rising edge."""
    x, y = f"x_{name}", f"y_{name}"
    network("p", pull_up, "vdd", f"u_{name}", f"s_{name}_", 2)
    s.pfet(x, ck, f"u_{name}", nfin=2)
    network("n", pull_down, x, "vss", f"s_{name}_", 2)
    s.pfet(y, ck, "vdd", nfin=1)
    s.nfet(y, x, f"m_{name}", nfin=2)
    s.nfet(f"m_{name}", ck, "vss", nfin=2)
    s.pfet(q, y, "vdd", nfin=2)
    s.nfet(q, ck, f"n_{name}", nfin=2)
    s.nfet(f"n_{name}", y, "vss", nfin=2)


# clock and P inputs
s.group("clock input")
s.inverter("ck", "ck1")
s.note("kit-size 2/2 input inverter, the same load as the clock buffer on the other ring phase")
s.note("it drives the eight clock gates of cell 1 and the latch enable")

s.group("P inputs")
for bit in range(5):
    s.inverter(f"p{bit}", f"pi{bit}")
s.note("one 2/2 inverter for each p bit, sized to write the latch within half a clock period")

# P latch
s.group("P latch")
s.nfet("en", "y_b2", "vss", nfin=1)
s.nfet("en", "ck1", "vss", nfin=1)
s.pfet("en", "ck1", "en_m", nfin=3)
s.pfet("en_m", "y_b2", "vdd", nfin=3)
s.inverter("en", "enb", nfin_n=2, nfin_p=2)
s.note("en is high in the half clock period before out rises. y_b2 is low only in the clock phase")
s.note("in which cell 2 enters its window, so en has no other pulse, and it closes on the clock edge")
s.note("that raises out, ahead of the P step, which comes 20 ps or more after out.")
for bit in range(5):
    s.nfet(f"pi{bit}", "en", f"pb{bit}", nfin=1)
    s.pfet(f"pi{bit}", "enb", f"pb{bit}", nfin=1)
    s.inverter(f"pb{bit}", f"pl{bit}", nfin_n=1, nfin_p=1)
    s.inverter(f"pl{bit}", f"pb{bit}", l="100n", nfin_n=1, nfin_p=1)
s.note("pb holds the complement and pl the bit. The 1-fin 100n feedback inverter holds the bit")
s.note("through the whole output period at 125 C, and the input inverter overrides it through the gate.")

# range extension
s.group("range extension")
s.pfet("byp3_m", "pl3", "vdd", nfin=1)
s.pfet("byp3", "pl4", "byp3_m", nfin=1)
s.nfet("byp3", "pl3", "vss", nfin=1)
s.nfet("byp3", "pl4", "vss", nfin=1)
s.inverter("byp3", "use3", nfin_n=1, nfin_p=1)
s.note("cell 3 is bypassed below 8 and cell 4 below 16. byp4 is pb4 and use4 is pl4.")
s.note("A bypassed cell is held with Q1 low and X high, the state in which it sits when out rises,")
s.note("and its X forces modin of the cell before it, so it rejoins in step at 7/8 and 15/16.")

# cell 1
s.group("cell 1, Q1b and Xb, clocked by ck1 at the VCO rate")
flop("a1", "ck1", "qa1", ("s", "qa1", ("p", "qb1", "pb0")), ("p", "qa1", ("s", "qb1", "pb0")))
flop("b1", "ck1", "qb1", ("s", "c1", "qb2"), ("p", "c1", "qb2"))
s.inverter("qa1", "c1", nfin_n=3, nfin_p=3)
s.inverter("qb1", "out", nfin_n=3, nfin_p=3)
s.note("Q1 = Q1b and (Xb or pb0), X = Q1 and X2. c1 is Q1 at 3/3 for the fourteen clock fins of cell 2.")
s.note("out is X of cell 1 at 3/3 for the PFD input and a logic input.")

# cell 2
s.group("cell 2, Q1 and X")
flop("a2", "c1", "qa2", ("p", "qa2", ("s", "pl1", "qb2")), ("s", "qa2", ("p", "qb2", "pl1")))
flop("b2", "c1", "qb2", ("p", "qa2b", ("s", "use3", "qb3")), ("s", "qa2b", ("p", "qb3", "use3")))
s.inverter("qa2", "qa2b", nfin_n=1, nfin_p=1)
s.inverter("qa2b", "c2", nfin_n=2, nfin_p=2)
s.note("Q1b = Q1 or X and p1, Xb = Q1b or Xb3 and use3. c2, Q1 buffered at 2/2, clocks cell 3.")
s.note("The 1/1 inverter to qa2b delays Q1b into flop b2 until its y node has settled.")

# cell 3
s.group("cell 3, Q1b and Xb, bypassed by byp3")
flop("a3", "c2", "qa3", ("s", "qa3", "use3", ("p", "qb3", "pb2")),
     ("p", "qa3", ("s", "qb3", "pb2"), "use3"))
flop("b3", "c2", "qb3", ("p", ("s", "c3", ("p", "qb4", "pb4")), "byp3"),
     ("s", "byp3", ("p", "c3", ("s", "qb4", "pb4"))))
s.inverter("qa3", "c3", nfin_n=2, nfin_p=2)
s.note("Q1 = Q1b and (Xb or pb2) and use3, X = Q1 and (X4 or byp4) or byp3. c3 clocks cell 4.")

# cell 4
s.group("cell 4, Q1 and X, bypassed by byp4, modin high")
flop("a4", "c3", "qa4", ("p", "qa4", ("s", "pl3", "qb4"), "pb4"), ("s", "qa4", ("p", "qb4", "pl3"), "pb4"))
flop("b4", "c3", "qb4", ("s", "pl4", "qa4b"), ("p", "qa4b", "pl4"))
s.inverter("qa4", "qa4b", nfin_n=1, nfin_p=1)
s.nfet("qa4", "pb4", "vss", nfin=1)
s.pfet("qb4", "pl4", "vdd", nfin=1)
s.note("Q1b = Q1 or X and p3 or byp4, Xb = Q1b and use4.")
s.note("Cell 4 stops while cell 3 is bypassed. Two 1-fin keepers then hold Q1 low and X high at 125 C.")
s.note("That is the state the bypass forces, so they never fight the flops and need not be weak.")

sch.main(s)
