import pathlib

import pytest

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
        ".subckt cp vdd vss up upb dn dnb en gear ofs os0 os1 vbn vbp vctrl\n.ends\n")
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
