#!/usr/bin/env python3
"""Ring oscillator phase noise from its impulse sensitivity function and the device noise of .noise."""
import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import sys
import typing

import numpy as np

import corners
import measure
import ring
import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
TARGET_HZ = 4.8125e9

# transients (steps a period, periods)
STEPS_PER_PERIOD = 100
SIZING_STEPS = 40
START_S = 0.2e-9
SIZING_PERIODS = 12
LEAD_PERIODS = 4
TAIL_PERIODS = 5
DRIFT_DEGREE = 6

# kicks (C, periods; sigma and span in time steps); stage 1 stands for all three stages
STAGE_NODES = ("p1", "n1", "foot1", "head1")
KICKED = ("p1", "foot1", "head1")
STAGES = 3
BIAS_NODES = ("vbn", "vbp", "tune_n", "tune_p")
HELD_INPUTS = ("p0", "n0", "ckp", "ckn")
OUTPUT_KICKS = 20
RAIL_KICKS = 10
OUTPUT_STRIDE = 6
RAIL_STRIDE = 7
STAGE_CHARGE = 0.2e-15
# p1's ISF peaks about 0.06 of a cycle before p1 - n1 rises (tt, schematic, kicks of this module)
PEAK_OFFSET = -0.06
BIAS_CURRENT = 100e-9
VCTRL_STEP = 0.01
STAGE_SETTLE = 1.25
STAGE_GAP = 2.25
KICK_SIGMA = 1.0
KICK_SPAN = 4.0
LINEAR_RANGE = (0.8, 1.25)
FIT_SHARE = 0.05
WORKERS = 3

# noise runs
BIAS_POINTS = 16
CAPACITANCE_HZ = 100e6
CAPACITANCE_EVERY = 4
NOISE_FREQUENCIES = (1e3, 1e4, 1e5, 1e6, 1e7)
BIAS_SWEEP = (1e3, 1e9, 10)
SUPPLY_NODES = ("vdd", "vss")


class RingNoiseError(RuntimeError):
    pass


class Kick(typing.NamedTuple):
    node: str
    phase: float
    charge: float
    settle: float
    gap: float


# formulas

def ssb_level(rate_psd, offsets_hz):
    """L(f) (linear, per Hz) from a phase-rate density (rad^2/s^2 per Hz, single-sided) at the offsets.

    The phase is the integral of the rate, so S_phi = S_rate / (2 pi f)^2,
    and L = S_phi / 2 for small angles.
    """
    offsets = np.asarray(offsets_hz, dtype=float)
    return np.asarray(rate_psd, dtype=float) / (2 * (2 * np.pi * offsets) ** 2)


def periodic_interp(phases, values, at):
    """Linear interpolation of samples at phases (cycles, any order) on the unit circle."""
    phases = np.mod(np.asarray(phases, dtype=float), 1.0)
    values = np.asarray(values, dtype=float)
    if len(phases) < 2 or len(phases) != len(values):
        raise RingNoiseError("an ISF needs two or more samples, each with a phase")
    if not np.all(np.isfinite(values)) or not np.all(np.isfinite(phases)):
        raise RingNoiseError("non-finite ISF sample")
    order = np.argsort(phases)
    x, y = phases[order], values[order]
    if np.any(np.diff(x) < 1e-9) or x[-1] - x[0] > 1 - 1e-9:
        raise RingNoiseError("two ISF samples at the same phase")
    return np.interp(np.mod(np.asarray(at, dtype=float), 1.0), x, y, period=1.0)


def isf_moments(phases, values, grid=4096):
    """rms and mean over one cycle of the periodic linear interpolation of ISF samples."""
    fine = (np.arange(grid) + 0.5) / grid
    curve = periodic_interp(phases, values, fine)
    return float(np.sqrt(np.mean(curve ** 2))), float(np.mean(curve))


def device_rates(sensitivity_drain, sensitivity_source, white, flicker):
    """Phase-rate densities of one device over the cycle.

    The arguments are arrays over the bias points: the sensitivities (rad/C)
    of the device's drain and source nodes, its white current density
    (A^2/Hz) and its flicker density at the reference frequency (A^2/Hz).
    Channel noise leaves one node and enters the other, so the device sees
    the difference of the two. White noise adds in power at every point.
    Flicker noise is slow, so only its cycle mean with the amplitude
    sqrt(flicker) reaches the phase.

    Returns (white rate density, flicker rate density at the reference
    frequency), both in rad^2/s^2 per Hz.
    """
    arrays = [np.asarray(a, dtype=float) for a in (sensitivity_drain, sensitivity_source, white, flicker)]
    if len({len(a) for a in arrays}) != 1 or len(arrays[0]) == 0:
        raise RingNoiseError("bias-point arrays of unequal length")
    for a in arrays:
        if not np.all(np.isfinite(a)):
            raise RingNoiseError("non-finite value at a bias point")
    if np.any(arrays[2] < 0) or np.any(arrays[3] < 0):
        raise RingNoiseError("negative noise density")
    gain = arrays[0] - arrays[1]
    return float(np.mean(gain ** 2 * arrays[2])), float(np.mean(gain * np.sqrt(arrays[3])) ** 2)


