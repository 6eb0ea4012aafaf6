#!/usr/bin/env python3
"""Device noise of the pump, the loop filter, the PFD inputs and the divider output at one corner.

Every density here is an estimate from simulated device noise (ngspice .noise on the
schematic, flicker included), single-sided, on the frequency grid that the caller passes.
"""
import argparse
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import pump_dc  # noqa: E402
import spice  # noqa: E402

BOLTZMANN = 1.380649e-23
CELSIUS = 273.15
POINTS_PER_DECADE = 20
MARK = "BLOCK_NOISE_END"
POINT = "BLOCK_NOISE_POINT"
SPECTRUM = "onoise_spectrum"

# Far below the band, so the hold is open wherever we read the filter.
HOLD_INDUCTANCE = 1e6

PUMP_STATES = {"up": (1, 0), "dn": (0, 1), "both": (1, 1), "off": (0, 0)}
RAILS = {"vdd": "vdd", "vss": "0", "0": "0"}

# The modulator and the lock detector read div_out. We load it with one gate
# input, as the divider bench does.
LOGIC_LOAD = 1e-15
BENCH_EDGE = 20e-12
SLEW_STEP = 1e-12
SLEW_STOP = 2.6e-9
RAMP = 0.1e-9
# A one-fin inverter stands in for the TSPC latch that drives the divider's
# output stage. Its falling edge on qb1 is 41 mV/ps at ss, against 39 mV/ps
# in the whole divider clocked at 4.8125 GHz (schematic, transient runs at ss).
LATCH_FINS = 1


class NoiseError(RuntimeError):
    pass


# corner header

def corner_values(header):
    """Temperature (C) and the .param values (vdd, rscale, cscale, cwire) of a corner header."""
    text = pathlib.Path(header).read_text()
    temps = re.findall(r"^\s*\.temp\s+([-+0-9.eE]+)\s*$", text, re.M | re.I)
    if len(temps) != 1:
        raise NoiseError(f"{header}: expected one .temp line, found {len(temps)}")
    values = {"temp": float(temps[0])}
    for line in re.findall(r"^\s*\.param\s+(.*)$", text, re.M | re.I):
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
            try:
                values[name.lower()] = float(value)
            except ValueError as error:
                raise NoiseError(f"{header}: garbled .param {name}={value}") from error
    for name in ("vdd", "rscale", "cscale", "cwire"):
        if name not in values:
            raise NoiseError(f"{header}: no .param {name}")
    return values


def includes(header, netlists):
    header = pathlib.Path(header).resolve()
    if re.search(r"\bklu\b", header.read_text(), re.I):
        raise NoiseError(f"{header} selects KLU, which breaks .noise")
    lines = [f".include {header}"]
    return lines + [f".include {pathlib.Path(path).resolve()}" for path in netlists]


# frequency grid and spectra

def sweep(freqs_hz):
    """The .noise sweep (whole decades, POINTS_PER_DECADE a decade) that covers freqs_hz."""
    freqs = np.asarray(freqs_hz, dtype=float)
    if freqs.ndim != 1 or freqs.size == 0:
        raise NoiseError("the frequency grid must be a non-empty 1-D array")
    if not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise NoiseError("the frequency grid holds a non-finite, zero or negative frequency")
    low = np.floor(np.log10(freqs.min()) + 1e-9)
    high = max(np.ceil(np.log10(freqs.max()) - 1e-9), low + 1)
    return f"dec {POINTS_PER_DECADE} {10 ** low:.6g} {10 ** high:.6g}"


