import re

import numpy as np
import pytest

import mismatch


def cell(lines, name="cp"):
    return f".subckt {name} a b\n" + "\n".join(lines) + "\n.ends\n"


def drawn(text):
    return np.array([float(value) for value in re.findall(r"delvtrand=(\S+)", text)])


@pytest.mark.parametrize("line, sigma", [
    ("N1 d g s b nmos_lvt l=20n nfin=1 nf=1", 15e-3),
    ("N1 d g s b nmos_lvt l=20n nfin=2 nf=1", 15e-3 / np.sqrt(2)),
    ("N1 d g s b pmos_lvt l=40n nfin=4 nf=2", 15e-3 / 4),
    ("N1 d g s b nmos_lvt l=0.1u nfin=3 nf=1 m=3", 15e-3 / np.sqrt(45)),
])
def test_sigma_follows_pelgrom(line, sigma):
    assert mismatch.device_sigma(line) == pytest.approx(sigma, rel=1e-9)


def test_drawn_spread_matches_sigma():
    text = mismatch.draw(cell(["N{} d g s b nmos_lvt l=20n nfin=4 nf=1".format(k) for k in range(4000)]), 3)
    values = drawn(text)
    assert len(values) == 4000
    assert np.std(values) == pytest.approx(7.5e-3, rel=0.05)
    assert abs(np.mean(values)) < 0.5e-3


def test_seeds_repeat_and_differ():
    netlist = cell([f"N{k} d g s b nmos_lvt l=20n nfin=2 nf=1" for k in range(5)])
    assert mismatch.draw(netlist, 7) == mismatch.draw(netlist, 7)
    assert not np.allclose(drawn(mismatch.draw(netlist, 7)), drawn(mismatch.draw(netlist, 8)))


def test_rename_and_other_lines_kept():
    text = mismatch.draw(cell(["C1 a b 1f m=1", "N1 a b b b nmos_lvt l=20n nfin=2"]), 1, rename="cp_seed1")
    assert text.startswith(".subckt cp_seed1 a b\n")
    assert "C1 a b 1f m=1\n" in text
    assert len(drawn(text)) == 1


@pytest.mark.parametrize("netlist", [
    cell(["N1 d g s b nmos_lvt nfin=2"]),
    cell(["N1 d g s b nmos_lvt l=20n nfin=2 delvtrand=0.01"]),
    cell(["C1 a b 1f"]),
    cell(["N1 d g s b nmos_lvt l=20n nfin=2"]) + cell(["N1 d g s b nmos_lvt l=20n nfin=2"], "lf"),
    cell(["N1 d g s b nmos_lvt l=20x nfin=2"]),
])
def test_garbled_netlist_fails(netlist):
    with pytest.raises(mismatch.MismatchError):
        mismatch.draw(netlist, 1)
