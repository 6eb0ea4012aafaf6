#!/usr/bin/env python3
"""Closed-loop benches of tupelo-tile: the transistor lock run and its behavioural model."""
import argparse
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import corners  # noqa: E402
import measure  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
CELLS = ["bias", "pfd", "cp", "lf", "ring", "divider", "clkbuf"]
FREF = 250e6
NINT = 19
NFRAC = 16384
RATIO = NINT + NFRAC / 65536
TOS_CODE = 1
TOS_NOMINAL = 0.67e-9
PHASE_STEP = 0.5e-9
RESET_CYCLES = 2
REF_DELAY = 0.5e-9
# reference edge on which the sequencer starts the pump: two reset cycles, the
# register writes and 16 cycles of bias wait (checked after every run)
RUN_EDGE = 25
# CI's lock run; make loop runs 1 us (see the pending list for the reason)
CLOSED_LOOP = 0.5e-6
POWER_WINDOW = 100e-9
SUPPLY_RAMP = 1e-9
STEPS_PER_CYCLE = 50
CLOCK_LOAD = 20e-15


class BenchError(RuntimeError):
    pass


class Setup:
    """Where a bench finds its corner header and cell netlists, and where it works."""

    def __init__(self, corner, workdir, header, netlists, vdd):
        self.corner = corner
        self.workdir = pathlib.Path(workdir)
        self.header = pathlib.Path(header)
        self.netlists = [pathlib.Path(path) for path in netlists]
        self.vdd = vdd


def setup(args, cells=True):
    if os.environ.get("SIGNOFF_HEADER"):
        return Setup(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_DIR"],
                     os.environ["SIGNOFF_HEADER"], [os.environ["SIGNOFF_NETLIST"]],
                     float(os.environ["SIGNOFF_VDD"]))
    workdir = pathlib.Path(args.workdir or BUILD / "runs" / f"{args.bench}_{args.corner}")
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "header.spice"
    header.write_text(corners.header(args.corner, os.environ.get("PDK_ROOT", "/opt/pdk"), args.cwire))
    netlists = [BUILD / "netlist" / f"{cell}.spice" for cell in CELLS] if cells else []
    missing = [str(path) for path in netlists if not path.is_file()]
    if missing:
        raise BenchError("netlists missing (run make netlist): " + ", ".join(missing))
    return Setup(args.corner, workdir, header, netlists, corners.corners()[args.corner]["vdd"])


def run_ngspice(deck, workdir):
    """Run one batch ngspice job and return its log; a run that did not finish raises."""
    log = workdir / (deck.stem + ".log")
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        init = BUILD / "spice"
        if not (init / ".spiceinit").is_file():
            raise BenchError(f"{init}/.spiceinit missing (run make headers)")
        environment["SPICE_USERINIT_DIR"] = str(init)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=handle,
                                stderr=subprocess.STDOUT, env=environment, check=False)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exit {result.returncode}, see {log}")
    if re.search(r"^\s*(Error|ERROR)\b", text, re.M) or "simulation(s) aborted" in text:
        raise BenchError(f"ngspice reported an error, see {log}")
    return text


def run_statistics(log):
    """Time steps and CPU seconds that ngspice's rusage printed."""
    points = re.search(r"Transient timepoints\s*=\s*(\d+)", log)
    cpu = re.search(r"Transient analysis time\s*=\s*([0-9.eE+-]+)", log)
    if not points or not cpu:
        raise BenchError("rusage output missing from the log")
    return int(points.group(1)), float(cpu.group(1))


LOGIC_OUTPUTS = "p4 p3 p2 p1 p0 b3 b2 b1 b0 enable pump_en preset gear ofs os1 os0".split()