def read_spectrum(path):
    """Frequency (Hz) and density (V/sqrt(Hz), as ngspice writes onoise_spectrum) from wrdata."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no noise output")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["frequency", SPECTRUM]:
        raise NoiseError(f"{path}: expected the columns frequency and {SPECTRUM}")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise NoiseError(f"{path}: unreadable noise output ({error})") from error
    if data.shape[0] < 2 or data.shape[1] != 2:
        raise NoiseError(f"{path}: expected two columns and two rows or more, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: non-finite value in the noise output")
    freq, density = data[:, 0], data[:, 1]
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise NoiseError(f"{path}: frequencies are not positive and increasing")
    if np.any(density <= 0):
        raise NoiseError(f"{path}: zero or negative noise density")
    return freq, density


def on_grid(freq, power, freqs_hz):
    """A power density moved onto freqs_hz by log-log interpolation, inside the simulated span only."""
    freqs = np.asarray(freqs_hz, dtype=float)
    if freqs.min() < freq[0] * (1 - 1e-6) or freqs.max() > freq[-1] * (1 + 1e-6):
        raise NoiseError("the frequency grid reaches outside the simulated span")
    return np.exp(np.interp(np.log(freqs), np.log(freq), np.log(power)))


def noise_lines(tag, output, source, span):
    """Control lines for one .noise run, written to TAG.txt."""
    return ["destroy all", f"noise {output} {source} {span}", "setplot noise1", f"wrdata {tag}.txt {SPECTRUM}"]


def simulate(workdir, name, lines, control, tags, freqs_hz):
    """Run a deck and return its log and, for each tag, the power density (unit²/Hz) on freqs_hz."""
    workdir = pathlib.Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    for tag in tags:
        (workdir / f"{tag}.txt").unlink(missing_ok=True)
    control = [".control", "set wr_singlescale", "set wr_vecnames"] + control + [f"echo {MARK}", "quit", ".endc"]
    text = "\n".join(lines + control + [".end"]) + "\n"
    if re.search(r"\bklu\b", text, re.I):
        raise NoiseError("KLU breaks .noise, the noise decks must use the default solver")
    log = spice.run(workdir, name, text, end=MARK, error=NoiseError)
    spectra = {}
    for tag in tags:
        freq, density = read_spectrum(workdir / f"{tag}.txt")
        spectra[tag] = on_grid(freq, density ** 2, freqs_hz)
    return log, spectra


def points(log, count=None):
    """Values echoed on POINT lines, by name."""
    found = {}
    for name, value in re.findall(rf"^{POINT} (\S+) (\S+)\s*$", log, re.M):
        try:
            found[name] = float(value)
        except ValueError as error:
            raise NoiseError(f"garbled value {value!r} for {name}") from error
        if not np.isfinite(found[name]):
            raise NoiseError(f"non-finite value for {name}")
    if count is not None and len(found) != count:
        raise NoiseError(f"expected {count} operating-point values, found {len(found)}")
    return found


# pump

def pump_deck(header, netlists, vctrl, cwire_nodes=("vbn_cp", "vbp_cp")):
    lines = ["* pump output current noise", *includes(header, netlists), ".param up_on=1 dn_on=0",
             "vsupply vdd 0 {vdd}", f"vhold vctrl 0 dc {vctrl:.6g} ac 1",
             "* the current into vhold, read through a noiseless 1 V/A transresistance",
             "hprobe probe 0 vhold 1",
             "",
             "* bias cell, enabled, preset off",
             "xbias vdd 0 vdd 0 0 0 vbn_cp vbp_cp vbn_ring vbp_ring vmid bias",
             "cbn_ring vbn_ring 0 2f",
             "cbp_ring vbp_ring 0 2f"]
    lines += [f"cw_{node} {node} 0 {{cwire}}" for node in cwire_nodes]
    lines += [
        ""]
    lines += pump_dc.driver_lines()
    lines += [
        "",
        "* locked: enabled, gear and offset off, offset code held as in the pump bench",
        "ven en 0 {vdd}",
        "vgear gear 0 0",
        "vofs ofs 0 0",
        "vos0 os0 0 {vdd}",
        "vos1 os1 0 {vdd}",
        "xcp vdd 0 up upb dn dnb en gear ofs os0 os1 vbn_cp vbp_cp vctrl cp",
    ]
    return lines


def pump_control(span):
    control = []
    for state, (up, dn) in PUMP_STATES.items():
        control += [f"alterparam up_on={up}", f"alterparam dn_on={dn}", "reset", "op",
                    "let pump_current = vhold#branch", f"echo {POINT} {state} $&pump_current"]
        control += noise_lines(f"pump_{state}", "v(probe)", "vhold", span)
    return control


def check_pump_states(currents):
    """Raise unless UP sources, DN sinks, both on nearly cancel and both off is a leak.

    The currents are the branch currents of vhold, positive for charge into vctrl.
    """
    up, dn, both, off = (currents[state] for state in PUMP_STATES)
    if up <= 0:
        raise NoiseError(f"UP held on gives {up:.3g} A into vctrl, expected a source")
    if dn >= 0:
        raise NoiseError(f"DN held on gives {dn:.3g} A into vctrl, expected a sink")
    scale = min(up, -dn)
    if abs(both) > 0.25 * scale:
        raise NoiseError(f"UP and DN on together leave {both:.3g} A, the switches do not both act")
    if abs(off) > 0.01 * scale:
        raise NoiseError(f"UP and DN off still pass {off:.3g} A")


def pump_run(header, netlists, workdir, vctrl, freqs_hz):
    """Current noise densities (A²/Hz) of each pump state and the DC current (A) of each."""
    span = sweep(freqs_hz)
    tags = [f"pump_{state}" for state in PUMP_STATES]
    log, spectra = simulate(workdir, "pump_noise", pump_deck(header, netlists, vctrl), pump_control(span), tags,
                            freqs_hz)
    currents = points(log, len(PUMP_STATES))
    missing = [state for state in PUMP_STATES if state not in currents]
    if missing:
        raise NoiseError(f"no operating point for the pump state {missing[0]}")
    check_pump_states(currents)
    return {state: spectra[f"pump_{state}"] for state in PUMP_STATES}, currents


def pump_noise(header, netlists, workdir, vctrl, freqs_hz):
    """Output current noise of the pump into vctrl held at a DC level, in A²/Hz on freqs_hz.

    The cp and bias cells (netlists) run on transistors, enabled, gear and offset
    off. Keys: "up" (UP held on), "dn" (DN held on), "both" (UP and DN on, as during
    the reset overlap) and "off". Each density holds only while its state lasts, so a
    budget weights it by that state's share of the reference cycle.
    """
    densities, _ = pump_run(header, netlists, workdir, float(vctrl), freqs_hz)
    return densities


# loop filter

def filter_deck(header, netlists, vctrl):
    return ["* loop filter noise at vctrl", *includes(header, netlists),
            "vsupply vdd 0 {vdd}",
            "* locked: preset and gear off, vmid at the lock level",
            f"vmid vmid 0 {vctrl:.6g}",
            "vpreset preset 0 0",
            "vgear gear 0 0",
            "* An inductor holds vctrl at its lock level for the operating point and is open",
            "* in the band. A resistor would add its own noise.",
            f"vhold hold 0 dc {vctrl:.6g} ac 1",
            f"lhold hold vctrl {HOLD_INDUCTANCE:g}",
            "xlf vdd 0 vctrl vc1 vmid preset gear lf",
            "cw_vctrl vctrl 0 {cwire}",
            "cw_vc1 vc1 0 {cwire}"]


def filter_noise(header, netlists, workdir, freqs_hz, vctrl=0.35):
    """Open-circuit noise voltage at vctrl of the lf cell, locked (preset and gear off), in V²/Hz.

    The pump drives vctrl as a current source, so this voltage adds to vctrl as it is.
    """
    span = sweep(freqs_hz)
    control = ["op", "let level = v(vctrl)", f"echo {POINT} vctrl $&level"]
    control += noise_lines("filter", "v(vctrl)", "vhold", span)
    log, spectra = simulate(workdir, "filter_noise", filter_deck(header, netlists, vctrl), control, ["filter"],
                            freqs_hz)
    level = points(log, 1)["vctrl"]
    if abs(level - vctrl) > 1e-3:
        raise NoiseError(f"vctrl sits at {level:.4f} V, not at the held {vctrl:.4f} V")
    return spectra["filter"]


def filter_values(header, netlists):
    """R1, C1 and C2 of the lf cell at the corner of header."""
    import linear_bench

    values = corner_values(header)
    text = "\n".join(pathlib.Path(path).read_text() for path in netlists)
    try:
        return linear_bench.filter_values(text, values["rscale"], values["cscale"], values["cwire"])
    except linear_bench.LinearError as error:
        raise NoiseError(str(error)) from error


def resistor_noise(freqs_hz, r1, c1, c2, temp_c):
    """4kT·R1 at vctrl through the divider of C1 and C2, in V²/Hz."""
    omega = 2 * np.pi * np.asarray(freqs_hz, dtype=float)
    thermal = 4 * BOLTZMANN * (temp_c + CELSIUS) * r1
    return thermal / ((1 + c2 / c1) ** 2 + (omega * r1 * c2) ** 2)


# edge timing

def cell_lines(netlists, cell):
    """Element lines of one subcircuit, continuation lines joined."""
    lines, inside = [], False
    for path in netlists:
        for raw in pathlib.Path(path).read_text().splitlines():
            line = raw.strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and inside and lines:
                lines[-1] += " " + line[1:].strip()
                continue
            words = line.lower().split()
            if words[0] == ".subckt" and len(words) > 1 and words[1] == cell:
                inside = True
            elif words[0] == ".ends" and inside:
                return lines
            elif inside:
                lines.append(line)
    raise NoiseError(f"no complete subcircuit {cell} in the netlists")


def transistor(line):
    words = line.split()
    if words[0][0].lower() != "n" or len(words) < 6:
        return None
    return {"name": words[0], "d": words[1].lower(), "g": words[2].lower(), "s": words[3].lower(),
            "b": words[4].lower(), "model": words[5], "rest": words[6:],
            "type": "p" if "pmos" in words[5].lower() else "n"}


def cell_devices(netlists, cell):
    return [device for device in map(transistor, cell_lines(netlists, cell)) if device]


def edge_stage(netlists, cell, input_node=None, output_node=None):
    """The inverter of a cell that takes input_node, or that drives output_node, with its loads.

    Returns the input and output nodes, the two driver transistors, the transistors
    whose gate is on the output, and the capacitors on the output.
    """
    lines = cell_lines(netlists, cell)
    devices = cell_devices(netlists, cell)
    if input_node:
        drivers = [device for device in devices if device["g"] == input_node]
    else:
        drivers = [device for device in devices if output_node in (device["d"], device["s"])]
    if sorted(device["type"] for device in drivers) != ["n", "p"]:
        raise NoiseError(f"{cell}: the stage at {input_node or output_node} is not one inverter")
    rails = {"n": "0", "p": "vdd"}
    outputs = set()
    for device in drivers:
        ends = {device["d"], device["s"]}
        rail = [node for node in ends if RAILS.get(node) == rails[device["type"]]]
        if len(rail) != 1 or RAILS.get(device["b"]) != rails[device["type"]]:
            raise NoiseError(f"{cell}: {device['name']} does not sit on its rail")
        outputs |= ends - set(rail)
    gates = {device["g"] for device in drivers}
    if len(outputs) != 1 or len(gates) != 1:
        raise NoiseError(f"{cell}: the stage's transistors share no single input and output")
    output = outputs.pop()
    if output_node and output != output_node:
        raise NoiseError(f"{cell}: the stage drives {output}, not {output_node}")
    others = [device for device in devices if device not in drivers]
    if any(output in (device["d"], device["s"]) for device in others):
        raise NoiseError(f"{cell}: another transistor drives {output}")
    capacitors = []
    for line in lines:
        words = line.split()
        if words[0][0].lower() == "c" and len(words) >= 4 and output in (words[1].lower(), words[2].lower()):
            capacitors.append(words)
    return {"input": gates.pop(), "output": output, "drivers": drivers,
            "loads": [device for device in others if device["g"] == output], "capacitors": capacitors}


def gate_loads(devices, gate_net, prefix):
    """Transistors as gate loads on gate_net, their other terminals on their own rail."""
    lines = []
    for device in devices:
        rail = "0" if device["type"] == "n" else "vdd"
        lines.append(" ".join([f"N{prefix}_{device['name']}", rail, gate_net, rail, rail, device["model"],
                               *device["rest"]]))
    return lines


def stage_lines(stage, prefix, input_net, output_net):
    """The stage's inverter and its own loads, renamed for a testbench."""
    nodes = dict(RAILS)
    nodes[stage["input"]] = input_net
    nodes[stage["output"]] = output_net
    lines = []
    for device in stage["drivers"]:
        terminals = [nodes[device[key]] for key in ("d", "g", "s", "b")]
        lines.append(" ".join([f"N{prefix}_{device['name']}", *terminals, device["model"], *device["rest"]]))
    lines += gate_loads(stage["loads"], output_net, prefix)
    for words in stage["capacitors"]:
        ends = [nodes.get(node.lower(), "0") for node in words[1:3]]
        lines.append(" ".join([f"C{prefix}_{words[0]}", *ends, *words[3:]]))
    return lines


