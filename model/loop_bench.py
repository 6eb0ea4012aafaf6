"""Loop bench: the transistor run with its twin, the settling run and the model's replay."""
import concurrent.futures
import multiprocessing
import pathlib
import queue
import shutil
import subprocess
import sys
import threading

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
# 0.5 ns edges up to the ring's enable and 1 ns edges for the rest of the bias
# wait. A pre-run of the same deck then halts, once per divider period, until
# the modulator has given its first P other than NINT, and the 250 MHz train is
# placed from what it shows at that halt. The transistor runs start from rest
# with the whole reference fixed. Their train starts with the pump's own edge;
# the settling run's starts two edges before it.
RESET_EDGES = 2
ENABLE_EDGE = 9
RUN_EDGE = 25
START_PERIOD = 0.5e-9
WAIT_PERIOD = 1.0e-9
MIN_WAIT_PERIOD = 0.5e-9
REF_DELAY = 0.5e-9
REF_EDGE = 20e-12
SLOW_EDGES_BEFORE_RUN = 2
PLACED_SLOW_EDGES = 1

# transistor run
CYCLES = 10
STEP_CYCLE = 2
PHASE_STEP = 0.1e-9
QUIET_BEFORE_EDGE = 1.5e-9
WIDTH_CYCLES = 4
POWER_CYCLES = 8
SETTLE_PERIODS = 2
# the divider's longest count, 24, at the bottom of the range, 2.5 GHz
LONGEST_PERIOD = 24 / 2.5e9
LONGEST_P_ABOVE_NINT = 4

# Trap integration keeps 50 steps a VCO period for the ring's frequency. The
# BSIM-CMG models also need an absolute bound: at ff a Newton step ended in NaN
# inside the FinFETs where an UP pulse rose while the divider switched, at
# 4.16 ps and at 3.46 ps, and the runs finish at 2.31 ps. At tt and ss the
# loop has run at 4.16 ps, and 7 ps failed to converge at tt.
STEPS_PER_CYCLE = 50
MAX_STEP = 4.2e-12
MAX_STEP_AT = {"ff": 2.3e-12}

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
                 wait_period=WAIT_PERIOD, slow_edges=SLOW_EDGES_BEFORE_RUN):
        self.shift = shift
        self.step = step
        self.slow = slow
        self.start_period = start_period
        self.wait_period = wait_period
        self.slow_edges = slow_edges
        self.slow_first = RUN_EDGE + 1 - slow_edges

    def start_edges(self):
        edges = [REF_DELAY + k * self.start_period for k in range(ENABLE_EDGE + 1)]
        while len(edges) < self.slow_first:
            edges.append(edges[-1] + self.wait_period)
        return edges

    def placed(self, shift, step=0.0):
        """The same start with the 250 MHz train moved by shift and the step applied."""
        return Schedule(shift, step, True, self.start_period, self.wait_period, self.slow_edges)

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

    def points(self, stop, high="{vdd}", links=()):
        """PWL points (time, level) up to stop, with extra low points at the link times.

        Each pulse stays high for half the time to the next edge, at most half
        a period. The last start pulse keeps half the wait period whatever
        follows it, so that the source does not change before the train
        starts when the train is moved.
        """
        edges = self.edges(stop)
        last_start = len(self.start_edges()) - 1
        points = [(0.0, "0")]
        for index, t in enumerate(edges):
            following = edges[index + 1] - t if index + 1 < len(edges) else TREF
            if index == last_start:
                following = min(following, self.wait_period)
            high_for = min(following, TREF) / 2
            points += [(t, "0"), (t + REF_EDGE, high), (t + high_for, high), (t + high_for + REF_EDGE, "0")]
        for link in links:
            after = next((k for k, (t, _) in enumerate(points) if t > link), len(points))
            if points[after - 1][1] != "0" or (after < len(points) and points[after][1] != "0"):
                raise run.BenchError(f"link point {link:.6g} s does not fall where the reference is low")
            points.insert(after, (link, "0"))
        return points

    def pwl(self, stop, high="{vdd}", links=()):
        """PWL text of points()."""
        return "pwl(" + " ".join(f"{t:.6e} {level}" for t, level in self.points(stop, high, links)) + ")"


def transistor_step(s):
    """The transistor runs' step bound: STEPS_PER_CYCLE a VCO period, at most MAX_STEP."""
    return min(1 / (s.ratio * FREF) / STEPS_PER_CYCLE, MAX_STEP_AT.get(s.corner, MAX_STEP))


def longest_period(s):
    """The longest divider period the modulator can ask for at the run's N."""
    return (s.division.nint + LONGEST_P_ABOVE_NINT) / (s.ratio * FREF)


def transistor_deck(s, band, vctrl, reference, stop):
    """The transistor deck, with the reference source's PWL text given and no commands."""
    step = transistor_step(s)
    netlists = "\n".join(f".include {path}" for path in s.netlists)
    return f"""tupelo-tile transistor loop, {s.corner}, N = {s.ratio:.6f}, band {band}, written by model/loop_bench.py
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
vref ref_src 0 {reference}
rref ref_src ref_a 200
xref1 ref_a ref_b vdd_bench bench_inverter
xref2 ref_b ref_in vdd_bench bench_inverter
cref_b ref_b 0 0.5f
vrst rst_a 0 pwl(0 0 {Schedule().reset_release():.6e} 0 {Schedule().reset_release() + REF_EDGE:.6e} {{vdd}})
{run.logic_block("tupelo.vvp", s.vdd, run.plusargs_for(band, s.division))}
xpll vdd 0 ref_in clk_out div_out vctrl vc1 p0 p1 p2 p3 p4 b0 b1 b2 b3
+ enable pump_en preset gear ofs os0 os1 psel_lo psel_hi tupelo_pll
cload clk_out 0 {run.CLOCK_LOAD}

* The divider's dynamic nodes have no operating point, so the run starts from
* rest with the supplies ramping and the filter preset.
.ic v(vctrl)={vctrl:.5f} v(vc1)={vctrl:.5f}
.tran {step / 4:.3e} {stop:.6e} 0 {step:.3e} uic
.end
"""


