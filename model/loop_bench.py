"""Loop bench: the transistor run with its twin, the settling run and the model's replay."""
import concurrent.futures
import pathlib
import shutil
import subprocess

import numpy as np

import divider_bench
import measure
import run
import spice

FREF = run.FREF
TREF = 1 / FREF
RATIO = run.RATIO

# reference schedule
# Until the pump starts, the sequencer only counts reference edges. We give it
# 0.5 ns edges up to the ring's enable and 2.5 ns edges while the bias settles
# and the N words cross into the divider's domain, which saves about 40 ns of
# transistor run. The 250 MHz train starts two edges before the pump and is
# placed from a pre-run.
RESET_EDGES = 2
ENABLE_EDGE = 9
RUN_EDGE = 25
START_PERIOD = 0.5e-9
WAIT_PERIOD = 2.5e-9
MIN_WAIT_PERIOD = 1.5e-9
REF_DELAY = 0.5e-9
REF_EDGE = 20e-12
SLOW_EDGES_BEFORE_RUN = 2

# transistor run
CYCLES = 16
STEP_CYCLE = 4
PHASE_STEP = 0.1e-9
QUIET_BEFORE_EDGE = 1.5e-9
WIDTH_CYCLES = 4
POWER_CYCLES = 8
SETTLE_PERIODS = 2
LONGEST_PERIOD = 24 / (RATIO * FREF)

# The ff twin on the schematic aborted (time step too small) between pulses
# at a 4.16 ps bound, 50 steps a VCO period, and ran on at 3.5 ps. At 60 the
# ff step run still aborted at 77 and 93 ns: a Newton step there ends in NaN
# inside the FinFET models and every retry starts from it. At 90 it runs.
STEPS_PER_CYCLE = 60
STEPS_PER_CYCLE_AT = {"ff": 90}

# The sign check stops where the differenced lag falls below this. Under it
# the differenced charge, 40 fC/ns of lag, is within the spread between two
# time grids and the pump's own change with the vctrl difference (0.1 fC).
LAG_FLOOR = 2.5e-12

PROBES = ["v(ref_in)", "v(div_out)", "v(vctrl)", "v(vc1)", "v(pump_en)", "i(vsupply)",
          "v(xpll.ckn)", "v(xpll.up)", "v(xpll.dn)", "v(xpll.xcp.osp)",
          "v(p0)", "v(p1)", "v(p2)", "v(p3)", "v(p4)"]
FILTER_CAPACITORS = {"c1": "c.xpll.xlf.c1", "c2": "c.xpll.xlf.c2"}


class Schedule:
    """Rising edges of the bench reference, with the 250 MHz train moved by shift."""

    def __init__(self, shift=0.0, step=0.0, slow=True, start_period=START_PERIOD,
                 wait_period=WAIT_PERIOD):
        self.shift = shift
        self.step = step
        self.slow = slow
        self.start_period = start_period
        self.wait_period = wait_period
        self.slow_first = RUN_EDGE + 1 - SLOW_EDGES_BEFORE_RUN

    def start_edges(self):
        edges = [REF_DELAY + k * self.start_period for k in range(ENABLE_EDGE + 1)]
        while len(edges) < self.slow_first:
            edges.append(edges[-1] + self.wait_period)
        return edges

    def placed(self, shift, step=0.0):
        """The same start with the 250 MHz train moved by shift and the step applied."""
        return Schedule(shift, step, True, self.start_period, self.wait_period)

    def edges(self, stop):
        edges = self.start_edges()
        if not self.slow:
            return np.array(edges)
        index = self.slow_first
        while True:
            t = self.cycle_time(index - RUN_EDGE - 1)
            if index >= RUN_EDGE + 1 + STEP_CYCLE:
                t -= self.step
            if t > stop:
                return np.array(edges)
            edges.append(t)
            index += 1

    def cycle_time(self, cycle):
        """Time of a cycle's reference edge at the source, without the step.

        Cycle 0 opens with the first reference edge that the enabled PFD compares.
        """
        first_slow = self.start_edges()[-1] + self.wait_period + self.shift
        return first_slow + (RUN_EDGE + 1 + cycle - self.slow_first) * TREF

    def samples(self):
        """Quiet times that bound the cycles, where the pump has finished and the next edge is ahead."""
        return np.array([self.cycle_time(k) - QUIET_BEFORE_EDGE for k in range(CYCLES + 1)])

    def stop(self):
        return self.samples()[-1] + 0.2e-9

    def reset_release(self):
        return REF_DELAY + (RESET_EDGES - 0.5) * self.start_period

    def pwl(self, stop):
        """PWL text; each pulse stays high for half the time to the next edge, at most half a period."""
        edges = self.edges(stop)
        points = ["0 0"]
        for index, t in enumerate(edges):
            following = edges[index + 1] - t if index + 1 < len(edges) else TREF
            high = min(following, TREF) / 2
            points += [f"{t:.6e} 0", f"{t + REF_EDGE:.6e} {{vdd}}",
                       f"{t + high:.6e} {{vdd}}", f"{t + high + REF_EDGE:.6e} 0"]
        return "pwl(" + " ".join(points) + ")"


def steps_per_cycle(corner):
    return STEPS_PER_CYCLE_AT.get(corner, STEPS_PER_CYCLE)


