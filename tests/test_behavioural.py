import math
import re

import numpy as np
import pytest

import behavioural
import blocks

FREF = 250e6


def log_linear_table(band, f_mid, slope, vctrls=behavioural.NODES):
    """Points of a band whose ln f rises by slope (1/V) about 0.35 V."""
    return {(band, v): f_mid * math.exp(slope * (v - 0.35)) for v in vctrls}


# fit

def test_points_at_the_nodes_come_back():
    table = log_linear_table(8, 4.8e9, 1.1)
    table[(8, 0.3)] *= 0.99
    tables = behavioural.fit(table)
    for vctrl in behavioural.NODES:
        assert behavioural.frequency(tables, 8, vctrl) == pytest.approx(table[(8, vctrl)], rel=1e-12)
    assert sorted(tables) == [8]


def test_log_linear_band_keeps_its_kvco_between_and_beyond_the_points():
    # three points only; ln f straight, so Kvco = 1.1 f everywhere, also outside the window
    tables = behavioural.fit(log_linear_table(3, 3.1e9, 1.1, vctrls=(0.2, 0.35, 0.5)))
    for vctrl in (0.15, 0.2, 0.27, 0.35, 0.43, 0.5, 0.6):
        hz = behavioural.frequency(tables, 3, vctrl)
        assert hz == pytest.approx(3.1e9 * math.exp(1.1 * (vctrl - 0.35)), rel=1e-9)
        assert behavioural.local_kvco(tables, 3, vctrl) == pytest.approx(1.1 * hz, rel=1e-6)


def test_kvco_at_a_node_is_the_parabola_slope_of_its_neighbours():
    # ln f = 22 + 2 (v - 0.2) - 1.5 (v - 0.2)^2 at the nodes: a parabola, so the
    # three-point slope is exact at every node, 2 - 3 (v - 0.2)
    table = {(5, v): math.exp(22 + 2 * (v - 0.2) - 1.5 * (v - 0.2) ** 2) for v in behavioural.NODES}
    tables = behavioural.fit(table)
    for vctrl in (0.2, 0.35, 0.5):
        expected = (2 - 3 * (vctrl - 0.2)) * table[(5, vctrl)]
        assert behavioural.local_kvco(tables, 5, vctrl) == pytest.approx(expected, rel=1e-3)


def test_sharp_knee_stays_monotone():
    # a flat stretch after a steep one: the unlimited three-point slope would overshoot
    table = {(2, 0.2): 2.0e9, (2, 0.25): 2.5e9, (2, 0.3): 2.51e9, (2, 0.35): 2.52e9,
             (2, 0.4): 2.53e9, (2, 0.45): 2.54e9, (2, 0.5): 2.55e9}
    tables = behavioural.fit(table)
    volts = np.linspace(0.15, 0.55, 401)
    hz = np.array([behavioural.frequency(tables, 2, v) for v in volts])
    assert np.all(np.diff(hz) > 0)


def test_vctrl_for_inverts_the_fit():
    tables = behavioural.fit(log_linear_table(5, 4.0e9, 0.9))
    vctrl = behavioural.vctrl_for(tables, 5, 4.2e9)
    assert behavioural.frequency(tables, 5, vctrl) == pytest.approx(4.2e9, rel=1e-12)
    assert vctrl == pytest.approx(0.35 + math.log(4.2 / 4.0) / 0.9, rel=1e-9)


def test_scaled_tables_move_every_frequency():
    tables = behavioural.fit(log_linear_table(0, 1.5e9, 1.0))
    slow = behavioural.scaled(tables, 0.6)
    assert behavioural.frequency(slow, 0, 0.41) == pytest.approx(0.6 * behavioural.frequency(tables, 0, 0.41))


def test_two_points_fail():
    with pytest.raises(behavioural.ModelError, match="3"):
        behavioural.fit({(2, 0.2): 3.0e9, (2, 0.5): 3.9e9})


def test_falling_band_fails():
    table = log_linear_table(8, 4.8e9, 1.0)
    table[(8, 0.4)] = 4.6e9
    with pytest.raises(behavioural.ModelError, match="band 8"):
        behavioural.fit(table)