def timing_stages(netlists):
    """The PFD's two input inverters and the divider's output stage."""
    reference = edge_stage(netlists, "pfd", input_node="ref")
    pfd_div = edge_stage(netlists, "pfd", input_node="div")
    divider_stage = edge_stage(netlists, "divider", output_node="out")
    return {"reference": reference, "pfd_div": pfd_div, "divider_stage": divider_stage}


def divider_load(stages, net, prefix):
    """What div_out drives: the PFD's div inverter, the wire and one logic input."""
    return gate_loads(stages["pfd_div"]["drivers"], net, prefix) + [
        f"cw_{prefix} {net} 0 {{cwire}}", f"clogic_{prefix} {net} 0 {LOGIC_LOAD:g}"]


def switching_deck(header, netlists, stages):
    lines = ["* edge-making stages held at their switching points", *includes(header, netlists),
             "vsupply vdd 0 {vdd}"]
    for tag, stage in stages.items():
        lines += [f"vin_{tag} in_{tag} 0 dc 0 ac 1", *stage_lines(stage, tag, f"in_{tag}", f"out_{tag}")]
        if tag == "divider_stage":
            lines += divider_load(stages, f"out_{tag}", f"{tag}_load")
    return lines


def switching_control(stages, vdd, span):
    control = []
    for tag in stages:
        control += [f"dc vin_{tag} 0 {vdd:.6g} 1m",
                    f"meas dc trip_{tag} find v(in_{tag}) when v(out_{tag})={vdd / 2:.6g}",
                    f"alter vin_{tag} dc = $&trip_{tag}"]
    control.append("op")
    for tag in stages:
        control += [f"let level = v(out_{tag})", f"echo {POINT} {tag} $&level"]
    for tag in stages:
        control += noise_lines(f"edge_{tag}", f"v(out_{tag})", f"vin_{tag}", span)
    return control


