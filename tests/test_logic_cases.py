import math
import re

import numpy as np
import pytest

import behavioural
import logic_cases
import sequence

VDD = 0.7


def synthetic_table(bottom=1.5e9, step=1.12, slope=1.0):
    """Bands rising by `step` at 0.35 V, each tuning by `slope` per volt about that point."""
    table = {}
    for band in range(16):
        centre = bottom * step ** band
        for vctrl in (0.2, 0.35, 0.5):
            table[(band, vctrl)] = centre * (1 + slope * (vctrl - 0.35))
    return table


def write_table(path, table, first="# python3 model/ring.py --corner tt (synthetic)"):
    lines = [first, "band    0.200    0.350    0.500   (GHz)"]
    for band in range(16):
        values = " ".join(f"{table[(band, v)] / 1e9:8.3f}" for v in (0.2, 0.35, 0.5))
        lines.append(f"{band:4d} {values}")
    path.write_text("\n".join(lines) + "\n")


# ring tables

def test_table_reads_back(tmp_path):
    table = synthetic_table()
    write_table(tmp_path / "ring.txt", table)
    read = logic_cases.read_ring_table(tmp_path / "ring.txt")
    assert set(read) == set(table)
    for key, value in table.items():
        assert read[key] == pytest.approx(value, abs=0.6e6)


@pytest.mark.parametrize("damage", ["missing", "no command", "short row", "letters", "band gone",
                                    "heading"])
def test_missing_or_garbled_table_raises(tmp_path, damage):
    path = tmp_path / "ring.txt"
    write_table(path, synthetic_table())
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    elif damage == "no command":
        path.write_text("\n".join(lines[1:]))
    elif damage == "short row":
        lines[5] = lines[5].rsplit(" ", 1)[0]
        path.write_text("\n".join(lines))
    elif damage == "letters":
        lines[5] = lines[5].replace(".", "x", 1)
        path.write_text("\n".join(lines))
    elif damage == "band gone":
        path.write_text("\n".join(lines[:-1]))
    else:
        lines[1] = "vctrl 0.2 0.35 0.5"
        path.write_text("\n".join(lines))
    with pytest.raises(logic_cases.CaseError):
        logic_cases.read_ring_table(path)


# targets

def test_rounding_targets_straddle_the_midpoint():
    fits = behavioural.fit(synthetic_table())
    (below, low_band), (above, high_band) = logic_cases.rounding_targets(fits, 0.35, 4.8e9)
    assert high_band == low_band + 1
    low = behavioural.frequency(fits, low_band, 0.35)
    high = behavioural.frequency(fits, high_band, 0.35)
    middle = 0.5 * (low + high)
    assert low < below < middle < above < high
    step = math.floor(middle / logic_cases.FREF) * logic_cases.FREF / 64
    assert middle - below == pytest.approx(1.5 * step)
    assert above - middle == pytest.approx(1.5 * step)
    assert low <= 4.8e9 * 1.12 and high >= 4.8e9 / 1.12


def test_rounding_uses_vmid():
    fits = behavioural.fit(synthetic_table())
    at_mid = logic_cases.rounding_targets(fits, 0.35, 4.8e9)
    at_ss = logic_cases.rounding_targets(fits, 0.3325, 4.8e9)
    assert at_ss[0][0] < at_mid[0][0]


def test_bands_too_close_for_rounding_raise():
    fits = behavioural.fit(synthetic_table(step=1.02))
    with pytest.raises(logic_cases.CaseError):
        logic_cases.rounding_targets(fits, 0.35, 4.8e9)


def test_recount_target_lies_beyond_vmid():
    fits = behavioural.fit(synthetic_table(bottom=1.0e9, step=1.1))
    ratio, fractional = logic_cases.recount_target(fits, 0.35, True)
    assert fractional
    assert behavioural.frequency(fits, 15, 0.35) < ratio * 250e6 < behavioural.frequency(fits, 15, 0.5)


def test_recount_target_outside_the_fractional_range_is_an_integer():
    fits = behavioural.fit(synthetic_table(bottom=1.25e9, step=1.1))
    ratio, fractional = logic_cases.recount_target(fits, 0.35, True)
    assert not fractional and ratio == int(ratio)
    assert behavioural.frequency(fits, 15, 0.35) < ratio * 250e6 < behavioural.frequency(fits, 15, 0.5)
    low = behavioural.fit(synthetic_table(bottom=1.9e9 / 0.85, step=1.1))
    ratio, fractional = logic_cases.recount_target(low, 0.35, False)
    assert (ratio, fractional) == (8.0, False)


def test_no_recount_target_in_a_narrow_stretch():
    fits = behavioural.fit(synthetic_table(bottom=1.0e9, step=1.1, slope=0.05))
    assert logic_cases.recount_target(fits, 0.35, True) is None
    assert logic_cases.recount_target(fits, 0.35, False) is None


