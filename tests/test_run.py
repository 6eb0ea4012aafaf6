import argparse
import sys

import pytest

import run


def test_division_gives_the_ratio_and_the_plusargs():
    division = run.Division(10, 6554, 3)
    assert division.ratio == pytest.approx(10 + 6554 / 65536)
    plusargs = run.plusargs_for(4, division)
    assert "+nint=10" in plusargs and "+nfrac=6554" in plusargs and "+os=3" in plusargs
    assert "+band=4" in plusargs
    default = run.plusargs_for(4)
    assert f"+nint={run.NINT}" in default and f"+os={run.TOS_CODE}" in default
    assert run.Division().ratio == pytest.approx(run.RATIO)


@pytest.mark.parametrize("values", [(9, 0, 1), (21, 0, 1), (19, 65536, 1), (19, -1, 1), (19, 0, 4)])
def test_division_out_of_range_fails(values):
    with pytest.raises(run.BenchError):
        run.Division(*values)


def test_division_from_the_command_line_and_from_other_parsers():
    args = argparse.Namespace(nint=19, nfrac=58982, os_code=1)
    assert run.division(args).ratio == pytest.approx(19 + 58982 / 65536)
    # the spur and noise benches have parsers of their own, without these options
    assert run.division(argparse.Namespace(corner="tt")).ratio == pytest.approx(run.RATIO)


def test_setup_keeps_the_division(tmp_path):
    s = run.Setup("ss", tmp_path, tmp_path / "header.spice", [], 0.665, run.Division(10, 6554, 3))
    assert s.ratio == pytest.approx(10.1, rel=1e-4)
    assert run.Setup("ss", tmp_path, tmp_path / "header.spice", [], 0.665).ratio == pytest.approx(run.RATIO)


def test_other_benches_refuse_a_divide_value(monkeypatch):
    monkeypatch.setattr(sys, "argv", ["run.py", "sequence", "--nint", "10"])
    with pytest.raises(SystemExit) as stop:
        run.main()
    assert stop.value.code == 2
