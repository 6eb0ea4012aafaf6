import math
import re

import numpy as np
import pytest

import behavioural
import sequence

F_NEW = 4.33125e9
F_OLD = 4.8125e9
TAU = 100e-9
HOP = 1.0e-6
STEP = 50e-12
GRID = 1e-9
WINDOW = sequence.WINDOW_CYCLES / sequence.FREF


def phase_of(frequency_at, stop=3.0e-6):
    """Accumulated phase in cycles of a frequency profile, by the trapezoid rule."""
    time = np.arange(0.0, stop, STEP)
    frequency = frequency_at(time)
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * STEP)])
    return time, phase


def hop_profile(start, target, tau=TAU):
    def profile(time):
        after = np.exp(-np.clip(time - HOP, 0.0, None) / tau)
        return np.where(time < HOP, start, target + (start - target) * after)
    return profile


def measured_settle(time, phase, target, **options):
    centres, frequency = sequence.window_frequency(time, phase, WINDOW, GRID)
    return sequence.settle_time(centres, frequency, target, HOP, **options)


# settling

def exponential_settle(start, target, tau, tolerance=1e-4):
    """Settling time of an exponential as a centred triangle of base WINDOW sees it.

    The triangle is two boxcars of half the base in series, each of which
    scales an exponential by sinh(x)/x with x = WINDOW / (4 tau).
    """
    x = WINDOW / (4 * tau)
    return tau * math.log(abs(start / target - 1) * (math.sinh(x) / x) ** 2 / tolerance)


@pytest.mark.parametrize("start, target", [(F_OLD, F_NEW), (F_NEW, F_OLD)])
def test_exponential_settling_reads_its_known_time(start, target):
    time, phase = phase_of(hop_profile(start, target))
    expected = exponential_settle(start, target, TAU)
    assert measured_settle(time, phase, target) == pytest.approx(expected, abs=3e-9)


def test_twice_the_time_constant_reads_its_own_time():
    slow = measured_settle(*phase_of(hop_profile(F_OLD, F_NEW, 2 * TAU)), F_NEW)
    assert slow == pytest.approx(exponential_settle(F_OLD, F_NEW, 2 * TAU), abs=3e-9)
    assert slow > 1.8 * measured_settle(*phase_of(hop_profile(F_OLD, F_NEW, TAU)), F_NEW)


def test_tolerance_is_in_ppm():
    time, phase = phase_of(hop_profile(F_OLD, F_NEW))
    loose = measured_settle(time, phase, F_NEW, tolerance_ppm=200.0)
    tight = measured_settle(time, phase, F_NEW)
    assert tight - loose == pytest.approx(TAU * math.log(2), abs=3e-9)


def test_ripple_at_the_reference_rate_averages_out():
    def rippled(time):
        return F_NEW * (1 + 2e-3 * np.sin(2 * np.pi * sequence.FREF * time))
    time, phase = phase_of(rippled)
    centres, frequency = sequence.window_frequency(time, phase, WINDOW, GRID)
    assert np.max(np.abs(frequency / F_NEW - 1)) < 5e-6
    assert sequence.settle_time(centres, frequency, F_NEW, HOP) == 0.0


def test_phase_noise_at_the_reference_edges_averages_down():
    # 0.02 cycles rms at each edge, as the modulator leaves on the VCO phase
    rng = np.random.default_rng(1)
    edges = np.arange(4000) / sequence.FREF
    time = np.arange(0.0, edges[-1], STEP)
    phase = F_NEW * time + np.interp(time, edges, 0.02 * rng.standard_normal(len(edges)))
    _, frequency = sequence.window_frequency(time, phase, WINDOW, 1 / sequence.FREF)
    # two 32-cycle means of the noise, over half the window in VCO cycles
    expected = 0.02 / math.sqrt(16) / (F_NEW * WINDOW / 2)
    assert np.std(frequency / F_NEW - 1) == pytest.approx(expected, rel=0.15)


