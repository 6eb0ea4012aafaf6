#!/usr/bin/env python3
"""Divider bench: counts every output period against the P in force."""
import argparse
import os
import pathlib
import re
import sys

import numpy as np

import spice

# Top band at vctrl 0.5 V, the highest clock that band search can visit.
BAND_SEARCH_TOP_GHZ = {"tt": 7.0, "ss": 5.0, "ff": 9.6}

# Crosses 7/8 and 15/16 both ways, jumps across both at once both ways, reaches
# 7 and 24, and steps P inside 8 to 15 and inside 16 to 24. Cell 4 sits out
# single periods (15, 8) and two in a row (9, 10). 9 and 10 set the low three
# P bits apart, so two swapped P inputs miscount too.
SEQUENCE = [16, 15, 16, 7, 8, 7, 24, 16, 9, 10, 16]

# The divider starts from rest: every node at 0 and its supply ramping up, as
# in the loop. The first output period runs on whatever P the latch held
# during the ramp and goes unchecked. P is 16 during the ramp, so no cell
# powers up bypassed and the next period is already checked.
SETTLE_PERIODS = 1
SUPPLY_RAMP = "1n"

# Power-up puts 14 to 17 clock periods ahead of the sequence. The margin covers
# that and ends the run before the period after the sequence can finish.
MARGIN_PERIODS = 24

# Step bound in absolute time, because the clock edges keep their speed at
# every clock. Out edges moved by less than 1 ps against a 2 ps run. At ff a
# 4 ps step spanned a whole clock edge and the run stopped with too small a
# time step, and 8 ps at tt stopped it in the supply ramp.
MAX_STEP = {"tt": 4e-12, "ss": 4e-12, "ff": 3e-12}
STEPS_PER_PERIOD = 25

# The late case steps P this many clock periods after out, at the top clock.
LATE_PERIODS = 3.0

COLUMNS = ["ck", "out", "p0", "p1", "p2", "p3", "p4"]


class BenchError(RuntimeError):
    pass


def rising_edges(time, value, level):
    """Times where value crosses level going up, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.size != value.size:
        raise BenchError("waveform too short for edge detection")
    above = value >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def period_counts(ck_edges, out_edges):
    """Clock edges in (out[j], out[j+1]] for every output period j."""
    ck_edges = np.asarray(ck_edges, dtype=float)
    out_edges = np.asarray(out_edges, dtype=float)
    if out_edges.size < 2:
        raise BenchError("fewer than two output edges")
    if np.any(np.diff(out_edges) <= 0) or np.any(np.diff(ck_edges) <= 0):
        raise BenchError("edge times are not strictly increasing")
    upper = np.searchsorted(ck_edges, out_edges, side="right")
    return np.diff(upper)


def check_periods(ck_edges, out_edges, p_in_force, skip=0):
    """Return (miscounts, periods checked).

    p_in_force[j] is the ratio that the divider must apply to period j, the
    one that starts at out_edges[j]; None leaves a period unchecked.
    """
    counts = period_counts(ck_edges, out_edges)
    if len(p_in_force) < counts.size:
        raise BenchError("no P for every output period")
    miscounts = checked = 0
    for index in range(skip, counts.size):
        expected = p_in_force[index]
        if expected is None:
            continue
        checked += 1
        if counts[index] != expected:
            miscounts += 1
    return miscounts, checked


def check_sequence(ck_edges, out_edges, p_in_force, sequence, name):
    """Return (miscounts, periods checked) over the periods of the sequence.

    A period that has not ended when the run does counts as miscounted once an
    earlier one has. Without a miscount, a short run or P pins that did not
    follow the sequence leave the check undone and raise.
    """
    length = len(sequence)
    finished = min(out_edges.size - 1, length)
    miscounts, checked = check_periods(ck_edges, out_edges[:finished + 1], p_in_force[:finished],
                                       skip=SETTLE_PERIODS)
    if finished < length:
        if not miscounts:
            raise BenchError(f"{name}: {finished} of {length} output periods ended before the run did")
        return miscounts + length - finished, checked + length - finished
    if list(p_in_force[SETTLE_PERIODS:length]) != list(sequence[SETTLE_PERIODS:]):
        raise BenchError(f"{name}: P on the pins did not follow the sequence "
                         f"({miscounts} of {checked} periods miscounted)")
    return miscounts, checked


def p_from_pins(time, bits, level, out_edges):
    """P in force for each output period, read from the p pins.

    The divider samples P late in a period and applies it to the next one,
    so the ratio of the period that starts at out[j] is the value put on the
    pins after out[j-1]. We read it late in that period, so that a modulator
    delay of most of a period still reads right.
    """
    result = [None]
    for earlier, later in zip(out_edges[:-1], out_edges[1:]):
        when = earlier + 0.9 * (later - earlier)
        value = 0
        for weight, column in enumerate(bits):
            if np.interp(when, time, column) > level:
                value |= 1 << weight
        result.append(value)
    return result


def read_columns(path, names, t_stop):
    """Read a wrdata file written with a single time scale."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no waveform file")
    try:
        data = np.loadtxt(path, ndmin=2, skiprows=1)
    except ValueError as error:
        raise BenchError(f"{path}: unreadable waveform ({error})") from error
    if data.shape[0] < 10 or data.shape[1] != len(names) + 1:
        raise BenchError(f"{path}: expected {len(names) + 1} columns and data, got {data.shape}")
    if data[-1, 0] < 0.999 * t_stop:
        raise BenchError(f"{path}: waveform ends at {data[-1, 0]:.4g} s, before {t_stop:.4g} s")
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(names)}


