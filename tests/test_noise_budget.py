import dataclasses
import math

import numpy as np
import pytest
from numpy.polynomial import Polynomial
from scipy import signal

import logic_bench
import loop
import noise_budget as nb

FREF = 250e6
PLAN = nb.LoopPoint(icp=40e-6, r1=4.3e3, c1=34e-12, c2=1.5e-12, kvco=4.8e9, n=19.25, fref=FREF)


def first_order(f, fc):
    return 1 / (1 + 1j * np.asarray(f) / fc)


# integration

def test_white_phase_noise_integral():
    f = nb.frequency_grid()
    density = np.full_like(f, 3e-14)
    assert nb.integrate(f, density) == pytest.approx(3e-14 * (1e8 - 1e4), rel=1e-4)


def test_one_over_f_squared_integral():
    f = nb.frequency_grid()
    density = 1e-3 / f ** 2
    assert nb.integrate(f, density) == pytest.approx(1e-3 * (1 / 1e4 - 1 / 1e8), rel=1e-4)


def test_jitter_of_a_known_variance():
    f_out = 4.8125e9
    variance = (2 * math.pi * f_out * 1.7e-12) ** 2
    assert nb.jitter_ps(variance, f_out) == pytest.approx(1.7, rel=1e-9)


def test_noise_bandwidth_of_a_first_order_loop():
    # white edge noise through 2 pi f_out G with a single pole at fc
    fc, white = 5e6, 1e-30
    f = nb.frequency_grid()
    output = white * nb.transfer_squared("timing", f, first_order(f, fc), PLAN)
    exact = (2 * math.pi * PLAN.f_out) ** 2 * white * fc * (math.atan(1e8 / fc) - math.atan(1e4 / fc))
    assert nb.integrate(f, output) == pytest.approx(exact, rel=1e-4)
    # over all frequencies the noise bandwidth is pi fc / 2
    wide = nb.frequency_grid((1.0, 1e13))
    total = nb.integrate(wide, np.abs(first_order(wide, fc)) ** 2, (1.0, 1e13))
    assert total == pytest.approx(math.pi * fc / 2, rel=1e-3)


# G(f) and the transfers

def test_closed_loop_limits():
    low = nb.closed_loop(np.array([10.0]), PLAN)[0]
    assert abs(low - 1) < 1e-6
    high_f = np.array([1e11])
    high = nb.closed_loop(high_f, PLAN)[0]
    gain = loop.open_loop(high_f, PLAN.icp, PLAN.r1, PLAN.c1, PLAN.c2, PLAN.kvco, PLAN.n)[0]
    assert abs(high) < 1e-4
    assert abs(high) == pytest.approx(abs(gain), rel=1e-3)


def test_closed_loop_has_the_bandwidth_rows_minus_three_db():
    f3, _ = loop.closed_loop(PLAN.icp, PLAN.r1, PLAN.c1, PLAN.c2, PLAN.kvco, PLAN.n)
    g = nb.closed_loop(np.array([f3]), PLAN)[0]
    assert 20 * math.log10(abs(g)) == pytest.approx(-3.0, abs=0.01)


def test_pump_transfer_is_a_timing_error_of_charge_over_icp():
    # a current i for a whole cycle carries i T, which the pump cancels with
    # a lag of i T / Icp at the PFD
    f = np.array([1e3, 1e4])
    g = nb.closed_loop(f, PLAN)
    pump = nb.transfer_squared("pump", f, g, PLAN)
    timing = nb.transfer_squared("timing", f, g, PLAN)
    assert pump == pytest.approx(timing * (1 / FREF / PLAN.icp) ** 2, rel=1e-9)
    assert math.sqrt(pump[0]) == pytest.approx(2 * math.pi * PLAN.n / PLAN.icp, rel=1e-4)


