"""Post script of the cal bench: residual RC error of both main integrators at the code that the search found.

Reads $SIGNOFF_DIR/cal_wave.txt and cal_meta.txt written by benches/cal.sp; prints name = number lines; exits
non-zero when a table is missing or garbled, when ready did not rise before the measurement window, or when a
code line is not at a logic level.
"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from sdm.bitstream import BitstreamError, read_meta, read_table, rising_crossings, value_at  # noqa: E402
from sdm.calfit import T_DESIGN, CalError, capacitance, mean_over, rc_err_pct, resistance  # noqa: E402
from sdm.usage import UsageError, read_usage  # noqa: E402


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    try:
        meta = read_meta(os.path.join(run_dir, "cal_meta.txt"))
        fm, t0, t1 = meta["fm"], meta["t0"], meta["t1"]
        cols = read_table(os.path.join(run_dir, "cal_wave.txt"))
        t = cols["time"]
        vdd = cols["v(vdd)"][0]
        half = vdd / 2
        ready = rising_crossings(t, cols["v(ready)"], half)
        if not ready or ready[0] > t0 - 1e-6:
            raise CalError("ready did not rise at least 1 us before the measurement window")
        code = 0
        for k in range(5):
            v = value_at(t, cols[f"v(code{k})"], t1)
            if abs(v - half) < 0.3 * vdd:
                raise CalError(f"code{k} = {v:.3f} V is no logic level")
            code += (v > half) << k
        pairs = []
        for n in (1, 2):
            dv = mean_over(t, cols[f"dv{n}"], t0, t1)
            i = cols[f"i(vh{n})"]
            r = resistance(t, i, dv, t0, t1)
            c = capacitance(t, i, cols[f"v(m{n}drv)"], fm, t0, t1)
            pairs.append((r, c))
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
    (r1, c1), (r2, c2) = pairs
    print(f"code = {code}")
    print(f"rc_err_pct = {rc_err_pct(pairs):.4f}")
    print(f"rc1_err_pct = {100 * (r1 * c1 / T_DESIGN - 1):.4f}")
    print(f"rc2_err_pct = {100 * (r2 * c2 / T_DESIGN - 1):.4f}")
    print(f"r1_kohm = {r1 / 1e3:.4f}")
    print(f"c1_pf = {c1 * 1e12:.5f}")
    print(f"r2_kohm = {r2 / 1e3:.4f}")
    print(f"c2_pf = {c2 * 1e12:.5f}")
    print(f"ready_us = {ready[0] * 1e6:.4f}")
    for k, h in enumerate(held, start=1):
        print(f"held{k}_mv = {h * 1e3:.3f}")
    print(f"held_rail_margin_v = {min(margins):.4f}")
    print(f"cpu_s = {usage['cpu_s']:g}")
    print(f"timepoints = {usage['timepoints']:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
