"""Phase-noise budget of the loop: the G(f) parameterization, quantization noise and the pump's folding."""
import dataclasses
import math
import pathlib

import numpy as np

import loop

BAND = (1e4, 1e8)
POINTS_PER_DECADE = 200
MODULUS = 1 << 16
MASH_ORDER = 3
PHASE_BINS = 128
SPUR_HARMONICS = 48
# The white-floor estimate of Donnelly–Kennedy (Section IV-A) reads low
# because the stochastic part rolls off towards Nyquist, so the floor is also
# read off the sequence below this fraction of fref and the larger is kept.
FLOOR_READ_FRACTION = 0.05


class BudgetError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class LoopPoint:
    """The linear loop at one lock point. icp in A, r1 in ohm, c1 and c2 in F, kvco in Hz/V."""
    icp: float
    r1: float
    c1: float
    c2: float
    kvco: float
    n: float
    fref: float

    @property
    def f_out(self):
        return self.n * self.fref

    def check(self):
        for name in ("icp", "r1", "c1", "kvco", "n", "fref"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise BudgetError(f"loop {name} = {value!r} is not a positive number")
        if not (math.isfinite(self.c2) and self.c2 >= 0):
            raise BudgetError(f"loop c2 = {self.c2!r} is not a number >= 0")


@dataclasses.dataclass(frozen=True)
class Source:
    """One noise source as a one-sided density over frequency.

    kind names the units and the transfer to the output phase:
    phase (rad^2/Hz at the ring, through 1 - G), filter (V^2/Hz at vctrl with
    the loop open, through (1 - G) Kvco/f), pump (A^2/Hz while the pump
    conducts, through 2 pi N G / Icp, times share), timing (s^2/Hz of an edge
    at the PFD, through 2 pi f_out G).
    """
    name: str
    kind: str
    frequencies: tuple
    density: tuple
    share: float = 1.0


KINDS = ("phase", "filter", "pump", "timing")


# frequency grid and integration

def frequency_grid(band=BAND, per_decade=POINTS_PER_DECADE):
    low, high = band
    if not (0 < low < high):
        raise BudgetError(f"band {band} is not a rising pair of positive frequencies")
    count = int(round(per_decade * math.log10(high / low))) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


def integrate(f, density, band=BAND):
    """Integral of a one-sided density over band, trapezoidal in ln f.

    The grid must reach both ends of the band, since an integral over part of
    it would read low without saying so.
    """
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    if f.ndim != 1 or f.shape != density.shape or len(f) < 2:
        raise BudgetError("frequencies and density must be 1-D arrays of equal length, at least 2")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(density))):
        raise BudgetError("non-finite frequency or density")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise BudgetError("frequencies must be positive and rising")
    if np.any(density < 0):
        raise BudgetError("negative density")
    low, high = band
    if f[0] > low * (1 + 1e-9) or f[-1] < high * (1 - 1e-9):
        raise BudgetError(f"grid {f[0]:.4g} to {f[-1]:.4g} Hz does not cover {low:.4g} to {high:.4g} Hz")
    inside = (f > low) & (f < high)
    grid = np.concatenate([[low], f[inside], [high]])
    values = np.interp(np.log(grid), np.log(f), density)
    return float(np.trapezoid(values * grid, np.log(grid)))


def jitter_ps(variance_rad2, f_out):
    """rms jitter in ps of a carrier at f_out with the given phase variance."""
    if not (math.isfinite(variance_rad2) and variance_rad2 >= 0):
        raise BudgetError(f"phase variance {variance_rad2!r} is not a number >= 0")
    return math.sqrt(variance_rad2) / (2 * math.pi * f_out) * 1e12


def resample(frequencies, density, f, name="source"):
    """A one-sided density given on its own grid, interpolated in log-log onto f."""
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != density.shape or len(frequencies) < 2:
        raise BudgetError(f"{name}: frequencies and density must be 1-D arrays of equal length, at least 2")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(density))):
        raise BudgetError(f"{name}: non-finite frequency or density")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise BudgetError(f"{name}: frequencies must be positive and rising")
    if np.any(density <= 0):
        raise BudgetError(f"{name}: density must be positive everywhere")
    if frequencies[0] > f[0] * (1 + 1e-9) or frequencies[-1] < f[-1] * (1 - 1e-9):
        raise BudgetError(f"{name}: grid {frequencies[0]:.4g} to {frequencies[-1]:.4g} Hz does not cover "
                          f"{f[0]:.4g} to {f[-1]:.4g} Hz")
    return np.exp(np.interp(np.log(f), np.log(frequencies), np.log(density)))