def test_filter_transfer_is_the_open_ring_fm_above_the_loop():
    # a tone of a volts at f moves the ring's phase by Kvco a / f peak
    f = np.array([5e9])
    g = nb.closed_loop(f, PLAN)
    assert math.sqrt(nb.transfer_squared("filter", f, g, PLAN)[0]) == pytest.approx(PLAN.kvco / 5e9, rel=1e-3)
    assert nb.transfer_squared("phase", np.array([10.0]), nb.closed_loop(np.array([10.0]), PLAN), PLAN)[0] < 1e-12


def test_filter_and_ring_share_one_high_pass():
    f = nb.frequency_grid()
    g = nb.closed_loop(f, PLAN)
    ratio = nb.transfer_squared("filter", f, g, PLAN) / nb.transfer_squared("phase", f, g, PLAN)
    assert ratio == pytest.approx((PLAN.kvco / f) ** 2, rel=1e-9)


def test_share_scales_the_pump_source():
    f = nb.frequency_grid()
    g = nb.closed_loop(f, PLAN)
    full = nb.Source("pump", "pump", (1e3, 1e9), (1e-24, 1e-24))
    part = nb.Source("pump", "pump", (1e3, 1e9), (1e-24, 1e-24), share=0.01)
    assert nb.source_spectrum(part, f, g, PLAN) == pytest.approx(0.01 * nb.source_spectrum(full, f, g, PLAN))


# quantization

def test_quantization_total_power_closed_form():
    # (1 - z^-1)^2 on a white sequence of variance 1/12 holds 6/12 period^2
    band = (1.0, FREF / 2)
    f = nb.frequency_grid(band, 400)
    density = nb.quantization_spectrum(f, np.ones_like(f), FREF, dither_lsb=False)
    assert nb.integrate(f, density, band) == pytest.approx((2 * math.pi) ** 2 * 0.5, rel=1e-3)


def test_quantization_slope_is_second_order_in_phase():
    f = np.array([1e5, 2e5])
    density = nb.quantization_spectrum(f, np.ones(2), FREF, dither_lsb=False)
    assert density[1] / density[0] == pytest.approx(16, rel=1e-3)


def mash_phase(frac, samples):
    values = np.array(logic_bench.mash_model(19, frac, samples))
    return 2 * math.pi * nb.modulation_noise(values)


def test_quantization_power_against_mash_model():
    # an odd fraction, where the last stage's error is close to white
    phase = mash_phase(1024, 1 << 18)
    assert phase.var() == pytest.approx((2 * math.pi) ** 2 * 0.5, rel=0.02)


def test_quantization_spectrum_against_mash_model():
    phase = mash_phase(16384, 1 << 18)
    f, density = signal.welch(phase, fs=FREF, nperseg=4096)
    keep = (f > 0.02 * FREF) & (f < 0.45 * FREF)
    expected = nb.quantization_spectrum(f[keep], np.ones(keep.sum()), FREF)
    ratio_db = 10 * np.log10(density[keep] / expected)
    assert abs(ratio_db.mean()) < 0.2
    assert np.all(np.abs(ratio_db) < 2.0)


def test_quantization_jitter_in_band_against_mash_model():
    phase = mash_phase(16384, 1 << 19)
    f, density = signal.welch(phase, fs=FREF, nperseg=1 << 16)
    keep = (f >= 1e4) & (f <= 1e8)
    numeric = np.sum(density[keep] * np.abs(nb.closed_loop(f[keep], PLAN)) ** 2) * (f[1] - f[0])
    grid = nb.frequency_grid()
    closed = nb.integrate(grid, nb.quantization_spectrum(grid, nb.closed_loop(grid, PLAN), FREF))
    assert numeric == pytest.approx(closed, rel=0.05)


# track and distribution

def uniform_noise(bins, per_bin=3):
    """Values spread evenly over [-2, 2), the same count in every bin."""
    count = 4 * bins * per_bin
    return -2 + (np.arange(count) + 0.5) / (bins * per_bin)


