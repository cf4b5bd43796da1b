"""Residual RC error of the main integrators after the search, as the specification defines it.

cal.rc_err_pct = the larger of |R*C / design value - 1| of the two main integrators, in percent, where R is the
input resistor's value from its DC current and C the bank's capacitance at the found code from its small-signal
admittance. The cal deck measures the loop's own integrators after the search, with the clock running, a DC input
and a small test tone at f. Over a window of whole clocks and whole tone periods, every current into a summing
node is weighed by a Hann window w and by w*exp(-j*2*pi*f*t). For a weight phi that is zero at both ends of the
window, a bank of capacitance C with voltage vb across it takes

    integral(phi * C * dvb/dt) = -C * integral(phi' * vb)

so Kirchhoff's current law at the summing node gives, for each weight, one linear equation in C and in the
conductance of every resistor whose current is not measured:

    sum_k G_k * integral(phi * v_k) + C * integral(phi' * vb) = -integral(phi * i_known)

The Hann weight gives the DC (mean) equation, the tone weights at f, 2f and 3f the admittance at those frequencies
(two real equations each). Besides the bank and the resistor whose current is not measured, the fit takes the
summing node's own capacitance and the DAC switches' coupling from their gate drive, since neither current is in
the DAC devices' channel currents. No step of this needs the window to hold a periodic steady state. R from a
measured current is the Hann-weighted mean voltage over the Hann-weighted mean current.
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


class Weights:
    """Hann weight w over [t0, t1] and the tone weight w*exp(-j*w0*t), with their time derivatives."""

    def __init__(self, t, t0, t1, f):
        if not t1 > t0 or f <= 0:
            raise CalError("the window or the tone frequency is not positive")
        self.idx = _window(t, t0, t1)
        self.t = [t[k] for k in self.idx]
        span = t1 - t0
        wt = 2 * math.pi * f
        self.dc, self.dc_dot, self.tone, self.tone_dot = [], [], [], []
        for x in self.t:
            u = 2 * math.pi * (x - t0) / span
            w = 0.5 - 0.5 * math.cos(u)
            w_dot = math.pi / span * math.sin(u)
            e = cmath.exp(-1j * wt * x)
            self.dc.append(w)
            self.dc_dot.append(w_dot)
            self.tone.append(w * e)
            self.tone_dot.append((w_dot - 1j * wt * w) * e)

    def integral(self, weight, x):
        """Trapezoidal integral of weight * x over the window; x is sampled on the table's time axis."""
        xs = [x[k] for k in self.idx]
        tt = self.t
        return sum((tt[n + 1] - tt[n]) * (weight[n] * xs[n] + weight[n + 1] * xs[n + 1]) / 2
                   for n in range(len(tt) - 1))


def resistance(wts, v, known):
    """R = weighted mean of v over weighted mean of the current (Hann weight: the ends of the window count for
    nothing); known is the resistor's current as known_integrals gives it."""
    num = wts.integral(wts.dc, v)
    den = known["dc"]
    if den == 0 or num == 0:
        raise CalError("no DC current or no DC voltage across the resistor")
    r = num / den
    if r <= 0:
        raise CalError(f"R = {r:.4g} Ohm: the current runs the wrong way (sign slip in the bench)")
    return r


def node_fit(weights, known, conductances, capacitances):
    """Solve Kirchhoff's law at a summing node for unknown conductances and capacitances.

    weights:       Weights at the test tone and at its harmonics, all over the same window
    known:         one known_integrals result a member of weights, for the measured current into the node
    conductances:  voltages across the resistors of unknown conductance, each taken towards the node
    capacitances:  voltages across the capacitances to be fitted, node minus far end; the bank comes first
    Returns (conductances, capacitances, largest misfit of an equation relative to its measured current).
    Each tone weight gives two real equations and the first member's Hann weight the DC equation.
    """
    rows, rhs = [], []
    for n, (wts, k) in enumerate(zip(weights, known)):
        weighings = [(wts.tone, wts.tone_dot, k["tone"])]
        if n == 0:
            weighings.insert(0, (wts.dc, wts.dc_dot, k["dc"]))
        for weight, weight_dot, b in weighings:
            row = [wts.integral(weight, v) for v in conductances]
            row += [wts.integral(weight_dot, v) for v in capacitances]
            if isinstance(b, complex):
                rows += [[z.real for z in row], [z.imag for z in row]]
                rhs += [-b.real, -b.imag]
            else:
                rows.append(row)
                rhs.append(-b)
    unknowns = len(conductances) + len(capacitances)
    if unknowns > len(rows):
        raise CalError(f"{unknowns} unknowns and {len(rows)} equations")
    # columns to unit size (the unknowns differ by many decades), each equation weighed by its own current
    col = [math.sqrt(sum(r[j] ** 2 for r in rows)) for j in range(unknowns)]
    if min(col) == 0:
        raise CalError("an unknown has no signal in the window")
    floor = 1e-3 * max(abs(b) for b in rhs)
    if floor == 0:
        raise CalError("no current into the summing node in the window")
    scale = [1 / max(abs(b), floor) for b in rhs]
    a_scaled = [[r[j] / col[j] * s for j in range(unknowns)] for r, s in zip(rows, scale)]
    b_scaled = [b * s for b, s in zip(rhs, scale)]
    x = [xj / cj for xj, cj in zip(_least_squares(a_scaled, b_scaled), col)]
    misfit = max(abs(sum(a * xj for a, xj in zip(r, x)) - b) * s for r, b, s in zip(rows, rhs, scale))
    g, c = x[:len(conductances)], x[len(conductances):]
    if c[0] <= 0:
        raise CalError(f"C = {c[0]:.4g} F: the bank's admittance is not capacitive (sign slip in the bench)")
    return g, c, misfit


def known_integrals(wts, currents=(), caps=()):
    """Integrals of the weights times a measured current: a sum of sampled currents into the node, and of
    currents C*dv/dt taken out of it by known capacitors, each given as (C, v)."""
    out = {}
    for name, weight, weight_dot in (("dc", wts.dc, wts.dc_dot), ("tone", wts.tone, wts.tone_dot)):
        acc = sum(wts.integral(weight, i) for i in currents)
        acc += sum(c * wts.integral(weight_dot, v) for c, v in caps)  # integral(phi * -C dv/dt)
        out[name] = acc
    return out


def _least_squares(a, b):
    """x minimising |a x - b| by the normal equations (a few unknowns only)."""
    n = len(a[0])
    m = [[sum(row[i] * row[j] for row in a) for j in range(n)] for i in range(n)]
    y = [sum(row[i] * bi for row, bi in zip(a, b)) for i in range(n)]
    for col in range(n):
        piv = max(range(col, n), key=lambda r: abs(m[r][col]))
        if abs(m[piv][col]) < 1e-300:
            raise CalError("the fit is singular (the window holds no tone)")
        m[col], m[piv] = m[piv], m[col]
        y[col], y[piv] = y[piv], y[col]
        for r in range(n):
            if r != col:
                k = m[r][col] / m[col][col]
                m[r] = [p - k * q for p, q in zip(m[r], m[col])]
                y[r] -= k * y[col]
    return [y[i] / m[i][i] for i in range(n)]


def rc_err_pct(pairs, t_design=T_DESIGN):
    """100 * the larger of |R*C / t_design - 1| over the (R, C) pairs given."""
    if not pairs:
        raise CalError("no integrator measured")
    return max(100.0 * abs(r * c / t_design - 1.0) for r, c in pairs)
