"""Closed-loop cases of the logic bench: the RTL around the behavioural loop."""
import concurrent.futures
import dataclasses
import math
import os
import pathlib
import re
import resource

import numpy as np

import behavioural
import blocks as block_benches
import corners
import measure
import sequence

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NETLISTS = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in ("bias", "lf")]
FREF = 250e6
TREF = 1 / FREF
BANDS = 16
WINDOW = (0.2, 0.5)
NINT_RANGE = (10, 20)
# the slowed ring's top band reaches this share of 4.8125 GHz at 0.5 V
UNREACHABLE_SHARE = 0.9
# the cases run side by side, so that the bench's wall time is its longest case
WORKERS = os.cpu_count() or 1
CORNERS = ("tt", "ss", "ff")

# Targets at a rounding edge sit this many window counts from the midpoint
# of the two bands' counts. Each count can read one high or one low, so the
# margin must exceed one count.
ROUNDING_MARGIN = 1.5

# run lengths and events
COLD_START_STOP = 5.0e-6
LOCK_HOLD = 100 * TREF
PULL = 0.98
# The pull case locks at 1.18 us from its preset band and vctrl, and the pull
# must come at least LOCK_HOLD after LOCKED.
PULL_AFTER_LOCK = 1.7e-6
HOP_WAIT = 32

# The logic sees the divider edge this much before or after the reference
# edge in the integer-mode cases, and every edge in lock must keep at least
# EDGE_MARGIN on its side.
EDGE_SKEW = 30e-12
EDGE_MARGIN = 10e-12
SKEW_HOLD = 1e-6
# The logic's own input bridges delay the skewed edge, so it arrives exactly
# EDGE_SKEW late with no short step bound, where an RC delay needed 50 ps
# steps. A DAC copies the edges that the logic sees to ref_logic and
# div_logic for the check. BRIDGE_DELAY is the deck's own bridge delay.
BRIDGE_DELAY = 1e-12

EXTRA_PROBES = ["v(psel_lo)", "v(psel_hi)", "v(enable)"]


class CaseError(RuntimeError):
    pass


# ring tables

def table_path(corner):
    return CASES / f"ring_table_{corner}.txt"


def read_ring_table(path):
    """{(band, vctrl): hz} from a table that model/ring.py printed.

    The first line names the command that made the table, the second holds
    the vctrl points, and each band has one row in GHz.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise CaseError(f"{path}: no ring table")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or not lines[0].startswith("#"):
        raise CaseError(f"{path}: no command line, or no table below it")
    heading = lines[1].split()
    if heading[:1] != ["band"] or heading[-1:] != ["(GHz)"]:
        raise CaseError(f"{path}: table heading not recognised")
    try:
        vctrls = [float(item) for item in heading[1:-1]]
    except ValueError as error:
        raise CaseError(f"{path}: garbled vctrl heading") from error
    table = {}
    for line in lines[2:]:
        items = line.split()
        if len(items) != len(vctrls) + 1:
            raise CaseError(f"{path}: row of the wrong length: {line!r}")
        try:
            band = int(items[0])
            values = [float(item) * 1e9 for item in items[1:]]
        except ValueError as error:
            raise CaseError(f"{path}: garbled row {line!r}") from error
        for vctrl, hz in zip(vctrls, values):
            if (band, vctrl) in table or not (math.isfinite(hz) and hz > 0):
                raise CaseError(f"{path}: repeated band or bad frequency in {line!r}")
            table[(band, vctrl)] = hz
    if sorted({band for band, _ in table}) != list(range(BANDS)):
        raise CaseError(f"{path}: expected bands 0 to {BANDS - 1}")
    return table


def in_window(fits, band, hz):
    """vctrl where a fitted band runs at hz, or None outside the window."""
    low, high = (behavioural.frequency(fits, band, v) for v in WINDOW)
    if not low <= hz <= high:
        return None
    return behavioural.vctrl_for(fits, band, hz)


# targets

def count_step(ratio):
    """Frequency of one divider count in a 64-cycle window with the modulator held."""
    return math.floor(ratio) * FREF / 64


def divide_ratio(hz):
    """Divide value of a target frequency on the modulator's 2^-16 grid."""
    return round(hz / FREF * 65536) / 65536


