import re

import numpy as np
import pytest

import divider_bench as bench

PERIOD = 200e-12
DELAY = 37e-12


def edge_lists(ratios, start=3):
    """Clock edges, and out edges a fixed delay after the clock edge that ends each period."""
    total = start + sum(ratios) + 5
    ck = np.arange(total) * PERIOD
    positions = start + np.concatenate(([0], np.cumsum(ratios)))
    out = ck[positions] + DELAY
    return ck, out


def test_correct_sequence_counts_nothing():
    ratios = [15, 16, 15, 16, 7, 8, 24, 23]
    ck, out = edge_lists(ratios)
    assert bench.check_periods(ck, out, ratios) == (0, len(ratios))


def test_short_cycle_is_one_miscount():
    ratios = [15, 16, 15, 16, 7, 8]
    actual = list(ratios)
    actual[3] = 8
    ck, out = edge_lists(actual)
    assert bench.check_periods(ck, out, ratios) == (1, len(ratios))


def test_each_wrong_period_counts_once():
    ratios = [16, 8, 16, 8]
    ck, out = edge_lists([8, 16, 16, 8])
    assert bench.check_periods(ck, out, ratios) == (2, 4)


def test_missing_out_edge_is_caught():
    ratios = [15, 16, 15, 16]
    ck, out = edge_lists(ratios)
    out = np.delete(out, 2)
    miscounts, checked = bench.check_periods(ck, out, ratios)
    assert miscounts >= 1 and checked == 3


def test_missing_clock_edge_is_caught():
    ratios = [15, 16, 15, 16]
    ck, out = edge_lists(ratios)
    ck = np.delete(ck, 3 + 15 + 4)
    assert bench.check_periods(ck, out, ratios) == (1, 4)


def test_swapped_edges_raise():
    ratios = [15, 16, 15, 16]
    ck, out = edge_lists(ratios)
    out[[1, 2]] = out[[2, 1]]
    with pytest.raises(bench.BenchError):
        bench.check_periods(ck, out, ratios)


def test_skip_and_unknown_periods_are_not_counted():
    ratios = [15, 16, 15, 16]
    ck, out = edge_lists([4, 16, 15, 16])
    assert bench.check_periods(ck, out, [None] + ratios[1:], skip=0) == (0, 3)
    assert bench.check_periods(ck, out, ratios, skip=1) == (0, 3)


def test_rising_edges_interpolate_and_ignore_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    value = np.array([0.0, 0.7, 0.7, 0.0, 0.0, 0.7])
    assert np.allclose(bench.rising_edges(time, value, 0.35), [0.5, 4.5])
    assert np.allclose(bench.rising_edges(time, 0.7 - value, 0.35), [2.5])


def test_p_from_pins_reads_the_previous_period():
    time = np.linspace(0, 10, 1001)
    ratio = np.where(time < 5, 16, 7)
    bits = [np.where(ratio >> bit & 1, 0.7, 0.0) for bit in range(5)]
    out = [1.0, 4.0, 6.0, 9.0]
    assert bench.p_from_pins(time, bits, 0.35, out) == [None, 16, 7, 7]


def test_p_from_pins_reads_a_late_step():
    time = np.linspace(0, 10, 1001)
    ratio = np.where(time < 5.5, 23, 8)
    bits = [np.where(ratio >> bit & 1, 0.7, 0.0) for bit in range(5)]
    assert bench.p_from_pins(time, bits, 0.35, [1.0, 4.0, 6.0]) == [None, 23, 8]


def write_wave(path, rows):
    header = " time v(ck) v(out) v(p0) v(p1) v(p2) v(p3) v(p4)\n"
    body = "".join(" ".join(f"{x:.6e}" for x in row) + "\n" for row in rows)
    path.write_text(header + body)