def cubic_by_hand(a):
    """PNN and mean SNN variance of Q = K T (x + a x^3) under a uniform PMF on [-2, 2).

    The PMF-weighted line through x + a x^3 has slope 1 + a E[x^4]/E[x^2] =
    1 + 2.4 a, so the nonlinear part in periods is a (x^3 - 2.4 x)/(1 + 2.4 a).
    At phase s the four tracks are s - 2, s - 1, s and s + 1.
    """
    scale = a / (1 + 2.4 * a)
    s = Polynomial([0, 1])
    tracks = [s + k for k in (-2, -1, 0, 1)]
    parts = [scale * (x ** 3 - 2.4 * x) for x in tracks]
    pnn = sum(parts) / 4
    spread = sum(part ** 2 for part in parts) / 4 - pnn ** 2
    mean_variance = spread.integ()(1) - spread.integ()(0)
    return pnn, mean_variance


def test_cubic_curve_floor_by_hand():
    bins, a, gain = 128, 0.05, 40e-6
    period = 1 / 4.8125e9
    tracks = nb.Tracks(uniform_noise(bins), bins)
    phase = np.linspace(-3, 3, 6001) * period
    x = phase / period
    charge = gain * period * (x + a * x ** 3)
    nonlinear, lag, slope = nb.nonlinear_part(phase, charge, tracks, period)
    assert lag == pytest.approx(0.0, abs=1e-4 * period)
    assert slope == pytest.approx(gain * (1 + 2.4 * a), rel=1e-3)
    pnn, variance = nb.periodic_nonlinearity(tracks, nonlinear)
    pnn_exact, variance_exact = cubic_by_hand(a)
    centres = (np.arange(bins) + 0.5) / bins
    assert pnn == pytest.approx(pnn_exact(centres), abs=2e-4 * abs(pnn_exact(centres)).max())
    assert variance.mean() == pytest.approx(variance_exact, rel=2e-3)


def test_cubic_curve_spurs_by_hand():
    bins, a = 128, 0.05
    pnn_exact, _ = cubic_by_hand(a)
    centres = (np.arange(bins) + 0.5) / bins
    amplitudes = nb.spur_amplitudes(pnn_exact(centres))
    fine = (np.arange(100000) + 0.5) / 100000
    for harmonic in (1, 2, 3):
        coefficient = np.mean(pnn_exact(fine) * np.exp(-2j * math.pi * harmonic * fine))
        assert amplitudes[harmonic - 1] == pytest.approx(2 * abs(coefficient), rel=1e-3)


def test_linear_curve_folds_nothing():
    bins = 64
    period = 1 / 4.8125e9
    tracks = nb.Tracks(uniform_noise(bins), bins)
    phase = np.linspace(-3, 3, 61) * period
    charge = 40e-6 * phase
    nonlinear, _, slope = nb.nonlinear_part(phase, charge, tracks, period)
    assert np.abs(nonlinear).max() < 1e-9
    assert slope == pytest.approx(40e-6, rel=1e-9)


def test_offset_moves_the_lock_lag():
    # a fixed sink of Q0 a cycle is cancelled by an UP lag of Q0 / Iup
    period = 1 / 4.8125e9
    values = np.linspace(-2, 2, 401)
    probability = np.full(401, 1 / 401)
    phase = np.linspace(-1e-9, 2e-9, 301)
    charge = 40e-6 * phase - 40e-6 * 520e-12
    lag = nb.quiescent_lag(phase, charge, values, probability, period)
    assert lag == pytest.approx(520e-12, rel=1e-6)


def test_spur_level_of_a_known_tone():
    bins, amplitude = 128, 2e-3
    pnn = amplitude * np.cos(2 * math.pi * 3 * np.arange(bins) / bins)
    rows = nb.spur_table(nb.spur_amplitudes(pnn), 1e-3, FREF, lambda offset: 1.0)
    offset, level = max(rows, key=lambda row: row[1])
    assert offset == pytest.approx(3e-3 * FREF)
    assert level == pytest.approx(20 * math.log10(math.pi * amplitude), abs=1e-6)