def test_garbled_point_fails():
    with pytest.raises(behavioural.ModelError):
        behavioural.fit({(16, 0.2): 3e9, (16, 0.35): 3.5e9, (16, 0.5): 4e9})
    with pytest.raises(behavioural.ModelError):
        behavioural.fit({(1, 0.2): float("nan"), (1, 0.35): 3.5e9, (1, 0.5): 4e9})
    with pytest.raises(behavioural.ModelError):
        behavioural.fit({})


# deck text

def test_deck_holds_the_fit_and_the_step(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias vdd vss en preset psel_lo psel_hi vbn_cp vbp_cp vbn_ring vbp_ring vmid\n.ends\n"
                       ".subckt lf vdd vss vctrl vc1 vmid preset gear\n.ends\n")
    parts = behavioural.Blocks(45e-12, 500e-12, (0.2, 0.5), (40e-6, 41e-6), (39e-6, 40e-6),
                               (160e-6, 161e-6), (159e-6, 160e-6))
    reference = behavioural.Reference(delay=0.5e-9, step=0.1e-9, step_cycle=4)
    tables = behavioural.fit(log_linear_table(8, 4.8e9, 1.0))
    text = behavioural.deck(header, [netlist], tables, ["+nint=19"], 1e-6,
                            blocks=parts, vctrl=0.3, reference=reference)
    assert f"lnf8_3={math.log(4.8e9):.9f}" in text
    # bands not fitted take the nearest fitted one
    assert f"lnf0_3={math.log(4.8e9):.9f}" in text and f"lnf15_6={math.log(4.8e9) + 0.15:.9f}" in text
    assert "v_first=0.2 v_step=0.05" in text
    assert ".ic v(vctrl)=0.300000 v(vc1)=0.300000" in text
    # cycles 0 to 3 from the first train, later edges 0.1 ns late from the second
    assert "4.000000e-09 4)" in text
    assert "pulse(0 {vdd} 1.660000e-08" in text
    assert "treset=4.5000e-11" in text


def test_header_without_vdd_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n")
    with pytest.raises(behavioural.ModelError, match="vdd"):
        behavioural.header_vdd(header)


# per-cycle file

def write_cycles(path, rows):
    path.write_text("# generated by a test\n" + "\n".join(" ".join(str(item) for item in row) for row in rows) + "\n")


def test_cycles_parse(tmp_path):
    path = tmp_path / "cycles.txt"
    write_cycles(path, [(0, 4000.5, 19, 19.25, -0.013, -0.013), (1, 7948.0, 20, 19.25, 0.039, 0.026)])
    cycles = behavioural.read_cycles(path)
    assert list(cycles["length"]) == [19, 20]
    assert cycles["edge"][1] == pytest.approx(7.948e-9, rel=1e-6, abs=0)
    assert cycles["error"][1] == pytest.approx(0.026)


@pytest.mark.parametrize("rows", [
    [(0, 4000.5, 19, 19.25, -0.013)],
    [(0, 4000.5, 19, 19.25, -0.013, "x")],
    [(0, 4000.5, 19, 19.25, 0, 0), (2, 8000.5, 19, 19.25, 0, 0)],
    [(0, 4000.5, 19.5, 19.25, 0, 0)],
    [],
])
def test_garbled_cycles_fail(tmp_path, rows):
    path = tmp_path / "cycles.txt"
    write_cycles(path, rows)
    with pytest.raises(behavioural.ModelError):
        behavioural.read_cycles(path)


def test_missing_cycles_file_fails(tmp_path):
    with pytest.raises(behavioural.ModelError):
        behavioural.read_cycles(tmp_path / "none.txt")


# divider counts

def divider_edges(lengths, tvco=200e-12, start=3):
    vco = (np.arange(start + sum(lengths) + 4) + 0.5) * tvco
    positions = start + np.concatenate(([0], np.cumsum(lengths)))
    div = positions * tvco + 0.25 * tvco
    return vco, div


def cycles_for(div, lengths):
    return {"edge": np.asarray(div) + 3e-12, "length": np.array(list(lengths) + [19])}