def header_vdd(header):
    """Supply of the corner, from the header's .param vdd line."""
    text = pathlib.Path(header).read_text()
    match = re.search(r"^\.param\s+vdd\s*=\s*([-+0-9.eE]+)\s*$", text, re.M | re.I)
    if not match:
        raise BenchError(f"{header}: no .param vdd")
    return float(match.group(1))


def state_file(sequence):
    """d_state table that steps through the sequence on each edge of out."""
    lines = []
    for index, ratio in enumerate(sequence):
        outputs = " ".join("1s" if ratio >> bit & 1 else "0s" for bit in range(5))
        following = (index + 1) % len(sequence)
        lines.append(f"{index} {outputs} 0 -> {following}")
        lines.append(f"1 -> {following}")
    return "\n".join(lines) + "\n"


DECK = """* divider bench, clock {f_ghz} GHz
.include {header}
.include {netlist}
.param fck={f_hz}

Vsup vdd 0 {{vdd}}
Vdiv vdiv 0 PWL(0 0 {ramp} {{vdd}})

* clock with real edges: an overdriven sine, then two kit-size inverters.
* A pulse source put its breakpoints next to the modulator's events and
* the time step collapsed at ss and ff.
Vck ckin 0 SIN({{vdd/2}} {{vdd}} {{fck}})
N1 ck1 ckin vdd vdd pmos_lvt l=20n nfin=2 nf=1
N2 ck1 ckin 0 0 nmos_lvt l=20n nfin=2 nf=1
N3 ck ck1 vdd vdd pmos_lvt l=20n nfin=2 nf=1
N4 ck ck1 0 0 nmos_lvt l=20n nfin=2 nf=1

Xdut vdiv 0 ck p0 p1 p2 p3 p4 out divider

* loads on out: the PFD input inverter and a logic input
N5 pfdin out vdd vdd pmos_lvt l=20n nfin=2 nf=1
N6 pfdin out 0 0 nmos_lvt l=20n nfin=2 nf=1
Clogic out 0 1f

* wire load on the bench's own nets, which the ff models need to converge
Cw1 ckin 0 {{cwire}}
Cw2 ck1 0 {{cwire}}
Cw3 ck 0 {{cwire}}
Cw4 out 0 {{cwire}}
Cw5 pfdin 0 {{cwire}}
Cw6 p0 0 {{cwire}}
Cw7 p1 0 {{cwire}}
Cw8 p2 0 {{cwire}}
Cw9 p3 0 {{cwire}}
Cw10 p4 0 {{cwire}}

* modulator stand-in: steps P a set delay after each rising edge of out
Aout [out] [outd] bridge_in
Ahold [0] [zerod] bridge_in
.model bridge_in adc_bridge(in_low={{0.4*vdd}} in_high={{0.6*vdd}} rise_delay=1p fall_delay=1p)
Aseq [zerod] outd zerod [q0 q1 q2 q3 q4] sequencer
.model sequencer d_state(clk_delay={p_delay} reset_delay=1p state_file="sequence.txt" reset_state=0)
Adac [q0 q1 q2 q3 q4] [p0 p1 p2 p3 p4] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={{vdd}} t_rise=20p t_fall=20p)

.options method=trap klu minbreak=2e-13
.tran 1p {t_stop} 0 {step} uic
.meas tran idiv AVG i(Vdiv) FROM={t_power} TO={t_stop}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {wave} v(ck) v(out) v(p0) v(p1) v(p2) v(p3) v(p4)
echo divider bench done
quit
.endc
.end
"""