def test_spur_variance_of_a_tone():
    # a sideband pair of L dBc each is a phase tone of 2 sqrt(L) rad peak
    level = -40.0
    beta = 2 * 10 ** (level / 20)
    assert nb.spur_variance([(1e6, level)]) == pytest.approx(beta ** 2 / 2)


def test_alias_folds_about_half_fref():
    assert nb.alias(1.01 * FREF, FREF) == pytest.approx(0.01 * FREF)
    assert nb.alias(0.75 * FREF, FREF) == pytest.approx(0.25 * FREF)


@pytest.mark.parametrize("rows", [
    [(1e6, -50.0), (2e6, -31.0), (3e6, -44.0)],
    [(3e6, -44.0), (2e6, -31.0), (1e6, -50.0)],
])
def test_worst_spur_in_either_order(rows):
    assert nb.worst_spur(rows) == (2e6, -31.0)


def test_worst_spur_ignores_tones_outside_the_band():
    rows = [(5e3, -10.0), (2e8, -12.0), (1e6, -60.0)]
    assert nb.worst_spur(rows) == (1e6, -60.0)


def test_fold_on_the_modulator_sequence():
    # a 5% UP/DN mismatch at the kink against the same curve moved 2.5 periods away
    values = logic_bench.mash_model(19, 1024, 1 << 17)
    f_out = (19 + 1024 / 65536) * FREF
    period = 1 / f_out
    phase = np.linspace(-4, 8, 1201) * period
    kinked = np.where(phase > 0, 40e-6 * phase, 42e-6 * phase)
    shifted = kinked - 40e-6 * 2.5 * period
    at_kink = nb.fold(phase, kinked, values, FREF, f_out)
    away = nb.fold(phase, shifted, values, FREF, f_out)
    assert at_kink.floor > 0
    assert at_kink.sequence_floor > 0.3 * at_kink.white_floor
    assert away.floor < 1e-3 * at_kink.floor
    assert away.lag == pytest.approx(2.5 * period, rel=1e-3)
    assert at_kink.step == pytest.approx((1024 + 0.5) / 65536, rel=1e-3)


# missing or garbled input

def test_nan_density_fails():
    f = nb.frequency_grid()
    with pytest.raises(nb.BudgetError):
        nb.resample([1e3, 1e6, 1e9], [1e-20, math.nan, 1e-22], f)
    density = np.full_like(f, 1e-20)
    density[5] = math.nan
    with pytest.raises(nb.BudgetError):
        nb.integrate(f, density)


def test_grid_short_of_the_band_fails():
    f = nb.frequency_grid()
    with pytest.raises(nb.BudgetError):
        nb.resample([2e4, 1e9], [1e-20, 1e-22], f)
    with pytest.raises(nb.BudgetError):
        nb.resample([1e3, 5e7], [1e-20, 1e-22], f)
    short = nb.frequency_grid((1e4, 5e7))
    with pytest.raises(nb.BudgetError):
        nb.integrate(short, np.ones_like(short))


@pytest.mark.parametrize("phase,charge", [
    ([], []),
    ([0.0, 1.0], [0.0]),
    (np.linspace(0, 1, 20), np.r_[np.zeros(19), math.nan]),
    (np.linspace(1, 0, 20), np.zeros(20)),
])
def test_garbled_charge_curve_fails(phase, charge):
    with pytest.raises(nb.BudgetError):
        nb.check_curve(phase, charge)


def test_curve_narrower_than_the_noise_fails():
    values = logic_bench.mash_model(19, 1024, 1 << 14)
    period = 1 / (19.0 * FREF)
    phase = np.linspace(-1, 1, 41) * period
    with pytest.raises(nb.BudgetError):
        nb.fold(phase, 40e-6 * phase, values, FREF, 19.0 * FREF)


