"""Write xschem schematics as text: devices in titled rows, every pin tied to its net by a label."""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field

HEAD = ("v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}")
NET = re.compile(r"[A-Za-z0-9_]+")
PORTS = {"in": "ipin.sym", "out": "opin.sym", "io": "iopin.sym"}
SYMBOLS = {"nfet": "sym/nfet.sym", "pfet": "sym/pfet.sym", "res": "res.sym", "capa": "capa.sym"}

# pin offsets from the symbol origin
PINS = {
    "nfet": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pfet": {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)},
    "res": {"p": (0, -30), "m": (0, 30)},
    "capa": {"p": (0, -30), "m": (0, 30)},
}

# text sizes, and the width of one character at size 1
LABEL = 0.33
NOTE = 0.2
TITLE = 0.3
BANNER = 0.4
GLYPH = 30

# spacing
ROW_WIDTH = 3200
ROW_PITCH = 170
GAP = 40
GRID = 20
PORT_X = -320
PORT_PITCH = 30


@dataclass
class Device:
    kind: str
    name: str
    attributes: str
    nets: dict
    note: str
    caption: str


@dataclass
class Group:
    title: str = ""
    notes: list = field(default_factory=list)
    devices: list = field(default_factory=list)


def check_net(net):
    if not isinstance(net, str) or not NET.fullmatch(net):
        raise ValueError(f"bad net name {net!r}")
    return net


def check_text(words):
    if "{" in words or "}" in words:
        raise ValueError(f"braces in text {words!r}")
    return words


def text(words, x, y, size):
    return f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}"


def width(words, size):
    return math.ceil(len(words) * size * GLYPH)


def extent(device):
    """Room left and right of the origin for the labels, the symbol's own text and the note."""
    left = 28 + width(device.nets.get("g", ""), LABEL)
    right = 28 + max(width(net, LABEL) for pin, net in device.nets.items() if pin != "g")
    right = max(right, 25 + width(device.caption, NOTE))
    if device.note:
        left = max(left, 40)
        right = max(right, width(device.note, NOTE) - 40)
    return left, right