def logic_block(vvp_link, vdd, plusargs, model):
    """The RTL through d_cosim, with its bridges; every bridge has picosecond delays.

    In the model the divider runs in the same Icarus run, clocked by the ring.
    """
    arguments = " ".join(f'"{argument}"' for argument in [vvp_link] + plusargs)
    outputs = (["div_out"] if model else []) + LOGIC_OUTPUTS
    events = " ".join(f"{name}_d" for name in outputs)
    clock = "ck_div" if model else "div_out"
    return f"""
* logic through Icarus
.model tupelo_adc adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
.model tupelo_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1e-15
+ t_rise=20p t_fall=20p
.model tupelo_logic d_cosim simulation="ivlng" delay=5p sim_args=[{arguments}]
aadc_in [ref_in {clock} rst_a] [ref_d clock_d rst_d] tupelo_adc
alogic [ref_d clock_d rst_d] [{events}] tupelo_logic
adac_out [{events}]
+ [{" ".join(outputs)}] tupelo_dac
"""


def reference_source(delay, shift_edge, edge=20e-12):
    """250 MHz reference as two pulse trains in series. The first gives the
    edges before shift_edge; the second is parked far away until the run
    stops and moves it (see phase_step_control)."""
    tref = 1 / FREF
    width = tref / 2 - edge
    first = f"vref ref_src ref_mid pulse(0 {{vdd}} {delay:.6e} {edge:g} {edge:g} {width:.6e} {tref:.6e} {shift_edge})"
    second = f"vref_late ref_mid 0 pulse(0 {{vdd}} 1 {edge:g} {edge:g} {width:.6e} {tref:.6e})"
    return first + "\n" + second


def phase_step_control(delay, vdd, edge=20e-12):
    """Control lines that stop the run before the reference moves, place its
    later edges so that the first closed-loop reference edge leads a divider
    edge by tos plus the phase step, and resume. The divider edges ahead are
    extrapolated from the last one at the reference period, which is within
    the modulator's own wander of about two VCO periods."""
    tref = 1 / FREF
    shift_edge = RUN_EDGE - 2
    stop = delay + (shift_edge - 0.5) * tref
    wanted = delay + (RUN_EDGE + 1) * tref + TOS_NOMINAL + PHASE_STEP
    width = tref / 2 - edge
    return f"""stop when time > {stop:.6e}
run
meas tran divider_last when v(div_out)={vdd / 2} rise=LAST
let ahead = divider_last - {wanted:.6e}
let shift = ahead - {tref:.6e} * floor(ahead / {tref:.6e})
let late_start = {delay + shift_edge * tref:.6e} + shift
alter @vref_late[pulse] = [ 0 {vdd} $&late_start {edge:g} {edge:g} {width:.6e} {tref:.6e} ]
delete all
resume"""


def loop_deck(s, v0, stop, vvp_link, plusargs, probes, model=None):
    tref = 1 / FREF
    reset_release = RESET_CYCLES * tref
    step = 1 / (RATIO * FREF) / STEPS_PER_CYCLE
    saved = " ".join(probes)
    if model is None:
        loop = "\n".join(f".include {path}" for path in s.netlists)
        loop += f"\n.include {ROOT / 'analog' / 'pll.spice'}"
        instance = """xpll vdd 0 ref_in clk_out div_out vctrl vc1 p0 p1 p2 p3 p4 b0 b1 b2 b3
+ enable pump_en preset gear ofs os0 os1 0 0 tupelo_pll"""
    else:
        loop = f".control\npre_osdi {BUILD / 'va' / 'ring.osdi'}\n.endc\n"
        loop += f".include {ROOT / 'model' / 'pll_model.spice'}"
        values = " ".join(f"{key}={value:.6g}" for key, value in model.items())
        # the PFD's input gate, which the model lacks; a bare driver stalls the step
        instance = f"""xpll vdd 0 ref_in clk_out div_out vctrl vc1 ck_div enable pump_en preset gear ofs
+ tupelo_pll_model {values}
cref_in ref_in 0 1f"""
    return f"""tupelo-tile closed loop, {s.corner}, fractional N = {RATIO}
.include {s.header}
{loop}
.options method=trap klu

* supplies, ramped from rest; the IP alone on vsupply
vsupply vdd 0 pwl(0 0 {SUPPLY_RAMP:g} {{vdd}})
vbench vdd_bench 0 pwl(0 0 {SUPPLY_RAMP:g} {{vdd}})

* reference through a source resistance and two inverters, for real edges
.subckt bench_inverter in out vdd
nn out in 0 0 nmos_lvt l=20n nfin=4
np out in vdd vdd pmos_lvt l=20n nfin=4
.ends
{reference_source(REF_DELAY, RUN_EDGE - 2)}
rref ref_src ref_a 200
xref1 ref_a ref_b vdd_bench bench_inverter
xref2 ref_b ref_in vdd_bench bench_inverter
cref_b ref_b 0 0.5f
vrst rst_a 0 pwl(0 0 {reset_release:.6e} 0 {reset_release + 20e-12:.6e} {{vdd}})
{logic_block(vvp_link, s.vdd, plusargs, model is not None)}
{instance}
cload clk_out 0 {CLOCK_LOAD}

* The divider's dynamic nodes have no operating point, so the run starts from
* rest (uic) with the supplies ramping, like a power-up, and the filter preset.
.ic v(vctrl)={v0:.5f} v(vc1)={v0:.5f}
.tran {step / 4:.3e} {stop:.6e} 0 {step:.3e} uic
.control
save {saved}
{phase_step_control(REF_DELAY, s.vdd)}
rusage all
write loop.raw {saved}
.endc
.end
"""