def rounding_targets(fits, vmid, near_hz):
    """Targets just below and just above the count midpoint of the band pair nearest near_hz.

    The fifth decision compares the counts of two adjacent bands at vmid.
    Returns [(target hz, band expected), (target hz, band expected)].
    """
    pairs = []
    for band in range(BANDS - 1):
        low = behavioural.frequency(fits, band, vmid)
        high = behavioural.frequency(fits, band + 1, vmid)
        pairs.append((abs(math.log(0.5 * (low + high) / near_hz)), band, low, high))
    _, band, low, high = min(pairs)
    middle = 0.5 * (low + high)
    step = count_step(middle / FREF)
    margin = ROUNDING_MARGIN * step

    # each target must also stay a count clear of its own band, or the
    # successive approximation could end on another pair
    if high - low < 2 * (margin + step):
        raise CaseError(f"bands {band} and {band + 1} are too close for a rounding case")
    targets = [(middle - margin, band), (middle + margin, band + 1)]
    for hz, expected in targets:
        if in_window(fits, expected, hz) is None:
            raise CaseError(f"band {expected} cannot reach {hz / 1e9:.4f} GHz in the window")
    return targets


def expected_recount(fits, vmid, hz):
    """psel_hi or psel_lo where the search must recount at a window edge, none where it
    must not, and None where the count's resolution leaves it open."""
    band = sequence.searched_band(fits, vmid, hz)
    margin = 2 * count_step(hz / FREF)
    centre = behavioural.frequency(fits, band, vmid)
    if band not in (0, BANDS - 1) or abs(hz - centre) < margin:
        return "none" if band not in (0, BANDS - 1) else None
    if band == BANDS - 1:
        return "psel_hi" if hz > centre else "none"
    return "psel_lo" if hz < centre else "none"


def recount_target(fits, vmid, top):
    """(N, fractional) of a target that the end band reaches only beyond vmid, or None.

    The target must sit at least two counts inside the stretch between the
    band's frequency at vmid and at the window's edge. We take the middle of
    that stretch where N is in the register's fractional range, and otherwise
    the integer N from 7 to 24 nearest the middle.
    """
    band = BANDS - 1 if top else 0
    centre = behavioural.frequency(fits, band, vmid)
    edge = behavioural.frequency(fits, band, WINDOW[1] if top else WINDOW[0])
    low, high = sorted((centre, edge))
    middle = 0.5 * (low + high)
    if NINT_RANGE[0] <= math.floor(middle / FREF) <= NINT_RANGE[1]:
        candidates = [(divide_ratio(middle), True)]
    else:
        candidates = [(float(n), False) for n in range(7, 25)]
    inside = [(abs(ratio * FREF - middle), ratio, fractional) for ratio, fractional in candidates
              if low + 2 * count_step(ratio) < ratio * FREF < high - 2 * count_step(ratio)]
    if not inside:
        return None
    _, ratio, fractional = min(inside)
    return ratio, fractional


def registered(ratio):
    """True where the integer part of N lies in the NINT register's range."""
    return NINT_RANGE[0] <= math.floor(ratio) <= NINT_RANGE[1]


def unreachable_ratio(fits, margin=0.05):
    """The nearest integer N, 7 to 24, beyond an end band's window edge by margin, or None."""
    top = behavioural.frequency(fits, BANDS - 1, WINDOW[1])
    bottom = behavioural.frequency(fits, 0, WINDOW[0])
    above = [n for n in range(7, 25) if n * FREF > top * (1 + margin)]
    if above:
        return min(above)
    below = [n for n in range(7, 25) if n * FREF < bottom * (1 - margin)]
    return max(below) if below else None


# cases

