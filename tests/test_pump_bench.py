import pathlib
import re

import numpy as np
import pytest

import pump_bench

ROOT = pathlib.Path(__file__).resolve().parent.parent
TAGS = ["nominal", "s1", "s2"]
VCTRLS = (0.2, 0.35, 0.5)


def sweep_file(path, rows, names=None):
    names = names or ["v-sweep"] + [f"i(vm_{tag})" for tag in TAGS]
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(map(str, row)) + "\n" for row in rows))
    return path


# DC sweep files

def test_sweep_reads_copies_by_row(tmp_path):
    rows = [[v, 40e-6, 41e-6, 39e-6] for v in VCTRLS]
    table = pump_bench.read_sweep(sweep_file(tmp_path / "up.txt", rows), TAGS, VCTRLS)
    assert table.shape == (3, 3)
    assert table[1] == pytest.approx([41e-6] * 3)
    assert table[2] == pytest.approx([39e-6] * 3)


@pytest.mark.parametrize("rows", [
    [[0.2, 40e-6, 41e-6, 39e-6], [0.5, 40e-6, 41e-6, 39e-6]],
    [[0.2, 40e-6, 41e-6, 39e-6], [0.35, 40e-6, "nan", 39e-6], [0.5, 40e-6, 41e-6, 39e-6]],
    [[0.2, 40e-6, 41e-6, 39e-6], [0.35, 40e-6, "4.1e-0x5", 39e-6], [0.5, 40e-6, 41e-6, 39e-6]],
    [[0.2, 40e-6, 41e-6, 39e-6], [0.35, 40e-6, 41e-6], [0.5, 40e-6, 41e-6, 39e-6]],
    [],
])
def test_sweep_with_missing_or_garbled_point_fails(tmp_path, rows):
    with pytest.raises(pump_bench.PumpBenchError):
        pump_bench.read_sweep(sweep_file(tmp_path / "up.txt", rows), TAGS, VCTRLS)


def test_sweep_with_other_columns_fails(tmp_path):
    rows = [[v, 40e-6, 41e-6, 39e-6] for v in VCTRLS]
    path = sweep_file(tmp_path / "up.txt", rows, ["v-sweep", "i(vm_nominal)", "i(vm_s2)", "i(vm_s1)"])
    with pytest.raises(pump_bench.PumpBenchError):
        pump_bench.read_sweep(path, TAGS, VCTRLS)


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(pump_bench.PumpBenchError):
        pump_bench.read_sweep(tmp_path / "up.txt", TAGS, VCTRLS)


# mismatch and the worst seed

def test_mismatch_is_the_largest_gap_over_the_mean():
    iup = [[40e-6, 40.8e-6, 40e-6], [40e-6, 40e-6, 44e-6]]
    idn = [[40e-6, 40e-6, 40e-6], [40e-6, 40e-6, 40e-6]]
    assert pump_bench.mismatch_pct(iup, idn) == pytest.approx([100 * 0.8 / 40.4, 100 * 4 / 42])
    assert pump_bench.mismatch_pct(idn, iup) == pytest.approx([100 * 0.8 / 40.4, 100 * 4 / 42])


@pytest.mark.parametrize("iup, idn", [
    ([[40e-6, np.nan]], [[40e-6, 40e-6]]),
    ([[40e-6, -40e-6]], [[40e-6, 40e-6]]),
    ([[40e-6, 40e-6]], [[40e-6]]),
    ([[]], [[]]),
])
def test_mismatch_of_bad_tables_fails(iup, idn):
    with pytest.raises(pump_bench.PumpBenchError):
        pump_bench.mismatch_pct(iup, idn)


def test_swapped_pump_currents_fail():
    up, dn = np.full(3, 40e-6), np.full(3, -40e-6)
    assert pump_bench.branch_currents(up, dn)[1] == pytest.approx([40e-6] * 3)
    with pytest.raises(pump_bench.PumpBenchError):
        pump_bench.branch_currents(dn, up)


def test_worst_seed_in_either_order():
    assert pump_bench.worst_seed([3, 7], [1.5, 4.0]) == (7, 4.0)
    assert pump_bench.worst_seed([3, 7], [4.0, 1.5]) == (3, 4.0)


@pytest.mark.parametrize("seeds, values", [([], []), ([1, 2], [1.0]), ([1, 2], [1.0, np.nan])])
def test_worst_seed_of_bad_input_fails(seeds, values):
    with pytest.raises(pump_bench.PumpBenchError):
        pump_bench.worst_seed(seeds, values)