# ngspice jobs, one folder each

TRANSISTOR_END = "LOOP_RUN_END"


def snapshot(s):
    """Copies of the header, netlists and compiled logic that every run of one bench reads.

    The build tree can change while a long bench runs, and every run of one
    bench must see exactly the same circuit.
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
    return run.Setup(s.corner, workdir, header, netlists, s.vdd, s.division)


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
    status, cpu = spice.reap(job["process"])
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
    steps, _ = spice.statistics(log, run.BenchError)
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


# transistor runs that halt before the 250 MHz train

HALT_MARK = "LOOP_HALTED"
HALT_PROBES = ["v(ref_in)", "v(div_out)", "v(xpll.ckn)", "v(p0)", "v(p1)", "v(p2)", "v(p3)", "v(p4)"]
# The first halt follows the last start pulse, and every later one follows
# the next divider edge by HALT_AFTER_EDGE. The link point goes in ahead of the
# halt's successor so that the source's breakpoints run on into the new
# points after an alter (ngspice takes a PWL's next breakpoint when it passes
# one of its points), and the train starts TRAIN_LEAD after the last link.
HALT_AFTER_EDGE = 0.1e-9
LINK_LEAD = 0.05e-9
TRAIN_LEAD = 0.1e-9
MAX_HALTS = 48
# Divider periods that must match P times the VCO period before the halt,
# and how closely.
PERIODS_CHECKED = 3
PERIOD_TOLERANCE = 3e-12


class HaltedRun:
    """One ngspice run in pipe mode, fed its commands while it runs, halted and resumed."""

    def __init__(self, s, name, text, probes):
        self.name = name
        self.folder = s.workdir / name
        self.folder.mkdir(parents=True, exist_ok=True)
        for target, link_name in transistor_links(s):
            run.link(self.folder, target, link_name)
        for stale in ("loop.raw", "halt.raw", "loop.log", "loop.cmd"):
            (self.folder / stale).unlink(missing_ok=True)
        (self.folder / "loop.sp").write_text(text)
        self.log = open(self.folder / "loop.log", "w")
        self.commands = open(self.folder / "loop.cmd", "w")
        self.marks = queue.Queue()
        try:
            variables = spice.environment()
        except spice.SpiceError as error:
            self.close()
            raise run.BenchError(str(error)) from error
        self.process = subprocess.Popen(["ngspice", "-p", "loop.sp"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, env=variables,
                                        text=True, errors="replace")
        self.reader = threading.Thread(target=self.read, daemon=True)
        self.reader.start()
        self.halts = 0
        self.stop = None
        self.probes = probes
        self.send(f"save {' '.join(probes)}")

    def read(self):
        for line in self.process.stdout:
            self.log.write(line)
            word = line.strip()
            if word.startswith(HALT_MARK) or word == TRANSISTOR_END:
                self.marks.put(word)
        self.log.flush()
        self.marks.put(None)

    def send(self, *commands):
        text = "".join(command + "\n" for command in commands)
        self.commands.write(text)
        self.commands.flush()
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except (BrokenPipeError, OSError) as error:
            raise run.BenchError(f"{self.name}: ngspice stopped taking commands, "
                                 f"see {self.folder / 'loop.log'}") from error

    def wait_for(self, mark):
        while True:
            seen = self.marks.get()
            if seen is None:
                self.marks.put(None)
                self.process.wait()
                raise run.BenchError(f"{self.name}: ngspice ended (exit {self.process.returncode}) "
                                     f"before {mark}, see {self.folder / 'loop.log'}")
            if seen == mark:
                return

    def log_text(self):
        self.log.flush()
        return (self.folder / "loop.log").read_text(errors="replace")

    def request_halt(self, time, resume):
        """Run or resume up to time; halted() waits for it."""
        self.halts += 1
        self.send(f"stop when time > {time:.6e}", "resume" if resume else "run",
                  f"write halt.raw {' '.join(HALT_PROBES)}", f"echo {HALT_MARK} {self.halts}")

    def halted(self, time):
        """The waveforms at the halt that request_halt() asked for."""
        self.wait_for(f"{HALT_MARK} {self.halts}")
        try:
            spice.check(self.log_text(), self.folder / "loop.log", None, run.BenchError)
        except run.BenchError as problem:
            raise run.BenchError(f"{self.name}, before the halt at {time:.4g} s: {problem}") from problem
        columns = measure.read_raw(self.folder / "halt.raw")
        if not time <= columns["time"][-1] < time + 4 * MAX_STEP:
            raise run.BenchError(f"{self.name}: the run halted at {columns['time'][-1]:.6g} s, "
                                 f"not just after {time:.6g} s")
        return columns

    def moved(self, points):
        """Give the reference source new points and clear the halt."""
        vector = " ".join(f"{t:.6e} {float(level):.6g}" for t, level in points)
        self.send(f"alter @vref[pwl] = [ {vector} ]", "delete all")

    def request_finish(self, stop):
        """Resume to a last halt at stop; finished() waits for it."""
        capacitors = [f"let {name} = @{device}[capacitance]" for name, device in FILTER_CAPACITORS.items()]
        capacitors += [f"echo FILTER_{name.upper()} $&{name}" for name in FILTER_CAPACITORS]
        self.send(f"stop when time > {stop:.6e}", "resume", f"echo {TRANSISTOR_END}", *capacitors,
                  "rusage all", f"write loop.raw {' '.join(self.probes)}", "quit")
        self.process.stdin.close()
        self.stop = stop

    def finished(self):
        """The waveforms, log, time steps and CPU seconds of the run that request_finish() ended."""
        stop = self.stop
        self.wait_for(TRANSISTOR_END)
        self.reader.join()
        status, cpu = spice.reap(self.process)
        self.close()
        path = self.folder / "loop.log"
        log = path.read_text(errors="replace")
        if status != 0:
            raise run.BenchError(f"{self.name}: ngspice exit {status}, see {path}")
        spice.check(log, path, None, run.BenchError)
        columns = measure.read_raw(self.folder / "loop.raw")
        missing = [probe for probe in self.probes if probe not in columns]
        if missing:
            raise run.BenchError(f"{self.name}: {', '.join(missing)} missing from the waveforms")
        if not stop <= columns["time"][-1] < stop + 4 * MAX_STEP:
            raise run.BenchError(f"{self.name}: transient stopped at {columns['time'][-1]:.6g} s, "
                                 f"not just after {stop:.6g} s")
        steps, _ = spice.statistics(log, run.BenchError)
        return {"name": self.name, "columns": columns, "log": log, "steps": steps, "cpu": cpu,
                "folder": self.folder, "halts": self.halts}

    def close(self):
        for handle in (self.log, self.commands):
            if not handle.closed:
                handle.close()

    def kill(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.reader.join()
        self.close()


def modulation_start(p_sequence, nint):
    """Index of the first P other than nint that follows a P of nint.

    Before the N words reach the divider's domain the modulator holds its
    reset value, which can differ from nint, and the first P the modulator
    gives is nint itself.
    """
    for index in range(1, len(p_sequence)):
        if p_sequence[index - 1] == nint and p_sequence[index] is not None and p_sequence[index] != nint:
            return index
    raise run.BenchError("the modulator never left NINT")


def modulator_sequence(division, count):
    """The first count values of P that the modulator gives from its start."""
    import logic_bench
    return logic_bench.mash_model(division.nint, division.nfrac, count)


def aligned_sequence(p_in_force, division, ahead):
    """The modulator's P for every divider period seen and for ahead periods after them.

    p_in_force holds the P of each period from the pins (None where unknown),
    and the modulator's own sequence is lined up on its first P other than
    NINT. Every P seen from the modulator's start on must match it.
    """
    seen = modulation_start(p_in_force, division.nint)
    model = modulator_sequence(division, len(p_in_force) + ahead + 64)
    first = modulation_start(model, division.nint)
    offset = seen - first
    if offset < 1:
        raise run.BenchError("the modulator's first P other than NINT came before any divider "
                             "period was seen")
    for index in range(offset, len(p_in_force)):
        if p_in_force[index] != model[index - offset]:
            raise run.BenchError(f"divider period {index}: P {p_in_force[index]} on the pins, "
                                 f"{model[index - offset]} from the modulator")
    return list(p_in_force[:offset]) + model[:len(p_in_force) - offset + ahead]


def vco_period(columns, level, since):
    """Mean VCO period from the ckn edges after since."""
    edges = measure.rising_edges(columns["time"], columns["v(xpll.ckn)"], level)
    edges = edges[edges >= since]
    if len(edges) < 8:
        raise run.BenchError(f"{len(edges)} VCO edges after {since:.4g} s, too few for its period")
    return float((edges[-1] - edges[0]) / (len(edges) - 1))


def predicted_divider_edges(columns, level, division, until):
    """Divider edges seen before a halt and predicted after it, up to until.

    The prediction adds the modulator's P times the VCO period to the last
    edge. The last PERIODS_CHECKED periods before the halt must already obey
    that within PERIOD_TOLERANCE, or the ring has not settled. Returns the
    edges, the P of each period, the VCO period and the index of the first
    predicted edge.
    """
    time = columns["time"]
    out_edges = measure.rising_edges(time, columns["v(div_out)"], level)
    if len(out_edges) < PERIODS_CHECKED + 2:
        raise run.BenchError(f"{len(out_edges)} divider edges before the halt")
    pins = [columns[f"v(p{bit})"] for bit in range(5)]
    p_in_force = divider_bench.p_from_pins(time, pins, level, out_edges)
    period = vco_period(columns, level, out_edges[-PERIODS_CHECKED - 1])
    lengths = np.diff(out_edges[-PERIODS_CHECKED - 1:])
    expected = np.array(p_in_force[-PERIODS_CHECKED - 1:-1], dtype=float) * period
    if np.max(np.abs(lengths - expected)) > PERIOD_TOLERANCE:
        raise run.BenchError(f"divider periods before the halt differ from P times the VCO period by "
                             f"{np.max(np.abs(lengths - expected)) * 1e12:.2f} ps")
    ahead = int(np.ceil((until - out_edges[-1]) / ((division.nint - 3) * period))) + 1
    sequence = aligned_sequence(p_in_force, division, ahead)
    edges = list(out_edges)
    index = len(out_edges) - 1
    while edges[-1] < until:
        edges.append(edges[-1] + sequence[index] * period)
        index += 1
    return np.array(edges), sequence, period, len(out_edges)


def next_halt(halt, out_edges, p_in_force):
    """The halt just after the divider edge that ends the period in progress."""
    if len(out_edges) < 3:
        return halt + TREF
    period = (out_edges[-1] - out_edges[-2]) / p_in_force[-2]
    return max(out_edges[-1] + p_in_force[-1] * period, halt) + HALT_AFTER_EDGE


def halt_placement(columns, nominal, train, target, level, division):
    """Shift of the 250 MHz train that puts a divider edge target after cycle 0's reference edge.

    columns are a halt's waveforms, nominal the schedule of the run's start
    edges and train the earliest time for the train's first edge. Returns the
    shift for nominal.placed(), the delay from the source to ref_in, and the
    divider edges predicted past the halt up to cycle 0's.
    """
    delay = reference_delay(columns, nominal, level)
    gap = train - nominal.cycle_time(-(RUN_EDGE + 1 - nominal.slow_first))
    earliest = nominal.cycle_time(0) + gap + delay + target
    longest = (division.nint + LONGEST_P_ABOVE_NINT) / (division.ratio * FREF)
    edges, _, _, first = predicted_divider_edges(columns, level, division, earliest + longest)
    after = edges[edges >= earliest]
    if not len(after):
        raise run.BenchError("no divider edge predicted after cycle 0")
    if after[0] <= columns["time"][-1]:
        raise run.BenchError("the divider edge of cycle 0 came before the halt")
    return gap + float(after[0] - earliest), delay, edges[first:edges.searchsorted(after[0]) + 1]


def placed_runs(s, band, vctrl, target, runs, stop_of, probes, progress=None):
    """A pre-run halted until the modulator has started, then the runs with the placed train.

    The pre-run has the start edges alone and halts once per divider period
    until the pins show the modulator's first P other than NINT; there the
    250 MHz train is placed. Each run of runs, a list of (name, phase step),
    then starts from rest with its whole reference fixed before the run: the
    same start edges and link points as the pre-run, and the placed train,
    moved by the step from STEP_CYCLE on. target is the divider lag wanted at
    cycle 0, or a callable that gives it, called at the last halt. stop_of
    gives a run's stop time from its placed schedule. Returns the results by
    name and the placement.
    """
    level = s.vdd / 2
    high = f"{s.vdd:g}"
    nominal = Schedule(slow=False, slow_edges=PLACED_SLOW_EDGES)
    start = nominal.start_edges()
    halt = start[-1] + nominal.wait_period / 2 + REF_EDGE + HALT_AFTER_EDGE
    links = [halt + LINK_LEAD]
    latest = stop_of(nominal) + (MAX_HALTS + 2) * longest_period(s)
    pre = HaltedRun(s, "prerun", transistor_deck(s, band, vctrl, nominal.pwl(0.0, high, links), latest),
                    HALT_PROBES)
    try:
        pre.request_halt(halt, resume=False)
        columns = pre.halted(halt)
        for _ in range(MAX_HALTS):
            out_edges = measure.rising_edges(columns["time"], columns["v(div_out)"], level)
            pins = [columns[f"v(p{bit})"] for bit in range(5)]
            p_in_force = divider_bench.p_from_pins(columns["time"], pins, level, out_edges)
            try:
                modulation_start(p_in_force, s.division.nint)
                break
            except run.BenchError:
                pass
            halt = next_halt(halt, out_edges, p_in_force)
            links.append(halt + LINK_LEAD)
            pre.moved(nominal.points(0.0, s.vdd, links))
            pre.request_halt(halt, resume=True)
            columns = pre.halted(halt)
        else:
            raise run.BenchError(f"no P other than NINT on the divider pins after {MAX_HALTS} halts, "
                                 f"at {halt:.4g} s")
        if progress:
            progress.note(f"pre-run halted at {halt * 1e9:.1f} ns, where the modulator has started")
        wanted = target() if callable(target) else target
        shift, delay, predicted = halt_placement(columns, nominal, links[-1] + TRAIN_LEAD, wanted,
                                                 level, s.division)
        pre.send("delete all")
        pre.request_finish(halt + transistor_step(s))
        prerun = pre.finished()
    finally:
        pre.kill()

    schedules = {name: nominal.placed(shift, step) for name, step in runs}
    stops = {name: stop_of(schedule) for name, schedule in schedules.items()}
    if progress:
        progress.note(f"reference train placed; {', '.join(name for name, _ in runs)} started, "
                      f"ending at {max(stops.values()) * 1e9:.1f} ns")
    decks = [(name, batch_deck(s, band, vctrl, schedules[name].pwl(stops[name], high, links), stops[name],
                               probes), stops[name]) for name, _ in runs]
    results = run_jobs(s, decks)

    # every run must retrace the pre-run's divider edges up to the halt
    edges = measure.rising_edges(columns["time"], columns["v(div_out)"], level)
    mismatch = 0.0
    for result in results.values():
        theirs = measure.rising_edges(result["columns"]["time"], result["columns"]["v(div_out)"], level)
        theirs = theirs[theirs <= columns["time"][-1]]
        if len(theirs) != len(edges):
            raise run.BenchError(f"{result['name']}: {len(theirs)} divider edges up to the halt, "
                                 f"the pre-run had {len(edges)}")
        mismatch = max(mismatch, float(np.max(np.abs(theirs - edges))))
    return results, {"schedules": schedules, "stops": stops, "delay": delay, "target": wanted,
                     "predicted": predicted, "halt": halt, "prerun_mismatch": mismatch,
                     "halts": len(links), "prerun": prerun}


def batch_deck(s, band, vctrl, reference, stop, probes):
    """The transistor deck as a batch run: its reference fixed, its probes saved and the filter's C read."""
    capacitors = "\n".join(f"let {name} = @{device}[capacitance]\necho FILTER_{name.upper()} $&{name}"
                           for name, device in FILTER_CAPACITORS.items())
    saved = " ".join(probes)
    control = (f".control\nsave {saved}\nrun\necho {TRANSISTOR_END}\n{capacitors}\nrusage all\n"
               f"write loop.raw {saved}\n.endc\n.end\n")
    text = transistor_deck(s, band, vctrl, reference, stop)
    if not text.endswith(".end\n"):
        raise run.BenchError("the transistor deck does not end in .end")
    return text[:-len(".end\n")] + control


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


