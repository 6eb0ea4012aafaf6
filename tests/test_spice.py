import pytest

import spice

DONE = "TUPELO_DONE"
FINISHED = ("Transient timepoints = 1200\nTransient analysis time = 60.5\n"
            "Transient timepoints = 300\nTransient analysis time = 20.25\n" + DONE + "\n")


def test_statistics_add_the_stages():
    assert spice.statistics(FINISHED) == (1500, pytest.approx(80.75))


@pytest.mark.parametrize("log", ["Transient analysis time = 60.5\n", "Transient timepoints = 12\n", ""])
def test_missing_rusage_fails(log):
    with pytest.raises(spice.SpiceError, match="rusage"):
        spice.statistics(log)


@pytest.mark.parametrize("damage", [
    "doAnalyses: TRAN:  Timestep too small; time = 1.5685e-06\n",
    "run simulation(s) aborted\n",
    "Error: no such vector v(locked)\n",
    "tupelo_divider_model: ERROR cycle 12\n",
    "Warning: Model issue on line 9 :\n  .model vco_fit tupelo_vco_divider vdd=0.7 f0_3=1e9 ...\n"
    "unrecognized parameter (f0_3) - ignored\n",
])
def test_aborted_or_faulty_run_fails(damage, tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.check(damage + FINISHED, tmp_path / "x.log", DONE)


def test_the_kits_own_unknown_parameters_pass(tmp_path):
    kit = ("Warning: Model issue on line 35 :\n  .model nmos_lvt bsimcmg_va type=1 version=107 ...\n"
           "unrecognized parameter (version) - ignored\nunrecognized parameter (nseg) - ignored\n")
    spice.check(kit + FINISHED, tmp_path / "x.log", DONE)


def test_log_without_end_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="end of the run"):
        spice.check("Transient analysis time = 1\n", tmp_path / "x.log", DONE)
    spice.check(FINISHED, tmp_path / "x.log", DONE)


class DeckError(RuntimeError):
    pass


def test_run_returns_the_log(tmp_path):
    deck = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nprint v(b)\necho " + DONE + "\n.endc\n.end\n"
    log = spice.run(tmp_path, "divider", deck, end=DONE, error=DeckError)
    assert "7.500000e-01" in log
    assert (tmp_path / "divider.log").read_text() == log


def test_run_raises_the_callers_error(tmp_path):
    deck = "divider\nv1 a 0 1\nr1 a 0 1k\nd1 a 0 nomodel\n.control\nop\necho " + DONE + "\n.endc\n.end\n"
    with pytest.raises(DeckError):
        spice.run(tmp_path, "broken", deck, end=DONE, error=DeckError)
    with pytest.raises(DeckError, match="end of the run"):
        spice.run(tmp_path, "short", "divider\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n",
                  end=DONE, error=DeckError)


def test_missing_startup_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    with pytest.raises(DeckError, match="spiceinit"):
        spice.run(tmp_path, "any", "title\n.end\n", error=DeckError)
