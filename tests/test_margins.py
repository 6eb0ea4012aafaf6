import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))
import margins  # noqa: E402

LIMITS = """
[[spec]]
name = "bandwidth"
figure = "model.bw_mhz"
min = 6
max = 14
unit = "MHz"
about = "closed-loop bandwidth"

[[spec]]
name = "ref_spur"
figure = "spur.ref_spur_dbc"
max = -35
unit = "dBc"
about = "reference spur"

[[spec]]
name = "ref_spur_2x"
figure = "spur.ref_spur_dbc"
max = -35
unit = "dBc"
about = "reference spur, doubled"
"""


def write(tmp_path, values):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    table = tmp_path / "values.csv"
    table.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in values))
    return margins.read_rows(limits), margins.read_values(table)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_least_margin_in_either_order(tmp_path, order):
    lines = ["bandwidth,tt,9.8,MHz,schematic", "bandwidth,ss,7.5,MHz,schematic",
             "bandwidth,ff,13.0,MHz,schematic"]
    rows, values = write(tmp_path, lines[::order])
    where, value, distance = margins.worst(rows["bandwidth"], values["bandwidth"])
    assert (where, value) == ("ff", 13.0)
    assert distance == pytest.approx(1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_negative_limit_and_doubled_twin(tmp_path, order):
    lines = ["ref_spur,tt,-52,dBc,schematic", "ref_spur,ss,-41,dBc,schematic",
             "ref_spur_2x,ss cwire=3e-16,-39.5,dBc,schematic", "ref_spur_2x,tt cwire=3e-16,-50,dBc,schematic"]
    rows, values = write(tmp_path, lines[::order])
    table = margins.table(rows, values)
    spur = next(line for line in table if line.startswith("| reference spur |"))
    assert "-41 (ss) | +6 |" in spur
    assert "-39.5 (ss cwire=3e-16) | +4.5 |" in spur
    assert not any("doubled |" in line for line in table)


def test_missed_row_has_a_negative_margin(tmp_path):
    rows, values = write(tmp_path, ["bandwidth,ss,5.0,MHz,schematic"])
    assert margins.worst(rows["bandwidth"], values["bandwidth"])[2] == pytest.approx(-1.0)


def test_unmeasured_row_says_so(tmp_path):
    rows, values = write(tmp_path, ["bandwidth,tt,9.8,MHz,schematic"])
    spur = next(line for line in margins.table(rows, values) if line.startswith("| reference spur |"))
    assert spur.count("not measured") == 2


@pytest.mark.parametrize("line", ["bandwidth,tt,nan,MHz,schematic", "bandwidth,tt,,MHz,schematic",
                                  "bandwidth,tt,fast,MHz,schematic", ",tt,9.8,MHz,schematic"])
def test_garbled_values_fail(tmp_path, line):
    with pytest.raises(margins.MarginError):
        write(tmp_path, [line])


def test_missing_files_fail(tmp_path):
    with pytest.raises(margins.MarginError):
        margins.read_values(tmp_path / "none.csv")
    with pytest.raises(margins.MarginError):
        margins.read_rows(tmp_path / "none.toml")


def test_corner_table_puts_each_corner_in_its_column(tmp_path):
    lines = ["bandwidth,ff,12.5,MHz,schematic", "bandwidth,tt,9.8,MHz,schematic",
             "bandwidth,ss,7.5,MHz,schematic", "ref_spur_2x,ss cwire=3e-16,-39.5,dBc,schematic"]
    rows, values = write(tmp_path, lines)
    table = margins.corner_table(rows, values)
    assert "| closed-loop bandwidth | at least 6, at most 14 MHz | 9.8 | 7.5 | 12.5 |  |" in table[2]
    spur = next(line for line in table if line.startswith("| reference spur |"))
    assert "| not measured |  |  | -39.5 (ss cwire=3e-16) |" in spur
