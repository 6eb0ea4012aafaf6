import re

import numpy as np
import pytest

import behavioural
import loop_bench
import measure
import run

TREF = loop_bench.TREF


def test_schedule_counts_edges_to_the_pump():
    schedule = loop_bench.Schedule(shift=1.3e-9)
    edges = schedule.edges(schedule.stop())
    assert edges[loop_bench.RUN_EDGE + 1] == pytest.approx(schedule.cycle_time(0))
    assert edges[loop_bench.RUN_EDGE] == pytest.approx(schedule.cycle_time(0) - TREF)
    start = np.diff(edges[:loop_bench.ENABLE_EDGE + 1])
    assert start == pytest.approx(np.full(loop_bench.ENABLE_EDGE, loop_bench.START_PERIOD))
    assert np.all(np.diff(edges) > 0)


def test_shift_moves_only_the_slow_train():
    plain = loop_bench.Schedule(0.0)
    shifted = loop_bench.Schedule(1.3e-9)
    a = plain.edges(plain.stop())
    b = shifted.edges(shifted.stop())
    first = plain.slow_first
    assert b[:first] == pytest.approx(a[:first])
    assert b[first:len(a)] - a[first:len(a)] == pytest.approx(np.full(len(a) - first, 1.3e-9), rel=1e-6, abs=0)


def test_step_leads_from_its_cycle_on():
    twin = loop_bench.Schedule(0.7e-9)
    step = loop_bench.Schedule(0.7e-9, loop_bench.PHASE_STEP)
    stop = twin.stop()
    a, b = twin.edges(stop), step.edges(stop)
    first = loop_bench.RUN_EDGE + 1 + loop_bench.STEP_CYCLE
    assert b[:first] == pytest.approx(a[:first])
    assert a[first:len(b)] - b[first:len(b)] == pytest.approx(np.full(len(b) - first, 0.1e-9), rel=1e-6, abs=0)


def test_samples_sit_between_edges():
    schedule = loop_bench.Schedule(0.4e-9)
    samples = schedule.samples()
    assert len(samples) == loop_bench.CYCLES + 1
    assert np.diff(samples) == pytest.approx(np.full(loop_bench.CYCLES, TREF))
    assert schedule.cycle_time(0) - samples[0] == pytest.approx(loop_bench.QUIET_BEFORE_EDGE)
    assert schedule.stop() > samples[-1]


def test_pwl_alternates_levels():
    schedule = loop_bench.Schedule(0.2e-9, loop_bench.PHASE_STEP)
    text = schedule.pwl(schedule.stop())
    words = text[len("pwl("):-1].split()
    times = np.array([float(word) for word in words[0::2]])
    levels = words[1::2]
    assert np.all(np.diff(times) > 0)
    assert levels[1:5] == ["0", "{vdd}", "{vdd}", "0"]
    assert len(times) == 1 + 4 * len(schedule.edges(schedule.stop()))


def synthetic_prerun(divider_edges, delay=15e-12, vdd=0.7):
    schedule = loop_bench.Schedule(slow=False)
    time = np.arange(0, loop_bench.prerun_stop(0.6e-9, schedule), 1e-12)
    reference = np.zeros_like(time)
    for edge in schedule.edges(time[-1]):
        reference[(time >= edge + delay) & (time < edge + delay + 0.2e-9)] = vdd
    divider = np.zeros_like(time)
    for edge in divider_edges:
        divider[(time >= edge) & (time < edge + 1e-9)] = vdd
    return {"time": time, "v(ref_in)": reference, "v(div_out)": divider}


@pytest.mark.parametrize("target", [0.45e-9, 0.75e-9])
def test_placement_puts_the_divider_edge_at_the_target(target):
    nominal = loop_bench.Schedule()
    earliest = nominal.cycle_time(0) + 15e-12 + target
    divider = [earliest - 2.1e-9, earliest + 0.9e-9, earliest + 4.9e-9]
    shift, delay = loop_bench.placement(synthetic_prerun(divider), target, 0.35, nominal)
    assert delay == pytest.approx(15e-12, abs=1.5e-12)
    assert shift == pytest.approx(0.9e-9, abs=2e-12)
    placed = nominal.placed(shift)
    assert divider[1] - (placed.cycle_time(0) + delay) == pytest.approx(target, abs=2e-12)


