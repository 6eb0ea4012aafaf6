import numpy as np
import pytest

import measure

FREF = 250e6
RATIO = 19.25


def clock(error_ppm, duration=1.2e-6, step=2e-12, duty_from=0.5, duty_to=0.5, vdd=0.7):
    """A clock at RATIO*FREF*(1+error) whose duty cycle drifts linearly."""
    frequency = RATIO * FREF * (1 + error_ppm * 1e-6)
    time = np.arange(0.0, duration, step)
    phase = (time * frequency) % 1.0
    duty = duty_from + (duty_to - duty_from) * time / duration
    return time, np.where(phase < duty, vdd, 0.0) * 1.0


def write_raw(path, columns, truncate=0):
    names = list(columns)
    points = len(columns[names[0]])
    lines = ["Title: synthetic", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}"
              for index, name in enumerate(names)]
    table = np.column_stack([columns[name] for name in names]).astype("<f8").tobytes()
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table[:len(table) - truncate])


def smooth(time, square, rise=10e-12):
    """Give the square wave finite edges so that crossings interpolate."""
    kernel = max(int(rise / (time[1] - time[0])), 1)
    return np.convolve(square, np.ones(kernel) / kernel, mode="same")


def clock_error_ppm(time, square, ratio=RATIO):
    edges = measure.rising_edges(time, square, 0.35)
    frequency = measure.mean_frequency(edges, time[-1] - 64 / FREF, time[-1])
    return (frequency / (ratio * FREF) - 1.0) * 1e6


@pytest.mark.parametrize("error", [250.0, -250.0])
def test_known_error_reads_back(error):
    time, square = clock(error, duty_from=0.3, duty_to=0.7)
    assert clock_error_ppm(time, smooth(time, square)) == pytest.approx(error, abs=5)


def test_falling_edges_would_read_wrong():
    # the drifting duty cycle moves the falling edges, so a swapped edge reads far off
    time, square = clock(250.0, duty_from=0.3, duty_to=0.7)
    inverted = 0.7 - smooth(time, square)
    assert abs(clock_error_ppm(time, inverted) - 250.0) > 50


def test_half_rate_clock_is_not_locked():
    time, square = clock(250.0)
    doubled = clock_error_ppm(time, smooth(time, square), RATIO * 2)
    assert doubled == pytest.approx(-0.5e6, rel=1e-3)


def test_raw_round_trip(tmp_path):
    time, square = clock(250.0, duration=0.4e-6)
    path = tmp_path / "run.raw"
    write_raw(path, {"time": time, "v(clk_out)": square})
    columns = measure.read_raw(path)
    assert np.array_equal(columns["v(clk_out)"], square)


def test_truncated_raw_fails(tmp_path):
    time, square = clock(250.0, duration=0.4e-6)
    path = tmp_path / "run.raw"
    write_raw(path, {"time": time, "v(clk_out)": square}, truncate=800)
    with pytest.raises(measure.MeasureError):
        measure.read_raw(path)


def test_missing_or_garbled_raw_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_raw(tmp_path / "none.raw")
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("Title: nothing here\n")
    with pytest.raises(measure.MeasureError):
        measure.read_raw(garbled)


def test_too_few_edges_fail():
    time, square = clock(0.0, duration=0.1e-6)
    edges = measure.rising_edges(time, square, 0.35)
    with pytest.raises(measure.MeasureError):
        measure.mean_frequency(edges, time[-1] - 0.4e-9, time[-1])


def test_power_window_between_times():
    time = np.linspace(0, 100e-9, 1001)
    current = np.where(time < 40e-9, -1e-3, -3e-3)
    assert measure.average_power_between(time, current, 0.7, 50e-9, 90e-9) == pytest.approx(2.1e-3)
    half = measure.average_power_between(time, current, 0.7, 20e-9, 60e-9)
    assert half == pytest.approx(0.7 * 2e-3, rel=2e-3)
    # ngspice gives a source's current into its positive node, so a drawing supply reads negative
    assert measure.average_power_between(time, -current, 0.7, 50e-9, 90e-9) == pytest.approx(-2.1e-3)
    with pytest.raises(measure.MeasureError):
        measure.average_power_between(time, current, 0.7, 50e-9, 120e-9)


