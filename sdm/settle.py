"""Settling time after a supply ramp, as the specification defines startup.settle_us.

startup.settle_us = time from the supply ramp's end until every bias current is within 2 % of its final value
and every OTA output common mode within 10 mV of its final value. Each waveform is first averaged over one
clock period (a running box average), so the modulator's switching ripple is not taken for unsettled bias; the
final value is that average at the end of the run. The time a waveform settles is the end of its last excursion
outside the band.
"""


class SettleError(ValueError):
    """The table can't give the figure."""


def box_average(t, v, width):
    """Running average of v over the preceding `width` seconds, at each sample from t[0] + width on."""
    out_t, out_v = [], []
    area = [0.0]
    for i in range(1, len(t)):
        area.append(area[-1] + (t[i] - t[i - 1]) * (v[i] + v[i - 1]) / 2)
    j = 0
    for i in range(len(t)):
        if t[i] - t[0] < width:
            continue
        while t[j + 1] <= t[i] - width:
            j += 1
        # area from t[i] - width to t[i], with the partial first interval interpolated
        ta = t[i] - width
        frac = (ta - t[j]) / (t[j + 1] - t[j]) if t[j + 1] > t[j] else 0.0
        va = v[j] + frac * (v[j + 1] - v[j])
        a = area[i] - area[j] - (ta - t[j]) * (v[j] + va) / 2
        out_t.append(t[i])
        out_v.append(a / width)
    if not out_t:
        raise SettleError("the run is shorter than one averaging window")
    return out_t, out_v


def settle_time(t, v, t_from, rel=None, absolute=None, hold=2e-6):
    """Seconds from t_from until v stays within the band about its final value (rel: fraction; absolute: V).
    The waveform must have stayed in the band for at least `hold` seconds before the run's end, else the end
    value is no final value and the run is too short."""
    if (rel is None) == (absolute is None):
        raise SettleError("give one of rel and absolute")
    final = v[-1]
    band = abs(final) * rel if rel is not None else absolute
    if band <= 0:
        raise SettleError("the band is empty (final value zero)")
    last_out = None
    for x, y in zip(t, v):
        if abs(y - final) > band:
            last_out = x
    if last_out is not None and last_out > t[-1] - hold:
        raise SettleError(f"not settled for {hold * 1e6:g} us before the run's end")
    if last_out is None or last_out <= t_from:
        return 0.0
    return last_out - t_from
