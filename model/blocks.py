"""PFD and pump parameters of the behavioural loop, measured on transistors at one corner."""
import os
import pathlib
import re
import subprocess

import numpy as np

import behavioural
import measure as waveforms

ROOT = pathlib.Path(__file__).resolve().parent.parent
PUMP_VCTRLS = (0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5)
VHOLD = 0.35
OS_CODE = 1
SETTLE = 12e-9
CYCLES = 4
# The PFD stalled the time step (time step too small) at a 10 ps bound.
MAX_STEP = 4e-12
LAG = 5e-12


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


def deck_text(header, netlists, os_code, raw):
    """PFD and pump with the bias, ref and div from one source through equal inverter pairs."""
    tref = 1 / behavioural.FREF
    ofs_on = SETTLE + CYCLES * tref
    stop = SETTLE + 2 * CYCLES * tref
    pfd_ports = behavioural.subckt_ports(netlists, "pfd")
    cp_ports = behavioural.subckt_ports(netlists, "cp")
    bias_ports = behavioural.subckt_ports(netlists, "bias")
    pfd_nodes = behavioural.map_nodes(pfd_ports, {"vss": "0", "en": "pump_en"})
    cp_nodes = behavioural.map_nodes(cp_ports, {"vss": "0", "en": "pump_en", "vbn": "vbn_cp",
                                                 "vbp": "vbp_cp"})
    bias_nodes = behavioural.map_nodes(bias_ports, {"vss": "0", "en": "enable"})
    os0, os1 = os_code & 1, (os_code >> 1) & 1
    lines = ["PFD reset delay and pump offset, written by model/blocks.py",
             f".include {pathlib.Path(header).resolve()}"]
    lines += [f".include {pathlib.Path(path).resolve()}" for path in netlists]
    lines += [
        ".options method=trap klu",
        "vsupply vdd 0 pwl(0 0 1n {vdd})",
        "vbench vdd_bench 0 pwl(0 0 1n {vdd})",
        ".subckt bench_inverter in out vdd",
        "nn out in 0 0 nmos_lvt l=20n nfin=4",
        "np out in vdd vdd pmos_lvt l=20n nfin=4",
        ".ends",
        "* div a little after ref, because exactly coinciding edges stalled the time step",
        f"vclock clock 0 pulse(0 {{vdd}} 2n 20p 20p {tref / 2 - 20e-12:.6e} {tref:.6e})",
        f"vclock_late clock_late 0 pulse(0 {{vdd}} {2e-9 + LAG:.6e} 20p 20p {tref / 2 - 20e-12:.6e} {tref:.6e})",
        "rref clock ref_a 200",
        "rdiv clock_late div_a 200",
        "xref1 ref_a ref_b vdd_bench bench_inverter",
        "xref2 ref_b ref vdd_bench bench_inverter",
        "xdiv1 div_a div_b vdd_bench bench_inverter",
        "xdiv2 div_b div vdd_bench bench_inverter",
        "cref_b ref_b 0 0.5f",
        "cdiv_b div_b 0 0.5f",
        "* logic levels from the sequencer, driven like its outputs",
        "venable enable 0 pwl(0 0 1n {vdd})",
        "vpump_en pump_en 0 pwl(0 0 1n {vdd})",
        "vpreset preset 0 0",
        "vpsel_lo psel_lo 0 0",
        "vpsel_hi psel_hi 0 0",
        "vgear gear 0 0",
        f"vofs ofs 0 pwl(0 0 {ofs_on:.6e} 0 {ofs_on + 20e-12:.6e} {{vdd}})",
        f"vos0 os0 0 {{{os0}*vdd}}",
        f"vos1 os1 0 {{{os1}*vdd}}",
        f"xbias {' '.join(bias_nodes)} bias",
        f"xpfd {' '.join(behavioural.map_nodes(pfd_nodes, {'ref': 'ref', 'div': 'div'}))} pfd",
        f"xcp {' '.join(cp_nodes)} cp",
        "cbias_ring_n vbn_ring 0 1f",
        "cbias_ring_p vbp_ring 0 1f",
        "cvmid vmid 0 1f",
        f"vhold vctrl 0 {VHOLD}",
        f".tran 1e-12 {stop:.6e} 0 {MAX_STEP:.3e} uic",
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


def simulate(header, netlists, workdir, os_code=OS_CODE):
    """Run the PFD and offset deck; returns (waves, stop, time the offset turns on)."""
    workdir = pathlib.Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    text, stop, ofs_on = deck_text(header, netlists, os_code, "blocks.raw")
    deck = workdir / "blocks.sp"
    deck.write_text(text)
    raw = workdir / "blocks.raw"
    if raw.exists():
        raw.unlink()
    log = workdir / "blocks.log"
    environment = dict(os.environ)
    environment.setdefault("SPICE_USERINIT_DIR", str(ROOT / "build" / "spice"))
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=handle,
                                stderr=subprocess.STDOUT, env=environment, check=False)
    output = log.read_text(errors="replace")
    if result.returncode != 0 or "TUPELO_BLOCKS_DONE" not in output:
        raise BlockError(f"ngspice did not finish, see {log}")
    if re.search(r"^\s*(Error|ERROR)\b", output, re.M) or "simulation(s) aborted" in output:
        raise BlockError(f"ngspice reported an error, see {log}")
    waves = waveforms.read_raw(raw)
    if waves["time"][-1] < stop * (1 - 1e-6):
        raise BlockError(f"transient stopped at {waves['time'][-1]:.4g} s")
    return waves, stop, ofs_on