def pulses(time, starts, width, vdd=0.7, rise=5e-12):
    value = np.zeros_like(time)
    for start in starts:
        value += vdd * np.clip((time - start) / rise, 0, 1) * np.clip((start + width + rise - time) / rise, 0, 1)
    return value


def test_pulse_widths_known_answer():
    time = np.arange(0, 20e-9, 1e-12)
    up = pulses(time, [1e-9, 5e-9, 9e-9], 0.5e-9)
    dn = pulses(time, [1e-9, 5e-9, 9e-9], 0.05e-9)
    windows = [(0.0, 4e-9), (4e-9, 8e-9), (8e-9, 12e-9), (12e-9, 16e-9)]
    up_widths = measure.widths_in_windows(measure.high_intervals(time, up, 0.35), windows)
    dn_widths = measure.widths_in_windows(measure.high_intervals(time, dn, 0.35), windows)
    assert up_widths == pytest.approx([0.5e-9, 0.5e-9, 0.5e-9, 0.0], abs=2e-12)
    assert dn_widths == pytest.approx([0.05e-9] * 3 + [0.0], abs=2e-12)


def test_pulse_high_at_run_edges():
    time = np.linspace(0, 10e-9, 1001)
    value = np.where((time < 2e-9) | (time > 8e-9), 0.7, 0.0)
    intervals = measure.high_intervals(time, value, 0.35)
    assert intervals[0][0] == 0.0 and intervals[-1][1] == pytest.approx(10e-9)
    assert measure.widths_in_windows(intervals, [(0, 10e-9)])[0] == pytest.approx(4e-9, abs=0.03e-9)


def test_edge_offsets_sign_and_size():
    period = 4e-9
    reference = np.arange(10) * period + 1e-9
    lagging = reference + 0.5e-9
    leading = reference - 0.3e-9
    cycles = reference[2:6] + 0.2e-9
    assert measure.edge_offsets(reference, lagging, cycles, period) == pytest.approx([0.5e-9] * 4, rel=1e-6, abs=0)
    assert measure.edge_offsets(reference, leading, cycles, period) == pytest.approx([-0.3e-9] * 4, rel=1e-6, abs=0)


def test_edge_offsets_missing_edge_fails():
    period = 4e-9
    reference = np.arange(10) * period
    with pytest.raises(measure.MeasureError):
        measure.edge_offsets(reference, reference[:3] + 0.5e-9, reference[5:7], period)
    with pytest.raises(measure.MeasureError):
        measure.edge_offsets(reference[:2], reference + 0.5e-9, reference[5:7], period)


def test_filter_charge_known_answer():
    time = np.linspace(0, 10e-9, 101)
    vc1 = 0.35 + 0.01 * (time > 5e-9)
    vctrl = 0.35 + 0.02 * (time > 5e-9)
    charges = measure.filter_charge(time, vctrl, vc1, 34e-12, 1.5e-12, [2e-9, 8e-9])
    assert np.diff(charges)[0] == pytest.approx(34e-12 * 0.01 + 1.5e-12 * 0.02, rel=1e-6, abs=0)
    with pytest.raises(measure.MeasureError):
        measure.filter_charge(time, vctrl, vc1, 34e-12, 1.5e-12, [2e-9, 12e-9])


def test_model_error_both_orders():
    transistor = np.array([0.0, 1.0, 2.0, 1.5])
    model = np.array([0.0, 1.2, 1.9, 1.5])
    twin = np.zeros(4)
    assert measure.model_error_pct(transistor, twin, model, twin) == pytest.approx(10.0)
    # swapping model and transistor normalises to the other peak
    assert measure.model_error_pct(model, twin, transistor, twin) == pytest.approx(20 / 1.9 * 0.5 * 2)


def test_model_error_uses_the_difference():
    ripple = np.array([5.0, -5.0, 5.0, -5.0])
    transistor = ripple + np.array([0.0, 1.0, 2.0, 1.0])
    model = ripple * 0.5 + np.array([0.0, 2.0, 4.0, 2.0])
    assert measure.model_error_pct(transistor, ripple, model, ripple * 0.5) == pytest.approx(100.0)
    with pytest.raises(measure.MeasureError):
        measure.model_error_pct(ripple, ripple, ripple, ripple)


