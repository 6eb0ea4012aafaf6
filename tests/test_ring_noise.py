import math

import numpy as np
import pytest

import ring_noise

Q_MAX = 10e-15
PERIOD = 1 / 4.8125e9
GRID = np.arange(64) / 64


def cosine(phase):
    return np.cos(2 * np.pi * np.asarray(phase))


# L(f) formulas against hand values

def test_white_of_a_sinusoidal_isf():
    # Gamma = cos x, so Gamma_rms^2 = 1/2; 1e-22 A^2/Hz at q_max 10 fC gives -81.984 dBc/Hz at 1 MHz
    white, _ = ring_noise.device_rates(cosine(GRID) / Q_MAX, np.zeros(64), np.full(64, 1e-22), np.zeros(64))
    assert 10 * math.log10(ring_noise.ssb_level(white, 1e6)) == pytest.approx(-81.984, abs=0.01)


def test_white_falls_20_db_a_decade():
    levels = 10 * np.log10(ring_noise.ssb_level(1.0, np.array([1e5, 1e6])))
    assert levels[0] - levels[1] == pytest.approx(20.0, abs=1e-9)


def test_white_of_the_source_node_counts_against_the_drain():
    # the same ISF at both ends of a device cancels, opposite ISFs add to twice the ISF
    same, _ = ring_noise.device_rates(cosine(GRID), cosine(GRID), np.ones(64), np.ones(64))
    opposite, _ = ring_noise.device_rates(cosine(GRID), -cosine(GRID), np.ones(64), np.zeros(64))
    assert same == pytest.approx(0.0, abs=1e-12)
    assert opposite == pytest.approx(2.0, rel=1e-9)


def test_cyclostationary_white_takes_the_mean_of_the_product():
    # noise density 1 + cos 2x: with Gamma = cos x the mean of the product is 3/4, with sin x it is 1/4,
    # while the product of the means is 1/2 for both
    density = 1 + cosine(2 * GRID)
    white, _ = ring_noise.device_rates(cosine(GRID), np.zeros(64), density, np.zeros(64))
    assert white == pytest.approx(0.75, rel=1e-9)
    shifted, _ = ring_noise.device_rates(np.sin(2 * np.pi * GRID), np.zeros(64), density, np.zeros(64))
    assert shifted == pytest.approx(0.25, rel=1e-9)


def test_flicker_of_a_constant_isf_against_the_closed_form():
    # Gamma_dc 0.2, 1e-16 A^2/Hz at 1 Hz, q_max 10 fC: -62.953 dBc/Hz at 100 kHz
    _, flicker = ring_noise.device_rates(np.full(64, 0.2 / Q_MAX), np.zeros(64), np.zeros(64), np.full(64, 1e-16))
    level = 10 * math.log10(ring_noise.ssb_level(flicker / 1e5, 1e5))
    assert level == pytest.approx(-62.953, abs=0.01)


def test_flicker_sees_only_the_mean_of_the_effective_isf():
    # a pure cosine ISF upconverts no flicker, but with the noise amplitude (1 + cos x) / 2 the mean is 1/4
    _, none = ring_noise.device_rates(cosine(GRID), np.zeros(64), np.zeros(64), np.ones(64))
    _, some = ring_noise.device_rates(cosine(GRID), np.zeros(64), np.zeros(64), ((1 + cosine(GRID)) / 2) ** 2)
    assert none == pytest.approx(0.0, abs=1e-12)
    assert some == pytest.approx(1 / 16, rel=1e-9)


def test_device_rates_refuse_garbled_input():
    good = np.ones(8)
    with pytest.raises(ring_noise.RingNoiseError):
        ring_noise.device_rates(good, good, good, np.ones(7))
    with pytest.raises(ring_noise.RingNoiseError):
        ring_noise.device_rates(good, good, np.array([1.0] * 7 + [math.nan]), good)
    with pytest.raises(ring_noise.RingNoiseError):
        ring_noise.device_rates(good, good, -good, good)
    with pytest.raises(ring_noise.RingNoiseError):
        ring_noise.device_rates([], [], [], [])