def ring_before_pump(columns, pump_on, level, ratio, window=16e-9):
    """Ring frequency error at the preset over the window before the pump starts, in ppm."""
    edges = measure.rising_edges(columns["time"], columns["v(xpll.ckn)"], level)
    frequency = measure.mean_frequency(edges, pump_on - window, pump_on)
    return (frequency / (ratio * FREF) - 1) * 1e6


def modulated_periods(out_edges, p_in_force, before, nint):
    """Divider periods from the modulator's start on with P other than nint that start before a time."""
    try:
        first = modulation_start(p_in_force, nint)
    except run.BenchError:
        return 0
    return sum(1 for edge, p in zip(out_edges[first:], p_in_force[first:])
               if edge < before and p is not None and p != nint)


def judged_cycles(step_offsets, twin_offsets):
    """Cycles for the sign check: from the step's on, while the differenced lag is at least LAG_FLOOR.

    The step's own cycle is always judged, so a step that does not show still fails.
    """
    lag = np.asarray(step_offsets[STEP_CYCLE:]) - np.asarray(twin_offsets[STEP_CYCLE:])
    below = np.nonzero(lag < LAG_FLOOR)[0]
    return slice(STEP_CYCLE, STEP_CYCLE + (max(below[0], 1) if len(below) else len(lag)))


