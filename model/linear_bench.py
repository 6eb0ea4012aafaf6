"""The model bench's linear loop: bandwidth and peaking from the measured ring, pump and filter."""
import math
import pathlib
import re
import resource

import numpy as np

import loop
import pump_dc
import ring
import run

WINDOW_POINTS = (0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5)
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"^\{?\s*([0-9.]+(?:e[+-]?\d+)?)(meg|[tgkmunpf])?\s*(?:\*\s*(rscale|cscale))?\s*\}?$", re.I)
WIRE = re.compile(r"^\{\s*cwire\s*\}$", re.I)


class LinearError(RuntimeError):
    pass


# filter values from the lf cell's netlist

def spice_number(text):
    """A SPICE value with an optional scale suffix, and the corner factor it is multiplied by."""
    match = VALUE.match(text.strip())
    if not match:
        raise LinearError(f"cannot read value {text!r}")
    number, suffix, factor = match.groups()
    value = float(number) * (SUFFIXES[suffix.lower()] if suffix else 1.0)
    return value, (factor.lower() if factor else None)


def subckt_lines(text, name):
    """Element lines of one subcircuit, with continuation lines joined."""
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and inside and lines:
            lines[-1] += " " + line[1:].strip()
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
        elif words[0].lower() == ".ends" and inside:
            return lines
        elif inside:
            lines.append(line)
    raise LinearError(f"no complete subcircuit {name} in the netlist")


def filter_values(netlist_text, rscale, cscale, cwire=0.0):
    """R1, C1 and C2 of the lf cell at a corner.

    R1 is every resistor on the path from vctrl to vc1 in series, C1 the
    capacitance from vc1 to ground and C2 the capacitance from vctrl to ground.
    """
    factors = {None: 1.0, "rscale": rscale, "cscale": cscale, "cwire": 1.0}
    resistors, capacitors = [], []
    for line in subckt_lines(netlist_text, "lf"):
        words = line.split()
        kind = words[0][0].lower()
        if kind not in "rc":
            continue
        if len(words) < 4:
            raise LinearError(f"short element line {line!r}")
        if kind == "c" and WIRE.match(words[3]):
            capacitors.append((words[1].lower(), words[2].lower(), cwire))
            continue
        value, factor = spice_number(words[3])
        expected = "rscale" if kind == "r" else "cscale"
        if factor not in (None, expected):
            raise LinearError(f"{words[0]} scales with {factor}")
        entry = (words[1].lower(), words[2].lower(), value * factors[factor])
        (resistors if kind == "r" else capacitors).append(entry)

    # walk the resistor chain from vctrl to vc1
    total, node, used = 0.0, "vctrl", set()
    while node != "vc1":
        step = [(index, a, b, value) for index, (a, b, value) in enumerate(resistors)
                if index not in used and node in (a, b)]
        if len(step) != 1:
            raise LinearError(f"no single resistor path from vctrl to vc1 at node {node}")
        index, a, b, value = step[0]
        used.add(index)
        total += value
        node = b if a == node else a

    def shunt(net):
        values = [value for a, b, value in capacitors if {a, b} in ({net, "vss"}, {net, "0"})]
        if not values:
            raise LinearError(f"no capacitor from {net} to vss")
        return sum(values)

    return {"r1": total, "c1": shunt("vc1"), "c2": shunt("vctrl")}


def header_params(header_text):
    """Parameters set by .param lines in a corner header."""
    params = {}
    for name, value in re.findall(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)", header_text, re.M | re.I):
        try:
            params[name.lower()] = float(value)
        except ValueError as error:
            raise LinearError(f"garbled .param {name}={value}") from error
    for name in ("rscale", "cscale"):
        if name not in params:
            raise LinearError(f"corner header sets no {name}")
    return params


# loop over the window

def window_loop(vctrls, kvco_hz_per_v, icp, values, n=run.RATIO):
    """Closed-loop bandwidth (Hz) and peaking (dB) at each window point."""
    results = []
    for kvco, current in zip(kvco_hz_per_v, icp):
        if not (kvco > 0 and current > 0):
            raise LinearError("loop gain must be positive at every window point")
        results.append(loop.closed_loop(current, values["r1"], values["c1"], values["c2"], kvco, n))
    bandwidths = np.array([f3 for f3, _ in results])
    peaking = np.array([db for _, db in results])
    return bandwidths, peaking