# jitter and corner

def test_jitter_of_a_1_over_f2_phase_noise():
    # L = -90 dBc/Hz at 1 MHz falling 20 dB a decade: sigma_phi^2 = 2 L0 f0^2 (1/f1 - 1/f2), 1.4716 ps at 4.8125 GHz
    offsets = np.geomspace(1e4, 1e8, 41)
    levels = -90 - 20 * np.log10(offsets / 1e6)
    jitter = ring_noise.integrated_jitter_s(offsets, levels, 4.8125e9)
    assert jitter == pytest.approx(1.4716e-12, rel=2e-3)


def test_jitter_band_outside_the_offsets_fails():
    offsets = np.geomspace(1e4, 1e7, 31)
    with pytest.raises(ring_noise.RingNoiseError):
        ring_noise.integrated_jitter_s(offsets, -90 - 20 * np.log10(offsets / 1e6), 4.8125e9)


def test_jitter_refuses_a_nan():
    offsets = np.geomspace(1e4, 1e8, 41)
    levels = -90 - 20 * np.log10(offsets / 1e6)
    levels[7] = math.nan
    with pytest.raises(ring_noise.RingNoiseError):
        ring_noise.integrated_jitter_s(offsets, levels, 4.8125e9)


def test_flicker_corner_known_answer():
    # white a / f^2 and flicker b / f^3 meet at b / a
    offsets = np.geomspace(1e3, 1e9, 601)
    white = 10 * np.log10(1e-3 / offsets ** 2)
    flicker = 10 * np.log10(250.0 / offsets ** 3)
    assert ring_noise.flicker_corner_hz(offsets, white, flicker) == pytest.approx(2.5e5, rel=1e-3)


def test_flicker_corner_needs_a_crossing():
    offsets = np.geomspace(1e3, 1e9, 61)
    with pytest.raises(ring_noise.RingNoiseError):
        ring_noise.flicker_corner_hz(offsets, -100 - 20 * np.log10(offsets), -200 - 30 * np.log10(offsets))


# ISF samples

def test_isf_moments_of_a_shifted_cosine():
    phases = (np.arange(20) + 0.5) / 20
    rms, mean = ring_noise.isf_moments(phases, 0.3 + cosine(phases))
    assert rms == pytest.approx(math.sqrt(0.09 + 0.5), rel=0.01)
    assert mean == pytest.approx(0.3, abs=0.005)


def test_isf_samples_in_any_order():
    phases = np.array([0.9, 0.1, 0.5, 0.3, 0.7])
    values = cosine(phases)
    forward = ring_noise.periodic_interp(phases, values, [0.0, 0.95])
    backward = ring_noise.periodic_interp(phases[::-1], values[::-1], [0.0, 0.95])
    assert np.allclose(forward, backward)
    # across the wrap, halfway between 0.9 and 1.1
    assert forward[0] == pytest.approx(0.5 * (values[0] + values[1]))


def test_isf_refuses_bad_samples():
    with pytest.raises(ring_noise.RingNoiseError):
        ring_noise.periodic_interp([0.1], [1.0], 0.2)
    with pytest.raises(ring_noise.RingNoiseError):
        ring_noise.periodic_interp([0.1, 0.5], [1.0, math.nan], 0.2)
    with pytest.raises(ring_noise.RingNoiseError):
        ring_noise.periodic_interp([0.1, 1.1], [1.0, 2.0], 0.2)


# phase steps from crossings

def record(kick_times, shifts, periods=120, drift=2e-15, ringing=30e-15, offset=0.37):
    """Rising and falling crossings of a ring with a slow drift of its period and a step at each kick.

    Each kick also moves the crossings in the first period after it, as
    the amplitude settles, which the fit must leave out.
    """
    count = np.arange(periods)
    base = count * PERIOD + drift * count ** 2 / periods
    series = []
    for half in (0.0, offset):
        edges = base + half * PERIOD
        for t, shift in zip(kick_times, shifts):
            after = edges > t
            edges = edges + np.where(after, shift, 0.0)
            early = after & (edges < t + PERIOD)
            edges = edges + np.where(early, ringing * np.sign(shift), 0.0)
        series.append(edges)
    return series


