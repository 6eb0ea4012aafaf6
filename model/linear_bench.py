"""The model bench's linear loop: bandwidth, peaking and the noise budget from the measured blocks."""
import collections
import concurrent.futures
import contextlib
import dataclasses
import math
import pathlib
import re
import threading

import numpy as np

import block_noise
import blocks
import logic_bench
import loop
import noise_budget
import pump_bench
import pump_dc
import ring
import ring_noise
import run
import spice

WINDOW_POINTS = (0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5)
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"^\{?\s*([0-9.]+(?:e[+-]?\d+)?)(meg|[tgkmunpf])?\s*(?:\*\s*(rscale|cscale))?\s*\}?$", re.I)
WIRE = re.compile(r"^\{\s*cwire\s*\}$", re.I)
NOISE_OFFSETS = tuple(float(f) for f in np.logspace(3, 9, 61))
MASH_SAMPLES = 1 << 18
# fractional words a little above and below N = 19, whose spurs fall from 1 to 12 MHz
IBS_FRACTIONS = (256, 1024, 2048, 3072, 62464, 64512)
SPICE_SLOTS = 3
CURVE_STEPS = tuple(step * 1e-12 for step in (25, 60, 110, 180, 270, 380, 500, 620))
CURVE_LIMIT = 1.45e-9
SCAN_PHASES = (0.2e-9, 0.5e-9, 0.8e-9, 1.1e-9, 1.4e-9)
# The offset's crossing lies between 0.5 and 0.8 ns at tt and ff, doubled wires too
# (schematic), so the scan stops after its first three points unless it lies beyond them.
SCAN_FIRST = 3
# The device noise runs (ring, pump, filter, edges, PFD) and the integer-mode
# curve take the bench from about 4 to about 9 CPU-minutes a corner (tt and ss,
# loaded machine), so they run at the slow corner alone, where the rows read them.
JITTER_CORNERS = ("ss",)


class LinearError(RuntimeError):
    pass


class Slots:
    """Holds the bench's threads to at most `total` ngspice processes, served in order of asking."""

    def __init__(self, total):
        self.total = total
        self.free = total
        self.queue = collections.deque()
        self.condition = threading.Condition()

    @contextlib.contextmanager
    def hold(self, count):
        if not 0 < count <= self.total:
            raise LinearError(f"a job asks for {count} of {self.total} ngspice slots")
        ticket = object()
        with self.condition:
            self.queue.append(ticket)
            self.condition.wait_for(lambda: self.queue[0] is ticket and self.free >= count)
            self.queue.popleft()
            self.free -= count
            self.condition.notify_all()
        try:
            yield
        finally:
            with self.condition:
                self.free += count
                self.condition.notify_all()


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


def bench(args):
    s = run.setup(args)
    start = spice.process_cpu()
    target = run.RATIO * run.FREF
    jitter = s.corner in JITTER_CORNERS
    slots = Slots(SPICE_SLOTS)
    with concurrent.futures.ThreadPoolExecutor(max_workers=SPICE_SLOTS) as pool:
        noise_jobs = {}
        try:
            with slots.hold(1):
                up, down = pump_dc.pump_currents(s.header, s.netlists, s.workdir / "pump", WINDOW_POINTS)
            if jitter:
                noise_jobs = fixed_noise_jobs(pool, slots, s, float(np.interp(blocks.VHOLD, WINDOW_POINTS, down)))
            with slots.hold(1):
                band = ring.search_band(target, s.header, s.netlists, s.workdir / "search")
            sweep_workers = 1 if jitter else SPICE_SLOTS
            with slots.hold(sweep_workers):
                table = ring.sweep(s.header, s.netlists, s.workdir / "band", bands=[band], vctrls=WINDOW_POINTS,
                                   workers=sweep_workers)
            frequencies = ring.band_curve(table, band, WINDOW_POINTS)
            vctrl, _, _ = ring.place_vctrl(WINDOW_POINTS, frequencies, target)
            if jitter:
                noise_jobs.update(lock_noise_jobs(pool, slots, s, band, vctrl))
            noise_jobs.update(curve_jobs(pool, slots, s, vctrl, noise_jobs.get("pfd")))
        except (ring.RingError, pump_dc.PumpError) as error:
            for job in noise_jobs.values():
                job.cancel()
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
        print(f"peaking_max_db = {extremes['peaking_max'][0]:.3f}", flush=True)
        if args.plot:
            plot_response(values, icp_lock, kvco_lock, args.plot, s.corner)

        results, missing = collect(noise_jobs)

    point = noise_budget.LoopPoint(icp=icp_lock, r1=values["r1"], c1=values["c1"], c2=values["c2"],
                                   kvco=kvco_lock, n=run.RATIO, fref=run.FREF)
    # A noise run that fails or whose output is garbled leaves its figures
    # out, so that the rows reading them fail as not measured. The bench still
    # exits 0 for it, because signoff drops every figure of a bench that exits
    # non-zero, the bandwidth rows among them.
    try:
        report = noise_report(point, results, missing, jitter)
    except noise_budget.BudgetError as error:
        print(f"# not computed, noise budget: {error}")
        report = None
    print(f"cpu_s = {spice.process_cpu() - start:.1f}")

    if getattr(args, "noise_plot", None):
        if report is None:
            raise run.BenchError("no noise plot, the jitter figures were not made at this corner")
        noise_budget.plot([("integer, N = 19", report["integer"]), ("fractional, N = 19.25", report["fractional"])],
                          args.noise_plot,
                          f"Output phase noise by source at {s.corner}, model with simulated device noise")


