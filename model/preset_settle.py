#!/usr/bin/env python3
"""Settling of vctrl and vc1 through the preset switches, on the bias and filter cells."""
import argparse
import os
import pathlib
import sys
import tempfile

import numpy as np

import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
TOLERANCE = 5e-3

# The sequencer asserts preset 64 ns after the bias is enabled, with the
# filter still at rest. The run then moves vctrl to the high tap and from
# there straight to the low tap, a larger step than the logic ever makes.
PRESET_AT = 64e-9
HIGH_TAP_AT = 664e-9
LOW_TAP_AT = 1264e-9
STOP = 1864e-9


class SettleError(RuntimeError):
    pass


def settle_time(time, value, start, end, tolerance=TOLERANCE, hold=100e-9):
    """Time from start until value stays within tolerance of its value at end.
    The final value is taken at end, and the waveform must stay settled for
    at least hold before it, or the final value itself is in doubt."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 3:
        raise SettleError("time and value must be 1-D arrays of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise SettleError("waveform holds non-finite samples")
    if np.any(np.diff(time) <= 0):
        raise SettleError("time is not increasing")
    if not time[0] <= start < end <= time[-1]:
        raise SettleError(f"interval {start:g} to {end:g} s lies outside the run")
    inside = (time >= start) & (time <= end)
    final = np.interp(end, time, value)
    outside = np.abs(value[inside] - final) > tolerance
    if not outside.any():
        return 0.0
    last = np.flatnonzero(outside)[-1]
    times = time[inside]
    if last == len(times) - 1:
        raise SettleError("waveform not settled by the end of its interval")

    # crossing of the tolerance band after the last sample outside it
    values = value[inside]
    before, after = abs(values[last] - final), abs(values[last + 1] - final)
    fraction = (before - tolerance) / (before - after) if before != after else 0.0
    settled = times[last] + fraction * (times[last + 1] - times[last])
    if end - settled < hold:
        raise SettleError(f"settled only {1e9 * (end - settled):.1f} ns before the end of its interval")
    return float(settled - start)


def read_table(path, columns):
    """Rows of a wrdata file as a float array with the given column count."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SettleError(f"cannot read {path}: {error}") from error
    if data.shape[1] != columns or len(data) < 3:
        raise SettleError(f"{path}: expected {columns} columns, got shape {data.shape}")
    return data


def deck(header, netlists, table):
    includes = "\n".join(f".include {path}" for path in [header, *netlists])
    return f"""tupelo-tile preset settling, bias and filter
{includes}
* Gear integration, because trap stalled on the preset edge at ss (time step too small)
.options method=gear

* Supplies up and the bias disabled at the operating point, with the filter
* held at rest by .ic. A supply ramp from zero under uic stalled at tt and ff.
vsupply vdd 0 {{vdd}}
vbench vdd_bench 0 {{vdd}}

* logic levels through 2 kohm and two inverters, for real edges; a 200 ohm
* source with 0.1 ps of RC stalled the step at the enable edge at tt and ff
.subckt bench_inverter in out vdd
nn out in 0 0 nmos_lvt l=20n nfin=4
np out in vdd vdd pmos_lvt l=20n nfin=4
.ends
.subckt bench_level src out vdd
rsrc src a 2k
ca a 0 2f
x1 a b vdd bench_inverter
x2 b out vdd bench_inverter
cb b 0 0.5f
.ends
ven en_src 0 pwl(0 0 2n 0 2.05n {{vdd}})
vpreset preset_src 0 pwl(0 0 {PRESET_AT:.6e} 0 {PRESET_AT + 50e-12:.6e} {{vdd}})
vhigh high_src 0 pwl(0 0 {HIGH_TAP_AT:.6e} 0 {HIGH_TAP_AT + 50e-12:.6e} {{vdd}} {LOW_TAP_AT:.6e} {{vdd}} {LOW_TAP_AT + 50e-12:.6e} 0)
vlow low_src 0 pwl(0 0 {LOW_TAP_AT:.6e} 0 {LOW_TAP_AT + 50e-12:.6e} {{vdd}})
xen en_src en vdd_bench bench_level
xpreset preset_src preset vdd_bench bench_level
xhigh high_src psel_hi vdd_bench bench_level
xlow low_src psel_lo vdd_bench bench_level

xbias vdd 0 en preset psel_lo psel_hi vbn_cp vbp_cp vbn_ring vbp_ring vmid bias
xlf vdd 0 vctrl vc1 vmid preset 0 lf

* gate loads of the pump and ring on the bias outputs
cvbn_cp vbn_cp 0 2f
cvbp_cp vbp_cp 0 2f
cvbn_ring vbn_ring 0 2f
cvbp_ring vbp_ring 0 2f

* the filter starts discharged
.ic v(vctrl)=0 v(vc1)=0
.tran 5p {STOP:.6e} 0 5p
.control
run
wrdata {table} v(vctrl) v(vc1)
.endc
.end
"""


def run_corner(corner, workdir):
    header = BUILD / "header" / f"{corner}.spice"
    netlists = [BUILD / "netlist" / "bias.spice", BUILD / "netlist" / "lf.spice"]
    for path in [header, *netlists]:
        if not path.is_file():
            raise SettleError(f"{path} is missing; run make netlist headers")
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    table = workdir / "preset.txt"
    if table.exists():
        table.unlink()
    spice.run(workdir, "preset", deck(header, netlists, table), error=SettleError)
    # wrdata writes time and value for each vector
    data = read_table(table, 4)
    time = data[:, 0]
    if time[-1] < STOP * 0.999:
        raise SettleError(f"run ended at {time[-1]:.3e} s before {STOP:.3e} s")
    waves = {"vctrl": data[:, 1], "vc1": data[:, 3]}
    spans = {"preset": (PRESET_AT, HIGH_TAP_AT), "high_tap": (HIGH_TAP_AT, LOW_TAP_AT),
             "low_tap": (LOW_TAP_AT, STOP)}
    figures = {}
    for span, (start, end) in spans.items():
        figures[f"{span}_settle_ns"] = 1e9 * max(settle_time(time, wave, start, end - 1e-9)
                                                 for wave in waves.values())
        figures[f"{span}_vctrl_v"] = float(np.interp(end - 1e-9, time, waves["vctrl"]))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "ss"))
    parser.add_argument("--workdir")
    args = parser.parse_args(argv)
    workdir = args.workdir or tempfile.mkdtemp(prefix="preset_settle_")
    try:
        figures = run_corner(args.corner, workdir)
    except (SettleError, OSError) as error:
        sys.exit(f"preset_settle: {error}")
    print(f"# corner {args.corner}, settling to within {TOLERANCE * 1e3:g} mV, the later of vctrl and vc1")
    print(f"preset_settle_ns = {figures['preset_settle_ns']:.1f}")
    print(f"high_tap_settle_ns = {figures['high_tap_settle_ns']:.1f}")
    print(f"low_tap_settle_ns = {figures['low_tap_settle_ns']:.1f}")
    print(f"vmid_v = {figures['preset_vctrl_v']:.4f}")
    print(f"high_tap_v = {figures['high_tap_vctrl_v']:.4f}")
    print(f"low_tap_v = {figures['low_tap_vctrl_v']:.4f}")


if __name__ == "__main__":
    main()