def test_placement_without_a_divider_edge_fails():
    nominal = loop_bench.Schedule()
    columns = synthetic_prerun([nominal.cycle_time(0) - 3e-9])
    with pytest.raises(run.BenchError):
        loop_bench.placement(columns, 0.6e-9, 0.35, nominal)
    columns["v(ref_in)"][:] = 0
    with pytest.raises(measure.MeasureError):
        loop_bench.placement(columns, 0.6e-9, 0.35, nominal)


def test_modulated_periods():
    edges = [1.0, 2.0, 3.0, 4.0, 5.0]
    assert loop_bench.modulated_periods(edges, [None, 19, 20, 19, 18], 4.5, 19) == 1
    assert loop_bench.modulated_periods(edges, [None, 19, 20, 19, 18], 5.5, 19) == 2
    assert loop_bench.modulated_periods(edges, [None, 19, 19, 19, 19], 5.5, 19) == 0
    # the modulator's reset value before the N words arrive is not modulation
    assert loop_bench.modulated_periods(edges, [None, 19, 10, 10, 11], 5.5, 10) == 1
    assert loop_bench.modulated_periods(edges, [None, 19, 19, 10, 10], 5.5, 10) == 0


def test_logged_value():
    log = "noise\nFILTER_C1 3.4e-11\nFILTER_C2 1.5E-12\n"
    assert loop_bench.logged_value(log, "FILTER_C2") == pytest.approx(1.5e-12, rel=1e-6, abs=0)
    with pytest.raises(run.BenchError):
        loop_bench.logged_value(log, "FILTER_C3")


VCO_PERIOD = 1 / (run.RATIO * run.FREF)


def modulator_wander(count, seed=1):
    """Second differences of a quantization error within half a VCO period, so divider
    edges move by up to two periods either way, as with the MASH 1-1-1."""
    rng = np.random.default_rng(seed)
    return VCO_PERIOD * np.diff(rng.uniform(-0.5, 0.5, count + 2), 2)


def test_settling_cycle_known_answer():
    cycles = np.arange(400)
    offsets = 0.6e-9 + 0.5e-9 * np.exp(-cycles / 30.0) + modulator_wander(len(cycles))
    # the 32-cycle mean of the decay is 0.61 of its value at the window's start,
    # and falls to 20.8 ps (0.1 VCO periods) at cycle 81
    assert 74 <= loop_bench.settling_cycle(offsets) <= 88
    step = np.concatenate([np.full(200, 0.6e-9), np.full(200, 0.7e-9)])
    # the mean comes within 20.8 ps of 0.7 ns once 26 of its 32 cycles lie after the step
    assert loop_bench.settling_cycle(step) == 200 - 32 + 26
    # and within 41.6 ps at half the VCO frequency, once 19 of them do
    assert loop_bench.settling_cycle(step, period=2 * VCO_PERIOD) == 200 - 32 + 19


def test_settling_cycle_takes_the_last_excursion():
    offsets = np.full(400, 0.6e-9) + modulator_wander(400, seed=2)
    small_late, big_late, alone = offsets.copy(), offsets.copy(), offsets.copy()
    small_late[50:90] += 0.3e-9
    small_late[150:190] += 50e-12
    big_late[50:90] += 50e-12
    big_late[150:190] += 0.3e-9
    alone[150:190] += 50e-12
    # the mean leaves the band once fewer than 32 * 20.8 / 50 = 13.3 cycles of
    # a 50 ps excursion remain in it, and fewer than 2.2 of a 0.3 ns one
    assert abs(loop_bench.settling_cycle(small_late) - 177) <= 4
    assert abs(loop_bench.settling_cycle(big_late) - 188) <= 1
    assert loop_bench.settling_cycle(alone) == loop_bench.settling_cycle(small_late)


def test_settled_loop_with_a_late_outlier_window():
    # near the bottom of the range (2.6 GHz) a locked loop's 32-cycle mean sat
    # at -10 ps and then, in its last window, at +16 ps
    offsets = np.full(300, 0.6e-9) + modulator_wander(300, seed=3)
    offsets[:-32] -= 10e-12
    offsets[-32:] += 16e-12
    assert loop_bench.settling_cycle(offsets, period=1 / 2.6e9) == 0


