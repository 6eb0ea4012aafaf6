import numpy as np
import pytest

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
    assert loop_bench.modulated_periods(edges, [None, 19, 20, 19, 18], 4.5) == 1
    assert loop_bench.modulated_periods(edges, [None, 19, 20, 19, 18], 5.5) == 2
    assert loop_bench.modulated_periods(edges, [None, 19, 19, 19, 19], 5.5) == 0


def test_logged_value():
    log = "noise\nFILTER_C1 3.4e-11\nFILTER_C2 1.5E-12\n"
    assert loop_bench.logged_value(log, "FILTER_C2") == pytest.approx(1.5e-12, rel=1e-6, abs=0)
    with pytest.raises(run.BenchError):
        loop_bench.logged_value(log, "FILTER_C3")


def test_settling_cycle_known_answer():
    rng = np.random.default_rng(1)
    cycles = np.arange(400)
    wander = 0.2e-9 * rng.integers(-2, 3, len(cycles)) / 4
    offsets = 0.6e-9 + 0.5e-9 * np.exp(-cycles / 30.0) + np.diff(np.concatenate([[0], wander]))
    found = loop_bench.settling_cycle(offsets)
    # the running mean of 32 cycles reaches 20 ps near cycle 96, less the window's reach
    assert 60 < found < 110
    step = np.concatenate([np.full(200, 0.6e-9), np.full(200, 0.7e-9)])
    with pytest.raises(run.BenchError):
        loop_bench.settling_cycle(step[:250])
    # the running mean comes within 20 ps of 0.7 ns once 26 of its 32 cycles lie after the step
    assert loop_bench.settling_cycle(step) == 200 - 32 + 26
    with pytest.raises(run.BenchError):
        loop_bench.settling_cycle(offsets[:40])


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
    assert loop_bench.first_modulated(p) == 3
    assert loop_bench.modulator_index(edges, p, 17.01e-9) == 1
    assert loop_bench.modulator_index(edges, p, 9e-9) == -1
    with pytest.raises(run.BenchError):
        loop_bench.first_modulated([None, 19, 19])


def test_aligned_schedule_reaches_early_and_late_cycles():
    earliest = loop_bench.Schedule(slow=False).cycle_time(0)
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
    step[loop_bench.STEP_CYCLE:] = np.array([100, 92, 80, 68, 56, 44, 34, 24, 17, 10, 5, 0.3]) * 1e-12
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


def test_ff_runs_at_a_finer_step_bound():
    assert loop_bench.steps_per_cycle("ff") == 90
    assert loop_bench.steps_per_cycle("tt") == loop_bench.STEPS_PER_CYCLE == 60
