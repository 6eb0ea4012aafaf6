#!/usr/bin/env python3
"""Ring oscillator bench: frequency over bands and vctrl from short ngspice transients."""
import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import sys
import typing

import numpy as np

import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
BANDS = 16
WINDOW = (0.2, 0.5)
RANGE_HZ = (2.5e9, 5.0e9)
TOP_HZ = 6.9e9
BANK_STEP = 0.215
MAX_STEP_S = 4e-12
REFINE_V = 0.015
TARGET_HZ = 4.8125e9
BENCH_VCTRLS = (0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5)
WORKERS = 3

# bench runs
START_S = 0.2e-9
STEPS_PER_PERIOD = 32
BENCH_MAX_STEP_S = 8e-12
SIZING_MAX_STEP_S = 8e-12
SETTLE_S = 0.8e-9
WARM_UP_S = 1.6e-9
RESETTLE_S = 0.6e-9
LONGEST_RUN_S = 12e-9
RESETTLE_STEP_V = 0.05
SLOW_BELOW_V = 0.25
MEASURED_PERIODS = 4
FINE_PERIODS = 2
FINE_STEPS = 48
SETTLE_TOLERANCE = 0.003
GUESS_MARGIN = 0.95
SEARCH_MARGIN = 0.85
RAMP_S = 20e-12
TRAP_ERROR = 3.2
STALL_STEP = 0.7
STALL = re.compile(r"^.*(Timestep too small|simulation\(s\) aborted).*$", re.M)


class RingError(RuntimeError):
    pass


class Segment(typing.NamedTuple):
    """One vctrl point of a band run: vctrl steps there at start (s) and holds until stop."""
    vctrl: float
    start: float
    stop: float
    skip: int
    periods: int = MEASURED_PERIODS
    settle: float = SETTLE_TOLERANCE


class BandRun(typing.NamedTuple):
    """One transient of one band through its segments, with its step bound (s)."""
    band: int
    step: float
    segments: tuple

    @property
    def stop(self):
        return self.segments[-1].stop


class Plan(typing.NamedTuple):
    """One transient: step bound and stop time (s), rising edges skipped, whole
    periods measured (None takes all up to the stop) and the settling check."""
    step: float
    stop: float
    skip: int = 3
    periods: int | None = None
    settle: float | None = None


# waveform measurement