def transistor_deck(s, band, vctrl, schedule, stop):
    step = 1 / (RATIO * FREF) / steps_per_cycle(s.corner)
    netlists = "\n".join(f".include {path}" for path in s.netlists)
    saved = " ".join(PROBES)
    capacitors = "\n".join(f"let {name} = @{device}[capacitance]\necho FILTER_{name.upper()} $&{name}"
                           for name, device in FILTER_CAPACITORS.items())
    return f"""tupelo-tile transistor loop, {s.corner}, N = {RATIO}, band {band}, written by model/loop_bench.py
.include {s.header}
{netlists}
.include {run.ROOT / 'analog' / 'pll.spice'}
.options method=trap klu

* supplies, ramped from rest; the IP alone on vsupply
vsupply vdd 0 pwl(0 0 {run.SUPPLY_RAMP:g} {{vdd}})
vbench vdd_bench 0 pwl(0 0 {run.SUPPLY_RAMP:g} {{vdd}})

* reference through a source resistance and two inverters
.subckt bench_inverter in out vdd
nn out in 0 0 nmos_lvt l=20n nfin=4
np out in vdd vdd pmos_lvt l=20n nfin=4
.ends
vref ref_src 0 {schedule.pwl(stop)}
rref ref_src ref_a 200
xref1 ref_a ref_b vdd_bench bench_inverter
xref2 ref_b ref_in vdd_bench bench_inverter
cref_b ref_b 0 0.5f
vrst rst_a 0 pwl(0 0 {schedule.reset_release():.6e} 0 {schedule.reset_release() + REF_EDGE:.6e} {{vdd}})
{run.logic_block("tupelo.vvp", s.vdd, run.plusargs_for(band))}
xpll vdd 0 ref_in clk_out div_out vctrl vc1 p0 p1 p2 p3 p4 b0 b1 b2 b3
+ enable pump_en preset gear ofs os0 os1 psel_lo psel_hi tupelo_pll
cload clk_out 0 {run.CLOCK_LOAD}

* The divider's dynamic nodes have no operating point, so the run starts from
* rest with the supplies ramping and the filter preset.
.ic v(vctrl)={vctrl:.5f} v(vc1)={vctrl:.5f}
.tran {step / 4:.3e} {stop:.6e} 0 {step:.3e} uic
.control
save {saved}
run
echo LOOP_RUN_END
{capacitors}
rusage all
write loop.raw {saved}
.endc
.end
"""


# ngspice jobs, one folder each

TRANSISTOR_END = "LOOP_RUN_END"


def snapshot(s):
    """Copies of the header, netlists and compiled logic that every run of one bench reads.

    The build tree can change while a long bench runs, and a pre-run must see
    exactly the circuit of the runs it places.
    """
    workdir = s.workdir.resolve()
    folder = workdir / "inputs"
    folder.mkdir(parents=True, exist_ok=True)
    netlists = []
    for index, path in enumerate(s.netlists):
        copy = folder / f"{index}_{path.name}"
        shutil.copyfile(path, copy)
        netlists.append(copy)
    header = folder / "header.spice"
    shutil.copyfile(s.header, header)
    logic = run.BUILD / "rtl" / "tupelo_cosim.vvp"
    if not logic.is_file():
        raise run.BenchError(f"{logic} missing (run make rtl)")
    shutil.copyfile(logic, folder / "tupelo_cosim.vvp")
    return run.Setup(s.corner, workdir, header, netlists, s.vdd)


def transistor_links(s):
    return [(s.workdir / "inputs" / "tupelo_cosim.vvp", "tupelo.vvp")]


def start(s, name, text, links=None):
    folder = s.workdir / name
    folder.mkdir(parents=True, exist_ok=True)
    for target, link_name in links or transistor_links(s):
        run.link(folder, target, link_name)
    for stale in (folder / "loop.raw", folder / "loop.log"):
        stale.unlink(missing_ok=True)
    (folder / "loop.sp").write_text(text)
    log = open(folder / "loop.log", "w")
    try:
        variables = spice.environment()
    except spice.SpiceError as error:
        log.close()
        raise run.BenchError(str(error)) from error
    process = subprocess.Popen(["ngspice", "-b", "loop.sp"], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT, env=variables)
    saved = next(line for line in text.splitlines() if line.startswith("save "))
    return {"name": name, "folder": folder, "process": process, "log": log,
            "probes": saved.split()[1:]}


def finish(job, stop, end=TRANSISTOR_END):
    """Wait for one job; return its waveforms, log, time steps and CPU seconds."""
    status = job["process"].wait()
    job["log"].close()
    path = job["folder"] / "loop.log"
    log = path.read_text(errors="replace")
    name = job["name"]
    if status != 0:
        raise run.BenchError(f"{name}: ngspice exit {status}, see {path}")
    spice.check(log, path, end, run.BenchError)
    columns = measure.read_raw(job["folder"] / "loop.raw")
    missing = [probe for probe in job["probes"] if probe not in columns]
    if missing:
        raise run.BenchError(f"{name}: {', '.join(missing)} missing from the waveforms")
    if columns["time"][-1] < stop * (1 - 1e-6):
        raise run.BenchError(f"{name}: transient stopped at {columns['time'][-1]:.4g} s")
    steps, cpu = spice.statistics(log, run.BenchError)
    return {"name": name, "columns": columns, "log": log, "steps": steps, "cpu": cpu,
            "folder": job["folder"]}