def test_phase_steps_known_shifts():
    kick_times = (10.3 + 2.05 * np.arange(40)) * PERIOD
    shifts = 1e-13 * np.cos(np.arange(40)) * (-1) ** np.arange(40)
    series = record(kick_times, shifts)
    found, residual = ring_noise.phase_steps(series, [(t, 1.25 * PERIOD) for t in kick_times], PERIOD)
    assert np.max(np.abs(found - shifts)) < 1e-16
    assert residual < 1e-16


def test_phase_steps_sign():
    kick_times = np.array([20.4, 40.4]) * PERIOD
    found, _ = ring_noise.phase_steps(record(kick_times, [5e-13, -2e-13], periods=60),
                                      [(t, 1.25 * PERIOD) for t in kick_times], PERIOD)
    assert found[0] == pytest.approx(5e-13, rel=1e-3)
    assert found[1] == pytest.approx(-2e-13, rel=1e-3)


def test_phase_steps_refuse_kicks_without_settled_crossings():
    kick_times = np.array([20.4, 21.0]) * PERIOD
    with pytest.raises(ring_noise.RingNoiseError):
        ring_noise.phase_steps(record(kick_times, [1e-13, 1e-13], periods=60),
                               [(t, 1.25 * PERIOD) for t in kick_times], PERIOD)


def test_phase_steps_refuse_a_short_record():
    kick_times = np.array([2.4]) * PERIOD
    with pytest.raises(ring_noise.RingNoiseError):
        ring_noise.phase_steps(record(kick_times, [1e-13], periods=5), [(kick_times[0], 1.25 * PERIOD)], PERIOD)


def test_phase_steps_refuse_a_nan():
    kick_times = np.array([20.4]) * PERIOD
    series = record(kick_times, [1e-13], periods=60)
    series[0][30] = math.nan
    with pytest.raises(ring_noise.RingNoiseError):
        ring_noise.phase_steps(series, [(kick_times[0], 1.25 * PERIOD)], PERIOD)


# kick plan and deck inputs

def test_kick_plan_counts_and_signs():
    kicks = ring_noise.kick_plan(0.3)
    assert 20 <= len(kicks) <= 50
    for node in ("p1", "foot1", "head1", "p0", "ckp"):
        signs = np.sign([k.charge for k in kicks if k.node == node and abs(k.charge) == ring_noise.STAGE_CHARGE])
        assert np.all(signs[1:] == -signs[:-1])
    # the running sum of signs stays small, so no slope builds up
    assert np.max(np.abs(np.cumsum(np.sign([k.charge for k in kicks])))) <= 3
    p1 = sorted(k.phase for k in kicks if k.node == "p1")
    assert max(np.diff(p1 + [p1[0] + 1])) < 0.1
    pair = [k for k in kicks if k.node == "p1" and k.phase == pytest.approx(0.3 + ring_noise.PEAK_OFFSET)]
    assert sorted(abs(k.charge) for k in pair) == [ring_noise.STAGE_CHARGE, 2 * ring_noise.STAGE_CHARGE]
    assert pair[0].charge * pair[1].charge > 0


def test_kicks_keep_their_gaps():
    kicks = ring_noise.kick_plan(0.62)
    times = ring_noise.place_kicks(kicks, 1e-9, PERIOD, 4e-9)
    gaps = np.diff(times) / PERIOD
    assert np.all(gaps >= np.array([k.gap for k in kicks[:-1]]) - 1e-9)
    phases = ((times - 1e-9) / PERIOD) % 1.0
    wrapped = np.abs(((phases - [k.phase for k in kicks]) + 0.5) % 1.0 - 0.5)
    assert np.max(wrapped) < 1e-6