# noise sources, run beside the lock runs

def submit(pool, slots, count, function, *args):
    """Run function(*args) on the pool once count ngspice slots are free."""
    def job():
        with slots.hold(count):
            return function(*args)
    return pool.submit(job)


def fixed_noise_jobs(pool, slots, s, idn):
    """Noise runs that do not depend on the lock point; idn is the DN current at blocks.VHOLD."""
    return {"pfd": submit(pool, slots, 1, reset_and_offset, s, idn),
            "filter": submit(pool, slots, 1, filter_density, s),
            "timing": submit(pool, slots, 1, timing_densities, s)}


def lock_noise_jobs(pool, slots, s, band, vctrl):
    return {"ring": submit(pool, slots, ring_noise.WORKERS, ring_density, s, band, vctrl),
            "pump": submit(pool, slots, 1, pump_densities, s, vctrl)}


def curve_jobs(pool, slots, s, vctrl, pfd_job=None):
    """The charge curves; with the PFD run at hand the offset's curve is centred on its tos."""
    jobs = {"curve_offset": submit(pool, slots, 1, charge_curve, s, vctrl, True, pfd_job)}
    if pfd_job is not None:
        jobs["curve_plain"] = submit(pool, slots, 1, charge_curve, s, vctrl, False)
    return jobs


def collect(jobs):
    """Results of the jobs, and a line for each job that failed."""
    results, missing = {}, []
    for name, job in jobs.items():
        try:
            results[name] = job.result()
        except Exception as error:  # a noise run that failed leaves its figures out
            missing.append(f"{name}: {type(error).__name__}: {error}")
    return results, missing


def reset_and_offset(s, idn):
    """(treset, tos) in s from the PFD and pump at the corner."""
    return blocks.pfd_and_offset(s.header, s.netlists, s.workdir / "pfd", idn, run.TOS_CODE)


def curve_phases(centre, offset=False):
    """Divider lags (s) for the charge curve, dense where the modulation noise is most likely.

    The modulation noise spans about 2.4 VCO periods on either side of the
    lock lag, which is near zero without the offset and near tos with it.
    """
    steps = np.array(CURVE_STEPS)
    phases = centre + np.concatenate([-steps[::-1], [0.0], steps])
    phases = phases[np.abs(phases) < CURVE_LIMIT]
    # Without the offset the lock lag sits within 3 ps of zero, and the fold reads the curve
    # within 415 ps of it, so the last point is left out. Dropping it leaves the history of
    # every other cycle alone, which matters because a cycle's charge depends on the phases
    # before it by 0.01 to 0.1 fC (tt and ff, schematic).
    return phases if offset else phases[:-1]


def zero_crossing(phases, charges):
    """Lag (s) where a rising charge curve crosses zero, interpolated between points."""
    try:
        return pump_bench.quiescent_phase(phases, charges)
    except pump_bench.PumpBenchError as error:
        raise noise_budget.BudgetError(f"the offset's scan: {error}") from error