def run_jobs(s, decks, links=None, end=TRANSISTOR_END):
    """Run (name, deck, stop) jobs side by side and return their results by name."""
    jobs = [(start(s, name, text, links), stop) for name, text, stop in decks]
    try:
        return {job["name"]: finish(job, stop, end) for job, stop in jobs}
    finally:
        for job, _ in jobs:
            if job["process"].poll() is None:
                job["process"].kill()
                job["process"].wait()
                job["log"].close()


def logged_value(log, key):
    for line in log.splitlines():
        parts = line.split()
        if len(parts) == 2 and parts[0] == key:
            return float(parts[1])
    raise run.BenchError(f"{key} missing from the log")


# placement

def reference_delay(columns, schedule, level):
    """Delay from the source's edges to ref_in, taken on the start edges after the enable."""
    time = columns["time"]
    edges = measure.rising_edges(time, columns["v(ref_in)"], level)
    planned = np.array(schedule.start_edges()[ENABLE_EDGE + 1:])
    found = measure.nearest_edges(edges, planned, schedule.wait_period / 2)
    return float(np.mean(found - planned))


def prerun_stop(target, schedule):
    return schedule.cycle_time(0) + target + LONGEST_PERIOD + 0.5e-9


def placement(columns, target, level, schedule):
    """Shift of the 250 MHz train that puts a divider edge target after cycle 0's reference edge.

    schedule is the pre-run's, with no shift. Returns the shift and the delay
    from the source to ref_in.
    """
    delay = reference_delay(columns, schedule, level)
    earliest = schedule.cycle_time(0) + delay + target
    divider = measure.rising_edges(columns["time"], columns["v(div_out)"], level)
    after = divider[divider >= earliest]
    if not len(after):
        raise run.BenchError("the pre-run ended before the divider edge of cycle 0")
    return float(after[0] - earliest), delay


# transistor run figures

def divider_check(columns, level):
    """Count errors and periods checked, from every divider period after the first two."""
    time = columns["time"]
    clock_edges = measure.rising_edges(time, columns["v(xpll.ckn)"], level)
    out_edges = measure.rising_edges(time, columns["v(div_out)"], level)
    pins = [columns[f"v(p{bit})"] for bit in range(5)]
    p_in_force = divider_bench.p_from_pins(time, pins, level, out_edges)
    try:
        errors, checked = divider_bench.check_periods(clock_edges, out_edges, p_in_force,
                                                      skip=SETTLE_PERIODS)
    except divider_bench.BenchError as error:
        raise run.BenchError(f"divider check: {error}") from error
    return errors, checked, out_edges, p_in_force


def pump_start_edge(columns, level):
    time = columns["time"]
    rises = measure.rising_edges(time, columns["v(pump_en)"], level)
    if len(rises) != 1:
        raise run.BenchError(f"pump enable rose {len(rises)} times")
    reference = measure.rising_edges(time, columns["v(ref_in)"], level)
    return int(np.count_nonzero(reference < rises[0])) - 1, float(rises[0])


def cycle_figures(result, schedule, level, capacitors):
    """Per-cycle offset, charge, vctrl and pulse widths of one run."""
    columns = result["columns"]
    time = columns["time"]
    edge, pump_on = pump_start_edge(columns, level)
    if edge != RUN_EDGE:
        raise run.BenchError(f"{result['name']}: pump started on reference edge {edge}, "
                             f"the schedule planned {RUN_EDGE}")
    samples = schedule.samples()
    starts = np.array([schedule.cycle_time(k) for k in range(CYCLES)])
    reference = measure.rising_edges(time, columns["v(ref_in)"], level)
    divider = measure.rising_edges(time, columns["v(div_out)"], level)
    offsets = measure.edge_offsets(reference, divider, starts, TREF)

    # the charge samples must fall between pulses
    for probe in ("v(xpll.up)", "v(xpll.dn)", "v(xpll.xcp.osp)"):
        busy = np.interp(samples, time, columns[probe]) > level
        if busy.any():
            raise run.BenchError(f"{result['name']}: {probe} high at a charge sample, "
                                 f"{samples[busy][0]:.4e} s")
    charge = measure.filter_charge(time, columns["v(vctrl)"], columns["v(vc1)"],
                                   capacitors["c1"], capacitors["c2"], samples)
    windows = list(zip(samples[:-1], samples[1:]))
    return {
        "pump_on": pump_on,
        "offsets": offsets,
        "charges": np.diff(charge),
        "vctrl": np.interp(samples[1:], time, columns["v(vctrl)"]),
        "up": measure.widths_in_windows(measure.high_intervals(time, columns["v(xpll.up)"], level),
                                        windows),
        "dn": measure.widths_in_windows(measure.high_intervals(time, columns["v(xpll.dn)"], level),
                                        windows),
        "offset_pulse": measure.widths_in_windows(
            measure.high_intervals(time, columns["v(xpll.xcp.osp)"], level), windows),
    }


def ring_before_pump(columns, pump_on, level, window=16e-9):
    """Ring frequency error at the preset over the window before the pump starts, in ppm."""
    edges = measure.rising_edges(columns["time"], columns["v(xpll.ckn)"], level)
    frequency = measure.mean_frequency(edges, pump_on - window, pump_on)
    return (frequency / (RATIO * FREF) - 1) * 1e6


def modulated_periods(out_edges, p_in_force, before):
    """Divider periods with P other than NINT that start before a time."""
    return sum(1 for edge, p in zip(out_edges, p_in_force)
               if edge < before and p is not None and p != run.NINT)