def transistor_pair(s, band, vctrl, target, progress=None):
    """The step run and its twin side by side, halted and placed together.

    target is the divider lag wanted at cycle 0, or a callable that gives it. Returns
    the figures as {name: value} and the per-cycle data of both runs.
    """
    level = s.vdd / 2
    results, placed = placed_runs(s, band, vctrl, target, [("twin", 0.0), ("step", PHASE_STEP)],
                                  lambda schedule: schedule.stop(), PROBES, progress)
    twin, step = results["twin"], results["step"]
    twin_schedule = placed["schedules"]["twin"]
    target, delay = placed["target"], placed["delay"]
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

    # the divider edges predicted at the halt, up to cycle 0's, against the run's
    predicted = placed["predicted"]
    prediction = float(np.max(np.abs(measure.nearest_edges(out_edges, predicted, TREF / 4) - predicted)))

    modulated = modulated_periods(out_edges, p_in_force, t["pump_on"], s.division.nint)
    if modulated == 0:
        raise run.BenchError("the modulator had not started when the pump was enabled")

    judge = judged_cycles(k["offsets"], t["offsets"])
    wrong, judged = measure.wrong_sign_cycles(k["offsets"][judge], t["offsets"][judge],
                                              k["charges"][judge], t["charges"][judge],
                                              k["vctrl"][judge], t["vctrl"][judge], 1)
    vco_period = 1 / (s.ratio * FREF)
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
        "offset_pulse_vco_periods": np.mean(t["offset_pulse"][STEP_CYCLE:]) / vco_period,
        "placement_target_ns": target * 1e9,
        "placement_error_ps": (t["offsets"][0] - target) * 1e12,
        "prediction_error_ps": prediction * 1e12,
        "prerun_mismatch_ps": placed["prerun_mismatch"] * 1e12,
        "halt_ns": placed["halt"] * 1e9,
        "halts": placed["halts"],
        "pump_start_ns": t["pump_on"] * 1e9,
        "reference_delay_ps": delay * 1e12,
        "modulated_periods_before_pump": modulated,
        "preset_frequency_error_ppm": ring_before_pump(twin["columns"], t["pump_on"], level, s.ratio),
        "filter_c1_pf": capacitors["c1"] * 1e12,
        "filter_c2_pf": capacitors["c2"] * 1e12,
        "step_bound_ps": transistor_step(s) * 1e12,
    })
    for result in (placed["prerun"], twin, step):
        figures[f"{result['name']}_cpu_s"] = result["cpu"]
        figures[f"{result['name']}_time_steps"] = result["steps"]
    for result in (twin, step):
        figures[f"{result['name']}_ns"] = placed["stops"][result["name"]] * 1e9
    return figures, {"starts": np.array([twin_schedule.cycle_time(c) for c in range(CYCLES)]),
                     "delay": delay, "twin": t, "step": k, "p_in_force": p_in_force,
                     "out_edges": out_edges}


