#!/usr/bin/env python3
"""Pump bench: UP/DN mismatch over fixed seeds, and the PFD and pump's charge against phase."""
import math
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import behavioural  # noqa: E402
import blocks  # noqa: E402
import measure  # noqa: E402
import mismatch  # noqa: E402
import pump_dc  # noqa: E402
import run  # noqa: E402
import spice  # noqa: E402

SEEDS = tuple(range(1, 31))
# At ff some seeds' DC operating point is found by one solver and not the
# other (seed 26 only without KLU, seed 10 only with it), so a seed whose
# sweep fails is run once more on the next solver.
SOLVERS = ("klu", "sparse")
VCTRLS = (0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5)
VNOMINAL = 0.35
STATES = {"up": (1, 0), "dn": (0, 1)}
MARK = "TUPELO_PUMP_DONE"


class PumpBenchError(RuntimeError):
    pass


def subckt_text(netlists, name):
    """The lines of subcircuit name, from its .subckt line to its .ends."""
    start = re.compile(rf"^\.subckt\s+{re.escape(name)}\s", re.I)
    for path in netlists:
        lines = pathlib.Path(path).read_text().splitlines()
        for first, line in enumerate(lines):
            if start.match(line):
                for last in range(first + 1, len(lines)):
                    if re.match(r"^\.ends\b", lines[last], re.I):
                        return "\n".join(lines[first:last + 1]) + "\n"
                raise PumpBenchError(f"subcircuit {name} has no .ends")
    raise PumpBenchError(f"subcircuit {name} not found in {', '.join(map(str, netlists))}")


# mismatch

def copy_lines(netlists, tag, bias_name, cp_name):
    """One pump with its own bias cell as subcircuit pump_TAG, enabled, preset off."""
    bias_ports = behavioural.subckt_ports(netlists, "bias")
    cp_ports = behavioural.subckt_ports(netlists, "cp")
    bias_nodes = behavioural.map_nodes(bias_ports, {"vss": "0", "en": "vdd", "preset": "0",
                                                    "psel_lo": "0", "psel_hi": "0"})
    cp_nodes = behavioural.map_nodes(cp_ports, {"vss": "0", "vbn": "vbn_cp", "vbp": "vbp_cp"})
    return [f".subckt pump_{tag} vdd vctrl up upb dn dnb en gear ofs os0 os1",
            f"xbias {' '.join(bias_nodes)} {bias_name}",
            "cbn_ring vbn_ring 0 2f",
            "cbp_ring vbp_ring 0 2f",
            f"xcp {' '.join(cp_nodes)} {cp_name}",
            ".ends"]