def test_unsettled_runs_fail():
    cycles = np.arange(400)
    late_step = np.where(cycles < 380, 0.6e-9, 0.7e-9)
    drift = 0.6e-9 + 2e-12 * cycles + modulator_wander(len(cycles), seed=4)
    decay = 0.6e-9 + 1e-9 * np.exp(-cycles[:100] / 50.0)
    for offsets in (late_step, drift, decay, late_step[:60]):
        with pytest.raises(run.BenchError):
            loop_bench.settling_cycle(offsets)
    garbled = late_step[:200].copy()
    garbled[50] = np.nan
    with pytest.raises(run.BenchError):
        loop_bench.settling_cycle(garbled)
    with pytest.raises(run.BenchError):
        loop_bench.settling_cycle(late_step[:200], period=0.0)


def sampled_clock(frequency, stop=300e-9, step=50e-12, seed=5, vdd=0.7):
    """ckp and ckn of the VCO module on an uneven time grid of steps up to step."""
    rng = np.random.default_rng(seed)
    time = np.cumsum(rng.uniform(0.2, 1.0, int(2 * stop / step)) * step)
    time = np.concatenate([[0.0], time[time < stop], [stop]])
    swing = np.tanh(4 * np.sin(2 * np.pi * (frequency * time + 0.3)))
    return time, 0.5 * vdd * (1 - swing), 0.5 * vdd * (1 + swing)


LOCK_WINDOW = (300e-9 - 64 * TREF, 300e-9)


@pytest.mark.parametrize("ppm", [60.0, -60.0])
def test_clock_error_known_answer_and_sign(ppm):
    target = run.RATIO * run.FREF
    time, ckp, ckn = sampled_clock(target * (1 + ppm * 1e-6))
    found = loop_bench.clock_error_ppm(time, ckp, ckn, *LOCK_WINDOW, target)
    assert found == pytest.approx(ppm, abs=5.0)
    # the other output has the same rising edges half a period away
    assert loop_bench.clock_error_ppm(time, ckn, ckp, *LOCK_WINDOW, target) == pytest.approx(found, abs=5.0)


def test_clock_error_catches_a_factor_of_two():
    target = run.RATIO * run.FREF
    time, ckp, ckn = sampled_clock(target / 2)
    assert loop_bench.clock_error_ppm(time, ckp, ckn, *LOCK_WINDOW, target) == pytest.approx(-5e5, abs=10.0)
    time, ckp, ckn = sampled_clock(target, step=20e-12)
    assert loop_bench.clock_error_ppm(time, ckp, ckn, *LOCK_WINDOW, target / 2) == pytest.approx(1e6, abs=20.0)