def integrated_jitter_s(offsets_hz, l_dbc, carrier_hz, band=(1e6, 100e6), points=2001):
    """rms jitter (s) from L(f) integrated over band: sigma_phi^2 = 2 * integral of L."""
    offsets = np.asarray(offsets_hz, dtype=float)
    levels = np.asarray(l_dbc, dtype=float)
    if len(offsets) < 2 or len(offsets) != len(levels) or np.any(np.diff(offsets) <= 0):
        raise RingNoiseError("L(f) needs two or more rising offsets")
    if not np.all(np.isfinite(levels)):
        raise RingNoiseError("non-finite L(f)")
    if band[0] < offsets[0] * (1 - 1e-9) or band[1] > offsets[-1] * (1 + 1e-9):
        raise RingNoiseError("integration band outside the offsets of L(f)")
    grid = np.geomspace(band[0], band[1], points)
    level = np.interp(np.log(grid), np.log(offsets), levels)
    density = 10 ** (level / 10) * grid
    variance = 2 * np.trapezoid(density, np.log(grid))
    return math.sqrt(variance) / (2 * math.pi * carrier_hz)


def flicker_corner_hz(offsets_hz, white_dbc_values, flicker_dbc_values):
    """Offset where the flicker part of L(f) falls to the white part, by log interpolation.

    Raises when the two parts do not cross inside the offsets.
    """
    offsets = np.asarray(offsets_hz, dtype=float)
    difference = np.asarray(flicker_dbc_values, dtype=float) - np.asarray(white_dbc_values, dtype=float)
    if len(offsets) != len(difference) or len(offsets) < 2 or not np.all(np.isfinite(difference)):
        raise RingNoiseError("flicker corner needs finite parts at two or more offsets")
    sign = np.sign(difference)
    where = np.nonzero(sign[:-1] * sign[1:] <= 0)[0]
    if len(where) == 0:
        raise RingNoiseError("flicker and white parts do not cross inside the offsets")
    k = where[0]
    if difference[k] == difference[k + 1]:
        return float(offsets[k])
    fraction = difference[k] / (difference[k] - difference[k + 1])
    return float(math.exp(math.log(offsets[k]) + fraction * (math.log(offsets[k + 1]) - math.log(offsets[k]))))


# phase steps from zero crossings

def crossings(time, value, hysteresis):
    """Rising and falling zero crossings of value, each linearly interpolated."""
    try:
        return ring.rising_crossings(time, value, hysteresis), ring.rising_crossings(time, -np.asarray(value), hysteresis)
    except ring.RingError as error:
        raise RingNoiseError(str(error)) from error


def phase_steps(series, kicks, period, degree=DRIFT_DEGREE, lead=0.0):
    """Time shift of the crossings (s) that each kick leaves behind.

    series is a list of crossing-time arrays (rising and falling edges of
    one signal), kicks a list of (time, settle) with settle the time after
    the kick in which crossings are still moving. Crossings from lead before
    a kick's centre, where its pulse begins, are left out too. Each series
    is fitted as a smooth drift plus a step at each kick, with the crossings
    inside the settle windows left out. The drift is a Legendre polynomial
    of the given degree in the crossing count, not in time, since the
    crossing times themselves are what is fitted. A step is positive when
    the crossings come later.

    Returns (steps, rms residual in s). Raises when a kick has no settled
    crossing before the next one or the record is too short.
    """
    if not kicks:
        raise RingNoiseError("no kicks to fit")
    times = [np.asarray(s, dtype=float) for s in series]
    if any(len(s) == 0 or not np.all(np.isfinite(s)) for s in times):
        raise RingNoiseError("empty or non-finite crossing record")
    for edges in times:
        spacing = np.diff(edges) / period
        if len(spacing) == 0 or np.any(spacing < 0.5) or np.any(spacing > 1.5):
            raise RingNoiseError("crossings missing, doubled or out of order")
    kick_times = np.array([k[0] for k in kicks])
    settles = np.array([k[1] for k in kicks])
    if np.any(settles <= 0):
        raise RingNoiseError("settle windows must be positive")
    if np.any(np.diff(kick_times) <= 0):
        raise RingNoiseError("kicks must come in time order")
    start = min(s[0] for s in times)
    stop = max(s[-1] for s in times)
    if kick_times[0] - start < 2 * period or stop - kick_times[-1] - settles[-1] < 2 * period:
        raise RingNoiseError("too few crossings before the first kick or after the last")

    rows, targets, counts = [], [], np.zeros(len(kicks), dtype=int)
    for index, edges in enumerate(times):
        moving = np.zeros(len(edges), dtype=bool)
        for t, settle in zip(kick_times, settles):
            moving |= (edges > t - lead) & (edges <= t + settle)
        kept = edges[~moving]
        count = np.arange(len(edges))[~moving]
        scaled = 2 * count / (len(edges) - 1) - 1
        drift = np.polynomial.legendre.legvander(scaled, degree)
        block = np.zeros((len(kept), len(times) * (degree + 1)))
        block[:, index * (degree + 1):(index + 1) * (degree + 1)] = drift
        steps = (kept[:, None] > kick_times[None, :]).astype(float)
        rows.append(np.hstack([block, steps]))
        targets.append(kept)
        following = np.append(kick_times[1:], np.inf)
        for k, (t, settle) in enumerate(zip(kick_times, settles)):
            counts[k] += np.count_nonzero((kept > t + settle) & (kept < following[k]))
    if np.any(counts == 0):
        raise RingNoiseError(f"kick {int(np.argmin(counts))} has no settled crossing before the next kick")
    matrix = np.vstack(rows)
    target = np.concatenate(targets)
    if matrix.shape[0] <= matrix.shape[1]:
        raise RingNoiseError("fewer crossings than unknowns")
    reference = target.mean()
    solution, _, rank, _ = np.linalg.lstsq(matrix, target - reference, rcond=None)
    if rank < matrix.shape[1]:
        raise RingNoiseError("crossing fit is singular")
    residual = target - reference - matrix @ solution
    return solution[-len(kicks):], float(np.sqrt(np.mean(residual ** 2)))


