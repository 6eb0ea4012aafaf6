"""PFD, pump and bias parameters of the behavioural loop, measured on transistors at one corner."""
import dataclasses
import pathlib

import numpy as np

import behavioural
import measure as waveforms
import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
PUMP_VCTRLS = (0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5)
VHOLD = 0.35
OS_CODE = 1
FIRST_EDGE = 2e-9
EDGE = 20e-12
# The run starts from its operating point with the PFD cleared, and the PFD
# releases on the first fall of ref. At ff the net charge without the offset
# still moves by up to 0.1 fC a cycle after that (0.24, 0.24, 0.12, 0.07 fC,
# schematic), so the compared cycles start at SETTLE.
SETTLE = 12e-9
CYCLES = 3
# The released sections of the offset delay line float, and their level
# depends on history. From the operating point, where they sit near vdd, the
# offset charge settled 1.2% above its value from 0 V (tt, schematic). They
# start at 0 V, as after power-up and in every transistor run from rest, and
# the first offset cycle is left out (0.15 fC more at tt, 0.21 at ff).
OFFSET_WARMUP = 1
OFFSET_CYCLES = 2
# The PFD stalled the time step (time step too small) at a 10 ps bound, and at 4 ps at ff.
MAX_STEP = 3.5e-12
LAG = 5e-12
# Only the edges need a short step. A sine into a dummy capacitor, on only in
# a window around each edge, holds the step there to about 3 ps through the
# truncation error control, and between the windows the step grows to
# QUIET_STEP. The offset pulse ends up to 1.6 ns after its edge, so with the
# offset on a window stays open until the reference falls.
TICK_PERIOD = 25e-12
TICK_CAPACITANCE = 10e-15
QUIET_STEP = 100e-12
# At ss with doubled wire loads UP and DN fall 200 ps after the reference
# edge, where its window ends. A 300 ps window moved treset by 0.2% and
# stalled the time step at ff, so only the run goes on to TAIL past the last
# edge, to see its pulses end.
EDGE_WINDOW = (-20e-12, 200e-12)
TAIL = 300e-12
PFD_HIGH = ("a_r", "a_d", "a_e", "qub", "qdb", "qeb")
PFD_LOW = ("qu", "qd", "qe", "rst", "rstb", "qut", "qdt")


class BlockError(RuntimeError):
    pass


def pulse_widths(time, value, level):
    """Widths of the high pulses of value, each from a rising to the next falling crossing."""
    rising = waveforms.rising_edges(time, value, level, hysteresis=0.05 * level)
    falling = waveforms.rising_edges(time, -np.asarray(value, dtype=float), -level, hysteresis=0.05 * level)
    widths = []
    for start in rising:
        after = falling[falling > start]
        if len(after):
            widths.append((start, after[0] - start))
    return widths


def reset_delay(time, up, dn, level, start):
    """UP/DN overlap with the inputs nearly coinciding, the shorter pulse of each cycle after start.

    The later input's pulse lasts exactly the reset delay. Each cycle must show
    one UP and one DN pulse that differ by at most a third, or the inputs were
    too far apart.
    """
    ups = [width for edge, width in pulse_widths(time, up, level) if edge > start]
    dns = [width for edge, width in pulse_widths(time, dn, level) if edge > start]
    if len(ups) < 2 or len(ups) != len(dns):
        raise BlockError(f"{len(ups)} UP and {len(dns)} DN pulses, expected equal counts of 2 or more")
    ups, dns = np.array(ups), np.array(dns)
    if np.any(np.abs(ups - dns) > 0.33 * np.maximum(ups, dns)):
        raise BlockError("UP and DN pulses differ, the PFD inputs do not coincide")
    return float(np.mean(np.minimum(ups, dns)))


