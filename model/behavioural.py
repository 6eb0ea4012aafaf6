"""Behavioural loop of tupelo-tile: ring fit, deck writer and runner."""
import dataclasses
import json
import math
import pathlib
import re
import subprocess
import sys

import numpy as np

import measure
import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
VCO_OSDI = BUILD / "va" / "vco_divider.osdi"
MODEL_VVP = BUILD / "model" / "tupelo_model.vvp"
PFD_MODEL = ROOT / "model" / "pll_model.spice"
CPU_HEADER = BUILD / "header" / "tt.spice"
CPU_NETLISTS = [BUILD / "netlist" / f"{cell}.spice" for cell in ("bias", "lf")]

FREF = 250e6
BANDS = 16
WINDOW = (0.2, 0.5)
# the VCO module's table nodes, the ring bench's sweep points
NODES = (0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5)
RESET_CYCLES = 2
SUPPLY_RAMP = 1e-9
ERROR_FRACTION = 18
ERROR_WIDTH = 20
NBAR_RESET = 19
# With the PFD and pump on transistors the step is short only while they
# switch, from just before each event that the VCO module can predict to the
# end of the gates behind it, with some margin at ss. A Newton step of 9 ps or
# more across a switching edge diverged, and no shorter retry recovered.
PFD_WINDOW = 150e-12
PFD_FALL_WINDOW = 60e-12
PFD_DIV_WINDOW = 200e-12
PFD_DIV_FALL_WINDOW = 60e-12
PFD_STEP = 3e-12
# The bench's reference inverters stalled the time step after a long step
# landed on a reference edge (50 ps at ff, -40 C, and 8 ps at tt). With the
# behavioural PFD a breakpoint REF_EDGE_LEAD before each edge of a plain pulse
# train keeps the steps onto the edge near 4 ps.
REF_EDGE_LEAD = 8e-12
# An offset pulse ends reference.edge + OFFSET_END + tos after its reference
# pulse starts to rise (6 ps in the bridges, 1 ps in the one-shot). Its end
# gets a breakpoint too: a time point that happened to fall 43 fs before it
# took the end with no breakpoint, and the gear step across it, after a 60 ps
# step, moved vctrl by 2 mV.
OFFSET_END = 7e-12
STROBE_STEP = 5e-12
BIAS_DELAY_R = 1e6

LOGIC_OUTPUTS = ("p4 p3 p2 p1 p0 b3 b2 b1 b0 enable pump_en preset gear ofs os1 os0 "
                 "psel_lo psel_hi locked search_fail loss_of_lock").split()
ERROR_BITS = [f"e{k}" for k in range(ERROR_WIDTH - 1, -1, -1)]
NBAR_BITS = [f"n{k}" for k in range(20, -1, -1)]
STATUS = ["locked", "search_fail", "loss_of_lock"]
PROBES = ["v(vctrl)", "v(vc1)", "v(div_out)", "v(ref_in)", "v(pump_en)", "v(up)", "v(dn)",
          "v(phase)", "v(gear)", "v(preset)", "v(ofs)", "v(b0)", "v(b1)", "v(b2)", "v(b3)",
          "v(nbar)", "v(error)"] + [f"v({name})" for name in STATUS]
CYCLES_FILE = "divider_cycles.txt"
CYCLE_COLUMNS = ("cycle", "edge", "length", "nbar", "correction", "error")


class ModelError(RuntimeError):
    pass


# ring fit

def hermite(volts, logs, vctrl):
    """ln f at vctrl from a cubic Hermite through the points (volts, logs).

    The slope at each point is that of the parabola through it and its two
    neighbours (the ring bench's own local Kvco), limited to three times the
    neighbouring secants so that the curve rises wherever the points do
    (Fritsch and Carlson). Outside the points the curve goes on straight
    with the end slopes. The VCO module computes the same on its node grid.
    """
    x = np.asarray(volts, dtype=float)
    y = np.asarray(logs, dtype=float)
    h = np.diff(x)
    secant = np.diff(y) / h
    slope = np.empty_like(y)
    slope[1:-1] = (h[:-1] * secant[1:] + h[1:] * secant[:-1]) / (h[:-1] + h[1:])
    slope[0] = ((2 * h[0] + h[1]) * secant[0] - h[0] * secant[1]) / (h[0] + h[1])
    slope[-1] = ((2 * h[-1] + h[-2]) * secant[-1] - h[-1] * secant[-2]) / (h[-1] + h[-2])
    bound = 3 * np.concatenate([[secant[0]], np.minimum(secant[:-1], secant[1:]), [secant[-1]]])
    slope = np.clip(slope, 0.0, bound)
    if vctrl <= x[0]:
        return float(y[0] + slope[0] * (vctrl - x[0]))
    if vctrl >= x[-1]:
        return float(y[-1] + slope[-1] * (vctrl - x[-1]))
    k = min(int(np.searchsorted(x, vctrl, side="right")) - 1, len(h) - 1)
    t = (vctrl - x[k]) / h[k]
    return float((2 * t ** 3 - 3 * t ** 2 + 1) * y[k] + (t ** 3 - 2 * t ** 2 + t) * h[k] * slope[k]
                 + (3 * t ** 2 - 2 * t ** 3) * y[k + 1] + (t ** 3 - t ** 2) * h[k] * slope[k + 1])


