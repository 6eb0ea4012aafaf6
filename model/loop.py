"""Linear model of the type-II third-order loop."""
import argparse
import math

import numpy as np
from scipy.optimize import brentq

PLAN = {"icp": 40e-6, "r1": 4.3e3, "c1": 34e-12, "c2": 1.5e-12, "kvco": 4.8e9, "n": 19.25}


def filter_impedance(s, r1, c1, c2):
    """Z(s) of R1 in series with C1, C2 shunt, seen by the pump."""
    series = r1 + 1.0 / (s * c1)
    if c2 == 0:
        return series
    return series / (1.0 + s * c2 * series)


def open_loop(f, icp, r1, c1, c2, kvco, n):
    """T(j2pi f) = (Icp/2pi) Z(s) (2pi Kvco/s) / N, Kvco in Hz/V."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return (icp / (2 * math.pi)) * filter_impedance(s, r1, c1, c2) * (2 * math.pi * kvco / s) / n


def crossover(icp, r1, c1, c2, kvco, n):
    """Unity-gain frequency in Hz and phase margin in degrees."""
    def excess(log_f):
        return abs(open_loop(10 ** log_f, icp, r1, c1, c2, kvco, n)) - 1.0

    fc = 10 ** brentq(excess, 2, 11)
    margin = 180.0 + math.degrees(np.angle(open_loop(fc, icp, r1, c1, c2, kvco, n)))
    return fc, margin


def closed_loop(icp, r1, c1, c2, kvco, n, f_min=1e4, f_max=1e9, points=4000):
    """Closed-loop bandwidth (-3 dB) in Hz and peaking in dB, from T/(1+T)."""
    f = np.logspace(math.log10(f_min), math.log10(f_max), points)
    t = open_loop(f, icp, r1, c1, c2, kvco, n)
    gain_db = 20 * np.log10(np.abs(t / (1 + t)))
    peaking = max(float(gain_db.max()), 0.0)
    below = np.nonzero(gain_db < -3.0)[0]
    if len(below) == 0:
        raise ValueError("closed loop never falls below -3 dB in the swept range")
    k = below[0]
    f3 = 10 ** np.interp(-3.0, [gain_db[k], gain_db[k - 1]], [np.log10(f[k]), np.log10(f[k - 1])])
    return float(f3), peaking


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    for key, value in PLAN.items():
        parser.add_argument(f"--{key}", type=float, default=value)
    args = vars(parser.parse_args())
    fc, margin = crossover(**args)
    f3, peaking = closed_loop(**args)
    print(f"fc_mhz = {fc / 1e6:.3f}")
    print(f"phase_margin_deg = {margin:.1f}")
    print(f"bw_mhz = {f3 / 1e6:.3f}")
    print(f"peaking_db = {peaking:.2f}")


if __name__ == "__main__":
    main()
