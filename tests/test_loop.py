import math

import pytest

import loop


def second_order_answer(icp, r1, c1, kvco, n):
    """Exact crossover and margin of the loop without C2."""
    k = icp * kvco / n
    a = k * k * r1 * r1
    omega_sq = (a + math.sqrt(a * a + 4 * k * k / (c1 * c1))) / 2
    omega = math.sqrt(omega_sq)
    return omega / (2 * math.pi), math.degrees(math.atan(omega * r1 * c1))


@pytest.mark.parametrize("r1,c1", [(4.3e3, 34e-12), (1e3, 200e-12), (20e3, 5e-12)])
def test_crossover_matches_closed_form(r1, c1):
    fc, margin = loop.crossover(40e-6, r1, c1, 0.0, 4.8e9, 19.25)
    fc_exact, margin_exact = second_order_answer(40e-6, r1, c1, 4.8e9, 19.25)
    assert fc == pytest.approx(fc_exact, rel=1e-4)
    assert margin == pytest.approx(margin_exact, abs=0.05)


def test_factor_of_two_pi_fails():
    fc_exact, _ = second_order_answer(40e-6, 4.3e3, 34e-12, 4.8e9, 19.25)
    fc_wrong, _ = loop.crossover(40e-6, 4.3e3, 34e-12, 0.0, 4.8e9 * 2 * math.pi, 19.25)
    assert fc_wrong / fc_exact > 5


def test_plan_loop_values():
    fc, margin = loop.crossover(**loop.PLAN)
    f3, peaking = loop.closed_loop(**loop.PLAN)
    assert 6.0e6 < fc < 7.0e6
    assert 60 < margin < 70
    assert 9.0e6 < f3 < 10.2e6
    assert 0.8 < peaking < 1.4


def test_spread_stays_in_window():
    # the bias holds Icp*R1 against the resistor spread, so Icp follows 1/R
    worst = []
    for r in (0.8, 1.2):
        for c in (0.8, 1.2):
            for gain in (0.75, 1.3):
                values = dict(loop.PLAN, r1=4.3e3 * r, c1=34e-12 * c, c2=1.5e-12 * c,
                              icp=40e-6 * gain / r)
                worst.append(loop.closed_loop(**values))
    bandwidths = [f3 for f3, _ in worst]
    assert min(bandwidths) > 6e6 and max(bandwidths) < 14e6
    assert max(peaking for _, peaking in worst) < 2.0