def test_every_seed_copy_gets_its_own_mismatch(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(
        ".subckt bias vdd vss en preset psel_lo psel_hi vbn_cp vbp_cp vbn_ring vbp_ring vmid\n"
        "N1 vbn_cp vbn_cp vss vss nmos_lvt l=40n nfin=4 nf=1\n.ends\n"
        ".subckt cp vdd vss up upb dn dnb en gear ofs os0 os1 vbn vbp vctrl\n"
        "N1 vctrl vbn vss vss nmos_lvt l=40n nfin=4 nf=4\n"
        "N2 vctrl vbp vdd vdd pmos_lvt l=40n nfin=4 nf=4\n.ends\n")
    text, tags = pump_bench.mismatch_deck(header, [netlist], (None, 1, 2), VCTRLS)
    assert tags == TAGS
    assert len(re.findall(r"delvtrand=", text)) == 2 * 3
    values = re.findall(r"delvtrand=(\S+)", text)
    assert len(set(values)) == 6
    assert "dc vsweep 0.2 0.5375 0.15" in text
    assert "xnominal vdd vctrl_nominal" in text and "pump_s2\n" in text
    assert text.count("\ndc vsweep") == 2 and "wrnodev" not in text

    text, _ = pump_bench.mismatch_deck(header, [netlist], (None,), VCTRLS, record=True)
    assert "\nop\nwrnodev up_op.txt\n" in text and "\nop\nwrnodev dn_op.txt\n" in text
    assert "dc vsweep" not in text
    text, _ = pump_bench.mismatch_deck(header, [netlist], (3,), VCTRLS, "sparse", ("dn",), [".nodeset v(up)=0"])
    assert text.count("\ndc vsweep") == 1 and "wrdata dn.txt" in text and "wrdata up.txt" not in text
    assert "\n.nodeset v(up)=0\n" in text and "klu" not in text


# charge against phase

def test_window_charge_of_known_pulses():
    time = np.linspace(0, 3 * pump_bench.TREF, 30001)
    edges = pump_bench.FIRST_EDGE + pump_bench.TREF * np.arange(2) + 0.1e-9
    current = np.zeros_like(time)
    current[(time > edges[0]) & (time < edges[0] + 100e-12)] = 40e-6
    current[(time > edges[1]) & (time < edges[1] + 50e-12)] = -40e-6
    charges = pump_bench.window_charges(time, current, edges)
    assert charges == pytest.approx([4e-15, -2e-15], rel=0.01)


def test_window_beyond_the_run_fails():
    time = np.linspace(0, pump_bench.TREF, 1001)
    with pytest.raises(pump_bench.PumpBenchError):
        pump_bench.window_charges(time, np.zeros_like(time), [pump_bench.FIRST_EDGE])


def test_divider_edges_follow_the_phases():
    phases = [-100e-12, 250e-12]
    values = [float(word) for word in re.findall(r"(\S+) \{", pump_bench.divider_source(phases))]
    expected = pump_bench.FIRST_EDGE + pump_bench.TREF * np.arange(1, 3) + np.array(phases)
    assert values[1::4] == pytest.approx(expected, abs=1e-15)
    assert pump_bench.cycle_edges(2) == pytest.approx(expected - phases, abs=1e-15)


def square(time, start, level=0.7):
    phase = np.mod(time - start, pump_bench.TREF)
    return np.where(phase < pump_bench.TREF / 2, level, 0.0)


def test_phases_at_the_pfd_are_checked():
    time = np.arange(0, 5 * pump_bench.TREF, 0.5e-12)
    edges = pump_bench.FIRST_EDGE + pump_bench.TREF * np.arange(1, 3)
    waves = {"time": time, "v(ref)": square(time, pump_bench.FIRST_EDGE),
             "v(div)": square(time, pump_bench.FIRST_EDGE + 150e-12)}
    pump_bench.check_phases(waves, edges, [150e-12, 150e-12], 0.35)
    with pytest.raises(pump_bench.PumpBenchError):
        pump_bench.check_phases(waves, edges, [-150e-12, -150e-12], 0.35)
    with pytest.raises(pump_bench.PumpBenchError):
        pump_bench.check_phases({"time": time, "v(ref)": waves["v(ref)"], "v(div)": 0 * time}, edges,
                                [150e-12, 150e-12], 0.35)


def curved(phases, slope=40e-6, bend=1e4):
    return slope * phases + bend * phases ** 2


def test_summary_of_a_known_curve():
    phases = np.array([-2, -1, 1, 2]) * 100e-12
    center, below, above, deviation = pump_bench.curve_summary(phases, curved(phases), 250e-12)
    assert center == pytest.approx(-2.5e-12)
    assert below == pytest.approx(37e-6)
    assert above == pytest.approx(43e-6)
    assert deviation == pytest.approx(0.15e-15)


def test_summary_figures_in_femtocoulombs_and_picoseconds():
    phases = np.array([-2, -1, 1, 2]) * 100e-12
    figures = pump_bench.summary_figures("int", phases, curved(phases))
    assert figures["int_slope_below_fc_per_ps"] == pytest.approx(0.037)
    assert figures["int_slope_above_fc_per_ps"] == pytest.approx(0.043)
    assert figures["int_nonlinearity_fc"] == pytest.approx(0.15)
    assert figures["int_quiescent_ps"] == pytest.approx(-2.5)
    lopsided = np.array([-1, 1, 2, 3]) * 100e-12
    with pytest.raises(pump_bench.PumpBenchError):
        pump_bench.summary_figures("int", lopsided, curved(lopsided))


@pytest.mark.parametrize("charges", [
    -curved(np.array([-2, -1, 1, 2]) * 100e-12),
    np.array([1, 2, 3, 4]) * 1e-15,
    np.array([-4, -1, np.nan, 4]) * 1e-15,
    np.array([-4, 1]) * 1e-15,
])
def test_summary_of_a_bad_curve_fails(charges):
    phases = np.array([-2, -1, 1, 2])[:len(charges)] * 100e-12
    with pytest.raises(pump_bench.PumpBenchError):
        pump_bench.curve_summary(phases, charges, 250e-12)


@pytest.mark.parametrize("phases, vdd", [([2e-9], 0.7), ([np.nan], 0.7), ([], 0.7), ([100e-12], 0.665)])
def test_charge_run_refuses_bad_requests(tmp_path, phases, vdd):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    with pytest.raises(pump_bench.PumpBenchError):
        pump_bench.cycle_charges(header, [], tmp_path, vdd, 0.35, False, phases)


def test_warmup_cycles_run_at_the_first_phase_and_are_dropped(monkeypatch):
    asked = []

    def fake(header, netlists, workdir, vdd, vctrl, offset, phases):
        asked.append(list(phases))
        return np.arange(len(phases)) * 1e-15

    monkeypatch.setattr(pump_bench, "cycle_charges", fake)
    charges = pump_bench.charge_curve("h", [], "w", 0.7, 0.35, True, [100e-12, 200e-12], warmup=2)
    assert asked == [[100e-12, 100e-12, 100e-12, 200e-12]]
    assert charges == pytest.approx([2e-15, 3e-15])
    pump_bench.charge_curve("h", [], "w", 0.7, 0.35, False, [100e-12])
    assert len(asked[-1]) == 1 + pump_bench.WARMUP[False]
    with pytest.raises(pump_bench.PumpBenchError):
        pump_bench.charge_curve("h", [], "w", 0.7, 0.35, False, [100e-12], warmup=0)
    with pytest.raises(pump_bench.PumpBenchError):
        pump_bench.charge_curve("h", [], "w", 0.7, 0.35, False, [])


# One short transient of the PFD and pump at tt: 100 ps of divider lag must
# put about Icp times 100 ps into vctrl, and as much lead must take it out.
def test_charge_curve_on_transistors(tmp_path):
    header = ROOT / "build" / "header" / "tt.spice"
    netlists = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in ("bias", "pfd", "cp")]
    for path in [header, *netlists]:
        assert path.is_file(), f"{path} missing: run make all"
    charges = pump_bench.charge_curve(header, netlists, tmp_path, 0.7, 0.35, False, [-100e-12, 100e-12])
    assert charges[1] == pytest.approx(4e-15, rel=0.25)
    assert charges[0] == pytest.approx(-4e-15, rel=0.25)


