"""CPU time and accepted timepoints of a deck's transient runs, from ngspice's `rusage all` output."""

KEYS = {"Total analysis time (seconds)": "cpu_s", "Accepted timepoints": "timepoints"}


class UsageError(ValueError):
    """The usage file is missing, garbled or lacks a figure."""


def read_usage(path):
    """{cpu_s, timepoints, runs} summed over every `rusage all` block in the file.

    A deck that runs its transient again with other numerics appends one block a run, so the sums are the
    whole cost of the bench.
    """
    sums = {"cpu_s": 0.0, "timepoints": 0.0}
    counts = {"cpu_s": 0, "timepoints": 0}
    try:
        with open(path) as f:
            lines = f.readlines()
    except OSError as e:
        raise UsageError(f"can't read {path}: {e}") from e
    for n, line in enumerate(lines, start=1):
        key, sep, val = line.partition("=")
        name = KEYS.get(key.strip())
        if not sep or name is None:
            continue
        try:
            num = float(val.split()[0])
        except (IndexError, ValueError) as e:
            raise UsageError(f"{path}:{n}: not a number after '{key.strip()}'") from e
        sums[name] += num
        counts[name] += 1
    if counts["cpu_s"] == 0 or counts["cpu_s"] != counts["timepoints"]:
        raise UsageError(f"{path}: {counts['cpu_s']} CPU times and {counts['timepoints']} timepoint counts")
    sums["runs"] = counts["cpu_s"]
    return sums