def charge_curve(s, vctrl, offset, pfd_job=None):
    """(lags, charges) of the PFD and pump at vctrl.

    With the offset the loop locks near a lag of tos, taken from the PFD run
    where there is one and otherwise from a short scan. The PFD run was
    handed its slot first, so waiting on it here cannot stall the slots.
    """
    name = "curve_offset" if offset else "curve_plain"
    centre = 0.0
    if offset and pfd_job is not None:
        centre = pfd_job.result()[1]
    elif offset:
        centre = offset_centre(s, vctrl)
    phases = curve_phases(centre, offset)
    charges = pump_bench.charge_curve(s.header, s.netlists, s.workdir / name, s.vdd, vctrl, offset, phases)
    return phases, np.asarray(charges, dtype=float)


def offset_centre(s, vctrl):
    """Lag (s) where the offset's charge curve crosses zero, from the first SCAN_FIRST points of
    the scan, or from all of them when the crossing lies beyond."""
    first = SCAN_PHASES[:SCAN_FIRST]
    charges = pump_bench.charge_curve(s.header, s.netlists, s.workdir / "curve_scan", s.vdd, vctrl, True,
                                      np.array(first))
    try:
        return zero_crossing(first, charges)
    except noise_budget.BudgetError:
        charges = pump_bench.charge_curve(s.header, s.netlists, s.workdir / "curve_scan_wide", s.vdd, vctrl, True,
                                          np.array(SCAN_PHASES))
        return zero_crossing(SCAN_PHASES, charges)


def filter_density(s):
    return np.asarray(block_noise.filter_noise(s.header, s.netlists, s.workdir / "filter_noise",
                                               np.array(NOISE_OFFSETS)), dtype=float)


def timing_densities(s):
    return block_noise.timing_noise(s.header, s.netlists, s.workdir / "timing_noise", np.array(NOISE_OFFSETS))


def pump_densities(s, vctrl):
    return block_noise.pump_noise(s.header, s.netlists, s.workdir / "pump_noise", vctrl, np.array(NOISE_OFFSETS))


def ring_density(s, band, vctrl):
    found = ring_noise.phase_noise(s.header, s.netlists, band, vctrl, s.workdir / "ring_noise",
                                   np.array(NOISE_OFFSETS))
    return np.asarray(found["offsets_hz"], dtype=float), 2 * 10 ** (np.asarray(found["l_dbc_hz"], dtype=float) / 10)


# the budget

def device_sources(results, shares):
    f = np.array(NOISE_OFFSETS)
    ring_f, ring_s = results["ring"]
    timing = results["timing"]
    return [
        noise_budget.Source("ring", "phase", ring_f, ring_s),
        noise_budget.Source("filter", "filter", f, results["filter"]),
        noise_budget.Source("pump", "pump", f, noise_budget.pump_density(results["pump"], shares)),
        noise_budget.Source("reference", "timing", f, np.asarray(timing["reference"], dtype=float)),
        noise_budget.Source("divider", "timing", f, np.asarray(timing["divider"], dtype=float)),
    ]


def spur_rows(folding, point):
    def g_of(offset):
        return noise_budget.closed_loop(np.array([offset]), point)[0]
    return noise_budget.spur_table(folding.amplitudes, folding.step, point.fref, g_of)


def modulator_fold(phase, charge, fraction, fref, f_out):
    """Folding of the charge curve under the RTL's modulator, dither on, at NINT + fraction/2^16.

    The LSB dither adds half an LSB to the mean fraction.
    """
    sequence = logic_bench.mash_model(run.NINT, fraction, MASH_SAMPLES)
    mean = run.NINT + (fraction + 0.5) / logic_bench.MODULUS
    return noise_budget.fold(phase, charge, sequence, fref, f_out, mean)


def integer_boundary_spurs(point, phase, charge):
    """Worst in-band spur over IBS_FRACTIONS: (dBc, offset Hz, fraction word)."""
    worst = None
    for fraction in IBS_FRACTIONS:
        word_point = dataclasses.replace(point, n=run.NINT + fraction / logic_bench.MODULUS)
        folding = modulator_fold(phase, charge, fraction, point.fref, word_point.f_out)
        offset, level = noise_budget.worst_spur(spur_rows(folding, word_point))
        if worst is None or level > worst[0]:
            worst = (level, offset, fraction)
    return worst


def floor_dbc(folding):
    """The folded floor as L(f) in dBc/Hz at the output, inside the loop's bandwidth."""
    return 10 * math.log10(max((2 * math.pi) ** 2 * folding.floor / 2, 1e-300))