def prerun(s, band, vctrl, target):
    """The deck without its 250 MHz train, run past the divider edge of cycle 0."""
    schedule = Schedule(slow=False)
    stop = prerun_stop(target, schedule)
    deck = transistor_deck(s, band, vctrl, schedule, stop)
    return run_jobs(s, [("prerun", deck, stop)])["prerun"]


def judged_cycles(step_offsets, twin_offsets):
    """Cycles for the sign check: from the step's on, while the differenced lag is at least LAG_FLOOR.

    The step's own cycle is always judged, so a step that does not show still fails.
    """
    lag = np.asarray(step_offsets[STEP_CYCLE:]) - np.asarray(twin_offsets[STEP_CYCLE:])
    below = np.nonzero(lag < LAG_FLOOR)[0]
    return slice(STEP_CYCLE, STEP_CYCLE + (max(below[0], 1) if len(below) else len(lag)))


def transistor_pair(s, band, vctrl, target, pre):
    """The step run and its twin side by side, placed from the pre-run.

    Returns the figures as {name: value} and the per-cycle data of both runs.
    """
    level = s.vdd / 2
    shift, delay = placement(pre["columns"], target, level, Schedule(slow=False))
    twin_schedule = Schedule(shift)
    step_schedule = Schedule(shift, PHASE_STEP)
    stop = twin_schedule.stop()
    results = run_jobs(s, [("twin", transistor_deck(s, band, vctrl, twin_schedule, stop), stop),
                           ("step", transistor_deck(s, band, vctrl, step_schedule, stop), stop)])
    twin, step = results["twin"], results["step"]
    capacitors = {name: logged_value(twin["log"], f"FILTER_{name.upper()}")
                  for name in FILTER_CAPACITORS}

    errors, checked, out_edges, p_in_force = divider_check(twin["columns"], level)
    step_errors, step_checked, _, _ = divider_check(step["columns"], level)
    errors += step_errors
    checked += step_checked
    cycles = {name: cycle_figures(result, twin_schedule, level, capacitors)
              for name, result in results.items()}
    t, k = cycles["twin"], cycles["step"]
    samples = twin_schedule.samples()
    power = measure.average_power_between(twin["columns"]["time"], twin["columns"]["i(vsupply)"],
                                          s.vdd, samples[-1 - POWER_CYCLES], samples[-1])

    # the pre-run must have seen the twin's divider edges
    pre_edges = measure.rising_edges(pre["columns"]["time"], pre["columns"]["v(div_out)"], level)
    twin_edges = measure.rising_edges(twin["columns"]["time"], twin["columns"]["v(div_out)"], level)
    before = twin_edges[twin_edges < t["pump_on"]]
    mismatch = np.max(np.abs(measure.nearest_edges(pre_edges, before, TREF / 4) - before))

    modulated = modulated_periods(out_edges, p_in_force, t["pump_on"])
    if modulated == 0:
        raise run.BenchError("the modulator had not started when the pump was enabled")

    judge = judged_cycles(k["offsets"], t["offsets"])
    wrong, judged = measure.wrong_sign_cycles(k["offsets"][judge], t["offsets"][judge],
                                              k["charges"][judge], t["charges"][judge],
                                              k["vctrl"][judge], t["vctrl"][judge], 1)
    figures = {
        "count_errors": errors,
        "count_periods": checked,
        "wrong_sign_cycles": wrong,
        "correction_cycles": judged,
        "phase_step_ns": (k["offsets"][STEP_CYCLE] - t["offsets"][STEP_CYCLE]) * 1e9,
        "step_charge_fc": (k["charges"][STEP_CYCLE] - t["charges"][STEP_CYCLE]) * 1e15,
        "pre_step_charge_fc": np.max(np.abs(k["charges"][:STEP_CYCLE] - t["charges"][:STEP_CYCLE])) * 1e15,
        "power_mw": power * 1e3,
    }
    for cycle in range(WIDTH_CYCLES):
        figures[f"up_width_ps_{cycle}"] = t["up"][cycle] * 1e12
        figures[f"dn_width_ps_{cycle}"] = t["dn"][cycle] * 1e12
    figures.update({
        "dn_branch_cycles": int(sum(np.count_nonzero(c["dn"] > c["up"]) for c in cycles.values())),
        "offset_pulse_ps": np.mean(t["offset_pulse"][STEP_CYCLE:]) * 1e12,
        "placement_target_ns": target * 1e9,
        "placement_error_ps": (t["offsets"][0] - target) * 1e12,
        "prerun_mismatch_ps": mismatch * 1e12,
        "reference_delay_ps": delay * 1e12,
        "modulated_periods_before_pump": modulated,
        "preset_frequency_error_ppm": ring_before_pump(twin["columns"], t["pump_on"], level),
        "filter_c1_pf": capacitors["c1"] * 1e12,
        "filter_c2_pf": capacitors["c2"] * 1e12,
    })
    for result in (pre, twin, step):
        figures[f"{result['name']}_cpu_s"] = result["cpu"]
        figures[f"{result['name']}_time_steps"] = result["steps"]
    return figures, {"starts": np.array([twin_schedule.cycle_time(c) for c in range(CYCLES)]),
                     "delay": delay, "twin": t, "step": k, "p_in_force": p_in_force,
                     "out_edges": out_edges}


# the whole loop on transistors

