"""Known-answer cases of the residual RC error (sdm/calfit.py)."""

import math

import pytest

from sdm.calfit import CalError, capacitance, phasor, rc_err_pct, resistance

F = 1e6


def rc_signals(r, c, dv=0.1, amp=0.01, n=4000, periods=4, sign=1):
    """Current into a held summing node from R (DC step dv) and C (driven by a sine of amp at F)."""
    t = [k * periods / F / n for k in range(n + 1)]
    v = [amp * math.sin(2 * math.pi * F * x) for x in t]
    i = [sign * (dv / r + c * amp * 2 * math.pi * F * math.cos(2 * math.pi * F * x)) for x in t]
    return t, v, i


def test_known_r_and_c():
    t, v, i = rc_signals(100e3, 12.5e-12)
    assert resistance(t, i, 0.1, t[0], t[-1]) == pytest.approx(100e3, rel=1e-4)
    assert capacitance(t, i, v, F, t[0], t[-1]) == pytest.approx(12.5e-12, rel=1e-4)


def test_rc_error_picks_the_worse_in_both_orders():
    a = (100e3, 12.5e-12)        # exact
    b = (400e3, 3.125e-12 * 1.02)  # +2 %
    assert rc_err_pct([a, b]) == pytest.approx(2.0, rel=1e-9)
    assert rc_err_pct([b, a]) == pytest.approx(2.0, rel=1e-9)
    c = (100e3, 12.5e-12 * 0.97)   # -3 %
    assert rc_err_pct([b, c]) == pytest.approx(3.0, rel=1e-9)
    assert rc_err_pct([c, b]) == pytest.approx(3.0, rel=1e-9)


def test_a_factor_of_2_is_caught():
    t, v, i = rc_signals(100e3, 25e-12)
    c = capacitance(t, i, v, F, t[0], t[-1])
    assert rc_err_pct([(100e3, c)]) == pytest.approx(100.0, rel=1e-3)


def test_swapped_sign_fails():
    t, v, i = rc_signals(100e3, 12.5e-12, sign=-1)
    with pytest.raises(CalError):
        resistance(t, i, 0.1, t[0], t[-1])
    with pytest.raises(CalError):
        capacitance(t, i, v, F, t[0], t[-1])


def test_phasor_amplitude():
    t, v, _ = rc_signals(100e3, 12.5e-12, amp=0.02)
    assert abs(phasor(t, v, F, t[0], t[-1])) == pytest.approx(0.02, rel=1e-4)


def test_empty_window_fails():
    t, v, i = rc_signals(100e3, 12.5e-12)
    with pytest.raises(CalError):
        resistance(t, i, 0.1, 10.0, 11.0)
    with pytest.raises(CalError):
        rc_err_pct([])