OPERATING_POINT = ("* Intermediate Transient Solution\n* Recorded at simulation time: 0\n"
                   ".ic v(up) = 0.699999\n.ic v(vctrl_nominal) = 0.2\n.ic v(xnominal.xcp.n12) = 0.412\n")


def fake_sweeps(folder, fails, decks=None):
    """A spice.run stand-in that fails the solvers in fails and otherwise writes the sweeps
    the deck asks for, and the nominal copy's operating points."""
    def run(where, name, text, end=None, error=RuntimeError):
        where = pathlib.Path(where)
        solver = name.split("_")[-1]
        if decks is not None:
            decks.append((where.name, name))
        if (where.name, solver) in fails:
            raise error(f"no operating point with {solver}")
        tag = where.name
        where.mkdir(parents=True, exist_ok=True)
        for state, current in (("up", 40e-6), ("dn", -39e-6)):
            if state in text and "record" in text:
                (where / f"{state}_op.txt").write_text(OPERATING_POINT)
            elif state in text:
                rows = [f"vsweep i(vm_{tag})"] + [f"{v} {current}" for v in pump_bench.VCTRLS]
                (where / f"{state}.txt").write_text("\n".join(rows) + "\n")
        return end
    return run


def deck_tags(header, netlists, seeds, vctrls, solver, states=("up", "dn"), nodesets=(), record=False):
    return " ".join(states) + (" record" if record else ""), ["nominal" if seeds[0] is None else f"s{seeds[0]}"]


