import math
import pathlib

import numpy as np
import pytest

import behavioural
import sequence

ROOT = pathlib.Path(__file__).resolve().parent.parent
HEADER = ROOT / "build" / "header" / "tt.spice"
NETLISTS = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in ("bias", "lf")]
FREF = 250e6
MAX_STEP = 50e-12
PROBES = ["v(div_out)", "v(phase)", "v(locked)", "v(nbar)"]

# nominal PFD, pump and bias stand-in; the open-loop runs hold vctrl, so they play no part
BIAS = behavioural.Bias(volts=(0.0, 0.35, 0.7), mid=(1e-3, 0.0, -1e-3), low=(0.5e-3, -0.5e-3, -1.5e-3),
                        high=(1.5e-3, 0.5e-3, -0.5e-3), startup=1e-9)
PARTS = behavioural.Blocks(60e-12, 600e-12, (0.2, 0.5), (40e-6, 40e-6), (40e-6, 40e-6),
                           (160e-6, 160e-6), (160e-6, 160e-6), bias=BIAS)


def words(n):
    nint = math.floor(n)
    return nint, round((n - nint) * 65536)


def open_loop(workdir, n, stop, extra=(), max_step=MAX_STEP):
    """The model at a held vctrl, with the VCO at exactly N times the reference."""
    nint, nfrac = words(n)
    exact = nint + nfrac / 65536
    plusargs = [f"+nint={nint}", f"+nfrac={nfrac}", "+fractional=1", "+dither=1", "+offset=0",
                "+os=1", "+band=8", "+override=1", "+gear=0", "+enable=1", *extra]
    fits = behavioural.fit({(8, v): exact * FREF + 5e9 * (v - 0.35) for v in (0.2, 0.35, 0.5)})
    return behavioural.simulate(workdir, HEADER, NETLISTS, fits, plusargs,
                                stop, blocks=PARTS, fixed_vctrl=0.35, max_step=max_step, probes=PROBES)


def vco_edges(time, phase):
    """Rising edges of ckp, which come at half-integer VCO phase, from the phase node."""
    running = phase > 0.5
    time, phase = time[running], phase[running]
    keep = np.concatenate([[True], np.diff(phase) > 0])
    time, phase = time[keep], phase[keep]
    cycles = np.arange(math.ceil(phase[0] - 0.5), math.floor(phase[-1] - 0.5) + 1) + 0.5
    return np.interp(cycles, phase, time)


def count_check(run, vdd=0.7):
    time = run.waves["time"]
    phase = run.waves["v(phase)"]
    div = behavioural.measure.rising_edges(time, run.waves["v(div_out)"], vdd / 2)

    # divided edges sit midway between ckp's rising edges, where ckn rises
    offsets = np.interp(div, time, phase)
    assert np.max(np.abs(offsets - np.round(offsets))) < 0.02

    return behavioural.divider_count_errors(vco_edges(time, phase), div, run.cycles)


@pytest.mark.parametrize("n", [10.01, 10.99, 19.25])
def test_every_period_matches_the_sequence(tmp_path, n):
    run = open_loop(tmp_path, n, 360e-9)
    errors, checked = count_check(run)
    lengths = run.cycles["length"]
    assert errors == 0
    assert checked >= 60
    # the modulator ran with dither across its whole span
    assert len(set(lengths[20:])) >= 4
    assert abs(np.mean(lengths[20:]) - n) < 0.1


def test_periods_match_across_a_hop(tmp_path):
    # the hop comes 4 reference cycles after LOCKED first rises
    run = open_loop(tmp_path, 19.25, 1.8e-6, ["+hop_wait=4", "+hop_nint=17", "+hop_nfrac=32768"])
    errors, checked = count_check(run)
    nbar = run.cycles["nbar"]
    assert errors == 0
    assert nbar[0] == pytest.approx(19.0)
    assert nbar[-1] == pytest.approx(17.5)
    hop = int(np.nonzero(np.isclose(nbar, 17.5))[0][0])
    assert checked > hop + 20
    assert abs(np.mean(run.cycles["length"][hop + 10:]) - 17.5) < 0.2


def test_edges_land_just_past_their_time_in_few_steps(tmp_path):
    # The divided edges come whole VCO cycles apart, so the VCO phase where the
    # logic saw each edge, less its bridge's 1 ps, gives how late it was seen.
    stop = 240e-9
    run = open_loop(tmp_path, 19.25, stop, max_step=sequence.MAX_STEP)
    time, phase = run.waves["time"], run.waves["v(phase)"]
    seen = run.cycles["edge"][20:] - 1e-12
    at = np.interp(seen, time, phase)
    rate = np.interp(seen, time, np.gradient(phase, time))
    late = (at - np.round(at)) / rate
    assert len(late) >= 30
    assert np.all(late > 0.3e-12) and np.all(late < 1.5e-12)
    assert np.ptp(late) < 0.2e-12
    assert run.steps < 100 * stop * FREF
