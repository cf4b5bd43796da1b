"""Final code and DAC currents after a 1 ms supply ramp against those after a 10 us ramp."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from sdm.bitstream import BitstreamError, read_table, rising_crossings, value_at  # noqa: E402
from sdm.calfit import CalError, mean_over  # noqa: E402
from sdm.usage import UsageError, read_usage  # noqa: E402

CLOCK = 390.625e-9
WINDOW = 20 * CLOCK  # DAC currents averaged over the last 20 clocks of each run
DACS = ("idac1n", "idac2n", "idac1p", "idac2p")


def final_state(cols):
    """(code, ready time, {dac: mean voltage across its degeneration}) at the end of one run."""
    t = cols["time"]
    end = t[-1]
    vdd = cols["v(vdd)"][-1]
    half = vdd / 2
    ready = rising_crossings(t, cols["v(ready)"], half)
    if not ready:
        raise BitstreamError("ready never rose")
    if ready[0] > end - WINDOW:
        raise BitstreamError("ready rose inside the averaging window")
    code = 0
    for k in range(5):
        v = value_at(t, cols[f"v(code{k})"], end)
        if abs(v - half) < 0.3 * vdd:
            raise BitstreamError(f"code{k} = {v:.3f} V is no logic level")
        code += (v > half) << k
    dacs = {}
    for name in DACS:
        dacs[name] = mean_over(t, cols[name], end - WINDOW, end)
        if dacs[name] <= 0:
            raise BitstreamError(f"{name} = {dacs[name]:.4g} V: no current")
    return code, ready[0], dacs


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    try:
        fast = final_state(read_table(os.path.join(run_dir, "slowramp_fast.txt")))
        slow = final_state(read_table(os.path.join(run_dir, "slowramp_slow.txt")))
        usage = read_usage(os.path.join(run_dir, "slowramp_usage.txt"))
    except (KeyError, BitstreamError, CalError, UsageError) as e:
        print(f"slowramp_post: {e}", file=sys.stderr)
        return 1
    shifts = {name: 100 * (slow[2][name] / fast[2][name] - 1) for name in DACS}
    print(f"code_fast = {fast[0]}")
    print(f"code_slow = {slow[0]}")
    print(f"code_diff = {slow[0] - fast[0]}")
    print(f"ready_fast_us = {fast[1] * 1e6:.3f}")
    print(f"ready_slow_us = {slow[1] * 1e6:.3f}")
    for name in DACS:
        print(f"{name}_shift_pct = {shifts[name]:.4f}")
    print(f"dac_shift_pct = {max(abs(s) for s in shifts.values()):.4f}")
    print(f"cpu_s = {usage['cpu_s']:g}")
    print(f"timepoints = {usage['timepoints']:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
