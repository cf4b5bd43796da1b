"""Post script of the loop bench: prints the bit-stream mean figures of one run.

Reads $SIGNOFF_DIR/loop_wave.txt written by benches/loop.sp. Prints name = number lines; exits non-zero when
the table is missing, garbled or too short, or when the input it shows disagrees with the run's vin_fs.
"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from sdm.bitstream import (BitstreamError, bits_after_ready, input_fs, mean_err_pct, mean_power_uw,  # noqa: E402
                           read_table, window_edges)


def read_usage(path):
    """CPU time and accepted timepoints from ngspice's `rusage all`, which the deck writes to a file."""
    out = {}
    try:
        with open(path) as f:
            for line in f:
                key, _, val = line.partition("=")
                key = key.strip()
                try:
                    num = float(val.split()[0])
                except (IndexError, ValueError):
                    continue
                if key == "Total analysis time (seconds)":
                    out["cpu_s"] = num
                elif key == "Accepted timepoints":
                    out["timepoints"] = num
    except OSError:
        pass
    return out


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
    except BitstreamError as e:
        print(f"loop_post: {e}", file=sys.stderr)
        return 1
    ones = sum(1 for b in bits if b > 0)
    print(f"bits_mean = {sum(bits) / len(bits):.6f}")
    print(f"ones = {ones}")
    print(f"mean_err_pct = {mean_err_pct(bits, vin):.5f}")
    print(f"power_uw = {power:.3f}")
    usage = read_usage(os.path.join(run_dir, "loop_usage.txt"))
    for key, name in (("cpu_s", "cpu_s"), ("timepoints", "timepoints")):
        if key not in usage:
            print(f"loop_post: loop_usage.txt has no {key}", file=sys.stderr)
            return 1
        print(f"{name} = {usage[key]:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