def test_curve_of_the_wrong_sign_fails():
    values = logic_bench.mash_model(19, 1024, 1 << 14)
    period = 1 / (19.0 * FREF)
    phase = np.linspace(-5, 5, 201) * period
    with pytest.raises(nb.BudgetError):
        nb.fold(phase, -40e-6 * phase, values, FREF, 19.0 * FREF)


def test_bad_sources_fail():
    f = nb.frequency_grid()
    g = nb.closed_loop(f, PLAN)
    with pytest.raises(nb.BudgetError):
        nb.source_spectrum(nb.Source("x", "voltage", (1e3, 1e9), (1.0, 1.0)), f, g, PLAN)
    with pytest.raises(nb.BudgetError):
        nb.source_spectrum(nb.Source("x", "pump", (1e3, 1e9), (1.0, 1.0), share=0.0), f, g, PLAN)
    with pytest.raises(nb.BudgetError):
        nb.budget(PLAN, [])
    with pytest.raises(nb.BudgetError):
        nb.budget(dataclasses.replace(PLAN, kvco=math.nan), [nb.Source("x", "phase", (1e3, 1e9), (1.0, 1.0))])


def test_empty_spur_table_fails():
    with pytest.raises(nb.BudgetError):
        nb.worst_spur([])


# pump on-time

def test_integer_pump_runs_for_the_reset_overlap():
    shares = nb.pump_shares(50e-12, 520e-12, 0.0, FREF, offset=False)
    assert shares["both"] == pytest.approx(50e-12 * FREF)
    assert shares["up"] == 0 and shares["dn"] == 0
    assert sum(shares.values()) == pytest.approx(1.0)


@pytest.mark.parametrize("lag,both,up,down", [
    # UP [0, 570], DN [0, 520] and [520, 570]
    (520e-12, 570e-12, 0.0, 0.0),
    # UP [0, 650], DN [0, 520] and [600, 650]
    (600e-12, 570e-12, 80e-12, 0.0),
    # UP [0, 450], DN [0, 520]
    (400e-12, 450e-12, 0.0, 70e-12),
])
def test_offset_pump_states(lag, both, up, down):
    shares = nb.pump_shares(50e-12, 520e-12, lag, FREF, offset=True)
    assert shares["both"] == pytest.approx(both * FREF)
    assert shares["up"] == pytest.approx(up * FREF, abs=1e-12)
    assert shares["dn"] == pytest.approx(down * FREF, abs=1e-12)
    assert sum(shares.values()) == pytest.approx(1.0)


def test_pump_density_weights_each_state():
    densities = {"both": np.array([4.0]), "up": np.array([2.0]), "dn": np.array([1.0]), "off": np.array([0.5])}
    shares = {"both": 0.1, "up": 0.2, "dn": 0.0, "off": 0.7}
    assert nb.pump_density(densities, shares)[0] == pytest.approx(0.4 + 0.4 + 0.35)


def test_pump_state_without_noise_fails():
    with pytest.raises(nb.BudgetError):
        nb.pump_density({"both": np.array([1.0])}, {"both": 0.1, "off": 0.9})
    with pytest.raises(nb.BudgetError):
        nb.pump_density({"both": np.array([math.nan]), "off": np.array([1.0])}, {"both": 0.1, "off": 0.9})
    with pytest.raises(nb.BudgetError):
        nb.pump_shares(0.0, 520e-12, 520e-12, FREF, offset=True)
    with pytest.raises(nb.BudgetError):
        nb.pump_shares(50e-12, 520e-12, -1e-12, FREF, offset=True)


# the model bench's report on synthetic sources