def fit(table):
    """ln f at the VCO module's NODES for each band of {(band, vctrl): hz}.

    Every band needs at least three distinct vctrl points with frequency
    rising at each of them. A band swept at the nodes keeps its points as
    they are, and one swept elsewhere takes them from hermite() through its
    points. Returns {band: tuple of ln f at NODES}.
    """
    bands = {}
    for (band, vctrl), hz in table.items():
        if not 0 <= int(band) < BANDS or not math.isfinite(hz) or hz <= 0:
            raise ModelError(f"bad ring point: band {band}, vctrl {vctrl}, {hz} Hz")
        bands.setdefault(int(band), []).append((float(vctrl), float(hz)))
    if not bands:
        raise ModelError("empty ring table")
    tables = {}
    for band, points in sorted(bands.items()):
        points.sort()
        volts = np.array([v for v, _ in points])
        hz = np.array([f for _, f in points])
        if len(set(volts)) < 3:
            raise ModelError(f"band {band}: {len(set(volts))} vctrl points, the table needs 3")
        if np.any(np.diff(volts) <= 0) or np.any(np.diff(hz) <= 0):
            raise ModelError(f"band {band}: frequency does not rise with vctrl")
        logs = np.log(hz)
        tables[band] = tuple(hermite(volts, logs, node) for node in NODES)
    return tables


def frequency(tables, band, vctrl):
    return math.exp(hermite(NODES, tables[band], vctrl))


def local_kvco(tables, band, vctrl, dv=1e-4):
    """Slope of the fitted band's frequency at vctrl (Hz/V)."""
    return (frequency(tables, band, vctrl + dv) - frequency(tables, band, vctrl - dv)) / (2 * dv)


def vctrl_for(tables, band, hz):
    """The vctrl at which the fitted band runs at hz (the curve rises everywhere)."""
    low, high = -1.0, 2.0
    if not frequency(tables, band, low) < hz < frequency(tables, band, high):
        raise ModelError(f"band {band} does not reach {hz:.6g} Hz")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if frequency(tables, band, middle) < hz:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def scaled(tables, scale):
    """The fitted tables with every frequency multiplied by scale."""
    shift = math.log(scale)
    return {band: tuple(value + shift for value in logs) for band, logs in tables.items()}


# deck

@dataclasses.dataclass
class Reference:
    """250 MHz reference: a pulse source through a resistance and two inverters.

    From reference cycle step_cycle on, every edge comes step seconds later.
    source, when given, replaces the pulse trains: SPICE lines (a PWL source,
    say) that drive node ref_src against ground. delay, period, step and
    step_cycle must still describe its edges, since a transistor PFD and pump
    get short time steps after each of them. reset is the time at which the
    logic's reset is released, by default two reference periods.
    """
    delay: float = 0.5e-9
    step: float = 0.0
    step_cycle: int = 0
    resistance: float = 200.0
    edge: float = 20e-12
    period: float = 1 / FREF
    source: str = None
    reset: float = None


@dataclasses.dataclass
class PumpSteps:
    """Short time steps that a transistor PFD and pump need beyond the edges the VCO module predicts.

    offset is the (start, stop) of the window where the offset pulse ends, in
    seconds after each rising edge of the reference source, and release the
    (start, stop) in the run where the falling reference edge after the
    pump's enable releases the PFD's clear. step is the short step; 5 ps was
    too long for the pump's enable at ff. From clock_from on a time point
    falls on each rising edge of the VCO's clock.
    """
    offset: tuple = None
    release: tuple = None
    step: float = PFD_STEP
    clock_from: float = None


@dataclasses.dataclass
class Bias:
    """Measured preset buffer of the bias cell, for the cell's behavioural stand-in.

    mid, low and high hold the current (A) that the buffer drives into vmid
    at each of the volts points, with preset on and the middle, low or high
    tap selected. The buffer is half on at startup after the enable and off
    while preset is. vmid, psel_lo and psel_hi are the tap voltages
    where the tables cross zero, and settle and settle_model the settling
    times (preset from rest, to the high tap, to the low tap) of the cell
    and of the stand-in into the filter.
    """
    volts: tuple
    mid: tuple
    low: tuple
    high: tuple
    startup: float
    vmid: float = None
    psel_lo: float = None
    psel_hi: float = None
    settle: tuple = None
    settle_model: tuple = None


@dataclasses.dataclass
class Blocks:
    """Measured PFD and pump parameters for the behavioural PFD and pump.

    The tables hold the pump's UP and DN currents (A, both positive) at the
    vctrl points, normal and in gear. The offset pulse sinks the normal DN
    current for tos. tos_gear is the offset's charge in gear over the DN
    current in gear, for a pump whose offset sink has a gear leg; there the
    offset sinks the DN current in gear scaled by tos_gear / tos, and None
    keeps the normal DN current in gear too. bias, a Bias, replaces the bias
    cell with its stand-in; None keeps the cell on transistors.
    """
    treset: float
    tos: float
    vctrl: tuple
    iup: tuple
    idn: tuple
    iup_gear: tuple
    idn_gear: tuple
    bias: Bias = None
    tos_gear: float = None