@dataclasses.dataclass
class Case:
    """One closed-loop run and what the logic must do in it.

    kind is lock (search and lock), search (search until the pump starts),
    fail (calibration fails), pull (the loop is pulled off after lock), hop (a
    new N after lock) or skew (integer mode with the divider edge moved
    against the reference edge at the logic). recount names the preset tap
    that the search must use at a window edge, or "none", and None leaves it
    unchecked. scale multiplies every frequency of the corner's ring table.
    """
    name: str
    corner: str
    ratio: float
    kind: str = "lock"
    fractional: bool = True
    stop: float = COLD_START_STOP
    band: int = None
    start_vctrl: float = None
    expected_band: int = None
    recount: str = None
    hop_ratio: float = None
    skew: float = 0.0
    max_step: float = sequence.MAX_STEP
    scale: float = 1.0

    @property
    def target(self):
        return self.ratio * FREF


def words(ratio, fractional=True):
    code = round(ratio * 65536)
    if not fractional and code % 65536:
        raise CaseError(f"N = {ratio} is not an integer")
    return code // 65536, code % 65536


def plusargs(case):
    nint, nfrac = words(case.ratio, case.fractional)
    fractional = int(case.fractional)
    values = {"nint": nint, "nfrac": nfrac, "fractional": fractional, "dither": fractional,
              "offset": fractional, "os": 1, "band": case.band or 0,
              "override": int(case.band is not None), "gear": 1, "enable": 1}
    if case.hop_ratio is not None:
        hop_nint, hop_nfrac = words(case.hop_ratio)
        values.update(hop_wait=HOP_WAIT, hop_nint=hop_nint, hop_nfrac=hop_nfrac)
    return [f"+{key}={value}" for key, value in values.items()]


def lock_point(fits, hz):
    """Band whose window centre lies nearest hz, and its vctrl there."""
    candidates = []
    for band in range(BANDS):
        vctrl = in_window(fits, band, hz)
        if vctrl is not None:
            candidates.append((abs(vctrl - 0.35), band, vctrl))
    if not candidates:
        raise CaseError(f"no band reaches {hz / 1e9:.4f} GHz")
    _, band, vctrl = min(candidates)
    return band, vctrl


def build_cases(fits, vmid):
    """The bench's cases from the fitted ring tables {corner: fits} and vmid {corner: volts}.

    Every case runs on the ring table of its own corner,
    tests/cases/ring_table_<corner>.txt, which model/ring.py printed from the
    ring schematic at that corner. Where no target in the register's range
    needs the edge recount or fails calibration on those tables, the case runs
    on the ss table scaled down (a ring slower than the corner's), so that
    N = 19.25 lies beyond the top band's vmid frequency or out of its reach.
    """
    cases = []
    for name, corner, ratio in (("range_low_ff", "ff", 10.0), ("range_high_ss", "ss", 20.0),
                                ("cold_start_ss_10_98", "ss", 10.98)):
        recount = expected_recount(fits[corner], vmid[corner], ratio * FREF)
        cases.append(Case(name, corner, ratio, recount=recount))

    for (hz, band), side in zip(rounding_targets(fits["tt"], vmid["tt"], 4.8125e9),
                                ("below", "above")):
        cases.append(Case(f"rounding_{side}_tt", "tt", divide_ratio(hz), kind="search",
                          expected_band=band, recount="none"))

    # an end band reached only through the edge recount, unless a range end already is one
    for corner, top in (("ss", True), ("ff", False)):
        tap = "psel_hi" if top else "psel_lo"
        target = recount_target(fits[corner], vmid[corner], top)
        if (target is not None and registered(target[0])
                and not any(case.recount == tap for case in cases)):
            ratio, fractional = target
            cases.append(Case(f"edge_recount_{'top' if top else 'bottom'}_{corner}", corner,
                              ratio, fractional=fractional, expected_band=BANDS - 1 if top else 0,
                              recount=tap))
    if not any(case.recount in ("psel_hi", "psel_lo") for case in cases):
        top_vmid = behavioural.frequency(fits["ss"], BANDS - 1, vmid["ss"])
        top_edge = behavioural.frequency(fits["ss"], BANDS - 1, WINDOW[1])
        scale = 19.25 * FREF / (0.5 * (top_vmid + top_edge))
        target = recount_target(behavioural.scaled(fits["ss"], scale), vmid["ss"], True)
        if target is None or not registered(target[0]):
            raise CaseError("no target needs the edge recount, even on the slowed ss ring")
        ratio, fractional = target
        cases.append(Case("edge_recount_top_ss_slow", "ss", ratio, fractional=fractional,
                          expected_band=BANDS - 1, recount="psel_hi", scale=scale))

    for corner in ("ss", "ff"):
        ratio = unreachable_ratio(fits[corner])
        if ratio is not None and registered(ratio):
            cases.append(Case(f"search_fail_{corner}", corner, float(ratio), kind="fail",
                              fractional=False, stop=3.0e-6))
            break
    else:
        scale = UNREACHABLE_SHARE * 19.25 * FREF / behavioural.frequency(fits["ss"], BANDS - 1,
                                                                          WINDOW[1])
        ratio = unreachable_ratio(behavioural.scaled(fits["ss"], scale))
        if ratio is None or not registered(ratio):
            raise CaseError("every N in the register's range is within reach, even on the slowed ss ring")
        cases.append(Case("search_fail_ss_slow", "ss", float(ratio), kind="fail", fractional=False,
                          stop=3.0e-6, scale=scale))

    band, vctrl = lock_point(fits["tt"], 19.25 * FREF)
    cases.append(Case("pull_2pct_tt", "tt", 19.25, kind="pull", band=band, start_vctrl=vctrl,
                      stop=PULL_AFTER_LOCK + 1.5e-6))
    band, vctrl = lock_point(fits["tt"], 19 * FREF)
    for side, skew in (("early", -EDGE_SKEW), ("late", EDGE_SKEW)):
        cases.append(Case(f"integer_divider_{side}_tt", "tt", 19.0, kind="skew", fractional=False,
                          band=band, start_vctrl=vctrl, skew=skew, stop=3.0e-6))
    band = sequence.searched_band(fits["tt"], vmid["tt"], 19.25 * FREF)
    hop = sequence.choose_hop(fits["tt"][band], 19.25 * FREF)
    if hop.extra_hop:
        raise CaseError(f"band {band} at tt takes no 10% hop from N = 19.25")
    cases.append(Case("hop_tt", "tt", 19.25, kind="hop", hop_ratio=hop.end,
                      stop=COLD_START_STOP + 1.5e-6))
    return cases