def test_kick_sweeps_keep_their_phases_and_wait_little():
    kicks = ring_noise.kick_plan(0.62)
    for node, offset in (("foot1", 0.25), ("head1", 0.75)):
        phases = sorted(k.phase for k in kicks if k.node == node)
        assert phases == pytest.approx((np.arange(ring_noise.RAIL_KICKS) + offset) / ring_noise.RAIL_KICKS)
    p1 = sorted(k.phase for k in kicks[7:] if k.node == "p1")
    assert p1 == pytest.approx((np.arange(ring_noise.OUTPUT_KICKS - 1) + 0.5) / (ring_noise.OUTPUT_KICKS - 1))
    times = ring_noise.place_kicks(kicks, 1e-9, PERIOD, 4e-9)
    gaps = np.diff(times[7:]) / PERIOD
    assert np.all(gaps < ring_noise.STAGE_GAP + 0.4)
    assert np.mean(gaps) < ring_noise.STAGE_GAP + 0.15


RING = """.subckt ring vdd vss a b
N1 p1 a foot1 vss nmos_lvt l=40n nfin=4 nf=12
N2 p1 a head1 vdd pmos_lvt l=40n nfin=4 nf=12
N3 n1 b foot1 vss nmos_lvt l=40n nfin=4 nf=12
N4 n1 b head1 vdd pmos_lvt l=40n nfin=4 nf=12
N5 foot1 vbn vss vss nmos_lvt l=40n nfin=4 nf=13
N6 head1 vbp vdd vdd pmos_lvt l=40n nfin=4 nf=13
N7 x vbn vss vss nmos_lvt l=40n nfin=4 nf=13
C1 p1 0 1f
.ends
"""


def test_stage_devices_from_a_netlist(tmp_path):
    path = tmp_path / "ring.spice"
    path.write_text(RING)
    devices = ring_noise.stage_devices([path])
    assert devices == {"n1": ("p1", "foot1"), "n2": ("p1", "head1"), "n3": ("n1", "foot1"),
                       "n4": ("n1", "head1"), "n5": ("foot1", "vss"), "n6": ("head1", "vdd")}


def test_stage_device_to_an_unheld_node_fails(tmp_path):
    path = tmp_path / "ring.spice"
    path.write_text(RING.replace("N5 foot1 vbn vss", "N5 foot1 vbn tail"))
    with pytest.raises(ring_noise.RingNoiseError):
        ring_noise.stage_devices([path])


def test_missing_ring_cell_or_node_fails(tmp_path):
    path = tmp_path / "ring.spice"
    path.write_text(RING.replace(".subckt ring", ".subckt other"))
    with pytest.raises(ring_noise.RingNoiseError):
        ring_noise.stage_devices([path])
    path.write_text("\n".join(line for line in RING.splitlines() if "head1" not in line) + "\n")
    with pytest.raises(ring_noise.RingNoiseError):
        ring_noise.stage_devices([path])
    with pytest.raises(ring_noise.RingNoiseError):
        ring_noise.stage_devices([tmp_path / "absent.spice"])


def test_node_capacitance_from_the_ac_currents(tmp_path):
    # 20 fF at 100 MHz draws -12.566 uA imaginary; the mean over the points is taken
    for index in range(0, ring_noise.BIAS_POINTS, ring_noise.CAPACITANCE_EVERY):
        for node, farads in (("p1", 20e-15 + (1e-15 if index % 8 else -1e-15)), ("foot1", 35e-15), ("head1", 30e-15)):
            current = -2 * math.pi * ring_noise.CAPACITANCE_HZ * farads
            (tmp_path / f"cap_{node}_{index}.txt").write_text(f"imag(i(vh_{node})) = {current:.6e}\n")
    found = ring_noise.node_capacitance(tmp_path)
    assert found["p1"] == pytest.approx(20e-15, rel=1e-5)
    assert found["foot1"] == pytest.approx(35e-15, rel=1e-5)
    (tmp_path / "cap_head1_4.txt").write_text("imag(i(vh_head1)) = 1.2e-06\n")
    with pytest.raises(ring_noise.RingNoiseError):
        ring_noise.node_capacitance(tmp_path)
    (tmp_path / "cap_head1_4.txt").unlink()
    with pytest.raises(ring_noise.RingNoiseError):
        ring_noise.node_capacitance(tmp_path)