def slew_deck(header, netlists, stages):
    """The whole PFD, fed as in the loop bench on ref and by the divider's output stage on div."""
    tref = 2e-9
    lines = ["* edge slews at the PFD inputs and the divider output", *includes(header, netlists),
             ".options method=trap",
             "* The operating point of this bench fails at ff, so it starts from rest with",
             "* the supplies ramping and is read on its last edges.",
             f"vsupply vdd 0 pwl(0 0 {RAMP:g} {{vdd}})",
             f"vbench vdd_bench 0 pwl(0 0 {RAMP:g} {{vdd}})",
             ".subckt bench_inverter in out vdd",
             "nn out in 0 0 nmos_lvt l=20n nfin=4",
             "np out in vdd vdd pmos_lvt l=20n nfin=4",
             ".ends",
             f"vclock clock 0 pulse(0 {{vdd}} 0.2n {BENCH_EDGE:g} {BENCH_EDGE:g} {tref / 2 - BENCH_EDGE:g} {tref:g})",
             "rref clock ref_a 200",
             "xref1 ref_a ref_b vdd_bench bench_inverter",
             "xref2 ref_b ref vdd_bench bench_inverter",
             "cref_a ref_a 0 0.5f",
             "cref_b ref_b 0 0.5f",
             "",
             "* divider side: a small inverter stands in for the latch on qb1",
             f"vclock_div clock_div 0 pulse(0 {{vdd}} 0.3n {BENCH_EDGE:g} {BENCH_EDGE:g} "
             f"{tref / 2 - BENCH_EDGE:g} {tref:g})",
             "rdiv clock_div div_a 200",
             "xdiv1 div_a div_b vdd_bench bench_inverter",
             "cdiv_a div_a 0 0.5f",
             f"nlatch_n latch div_b 0 0 nmos_lvt l=20n nfin={LATCH_FINS}",
             f"nlatch_p latch div_b vdd vdd pmos_lvt l=20n nfin={LATCH_FINS}"]
    divider = stages["divider_stage"]
    lines += stage_lines(divider, "divider", "latch", "div")
    lines += gate_loads([device for device in cell_devices(netlists, "divider")
                         if device["g"] == divider["input"] and device not in divider["drivers"]],
                        "latch", "latch_load")
    lines += ["clatch latch 0 {cwire}", "cw_div div 0 {cwire}", f"clogic div 0 {LOGIC_LOAD:g}",
              "",
              f"ven en 0 pwl(0 0 {RAMP:g} {{vdd}})",
              "xpfd vdd 0 ref div en up upb dn dnb pfd",
              f".tran {SLEW_STEP / 2:g} {SLEW_STOP:g} 0 {SLEW_STEP:g} uic"]
    ref_net = f"xpfd.{stages['reference']['output']}"
    div_net = f"xpfd.{stages['pfd_div']['output']}"
    control = ["run", f"wrdata slews.txt v({ref_net}) v(div) v({div_net})"]
    return lines, control