# G(f) and the transfers (Perrott–Trott–Sodini, Section V)

def closed_loop(f, point):
    """G(f) = A/(1 + A) with A the open-loop gain that the bandwidth rows use."""
    point.check()
    gain = loop.open_loop(f, point.icp, point.r1, point.c1, point.c2, point.kvco, point.n)
    return gain / (1 + gain)


def transfer_squared(kind, f, g, point):
    """|H(f)|^2 from a source of the given kind to the output phase in rad."""
    f = np.asarray(f, dtype=float)
    if kind == "phase":
        return np.abs(1 - g) ** 2
    if kind == "filter":
        return np.abs(1 - g) ** 2 * (point.kvco / f) ** 2
    if kind == "pump":
        return np.abs(2 * math.pi * point.n / point.icp * g) ** 2
    if kind == "timing":
        return np.abs(2 * math.pi * point.f_out * g) ** 2
    raise BudgetError(f"unknown source kind {kind!r}")


def source_spectrum(source, f, g, point):
    """Output phase density (rad^2/Hz, one-sided) of one source."""
    if source.kind not in KINDS:
        raise BudgetError(f"{source.name}: unknown kind {source.kind!r}")
    if not (math.isfinite(source.share) and 0 < source.share <= 1):
        raise BudgetError(f"{source.name}: share {source.share!r} outside (0, 1]")
    density = resample(source.frequencies, source.density, f, source.name)
    return source.share * density * transfer_squared(source.kind, f, g, point)


# quantization noise (Perrott–Trott–Sodini, Section VI-D)

def quantization_spectrum(f, g, fref, order=MASH_ORDER, dither_lsb=True, modulus=MODULUS):
    """Output phase density (rad^2/Hz, one-sided) of the MASH's quantization noise.

    The divider accumulates the divide value, so the (1 - z^-1)^order shaping
    reaches the phase as (1 - z^-1)^(order - 1). The last stage's error is
    white with variance 1/12. The LSB dither enters unshaped at the input and
    is accumulated once. This is twice the two-sided density of eq. 18.
    """
    period = 1.0 / fref
    shaping = (2 * np.sin(np.pi * np.asarray(f, dtype=float) * period)) ** 2
    density = 2 * period * (2 * math.pi) ** 2 * shaping ** (order - 1) / 12
    if dither_lsb:
        density = density + 2 * period * (2 * math.pi) ** 2 * (0.25 / modulus ** 2) / shaping
    return density * np.abs(g) ** 2


def quantization_jitter_ps(point, band=BAND):
    f = frequency_grid(band)
    density = quantization_spectrum(f, closed_loop(f, point), point.fref)
    return jitter_ps(integrate(f, density, band), point.f_out)


def modulation_noise(divide_values, mean=None):
    """Accumulated divide-value error (VCO periods) after each reference cycle, about its mean.

    Give mean, the modulator's exact average N, where it is known. The sample
    mean of a finite run is a fraction over the run's length, which can lock
    the track phases onto a coarse lattice.
    """
    values = np.asarray(divide_values, dtype=float)
    if values.ndim != 1 or len(values) < 2 * PHASE_BINS:
        raise BudgetError("too few divide values for the modulation noise")
    if not np.all(np.isfinite(values)):
        raise BudgetError("non-finite divide value")
    if mean is None:
        mean = values.mean()
    elif not (math.isfinite(mean) and abs(mean - values.mean()) < 0.01):
        raise BudgetError(f"mean N {mean!r} is not that of the sequence ({values.mean():.6f})")
    accumulated = np.cumsum(values - mean)
    return accumulated - accumulated.mean()


# track and distribution (Donnelly–Kennedy, Sections III-B to III-E)

class Tracks:
    """The PMF of the modulation noise on bins of 1/bins of a VCO period, folded by track.

    probability[k, j] is the probability of track k at phase bin j, and
    centres[k, j] the value (VCO periods) there. Values one period apart lie
    on neighbouring tracks of the same phase.
    """

    def __init__(self, noise, bins=PHASE_BINS):
        noise = np.asarray(noise, dtype=float)
        if noise.ndim != 1 or len(noise) < bins or not np.all(np.isfinite(noise)):
            raise BudgetError("modulation noise must be a finite 1-D sequence longer than the phase bins")
        low, high = math.floor(noise.min()), math.floor(noise.max()) + 1
        tracks = high - low
        index = np.floor((noise - low) * bins).astype(int)
        index = np.clip(index, 0, tracks * bins - 1)
        counts = np.bincount(index, minlength=tracks * bins).astype(float)
        self.bins = bins
        self.index = index
        self.probability = (counts / counts.sum()).reshape(tracks, bins)
        self.centres = (low + (np.arange(tracks * bins) + 0.5) / bins).reshape(tracks, bins)
        if np.any(self.probability.sum(axis=0) == 0):
            raise BudgetError("a phase bin holds no sample, too few divide values for the tracks")