def header_vdd(header):
    text = pathlib.Path(header).read_text()
    found = re.findall(r"^\s*\.param\b.*?\bvdd\s*=\s*\{?\s*([0-9.eE+-]+)", text, re.M | re.I)
    if len(found) != 1:
        raise ModelError(f"{header}: expected one .param vdd line, found {len(found)}")
    return float(found[0])


def subckt_ports(netlists, name):
    for path in netlists:
        for line in pathlib.Path(path).read_text().splitlines():
            words = line.split()
            if len(words) > 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
                return [word.lower() for word in words[2:] if "=" not in word]
    raise ModelError(f"subcircuit {name} not found in {', '.join(map(str, netlists))}")


def reference_lines(reference):
    """The reference as two pulse trains in series, both fixed before the run."""
    r = reference
    if r.source:
        return r.source.strip().splitlines()

    def pulse(delay, count=""):
        width = r.period / 2 - r.edge
        return (f"pulse(0 {{vdd}} {delay:.6e} {r.edge:g} {r.edge:g} {width:.6e} {r.period:.6e}"
                f"{count})")

    if r.step == 0 or r.step_cycle <= 0:
        return [f"vref ref_src 0 {pulse(r.delay)}"]
    late = r.delay + r.step_cycle * r.period + r.step
    return [f"vref ref_src ref_mid {pulse(r.delay, f' {r.step_cycle}')}",
            f"vref_late ref_mid 0 {pulse(late)}"]


def mark_lines(reference, lead, offset_end):
    """A source whose corners, breakpoints for the time step, come lead before every edge
    of the reference's pulse trains and before the end of every offset pulse, offset_end
    after each rising edge."""
    r = reference
    marks = sorted([0.0, offset_end, r.period / 2])
    if marks[1] != offset_end or offset_end <= lead:
        raise ModelError(f"offset pulse end {offset_end:.4e} s does not fit in the first half period")
    points = " ".join(f"{time:.6e} {k % 2}" for k, time in enumerate(marks + [r.period]))
    repeated = f"pwl({points}) r=0"
    if r.step == 0 or r.step_cycle <= 0:
        return [f"vmarks marks 0 {repeated} td={r.delay - lead:.6e}", "rmarks marks 0 1k"]
    late = r.delay + r.step_cycle * r.period + r.step
    corners = [r.delay - lead + k * r.period + mark for k in range(r.step_cycle) for mark in marks]
    early = " ".join(f"{time:.6e} {k % 2}" for k, time in enumerate(corners))
    return [f"vmarks marks marks_late pwl({early})",
            f"vmarks_late marks_late 0 {repeated} td={late - lead:.6e}", "rmarks marks 0 1k"]


def table_expression(volts, amps):
    """A B-source pwl() of vctrl; ngspice extends the end segments, so vctrl is clamped."""
    pairs = ", ".join(f"{v:.5g}, {a:.6e}" for v, a in zip(volts, amps))
    return f"pwl(min(max(v(vctrl), {min(volts):.5g}), {max(volts):.5g}), {pairs})"


def pump_lines(blocks, vdd):
    """Pump currents from the measured tables, held at the end values outside them."""
    b = blocks
    for name in ("iup", "idn", "iup_gear", "idn_gear"):
        if len(getattr(b, name)) != len(b.vctrl) or len(b.vctrl) < 2:
            raise ModelError(f"pump table {name} does not match its vctrl points")
    gear = f"(v(gear)/{vdd:g})"
    up = f"({gear}*{table_expression(b.vctrl, b.iup_gear)} + (1-{gear})*{table_expression(b.vctrl, b.iup)})"
    dn = f"({gear}*{table_expression(b.vctrl, b.idn_gear)} + (1-{gear})*{table_expression(b.vctrl, b.idn)})"
    offset = table_expression(b.vctrl, b.idn)
    if b.tos_gear is not None:
        offset = (f"({gear}*{b.tos_gear / b.tos:.6g}*{table_expression(b.vctrl, b.idn_gear)}"
                  f" + (1-{gear})*{offset})")
    return [
        f".include {PFD_MODEL}",
        f"xpfd ref_in div_out pump_en ofs up dn pump_up pump_dn pump_ofs tupelo_pfd_model "
        f"treset={b.treset:.4e} tos={b.tos:.4e} vdd={vdd:g}",
        f"bpump 0 vctrl i = v(pump_up)*{up} - v(pump_dn)*{dn} - v(pump_ofs)*{offset}",
    ]


def smooth_level(node, vdd):
    """The VCO module's logic level of a node, a smooth step from 0.3 to 0.7 of vdd."""
    x = f"min(max((v({node})/{vdd:g}-0.3)/0.4, 0), 1)"
    return f"({x}*{x}*(3-2*{x}))"


