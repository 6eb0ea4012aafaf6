import math
import pathlib
import re

import numpy as np
import pytest

import spur_bench as sb

TREF = 4e-9


def record(cycles=3, step=2e-12, start=0.0):
    return np.arange(start, start + cycles * TREF + step / 2, step)


def wave(time, dc=0.3, ramp=0.0, tones=()):
    value = dc + ramp * time
    for k, amplitude, phase in tones:
        value = value + amplitude * np.cos(2 * np.pi * k * time / TREF + phase)
    return value


# harmonics and ripple

def test_amplitudes_of_known_tones_under_a_ramp():
    time = record(4)
    value = wave(time, ramp=2e5, tones=[(1, 1e-3, 0.4), (3, 0.25e-3, -1.1)])
    amplitudes = sb.harmonic_amplitudes(time, value, 0.5 * TREF, 3)
    assert amplitudes[0] == pytest.approx(1e-3, rel=1e-3)
    assert amplitudes[2] == pytest.approx(0.25e-3, rel=1e-3)
    for k in (1, 3, 4):
        assert amplitudes[k] < 1e-6


def test_ramp_alone_leaves_no_harmonic():
    time = record(3)
    amplitudes = sb.harmonic_amplitudes(time, wave(time, ramp=-1e6), 0.0, 3)
    assert np.all(amplitudes < 1e-9)


def test_ripple_is_peak_to_peak_after_the_ramp():
    time = record(3)
    value = wave(time, ramp=5e5, tones=[(1, 0.2e-3, 0.0)])
    assert sb.ripple(time, value, 0.0, 3) == pytest.approx(0.4e-3, rel=1e-3)


