import math

import numpy as np
import pytest

import linear_bench
import loop
import pump_dc

LF = """* filter
.subckt lf vdd vss vctrl vc1 vmid preset gear
R1 vctrl rmid {2.15k*rscale} m=1
R2 rmid vc1 {2.15k*rscale} m=1
C1 vc1 vss {34p*cscale} m=1
C2 vctrl vss {1.5p*cscale} m=1
N10 vctrl gon rmid vss nmos_lvt l=20n nfin=4 nf=16
Cwire0 rmid 0 {cwire}
.ends
"""


# filter values

def test_filter_values_at_a_corner():
    values = linear_bench.filter_values(LF, rscale=1.2, cscale=0.8)
    assert values["r1"] == pytest.approx(4.3e3 * 1.2)
    assert values["c1"] == pytest.approx(34e-12 * 0.8, rel=1e-6, abs=0)
    assert values["c2"] == pytest.approx(1.5e-12 * 0.8, rel=1e-6, abs=0)


def test_resistor_chain_in_any_order_and_direction():
    text = LF.replace("R1 vctrl rmid", "R1 rmid vctrl").replace("R2 rmid vc1 {2.15k*rscale}", "R2 vc1 rmid {3k*rscale}")
    lines = text.splitlines()
    lines[2], lines[3] = lines[3], lines[2]
    values = linear_bench.filter_values("\n".join(lines), rscale=1.0, cscale=1.0)
    assert values["r1"] == pytest.approx(5.15e3)


def test_other_subcircuits_are_ignored():
    other = ".subckt ring vdd vss vctrl\nR9 vctrl vss {1k*rscale}\nC9 vctrl vss {9p*cscale}\n.ends\n"
    values = linear_bench.filter_values(other + LF, rscale=1.0, cscale=1.0)
    assert values["c2"] == pytest.approx(1.5e-12, rel=1e-6, abs=0)


@pytest.mark.parametrize("text", [
    LF.replace("{34p*cscale}", "{34q*cscale}"),
    LF.replace("R2 rmid vc1", "R2 rmid vx"),
    LF.replace("C1 vc1 vss", "C1 vc1 vx"),
    LF.replace(".ends\n", ""),
    LF.replace("{2.15k*rscale}", "{2.15k*cscale}", 1),
    "",
])
def test_garbled_filter_netlist_fails(text):
    with pytest.raises(linear_bench.LinearError):
        linear_bench.filter_values(text, rscale=1.0, cscale=1.0)


def test_spice_suffixes():
    assert linear_bench.spice_number("{4.7meg}")[0] == pytest.approx(4.7e6)
    assert linear_bench.spice_number("{2m*rscale}") == (pytest.approx(2e-3), "rscale")
    assert linear_bench.spice_number("1.5e-12")[0] == pytest.approx(1.5e-12, rel=1e-6, abs=0)


def test_header_params():
    params = linear_bench.header_params("* ss\n.param vdd=0.665\n.param rscale=1.2\n.param cscale=1.2\n")
    assert params["rscale"] == pytest.approx(1.2)
    with pytest.raises(linear_bench.LinearError):
        linear_bench.header_params(".param rscale=1.2\n")
    with pytest.raises(linear_bench.LinearError):
        linear_bench.header_params(".param rscale=1.2x\n.param cscale=1\n")


# window figures

VCTRLS = (0.2, 0.3, 0.4, 0.5)


@pytest.mark.parametrize("low_end_first", [True, False])
def test_window_extremes_pick_the_right_end(low_end_first):
    bandwidths = [6.5e6, 8e6, 9e6, 12.5e6]
    peaking = [1.9, 1.2, 1.0, 0.8]
    if not low_end_first:
        bandwidths, peaking = bandwidths[::-1], peaking[::-1]
    extremes = linear_bench.window_extremes(VCTRLS, bandwidths, peaking)
    assert extremes["bw_min"] == (pytest.approx(6.5e6), 0.2 if low_end_first else 0.5)
    assert extremes["bw_max"] == (pytest.approx(12.5e6), 0.5 if low_end_first else 0.2)
    assert extremes["peaking_max"] == (pytest.approx(1.9), 0.2 if low_end_first else 0.5)


def test_window_extremes_reject_bad_input():
    with pytest.raises(linear_bench.LinearError):
        linear_bench.window_extremes(VCTRLS, [6e6, 7e6, 8e6], [1, 1, 1, 1])
    with pytest.raises(linear_bench.LinearError):
        linear_bench.window_extremes(VCTRLS, [6e6, math.nan, 8e6, 9e6], [1, 1, 1, 1])


def test_window_loop_follows_the_loop_model():
    values = {"r1": 4.3e3, "c1": 34e-12, "c2": 1.5e-12}
    bandwidths, peaking = linear_bench.window_loop(VCTRLS, [4.8e9, 2.4e9, 4.8e9, 9.6e9], [40e-6] * 4, values)
    f3, db = loop.closed_loop(40e-6, 4.3e3, 34e-12, 1.5e-12, 4.8e9, 19.25)
    assert bandwidths[0] == pytest.approx(f3)
    assert peaking[0] == pytest.approx(db)
    assert bandwidths[1] < bandwidths[0] < bandwidths[3]


def test_window_loop_rejects_a_falling_tuning_curve():
    values = {"r1": 4.3e3, "c1": 34e-12, "c2": 1.5e-12}
    with pytest.raises(linear_bench.LinearError):
        linear_bench.window_loop(VCTRLS, [4.8e9, -1e9, 4.8e9, 4.8e9], [40e-6] * 4, values)


def test_kvco_of_an_exponential_curve():
    vctrls = (0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5)
    frequencies = [4.8e9 * math.exp(1.1 * (v - 0.35)) for v in vctrls]
    kvco = linear_bench.kvco_along(vctrls, frequencies)
    assert kvco == pytest.approx(1.1 * np.array(frequencies), rel=1e-6)


def test_kvco_of_an_affine_curve():
    vctrls = (0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5)
    frequencies = [4e9 + 5e9 * (v - 0.2) for v in vctrls]
    assert linear_bench.kvco_along(vctrls, frequencies) == pytest.approx(np.full(7, 5e9), rel=5e-3)


# pump readout

PUMP_LOG = """PUMP_POINT up 0 3.9e-05
PUMP_POINT up 1 4.1e-05
PUMP_POINT dn 0 -3.8e-05
PUMP_POINT dn 1 -4.0e-05
"""


def test_pump_log_gives_positive_currents():
    up, dn = pump_dc.currents_from_branch(*pump_dc.parse_log(PUMP_LOG, 2))
    assert up == pytest.approx([39e-6, 41e-6])
    assert dn == pytest.approx([38e-6, 40e-6])


@pytest.mark.parametrize("text", [
    PUMP_LOG.replace("PUMP_POINT dn 1 -4.0e-05\n", ""),
    PUMP_LOG.replace("-4.0e-05", "-4.0e-0x5"),
    PUMP_LOG.replace("3.9e-05", "nan"),
    PUMP_LOG.replace("up 1 4.1e-05", "up 1 -4.1e-05"),
    PUMP_LOG.replace("dn 0 -3.8e-05", "dn 0 3.8e-05"),
    "",
])
def test_garbled_or_swapped_pump_log_fails(text):
    with pytest.raises(pump_dc.PumpError):
        pump_dc.currents_from_branch(*pump_dc.parse_log(text, 2))
