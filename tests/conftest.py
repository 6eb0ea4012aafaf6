import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))

# pytest.approx adds an absolute tolerance of 1e-12 unless told otherwise, which
# swallows femtocoulombs, picoseconds and noise densities. Here a comparison
# takes a relative tolerance alone unless the test gives an absolute one.
_approx = pytest.approx


def approx(expected, rel=None, abs=None, nan_ok=False):
    return _approx(expected, rel=1e-6 if rel is None else rel, abs=0.0 if abs is None else abs, nan_ok=nan_ok)


pytest.approx = approx
