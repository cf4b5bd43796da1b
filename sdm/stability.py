"""Phase margin of a loop gain at its falling unity crossings.

An integrator's loop gain can cross unity more than once: near the resonator's zero frequency the feedback nearly
cancels, and at low frequency the capacitive feedback crosses rising. The margin that matters is the smallest one
at a falling crossing above the integrator's own corner, 1/(2 pi R C) = 127 kHz for T = 1.25 us.
"""

import math

from sdm.bitstream import BitstreamError, read_table

F_MIN_HZ = 1.0 / (2 * math.pi * 1.25e-6)


def wrap_deg(x):
    """An angle in degrees brought into [-180, 180)."""
    return x - 360.0 * math.floor((x + 180.0) / 360.0)


def falling_crossings(freq, mag, phase_deg, f_min=F_MIN_HZ):
    """[(frequency, phase margin in degrees)] at each point where |T| falls through 1 above f_min.

    Magnitude and phase are interpolated against log frequency; the margin is 180 degrees plus the phase of T,
    wrapped into [-180, 180).
    """
    if not len(freq) == len(mag) == len(phase_deg):
        raise BitstreamError("frequency, magnitude and phase differ in length")
    out = []
    for i in range(1, len(freq)):
        m0, m1 = mag[i - 1], mag[i]
        if freq[i] <= f_min or not (m0 >= 1.0 > m1):
            continue
        if m1 <= 0:
            raise BitstreamError(f"|T| = {m1} at {freq[i]:.4g} Hz")
        x = math.log(m0) / (math.log(m0) - math.log(m1))
        f = math.exp(math.log(freq[i - 1]) + x * (math.log(freq[i]) - math.log(freq[i - 1])))
        ph = phase_deg[i - 1] + x * (phase_deg[i] - phase_deg[i - 1])
        out.append((f, wrap_deg(180.0 + ph)))
    return out


def smallest_margin(freq, mag, phase_deg, f_min=F_MIN_HZ):
    """(frequency, margin) of the falling crossing with the smallest margin; fails when there is none."""
    crossings = falling_crossings(freq, mag, phase_deg, f_min)
    if not crossings:
        raise BitstreamError(f"|T| never falls through 1 above {f_min:.4g} Hz")
    return min(crossings, key=lambda c: c[1])


def read_loop_gain(path):
    """The stability decks' table: frequency, then magnitude and phase (degrees) of the DM and CM loop gains."""
    cols = read_table(path, scale="frequency")
    for name in ("dm_mag", "dm_ph", "cm_mag", "cm_ph"):
        if name not in cols:
            raise BitstreamError(f"{path}: no column {name}")
    return cols


def margin_figures(path):
    """The figures of a stability deck's table, as [(name, value)]: margins, crossing frequencies and counts."""
    cols = read_loop_gain(path)
    f = cols["frequency"]
    out = []
    for loop, prefix in (("dm", ""), ("cm", "cm_")):
        mag, ph = cols[f"{loop}_mag"], cols[f"{loop}_ph"]
        fc, pm = smallest_margin(f, mag, ph)
        out += [(f"{prefix}pm_deg", pm), (f"{prefix}ugf_mhz", fc / 1e6),
                (f"{loop}_crossings", len(falling_crossings(f, mag, ph)))]
    return out
