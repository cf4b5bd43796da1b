"""Bit-stream mean, power and run cost of one loop run."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from sdm.bitstream import (BitstreamError, bits_after_ready, input_fs, mean_err_pct, mean_power_uw,  # noqa: E402
                           read_table, window_edges)
from sdm.usage import UsageError, read_usage  # noqa: E402


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("loop_post: SIGNOFF_VDD is not set to a number", file=sys.stderr)
        return 2
    try:
        cols = read_table(os.path.join(run_dir, "loop_wave.txt"))
        vin = input_fs(cols)
        asked = os.environ.get("SIGNOFF_VIN_FS")
        if asked is not None and abs(float(asked) - vin) > 1e-4:
            raise BitstreamError(f"the deck applied vin_fs = {vin:.6f}, the run asked for {asked}")
        bits = bits_after_ready(cols, vdd)
        edges = window_edges(cols, vdd)
        power = mean_power_uw(cols, vdd, edges[0], edges[-1])
        usage = read_usage(os.path.join(run_dir, "loop_usage.txt"))
    except (BitstreamError, UsageError) as e:
        print(f"loop_post: {e}", file=sys.stderr)
        return 1
    ones = sum(1 for b in bits if b > 0)
    print(f"bits_mean = {sum(bits) / len(bits):.6f}")
    print(f"ones = {ones}")
    print(f"mean_err_pct = {mean_err_pct(bits, vin):.5f}")
    print(f"power_uw = {power:.3f}")
    print(f"cpu_s = {usage['cpu_s']:g}")
    print(f"timepoints = {usage['timepoints']:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
