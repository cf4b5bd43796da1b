"""Residual RC error of the main integrators after the search, as the specification defines it.

cal.rc_err_pct = the larger of |R*C / design value - 1| of the two main integrators, in percent, where R is the
input resistor's value from its DC current and C the bank's capacitance at the found code from its small-signal
admittance. The cal deck measures both in one transient after the search: each measurement integrator's summing
node is held by a source at vcm, its input resistor sees a DC step dv, and its output is driven with a small sine
of frequency f; then

    R = dv / mean(i)              over whole periods of the sine (the sine's current averages out)
    Y = I(f) / V(f)               phasors by correlation over the same whole periods
    C = Im(Y) / (2 pi f)

i is the current that the holding source takes from the summing node (resistor current plus bank current).
"""

import cmath
import math

T_DESIGN = 1.25e-6  # T1 = Rin*C1 = T2 = R2*C2


class CalError(ValueError):
    """The table can't give the figure."""


def _window(t, t0, t1):
    idx = [k for k, x in enumerate(t) if t0 <= x <= t1]
    if len(idx) < 16:
        raise CalError(f"only {len(idx)} points between {t0:.4g} and {t1:.4g} s")
    return idx


def mean_over(t, x, t0, t1):
    """Time average of x over [t0, t1] (trapezoidal)."""
    idx = _window(t, t0, t1)
    area = sum((t[b] - t[a]) * (x[a] + x[b]) / 2 for a, b in zip(idx, idx[1:]))
    return area / (t[idx[-1]] - t[idx[0]])


def phasor(t, x, f, t0, t1):
    """Complex amplitude of x at frequency f over [t0, t1] (a whole number of periods), by correlation."""
    idx = _window(t, t0, t1)
    w = 2 * math.pi * f
    acc = 0j
    for a, b in zip(idx, idx[1:]):
        ya = x[a] * cmath.exp(-1j * w * t[a])
        yb = x[b] * cmath.exp(-1j * w * t[b])
        acc += (t[b] - t[a]) * (ya + yb) / 2
    return 2 * acc / (t[idx[-1]] - t[idx[0]])


def resistance(t, i, dv, t0, t1):
    """R from the DC current i that a DC step dv drives through it."""
    im = mean_over(t, i, t0, t1)
    if im == 0 or dv == 0:
        raise CalError("no DC current or no DC step")
    r = dv / im
    if r <= 0:
        raise CalError(f"R = {r:.4g} Ohm: the current runs the wrong way (sign slip in the bench)")
    return r


def capacitance(t, i, v, f, t0, t1):
    """C from the admittance I(f)/V(f)."""
    vp = phasor(t, v, f, t0, t1)
    if abs(vp) < 1e-9:
        raise CalError("no drive at the measurement frequency")
    y = phasor(t, i, f, t0, t1) / vp
    c = y.imag / (2 * math.pi * f)
    if c <= 0:
        raise CalError(f"C = {c:.4g} F: the admittance is not capacitive (sign slip in the bench)")
    return c


def rc_err_pct(pairs, t_design=T_DESIGN):
    """100 * the larger of |R*C / t_design - 1| over the (R, C) pairs given."""
    if not pairs:
        raise CalError("no integrator measured")
    return max(100.0 * abs(r * c / t_design - 1.0) for r, c in pairs)