# simulation

def nominal_blocks():
    """Pump and PFD at their design values: 40 uA, 160 uA in gear, 45 ps reset, 0.67 ns offset
    in both modes.

    The logic's cases depend on the ring's bands and the bias's presets, which
    run from their corner's table and netlist, and not on the pump's spread.
    """
    return behavioural.Blocks(treset=45e-12, tos=0.67e-9, vctrl=WINDOW, iup=(40e-6, 40e-6),
                              idn=(40e-6, 40e-6), iup_gear=(160e-6, 160e-6),
                              idn_gear=(160e-6, 160e-6), tos_gear=0.67e-9)


def stages(case, level):
    """Where a case's run may end early: once the logic has shown what it must."""
    locked = ("when", f"v(locked) > {level:g}")
    hold = ("after", LOCK_HOLD)
    if case.kind == "fail":
        return [("when", f"v(search_fail) > {level:g}"), ("after", 64 * TREF)]
    if case.kind == "pull":
        return [("when", f"v(loss_of_lock) > {level:g}"), ("after", 32 * TREF)]
    if case.kind == "search":
        return [("when", f"v(pump_en) > {level:g}"), ("after", 16 * TREF)]
    if case.kind == "hop":
        return [locked, ("after", (HOP_WAIT + 8) * TREF), locked, hold]
    if case.kind == "skew":
        return [locked, ("after", SKEW_HOLD)]
    return [locked, hold]


