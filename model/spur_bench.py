#!/usr/bin/env python3
"""Reference spur bench: bias, PFD, pump and filter on transistors in lock, with the ring's gain."""
import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import sys
import threading

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import mismatch  # noqa: E402
import run  # noqa: E402
import spice  # noqa: E402

FREF = run.FREF
TREF = 1 / FREF
# the integer nearest the 4.8125 GHz operating point, 4.75 GHz
NINT = 19
HARMONICS = 5
SEEDS = tuple(range(1, 11))
DRAWN = ("pfd", "cp", "bias")
CELLS = ("bias", "pfd", "cp", "lf")
# ngspice runs side by side; SPUR_WORKERS=1 where two corners run at once
WORKERS = int(os.environ.get("SPUR_WORKERS", "2"))

# schedule
# The PFD is held cleared until the first falling reference edge, so the
# sources start high and fall once before the first compared edge.
RELEASE = 0.3e-9
OFFSET_ON = 0.6e-9
FIRST_EDGE = 1.5e-9
EDGE = 20e-12
QUIET = 0.4e-9
SOURCE_RESISTANCE = 200

# phase search
# The offset pulse comes up about 30% longer than in steady state and
# settles with a time constant of about two cycles (ss schematic runs of this
# bench), so fractional runs drop six cycles before they measure anything.
SETTLE_CYCLES = {"integer": 0, "fractional": 6}
MEASURED_CYCLES = 2
START_PHASE = {"integer": -5e-12, "fractional": 0.8e-9}
SEARCH_STEP = 20e-12
RUNS = 4
# A lag 1 ps off leaves about 36 aC a cycle. At tt and ff that outweighs the
# leakage which the static phase makes up for, so it sets the integer-mode
# figure there, near -80 dBc in the schematic runs of this bench; 0.5 ps
# cost a third run for half the seeds.
PHASE_TOLERANCE = {"integer": 1e-12, "fractional": 2e-12}

# Steps longer than about 5 ps near the PFD's edges end in a NaN inside the
# FinFET models (time step too small), and short steps over the whole cycle
# cost too much. A sine into a dummy capacitor, switched on in a window around
# each edge, bounds the step there to about 2 ps through the truncation error
# control, and the step grows to MAX_STEP in between. A PWL source would do
# it with breakpoints, but ngspice cuts the step to a tenth after each one.
MAX_STEP = 100e-12
TICK_PERIOD = 20e-12
TICK_CAPACITANCE = 10e-15
# The first offset pulse of a run can end 1.6 ns after its edge (seed 4 in
# the ss schematic run of this bench), so in fractional mode the bound holds
# to the falling edge.
RISING_WINDOW = {"integer": (-20e-12, 200e-12), "fractional": (-20e-12, TREF / 2)}
FALLING_WINDOW = (-20e-12, 80e-12)
START_WINDOW = {"integer": FALLING_WINDOW, "fractional": (-20e-12, OFFSET_ON - RELEASE + 200e-12)}
GRID_STEP = 1e-12
# The default chgtol of 10 fC lets the integration drop charge errors larger
# than the 0.1 fC lumps that set the integer-mode ripple. In the ss schematic
# runs of this bench that read the first harmonic 5 dB low.
OPTIONS = "chgtol=1e-16"

END = "SPUR_RUN_END"
WIRES = ("vctrl", "vc1", "vmid", "vbn_cp", "vbp_cp", "vbn_ring", "vbp_ring", "ref", "div",
         "up", "upb", "dn", "dnb")


class SpurError(RuntimeError):
    pass


# measurements