def periodic_nonlinearity(tracks, nonlinear):
    """PNN over the phase bins (Donnelly–Kennedy, eq. 17) and the SNN variance at each bin (eq. 19).

    nonlinear is the nonlinear part at each bin centre, in VCO periods.
    """
    nonlinear = np.asarray(nonlinear, dtype=float)
    if nonlinear.shape != tracks.probability.shape or not np.all(np.isfinite(nonlinear)):
        raise BudgetError("nonlinearity does not match the track bins")
    weight = tracks.probability / tracks.probability.sum(axis=0)
    pnn = (weight * nonlinear).sum(axis=0)
    variance = (weight * (nonlinear - pnn) ** 2).sum(axis=0)
    return pnn, variance


def spur_amplitudes(pnn, harmonics=SPUR_HARMONICS):
    """Peak amplitude (VCO periods) of each harmonic h = 1..harmonics of the PNN over one track period."""
    pnn = np.asarray(pnn, dtype=float)
    if harmonics >= len(pnn) // 2:
        raise BudgetError("more harmonics than the phase bins resolve")
    series = np.fft.rfft(pnn) / len(pnn)
    return 2 * np.abs(series[1:harmonics + 1])


def alias(frequency, fref):
    """Offset from the carrier of a tone at frequency after sampling at fref."""
    folded = np.mod(frequency, fref)
    return np.minimum(folded, fref - folded)


def spur_table(amplitudes, step, fref, g_of):
    """(offset Hz, dBc) of each harmonic of the PNN, with h * step * fref the harmonic's frequency.

    step is the mean divide-value fraction, g_of a function giving G at an
    offset. A tone of a periods peak at the PFD moves the output phase by
    2 pi a |G|, and a phase tone of beta rad peak is a sideband of (beta/2)^2.
    """
    rows = []
    for harmonic, amplitude in enumerate(amplitudes, start=1):
        offset = float(alias(harmonic * step * fref, fref))
        if offset <= 0:
            continue
        beta = 2 * math.pi * amplitude * abs(complex(g_of(offset)))
        rows.append((offset, 20 * math.log10(max(beta / 2, 1e-300))))
    return rows


def worst_spur(rows, band=BAND):
    """The largest spur (offset, dBc) inside band; fails on an empty or non-finite table."""
    inside = [(offset, level) for offset, level in rows if band[0] <= offset <= band[1]]
    if not inside:
        raise BudgetError("no spur inside the band")
    if not all(math.isfinite(level) for _, level in inside):
        raise BudgetError("non-finite spur level")
    return max(inside, key=lambda row: row[1])


# the pump's charge against phase

def check_curve(phase, charge):
    phase = np.asarray(phase, dtype=float)
    charge = np.asarray(charge, dtype=float)
    if phase.ndim != 1 or phase.shape != charge.shape or len(phase) < 8:
        raise BudgetError("charge curve must be two 1-D arrays of equal length, at least 8 points")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(charge))):
        raise BudgetError("non-finite point in the charge curve")
    if np.any(np.diff(phase) <= 0):
        raise BudgetError("charge curve phases must rise")
    return phase, charge


def smooth_curve(phase, charge):
    """Shape-preserving cubic through the measured points.

    Straight lines between sparse points would put a kink at every point,
    and each kink folds noise like a real one.
    """
    from scipy.interpolate import PchipInterpolator
    return PchipInterpolator(phase, charge, extrapolate=False)