def case_deck(case, header, fits, blocks, vdd):
    probes = behavioural.PROBES + EXTRA_PROBES
    offset = (PULL, PULL_AFTER_LOCK) if case.kind == "pull" else None
    if case.skew:
        probes = probes + ["v(ref_logic)", "v(div_logic)"]
    text = behavioural.deck(header, NETLISTS, fits, plusargs(case), case.stop, blocks=blocks,
                            vctrl=case.start_vctrl, offset=offset, max_step=case.max_step,
                            probes=probes, vdd=vdd)
    text = sequence.direct_reference(text)
    extra = []

    # The pump's path opens as the ring is pulled, so that vctrl holds its
    # lock value and the loop cannot take the pull back.
    if case.kind == "pull":
        pump = re.search(r"^bpump 0 vctrl i = (.*)$", text, re.M)
        if not pump:
            raise CaseError("pump line not found in the deck")
        text = sequence.replace_once(text, pump.group(0),
                                     f"bpump 0 vctrl i = v(loop_closed)*({pump.group(1)})")
        start = PULL_AFTER_LOCK
        extra += ["* loop opened at the pull",
                  f"vloop_closed loop_closed 0 pwl(0 1 {start:.6e} 1 {start + 1e-9:.6e} 0)"]

    # The logic's bridge delays one edge; the PFD still sees both unchanged.
    if case.skew:
        delayed = "div" if case.skew > 0 else "ref"
        text = sequence.replace_once(text, "aadc_in [ref_in div_out rst_a strobe] [ref_d div_d ",
                                     "aadc_in [rst_a strobe] [")
        for name, source in (("ref", "ref_in"), ("div", "div_out")):
            delay = BRIDGE_DELAY + (abs(case.skew) if name == delayed else 0.0)
            extra += [f".model skew_{name} adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} "
                      f"rise_delay={delay:.4e} fall_delay={delay:.4e}",
                      f"aadc_{name} [{source}] [{name}_d] skew_{name}"]
        extra.append("aseen [ref_d div_d] [ref_logic div_logic] tupelo_dac")

    return sequence.edit_deck(text, stages(case, vdd / 2), extra, case.stop)


# checks

class Waves:
    """Logic outputs and loop nodes of one run, read at half the supply."""

    def __init__(self, columns, vdd):
        self.columns = columns
        self.time = columns["time"]
        self.level = vdd / 2

    def trace(self, name):
        key = f"v({name})"
        if key not in self.columns:
            raise CaseError(f"{name} missing from the waveforms")
        return self.columns[key]

    def rises(self, name):
        return sequence.rising_edges(self.time, self.trace(name), self.level)

    def falls(self, name):
        return sequence.falling_edges(self.time, self.trace(name), self.level)

    def high_at(self, name, when):
        return bool(np.interp(when, self.time, self.trace(name)) > self.level)

    def ever_high(self, name, after=0.0):
        return bool(np.any(self.trace(name)[self.time >= after] > self.level))

    def band_at(self, when):
        return sum(2 ** k for k in range(4) if self.high_at(f"b{k}", when))

    def frequency(self, stop, cycles=64):
        """Mean VCO frequency over the last `cycles` reference cycles before stop."""
        start = stop - cycles * TREF
        phase = self.trace("phase")
        return float((np.interp(stop, self.time, phase) - np.interp(start, self.time, phase))
                     / (stop - start))


def first(edges, after=0.0):
    later = edges[edges > after]
    return float(later[0]) if len(later) else None


def check_lock(case, waves, start=0.0, target=None):
    """Problems with a lock after start, and a summary; LOCKED must rise and then hold."""
    problems = []
    target = target or case.target
    locked = first(waves.rises("locked"), start)
    if locked is None:
        return ["LOCKED never rose"], "no lock"
    if first(waves.falls("locked"), locked) is not None:
        problems.append("LOCKED fell again")
    if waves.ever_high("search_fail"):
        problems.append("SEARCH_FAIL set")
    if waves.ever_high("loss_of_lock", after=start):
        problems.append("loss of lock flagged")
    stop = float(waves.time[-1])
    error = (waves.frequency(stop) / target - 1) * 1e6
    if abs(error) > 500:
        problems.append(f"frequency {error:.0f} ppm off at the end")
    vctrl = float(np.interp(stop, waves.time, waves.trace("vctrl")))
    if not WINDOW[0] <= vctrl <= WINDOW[1]:
        problems.append(f"vctrl {vctrl:.3f} V outside the window")
    band = waves.band_at(stop)
    summary = (f"band {band}, LOCKED at {locked * 1e6:.2f} us, vctrl {vctrl:.3f} V, "
               f"{error:.1f} ppm")
    return problems, summary