def uniform(time, value, start, cycles, period=TREF, step=GRID_STEP):
    """value on a uniform grid over whole periods from start, the end point left out."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 4:
        raise SpurError("waveform too short or columns of unequal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise SpurError("waveform holds a non-finite value")
    if np.any(np.diff(time) < 0):
        raise SpurError("waveform time runs backwards")
    if cycles < 2 or period <= 0:
        raise SpurError(f"{cycles} periods, at least 2 needed")
    stop = start + cycles * period
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise SpurError(f"window {start:.4g} to {stop:.4g} s outside the run")
    points = int(round(period / step))
    grid = start + np.arange(cycles * points) * (period / points)
    return grid, np.interp(grid, time, value), points


def detrended(time, value, start, cycles, period=TREF):
    """The waveform over whole periods with its ramp removed.

    The ramp is the line through the means of the first and the last period,
    which a periodic waveform leaves untouched.
    """
    grid, samples, points = uniform(time, value, start, cycles, period)
    means = samples.reshape(cycles, points).mean(axis=1)
    slope = (means[-1] - means[0]) / ((cycles - 1) * period)
    middle = start + cycles * period / 2
    return grid, samples - means.mean() - slope * (grid - middle)


def harmonic_amplitudes(time, value, start, cycles, harmonics=HARMONICS, period=TREF):
    """Peak amplitude of each harmonic 1 to harmonics of 1/period, ramp removed."""
    grid, samples = detrended(time, value, start, cycles, period)
    amplitudes = []
    for k in range(1, harmonics + 1):
        phasor = np.mean(samples * np.exp(-2j * np.pi * k * (grid - start) / period))
        amplitudes.append(2 * abs(phasor))
    return np.array(amplitudes)


def ripple(time, value, start, cycles, period=TREF):
    """Peak-to-peak of the waveform over whole periods, ramp removed."""
    _, samples = detrended(time, value, start, cycles, period)
    return float(np.ptp(samples))


# A tone V_k cos(2 pi k fref t) on vctrl moves the VCO frequency by Kvco V_k
# cos(...), so its phase swings by beta = Kvco V_k / (k fref) radians, and for
# small beta each sideband at k fref is J1(beta), about beta/2, of the carrier.
def spur_dbc(kvco, amplitude, harmonic, fref=FREF):
    """Narrowband FM sideband at harmonic times fref, in dBc, from Kvco in Hz/V and a peak amplitude in V."""
    values = (kvco, amplitude, fref)
    if not all(isinstance(x, (int, float, np.floating, np.integer)) and math.isfinite(x) for x in values):
        raise SpurError(f"spur from a missing or non-finite value: Kvco {kvco}, V {amplitude}")
    if kvco <= 0 or amplitude <= 0 or fref <= 0 or int(harmonic) != harmonic or harmonic < 1:
        raise SpurError(f"spur from Kvco {kvco}, V {amplitude}, harmonic {harmonic}")
    return 20 * math.log10(kvco * amplitude / (2 * harmonic * fref))


def worst_spur(spurs):
    """(dBc, key, harmonic) of the largest spur in {key: [dBc of harmonic 1, 2, ...]}."""
    if not spurs:
        raise SpurError("no spurs to judge")
    worst = None
    for key, values in spurs.items():
        values = list(values)
        if not values:
            raise SpurError(f"{key}: no harmonics")
        for index, value in enumerate(values, 1):
            if value is None or not math.isfinite(value):
                raise SpurError(f"{key}: harmonic {index} has no finite spur")
            if worst is None or value > worst[0]:
                worst = (float(value), key, index)
    return worst


def cycle_charges(time, vctrl, vc1, c1, c2, samples):
    """Net charge into the filter between consecutive sample times."""
    samples = np.asarray(samples, dtype=float)
    if len(samples) < 2 or np.any(np.diff(samples) <= 0):
        raise SpurError("charge samples too few or out of order")
    for wave in (time, vctrl, vc1):
        if not np.all(np.isfinite(np.asarray(wave, dtype=float))):
            raise SpurError("filter waveform holds a non-finite value")
    try:
        held = measure.filter_charge(time, vctrl, vc1, c1, c2, samples)
    except measure.MeasureError as error:
        raise SpurError(str(error)) from error
    return np.diff(held)


def secant_phase(phases, charges):
    """Divider lag at which the net charge per cycle is zero, on the line through two points.

    More lag widens UP, so the charge must rise with the lag.
    """
    (p0, p1), (q0, q1) = phases, charges
    if not all(math.isfinite(x) for x in (p0, p1, q0, q1)) or p0 == p1:
        raise SpurError("secant from a missing value or one phase")
    slope = (q1 - q0) / (p1 - p0)
    if slope <= 0:
        raise SpurError(f"charge falls with divider lag ({slope:.3g} C/s)")
    return p1 - q1 / slope, slope


def subcircuits(text):
    """{name: text} of every .subckt ... .ends block in a netlist."""
    found = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if current is not None:
                raise SpurError(f"subcircuit {current[0]} is not closed")
            current = (words[1].lower(), [line])
        elif current is not None:
            current[1].append(line)
            if words and words[0].lower() == ".ends":
                found[current[0]] = "\n".join(current[1]) + "\n"
                current = None
    if current is not None:
        raise SpurError(f"subcircuit {current[0]} is not closed")
    return found


def pulse_widths(time, wave, level, windows):
    """Time high within each window, from the threshold crossings."""
    return measure.widths_in_windows(measure.high_intervals(time, wave, level), windows)


# decks

class Copy:
    """One set of PFD, pump and bias, nominal (seed None) or with mismatch drawn from seed."""

    def __init__(self, seed=None):
        self.seed = seed
        self.solvers = ("klu", "")
        self.nodesets = None

    def cell(self, name):
        if self.seed is None or name not in DRAWN:
            return name
        return f"{name}_s{self.seed}"

    @property
    def label(self):
        return "nominal" if self.seed is None else f"seed {self.seed}"

    @property
    def folder(self):
        return "nominal" if self.seed is None else f"seed{self.seed}"


def drawn_cells(library, seeds):
    """Netlist text of the PFD, pump and bias with mismatch, one subcircuit per cell and seed.

    Each cell of a seed gets its own stream, so that no two cells share draws.
    """
    text = []
    for seed in seeds:
        for offset, name in enumerate(DRAWN):
            if name not in library:
                raise SpurError(f"netlists define no {name} cell")
            text.append(mismatch.draw(library[name], 100 * seed + offset, rename=f"{name}_s{seed}"))
    return "".join(text)


def edge_times(cycles):
    return [FIRST_EDGE + n * TREF for n in range(cycles + 1)]


def source(name, node, edges, lags):
    """A PWL clock, high until RELEASE, then a rising edge at each edge plus its lag."""
    points = ["0 {vdd}", f"{RELEASE:.6e} {{vdd}}", f"{RELEASE + EDGE:.6e} 0"]
    for edge, lag in zip(edges, lags):
        start = edge + lag
        points += [f"{start:.6e} 0", f"{start + EDGE:.6e} {{vdd}}",
                   f"{edge + TREF / 2:.6e} {{vdd}}", f"{edge + TREF / 2 + EDGE:.6e} 0"]
    return f"{name} {node} 0 pwl(" + " ".join(points) + ")"


def tick_lines(edges, shortest, longest, mode):
    """Step bound near every edge, the rising window stretched to cover every divider lag."""
    low, high = RISING_WINDOW[mode]
    rise = (low + min(shortest, 0.0), max(high, RISING_WINDOW["integer"][1] + max(longest, 0.0)))
    windows = [(RELEASE, START_WINDOW[mode])]
    for edge in edges:
        windows += [(edge, rise), (edge + TREF / 2, FALLING_WINDOW)]
    spans = [(centre + low, centre + high) for centre, (low, high) in windows]
    return spice.step_ticks(spans, TICK_PERIOD, TICK_CAPACITANCE)


def block_lines(copy, ports):
    cells = {name: copy.cell(name) for name in CELLS}

    def instance(name, renames):
        nodes = [renames.get(port, port) for port in ports[name]]
        return f"x{name} {' '.join(nodes)} {cells[name]}"

    lines = [f"* bias, PFD, pump and filter, {copy.label}",
             instance("bias", {"vss": "0", "en": "enable"}),
             instance("pfd", {"vss": "0", "en": "pump_en"}),
             instance("cp", {"vss": "0", "en": "pump_en", "vbn": "vbn_cp", "vbp": "vbp_cp"}),
             instance("lf", {"vss": "0"}),
             "",
             "* The ring's tie to vctrl is one gate, four orders below C2, and its",
             "* cell would cost a quarter of the deck's device evaluations, so only",
             "* its mirror gates on the bias outputs are kept.",
             "cring_n vbn_ring 0 1f",
             "cring_p vbp_ring 0 1f",
             "",
             "* wire loads between blocks"]
    return lines + [f"cw_{node} {node} 0 {{cwire}}" for node in WIRES]


def ports_of(library):
    ports = {}
    for name in CELLS:
        if name not in library:
            raise SpurError(f"netlists define no {name} cell")
        header = library[name].splitlines()[0].split()
        ports[name] = [word.lower() for word in header[2:] if "=" not in word]
    return ports


def offset_line(mode):
    """The offset enable, switched on after the PFD's release in fractional mode.

    With the offset on at the operating point, the offset's latch can settle
    half way between its states, and the first pulse then ends at an odd time.
    """
    if mode == "integer":
        return "vofs ofs 0 0"
    return f"vofs ofs 0 pwl(0 0 {OFFSET_ON:.6e} 0 {OFFSET_ON + EDGE:.6e} {{vdd}})"


def nodeset_cards(waves, held=("vctrl", "vc1")):
    """.nodeset cards at the first point of every node voltage in waves, but the nodes held
    by .ic and the device-internal nodes."""
    cards = []
    for name, wave in waves.items():
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if node == "time" or "#" in node or node in held or name.startswith("i("):
            continue
        value = float(np.asarray(wave, dtype=float)[0])
        if not math.isfinite(value):
            raise SpurError(f"operating point of {node} is not finite")
        cards.append(f".nodeset v({node})={value:.9g}")
    if not cards:
        raise SpurError("no node voltages for the operating point")
    return cards


def deck_text(bench, copy, lags, name, solver="klu", nodesets=(), record=False):
    """One transient of one copy; lags[n] is the divider lag at compared edge n.

    nodesets are cards added to the deck. With record every vector is
    written to op.raw too, whose first point is the operating point.
    """
    cycles = len(lags)
    edges = edge_times(cycles)[:-1]
    stop = edge_times(cycles)[-1] - QUIET + 0.05e-9
    band = bench.band
    os_code = run.TOS_CODE
    lines = [f"tupelo-tile reference spur, {bench.corner}, {bench.mode} mode, band {band}, "
             f"{copy.label}, written by model/spur_bench.py",
             f".include {bench.header}"]
    lines += [f".include {path}" for path in bench.netlists]
    if copy.seed is not None:
        lines.append(f".include {bench.drawn}")
    lines += [f".options method=trap {solver} {OPTIONS}",
              "",
              "* supplies; the operating point starts the bias",
              "vsupply vdd 0 {vdd}",
              "vbench vdd_bench 0 {vdd}",
              "",
              "* sequencer levels: pump on, preset and gear off",
              "venable enable 0 {vdd}",
              "vpump_en pump_en 0 {vdd}",
              "vpreset preset 0 0",
              "vpsel_lo psel_lo 0 0",
              "vpsel_hi psel_hi 0 0",
              "vgear gear 0 0",
              offset_line(bench.mode),
              f"vos0 os0 0 {{{os_code & 1}*vdd}}",
              f"vos1 os1 0 {{{(os_code >> 1) & 1}*vdd}}"]
    lines += ["",
              "* reference and divider through a source resistance and two inverters",
              ".subckt bench_inverter in out vdd",
              "nn out in 0 0 nmos_lvt l=20n nfin=4",
              "np out in vdd vdd pmos_lvt l=20n nfin=4",
              ".ends",
              source("vref", "ref_src", edges, [0.0] * cycles),
              source("vdiv", "div_src", edges, lags),
              f"rref ref_src ref_a {SOURCE_RESISTANCE}",
              "xref1 ref_a ref_b vdd_bench bench_inverter",
              "xref2 ref_b ref vdd_bench bench_inverter",
              "cref_b ref_b 0 0.5f",
              f"rdiv div_src div_a {SOURCE_RESISTANCE}",
              "xdiv1 div_a div_b vdd_bench bench_inverter",
              "xdiv2 div_b div vdd_bench bench_inverter",
              "cdiv_b div_b 0 0.5f",
              ""]
    lines += block_lines(copy, bench.ports) + [""]
    lines += ["* step bound near the edges"] + tick_lines(edges, min(lags), max(lags), bench.mode) + [""]
    lines += list(nodesets)
    lines.append(f".ic v(vctrl)={bench.vctrl:.6f} v(vc1)={bench.vctrl:.6f}")
    saved = "v(vctrl) v(vc1) v(ref) v(div) v(up) v(dn) v(xcp.osp)"
    # optran is switched off, so that a lost operating point goes on to the
    # next try at once rather than through a transient one that has never
    # found it here
    lines += [f".tran {GRID_STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}",
              ".control",
              "optran 1 1 1 0 10u 0",
              "save all" if record else f"save {saved}",
              "run",
              f"echo {END}",
              "let c1 = @c.xlf.c1[capacitance]",
              "let c2 = @c.xlf.c2[capacitance]",
              "echo FILTER c1 $&c1",
              "echo FILTER c2 $&c2",
              "rusage all",
              f"write {name}.raw {saved}",
              *(["write op.raw"] if record else []),
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", stop


class Bench:
    """What every run of one bench shares: corner, files, lock point and mode."""

    def __init__(self, corner, workdir, header, netlists, vdd, mode):
        self.corner = corner
        self.workdir = pathlib.Path(workdir).resolve()
        self.header = pathlib.Path(header).resolve()
        self.netlists = [pathlib.Path(path).resolve() for path in netlists]
        self.vdd = vdd
        self.mode = mode
        self.band = None
        self.vctrl = None
        library = {}
        for path in self.netlists:
            library.update(subcircuits(path.read_text()))
        self.library = library
        self.ports = ports_of(library)
        self.nominal_ready = threading.Event()
        self.nominal_cards = None
        self.drawn = self.workdir / "drawn_cells.spice"
        self.drawn.parent.mkdir(parents=True, exist_ok=True)
        self.drawn.write_text(drawn_cells(library, SEEDS))


def nominal_nodesets(bench):
    bench.nominal_ready.wait()
    if bench.nominal_cards is None:
        raise SpurError("the nominal copy has no operating point to start a seed from")
    return bench.nominal_cards


def filter_capacitors(log):
    """C1 and C2 of the lf cell as the run's log gives them."""
    values = {}
    for cap, value in re.findall(r"^FILTER (c[12]) (\S+)\s*$", log, re.M):
        try:
            values[cap] = float(value)
        except ValueError as error:
            raise SpurError(f"garbled filter capacitance {value!r}") from error
    for cap in ("c1", "c2"):
        if cap not in values or not math.isfinite(values[cap]) or values[cap] <= 0:
            raise SpurError(f"filter capacitance {cap} missing from the log or not positive")
    return values