def test_counts_match_the_sequence():
    lengths = [19, 20, 18, 21, 17, 22, 17, 20]
    vco, div = divider_edges(lengths)
    assert behavioural.divider_count_errors(vco, div, cycles_for(div, lengths)) == (0, 8)


def test_a_long_period_counts_once():
    lengths = [19, 20, 18, 21]
    vco, div = divider_edges([19, 21, 18, 21])
    assert behavioural.divider_count_errors(vco, div, cycles_for(div, lengths)) == (1, 4)


def test_unmatched_divided_edge_fails():
    lengths = [19, 20, 18, 21]
    vco, div = divider_edges(lengths)
    cycles = cycles_for(div, lengths)
    cycles["edge"] = cycles["edge"].copy()
    cycles["edge"][2] += 100e-12
    with pytest.raises(behavioural.ModelError):
        behavioural.divider_count_errors(vco, div, cycles)


def test_vco_edges_short_of_the_divided_edges_fail():
    lengths = [19, 20]
    vco, div = divider_edges(lengths)
    with pytest.raises(behavioural.ModelError):
        behavioural.divider_count_errors(vco[:30], div, cycles_for(div, lengths))


# PFD widths

def pfd_waves(offsets, period=4e-9, treset=40e-12, step=1e-12):
    """UP and DN of a tri-state PFD whose divider edge comes offset after each reference edge."""
    time = np.arange(0, period * (len(offsets) + 1), step)
    up = np.zeros_like(time)
    dn = np.zeros_like(time)
    edges = []
    for k, offset in enumerate(offsets):
        ref = period * (k + 0.5)
        div = ref + offset
        reset = max(ref, div) + treset
        up[(time >= ref) & (time < reset)] = 0.7
        dn[(time >= div) & (time < reset)] = 0.7
        edges.append(ref)
    return time, up, dn, np.array(edges)


def test_signed_widths_known_answer():
    offsets = [300e-12, -150e-12, 0.0, 20e-12]
    time, up, dn, edges = pfd_waves(offsets)
    widths = behavioural.signed_widths(time, up, dn, edges, 0.35)
    assert widths == pytest.approx(offsets, abs=2e-12)


def test_signed_widths_missing_pulse_fails():
    time, up, dn, edges = pfd_waves([300e-12, -150e-12])
    dn[time > 5.5e-9] = 0.0
    with pytest.raises(behavioural.ModelError):
        behavioural.signed_widths(time, up, dn, edges, 0.35)


def test_expected_widths_follow_the_sequence():
    widths = behavioural.expected_widths([20, 19, 19, 19, 20], 19.25, 200e-12)
    assert widths == pytest.approx([150e-12, 100e-12, 50e-12, 0.0, 150e-12], rel=1e-6, abs=0)
    with pytest.raises(behavioural.ModelError):
        behavioural.expected_widths([], 19.25, 200e-12)


# block measurements

def pulses(time, starts, widths, level=0.7):
    wave = np.zeros_like(time)
    for start, width in zip(starts, widths):
        wave[(time >= start) & (time < start + width)] = level
    return wave


@pytest.mark.parametrize("up_late", [True, False])
def test_reset_delay_is_the_later_pulse(up_late):
    time = np.arange(0, 20e-9, 1e-12)
    starts = np.array([2e-9, 6e-9, 10e-9, 14e-9])
    early, late = starts, starts + 5e-12
    short, long = np.full(4, 60e-12), np.full(4, 65e-12)
    up = pulses(time, late if up_late else early, short if up_late else long)
    dn = pulses(time, early if up_late else late, long if up_late else short)
    assert blocks.reset_delay(time, up, dn, 0.35, 1e-9) == pytest.approx(60e-12, abs=1.5e-12)


def test_reset_delay_with_a_missing_pulse_fails():
    time = np.arange(0, 20e-9, 1e-12)
    starts = np.array([2e-9, 6e-9, 10e-9])
    up = pulses(time, starts, np.full(3, 60e-12))
    dn = pulses(time, starts[:2], np.full(2, 60e-12))
    with pytest.raises(blocks.BlockError):
        blocks.reset_delay(time, up, dn, 0.35, 1e-9)