def crossing_slew(time, value, vdd, rising):
    """Slew (V/s, positive) of the last rising or falling edge, from its 40% and 60% crossings."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 3 or time.size != value.size or not np.all(np.isfinite(value)):
        raise NoiseError("waveform too short or non-finite for a slew")
    signal = value if rising else -value
    low, high = (0.4 * vdd, 0.6 * vdd) if rising else (-0.6 * vdd, -0.4 * vdd)

    def last_crossing(level):
        above = signal >= level
        index = np.nonzero(~above[:-1] & above[1:])[0]
        if index.size == 0:
            raise NoiseError(f"no {'rising' if rising else 'falling'} edge in the slew run")
        i = index[-1]
        return time[i] + (level - signal[i]) / (signal[i + 1] - signal[i]) * (time[i + 1] - time[i])

    start, end = last_crossing(low), last_crossing(high)
    if not end > start:
        raise NoiseError("edge crossings out of order in the slew run")
    return 0.2 * vdd / (end - start)


def read_waves(path, count):
    path = pathlib.Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no waveform file")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise NoiseError(f"{path}: unreadable waveform ({error})") from error
    if data.shape[1] != count + 1 or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: expected {count + 1} finite columns, got {data.shape}")
    if data[-1, 0] < SLEW_STOP * (1 - 1e-6):
        raise NoiseError(f"{path}: the slew run stopped at {data[-1, 0]:.4g} s")
    return data


def timing_density(voltage_power, slew):
    """Edge-time noise (s²/Hz) from the output noise (V²/Hz) at the switching point and the slew (V/s)."""
    if not (np.isfinite(slew) and slew > 0):
        raise NoiseError(f"slew {slew} V/s is not positive")
    return np.asarray(voltage_power, dtype=float) / slew ** 2


def timing_run(header, netlists, workdir, freqs_hz):
    """Voltage densities (V²/Hz) at the switching points, slews (V/s) and edge-time densities (s²/Hz)."""
    span = sweep(freqs_hz)
    vdd = corner_values(header)["vdd"]
    stages = timing_stages(netlists)
    workdir = pathlib.Path(workdir)

    tags = [f"edge_{tag}" for tag in stages]
    log, spectra = simulate(workdir, "edge_noise", switching_deck(header, netlists, stages),
                            switching_control(stages, vdd, span), tags, freqs_hz)
    levels = points(log, len(stages))
    for tag in stages:
        if abs(levels.get(tag, np.inf) - vdd / 2) > 0.05 * vdd:
            raise NoiseError(f"the {tag} stage is not at its switching point")

    lines, control = slew_deck(header, netlists, stages)
    (workdir / "slews.txt").unlink(missing_ok=True)
    simulate(workdir, "edge_slew", lines, control, [], freqs_hz)
    data = read_waves(workdir / "slews.txt", 3)
    time = data[:, 0]
    slews = {"reference": crossing_slew(time, data[:, 1], vdd, rising=False),
             "divider_stage": crossing_slew(time, data[:, 2], vdd, rising=True),
             "pfd_div": crossing_slew(time, data[:, 3], vdd, rising=False)}

    voltages = {tag: spectra[f"edge_{tag}"] for tag in stages}
    times = {tag: timing_density(voltages[tag], slews[tag]) for tag in stages}
    return voltages, slews, times


def timing_noise(header, netlists, workdir, freqs_hz):
    """Timing noise of the edges that reach the PFD, in s²/Hz on freqs_hz.

    Method: .noise of each edge-making stage held at its switching point gives its output
    noise voltage, which over the slew squared (from a short transient of the stage with
    its real load) gives the edge-time density.

    At its switching point a stage settles in 50 to 100 ps, ten times longer than its
    edge (schematic at ss), so this overstates what one edge picks up. We therefore take
    the density as it is and fold none of the stage's wideband noise into the band.

    Keys: "reference" (the PFD's ref input inverter), "divider" (the divider's output
    stage and the PFD's div input inverter together), and the two parts of the
    divider side, "divider_stage" and "pfd_div".
    """
    _, _, times = timing_run(header, netlists, workdir, freqs_hz)
    return {"reference": times["reference"], "divider": times["divider_stage"] + times["pfd_div"],
            "divider_stage": times["divider_stage"], "pfd_div": times["pfd_div"]}


# command line


def main():
    import run

    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--workdir")
    parser.add_argument("--cwire", type=float)
    parser.add_argument("--vctrl", type=float, default=0.35)
    args = parser.parse_args()
    args.bench = "block_noise"
    try:
        s = run.setup(args)
    except run.BenchError as error:
        print(f"block noise: {error}", file=sys.stderr)
        return 1

    freqs = np.array([1e5, 1e6])
    start = spice.children_cpu()
    try:
        pump, currents = pump_run(s.header, s.netlists, s.workdir / "pump", args.vctrl, freqs)
        lf = filter_noise(s.header, s.netlists, s.workdir / "filter", freqs, args.vctrl)
        values = filter_values(s.header, s.netlists)
        closed = resistor_noise(freqs, values["r1"], values["c1"], values["c2"], corner_values(s.header)["temp"])
        voltages, slews, times = timing_run(s.header, s.netlists, s.workdir / "timing", freqs)
    except NoiseError as error:
        print(f"block noise: {error}", file=sys.stderr)
        return 1

    print(f"# estimates from simulated device noise (ngspice .noise, schematic), corner {s.corner}, "
          f"single-sided densities")
    for state in PUMP_STATES:
        print(f"pump_{state}_ua = {currents[state] * 1e6:.4f}")
    for index, label in ((1, "1mhz"), (0, "100khz")):
        for state in PUMP_STATES:
            print(f"pump_{state}_a2hz_{label} = {pump[state][index]:.4e}")
        print(f"filter_v2hz_{label} = {lf[index]:.4e}")
        print(f"filter_over_4ktr_{label} = {lf[index] / closed[index]:.4f}")
        for tag in ("reference", "pfd_div", "divider_stage"):
            print(f"edge_{tag}_v2hz_{label} = {voltages[tag][index]:.4e}")
        print(f"timing_reference_s2hz_{label} = {times['reference'][index]:.4e}")
        print(f"timing_divider_s2hz_{label} = {times['divider_stage'][index] + times['pfd_div'][index]:.4e}")
    for tag in ("reference", "pfd_div", "divider_stage"):
        print(f"slew_{tag}_mv_per_ps = {slews[tag] * 1e-9:.3f}")
    print(f"cpu_s = {spice.children_cpu() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