def kick_sensitivity(shifts, period, charges):
    """Phase sensitivity (rad/C) of each kick from the time shift of the crossings after it.

    A kick that makes the crossings come earlier has advanced the phase, so
    a positive charge with a negative shift gives a positive ISF.
    """
    shifts = np.asarray(shifts, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if shifts.shape != charges.shape or np.any(charges == 0) or not np.all(np.isfinite(shifts)):
        raise RingNoiseError("one finite shift and one non-zero charge a kick")
    return -2 * np.pi * shifts / period / charges


# kick plan

def kick_plan(output_phase):
    """Kicks in time order. Phases are in cycles from the rising crossing of ckp - ckn.

    Each node's kicks alternate in sign, and so do pairs of neighbours in
    time, so the kicks' mean effect on the phase does not build up into a
    slope that the drift fit would take for a change of frequency.
    output_phase is where p1 - n1 rises. The ISF of p1 peaks a little
    before it (PEAK_OFFSET), on a broad top, and the checks sit on that top
    and on the opposite one half a cycle later: the linearity pair (one
    size, then twice it with the same sign), n1 against p1 shifted by half
    a cycle, and p0 and ckp, each placed by its own phase, for the check
    that the stages are alike. The checks come first, while the phase that
    the sizing run predicts is still close: its period, at a coarser step,
    is a little off the kick run's, and at ss the difference added up to a
    third of a cycle by the last kick (ss, schematic, kicks of this module).
    The other kicks need no exact phase, since every kick's phase is
    measured afterwards.
    """
    peak = output_phase + PEAK_OFFSET
    plan = [("p1", peak, 1.0), ("p1", peak, 2.0), ("n1", peak + 0.5, 1.0)]
    plan += [(node, offset, 1.0) for node in ("p0", "ckp") for offset in (PEAK_OFFSET, PEAK_OFFSET + 0.5)]
    # The sweeps step their phase by about 0.3 of a cycle from kick to kick, so each kick
    # follows the one before it after STAGE_GAP plus that step. In steps of a twentieth
    # the kicks came 3.05 periods apart, and the transient ran 21% longer (ss, schematic).
    outputs = OUTPUT_KICKS - 1
    plan += [("p1", ((OUTPUT_STRIDE * k) % outputs + 0.5) / outputs, 1.0) for k in range(outputs)]
    rails = 2 * RAIL_KICKS
    for k in range(rails):
        slot = (RAIL_STRIDE * k) % rails
        plan.append(("foot1" if slot % 2 == 0 else "head1", (slot + 0.5) / rails, 1.0))
    kicks, count, first = [], {}, {}
    for node, phase, size in plan:
        first.setdefault(node, len(first) % 2)
        # the double kick keeps the sign of the single one before it, so the pair shows the
        # second-order term of the phase shift instead of twice it
        if size == 1.0:
            count[node] = count.get(node, 0) + 1
        sign = 1 if (count[node] + first[node]) % 2 == 1 else -1
        kicks.append(Kick(node, phase % 1.0, sign * size * STAGE_CHARGE, STAGE_SETTLE, STAGE_GAP))
    return kicks


def place_kicks(kicks, first_rise, period, start):
    """Kick times: each at its phase in the first period that leaves the previous kick's gap."""
    times = []
    last = None
    for kick in kicks:
        cycle = math.ceil((start - first_rise) / period - kick.phase)
        t = first_rise + (cycle + kick.phase) * period
        if last is not None:
            while t - last[0] < last[1].gap * period:
                t += period
        times.append(t)
        last = (t, kick)
    return np.array(times)


# decks

def node_name(node):
    return node if node in ("vbn", "vbp", "ckp", "ckn") else f"xring.{node}"


def bench_lines(header, netlists, band, vctrl, enable_edge):
    """The ring as on its bench: bias cell on transistors, first stages of clock buffer and divider, wires."""
    lines = [f".include {header}", *[f".include {netlist}" for netlist in netlists],
             "vsup vdd 0 {vdd}", "vload vddl 0 {vdd}", f"vctl vctrl 0 dc {vctrl:.6f} ac 1"]
    lines += [f"vb{k} b{k} 0 {'{vdd}' if bit else '0'}" for k, bit in enumerate(ring.bits(band))]
    if enable_edge:
        lines += [
            "ven ensrc 0 pulse(0 {vdd} 100p 50p 50p 1 2)",
            "ren ensrc enraw 2k",
            "cenraw enraw 0 2f",
            "Nde1 enm enraw 0 0 nmos_lvt l=20n nfin=2 nf=1",
            "Nde2 enm enraw vddl vddl pmos_lvt l=20n nfin=2 nf=1",
            "cenm enm 0 0.5f",
            "cen en 0 {cwire}",
            "Nde3 en enm 0 0 nmos_lvt l=20n nfin=4 nf=2",
            "Nde4 en enm vddl vddl pmos_lvt l=20n nfin=4 nf=2",
        ]
    else:
        lines.append("ven en 0 {vdd}")
    lines += [
        "vbias_en bias_en 0 {vdd}",
        "xbias vddl 0 bias_en 0 0 0 vbn_cp vbp_cp vbn vbp vmid bias",
        "cbn_cp vbn_cp 0 2f",
        "cbp_cp vbp_cp 0 2f",
        "cvmid vmid 0 2f",
        "cwbn vbn 0 {cwire}",
        "cwbp vbp 0 {cwire}",
        "xring vdd 0 vctrl b0 b1 b2 b3 en vbn vbp ckp ckn ring",
        "Nlp1 lp ckp 0 0 nmos_lvt l=20n nfin=2 nf=1",
        "Nlp2 lp ckp vddl vddl pmos_lvt l=20n nfin=2 nf=1",
        "Nln1 ln ckn 0 0 nmos_lvt l=20n nfin=2 nf=1",
        "Nln2 ln ckn vddl vddl pmos_lvt l=20n nfin=2 nf=1",
        "cwp ckp 0 {cwire}",
        "cwn ckn 0 {cwire}",
        "cwlp lp 0 {cwire}",
        "cwln ln 0 {cwire}",
    ]
    return lines


SAVED = ("p0", "n0", "p1", "n1", "foot1", "head1", "ckp", "ckn") + BIAS_NODES


def transient_deck(header, netlists, band, vctrl, step, stop, kicks=(), times=(), width=None, injection=None):
    """Free-running ring from its enable edge, with Gaussian charge kicks of sigma width at times
    and a DC current (node, amperes) into one node when injection is given."""
    lines = ["* ring phase noise, kick transient", *bench_lines(header, netlists, band, vctrl, True)]
    if injection:
        lines.append(f"iinject 0 {node_name(injection[0])} dc {injection[1]:.6e}")
    # Gaussian kicks from behavioural sources: PWL corners would be breakpoints, and the step cuts
    # around them move the time grid against the waveform, which shifted the phase by tens of fs
    # whatever the sign of the kick (tt, schematic, first trial with 2 ps PWL pulses).
    for index, (kick, t) in enumerate(zip(kicks, times)):
        peak = kick.charge / (width * math.sqrt(2 * math.pi))
        lines.append(f"bk{index} 0 {node_name(kick.node)} i = {peak:.6e} * exp(-0.5 * ((time - {t:.6e}) / {width:.4e})^2)")
    saved = " ".join(f"v({node_name(node)})" for node in SAVED)
    lines += [
        ".options method=trap",
        f".save {saved}",
        ".control",
        f"tran {step:.5e} {stop:.6e} 0 {step:.5e}",
        "rusage all",
        "write kick.raw",
        "echo RING_NOISE_TRAN_DONE",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def noise_deck(header, netlists, band, vctrl, points, weights):
    """Ring opened at each bias point: every ring output, stage 1's rails and the bias nodes held.

    Stage 1's node currents go to one output with distinct weights, so each
    device's own density is its contribution over the square of the weight
    difference across it. AC runs at every CAPACITANCE_EVERY-th point give
    the capacitance of each kicked node with its neighbours held, as a short
    kick sees it. Every operating point here needs gmin stepping, which is
    most of the deck's CPU, so the AC runs are kept few.
    """
    lines = ["* ring phase noise, device noise at bias points", *bench_lines(header, netlists, band, vctrl, False)]
    held = HELD_INPUTS + STAGE_NODES + BIAS_NODES
    lines += [f"vh_{node} {node_name(node)} 0 dc {points[0][node]:.6f}" for node in held]
    lines += [f"hs_{node} s_{node} 0 vh_{node} 1" for node in STAGE_NODES]
    lines.append("bstage stage 0 v = " + " + ".join(f"{weights[n]:.6g}*v(s_{n})" for n in STAGE_NODES))
    # destroy all keeps every spectrum in plot noise1, which is written before the next run
    lines.append(".control")
    for index, point in enumerate(points):
        lines += [f"alter vh_{node} dc = {point[node]:.6f}" for node in held]
        lines += ["alter vctl acmag = 1",
                  f"noise v(stage) vctl dec 1 {NOISE_FREQUENCIES[0]:.4g} {NOISE_FREQUENCIES[-1]:.4g} 1",
                  "setplot noise1", f"write point{index}.raw", "destroy all", "alter vctl acmag = 0"]
        for node in KICKED if index % CAPACITANCE_EVERY == 0 else ():
            lines += [f"alter vh_{node} acmag = 1", f"ac lin 1 {CAPACITANCE_HZ:.4g} {CAPACITANCE_HZ:.4g}",
                      f"print imag(i(vh_{node})) > cap_{node}_{index}.txt", f"alter vh_{node} acmag = 0",
                      "destroy all"]
        lines.append(f"echo RING_NOISE_POINT {index}")
    lines += ["echo RING_NOISE_DONE", "quit", ".endc", ".end"]
    return default_solver("\n".join(lines) + "\n")


def bias_noise_deck(header, netlists, band, vctrl, point, gains, sweep):
    """Ring opened at one bias point, bias nodes free. The output is the ring's phase rate from
    the bias nodes' voltage noise, with gains in rad/s per V."""
    lines = ["* ring phase noise, bias noise", *bench_lines(header, netlists, band, vctrl, False)]
    lines += [f"vh_{node} {node_name(node)} 0 dc {point[node]:.6f}" for node in HELD_INPUTS + STAGE_NODES]
    lines.append("bbias bias 0 v = " + " + ".join(f"({gains[n]:.9e})*v({node_name(n)})" for n in BIAS_NODES))
    levels = " ".join(f"v({node_name(n)})" for n in BIAS_NODES)
    lines += [".control", f"noise v(bias) vctl dec {sweep[2]} {sweep[0]:.4g} {sweep[1]:.4g} 1",
              "setplot noise1", "write bias.raw", "destroy all",
              "op", f"print {levels} > levels0.txt", f"alter vctl dc = {vctrl + VCTRL_STEP:.6f}", "op",
              f"print {levels} > levels1.txt",
              "echo RING_NOISE_DONE", "quit", ".endc", ".end"]
    return default_solver("\n".join(lines) + "\n")


def printed(path, name):
    """The value that an ngspice print wrote for name into a file of its own."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RingNoiseError(f"{path}: missing")
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", path.read_text(), re.M)
    if len(found) != 1:
        raise RingNoiseError(f"{path}: {len(found)} values of {name}, expected 1")
    try:
        value = float(found[0])
    except ValueError as error:
        raise RingNoiseError(f"{path}: garbled value of {name}") from error
    if not math.isfinite(value):
        raise RingNoiseError(f"{path}: {name} is not finite")
    return value


def tuning_slopes(folder, nodes=BIAS_NODES):
    """dV/dvctrl of each bias node from the two operating points that the bias noise deck prints."""
    return {node: (printed(pathlib.Path(folder) / "levels1.txt", vector(node))
                   - printed(pathlib.Path(folder) / "levels0.txt", vector(node))) / VCTRL_STEP for node in nodes}


def default_solver(text):
    if re.search(r"\bklu\b", text, re.I):
        raise RingNoiseError("a noise deck must use the default solver")
    return text


def stage_devices(netlists, nodes=STAGE_NODES, rails=SUPPLY_NODES):
    """{instance: (drain, source)} for the transistors of the ring cell that touch the given nodes.

    Raises when such a transistor has its other end on a node that is
    neither held nor a rail, since its noise would then split.
    """
    text = None
    for netlist in netlists:
        path = pathlib.Path(netlist)
        if not path.is_file():
            raise RingNoiseError(f"{path}: no netlist file")
        found = re.search(r"^\s*\.subckt\s+ring\b(.*?)^\s*\.ends", path.read_text(), re.M | re.I | re.S)
        if found:
            text = found.group(1)
    if text is None:
        raise RingNoiseError("netlists define no ring cell")
    devices = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "Nn" or len(fields) < 5:
            continue
        name, drain, _, source = fields[0].lower(), fields[1].lower(), fields[2], fields[3].lower()
        if drain in nodes or source in nodes:
            for end in (drain, source):
                if end not in nodes and end not in rails:
                    raise RingNoiseError(f"{name} joins {end}, which is neither held nor a rail")
            devices[name] = (drain, source)
    missing = [node for node in nodes if not any(node in ends for ends in devices.values())]
    if missing:
        raise RingNoiseError("no transistor on node " + ", ".join(missing))
    return devices


# measurements

def read(path, names):
    """Arrays named in names from a raw file; a missing one raises."""
    try:
        data = measure.read_raw(path)
    except measure.MeasureError as error:
        raise RingNoiseError(str(error)) from error
    missing = [name for name in names if name not in data]
    if missing:
        raise RingNoiseError(f"{path}: no vector {missing[0]}")
    for name in names:
        if not np.all(np.isfinite(data[name])):
            raise RingNoiseError(f"{path}: non-finite values in {name}")
    return data


def vector(node):
    return f"v({node_name(node)})"


def differential_phase(time, positive, negative, reference, period, hysteresis):
    """Phase (cycles, 0 to 1) of the first rising crossing of positive - negative after reference - period."""
    rising, _ = crossings(time, positive - negative, hysteresis)
    after = rising[rising > reference - period]
    if len(after) == 0:
        raise RingNoiseError("no crossing after the reference edge")
    return float(((after[0] - reference) / period) % 1.0)


def sizing(data, vdd):
    """Period, last whole rising edge of ckp - ckn, node phases, the bias points, the swing of each
    node and the bias nodes' mean levels over the last three periods, from a kick-free run."""
    time = data["time"]
    output = data[vector("ckp")] - data[vector("ckn")]
    if np.ptp(output[len(output) // 2:]) < vdd:
        raise RingNoiseError("the ring does not oscillate with full swing")
    rising, _ = crossings(time, output, 0.25 * vdd)
    if len(rising) < 8:
        raise RingNoiseError(f"only {len(rising)} rising edges in the sizing run")
    periods = np.diff(rising[-4:])
    period = float(np.mean(periods))
    if np.ptp(periods) > 0.01 * period:
        raise RingNoiseError("period not settled at the end of the sizing run")
    inside = (time >= rising[-4]) & (time <= rising[-1])
    levels = {node: float(np.trapezoid(data[vector(node)][inside], time[inside]) / (time[inside][-1] - time[inside][0]))
              for node in BIAS_NODES}
    reference = rising[-2]
    phases = {node: differential_phase(time, data[vector(node)], data[vector(other)], reference, period, 0.25 * vdd)
              for node, other in (("p0", "n0"), ("p1", "n1"))}
    phases["ckp"] = 0.0
    fine = reference + np.arange(BIAS_POINTS) / BIAS_POINTS * period
    points = [{node: float(np.interp(t, time, data[vector(node)])) for node in SAVED} for t in fine]
    window = (time >= reference) & (time <= reference + period)
    swing = {node: float(np.ptp(data[vector(node)][window])) for node in SAVED}
    return period, reference, phases, points, swing, levels


def node_capacitance(folder, nodes=KICKED, points=BIAS_POINTS, every=CAPACITANCE_EVERY):
    """Mean capacitance (F) of each node from the AC currents that the noise deck prints."""
    result = {}
    for node in nodes:
        currents = np.array([printed(pathlib.Path(folder) / f"cap_{node}_{index}.txt", f"imag(i(vh_{node}))")
                             for index in range(0, points, every)])
        values = -currents / (2 * math.pi * CAPACITANCE_HZ)
        if np.any(values <= 0):
            raise RingNoiseError(f"{node}: capacitance not positive at every bias point")
        result[node] = float(np.mean(values))
    return result


def device_noise(path, devices, weights, frequencies=NOISE_FREQUENCIES):
    """{device: (white A^2/Hz, flicker A^2/Hz at the first frequency, flicker slope)} from one point's noise run."""
    names = ["frequency"]
    for name in devices:
        names += [f"onoise_n.xring.{name}", f"onoise_n.xring.{name}_1overf"]
    data = read(path, names)
    if len(data["frequency"]) != len(frequencies) or not np.allclose(data["frequency"], frequencies, rtol=1e-6):
        raise RingNoiseError(f"{path}: unexpected noise frequencies")
    result = {}
    for name, (drain, source) in devices.items():
        gain = weights.get(drain, 0.0) - weights.get(source, 0.0)
        if gain == 0:
            raise RingNoiseError(f"{name}: both ends carry the same weight")
        total = data[f"onoise_n.xring.{name}"] ** 2 / gain ** 2
        flicker = data[f"onoise_n.xring.{name}_1overf"] ** 2 / gain ** 2
        white = total[-1] - flicker[-1]
        if white < 0:
            raise RingNoiseError(f"{name}: flicker above the total")
        if flicker[0] > 0 and flicker[-1] > 0:
            slope = math.log(flicker[0] / flicker[-1]) / math.log(frequencies[-1] / frequencies[0])
        else:
            slope = 1.0
        result[name] = (float(white), float(flicker[0]), float(slope))
    return result


def bias_noise(path):
    """Frequency, total and flicker phase-rate density of the bias nodes from the bias noise run."""
    try:
        data = measure.read_raw(path)
    except measure.MeasureError as error:
        raise RingNoiseError(str(error)) from error
    if "frequency" not in data or "onoise_spectrum" not in data:
        raise RingNoiseError(f"{path}: no noise spectrum")
    total = data["onoise_spectrum"] ** 2
    flicker = sum(data[name] ** 2 for name in data if name.startswith("onoise_") and name.endswith("_1overf"))
    if not np.all(np.isfinite(total)) or np.any(flicker > total * (1 + 1e-9)):
        raise RingNoiseError(f"{path}: garbled noise spectrum")
    return data["frequency"], total, np.minimum(flicker, total)


def bias_gains(base, shifted, nodes=BIAS_NODES):
    """Phase-rate gain of each bias node (rad/s per V) from runs with a small DC current into each.

    base is (period, {node: mean level}) of the plain run and shifted maps each
    node to the same for the run that drives a current into it. A current into
    one node can move the others too, so the gains solve
    2 pi (1/T_run - 1/T_base) = sum over nodes of gain x level change, one
    equation a run.
    """
    if set(shifted) != set(nodes):
        raise RingNoiseError("need one shifted run for every bias node")
    changes = np.array([[shifted[run][1][node] - base[1][node] for node in nodes] for run in nodes])
    rates = np.array([2 * math.pi * (1 / shifted[run][0] - 1 / base[0]) for run in nodes])
    if not np.all(np.isfinite(changes)) or not np.all(np.isfinite(rates)):
        raise RingNoiseError("non-finite level or period in the bias runs")
    if np.linalg.cond(changes) > 1e6:
        raise RingNoiseError("bias runs do not separate the nodes")
    return dict(zip(nodes, (float(g) for g in np.linalg.solve(changes, rates))))


# the analysis


def vdd_of(header):
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", pathlib.Path(header).read_text(), re.M)
    if not match:
        raise RingNoiseError(f"{header}: no .param vdd")
    return float(match.group(1))


def phase_noise(header, netlists, band, vctrl, workdir, offsets_hz, workers=WORKERS):
    """Single-sideband phase noise L(f) (dBc/Hz) of the free-running ring at band and vctrl.

    These are estimates from simulated device noise: ngspice has no
    periodic noise analysis, so the ISF comes from charge kicks in one
    transient and the sources from .noise at bias points of the cycle.
    vctrl is held by a noiseless DC source, and at most workers ngspice
    runs go side by side. Stage 1 stands for all three stages. The bias
    cell and the ring's tuning mirror reach every stage together, so they
    enter as one slow modulation through the gains of the bias nodes,
    measured with small DC currents.

    Returns a dict: l_dbc_hz, its parts l_white_dbc_hz, l_flicker_dbc_hz and
    (included in both) l_bias_dbc_hz, one value an offset; f_hz; nodes,
    with q_max, gamma_rms and gamma_dc of the kicked nodes and the gain of
    each bias node; flicker_corner_hz; the checks linearity_ratio,
    symmetry_ratio, stage_ratio_p0, stage_ratio_ckp and
    kvco_from_gains_hz_per_v (the tuning gain that the bias-node gains
    predict, to hold against the ring bench); steps and cpu_s.
    Raises RingNoiseError when a run or a measurement fails.
    """
    offsets = np.asarray(offsets_hz, dtype=float)
    if offsets.ndim != 1 or len(offsets) == 0 or not np.all(np.isfinite(offsets)) or np.any(offsets <= 0):
        raise RingNoiseError("offsets must be positive and finite")
    header = pathlib.Path(header).resolve()
    netlists = [pathlib.Path(n).resolve() for n in netlists]
    try:
        ring.require_cells(netlists)
    except ring.RingError as error:
        raise RingNoiseError(str(error)) from error
    devices = stage_devices(netlists)
    workdir = pathlib.Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    vdd = vdd_of(header)
    cpu_start = spice.children_cpu()

    names = ["time"] + [vector(n) for n in SAVED]
    logs = []

    def transient(tag, text):
        logs.append(spice.run(workdir / tag, tag, text, end="RING_NOISE_TRAN_DONE", error=RingNoiseError))
        return read(workdir / tag / "kick.raw", names)

    # sizing run, and the same run with a small DC current into each bias node
    guess = ring.expected_hz(band)
    step = 1 / (SIZING_STEPS * 1.5 * guess)
    stop = START_S + SIZING_PERIODS / guess
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        sizing_job = pool.submit(transient, "sizing", transient_deck(header, netlists, band, vctrl, step, stop))
        bias_jobs = {node: pool.submit(transient, f"dc_{node}", transient_deck(header, netlists, band, vctrl, step, stop,
                                                                                 injection=(node, BIAS_CURRENT)))
                     for node in BIAS_NODES}
        data = sizing_job.result()
        period, reference, phases, points, swing, levels = sizing(data, vdd)
        weights = {node: 2.0 ** k for k, node in enumerate(STAGE_NODES)}
        stage_job = pool.submit(spice.run, workdir / "noise", "noise", noise_deck(header, netlists, band, vctrl, points,
                                                                               weights), "RING_NOISE_DONE", RingNoiseError)

        # kick transient
        kicks = kick_plan(phases["p1"])
        kicks = [k._replace(phase=(k.phase + phases[k.node]) % 1.0) if k.node in ("p0", "ckp") else k for k in kicks]
        times = place_kicks(kicks, reference, period, stop + LEAD_PERIODS * period)
        stop = float(f"{times[-1] + (kicks[-1].settle + TAIL_PERIODS) * period:.6e}")
        step = period / STEPS_PER_PERIOD
        kick_job = pool.submit(transient, "kicks", transient_deck(header, netlists, band, vctrl, step, stop, kicks,
                                                                  times, KICK_SIGMA * step))

        # bias gains, then the bias noise
        shifted = {}
        for node, job in bias_jobs.items():
            result = sizing(job.result(), vdd)
            shifted[node] = (result[0], result[5])
        gains = bias_gains((period, levels), shifted)
        bias_job = pool.submit(spice.run, workdir / "bias_noise", "bias_noise",
                               bias_noise_deck(header, netlists, band, vctrl, points[0], gains,
                                               (min(BIAS_SWEEP[0], offsets.min()), max(BIAS_SWEEP[1], offsets.max()),
                                                BIAS_SWEEP[2])), "RING_NOISE_DONE", RingNoiseError)
        data = kick_job.result()
        stage_job.result()
        capacitance = node_capacitance(workdir / "noise")
        bias_job.result()
        slopes = tuning_slopes(workdir / "bias_noise")
    steps = sum(spice.statistics(log, RingNoiseError)[0] for log in logs)
    time = data["time"]
    if time[-1] < stop * (1 - 1e-9):
        raise RingNoiseError(f"kick transient ended at {time[-1]:.4g} s, expected {stop:.4g} s")
    rising, falling = crossings(time, data[vector("ckp")] - data[vector("ckn")], 0.25 * vdd)
    late = rising[rising > times[-1] + kicks[-1].settle * period]
    if len(late) < 3:
        raise RingNoiseError("too few crossings after the last kick")
    period = float(np.mean(np.diff(late)))
    fit_start = times[0] - LEAD_PERIODS * period
    fitted = [edges[edges > fit_start] for edges in (rising, falling)]
    lead = KICK_SPAN * KICK_SIGMA * step
    shifts, residual = phase_steps(fitted, [(t, k.settle * period) for t, k in zip(times, kicks)], period, lead=lead)

    # sensitivity (rad/C) and phase of each kick
    sensitivity = kick_sensitivity(shifts, period, [k.charge for k in kicks])
    actual = []
    for t in times:
        before = rising[rising < t - lead]
        if len(before) == 0:
            raise RingNoiseError("kick before the first crossing")
        actual.append(((t - before[-1]) / period) % 1.0)
    kicks = [k._replace(phase=phase) for k, phase in zip(kicks, actual)]

    def samples(node, size=1.0):
        return [(k.phase, s) for k, s in zip(kicks, sensitivity) if k.node == node and abs(k.charge) == size * STAGE_CHARGE]

    isf = {node: samples(node) for node in KICKED}
    isf["n1"] = [((phase + 0.5) % 1.0, s) for phase, s in isf["p1"]]

    def curve(node, at):
        pairs = isf[node]
        return periodic_interp([phase for phase, _ in pairs], [value for _, value in pairs], at)

    pair = [index for index, k in enumerate(kicks) if k.node == "p1" and abs(k.charge) == 2 * STAGE_CHARGE][0]
    linearity = float(sensitivity[pair] / sensitivity[pair - 1])
    if not LINEAR_RANGE[0] <= linearity <= LINEAR_RANGE[1]:
        raise RingNoiseError(f"twice the charge moved the phase by {linearity:.2f} times as much per coulomb")
    typical = float(np.median(np.abs(shifts[[k.node == "p1" for k in kicks]])))
    if residual > FIT_SHARE * typical:
        raise RingNoiseError(f"crossing fit residual {residual:.3g} s against a typical p1 shift of {typical:.3g} s")
    checks = {
        "linearity_ratio": linearity,
        "symmetry_ratio": float(samples("n1")[0][1] / curve("n1", samples("n1")[0][0])),
    }
    for node in ("p0", "ckp"):
        ratios = [s / curve("p1", phase - phases[node] + phases["p1"]) for phase, s in samples(node)]
        checks[f"stage_ratio_{node}"] = [float(r) for r in ratios]

    # device noise at the bias points
    folder = workdir / "noise"
    per_point = [device_noise(folder / f"point{k}.raw", devices, weights) for k in range(BIAS_POINTS)]
    at = np.arange(BIAS_POINTS) / BIAS_POINTS
    node_curve = {node: curve(node, at) for node in STAGE_NODES}
    white_rate, flicker_terms = 0.0, []
    for name, (drain, source) in devices.items():
        drain_s = node_curve.get(drain, np.zeros(BIAS_POINTS))
        source_s = node_curve.get(source, np.zeros(BIAS_POINTS))
        white = [p[name][0] for p in per_point]
        flicker = [p[name][1] for p in per_point]
        w, f = device_rates(drain_s, source_s, white, flicker)
        slope = float(np.median([p[name][2] for p in per_point]))
        white_rate += STAGES * w
        flicker_terms.append((STAGES * f, slope))

    frequency, bias_total, bias_flicker = bias_noise(workdir / "bias_noise" / "bias.raw")

    def bias_part(density, at_hz):
        return np.exp(np.interp(np.log(at_hz), np.log(frequency), np.log(np.maximum(density, 1e-300))))

    def parts(at_hz):
        at_hz = np.asarray(at_hz, dtype=float)
        reference_hz = NOISE_FREQUENCIES[0]
        flicker = sum(term * (reference_hz / at_hz) ** slope for term, slope in flicker_terms)
        bias_white = bias_part(bias_total - bias_flicker, at_hz)
        bias_flick = bias_part(bias_flicker, at_hz)
        return (ssb_level(white_rate + bias_white, at_hz), ssb_level(flicker + bias_flick, at_hz),
                ssb_level(bias_white + bias_flick, at_hz))

    white_l, flicker_l, bias_l = parts(offsets)
    grid = np.geomspace(1e3, 1e9, 601)
    grid_white, grid_flicker, _ = parts(grid)

    nodes = {}
    for node in KICKED:
        s_rms, s_dc = isf_moments([phase for phase, _ in isf[node]], [value for _, value in isf[node]])
        q_max = capacitance[node] * swing[node]
        nodes[node] = {"kicks": len(isf[node]), "c_f": capacitance[node], "swing_v": swing[node], "q_max_c": q_max,
                       "gamma_rms": s_rms * q_max, "gamma_dc": s_dc * q_max}
    for node in BIAS_NODES:
        nodes[node] = {"gain_hz_per_v": gains[node] / (2 * math.pi), "level_v": levels[node]}

    return {
        "offsets_hz": offsets,
        "l_dbc_hz": 10 * np.log10(white_l + flicker_l),
        "l_white_dbc_hz": 10 * np.log10(white_l),
        "l_flicker_dbc_hz": 10 * np.log10(flicker_l),
        "l_bias_dbc_hz": 10 * np.log10(bias_l),
        "f_hz": 1 / period,
        "period_s": period,
        "nodes": nodes,
        "kvco_from_gains_hz_per_v": sum(gains[n] * slopes[n] for n in BIAS_NODES) / (2 * math.pi),
        "flicker_corner_hz": flicker_corner_hz(grid, 10 * np.log10(grid_white), 10 * np.log10(grid_flicker)),
        "fit_residual_s": residual,
        "kicks": len(kicks),
        **checks,
        "steps": int(steps),
        "cpu_s": spice.children_cpu() - cpu_start,
    }


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--cwire", type=float)
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    parser.add_argument("--netlist", action="append")
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "/tmp/ring_noise_run"))
    parser.add_argument("--target", type=float, default=TARGET_HZ)
    args = parser.parse_args(argv)

    workdir = pathlib.Path(args.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / f"{args.corner}.spice"
    header.write_text(corners.header(args.corner, args.pdk_root, args.cwire))
    netlists = args.netlist or [str(ROOT / "build" / "netlist" / f"{cell}.spice") for cell in ("ring", "bias")]
    offsets = np.geomspace(1e4, 1e8, 41)
    try:
        point = ring.find_operating_point(args.target, header, netlists, workdir / "lock")
        result = phase_noise(header, netlists, point["band"], point["vctrl"], workdir / "noise", offsets)
        jitter = integrated_jitter_s(offsets, result["l_dbc_hz"], result["f_hz"])
    except (RingNoiseError, ring.RingError) as error:
        sys.exit(f"ring phase noise: {error}")

    def at(key, offset):
        return float(np.interp(math.log(offset), np.log(offsets), result[key]))

    print(f"# free-running ring at {args.corner}, schematic, vctrl held by a DC source. Every figure below is an")
    print("# estimate from simulated device noise: ISF from charge kicks in a transient, sources from .noise")
    print(f"band = {point['band']}")
    print(f"vctrl_v = {point['vctrl']:.4f}")
    print(f"f_ghz = {result['f_hz'] / 1e9:.4f}")
    for offset, name in ((1e5, "100k"), (1e6, "1m"), (1e7, "10m")):
        print(f"l_{name}_dbc_hz = {at('l_dbc_hz', offset):.2f}")
    print(f"l_1m_bias_dbc_hz = {at('l_bias_dbc_hz', 1e6):.2f}")
    print(f"flicker_corner_khz = {result['flicker_corner_hz'] / 1e3:.1f}")
    for node in KICKED:
        print(f"gamma_rms_{node} = {result['nodes'][node]['gamma_rms']:.4f}")
        print(f"gamma_dc_{node} = {result['nodes'][node]['gamma_dc']:.4f}")
    print(f"jitter_free_1m_100m_ps = {jitter * 1e12:.3f}")
    print(f"kvco_bench_ghz_per_v = {point['kvco_hz_per_v'] / 1e9:.3f}")
    print(f"kvco_from_gains_ghz_per_v = {result['kvco_from_gains_hz_per_v'] / 1e9:.3f}")
    print(f"linearity_ratio = {result['linearity_ratio']:.3f}")
    print(f"symmetry_ratio = {result['symmetry_ratio']:.3f}")
    print(f"cpu_s = {result['cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