@pytest.mark.parametrize("bad", ["nan", "short", "unequal", "one_cycle", "backwards"])
def test_waveform_faults_raise(bad):
    time = record(3)
    value = wave(time, tones=[(1, 1e-3, 0.0)])
    start, cycles = 0.0, 3
    if bad == "nan":
        value[100] = np.nan
    elif bad == "short":
        time, value = time[: len(time) // 2], value[: len(value) // 2]
    elif bad == "unequal":
        value = value[:-1]
    elif bad == "one_cycle":
        cycles = 1
    elif bad == "backwards":
        time = time.copy()
        time[10], time[11] = time[11], time[10]
    with pytest.raises(sb.SpurError):
        sb.harmonic_amplitudes(time, value, start, cycles)


# spur from Kvco and amplitude

def test_spur_known_answer():
    # Kvco 5 GHz/V and 1 mV at 250 MHz: beta = 0.02 rad, sideband beta/2, -40 dBc
    assert sb.spur_dbc(5e9, 1e-3, 1) == pytest.approx(-40.0, abs=1e-9)
    assert sb.spur_dbc(5e9, 1e-3, 2) == pytest.approx(-40.0 - 20 * math.log10(2), abs=1e-9)


def test_spur_from_a_synthetic_vctrl():
    # 0.5 mV at 250 MHz on a ramp, Kvco 4 GHz/V: 4e9 * 0.5e-3 / (2 * 250e6) = 4e-3, -47.96 dBc
    time = record(3)
    value = wave(time, dc=0.35, ramp=1e5, tones=[(1, 0.5e-3, 1.0), (2, 0.1e-3, 0.3)])
    amplitudes = sb.harmonic_amplitudes(time, value, 0.0, 3)
    spurs = [sb.spur_dbc(4e9, float(v), k) for k, v in enumerate(amplitudes[:2], 1)]
    assert spurs[0] == pytest.approx(20 * math.log10(4e-3), abs=0.01)
    assert spurs[1] == pytest.approx(20 * math.log10(4e9 * 0.1e-3 / 1e9), abs=0.01)


@pytest.mark.parametrize("kvco, amplitude, harmonic", [
    (None, 1e-3, 1), (5e9, None, 1), (float("nan"), 1e-3, 1), (5e9, 0.0, 1), (-5e9, 1e-3, 1),
    (5e9, 1e-3, 0), (5e9, 1e-3, 1.5)])
def test_spur_from_missing_or_bad_values_raises(kvco, amplitude, harmonic):
    with pytest.raises(sb.SpurError):
        sb.spur_dbc(kvco, amplitude, harmonic)


# worst seed and harmonic

@pytest.mark.parametrize("order", [1, -1])
def test_worst_spur_picks_seed_and_harmonic(order):
    spurs = {3: [-70.0, -80.0, -90.0], 7: [-75.0, -60.5, -88.0], 9: [-71.0, -79.0, -60.9]}
    spurs = dict(list(spurs.items())[::order])
    assert sb.worst_spur(spurs) == (-60.5, 7, 2)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_spur_within_one_seed_both_orders(order):
    values = [-50.0, -52.0][::order]
    worst, seed, harmonic = sb.worst_spur({"nominal": values})
    assert worst == -50.0
    assert harmonic == (1 if order == 1 else 2)


@pytest.mark.parametrize("spurs", [{}, {1: []}, {1: [-60.0, None]}, {1: [-60.0, float("nan")]}])
def test_worst_spur_of_missing_values_raises(spurs):
    with pytest.raises(sb.SpurError):
        sb.worst_spur(spurs)


# charge per cycle and the static phase

def test_cycle_charges_known_steps():
    time = np.linspace(0, 3 * TREF, 3001)
    c1, c2 = 30e-12, 1.5e-12
    vc1 = 0.3 + 1e-6 * np.floor(time / TREF)
    vctrl = 0.3 + 2e-6 * np.floor(time / TREF)
    samples = np.array([0.5, 1.5, 2.5]) * TREF
    expected = c1 * 1e-6 + c2 * 2e-6
    assert sb.cycle_charges(time, vctrl, vc1, c1, c2, samples) == pytest.approx([expected] * 2, rel=1e-9)


def test_cycle_charges_faults_raise():
    time = np.linspace(0, TREF, 11)
    flat = np.full(11, 0.3)
    with pytest.raises(sb.SpurError):
        sb.cycle_charges(time, flat, flat, 1e-12, 1e-12, [0.5 * TREF])
    with pytest.raises(sb.SpurError):
        sb.cycle_charges(time, np.where(time > 0.5 * TREF, np.nan, flat), flat, 1e-12, 1e-12,
                         [0.2 * TREF, 0.8 * TREF])
    with pytest.raises(sb.SpurError):
        sb.cycle_charges(time, flat, flat, 1e-12, 1e-12, [0.2 * TREF, 1.5 * TREF])


def test_secant_finds_the_root_of_a_line():
    # 40 uA of UP, 0.2 fC offset: zero at 5 ps of lag
    def charge(lag):
        return 40e-6 * lag - 0.2e-15

    root, slope = sb.secant_phase((-5e-12, 15e-12), (charge(-5e-12), charge(15e-12)))
    assert root == pytest.approx(5e-12, rel=1e-9)
    assert slope == pytest.approx(40e-6, rel=1e-9)


@pytest.mark.parametrize("phases, charges", [
    ((0.0, 1e-11), (1e-16, -1e-16)), ((1e-11, 1e-11), (0.0, 1e-16)), ((0.0, 1e-11), (float("nan"), 1e-16))])
def test_secant_faults_raise(phases, charges):
    with pytest.raises(sb.SpurError):
        sb.secant_phase(phases, charges)


# netlists and decks

CELL = """* two cells
.subckt pfd vdd vss ref div
N1 a ref vss vss nmos_lvt l=20n nfin=2
.ends
.subckt cp vdd vss up vctrl
N1 vctrl up vss vss nmos_lvt l=20n nfin=4
N2 vctrl up vdd vdd pmos_lvt l=20n nfin=4
.ends
"""


def test_subcircuits_split():
    cells = sb.subcircuits(CELL)
    assert sorted(cells) == ["cp", "pfd"]
    assert cells["cp"].count("\nN") == 2


def test_unclosed_subcircuit_raises():
    with pytest.raises(sb.SpurError):
        sb.subcircuits(CELL.replace(".ends\n.subckt cp", ".subckt cp"))


def test_drawn_cells_use_their_own_draws():
    library = sb.subcircuits(CELL)
    library["bias"] = library["pfd"].replace(".subckt pfd", ".subckt bias")
    text = sb.drawn_cells(library, (1, 2))
    names = re.findall(r"^\.subckt (\S+)", text, re.M)
    assert names == ["pfd_s1", "cp_s1", "bias_s1", "pfd_s2", "cp_s2", "bias_s2"]
    draws = [float(x) for x in re.findall(r"delvtrand=(\S+)", text)]
    assert len(set(draws)) == len(draws)


def test_filter_capacitors_read_and_faults():
    assert sb.filter_capacitors("FILTER c1 3.4e-11\nFILTER c2 1.5e-12\n") == {"c1": 3.4e-11, "c2": 1.5e-12}
    broken = ["FILTER c1 3.4e-11\n", "FILTER c1 3.4e-11\nFILTER c2 abc\n", "FILTER c1 0\nFILTER c2 1e-12\n"]
    for log in broken:
        with pytest.raises(sb.SpurError):
            sb.filter_capacitors(log)


def test_divider_source_lags_the_reference():
    edges = sb.edge_times(2)[:-1]
    reference = sb.source("vref", "ref_src", edges, [0.0, 0.0])
    divider = sb.source("vdiv", "div_src", edges, [7e-12, 30e-12])

    def rises(line):
        numbers = line.split("pwl(")[1].rstrip(")").replace("{vdd}", "1").split()
        pairs = list(zip(map(float, numbers[::2]), map(float, numbers[1::2])))
        return [t0 for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]) if v0 == 0 and v1 == 1]

    lags = np.array(rises(divider)) - np.array(rises(reference))
    assert lags == pytest.approx([7e-12, 30e-12], abs=1e-15)