def test_unreachable_ratio_above_and_below():
    high = behavioural.fit(synthetic_table(bottom=1.0e9, step=1.1))
    top = behavioural.frequency(high, 15, 0.5)
    ratio = logic_cases.unreachable_ratio(high)
    assert ratio * logic_cases.FREF > 1.05 * top
    assert (ratio - 1) * logic_cases.FREF <= 1.05 * top
    low = behavioural.fit(synthetic_table(bottom=2.2e9, step=1.2))
    ratio = logic_cases.unreachable_ratio(low)
    assert ratio * logic_cases.FREF < 0.95 * behavioural.frequency(low, 0, 0.2)
    wide = behavioural.fit(synthetic_table(bottom=1.0e9, step=1.3))
    assert logic_cases.unreachable_ratio(wide) is None


def test_words():
    assert logic_cases.words(19.25) == (19, 16384)
    assert logic_cases.words(24.0, fractional=False) == (24, 0)
    with pytest.raises(logic_cases.CaseError):
        logic_cases.words(19.25, fractional=False)


# checks

def logic(time, rises=(), falls=()):
    level = np.zeros_like(time)
    for rise in rises:
        level = np.where(time >= rise, VDD, level)
    for fall in falls:
        level = np.where(time >= fall, 0.0, level)
    return level


def lock_waves(locked_rise=2.0e-6, locked_fall=None, band=9, frequency=19.25 * 250e6,
               search_fail=(), loss=(), pump=(1.5e-6,), psel_hi=()):
    time = np.arange(0.0, 4e-6, 1e-9)
    columns = {"time": time,
               "v(locked)": logic(time, [locked_rise] if locked_rise else [],
                                  [locked_fall] if locked_fall else []),
               "v(search_fail)": logic(time, search_fail),
               "v(loss_of_lock)": logic(time, loss),
               "v(pump_en)": logic(time, pump),
               "v(psel_hi)": logic(time, psel_hi),
               "v(psel_lo)": logic(time),
               "v(preset)": logic(time),
               "v(vctrl)": np.full_like(time, 0.36),
               "v(phase)": frequency * time}
    for k in range(4):
        columns[f"v(b{k})"] = logic(time, [0.0] if band >> k & 1 else [])
    return logic_cases.Waves(columns, VDD)


def test_clean_lock_passes():
    case = logic_cases.Case("lock", "tt", 19.25, expected_band=9)
    passed, detail = logic_cases.check(case, lock_waves(), "")
    assert passed, detail
    assert "band 9" in detail and "LOCKED at 2.00 us" in detail


@pytest.mark.parametrize("fault", ["fell", "never", "band", "frequency", "search_fail", "loss",
                                   "recount"])
def test_lock_faults_fail(fault):
    case = logic_cases.Case("lock", "tt", 19.25, expected_band=9, recount="none")
    options = {"fell": {"locked_fall": 3e-6}, "never": {"locked_rise": None},
               "band": {"band": 10}, "frequency": {"frequency": 19.25 * 250e6 * 1.001},
               "search_fail": {"search_fail": (1e-6,)}, "loss": {"loss": (3e-6,)},
               "recount": {"psel_hi": (1.2e-6,)}}[fault]
    passed, _ = logic_cases.check(case, lock_waves(**options), "")
    assert not passed


def test_search_case_checks_the_band_and_the_pump():
    case = logic_cases.Case("round", "tt", 19.25, kind="search", expected_band=9, recount="none")
    assert logic_cases.check(case, lock_waves(locked_rise=None), "")[0]
    assert not logic_cases.check(case, lock_waves(locked_rise=None, band=8), "")[0]
    assert not logic_cases.check(case, lock_waves(locked_rise=None, pump=()), "")[0]


def test_expected_recount_at_both_ends():
    fits = behavioural.fit(synthetic_table(bottom=1.0e9, step=1.1))
    top = behavioural.frequency(fits, 15, 0.35)
    bottom = behavioural.frequency(fits, 0, 0.35)
    assert logic_cases.expected_recount(fits, 0.35, top * 1.06) == "psel_hi"
    assert logic_cases.expected_recount(fits, 0.35, top / 1.045) == "none"
    assert logic_cases.expected_recount(fits, 0.35, top * 1.001) is None
    assert logic_cases.expected_recount(fits, 0.35, bottom / 1.06) == "psel_lo"
    assert logic_cases.expected_recount(fits, 0.35, bottom * 1.5) == "none"


def test_recount_expected_and_seen_passes():
    case = logic_cases.Case("edge", "ss", 19.25, expected_band=9, recount="psel_hi")
    assert logic_cases.check(case, lock_waves(psel_hi=(1.2e-6,)), "")[0]
    assert not logic_cases.check(case, lock_waves(), "")[0]


def test_failed_search_passes_only_with_the_pump_off():
    case = logic_cases.Case("fail", "ss", 24.0, kind="fail", fractional=False)
    good = lock_waves(locked_rise=None, search_fail=(2e-6,), pump=(), psel_hi=(1.8e-6,))
    assert logic_cases.check(case, good, "")[0]
    pumped = lock_waves(locked_rise=None, search_fail=(2e-6,), pump=(2.1e-6,), psel_hi=(1.8e-6,))
    assert not logic_cases.check(case, pumped, "")[0]
    silent = lock_waves(locked_rise=None, pump=(), psel_hi=(1.8e-6,))
    assert not logic_cases.check(case, silent, "")[0]