def pair_offsets(reference_edges, divider_edges):
    """Divider edge minus the nearest earlier-or-equal reference edge, for each divider edge."""
    offsets = []
    for edge in divider_edges:
        earlier = reference_edges[reference_edges <= edge + 1e-9]
        if len(earlier):
            offsets.append(edge - earlier[-1])
    return np.array(offsets)


def plusargs_for(band):
    values = {"nint": NINT, "nfrac": NFRAC, "fractional": 1, "dither": 1, "offset": 1,
              "os": TOS_CODE, "band": band, "override": 1, "gear": 0, "enable": 1}
    return [f"+{key}={value}" for key, value in values.items()]


def link(workdir, target, name):
    """Link a compiled file into the run folder under a lower-case name for d_cosim."""
    if not target.is_file():
        raise BenchError(f"{target} missing (run make rtl)")
    path = workdir / name
    if path.is_symlink() or path.exists():
        path.unlink()
    path.symlink_to(target)
    return name


def simulate_loop(s, name, v0, stop, plusargs, probes, model=None):
    deck = s.workdir / f"{name}.sp"
    if model is None:
        logic = link(s.workdir, BUILD / "rtl" / "tupelo_cosim.vvp", "tupelo.vvp")
    else:
        logic = link(s.workdir, BUILD / "model" / "tupelo_model.vvp", "tupelo_model.vvp")
    deck.write_text(loop_deck(s, v0, stop, logic, plusargs, probes, model))
    log = run_ngspice(deck, s.workdir)
    raw = s.workdir / "loop.raw"
    columns = measure.read_raw(raw)
    raw.rename(s.workdir / f"{name}.raw")
    if columns["time"][-1] < stop * (1 - 1e-6):
        raise BenchError(f"{name}: transient stopped at {columns['time'][-1]:.4g} s")
    return columns, log


def bench_loop(args):
    import ring

    s = setup(args)
    point = ring.find_operating_point(RATIO * FREF, s.header, s.netlists, s.workdir / "ring")
    print(f"kvco_ghz_per_v = {point['kvco_hz_per_v'] / 1e9:.3f}")
    closed_loop(s, point["band"], point["vctrl"], None, args.plot, args.closed_loop)


def bench_model_loop(args):
    """The behavioural loop with the plan's nominal block values, preset 0.1% slow."""
    s = setup(args, cells=False)
    model = {"f0": RATIO * FREF * 0.999, "f1": 7.7e9, "f2": 0.0, "tos": TOS_NOMINAL, "treset": 59e-12}
    closed_loop(s, 0, 0.35, model, args.plot, args.closed_loop)