def simulate(bench, copy, lags, name):
    """One transient of one copy with the divider lag at each edge; returns its waveforms and log.

    Some seeds at ff find no operating point under KLU, which the default
    sparse solver finds, so such a run is repeated with it, and so are the
    copy's later runs. From zero the operating point takes gmin stepping,
    150 to 2300 Newton iterations, against under 50 from the copy's own
    operating point as a nodeset, so the first run records it for the others.
    Seed 4 at ff with doubled wires found its operating point with neither
    solver, but at once from the nominal copy's, so a seed's first run tries
    that last.
    """
    folder = bench.workdir / copy.folder / name
    raw = folder / f"{name}.raw"
    record = copy.nodesets is None
    tries = [(solver, copy.nodesets or ()) for solver in copy.solvers]
    if record and copy.seed is not None:
        tries += [(solver, None) for solver in copy.solvers]
    try:
        for index, (solver, nodesets) in enumerate(tries):
            if nodesets is None:
                nodesets = nominal_nodesets(bench)
            text, stop = deck_text(bench, copy, lags, name, solver, nodesets, record)
            raw.unlink(missing_ok=True)
            try:
                log = spice.run(folder, name, text, end=END, error=SpurError)
                break
            except SpurError:
                output = (folder / f"{name}.log").read_text(errors="replace")
                if index == len(tries) - 1 or "operating point could not be simulated" not in output:
                    raise
        copy.solvers = copy.solvers[copy.solvers.index(solver):]
        try:
            waves = measure.read_raw(raw)
        except measure.MeasureError as error:
            raise SpurError(f"{copy.label}: {error}") from error
        if waves["time"][-1] < stop * (1 - 1e-9):
            raise SpurError(f"{copy.label}, {name}: transient stopped at {waves['time'][-1]:.4g} s")
        if record:
            try:
                copy.nodesets = nodeset_cards(measure.read_raw(folder / "op.raw"))
            except measure.MeasureError as error:
                raise SpurError(f"{copy.label}: {error}") from error
            # every vector of the run, some 3 MB, of which only the first point is used
            (folder / "op.raw").unlink()
    finally:
        if record and copy.seed is None:
            bench.nominal_cards = copy.nodesets
            bench.nominal_ready.set()
    capacitors = filter_capacitors(log)
    steps, cpu = spice.statistics(log, SpurError)
    return {"waves": waves, "c1": capacitors["c1"], "c2": capacitors["c2"], "steps": steps,
            "cpu": cpu, "lags": list(lags)}


