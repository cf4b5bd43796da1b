"""Post script of the startup bench: settling after the supply ramp (sdm/settle.py).

Reads $SIGNOFF_DIR/startup_wave.txt and startup_meta.txt written by benches/startup.sp. Prints name = number
lines; exits non-zero when a table is missing or garbled, when a signal does not settle within the run, or when
the search never starts.
"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from sdm.bitstream import BitstreamError, read_meta, read_table, rising_crossings  # noqa: E402
from sdm.settle import SettleError, box_average, settle_time  # noqa: E402
from sdm.usage import UsageError, read_usage  # noqa: E402

CURRENTS = ("ib1", "ib2", "iref", "idac1n", "idac2n", "idac1p", "idac2p")
COMMON_MODES = ("cm1", "cm2")


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    try:
        meta = read_meta(os.path.join(run_dir, "startup_meta.txt"))
        tramp, period = meta["tramp"], meta["clock"]
        cols = read_table(os.path.join(run_dir, "startup_wave.txt"))
        t = cols["time"]
        vdd = cols["v(vdd)"][-1]
        times = {}
        for name in CURRENTS + COMMON_MODES:
            ta, va = box_average(t, cols[name], period)
            if name in CURRENTS:
                times[name] = settle_time(ta, va, tramp, rel=0.02)
            else:
                times[name] = settle_time(ta, va, tramp, absolute=0.010)
        starts = rising_crossings(t, cols["rrst"], vdd / 2)
        if not starts:
            raise SettleError("the search never started")
        bias_ok = rising_crossings(t, cols["v(bias_ok)"], vdd / 2)
        if not bias_ok:
            raise SettleError("bias_ok never rose")
        usage = read_usage(os.path.join(run_dir, "startup_usage.txt"))
    except (OSError, KeyError, ValueError, BitstreamError, SettleError, UsageError) as e:
        print(f"startup_post: {e}", file=sys.stderr)
        return 1
    settle = max(times.values())
    print(f"settle_us = {settle * 1e6:.4f}")
    for name, v in times.items():
        print(f"settle_{name}_us = {v * 1e6:.4f}")
    print(f"bias_ok_us = {(bias_ok[0] - tramp) * 1e6:.4f}")
    print(f"search_start_us = {(starts[0] - tramp) * 1e6:.4f}")
    print(f"search_margin_us = {(starts[0] - tramp - settle) * 1e6:.4f}")
    print(f"cpu_s = {usage['cpu_s']:g}")
    print(f"timepoints = {usage['timepoints']:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