def bias_lines(bias, vdd, enable="enable"):
    """The bias cell's stand-in: the preset buffer's measured drive into vmid.

    The buffer comes on through an RC delay of the enable, half on at the
    measured start-up delay.
    """
    b = bias
    for name in ("mid", "low", "high"):
        if len(getattr(b, name)) != len(b.volts) or len(b.volts) < 3:
            raise ModelError(f"bias table {name} does not match its vmid points")
    if not b.startup > 0:
        raise ModelError(f"bias start-up delay {b.startup} s")
    delay = b.startup / math.log(2) / BIAS_DELAY_R
    low, high = smooth_level("psel_lo", vdd), smooth_level("psel_hi", vdd)

    def drive(amps):
        pairs = ", ".join(f"{v:.5g}, {a:.6e}" for v, a in zip(b.volts, amps))
        return f"pwl(min(max(v(vmid), {b.volts[0]:.5g}), {b.volts[-1]:.5g}), {pairs})"

    # The select inputs carry the cell's gate load. Without it, or with the
    # delay as an integrator, Newton took 12 iterations a step under KLU
    # while vctrl was held by a source.
    return [
        f"rbias_delay {enable} bias_ready {BIAS_DELAY_R:g}",
        f"cbias_delay bias_ready 0 {delay:.4e}",
        "cbias_psel_lo psel_lo 0 1f",
        "cbias_psel_hi psel_hi 0 1f",
        f"bbias_buffer 0 vmid i = {smooth_level('bias_ready', vdd)}*{smooth_level('preset', vdd)}",
        f"+ *((1-{low}-{high})*{drive(b.mid)}",
        f"+ + {low}*{drive(b.low)}",
        f"+ + {high}*{drive(b.high)})",
    ]


def vco_model_line(tables, offset, vdd, reference=None, window=0.0, bias_start=True,
                   pump_steps=None):
    if not tables:
        raise ModelError("no ring tables")
    step = NODES[1] - NODES[0]
    if not np.allclose(np.diff(NODES), step):
        raise ModelError("the VCO module's nodes must be evenly spaced")
    values = []
    for band in range(BANDS):
        nearest = min(tables, key=lambda fitted: abs(fitted - band))
        values.append(" ".join(f"lnf{band}_{k}={value:.9f}" for k, value in enumerate(tables[nearest])))
    text = (".model vco_model tupelo_vco_divider vdd=" + f"{vdd:g} v_first={NODES[0]:g} v_step={step:g}\n")
    text += "\n".join(f"+ {item}" for item in values)
    if offset is not None:
        ratio, start = offset
        text += f"\n+ offset_ratio={ratio:.9g} offset_start={start:.6e}"
    if not bias_start:
        text += "\n+ start_time=0"
    if window == 0:
        text += f"\n+ strobe_step={STROBE_STEP:.3e}"
    if window > 0:
        r = reference
        shift_time = r.delay + (r.step_cycle - 0.5) * r.period if r.step and r.step_cycle > 0 else 1.0
        steps = pump_steps or PumpSteps()
        text += (f"\n+ gate_load=1 ref_window={window:.4e} ref_fall_window={PFD_FALL_WINDOW:.4e}"
                 f" ref_step={steps.step:.3e}"
                 f"\n+ div_window={PFD_DIV_WINDOW:.4e} div_fall_window={PFD_DIV_FALL_WINDOW:.4e}"
                 f"\n+ ref_delay={r.delay:.6e} ref_period={r.period:.6e}"
                 f"\n+ ref_shift={r.step:.6e} ref_shift_time={shift_time:.6e}")
        if steps.offset is not None:
            start, stop = steps.offset
            if not 0 < start < stop < r.period / 2:
                raise ModelError(f"offset window {start:.4g} to {stop:.4g} s is not inside half a period")
            text += f"\n+ offset_window_start={start:.4e} offset_window_stop={stop:.4e}"
        if steps.release is not None:
            start, stop = steps.release
            if not 0 < start < stop:
                raise ModelError(f"release window {start:.4g} to {stop:.4g} s")
            text += f"\n+ release_start={start:.6e} release_stop={stop:.6e}"
        if steps.clock_from is not None:
            text += f"\n+ clock_from={steps.clock_from:.6e}"
    return text