FULL_STEP = 0.5e-9
FULL_RUN = 1.5e-6
FULL_PROBES = PROBES + ["v(clk_out)"]
SETTLED_WITHIN = 20e-12
SETTLED_WINDOW = 32


def full_deck(s, band, vctrl, schedule, stop):
    text = transistor_deck(s, band, vctrl, schedule, stop)
    return text.replace(" ".join(PROBES), " ".join(FULL_PROBES))


def settling_cycle(offsets, within=SETTLED_WITHIN, window=SETTLED_WINDOW):
    """First cycle from which the running mean of the offset stays within a band of its final value.

    The mean runs over a window of cycles, which averages out the modulator's
    wander of the divider edges, and the final value is the last window's mean.
    """
    offsets = np.asarray(offsets, dtype=float)
    if len(offsets) < 2 * window:
        raise run.BenchError(f"{len(offsets)} cycles, too few to judge settling")
    means = np.convolve(offsets, np.ones(window) / window, mode="valid")
    outside = np.nonzero(np.abs(means - means[-1]) > within)[0]
    if not len(outside):
        return 0
    if outside[-1] >= len(means) - window:
        raise run.BenchError("the phase offset had not settled by the end of the run")
    return int(outside[-1]) + 1


def full_loop(s, band, vctrl, target, plot=None):
    """Pre-run, then the whole loop from the preset with the reference a phase step from the settled phase."""
    level = s.vdd / 2
    pre = prerun(s, band, vctrl, target + FULL_STEP)
    shift, delay = placement(pre["columns"], target + FULL_STEP, level, Schedule(slow=False))
    schedule = Schedule(shift)
    # rounded as the deck writes it, so the figures' windows end inside the run
    stop = float(f"{schedule.cycle_time(0) + FULL_RUN:.6e}")
    result = run_jobs(s, [("full", full_deck(s, band, vctrl, schedule, stop), stop)])["full"]
    full_figures(s, band, vctrl, schedule, stop, delay, [pre, result], plot)


def full_figures(s, band, vctrl, schedule, stop, delay, results, plot=None, window=64):
    """Figures of the whole-loop run; the lock error, power and final values take the last window cycles."""
    level = s.vdd / 2
    columns = results[-1]["columns"]
    time = columns["time"]

    edge, _ = pump_start_edge(columns, level)
    if edge != RUN_EDGE:
        raise run.BenchError(f"pump started on reference edge {edge}, the schedule planned {RUN_EDGE}")
    cycles = int((stop - schedule.cycle_time(0)) / TREF) - 1
    starts = np.array([schedule.cycle_time(k) for k in range(cycles)])
    reference = measure.rising_edges(time, columns["v(ref_in)"], level)
    divider = measure.rising_edges(time, columns["v(div_out)"], level)
    offsets = measure.edge_offsets(reference, divider, starts, TREF)
    final = float(np.mean(offsets[-window:]))
    errors, checked, _, _ = divider_check(columns, level)
    clock = measure.rising_edges(time, columns["v(clk_out)"], level)
    windows = [(t - QUIET_BEFORE_EDGE, t - QUIET_BEFORE_EDGE + TREF) for t in starts]
    up = measure.widths_in_windows(measure.high_intervals(time, columns["v(xpll.up)"], level), windows)
    dn = measure.widths_in_windows(measure.high_intervals(time, columns["v(xpll.dn)"], level), windows)
    figures = {
        "band": band,
        "vctrl_preset_v": vctrl,
        "vctrl_final_v": float(np.mean(columns["v(vctrl)"][time > stop - window * TREF])),
        "phase_step_ns": (offsets[0] - final) * 1e9,
        "settled_offset_ns": final * 1e9,
        "lock_error_ppm": measure.phase_frequency_ppm(clock, np.arange(len(clock)),
                                                      stop - window * TREF, clock[-1], RATIO * FREF),
        "count_errors": errors,
        "count_periods": checked,
        "dn_branch_cycles": int(np.count_nonzero(dn > up)),
        "power_mw": measure.average_power_between(time, columns["i(vsupply)"], s.vdd,
                                                  stop - window * TREF, stop) * 1e3,
        "closed_loop_us": FULL_RUN * 1e6,
        "reference_delay_ps": delay * 1e12,
    }
    for item in results:
        figures[f"{item['name']}_cpu_s"] = item["cpu"]
        figures[f"{item['name']}_time_steps"] = item["steps"]

    # an unsettled run still records its figures and plot before it fails
    unsettled = None
    try:
        figures["settling_ns"] = settling_cycle(offsets) * TREF * 1e9
    except run.BenchError as error:
        unsettled = error
    print_figures(figures)
    if plot:
        plot_full(time, columns, starts, offsets, plot, s.corner)
    if unsettled:
        raise unsettled