def test_late_reentry_counts_from_the_last_excursion():
    def bumpy(time):
        offset = np.select([(time >= HOP) & (time < HOP + 200e-9),
                            (time >= HOP + 700e-9) & (time < HOP + 900e-9)], [1e-3, 5e-4], 0.0)
        return F_NEW * (1 + offset)
    time, phase = phase_of(bumpy)
    centres, frequency = sequence.window_frequency(time, phase, WINDOW, GRID)
    gap = (centres > HOP + 200e-9 + WINDOW / 2) & (centres < HOP + 700e-9 - WINDOW / 2)
    assert np.all(np.abs(frequency[gap] / F_NEW - 1) < 1e-6)
    # a 500 ppm bump reads 100 ppm once the triangle's tail beyond it holds a
    # fifth of its area, (1 - d)^2 / 2 = 1/5 at d = 1 - sqrt(0.4) half-windows
    expected = 900e-9 + (1 - math.sqrt(0.4)) * WINDOW / 2
    assert sequence.settle_time(centres, frequency, F_NEW, HOP) == pytest.approx(expected, abs=2e-9)


def test_wrong_target_never_settles():
    time, phase = phase_of(hop_profile(F_OLD, F_NEW))
    with pytest.raises(sequence.SequenceError):
        measured_settle(time, phase, F_NEW * 2)


def test_phase_running_backwards_never_settles():
    time, phase = phase_of(hop_profile(F_OLD, F_NEW))
    with pytest.raises(sequence.SequenceError):
        measured_settle(time, -phase, F_NEW)


def test_run_ending_just_after_entry_raises():
    time, phase = phase_of(hop_profile(F_OLD, F_NEW), stop=HOP + 760e-9)
    with pytest.raises(sequence.SequenceError):
        measured_settle(time, phase, F_NEW)