def test_step_window_covers_every_lag():
    lines = sb.tick_lines(sb.edge_times(1)[:-1], 0.0, 0.6e-9, "fractional")
    bumps = re.findall(r"exp\(-pow\(\(time-(\S+?)\)/(\S+?),8\)\)", lines[0])
    windows = [(float(c) - float(h), float(c) + float(h)) for c, h in bumps]
    edge = sb.FIRST_EDGE
    assert any(low <= edge - 10e-12 and high >= edge + 0.6e-9 + 400e-12 for low, high in windows)


def kinked_charge(lag):
    # 36 uA of slope away from equal edges, twice that within 1 ps of them
    return 36e-6 * lag + 36e-6 * float(np.clip(lag - 3e-12, -1e-12, 1e-12)) - 0.11e-15


def test_next_lag_settles_across_the_kink():
    root, slope = sb.secant_phase((-5e-12, 15e-12), (kinked_charge(-5e-12), kinked_charge(15e-12)))
    points = [(-5e-12, kinked_charge(-5e-12)), (15e-12, kinked_charge(15e-12))]
    for _ in range(3):
        points.append((root, kinked_charge(root)))
        following, _ = sb.next_lag(points, slope)
        if abs(following - root) <= 0.5e-12:
            break
        root = following
    assert abs(following - root) <= 0.5e-12
    assert abs(kinked_charge(root)) < 36e-6 * 0.5e-12


def test_next_lag_steps_along_the_slope_without_a_bracket():
    following, used = sb.next_lag([(0.0, 0.4e-15), (20e-12, 1.2e-15)], 40e-6)
    assert following == pytest.approx(-10e-12, rel=1e-9)
    assert used == 40e-6


@pytest.mark.parametrize("points, slope", [
    ([], 40e-6), ([(0.0, float("nan"))], 40e-6), ([(0.0, 1e-16)], -1e-6)])
def test_next_lag_faults_raise(points, slope):
    with pytest.raises(sb.SpurError):
        sb.next_lag(points, slope)


def square(time, rises, width, vdd):
    value = np.zeros_like(time)
    for rise in rises:
        value[(time >= rise) & (time < rise + width)] = vdd
    return value


def test_copy_figures_of_a_synthetic_lock_run():
    vdd = 0.7
    lags = [7e-12, 7e-12]
    time = np.arange(0.0, sb.edge_times(2)[-1], 0.5e-12)
    edges = np.array(sb.edge_times(2)[:-1])
    waves = {
        "time": time,
        "v(vctrl)": wave(time, dc=0.35, ramp=-3e4, tones=[(1, 40e-6, 0.2)]),
        "v(vc1)": np.full_like(time, 0.35),
        "v(ref)": square(time, edges, TREF / 2, vdd) + square(time, [0.0], sb.RELEASE, vdd),
        "v(div)": square(time, edges + 7e-12, TREF / 2, vdd) + square(time, [0.0], sb.RELEASE, vdd),
        "v(up)": square(time, edges + 60e-12, 90e-12, vdd),
        "v(dn)": square(time, edges + 67e-12, 83e-12, vdd),
        "v(xcp.osp)": np.zeros_like(time),
    }
    bench = type("Corner", (), {"vdd": vdd})()
    figures = sb.copy_figures(bench, sb.Copy(), {"waves": waves, "lags": lags}, 5e9)
    assert figures["lag"] == pytest.approx(7e-12, abs=0.6e-12)
    assert figures["up"] == pytest.approx(90e-12, abs=1e-12)
    assert figures["dn"] == pytest.approx(83e-12, abs=1e-12)
    assert figures["spurs"][0] == pytest.approx(20 * math.log10(5e9 * 40e-6 / 500e6), abs=0.05)
    assert figures["ripple"] == pytest.approx(80e-6, rel=0.01)