def quiescent_lag(phase, charge, values, probability, period):
    """Lag t0 (s) at which the mean charge over the modulation noise is zero.

    The divider edge follows the reference by t0 + period * value, with value
    the modulation noise in VCO periods.
    """
    phase, charge = check_curve(phase, charge)
    curve = smooth_curve(phase, charge)
    low = phase[0] - period * values.min()
    high = phase[-1] - period * values.max()
    if not low < high:
        raise BudgetError("charge curve is narrower than the modulation noise")

    def mean_charge(lag):
        return float(np.sum(probability * curve(lag + period * values)))

    grid = np.linspace(low, high, 201)
    means = np.array([mean_charge(lag) for lag in grid])
    crossings = np.nonzero(np.sign(means[:-1]) * np.sign(means[1:]) <= 0)[0]
    if len(crossings) == 0:
        raise BudgetError("the mean charge never crosses zero inside the curve, no lock point")
    if len(crossings) > 1 and np.any(np.diff(crossings) > 1):
        raise BudgetError("the mean charge crosses zero more than once")
    k = crossings[0]
    from scipy.optimize import brentq
    if means[k] == 0:
        return float(grid[k])
    return float(brentq(mean_charge, grid[k], grid[k + 1], xtol=1e-16))


def nonlinear_part(phase, charge, tracks, period):
    """Nonlinear part of the charge curve at each track bin, in VCO periods, with the lock lag and gain.

    The linear part is the least-squares line weighted by the PMF, so that the
    remainder carries the least variance. Dividing by its slope refers the
    charge to a timing error at the PFD, and by period to VCO periods.
    """
    values = tracks.centres.ravel()
    probability = tracks.probability.ravel()
    lag = quiescent_lag(phase, charge, values, probability, period)
    charge_at = smooth_curve(*check_curve(phase, charge))(lag + period * values)
    mean_value = np.sum(probability * values)
    mean_charge = np.sum(probability * charge_at)
    spread = np.sum(probability * (values - mean_value) ** 2)
    slope = np.sum(probability * (values - mean_value) * (charge_at - mean_charge)) / spread
    if not slope > 0:
        raise BudgetError("charge does not rise with the divider's lag, the curve's sign is swapped")
    residual = charge_at - mean_charge - slope * (values - mean_value)
    return (residual / slope).reshape(tracks.probability.shape), lag, slope / period


def sequence_floor(noise, tracks, nonlinear, pnn, fref, read_fraction=FLOOR_READ_FRACTION):
    """One-sided density (VCO periods^2/Hz) of the SNN sequence, averaged below read_fraction * fref."""
    from scipy import signal
    flat_index = tracks.index
    snn = nonlinear.ravel()[flat_index] - pnn[flat_index % tracks.bins]
    segment = min(len(snn), 4096)
    frequencies, density = signal.welch(snn, fs=fref, nperseg=segment, detrend=False)
    low = (frequencies > 0) & (frequencies <= read_fraction * fref)
    if not np.any(low):
        raise BudgetError("no frequency below the floor's read limit")
    return float(density[low].mean())


@dataclasses.dataclass
class Folding:
    floor: float          # one-sided SNN density at the PFD, VCO periods^2/Hz
    white_floor: float    # Donnelly–Kennedy, eq. 20
    sequence_floor: float
    amplitudes: np.ndarray  # PNN harmonics, VCO periods peak
    step: float           # mean divide-value fraction
    lag: float            # lock lag at the PFD, s
    gain: float           # slope of the charge curve, A


def fold(phase, charge, divide_values, fref, f_out, mean=None, bins=PHASE_BINS):
    """Folded floor and PNN harmonics of a charge curve under one modulator sequence."""
    values = np.asarray(divide_values, dtype=float)
    noise = modulation_noise(values, mean)
    tracks = Tracks(noise, bins)
    period = 1.0 / f_out
    nonlinear, lag, gain = nonlinear_part(phase, charge, tracks, period)
    pnn, variance = periodic_nonlinearity(tracks, nonlinear)
    white = 2 * float(variance.mean()) / fref
    measured = sequence_floor(noise, tracks, nonlinear, pnn, fref)
    step = float(np.mod(values.mean() if mean is None else mean, 1.0))
    return Folding(floor=max(white, measured), white_floor=white, sequence_floor=measured,
                   amplitudes=spur_amplitudes(pnn), step=step, lag=lag, gain=gain)


def folding_spectrum(f, g, folding):
    """Output phase density (rad^2/Hz, one-sided) of the folded floor."""
    return (2 * math.pi) ** 2 * folding.floor * np.abs(g) ** 2


def spur_variance(rows, band=BAND):
    """Phase variance (rad^2) of the tones inside band; a sideband of L dBc carries 2 * 10^(L/10)."""
    return sum(2 * 10 ** (level / 10) for offset, level in rows if band[0] <= offset <= band[1])


# the budget

