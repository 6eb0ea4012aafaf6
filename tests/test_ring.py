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


def test_bench_plan():
    guess = {(9, 0.2): 4.0e9, (9, 0.5): 5.0e9, (0, 0.2): 1.0e9, (0, 0.5): 1.3e9}
    plan = ring.bench_plan(9, 0.2, guess)
    assert plan.step == pytest.approx(1 / (45 * 4.0e9), rel=1e-6, abs=0)
    assert plan.skip == 4 and plan.periods == 4 and plan.settle == 0.003
    assert plan.stop == pytest.approx(0.2e-9 + 9 / (0.95 * 4.0e9), rel=1e-6, abs=0)
    top = ring.bench_plan(9, 0.5, guess)
    assert top.skip == plan.skip
    assert top.step == pytest.approx(0.8 * plan.step, rel=1e-6, abs=0)
    low = ring.bench_plan(0, 0.2, guess)
    assert low.step == ring.BENCH_MAX_STEP_S and low.skip == 2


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

    monkeypatch.setattr(ring, "run_points", run_points)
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
    assert all(plan.periods == 4 for plan in calls[1][2].values())
    assert table[(9, 0.3)] == pytest.approx(bank(9, 0.3))


def test_band_missed_by_the_sizing_gets_a_last_run(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, sizing_scale=0.8)
    table = ring.window_sweep("h", ["n"], tmp_path)
    assert [name for name, _, _ in calls] == ["sizing", "sweep", "late"]
    assert sorted(calls[2][1]) == [(band, v) for band in (5, 6) for v in (0.25, 0.3, 0.4, 0.45)]
    assert ring.kvco_ratio(table, WINDOW_POINTS)[0] == pytest.approx(1.0, abs=1e-9)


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
