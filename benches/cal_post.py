"""Post script of the cal bench: residual RC error of the loop's own integrators at the code that the search found.

Reads $SIGNOFF_DIR/cal_wave.txt and cal_meta.txt written by benches/cal.sp; prints name = number lines; exits
non-zero when a table is missing or garbled, when ready did not rise before the measurement window, or when a
code line is not at a logic level.
"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from sdm.bitstream import BitstreamError, read_meta, read_table, rising_crossings, value_at  # noqa: E402
from sdm.calfit import (T_DESIGN, CalError, Weights, known_integrals, node_fit, rc_err_pct,  # noqa: E402
                        resistance)
from sdm.usage import UsageError, read_usage  # noqa: E402


def diff(a, b):
    return [x - y for x, y in zip(a, b)]


def add(a, b):
    return [x + y for x, y in zip(a, b)]


def integrators(cols, meta):
    """(R, C) of int1 and int2 from the differential signals, the fits' largest misfit, and Rg's conductance."""
    t = cols["time"]
    weights = [Weights(t, meta["t0"], meta["t1"], n * meta["ftone"]) for n in (1, 2, 3)]
    rs, cin = meta["rs"], meta["cin"]
    vind = diff(cols["v(vip)"], cols["v(vin)"])
    s1d = diff(cols["s1p"], cols["s1n"])
    s2d = diff(cols["s2p"], cols["s2n"])
    v1d = diff(cols["v(v1p)"], cols["v(v1n)"])
    v2d = diff(cols["v(v2p)"], cols["v(v2n)"])
    switch_drive = [qb - q for q, qb in zip(cols["v(q)"], cols["v(qb)"])]

    # int1: the input current comes through the bench's source resistors, less the input pins' capacitance
    i_in = [((ap - vp) - (an - vn)) / rs for ap, vp, an, vn in
            zip(cols["v(ap)"], cols["v(vip)"], cols["v(an)"], cols["v(vin)"])]
    r1 = resistance(weights[0], diff(vind, s1d), known_integrals(weights[0], currents=[i_in], caps=[(cin, vind)]))
    i_dac1 = diff(cols["idac1p"], cols["idac1n"])
    known1 = [known_integrals(w, currents=[i_in, i_dac1], caps=[(cin, vind)]) for w in weights]
    rg_volts = diff([-x for x in v2d], s1d)  # v2n feeds s1p through Rg, v2p feeds s1n
    (g_rg,), (c1, _, _), misfit1 = node_fit(weights, known1, [rg_volts], [add(s1d, v1d), s1d, switch_drive])

    # int2: R2's current is not measured, so its conductance is fitted with the bank
    known2 = [known_integrals(w, currents=[diff(cols["idac2p"], cols["idac2n"])]) for w in weights]
    (g2,), (c2, _, _), misfit2 = node_fit(weights, known2, [diff(v1d, s2d)], [add(s2d, v2d), s2d, switch_drive])
    if g2 <= 0:
        raise CalError("R2's fitted conductance is not positive (sign slip in the bench)")
    # Rg's conductance is small beside the others and only a nuisance term of the fit: under mismatch it also
    # takes up what the differential model leaves out, so its sign is not checked.
    return (r1, c1), (1 / g2, c2), max(misfit1, misfit2), g_rg


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    try:
        meta = read_meta(os.path.join(run_dir, "cal_meta.txt"))
        cols = read_table(os.path.join(run_dir, "cal_wave.txt"))
        t = cols["time"]
        vdd = cols["v(vdd)"][0]
        half = vdd / 2
        ready = rising_crossings(t, cols["v(ready)"], half)
        if not ready or ready[0] > meta["t0"] - 1e-6:
            raise CalError("ready did not rise at least 1 us before the measurement window")
        code = 0
        for k in range(5):
            v = value_at(t, cols[f"v(code{k})"], meta["t1"])
            if abs(v - half) < 0.3 * vdd:
                raise CalError(f"code{k} = {v:.3f} V is no logic level")
            code += (v > half) << k
        (r1, c1), (r2, c2), misfit, g_rg = integrators(cols, meta)
        # the replica's held output at each decision (rising edge of its comparator clock)
        decisions = rising_crossings(t, cols["v(xtop.rclk)"], half)
        if len(decisions) != 5:
            raise CalError(f"{len(decisions)} replica decisions, 5 expected")
        held, margins = [], []
        for d in decisions:
            vp = value_at(t, cols["v(xtop.xrep.vop)"], d)
            vn = value_at(t, cols["v(xtop.xrep.von)"], d)
            held.append(vp - vn)
            margins.append(min(vp, vn, vdd - vp, vdd - vn))
        usage = read_usage(os.path.join(run_dir, "cal_usage.txt"))
    except (KeyError, BitstreamError, CalError, UsageError, OSError) as e:
        print(f"cal_post: {e}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    print(f"rc_err_pct = {rc_err_pct([(r1, c1), (r2, c2)]):.4f}")
    print(f"rc1_err_pct = {100 * (r1 * c1 / T_DESIGN - 1):.4f}")
    print(f"rc2_err_pct = {100 * (r2 * c2 / T_DESIGN - 1):.4f}")
    print(f"r1_kohm = {r1 / 1e3:.4f}")
    print(f"c1_pf = {c1 * 1e12:.5f}")
    print(f"r2_kohm = {r2 / 1e3:.4f}")
    print(f"c2_pf = {c2 * 1e12:.5f}")
    print(f"rg_fit_ns = {g_rg * 1e9:.3f}")
    print(f"fit_misfit = {misfit:.3g}")
    print(f"ready_us = {ready[0] * 1e6:.4f}")
    for k, h in enumerate(held, start=1):
        print(f"held{k}_mv = {h * 1e3:.3f}")
    print(f"held_rail_margin_v = {min(margins):.4f}")
    print(f"cpu_s = {usage['cpu_s']:g}")
    print(f"timepoints = {usage['timepoints']:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