def test_offset_width_from_charge():
    # 40 uA for 500 ps removes 20 fC a cycle
    assert blocks.offset_width([1e-15, 1.2e-15, 0.9e-15], [-19e-15, -18.8e-15, -19.1e-15], 40e-6) == \
        pytest.approx(500e-12, rel=0.01)
    with pytest.raises(blocks.BlockError):
        blocks.offset_width([-19e-15, -19e-15], [1e-15, 1e-15], 40e-6)
    with pytest.raises(blocks.BlockError):
        blocks.offset_width([1e-15], [-19e-15], 40e-6)


def test_cycle_charges_known_answer():
    time = np.arange(0, 8e-9, 1e-12)
    current = np.where((time % 4e-9) < 1e-9, 20e-6, 0.0)
    assert blocks.cycle_charges(time, current, [0.5e-9 - 0.5e-9, 4e-9, 7.9e-9])[0] == \
        pytest.approx(20e-15, rel=1e-3, abs=0)
    with pytest.raises(blocks.BlockError):
        blocks.cycle_charges(time, current, [0.0, 9e-9])


# bias stand-in

def drive_table(tap, slope=7.7e-3, volts=np.arange(0.0, 0.7001, 0.005)):
    """A buffer that sources below its tap and sinks above it, slope in A/V."""
    return volts, -slope * (volts - tap)


def test_crossing_known_answer():
    volts, amps = drive_table(0.3472)
    assert blocks.crossing(volts, amps) == pytest.approx(0.3472, abs=1e-9)
    volts, amps = drive_table(0.2023, slope=20e-3)
    assert blocks.crossing(volts, amps) == pytest.approx(0.2023, abs=1e-9)


def test_crossing_of_a_bad_table_fails():
    volts, amps = drive_table(0.35)
    # a swapped sign, a second crossing, none at all, a gap, a shuffled grid
    for bad in (-amps, np.where(volts > 0.6, -amps, amps), np.abs(amps) + 1e-6,
                np.where(volts > 0.5, np.nan, amps)):
        with pytest.raises(blocks.BlockError):
            blocks.crossing(volts, bad)
    with pytest.raises(blocks.BlockError):
        blocks.crossing(volts[::-1], amps)


def settling(time, start, tau, final):
    return np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))


@pytest.mark.parametrize("swap", [False, True])
def test_startup_delay_is_the_slower_output(swap):
    time = np.linspace(0, 22e-9, 22001)
    enable = np.where(time < 2e-9, 0.0, 0.7)
    fast, slow = settling(time, 2e-9, 0.2e-9, 0.32), settling(time, 2e-9, 0.5e-9, 0.35)
    outputs = [slow, fast] if swap else [fast, slow]
    # 0.35 V settles to within 2 mV after tau ln(0.35 / 2e-3)
    expected = 0.5e-9 * np.log(0.35 / 2e-3)
    assert blocks.startup_delay(time, enable, outputs, 0.35) == pytest.approx(expected, rel=0.01)


def test_startup_without_an_enable_or_a_settled_output_fails():
    time = np.linspace(0, 22e-9, 22001)
    enable = np.where(time < 2e-9, 0.0, 0.7)
    settled = settling(time, 2e-9, 0.2e-9, 0.32)
    with pytest.raises(blocks.BlockError):
        blocks.startup_delay(time, np.zeros_like(time), [settled], 0.35)
    with pytest.raises(blocks.BlockError):
        blocks.startup_delay(time, enable, [settling(time, 2e-9, 10e-9, 0.32)], 0.35)