def read_wrdata(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RingError(f"{path}: no waveform file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise RingError(f"{path}: waveform file is empty or truncated")
    names = lines[0].split()
    if len(names) != columns:
        raise RingError(f"{path}: {len(names)} columns named, expected {columns}")
    try:
        table = np.array([[float(item) for item in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise RingError(f"{path}: garbled waveform data") from error
    if table.ndim != 2 or table.shape[1] != columns:
        raise RingError(f"{path}: rows of unequal length")
    return table


def rising_crossings(time, value, hysteresis):
    """Times where value rises through zero, linearly interpolated.

    An edge is armed only after the value has been below -hysteresis, so a slow
    or noisy crossing is counted once.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) != len(value) or len(time) < 2:
        raise RingError("waveform too short or columns of unequal length")
    edges = []
    armed = False
    for index in range(1, len(value)):
        if value[index - 1] < -hysteresis:
            armed = True
        if armed and value[index - 1] < 0.0 <= value[index]:
            fraction = -value[index - 1] / (value[index] - value[index - 1])
            edges.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
            armed = False
    return np.array(edges)


def oscillation(time, ckp, ckn, swing_min, skip=3, periods=None, settle=None, edges_min=4):
    """Frequency, rising edges and duty of ckp - ckn after skipping start-up edges.

    With periods the frequency is taken over exactly that many whole periods
    after the skipped edges, else over all of them. With settle the last
    skipped period must match the measured ones within that share, which
    shows the start-up is over before the window opens.
    Raises when the ring does not oscillate with full swing, has too few
    edges or is still starting up.
    """
    difference = np.asarray(ckp, dtype=float) - np.asarray(ckn, dtype=float)
    if np.ptp(difference) < 2 * swing_min:
        raise RingError(f"differential swing {np.ptp(difference):.3g} V below {2 * swing_min:.3g} V")
    every = rising_crossings(time, difference, swing_min / 2)
    falling = rising_crossings(time, -difference, swing_min / 2)
    rising = every[skip:]
    if periods:
        if len(rising) < periods + 1:
            raise RingError(f"only {len(rising)} rising edges after start-up, {periods + 1} needed")
        rising = rising[:periods + 1]
    elif len(rising) < edges_min + 1:
        raise RingError(f"only {len(rising)} rising edges after start-up")
    lengths = np.diff(rising)
    frequency = (len(rising) - 1) / (rising[-1] - rising[0])
    if np.ptp(lengths) > 0.05 * np.mean(lengths):
        raise RingError(f"period not settled, spread {np.ptp(lengths) / np.mean(lengths):.1%}")
    if settle is not None:
        if skip < 1:
            raise RingError("the settling check needs a skipped edge")
        before = (every[skip] - every[skip - 1]) * frequency - 1
        if abs(before) > settle:
            raise RingError(f"start-up not over, the period before the window is {before:+.2%} off")
    highs = []
    for start, stop in zip(rising[:-1], rising[1:]):
        after = falling[(falling > start) & (falling < stop)]
        if len(after) != 1:
            raise RingError("edges out of order")
        highs.append(after[0] - start)
    duty = float(np.mean(highs) * frequency)
    return frequency, rising, duty


def average_power(time, current, vdd, edges):
    """Supply power over the whole cycles between the first and last edge."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = (time >= edges[0]) & (time <= edges[-1])
    if inside.sum() < 10:
        raise RingError("too few samples for the power average")
    charge = np.trapezoid(current[inside], time[inside])
    return abs(charge / (time[inside][-1] - time[inside][0])) * vdd


def measure_point(path, plan):
    """Frequency (Hz), ring power (W) and duty from one wrdata file of ckp, ckn, i(vsup), vdd."""
    time, ckp, ckn, current, vdd = read_wrdata(path, 5).T
    if time[-1] < plan.stop * 0.999:
        raise RingError(f"{path}: transient ended at {time[-1]:.4g} s, expected {plan.stop:.4g} s")
    supply = float(np.median(vdd))
    frequency, edges, duty = oscillation(time, ckp, ckn, 0.5 * supply, plan.skip, plan.periods, plan.settle)
    return frequency, average_power(time, current, supply, edges), duty


def trap_corrected(frequency, step):
    """Frequency with the trap rule's lag taken out.

    Under trap integration the ring runs slow by about TRAP_ERROR/n^2 at n
    steps a period. Runs of bands 8, 13, 14 and 15 at tt and ff with 32 to
    90 steps a period gave 2.7 to 3.6 against the sine's (2 pi)^2/12.
    """
    lag = TRAP_ERROR * (frequency * step) ** 2
    if not 0 <= lag < 0.05:
        raise RingError(f"{1 / (frequency * step):.3g} steps a period is too coarse")
    return frequency / (1 - lag)


def measure_band_run(path, run):
    """{(band, vctrl): (hz, watts, duty)} of every segment in one wrdata file of a band run."""
    time, ckp, ckn, current, vdd = read_wrdata(path, 5).T
    if time[-1] < run.stop * 0.999:
        raise RingError(f"{path}: transient ended at {time[-1]:.4g} s, expected {run.stop:.4g} s")
    supply = float(np.median(vdd))
    results = {}
    for segment in run.segments:
        inside = (time >= segment.start) & (time <= segment.stop)
        try:
            frequency, edges, duty = oscillation(time[inside], ckp[inside], ckn[inside], 0.5 * supply,
                                                 segment.skip, segment.periods, segment.settle)
        except RingError as error:
            raise RingError(f"vctrl {segment.vctrl}: {error}") from error
        watts = average_power(time, current, supply, edges)
        results[(run.band, segment.vctrl)] = (trap_corrected(frequency, run.step), watts, duty)
    return results


# band tables

def band_edges(table, window=WINDOW):
    """Each band's (low, high) frequency at the window's ends from {(band, vctrl): hz}."""
    bands = sorted({band for band, _ in table})
    return {band: (table[(band, window[0])], table[(band, window[1])]) for band in bands}


def least_overlap(edges, frange=RANGE_HZ):
    """Least overlap of adjacent bands within frange, in percent of the wider span.

    edges maps band to (f at 0.2 V, f at 0.5 V). Bands may run up or down in
    frequency. A pair counts when its overlap (or gap) reaches into frange,
    and a gap is negative.
    """
    ordered = sorted(edges.values(), key=lambda pair: min(pair))
    if len(ordered) < 2:
        raise RingError("need at least two bands")
    worst = None
    for lower, upper in zip(ordered[:-1], ordered[1:]):
        low_a, high_a = min(lower), max(lower)
        low_b, high_b = min(upper), max(upper)
        if max(high_a, low_b) < frange[0] or min(high_a, low_b) > frange[1]:
            continue
        span = max(high_a - low_a, high_b - low_b)
        if span <= 0:
            raise RingError("band with no tuning span")
        share = 100.0 * (high_a - low_b) / span
        worst = share if worst is None else min(worst, share)
    if worst is None:
        raise RingError("no adjacent bands inside the range")
    return worst


# decks

def bits(band):
    return [(band >> k) & 1 for k in range(4)]


def expected_hz(band):
    """Rough frequency of a band at mid-window from its number alone."""
    return TOP_HZ / (1 + BANK_STEP * (BANDS - 1 - band))


def run_times(band, periods=8, steps=50):
    """Time step and stop time for one band from its number alone.

    The stop time holds the given number of periods at half the expected
    frequency (below ss at 0.2 V), and the step gives the given number of
    steps a period at 1.5 times it (above ff at 0.5 V). Trap integration with
    BSIM-CMG stalled at the enable edge ("timestep too small") with a 6.8 ps
    step in the bottom band at ff, so the step is capped.
    """
    expected = expected_hz(band)
    return min(1 / (steps * 1.5 * expected), MAX_STEP_S), 0.2e-9 + periods / (0.5 * expected)


def default_plan(band):
    return Plan(*run_times(band))


def sizing_plan(band):
    """Short run that only sizes the bench's runs, good to about 1%.

    Two periods after one skipped edge, with the stop and step set for half
    and 1.5 times the expected frequency.
    """
    expected = expected_hz(band)
    return Plan(min(1 / (40 * 1.5 * expected), SIZING_MAX_STEP_S), START_S + 4.5 / (0.5 * expected), skip=1, periods=2)


def band_plan(band, vctrls, guess, top_hz=None, margin=GUESS_MARGIN):
    """One run of a band through vctrls in rising order, timed from guessed frequencies
    {(band, vctrl): hz}.

    The ring starts once, at the lowest vctrl, and skips as many edges as it
    makes at top_hz (the band's top) in WARM_UP_S, or SETTLE_S for a run of
    one point, two at least. The switched-off bank nodes pull the frequency
    down by about 0.05% between 1 and 2 ns after the start and by 0.02%
    more up to 7 ns, so the first point is taken late enough that its drift
    differs little from that of the later ones.

    Each later point steps vctrl and skips the edges of RESETTLE_S, two at
    least, and one more for each doubling of the step beyond
    RESETTLE_STEP_V. The tuning node settles with a time constant of about
    0.1 ns, slower near 0.2 V, so a step from below SLOW_BELOW_V waits
    twice as long. Band 11 at ff two periods after a step from 0.2 to
    0.25 V, and band 12 at ss with doubled wires after 0.6 ns, were still
    0.3% slow.

    An even count of periods is measured, since the upper bands alternate
    long and short ones. That is MEASURED_PERIODS, or FINE_PERIODS where the
    step gives FINE_STEPS or more a period and the step scatter of f stays
    below about 50 ppm. The step gives STEPS_PER_PERIOD steps a period at
    the band's fastest point, and trap_corrected() takes out the lag, so the
    slower points read the same. Steps of 9 ps stalled band runs at ff
    ("timestep too small") far more often than 8 ps, hence the cap.
    """
    vctrls = sorted(vctrls)
    fastest = max(guess[(band, v)] for v in vctrls)
    step = min(1 / (STEPS_PER_PERIOD * fastest), BENCH_MAX_STEP_S)
    skip = max(2, math.ceil((top_hz or fastest) * (WARM_UP_S if len(vctrls) > 1 else SETTLE_S)))
    segments = []
    start, stop = 0.0, START_S
    for index, vctrl in enumerate(vctrls):
        hz = guess[(band, vctrl)]
        if index:
            rise = max(1.0, (vctrl - vctrls[index - 1]) / RESETTLE_STEP_V)
            settle = RESETTLE_S * (2 if vctrls[index - 1] < SLOW_BELOW_V else 1)
            skip = max(2, math.ceil(hz * settle)) + math.ceil(math.log2(rise) - 1e-9)
        periods = FINE_PERIODS if hz * step * FINE_STEPS <= 1 else MEASURED_PERIODS
        stop += (skip + periods + 1) / (margin * hz)
        segments.append(Segment(vctrl, start, stop, skip, periods))
        start = stop
    return BandRun(band, step, tuple(segments))


def guess_table(found, vctrls, bands=range(BANDS)):
    """Frequencies at every band and vctrl from a few measured ones {(band, vctrl): hz}.

    found must hold the same bands at vctrls[0] and vctrls[-1]. 1/f is taken
    linear in the band number between them, since the bank adds capacitance
    in equal steps, and ln f linear in vctrl between the window's ends.
    """
    ends = (vctrls[0], vctrls[-1])
    anchors = sorted({band for band, _ in found})
    if len(anchors) < 2 or any((band, v) not in found for band in anchors for v in ends):
        raise RingError("sizing runs need two bands or more, each at both ends of the window")
    values = np.array([[found[(band, v)] for v in ends] for band in anchors])
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise RingError("missing or non-positive frequency in the sizing runs")
    guess = {}
    for column, v in enumerate(ends):
        inverse = np.interp(list(bands), anchors, 1 / values[:, column])
        guess.update({(band, v): float(1 / x) for band, x in zip(bands, inverse)})
    for band in bands:
        low, high = guess[(band, ends[0])], guess[(band, ends[1])]
        for v in vctrls:
            guess[(band, v)] = low * (high / low) ** ((v - ends[0]) / (ends[1] - ends[0]))
    return guess


def deck_head(header, netlists, hold_edge, vctrl_lines=("vctl vctrl 0 dc 0.35",)):
    """Lines of a ring deck up to its first analysis.

    hold_edge adds corners to the enable ramp that keep the step short while
    it switches, which plans with steps above MAX_STEP_S need. Every deck of
    a sweep must get the same enable source, since a point's frequency moves
    by tens of ppm with it.
    """
    enable = "ven ensrc 0 pulse(0 {vdd} 100p 50p 50p 1 2)"
    if hold_edge:
        corners = " ".join(f"{t}p {{vdd}}" for t in range(160, 230, 10))
        enable = "ven ensrc 0 pwl(0 0 100p 0 150p {vdd} " + corners + ")"
    lines = ["* ring bench", f".include {header}"]
    lines += [f".include {netlist}" for netlist in netlists]
    lines += [
        "vsup vdd 0 {vdd}",
        "vload vddl 0 {vdd}",
        "* vctrl and the band bits are set with alter, which saves a reload of the models for every point",
        *vctrl_lines,
        *[f"vs{k} s{k} 0 dc 0\neb{k} b{k} 0 s{k} 0 {{vdd}}" for k in range(4)],
        "* en with real edges: a pulse through 2 kohm and two kit inverters, the second sized for the ring's",
        "* enable input. Sharper edges made the step collapse at the edge in some points. Steps above 4 ps",
        "* still stalled there at ff, so decks with longer steps get corners after the ramp, each of which",
        "* makes ngspice shorten the step while the inverters switch.",
        enable,
        "ren ensrc enraw 2k",
        "cenraw enraw 0 2f",
        "Nde1 enm enraw 0 0 nmos_lvt l=20n nfin=2 nf=1",
        "Nde2 enm enraw vddl vddl pmos_lvt l=20n nfin=2 nf=1",
        "cenm enm 0 0.5f",
        "cen en 0 {cwire}",
        "Nde3 en enm 0 0 nmos_lvt l=20n nfin=4 nf=2",
        "Nde4 en enm vddl vddl pmos_lvt l=20n nfin=4 nf=2",
        "* the bias cell, on from the start, with the pump's bias inputs as its other load",
        "vbias_en bias_en 0 {vdd}",
        "xbias vddl 0 bias_en 0 0 0 vbn_cp vbp_cp vbn vbp vmid bias",
        "cbn_cp vbn_cp 0 2f",
        "cbp_cp vbp_cp 0 2f",
        "cvmid vmid 0 2f",
        "cwbn vbn 0 {cwire}",
        "cwbp vbp 0 {cwire}",
        "xring vdd 0 vctrl b0 b1 b2 b3 en vbn vbp ckp ckn ring",
        "* first stage of clock buffer and divider, and the output wires",
        "Nlp1 lp ckp 0 0 nmos_lvt l=20n nfin=2 nf=1",
        "Nlp2 lp ckp vddl vddl pmos_lvt l=20n nfin=2 nf=1",
        "Nln1 ln ckn 0 0 nmos_lvt l=20n nfin=2 nf=1",
        "Nln2 ln ckn vddl vddl pmos_lvt l=20n nfin=2 nf=1",
        "cwp ckp 0 {cwire}",
        "cwn ckn 0 {cwire}",
        "cwlp lp 0 {cwire}",
        "cwln ln 0 {cwire}",
        ".options method=trap",
        ".save v(ckp) v(ckn) i(vsup) v(vdd)",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
    ]
    return lines


def deck_text(header, netlists, points, workdir, plans, hold_edge=False):
    """One deck that runs a transient for each (band, vctrl) point as plans says."""
    lines = deck_head(header, netlists, hold_edge)
    for index, (band, vctrl) in enumerate(points):
        plan = plans[(band, vctrl)]
        lines.append(f"alter vctl dc = {vctrl:.6g}")
        lines += run_lines(band, plan.step, plan.stop, f"{workdir}/point{index}.txt", f"RING_POINT_DONE {index}")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_lines(band, step, stop, path, mark):
    """Control lines of one transient in a band: the bank bits, the run, its waveforms and its mark."""
    return [*[f"alter vs{k} dc = {bit}" for k, bit in enumerate(bits(band))],
            "tran {0:.4g} {1:.4g} 0 {0:.4g}".format(step, stop),
            f"wrdata {path} v(ckp) v(ckn) i(vsup) v(vdd)",
            f"echo {mark}",
            "destroy all"]


def vctrl_steps(run):
    """(start, rise) of each step of a band run's vctrl after its first segment."""
    return [(after.start, after.vctrl - before.vctrl) for before, after in zip(run.segments[:-1], run.segments[1:])]


def band_deck_text(header, netlists, runs, workdir):
    """One deck that runs a transient for each BandRun, vctrl stepping through its segments.

    vctrl is a sum of tanh steps, each about RAMP_S wide, from a B source
    whose start, times and heights are DC sources set with alter. We use it
    in place of a PWL source because two band runs at ff that stalled with
    PWL corners ("timestep too small" at node enraw) ran through with it.
    """
    count = max(len(run.segments) for run in runs) - 1
    width = RAMP_S / 4
    terms = "".join(f" + v(rise{k}) * (1 + tanh((time - v(at{k}) * 1e-9) / {width:.3g}))" for k in range(count))
    sources = ["vfirst first 0 dc 0.35"]
    sources += [f"vrise{k} rise{k} 0 dc 0\nvat{k} at{k} 0 dc 1" for k in range(count)]
    lines = deck_head(header, netlists, True, (*sources, "bvctl vctrl 0 v = v(first)" + terms))
    for index, run in enumerate(runs):
        steps = vctrl_steps(run) + [(run.stop, 0.0)] * (count + 1 - len(run.segments))
        lines.append(f"alter vfirst dc = {run.segments[0].vctrl:.6g}")
        for k, (start, rise) in enumerate(steps):
            lines += [f"alter vrise{k} dc = {rise / 2:.6g}", f"alter vat{k} dc = {(start + RAMP_S / 2) * 1e9:.6g}"]
        lines += run_lines(run.band, run.step, run.stop, f"{workdir}/run{index}.txt", f"RING_RUN_DONE {index}")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def require_cells(netlists, cells=("ring", "bias")):
    """Raise unless the netlist files define every cell the deck instantiates."""
    defined = set()
    for netlist in netlists:
        path = pathlib.Path(netlist)
        if not path.is_file():
            raise RingError(f"{path}: no netlist file")
        defined |= {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", path.read_text(), re.M | re.I)}
    missing = [cell for cell in cells if cell not in defined]
    if missing:
        raise RingError("netlists define no " + ", ".join(missing) + " cell; the ring bench needs the ring and the bias")


def simulate(header, netlists, points, workdir, tag="sweep", plans=None):
    """Run one deck over points and return {(band, vctrl): (hz, watts, duty)}.

    plans maps a point to its Plan; a point without one runs as default_plan
    says. Given plans, the deck holds the enable edge short.
    """
    require_cells(netlists)
    hold_edge = plans is not None
    plans = {point: (plans or {}).get(point) or default_plan(point[0]) for point in points}
    workdir = pathlib.Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    run = workdir / tag
    run.mkdir(exist_ok=True)
    for old in run.glob("point*.txt"):
        old.unlink()
    text = deck_text(pathlib.Path(header).resolve(), [pathlib.Path(n).resolve() for n in netlists],
                     points, run, plans, hold_edge)
    log = run / "ring.log"
    text = spice.run(run, "ring", text, error=RingError)
    results = {}
    for index, (band, vctrl) in enumerate(points):
        if f"RING_POINT_DONE {index}" not in text:
            raise RingError(f"point {index} (band {band}, vctrl {vctrl}) did not finish, see {log}")
        try:
            results[(band, vctrl)] = measure_point(run / f"point{index}.txt", plans[(band, vctrl)])
        except RingError as error:
            raise RingError(f"band {band}, vctrl {vctrl}: {error}") from error
    return results


def run_points(header, netlists, points, workdir, workers=1, plans=None):
    """{(band, vctrl): (hz, watts, duty)} over points, in up to workers ngspice runs side by side.

    With plans the points are dealt by their count of steps, so the runs
    take about as long, else in turn.
    """
    points = list(points)
    if plans:
        shares = [[] for _ in range(workers)]
        load = [0.0] * workers
        for point in sorted(points, key=lambda p: -plans[p].stop / plans[p].step):
            least = load.index(min(load))
            shares[least].append(point)
            load[least] += plans[point].stop / plans[point].step
    else:
        shares = [points[index::workers] for index in range(workers)]
    shares = [share for share in shares if share]
    if len(shares) == 1:
        return simulate(header, netlists, shares[0], workdir, plans=plans)
    results = {}
    with concurrent.futures.ThreadPoolExecutor(len(shares)) as pool:
        runs = [pool.submit(simulate, header, netlists, share, workdir, f"sweep{index}", plans)
                for index, share in enumerate(shares)]
        for run in runs:
            results.update(run.result())
    return results


def simulate_band_runs(header, netlists, runs, workdir, tag, retry=True):
    """Run one deck over BandRuns and return {(band, vctrl): (hz, watts, duty)}.

    A run that stalls ("timestep too small") is run again once in a deck of
    its own with the step cut by STALL_STEP, which went through wherever it
    was tried, and a second stall fails. trap_corrected() makes the shorter
    step read the same.
    """
    require_cells(netlists)
    run_dir = pathlib.Path(workdir).resolve() / tag
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("run*.txt"):
        old.unlink()
    text = band_deck_text(pathlib.Path(header).resolve(), [pathlib.Path(n).resolve() for n in netlists],
                          runs, run_dir)
    log = run_dir / "ring.log"
    try:
        text = spice.run(run_dir, "ring", text, error=RingError)
        stalled = False
    except RingError:
        text = log.read_text(errors="replace") if log.is_file() else ""
        if not retry or not STALL.search(text):
            raise
        spice.check(STALL.sub("", text), log, error=RingError)
        stalled = True
    results = {}
    again = []
    for index, run in enumerate(runs):
        if f"RING_RUN_DONE {index}" not in text:
            raise RingError(f"band run {index} (band {run.band}) did not finish, see {log}")
        path = run_dir / f"run{index}.txt"
        if stalled and transient_end(path) < run.stop * 0.999:
            again.append(run._replace(step=run.step * STALL_STEP))
            continue
        try:
            results.update(measure_band_run(path, run))
        except RingError as error:
            raise RingError(f"band {run.band}: {error}") from error
    if again:
        results.update(simulate_band_runs(header, netlists, again, workdir, tag + "_again", retry=False))
    return results


def transient_end(path):
    """Last time in a wrdata file, 0 for a file without data."""
    try:
        return float(read_wrdata(path, 5)[-1, 0])
    except RingError:
        return 0.0


def run_bands(header, netlists, runs, workdir, workers=1):
    """{(band, vctrl): (hz, watts, duty)} over BandRuns, dealt by their count of steps to
    up to workers ngspice runs side by side."""
    shares = [[] for _ in range(workers)]
    load = [0.0] * workers
    for run in sorted(runs, key=lambda r: -r.stop / r.step):
        least = load.index(min(load))
        shares[least].append(run)
        load[least] += run.stop / run.step
    shares = [share for share in shares if share]
    results = {}
    with concurrent.futures.ThreadPoolExecutor(len(shares)) as pool:
        jobs = [pool.submit(simulate_band_runs, header, netlists, share, workdir, f"bands{index}")
                for index, share in enumerate(shares)]
        for job in jobs:
            results.update(job.result())
    return results


def sweep(header, netlists, workdir, bands=range(BANDS), vctrls=(0.2, 0.35, 0.5), workers=1):
    """f(band, vctrl) in Hz as {(band, vctrl): hz}.

    Short runs of each band at the lowest and highest vctrl size one run a
    band through every vctrl. With workers above 1 the runs are dealt out to
    that many ngspice runs side by side, each in its own folder.
    """
    workdir = pathlib.Path(workdir)
    vctrls = sorted(vctrls)
    ends = (vctrls[0], vctrls[-1])
    sizing = {(band, v): sizing_plan(band) for band in bands for v in ends}
    found = run_points(header, netlists, list(sizing), workdir / "sizing", workers, sizing)
    guess = {}
    for band in bands:
        low, high = found[(band, ends[0])][0], found[(band, ends[1])][0]
        for v in vctrls:
            share = (v - ends[0]) / (ends[1] - ends[0]) if ends[1] > ends[0] else 0.0
            guess[(band, v)] = low * (high / low) ** share
    runs = [run for band in bands for run in band_runs(band, vctrls, guess)]
    return {key: value[0] for key, value in run_bands(header, netlists, runs, workdir, workers).items()}


def window_sweep(header, netlists, workdir, vctrls=BENCH_VCTRLS, workers=WORKERS, frange=RANGE_HZ):
    """Every band at the window's ends and middle, and at every point in the bands that reach into frange.

    Short runs of the bottom and top bands at the window's ends size the
    runs of the sweep, which keeps them short without knowing the corner.
    A band the sizing put outside frange by mistake gets its other points
    in a last run.
    """
    workdir = pathlib.Path(workdir)
    ends = (vctrls[0], vctrls[-1])
    guess = sizing_guess(header, netlists, workdir, vctrls, workers)
    near = [band for band in range(BANDS)
            if 1.05 * guess[(band, ends[1])] >= frange[0] and 0.95 * guess[(band, ends[0])] <= frange[1]]
    table = planned_sweep(header, netlists, workdir / "sweep", spread_points(near, vctrls), guess, workers)

    inside = bands_in_range({key: hz for key, hz in table.items() if key[1] in ends}, ends, frange)
    late = [(band, v) for band in inside for v in vctrls if (band, v) not in table]
    if late:
        table.update(planned_sweep(header, netlists, workdir / "late", late, guess, workers))
    return table


def model_sweep(header, netlists, workdir, target_hz, vctrls=BENCH_VCTRLS, workers=WORKERS):
    """Every band at the window's ends and middle, and at every point in the bands that
    may hold target_hz, for the behavioural VCO's tables.

    The runs are sized as the ring bench's. Band search only sees a band at
    vmid, near the middle point, and the loop runs at the window's inside
    only in the band it locks in.
    """
    workdir = pathlib.Path(workdir)
    guess = sizing_guess(header, netlists, workdir, vctrls, workers)
    holding = [band for band in range(BANDS)
               if 0.95 * guess[(band, vctrls[0])] <= target_hz <= 1.05 * guess[(band, vctrls[-1])]]
    return planned_sweep(header, netlists, workdir / "sweep", spread_points(holding, vctrls), guess, workers)


def sizing_guess(header, netlists, workdir, vctrls, workers):
    """Guessed frequencies at every band and vctrl from short runs of the bottom and top bands."""
    ends = (vctrls[0], vctrls[-1])
    sizing = {(band, v): sizing_plan(band) for band in (0, BANDS - 1) for v in ends}
    found = run_points(header, netlists, sizing, pathlib.Path(workdir) / "sizing", workers, sizing)
    return guess_table({key: value[0] for key, value in found.items()}, vctrls)


def spread_points(full_bands, vctrls):
    """Every band at the window's ends and middle, and the full_bands at every vctrl."""
    middle = vctrls[len(vctrls) // 2]
    return [(band, v) for band in range(BANDS) for v in vctrls
            if band in full_bands or v in (vctrls[0], middle, vctrls[-1])]


def band_runs(band, vctrls, guess, top_hz=None):
    """BandRuns of one band through vctrls, cut into equal shares so that none is planned
    longer than LONGEST_RUN_S.

    At ff, band runs of 14 to 23 ns stalled ("timestep too small" at node
    enraw) in about one run in six at 9 ps steps, mostly past 14 ns, and one
    of 19 ns stalled at 7.7 ps, where runs of a few ns had not. The slow
    bands lose little by the cut, since their start-up costs about as much
    as a step of vctrl.
    """
    vctrls = sorted(vctrls)
    whole = band_plan(band, vctrls, guess, top_hz)
    parts = min(len(vctrls), math.ceil(whole.stop / LONGEST_RUN_S))
    if parts <= 1:
        return [whole]
    size = math.ceil(len(vctrls) / parts)
    return [band_plan(band, vctrls[index:index + size], guess, top_hz) for index in range(0, len(vctrls), size)]


def planned_sweep(header, netlists, workdir, points, guess, workers):
    """{(band, vctrl): hz} over points, a run or two a band, timed from the guessed frequencies."""
    top = max(v for _, v in guess)
    runs = [run for band in sorted({band for band, _ in points})
            for run in band_runs(band, [v for b, v in points if b == band], guess, guess[(band, top)])]
    return {key: value[0] for key, value in run_bands(header, netlists, runs, workdir, workers).items()}


# tuning slope

def log_slopes(vctrls, frequencies):
    """Kvco/f (1/V) of each interval between sweep points, as the rise of ln f over the interval.

    vctrls must rise. Raises when a frequency is missing or not positive,
    or when f does not rise across an interval.
    """
    volts = np.asarray(vctrls, dtype=float)
    hz = np.asarray(frequencies, dtype=float)
    if len(volts) < 2 or len(volts) != len(hz):
        raise RingError("need at least two sweep points with a frequency each")
    if np.any(np.diff(volts) <= 0):
        raise RingError("sweep points must rise in vctrl")
    if not np.all(np.isfinite(hz)) or np.any(hz <= 0):
        raise RingError("missing or non-positive frequency in the sweep")
    slopes = np.diff(np.log(hz)) / np.diff(volts)
    if np.any(slopes <= 0):
        raise RingError("frequency does not rise with vctrl at every sweep point")
    return slopes


def log_slope_at(vctrls, frequencies, vctrl):
    """Kvco/f (1/V) at vctrl from a parabola in ln f through the three nearest sweep points."""
    volts = np.asarray(vctrls, dtype=float)
    log_slopes(volts, frequencies)
    if len(volts) < 3:
        raise RingError("need three sweep points for a local slope")
    nearest = np.sort(np.argsort(np.abs(volts - vctrl), kind="stable")[:3])
    coefficients = np.polyfit(volts[nearest], np.log(np.asarray(frequencies, dtype=float)[nearest]), 2)
    return float(2 * coefficients[0] * vctrl + coefficients[1])


def band_curve(table, band, vctrls):
    """Frequencies of one band at vctrls from {(band, vctrl): hz}; a missing point raises."""
    missing = [v for v in vctrls if (band, v) not in table]
    if missing:
        raise RingError(f"band {band} has no point at vctrl {missing[0]}")
    return [table[(band, v)] for v in vctrls]


def bands_in_range(table, vctrls, frange=RANGE_HZ):
    """Bands whose span between the window's ends reaches into frange."""
    bands = []
    for band in sorted({band for band, _ in table}):
        low, high = band_curve(table, band, (vctrls[0], vctrls[-1]))
        if max(low, high) >= frange[0] and min(low, high) <= frange[1]:
            bands.append(band)
    if not bands:
        raise RingError("no band reaches into the range")
    return bands


def kvco_ratio(table, vctrls, frange=RANGE_HZ):
    """Largest over smallest Kvco/f along the window, in the worst band that reaches into frange.

    Returns (ratio, band).
    """
    worst = None
    for band in bands_in_range(table, vctrls, frange):
        slopes = log_slopes(vctrls, band_curve(table, band, vctrls))
        ratio = float(slopes.max() / slopes.min())
        if worst is None or ratio > worst[0]:
            worst = (ratio, band)
    return worst


def kvco_near_target(table, vctrls, target_hz=TARGET_HZ, vctrl=0.35):
    """Kvco/f (1/V) at vctrl in the band whose frequency there is nearest target_hz.

    vctrl must be a sweep point. Returns (kvco_per_f, band).
    """
    at = [(abs(math.log(hz / target_hz)), band) for (band, v), hz in table.items() if abs(v - vctrl) < 1e-9]
    if not at:
        raise RingError(f"no sweep point at vctrl {vctrl}")
    if any(not math.isfinite(distance) for distance, _ in at):
        raise RingError("non-finite frequency in the sweep")
    _, band = min(at)
    return log_slope_at(vctrls, band_curve(table, band, vctrls), vctrl), band


def least_span(table, vctrls, frange=RANGE_HZ):
    """Least band span over its centre frequency, in percent, among bands reaching into frange."""
    spans = []
    for band in bands_in_range(table, vctrls, frange):
        low, high = band_curve(table, band, (vctrls[0], vctrls[-1]))
        spans.append(200.0 * (high - low) / (high + low))
    return min(spans)


def place_vctrl(vctrls, frequencies, target_hz):
    """vctrl, frequency and Kvco at target_hz by interpolating log f between sweep points.

    Outside the swept span vctrl is extrapolated along the end segment.
    """
    order = np.argsort(vctrls)
    volts = np.asarray(vctrls, dtype=float)[order]
    logs = np.log(np.asarray(frequencies, dtype=float)[order])
    if len(volts) < 2 or np.any(np.diff(logs) <= 0):
        raise RingError("frequency does not rise with vctrl at every sweep point")
    goal = math.log(target_hz)
    segment = int(np.clip(np.searchsorted(logs, goal) - 1, 0, len(volts) - 2))
    slope = (logs[segment + 1] - logs[segment]) / (volts[segment + 1] - volts[segment])
    vctrl = volts[segment] + (goal - logs[segment]) / slope
    return float(vctrl), target_hz, target_hz * float(slope)


def search_band(target_hz, header, netlists, workdir):
    """Band that the logic's search settles on for target_hz.

    Four successive-approximation runs at the middle of the window, then the
    nearer in ratio of the final band and the one above it. A short run sizes
    the first band, and each later one is timed from the nearest band seen,
    scaled as expected_hz() says, with a wider margin.
    """
    middle = 0.5 * (WINDOW[0] + WINDOW[1])
    seen = {}

    def midpoint(band):
        if band not in seen:
            folder = pathlib.Path(workdir) / f"search{len(seen)}"
            point = (band, middle)
            if seen:
                nearest = min(seen, key=lambda b: (abs(b - band), b))
                guess = expected_hz(band) * seen[nearest] / expected_hz(nearest)
            else:
                guess = run_points(header, netlists, [point], folder, 1, {point: sizing_plan(band)})[point][0]
            run = band_plan(band, [middle], {point: guess}, margin=SEARCH_MARGIN)
            seen[band] = simulate_band_runs(header, netlists, [run], folder, "band")[point][0]
        return seen[band]

    band = 0
    for bit in (8, 4, 2, 1):
        if midpoint(band | bit) <= target_hz:
            band |= bit
    if band < BANDS - 1 and midpoint(band) < target_hz:
        if abs(math.log(midpoint(band + 1) / target_hz)) < abs(math.log(midpoint(band) / target_hz)):
            band += 1
    return band


def find_operating_point(target_hz, header, netlists, workdir):
    """Band and vctrl that put target_hz nearest the middle of the control window.

    header is a corner header (models, .temp, .param vdd rscale cscale cwire),
    netlists the list of netlist files that define the ring and bias cells, workdir
    a scratch folder. A successive-approximation search over the bands at
    vctrl 0.35 V (four runs, then one neighbour) picks the band whose midpoint
    frequency is nearest target_hz in ratio. A run at five points from 0.2 to
    0.5 V in that band places vctrl by interpolating log f, and a last run at
    that vctrl +-15 mV refines it and gives the local Kvco.

    Returns a dict with band (0 to 15, 15 the highest frequency), vctrl (V,
    may lie outside 0.2 to 0.5 V when the target is out of the band's reach),
    f_hz (the frequency interpolated at vctrl) and kvco_hz_per_v (the local
    slope of f at vctrl). Raises RingError when a simulation or measure fails.
    """
    band = search_band(target_hz, header, netlists, workdir)
    vctrls = tuple(np.linspace(WINDOW[0], WINDOW[1], 5))
    table = sweep(header, netlists, pathlib.Path(workdir) / "place", bands=[band], vctrls=vctrls)
    estimate, _, _ = place_vctrl(vctrls, [table[(band, v)] for v in vctrls], target_hz)

    near = (round(estimate - REFINE_V, 4), round(estimate + REFINE_V, 4))
    table = sweep(header, netlists, pathlib.Path(workdir) / "refine", bands=[band], vctrls=near)
    vctrl, f_hz, kvco = place_vctrl(near, [table[(band, v)] for v in near], target_hz)
    return {"band": band, "vctrl": float(vctrl), "f_hz": float(f_hz), "kvco_hz_per_v": float(kvco)}


# command line

def default_paths(corner):
    header = os.environ.get("SIGNOFF_HEADER") or str(ROOT / "build" / "header" / f"{corner}.spice")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    netlists = netlist.split() if netlist else [str(ROOT / "build" / "netlist" / f"{cell}.spice") for cell in ("ring", "bias")]
    return header, netlists


def bench(header, netlists, workdir, vctrls=BENCH_VCTRLS):
    """Bench figures: range, overlap and tuning slope over every band, and the sweep's CPU time."""
    start = spice.children_cpu()
    table = window_sweep(header, netlists, workdir, vctrls)
    edges = band_edges(table, (vctrls[0], vctrls[-1]))
    ratio, _ = kvco_ratio(table, vctrls)
    slope, _ = kvco_near_target(table, vctrls)
    return {
        "f_low_ghz": edges[0][0] / 1e9,
        "f_high_ghz": edges[BANDS - 1][1] / 1e9,
        "overlap_pct": least_overlap(edges),
        "kvco_ratio": ratio,
        "kvco_per_f_035": slope,
        "span_min_pct": least_span(table, vctrls),
        "cpu_s": spice.children_cpu() - start,
    }, table


def write_table(table, path, corner):
    """Sweep table as text, one band a line and nan where a band was not swept, for later plots."""
    vctrls = sorted({v for _, v in table})
    lines = [f"# generated by model/ring.py --bench --table, schematic, {corner}",
             "band " + " ".join(f"{v:.3f}" for v in vctrls)]
    for band in sorted({band for band, _ in table}):
        lines.append(f"{band} " + " ".join(f"{table.get((band, v), math.nan):.6e}" for v in vctrls))
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_table(path):
    """Corner name and {(band, vctrl): hz} from a file that write_table made."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RingError(f"{path}: no sweep table")
    lines = path.read_text().splitlines()
    match = re.match(r"# generated by .*, (\w+)$", lines[0]) if lines else None
    if not match or len(lines) < 3:
        raise RingError(f"{path}: not a sweep table")
    try:
        vctrls = [float(item) for item in lines[1].split()[1:]]
        table = {}
        for line in lines[2:]:
            band, *values = line.split()
            if len(values) != len(vctrls):
                raise ValueError(line)
            table.update({(int(band), v): float(f) for v, f in zip(vctrls, values) if math.isfinite(float(f))})
    except ValueError as error:
        raise RingError(f"{path}: garbled sweep table") from error
    return match.group(1), table


def plot_corners(paths, out):
    """Tuning curves of every band at each corner, one panel a corner, from sweep tables."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, panels = plt.subplots(1, len(paths), figsize=(3.2 * len(paths), 3.4), dpi=100, sharey=True)
    for axes, path in zip(np.atleast_1d(panels), paths):
        corner, table = read_table(path)
        for band in sorted({band for band, _ in table}):
            points = sorted((v, f) for (b, v), f in table.items() if b == band)
            axes.plot([v for v, _ in points], [f / 1e9 for _, f in points], linewidth=0.8,
                      color=plt.cm.viridis(band / (BANDS - 1)))
        axes.axhspan(RANGE_HZ[0] / 1e9, RANGE_HZ[1] / 1e9, color="grey", alpha=0.15)
        axes.set_title(f"{corner}, schematic", fontsize=9)
        axes.set_xlabel("vctrl (V)")
    np.atleast_1d(panels)[0].set_ylabel("frequency (GHz), bands 0 to 15")
    figure.tight_layout()
    pathlib.Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)


def plot_tuning(results, bands, vctrls, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4.5), dpi=100)
    for band in bands:
        axes.plot(vctrls, [results[(band, v)][0] / 1e9 for v in vctrls], linewidth=0.9,
                  color=plt.cm.viridis(band / (BANDS - 1)),
                  label=str(band) if band in (bands[0], bands[-1]) else None)
    axes.axhspan(RANGE_HZ[0] / 1e9, RANGE_HZ[1] / 1e9, color="grey", alpha=0.15)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Ring tuning curves, schematic, {corner}, bands 0 to 15")
    axes.legend(title="band", fontsize=8)
    figure.tight_layout()
    pathlib.Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--header")
    parser.add_argument("--netlist", action="append")
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "/tmp/ring_bench"))
    parser.add_argument("--bench", action="store_true", help="print the ring bench figures")
    parser.add_argument("--target", type=float, help="find the band and vctrl for this frequency in Hz")
    parser.add_argument("--vctrl", type=float, nargs="+", default=[0.2, 0.35, 0.5])
    parser.add_argument("--bands", type=int, nargs="+", default=list(range(BANDS)))
    parser.add_argument("--power", action="store_true", help="also print ring power per point")
    parser.add_argument("--plot", help="write the tuning curves of the swept points to this PNG")
    parser.add_argument("--table", help="with --bench, also write the sweep table to this file")
    parser.add_argument("--plot-tables", nargs="+", help="plot these sweep tables side by side into --plot")
    args = parser.parse_args(argv)
    header, netlists = default_paths(args.corner)
    header = args.header or header
    netlists = args.netlist or netlists

    if args.plot_tables:
        if not args.plot:
            parser.error("--plot-tables needs --plot")
        plot_corners(args.plot_tables, args.plot)
        return 0

    if args.bench:
        try:
            figures, table = bench(header, netlists, args.workdir)
        except RingError as error:
            sys.exit(f"ring bench: {error}")
        for name, value in figures.items():
            print(f"{name} = {value:.4f}")
        if args.table:
            write_table(table, args.table, args.corner)
        return 0

    if args.target:
        point = find_operating_point(args.target, header, netlists, args.workdir)
        for name, value in point.items():
            print(f"{name} = {value:.6g}")
        return 0

    points = [(band, v) for band in args.bands for v in args.vctrl]
    results = simulate(header, netlists, points, args.workdir)
    print("band " + " ".join(f"{v:>8.3f}" for v in args.vctrl) + "   (GHz)")
    for band in args.bands:
        row = " ".join(f"{results[(band, v)][0] / 1e9:8.3f}" for v in args.vctrl)
        print(f"{band:4d} {row}")
    if args.plot:
        plot_tuning(results, args.bands, args.vctrl, args.plot, args.corner)
    if args.power:
        for (band, v), (hz, watts, duty) in results.items():
            print(f"band {band} vctrl {v:.3f}: {hz / 1e9:.3f} GHz {watts * 1e3:.3f} mW duty {duty:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