def synthetic_results():
    import linear_bench
    f = np.array(linear_bench.NOISE_OFFSETS)
    f_out = 19.25 * FREF
    period = 1 / f_out
    phase = np.linspace(-6, 12, 1801) * period
    kinked = np.where(phase > 0, 40e-6 * phase, 41e-6 * phase)
    return {
        "pfd": (50e-12, 520e-12),
        "curve_offset": (phase, kinked - 40e-6 * 520e-12),
        "curve_plain": (phase, kinked),
        "ring": (f, 2 * 10 ** (-100 / 10) * (1e6 / f) ** 2),
        "filter": np.full_like(f, 1e-16),
        "timing": {"reference": np.full_like(f, 1e-34), "divider": np.full_like(f, 2e-34)},
        "pump": {state: np.full_like(f, 1e-23) for state in ("both", "up", "dn", "off")},
    }


def printed(text):
    figures = {}
    for line in text.splitlines():
        if line.startswith("#"):
            continue
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def test_report_adds_the_sources(capsys):
    import linear_bench
    report = linear_bench.noise_report(PLAN, synthetic_results(), [])
    text = capsys.readouterr().out
    assert "estimates from simulated device noise" in text
    figures = printed(text)
    integer = [figures[f"jitter_int_{name}_ps"] for name in ("ring", "filter", "pump", "reference", "divider")]
    assert figures["jitter_int_ps"] == pytest.approx(math.sqrt(sum(x * x for x in integer)), rel=1e-3)
    fractional = [figures[f"jitter_{name}_ps"] for name in
                  ("ring", "filter", "pump", "reference", "divider", "quantization", "folding", "spurs")]
    assert figures["jitter_frac_ps"] == pytest.approx(math.sqrt(sum(x * x for x in fractional)), rel=1e-3)
    assert "jitter_int_quantization_ps" not in figures
    assert figures["jitter_frac_ps"] > figures["jitter_int_ps"]
    assert figures["charge_gain_ua"] == pytest.approx(40, rel=0.01)
    assert figures["lock_lag_ps"] == pytest.approx(520, rel=0.01)
    assert figures["folded_floor_dbc_hz"] < figures["folded_floor_no_offset_dbc_hz"] - 40
    assert set(report) == {"integer", "fractional"}


def test_report_without_a_source_prints_no_jitter(capsys):
    import linear_bench
    results = synthetic_results()
    del results["ring"]
    assert linear_bench.noise_report(PLAN, results, ["ring: No module named 'ring_noise'"]) is None
    figures = printed(capsys.readouterr().out)
    assert "jitter_int_ps" not in figures and "jitter_frac_ps" not in figures
    assert "ibs_dbc" in figures


def test_report_away_from_the_jitter_corners_gives_spurs_only(capsys):
    import linear_bench
    results = synthetic_results()
    for name in ("ring", "pump", "filter", "timing", "pfd"):
        del results[name]
    assert linear_bench.noise_report(PLAN, results, [], jitter=False) is None
    text = capsys.readouterr().out
    figures = printed(text)
    assert "jitter_int_ps" not in figures and "ibs_dbc" in figures and "folded_floor_dbc_hz" in figures
    assert "only" in text


def test_report_with_a_garbled_source_fails():
    import linear_bench
    results = synthetic_results()
    results["filter"][3] = math.nan
    with pytest.raises(nb.BudgetError):
        linear_bench.noise_report(PLAN, results, [])


def test_noise_plot(tmp_path):
    import linear_bench
    report = linear_bench.noise_report(PLAN, synthetic_results(), [])
    path = tmp_path / "noise.png"
    nb.plot([("integer", report["integer"]), ("fractional", report["fractional"])], path, "synthetic")
    assert path.stat().st_size > 10000