def skewed_waves(lead):
    """Reference and divider clocks at the logic's inputs, the divider `lead` seconds later."""
    time = np.arange(0.0, 3e-6, 1e-12 * 5)
    period = 4e-9
    reference = np.where((time % period) / period < 0.5, VDD, 0.0)
    divider = np.where(((time - lead) % period) / period < 0.5, VDD, 0.0)
    columns = dict(lock_waves().columns)
    columns.update({"time": time, "v(ref_logic)": reference, "v(div_logic)": divider,
                    "v(locked)": logic(time, [1e-6])})
    return logic_cases.Waves(columns, VDD)


@pytest.mark.parametrize("skew", [30e-12, -30e-12])
def test_edge_order_is_checked_both_ways(skew):
    right = logic_cases.Case("skew", "tt", 19.0, kind="skew", skew=skew)
    wrong = logic_cases.Case("skew", "tt", 19.0, kind="skew", skew=-skew)
    assert logic_cases.skew_problems(right, skewed_waves(skew)) == []
    assert logic_cases.skew_problems(wrong, skewed_waves(skew))
    assert logic_cases.skew_problems(right, skewed_waves(skew / 6))


def test_edge_order_ignores_a_reference_edge_at_the_end_of_the_run():
    waves = skewed_waves(30e-12)
    keep = waves.time < 4e-9 * 700 + 10e-12
    names = ["time", "v(ref_logic)", "v(div_logic)", "v(locked)"]
    cut = logic_cases.Waves({name: waves.columns[name][keep] for name in names}, VDD)
    case = logic_cases.Case("skew", "tt", 19.0, kind="skew", skew=30e-12)
    assert logic_cases.skew_problems(case, cut) == []


def skew_deck(tmp_path, skew):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    fits = behavioural.fit(synthetic_table())
    case = logic_cases.Case("skew", "tt", 19.0, kind="skew", fractional=False, band=9,
                            start_vctrl=0.35, skew=skew, stop=3e-6)
    return case, logic_cases.case_deck(case, header, fits, logic_cases.nominal_blocks(), VDD)


@pytest.mark.parametrize("skew", [30e-12, -30e-12])
def test_skew_delays_one_edge_in_the_logic_bridges_alone(tmp_path, skew):
    case, text = skew_deck(tmp_path, skew)
    delays = {name: float(value) for name, value in
              re.findall(r"^\.model skew_(ref|div) adc_bridge .*rise_delay=(\S+) ", text, re.M)}
    late, early = ("div", "ref") if skew > 0 else ("ref", "div")
    assert delays[late] - delays[early] == pytest.approx(30e-12, abs=1e-16)
    assert delays[early] == pytest.approx(1e-12)
    assert re.search(r"^\.model tupelo_adc adc_bridge .* rise_delay=1p fall_delay=1p$", text, re.M)
    assert re.search(rf"^aadc_{late} \[{'div_out' if late == 'div' else 'ref_in'}\] \[{late}_d\] ",
                     text, re.M)
    assert "\naadc_in [rst_a strobe] [rst_d strobe_d] tupelo_adc\n" in text
    assert "\naseen [ref_d div_d] [ref_logic div_logic] tupelo_dac\n" in text
    # the PFD still takes ref_in and div_out, and the step bound is the bench's own
    assert re.search(r"^xpfd ref_in div_out ", text, re.M)
    assert re.search(rf"^\.tran \S+ \S+ 0 {sequence.MAX_STEP:.3e} uic", text, re.M)


def test_pull_needs_a_lock_held_before_the_pull():
    case = logic_cases.Case("pull", "tt", 19.25, kind="pull")
    pull = logic_cases.PULL_AFTER_LOCK
    early = lock_waves(locked_rise=1.18e-6, locked_fall=pull + 0.5e-6, loss=(pull + 0.4e-6,),
                       pump=(0.1e-6,))
    passed, detail = logic_cases.check(case, early, "")
    assert passed, detail
    late = lock_waves(locked_rise=pull - 0.2e-6, locked_fall=pull + 0.5e-6,
                      loss=(pull + 0.4e-6,), pump=(0.1e-6,))
    passed, detail = logic_cases.check(case, late, "")
    assert not passed and "held for only 200 ns" in detail


def test_register_range_of_a_target():
    assert logic_cases.registered(10.0) and logic_cases.registered(20.99)
    assert not logic_cases.registered(9.99) and not logic_cases.registered(21.0)


def test_scaled_table_moves_every_band():
    fits = behavioural.fit(synthetic_table())
    slow = behavioural.scaled(fits, 0.5)
    for band in fits:
        for vctrl in (0.2, 0.35, 0.5):
            assert behavioural.frequency(slow, band, vctrl) == pytest.approx(
                0.5 * behavioural.frequency(fits, band, vctrl))