def noise_report(point, results, missing, jitter=True):
    """Print the budget's figures; returns the two budgets, or None when they are not made."""
    print("# jitter and phase noise below are estimates from simulated device noise (.noise and the ring's")
    print("# impulse sensitivity) in the linear G(f) model, never from a noiseless transient")
    # Integer mode is taken at N = 19 with the ring and pump of the lock point
    # at N = 19.25, which lies about 15 mV of vctrl away.
    integer_point = dataclasses.replace(point, n=float(run.NINT))
    print(f"jitter_quantization_ps = {noise_budget.quantization_jitter_ps(point):.4f}")

    if "curve_offset" in results:
        phase, charge = results["curve_offset"]
        folding = modulator_fold(phase, charge, run.NFRAC, point.fref, point.f_out)
        spurs = spur_rows(folding, point)
        ibs = integer_boundary_spurs(point, phase, charge)
        print("# ibs_dbc is the worst in-band spur over N = 19 + word/65536 for the words "
              + ", ".join(str(word) for word in IBS_FRACTIONS) + ", offset on")
        print(f"charge_gain_ua = {folding.gain * 1e6:.3f}")
        print(f"lock_lag_ps = {folding.lag * 1e12:.2f}")
        print(f"folded_floor_dbc_hz = {floor_dbc(folding):.2f}")
        # the curve's slope is the pump current, a check on its units
        if not 0.5 < folding.gain / point.icp < 2:
            raise noise_budget.BudgetError(f"charge curve slope {folding.gain:.4g} A is far from Icp {point.icp:.4g} A")
        print(f"ibs_dbc = {ibs[0]:.2f}")
        print(f"ibs_offset_mhz = {ibs[1] / 1e6:.4f}")
        print(f"ibs_fraction = {ibs[2]}")
    if "curve_plain" in results:
        phase, charge = results["curve_plain"]
        plain = modulator_fold(phase, charge, run.NFRAC, point.fref, point.f_out)
        print(f"folded_floor_no_offset_dbc_hz = {floor_dbc(plain):.2f}")
        print(f"ibs_no_offset_dbc = {integer_boundary_spurs(point, phase, charge)[0]:.2f}")

    if missing:
        for line in missing:
            print(f"# not computed, {line}")
    if not jitter:
        print("# jitter_int_ps, jitter_frac_ps and the integer-mode curve are made at " + ", ".join(JITTER_CORNERS)
              + " only, where the rows read them, because they take the bench to about 9 CPU-minutes a corner")
        return None
    if missing:
        print("# jitter_int_ps and jitter_frac_ps are left out because a noise run failed")
        return None

    treset, tos = results["pfd"]
    integer_shares = noise_budget.pump_shares(treset, tos, 0.0, point.fref, offset=False)
    fractional_shares = noise_budget.pump_shares(treset, tos, folding.lag, point.fref, offset=True)
    integer = noise_budget.budget(integer_point, device_sources(results, integer_shares))
    fractional = noise_budget.budget(point, device_sources(results, fractional_shares), quantization=True,
                                     folding=folding, spurs=spurs)

    ring_f, ring_s = results["ring"]
    print(f"ring_l_1mhz_dbc_hz = {10 * math.log10(float(np.interp(6.0, np.log10(ring_f), ring_s)) / 2):.2f}")
    print(f"treset_ps = {treset * 1e12:.2f}")
    print(f"tos_ps = {tos * 1e12:.2f}")
    print(f"pump_on_share_int = {integer_shares['both']:.5f}")
    print(f"pump_up_share_frac = {fractional_shares['both'] + fractional_shares['up']:.5f}")
    print(f"jitter_int_ps = {integer.total_ps():.4f}")
    for name in integer.variances:
        print(f"jitter_int_{name}_ps = {integer.share_ps(name):.4f}")
    print(f"jitter_frac_ps = {fractional.total_ps():.4f}")
    for name in fractional.variances:
        if name != "quantization":
            print(f"jitter_{name}_ps = {fractional.share_ps(name):.4f}")
    if "curve_plain" in results:
        grid = fractional.frequencies
        density = noise_budget.folding_spectrum(grid, noise_budget.closed_loop(grid, point), plain)
        variance = noise_budget.integrate(grid, density)
        print(f"jitter_folding_no_offset_ps = {noise_budget.jitter_ps(variance, point.f_out):.4f}")
    return {"integer": integer, "fractional": fractional}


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