def test_missing_waveform_raises(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_columns(tmp_path / "absent.txt", bench.COLUMNS, 1e-9)


def test_truncated_waveform_raises(tmp_path):
    path = tmp_path / "wave.txt"
    write_wave(path, [[k * 1e-11] + [0.0] * 7 for k in range(50)])
    with pytest.raises(bench.BenchError):
        bench.read_columns(path, bench.COLUMNS, 1e-9)
    time, columns = bench.read_columns(path, bench.COLUMNS, 4.9e-10)
    assert time.size == 50 and set(columns) == set(bench.COLUMNS)


def test_garbled_waveform_raises(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(ck)\n 0.0 nonsense\n")
    with pytest.raises(bench.BenchError):
        bench.read_columns(path, bench.COLUMNS, 1e-9)


def test_too_few_out_edges_raise():
    with pytest.raises(bench.BenchError):
        bench.check_periods(np.arange(10) * PERIOD, [DELAY], [16])


def test_state_file_steps_through_the_sequence():
    lines = bench.state_file([16, 7]).splitlines()
    assert lines[0] == "0 0s 0s 0s 0s 1s 0 -> 1"
    assert lines[2] == "1 1s 1s 1s 0s 0s 0 -> 0"


def test_header_vdd(tmp_path):
    header = tmp_path / "ss.spice"
    header.write_text("* ss\n.temp 125\n.param vdd=0.665\n.param cwire=1.5e-16\n")
    assert bench.header_vdd(header) == 0.665
    header.write_text("* ss\n.temp 125\n")
    with pytest.raises(bench.BenchError):
        bench.header_vdd(header)


def test_plan_runs_top_and_late_cases_at_the_band_search_top():
    cases = bench.plan("tt", 5.0, 30.0)
    assert [(tag, f_ghz) for tag, f_ghz, _ in cases] == [("main", 5.0), ("top", 7.0), ("late", 7.0)]
    assert [delay for _, _, delay in cases] == pytest.approx([30.0, 30.0, 3e3 / 7.0])


def test_plan_late_case_is_three_periods_of_the_top_clock():
    assert bench.plan("ff", 5.0, 30.0)[-1] == ("late", 9.6, pytest.approx(312.5))
    assert bench.plan("ff", 5.0, 30.0, late_periods=1.0)[-1] == ("late", 9.6, pytest.approx(104.17, abs=0.01))


def test_plan_skips_a_top_case_equal_to_main():
    assert bench.plan("ss", 5.0, 30.0) == [("main", 5.0, 30.0), ("late", 5.0, pytest.approx(600.0))]
    assert bench.plan("ss", 5.0, 30.0, top=False, late_periods=0) == [("main", 5.0, 30.0)]


def test_plan_needs_a_known_corner():
    with pytest.raises(bench.BenchError):
        bench.plan("nokit", 5.0, 30.0)
    with pytest.raises(bench.BenchError):
        bench.plan(None, 5.0, 30.0, top=False)
    assert bench.plan(None, 5.0, 30.0, top=False, late_periods=0) == [("main", 5.0, 30.0)]


def test_deck_ramps_the_divider_supply_from_zero():
    deck = bench.DECK.format(f_ghz=5.0, header="h.spice", netlist="n.spice", f_hz=5e9, t_stop="1e-8",
                             t_power="5e-9", ramp=bench.SUPPLY_RAMP, step="2e-12", wave="w.txt",
                             p_delay="30p")
    assert "Vdiv vdiv 0 PWL(0 0 1n {vdd})" in deck
    assert re.search(r"^\.tran .* uic$", deck, re.M)
    assert "clk_delay=30p" in deck


def test_check_sequence_stops_at_the_end_of_the_sequence():
    ratios = [16, 15, 8, 7, 24]
    ck, out = edge_lists(ratios + [4, 4])
    assert bench.check_sequence(ck, out, ratios + [15, 16], ratios, "wave") == (0, 4)
    ck, out = edge_lists(ratios + [15, 16])
    assert bench.check_sequence(ck, out, ratios + [4, 4], ratios, "wave") == (0, 4)


def test_check_sequence_counts_a_wrong_period():
    ratios = [16, 15, 8, 7, 24]
    ck, out = edge_lists([16, 15, 16, 7, 24])
    assert bench.check_sequence(ck, out, ratios, ratios, "wave") == (1, 4)
    ck, out = edge_lists([16, 15, 8, 7, 16])
    assert bench.check_sequence(ck, out, ratios, ratios, "wave") == (1, 4)


def test_check_sequence_raises_when_the_run_ends_first():
    ratios = [16, 15, 8, 7, 24]
    ck, out = edge_lists(ratios)
    with pytest.raises(bench.BenchError, match="4 of 5"):
        bench.check_sequence(ck, out[:-1], ratios, ratios, "wave")


def test_check_sequence_counts_unfinished_periods_after_a_miscount():
    ratios = [16, 15, 8, 7, 24]
    ck, out = edge_lists([16, 23, 8, 7, 24])
    assert bench.check_sequence(ck, out[:-2], ratios, ratios, "wave") == (3, 4)
    ck, out = edge_lists([16, 15, 8, 14, 24])
    assert bench.check_sequence(ck, out[:-1], ratios, ratios, "wave") == (2, 4)


def test_check_sequence_raises_when_p_leaves_the_sequence():
    ratios = [16, 15, 8, 7, 24]
    ck, out = edge_lists([16, 15, 7, 8, 24])
    with pytest.raises(bench.BenchError, match="did not follow"):
        bench.check_sequence(ck, out, [16, 15, 7, 8, 24], ratios, "wave")


def cells(ratio):
    return 2 if ratio < 8 else 3 if ratio < 16 else 4


def test_sequence_covers_every_kind_of_step():
    checked = bench.SEQUENCE[bench.SETTLE_PERIODS - 1:]
    steps = list(zip(checked[:-1], checked[1:]))
    for step in [(15, 16), (16, 15), (7, 8), (8, 7)]:
        assert step in steps
    assert any(old == 7 and new >= 16 for old, new in steps)
    assert any(old >= 16 and new == 7 for old, new in steps)
    assert {7, 24} <= set(checked[1:])
    kinds = {(cells(old), cells(new)) for old, new in steps}
    assert kinds == {(a, b) for a in (2, 3, 4) for b in (2, 3, 4)} - {(2, 2)}


def test_sequence_bypasses_cell_4_for_odd_and_even_stretches():
    runs = []
    length = 0
    for ratio in bench.SEQUENCE[bench.SETTLE_PERIODS:]:
        if cells(ratio) == 3:
            length += 1
        elif length:
            runs.append(length)
            length = 0
    assert {run % 2 for run in runs} == {0, 1}


def test_sequence_moves_every_p_bit_both_ways_and_apart():
    checked = bench.SEQUENCE[bench.SETTLE_PERIODS - 1:]
    for bit in range(5):
        levels = [ratio >> bit & 1 for ratio in checked]
        moves = set(zip(levels[:-1], levels[1:]))
        assert {(0, 1), (1, 0)} <= moves
        for other in range(bit):
            assert any((ratio >> bit & 1) != (ratio >> other & 1) for ratio in checked[1:])


def test_power_up_p_bypasses_no_cell():
    assert bench.SEQUENCE[0] >= 16


def test_margin_ends_the_run_inside_the_period_after_the_sequence():
    assert 17 < bench.MARGIN_PERIODS < 14 + bench.SEQUENCE[0]


def test_step_bound_is_absolute_and_tighter_at_ff():
    assert set(bench.MAX_STEP) == set(bench.BAND_SEARCH_TOP_GHZ)
    assert bench.MAX_STEP["ff"] < 3.5e-12
    assert max(bench.MAX_STEP.values()) <= 4e-12
