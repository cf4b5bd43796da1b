"""Bit-stream mean of the modulator, as the specification defines it.

loop.mean_err_pct = 100 * |mean of the 256 output bits, as +1/-1, after 64 settling cycles - vin_fs|,
where vin_fs is the DC differential input as a fraction of the 0.5 V full-scale peak. The settling cycles are
counted from the first clock edge after the calibration logic raises ready.

The loop deck writes one table (ngspice wrdata with wr_singlescale and wr_vecnames):
    time  v(clk)  v(ready)  v(q)  vind  i(vdd)
clk is the modulator's clock as the comparator receives it, ready the logic's ready, q the latch output that
drives the DACs, vind the differential DC input at the sources (before the 1 kOhm source resistors), i(vdd) the
supply source's current (ngspice's sign: negative while the source delivers power).
A bit is q sampled half a clock period after each rising clock edge (the latch holds q for the whole period).
"""

import math

FULL_SCALE_V = 0.5  # differential full-scale peak
SETTLE_CYCLES = 64
MEAN_BITS = 256


class BitstreamError(ValueError):
    """The table can't give the figure: missing, garbled or too short."""


def read_table(path, scale="time"):
    """Read a wrdata table with a header line of vector names; return {name: list of floats}."""
    try:
        with open(path) as f:
            lines = [ln.split() for ln in f if ln.strip()]
    except OSError as e:
        raise BitstreamError(f"can't read {path}: {e}") from e
    if len(lines) < 2:
        raise BitstreamError(f"{path}: no data")
    names = lines[0]
    cols = {n: [] for n in names}
    for i, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise BitstreamError(f"{path}:{i}: {len(row)} fields, header has {len(names)}")
        try:
            vals = [float(x) for x in row]
        except ValueError as e:
            raise BitstreamError(f"{path}:{i}: not a number: {e}") from e
        if not all(math.isfinite(v) for v in vals):
            raise BitstreamError(f"{path}:{i}: not finite")
        for n, v in zip(names, vals):
            cols[n].append(v)
    t = cols.get(scale)
    if t is None:
        raise BitstreamError(f"{path}: no {scale} column")
    if any(b <= a for a, b in zip(t, t[1:])):
        raise BitstreamError(f"{path}: {scale} does not increase")
    return cols


def read_meta(path):
    """{name: number} from a file of name-number pairs separated by white space, as the decks echo them."""
    try:
        with open(path) as f:
            words = f.read().split()
    except OSError as e:
        raise BitstreamError(f"can't read {path}: {e}") from e
    if not words or len(words) % 2:
        raise BitstreamError(f"{path}: not name-number pairs")
    try:
        return {k: float(v) for k, v in zip(words[::2], words[1::2])}
    except ValueError as e:
        raise BitstreamError(f"{path}: {e}") from e


def rising_crossings(t, v, level):
    """Times where v crosses level upwards, linearly interpolated."""
    out = []
    for i in range(1, len(v)):
        if v[i - 1] < level <= v[i]:
            out.append(t[i - 1] + (level - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1]))
    return out


def value_at(t, v, x):
    """v at time x, linearly interpolated (binary search)."""
    if x < t[0] or x > t[-1]:
        raise BitstreamError(f"sample time {x:.4g} s lies outside the run (0..{t[-1]:.4g} s)")
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= x:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return v[lo]
    return v[lo] + (v[hi] - v[lo]) * (x - t[lo]) / (t[hi] - t[lo])


def window_edges(cols, vdd, settle=SETTLE_CYCLES, count=MEAN_BITS):
    """The count + 1 rising clock edges that bound the measured bits: edge settle .. settle + count after ready."""
    for name in ("time", "v(clk)", "v(ready)", "v(q)"):
        if name not in cols:
            raise BitstreamError(f"table has no column {name}")
    t = cols["time"]
    half = vdd / 2
    ready = rising_crossings(t, cols["v(ready)"], half)
    if not ready:
        raise BitstreamError("ready never rose: the calibration did not finish")
    edges = [e for e in rising_crossings(t, cols["v(clk)"], half) if e > ready[0]]
    if len(edges) < settle + count + 1:
        raise BitstreamError(f"only {len(edges)} clock edges after ready, {settle + count + 1} needed")
    return edges[settle:settle + count + 1]


def bits_after_ready(cols, vdd, settle=SETTLE_CYCLES, count=MEAN_BITS):
    """The `count` bits (+1/-1) taken after `settle` clock cycles counted from ready's rising edge."""
    edges = window_edges(cols, vdd, settle, count)
    t = cols["time"]
    half = vdd / 2
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    bits = []
    for e in edges[:-1]:
        q = value_at(t, cols["v(q)"], e + period / 2)
        if abs(q - half) < 0.25 * vdd:
            raise BitstreamError(f"q = {q:.3f} V at {e + period / 2:.4g} s is no logic level")
        bits.append(1 if q > half else -1)
    return bits


def mean_err_pct(bits, vin_fs):
    """100 * |mean of the bits as +1/-1 - vin_fs|."""
    if not bits:
        raise BitstreamError("no bits")
    if any(b not in (1, -1) for b in bits):
        raise BitstreamError("bits must be +1 or -1")
    return 100.0 * abs(sum(bits) / len(bits) - vin_fs)


def mean_power_uw(cols, vdd, t0, t1):
    """Mean power from the vdd source between t0 and t1, in uW (trapezoidal average of -i(vdd) * vdd)."""
    name = "i(vdd)"
    if name not in cols:
        raise BitstreamError(f"table has no column {name}")
    t, i = cols["time"], cols[name]
    if not t[0] <= t0 < t1 <= t[-1]:
        raise BitstreamError("power window lies outside the run")
    pts = [(t0, value_at(t, i, t0))] + [(x, y) for x, y in zip(t, i) if t0 < x < t1] + [(t1, value_at(t, i, t1))]
    q = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(pts, pts[1:]))
    return -q / (t1 - t0) * vdd * 1e6


def input_fs(cols):
    """The DC differential input as a fraction of full scale, from the table's vind column."""
    if "vind" not in cols:
        raise BitstreamError("table has no column vind")
    v = cols["vind"]
    lo, hi = min(v), max(v)
    if hi - lo > 1e-6:
        raise BitstreamError(f"the input is not DC: {lo:.6g} .. {hi:.6g} V")
    return v[0] / FULL_SCALE_V
