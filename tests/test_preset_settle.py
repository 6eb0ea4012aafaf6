import numpy as np
import pytest

import preset_settle


def exponential(tau, start=10e-9, step=0.3, stop=400e-9, points=20001):
    time = np.linspace(0, stop, points)
    value = np.where(time < start, 0.0, step * (1 - np.exp(-(time - start) / tau)))
    return time, value


@pytest.mark.parametrize("tau", [10e-9, 20e-9])
def test_exponential_known_answer(tau):
    time, value = exponential(tau)
    expected = tau * np.log(0.3 / 5e-3)
    assert preset_settle.settle_time(time, value, 10e-9, 399e-9) == pytest.approx(expected, rel=0.01)


def test_falling_step_and_overshoot_are_caught():
    time, value = exponential(10e-9)
    falling = preset_settle.settle_time(time, 0.5 - value, 10e-9, 399e-9)
    assert falling == pytest.approx(10e-9 * np.log(0.3 / 5e-3), rel=0.01)
    # a late excursion of 8 mV decides the time, whichever side it is on
    for sign in (1, -1):
        bumped = value + sign * 8e-3 * ((time > 200e-9) & (time < 210e-9))
        assert preset_settle.settle_time(time, bumped, 10e-9, 399e-9) == pytest.approx(200e-9, abs=1e-9)


def test_unsettled_or_bad_input_fails():
    time, value = exponential(200e-9)
    with pytest.raises(preset_settle.SettleError):
        preset_settle.settle_time(time, value + 0.01 * (time > 398e-9), 10e-9, 399e-9)
    with pytest.raises(preset_settle.SettleError):
        preset_settle.settle_time(time, np.full_like(time, np.nan), 10e-9, 399e-9)
    with pytest.raises(preset_settle.SettleError):
        preset_settle.settle_time(time, value, 10e-9, 500e-9)
    with pytest.raises(preset_settle.SettleError):
        preset_settle.settle_time(time[::-1], value, 10e-9, 399e-9)


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(preset_settle.SettleError):
        preset_settle.read_table(tmp_path / "none.txt", 4)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.1 0 0.2\n1e-9 x 1e-9 0.2\n")
    with pytest.raises(preset_settle.SettleError):
        preset_settle.read_table(garbled, 4)
    short = tmp_path / "short.txt"
    short.write_text("0 0.1\n1e-9 0.2\n2e-9 0.3\n")
    with pytest.raises(preset_settle.SettleError):
        preset_settle.read_table(short, 4)