def cycle_charges(time, current, starts):
    """Charge that current carries in each interval between consecutive starts."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    charges = []
    for begin, end in zip(starts[:-1], starts[1:]):
        if begin < time[0] or end > time[-1]:
            raise BlockError("charge window outside the run")
        inside = (time > begin) & (time < end)
        t = np.concatenate([[begin], time[inside], [end]])
        i = np.concatenate([[np.interp(begin, time, current)], current[inside],
                            [np.interp(end, time, current)]])
        charges.append(np.trapezoid(i, t))
    return np.array(charges)


def offset_width(charges_off, charges_on, idn):
    """Offset pulse width from the net pump charge a cycle without and with the offset.

    The charges are into vctrl (C), idn the pump's DN current at the same vctrl
    (A, positive). The offset sinks charge, so the difference must be positive.
    """
    if len(charges_off) < 2 or len(charges_on) < 2:
        raise BlockError("too few cycles for the offset charge")
    if idn <= 0:
        raise BlockError(f"DN current {idn} A is not positive")
    removed = float(np.median(charges_off) - np.median(charges_on))
    if removed <= 0:
        raise BlockError(f"the offset removed {removed:.3g} C a cycle, expected a sink")
    return removed / idn


def timeline():
    """(time the offset turns on, stop) of the PFD run.

    The offset turns on as ref falls, CYCLES cycles after SETTLE, and the run
    ends just after the reference edge that closes the last offset cycle.
    """
    tref = 1 / behavioural.FREF
    ofs_on = SETTLE + CYCLES * tref
    last_edge = ofs_on + tref / 2 + (OFFSET_WARMUP + OFFSET_CYCLES) * tref
    return ofs_on, last_edge + TAIL


def edge_windows(ofs_on, stop):
    """(start, stop) around every edge of the PFD run, in time order.

    Each reference edge (with the div edge LAG after it) and each fall of
    the reference gets a window, and with the offset on a second window runs
    from the reference edge to the fall. Windows are not merged, because a
    long window's sine fades in over a tenth of its width.
    """
    tref = 1 / behavioural.FREF
    windows = [(0.0, EDGE_WINDOW[1]), (ofs_on + EDGE_WINDOW[0], ofs_on + EDGE_WINDOW[1])]
    edge = FIRST_EDGE
    while edge < stop:
        fall = edge + tref / 2
        windows += [(edge + EDGE_WINDOW[0], edge + LAG + EDGE_WINDOW[1]),
                    (fall + EDGE_WINDOW[0], fall + EDGE_WINDOW[1])]
        if edge > ofs_on:
            windows.append((edge + EDGE_WINDOW[1] / 2, fall))
        edge += tref
    return sorted(windows)


def tick_lines(windows):
    """Dummy sources whose sine, on only inside windows, bounds the step there."""
    return spice.step_ticks(windows, TICK_PERIOD, TICK_CAPACITANCE)


def released_sections(netlists, os_code):
    """Nodes of the offset code sections that os_code leaves floating, checked in the cp cell."""
    nodes = [f"k{bit}" for bit in (0, 1) if not (os_code >> bit) & 1]
    text = "\n".join(pathlib.Path(path).read_text().lower() for path in netlists)
    body = text.split(".subckt cp ", 1)[-1].split(".ends", 1)[0] if ".subckt cp " in text else ""
    for node in nodes:
        if node not in body.split():
            raise BlockError(f"the cp cell has no offset section node {node}")
    return nodes


def deck_text(header, netlists, os_code, raw, gear=False, windowed=True, gmin_stepping=False):
    """PFD and pump with the bias, ref and div from one source through equal inverter pairs.

    windowed bounds the step only around the edges, otherwise the step is
    held to MAX_STEP throughout. gmin_stepping lets ngspice try gmin stepping
    for the operating point before source stepping.
    """
    tref = 1 / behavioural.FREF
    ofs_on, stop = timeline()
    vdd = behavioural.header_vdd(header)
    pfd_ports = behavioural.subckt_ports(netlists, "pfd")
    cp_ports = behavioural.subckt_ports(netlists, "cp")
    bias_ports = behavioural.subckt_ports(netlists, "bias")
    pfd_nodes = behavioural.map_nodes(pfd_ports, {"vss": "0", "en": "pump_en"})
    cp_nodes = behavioural.map_nodes(cp_ports, {"vss": "0", "en": "pump_en", "vbn": "vbn_cp",
                                                 "vbp": "vbp_cp"})
    bias_nodes = behavioural.map_nodes(bias_ports, {"vss": "0", "en": "enable"})
    os0, os1 = os_code & 1, (os_code >> 1) & 1
    released = released_sections(netlists, os_code)
    high = f"{tref / 2 - EDGE:.6e}"
    lines = ["PFD reset delay and pump offset, written by model/blocks.py",
             f".include {pathlib.Path(header).resolve()}"]
    lines += [f".include {pathlib.Path(path).resolve()}" for path in netlists]
    lines += [
        ".options method=trap klu" + ("" if gmin_stepping else " gminsteps=0"),
        "vsupply vdd 0 {vdd}",
        "vbench vdd_bench 0 {vdd}",
        ".subckt bench_inverter in out vdd",
        "nn out in 0 0 nmos_lvt l=20n nfin=4",
        "np out in vdd vdd pmos_lvt l=20n nfin=4",
        ".ends",
        "* div a little after ref, because exactly coinciding edges stalled the time step",
        f"vclock clock 0 pulse(0 {{vdd}} {FIRST_EDGE:.6e} {EDGE:g} {EDGE:g} {high} {tref:.6e})",
        f"vclock_late clock_late 0 pulse(0 {{vdd}} {FIRST_EDGE + LAG:.6e} {EDGE:g} {EDGE:g} {high} {tref:.6e})",
        "rref clock ref_a 200",
        "rdiv clock_late div_a 200",
        "xref1 ref_a ref_b vdd_bench bench_inverter",
        "xref2 ref_b ref vdd_bench bench_inverter",
        "xdiv1 div_a div_b vdd_bench bench_inverter",
        "xdiv2 div_b div vdd_bench bench_inverter",
        "cref_a ref_a 0 0.5f",
        "cdiv_a div_a 0 0.5f",
        "cref_b ref_b 0 0.5f",
        "cdiv_b div_b 0 0.5f",
        "* logic levels from the sequencer, driven like its outputs",
        "venable enable 0 {vdd}",
        "vpump_en pump_en 0 {vdd}",
        "vpreset preset 0 0",
        "vpsel_lo psel_lo 0 0",
        "vpsel_hi psel_hi 0 0",
        f"vgear gear 0 {'{vdd}' if gear else 0}",
        f"vofs ofs 0 pwl(0 0 {ofs_on:.6e} 0 {ofs_on + EDGE:.6e} {{vdd}})",
        f"vos0 os0 0 {{{os0}*vdd}}",
        f"vos1 os1 0 {{{os1}*vdd}}",
        f"xbias {' '.join(bias_nodes)} bias",
        f"xpfd {' '.join(behavioural.map_nodes(pfd_nodes, {'ref': 'ref', 'div': 'div'}))} pfd",
        f"xcp {' '.join(cp_nodes)} cp",
        "cbias_ring_n vbn_ring 0 1f",
        "cbias_ring_p vbp_ring 0 1f",
        "cvmid vmid 0 1f",
        f"vhold vctrl 0 {VHOLD}",
        "* the PFD's cleared state as a first guess for the operating point",
        ".nodeset " + " ".join(f"v(xpfd.{node})={vdd:g}" for node in PFD_HIGH),
        ".nodeset " + " ".join(f"v(xpfd.{node})=0" for node in PFD_LOW),
    ]
    if released:
        lines.append(".ic " + " ".join(f"v(xcp.{node})=0" for node in released))
    if windowed:
        lines += ["* step bound near the edges"] + tick_lines(edge_windows(ofs_on, stop))
    lines += [
        f".tran 1e-12 {stop:.6e} 0 {QUIET_STEP if windowed else MAX_STEP:.3e}",
        ".control",
        "save v(ref) v(div) v(up) v(dn) i(vhold)",
        "run",
        f"write {raw} v(ref) v(div) v(up) v(dn) i(vhold)",
        "echo TUPELO_BLOCKS_DONE",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", stop, ofs_on


def simulate(header, netlists, workdir, os_code=OS_CODE, gear=False):
    """Run the PFD and offset deck; returns (waves, stop, time the offset turns on).

    A run whose operating point source stepping alone does not find is run
    again with gmin stepping first, and a windowed run that stalls is run
    again with the step held to MAX_STEP throughout, each in a folder of its own.
    """
    # At tt and ss gmin stepping failed before source stepping found the
    # operating point, and took four fifths of its 7 CPU-s. At ff source
    # stepping alone fails and gmin stepping succeeds.
    # Note that the bounded run is no exact stand-in at ff. There its offset
    # charge still moved by 1.3% from the second to the third offset cycle,
    # and its tos came out 2.3% above the windowed run's, which matched the
    # earlier runs from rest within 0.01% (schematic).
    folder = pathlib.Path(workdir).resolve()
    windowed, gmin_stepping = True, False
    while True:
        try:
            return simulate_once(header, netlists, folder, os_code, gear, windowed, gmin_stepping)
        except BlockError:
            log = folder / "blocks.log"
            text = log.read_text(errors="replace") if log.is_file() else ""
            if "operating point could not be simulated" in text:
                if gmin_stepping:
                    raise
                gmin_stepping, folder = True, folder / "gmin"
            elif windowed and "Timestep too small" in text:
                windowed, folder = False, folder / "bounded"
            else:
                raise


def simulate_once(header, netlists, workdir, os_code, gear, windowed, gmin_stepping):
    workdir.mkdir(parents=True, exist_ok=True)
    text, stop, ofs_on = deck_text(header, netlists, os_code, "blocks.raw", gear, windowed, gmin_stepping)
    raw = workdir / "blocks.raw"
    if raw.exists():
        raw.unlink()
    spice.run(workdir, "blocks", text, end="TUPELO_BLOCKS_DONE", error=BlockError)
    waves = waveforms.read_raw(raw)
    if waves["time"][-1] < stop * (1 - 1e-6):
        raise BlockError(f"transient stopped at {waves['time'][-1]:.4g} s")
    return waves, stop, ofs_on


def cycle_starts(time, ref, level, ofs_on):
    """Starts of the compared cycles without and with the offset, each just before a reference edge."""
    tref = 1 / behavioural.FREF
    starts = waveforms.rising_edges(time, ref, level) - 0.5e-9
    before = starts[(starts > SETTLE) & (starts < ofs_on - 0.5e-9)]
    after = starts[starts > ofs_on + 1e-9 + OFFSET_WARMUP * tref]
    return before, after


def pfd_and_offset(header, netlists, workdir, idn, os_code=OS_CODE, gear=False):
    """(treset, tos) in seconds; idn is the DN current at VHOLD that turns charge into width.

    With gear the pump runs in gear, and idn must be the DN current in gear.
    """
    vdd = behavioural.header_vdd(header)
    waves, stop, ofs_on = simulate(header, netlists, workdir, os_code, gear)
    time = waves["time"]
    level = vdd / 2
    treset = reset_delay(time, waves["v(up)"], waves["v(dn)"], level, SETTLE)

    before, after = cycle_starts(time, waves["v(ref)"], level, ofs_on)
    if len(before) != CYCLES or len(after) != OFFSET_CYCLES + 1:
        raise BlockError(f"{len(before)} and {len(after)} cycle starts without and with the offset, "
                         f"expected {CYCLES} and {OFFSET_CYCLES + 1}")
    # the pump's current into vctrl enters vhold at its positive node
    charges_off = cycle_charges(time, waves["i(vhold)"], before)
    charges_on = cycle_charges(time, waves["i(vhold)"], after)
    return treset, offset_width(charges_off, charges_on, idn)


def pump_deck(header, netlists, vctrls):
    """DC sweeps of vctrl with UP and then DN held on, normal and in gear, the bias cell enabled.

    vctrl follows an index source through a table, so one sweep takes any
    set of points and each point starts from the one before.
    """
    import pump_dc

    vdd = behavioural.header_vdd(header)
    table = ", ".join(f"{index}, {vctrl:.6g}" for index, vctrl in enumerate(vctrls))
    bias_nodes = behavioural.map_nodes(behavioural.subckt_ports(netlists, "bias"),
                                       {"vss": "0", "en": "vdd", "preset": "0", "psel_lo": "0", "psel_hi": "0"})
    cp_nodes = behavioural.map_nodes(behavioural.subckt_ports(netlists, "cp"),
                                     {"vss": "0", "vbn": "vbn_cp", "vbp": "vbp_cp"})
    lines = ["pump DC currents, written by model/blocks.py"] + include_lines(header, netlists)
    lines += ["vsupply vdd 0 {vdd}", "vindex index 0 0", f"bset vset 0 v = pwl(v(index), {table})",
              "vpump vctrl vset 0", ""]
    lines += pump_dc.cell_lines(f"xbias {' '.join(bias_nodes)} bias", f"xcp {' '.join(cp_nodes)} cp",
                                up="0", dn="0")
    lines.append(".control")
    for gear in (False, True):
        for state, (up, dn) in (("up", (1, 0)), ("dn", (0, 1))):
            lines += [f"alter vgear dc={gear * vdd:g}",
                      f"alter vup_n dc={vdd - up * vdd:g}", f"alter vup_p dc={up * vdd:g}",
                      f"alter vdn_n dc={vdd - dn * vdd:g}", f"alter vdn_p dc={dn * vdd:g}",
                      f"dc vindex 0 {len(vctrls) - 1} 1",
                      f"wrdata {pump_file(gear, state)} vpump#branch"]
    lines += ["echo TUPELO_PUMP_DONE", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_file(gear, state):
    return f"pump_{'gear' if gear else 'normal'}_{state}.txt"


def pump_tables(header, netlists, workdir, vctrls=PUMP_VCTRLS):
    """UP and DN currents (A, positive) over vctrls, normal and in gear."""
    import pump_dc

    vctrls = [float(vctrl) for vctrl in vctrls]
    if len(vctrls) < 3:
        raise BlockError("the pump tables need three vctrl points or more")
    workdir = pathlib.Path(workdir)
    for gear in (False, True):
        for state in ("up", "dn"):
            (workdir / pump_file(gear, state)).unlink(missing_ok=True)
    spice.run(workdir, "pump", pump_deck(header, netlists, vctrls), "TUPELO_PUMP_DONE", BlockError)
    tables = {}
    for gear in (False, True):
        branches = []
        for state in ("up", "dn"):
            data = read_columns(workdir / pump_file(gear, state), 2)
            if len(data) != len(vctrls) or np.any(data[:, 0] != np.arange(len(vctrls))):
                raise BlockError(f"{pump_file(gear, state)} does not hold the {len(vctrls)} vctrl points")
            branches.append(data[:, 1])
        # ngspice gives the branch current as flowing into vpump's positive node, from the pump
        try:
            up, dn = pump_dc.currents_from_branch(*branches)
        except pump_dc.PumpError as error:
            raise BlockError(f"pump table{' in gear' if gear else ''}: {error}") from error
        tables[gear] = (tuple(map(float, up)), tuple(map(float, dn)))
    return tables


def measure(header, netlists, workdir, vctrls=PUMP_VCTRLS, os_code=OS_CODE, bias=True, gear=True):
    """The behavioural PFD, pump and bias parameters at the corner of header, as behavioural.Blocks.

    netlists must define bias, pfd and cp, and lf unless bias is False. The
    pump tables cover vctrls, and tos and tos_gear are taken at the offset code
    os_code, which must be the code of the run the Blocks serve. With bias
    False the Blocks carry no bias stand-in, and the model runs the bias cell
    on transistors. With gear False the offset in gear is not measured
    (tos_gear None), which serves only runs that never assert gear.
    """
    workdir = pathlib.Path(workdir)
    tables = pump_tables(header, netlists, workdir / "pump", vctrls)
    idn = float(np.interp(VHOLD, vctrls, tables[False][1]))
    idn_gear = float(np.interp(VHOLD, vctrls, tables[True][1]))
    treset, tos = pfd_and_offset(header, netlists, workdir / "pfd", idn, os_code)
    tos_gear = None
    if gear:
        _, tos_gear = pfd_and_offset(header, netlists, workdir / "pfd_gear", idn_gear, os_code, gear=True)
    preset = measure_bias(header, netlists, workdir / "bias") if bias else None
    return behavioural.Blocks(treset=treset, tos=tos, vctrl=tuple(vctrls),
                              iup=tables[False][0], idn=tables[False][1],
                              iup_gear=tables[True][0], idn_gear=tables[True][1],
                              tos_gear=tos_gear, bias=preset)


# bias stand-in

def read_columns(path, columns):
    """A wrdata file as an array of the given column count, at least three rows."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BlockError(f"cannot read {path}: {error}") from error
    if data.shape[1] != columns or len(data) < 3 or not np.all(np.isfinite(data)):
        raise BlockError(f"{path}: expected {columns} finite columns, got shape {data.shape}")
    return data


