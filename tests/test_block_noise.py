import math
import os
import pathlib

import numpy as np
import pytest

import block_noise
import corners

ROOT = pathlib.Path(__file__).resolve().parent.parent
NETLISTS = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in ("bias", "pfd", "cp", "lf", "divider")]
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
K = 1.380649e-23
BAND = np.logspace(4, 8, 9)


@pytest.fixture(autouse=True)
def startup_file(monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(ROOT / "build" / "spice"))


def near(expected, rel=1e-6):
    """pytest.approx without its absolute tolerance of 1e-12, which any noise density would pass."""
    return pytest.approx(expected, rel=rel, abs=0)


def corner_header(tmp_path, name):
    path = tmp_path / f"{name}.spice"
    path.write_text(corners.header(name, PDK_ROOT))
    return path


def write_spectrum(path, rows, names="frequency onoise_spectrum"):
    path.write_text(names + "\n" + "\n".join(" ".join(str(value) for value in row) for row in rows) + "\n")
    return path


# closed forms and conversions

def test_resistor_noise_hand_values():
    # 4kT at 27 C through 1 kOhm is 1.6576e-17 V^2/Hz
    low = block_noise.resistor_noise([1.0], 1e3, 1e-6, 1e-18, 27.0)
    assert low[0] == near(1.6576e-17, rel=1e-4)
    equal = block_noise.resistor_noise([1.0], 1e3, 1e-12, 1e-12, 27.0)
    assert equal[0] == near(1.6576e-17 / 4, rel=1e-4)
    pole = 1 / (2 * math.pi * 1e3 * 1e-12)
    assert block_noise.resistor_noise([pole], 1e3, 1e-3, 1e-12, 27.0)[0] == near(1.6576e-17 / 2, rel=1e-3)


def test_timing_density_hand_value():
    # 1e-14 V^2/Hz over (50 mV/ps)^2 is 4e-36 s^2/Hz
    assert block_noise.timing_density([1e-14], 5e10)[0] == near(4e-36)


@pytest.mark.parametrize("slew", [0.0, -5e10, float("nan")])
def test_timing_density_needs_a_positive_slew(slew):
    with pytest.raises(block_noise.NoiseError):
        block_noise.timing_density([1e-14], slew)


def ramp_wave(edges, vdd=0.7):
    """A waveform through (time, level) corners, sampled at 0.1 ps."""
    corners_t, corners_v = zip(*edges)
    time = np.arange(0, corners_t[-1], 1e-13)
    return time, np.interp(time, corners_t, corners_v)


def test_slew_of_known_ramps_takes_the_last_edge():
    # rise in 20 ps, fall in 10 ps, rise in 40 ps
    time, value = ramp_wave([(0, 0), (100e-12, 0), (120e-12, 0.7), (300e-12, 0.7), (310e-12, 0),
                             (500e-12, 0), (540e-12, 0.7), (700e-12, 0.7)])
    assert block_noise.crossing_slew(time, value, 0.7, rising=True) == near(0.7 / 40e-12, rel=1e-3)
    assert block_noise.crossing_slew(time, value, 0.7, rising=False) == near(0.7 / 10e-12, rel=1e-3)
    time, value = ramp_wave([(0, 0), (100e-12, 0), (140e-12, 0.7), (300e-12, 0.7), (310e-12, 0),
                             (500e-12, 0), (520e-12, 0.7), (700e-12, 0.7)])
    assert block_noise.crossing_slew(time, value, 0.7, rising=True) == near(0.7 / 20e-12, rel=1e-3)


def test_slew_without_an_edge_fails():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(block_noise.NoiseError):
        block_noise.crossing_slew(time, np.full(100, 0.7), 0.7, rising=False)
    with pytest.raises(block_noise.NoiseError):
        block_noise.crossing_slew(time, np.where(time > 5e-10, np.nan, 0.0), 0.7, rising=True)


# frequency grid and spectra

def test_sweep_covers_the_grid_in_whole_decades():
    assert block_noise.sweep(BAND) == "dec 20 10000 1e+08"
    assert block_noise.sweep([3e4, 2e8]) == "dec 20 10000 1e+09"
    assert block_noise.sweep([1e6]) == "dec 20 1e+06 1e+07"


