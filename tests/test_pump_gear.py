import pathlib

import numpy as np
import pytest

import behavioural
import blocks
import pump_dc

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ("bias", "pfd", "cp", "lf")


def test_gear_deck_drives_gear_high(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(
        ".subckt bias vdd vss en preset psel_lo psel_hi vbn_cp vbp_cp vbn_ring vbp_ring vmid\n.ends\n"
        ".subckt pfd vdd vss ref div en up upb dn dnb\n.ends\n"
        ".subckt cp vdd vss up upb dn dnb en gear ofs os0 os1 vbn vbp vctrl\n"
        "c0 k0 vss 1f\nc1 k1 vss 1f\n.ends\n")
    normal, _, _ = blocks.deck_text(header, [netlist], 1, "blocks.raw")
    geared, _, _ = blocks.deck_text(header, [netlist], 1, "blocks.raw", gear=True)
    assert "vgear gear 0 0\n" in normal
    assert "vgear gear 0 {vdd}\n" in geared


# The offset pulse must sink with DN in gear too, or releasing gear moves the
# locked divider phase by three quarters of the offset width.
def test_offset_scales_with_gear_on_transistors(tmp_path):
    header = ROOT / "build" / "header" / "tt.spice"
    netlists = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in CELLS]
    for path in [header, *netlists]:
        assert path.is_file(), f"{path} missing: run make all"
    widths = {}
    for gear in (False, True):
        _, dn = pump_dc.pump_currents(header, netlists, tmp_path / f"pump_{gear}", [blocks.VHOLD],
                                      gear=gear)
        _, widths[gear] = blocks.pfd_and_offset(header, netlists, tmp_path / f"offset_{gear}", dn[0],
                                                gear=gear)
    assert 400e-12 < widths[False] < 1000e-12
    assert widths[True] == pytest.approx(widths[False], rel=0.03)


def fake_cells(tmp_path, sections=("k0", "k1")):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    netlist = tmp_path / "cells.spice"
    body = "".join(f"c{index} {node} vss 1f\n" for index, node in enumerate(sections))
    netlist.write_text(
        ".subckt bias vdd vss en preset psel_lo psel_hi vbn_cp vbp_cp vbn_ring vbp_ring vmid\n.ends\n"
        ".subckt pfd vdd vss ref div en up upb dn dnb\n.ends\n"
        f".subckt cp vdd vss up upb dn dnb en gear ofs os0 os1 vbn vbp vctrl\n{body}.ends\n")
    return header, [netlist]


@pytest.mark.parametrize("code, released", [(0, ["k0", "k1"]), (1, ["k1"]), (2, ["k0"]), (3, [])])
def test_released_sections_start_at_zero(tmp_path, code, released):
    header, netlists = fake_cells(tmp_path)
    assert blocks.released_sections(netlists, code) == released
    text, _, _ = blocks.deck_text(header, netlists, code, "blocks.raw")
    held = [line for line in text.splitlines() if line.startswith(".ic ")]
    assert held == ([".ic " + " ".join(f"v(xcp.{node})=0" for node in released)] if released else [])
    assert " uic" not in text


def test_missing_offset_section_fails(tmp_path):
    _, netlists = fake_cells(tmp_path, sections=("k0",))
    with pytest.raises(blocks.BlockError):
        blocks.released_sections(netlists, 1)


def test_every_edge_lies_in_a_window():
    ofs_on, stop = blocks.timeline()
    windows = blocks.edge_windows(ofs_on, stop)
    assert windows == sorted(windows)
    tref = 1 / behavioural.FREF

    def covered(time):
        return any(low < time < high for low, high in windows)

    edges = blocks.FIRST_EDGE + tref * np.arange(int((stop - blocks.FIRST_EDGE) / tref) + 1)
    assert edges[-1] == pytest.approx(stop - blocks.TAIL, rel=1e-9)
    for edge in edges:
        for time in (edge, edge + blocks.LAG + 100e-12, edge + tref / 2, edge + tref / 2 + 100e-12):
            assert covered(time)
        # the offset pulse ends anywhere up to the fall, but only once it is on
        assert all(covered(time) for time in np.linspace(edge, edge + tref / 2, 50)) == (edge > ofs_on)
    assert covered(ofs_on)
    assert not covered(blocks.FIRST_EDGE + 0.75 * tref)


STALL = "doAnalyses: TRAN:  Timestep too small; time = 2.6e-08"
NO_OP = "Error: The operating point could not be simulated successfully.\n" \
        "doAnalyses: TRAN:  Timestep too small; initial timepoint"


@pytest.mark.parametrize("logs, runs", [
    ([STALL], [("", True, False), ("bounded", False, False)]),
    ([NO_OP], [("", True, False), ("gmin", True, True)]),
    ([NO_OP, STALL], [("", True, False), ("gmin", True, True), ("gmin/bounded", False, True)]),
    ([NO_OP, NO_OP], [("", True, False), ("gmin", True, True)]),
    (["Error: unknown subckt"], [("", True, False)]),
])
def test_a_failed_pfd_run_is_run_again_only_for_its_own_cause(tmp_path, monkeypatch, logs, runs):
    seen = []

    def simulate_once(header, netlists, workdir, os_code, gear, windowed, gmin_stepping):
        seen.append((str(workdir.relative_to(tmp_path.resolve())).strip("."), windowed, gmin_stepping))
        if len(seen) <= len(logs):
            workdir.mkdir(parents=True, exist_ok=True)
            (workdir / "blocks.log").write_text(logs[len(seen) - 1])
            raise blocks.BlockError("ngspice reported an error or an aborted analysis")
        return "waves", 1.0, 0.5

    monkeypatch.setattr(blocks, "simulate_once", simulate_once)
    if len(runs) > len(logs):
        assert blocks.simulate("header", [], tmp_path) == ("waves", 1.0, 0.5)
    else:
        with pytest.raises(blocks.BlockError):
            blocks.simulate("header", [], tmp_path)
    assert seen == runs