# the whole loop on transistors

FULL_STEP = 0.5e-9
FULL_RUN = 1.5e-6
FULL_PROBES = PROBES + ["v(clk_out)"]
# The settling band is in VCO periods, because the modulator moves each
# divider edge by about two of them either way.
SETTLED_WITHIN = 0.1
SETTLED_WINDOW = 32
SETTLED_FINAL = 64


def settling_cycle(offsets, period=1 / (RATIO * FREF), within=SETTLED_WITHIN, window=SETTLED_WINDOW,
                   final=SETTLED_FINAL):
    """First cycle from which the running mean of the offset stays within a band of its final value.

    The running mean over window cycles averages out the modulator's wander
    of the divider edges. The final value is the mean of the last final
    cycles, and the band is within VCO periods (period) either side of it.
    A run whose running mean is outside the band anywhere in its last window
    cycles has not settled.
    """
    offsets = np.asarray(offsets, dtype=float)
    if len(offsets) < max(2 * window, final):
        raise run.BenchError(f"{len(offsets)} cycles, too few to judge settling")
    if not np.all(np.isfinite(offsets)) or not period > 0:
        raise run.BenchError("settling check needs finite offsets and a positive VCO period")
    means = np.convolve(offsets, np.ones(window) / window, mode="valid")
    outside = np.nonzero(np.abs(means - np.mean(offsets[-final:])) > within * period)[0]
    if not len(outside):
        return 0
    if outside[-1] >= len(means) - window:
        raise run.BenchError("the phase offset had not settled by the end of the run")
    return int(outside[-1]) + 1


def full_loop(s, band, vctrl, target, plot=None, progress=None):
    """The whole loop from the preset with the reference a phase step from the settled phase."""
    # rounded as the deck writes it, so the figures' windows end inside the run
    results, placed = placed_runs(s, band, vctrl, target + FULL_STEP, [("full", 0.0)],
                                  lambda schedule: float(f"{schedule.cycle_time(0) + FULL_RUN:.6e}"),
                                  FULL_PROBES, progress)
    if progress:
        progress.note("whole loop on transistors done")
    full_figures(s, band, vctrl, placed["schedules"]["full"], placed["stops"]["full"], placed["delay"],
                 [results["full"]], plot)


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
                                                      stop - window * TREF, clock[-1], s.ratio * FREF),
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
        figures["settling_ns"] = settling_cycle(offsets, 1 / (s.ratio * FREF)) * TREF * 1e9
    except run.BenchError as error:
        unsettled = error
    print_figures(figures)
    if plot:
        plot_full(time, columns, starts, offsets, plot, s.corner, s.ratio)
    if unsettled:
        raise unsettled