def include_lines(header, netlists):
    lines = [f".include {pathlib.Path(header).resolve()}"]
    return lines + [f".include {pathlib.Path(path).resolve()}" for path in netlists]


def bias_line(netlists):
    ports = behavioural.subckt_ports(netlists, "bias")
    return f"xbias {' '.join(behavioural.map_nodes(ports, {'vss': '0'}))} bias"


def lf_line(netlists):
    ports = behavioural.subckt_ports(netlists, "lf")
    return f"xlf {' '.join(behavioural.map_nodes(ports, {'vss': '0', 'gear': '0'}))} lf"


BIAS_LOADS = ["cvbn_cp vbn_cp 0 2f", "cvbp_cp vbp_cp 0 2f", "cvbn_ring vbn_ring 0 2f",
              "cvbp_ring vbp_ring 0 2f"]
BIAS_OUTPUTS = ("vbn_cp", "vbp_cp", "vbn_ring", "vbp_ring")
TAPS = {"mid": (0, 0), "low": (1, 0), "high": (0, 1)}
DRIVE_STEP = 5e-3
ENABLE_AT = 2e-9
# The outputs settled 0.75 ns after the enable at tt and 0.77 ns at ss
# (schematic), and startup_delay wants them held for 5 ns after that.
STARTUP_STOP = 10e-9
STARTUP_TOLERANCE = 2e-3
TAP_TOLERANCE = 2e-3
# The bias cell's start-up stalled the time step (time step too small) at a
# 50 ps bound, and at 20 ps at ff with doubled wire loads. It passes at 5 ps.
STARTUP_STEP = 5e-12
# Settling spans: preset from rest, then the high tap, then the low tap. Each
# takes up to 72 ns at ss and must hold for 100 ns. A 0.5 ns step bound moved
# the settling times by under 0.2% against 0.1 ns (tt and ss, schematic).
HIGH_AT = 200e-9
LOW_AT = 400e-9
SETTLE_STOP = 600e-9
SETTLE_STEP = 0.5e-9
# The stand-in's settling may differ from the cell's by this share before we
# call it a different model.
SETTLE_AGREEMENT = 0.1