def window_extremes(vctrls, bandwidths, peaking):
    """Least and greatest bandwidth and greatest peaking, each with the vctrl where it falls."""
    vctrls = np.asarray(vctrls, dtype=float)
    bandwidths = np.asarray(bandwidths, dtype=float)
    peaking = np.asarray(peaking, dtype=float)
    if len(vctrls) == 0 or not (len(vctrls) == len(bandwidths) == len(peaking)):
        raise LinearError("window figures of unequal length")
    if not (np.all(np.isfinite(bandwidths)) and np.all(np.isfinite(peaking))):
        raise LinearError("non-finite loop figure in the window")
    low, high, peak = int(np.argmin(bandwidths)), int(np.argmax(bandwidths)), int(np.argmax(peaking))
    return {"bw_min": (bandwidths[low], vctrls[low]), "bw_max": (bandwidths[high], vctrls[high]),
            "peaking_max": (peaking[peak], vctrls[peak])}


def kvco_along(vctrls, frequencies):
    """Kvco (Hz/V) at each sweep point, from the local slope of ln f."""
    return np.array([f * ring.log_slope_at(vctrls, frequencies, v) for v, f in zip(vctrls, frequencies)])


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def bench(args):
    s = run.setup(args)
    start = child_cpu_seconds()
    target = run.RATIO * run.FREF
    try:
        band = ring.search_band(target, s.header, s.netlists, s.workdir / "search")
        table = ring.sweep(s.header, s.netlists, s.workdir / "band", bands=[band], vctrls=WINDOW_POINTS,
                           workers=3)
        frequencies = ring.band_curve(table, band, WINDOW_POINTS)
        vctrl, _, _ = ring.place_vctrl(WINDOW_POINTS, frequencies, target)
        up, down = pump_dc.pump_currents(s.header, s.netlists, s.workdir / "pump", WINDOW_POINTS)
    except (ring.RingError, pump_dc.PumpError) as error:
        raise run.BenchError(str(error)) from error

    params = header_params(pathlib.Path(s.header).read_text())
    netlist_text = "\n".join(pathlib.Path(path).read_text() for path in s.netlists)
    values = filter_values(netlist_text, params["rscale"], params["cscale"], params.get("cwire", 0.0))

    # In fractional mode the fixed DN offset pulse is matched by an UP pulse
    # of the same width, and only the UP width moves with the phase, so the
    # loop's pump gain is the UP current.
    kvco = kvco_along(WINDOW_POINTS, frequencies)
    bandwidths, peaking = window_loop(WINDOW_POINTS, kvco, up, values)
    extremes = window_extremes(WINDOW_POINTS, bandwidths, peaking)
    kvco_lock = math.exp(np.interp(vctrl, WINDOW_POINTS, np.log(frequencies))) * \
        ring.log_slope_at(WINDOW_POINTS, frequencies, vctrl)
    icp_lock = float(np.interp(vctrl, WINDOW_POINTS, up))
    bw_lock, peaking_lock = loop.closed_loop(icp_lock, values["r1"], values["c1"], values["c2"],
                                             kvco_lock, run.RATIO)
    fc, margin = loop.crossover(icp_lock, values["r1"], values["c1"], values["c2"], kvco_lock, run.RATIO)

    print(f"band = {band}")
    print(f"lock_vctrl_v = {vctrl:.4f}")
    print(f"kvco_ghz_per_v = {kvco_lock / 1e9:.4f}")
    print(f"icp_ua = {icp_lock * 1e6:.3f}")
    print(f"idn_ua = {float(np.interp(vctrl, WINDOW_POINTS, down)) * 1e6:.3f}")
    print(f"r1_kohm = {values['r1'] / 1e3:.4f}")
    print(f"c1_pf = {values['c1'] * 1e12:.4f}")
    print(f"c2_pf = {values['c2'] * 1e12:.4f}")
    print(f"fc_mhz = {fc / 1e6:.3f}")
    print(f"phase_margin_deg = {margin:.2f}")
    print(f"bw_mhz = {bw_lock / 1e6:.3f}")
    print(f"peaking_db = {peaking_lock:.3f}")
    print(f"bw_min_mhz = {extremes['bw_min'][0] / 1e6:.3f}")
    print(f"bw_max_mhz = {extremes['bw_max'][0] / 1e6:.3f}")
    print(f"peaking_max_db = {extremes['peaking_max'][0]:.3f}")
    print(f"cpu_s = {child_cpu_seconds() - start:.1f}")
    if args.plot:
        plot_response(values, icp_lock, kvco_lock, args.plot, s.corner)


def plot_response(values, icp, kvco, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = np.logspace(5, 9, 400)
    t = loop.open_loop(f, icp, values["r1"], values["c1"], values["c2"], kvco, run.RATIO)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.semilogx(f / 1e6, 20 * np.log10(np.abs(t / (1 + t))), linewidth=0.9)
    axes.axhline(-3, color="grey", linewidth=0.5)
    axes.set_ylim(-30, 6)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("closed loop (dB)")
    axes.set_title(f"Linear loop at the lock point, {corner}, from the schematic's ring and pump")
    figure.tight_layout()
    pathlib.Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