@pytest.mark.parametrize("grid", [[], [0.0, 1e6], [-1e4, 1e6], [float("nan")], [[1e4, 1e5]]])
def test_bad_grid_fails(grid):
    with pytest.raises(block_noise.NoiseError):
        block_noise.sweep(grid)


def test_spectrum_is_read_and_interpolated_log_log(tmp_path):
    freq = np.logspace(3, 9, 61)
    path = write_spectrum(tmp_path / "good.txt", zip(freq, np.sqrt(1e-10 / freq)))
    f, density = block_noise.read_spectrum(path)
    power = block_noise.on_grid(f, density ** 2, [2e4, 3.3e6])
    assert power == near([1e-10 / 2e4, 1e-10 / 3.3e6], rel=1e-6)
    with pytest.raises(block_noise.NoiseError):
        block_noise.on_grid(f, density ** 2, [5e2, 1e6])
    with pytest.raises(block_noise.NoiseError):
        block_noise.on_grid(f, density ** 2, [1e6, 2e9])


@pytest.mark.parametrize("names, rows", [
    ("frequency inoise_spectrum", [(1e3, 1e-9), (1e4, 1e-9)]),
    ("frequency", [(1e3,), (1e4,)]),
    ("frequency onoise_spectrum", [(1e3, 1e-9), (1e4, float("nan"))]),
    ("frequency onoise_spectrum", [(1e3, 1e-9), (1e4, -1e-9)]),
    ("frequency onoise_spectrum", [(1e3, 1e-9), (1e4, 0.0)]),
    ("frequency onoise_spectrum", [(1e3, 1e-9)]),
    ("frequency onoise_spectrum", [(1e4, 1e-9), (1e3, 1e-9)]),
    ("frequency onoise_spectrum", [(1e3, "1e-9x"), (1e4, 1e-9)]),
    ("", []),
])
def test_garbled_spectrum_fails(tmp_path, names, rows):
    path = write_spectrum(tmp_path / "bad.txt", rows, names)
    with pytest.raises(block_noise.NoiseError):
        block_noise.read_spectrum(path)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(block_noise.NoiseError):
        block_noise.read_spectrum(tmp_path / "none.txt")


def test_echoed_points():
    log = f"x\n{block_noise.POINT} up 3.3e-05\n{block_noise.POINT} dn -3.3e-05\n"
    assert block_noise.points(log, 2) == {"up": 3.3e-05, "dn": -3.3e-05}
    with pytest.raises(block_noise.NoiseError):
        block_noise.points(log, 4)
    with pytest.raises(block_noise.NoiseError):
        block_noise.points(f"{block_noise.POINT} up nan\n")
    with pytest.raises(block_noise.NoiseError):
        block_noise.points(f"{block_noise.POINT} up 3.3e-0x5\n")


# headers and decks

def test_corner_values(tmp_path):
    header = corner_header(tmp_path, "ss")
    values = block_noise.corner_values(header)
    assert (values["temp"], values["vdd"], values["rscale"]) == (125.0, 0.665, 1.2)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace(".temp 125", ""),
    lambda text: text.replace(".param vdd=0.665", ""),
    lambda text: text.replace("rscale=1.2", "rscale=1.2x"),
    lambda text: text.replace(".param cwire", "* .param cwire"),
])
def test_damaged_header_fails(tmp_path, damage):
    header = corner_header(tmp_path, "ss")
    header.write_text(damage(header.read_text()))
    with pytest.raises(block_noise.NoiseError):
        block_noise.corner_values(header)


def test_klu_is_refused(tmp_path):
    header = corner_header(tmp_path, "ss")
    header.write_text(header.read_text() + ".options klu\n")
    with pytest.raises(block_noise.NoiseError, match="KLU"):
        block_noise.includes(header, [])
    with pytest.raises(block_noise.NoiseError, match="KLU"):
        block_noise.simulate(tmp_path, "klu", ["* deck", ".options klu"], [], [], BAND)