def test_garbled_or_missing_table_fails(tmp_path):
    path = tmp_path / "drive_mid.txt"
    path.write_text("0.0 1e-3\n0.005 x\n0.01 0.9e-3\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_columns(path, 2)
    path.write_text("0.0 1e-3\n0.005 0.95e-3\n0.01 0.9e-3\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_columns(path, 4)
    with pytest.raises(blocks.BlockError):
        blocks.read_columns(tmp_path / "none.txt", 2)


NOMINAL_BIAS = behavioural.Bias(volts=(0.0, 0.35, 0.7), mid=(1e-3, 0.0, -1e-3), low=(0.5e-3, -0.5e-3, -1.5e-3),
                                high=(1.5e-3, 0.5e-3, -0.5e-3), startup=1e-9)


def test_deck_swaps_the_bias_cell_for_its_stand_in(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias vdd vss en preset psel_lo psel_hi vbn_cp vbp_cp vbn_ring vbp_ring vmid\n.ends\n"
                       ".subckt lf vdd vss vctrl vc1 vmid preset gear\n.ends\n")
    parts = behavioural.Blocks(45e-12, 500e-12, (0.2, 0.5), (40e-6, 41e-6), (39e-6, 40e-6),
                               (160e-6, 161e-6), (159e-6, 160e-6))
    cell = behavioural.deck(header, [netlist], behavioural.fit(log_linear_table(8, 4.8e9, 1.0)), ["+nint=19"], 1e-6, blocks=parts)
    parts.bias = NOMINAL_BIAS
    standin = behavioural.deck(header, [netlist], behavioural.fit(log_linear_table(8, 4.8e9, 1.0)), ["+nint=19"], 1e-6, blocks=parts)
    assert "\nxbias " in cell and "bbias_buffer" not in cell and "start_time=0" not in cell
    assert "\nxbias " not in standin and "bbias_buffer 0 vmid" in standin and "start_time=0" in standin
    # the buffer is half on 1 ns after the enable, and the table's middle point is its zero
    assert "cbias_delay bias_ready 0 1.4427e-15" in standin and "0.35, 0.000000e+00" in standin
    assert "\nxlf " in cell and "\nxlf " in standin


def test_bias_table_of_the_wrong_length_fails():
    short = behavioural.Bias(volts=(0.0, 0.35, 0.7), mid=(1e-3, 0.0), low=(0.5e-3, -0.5e-3, -1.5e-3),
                             high=(1.5e-3, 0.5e-3, -0.5e-3), startup=1e-9)
    with pytest.raises(behavioural.ModelError):
        behavioural.bias_lines(short, 0.7)


def test_stand_in_settles_like_the_bias_cell(tmp_path):
    root = behavioural.ROOT / "build"
    bias = blocks.measure_bias(root / "header" / "tt.spice",
                               [root / "netlist" / f"{cell}.spice" for cell in ("bias", "lf")], tmp_path)
    assert 0.15 < bias.psel_lo < bias.vmid < bias.psel_hi < 0.55
    assert 0 < bias.startup < 10e-9
    # measure_bias() raises beyond the agreement; this only records that both ran
    assert len(bias.settle) == len(bias.settle_model) == 3
    assert all(value > 5e-9 for value in bias.settle)


# pump currents

def pump_current(line, **levels):
    """The bpump line's current into vctrl at node voltages given by name."""
    expression = re.sub(r"v\((\w+)\)", r"V['\1']", line.split(" i = ", 1)[1])

    def pwl(x, *pairs):
        return float(np.interp(x, pairs[0::2], pairs[1::2]))

    return eval(expression, {"pwl": pwl, "min": min, "max": max, "V": levels})


@pytest.mark.parametrize("tos_gear, expected", [(None, -40e-6), (650e-12, -160e-6 * 1.3)])
def test_offset_sinks_the_dn_current_of_its_gear(tos_gear, expected):
    parts = behavioural.Blocks(45e-12, 500e-12, (0.2, 0.5), (41e-6, 41e-6), (40e-6, 40e-6),
                               (161e-6, 161e-6), (160e-6, 160e-6), tos_gear=tos_gear)
    line = next(item for item in behavioural.pump_lines(parts, 0.7) if item.startswith("bpump "))
    offset = dict(vctrl=0.3, pump_up=0.0, pump_dn=0.0, pump_ofs=1.0)
    assert pump_current(line, gear=0.7, **offset) == pytest.approx(expected)
    assert pump_current(line, gear=0.0, **offset) == pytest.approx(-40e-6)
    assert pump_current(line, gear=0.7, vctrl=0.3, pump_up=1.0, pump_dn=0.0, pump_ofs=0.0) == \
        pytest.approx(161e-6)