def test_phase_frequency_known_answer():
    time = np.linspace(0, 1e-6, 1001)
    target = 4.8125e9
    phase = target * (1 + 50e-6) * time
    assert measure.phase_frequency_ppm(time, phase, 0.5e-6, 1e-6, target) == pytest.approx(50, abs=1e-6)
    assert measure.phase_frequency_ppm(time, -phase, 0.5e-6, 1e-6, target) < -1e6
    assert measure.phase_frequency_ppm(time, phase, 0.5e-6, 1e-6, 2 * target) == pytest.approx(
        -0.5e6, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.phase_frequency_ppm(time, phase, 0.5e-6, 2e-6, target)


# differenced response of the tt loop to a 0.1 ns lead: lag (ps), charge (fC), vctrl (mV)
LAG = np.array([100.0, 85.9, 66.9, 48.1, 32.9, 17.3, 7.9, -1.3, -5.8, -9.3, -11.2, -11.9])
CHARGE = np.array([4.41, 3.36, 2.43, 1.81, 1.34, 0.66, 0.34, -0.05, -0.22, -0.37, -0.40, -0.57])
VCTRL = np.array([2.22, 2.91, 2.86, 2.52, 2.18, 1.59, 1.26, 0.73, 0.52, 0.28, 0.16, -0.06])


@pytest.mark.parametrize("sign", [1, -1])
def test_correct_loop_has_no_wrong_sign(sign):
    zero = np.zeros_like(LAG)
    wrong, judged = measure.wrong_sign_cycles(sign * LAG, zero, sign * CHARGE, zero, sign * VCTRL,
                                              zero, sign)
    assert (wrong, judged) == (0, 7)


def test_swapped_pump_is_wrong():
    zero = np.zeros_like(LAG)
    wrong, _ = measure.wrong_sign_cycles(LAG, zero, -CHARGE, zero, -VCTRL, zero, 1)
    assert wrong == 7
    # a run and its twin given in the wrong order read as a step of the wrong sign
    wrong, judged = measure.wrong_sign_cycles(zero, LAG, zero, CHARGE, zero, VCTRL, 1)
    assert wrong == judged == len(LAG)


def test_swapped_vco_gain_is_wrong():
    zero = np.zeros_like(LAG)
    growing = 100.0 + 10.0 * np.arange(len(LAG))
    wrong, judged = measure.wrong_sign_cycles(growing, zero, CHARGE * 0 + 1, zero, VCTRL * 0 + 1,
                                              zero, 1)
    assert (wrong, judged) == (len(LAG) - 1, len(LAG))


def test_dead_pump_is_wrong():
    zero = np.zeros_like(LAG)
    wrong, _ = measure.wrong_sign_cycles(LAG * 0 + 100, zero, zero, zero, zero, zero, 1)
    assert wrong == len(LAG)
    with pytest.raises(measure.MeasureError):
        measure.wrong_sign_cycles(LAG, zero, CHARGE, zero, VCTRL[:5], zero[:5], 1)


def test_phase_frequency_ignores_wander_at_the_ends():
    time = np.linspace(0, 1e-6, 200001)
    target = 4.8125e9
    wander = 0.05 * np.sin(2 * np.pi * 250e6 / 3 * time)
    phase = target * (1 - 80e-6) * time + wander
    start = 1e-6 - 64 / 250e6
    ends = (np.interp(1e-6, time, phase) - np.interp(start, time, phase)) / (1e-6 - start)
    assert abs((ends / target - 1) * 1e6 + 80) > 20
    assert measure.phase_frequency_ppm(time, phase, start, 1e-6, target) == pytest.approx(-80, abs=3)


def test_model_error_worst_cycle_in_either_place():
    twin = np.zeros(4)
    transistor = np.array([4.0, 3.0, 2.0, 1.0])
    early = transistor + np.array([0.8, 0.1, 0.0, 0.0])
    late = transistor + np.array([0.0, 0.0, -0.1, 0.8])
    assert measure.model_error_pct(transistor, twin, early, twin) == pytest.approx(20.0)
    assert measure.model_error_pct(transistor, twin, late, twin) == pytest.approx(20.0)
