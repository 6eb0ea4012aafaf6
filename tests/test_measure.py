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


@pytest.mark.parametrize("error", [250.0, -250.0])
def test_known_error_reads_back(error):
    time, square = clock(error, duty_from=0.3, duty_to=0.7)
    measured = measure.lock_error_ppm(time, smooth(time, square), 0.35, FREF, RATIO)
    assert measured == pytest.approx(error, abs=5)


def test_falling_edges_would_read_wrong():
    # the drifting duty cycle moves the falling edges, so a swapped edge reads far off
    time, square = clock(250.0, duty_from=0.3, duty_to=0.7)
    inverted = 0.7 - smooth(time, square)
    measured = measure.lock_error_ppm(time, inverted, 0.35, FREF, RATIO)
    assert abs(measured - 250.0) > 50


def test_half_rate_clock_is_not_locked():
    time, square = clock(250.0)
    doubled = measure.lock_error_ppm(time, smooth(time, square), 0.35, FREF, RATIO * 2)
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


def test_short_run_fails():
    time, square = clock(0.0, duration=0.1e-6)
    with pytest.raises(measure.MeasureError):
        measure.lock_error_ppm(time, square, 0.35, FREF, RATIO)


def test_power_of_known_current():
    time = np.linspace(0, 200e-9, 2001)
    current = np.where(time > 50e-9, -2e-3, -5e-3)
    assert measure.average_power(time, current, 0.7, 100e-9) == pytest.approx(1.4e-3, rel=1e-6)
    assert measure.average_power(time, -current, 0.7, 100e-9) == pytest.approx(-1.4e-3, rel=1e-6)