def drive_deck(header, netlists, vdd):
    """DC sweeps of vmid with preset on at each tap, the bias cell enabled."""
    lines = ["bias preset buffer drive, written by model/blocks.py"] + include_lines(header, netlists)
    lines += ["vsupply vdd 0 {vdd}", "ven en 0 {vdd}", "vpreset preset 0 {vdd}",
              "vpsel_lo psel_lo 0 0", "vpsel_hi psel_hi 0 0", bias_line(netlists)] + BIAS_LOADS
    lines += ["vforce vmid 0 0", ".control"]
    for tap, (low, high) in TAPS.items():
        lines += [f"alter vpsel_lo dc={low * vdd:g}", f"alter vpsel_hi dc={high * vdd:g}",
                  f"dc vforce 0 {vdd:g} {DRIVE_STEP:g}", f"wrdata drive_{tap}.txt i(vforce)"]
    lines += ["echo TUPELO_BIAS_DONE", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossing(volts, amps):
    """The vmid at which the buffer drives no current, where its current falls through zero.

    The buffer sources current below its tap and sinks it above, so the
    current must fall with vmid and cross zero once.
    """
    volts = np.asarray(volts, dtype=float)
    amps = np.asarray(amps, dtype=float)
    if volts.shape != amps.shape or len(volts) < 3 or np.any(np.diff(volts) <= 0):
        raise BlockError("drive table too short or its voltages out of order")
    if not np.all(np.isfinite(amps)):
        raise BlockError("drive table holds a non-finite current")
    signs = np.sign(amps)
    changes = np.flatnonzero(signs[:-1] != signs[1:])
    if len(changes) != 1 or signs[0] <= 0:
        raise BlockError("the buffer current does not fall through zero exactly once")
    k = changes[0]
    if amps[k + 1] == 0:
        return float(volts[k + 1])
    return float(volts[k] + amps[k] / (amps[k] - amps[k + 1]) * (volts[k + 1] - volts[k]))


def drive_tables(header, netlists, workdir, vdd):
    """(volts, {tap: amps into vmid}) of the preset buffer."""
    spice.run(workdir, "drive", drive_deck(header, netlists, vdd), "TUPELO_BIAS_DONE", BlockError)
    tables = {}
    volts = None
    for tap in TAPS:
        data = read_columns(pathlib.Path(workdir) / f"drive_{tap}.txt", 2)
        if volts is None:
            volts = data[:, 0]
        elif data.shape[0] != len(volts) or np.any(data[:, 0] != volts):
            raise BlockError(f"drive table {tap} has other vmid points")
        # the forcing source's branch current is the current the buffer drives into vmid
        tables[tap] = data[:, 1]
    return volts, tables


def startup_deck(header, netlists):
    lines = ["bias start-up, written by model/blocks.py"] + include_lines(header, netlists)
    lines += [".options method=gear",
              "vsupply vdd 0 pwl(0 0 1n {vdd})",
              f"ven en 0 pwl(0 0 {ENABLE_AT:.6e} 0 {ENABLE_AT + 20e-12:.6e} {{vdd}})",
              "vpreset preset 0 0", "vpsel_lo psel_lo 0 0", "vpsel_hi psel_hi 0 0",
              bias_line(netlists), "cvmid vmid 0 1f"] + BIAS_LOADS
    saved = " ".join(f"v({node})" for node in ("en",) + BIAS_OUTPUTS)
    lines += [f".tran 1e-12 {STARTUP_STOP:.6e} 0 {STARTUP_STEP:.3e} uic", ".control", "run",
              f"wrdata startup.txt {saved}", "echo TUPELO_BIAS_DONE", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def startup_delay(time, enable, outputs, level, tolerance=STARTUP_TOLERANCE, hold=5e-9):
    """Time from the enable's rise until every output stays within tolerance of its end value."""
    import preset_settle

    rises = waveforms.rising_edges(time, enable, level, hysteresis=0.1 * level)
    if len(rises) != 1:
        raise BlockError(f"enable rose {len(rises)} times, expected once")
    try:
        return max(preset_settle.settle_time(time, wave, rises[0], time[-1], tolerance, hold)
                   for wave in outputs)
    except preset_settle.SettleError as error:
        raise BlockError(f"bias start-up: {error}") from error


def settle_deck(header, netlists, vdd, bias=None):
    """Preset from rest into the filter, then the high and the low tap, with the bias cell
    or, given a behavioural.Bias, its stand-in."""
    edge = 20e-12
    lines = ["preset settling into the filter, written by model/blocks.py"]
    lines += include_lines(header, netlists)
    # The operating point holds the filter at rest with preset already on. A
    # preset edge after it stalled the time step at ss and ff.
    lines += [".options method=gear",
              "vsupply vdd 0 {vdd}",
              "ven en 0 {vdd}",
              "vpreset preset 0 {vdd}",
              f"vpsel_hi psel_hi 0 pwl(0 0 {HIGH_AT:.6e} 0 {HIGH_AT + edge:.6e} {{vdd}} "
              f"{LOW_AT:.6e} {{vdd}} {LOW_AT + edge:.6e} 0)",
              f"vpsel_lo psel_lo 0 pwl(0 0 {LOW_AT:.6e} 0 {LOW_AT + edge:.6e} {{vdd}})",
              lf_line(netlists), "cvmid vmid 0 1f"]
    if bias is None:
        lines += [bias_line(netlists)] + BIAS_LOADS
    else:
        lines += behavioural.bias_lines(bias, vdd, enable="en")
    lines += [".ic v(vctrl)=0 v(vc1)=0", f".tran 5e-12 {SETTLE_STOP:.6e} 0 {SETTLE_STEP:.3e}",
              ".control", "run", "wrdata settle.txt v(vctrl) v(vc1)", "echo TUPELO_BIAS_DONE",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settle_times(workdir, text):
    """Settling time of the preset from rest, of the step to the high tap and of the step to
    the low tap, each the later of vctrl and vc1, and the vctrl each settles to."""
    import preset_settle

    spice.run(workdir, "settle", text, "TUPELO_BIAS_DONE", BlockError)
    data = read_columns(pathlib.Path(workdir) / "settle.txt", 4)
    time, waves = data[:, 0], (data[:, 1], data[:, 3])
    times, finals = [], []
    for start, end in ((0.0, HIGH_AT), (HIGH_AT, LOW_AT), (LOW_AT, SETTLE_STOP)):
        try:
            times.append(max(preset_settle.settle_time(time, wave, start, end - 1e-9) for wave in waves))
        except preset_settle.SettleError as error:
            raise BlockError(f"preset settling: {error}") from error
        finals.append(float(np.interp(end - 1e-9, time, waves[0])))
    return times, finals


def measure_bias(header, netlists, workdir):
    """The bias cell's stand-in at the corner of header, as behavioural.Bias.

    netlists must define bias and lf. The preset buffer's drive into vmid
    comes from DC sweeps at each tap, the start-up delay from a transient of
    the bias cell from rest. The preset's settling into the filter is run
    with the cell and with the stand-in, and they must agree.
    """
    workdir = pathlib.Path(workdir)
    vdd = behavioural.header_vdd(header)
    volts, tables = drive_tables(header, netlists, workdir / "drive", vdd)
    taps = {tap: crossing(volts, amps) for tap, amps in tables.items()}

    spice.run(workdir / "startup", "startup", startup_deck(header, netlists), "TUPELO_BIAS_DONE",
              BlockError)
    # wrdata gives a time column before each vector
    data = read_columns(workdir / "startup" / "startup.txt", 2 * (1 + len(BIAS_OUTPUTS)))
    outputs = [data[:, 2 * k + 1] for k in range(1, 1 + len(BIAS_OUTPUTS))]
    startup = startup_delay(data[:, 0], data[:, 1], outputs, vdd / 2)

    bias = behavioural.Bias(volts=tuple(map(float, volts)), mid=tuple(map(float, tables["mid"])),
                            low=tuple(map(float, tables["low"])), high=tuple(map(float, tables["high"])),
                            startup=startup, vmid=taps["mid"], psel_lo=taps["low"], psel_hi=taps["high"])
    cell, cell_finals = settle_times(workdir / "settle_cell", settle_deck(header, netlists, vdd))
    model, _ = settle_times(workdir / "settle_model", settle_deck(header, netlists, vdd, bias))
    for name, final, tap in zip(("mid", "high", "low"), cell_finals, (bias.vmid, bias.psel_hi, bias.psel_lo)):
        if abs(final - tap) > TAP_TOLERANCE:
            raise BlockError(f"{name} tap: the filter settled at {final:.4f} V, the buffer's DC zero is {tap:.4f} V")
    for name, ours, theirs in zip(("preset", "high tap", "low tap"), model, cell):
        if abs(ours - theirs) > SETTLE_AGREEMENT * theirs:
            raise BlockError(f"{name} settling: stand-in {ours * 1e9:.1f} ns, bias cell {theirs * 1e9:.1f} ns")
    return dataclasses.replace(bias, settle=tuple(cell), settle_model=tuple(model))