def test_bounded_deck_holds_the_step_throughout(tmp_path):
    header, netlists = fake_cells(tmp_path)
    windowed, stop, _ = blocks.deck_text(header, netlists, 1, "blocks.raw")
    bounded, _, _ = blocks.deck_text(header, netlists, 1, "blocks.raw", windowed=False)
    assert f".tran 1e-12 {stop:.6e} 0 {blocks.QUIET_STEP:.3e}\n" in windowed and "btick_sin" in windowed
    assert f".tran 1e-12 {stop:.6e} 0 {blocks.MAX_STEP:.3e}\n" in bounded and "btick_sin" not in bounded
    assert ".options method=trap klu gminsteps=0\n" in windowed
    gmin, _, _ = blocks.deck_text(header, netlists, 1, "blocks.raw", gmin_stepping=True)
    assert ".options method=trap klu\n" in gmin


def test_cycle_starts_split_at_the_offset():
    time = np.arange(0, 40e-9, 1e-12)
    ofs_on, stop = blocks.timeline()
    ref = np.where(((time - blocks.FIRST_EDGE) % 4e-9 < 2e-9) & (time > blocks.FIRST_EDGE), 0.7, 0.0)
    before, after = blocks.cycle_starts(time, ref, 0.35, ofs_on)
    assert len(before) == blocks.CYCLES and len(after) == blocks.OFFSET_CYCLES + 1
    assert before[0] > blocks.SETTLE and before[-1] < ofs_on
    # the warm-up cycle after the offset turns on is left out
    assert after[0] > ofs_on + 4e-9 and after[-1] < stop


def pump_files(workdir, up, dn, points=7):
    for gear in (False, True):
        for state, amps in (("up", up), ("dn", dn)):
            rows = [(index, amps * (4 if gear else 1)) for index in range(points)]
            np.savetxt(workdir / blocks.pump_file(gear, state), rows)


@pytest.mark.parametrize("up, dn", [(40e-6, -38e-6), (38e-6, -40e-6)])
def test_pump_tables_read_the_sweeps(tmp_path, monkeypatch, up, dn):
    header, netlists = fake_cells(tmp_path)
    monkeypatch.setattr(blocks.spice, "run", lambda folder, *args: pump_files(pathlib.Path(folder), up, dn))
    tables = blocks.pump_tables(header, netlists, tmp_path)
    assert tables[False] == (pytest.approx((up,) * 7), pytest.approx((-dn,) * 7))
    assert tables[True] == (pytest.approx((4 * up,) * 7), pytest.approx((-4 * dn,) * 7))


@pytest.mark.parametrize("up, dn, points", [(-40e-6, -40e-6, 7), (40e-6, 40e-6, 7), (40e-6, -40e-6, 6)])
def test_pump_tables_with_a_wrong_sign_or_a_missing_point_fail(tmp_path, monkeypatch, up, dn, points):
    header, netlists = fake_cells(tmp_path)
    monkeypatch.setattr(blocks.spice, "run",
                        lambda folder, *args: pump_files(pathlib.Path(folder), up, dn, points))
    with pytest.raises(blocks.BlockError):
        blocks.pump_tables(header, netlists, tmp_path)


def test_pump_deck_sweeps_each_state(tmp_path):
    header, netlists = fake_cells(tmp_path)
    text = blocks.pump_deck(header, netlists, blocks.PUMP_VCTRLS)
    assert text.count("dc vindex 0 6 1") == 4
    assert "pwl(v(index), 0, 0.2, 1, 0.25, 2, 0.3, 3, 0.35, 4, 0.4, 5, 0.45, 6, 0.5)" in text
    assert text.count("alter vgear dc=0.7") == 2 and text.count("alter vgear dc=0\n") == 2


# The tables come from DC sweeps, which start each point from the one before,
# and must match the pump DC bench, which solves every point from scratch.
def test_pump_tables_match_the_pump_dc_bench(tmp_path):
    header = ROOT / "build" / "header" / "tt.spice"
    netlists = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in CELLS]
    for path in [header, *netlists]:
        assert path.is_file(), f"{path} missing: run make all"
    vctrls = (0.2, 0.35, 0.5)
    tables = blocks.pump_tables(header, netlists, tmp_path / "tables", vctrls)
    for gear in (False, True):
        up, dn = pump_dc.pump_currents(header, netlists, tmp_path / f"dc_{gear}", list(vctrls), gear=gear)
        assert tables[gear][0] == pytest.approx(tuple(up), rel=1e-4)
        assert tables[gear][1] == pytest.approx(tuple(dn), rel=1e-4)