@pytest.mark.parametrize("currents", [
    {"up": -3.3e-5, "dn": -3.3e-5, "both": 0.0, "off": 0.0},
    {"up": 3.3e-5, "dn": 3.3e-5, "both": 0.0, "off": 0.0},
    {"up": 3.3e-5, "dn": -3.3e-5, "both": 3.3e-5, "off": 0.0},
    {"up": 3.3e-5, "dn": -3.3e-5, "both": 0.0, "off": -1e-6},
])
def test_pump_states_that_do_not_switch_fail(currents):
    with pytest.raises(block_noise.NoiseError):
        block_noise.check_pump_states(currents)
    block_noise.check_pump_states({"up": 3.3e-5, "dn": -3.2e-5, "both": 1e-7, "off": -3e-8})


# stage extraction

CELL = """.subckt edge vdd vss a y z
N1 ab a vdd vdd pmos_lvt l=20n nfin=2 nf=1
N2 ab a vss vss nmos_lvt l=20n nfin=2 nf=1
N3 q ab vdd vdd pmos_lvt l=20n nfin=3 nf=1
N4 q ab x vss nmos_lvt l=20n nfin=1 nf=1
N5 z q vdd vdd pmos_lvt l=20n nfin=1 nf=1
N6 z q vss vss nmos_lvt l=20n nfin=1 nf=1
Cwire0 ab 0 {cwire}
.ends
"""


def test_edge_stage_is_an_inverter_with_its_gate_loads(tmp_path):
    path = tmp_path / "edge.spice"
    path.write_text(CELL)
    stage = block_noise.edge_stage([path], "edge", input_node="a")
    assert (stage["input"], stage["output"]) == ("a", "ab")
    assert sorted(device["name"] for device in stage["loads"]) == ["N3", "N4"]
    assert stage["capacitors"][0][0] == "Cwire0"
    lines = block_noise.stage_lines(stage, "t", "in_t", "out_t")
    assert "Nt_N4 0 out_t 0 0 nmos_lvt l=20n nfin=1 nf=1" in lines
    assert "Ct_Cwire0 out_t 0 {cwire}" in lines
    assert block_noise.edge_stage([path], "edge", output_node="z")["input"] == "q"


def test_a_stage_that_is_not_one_inverter_fails(tmp_path):
    path = tmp_path / "edge.spice"
    path.write_text(CELL)
    with pytest.raises(block_noise.NoiseError):
        block_noise.edge_stage([path], "edge", input_node="ab")
    path.write_text(CELL.replace("N5 z q vdd", "N5 z q x"))
    with pytest.raises(block_noise.NoiseError):
        block_noise.edge_stage([path], "edge", output_node="z")
    path.write_text(CELL.replace("N6 z q vss vss", "N6 z q vss vss\nN7 z y vss vss nmos_lvt l=20n nfin=1"))
    with pytest.raises(block_noise.NoiseError):
        block_noise.edge_stage([path], "edge", input_node="q")
    with pytest.raises(block_noise.NoiseError):
        block_noise.edge_stage([path], "other", input_node="a")


# resistor-only .noise

PASSIVE_LF = """.subckt lf vdd vss vctrl vc1 vmid preset gear
R1 vctrl rmid {2.15k*rscale} m=1
R2 rmid vc1 {2.15k*rscale} m=1
C1 vc1 vss {34p*cscale} m=1
C2 vctrl vss {1.5p*cscale} m=1
.ends
"""


@pytest.mark.parametrize("temp", [125.0, -40.0])
def test_passive_filter_matches_4ktr(tmp_path, temp):
    header = tmp_path / "header.spice"
    header.write_text(f"* passive\n.temp {temp}\n.param vdd=0.7\n.param rscale=1.2\n.param cscale=0.8\n"
                      ".param cwire=0\n")
    netlist = tmp_path / "lf.spice"
    netlist.write_text(PASSIVE_LF)
    simulated = block_noise.filter_noise(header, [netlist], tmp_path / "run", BAND)
    values = block_noise.filter_values(header, [netlist])
    assert values["r1"] == near(5160.0)
    expected = block_noise.resistor_noise(BAND, values["r1"], values["c1"], values["c2"], temp)
    assert simulated == near(expected, rel=0.005)
    assert expected[0] == near(4 * K * (temp + 273.15) * 5160 / (1 + 1.5 / 34) ** 2, rel=1e-6)


# on the kit's models