@dataclasses.dataclass
class Budget:
    frequencies: np.ndarray
    spectra: dict          # name -> one-sided rad^2/Hz
    variances: dict        # name -> rad^2 over the band
    f_out: float

    def share_ps(self, name):
        return jitter_ps(self.variances[name], self.f_out)

    def total_ps(self):
        return jitter_ps(sum(self.variances.values()), self.f_out)


def budget(point, sources, quantization=False, folding=None, spurs=None, band=BAND):
    """Output phase noise by source and its variance over band.

    sources is a list of Source, quantization adds the MASH's noise, folding
    a Folding from the pump's curve and spurs a spur table whose tones inside
    the band are counted.
    """
    if not sources:
        raise BudgetError("no device noise source")
    names = [source.name for source in sources]
    if len(set(names)) != len(names):
        raise BudgetError("a source is named twice")
    f = frequency_grid(band)
    g = closed_loop(f, point)
    spectra = {source.name: source_spectrum(source, f, g, point) for source in sources}
    if quantization:
        spectra["quantization"] = quantization_spectrum(f, g, point.fref)
    if folding is not None:
        spectra["folding"] = folding_spectrum(f, g, folding)
    variances = {name: integrate(f, density, band) for name, density in spectra.items()}
    if spurs is not None:
        variances["spurs"] = spur_variance(spurs, band)
    return Budget(frequencies=f, spectra=spectra, variances=variances, f_out=point.f_out)


# the pump's on-time

def pump_shares(treset, tos, lag, fref, offset):
    """Share of a reference cycle in each pump state: both on, UP alone, DN alone, off.

    Without the offset the loop locks with both pulses lasting the reset
    overlap. With it UP runs from the reference edge to lag + treset, and DN
    for the offset's tos from the reference edge and for treset after the
    divider edge.
    """
    for name, value in (("treset", treset), ("tos", tos), ("lag", lag)):
        if not math.isfinite(value):
            raise BudgetError(f"{name} = {value!r} is not a number")
    if treset <= 0:
        raise BudgetError(f"reset overlap {treset!r} s is not positive")
    period = 1.0 / fref
    if not offset:
        both, up, down = treset, 0.0, 0.0
    else:
        if tos <= 0 or lag < 0:
            raise BudgetError(f"offset mode needs tos > 0 and a lagging divider (tos {tos!r}, lag {lag!r})")
        up_end = lag + treset
        pieces = sorted([(0.0, tos), (lag, lag + treset)])
        down_total, overlap, reach = 0.0, 0.0, -math.inf
        for start, end in pieces:
            start = max(start, reach)
            if end > start:
                down_total += end - start
                overlap += max(0.0, min(end, up_end) - start)
                reach = end
        both, up, down = overlap, up_end - overlap, down_total - overlap
    off = period - both - up - down
    if off < 0:
        raise BudgetError("pump states last longer than a reference cycle")
    return {"both": both / period, "up": up / period, "dn": down / period, "off": off / period}


def pump_density(densities, shares):
    """Cycle-average current density (A^2/Hz) from the density in each state and its share."""
    missing = [state for state, share in shares.items() if share > 0 and state not in densities]
    if missing:
        raise BudgetError(f"no pump noise for state {missing[0]}")
    total = None
    for state, share in shares.items():
        if share <= 0:
            continue
        density = np.asarray(densities[state], dtype=float)
        if not (np.all(np.isfinite(density)) and np.all(density > 0)):
            raise BudgetError(f"pump noise for state {state} is not positive and finite")
        total = share * density if total is None else total + share * density
    return total


# plot

def plot(budgets, path, title):
    """Output phase noise by source, one panel for each (label, Budget)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(budgets), figsize=(6, 4), dpi=100, sharey=True)
    axes = np.atleast_1d(axes)
    for axis, (label, result) in zip(axes, budgets):
        f = result.frequencies
        total = sum(result.spectra.values())
        for name, density in result.spectra.items():
            axis.semilogx(f, 10 * np.log10(density / 2), linewidth=0.8, label=name)
        axis.semilogx(f, 10 * np.log10(total / 2), color="black", linewidth=1.2, label="total")
        axis.set_title(f"{label}, {result.total_ps():.2f} ps", fontsize=8)
        axis.set_xlabel("offset (Hz)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, which="major", linewidth=0.3)
    axes[0].set_ylabel("L(f) (dBc/Hz)", fontsize=8)
    axes[0].set_ylim(-190, -70)
    axes[-1].legend(fontsize=6, loc="lower left")
    figure.suptitle(title, fontsize=8)
    figure.tight_layout()
    pathlib.Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