def check(case, waves, log):
    """(passed, detail) of one finished run."""
    problems = []
    if case.kind == "fail":
        fail = first(waves.rises("search_fail"))
        if fail is None:
            problems.append("SEARCH_FAIL never set")
        elif first(waves.falls("search_fail"), fail) is not None:
            problems.append("SEARCH_FAIL cleared again")
        if waves.ever_high("pump_en"):
            problems.append("pump enabled")
        if waves.ever_high("locked"):
            problems.append("LOCKED set")
        if not (waves.ever_high("psel_hi") or waves.ever_high("psel_lo")):
            problems.append("no edge recount before failing")
        summary = "SEARCH_FAIL" + (f" at {fail * 1e6:.2f} us" if fail else " missing")
        return not problems, "; ".join([summary] + problems)

    if len(waves.rises("pump_en")) != 1:
        problems.append(f"pump enabled {len(waves.rises('pump_en'))} times")

    if case.kind == "pull":
        before = waves.time < PULL_AFTER_LOCK
        problems_before, summary = check_lock(case, Waves(
            {key: value[before] for key, value in waves.columns.items()}, 2 * waves.level))
        problems += [f"before the pull: {item}" for item in problems_before]
        locked = first(waves.rises("locked"))
        if locked is not None and locked > PULL_AFTER_LOCK - LOCK_HOLD:
            problems.append(f"LOCKED held for only {(PULL_AFTER_LOCK - locked) * 1e9:.0f} ns "
                            "before the pull")
        flagged = first(waves.rises("loss_of_lock"), PULL_AFTER_LOCK)
        if flagged is None:
            problems.append("loss of lock never flagged")
        else:
            summary += f", loss of lock {(flagged - PULL_AFTER_LOCK) * 1e9:.0f} ns after the pull"
        if waves.high_at("locked", waves.time[-1]):
            problems.append("LOCKED still set at the end")
        return not problems, "; ".join([summary] + problems)

    if case.kind == "hop":
        locked = first(waves.rises("locked"))
        if locked is None:
            return False, "LOCKED never rose before the hop"
        hop = sequence.hop_time(log, locked, HOP_WAIT)
        if not waves.high_at("locked", hop):
            problems.append("LOCKED low at the hop")
        if any(first(waves.rises(f"b{k}"), hop) or first(waves.falls(f"b{k}"), hop)
               for k in range(4)):
            problems.append("band changed after the hop")
        for name in ("preset", "psel_lo", "psel_hi"):
            if waves.ever_high(name, after=hop):
                problems.append(f"{name} set after the hop")
        more, summary = check_lock(case, waves, start=hop, target=case.hop_ratio * FREF)
        problems += [f"after the hop: {item}" for item in more]
        return not problems, "; ".join([f"hop at {hop * 1e6:.2f} us, {summary}"] + problems)

    if case.kind == "search":
        started = first(waves.rises("pump_en"))
        if waves.ever_high("search_fail"):
            problems.append("SEARCH_FAIL set")
        summary = (f"band {waves.band_at(waves.time[-1])}, pump on at {started * 1e6:.2f} us"
                   if started else "pump never on")
    else:
        more, summary = check_lock(case, waves)
        problems += more
    if case.expected_band is not None and waves.band_at(waves.time[-1]) != case.expected_band:
        problems.append(f"band {waves.band_at(waves.time[-1])}, expected {case.expected_band}")
    recounts = [name for name in ("psel_hi", "psel_lo") if waves.ever_high(name)]
    if case.recount and recounts != ([] if case.recount == "none" else [case.recount]):
        problems.append(f"edge recount through {' and '.join(recounts) or 'neither tap'}, "
                        f"expected {case.recount}")
    if case.kind == "skew":
        problems += skew_problems(case, waves)
    return not problems, "; ".join([summary] + problems)


