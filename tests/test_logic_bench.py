import pytest

import logic_bench


def test_count_is_read():
    assert logic_bench.unknown_count("tupelo\nreset_unknowns = 3\nread 0 = 1\n") == 3
    assert logic_bench.unknown_count("reset_unknowns = 0\n") == 0


@pytest.mark.parametrize("text", ["", "reset_unknowns = \n", "reset_unknowns = x\n",
                                  "reset_unknowns = 1\nreset_unknowns = 0\n"])
def test_missing_or_garbled_count_fails(text):
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.unknown_count(text)