def mismatch_deck(header, netlists, seeds, vctrls, solver="klu", states=("up", "dn"), nodesets=(),
                  record=False):
    """One pump a seed (None for nominal devices), all at one swept vctrl, each through its
    own ammeter.

    The DC sweep runs once for each of states, "up" with UP held on and "dn"
    with DN held on, and writes the ammeter currents to up.txt and dn.txt.
    nodesets are cards added to the deck. With record the deck only writes
    the operating point at the first vctrl of each state, to up_op.txt and
    dn_op.txt.
    """
    step = vctrls[1] - vctrls[0]
    if len(vctrls) < 2 or not np.allclose(np.diff(vctrls), step):
        raise PumpBenchError("vctrl points must be evenly spaced, two or more")
    lines = ["pump UP/DN mismatch over fixed seeds, written by model/pump_bench.py",
             f".include {pathlib.Path(header).resolve()}"]
    lines += [f".include {pathlib.Path(path).resolve()}" for path in netlists]

    # delvtrand sigma is 15 mV for one fin of one finger at 20 nm, over sqrt(nfin*nf*m*L/20 nm)
    bias = subckt_text(netlists, "bias")
    cp = subckt_text(netlists, "cp")
    tags = []
    for seed in seeds:
        if seed is None:
            tags.append("nominal")
            lines += copy_lines(netlists, "nominal", "bias", "cp")
            continue
        tags.append(f"s{seed}")
        # the two cells draw from different streams of the same seed
        lines.append(mismatch.draw(bias, seed, rename=f"bias_s{seed}").rstrip())
        lines.append(mismatch.draw(cp, 1000 + seed, rename=f"cp_s{seed}").rstrip())
        lines += copy_lines(netlists, f"s{seed}", f"bias_s{seed}", f"cp_s{seed}")

    lines += pump_dc.driver_lines(up="0", dn="0")
    lines += [
        "* Without a shunt on every node the operating point of some seeds is lost at ff.",
        "* 1 Tohm draws under 1 pA against the pump's 40 uA.",
        f".options {'klu ' if solver == 'klu' else ''}rshunt=1e12",
        "vsupply vdd 0 {vdd}",
        "vsweep vsweep 0 0.35",
        "* enabled, not in gear, offset off; both code bits high, so that no section floats",
        "ven en 0 {vdd}",
        "vgear gear 0 0",
        "vofs ofs 0 0",
        "vos0 os0 0 {vdd}",
        "vos1 os1 0 {vdd}",
    ]
    lines += list(nodesets)
    for tag in tags:
        # the ammeter's branch current is what the pump drives into its vctrl node
        lines += [f"vm_{tag} vctrl_{tag} vsweep 0",
                  f"x{tag} vdd vctrl_{tag} up upb dn dnb en gear ofs os0 os1 pump_{tag}"]

    vdd = behavioural.header_vdd(header)
    ammeters = " ".join(f"i(vm_{tag})" for tag in tags)
    # A failed operating point went on to a transient operating point that ran
    # 37000 iterations and failed too (ff, KLU), so that is switched off and
    # the next solver is tried at once.
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9", "optran 1 1 1 0 10u 0"]
    for state in states:
        up, dn = STATES[state]
        lines += [f"alter vup_n dc={(1 - up) * vdd:g}", f"alter vup_p dc={up * vdd:g}",
                  f"alter vdn_n dc={(1 - dn) * vdd:g}", f"alter vdn_p dc={dn * vdd:g}"]
        if record:
            lines += [f"alter vsweep dc={vctrls[0]:g}", "op", f"wrnodev {state}_op.txt", "destroy all"]
        else:
            lines += [f"dc vsweep {vctrls[0]:g} {vctrls[-1] + step / 4:g} {step:g}",
                      f"wrdata {state}.txt {ammeters}",
                      "destroy all"]
    lines += [f"echo {MARK}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", tags


def nodeset_lines(path, tag):
    """.nodeset cards for copy tag from the nominal copy's operating point as wrnodev wrote it."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PumpBenchError(f"{path}: no operating point file")
    cards = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        match = re.fullmatch(r"\.ic\s+v\((\S+)\)\s*=\s*(\S+)", line.strip())
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise PumpBenchError(f"{path}: garbled line {line.strip()!r}")
        node = re.sub(r"^xnominal\.", f"x{tag}.", match.group(1))
        node = f"vctrl_{tag}" if node == "vctrl_nominal" else node
        cards.append(f".nodeset v({node})={value:.9g}")
    if not cards:
        raise PumpBenchError(f"{path}: no node voltages")
    return cards


def read_sweep(path, tags, vctrls):
    """Branch currents of a wrdata file as an array [copy, point]; the sweep must match vctrls."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PumpBenchError(f"{path}: no sweep file")
    rows = path.read_text().split("\n")
    rows = [row.split() for row in rows if row.strip()]
    if len(rows) < 2:
        raise PumpBenchError(f"{path}: empty sweep")
    names = [name.lower() for name in rows[0]]
    wanted = [f"i(vm_{tag})" for tag in tags]
    if names[1:] != wanted:
        raise PumpBenchError(f"{path}: columns {names[1:4]}... differ from the pump copies")
    try:
        table = np.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError as error:
        raise PumpBenchError(f"{path}: garbled value ({error})") from error
    if table.ndim != 2 or table.shape[1] != len(names):
        raise PumpBenchError(f"{path}: ragged rows")
    if table.shape[0] != len(vctrls) or not np.allclose(table[:, 0], vctrls, atol=1e-6):
        raise PumpBenchError(f"{path}: sweep points {table[:, 0]} differ from {list(vctrls)}")
    if not np.all(np.isfinite(table)):
        raise PumpBenchError(f"{path}: non-finite current")
    return table[:, 1:].T


def mismatch_pct(iup, idn):
    """Largest |Iup - Idn| / mean(Iup, Idn) along the sweep, in percent, for each copy.

    iup and idn are [copy, point] arrays of the output current magnitudes.
    """
    iup = np.atleast_2d(np.asarray(iup, dtype=float))
    idn = np.atleast_2d(np.asarray(idn, dtype=float))
    if iup.shape != idn.shape or iup.size == 0:
        raise PumpBenchError("UP and DN tables differ in shape or are empty")
    if not (np.all(np.isfinite(iup)) and np.all(np.isfinite(idn))):
        raise PumpBenchError("non-finite pump current")
    if np.any(iup <= 0) or np.any(idn <= 0):
        raise PumpBenchError("a pump current is zero or of the wrong sign")
    return 100.0 * np.max(np.abs(iup - idn) / (0.5 * (iup + idn)), axis=1)


def worst_seed(seeds, values):
    """(seed, value) of the largest value."""
    seeds = list(seeds)
    values = np.asarray(values, dtype=float)
    if len(seeds) == 0 or len(seeds) != len(values):
        raise PumpBenchError("seeds and values differ in count or are empty")
    if not np.all(np.isfinite(values)):
        raise PumpBenchError("non-finite mismatch")
    index = int(np.argmax(values))
    return seeds[index], float(values[index])


def solve(folder, name, outputs, build):
    """Run the deck that build(solver) gives in folder on the first of SOLVERS that finds every
    operating point, and return the number of solvers that failed before it."""
    for attempt, solver in enumerate(SOLVERS):
        for output in outputs:
            (folder / output).unlink(missing_ok=True)
        try:
            spice.run(folder, f"{name}_{solver}", build(solver), end=MARK, error=PumpBenchError)
        except PumpBenchError:
            if attempt == len(SOLVERS) - 1:
                raise
            continue
        return attempt


def pump_mismatch(header, netlists, workdir, seeds=SEEDS, vctrls=VCTRLS):
    """UP and DN currents [copy, point] (A, positive), copy 0 nominal and then one a seed,
    and the number of decks that needed the second solver.

    Each copy gets a deck of its own, because at ff one copy whose operating
    point is hard to find stalled the DC sweep of a shared deck. From zero an
    operating point takes gmin stepping, some 300 to 900 Newton iterations,
    so one deck finds the nominal copy's, and every sweep starts from it as a
    nodeset. That needs a deck for each of UP and DN, and takes about 30.
    """
    workdir = pathlib.Path(workdir).resolve()
    nominal = workdir / "nominal"
    retries = solve(nominal, "operating_point", ["up_op.txt", "dn_op.txt"],
                    lambda solver: mismatch_deck(header, netlists, [None], vctrls, solver, record=True)[0])
    tables = {state: [] for state in STATES}
    for seed in (None,) + tuple(seeds):
        tag = "nominal" if seed is None else f"s{seed}"
        folder = workdir / tag
        for state in STATES:
            cards = nodeset_lines(nominal / f"{state}_op.txt", tag)
            retries += solve(folder, f"mismatch_{state}", [f"{state}.txt"],
                             lambda solver: mismatch_deck(header, netlists, [seed], vctrls, solver, (state,),
                                                          cards)[0])
            tables[state].append(read_sweep(folder / f"{state}.txt", [tag], vctrls)[0])
    iup, idn = branch_currents(np.array(tables["up"]), np.array(tables["dn"]))
    return iup, idn, retries


def branch_currents(up, dn):
    """UP and DN magnitudes from the ammeter currents with UP and with DN held on."""
    try:
        return pump_dc.currents_from_branch(up, dn)
    except pump_dc.PumpError as error:
        raise PumpBenchError(str(error)) from error


def bench_mismatch(header, netlists, workdir):
    iup, idn, retries = pump_mismatch(header, netlists, pathlib.Path(workdir) / "mismatch")
    spread = mismatch_pct(iup, idn)
    seed, worst = worst_seed(SEEDS, spread[1:])
    return {"mismatch_pct": worst,
            "mismatch_nominal_pct": float(spread[0]),
            "worst_seed": seed,
            "iup_ua": float(np.interp(VNOMINAL, VCTRLS, iup[0])) * 1e6,
            "idn_ua": float(np.interp(VNOMINAL, VCTRLS, idn[0])) * 1e6,
            "solver_retries": retries}


# charge against phase

TREF = 1 / run.FREF
ENABLE_AT = 1e-9
FIRST_EDGE = 2e-9
EDGE = 20e-12
DIV_HIGH = 0.5e-9
# Each cycle's window opens 1.7 ns before its reference edge, so a divider
# edge up to PHASE_LIMIT early and the reference's falling edge (2 ns after
# its rise) both fall inside it.
WINDOW_LEAD = 1.7e-9
PHASE_LIMIT = 1.5e-9
PHASE_TOLERANCE = 2e-12
# The released sections of the offset delay line float, and their level
# depends on history: the ramp pumps a section down through its junction.
# From vdd the offset charge drifts for tens of cycles (0.9 fC over 24 cycles
# at tt, schematic), from 0 V it moves by under 0.01 fC a cycle after three
# (ss and ff, schematic), so the operating point is taken with them at 0 V and
# the fractional mode gets three warm-up cycles.
WARMUP = {False: 1, True: 3}
PFD_HIGH = ("a_r", "a_d", "a_e", "qub", "qdb", "qeb")
PFD_LOW = ("qu", "qd", "qe", "rst", "rstb", "qut", "qdt")


def cycle_edges(count):
    """Reference edges of count compared cycles, the first one period after the PFD's release."""
    return FIRST_EDGE + TREF * (1 + np.arange(count))


def divider_source(phases):
    """PWL points of the divider source, one edge a compared cycle."""
    points = [(0.0, 0)]
    for edge, phase in zip(cycle_edges(len(phases)), phases):
        rise = edge + phase
        points += [(rise, 0), (rise + EDGE, 1), (rise + EDGE + DIV_HIGH, 1), (rise + 2 * EDGE + DIV_HIGH, 0)]
    return " ".join(f"{t:.6e} {{{level}*vdd}}" for t, level in points)


def offset_source(offset_from, count):
    """ofs low, high from the start (offset_from 0), or rising before cycle offset_from."""
    if offset_from is None:
        return "0"
    if isinstance(offset_from, bool) or not 0 <= offset_from < count:
        raise PumpBenchError(f"the offset must start within the {count} cycles")
    if offset_from == 0:
        return "{vdd}"
    start = cycle_edges(count)[offset_from] - WINDOW_LEAD
    return f"pwl(0 0 {start:.6e} 0 {start + EDGE:.6e} {{vdd}})"


def charge_deck(header, netlists, vctrl, offset_from, phases, raw):
    """PFD, pump and bias on transistors, vctrl held, ref and div through equal inverter pairs."""
    stop = cycle_edges(len(phases))[-1] + TREF - WINDOW_LEAD + 50e-12
    pfd_ports = behavioural.subckt_ports(netlists, "pfd")
    cp_ports = behavioural.subckt_ports(netlists, "cp")
    bias_ports = behavioural.subckt_ports(netlists, "bias")
    pfd_nodes = behavioural.map_nodes(pfd_ports, {"vss": "0", "en": "pump_en"})
    cp_nodes = behavioural.map_nodes(cp_ports, {"vss": "0", "en": "pump_en", "vbn": "vbn_cp",
                                                 "vbp": "vbp_cp"})
    bias_nodes = behavioural.map_nodes(bias_ports, {"vss": "0", "en": "vdd"})
    os0, os1 = run.TOS_CODE & 1, (run.TOS_CODE >> 1) & 1
    released = [bit for bit, on in enumerate((os0, os1)) if not on]
    vdd = behavioural.header_vdd(header)
    lines = ["PFD and pump charge against phase, written by model/pump_bench.py",
             f".include {pathlib.Path(header).resolve()}"]
    lines += [f".include {pathlib.Path(path).resolve()}" for path in netlists]
    lines += [
        ".options method=trap klu",
        "vsupply vdd 0 {vdd}",
        "vbench vdd_bench 0 {vdd}",
        ".subckt bench_inverter in out vdd",
        "nn out in 0 0 nmos_lvt l=20n nfin=4",
        "np out in vdd vdd pmos_lvt l=20n nfin=4",
        ".ends",
        f"vclock clock 0 pulse(0 {{vdd}} {FIRST_EDGE:.6e} {EDGE:g} {EDGE:g} {TREF / 2 - EDGE:.6e} {TREF:.6e})",
        f"vclock_div clock_div 0 pwl({divider_source(phases)})",
        "rref clock ref_a 200",
        "rdiv clock_div div_a 200",
        "xref1 ref_a ref_b vdd_bench bench_inverter",
        "xref2 ref_b ref vdd_bench bench_inverter",
        "xdiv1 div_a div_b vdd_bench bench_inverter",
        "xdiv2 div_b div vdd_bench bench_inverter",
        "cref_a ref_a 0 0.5f",
        "cdiv_a div_a 0 0.5f",
        "cref_b ref_b 0 0.5f",
        "cdiv_b div_b 0 0.5f",
        "* logic levels, driven like the sequencer's outputs; the PFD releases on the next",
        "* falling edge of ref after pump_en rises",
        f"vpump_en pump_en 0 pwl(0 0 {ENABLE_AT:.6e} 0 {ENABLE_AT + EDGE:.6e} {{vdd}})",
        "vgear gear 0 0",
        f"vofs ofs 0 {offset_source(offset_from, len(phases))}",
        f"vos0 os0 0 {{{os0}*vdd}}",
        f"vos1 os1 0 {{{os1}*vdd}}",
        "vpreset preset 0 0",
        "vpsel_lo psel_lo 0 0",
        "vpsel_hi psel_hi 0 0",
        f"xbias {' '.join(bias_nodes)} bias",
        f"xpfd {' '.join(behavioural.map_nodes(pfd_nodes, {'ref': 'ref', 'div': 'div'}))} pfd",
        f"xcp {' '.join(cp_nodes)} cp",
        "cbias_ring_n vbn_ring 0 1f",
        "cbias_ring_p vbp_ring 0 1f",
        "cvmid vmid 0 1f",
        f"vhold vctrl 0 {vctrl:.6g}",
        "* the PFD's cleared state as a first guess; at ff the operating point is not found without it",
        ".nodeset " + " ".join(f"v(xpfd.{node})={vdd:g}" for node in PFD_HIGH),
        ".nodeset " + " ".join(f"v(xpfd.{node})=0" for node in PFD_LOW),
    ]
    if released:
        lines.append(".ic " + " ".join(f"v(xcp.k{bit})=0" for bit in released))
    lines += [
        f".tran 1e-12 {stop:.6e} 0 {blocks.MAX_STEP:.3e}",
        ".control",
        "save v(ref) v(div) i(vhold)",
        "run",
        f"write {raw} v(ref) v(div) i(vhold)",
        f"echo {MARK}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", stop


def window_charges(time, current, edges):
    """Charge into vctrl in each cycle, from WINDOW_LEAD before its reference edge to as long
    before the next."""
    starts = np.append(np.asarray(edges, dtype=float), edges[-1] + TREF) - WINDOW_LEAD
    try:
        return blocks.cycle_charges(time, current, starts)
    except blocks.BlockError as error:
        raise PumpBenchError(str(error)) from error


def check_phases(waves, edges, phases, level):
    """The phases at the PFD inputs must be the ones asked for."""
    try:
        reference = measure.rising_edges(waves["time"], waves["v(ref)"], level)
        divider = measure.rising_edges(waves["time"], waves["v(div)"], level)
        found = measure.edge_offsets(reference, divider, edges, TREF)
    except (KeyError, measure.MeasureError) as error:
        raise PumpBenchError(f"PFD input edges: {error}") from error
    worst = float(np.max(np.abs(found - np.asarray(phases))))
    if worst > PHASE_TOLERANCE:
        raise PumpBenchError(f"phase at the PFD inputs off by {worst * 1e12:.2f} ps")


def cycle_charges(header, netlists, workdir, vdd, vctrl, offset_from, phases):
    """Net charge into vctrl (C) in each compared cycle, one cycle a phase, in order.

    The offset is off throughout with offset_from None, and on from cycle
    offset_from otherwise.
    """
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or phases.size == 0 or not np.all(np.isfinite(phases)):
        raise PumpBenchError("phases must be a non-empty list of finite times")
    if np.any(np.abs(phases) > PHASE_LIMIT):
        raise PumpBenchError(f"phases must lie within {PHASE_LIMIT * 1e9:g} ns")
    if abs(behavioural.header_vdd(header) - vdd) > 1e-6:
        raise PumpBenchError(f"vdd {vdd} V differs from the header's {behavioural.header_vdd(header)} V")
    workdir = pathlib.Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    raw = workdir / "charge.raw"
    if raw.exists():
        raw.unlink()
    text, stop = charge_deck(header, netlists, vctrl, offset_from, phases, raw.name)
    spice.run(workdir, "charge", text, end=MARK, error=PumpBenchError)
    try:
        waves = measure.read_raw(raw)
    except measure.MeasureError as error:
        raise PumpBenchError(str(error)) from error
    if waves["time"][-1] < stop * (1 - 1e-6):
        raise PumpBenchError(f"transient stopped at {waves['time'][-1]:.4g} s")
    edges = cycle_edges(len(phases))
    check_phases(waves, edges, phases, vdd / 2)
    return window_charges(waves["time"], waves["i(vhold)"], edges)


def charge_curve(header, netlists, workdir, vdd, vctrl, offset, phases, warmup=None):
    """Net charge a reference cycle into vctrl (C, UP minus DN) at each phase (s, divider lag).

    The PFD and pump run on transistors with nominal devices and their bias
    cell, vctrl held at vctrl. offset True is fractional mode with the offset
    at code run.TOS_CODE, False integer mode. Each phase gets its own cycle,
    in the order given, after warmup cycles at the first phase (WARMUP by default).
    """
    warmup = WARMUP[bool(offset)] if warmup is None else int(warmup)
    if warmup < 1:
        raise PumpBenchError("at least one warm-up cycle, the PFD's first comparison is not steady")
    phases = list(np.atleast_1d(np.asarray(phases, dtype=float)))
    if not phases:
        raise PumpBenchError("phases must be a non-empty list of finite times")
    charges = cycle_charges(header, netlists, workdir, vdd, vctrl, 0 if offset else None,
                            phases[:1] * warmup + phases)
    return charges[warmup:]


def quiescent_phase(phases, charges):
    """Phase at which the net charge crosses zero, interpolated; the charge must rise with phase."""
    phases = np.asarray(phases, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if phases.shape != charges.shape or phases.size < 2:
        raise PumpBenchError("charge curve shorter than two points or of unequal length")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(charges))):
        raise PumpBenchError("non-finite point on the charge curve")
    order = np.argsort(phases)
    phases, charges = phases[order], charges[order]
    if np.any(np.diff(phases) <= 0) or np.any(np.diff(charges) <= 0):
        raise PumpBenchError("net charge does not rise with divider lag")
    if not charges[0] < 0 < charges[-1]:
        raise PumpBenchError("the charge curve does not cross zero")
    return float(np.interp(0.0, charges, phases))


def line_slope(phases, charges):
    if len(phases) < 2:
        raise PumpBenchError("fewer than two points for a slope")
    return float(np.polyfit(phases, charges, 1)[0])


def curve_summary(phases, charges, window):
    """Quiescent phase (s), slope below and above it (C/s) and the largest deviation from the
    best straight line (C) over the points within window of the quiescent phase."""
    phases = np.asarray(phases, dtype=float)
    charges = np.asarray(charges, dtype=float)
    center = quiescent_phase(phases, charges)
    inside = np.abs(phases - center) <= window
    below = inside & (phases <= center)
    above = inside & (phases >= center)
    if inside.sum() < 3:
        raise PumpBenchError("fewer than three points near the quiescent phase")
    fit = np.polyfit(phases[inside], charges[inside], 1)
    deviation = float(np.max(np.abs(charges[inside] - np.polyval(fit, phases[inside]))))
    return center, line_slope(phases[below], charges[below]), line_slope(phases[above], charges[above]), deviation


TVCO = 1 / (run.RATIO * run.FREF)
SPAN = 2 * TVCO
# The pair at a quarter period brackets the integer mode's kink. The
# fractional grid is fixed, so that one deck runs both modes; it keeps two
# points on each side within two periods for a quiescent phase anywhere from
# 1.75 to 4.75 VCO periods (364 to 987 ps).
INTEGER_GRID = np.array([-2, -1, -0.25, 0.25, 1, 2]) * TVCO
OFFSET_GRID = np.arange(0.75, 6, 1.0) * TVCO


def summary_figures(tag, phases, charges):
    center, below, above, deviation = curve_summary(phases, charges, SPAN)
    return {f"{tag}_quiescent_ps": center * 1e12,
            f"{tag}_slope_below_fc_per_ps": below * 1e3,
            f"{tag}_slope_above_fc_per_ps": above * 1e3,
            f"{tag}_nonlinearity_fc": deviation * 1e15}


def charge_summary(header, netlists, workdir, vdd):
    """Both modes in one deck at vctrl VNOMINAL: the integer grid, then the offset on and the
    fractional grid after its warm-up."""
    integer = [INTEGER_GRID[0]] * WARMUP[False] + list(INTEGER_GRID)
    offset = [OFFSET_GRID[0]] * WARMUP[True] + list(OFFSET_GRID)
    charges = cycle_charges(header, netlists, pathlib.Path(workdir) / "charge", vdd, VNOMINAL, len(integer),
                            integer + offset)
    integer_charges, offset_charges = charges[:len(integer)], charges[len(integer):]
    figures = summary_figures("int", INTEGER_GRID, integer_charges[WARMUP[False]:])
    figures.update(summary_figures("frac", OFFSET_GRID, offset_charges[WARMUP[True]:]))
    # how far the offset still moved in the last warm-up cycle
    figures["frac_drift_fc"] = (offset_charges[WARMUP[True] - 1] - offset_charges[WARMUP[True] - 2]) * 1e15
    return figures


def setup():
    if os.environ.get("SIGNOFF_HEADER"):
        return (pathlib.Path(os.environ["SIGNOFF_HEADER"]), [pathlib.Path(os.environ["SIGNOFF_NETLIST"])],
                pathlib.Path(os.environ["SIGNOFF_DIR"]))
    raise PumpBenchError("run under signoff (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR)")


def main():
    try:
        header, netlists, workdir = setup()
        vdd = behavioural.header_vdd(header)
        start = spice.children_cpu()
        figures = bench_mismatch(header, netlists, workdir)
        middle = spice.children_cpu()
        figures.update(charge_summary(header, netlists, workdir, vdd))
        end = spice.children_cpu()
        figures.update(mismatch_cpu_s=middle - start, charge_cpu_s=end - middle, cpu_s=end - start)
    except (PumpBenchError, spice.SpiceError, mismatch.MismatchError, behavioural.ModelError) as error:
        sys.exit(f"pump: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
