import pytest

import logic_bench

CASES_TEXT = """tupelo
# case search_fail_top: passed
# case hop: failed (gear on for 64 cycles after the hop)
# case lock_fractional: passed
cases = 3
failures = 1
"""


# reset test

def test_count_is_read():
    assert logic_bench.unknown_count("tupelo\nreset_unknowns = 3\nread 0 = 1\n") == 3
    assert logic_bench.unknown_count("reset_unknowns = 0\n") == 0


@pytest.mark.parametrize("text", ["", "reset_unknowns = \n", "reset_unknowns = x\n",
                                  "reset_unknowns = 1\nreset_unknowns = 0\n"])
def test_missing_or_garbled_count_fails(text):
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.unknown_count(text)


# testbench cases

def test_cases_are_read():
    assert logic_bench.case_results(CASES_TEXT) == [
        ("search_fail_top", True, ""),
        ("hop", False, "gear on for 64 cycles after the hop"),
        ("lock_fractional", True, ""),
    ]


@pytest.mark.parametrize("text", [
    "",
    "cases = 0\nfailures = 0\n",
    CASES_TEXT.replace("cases = 3", "cases = 4"),
    CASES_TEXT.replace("failures = 1", "failures = 0"),
    CASES_TEXT.replace("failures = 1\n", ""),
    CASES_TEXT.replace(": passed", ": pased", 1),
    CASES_TEXT.replace(" (gear on for 64 cycles after the hop)", ""),
    CASES_TEXT.replace("lock_fractional", "search_fail_top"),
])
def test_missing_or_garbled_cases_fail(text):
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.case_results(text)


def test_model_cases_must_be_well_formed():
    good = [("cold_start_ss", True, "locked at 2.1 us"), ("search_fail", False, "pump on")]
    assert logic_bench.checked_model_cases(good) == good
    for bad in ([], None, [("a", 1, "")], [("a", True)], [(3, True, "")], "case"):
        with pytest.raises(logic_bench.LogicBenchError):
            logic_bench.checked_model_cases(bad)


# modulator reference

def test_modulator_reference_known_start():
    # N = 19.5 without dither: the carries of the three stages first meet at
    # the fourth clock, worked by hand from the accumulator values
    assert logic_bench.mash_model(19, 32768, 6, dither=False) == [19, 19, 19, 21, 18, 20]
    assert logic_bench.mash_model(17, 0, 8, dither=False) == [17] * 8


@pytest.mark.parametrize("nint,frac", [(19, 16384), (13, 40961), (10, 1), (20, 65535)])
def test_modulator_reference_mean_and_range(nint, frac):
    samples = 1 << 14
    values = logic_bench.mash_model(nint, frac, samples)
    offsets = [value - nint for value in values]
    assert min(offsets) >= -3 and max(offsets) <= 4
    assert abs(sum(values) / samples - (nint + frac / 65536)) <= 4 / samples


def test_modulator_dither_changes_the_sequence():
    plain = logic_bench.mash_model(19, 16384, 512, dither=False)
    dithered = logic_bench.mash_model(19, 16384, 512, dither=True)
    assert plain != dithered
    assert logic_bench.mash_model(19, 16384, 512) == dithered


def test_mismatch_is_found_in_either_sequence():
    reference = logic_bench.mash_model(19, 16384, 64)
    shifted = reference[1:] + reference[:1]
    assert logic_bench.first_mismatch(reference, reference) is None
    assert logic_bench.first_mismatch(reference, shifted) == logic_bench.first_mismatch(shifted, reference)
    changed = list(reference)
    changed[40] += 1
    assert logic_bench.first_mismatch(reference, changed) == 40
    assert logic_bench.first_mismatch(changed, reference) == 40
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.first_mismatch(reference, reference[:-1])


def test_modulator_rows_are_read():
    assert logic_bench.modulator_rows("start\n0 19\n-1 18\n4 23\n", 3) == [(0, 19), (-1, 18), (4, 23)]


@pytest.mark.parametrize("text,samples", [("", 2), ("0 19\n", 2), ("0 19\n1 x\n", 2),
                                          ("0 19\n0 19\n0 19\n", 2)])
def test_short_long_or_garbled_modulator_output_fails(text, samples):
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.modulator_rows(text, samples)


# the RTL cases themselves

def test_rtl_cases_pass(tmp_path):
    results = logic_bench.testbench_cases(tmp_path) + logic_bench.mash_cases(tmp_path)
    assert [name for name, passed, _ in results if not passed] == []
    assert len(results) >= 15


def test_reset_leaves_no_unknown_output(tmp_path):
    assert logic_bench.reset_unknowns(tmp_path) == 0