def deck(header, netlists, coefficients, plusargs, stop, *, blocks=None, vctrl=None, vc1=None,
         fixed_vctrl=None, reference=None, offset=None, max_step=50e-12, probes=PROBES,
         vvp="tupelo_model.vvp", raw="model.raw", vdd=None, pump_steps=None):
    """Text of one behavioural-loop deck; see simulate() for the arguments.

    pump_steps, a PumpSteps, places further short steps for the PFD and pump
    on transistors (blocks None).
    """
    reference = reference or Reference()
    vdd = header_vdd(header) if vdd is None else vdd
    netlists = [pathlib.Path(path).resolve() for path in netlists]
    reset = RESET_CYCLES * reference.period if reference.reset is None else reference.reset
    arguments = " ".join(f'"{item}"' for item in [vvp] + list(plusargs) + ["+cycles"])
    outputs = LOGIC_OUTPUTS + ERROR_BITS + NBAR_BITS
    events = " ".join(f"{name}_d" for name in outputs)
    top = ERROR_WIDTH - 1
    error_sum = " + ".join([f"-{2 ** top}*v(e{top})"] + [f"{2 ** k}*v(e{k})" for k in range(top - 1, -1, -1)])
    nbar_sum = " + ".join([f"-{2 ** 20}*v(n20)"] + [f"{2 ** k}*v(n{k})" for k in range(19, -1, -1)])

    lines = ["tupelo-tile behavioural loop, written by model/behavioural.py",
             f".include {pathlib.Path(header).resolve()}"]
    lines += [f".include {path}" for path in netlists]
    # With the behavioural PFD, gear: under trap the time step collapsed while
    # the bias started. With the transistor PFD and pump, trap: under gear it
    # collapsed where a DN pulse met the end of the offset pulse.
    method = "trap" if blocks is None else "gear"
    standin = blocks is not None and blocks.bias is not None
    lines += [".control", f"pre_osdi {VCO_OSDI}", ".endc", f".options method={method} klu", "",
              "* supplies, ramped from rest",
              f"vsupply vdd 0 pwl(0 0 {SUPPLY_RAMP:g} {{vdd}})",
              f"vbench vdd_bench 0 pwl(0 0 {SUPPLY_RAMP:g} {{vdd}})", "",
              "* reference through a source resistance and two inverters",
              ".subckt bench_inverter in out vdd",
              "nn out in 0 0 nmos_lvt l=20n nfin=4",
              "np out in vdd vdd pmos_lvt l=20n nfin=4",
              ".ends"]
    lines += reference_lines(reference)
    lines += [f"rref ref_src ref_a {reference.resistance:g}",
              "xref1 ref_a ref_b vdd_bench bench_inverter",
              "xref2 ref_b ref_in vdd_bench bench_inverter",
              "cref_b ref_b 0 0.5f",
              "cref_in ref_in 0 0.5f",
              f"vrst rst_a 0 pwl(0 0 {reset:.6e} 0 {reset + 20e-12:.6e} {{vdd}})", "",
              "* logic and divider bookkeeping through Icarus",
              f".model tupelo_adc adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1p fall_delay=1p",
              f".model tupelo_dac dac_bridge out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} "
              "input_load=1e-15 t_rise=20p t_fall=20p",
              ".model tupelo_error dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1e-15 "
              "t_rise=400p t_fall=400p",
              ".model tupelo_nbar dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1e-15 "
              "t_rise=10p t_fall=10p",
              f".model tupelo_logic d_cosim simulation=\"ivlng\" delay=5p sim_args=[{arguments}]",
              "aadc_in [ref_in div_out rst_a strobe] [ref_d div_d rst_d strobe_d] tupelo_adc",
              f"alogic [ref_d div_d rst_d strobe_d] [{events}] tupelo_logic",
              f"alevels [{' '.join(f'{name}_d' for name in LOGIC_OUTPUTS)}]",
              f"+ [{' '.join(LOGIC_OUTPUTS)}] tupelo_dac",
              f"aerror [{' '.join(f'{name}_d' for name in ERROR_BITS)}]",
              f"+ [{' '.join(ERROR_BITS)}] tupelo_error",
              f"anbar [{' '.join(f'{name}_d' for name in NBAR_BITS)}]",
              f"+ [{' '.join(NBAR_BITS)}] tupelo_nbar",
              f"berror error 0 v = ({error_sum}) / {2 ** ERROR_FRACTION}",
              f"bnbar nbar 0 v = {NBAR_RESET} + ({nbar_sum}) / 65536", "",
              "* ring and divider",
              vco_model_line(coefficients, offset, vdd, reference, PFD_WINDOW if blocks is None else 0.0,
                             bias_start=not standin, pump_steps=pump_steps if blocks is None else None),
              "nvco vctrl b0 b1 b2 b3 enable nbar error phase ckp ckn div_src strobe vco_model",
              "rdiv div_src div_out 200"]
    # With the behavioural PFD only bridges take div_out, and a capacitance
    # there cost about twenty steps a reference cycle.
    lines += ["cdiv div_out 0 1f", ""] if blocks is None else [""]
    lf = f"xlf {' '.join(map_nodes(subckt_ports(netlists, 'lf'), {'vss': '0'}))} lf"
    if standin:
        lines += ["* bias stand-in and filter"] + bias_lines(blocks.bias, vdd) + [lf, ""]
    else:
        lines += ["* bias and filter", f"xbias {' '.join(bias_nodes(subckt_ports(netlists, 'bias')))} bias",
                  lf, "cbias_ring_n vbn_ring 0 1f", "cbias_ring_p vbp_ring 0 1f", ""]
    if blocks is None:
        pfd_ports = subckt_ports(netlists, "pfd")
        cp_ports = subckt_ports(netlists, "cp")
        lines += ["* PFD and pump on transistors",
                  f"xpfd {' '.join(map_nodes(pfd_ports, {'vss': '0', 'ref': 'ref_in', 'div': 'div_out', 'en': 'pump_en'}))} pfd",
                  f"xcp {' '.join(map_nodes(cp_ports, {'vss': '0', 'en': 'pump_en', 'vbn': 'vbn_cp', 'vbp': 'vbp_cp'}))} cp"]
    else:
        lines += ["* behavioural PFD and pump"] + pump_lines(blocks, vdd)
        if reference.source is None:
            lines += mark_lines(reference, REF_EDGE_LEAD, reference.edge + OFFSET_END + blocks.tos)
        if not standin:
            lines += ["cbias_cp_n vbn_cp 0 1f", "cbias_cp_p vbp_cp 0 1f"]
    wires = ["vctrl", "vc1", "vmid", "vbn_cp", "vbp_cp", "vbn_ring", "vbp_ring", "ref_in"]
    if blocks is None:
        wires.append("div_out")
    if standin:
        wires = [node for node in wires if not node.startswith(("vbn", "vbp"))]
    if blocks is None:
        wires += ["up", "upb", "dn", "dnb"]
    lines += ["* wire loads between blocks"] + [f"cw_{node} {node} 0 {{cwire}}" for node in wires]
    lines.append("")
    if fixed_vctrl is not None:
        lines += ["* open loop", f"vfixed vctrl 0 {fixed_vctrl:.6g}"]
    elif vctrl is not None:
        lines.append(f".ic v(vctrl)={vctrl:.6f} v(vc1)={vctrl if vc1 is None else vc1:.6f}")
    saved = " ".join(probes)
    lines += [f".tran {min(max_step / 4, 5e-12):.3e} {stop:.6e} 0 {max_step:.3e} uic",
              ".control", f"save {saved}", "run", "rusage all",
              f"write {raw} {saved}", "echo TUPELO_MODEL_DONE", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def map_nodes(ports, renames):
    return [renames.get(port, port) for port in ports]


def bias_nodes(ports):
    return map_nodes(ports, {"vss": "0", "en": "enable"})


# run

@dataclasses.dataclass
class Run:
    waves: dict
    cycles: dict
    log: str
    steps: int
    cpu_s: float
    workdir: pathlib.Path


def read_cycles(path):
    """The per-cycle file of the divider bookkeeping as a dict of arrays.

    Columns: cycle, edge (s, the divided edge that starts the cycle as the
    logic saw it), length (VCO cycles), nbar, correction and error (both in
    divided periods).
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no cycle file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != len(CYCLE_COLUMNS):
            raise ModelError(f"{path}:{number}: {len(words)} columns, expected {len(CYCLE_COLUMNS)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise ModelError(f"{path}:{number}: garbled line") from error
    if not rows:
        raise ModelError(f"{path}: no cycles")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) != 1) or np.any(table[:, 2] != np.round(table[:, 2])):
        raise ModelError(f"{path}: cycles out of order or a fractional length")
    columns = {name: table[:, k] for k, name in enumerate(CYCLE_COLUMNS)}
    columns["edge"] = columns["edge"] * 1e-12
    columns["cycle"] = columns["cycle"].astype(int)
    columns["length"] = columns["length"].astype(int)
    return columns


def link(workdir, target, name):
    if not target.is_file():
        raise ModelError(f"{target} missing (run make rtl va)")
    path = workdir / name
    if path.is_symlink() or path.exists():
        path.unlink()
    path.symlink_to(target)
    return name


def simulate(workdir, header, netlists, coefficients, plusargs, stop, *, name="model",
             blocks=None, vctrl=None, vc1=None, fixed_vctrl=None, reference=None, offset=None,
             max_step=50e-12, probes=PROBES):
    """Write and run one behavioural-loop deck in workdir and return a Run.

    header and netlists are the corner header and the cell netlists (lf
    always, bias unless blocks carries its stand-in, pfd and cp when they run
    on transistors). coefficients is fit()'s {band: ln f at NODES}, and bands
    left out take the nearest fitted band. plusargs go to the logic
    (["+nint=19", ...]). blocks holds the measured PFD and pump parameters
    (blocks.measure()) for the behavioural PFD and pump, and in blocks.bias
    the bias cell's stand-in; None runs the bias, PFD and pump on
    transistors. vctrl and vc1 set the
    filter's start (.ic), None starts from rest; fixed_vctrl holds vctrl with a
    source instead (open loop). reference is a Reference, offset an optional
    (ratio, start time) that pulls the VCO frequency smoothly. max_step bounds
    the time step.

    Run.waves maps each probe (and "time") to its array, Run.cycles is the
    per-cycle file (read_cycles()), Run.steps and Run.cpu_s come from rusage.
    Raises ModelError when ngspice or the bookkeeping reports a fault or the
    run ends early.
    """
    workdir = pathlib.Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    link(workdir, VCO_OSDI, "vco_divider.osdi")
    vvp = link(workdir, MODEL_VVP, "tupelo_model.vvp")
    stem = name.lower()
    raw = f"{stem}.raw"
    cycles = f"{stem}_cycles.txt"
    for old in (workdir / raw, workdir / cycles, workdir / CYCLES_FILE):
        if old.exists():
            old.unlink()
    text = deck(header, netlists, coefficients, plusargs, stop, blocks=blocks, vctrl=vctrl,
                vc1=vc1, fixed_vctrl=fixed_vctrl, reference=reference, offset=offset,
                max_step=max_step, probes=probes, vvp=vvp, raw=raw)
    text = spice.run(workdir, stem, text, end="TUPELO_MODEL_DONE", error=ModelError)
    waves = measure.read_raw(workdir / raw)
    if waves["time"][-1] < stop * (1 - 1e-6):
        raise ModelError(f"{name}: transient stopped at {waves['time'][-1]:.4g} s")
    steps, cpu = spice.statistics(text, ModelError)
    (workdir / CYCLES_FILE).rename(workdir / cycles)
    return Run(waves, read_cycles(workdir / cycles), text, steps, cpu, workdir)


# measurements

def cycle_lengths(div_edges, cycles, tolerance=10e-12):
    """P in force for each interval between consecutive divided edges.

    Each waveform edge is matched to the bookkeeping's edge time within
    tolerance (the logic sees it through a bridge). An edge with no match, or
    two on one row, raises. Edges after the last row, whose cycles the run
    did not finish, are left out.
    """
    times = np.asarray(cycles["edge"], dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    div_edges = div_edges[div_edges <= times[-1] + tolerance]
    rows = []
    for edge in div_edges:
        nearest = int(np.argmin(np.abs(times - edge)))
        if abs(times[nearest] - edge) > tolerance:
            raise ModelError(f"divided edge at {edge:.6e} s has no bookkeeping row")
        rows.append(nearest)
    if np.any(np.diff(rows) != 1):
        raise ModelError("divided edges and bookkeeping rows out of step")
    return np.asarray(cycles["length"])[rows[:-1]]


def edge_counts(vco_edges, div_edges):
    """Number of VCO edges in each interval (div_k, div_k+1]."""
    vco_edges = np.asarray(vco_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if len(div_edges) < 2 or np.any(np.diff(div_edges) <= 0) or np.any(np.diff(vco_edges) <= 0):
        raise ModelError("edge lists too short or out of order")
    if vco_edges[0] > div_edges[0] or vco_edges[-1] < div_edges[-1]:
        raise ModelError("VCO edges do not cover the divided edges")
    positions = np.searchsorted(vco_edges, div_edges, side="right")
    return np.diff(positions)


def divider_count_errors(vco_edges, div_edges, cycles, tolerance=10e-12):
    """(periods whose VCO count differs from the P in force, periods checked)."""
    div_edges = np.asarray(div_edges, dtype=float)
    div_edges = div_edges[div_edges <= np.max(cycles["edge"]) + tolerance]
    counts = edge_counts(vco_edges, div_edges)
    lengths = cycle_lengths(div_edges, cycles, tolerance)
    return int(np.count_nonzero(counts != lengths)), len(counts)


def signed_widths(time, up, dn, reference_edges, level):
    """UP minus DN pulse width for each reference edge, from the PFD outputs.

    The pulses counted for an edge are those that rise within half a
    reference period of it. A cycle without exactly one UP and one DN pulse
    raises, since the tri-state PFD gives both in every cycle.
    """
    period = float(np.median(np.diff(reference_edges)))
    rises = {}
    for name, wave in (("up", up), ("dn", dn)):
        wave = np.asarray(wave, dtype=float)
        rising = measure.rising_edges(time, wave, level, hysteresis=0.1 * level)
        falling = measure.rising_edges(time, -wave, -level, hysteresis=0.1 * level)
        rises[name] = [(edge, falling[falling > edge][0]) for edge in rising if np.any(falling > edge)]
    widths = []
    for edge in reference_edges:
        pulses = {}
        for name, pairs in rises.items():
            near = [fall - rise for rise, fall in pairs if abs(rise - edge) < period / 2]
            if len(near) != 1:
                raise ModelError(f"{len(near)} {name.upper()} pulses at the reference edge {edge:.6e} s")
            pulses[name] = near[0]
        widths.append(pulses["up"] - pulses["dn"])
    return np.array(widths)


def expected_widths(lengths, nbar, tvco):
    """PFD pulse width after each divider cycle from the divide sequence.

    The width after cycle i is Tvco times the running sum of P - Nbar up to
    it (Model, Analyze, and Simulate Sigma-Delta Fractional-N Frequency
    Synthesizers, Part 1, Eq. 4), positive where the divider lags.
    """
    lengths = np.asarray(lengths, dtype=float)
    if len(lengths) == 0 or tvco <= 0 or nbar <= 0:
        raise ModelError("empty sequence or a non-positive period or ratio")
    return tvco * np.cumsum(lengths - nbar)


# CPU record

def baseline_cpu(commit, workdir, duration, bias):
    """(time steps, CPU seconds, stop) of model_cpu() as the model of commit runs it.

    The model and RTL of that commit are unpacked into workdir, its VCO module
    and logic are built there, and it takes this build's header, netlists and
    start-up file. bias, a Bias, is its bias stand-in.
    """
    workdir = pathlib.Path(workdir)
    tree = workdir / "baseline"
    if tree.exists():
        subprocess.run(["rm", "-rf", str(tree)], check=True)
    tree.mkdir(parents=True)
    archive = subprocess.run(["git", "-C", str(ROOT), "archive", commit, "model", "rtl"],
                             capture_output=True, check=True).stdout
    subprocess.run(["tar", "-x", "-C", str(tree)], input=archive, check=True)
    build = tree / "build"
    (build / "va").mkdir(parents=True)
    (build / "model").mkdir()
    subprocess.run(["openvaf", str(tree / "model" / "va" / "vco_divider.va"), "-o",
                    str(build / "va" / "vco_divider.osdi")], capture_output=True, check=True)
    sources = ["model/tupelo_model_cosim.sv", "model/divider_model.sv", "rtl/mash111.sv",
               "rtl/tupelo_regs.sv", "rtl/tupelo_logic.sv", "rtl/tupelo_cosim.sv"]
    subprocess.run(["/usr/local/bin/iverilog", "-g2012", "-o", str(build / "model" / "tupelo_model.vvp"),
                    "-s", "tupelo_model_cosim"] + [str(tree / source) for source in sources],
                   capture_output=True, check=True)
    for name in ("spice", "header", "netlist"):
        (build / name).symlink_to(BUILD / name)
    script = ("import json, sys\n"
              "sys.path.insert(0, 'model')\n"
              "import behavioural\n"
              "bias = behavioural.Bias(**json.loads(sys.argv[1]))\n"
              "print(*behavioural.model_cpu(sys.argv[2], float(sys.argv[3]), bias))\n")
    result = subprocess.run([sys.executable, "-c", script, json.dumps(dataclasses.asdict(bias)),
                             str(workdir / "baseline_run"), repr(duration)],
                            cwd=tree, capture_output=True, text=True, check=False)
    words = result.stdout.split()
    if result.returncode != 0 or len(words) != 3:
        raise ModelError(f"model loop of {commit} failed: {result.stderr[-400:]}")
    return int(words[0]), float(words[1]), float(words[2])


def model_cpu(workdir, duration, bias=None):
    """(time steps, CPU seconds, stop) of this model's closed loop at tt, N = 19.25, started at
    vctrl = 0.35 with the VCO 0.1% slow, with the sequence bench's step bound.

    bias, a Bias, runs the bias cell's stand-in; None runs the cell on transistors.
    """
    import sequence

    ratio = 19 + 16384 / 65536
    tref = 1 / FREF
    stop = 0.5e-9 + 26 * tref + duration
    parts = Blocks(59e-12, 0.67e-9, (0.2, 0.5), (40e-6, 40e-6), (40e-6, 40e-6), (160e-6, 160e-6),
                   (160e-6, 160e-6), bias=bias)
    plusargs = ["+nint=19", "+nfrac=16384", "+fractional=1", "+dither=1", "+offset=1", "+os=1",
                "+band=0", "+override=1", "+gear=0", "+enable=1"]
    tables = {0: tuple(math.log(ratio * FREF * 0.999 + 7.7e9 * (v - 0.35)) for v in NODES)}
    run = simulate(workdir, CPU_HEADER, CPU_NETLISTS, tables, plusargs,
                   stop, blocks=parts, vctrl=0.35, vc1=0.35, max_step=sequence.MAX_STEP)
    return run.steps, run.cpu_s, stop


def main():
    import argparse

    import blocks
    import sequence

    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("command", choices=["cpu"])
    parser.add_argument("--baseline", default="4574816")
    parser.add_argument("--duration", type=float, default=0.9e-6)
    parser.add_argument("--workdir", default=str(BUILD / "runs" / "model_cpu"))
    args = parser.parse_args()
    workdir = pathlib.Path(args.workdir).resolve()
    bias = blocks.measure_bias(CPU_HEADER, CPU_NETLISTS, workdir / "bias")
    steps, cpu, stop = model_cpu(workdir / "model", args.duration, bias)
    old_steps, old_cpu, old_stop = baseline_cpu(args.baseline, workdir, args.duration, bias)
    if abs(old_stop - stop) > 1e-15:
        raise ModelError(f"the runs stop at {old_stop:.6e} and {stop:.6e} s")
    cycles = stop * FREF
    print(f"# generated by python3 model/behavioural.py cpu --baseline {args.baseline} --duration {args.duration:g}")
    print("# Both models run model_cpu(): the closed loop at tt, N = 19.25, from vctrl = 0.35 with the")
    print("# VCO 0.1% slow, nominal PFD and pump and the bias stand-in measured at tt in this run, for")
    print(f"# {stop * 1e6:.4f} us ({cycles:.0f} reference cycles). The baseline is the model of that commit,")
    print("# run from its own tree with its own step settings, and the model is this tree's with the")
    print(f"# sequence bench's step bound of {sequence.MAX_STEP * 1e12:g} ps. Time steps include the rejected ones.")
    print("# CPU seconds follow the machine's load, time steps do not.")
    print(f"baseline_commit = {args.baseline}")
    print(f"baseline_time_steps = {old_steps}")
    print(f"baseline_steps_per_cycle = {old_steps / cycles:.1f}")
    print(f"baseline_cpu_s = {old_cpu:.1f}")
    print(f"baseline_cpu_s_per_us = {old_cpu / (stop * 1e6):.1f}")
    print(f"model_time_steps = {steps}")
    print(f"model_steps_per_cycle = {steps / cycles:.1f}")
    print(f"model_cpu_s = {cpu:.1f}")
    print(f"model_cpu_s_per_us = {cpu / (stop * 1e6):.1f}")
    print(f"step_ratio = {old_steps / steps:.2f}")
    print(f"cpu_ratio = {old_cpu / cpu:.2f}")


if __name__ == "__main__":
    main()