def test_dither_random_walk_against_mash_model():
    # below about 500 kHz the accumulated LSB dither outweighs the shaped noise
    fraction = 16384
    values = logic_bench.mash_model(19, fraction, 1 << 20)
    phase = 2 * math.pi * nb.modulation_noise(values, 19 + (fraction + 0.5) / 65536)
    f, density = signal.welch(phase, fs=FREF, nperseg=1 << 17)
    keep = (f >= 2e4) & (f < 6e4)
    expected = nb.quantization_spectrum(f[keep], np.ones(keep.sum()), FREF)
    assert 10 * math.log10(density[keep].mean() / expected.mean()) == pytest.approx(0.0, abs=1.0)
    shaped_only = nb.quantization_spectrum(f[keep], np.ones(keep.sum()), FREF, dither_lsb=False)
    assert density[keep].mean() > 1e4 * shaped_only.mean()


def test_report_rejects_a_curve_in_the_wrong_units():
    import linear_bench
    results = synthetic_results()
    phase, charge = results["curve_offset"]
    results["curve_offset"] = (phase, charge * 1e3)
    with pytest.raises(nb.BudgetError):
        linear_bench.noise_report(PLAN, results, [])


def test_curve_phases_centre_on_the_lock_lag():
    import linear_bench
    plain = linear_bench.curve_phases(0.0)
    assert 0.0 in plain and plain.min() == pytest.approx(-0.62e-9) and plain.max() == pytest.approx(0.5e-9)
    offset = linear_bench.curve_phases(0.7e-9, offset=True)
    assert offset.min() == pytest.approx(0.08e-9) and offset.max() == pytest.approx(1.32e-9)
    assert np.sum(np.abs(offset - 0.7e-9) < 0.2e-9) >= 7
    high = linear_bench.curve_phases(1.0e-9, offset=True)
    assert high.max() < linear_bench.CURVE_LIMIT and high.max() == pytest.approx(1.38e-9)


@pytest.mark.parametrize("offset,shift,reached", [
    (False, -60e-12, True), (False, 60e-12, True), (True, -150e-12, True), (True, 150e-12, True),
    (False, 150e-12, False),
])
def test_curve_phases_reach_the_modulation_noise(offset, shift, reached):
    # the fold needs the curve across 415 ps on either side of the lock lag
    import linear_bench
    values = logic_bench.mash_model(19, 16384, 1 << 15)
    mean = 19 + 16384.5 / 65536
    centre = 0.7e-9 if offset else 0.0
    phase = linear_bench.curve_phases(centre, offset)
    charge = 40e-6 * (phase - centre - shift)
    if reached:
        folding = nb.fold(phase, charge, values, FREF, 19.25 * FREF, mean)
        assert folding.lag == pytest.approx(centre + shift, abs=1e-12)
    else:
        with pytest.raises(nb.BudgetError):
            nb.fold(phase, charge, values, FREF, 19.25 * FREF, mean)


@pytest.mark.parametrize("first,runs", [((-19e-15, -6e-15, 5e-15), 1), ((-5e-15, 2e-15, 9e-15), 1),
                                        ((-30e-15, -20e-15, -9e-15), 2), ((2e-15, 5e-15, 9e-15), 2)])
def test_offset_centre_scans_wide_only_when_needed(monkeypatch, tmp_path, first, runs):
    import types
    import linear_bench
    import pump_bench
    calls = []

    def charge_curve(header, netlists, workdir, vdd, vctrl, offset, phases):
        calls.append((offset, tuple(phases)))
        if len(calls) == 1:
            return np.array(first)
        return 40e-6 * (np.asarray(phases) - 1.25e-9)

    monkeypatch.setattr(pump_bench, "charge_curve", charge_curve)
    setup = types.SimpleNamespace(header="h", netlists=[], workdir=tmp_path, vdd=0.7)
    centre = linear_bench.offset_centre(setup, 0.35)
    assert len(calls) == runs and calls[0] == (True, linear_bench.SCAN_PHASES[:3])
    if runs == 2:
        assert calls[1] == (True, linear_bench.SCAN_PHASES)
        assert centre == pytest.approx(1.25e-9, rel=1e-9)
    else:
        assert centre == pytest.approx(np.interp(0.0, first, linear_bench.SCAN_PHASES[:3]), rel=1e-9)