def charges_of(result):
    waves = result["waves"]
    samples = np.array(edge_times(len(result["lags"]))) - QUIET
    return cycle_charges(waves["time"], waves["v(vctrl)"], waves["v(vc1)"], result["c1"],
                         result["c2"], samples)


def next_lag(points, slope):
    """Next lag towards zero charge from (lag, charge) points, and the slope used.

    Where the points bracket zero, the secant across the tightest bracket is
    taken, since near equal edges the PFD's reset makes the charge rise about
    twice as steeply as elsewhere and a fixed slope would then overshoot for
    ever. Otherwise the step from the point of least charge follows slope.
    """
    if not points or not all(math.isfinite(x) for point in points for x in point):
        raise SpurError("no lag and charge to search from")
    if not math.isfinite(slope) or slope <= 0:
        raise SpurError(f"charge falls with divider lag ({slope:.3g} C/s)")
    below = [point for point in points if point[1] < 0]
    above = [point for point in points if point[1] > 0]
    if below and above:
        low, high = max(below), min(above)
        if high[0] > low[0]:
            local = (high[1] - low[1]) / (high[0] - low[0])
            return low[0] - low[1] / local, local
    lag, charge = min(points, key=lambda point: abs(point[1]))
    return lag - charge / slope, slope


def static_phase(bench, copy):
    """Divider lag of zero net charge per cycle, and the run there.

    The first run holds the start lag for the settling cycles and one more,
    then moves it by SEARCH_STEP for a last cycle, and the secant through the
    last two cycles' charges gives the first root and the slope. Every later
    run holds the root for the settling and the measured cycles and is judged
    on its mean charge per measured cycle, and next_lag() gives the next root
    from all runs so far. The first run whose root next_lag() would move by
    less than PHASE_TOLERANCE is the periodic steady state. Returns (result,
    lag, that move, runs).
    """
    settle = SETTLE_CYCLES[bench.mode]
    start = START_PHASE[bench.mode]
    result = simulate(bench, copy, [start] * (settle + 1) + [start + SEARCH_STEP], "search")
    runs = [result]
    charges = charges_of(result)
    points = [(start, float(charges[-2])), (start + SEARCH_STEP, float(charges[-1]))]
    root, slope = secant_phase((start, start + SEARCH_STEP), (charges[-2], charges[-1]))

    cycles = settle + MEASURED_CYCLES
    for attempt in range(1, RUNS):
        result = simulate(bench, copy, [root] * cycles, f"lock{attempt}")
        runs.append(result)
        points.append((root, float(np.mean(charges_of(result)[settle:]))))
        following, _ = next_lag(points, slope)
        error = following - root
        if abs(error) <= PHASE_TOLERANCE[bench.mode]:
            return result, root, abs(error), runs
        root = following
    raise SpurError(f"{copy.label}: static phase still {error * 1e12:.2f} ps off after {RUNS} runs")