def plot_full(time, columns, starts, offsets, path, corner, ratio):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    edges = measure.rising_edges(time, columns["v(clk_out)"], float(columns["v(clk_out)"].max()) / 2)
    window = 16 * TREF
    centres = np.arange(starts[0], time[-1] - window, window / 2)
    errors = [(measure.mean_frequency(edges, t, t + window) / (ratio * FREF) - 1) * 1e6 for t in centres]
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6, 5.5), dpi=100)
    axes[0].plot(time * 1e6, columns["v(vctrl)"], linewidth=0.6)
    axes[0].set_ylabel("vctrl (V)")
    axes[0].set_title(f"Whole loop on transistors, schematic, {corner}, N = {ratio:.4f}")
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
SETTLING_RUN = 0.6e-6
SETTLING_LOCK_CYCLES = 64
# The offset pulse's gates switch from 55 ps (ff) to 190 ps (ss) after tos
# past the reference edge, so the step is short over this window after tos.
# In lock the divided edge's own window covers most of it. The falling edge
# after the pump's enable releases the PFD's clear, which takes up to 160 ps.
SETTLING_OFFSET_WINDOW = (30e-12, 230e-12)
SETTLING_RELEASE_WINDOW = (30e-12, 200e-12)
SETTLING_TIME_STEP = 4e-12
SETTLING_TIME_STEP_AT = {"ff": 3e-12}
MODEL_END = "TUPELO_MODEL_DONE"
MODEL_PROBES = ["v(ref_in)", "v(div_out)", "v(vctrl)", "v(vc1)", "v(pump_en)", "v(up)", "v(dn)",
                "v(phase)"]
