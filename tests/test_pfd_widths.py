import pathlib

import numpy as np

import behavioural

ROOT = pathlib.Path(__file__).resolve().parent.parent
HEADER = ROOT / "build" / "header" / "tt.spice"
NETLISTS = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in ("bias", "lf")]
FREF = 250e6
NINT, NFRAC = 19, 16384
NBAR = NINT + NFRAC / 65536
TVCO = 1 / (NBAR * FREF)
# a plain bias stand-in, since vctrl is held and vmid plays no part
BIAS = behavioural.Bias(volts=(0.0, 0.35, 0.7), mid=(1e-3, 0.0, -1e-3), low=(0.5e-3, -0.5e-3, -1.5e-3),
                        high=(1.5e-3, 0.5e-3, -0.5e-3), startup=1e-9)
PARTS = behavioural.Blocks(60e-12, 600e-12, (0.2, 0.5), (40e-6, 40e-6), (40e-6, 40e-6),
                           (160e-6, 160e-6), (160e-6, 160e-6), bias=BIAS)
PROBES = ["v(div_out)", "v(ref_in)", "v(pump_en)", "v(up)", "v(dn)"]

# The divider starts on the logic's enable, about 0.65 ns behind the reference's
# phase, so the reference moves 0.65 ns later from cycle 12 to bring the
# divider's wander to both sides of it.
REFERENCE = behavioural.Reference(delay=0.5e-9, step=0.65e-9, step_cycle=12)
TOLERANCE = 5e-12


def line_fit(hz_at_035):
    """The ring fit of band 8 running at hz_at_035 at 0.35 V, with a 5 GHz/V tuning."""
    return behavioural.fit({(8, v): hz_at_035 + 5e9 * (v - 0.35) for v in (0.2, 0.35, 0.5)})


def test_pfd_widths_follow_the_divide_sequence(tmp_path):
    plusargs = [f"+nint={NINT}", f"+nfrac={NFRAC}", "+fractional=1", "+dither=1", "+offset=0", "+os=1",
                "+band=8", "+override=1", "+gear=0", "+enable=1"]
    run = behavioural.simulate(tmp_path, HEADER, NETLISTS, line_fit(NBAR * FREF), plusargs,
                               420e-9, blocks=PARTS, fixed_vctrl=0.35, reference=REFERENCE,
                               max_step=50e-12, probes=PROBES)
    waves = run.waves
    time = waves["time"]
    level = 0.35

    # cycles once the PFD has been released, with a whole divider cycle after the last
    pump_on = behavioural.measure.rising_edges(time, waves["v(pump_en)"], level)
    assert len(pump_on) == 1
    reference = behavioural.measure.rising_edges(time, waves["v(ref_in)"], level)
    reference = reference[(reference > pump_on[0] + 8e-9) & (reference < run.cycles["edge"][-1] - 1e-9)]
    assert len(reference) >= 60

    measured = behavioural.signed_widths(time, waves["v(up)"], waves["v(dn)"], reference, level)

    divided = behavioural.measure.rising_edges(time, waves["v(div_out)"], level)
    paired = np.array([divided[np.argmin(np.abs(divided - edge))] for edge in reference])
    assert np.all(np.abs(paired - reference) < 2e-9)
    lengths = behavioural.cycle_lengths(paired, run.cycles)
    expected = np.concatenate([[0.0], behavioural.expected_widths(lengths, NBAR, TVCO)])

    # the start phase is free, everything after it must follow the sequence
    residual = measured - expected
    residual -= np.mean(residual)
    assert np.max(np.abs(residual)) < TOLERANCE

    # a factor of 2 or a swapped sign would move cycles by far more than the tolerance
    assert np.ptp(expected) > 400e-12
    assert np.count_nonzero(measured > 50e-12) >= 5
    assert np.count_nonzero(measured < -50e-12) >= 5