def copy_figures(bench, copy, result, kvco):
    """Spurs, ripple, lag and pulse widths of one copy over the measured cycles of its lock run."""
    waves = result["waves"]
    time = waves["time"]
    vctrl = waves["v(vctrl)"]
    cycles = len(result["lags"])
    settle = cycles - MEASURED_CYCLES
    start = edge_times(cycles)[settle] - QUIET
    amplitudes = harmonic_amplitudes(time, vctrl, start, MEASURED_CYCLES)
    spurs = [spur_dbc(kvco, float(v), k) for k, v in enumerate(amplitudes, 1)]

    level = bench.vdd / 2
    edges = np.array(edge_times(cycles)[settle:-1])
    try:
        reference = measure.rising_edges(time, waves["v(ref)"], level)
        divider = measure.rising_edges(time, waves["v(div)"], level)
        lags = measure.edge_offsets(reference, divider, edges, TREF)
        windows = [(edge - QUIET, edge - QUIET + TREF) for edge in edges]
        up = pulse_widths(time, waves["v(up)"], level, windows)
        dn = pulse_widths(time, waves["v(dn)"], level, windows)
        offset = pulse_widths(time, waves["v(xcp.osp)"], level, windows)
    except measure.MeasureError as error:
        raise SpurError(f"{copy.label}: {error}") from error
    if np.any(up <= 0) or np.any(dn <= 0):
        raise SpurError(f"{copy.label}: a measured cycle has no UP or no DN pulse")
    return {"spurs": spurs, "amplitudes": amplitudes,
            "ripple": ripple(time, vctrl, start, MEASURED_CYCLES),
            "lag": float(np.mean(lags)), "up": float(np.mean(up)), "dn": float(np.mean(dn)),
            "offset": float(np.mean(offset))}