def test_nodesets_from_the_first_point_leave_out_held_and_internal_nodes():
    waves = {"time": np.array([0.0, 1e-12]), "v(vctrl)": np.array([0.33, 0.34]), "vc1": np.array([0.33, 0.3]),
             "xcp.n12": np.array([0.412, 0.5]), "v(ref)": np.array([0.7, 0.0]),
             "xcp.n39#t": np.array([0.0, 0.0]), "vsupply#branch": np.array([-1e-5, -1e-5]),
             "i(vhold)": np.array([1e-6, 0.0])}
    assert sb.nodeset_cards(waves) == [".nodeset v(xcp.n12)=0.412", ".nodeset v(ref)=0.7"]
    with pytest.raises(sb.SpurError):
        sb.nodeset_cards({"time": np.array([0.0]), "v(vctrl)": np.array([0.33])})
    with pytest.raises(sb.SpurError):
        sb.nodeset_cards({"time": np.array([0.0]), "ref": np.array([np.nan])})


def test_a_seed_lost_by_both_solvers_starts_from_the_nominal_operating_point(tmp_path, monkeypatch):
    import threading
    import types

    bench = types.SimpleNamespace(workdir=tmp_path, nominal_ready=threading.Event(), nominal_cards=None)
    asked = []

    def deck(bench, copy, lags, name, solver="klu", nodesets=(), record=False):
        return f"{solver or 'sparse'} {' '.join(nodesets)} {'record' if record else ''}", 1e-9

    def run(folder, name, text, end=None, error=RuntimeError):
        asked.append((pathlib.Path(folder).parent.name, text.strip()))
        folder = pathlib.Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        if folder.parent.name.startswith("seed") and ".nodeset" not in text:
            (folder / f"{name}.log").write_text("Error: The operating point could not be simulated successfully.\n")
            raise error("no operating point")
        log = ("FILTER c1 3e-11\nFILTER c2 1.5e-12\nTransient timepoints = 10\n"
               "Transient analysis time = 1.0\n")
        (folder / f"{name}.log").write_text(log)
        (folder / "op.raw").write_text("")
        return log

    def read_raw(path):
        value = "from_nominal" if pathlib.Path(path).parent.parent.name == "nominal" else "own"
        return {"time": np.array([0.0, 1e-9]), value: np.array([0.3, 0.3])}

    monkeypatch.setattr(sb, "deck_text", deck)
    monkeypatch.setattr(sb.spice, "run", run)
    monkeypatch.setattr(sb.measure, "read_raw", read_raw)
    nominal, seed = sb.Copy(), sb.Copy(4)
    sb.simulate(bench, nominal, [0.0], "search")
    assert bench.nominal_ready.is_set() and bench.nominal_cards == [".nodeset v(from_nominal)=0.3"]
    sb.simulate(bench, seed, [0.0], "search")
    assert [text.split()[0] for folder, text in asked[1:]] == ["klu", "sparse", "klu"]
    assert "from_nominal" in asked[-1][1] and seed.solvers == ("klu", "")
    assert seed.nodesets == [".nodeset v(own)=0.3"]
    sb.simulate(bench, seed, [0.0], "lock1")
    assert asked[-1][1].startswith("klu .nodeset v(own)=0.3") and "record" not in asked[-1][1]


def test_a_seed_waits_in_vain_for_a_failed_nominal_copy(tmp_path):
    import threading
    import types

    bench = types.SimpleNamespace(workdir=tmp_path, nominal_ready=threading.Event(), nominal_cards=None)
    bench.nominal_ready.set()
    with pytest.raises(sb.SpurError):
        sb.nominal_nodesets(bench)