def test_printed_values_garbled_or_doubled_fail(tmp_path):
    path = tmp_path / "levels0.txt"
    path.write_text("v(vbn) = 3.2e-01\nv(vbp) = nan\n")
    assert ring_noise.printed(path, "v(vbn)") == pytest.approx(0.32)
    with pytest.raises(ring_noise.RingNoiseError):
        ring_noise.printed(path, "v(vbp)")
    path.write_text("v(vbn) = 3.2e-01\nv(vbn) = 3.3e-01\n")
    with pytest.raises(ring_noise.RingNoiseError):
        ring_noise.printed(path, "v(vbn)")
    path.write_text("v(vbn) = 3.2e-0x\n")
    with pytest.raises(ring_noise.RingNoiseError):
        ring_noise.printed(path, "v(vbn)")


def test_tuning_slopes_known_answer(tmp_path):
    nodes = ring_noise.BIAS_NODES
    (tmp_path / "levels0.txt").write_text("".join(f"{ring_noise.vector(n)} = 0.300000\n" for n in nodes))
    (tmp_path / "levels1.txt").write_text("".join(f"{ring_noise.vector(n)} = {0.3 + 0.001 * k:.6f}\n"
                                                  for k, n in enumerate(nodes)))
    slopes = ring_noise.tuning_slopes(tmp_path)
    assert [slopes[n] for n in nodes] == pytest.approx([0.0, 0.1, 0.2, 0.3], abs=1e-9)


def test_noise_decks_use_the_default_solver(tmp_path):
    point = {node: 0.35 for node in ring_noise.SAVED}
    weights = {node: 2.0 ** k for k, node in enumerate(ring_noise.STAGE_NODES)}
    text = ring_noise.noise_deck(tmp_path / "h.spice", [tmp_path / "ring.spice"], 13, 0.34, [point] * 2, weights)
    assert "klu" not in text.lower()
    assert text.count("noise v(stage)") == 2
    assert text.count("print imag(i(vh_p1)) > cap_p1_0.txt") == 1
    gains = {node: 1e10 for node in ring_noise.BIAS_NODES}
    text = ring_noise.bias_noise_deck(tmp_path / "h.spice", [tmp_path / "ring.spice"], 13, 0.34, point, gains,
                                      ring_noise.BIAS_SWEEP)
    assert "klu" not in text.lower()
    assert "noise v(bias)" in text
    assert not any(line.startswith(f"vh_{node} ") for node in ring_noise.BIAS_NODES for line in text.splitlines())
    with pytest.raises(ring_noise.RingNoiseError):
        ring_noise.default_solver(text + ".options klu\n")


# bias gains

GAINS = {"vbn": 3e10, "vbp": -2.5e10, "tune_n": 1.5e10, "tune_p": -4e10}


def bias_runs(coupling):
    """Plain and shifted runs of a ring whose rate is sum of GAINS x level, with each shifted run
    moving its own node by 1 mV and the next node by coupling x 1 mV."""
    nodes = ring_noise.BIAS_NODES
    base_levels = {node: 0.3 for node in nodes}
    base = (PERIOD, base_levels)
    shifted = {}
    for k, node in enumerate(nodes):
        levels = dict(base_levels)
        levels[node] += 1e-3
        levels[nodes[(k + 1) % len(nodes)]] += coupling * 1e-3
        rate = 2 * math.pi / PERIOD + sum(GAINS[n] * (levels[n] - 0.3) for n in nodes)
        shifted[node] = (2 * math.pi / rate, levels)
    return base, shifted


@pytest.mark.parametrize("coupling", [0.0, 0.4, -0.4])
def test_bias_gains_known_answer(coupling):
    base, shifted = bias_runs(coupling)
    gains = ring_noise.bias_gains(base, shifted)
    for node, gain in GAINS.items():
        assert gains[node] == pytest.approx(gain, rel=1e-4)