class Schematic:
    """One block: its ports in port order, then groups of devices, each drawn as titled rows."""

    def __init__(self, block):
        self.block = block
        self.ports = []
        self.groups = [Group()]
        self.names = set()
        self.counts = {}

    # ports
    def port(self, kind, net):
        if kind not in PORTS:
            raise ValueError(f"port kind {kind!r} is not one of {', '.join(PORTS)}")
        self.ports.append((PORTS[kind], check_net(net)))

    # titles and notes
    def group(self, title):
        self.groups.append(Group(check_text(title)))

    def note(self, words):
        self.groups[-1].notes.append(check_text(words))

    # devices
    def nfet(self, d, g, s, b="vss", model="nmos_lvt", l="20n", nfin=2, nf=1, name=None, note=""):
        return self.fet("nfet", dict(d=d, g=g, s=s, b=b), model, l, nfin, nf, name, note)

    def pfet(self, d, g, s, b="vdd", model="pmos_lvt", l="20n", nfin=2, nf=1, name=None, note=""):
        return self.fet("pfet", dict(d=d, g=g, s=s, b=b), model, l, nfin, nf, name, note)

    def res(self, p, m, value, name=None, note=""):
        return self.passive("res", "R", p, m, f"{value}*rscale", name, note)

    def cap(self, p, m, value, name=None, note=""):
        return self.passive("capa", "C", p, m, f"{value}*cscale", name, note)

    def fet(self, kind, nets, model, l, nfin, nf, name, note):
        name = self.instance_name(name, "N")
        attributes = f"name={name} model={model} l={l} nfin={nfin} nf={nf}"
        return self.add(Device(kind, name, attributes, nets, note, f"{model} {nfin}/{nf}/{l}"))

    def passive(self, kind, prefix, p, m, value, name, note):
        name = self.instance_name(name, prefix)
        attributes = f'name={name} value="\\{{{value}\\}}" m=1'
        return self.add(Device(kind, name, attributes, dict(p=p, m=m), note, f"{{{value}}}"))

    # gates, pull-up first
    def inverter(self, a, y, nfin_n=2, nfin_p=2, l="20n"):
        self.pfet(y, a, "vdd", nfin=nfin_p, l=l)
        self.nfet(y, a, "vss", nfin=nfin_n, l=l)

    def transmission_gate(self, a, b, gate_n, gate_p):
        self.nfet(a, gate_n, b)
        self.pfet(a, gate_p, b)

    def nand2(self, a, b, y, middle):
        self.pfet(y, a, "vdd")
        self.pfet(y, b, "vdd")
        self.nfet(y, a, middle)
        self.nfet(middle, b, "vss")

    def nor2(self, a, b, y, middle):
        self.pfet(middle, a, "vdd")
        self.pfet(y, b, middle)
        self.nfet(y, a, "vss")
        self.nfet(y, b, "vss")

    def instance_name(self, name, prefix):
        if name is None:
            self.counts[prefix] = self.counts.get(prefix, 0) + 1
            name = f"{prefix}{self.counts[prefix]}"
        if not name.startswith(prefix):
            raise ValueError(f"instance {name} must start with {prefix}")
        if name in self.names:
            raise ValueError(f"instance {name} placed twice")
        self.names.add(name)
        return name

    def add(self, device):
        for net in device.nets.values():
            check_net(net)
        check_text(device.note)
        self.groups[-1].devices.append(device)
        return device.name

    # drawing
    def render(self):
        banner = f"Generated by analog/draw/{self.block}.py. Edit the script and run make schematics."
        texts = [text(banner, PORT_X, -140, BANNER)]
        symbols = [f"C {{{symbol}}} {PORT_X} {PORT_PITCH * index} 0 0 {{name=p{index + 1} lab={net}}}"
                   for index, (symbol, net) in enumerate(self.ports)]
        top = 0
        for group in self.groups:
            if group.title or group.notes or group.devices:
                top = self.draw_group(group, top, texts, symbols)
        return "\n".join(HEAD + tuple(texts) + tuple(symbols)) + "\n"

    def draw_group(self, group, top, texts, symbols):
        """Title, notes, then the devices left to right in rows; returns the top of the next group."""
        y = top
        if group.title:
            texts.append(text(group.title, 0, y, TITLE))
            y += 40
        for words in group.notes:
            texts.append(text(words, 0, y, NOTE))
            y += 25
        if not group.devices:
            return y + 60

        y += 70
        x = 0
        for device in group.devices:
            left, right = extent(device)
            if x and x + left + right > ROW_WIDTH:
                x, y = 0, y + ROW_PITCH
            origin = math.ceil((x + left) / GRID) * GRID
            symbols.append(f"C {{{SYMBOLS[device.kind]}}} {origin} {y} 0 0 {{{device.attributes}}}")
            for pin, (dx, dy) in PINS[device.kind].items():
                flip = 0 if pin == "g" else 1
                symbols.append(f"C {{lab_pin.sym}} {origin + dx} {y + dy} 0 {flip} "
                               f"{{name=l_{device.name}_{pin} lab={device.nets[pin]}}}")
            if device.note:
                texts.append(text(device.note, origin - 40, y + 50, NOTE))
            x = origin + right + GAP
        return y + 140


def main(schematic, argv=None):
    parser = argparse.ArgumentParser(
        description=f"Draw analog/{schematic.block}.sch. make schematics runs this for every block.")
    parser.add_argument("output", nargs="?",
                        help=f"file to write, normally analog/{schematic.block}.sch (standard output if left out)")
    arguments = parser.parse_args(argv)
    drawing = schematic.render()
    if arguments.output:
        with open(arguments.output, "w") as handle:
            handle.write(drawing)
    else:
        sys.stdout.write(drawing)
