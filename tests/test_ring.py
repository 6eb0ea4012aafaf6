import math
import pathlib

import numpy as np
import pytest

import ring

VDD = 0.7
FREQUENCY = 4.8125e9
DUTY = 0.3


def waveform(frequency=FREQUENCY, duty=DUTY, stop=4e-9, step=1e-12):
    """Complementary outputs, high for duty of each period, with the first rise at a known time."""
    time = np.arange(0.0, stop, step)
    level = math.cos(math.pi * duty)
    shape = np.tanh(8 * (np.sin(2 * math.pi * frequency * time) - level))
    ckp = VDD / 2 * (1 + shape)
    return time, ckp, VDD - ckp


def rise_times(frequency=FREQUENCY, duty=DUTY):
    first = math.asin(math.cos(math.pi * duty)) / (2 * math.pi * frequency)
    return first + np.arange(20) / frequency


def write_point(path, time, ckp, ckn, current=-1e-3, rows=None):
    lines = [" time v(ckp) v(ckn) i(vsup) v(vdd)"]
    for t, p, n in zip(time, ckp, ckn):
        lines.append(f" {t:.9e} {p:.9e} {n:.9e} {current:.9e} {VDD:.9e}")
    if rows is not None:
        lines = lines[:rows]
    path.write_text("\n".join(lines) + "\n")


# frequency from edges

def test_known_frequency():
    time, ckp, ckn = waveform()
    frequency, _, _ = ring.oscillation(time, ckp, ckn, swing_min=VDD / 2)
    assert frequency == pytest.approx(FREQUENCY, rel=1e-3)


def test_half_frequency_is_not_mistaken():
    time, ckp, ckn = waveform(frequency=FREQUENCY / 2, stop=8e-9)
    frequency, _, _ = ring.oscillation(time, ckp, ckn, swing_min=VDD / 2)
    assert frequency == pytest.approx(FREQUENCY / 2, rel=1e-3)
    assert abs(frequency / FREQUENCY - 1) > 0.4


def test_edges_are_rising_edges_of_ckp():
    time, ckp, ckn = waveform()
    _, edges, duty = ring.oscillation(time, ckp, ckn, swing_min=VDD / 2)
    expected = rise_times()[3:3 + len(edges)]
    assert np.max(np.abs(edges - expected)) < 1e-13
    assert duty == pytest.approx(DUTY, abs=0.01)


def test_swapped_outputs_move_the_edges():
    time, ckp, ckn = waveform()
    _, edges, duty = ring.oscillation(time, ckn, ckp, swing_min=VDD / 2)
    assert duty == pytest.approx(1 - DUTY, abs=0.01)
    expected = rise_times()[3:3 + len(edges)]
    assert np.min(np.abs(edges - expected)) > 0.1 / FREQUENCY


def test_stopped_ring_raises():
    time = np.arange(0.0, 4e-9, 1e-12)
    with pytest.raises(ring.RingError):
        ring.oscillation(time, np.full_like(time, VDD), np.zeros_like(time), swing_min=VDD / 2)


def test_small_swing_raises():
    time, ckp, ckn = waveform()
    with pytest.raises(ring.RingError):
        ring.oscillation(time, 0.3 + 0.1 * ckp, 0.3 + 0.1 * ckn, swing_min=VDD / 2)


def test_too_few_edges_raise():
    time, ckp, ckn = waveform(stop=1e-9)
    with pytest.raises(ring.RingError):
        ring.oscillation(time, ckp, ckn, swing_min=VDD / 2)


def chirp(start_hz, settle_s, tau=0.3e-9, stop=6e-9, step=1e-12):
    """Outputs whose frequency starts at start_hz and settles to FREQUENCY with time constant tau,
    or jumps to start_hz after settle_s when tau is None."""
    time = np.arange(0.0, stop, step)
    if tau is None:
        hz = np.where(time < settle_s, FREQUENCY, start_hz)
    else:
        hz = FREQUENCY + (start_hz - FREQUENCY) * np.exp(-time / tau)
    phase = 2 * math.pi * np.cumsum(hz) * step
    ckp = VDD / 2 * (1 + np.tanh(8 * np.sin(phase)))
    return time, ckp, VDD - ckp


