"""Threshold mismatch for the benches' fixed seeds: delvtrand drawn for every FinFET of a cell."""
import math
import re

import numpy as np

# one fin of one finger at the kit's 20 nm length, Pelgrom's law for the rest
SIGMA = 15e-3
UNIT_LENGTH = 20e-9

SUFFIX = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
DEVICE = re.compile(r"^N\S*\s", re.I)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I | re.M)


class MismatchError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([munp]?)", text.strip(), re.I)
    if not match:
        raise MismatchError(f"cannot read {text!r} as a number")
    return float(match.group(1)) * SUFFIX[match.group(2).lower()]


def device_sigma(line):
    """Sigma of delvtrand for one device line: 15 mV / sqrt(nfin * nf * m * l / 20 nm)."""
    values = dict(re.findall(r"\b(l|nfin|nf|m)\s*=\s*(\S+)", line, re.I))
    values = {key.lower(): value for key, value in values.items()}
    if "l" not in values or "nfin" not in values:
        raise MismatchError(f"no l or nfin on the device line: {line.strip()}")
    area = (number(values["nfin"]) * number(values.get("nf", "1")) * number(values.get("m", "1"))
            * number(values["l"]) / UNIT_LENGTH)
    return SIGMA / math.sqrt(area)


def draw(netlist, seed, rename=None):
    """The netlist with delvtrand on every FinFET, drawn from seed.

    The netlist must hold one subcircuit; rename gives it a new name, so that
    several seeds of one cell can sit in one deck.
    """
    names = SUBCKT.findall(netlist)
    if len(names) != 1:
        raise MismatchError(f"expected one subcircuit, found {len(names)}")
    generator = np.random.default_rng(seed)
    lines = []
    count = 0
    for line in netlist.splitlines():
        if DEVICE.match(line):
            if re.search(r"\bdelvtrand\s*=", line, re.I):
                raise MismatchError(f"delvtrand already set: {line.strip()}")
            line = f"{line} delvtrand={generator.normal(0.0, device_sigma(line)):.6e}"
            count += 1
        lines.append(line)
    if not count:
        raise MismatchError(f"no FinFET in subcircuit {names[0]}")
    text = "\n".join(lines) + "\n"
    if rename:
        text = SUBCKT.sub(f".subckt {rename}", text, count=1)
    return text