def test_pump_readout_of_a_known_resistor(tmp_path):
    """A stand-in pump with noiseless switched currents and a 10 MOhm leak gives 4kT/R."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text(
        ".subckt bias vdd vss en preset psel_lo psel_hi vbn_cp vbp_cp vbn_ring vbp_ring vmid\n"
        "rn vbn_cp vss 1k noisy=0\nrp vbp_cp vss 1k noisy=0\nrnr vbn_ring vss 1k noisy=0\n"
        "rpr vbp_ring vss 1k noisy=0\nrm vmid vss 1k noisy=0\n.ends\n"
        ".subckt cp vdd vss up upb dn dnb en gear ofs os0 os1 vbn vbp vctrl\n"
        "bup vdd vctrl i = v(up) > 0.35 ? 40u : 0\n"
        "bdn vctrl vss i = v(dn) > 0.35 ? 40u : 0\n"
        "rleak vctrl vss 10meg\n.ends\n")
    header = corner_header(tmp_path, "ss")
    densities, currents = block_noise.pump_run(header, [netlist], tmp_path / "run", 0.35, BAND)
    assert currents["up"] == near(40e-6 - 0.035e-6, rel=1e-3)
    assert currents["dn"] == near(-40e-6 - 0.035e-6, rel=1e-3)
    for state in ("up", "dn", "both", "off"):
        assert densities[state] == near(4 * K * 398.15 / 10e6, rel=0.01)


def test_filter_cell_at_ss_matches_4ktr(tmp_path):
    header = corner_header(tmp_path, "ss")
    simulated = block_noise.filter_noise(header, NETLISTS, tmp_path / "run", BAND)
    values = block_noise.filter_values(header, NETLISTS)
    expected = block_noise.resistor_noise(BAND, values["r1"], values["c1"], values["c2"], 125.0)
    # The switches' leakage noise lifts the lowest point by about 2%.
    assert simulated[0] == near(expected[0], rel=0.05)
    assert simulated[1:] == near(expected[1:], rel=0.01)


def test_pump_cell_at_ss(tmp_path):
    header = corner_header(tmp_path, "ss")
    densities = block_noise.pump_noise(header, NETLISTS, tmp_path / "run", 0.35, BAND)
    assert set(densities) == {"up", "dn", "both", "off"}
    for state, density in densities.items():
        assert density.shape == BAND.shape and np.all(np.isfinite(density)) and np.all(density > 0), state
    # flicker: falling with frequency in the band's lower part
    assert densities["up"][0] > 2 * densities["up"][4]
    assert np.all(densities["up"] > 100 * densities["off"])


def test_edges_at_ss(tmp_path):
    header = corner_header(tmp_path, "ss")
    voltages, slews, times = block_noise.timing_run(header, NETLISTS, tmp_path / "run", BAND)
    # Slews from the whole divider at 4.8125 GHz driving the whole PFD, schematic at ss
    # with a 1 ps step: refb 94.3, divb 63.5 and div_out 34.0 mV/ps.
    assert slews["reference"] == near(94.3e9, rel=0.1)
    assert slews["pfd_div"] == near(63.5e9, rel=0.1)
    assert slews["divider_stage"] == near(34.0e9, rel=0.1)
    for tag in ("reference", "pfd_div", "divider_stage"):
        assert times[tag] == near(voltages[tag] / slews[tag] ** 2)
    combined = block_noise.timing_noise(header, NETLISTS, tmp_path / "again", BAND)
    assert combined["divider"] == near(times["divider_stage"] + times["pfd_div"])
    assert combined["reference"] == near(times["reference"])


def test_missing_cells_fail(tmp_path):
    header = corner_header(tmp_path, "ss")
    only_bias = [ROOT / "build" / "netlist" / "bias.spice"]
    with pytest.raises(block_noise.NoiseError):
        block_noise.pump_noise(header, only_bias, tmp_path / "pump", 0.35, BAND)
    with pytest.raises(block_noise.NoiseError):
        block_noise.filter_noise(header, only_bias, tmp_path / "filter", BAND)
    with pytest.raises(block_noise.NoiseError):
        block_noise.timing_noise(header, only_bias, tmp_path / "timing", BAND)