def test_offset_centre_fails_without_a_crossing(monkeypatch, tmp_path):
    import types
    import linear_bench
    import pump_bench
    monkeypatch.setattr(pump_bench, "charge_curve", lambda *args: np.full(len(args[-1]), 3e-15))
    setup = types.SimpleNamespace(header="h", netlists=[], workdir=tmp_path, vdd=0.7)
    with pytest.raises(nb.BudgetError):
        linear_bench.offset_centre(setup, 0.35)


def test_sparse_curve_folds_like_a_dense_one():
    import linear_bench
    values = logic_bench.mash_model(19, 16384, 1 << 17)
    mean = 19 + 16384.5 / 65536
    f_out = 19.25 * FREF

    def kinked(phase):
        return np.where(phase > 0, 40e-6 * phase, 42e-6 * phase)

    dense = np.linspace(-1.4e-9, 1.4e-9, 2801)
    sparse = linear_bench.curve_phases(0.0)
    fine = nb.fold(dense, kinked(dense), values, FREF, f_out, mean)
    coarse = nb.fold(sparse, kinked(sparse), values, FREF, f_out, mean)
    assert 10 * math.log10(coarse.floor / fine.floor) == pytest.approx(0.0, abs=0.5)
    assert 20 * math.log10(coarse.amplitudes[0] / fine.amplitudes[0]) == pytest.approx(0.0, abs=1.5)


def test_track_and_distribution_against_the_sequence():
    # a bump of the charge curve at the lock lag, as where UP's end crosses
    # the offset's end, read off the modulated sequence itself
    fraction, samples = 1024, 1 << 17
    f_out = (19 + fraction / 65536) * FREF
    period = 1 / f_out
    mean = 19 + (fraction + 0.5) / 65536
    values = logic_bench.mash_model(19, fraction, samples)
    phase = np.linspace(-0.5e-9, 1.5e-9, 401)
    charge = 33e-6 * (phase - 0.5e-9) + 0.4e-15 * np.exp(-((phase - 0.55e-9) / 60e-12) ** 2)
    folding = nb.fold(phase, charge, values, FREF, f_out, mean)

    noise = nb.modulation_noise(values, mean)
    at = np.interp(folding.lag + period * noise, phase, charge)
    line = np.polyfit(noise, at, 1)
    residual = (at - np.polyval(line, noise)) / line[0]
    window = np.hanning(samples)
    spectrum = np.abs(np.fft.rfft(residual * window)) / window.sum() * 2
    k = int(round(folding.step * samples))
    direct = spectrum[k - 3:k + 4].max()
    assert 20 * math.log10(direct / folding.amplitudes[0]) == pytest.approx(0.0, abs=1.0)

    f, density = signal.welch(residual, fs=FREF, nperseg=4096)
    low = (f > 0) & (f < 0.05 * FREF)
    assert 10 * math.log10(np.median(density[low]) / folding.floor) == pytest.approx(0.0, abs=1.0)


# ngspice slots of the model bench

def test_slots_count_and_refuse_too_many():
    import linear_bench
    slots = linear_bench.Slots(3)
    with slots.hold(1):
        with slots.hold(2):
            assert slots.free == 0
        assert slots.free == 2
    assert slots.free == 3
    with pytest.raises(linear_bench.LinearError):
        with slots.hold(4):
            pass


def test_slots_hold_a_wide_job_until_the_others_end():
    import threading
    import linear_bench
    slots = linear_bench.Slots(3)
    seen = []

    def wide():
        with slots.hold(3):
            seen.append(slots.free)

    with slots.hold(1):
        worker = threading.Thread(target=wide)
        worker.start()
        for _ in range(10 ** 7):
            if slots.queue:
                break
        assert len(slots.queue) == 1 and not seen
    worker.join()
    assert seen == [0] and slots.free == 3