SETTLING_PROBES = MODEL_PROBES + ["v(ckp)", "v(ckn)"]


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
    return behavioural.deck(s.header, s.netlists, coefficients, run.plusargs_for(band, s.division), stop,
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


def settling_deck(s, coefficients, band, vctrl, reference, stop, tos, clock_from=None):
    """The VCO and divider fitted at this corner, the bias, PFD, pump and filter on transistors.

    tos is the offset width measured on the pump, which places the short
    steps at the end of each offset pulse. From clock_from on a time point
    falls on each rising edge of the VCO's clock.
    """
    import behavioural
    offset = tuple(tos + edge for edge in SETTLING_OFFSET_WINDOW)
    shift = reference.step if RUN_EDGE >= reference.step_cycle else 0.0
    fall = reference.delay + (RUN_EDGE + 0.5) * reference.period + shift
    before, after = SETTLING_RELEASE_WINDOW
    release = (fall - before, fall + after)
    steps = behavioural.PumpSteps(offset, release, SETTLING_TIME_STEP_AT.get(s.corner, SETTLING_TIME_STEP),
                                  clock_from)
    return behavioural.deck(s.header, s.netlists, coefficients, run.plusargs_for(band, s.division), stop,
                            blocks=None, vctrl=vctrl, reference=reference, probes=SETTLING_PROBES,
                            vvp="tupelo_model.vvp", raw="loop.raw", vdd=s.vdd, pump_steps=steps)


def model_prerun(s, coefficients, band, vctrl, target, blocks, name, schedule, reference):
    """The settling run's deck without its 250 MHz train, run past the divider edge of cycle 0.

    blocks are the PFD and pump measured at this corner, whose tos places the
    short steps at the end of each offset pulse.
    """
    stop = prerun_stop(target, schedule)
    deck = settling_deck(s, coefficients, band, vctrl, reference(schedule, stop), stop, blocks.tos)
    return run_model(s, [(name, deck, stop)])[name]


def clock_error_ppm(time, positive, negative, start, stop, target):
    """Signed mean frequency error of a differential clock over [start, stop], in ppm of target.

    The edges are the rising zero crossings of positive - negative, and the
    frequency is the least-squares slope of their count against time. A gap
    of more than 1.5 periods between edges, a cycle that the time grid
    missed, fails.
    """
    time, positive, negative = (np.asarray(values, dtype=float) for values in (time, positive, negative))
    if len(time) < 2 or not len(time) == len(positive) == len(negative):
        raise run.BenchError("clock waveforms too short or of unequal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(positive)) and np.all(np.isfinite(negative))):
        raise run.BenchError("clock waveforms hold a non-finite value")
    if np.any(np.diff(time) <= 0) or not target > 0 or not time[0] <= start < stop <= time[-1]:
        raise run.BenchError(f"clock window {start:.4g} to {stop:.4g} s outside the run or time not rising")
    difference = positive - negative
    inside = (time >= start) & (time <= stop)
    swing = np.ptp(difference[inside])
    edges = measure.rising_edges(time, difference, 0.0, hysteresis=0.1 * swing) if swing > 0 else np.array([])
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 8:
        raise run.BenchError(f"{len(edges)} clock edges between {start:.4g} and {stop:.4g} s")
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    if np.max(np.diff(np.concatenate([[start], edges, [stop]]))) > 1.5 * period:
        raise run.BenchError("a clock cycle is missing from the waveforms")
    slope = np.polyfit(edges - edges[0], np.arange(len(edges)), 1)[0]
    return (slope / target - 1) * 1e6


def settling_run(s, coefficients, band, vctrl, target, blocks):
    """The VCO and divider fitted at this corner with the bias, PFD, pump and filter on
    transistors, from the preset with the reference SETTLING_STEP from the settled phase.

    blocks are the PFD and pump measured at this corner, whose offset width
    places the short steps at the end of each offset pulse. The lock figure
    is read from the VCO's clock edges over the last SETTLING_LOCK_CYCLES.
    """
    level = s.vdd / 2
    nominal = Schedule(slow=False, start_period=TREF, wait_period=TREF)
    placed = target + SETTLING_STEP
    pre = model_prerun(s, coefficients, band, vctrl, placed, blocks, "settling_prerun", nominal,
                       train_reference)
    shift, _ = placement(pre["columns"], placed, level, nominal)
    schedule = nominal.placed(shift)
    # rounded as the deck writes it, so the lock window ends inside the run
    stop = float(f"{schedule.cycle_time(0) + SETTLING_RUN:.6e}")
    lock_start = stop - SETTLING_LOCK_CYCLES * TREF
    deck = settling_deck(s, coefficients, band, vctrl, train_reference(schedule, stop), stop, blocks.tos,
                         lock_start - TREF)
    result = run_model(s, [("settling", deck, stop)])["settling"]
    columns = result["columns"]
    time = columns["time"]
    cycles = int((stop - schedule.cycle_time(0)) / TREF) - 1
    offsets = model_offsets(result, schedule, level, cycles)
    final = float(np.mean(offsets[-SETTLING_LOCK_CYCLES:]))
    figures = {
        "lock_error_ppm": clock_error_ppm(time, columns["v(ckp)"], columns["v(ckn)"], lock_start, time[-1],
                                          s.ratio * FREF),
        "settled_offset_ns": final * 1e9,
        "settling_step_ns": (offsets[0] - final) * 1e9,
        "settling_placement_error_ps": (offsets[0] - placed) * 1e12,
        "settling_ns": settling_cycle(offsets, 1 / (s.ratio * FREF)) * TREF * 1e9,
        "settling_vctrl_v": float(np.interp(stop, time, columns["v(vctrl)"])),
        "settling_prerun_cpu_s": pre["cpu"],
        "settling_cpu_s": result["cpu"],
        "settling_time_steps": result["steps"],
        "settling_steps_per_cycle": result["steps"] * TREF / stop,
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


def modulator_index(out_edges, p_in_force, edge, nint):
    """Divider periods from the modulator's first P other than nint to the period starting at edge."""
    out_edges = np.asarray(out_edges, dtype=float)
    return int(np.argmin(np.abs(out_edges - edge))) - modulation_start(p_in_force, nint)


def aligned_schedule(c0, start_period=START_PERIOD, slow_edges=PLACED_SLOW_EDGES):
    """Schedule whose cycle 0 opens at c0, with the wait shortened when the shift alone cannot."""
    nominal = Schedule(slow=False, start_period=start_period, slow_edges=slow_edges)
    earliest = nominal.cycle_time(0)
    if c0 >= earliest:
        return nominal.placed(c0 - earliest)
    waits = nominal.slow_first - ENABLE_EDGE
    wait = WAIT_PERIOD - (earliest - c0) / waits
    if wait < MIN_WAIT_PERIOD:
        raise run.BenchError(f"cycle 0 at {c0:.4g} s needs a wait of {wait:.3g} s")
    return Schedule(0.0, 0.0, True, start_period, wait, slow_edges)


def model_replay(s, coefficients, band, vctrl, blocks, transistor):
    """The behavioural loop from the transistor run's start, P sequence and step, with its own twin.

    The behavioural divider gives its first edge at the ring's enable, about
    one divider period before the transistor chain does, so its modulator runs
    that much ahead. The replay is placed on the divider edge with the
    transistor run's modulator index, from a pre-run of its own, shortening
    the wait if needed.
    """
    import behavioural
    level = s.vdd / 2
    target = transistor["twin"]["offsets"][0]
    edge = transistor["starts"][0] + transistor["delay"] + target
    wanted = modulator_index(transistor["out_edges"], transistor["p_in_force"], edge, s.division.nint)
    nominal = Schedule(slow=False, slow_edges=PLACED_SLOW_EDGES)
    stop = edge + 2 * longest_period(s)
    deck = model_deck(s, coefficients, band, vctrl, pwl_reference(nominal, stop), stop, blocks)
    pre = run_model(s, [("model_prerun", deck, stop)])["model_prerun"]
    delay = reference_delay(pre["columns"], nominal, level)
    edges = measure.rising_edges(pre["columns"]["time"], pre["columns"]["v(div_out)"], level)
    cycles = behavioural.read_cycles(pre["folder"] / behavioural.CYCLES_FILE)
    # the period of the last edge ends after the run, so the cycle file has no row for it
    lengths = [None] + list(p_per_cycle(cycles["edge"], cycles["length"], edges[1:-1])) + [None]
    chosen = modulation_start(lengths, s.division.nint) + wanted
    if not 0 < chosen < len(edges):
        raise run.BenchError("the model pre-run holds no divider edge with the transistor run's index")
    twin_schedule = aligned_schedule(edges[chosen] - target - delay)
    stop = twin_schedule.stop()
    step_schedule = twin_schedule.placed(twin_schedule.shift, PHASE_STEP)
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
        "model_run_ns": stop * 1e9,
    }
    for result in [pre] + list(results.values()):
        figures[f"{result['name']}_cpu_s"] = result["cpu"]
        figures[f"{result['name']}_time_steps"] = result["steps"]
    return figures, model


# benches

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


class Progress:
    """One line on stderr as each run starts and ends, with the CPU time of the runs finished so far.

    The bench's figures go to stdout as name = value, and these lines never
    take that form.
    """

    def __init__(self, s):
        self.label = f"loop {s.corner}, N = {s.ratio:.4f}"
        self.start = spice.process_cpu()
        self.lock = threading.Lock()

    def note(self, text):
        with self.lock:
            print(f"{self.label}: {text} ({spice.process_cpu() - self.start:.0f} CPU-s so far)",
                  file=sys.stderr, flush=True)


class OwnProcess:
    """function(*args) in a Python process of its own, so that the CPU time it reports is its own."""

    def __init__(self, function, *args):
        context = multiprocessing.get_context("spawn")
        self.executor = concurrent.futures.ProcessPoolExecutor(1, mp_context=context)
        self.future = self.executor.submit(function, *args)

    def result(self):
        try:
            return self.future.result()
        finally:
            self.executor.shutdown(wait=True)


def band_sweep(s):
    """The band that the logic's search picks and one sweep of it at the ring bench's points.

    Returns the band, the sweep as {(band, vctrl): hz} and the CPU seconds.
    """
    import ring
    start = spice.process_cpu()
    band = ring.search_band(s.ratio * FREF, s.header, s.netlists, s.workdir / "ring")
    table = ring.sweep(s.header, s.netlists, s.workdir / "ring" / "band", bands=[band],
                       vctrls=ring.BENCH_VCTRLS, workers=2)
    return band, table, spice.process_cpu() - start


def lock_point(table, band, target_hz):
    """The model's ring tables from the sweep, and the lock band's vctrl and Kvco at target_hz.

    The vctrl comes from the same curve that the model's VCO follows, and
    must lie inside the sweep.
    """
    import behavioural
    fitted = behavioural.fit(table)
    vctrl = behavioural.vctrl_for(fitted, band, target_hz)
    swept = sorted(v for b, v in table if b == band)
    if not swept[0] <= vctrl <= swept[-1]:
        raise run.BenchError(f"band {band} reaches {target_hz / 1e9:.4f} GHz at {vctrl:.4f} V, outside "
                             f"its sweep from {swept[0]} to {swept[-1]} V")
    dv = 1e-3
    kvco = (behavioural.frequency(fitted, band, vctrl + dv)
            - behavioural.frequency(fitted, band, vctrl - dv)) / (2 * dv)
    return fitted, vctrl, kvco


def block_parameters(s):
    """The model's PFD, pump and bias parameters at the run's offset code, and the CPU seconds.

    Every run of the bench holds gear low, so the offset in gear is left out.
    """
    import blocks as block_bench
    start = spice.process_cpu()
    measured = block_bench.measure(s.header, s.netlists, s.workdir / "blocks", os_code=s.division.os_code,
                                   gear=False)
    return measured, spice.process_cpu() - start


def settled_target(parameters, vctrl):
    """A callable that waits for the block parameters and gives the settled lag."""
    return lambda: settled_estimate(parameters.result()[0], vctrl)


def bench(s, plot=None):
    """The loop bench in its two-run form, with the model's replay of the transistor run."""
    cpu_start = spice.process_cpu()
    s = snapshot(s)
    progress = Progress(s)
    progress.note("ring search and sweep of the lock band, and block measurements, started")
    parameters = OwnProcess(block_parameters, s)
    band, table, ring_cpu = OwnProcess(band_sweep, s).result()
    coefficients, vctrl, kvco = lock_point(table, band, s.ratio * FREF)
    progress.note(f"ring sweep done, band {band} at {vctrl:.4f} V from {len(table)} points")
    figures = {"band": band, "vctrl_preset_v": vctrl, "kvco_ghz_per_v": kvco / 1e9,
               "offset_code": s.division.os_code}

    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        progress.note(f"transistor pre-run started, {transistor_step(s) * 1e12:.2f} ps steps")
        pair = pool.submit(transistor_pair, s, band, vctrl, settled_target(parameters, vctrl), progress)
        measured, blocks_cpu = parameters.result()
        target = settled_estimate(measured, vctrl)
        progress.note(f"block measurements done; settling run started, "
                      f"{SETTLING_RUN * 1e9:.0f} ns after its cycle 0")
        settling = pool.submit(settling_run, s, coefficients, band, vctrl, target, measured)
        # a failed settling run still lets the transistor runs finish and print their figures
        try:
            settling_figures, settled = settling.result()
            progress.note("settling run done")
            failure = None
        except (run.BenchError, RuntimeError) as error:
            progress.note(f"settling run failed: {error}")
            failure = error
        pair_figures, transistor = pair.result()
        progress.note(f"twin and step runs done, {pair_figures['twin_ns']:.1f} ns each")
        if failure:
            print_figures({**figures, **pair_figures, "ring_cpu_s": ring_cpu, "blocks_cpu_s": blocks_cpu,
                           "cpu_s": spice.process_cpu() - cpu_start})
            raise failure
    progress.note("model replay started")
    model_figures, model = model_replay(s, coefficients, band, vctrl, measured, transistor)
    progress.note(f"model replay done, {model_figures['model_run_ns']:.1f} ns for its twin and step")

    figures["settled_estimate_ns"] = target * 1e9
    figures["tos_ps"] = measured.tos * 1e12
    figures.update(settling_figures)
    figures.update(pair_figures)
    figures.update(model_figures)
    figures["ring_cpu_s"] = ring_cpu
    figures["blocks_cpu_s"] = blocks_cpu
    figures["cpu_s"] = spice.process_cpu() - cpu_start
    print_figures(figures)
    if plot:
        plot_bench(settled, transistor, model, plot, s)
        progress.note(f"plot written to {plot}")


def bench_full(s, plot=None):
    cpu_start = spice.process_cpu()
    s = snapshot(s)
    progress = Progress(s)
    try:
        parameters = OwnProcess(block_parameters, s)
        band, table, _ = OwnProcess(band_sweep, s).result()
        _, vctrl, _ = lock_point(table, band, s.ratio * FREF)
        progress.note(f"ring sweep done, band {band} at {vctrl:.4f} V")
        measured, _ = parameters.result()
        target = settled_estimate(measured, vctrl)
        print(f"settled_estimate_ns = {target * 1e9:.4f}")
        progress.note(f"whole loop on transistors started, {FULL_RUN * 1e9:.0f} ns after cycle 0")
        full_loop(s, band, vctrl, target, plot, progress)
    finally:
        print(f"cpu_s = {spice.process_cpu() - cpu_start:.1f}")


def plot_bench(settled, transistor, model, path, s):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6, 6.5), dpi=100)
    top.plot(settled["starts"] * 1e6, settled["offsets"] * 1e9, ".", markersize=1.5)
    top.set_xlabel("time (µs)")
    top.set_ylabel("divider lag (ns)")
    top.set_title(f"Settling run, model fitted at {s.corner}, N = {s.ratio:.4f}")

    cycles = np.arange(CYCLES)
    t, k = transistor["twin"], transistor["step"]
    mt, mk = model["model_twin"], model["model_step"]
    middle.plot(cycles, (k["offsets"] - t["offsets"]) * 1e12, "o-", markersize=3, label="transistors")
    middle.plot(cycles, (mk["offsets"] - mt["offsets"]) * 1e12, "x--", markersize=4, label="model")
    middle.set_ylabel("lag, step − twin (ps)")
    middle.set_title(f"Phase step of {PHASE_STEP * 1e9:g} ns at cycle {STEP_CYCLE}, schematic, {s.corner}")
    middle.legend(fontsize=8)
    bottom.plot(cycles, (k["vctrl"] - t["vctrl"]) * 1e3, "o-", markersize=3, label="transistors")
    bottom.plot(cycles, (mk["vctrl"] - mt["vctrl"]) * 1e3, "x--", markersize=4, label="model")
    bottom.set_ylabel("vctrl, step − twin (mV)")
    bottom.set_xlabel("reference cycle after the pump starts")
    figure.tight_layout()
    pathlib.Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