@pytest.mark.parametrize("damage", ["empty", "nan", "short", "unequal", "backwards"])
def test_missing_or_garbled_phase_raises(damage):
    time, phase = phase_of(hop_profile(F_OLD, F_NEW))
    if damage == "empty":
        time, phase = time[:0], phase[:0]
    elif damage == "nan":
        phase = phase.copy()
        phase[len(phase) // 2] = np.nan
    elif damage == "short":
        time, phase = time[:100], phase[:100]
    elif damage == "unequal":
        phase = phase[:-5]
    else:
        time = time[::-1]
    with pytest.raises(sequence.SequenceError):
        measured_settle(time, phase, F_NEW)


def test_no_samples_after_the_hop_raise():
    centres = np.linspace(0.0, 0.9e-6, 100)
    with pytest.raises(sequence.SequenceError):
        sequence.settle_time(centres, np.full_like(centres, F_NEW), F_NEW, HOP)


# lock time

def logic_trace(rises, falls=(), stop=5e-6, vdd=0.7, edge=20e-12):
    time = np.arange(0.0, stop, 1e-10)
    level = np.zeros_like(time)
    for rise in rises:
        level = np.where(time >= rise, vdd, level)
    for fall in falls:
        level = np.where(time >= fall, 0.0, level)
    kernel = max(int(edge / 1e-10), 1)
    return time, np.convolve(level, np.ones(kernel) / kernel, mode="same")


def test_lock_time_is_counted_from_the_release():
    time, locked = logic_trace([2.3e-6])
    assert sequence.lock_time(time, locked, 8e-9, 0.35) == pytest.approx(2.292e-6, abs=1e-9)


def test_lock_time_takes_the_rising_edge():
    time, locked = logic_trace([1.0e-6], falls=[2.5e-6])
    with pytest.raises(sequence.SequenceError):
        sequence.lock_time(time, 0.7 - locked, 8e-9, 0.35)


def test_lock_lost_again_raises():
    time, locked = logic_trace([2.3e-6], falls=[3.0e-6])
    with pytest.raises(sequence.SequenceError):
        sequence.lock_time(time, locked, 8e-9, 0.35)


def test_never_locked_raises():
    time, locked = logic_trace([])
    with pytest.raises(sequence.SequenceError):
        sequence.lock_time(time, locked, 8e-9, 0.35)


def test_locked_before_release_raises():
    time, locked = logic_trace([4e-9])
    with pytest.raises(sequence.SequenceError):
        sequence.lock_time(time, locked, 8e-9, 0.35)


def test_bus_reads_msb_first():
    time = np.array([0.0, 1e-9])
    columns = {"time": time, "b3": np.full(2, 0.7), "b2": np.zeros(2), "b1": np.zeros(2),
               "b0": np.full(2, 0.7)}
    assert sequence.bus_value(columns, ["b3", "b2", "b1", "b0"], 0.5e-9, 0.35) == 9
    with pytest.raises(sequence.SequenceError):
        sequence.bus_value(columns, ["b4", "b3"], 0.5e-9, 0.35)


# hop choice

def linear_band(low, high):
    """Fitted table of a straight band from low at 0.2 V to high at 0.5 V."""
    table = {(0, v): low + (high - low) * (v - 0.2) / 0.3 for v in behavioural.NODES}
    return behavioural.fit(table)[0]


def test_divide_words():
    assert sequence.divide_words(17.325) == (17, 21299)
    assert sequence.divide_words(19.25) == (19, 16384)


def test_lock_point_starts_the_hop_down_when_up_leaves_the_range():
    hop = sequence.choose_hop(linear_band(4.0e9, 5.6e9), F_OLD)
    assert not hop.extra_hop
    assert hop.start == 19.25
    assert hop.end == pytest.approx(17.5, abs=1 / 65536)
    assert hop.ratio == pytest.approx(1 / 1.1, abs=1e-5)


@pytest.mark.parametrize("band, expected", [((3.3e9, 4.5e9), 1.1), ((3.0e9, 4.2e9), 1 / 1.1)])
def test_lock_point_hop_takes_the_direction_with_more_room(band, expected):
    hop = sequence.choose_hop(linear_band(*band), 3.75e9)
    assert not hop.extra_hop and hop.start == 15.0
    assert hop.end == pytest.approx(15.0 * expected, abs=1 / 65536)


def test_band_without_a_pair_at_the_lock_point_takes_an_extra_hop():
    fit = linear_band(4.414e9, 5.625e9)
    hop = sequence.choose_hop(fit, F_OLD)
    assert hop.extra_hop
    low, high = sorted((hop.start, hop.end))
    assert high / low == pytest.approx(1.1, abs=1e-5)
    assert sequence.band_frequency(fit, 0.22) <= low * sequence.FREF
    assert high * sequence.FREF <= 5.0e9
    # the start is the end nearer the lock point, here the upper one
    assert hop.start == high and hop.ratio == pytest.approx(1 / 1.1, abs=1e-5)
    assert 4.95e9 < hop.start * sequence.FREF


@pytest.mark.parametrize("lock, up", [(3.0e9, True), (4.8e9, False)])
def test_extra_hop_starts_from_the_end_nearer_the_lock(lock, up):
    hop = sequence.choose_hop(linear_band(3.3e9, 4.5e9), lock)
    assert hop.extra_hop
    assert (hop.end > hop.start) == up
    assert max(hop.ratio, 1 / hop.ratio) == pytest.approx(1.1, abs=1e-5)


def test_pair_keeps_its_vctrl_margin():
    # down from the lock point lands at 0.219 V, inside the window but not the margin
    fit = linear_band(4.3e9, 5.5e9)
    assert 0.2 < (F_OLD / 1.1 - 4.3e9) / 4e9 + 0.2 < 0.22
    hop = sequence.choose_hop(fit, F_OLD)
    assert hop.extra_hop
    for ratio in (hop.start, hop.end):
        vctrl = (ratio * sequence.FREF - 4.3e9) / 4e9 + 0.2
        assert 0.22 <= vctrl <= 0.48


def test_band_without_a_10pct_pair_raises():
    with pytest.raises(sequence.SequenceError):
        sequence.choose_hop(linear_band(4.5e9, 4.9e9), F_OLD)
    with pytest.raises(sequence.SequenceError):
        sequence.choose_hop(linear_band(4.7e9, 5.6e9), F_OLD)


def test_falling_band_fit_raises():
    with pytest.raises(sequence.SequenceError):
        sequence.choose_hop(tuple(np.log(np.linspace(5.6e9, 4.0e9, len(behavioural.NODES)))), F_OLD)


# hop figures

def hop_waves(start, target):
    time, phase = phase_of(hop_profile(start, target))
    return {"time": time, "v(phase)": phase}


@pytest.mark.parametrize("start, target", [(F_OLD, F_NEW), (F_NEW, F_OLD)])
def test_hop_figures_from_a_settled_start(start, target):
    hop = sequence.Hop(start / sequence.FREF, target / sequence.FREF, True)
    figures, _ = sequence.measure_hop(hop_waves(start, target), hop, HOP, settled_before=True)
    assert figures["hop_from_ghz"] == pytest.approx(start / 1e9)
    assert figures["hop_to_ghz"] == pytest.approx(target / 1e9)
    assert figures["hop_ratio"] == pytest.approx(target / start)
    assert figures["hop_settle_us"] == pytest.approx(
        exponential_settle(start, target, TAU) * 1e6, abs=3e-3)


def test_hop_from_an_unsettled_start_raises():
    hop = sequence.Hop(F_OLD * 1.001 / sequence.FREF, F_NEW / sequence.FREF, True)
    waves = hop_waves(F_OLD, F_NEW)
    with pytest.raises(sequence.SequenceError):
        sequence.measure_hop(waves, hop, HOP, settled_before=True)
    assert sequence.measure_hop(waves, hop, HOP)[0]["hop_settle_us"] > 0


def test_saved_probes_cover_the_figures():
    locked_at = 0.7e-6
    hop_at = locked_at + sequence.HOP_WAIT / sequence.FREF
    profile = hop_profile(F_OLD, F_NEW)
    time, phase = phase_of(lambda t: profile(t - hop_at + HOP), stop=hop_at + 2.0e-6)
    logic_time, locked = logic_trace([locked_at], stop=time[-1] + 1e-9)
    levels = {"v(phase)": phase, "v(vctrl)": np.full_like(time, 0.34),
              "v(locked)": np.interp(time, logic_time, locked),
              "v(rst_a)": np.where(time > 8e-9, 0.7, 0.0)}
    levels.update({f"v(b{k})": np.full_like(time, 0.7 * bit) for k, bit in zip((3, 2, 1, 0), (1, 1, 0, 1))})
    assert sorted(levels) == sorted(sequence.PROBES)
    waves = dict(levels, time=time)
    log = f"tupelo_cosim: hop at {round(hop_at * 1e15)} ps to nint=17 nfrac=32768\n"
    figures, traces = sequence.measure_cold_start(waves, log, 0.35, sequence.HOP_WAIT)
    assert figures["lock_band"] == 13
    assert figures["cold_start_us"] == pytest.approx((locked_at - 8e-9) * 1e6, abs=1e-3)
    hop = sequence.Hop(F_OLD / sequence.FREF, F_NEW / sequence.FREF, False)
    figures = sequence.measure_hop(waves, hop, traces["hop"])[0]
    assert figures["hop_settle_us"] == pytest.approx(exponential_settle(F_OLD, F_NEW, TAU) * 1e6, abs=3e-3)


def test_lock_vctrl_is_the_window_mean():
    time = np.linspace(0.0, 1e-6, 10001)
    vctrl = 0.3 + 0.01 * np.sin(2 * np.pi * sequence.FREF * time)
    assert sequence.lock_vctrl(time, vctrl, 1e-6) == pytest.approx(0.3, abs=1e-4)
    with pytest.raises(sequence.SequenceError):
        sequence.lock_vctrl(time, vctrl, 2e-6)


# decks

DECK = ("title\n.model vco_model tupelo_vco_divider vdd=0.7 vc=0.35\n+ f0_0=1e9\n"
        "nvco vctrl vco_model\nv1 a 0 1\n.tran 1p 1u 0 20p uic\n"
        ".control\nsave v(a)\nrun\nrusage all\n.endc\n.end\n")


CELLS = (".subckt bias vdd vss en preset psel_lo psel_hi vbn_cp vbp_cp vbn_ring vbp_ring vmid\n.ends\n"
         ".subckt lf vdd vss vctrl vc1 vmid preset gear\n.ends\n"
         ".subckt pfd vdd vss ref div en up upb dn dnb\n.ends\n"
         ".subckt cp vdd vss up upb dn dnb en gear ofs os0 os1 vbn vbp vctrl\n.ends\n")
PARTS = behavioural.Blocks(45e-12, 500e-12, (0.2, 0.5), (40e-6, 41e-6), (39e-6, 40e-6),
                           (160e-6, 161e-6), (159e-6, 160e-6))


def model_deck(tmp_path, **options):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    return behavioural.deck(header, [netlist], {13: (4.85e9, 4.7e9, 1.1e9)}, ["+nint=19"], 5e-6,
                            **options)


def model_card(text):
    """Parameters of the VCO module's model card as {name: number}."""
    lines = re.search(r"^\.model vco_model .*(\n\+.*)*", text, re.M).group(0)
    return {name: float(value) for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)", lines)}


def reference_edges(text):
    """Delay and period of the deck's first reference pulse train."""
    pulse = re.search(r"^vref ref_src \S+ pulse\(0 \{vdd\} (\S+) \S+ \S+ \S+ ([^\s)]+)", text, re.M)
    return float(pulse.group(1)), float(pulse.group(2))


def mark_corners(text, stop):
    """Corner times up to stop of the deck's breakpoint source."""
    corners = []
    for line in re.findall(r"^vmarks\S* .*$", text, re.M):
        times = [float(time) for time in re.search(r"pwl\(([^)]*)\)", line).group(1).split()[::2]]
        repeat = re.search(r"\) r=0 td=(\S+)", line)
        if repeat:
            delay, period = float(repeat.group(1)), times[-1]
            corners += [delay + k * period + time for k in range(int(stop / period) + 1) for time in times[:-1]]
        else:
            corners += times
    return np.array(sorted(corner for corner in corners if corner <= stop + 1e-15))


def expected_marks(delay, cycles, tos, edge=20e-12, period=4e-9):
    """Every rising and falling reference edge and every end of an offset pulse, less the lead."""
    rising = delay + period * np.arange(cycles)
    times = np.concatenate([rising, rising + period / 2, rising + edge + behavioural.OFFSET_END + tos])
    return np.sort(times) - behavioural.REF_EDGE_LEAD


def test_deck_marks_every_reference_edge_and_offset_end_just_before_it(tmp_path):
    text = model_deck(tmp_path, blocks=PARTS)
    card = model_card(text)
    delay, period = reference_edges(text)
    assert (delay, period) == (0.5e-9, 4e-9)
    expected = expected_marks(delay, 10, PARTS.tos)
    assert 1e-12 < behavioural.REF_EDGE_LEAD < 20e-12
    assert mark_corners(text, expected[-1]) == pytest.approx(expected, rel=0, abs=1e-15)
    assert card["strobe_step"] == behavioural.STROBE_STEP
    assert "gate_load" not in card and "ref_window" not in card
    # only bridges take the PFD's and the divider's outputs
    assert not re.search(r"^c\S* (up|dn|div_out) ", text, re.M)
    # the bench's own edits leave the card and the marks as they are
    edited = sequence.edit_deck(text, [("when", "v(locked) > 0.35"), ("after", 1e-6)], stop=5e-6)
    assert model_card(edited) == card
    assert list(mark_corners(edited, expected[-1])) == list(mark_corners(text, expected[-1]))


def test_direct_reference_steps_up_where_the_pulse_rose_and_keeps_the_marks(tmp_path):
    text = model_deck(tmp_path, blocks=PARTS)
    direct = sequence.direct_reference(text)
    source = re.findall(r"^vref ref_in 0 pwl\(([^)]*)\) r=0 td=(\S+)$", direct, re.M)
    assert len(source) == 1 and float(source[0][1]) == pytest.approx(0.5e-9, abs=1e-18)
    words = source[0][0].split()
    corners = [float(time) for time in words[::2]]
    assert words[1::2] == ["{vdd}", "{vdd}", "0", "0"]
    assert corners == pytest.approx([0.0, 2.0e-9, 2.02e-9, 4e-9], rel=0, abs=1e-18)
    assert not re.search(r"^(rref|xref1|xref2|cref_b|cref_in) ", direct, re.M)
    assert "ref_src" not in direct and "ref_a" not in direct
    # a mark ahead of every rising edge and offset end, which comes 20 ps
    # earlier with the step, and none at the falling edge
    rising = 0.5e-9 + 4e-9 * np.arange(10)
    expected = np.sort(np.concatenate([rising, rising + behavioural.OFFSET_END + PARTS.tos])
                       - behavioural.REF_EDGE_LEAD)
    assert mark_corners(direct, expected[-1]) == pytest.approx(expected, rel=0, abs=1e-15)
    assert model_card(direct) == model_card(text)


def test_direct_reference_needs_a_plain_pulse_and_its_chain(tmp_path):
    stepped = model_deck(tmp_path, blocks=PARTS,
                         reference=behavioural.Reference(step=0.1e-9, step_cycle=40))
    with pytest.raises(sequence.SequenceError):
        sequence.direct_reference(stepped)
    text = model_deck(tmp_path, blocks=PARTS)
    with pytest.raises(sequence.SequenceError):
        sequence.direct_reference(re.sub(r"^xref2 .*\n", "", text, flags=re.M))
    with pytest.raises(sequence.SequenceError):
        sequence.direct_reference(sequence.direct_reference(text))


def test_deck_marks_follow_a_stepped_reference(tmp_path):
    reference = behavioural.Reference(delay=0.7e-9, step=0.1e-9, step_cycle=40)
    text = model_deck(tmp_path, blocks=PARTS, reference=reference)
    late = 0.7e-9 + 40 * 4e-9 + 0.1e-9
    expected = np.concatenate([expected_marks(0.7e-9, 40, PARTS.tos), expected_marks(late, 20, PARTS.tos)])
    assert mark_corners(text, expected[-1]) == pytest.approx(expected, rel=0, abs=1e-15)


def test_marks_need_the_offset_inside_the_first_half_period():
    reference = behavioural.Reference()
    with pytest.raises(behavioural.ModelError):
        behavioural.mark_lines(reference, 8e-12, 2.5e-9)
    with pytest.raises(behavioural.ModelError):
        behavioural.mark_lines(reference, 8e-12, 5e-12)


def test_deck_window_for_transistor_pump_and_no_marks_for_a_reference_of_its_own(tmp_path):
    text = model_deck(tmp_path)
    card = model_card(text)
    assert card["gate_load"] == 1 and card["ref_window"] == behavioural.PFD_WINDOW
    assert "vmarks" not in text
    assert re.search(r"^cdiv div_out 0 ", text, re.M) and re.search(r"^cw_div_out ", text, re.M)
    source = behavioural.Reference(source="vref ref_src 0 pwl(0 0 1n 0.7)")
    text = model_deck(tmp_path, blocks=PARTS, reference=source)
    assert "ref_window" not in model_card(text) and "vmarks" not in text


def test_deck_edit_needs_its_line():
    with pytest.raises(sequence.SequenceError):
        sequence.replace_once("vref ref 0 1\n", "bpump 0 vctrl", "x")
    with pytest.raises(sequence.SequenceError):
        sequence.edit_deck(DECK.replace("\nrun\n", "\n"), [("after", 1e-9)], stop=1e-6)


def test_staged_run_starts_once_and_guards_each_resume():
    text = sequence.edit_deck(DECK, [("when", "v(locked) > 0.35"), ("after", 2e-7)],
                              extra=["rload a 0 1k"], stop=1e-6)
    lines = text.splitlines()
    assert lines.index("rload a 0 1k") < lines.index(".tran 1p 1u 0 20p uic")
    assert lines.count("run") == 1 and lines.count("resume") == 1
    assert lines.index("stop when v(locked) > 0.35") < lines.index("run")
    resume = lines.index("resume")
    assert lines[resume - 2].startswith("if tupelo_now < 9.99999")
    assert lines[resume - 1] == "if tupelo_first < tupelo_now"
    assert lines.index("let tupelo_first = 5.000000e-07") < lines.index("run")
    assert "let tupelo_until = tupelo_now + 2.000000e-07" in lines


def test_unknown_stage_raises():
    with pytest.raises(sequence.SequenceError):
        sequence.staged_run([("until", 1e-9)], 1e-6)


# hop time

def test_hop_time_takes_the_reading_next_to_the_lock():
    locked = 2.956536e-6
    assert sequence.hop_time("tupelo_cosim: hop at 3212521000 ps to nint=17\n", locked) == \
        pytest.approx(3.212521e-6)
    assert sequence.hop_time("tupelo_cosim: hop at 3212521 ps to nint=17\n", locked) == \
        pytest.approx(3.212521e-6)


@pytest.mark.parametrize("log", ["tupelo_cosim: nint=19\n",
                                 "tupelo_cosim: hop at 4212521 ps\n",
                                 "tupelo_cosim: hop at 3212521 ps\ntupelo_cosim: hop at 3212521 ps\n"])
def test_missing_or_misplaced_hop_raises(log):
    with pytest.raises(sequence.SequenceError):
        sequence.hop_time(log, 2.956536e-6)


def test_hop_run_shows_a_settling_time_up_to_the_limit():
    shown = sequence.HOP_RUN - sequence.SETTLED_TAIL - sequence.WINDOW_CYCLES / sequence.FREF / 2
    assert shown >= 1.0e-6


RUN_DECK = ("small run\nv1 a 0 pwl(0 0 1n 1)\nr1 a b 1k\nc1 b 0 1p\n.tran 10p 20n\n.control\nrun\n"
            "rusage all\necho TUPELO_MODEL_DONE\nquit\n.endc\n.end\n")


def test_ngspice_run_returns_its_log_and_own_cpu(tmp_path):
    output, cpu = sequence.run_ngspice(tmp_path, RUN_DECK)
    assert "TUPELO_MODEL_DONE" in output and (tmp_path / "model.log").read_text() == output
    assert 0 < cpu < 10


@pytest.mark.parametrize("damage", ["no end mark", "no rusage", "error"])
def test_unfinished_or_failed_ngspice_run_raises(tmp_path, damage):
    text = {"no end mark": RUN_DECK.replace("echo TUPELO_MODEL_DONE\n", ""),
            "no rusage": RUN_DECK.replace("rusage all\n", ""),
            "error": RUN_DECK.replace("c1 b 0 1p", "x1 b 0 no_such_cell")}[damage]
    with pytest.raises(sequence.SequenceError):
        sequence.run_ngspice(tmp_path, text)