def test_fixed_count_of_periods_after_the_skipped_edges():
    time, ckp, ckn = chirp(1.2 * FREQUENCY, 2e-9, tau=None)
    frequency, edges, _ = ring.oscillation(time, ckp, ckn, VDD / 2, skip=2, periods=4)
    assert len(edges) == 5
    assert frequency == pytest.approx(FREQUENCY, rel=1e-3)
    with pytest.raises(ring.RingError, match="not settled"):
        ring.oscillation(time, ckp, ckn, VDD / 2, skip=2)


def test_too_few_edges_for_the_periods_raise():
    time, ckp, ckn = waveform(stop=2e-9)
    with pytest.raises(ring.RingError):
        ring.oscillation(time, ckp, ckn, VDD / 2, skip=3, periods=8)


def test_start_up_that_is_not_over_fails():
    time, ckp, ckn = chirp(1.05 * FREQUENCY, None)
    with pytest.raises(ring.RingError, match="start-up"):
        ring.oscillation(time, ckp, ckn, VDD / 2, skip=2, periods=4, settle=0.003)
    frequency, _, _ = ring.oscillation(time, ckp, ckn, VDD / 2, skip=12, periods=4, settle=0.003)
    assert frequency == pytest.approx(FREQUENCY, rel=1e-3)


# waveform files

def test_point_file(tmp_path):
    time, ckp, ckn = waveform()
    path = tmp_path / "point0.txt"
    write_point(path, time, ckp, ckn, current=-1e-3)
    frequency, power, duty = ring.measure_point(path, ring.Plan(1e-12, time[-1]))
    assert frequency == pytest.approx(FREQUENCY, rel=1e-3)
    assert power == pytest.approx(1e-3 * VDD, rel=1e-6)
    assert duty == pytest.approx(DUTY, abs=0.01)


def test_missing_file_raises(tmp_path):
    with pytest.raises(ring.RingError):
        ring.measure_point(tmp_path / "point0.txt", ring.Plan(1e-12, 4e-9))


