"""Known-answer cases of the settling time (sdm/settle.py)."""

import math

import pytest

from sdm.settle import SettleError, box_average, settle_time


def exp_wave(tau=2e-6, t_end=40e-6, n=4001, final=1.0):
    t = [k * t_end / (n - 1) for k in range(n)]
    return t, [final * (1 - math.exp(-x / tau)) for x in t]


def test_exponential_to_2_percent():
    t, v = exp_wave()
    # within 2 % of the final value after tau * ln(50)
    assert settle_time(t, v, 0.0, rel=0.02) == pytest.approx(2e-6 * math.log(50), abs=2e-8)
    # counted from the end of the ramp
    assert settle_time(t, v, 3e-6, rel=0.02) == pytest.approx(2e-6 * math.log(50) - 3e-6, abs=2e-8)
    # a 10 mV band on a 1 V step: tau * ln(100)
    assert settle_time(t, v, 0.0, absolute=0.01) == pytest.approx(2e-6 * math.log(100), abs=2e-8)


def test_settled_before_the_ramp_end_is_zero():
    t, v = exp_wave(tau=0.1e-6)
    assert settle_time(t, v, 10e-6, rel=0.02) == 0.0


def test_never_settling_fails():
    t = [k * 1e-8 for k in range(1000)]
    v = [(-1) ** k for k in range(1000)]
    with pytest.raises(SettleError):
        settle_time(t, v, 0.0, rel=0.02)


def test_box_average_removes_ripple():
    period = 390.625e-9
    t = [k * period / 100 for k in range(10001)]
    v = [0.6 + 0.05 * math.sin(2 * math.pi * x / period) for x in t]
    ta, va = box_average(t, v, period)
    assert max(abs(x - 0.6) for x in va) < 1e-4
    assert ta[0] == pytest.approx(period, rel=1e-9)


def test_band_arguments():
    t, v = exp_wave()
    with pytest.raises(SettleError):
        settle_time(t, v, 0.0)
    with pytest.raises(SettleError):
        settle_time(t, v, 0.0, rel=0.02, absolute=0.01)