def skew_problems(case, waves):
    """The divider edge must reach the logic on the intended side of every reference edge in lock."""
    locked = first(waves.rises("locked"))
    if locked is None:
        return []
    reference = waves.rises("ref_logic")
    divider = waves.rises("div_logic")
    reference = reference[(reference > locked) & (reference < waves.time[-1] - TREF / 2)]
    if len(reference) < 16 or len(divider) < 16:
        return ["too few edges in lock to check their order"]
    index = np.clip(np.searchsorted(divider, reference), 1, len(divider) - 1)
    after = divider[index] - reference
    before = divider[index - 1] - reference
    lead = np.where(np.abs(after) < np.abs(before), after, before)
    wrong = np.count_nonzero(np.sign(lead) != np.sign(case.skew))
    close = np.count_nonzero(np.abs(lead) < EDGE_MARGIN)
    problems = []
    if wrong:
        problems.append(f"divider edge on the wrong side in {wrong} cycles")
    if close:
        problems.append(f"edges closer than {EDGE_MARGIN * 1e12:.0f} ps in {close} cycles")
    return problems


# bench

def run_case(case, workdir, headers, fits, parts, vdd):
    folder = pathlib.Path(workdir) / case.name
    try:
        text = case_deck(case, headers[case.corner], behavioural.scaled(fits[case.corner], case.scale),
                         parts[case.corner], vdd[case.corner])
        waves, log, cpu = sequence.run_deck(folder, text, behavioural.VCO_OSDI,
                                            behavioural.MODEL_VVP)
        passed, detail = check(case, Waves(waves, vdd[case.corner]), log)
    except (CaseError, behavioural.ModelError, sequence.SequenceError, measure.MeasureError,
            OSError) as error:
        return case.name, False, f"{case.corner}: run failed: {error}"
    table = case.corner if case.scale == 1.0 else f"{case.corner} table x {case.scale:.3f}"
    return case.name, passed, f"{table}, N = {case.ratio:.5f}: {detail} ({cpu:.0f} CPU s)"


def prepare(workdir):
    """Corner headers, fitted ring tables and supplies for tt, ss and ff."""
    missing = [str(path) for path in NETLISTS + [behavioural.VCO_OSDI, behavioural.MODEL_VVP]
               if not path.is_file()]
    if missing:
        raise CaseError("missing (run make): " + ", ".join(missing))
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    headers, fits, vdd = {}, {}, {}
    for corner in CORNERS:
        header = pathlib.Path(workdir) / f"header_{corner}.spice"
        header.write_text(corners.header(corner, pdk))
        headers[corner] = header
        fits[corner] = behavioural.fit(read_ring_table(table_path(corner)))
        vdd[corner] = corners.corners()[corner]["vdd"]
    return headers, fits, vdd


def corner_blocks(workdir, headers):
    """Nominal PFD and pump with the bias stand-in measured at each corner, {corner: Blocks}."""
    def measured(corner):
        try:
            bias = block_benches.measure_bias(headers[corner], NETLISTS,
                                              pathlib.Path(workdir) / f"bias_{corner}")
        except (block_benches.BlockError, behavioural.ModelError, OSError) as error:
            raise CaseError(f"bias stand-in at {corner}: {error}") from error
        return corner, dataclasses.replace(nominal_blocks(), bias=bias)

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        return dict(pool.map(measured, CORNERS))


def run(workdir, only=None):
    """Run every case, up to WORKERS at a time; returns [(name, passed, detail)]."""
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    headers, fits, vdd = prepare(workdir)
    parts = corner_blocks(workdir, headers)

    # The search starts from the preset level that the bias cell makes.
    vmid = {corner: parts[corner].bias.vmid for corner in CORNERS}
    cases = build_cases(fits, vmid)
    if only:
        cases = [case for case in cases if case.name in only]
    # longest runs first, results in the cases' order
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        futures = {id(case): pool.submit(run_case, case, workdir, headers, fits, parts, vdd)
                   for case in sorted(cases, key=lambda case: -case.stop)}
        return [futures[id(case)].result() for case in cases]


def main():
    import argparse
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workdir", default="/tmp/logic_cases")
    parser.add_argument("--only", nargs="+")
    args = parser.parse_args()
    results = run(args.workdir, args.only)
    for name, passed, detail in results:
        print(f"{'pass' if passed else 'FAIL'} {name}: {detail}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"failures = {sum(not passed for _, passed, _ in results)}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    main()