def plot_full(time, columns, starts, offsets, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    edges = measure.rising_edges(time, columns["v(clk_out)"], float(columns["v(clk_out)"].max()) / 2)
    window = 16 * TREF
    centres = np.arange(starts[0], time[-1] - window, window / 2)
    errors = [(measure.mean_frequency(edges, t, t + window) / (RATIO * FREF) - 1) * 1e6 for t in centres]
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6, 5.5), dpi=100)
    axes[0].plot(time * 1e6, columns["v(vctrl)"], linewidth=0.6)
    axes[0].set_ylabel("vctrl (V)")
    axes[0].set_title(f"Whole loop on transistors, schematic, {corner}, N = {RATIO}")
    axes[1].plot(starts * 1e6, offsets * 1e9, ".", markersize=1.5, label="each cycle")
    if len(offsets) > SETTLED_WINDOW:
        means = np.convolve(offsets, np.ones(SETTLED_WINDOW) / SETTLED_WINDOW, mode="valid")
        axes[1].plot(starts[SETTLED_WINDOW - 1:] * 1e6, means * 1e9, linewidth=1.0,
                     label=f"mean of {SETTLED_WINDOW}")
        axes[1].legend(fontsize=7)
    axes[1].set_ylabel("divider lag (ns)")
    axes[2].plot((centres + window / 2) * 1e6, errors, linewidth=0.8)
    axes[2].axhline(100, color="grey", linewidth=0.5)
    axes[2].axhline(-100, color="grey", linewidth=0.5)
    axes[2].set_ylim(-3000, 3000)
    axes[2].set_ylabel("frequency error\n(ppm, 16 cycles)")
    axes[2].set_xlabel("time (µs)")
    figure.tight_layout()
    pathlib.Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)


# behavioural runs: the settling run and the model's replay

SETTLING_STEP = 0.5e-9
SETTLING_RUN = 2.0e-6
MODEL_END = "TUPELO_MODEL_DONE"
MODEL_PROBES = ["v(ref_in)", "v(div_out)", "v(vctrl)", "v(vc1)", "v(pump_en)", "v(up)", "v(dn)",
                "v(phase)"]
FIT_POINTS = (0.2, 0.275, 0.35, 0.425, 0.5)


def model_links():
    import behavioural
    return [(behavioural.MODEL_VVP, "tupelo_model.vvp")]


def pwl_reference(schedule, stop):
    import behavioural
    return behavioural.Reference(source=f"vref ref_src 0 {schedule.pwl(stop)}",
                                 reset=schedule.reset_release())


def train_reference(schedule, stop):
    """A plain 250 MHz schedule as the deck writer's two pulse trains, whose edge times the
    behavioural VCO also knows, so that it can bound the step near them."""
    import behavioural
    if schedule.start_period != TREF or schedule.wait_period != TREF or schedule.step:
        raise run.BenchError("only a plain 250 MHz schedule maps onto two pulse trains")
    shift = schedule.shift if schedule.slow else stop
    return behavioural.Reference(delay=REF_DELAY, step=shift, step_cycle=schedule.slow_first,
                                 reset=schedule.reset_release())


def model_deck(s, coefficients, band, vctrl, reference, stop, blocks=None):
    """A behavioural deck: the VCO and divider fitted at this corner, and the PFD and pump
    behavioural with measured parameters or, with blocks None, on transistors."""
    import behavioural
    return behavioural.deck(s.header, s.netlists, coefficients, run.plusargs_for(band), stop,
                            blocks=blocks, vctrl=vctrl, reference=reference, probes=MODEL_PROBES,
                            vvp="tupelo_model.vvp", raw="loop.raw", vdd=s.vdd)


def run_model(s, decks):
    return run_jobs(s, decks, links=model_links(), end=MODEL_END)


def model_offsets(result, schedule, level, cycles):
    columns = result["columns"]
    time = columns["time"]
    reference = measure.rising_edges(time, columns["v(ref_in)"], level)
    divider = measure.rising_edges(time, columns["v(div_out)"], level)
    starts = np.array([schedule.cycle_time(k) for k in range(cycles)])
    return measure.edge_offsets(reference, divider, starts, TREF)


def model_prerun(s, coefficients, band, vctrl, target, blocks, name, schedule, reference):
    stop = prerun_stop(target, schedule)
    deck = model_deck(s, coefficients, band, vctrl, reference(schedule, stop), stop, blocks)
    return run_model(s, [(name, deck, stop)])[name]


def settling_run(s, coefficients, band, vctrl, target, blocks):
    """Behavioural VCO and divider fitted at this corner, from the preset with the reference
    SETTLING_STEP from the settled phase.

    The PFD, pump and bias are the model's, with the parameters measured on
    their transistors at this corner, and the filter is the lf cell. With the
    PFD and pump on transistors the run needs 3 ps steps for about 2 ns after
    every reference edge and costs about 35 CPU-minutes a microsecond, which
    CI cannot carry at every corner.
    """
    level = s.vdd / 2
    nominal = Schedule(slow=False, start_period=TREF, wait_period=TREF)
    pre = model_prerun(s, coefficients, band, vctrl, target + SETTLING_STEP, blocks, "settling_prerun",
                       nominal, train_reference)
    shift, _ = placement(pre["columns"], target + SETTLING_STEP, level, nominal)
    schedule = nominal.placed(shift)
    stop = schedule.cycle_time(0) + SETTLING_RUN
    deck = model_deck(s, coefficients, band, vctrl, train_reference(schedule, stop), stop, blocks)
    result = run_model(s, [("settling", deck, stop)])["settling"]
    columns = result["columns"]
    time = columns["time"]
    cycles = int((stop - schedule.cycle_time(0)) / TREF) - 1
    offsets = model_offsets(result, schedule, level, cycles)
    final = float(np.mean(offsets[-64:]))
    figures = {
        "lock_error_ppm": measure.phase_frequency_ppm(time, columns["v(phase)"], time[-1] - 64 * TREF,
                                                      time[-1], RATIO * FREF),
        "settled_offset_ns": final * 1e9,
        "settling_step_ns": (offsets[0] - final) * 1e9,
        "settling_ns": settling_cycle(offsets) * TREF * 1e9,
        "settling_vctrl_v": float(np.interp(stop, time, columns["v(vctrl)"])),
        "settling_prerun_cpu_s": pre["cpu"],
        "settling_cpu_s": result["cpu"],
        "settling_time_steps": result["steps"],
    }
    return figures, {"time": time, "vctrl": columns["v(vctrl)"], "offsets": offsets,
                     "starts": np.array([schedule.cycle_time(k) for k in range(cycles)])}