def test_bias_gains_need_every_node():
    base, shifted = bias_runs(0.0)
    del shifted["vbp"]
    with pytest.raises(ring_noise.RingNoiseError):
        ring_noise.bias_gains(base, shifted)


def test_bias_gains_refuse_a_run_that_moves_nothing():
    base, shifted = bias_runs(0.0)
    shifted["vbp"] = (base[0], dict(base[1]))
    with pytest.raises(ring_noise.RingNoiseError):
        ring_noise.bias_gains(base, shifted)


def write_raw(path, columns):
    names = list(columns)
    lines = ["Title: synthetic", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(columns[names[0]])}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    table = np.column_stack([columns[name] for name in names]).astype("<f8").tobytes()
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table)


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "point.raw"
    write_raw(path, {"time": np.arange(4.0), "v(xring.p1)": np.zeros(4)})
    assert set(ring_noise.read(path, ["time", "v(xring.p1)"])) >= {"time", "v(xring.p1)"}
    with pytest.raises(ring_noise.RingNoiseError):
        ring_noise.read(path, ["time", "v(xring.n1)"])
    with pytest.raises(ring_noise.RingNoiseError):
        ring_noise.read(tmp_path / "absent.raw", ["time"])


def test_kick_sensitivity_sign_and_size():
    # 0.2 fC that brings the crossings 1% of a period earlier advances the phase by 0.0628 rad
    sensitivity = ring_noise.kick_sensitivity([-0.01 * PERIOD, 0.01 * PERIOD], PERIOD, [0.2e-15, 0.2e-15])
    assert sensitivity[0] == pytest.approx(2 * math.pi * 0.01 / 0.2e-15, rel=1e-9)
    assert sensitivity[1] == pytest.approx(-sensitivity[0], rel=1e-9)
    with pytest.raises(ring_noise.RingNoiseError):
        ring_noise.kick_sensitivity([1e-13], PERIOD, [0.0])


def test_phase_steps_with_an_exponential_drift():
    # the ring's period still settling as exp(-t / 5 ns) by 0.2%, which no polynomial holds exactly
    kick_times = (12.3 + 2.55 * np.arange(40)) * PERIOD
    shifts = 3e-13 * np.sin(np.arange(40) + 0.3) * (-1) ** np.arange(40)
    series = record(kick_times, shifts, drift=0.0)
    settle = [2e-3 * PERIOD * 5e-9 / PERIOD * (1 - np.exp(-edges / 5e-9)) for edges in series]
    series = [edges + extra for edges, extra in zip(series, settle)]
    found, residual = ring_noise.phase_steps(series, [(t, 1.25 * PERIOD) for t in kick_times], PERIOD)
    assert np.max(np.abs(found - shifts)) < 0.01 * np.max(np.abs(shifts))
    assert residual < 1e-15


def ring_record(phase_p1=0.27, phase_p0=0.61, periods=20, step=1e-12, vdd=0.7):
    """Waveforms of every saved node: differential pairs rising at known phases after ckp - ckn."""
    time = np.arange(0.0, periods * PERIOD, step)

    def pair(phase):
        shape = np.tanh(6 * np.sin(2 * np.pi * (time / PERIOD - phase)))
        return vdd / 2 * (1 + shape), vdd / 2 * (1 - shape)

    data = {"time": time}
    for (positive, negative), phase in ((("ckp", "ckn"), 0.0), (("p1", "n1"), phase_p1), (("p0", "n0"), phase_p0)):
        data[ring_noise.vector(positive)], data[ring_noise.vector(negative)] = pair(phase)
    for node in ("foot1", "head1") + ring_noise.BIAS_NODES:
        data[ring_noise.vector(node)] = 0.3 + 0.01 * np.sin(2 * np.pi * time / PERIOD)
    return data