def test_seeds_run_from_the_nominal_operating_point(tmp_path, monkeypatch):
    decks = []
    seen = []

    def deck(header, netlists, seeds, vctrls, solver, states=("up", "dn"), nodesets=(), record=False):
        seen.append((seeds[0], states, list(nodesets), record))
        return deck_tags(header, netlists, seeds, vctrls, solver, states, nodesets, record)

    monkeypatch.setattr(pump_bench, "mismatch_deck", deck)
    monkeypatch.setattr(pump_bench.spice, "run", fake_sweeps(tmp_path, set(), decks))
    pump_bench.pump_mismatch("h", ["n"], tmp_path, seeds=(1, 2))
    assert decks == [("nominal", "operating_point_klu"), ("nominal", "mismatch_up_klu"),
                     ("nominal", "mismatch_dn_klu"), ("s1", "mismatch_up_klu"), ("s1", "mismatch_dn_klu"),
                     ("s2", "mismatch_up_klu"), ("s2", "mismatch_dn_klu")]
    assert seen[0] == (None, ("up", "dn"), [], True)
    assert seen[1][:2] == (None, ("up",)) and ".nodeset v(xnominal.xcp.n12)=0.412" in seen[1][2]
    assert seen[4][:2] == (1, ("dn",))
    assert ".nodeset v(xs1.xcp.n12)=0.412" in seen[4][2]
    assert ".nodeset v(vctrl_s1)=0.2" in seen[4][2]


def test_nodesets_are_renamed_to_the_seed(tmp_path):
    path = tmp_path / "up_op.txt"
    path.write_text(OPERATING_POINT)
    assert pump_bench.nodeset_lines(path, "s7") == [".nodeset v(up)=0.699999", ".nodeset v(vctrl_s7)=0.2",
                                                    ".nodeset v(xs7.xcp.n12)=0.412"]


@pytest.mark.parametrize("text", [None, "* nothing\n", OPERATING_POINT + ".ic v(up) = 0.7x\n",
                                  OPERATING_POINT + "v(up) 0.7\n", OPERATING_POINT + ".ic v(up) = nan\n"])
def test_missing_or_garbled_operating_point_fails(tmp_path, text):
    path = tmp_path / "up_op.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(pump_bench.PumpBenchError):
        pump_bench.nodeset_lines(path, "s1")


def test_a_seed_lost_by_one_solver_runs_on_the_next(tmp_path, monkeypatch):
    monkeypatch.setattr(pump_bench, "mismatch_deck", deck_tags)
    monkeypatch.setattr(pump_bench.spice, "run", fake_sweeps(tmp_path, {("s2", "klu")}))
    iup, idn, retries = pump_bench.pump_mismatch("h", ["n"], tmp_path, seeds=(1, 2, 3))
    assert retries == 2
    assert iup.shape == (4, len(pump_bench.VCTRLS))
    assert iup[2] == pytest.approx(40e-6) and idn[2] == pytest.approx(39e-6)


def test_a_seed_lost_by_every_solver_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(pump_bench, "mismatch_deck", deck_tags)
    monkeypatch.setattr(pump_bench.spice, "run", fake_sweeps(tmp_path, {("s2", "klu"), ("s2", "sparse")}))
    with pytest.raises(pump_bench.PumpBenchError):
        pump_bench.pump_mismatch("h", ["n"], tmp_path, seeds=(1, 2, 3))