def test_clock_error_with_garbled_input_fails():
    target = run.RATIO * run.FREF
    time, ckp, ckn = sampled_clock(target)
    broken = ckp.copy()
    broken[len(broken) // 2] = np.nan
    flat = np.full_like(ckp, 0.35)
    cases = [(time, broken, ckn, *LOCK_WINDOW), (time, ckp[:-1], ckn, *LOCK_WINDOW),
             (time, ckp, ckn, 0.0, 400e-9), (time, ckp, ckn, LOCK_WINDOW[1], LOCK_WINDOW[0]),
             (time, flat, flat, *LOCK_WINDOW), (time[::-1], ckp, ckn, *LOCK_WINDOW)]
    # a grid too coarse to see every cycle
    cases.append((*sampled_clock(target, step=400e-12), *LOCK_WINDOW))
    for case in cases:
        with pytest.raises(run.BenchError):
            loop_bench.clock_error_ppm(*case, target)


def model_card(text):
    lines = re.search(r"^\.model vco_model .*(\n\+.*)*", text, re.M).group(0)
    return {name: float(value) for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)", lines)}


def test_settling_deck_runs_the_pump_on_transistors(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} vdd vss a b\n.ends\n" for cell in ("bias", "pfd", "cp", "lf")))
    s = run.Setup("tt", tmp_path, header, [netlist], 0.7)
    schedule = loop_bench.Schedule(slow=False, start_period=TREF, wait_period=TREF).placed(1.2e-9)
    reference = loop_bench.train_reference(schedule, 700e-9)
    coefficients = {13: tuple(np.log(4.8e9) + 0.08 * k for k in range(7))}
    text = loop_bench.settling_deck(s, coefficients, 13, 0.34, reference, 700e-9, 0.66e-9)
    for instance in ("xbias", "xpfd", "xcp", "xlf"):
        assert f"\n{instance} " in text
    assert "bpump" not in text and "tupelo_pfd_model" not in text
    card = model_card(text)
    assert card["gate_load"] == 1 and card["ref_shift"] == pytest.approx(1.2e-9)
    # the offset pulse ends between 30 and 230 ps after tos
    assert card["offset_window_start"] == pytest.approx(0.69e-9, rel=1e-4)
    assert card["offset_window_stop"] == pytest.approx(0.89e-9, rel=1e-4)
    # the pump starts after reference edge 25, which the train moves by the shift
    release = 0.5e-9 + 25.5 * TREF + 1.2e-9
    assert card["release_start"] == pytest.approx(release - 30e-12, rel=1e-6)
    assert card["release_stop"] == pytest.approx(release + 200e-12, rel=1e-6)
    assert card["ref_step"] == pytest.approx(4e-12)
    s.corner = "ff"
    assert model_card(loop_bench.settling_deck(s, coefficients, 13, 0.34, reference, 700e-9, 0.66e-9))[
        "ref_step"] == pytest.approx(3e-12)
    s.corner = "tt"
    assert card["div_window"] > 0 and card["ref_window"] < 0.5e-9
    assert "v(ckp) v(ckn)" in text and "clock_from" not in card
    clocked = loop_bench.settling_deck(s, coefficients, 13, 0.34, reference, 700e-9, 0.66e-9, 440e-9)
    assert model_card(clocked)["clock_from"] == pytest.approx(440e-9)
    for tos in (-0.3e-9, 1.9e-9):
        with pytest.raises(behavioural.ModelError):
            loop_bench.settling_deck(s, coefficients, 13, 0.34, reference, 700e-9, tos)


class Blocks:
    treset = 60e-12
    tos = 600e-12
    vctrl = (0.2, 0.35, 0.5)
    iup = (40e-6, 40e-6, 40e-6)
    idn = (40e-6, 44e-6, 48e-6)


def test_settled_estimate_balances_charge():
    blocks = Blocks()
    lag = loop_bench.settled_estimate(blocks, 0.35)
    assert 40e-6 * (lag + blocks.treset) == pytest.approx(44e-6 * (blocks.treset + blocks.tos), rel=1e-6, abs=0)
    assert lag == pytest.approx(0.666e-9, abs=1e-13)
    blocks.iup, blocks.idn = blocks.idn, blocks.iup
    assert loop_bench.settled_estimate(blocks, 0.35) == pytest.approx(0.54e-9, abs=1e-12)
    blocks.iup = (0.0, 0.0, 0.0)
    with pytest.raises(run.BenchError):
        loop_bench.settled_estimate(blocks, 0.35)


def test_p_per_cycle():
    edges = [1e-9, 5e-9, 9.2e-9, 13.1e-9]
    lengths = [None, 19, 20, 19]
    assert list(loop_bench.p_per_cycle(edges, lengths, [5.01e-9, 13.1e-9])) == [19, 19]
    assert list(loop_bench.p_per_cycle(edges, lengths, [9.19e-9])) == [20]
    with pytest.raises(run.BenchError):
        loop_bench.p_per_cycle(edges, lengths, [7e-9])
    with pytest.raises(run.BenchError):
        loop_bench.p_per_cycle(edges, lengths, [1e-9])


def test_modulator_index_counts_from_the_first_modulated_period():
    edges = [1e-9, 5e-9, 9e-9, 13e-9, 17e-9, 21e-9]
    p = [None, 19, 19, 20, 18, 19]
    assert loop_bench.modulation_start(p, 19) == 3
    assert loop_bench.modulator_index(edges, p, 17.01e-9, 19) == 1
    assert loop_bench.modulator_index(edges, p, 9e-9, 19) == -1
    with pytest.raises(run.BenchError):
        loop_bench.modulation_start([None, 19, 19], 19)


def test_modulation_start_skips_the_reset_value():
    assert loop_bench.modulation_start([None, 19, 19, 10, 10, 11, 9], 10) == 5
    assert loop_bench.modulation_start([None, 19, 20], 19) == 2
    with pytest.raises(run.BenchError):
        loop_bench.modulation_start([None, 19, 19, 10, 10], 10)


def test_aligned_schedule_reaches_early_and_late_cycles():
    earliest = loop_bench.Schedule(slow=False, slow_edges=loop_bench.PLACED_SLOW_EDGES).cycle_time(0)
    late = loop_bench.aligned_schedule(earliest + 1.7e-9)
    assert late.cycle_time(0) == pytest.approx(earliest + 1.7e-9)
    assert late.wait_period == loop_bench.WAIT_PERIOD
    early = loop_bench.aligned_schedule(earliest - 3e-9)
    assert early.cycle_time(0) == pytest.approx(earliest - 3e-9)
    assert early.shift == 0 and early.wait_period < loop_bench.WAIT_PERIOD
    with pytest.raises(run.BenchError):
        loop_bench.aligned_schedule(earliest - 30e-9)


def test_train_reference_matches_the_schedule():
    plain = loop_bench.Schedule(slow=False, start_period=TREF, wait_period=TREF)
    placed = plain.placed(1.1e-9)
    reference = loop_bench.train_reference(placed, placed.stop())
    edges = placed.edges(placed.stop())
    trains = [reference.delay + k * reference.period for k in range(reference.step_cycle)]
    late = reference.delay + reference.step_cycle * reference.period + reference.step
    trains += [late + k * reference.period for k in range(len(edges) - reference.step_cycle)]
    assert edges == pytest.approx(np.array(trains), abs=1e-15)
    assert reference.reset == pytest.approx(placed.reset_release())
    with pytest.raises(run.BenchError):
        loop_bench.train_reference(loop_bench.Schedule(0.3e-9), 1e-6)


def test_snapshot_copies_inputs_with_absolute_paths(tmp_path, monkeypatch):
    build = tmp_path / "build"
    (build / "rtl").mkdir(parents=True)
    (build / "rtl" / "tupelo_cosim.vvp").write_text("logic")
    monkeypatch.setattr(run, "BUILD", build)
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    netlist = tmp_path / "ring.spice"
    netlist.write_text(".subckt ring\n.ends\n")
    monkeypatch.chdir(tmp_path)
    s = run.Setup("tt", "work", header, [netlist], 0.7)
    copy = loop_bench.snapshot(s)
    assert copy.workdir.is_absolute() and copy.header.is_absolute()
    assert copy.netlists[0].read_text() == netlist.read_text()
    netlist.write_text("changed\n")
    assert copy.netlists[0].read_text() == ".subckt ring\n.ends\n"
    (build / "rtl" / "tupelo_cosim.vvp").unlink()
    with pytest.raises(run.BenchError):
        loop_bench.snapshot(s)


def test_sign_check_stops_where_the_lag_is_unresolved():
    twin = np.zeros(loop_bench.CYCLES)
    step = np.zeros(loop_bench.CYCLES)
    step[loop_bench.STEP_CYCLE:] = np.array([100, 80, 60, 40, 20, 8, 3, 0.3]) * 1e-12
    judge = loop_bench.judged_cycles(step, twin)
    assert (judge.start, judge.stop) == (loop_bench.STEP_CYCLE, loop_bench.CYCLES - 1)
    step[loop_bench.STEP_CYCLE + 3:] = -1e-12
    judge = loop_bench.judged_cycles(step, twin)
    assert (judge.start, judge.stop) == (loop_bench.STEP_CYCLE, loop_bench.STEP_CYCLE + 3)
    # a step that does not show is still judged, and the sign check then fails
    step[loop_bench.STEP_CYCLE:] = 1e-12
    judge = loop_bench.judged_cycles(step, twin)
    assert judge.stop - judge.start == 1
    lag = step[judge] - twin[judge]
    assert measure.wrong_sign_cycles(step[judge], twin[judge], -lag, 0 * lag, lag, 0 * lag, 1) == (1, 1)


def division_setup(corner, nint, nfrac, os_code=1, workdir="work"):
    return run.Setup(corner, workdir, "header.spice", [], 0.7, run.Division(nint, nfrac, os_code))


def test_step_bound_is_absolute_as_well_as_per_vco_period():
    period = 1 / (19.25 * 250e6)
    assert loop_bench.transistor_step(division_setup("tt", 19, 16384)) == pytest.approx(period / 50)
    assert loop_bench.transistor_step(division_setup("ss", 19, 58982)) == pytest.approx(1 / (19.9 * 250e6) / 50)
    # near 2.5 GHz fifty steps a period would be 7.9 ps
    assert loop_bench.transistor_step(division_setup("tt", 10, 6554)) == pytest.approx(4.2e-12)
    assert loop_bench.transistor_step(division_setup("ff", 19, 16384)) == pytest.approx(2.3e-12)
    assert loop_bench.transistor_step(division_setup("ff", 10, 6554)) == pytest.approx(2.3e-12)


def test_longest_period_follows_the_divide_value():
    assert loop_bench.longest_period(division_setup("tt", 19, 16384)) == pytest.approx(23 / (19.25 * 250e6))
    assert loop_bench.longest_period(division_setup("tt", 10, 6554)) == pytest.approx(
        14 / ((10 + 6554 / 65536) * 250e6))


def test_moving_the_train_leaves_the_start_as_it_was():
    nominal = loop_bench.Schedule(slow=False, slow_edges=loop_bench.PLACED_SLOW_EDGES)
    start = nominal.start_edges()
    link = start[-1] + nominal.wait_period / 2 + 0.2e-9
    before = nominal.points(0.0, 0.7, [link])
    placed = nominal.placed(7.3e-9)
    after = placed.points(placed.stop(), 0.7, [link])
    assert after[:len(before)] == before
    assert after[len(before)][0] > link
    # the last start pulse keeps half the wait period
    assert before[-2][0] - before[-4][0] == pytest.approx(nominal.wait_period / 2)
    with pytest.raises(run.BenchError):
        nominal.points(0.0, 0.7, [start[-1] + 0.1e-9])


def test_next_halt_follows_the_period_in_progress():
    period = 0.2e-9
    edges = np.array([1e-9, 1e-9 + 19 * period, 1e-9 + 39 * period])
    halt = loop_bench.next_halt(edges[-1] + 0.1e-9, edges, [None, 19, 20, 18])
    assert halt == pytest.approx(edges[-1] + 18 * period + loop_bench.HALT_AFTER_EDGE)
    assert loop_bench.next_halt(3e-9, edges[:2], [None, 19]) == pytest.approx(3e-9 + loop_bench.TREF)
    # a halt never goes back
    assert loop_bench.next_halt(20e-9, edges, [None, 19, 20, 18]) == pytest.approx(
        20e-9 + loop_bench.HALT_AFTER_EDGE)


def modulator(nint, nfrac, count):
    import logic_bench
    return logic_bench.mash_model(nint, nfrac, count)


def test_aligned_sequence_lines_up_on_the_first_carry():
    division = run.Division(10, 6554)
    model = modulator(10, 6554, 80)
    first = loop_bench.modulation_start(model, 10)
    seen = [None, 19, 19] + model[:first + 2]
    sequence = loop_bench.aligned_sequence(seen, division, 6)
    assert sequence[:len(seen)] == seen
    assert sequence[len(seen):len(seen) + 6] == model[first + 2:first + 8]
    seen[-1] += 1
    with pytest.raises(run.BenchError):
        loop_bench.aligned_sequence(seen, division, 6)


def halt_waveforms(p_sequence, period, first_edge, halt, delay=15e-12, step=1e-12, vdd=0.7):
    """ckn, div_out, ref_in and the p pins of a run halted at halt.

    The divider edge j + 1 comes p_sequence[j] VCO periods after edge j, and
    the pins show P of period j from 0.3 ns after edge j - 1 on.
    """
    time = np.arange(0.0, halt + step / 2, step)
    ckn = np.where(((time - 0.3e-9) % period) < period / 2, vdd, 0.0)
    edges = [first_edge]
    for p in p_sequence:
        edges.append(edges[-1] + p * period)
    divider = np.zeros_like(time)
    pins = np.zeros((5, len(time)))
    for index, edge in enumerate(edges):
        divider[(time >= edge) & (time < edge + 0.2e-9)] = vdd
        if index + 1 < len(p_sequence):
            shown = (time >= edge + 0.3e-9) & (time < edges[index + 1] + 0.3e-9)
            for bit in range(5):
                pins[bit][shown] = vdd * ((p_sequence[index + 1] >> bit) & 1)
    reference = np.zeros_like(time)
    for edge in loop_bench.Schedule(slow=False).start_edges():
        reference[(time >= edge + delay) & (time < edge + delay + 0.2e-9)] = vdd
    columns = {"time": time, "v(xpll.ckn)": ckn, "v(div_out)": divider, "v(ref_in)": reference}
    columns.update({f"v(p{bit})": pins[bit] for bit in range(5)})
    return columns, np.array(edges)


def test_divider_edges_predicted_past_the_halt():
    division = run.Division(19, 16384)
    period = 1 / 4.8125e9
    model = modulator(19, 16384, 80)
    first = loop_bench.modulation_start(model, 19)
    sequence = [19, 19] + model
    edges = np.cumsum([9.8e-9] + [p * period for p in sequence])
    halt = edges[2 + first] + 0.1e-9
    columns, _ = halt_waveforms(sequence, period, 9.8e-9, halt)
    until = halt + 12e-9
    found, _, measured, index = loop_bench.predicted_divider_edges(columns, 0.35, division, until)
    assert measured == pytest.approx(period, rel=1e-4)
    assert index == 3 + first
    future = edges[(edges > halt) & (edges < until)]
    assert found[index:index + len(future)] == pytest.approx(future, rel=0, abs=0.5e-12)
    assert found[-1] >= until

    # a modulator that gave another P, or a ring still drifting, is caught
    wrong = list(sequence)
    wrong[2 + first] += 1
    columns, _ = halt_waveforms(wrong, period, 9.8e-9, halt + period)
    with pytest.raises(run.BenchError, match="from the modulator"):
        loop_bench.predicted_divider_edges(columns, 0.35, division, until)
    columns, _ = halt_waveforms(sequence, period, 9.8e-9, halt)
    late = columns["time"] > edges[first + 1] + 0.3e-9
    columns["v(div_out)"] = np.where(late, np.interp(columns["time"] - 5e-12, columns["time"],
                                                     columns["v(div_out)"]), columns["v(div_out)"])
    with pytest.raises(run.BenchError, match="P times the VCO period"):
        loop_bench.predicted_divider_edges(columns, 0.35, division, until)
    columns.pop("v(xpll.ckn)")
    with pytest.raises(KeyError):
        loop_bench.predicted_divider_edges(columns, 0.35, division, until)


def test_halt_placement_puts_the_divider_edge_at_the_target():
    division = run.Division(19, 16384)
    period = 1 / 4.8125e9
    model = modulator(19, 16384, 80)
    sequence = [19, 19] + model
    edges = np.cumsum([9.8e-9] + [p * period for p in sequence])
    halt = edges[2 + loop_bench.modulation_start(model, 19)] + 0.1e-9
    columns, _ = halt_waveforms(sequence, period, 9.8e-9, halt)
    nominal = loop_bench.Schedule(slow=False)
    train = halt + 0.15e-9
    for target in (0.45e-9, 0.75e-9):
        shift, delay, found = loop_bench.halt_placement(columns, nominal, train, target, 0.35, division)
        assert delay == pytest.approx(15e-12, rel=0, abs=1.5e-12)
        placed = nominal.placed(shift)
        assert placed.cycle_time(-2) >= train
        lag = edges - (placed.cycle_time(0) + delay)
        assert np.min(np.abs(lag - target)) == pytest.approx(0.0, rel=0, abs=1e-12)
        # the predicted edges run from the first after the halt to cycle 0's
        assert found[0] > halt and found[0] - halt < 4.5e-9
        assert found[-1] - (placed.cycle_time(0) + delay) == pytest.approx(target, rel=0, abs=1e-12)
        # the edge after the one placed lies a whole divider period later
        assert np.min(lag[lag > target + 1e-12]) > target + 0.5e-9


def test_lock_point_follows_the_swept_curve():
    import ring
    band, slope = 6, 1.2
    table = {(band, v): 4.0e9 * np.exp(slope * (v - 0.35)) for v in ring.BENCH_VCTRLS}
    _, vctrl, kvco = loop_bench.lock_point(table, band, 4.0e9 * np.exp(slope * (0.31 - 0.35)))
    assert vctrl == pytest.approx(0.31, rel=0, abs=1e-4)
    assert kvco == pytest.approx(slope * 4.0e9 * np.exp(slope * (0.31 - 0.35)), rel=0.01)
    with pytest.raises(run.BenchError):
        loop_bench.lock_point(table, band, 4.0e9 * np.exp(slope * 0.2))


def test_block_parameters_take_the_offset_code_of_the_run(monkeypatch):
    import blocks
    seen = {}

    def measured(header, netlists, workdir, os_code, gear):
        seen["code"] = os_code
        seen["gear"] = gear
        return "blocks"

    monkeypatch.setattr(blocks, "measure", measured)
    s = division_setup("tt", 10, 6554, os_code=3)
    assert loop_bench.block_parameters(s)[0] == "blocks"
    assert seen["code"] == 3 and not seen["gear"]
    assert "+os=3" in run.plusargs_for(5, s.division) and "+gear=0" in run.plusargs_for(5, s.division)


HALT_TOY = """halted run of a toy deck
vref ref_src 0 pwl(0 0 1n 0 1.02n 0.7 1.5n 0.7 1.52n 0 3.2n 0)
rref ref_src ref_in 1k
cref ref_in 0 10f
vclock clock 0 pulse(0 0.7 0 10p 10p 90p 200p)
.subckt lf a
c1 a 0 34p
c2 a 0 1.5p
.ends
.subckt pll clock
rck clock ckn 100
cck ckn 0 1f
xlf ckn lf
.ends
xpll clock pll
rdiv div_out 0 1k
rp0 p0 0 1k
rp1 p1 0 1k
rp2 p2 0 1k
rp3 p3 0 1k
rp4 p4 0 1k
.tran 1p {stop} 0 5p
.end
"""


def toy_setup(tmp_path):
    (tmp_path / "inputs").mkdir()
    (tmp_path / "inputs" / "tupelo_cosim.vvp").write_text("not used by the toy deck\n")
    return run.Setup("tt", tmp_path, tmp_path / "header.spice", [], 0.7)


def test_halted_run_takes_a_moved_reference(tmp_path):
    s = toy_setup(tmp_path)
    job = loop_bench.HaltedRun(s, "toy", HALT_TOY.format(stop="20n"), loop_bench.HALT_PROBES)
    try:
        job.request_halt(3e-9, resume=False)
        halted = job.halted(3e-9)
        assert 3e-9 <= halted["time"][-1] < 3.02e-9
        job.moved([(0.0, "0"), (1e-9, "0"), (1.02e-9, 0.7), (1.5e-9, 0.7), (1.52e-9, "0"), (3.2e-9, "0"),
                   (5e-9, "0"), (5.02e-9, 0.7), (5.5e-9, 0.7), (5.52e-9, "0")])
        job.request_finish(8e-9)
        result = job.finished()
    finally:
        job.kill()
    time = result["columns"]["time"]
    assert 8e-9 <= time[-1] < 8.02e-9
    edges = measure.rising_edges(time, result["columns"]["v(ref_in)"], 0.35)
    assert len(edges) == 2 and edges[1] - edges[0] == pytest.approx(4e-9, rel=0, abs=20e-12)
    # the new points are breakpoints, as the old ones were
    assert np.min(np.abs(time - 5e-9)) < 1e-18 and np.min(np.abs(time - 5.5e-9)) < 1e-18
    assert loop_bench.logged_value(result["log"], "FILTER_C1") == pytest.approx(34e-12)
    assert result["cpu"] > 0 and result["steps"] > 0 and result["halts"] == 1
    assert "alter @vref[pwl]" in (tmp_path / "toy" / "loop.cmd").read_text()


def test_halted_run_that_ends_early_fails(tmp_path):
    s = toy_setup(tmp_path)
    job = loop_bench.HaltedRun(s, "short", HALT_TOY.format(stop="2.5n"), loop_bench.HALT_PROBES)
    try:
        job.request_halt(3e-9, resume=False)
        with pytest.raises(run.BenchError):
            job.halted(3e-9)
    finally:
        job.kill()
    job = loop_bench.HaltedRun(s, "missing", HALT_TOY.format(stop="20n"), loop_bench.HALT_PROBES + ["v(nowhere)"])
    try:
        job.request_halt(3e-9, resume=False)
        with pytest.raises(run.BenchError):
            job.halted(3e-9)
            job.request_finish(5e-9)
            job.finished()
    finally:
        job.kill()


def test_placed_train_starts_with_the_pump_edge():
    placed = loop_bench.Schedule(slow=False, slow_edges=loop_bench.PLACED_SLOW_EDGES).placed(9e-9)
    edges = placed.edges(placed.stop())
    assert edges[loop_bench.RUN_EDGE + 1] == pytest.approx(placed.cycle_time(0))
    assert edges[loop_bench.RUN_EDGE] == pytest.approx(placed.cycle_time(0) - TREF)
    assert edges[loop_bench.RUN_EDGE] - edges[loop_bench.RUN_EDGE - 1] == pytest.approx(
        placed.wait_period + 9e-9)
    # the settling run's schedule keeps two train edges before the pump's
    plain = loop_bench.Schedule(9e-9)
    assert plain.edges(plain.stop())[loop_bench.RUN_EDGE - 1] == pytest.approx(plain.cycle_time(0) - 2 * TREF)