def p_per_cycle(edges, lengths, divider_edges, tolerance=50e-12):
    """The P of the divider period that starts at each given divider edge."""
    edges = np.asarray(edges, dtype=float)
    found = []
    for edge in divider_edges:
        index = int(np.argmin(np.abs(edges - edge)))
        if abs(edges[index] - edge) > tolerance or lengths[index] is None:
            raise run.BenchError(f"no divider period starts at {edge:.6g} s")
        found.append(int(lengths[index]))
    return np.array(found)


def first_modulated(p_in_force):
    """Index of the first divider period whose P is not NINT."""
    first = next((k for k, p in enumerate(p_in_force) if p is not None and p != run.NINT), None)
    if first is None:
        raise run.BenchError("the modulator never left NINT")
    return first


def modulator_index(out_edges, p_in_force, edge):
    """Divider periods from the modulator's first P other than NINT to the period starting at edge."""
    out_edges = np.asarray(out_edges, dtype=float)
    return int(np.argmin(np.abs(out_edges - edge))) - first_modulated(p_in_force)


def aligned_schedule(c0, start_period=START_PERIOD):
    """Schedule whose cycle 0 opens at c0, with the wait shortened when the shift alone cannot."""
    nominal = Schedule(slow=False, start_period=start_period)
    earliest = nominal.cycle_time(0)
    if c0 >= earliest:
        return nominal.placed(c0 - earliest)
    waits = nominal.slow_first - ENABLE_EDGE
    wait = WAIT_PERIOD - (earliest - c0) / waits
    if wait < MIN_WAIT_PERIOD:
        raise run.BenchError(f"cycle 0 at {c0:.4g} s needs a wait of {wait:.3g} s")
    return Schedule(0.0, 0.0, True, start_period, wait)


def model_replay(s, coefficients, band, vctrl, blocks, transistor):
    """The behavioural loop from the transistor run's start, P sequence and step, with its own twin.

    The behavioural divider gives its first edge at the ring's enable, about
    one divider period before the transistor chain does, so its modulator runs
    that much ahead. The replay is placed on the divider edge with the
    transistor run's modulator index, shortening the wait if needed.
    """
    import behavioural
    level = s.vdd / 2
    target = transistor["twin"]["offsets"][0]
    wanted = modulator_index(transistor["out_edges"], transistor["p_in_force"],
                             transistor["starts"][0] + transistor["delay"] + target)
    nominal = Schedule(slow=False)
    stop = prerun_stop(target, nominal) + LONGEST_PERIOD
    deck = model_deck(s, coefficients, band, vctrl, pwl_reference(nominal, stop), stop, blocks)
    pre = run_model(s, [("model_prerun", deck, stop)])["model_prerun"]
    delay = reference_delay(pre["columns"], nominal, level)
    edges = measure.rising_edges(pre["columns"]["time"], pre["columns"]["v(div_out)"], level)
    cycles = behavioural.read_cycles(pre["folder"] / behavioural.CYCLES_FILE)
    lengths = [None] + list(p_per_cycle(cycles["edge"], cycles["length"], edges[1:]))
    chosen = first_modulated(lengths) + wanted
    if not 0 < chosen < len(edges):
        raise run.BenchError("the model pre-run holds no divider edge with the transistor run's index")
    twin_schedule = aligned_schedule(edges[chosen] - target - delay)
    stop = twin_schedule.stop()
    step_schedule = Schedule(twin_schedule.shift, PHASE_STEP, True, twin_schedule.start_period,
                             twin_schedule.wait_period)
    results = run_model(s, [
        ("model_twin", model_deck(s, coefficients, band, vctrl, pwl_reference(twin_schedule, stop),
                                  stop, blocks), stop),
        ("model_step", model_deck(s, coefficients, band, vctrl, pwl_reference(step_schedule, stop),
                                  stop, blocks), stop)])
    samples = twin_schedule.samples()
    model = {}
    for name, result in results.items():
        columns = result["columns"]
        model[name] = {"offsets": model_offsets(result, twin_schedule, level, CYCLES),
                       "vctrl": np.interp(samples[1:], columns["time"], columns["v(vctrl)"])}
    cycles = behavioural.read_cycles(results["model_twin"]["folder"] / behavioural.CYCLES_FILE)
    starts = np.array([twin_schedule.cycle_time(k) for k in range(CYCLES)])
    # the last cycle's period ends after the run, so its P is not known
    complete = slice(0, CYCLES - 1)
    model_p = p_per_cycle(cycles["edge"], cycles["length"],
                          (starts + delay + model["model_twin"]["offsets"])[complete])
    transistor_p = p_per_cycle(transistor["out_edges"], transistor["p_in_force"],
                               (transistor["starts"] + transistor["delay"]
                                + transistor["twin"]["offsets"])[complete])
    after = slice(STEP_CYCLE, CYCLES)
    t, k = transistor["twin"], transistor["step"]
    mt, mk = model["model_twin"], model["model_step"]
    phase_error = measure.model_error_pct(k["offsets"][after], t["offsets"][after],
                                          mk["offsets"][after], mt["offsets"][after])
    vctrl_error = measure.model_error_pct(k["vctrl"][after], t["vctrl"][after],
                                          mk["vctrl"][after], mt["vctrl"][after])
    figures = {
        "model_error_pct": max(phase_error, vctrl_error),
        "model_phase_error_pct": phase_error,
        "model_vctrl_error_pct": vctrl_error,
        "model_phase_step_ns": (mk["offsets"][STEP_CYCLE] - mt["offsets"][STEP_CYCLE]) * 1e9,
        "model_placement_error_ps": (mt["offsets"][0] - target) * 1e12,
        "model_p_mismatch_cycles": int(np.count_nonzero(model_p != transistor_p)),
        "model_wait_period_ns": twin_schedule.wait_period * 1e9,
    }
    for result in [pre] + list(results.values()):
        figures[f"{result['name']}_cpu_s"] = result["cpu"]
        figures[f"{result['name']}_time_steps"] = result["steps"]
    return figures, model