def plan(corner, f_ghz, p_delay_ps, top=True, late_periods=LATE_PERIODS):
    """Cases to run as (tag, clock in GHz, P step after out in ps).

    The top case runs at the corner's highest band-search clock. The late
    case steps P late_periods clock periods after out at that clock, where
    the time left before the next P is read is shortest.
    """
    cases = [("main", f_ghz, p_delay_ps)]
    if not top and not late_periods:
        return cases
    if corner not in BAND_SEARCH_TOP_GHZ:
        raise BenchError(f"no band-search top for corner {corner!r}")
    top_ghz = BAND_SEARCH_TOP_GHZ[corner]
    if top and top_ghz != f_ghz:
        cases.append(("top", top_ghz, p_delay_ps))
    if late_periods:
        cases.append(("late", top_ghz, 1e3 * late_periods / top_ghz))
    return cases


def run_case(args, header, netlist, f_ghz, sequence, tag, p_delay_ps=None):
    if p_delay_ps is None:
        p_delay_ps = args.p_delay_ps
    workdir = pathlib.Path(args.workdir)
    f_hz = f_ghz * 1e9
    t_stop = (sum(sequence) + MARGIN_PERIODS) / f_hz
    t_power = (sum(sequence[:SETTLE_PERIODS]) + MARGIN_PERIODS) / f_hz
    bound = MAX_STEP.get(args.corner, min(MAX_STEP.values()))
    step = min(bound, 1 / (STEPS_PER_PERIOD * f_hz))
    wave = f"wave_{tag}.txt"
    (workdir / "sequence.txt").write_text(state_file(sequence))
    (workdir / wave).unlink(missing_ok=True)
    text = DECK.format(f_ghz=f_ghz, header=header, netlist=netlist, f_hz=f_hz, t_stop=f"{t_stop:.6g}",
                       t_power=f"{t_power:.6g}", ramp=SUPPLY_RAMP, step=f"{step:.3g}", wave=wave,
                       p_delay=f"{p_delay_ps:.4g}p")
    output = spice.run(workdir, f"divider_{tag}", text, end="divider bench done", error=BenchError)

    vdd = header_vdd(header)
    time, columns = read_columns(workdir / wave, COLUMNS, t_stop)
    level = 0.5 * vdd
    ck_edges = rising_edges(time, columns["ck"], level)
    out_edges = rising_edges(time, columns["out"], level)
    p_in_force = p_from_pins(time, [columns[f"p{bit}"] for bit in range(5)], level, out_edges)
    miscounts, checked = check_sequence(ck_edges, out_edges, p_in_force, sequence, wave)

    match = re.search(r"^idiv\s*=\s*([-+0-9.eE]+)\s", output, re.M)
    if not match:
        raise BenchError(f"{workdir / f'divider_{tag}.log'}: no supply current")
    power_uw = -float(match.group(1)) * vdd * 1e6
    return miscounts, checked, power_uw


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--freq", type=float, default=5.0, help="clock in GHz")
    parser.add_argument("--p-delay-ps", type=float, default=30.0,
                        help="delay from the rising edge of out to the P step")
    parser.add_argument("--no-top", dest="top", action="store_false",
                        help="skip the run at the corner's highest band-search clock")
    parser.add_argument("--late-periods", type=float, default=LATE_PERIODS,
                        help="clock periods from out to the P step in the late case (0 skips it)")
    parser.add_argument("--power", action="store_true",
                        help="also run at 4.8125 GHz with N = 19.25 for the supply power")
    args = parser.parse_args()
    if not args.header or not args.netlist:
        parser.error("a header and a netlist are needed (--header/--netlist or SIGNOFF_*)")
    header = pathlib.Path(args.header).resolve()
    netlist = pathlib.Path(args.netlist).resolve()
    for path in (header, netlist):
        if not path.is_file():
            parser.error(f"{path}: no such file")
    pathlib.Path(args.workdir).mkdir(parents=True, exist_ok=True)

    start = spice.children_cpu()
    try:
        miscounts = periods = 0
        for tag, f_ghz, p_delay_ps in plan(args.corner, args.freq, args.p_delay_ps, args.top,
                                           args.late_periods):
            case_miscounts, case_periods, _ = run_case(args, header, netlist, f_ghz, SEQUENCE, tag,
                                                       p_delay_ps)
            if tag != "main":
                print(f"divider_{tag}_ghz = {f_ghz}")
            if tag == "late":
                print(f"divider_late_ps = {p_delay_ps:.1f}")
            print(f"divider_miscounts_{tag} = {case_miscounts}")
            miscounts += case_miscounts
            periods += case_periods
        print(f"divider_miscounts = {miscounts}")
        print(f"divider_periods = {periods}")
        if args.power:
            fractional = [19, 19, 19, 20] * 3
            power_miscounts, _, power_uw = run_case(args, header, netlist, 4.8125, fractional, "power")
            print(f"divider_miscounts_power = {power_miscounts}")
            print(f"divider_power_uw = {power_uw:.1f}")
        print(f"cpu_s = {spice.children_cpu() - start:.1f}")
    except BenchError as error:
        print(f"divider bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