def test_truncated_file_raises(tmp_path):
    time, ckp, ckn = waveform()
    path = tmp_path / "point0.txt"
    write_point(path, time, ckp, ckn, rows=len(time) // 2)
    with pytest.raises(ring.RingError):
        ring.measure_point(path, ring.Plan(1e-12, time[-1]))


def test_cut_line_raises(tmp_path):
    time, ckp, ckn = waveform()
    path = tmp_path / "point0.txt"
    write_point(path, time, ckp, ckn)
    text = path.read_text()
    path.write_text(text[:len(text) - 30])
    with pytest.raises(ring.RingError):
        ring.measure_point(path, ring.Plan(1e-12, time[-1]))


def test_header_only_raises(tmp_path):
    path = tmp_path / "point0.txt"
    path.write_text(" time v(ckp) v(ckn) i(vsup) v(vdd)\n")
    with pytest.raises(ring.RingError):
        ring.measure_point(path, ring.Plan(1e-12, 4e-9))


def two_tones(first_hz, second_hz, change_s, stop=5e-9, step=1e-12):
    """Outputs at first_hz up to change_s and second_hz after it, in one waveform."""
    time = np.arange(0.0, stop, step)
    hz = np.where(time < change_s, first_hz, second_hz)
    phase = 2 * math.pi * np.cumsum(hz) * step
    ckp = VDD / 2 * (1 + np.tanh(8 * np.sin(phase)))
    return time, ckp, VDD - ckp


def two_segments(change_s, stop, step=1e-12):
    return ring.BandRun(7, step, (ring.Segment(0.2, 0.0, change_s, 2, 4),
                                  ring.Segment(0.3, change_s, stop, 2, 4)))


@pytest.mark.parametrize("first, second", [(4.0e9, 5.0e9), (5.0e9, 4.0e9)])
def test_band_run_measures_each_segment(tmp_path, first, second):
    time, ckp, ckn = two_tones(first, second, 2.5e-9)
    path = tmp_path / "run0.txt"
    write_point(path, time, ckp, ckn)
    results = ring.measure_band_run(path, two_segments(2.5e-9, time[-1]))
    assert sorted(results) == [(7, 0.2), (7, 0.3)]
    assert results[(7, 0.2)][0] == pytest.approx(ring.trap_corrected(first, 1e-12), rel=1e-3)
    assert results[(7, 0.3)][0] == pytest.approx(ring.trap_corrected(second, 1e-12), rel=1e-3)


def test_band_run_cut_short_fails(tmp_path):
    time, ckp, ckn = two_tones(4.0e9, 5.0e9, 2.5e-9)
    path = tmp_path / "run0.txt"
    write_point(path, time, ckp, ckn, rows=len(time) // 2)
    with pytest.raises(ring.RingError):
        ring.measure_band_run(path, two_segments(2.5e-9, time[-1]))
    with pytest.raises(ring.RingError):
        ring.measure_band_run(tmp_path / "missing.txt", two_segments(2.5e-9, time[-1]))


def test_segment_without_its_edges_fails(tmp_path):
    time, ckp, ckn = two_tones(4.0e9, 5.0e9, 2.5e-9)
    path = tmp_path / "run0.txt"
    write_point(path, time, ckp, ckn)
    run = two_segments(4.2e-9, time[-1])
    with pytest.raises(ring.RingError, match="vctrl 0.3"):
        ring.measure_band_run(path, run)


def test_trap_correction():
    # 32 steps a period lag f by TRAP_ERROR / 1024
    assert ring.trap_corrected(4e9, 1 / (32 * 4e9)) == pytest.approx(4e9 / (1 - ring.TRAP_ERROR / 1024), rel=1e-12)
    assert ring.trap_corrected(4e9, 1 / (64 * 4e9)) / 4e9 - 1 == pytest.approx(ring.TRAP_ERROR / 4096, rel=1e-3)
    with pytest.raises(ring.RingError):
        ring.trap_corrected(4e9, 1 / (6 * 4e9))


# band overlap

def table_from(edges):
    table = {}
    for band, (low, high) in edges.items():
        table[(band, 0.2)] = low
        table[(band, 0.5)] = high
    return table


def test_overlap_of_uniform_bands():
    edges = {0: (2.0e9, 3.0e9), 1: (2.8e9, 3.8e9), 2: (3.6e9, 4.6e9), 3: (4.4e9, 5.4e9)}
    assert ring.least_overlap(edges) == pytest.approx(20.0)


@pytest.mark.parametrize("worst_at_top", [False, True])
def test_overlap_picks_the_worst_pair_in_either_place(worst_at_top):
    edges = {0: (2.0e9, 3.0e9), 1: (2.8e9, 3.8e9), 2: (3.6e9, 4.6e9), 3: (4.4e9, 5.4e9)}
    if worst_at_top:
        edges[3] = (4.55e9, 5.55e9)
    else:
        edges[0] = (1.85e9, 2.85e9)
    assert ring.least_overlap(edges) == pytest.approx(5.0)


def test_overlap_uses_the_wider_span():
    edges = {0: (2.0e9, 3.0e9), 1: (2.9e9, 4.9e9)}
    assert ring.least_overlap(edges) == pytest.approx(5.0)
    assert ring.least_overlap({0: edges[1], 1: edges[0]}) == pytest.approx(5.0)


def test_gap_is_negative():
    edges = {0: (2.0e9, 3.0e9), 1: (3.1e9, 4.1e9), 2: (4.0e9, 5.2e9)}
    assert ring.least_overlap(edges) == pytest.approx(-10.0)


def test_pairs_outside_the_range_do_not_count():
    edges = {0: (1.0e9, 1.5e9), 1: (1.6e9, 2.4e9), 2: (2.3e9, 3.3e9), 3: (3.0e9, 5.2e9)}
    assert ring.least_overlap(edges) == pytest.approx(100 * 0.3 / 2.2)


def test_band_edges_from_a_sweep_table():
    edges = {0: (2.0e9, 3.0e9), 1: (2.8e9, 3.8e9)}
    assert ring.band_edges(table_from(edges)) == edges


def test_single_band_raises():
    with pytest.raises(ring.RingError):
        ring.least_overlap({0: (2.0e9, 3.0e9)})


# operating point

def test_place_vctrl_on_an_exponential_curve():
    vctrls = (0.2, 0.275, 0.35, 0.425, 0.5)
    frequencies = [FREQUENCY * math.exp(1.0 * (v - 0.3)) for v in vctrls]
    vctrl, f_hz, kvco = ring.place_vctrl(vctrls, frequencies, FREQUENCY)
    assert vctrl == pytest.approx(0.3, abs=1e-6)
    assert f_hz == pytest.approx(FREQUENCY, rel=1e-6)
    assert kvco == pytest.approx(FREQUENCY, rel=1e-3)


def test_place_vctrl_uses_the_local_slope():
    vctrls = (0.2, 0.35, 0.5)
    frequencies = [4.0e9, 4.4e9, 6.0e9]
    vctrl, _, kvco = ring.place_vctrl(vctrls, frequencies, 4.8e9)
    slope = math.log(6.0 / 4.4) / 0.15
    assert vctrl == pytest.approx(0.35 + math.log(4.8 / 4.4) / slope, abs=1e-9)
    assert kvco == pytest.approx(4.8e9 * slope, rel=1e-9)
    vctrl, _, kvco = ring.place_vctrl(vctrls[::-1], frequencies[::-1], 4.2e9)
    assert kvco == pytest.approx(4.2e9 * math.log(1.1) / 0.15, rel=1e-9)


def test_place_vctrl_outside_the_window_extrapolates():
    vctrls = (0.2, 0.35, 0.5)
    frequencies = [FREQUENCY * math.exp(2.0 * (v - 0.35)) for v in vctrls]
    vctrl, _, _ = ring.place_vctrl(vctrls, frequencies, FREQUENCY * math.exp(0.4))
    assert vctrl == pytest.approx(0.55, abs=1e-9)
    vctrl, _, _ = ring.place_vctrl(vctrls, frequencies, FREQUENCY * math.exp(-0.5))
    assert vctrl == pytest.approx(0.10, abs=1e-9)


def test_falling_tuning_raises():
    with pytest.raises(ring.RingError):
        ring.place_vctrl((0.2, 0.35, 0.5), [5e9, 4.5e9, 4e9], 4.8e9)
    with pytest.raises(ring.RingError):
        ring.place_vctrl((0.2, 0.35, 0.5), [4e9, 4.5e9, 4.4e9], 4.8e9)


# tuning slope along the window

WINDOW_POINTS = (0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5)


def sweep_table(curves):
    return {(band, v): f for band, frequencies in curves.items() for v, f in zip(WINDOW_POINTS, frequencies)}


def exponential(f35, per_volt):
    return [f35 * math.exp(per_volt * (v - 0.35)) for v in WINDOW_POINTS]


def affine(f02, f05):
    return [f02 + (f05 - f02) * (v - 0.2) / 0.3 for v in WINDOW_POINTS]


def test_exponential_tuning_has_ratio_one():
    table = sweep_table({3: exponential(3.5e9, 1.1), 4: exponential(4.4e9, 1.1)})
    ratio, _ = ring.kvco_ratio(table, WINDOW_POINTS)
    assert ratio == pytest.approx(1.0, abs=1e-9)
    slope, band = ring.kvco_near_target(table, WINDOW_POINTS)
    assert band == 4
    assert slope == pytest.approx(1.1, rel=1e-6)


def test_affine_tuning_ratio_is_that_of_its_end_intervals():
    table = sweep_table({0: affine(3.0e9, 4.2e9)})
    ratio, _ = ring.kvco_ratio(table, WINDOW_POINTS)
    frequencies = affine(3.0e9, 4.2e9)
    expected = math.log(frequencies[1] / frequencies[0]) / math.log(frequencies[6] / frequencies[5])
    assert ratio == pytest.approx(expected, rel=1e-9)
    assert 1.3 < ratio < 1.45


@pytest.mark.parametrize("worst", [2, 5])
def test_worst_band_is_found_in_either_place(worst):
    curves = {band: exponential(2.0e9 * 1.15**band, 1.0) for band in range(2, 6)}
    curves[worst] = affine(2.0e9 * 1.15**worst * 0.86, 2.0e9 * 1.15**worst * 1.2)
    ratio, band = ring.kvco_ratio(sweep_table(curves), WINDOW_POINTS)
    assert band == worst
    assert ratio > 1.3


def test_bands_outside_the_range_do_not_count():
    curves = {0: affine(1.0e9, 2.0e9), 1: exponential(3.5e9, 1.0), 2: affine(5.5e9, 9.0e9)}
    ratio, band = ring.kvco_ratio(sweep_table(curves), WINDOW_POINTS)
    assert band == 1
    assert ratio == pytest.approx(1.0, abs=1e-9)


def test_only_window_ends_are_needed_outside_the_range():
    table = sweep_table({1: exponential(3.5e9, 1.0)})
    table[(0, 0.2)], table[(0, 0.5)] = 1.0e9, 1.5e9
    assert ring.kvco_ratio(table, WINDOW_POINTS)[1] == 1


def test_slope_at_035_of_an_affine_band():
    frequencies = affine(4.0e9, 5.5e9)
    slope = ring.log_slope_at(WINDOW_POINTS, frequencies, 0.35)
    assert slope == pytest.approx(5e9 / frequencies[3], rel=2e-3)


def test_band_nearest_the_target_at_035():
    table = sweep_table({10: exponential(4.3e9, 0.8), 11: exponential(4.75e9, 1.2), 12: exponential(5.3e9, 0.6)})
    slope, band = ring.kvco_near_target(table, WINDOW_POINTS)
    assert band == 11
    assert slope == pytest.approx(1.2, rel=1e-6)


def test_least_span():
    table = sweep_table({1: affine(3.0e9, 4.0e9), 2: affine(3.6e9, 5.0e9)})
    assert ring.least_span(table, WINDOW_POINTS) == pytest.approx(200 * 1.0 / 7.0)


def test_missing_point_in_a_band_inside_the_range_fails():
    table = sweep_table({1: exponential(3.5e9, 1.0)})
    del table[(1, 0.3)]
    with pytest.raises(ring.RingError):
        ring.kvco_ratio(table, WINDOW_POINTS)


@pytest.mark.parametrize("bad", [0.0, -3.6e9, math.nan])
def test_garbled_frequency_fails(bad):
    frequencies = exponential(3.5e9, 1.0)
    frequencies[2] = bad
    with pytest.raises(ring.RingError):
        ring.kvco_ratio(sweep_table({1: frequencies}), WINDOW_POINTS)


def test_falling_band_fails():
    frequencies = exponential(3.5e9, 1.0)
    frequencies[4] = frequencies[3] * 0.99
    with pytest.raises(ring.RingError):
        ring.kvco_ratio(sweep_table({1: frequencies}), WINDOW_POINTS)


def test_no_band_in_range_fails():
    with pytest.raises(ring.RingError):
        ring.kvco_ratio(sweep_table({0: affine(1.0e9, 2.0e9)}), WINDOW_POINTS)


def test_netlists_without_the_bias_fail(tmp_path):
    ring_only = tmp_path / "ring.spice"
    ring_only.write_text(".subckt ring vdd vss\n.ends\n")
    with pytest.raises(ring.RingError):
        ring.require_cells([ring_only])
    bias = tmp_path / "bias.spice"
    bias.write_text(".SUBCKT bias vdd vss\n.ends\n")
    ring.require_cells([ring_only, bias])
    with pytest.raises(ring.RingError):
        ring.require_cells([ring_only, tmp_path / "missing.spice"])


# bench runs

def bank(band, vctrl):
    """A bank with 1/f linear in the band number and ln f linear in vctrl: 1.6 GHz at band 0 and
    7 GHz at band 15 at 0.35 V."""
    return math.exp(vctrl - 0.35) / (1 / 7e9 + (15 - band) * (1 / 1.6e9 - 1 / 7e9) / 15)


def test_guess_table_holds_a_linear_bank():
    found = {(band, v): bank(band, v) for band in (0, 15) for v in (0.2, 0.5)}
    guess = ring.guess_table(found, WINDOW_POINTS)
    assert len(guess) == 16 * 7
    for key in ((7, 0.35), (3, 0.25), (12, 0.45)):
        assert guess[key] == pytest.approx(bank(*key), rel=1e-9)


def test_guess_table_needs_both_ends_and_positive_frequencies():
    found = {(band, v): bank(band, v) for band in (0, 15) for v in (0.2, 0.5)}
    with pytest.raises(ring.RingError):
        ring.guess_table({key: hz for key, hz in found.items() if key != (15, 0.5)}, WINDOW_POINTS)
    found[(0, 0.2)] = 0.0
    with pytest.raises(ring.RingError):
        ring.guess_table(found, WINDOW_POINTS)


def test_band_plan():
    guess = {(9, v): 4.0e9 * (1 + v - 0.2) for v in WINDOW_POINTS}
    run = ring.band_plan(9, WINDOW_POINTS[::-1], guess, top_hz=guess[(9, 0.5)])
    assert [segment.vctrl for segment in run.segments] == list(WINDOW_POINTS)
    assert run.step == pytest.approx(1 / (32 * guess[(9, 0.5)]), rel=1e-9)
    first = run.segments[0]
    assert first.start == 0 and first.skip == math.ceil(5.2e9 * 1.6e-9) and first.periods == 4
    assert first.stop == pytest.approx(0.2e-9 + (9 + 4 + 1) / (0.95 * 4.0e9), rel=1e-9)
    for before, after in zip(run.segments[:-1], run.segments[1:]):
        assert after.start == before.stop
        settle = 1.2e-9 if before.vctrl < 0.25 else 0.6e-9
        assert after.skip == max(2, math.ceil(guess[(9, after.vctrl)] * settle))
        assert after.stop - after.start == pytest.approx((after.skip + 5) / (0.95 * guess[(9, after.vctrl)]), rel=1e-9)
    assert run.stop == run.segments[-1].stop


def test_wide_vctrl_steps_settle_longer():
    guess = {(9, v): 4.0e9 for v in (0.2, 0.35, 0.5)}
    run = ring.band_plan(9, (0.2, 0.35, 0.5), guess)
    # 0.15 V is two doublings of 50 mV, and the step from 0.2 V waits twice as long
    assert [segment.skip for segment in run.segments] == [math.ceil(4e9 * 1.6e-9), 5 + 2, 3 + 2]


def test_slow_bands_take_the_step_cap_and_fewer_periods():
    guess = {(0, 0.2): 1.0e9, (0, 0.5): 1.1e9}
    run = ring.band_plan(0, (0.2, 0.5), guess)
    assert run.step == ring.BENCH_MAX_STEP_S
    assert [segment.periods for segment in run.segments] == [2, 2]
    assert [segment.skip for segment in run.segments] == [2, 5]
    alone = ring.band_plan(0, (0.2,), {(0, 0.2): 4.0e9})
    assert alone.segments[0].skip == math.ceil(4e9 * 0.8e-9) and alone.segments[0].periods == 4


def test_long_band_runs_are_cut():
    guess = {(2, v): 1.5e9 for v in WINDOW_POINTS}
    runs = ring.band_runs(2, WINDOW_POINTS, guess)
    assert len(runs) >= 2
    assert sorted(s.vctrl for run in runs for s in run.segments) == list(WINDOW_POINTS)
    assert all(run.stop <= ring.LONGEST_RUN_S for run in runs)
    fast = {(13, v): 5.0e9 for v in (0.2, 0.35, 0.5)}
    assert len(ring.band_runs(13, (0.2, 0.35, 0.5), fast)) == 1


def test_band_deck_steps_vctrl_with_alter(tmp_path):
    guess = {(6, v): 3.0e9 for v in (0.2, 0.35, 0.5)}
    guess[(15, 0.5)] = 7e9
    runs = [ring.band_plan(6, (0.2, 0.35, 0.5), guess), ring.band_plan(15, (0.5,), guess)]
    text = ring.band_deck_text("h.spice", ["ring.spice"], runs, tmp_path)
    assert "pwl(0 0 100p 0 150p {vdd} 160p {vdd}" in text
    assert "+ v(rise1) * (1 + tanh((time - v(at1) * 1e-9) / 5e-12))" in text and "rise2" not in text
    first = text[text.index("alter vfirst dc = 0.2"):text.index("RING_RUN_DONE 0")]
    start = runs[0].segments[1].start
    assert f"alter vrise0 dc = 0.075\nalter vat0 dc = {(start + 10e-12) * 1e9:.6g}" in first
    assert [line for line in first.splitlines() if line.startswith("alter vs")] == [
        "alter vs0 dc = 0", "alter vs1 dc = 1", "alter vs2 dc = 1", "alter vs3 dc = 0"]
    second = text[text.index("RING_RUN_DONE 0"):]
    assert "alter vfirst dc = 0.5" in second and "alter vrise0 dc = 0\n" in second
    assert f"alter vat1 dc = {(runs[1].stop + 10e-12) * 1e9:.6g}" in second
    assert "@vctl" not in text and "pwl(0 0.35" not in text


def test_long_steps_hold_the_enable_edge_short(tmp_path):
    coarse = {(6, 0.2): ring.Plan(8e-12, 3e-9), (15, 0.5): ring.Plan(2e-12, 1e-9)}
    text = ring.deck_text("h.spice", ["ring.spice"], list(coarse), tmp_path, coarse, hold_edge=True)
    assert "ven ensrc 0 pwl(0 0 100p 0 150p {vdd} 160p {vdd}" in text and "220p {vdd})" in text
    first = text[text.index("alter vctl dc = 0.2"):text.index("tran 8e-12")]
    assert [line for line in first.splitlines() if line.startswith("alter vs")] == [
        "alter vs0 dc = 0", "alter vs1 dc = 1", "alter vs2 dc = 1", "alter vs3 dc = 0"]
    assert "reset" not in text
    fine = {(15, 0.5): ring.Plan(2e-12, 1e-9)}
    text = ring.deck_text("h.spice", ["ring.spice"], list(fine), tmp_path, fine)
    assert "pulse(0 {vdd} 100p 50p 50p 1 2)" in text
    assert ".save v(ckp) v(ckn) i(vsup) v(vdd)" in text


def test_points_are_dealt_by_their_steps(monkeypatch):
    shares = []
    monkeypatch.setattr(ring, "simulate", lambda h, n, points, *a, **k: shares.append(points) or {})
    plans = {(0, 0.2): ring.Plan(1e-12, 10e-12), (1, 0.2): ring.Plan(1e-12, 9e-12),
             (2, 0.2): ring.Plan(1e-12, 2e-12), (3, 0.2): ring.Plan(1e-12, 1e-12)}
    ring.run_points("h", ["n"], list(plans), "w", 2, plans)
    assert sorted(sorted(share) for share in shares) == [[(0, 0.2), (3, 0.2)], [(1, 0.2), (2, 0.2)]]


def fake_runs(monkeypatch, sizing_scale=1.0):
    calls = []

    def run_points(header, netlists, points, workdir, workers=1, plans=None):
        points = list(points)
        calls.append((pathlib.Path(workdir).name, points, plans))
        scale = sizing_scale if pathlib.Path(workdir).name == "sizing" else 1.0
        return {(band, v): (bank(band, v) * (scale if band == 0 else 1.0), 1e-4, 0.5) for band, v in points}

    def run_bands(header, netlists, runs, workdir, workers=1):
        points = [(run.band, segment.vctrl) for run in runs for segment in run.segments]
        calls.append((pathlib.Path(workdir).name, points, runs))
        return {(band, v): (bank(band, v), 1e-4, 0.5) for band, v in points}

    monkeypatch.setattr(ring, "run_points", run_points)
    monkeypatch.setattr(ring, "run_bands", run_bands)
    return calls


def test_window_sweep_runs_the_bands_in_range_at_every_point(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch)
    table = ring.window_sweep("h", ["n"], tmp_path)
    assert [name for name, _, _ in calls] == ["sizing", "sweep"]
    assert sorted(calls[0][1]) == [(0, 0.2), (0, 0.5), (15, 0.2), (15, 0.5)]
    inside = ring.bands_in_range(table, WINDOW_POINTS)
    assert inside == list(range(5, 15))
    for band in range(16):
        swept = sorted(v for b, v in table if b == band)
        assert swept == (list(WINDOW_POINTS) if band in inside else [0.2, 0.35, 0.5])
    assert all(segment.periods in (2, 4) for run in calls[1][2] for segment in run.segments)
    assert table[(9, 0.3)] == pytest.approx(bank(9, 0.3))


def test_band_missed_by_the_sizing_gets_a_last_run(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, sizing_scale=0.8)
    table = ring.window_sweep("h", ["n"], tmp_path)
    assert [name for name, _, _ in calls] == ["sizing", "sweep", "late"]
    assert sorted(calls[2][1]) == [(band, v) for band in (5, 6) for v in (0.25, 0.3, 0.4, 0.45)]
    assert sorted({run.band for run in calls[2][2]}) == [5, 6]
    assert ring.kvco_ratio(table, WINDOW_POINTS)[0] == pytest.approx(1.0, abs=1e-9)


def test_sweep_sizes_each_band_at_its_ends(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch)
    table = ring.sweep("h", ["n"], tmp_path, bands=[11], vctrls=(0.5, 0.2, 0.35), workers=2)
    assert [name for name, _, _ in calls] == ["sizing", tmp_path.name]
    assert sorted(calls[0][1]) == [(11, 0.2), (11, 0.5)]
    assert [segment.vctrl for run in calls[1][2] for segment in run.segments] == [0.2, 0.35, 0.5]
    assert table[(11, 0.35)] == pytest.approx(bank(11, 0.35))


def test_search_band_follows_the_logic(monkeypatch, tmp_path):
    seen = []

    def run_points(header, netlists, points, workdir, workers=1, plans=None):
        return {point: (0.9 * bank(*point), 1e-4, 0.5) for point in points}

    def simulate_band_runs(header, netlists, runs, workdir, tag, retry=True):
        (run,) = runs
        seen.append(run)
        return {(run.band, 0.35): (bank(run.band, 0.35), 1e-4, 0.5)}

    monkeypatch.setattr(ring, "run_points", run_points)
    monkeypatch.setattr(ring, "simulate_band_runs", simulate_band_runs)
    target = bank(12, 0.35) * 1.01
    assert ring.search_band(target, "h", ["n"], tmp_path) == 12
    assert [run.band for run in seen] == [8, 12, 14, 13]
    # later runs are timed from the band seen nearest, here band 12 for band 13
    scale = bank(12, 0.35) / ring.expected_hz(12)
    assert seen[3].step == pytest.approx(1 / (32 * scale * ring.expected_hz(13)), rel=1e-9)
    assert ring.search_band(bank(13, 0.35) * 0.99, "h", ["n"], tmp_path) == 13


def test_stalled_band_run_is_run_again_with_a_shorter_step(monkeypatch, tmp_path):
    time, ckp, ckn = two_tones(4.0e9, 5.0e9, 2.5e-9)
    run = two_segments(2.5e-9, time[-1])
    decks = []

    def fake_spice(folder, name, text, end=None, error=None):
        decks.append(text)
        folder = pathlib.Path(folder)
        stalled = len(decks) == 1
        write_point(folder / "run0.txt", time, ckp, ckn, rows=len(time) // 2 if stalled else None)
        log = "RING_RUN_DONE 0\n" + ("doAnalyses: TRAN:  Timestep too small; time = 2e-09\n" if stalled else "")
        (folder / "ring.log").write_text(log)
        if stalled:
            raise error("aborted")
        return log

    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ring a\n.ends\n.subckt bias a\n.ends\n")
    monkeypatch.setattr(ring.spice, "run", fake_spice)
    results = ring.simulate_band_runs("h.spice", [netlist], [run], tmp_path, "bands0")
    assert len(decks) == 2
    assert "tran 7e-13" in decks[1]
    assert results[(7, 0.3)][0] == pytest.approx(ring.trap_corrected(5.0e9, 0.7e-12), rel=1e-3)
    decks.clear()
    with pytest.raises(ring.RingError):
        ring.simulate_band_runs("h.spice", [netlist], [run], tmp_path, "bands1", retry=False)


def test_other_ngspice_errors_are_not_run_again(monkeypatch, tmp_path):
    def fake_spice(folder, name, text, end=None, error=None):
        (pathlib.Path(folder) / "ring.log").write_text("Error: unknown model\nRING_RUN_DONE 0\n")
        raise error("error")

    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ring a\n.ends\n.subckt bias a\n.ends\n")
    monkeypatch.setattr(ring.spice, "run", fake_spice)
    with pytest.raises(ring.RingError):
        ring.simulate_band_runs("h.spice", [netlist], [two_segments(2.5e-9, 5e-9)], tmp_path, "bands0")


# sweep tables for the plot

def test_table_round_trip(tmp_path):
    table = sweep_table({1: exponential(3.5e9, 1.0)})
    table[(0, 0.2)], table[(0, 0.5)] = 1.0e9, 1.5e9
    path = tmp_path / "table_ss.txt"
    ring.write_table(table, path, "ss")
    corner, back = ring.read_table(path)
    assert corner == "ss"
    assert back.keys() == table.keys()
    assert all(back[key] == pytest.approx(value, rel=1e-6) for key, value in table.items())


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "table.txt"
    ring.write_table(sweep_table({1: exponential(3.5e9, 1.0)}), path, "tt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [lines[-1].rsplit(" ", 1)[0]]) + "\n")
    with pytest.raises(ring.RingError):
        ring.read_table(path)
    path.write_text("band 0.2 0.5\n0 1e9 2e9\n")
    with pytest.raises(ring.RingError):
        ring.read_table(path)
    with pytest.raises(ring.RingError):
        ring.read_table(tmp_path / "missing.txt")