def pfd_and_offset(header, netlists, workdir, idn, os_code=OS_CODE):
    """(treset, tos) in seconds; idn is the DN current at VHOLD that turns charge into width."""
    vdd = behavioural.header_vdd(header)
    waves, stop, ofs_on = simulate(header, netlists, workdir, os_code)
    time = waves["time"]
    level = vdd / 2
    treset = reset_delay(time, waves["v(up)"], waves["v(dn)"], level, SETTLE)

    # a cycle runs from just before one reference edge to just before the next
    edges = waveforms.rising_edges(time, waves["v(ref)"], level)
    starts = edges[edges > SETTLE] - 0.5e-9
    before = starts[starts < ofs_on - 0.5e-9]
    after = starts[starts > ofs_on + 1e-9]
    # the pump's current into vctrl enters vhold at its positive node
    charges_off = cycle_charges(time, waves["i(vhold)"], before)
    charges_on = cycle_charges(time, waves["i(vhold)"], after)
    return treset, offset_width(charges_off, charges_on, idn)


def pump_tables(header, netlists, workdir, vctrls=PUMP_VCTRLS):
    """UP and DN currents (A, positive) over vctrls, normal and in gear."""
    import pump_dc

    tables = {}
    for gear in (False, True):
        up, dn = pump_dc.pump_currents(header, netlists, pathlib.Path(workdir) / ("gear" if gear else "normal"),
                                       list(vctrls), gear=gear)
        up, dn = np.asarray(up, dtype=float), np.asarray(dn, dtype=float)
        if len(up) != len(vctrls) or len(dn) != len(vctrls):
            raise BlockError("pump table length differs from the vctrl points")
        if not (np.all(np.isfinite(up)) and np.all(np.isfinite(dn)) and np.all(up > 0) and np.all(dn > 0)):
            raise BlockError("pump table holds a zero, negative or non-finite current")
        tables[gear] = (tuple(map(float, up)), tuple(map(float, dn)))
    return tables


def measure(header, netlists, workdir, vctrls=PUMP_VCTRLS, os_code=OS_CODE):
    """The behavioural PFD and pump parameters at the corner of header, as behavioural.Blocks.

    netlists must define bias, pfd and cp. The pump tables cover vctrls, and
    tos is taken at the offset code os_code.
    """
    workdir = pathlib.Path(workdir)
    tables = pump_tables(header, netlists, workdir / "pump", vctrls)
    idn = float(np.interp(VHOLD, vctrls, tables[False][1]))
    treset, tos = pfd_and_offset(header, netlists, workdir / "pfd", idn, os_code)
    return behavioural.Blocks(treset=treset, tos=tos, vctrl=tuple(vctrls),
                              iup=tables[False][0], idn=tables[False][1],
                              iup_gear=tables[True][0], idn_gear=tables[True][1])