def test_sizing_known_period_and_phases():
    period, reference, phases, points, swing, levels = ring_noise.sizing(ring_record(), 0.7)
    assert period == pytest.approx(PERIOD, rel=1e-5)
    assert phases["p1"] == pytest.approx(0.27, abs=1e-3)
    assert phases["p0"] == pytest.approx(0.61, abs=1e-3)
    assert len(points) == ring_noise.BIAS_POINTS
    # the first bias point is the rising crossing of ckp - ckn, a quarter later ckp is at its top
    assert points[0]["ckp"] == pytest.approx(0.35, abs=1e-3)
    assert points[ring_noise.BIAS_POINTS // 4]["ckp"] == pytest.approx(0.7, abs=1e-3)
    assert levels["vbn"] == pytest.approx(0.3, abs=1e-4)
    assert swing["p1"] == pytest.approx(0.7, abs=0.01)


def test_sizing_refuses_a_stopped_ring():
    data = ring_record()
    data[ring_noise.vector("ckp")] = np.full_like(data["time"], 0.7)
    with pytest.raises(ring_noise.RingNoiseError):
        ring_noise.sizing(data, 0.7)


def noise_point(path, devices, weights, white, flicker, frequencies=ring_noise.NOISE_FREQUENCIES):
    """A noise run's spectra: each device's output density is its current density times its weight difference."""
    columns = {"frequency": np.array(frequencies)}
    for name, (drain, source) in devices.items():
        gain = weights.get(drain, 0.0) - weights.get(source, 0.0)
        one_over_f = flicker[name] * frequencies[0] / np.array(frequencies)
        columns[f"onoise_n.xring.{name}"] = np.abs(gain) * np.sqrt(white[name] + one_over_f)
        columns[f"onoise_n.xring.{name}_1overf"] = np.abs(gain) * np.sqrt(one_over_f)
    write_raw(path, columns)


def test_device_noise_known_answer(tmp_path):
    devices = {"n1": ("p1", "foot1"), "n5": ("foot1", "vss")}
    weights = {"p1": 1.0, "n1": 2.0, "foot1": 4.0, "head1": 8.0}
    noise_point(tmp_path / "point.raw", devices, weights, {"n1": 3e-23, "n5": 5e-23}, {"n1": 2e-20, "n5": 7e-21})
    found = ring_noise.device_noise(tmp_path / "point.raw", devices, weights)
    assert found["n1"][0] == pytest.approx(3e-23, rel=1e-6)
    assert found["n5"][0] == pytest.approx(5e-23, rel=1e-6)
    assert found["n1"][1] == pytest.approx(2e-20, rel=1e-6)
    assert found["n5"][2] == pytest.approx(1.0, abs=1e-6)


def test_device_noise_refuses_a_missing_device_or_frequency(tmp_path):
    devices = {"n1": ("p1", "foot1")}
    weights = {"p1": 1.0, "foot1": 4.0}
    noise_point(tmp_path / "point.raw", devices, weights, {"n1": 3e-23}, {"n1": 2e-20})
    with pytest.raises(ring_noise.RingNoiseError):
        ring_noise.device_noise(tmp_path / "point.raw", {**devices, "n2": ("p1", "head1")}, weights)
    noise_point(tmp_path / "short.raw", devices, weights, {"n1": 3e-23}, {"n1": 2e-20}, frequencies=(1e3, 1e5, 1e7))
    with pytest.raises(ring_noise.RingNoiseError):
        ring_noise.device_noise(tmp_path / "short.raw", devices, weights)


def test_phase_steps_refuse_kicks_out_of_order():
    kick_times = np.array([20.4, 40.4]) * PERIOD
    with pytest.raises(ring_noise.RingNoiseError):
        ring_noise.phase_steps(record(kick_times, [1e-13, 1e-13], periods=60),
                               [(t, 1.25 * PERIOD) for t in kick_times[::-1]], PERIOD)


def test_phase_steps_refuse_a_missing_crossing():
    kick_times = np.array([20.4]) * PERIOD
    series = record(kick_times, [1e-13], periods=60)
    series[1] = np.delete(series[1], 35)
    with pytest.raises(ring_noise.RingNoiseError):
        ring_noise.phase_steps(series, [(kick_times[0], 1.25 * PERIOD)], PERIOD)
