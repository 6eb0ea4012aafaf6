"""Cold start and frequency hop of the behavioural loop (bench `sequence`)."""
import concurrent.futures
import dataclasses
import math
import pathlib
import re

import numpy as np

import behavioural
import measure
import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent

FREF = 250e6
RATIO = 19.25
TOS_CODE = 1
HOP_WAIT = 64
TOLERANCE_PPM = 100.0

# The frequency is weighted by a triangle over 64 reference cycles, the lock
# detector's window, which is the mean phase over the second half of the
# window less that over the first half. Halves of whole cycles cancel the
# pump's ripple at the reference rate. In fractional mode the modulator moves
# the VCO phase at the reference edges by about 5 ps rms, nearly all of it
# above the loop bandwidth. A flat 64-cycle mean takes the phase at two
# instants only and reads that noise as 80 to 105 ppm in a settled loop. The
# triangle averages the phase over 32 cycles at each end and reads about 10 ppm.
WINDOW_CYCLES = 64

# After the last excursion the frequency must be seen inside the tolerance
# for this long, or the run ended too early to call it settled.
SETTLED_TAIL = 128e-9


class SequenceError(RuntimeError):
    pass


# traces

def _trace(time, value, name):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise SequenceError(f"{name}: trace empty or of unequal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise SequenceError(f"{name}: trace holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise SequenceError(f"{name}: time runs backwards")
    return time, value


def window_frequency(time, phase, window, step):
    """Frequency from an accumulated phase (in cycles), triangle-weighted over a centred window.

    Returns the window centres and, at each centre t, the mean phase over
    (t, t + w/2) less the mean phase over (t - w/2, t), divided by w/2.
    """
    time, phase = _trace(time, phase, "phase")
    if window <= 0 or step <= 0:
        raise SequenceError("window and step must be positive")
    if time[-1] - time[0] < window + step:
        raise SequenceError("phase trace shorter than the averaging window")
    half = window / 2
    area = np.concatenate([[0.0], np.cumsum(0.5 * (phase[1:] + phase[:-1]) * np.diff(time))])

    def mean(start):
        return (np.interp(start + half, time, area) - np.interp(start, time, area)) / half

    centres = np.arange(time[0] + half, time[-1] - half, step)
    return centres, (mean(centres) - mean(centres - half)) / half


def settle_time(centres, frequency, target, start, tolerance_ppm=TOLERANCE_PPM,
                tail=SETTLED_TAIL):
    """Time from start after which frequency stays within tolerance_ppm of target.

    A run that ends outside the tolerance, or inside it for less than tail,
    has not shown that it settled and raises.
    """
    centres, frequency = _trace(centres, frequency, "frequency")
    if target <= 0:
        raise SequenceError("target frequency must be positive")
    after = centres >= start
    if np.count_nonzero(after) < 2:
        raise SequenceError("no frequency samples after the start")
    error = np.abs(frequency[after] / target - 1.0) * 1e6
    times = centres[after]
    outside = np.nonzero(error > tolerance_ppm)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(error) - 1:
        raise SequenceError(f"still {error[-1]:.0f} ppm off at the end of the run")
    # interpolate the crossing back into the tolerance
    e0, e1 = error[last], error[last + 1]
    t0, t1 = times[last], times[last + 1]
    crossing = t0 + (e0 - tolerance_ppm) / (e0 - e1) * (t1 - t0)
    if times[-1] - crossing < tail:
        raise SequenceError(f"inside the tolerance for only {(times[-1] - crossing) * 1e9:.0f} ns "
                            "at the end of the run")
    return float(crossing - start)


def rising_edges(time, value, level):
    """Times where a logic output rises through level, interpolated."""
    time, value = _trace(time, value, "logic output")
    high = value > level
    index = np.nonzero(~high[:-1] & high[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def falling_edges(time, value, level):
    time, value = _trace(time, value, "logic output")
    return rising_edges(time, -value, -level)


def lock_time(time, locked, release, level):
    """Time from the release of reset to the first rise of LOCKED.

    LOCKED must be low at the release, must rise, and must not fall again
    before the end of the trace.
    """
    time, locked = _trace(time, locked, "locked")
    if not time[0] <= release <= time[-1]:
        raise SequenceError("reset release outside the trace")
    if np.interp(release, time, locked) > level:
        raise SequenceError("LOCKED already high at the release of reset")
    rises = rising_edges(time, locked, level)
    rises = rises[rises > release]
    if len(rises) == 0:
        raise SequenceError("LOCKED never rose")
    falls = falling_edges(time, locked, level)
    if np.any(falls > rises[0]):
        raise SequenceError(f"LOCKED fell again at {falls[falls > rises[0]][0] * 1e9:.1f} ns")
    return float(rises[0] - release)


def bus_value(columns, names, at, level):
    """Integer value of a bus of logic outputs (MSB first) at one time."""
    value = 0
    for name in names:
        if name not in columns:
            raise SequenceError(f"{name} missing from the waveforms")
        bit = np.interp(at, columns["time"], columns[name])
        value = 2 * value + int(bit > level)
    return value


# hop

def divide_words(ratio):
    """NINT and NFRAC (16 bits) nearest to ratio."""
    code = round(ratio * 65536)
    return code // 65536, code % 65536


def band_frequency(fit, vctrl):
    """F(vctrl) of a fitted band, fit being its ln f at the VCO module's nodes."""
    return math.exp(behavioural.hermite(behavioural.NODES, fit, vctrl))


PRODUCT_RANGE = (2.5e9, 5.0e9)
VCTRL_MARGIN = 0.02
HOP_STEP = 0.10
PAIR_POINTS = 2001


@dataclasses.dataclass
class Hop:
    """A timed hop between two divide values of one band, and whether the loop
    must first be moved from its lock point to the hop's start."""
    start: float
    end: float
    extra_hop: bool

    @property
    def ratio(self):
        return self.end / self.start


def band_limits(fit, window=(0.2, 0.5), margin=VCTRL_MARGIN):
    """Lowest and highest frequency of a fitted band with vctrl margin inside its window."""
    low, high = (band_frequency(fit, v) for v in (window[0] + margin, window[1] - margin))
    if not low < band_frequency(fit, 0.5 * (window[0] + window[1])) < high:
        raise SequenceError("band fit does not rise across its window")
    return low, high


def choose_hop(fit, lock_hz, step=HOP_STEP, window=(0.2, 0.5), margin=VCTRL_MARGIN,
               product=PRODUCT_RANGE, nint_range=(10, 20)):
    """The pair of divide values f and (1 + step) f for a hop inside one band.

    fit is the lock band's table (ln f at the VCO module's nodes). Both ends
    must lie in the band with vctrl margin inside the window, in the product
    range, and on register values. A pair with an end at the lock point wins, the one with more room
    to the nearer limit where both directions fit. Otherwise the pair with the
    most room is taken, started from the end nearer the lock point.
    """
    low, high = band_limits(fit, window, margin)
    low = max(low, product[0], nint_range[0] * FREF)
    high = min(high, product[1], (nint_range[1] + 1) * FREF * (1 - 1e-9))

    def on_grid(ratio):
        nint, nfrac = divide_words(ratio)
        return nint + nfrac / 65536

    def room(*ends):
        return min(min(hz - low, high - hz) for hz in ends) / (high - low)

    lock = on_grid(lock_hz / FREF)
    choices = []
    for end in (lock * (1 + step), lock / (1 + step)):
        end = on_grid(end)
        if room(lock * FREF, end * FREF) >= 0:
            choices.append((room(lock * FREF, end * FREF), end))
    if choices:
        return Hop(lock, max(choices)[1], False)

    if low * (1 + step) > high:
        raise SequenceError(f"no {step:.0%} pair fits between {low / 1e9:.4f} and "
                            f"{high / 1e9:.4f} GHz in the lock band")
    starts = np.linspace(low, high / (1 + step), PAIR_POINTS)
    best = max(starts, key=lambda hz: room(hz, hz * (1 + step)))
    pair = [on_grid(best / FREF), on_grid(best / FREF * (1 + step))]
    if room(*(ratio * FREF for ratio in pair)) < 0:
        raise SequenceError("pair left the band on the divide-value grid")
    start, end = sorted(pair, key=lambda ratio: abs(ratio * FREF - lock_hz))
    return Hop(start, end, True)


def target_frequency(ratio):
    return ratio * FREF


def lock_vctrl(time, vctrl, stop, cycles=64):
    """Mean vctrl over the last `cycles` reference cycles before stop."""
    time, vctrl = _trace(time, vctrl, "vctrl")
    start = stop - cycles / FREF
    if start < time[0] or stop > time[-1]:
        raise SequenceError("vctrl window outside the trace")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise SequenceError("too few vctrl samples in the window")
    return float(np.trapezoid(vctrl[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


# decks

# Every first stage (LOCKED, SEARCH_FAIL, the pump's start) comes later than
# this, so a first stage that ends sooner was an aborted analysis.
EARLIEST_STAGE = 0.5e-6


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise SequenceError(f"deck line {old.strip()!r} found {text.count(old)} times")
    return text.replace(old, new)


def staged_run(stages, stop, earliest=EARLIEST_STAGE):
    """Control lines that run the transient in stages and end it early.

    Each stage is ("when", condition), which runs until the condition holds,
    or ("after", seconds), which runs that much longer. A stage is skipped once
    the transient has reached stop, or when the first stage ended before
    earliest. A resume after the end of the analysis, or after an aborted
    one, starts it again from zero, and with d_cosim such a run can hang.
    """
    lines = [f"let tupelo_first = {earliest:.6e}"]
    for index, (kind, value) in enumerate(stages):
        if index:
            lines.append("delete all")
        if kind == "when":
            lines.append(f"stop when {value}")
        elif kind == "after":
            lines.append(f"let tupelo_until = tupelo_now + {value:.6e}")
            lines.append("stop when time > $&tupelo_until")
        else:
            raise SequenceError(f"unknown stage {kind!r}")
        if index == 0:
            lines.append("run")
        else:
            lines += [f"if tupelo_now < {stop * (1 - 1e-9):.9e}",
                      "if tupelo_first < tupelo_now", "resume", "end", "end"]
        lines.append("let tupelo_now = time[length(time) - 1]")
    lines.append("delete all")
    return lines


# The reference's kit inverters took about a third of these runs' CPU time,
# in transistor steps at both of its edges every cycle, while only bridges
# read ref_in here. These runs therefore drive ref_in from a PWL source that
# steps up at the start of each of its periods, where it repeats, so that a
# rising edge costs one breakpoint and the bridges see it at that time point.
# The falling edge, which times the register writes and the PFD's release,
# stays the pulse's own. The mark ahead of each rising edge must stay:
# without it ngspice missed the source's corners in some cycles and the
# bridges saw the edge up to 60 ps late. The mark ahead of the falling edge
# goes. The source is high before its first period, so its first rising edge
# comes one period after the pulse's, while the logic is still in reset.
REFERENCE_CHAIN = ("rref ref_src ref_a ", "xref1 ref_a ref_b ", "xref2 ref_b ref_in ",
                   "cref_b ref_b 0 ", "cref_in ref_in 0 ")


def direct_reference(text):
    """A deck whose reference drives ref_in itself, without the source resistance and inverters.

    The reference keeps the pulse's delay, period and falling edge and rises
    in one step where the pulse starts to rise. The mark before each offset
    pulse's end moves with the earlier rise.
    """
    number = r"([-+0-9.eE]+)"
    pulse = re.findall(rf"^vref ref_src 0 pulse\(0 \{{vdd\}} {' '.join([number] * 5)}\)$", text, re.M)
    marks = re.findall(rf"^vmarks marks 0 pwl\({' '.join([number] * 8)}\) r=0 td={number}$", text, re.M)
    if len(pulse) != 1 or len(marks) != 1 or "\nvref_late " in text or "\nvmarks_late " in text:
        raise SequenceError("the deck has no single plain reference pulse and marks")
    delay, rise, fall, width, period = (float(value) for value in pulse[0])
    if not rise + width + fall < period:
        raise SequenceError("the reference pulse does not fit in its period")
    corners = [(0.0, "{vdd}"), (rise + width, "{vdd}"), (rise + width + fall, "0"), (period, "0")]
    points = " ".join(f"{time:.6e} {value}" for time, value in corners)
    old = f"vref ref_src 0 pulse(0 {{vdd}} {' '.join(pulse[0])})"
    text = replace_once(text, f"\n{old}\n", f"\nvref ref_in 0 pwl({points}) r=0 td={delay:.6e}\n")

    # marks ahead of each rising edge and offset end
    times = [float(value) for value in marks[0][0:8:2]]
    if times[0] != 0 or abs(times[2] - period / 2) > 1e-15 or abs(times[3] - period) > 1e-15:
        raise SequenceError("the marks do not follow the reference's edges")
    old = "vmarks marks 0 pwl({}) r=0 td={}".format(" ".join(marks[0][:8]), marks[0][8])
    new = (f"vmarks marks 0 pwl(0 0 {times[1] - rise:.6e} 1 {period:.6e} 0) r=0 "
           f"td={float(marks[0][8]):.6e}")
    text = replace_once(text, f"\n{old}\n", f"\n{new}\n")

    for start in REFERENCE_CHAIN:
        lines = re.findall(rf"^{re.escape(start)}.*\n", text, re.M)
        if len(lines) != 1:
            raise SequenceError(f"deck line {start.strip()!r} found {len(lines)} times")
        text = text.replace(lines[0], "")
    return text


def edit_deck(text, stages=(), extra=(), stop=None):
    """A deck from model/behavioural.py with extra bench lines and a staged run."""
    if extra:
        text = replace_once(text, "\n.tran ", "\n" + "\n".join(extra) + "\n.tran ")
    if stages:
        text = replace_once(text, "\nrun\n", "\n" + "\n".join(staged_run(stages, stop)) + "\n")
    return text


def run_ngspice(folder, text, name="model"):
    """Run NAME.sp in folder as spice.run() does; returns (log text, CPU seconds of that ngspice).

    ngspice's own rusage reports wall time, which runs side by side stretch,
    so the CPU time comes from wait4 on the process.
    """
    output, cpu = spice.run_measured(folder, name, text, "TUPELO_MODEL_DONE", SequenceError)
    spice.statistics(output, SequenceError)
    return output, cpu


def run_deck(folder, text, osdi, vvp):
    """Run one deck in its own folder; returns (waves, log text, CPU seconds).

    osdi and vvp are the compiled model files, linked into the folder under
    the lower-case names that the deck uses.
    """
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for target, name in ((osdi, "vco_divider.osdi"), (vvp, "tupelo_model.vvp")):
        if not pathlib.Path(target).is_file():
            raise SequenceError(f"{target} missing (run make rtl va)")
        link = folder / name
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(target)
    raw = folder / "model.raw"
    if raw.exists():
        raw.unlink()
    output, cpu = run_ngspice(folder, text)
    try:
        waves = measure.read_raw(raw)
    except measure.MeasureError as error:
        raise SequenceError(str(error)) from error
    return waves, output, cpu


# bench

COLD_START_LIMIT = 5.0e-6
HOP_RUN = 1.5e-6
RESIDUAL_WINDOW = 256e-9

# Saving every probe of the model took a fifth of the deck's CPU time, so we
# save only what the figures and the plot read.
PROBES = ["v(phase)", "v(vctrl)", "v(locked)", "v(rst_a)", "v(b3)", "v(b2)", "v(b1)", "v(b0)"]

# The model lands its steps on its own edges and on breakpoints before the
# reference's, so between them the step may grow to 1 ns. Against 50 ps steps
# the cold start read the same at tt, ss and ff, and the hop's settling time
# moved by 30 ns at most, at ss, where its frequency error runs along the
# 100 ppm tolerance for about 100 ns.
MAX_STEP = 1e-9

# Where the lock point starts no pair, the timed hop runs in a second deck,
# because the cosimulation wrapper writes one hop a run. That deck starts in
# lock at the pair's start with the band held, and waits this many cycles
# after LOCKED so that the loop has settled before the hop. At ss, with the
# pump before its offset gear leg, the frequency then stayed within 20 ppm
# over the 400 ns before the hop, while 64 cycles left the release of gear
# still showing at 75 ppm.
SETTLE_WAIT = 128


def searched_band(fits, vmid, hz):
    """The band that the search should keep: of the highest band at or below hz
    at vmid and the next one up, the nearer in frequency."""
    at_vmid = [band_frequency(fits[band], vmid) for band in sorted(fits)]
    below = [band for band, value in enumerate(at_vmid) if value <= hz]
    band = below[-1] if below else 0
    if band < len(at_vmid) - 1 and abs(at_vmid[band + 1] - hz) < abs(at_vmid[band] - hz):
        band += 1
    return band


def sequence_plusargs(ratio, hop_ratio=None, wait=HOP_WAIT, band=None):
    nint, nfrac = divide_words(ratio)
    values = {"nint": nint, "nfrac": nfrac, "fractional": 1, "dither": 1, "offset": 1,
              "os": TOS_CODE, "band": band or 0, "override": int(band is not None), "gear": 1,
              "enable": 1}
    if hop_ratio is not None:
        hop_nint, hop_nfrac = divide_words(hop_ratio)
        values.update(hop_wait=wait, hop_nint=hop_nint, hop_nfrac=hop_nfrac)
    return [f"+{key}={value}" for key, value in values.items()]


def hop_time(log, locked_at, wait=HOP_WAIT):
    """Time of the hop's register write, from the line that the cosimulation wrapper prints.

    The wrapper prints $time in the precision of the whole Icarus run, which
    is 1 fs in the model and 1 ps for the logic alone. We take whichever
    reading lies wait reference cycles after LOCKED rose, within one cycle.
    """
    found = re.findall(r"tupelo_cosim: hop at (\d+) ps", log)
    if len(found) != 1:
        raise SequenceError(f"expected one hop in the log, found {len(found)}")
    expected = locked_at + wait / FREF
    readings = [int(found[0]) * unit for unit in (1e-12, 1e-15)]
    near = [value for value in readings if abs(value - expected) < 1 / FREF]
    if len(near) != 1:
        raise SequenceError(f"hop printed at {found[0]}, expected near {expected * 1e9:.1f} ns")
    return near[0]


def cold_start_and_hop(s, fits, measured, folder):
    """Run the cold start and the hop and measure both.

    s is run.setup()'s Setup, fits the ring fit of every band, measured the
    Blocks of the PFD, pump and bias. The hop runs in the cold start's deck
    when its pair starts at the lock point, and otherwise in a second deck.
    Where no pair fits the lock band, only the cold start runs. Returns the
    figures, the traces to plot and the pair choice's error, or None.
    """

    level = s.vdd / 2
    vmid = measured.bias.vmid if measured.bias is not None else s.vdd / 2
    planned_band = searched_band(fits, vmid, RATIO * FREF)
    try:
        hop, hop_error = choose_hop(fits[planned_band], RATIO * FREF), None
    except SequenceError as error:
        hop, hop_error = None, error
    in_cold_start = hop is not None and not hop.extra_hop
    after_lock = (HOP_WAIT + 2) / FREF + (HOP_RUN if in_cold_start else 0.0)
    stop = COLD_START_LIMIT + after_lock
    plusargs = sequence_plusargs(RATIO, hop.end if in_cold_start else None)
    text = behavioural.deck(s.header, s.netlists, fits, plusargs, stop, blocks=measured,
                            probes=PROBES, max_step=MAX_STEP, vdd=s.vdd)
    text = edit_deck(direct_reference(text), [("when", f"v(locked) > {level:g}"),
                                              ("after", after_lock)], stop=stop)
    waves, log, _ = run_deck(folder, text, behavioural.VCO_OSDI, behavioural.MODEL_VVP)
    figures, traces = measure_cold_start(waves, log, level, HOP_WAIT if in_cold_start else None)
    if hop is None:
        return figures, traces, hop_error
    band = figures["lock_band"]
    if band != planned_band and choose_hop(fits[band], RATIO * FREF) != hop:
        raise SequenceError(f"search kept band {band}, and the hop planned for band "
                            f"{planned_band} does not suit it")
    if in_cold_start:
        hop_figures, hop_traces = measure_hop(waves, hop, traces["hop"])
        figures.update(hop_figures)
        traces["hop_run"] = hop_traces
        return figures, traces, None

    # second deck, started in lock at the pair's start
    after_lock = (SETTLE_WAIT + 2) / FREF + HOP_RUN
    stop = COLD_START_LIMIT + after_lock
    plusargs = sequence_plusargs(hop.start, hop.end, SETTLE_WAIT, band)
    start_vctrl = behavioural.vctrl_for(fits, band, hop.start * FREF)
    text = behavioural.deck(s.header, s.netlists, fits, plusargs, stop, blocks=measured,
                            vctrl=start_vctrl, probes=PROBES, max_step=MAX_STEP, vdd=s.vdd)
    text = edit_deck(direct_reference(text), [("when", f"v(locked) > {level:g}"),
                                              ("after", after_lock)], stop=stop)
    waves, log, _ = run_deck(pathlib.Path(folder) / "hop", text, behavioural.VCO_OSDI,
                             behavioural.MODEL_VVP)
    locked = rising_edges(waves["time"], waves["v(locked)"], level)
    if len(locked) == 0:
        raise SequenceError("LOCKED never rose before the hop")
    at = hop_time(log, locked[0], SETTLE_WAIT)
    if bus_value(waves, [f"v(b{k})" for k in (3, 2, 1, 0)], at, level) != band:
        raise SequenceError(f"hop run left band {band}")
    hop_figures, hop_traces = measure_hop(waves, hop, at, settled_before=True)
    figures.update(hop_figures)
    traces["hop_run"] = hop_traces
    return figures, traces, None


def measure_cold_start(waves, log, level, wait=None):
    """Figures of a cold start and the traces to plot.

    wait None means that no hop follows and vctrl is averaged up to the end of
    the run; otherwise up to the hop that the log shows wait cycles after LOCKED.
    """
    time = waves["time"]
    release = rising_edges(time, waves["v(rst_a)"], level)
    if len(release) != 1:
        raise SequenceError(f"reset released {len(release)} times")
    first_lock = rising_edges(time, waves["v(locked)"], level)
    if len(first_lock) == 0:
        raise SequenceError("LOCKED never rose")
    hop = time[-1] if wait is None else hop_time(log, first_lock[0], wait)
    before = time <= hop
    cold_start = lock_time(time[before], waves["v(locked)"][before], release[0], level)
    bits = [f"v(b{k})" for k in (3, 2, 1, 0)]
    band = bus_value(waves, bits, release[0] + cold_start, level)
    figures = {
        "cold_start_us": cold_start * 1e6,
        "lock_band": band,
        "lock_vctrl_v": lock_vctrl(time, waves["v(vctrl)"], hop, cycles=HOP_WAIT),
    }
    traces = {"time": time, "vctrl": waves["v(vctrl)"], "release": release[0], "hop": hop}
    return figures, traces


def measure_hop(waves, hop, at, settled_before=False):
    """Figures of the hop that the logic made at time at, and its traces.

    With settled_before, the frequency over the window before the hop must
    already lie within the tolerance of the hop's start.
    """
    time = waves["time"]
    centres, frequency = window_frequency(time, waves["v(phase)"], WINDOW_CYCLES / FREF,
                                          0.25 / FREF)
    if settled_before:
        before = at - WINDOW_CYCLES / FREF / 2
        if before < centres[0]:
            raise SequenceError("hop too early to see the frequency before it")
        error = (np.interp(before, centres, frequency) / (hop.start * FREF) - 1) * 1e6
        if abs(error) > TOLERANCE_PPM:
            raise SequenceError(f"{error:.0f} ppm off the hop's start before the hop")
    target = hop.end * FREF
    settle = settle_time(centres, frequency, target, at)
    tail = centres > centres[-1] - RESIDUAL_WINDOW
    figures = {
        "hop_from_ghz": hop.start * FREF / 1e9,
        "hop_to_ghz": target / 1e9,
        "hop_ratio": hop.ratio,
        "hop_n": hop.end,
        "hop_settle_us": settle * 1e6,
        "hop_residual_ppm": float(np.max(np.abs(frequency[tail] / target - 1)) * 1e6),
    }
    traces = {"centres": centres, "frequency": frequency, "hop": at, "start": hop.start * FREF,
              "target": target}
    return figures, traces


FORMATS = {"lock_band": "{:d}", "lock_vctrl_v": "{:.4f}", "hop_from_ghz": "{:.5f}",
           "hop_to_ghz": "{:.5f}", "hop_ratio": "{:.4f}", "hop_n": "{:.5f}",
           "hop_residual_ppm": "{:.1f}"}


def bench(args):
    import blocks
    import ring
    import run

    cpu_start = spice.children_cpu()
    s = run.setup(args)

    # ring sweep and block measurements at this corner, side by side
    with concurrent.futures.ThreadPoolExecutor(1) as pool:
        parts = pool.submit(blocks.measure, s.header, s.netlists, s.workdir / "blocks")
        fits = behavioural.fit(ring.model_sweep(s.header, s.netlists, s.workdir / "ring", RATIO * FREF))
        measured = parts.result()

    figures, traces, hop_error = cold_start_and_hop(s, fits, measured, s.workdir / "sequence")
    for name, value in figures.items():
        print(f"{name} = " + FORMATS.get(name, "{:.3f}").format(value))
    print(f"cpu_s = {spice.children_cpu() - cpu_start:.0f}")
    if args.plot and hop_error is None:
        plot_sequence(traces, args.plot, s.corner)
    if hop_error is not None:
        raise hop_error


def plot_sequence(traces, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    hop = traces["hop_run"]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100)
    top.plot(traces["time"] * 1e6, traces["vctrl"], linewidth=0.8)
    top.axvline(traces["release"] * 1e6, color="grey", linestyle=":", linewidth=0.8)
    top.set_ylabel("vctrl (V)")
    top.set_title(f"Cold start and hop, model, {corner}, sequence bench")
    bottom.plot(hop["centres"] * 1e6, hop["frequency"] / 1e9, linewidth=0.8)
    for hz in (hop["start"], hop["target"]):
        bottom.axhline(hz / 1e9, color="grey", linewidth=0.5)
    bottom.axvline(hop["hop"] * 1e6, color="grey", linestyle=":", linewidth=0.8)
    bottom.set_ylabel(f"frequency (GHz, {WINDOW_CYCLES} cycles)")
    bottom.set_xlabel("time (us)")
    figure.tight_layout()
    pathlib.Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