# benches

PRERUN_TARGET = 1.5e-9


def settled_estimate(blocks, vctrl):
    """Divider lag at which the pump's UP charge balances its reset blip and offset pulse."""
    iup = float(np.interp(vctrl, blocks.vctrl, blocks.iup))
    idn = float(np.interp(vctrl, blocks.vctrl, blocks.idn))
    if iup <= 0 or idn <= 0:
        raise run.BenchError(f"pump currents {iup:.3g} A up and {idn:.3g} A down at {vctrl:.3f} V")
    return idn / iup * (blocks.treset + blocks.tos) - blocks.treset


def print_figures(figures):
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")


def operating_point(s):
    import ring
    point = ring.find_operating_point(RATIO * FREF, s.header, s.netlists, s.workdir / "ring")
    return point["band"], point["vctrl"], point["kvco_hz_per_v"]


def bench(s, plot=None):
    """The loop bench in its two-run form, with the model's replay of the transistor run."""
    import behavioural
    import blocks as block_bench
    import ring

    cpu_start = spice.children_cpu()
    s = snapshot(s)
    band, vctrl, kvco = operating_point(s)
    figures = {"band": band, "vctrl_preset_v": vctrl, "kvco_ghz_per_v": kvco / 1e9}

    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        pre = pool.submit(prerun, s, band, vctrl, PRERUN_TARGET)
        table = ring.sweep(s.header, s.netlists, s.workdir / "fit", bands=[band], vctrls=FIT_POINTS)
        coefficients = behavioural.fit(table)
        measured = block_bench.measure(s.header, s.netlists, s.workdir / "blocks")
        target = settled_estimate(measured, vctrl)
        settling = pool.submit(settling_run, s, coefficients, band, vctrl, target, measured)
        pair_figures, transistor = transistor_pair(s, band, vctrl, target, pre.result())
        settling_figures, settled = settling.result()
    model_figures, model = model_replay(s, coefficients, band, vctrl, measured, transistor)

    figures["settled_estimate_ns"] = target * 1e9
    figures.update(settling_figures)
    figures.update(pair_figures)
    figures.update(model_figures)
    figures["cpu_s"] = spice.children_cpu() - cpu_start
    print_figures(figures)
    if plot:
        plot_bench(settled, transistor, model, plot, s.corner)


def bench_full(s, plot=None):
    import blocks as block_bench

    cpu_start = spice.children_cpu()
    s = snapshot(s)
    try:
        band, vctrl, _ = operating_point(s)
        measured = block_bench.measure(s.header, s.netlists, s.workdir / "blocks")
        target = settled_estimate(measured, vctrl)
        print(f"settled_estimate_ns = {target * 1e9:.4f}")
        full_loop(s, band, vctrl, target, plot)
    finally:
        print(f"cpu_s = {spice.children_cpu() - cpu_start:.1f}")


def plot_bench(settled, transistor, model, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6, 6.5), dpi=100)
    top.plot(settled["starts"] * 1e6, settled["offsets"] * 1e9, ".", markersize=1.5)
    top.set_xlabel("time (µs)")
    top.set_ylabel("divider lag (ns)")
    top.set_title(f"Settling run, model fitted at {corner}")

    cycles = np.arange(CYCLES)
    t, k = transistor["twin"], transistor["step"]
    mt, mk = model["model_twin"], model["model_step"]
    middle.plot(cycles, (k["offsets"] - t["offsets"]) * 1e12, "o-", markersize=3, label="transistors")
    middle.plot(cycles, (mk["offsets"] - mt["offsets"]) * 1e12, "x--", markersize=4, label="model")
    middle.set_ylabel("lag, step − twin (ps)")
    middle.set_title(f"Phase step of {PHASE_STEP * 1e9:g} ns at cycle {STEP_CYCLE}, schematic, {corner}")
    middle.legend(fontsize=8)
    bottom.plot(cycles, (k["vctrl"] - t["vctrl"]) * 1e3, "o-", markersize=3, label="transistors")
    bottom.plot(cycles, (mk["vctrl"] - mt["vctrl"]) * 1e3, "x--", markersize=4, label="model")
    bottom.set_ylabel("vctrl, step − twin (mV)")
    bottom.set_xlabel("reference cycle after the pump starts")
    figure.tight_layout()
    pathlib.Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