def lock_copy(bench, copy, kvco):
    result, _, residual, runs = static_phase(bench, copy)
    figures = copy_figures(bench, copy, result, kvco)
    figures.update({"residual": residual, "runs": len(runs), "steps": sum(r["steps"] for r in runs)})
    return figures


def bench_run(bench):
    import ring

    cpu_start = spice.process_cpu()
    ratio = run.RATIO if bench.mode == "fractional" else NINT
    point = ring.find_operating_point(ratio * FREF, bench.header, bench.netlists, bench.workdir / "ring")
    bench.band, bench.vctrl = point["band"], point["vctrl"]
    kvco = point["kvco_hz_per_v"]
    if not (math.isfinite(kvco) and kvco > 0):
        raise SpurError(f"ring sweep gave Kvco {kvco} Hz/V")
    ring_cpu = spice.process_cpu() - cpu_start

    copies = [Copy()] + [Copy(seed) for seed in SEEDS]
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        jobs = [pool.submit(lock_copy, bench, copy, kvco) for copy in copies]
        try:
            figures = [job.result() for job in jobs]
        except BaseException:
            for job in jobs:
                job.cancel()
            raise

    # the nominal circuit counts too, as seed 0, since a seed's offsets can cancel its own
    nominal = figures[0]
    worst, seed, harmonic = worst_spur({copy.seed or 0: f["spurs"] for copy, f in zip(copies, figures)})
    worst_figures = figures[0 if seed == 0 else SEEDS.index(seed) + 1]
    out = {
        "ref_spur_dbc": worst,
        "ref_spur_nominal_dbc": worst_spur({"nominal": nominal["spurs"]})[0],
        "ripple_mv": worst_figures["ripple"] * 1e3,
        "static_phase_ps": nominal["lag"] * 1e12,
        "kvco_ghz_per_v": kvco / 1e9,
        "band": bench.band,
        "lock_vctrl_v": bench.vctrl,
        "divide_ratio": ratio,
        "worst_seed": seed,
        "worst_harmonic": harmonic,
        "nominal_ripple_mv": nominal["ripple"] * 1e3,
        "nominal_up_width_ps": nominal["up"] * 1e12,
        "nominal_dn_width_ps": nominal["dn"] * 1e12,
        "static_phase_least_ps": min(f["lag"] for f in figures) * 1e12,
        "static_phase_most_ps": max(f["lag"] for f in figures) * 1e12,
        "phase_residual_ps": max(f["residual"] for f in figures) * 1e12,
        "lock_runs_most": max(f["runs"] for f in figures),
        "time_steps": sum(f["steps"] for f in figures),
        "ring_cpu_s": ring_cpu,
        "cpu_s": spice.process_cpu() - cpu_start,
    }
    if bench.mode == "fractional":
        out["nominal_offset_width_ps"] = nominal["offset"] * 1e12
    for k, value in enumerate(nominal["spurs"], 1):
        out[f"nominal_spur_{k}_dbc"] = value
    return out


def print_figures(figures):
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fractional", action="store_true",
                        help="N = 19.25 with the pump offset on, at its quiescent point")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cwire", type=float)
    parser.add_argument("--workdir")
    args = parser.parse_args(argv)
    args.bench = "spur_frac" if args.fractional else "spur"
    try:
        s = run.setup(args)
        netlists = s.netlists if os.environ.get("SIGNOFF_NETLIST") else [
            run.BUILD / "netlist" / f"{cell}.spice" for cell in CELLS + ("ring",)]
        bench = Bench(s.corner, s.workdir, s.header, netlists, s.vdd,
                      "fractional" if args.fractional else "integer")
        figures = bench_run(bench)
    except (SpurError, run.BenchError, measure.MeasureError, mismatch.MismatchError, RuntimeError) as error:
        sys.exit(f"spur: {error}")
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
