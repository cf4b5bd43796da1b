"""Known-answer cases of the residual RC error (sdm/calfit.py)."""

import math

import pytest

from sdm.calfit import CalError, Weights, known_integrals, node_fit, rc_err_pct, resistance

F = 160e3
T0, T1 = 2e-6, 2e-6 + 2 / F


def time_axis(n=6000):
    """Uneven steps, as a simulator takes them."""
    t, x, k = [], 0.0, 0
    span = T1 + 1e-6
    base = span / n
    while x <= span:
        t.append(x)
        x += base * (0.4 + 1.2 * ((k * 7919) % 97) / 96)
        k += 1
    return t


def summing_node(c, g, t, sign=1, c_node=2e-12, c_drive=1e-15):
    """A bank c driven by a ripple, a ramp and the tone, a resistor g, the node's own capacitance and a coupling
    from a switch drive; the measured current is what Kirchhoff's law leaves for the rest of the node."""
    w = 2 * math.pi * F
    fc = 2 * math.pi * 2.56e6

    def wave(parts):
        return [sum(a * math.sin(k * x + p) for a, k, p in parts) for x in t], \
               [sum(a * k * math.cos(k * x + p) for a, k, p in parts) for x in t]

    vb, dvb = wave([(0.2, fc, 0), (0.03, w, 0.3), (0.01, 2 * w, 1.0), (0.004, 3 * w, 2.0), (0.02, 0.3 * w, 0.5)])
    vs, dvs = wave([(0.002, fc, 1.1), (0.0004, w, 0.1), (0.0003, 2.2 * w, 0.4)])
    vq, dvq = wave([(1.2, 0.5 * fc, 0.2), (0.3, 1.3 * w, 0.7)])
    vr = [0.06 + 0.02 * math.cos(w * x) + 0.01 * math.sin(2 * math.pi * 1.1e6 * x) for x in t]
    i_known = [sign * (c * d + c_node * e - c_drive * q - g * v) for d, e, q, v in zip(dvb, dvs, dvq, vr)]
    return vb, vs, [-x for x in vq], vr, i_known


def fit(t, vb, vs, vq, vr, i_known):
    weights = [Weights(t, T0, T1, n * F) for n in (1, 2, 3)]
    known = [known_integrals(w, currents=[i_known]) for w in weights]
    return node_fit(weights, known, [vr], [vb, vs, vq])


def test_known_c_and_conductance():
    t = time_axis()
    (g,), (c, c_node, c_drive), misfit = fit(t, *summing_node(12.5e-12, 1 / 400e3, t))
    assert c == pytest.approx(12.5e-12, rel=2e-4)
    assert 1 / g == pytest.approx(400e3, rel=2e-4)
    assert c_node == pytest.approx(2e-12, rel=2e-2)
    assert c_drive == pytest.approx(1e-15, rel=2e-2)
    assert misfit < 1e-3


def test_resistance_with_pin_capacitance():
    """Current through a source resistor, less what a pin capacitor takes, gives the resistor's value."""
    t = time_axis()
    wts = Weights(t, T0, T1, F)
    w = 2 * math.pi * F
    r, cin = 100e3, 0.5e-12
    v = [0.1 + 0.05 * math.sin(w * x) for x in t]
    i_src = [x / r + cin * 0.05 * w * math.cos(w * y) for x, y in zip(v, t)]
    known = known_integrals(wts, currents=[i_src], caps=[(cin, v)])
    assert resistance(wts, v, known) == pytest.approx(r, rel=2e-4)


def test_rc_error_picks_the_worse_in_both_orders():
    a = (100e3, 12.5e-12)        # exact
    b = (400e3, 3.125e-12 * 1.02)  # +2 %
    assert rc_err_pct([a, b]) == pytest.approx(2.0, rel=1e-9)
    assert rc_err_pct([b, a]) == pytest.approx(2.0, rel=1e-9)
    c = (100e3, 12.5e-12 * 0.97)   # -3 %
    assert rc_err_pct([b, c]) == pytest.approx(3.0, rel=1e-9)
    assert rc_err_pct([c, b]) == pytest.approx(3.0, rel=1e-9)


def test_a_factor_of_2_is_caught():
    t = time_axis()
    _, (c, _, _), _ = fit(t, *summing_node(25e-12, 1 / 100e3, t))
    assert rc_err_pct([(100e3, c)]) == pytest.approx(100.0, rel=1e-3)


def test_swapped_sign_fails():
    t = time_axis()
    wts = Weights(t, T0, T1, F)
    with pytest.raises(CalError):
        fit(t, *summing_node(12.5e-12, 1 / 400e3, t, sign=-1))
    v = [0.1] * len(t)
    with pytest.raises(CalError):
        resistance(wts, v, known_integrals(wts, currents=[[-1e-6] * len(t)]))


def test_no_signal_fails():
    t = time_axis()
    zero = [0.0] * len(t)
    with pytest.raises(CalError):
        fit(t, zero, zero, zero, zero, zero)


def test_empty_window_fails():
    t = time_axis()
    with pytest.raises(CalError):
        Weights(t, 10.0, 11.0, F)
    with pytest.raises(CalError):
        rc_err_pct([])