def closed_loop(s, band, v0, model, plot, duration):
    tref = 1 / FREF
    level = s.vdd / 2
    run_start = REF_DELAY + RUN_EDGE * tref
    stop = run_start + tref + duration
    probes = ["v(clk_out)", "v(vctrl)", "v(div_out)", "v(ref_in)", "v(pump_en)", "i(vsupply)"]
    columns, log = simulate_loop(s, "loop", v0, stop, plusargs_for(band), probes, model)
    time = columns["time"]
    steps, cpu = run_statistics(log)

    # the sequencer must start the pump on the reference edge the bench planned for
    reference_edges = measure.rising_edges(time, columns["v(ref_in)"], level)
    pump_on = measure.rising_edges(time, columns["v(pump_en)"], level)
    if len(pump_on) != 1:
        raise BenchError(f"pump enable rose {len(pump_on)} times")
    run_edge = int(np.count_nonzero(reference_edges < pump_on[0])) - 1
    if run_edge != RUN_EDGE:
        raise BenchError(f"pump started after reference edge {run_edge}, the bench planned {RUN_EDGE}")

    error = measure.lock_error_ppm(time, columns["v(clk_out)"], level, FREF, RATIO)
    power = measure.average_power(time, columns["i(vsupply)"], s.vdd, POWER_WINDOW)
    divider_edges = measure.rising_edges(time, columns["v(div_out)"], level)
    closed = divider_edges[divider_edges > reference_edges[RUN_EDGE + 1]]
    offsets = pair_offsets(reference_edges, closed)
    settled = float(np.mean(offsets[-64:]))
    step = float(offsets[0] - settled)

    print(f"band = {band}")
    print(f"vctrl_preset_v = {v0:.4f}")
    print(f"vctrl_final_v = {float(np.mean(columns['v(vctrl)'][time > stop - 64 * tref])):.4f}")
    print(f"phase_step_ns = {step * 1e9:.3f}")
    print(f"settled_offset_ns = {settled * 1e9:.3f}")
    print(f"lock_error_ppm = {error:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"time_steps = {steps}")
    print(f"cpu_s = {cpu:.0f}")
    if plot:
        plot_lock(time, columns, pump_on[0], plot, s.corner, "model" if model else "transistors")


def plot_lock(time, columns, start, path, corner, kind):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    tref = 1 / FREF
    edges = measure.rising_edges(time, columns["v(clk_out)"], float(columns["v(clk_out)"].max()) / 2)
    centres, errors = [], []
    window = 16 * tref
    t = start
    while t + window <= time[-1]:
        inside = edges[(edges >= t) & (edges <= t + window)]
        if len(inside) > 2:
            frequency = (len(inside) - 1) / (inside[-1] - inside[0])
            centres.append((t + window / 2) * 1e9)
            errors.append((frequency / (RATIO * FREF) - 1) * 1e6)
        t += window / 2
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    top.plot(time * 1e9, columns["v(vctrl)"], linewidth=0.8)
    top.set_ylabel("vctrl (V)")
    top.set_title(f"Lock transient, {kind}, {corner}, N = {RATIO}")
    bottom.plot(centres, errors, linewidth=0.8)
    bottom.axhline(100, color="grey", linewidth=0.5)
    bottom.axhline(-100, color="grey", linewidth=0.5)
    bottom.set_ylim(-3000, 3000)
    bottom.set_ylabel("frequency error (ppm, 16 cycles)")
    bottom.set_xlabel("time (ns)")
    figure.tight_layout()
    pathlib.Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)


BENCHES = {"loop": bench_loop, "model-loop": bench_model_loop}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cwire", type=float)
    parser.add_argument("--workdir")
    parser.add_argument("--plot")
    parser.add_argument("--closed-loop", type=float, default=CLOSED_LOOP,
                        help="seconds of closed loop after the pump starts")
    args = parser.parse_args()
    try:
        BENCHES[args.bench](args)
    except (BenchError, measure.MeasureError, RuntimeError) as error:
        sys.exit(f"{args.bench}: {error}")


if __name__ == "__main__":
    main()
