"""Input-referred noise and its shares from ngspice's .noise spectra.

The noise1 deck writes ngspice's noise1 plot (spectral densities) as an ASCII raw file: frequency,
inoise_spectrum, onoise_spectrum and one onoise_<device>_<source> density for every noise source. Then

    H(f)^2      = onoise_spectrum^2 / inoise_spectrum^2            (the gain from the input source to the output)
    vn          = sqrt( integral of inoise_spectrum^2 df )          (the input-referred figure, V rms)
    vn(device)  = sqrt( integral of sum of its sources' onoise^2 / H^2 df )

each integral taken over the run's band (trapezoids in f). Only the per-source entries are used: for OSDI
devices (the kit's PSP MOS and r3_cmc rppd) this ngspice version labels the per-device totals wrongly, while the
per-source densities add up to onoise_spectrum, which is checked at every frequency.
"""

import math

# The suffixes of per-source entries: PSP (MOS), r3_cmc (rppd) and ngspice's own resistor.
SOURCE_SUFFIXES = (
    "_flicker", "_ibd", "_ibs", "_idid", "_ididedge", "_igd", "_igig", "_igs", "_rbulk", "_rdrain", "_rgate",
    "_rjund", "_rjuns", "_rsource", "_rwell",
    "_body 1/f noise", "_body thermal noise", "_end 1 parasitic shot noise", "_end 1 resistance thermal noise",
    "_end 2 parasitic shot noise", "_end 2 resistance thermal noise",
    "_thermal", "_1overf",
)


class NoiseError(ValueError):
    """The spectra can't give the figure."""


def read_raw(path):
    """{name: list of floats} from an ngspice ASCII raw file of a real plot."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise NoiseError(f"can't read {path}: {e}") from e
    try:
        nvar = int(next(ln for ln in lines if ln.startswith("No. Variables:")).split(":")[1])
        npts = int(next(ln for ln in lines if ln.startswith("No. Points:")).split(":")[1])
        k = lines.index("Variables:")
        names = [lines[k + 1 + i].split("\t")[2] for i in range(nvar)]
        v = lines.index("Values:")
    except (StopIteration, ValueError, IndexError) as e:
        raise NoiseError(f"{path}: not an ASCII raw file") from e
    values = []
    for ln in lines[v + 1:]:
        if not ln.strip():
            continue
        fields = ln.split()
        try:
            values.append(float(fields[-1]))
        except ValueError as e:
            raise NoiseError(f"{path}: not a number: {ln!r}") from e
    if len(values) != nvar * npts or npts < 2:
        raise NoiseError(f"{path}: {len(values)} values, {nvar} x {npts} expected")
    return {n: [values[p * nvar + i] for p in range(npts)] for i, n in enumerate(names)}


def device_of(entry):
    """The device path of a per-source entry name (after onoise_), or None for a device-level entry."""
    for suffix in SOURCE_SUFFIXES:
        if entry.endswith(suffix):
            base = entry[: -len(suffix)]
            parts = base.split(".")
            if len(parts) == 1:
                return base  # a plain element such as a bench resistor: rsp
            # n.xint1.xfb.xrip.nr1 -> xint1.xfb.xrip ; the first part is the OSDI device letter
            return ".".join(parts[1:-1])
    return None


def _integrate(f, y):
    return sum((f[i + 1] - f[i]) * (y[i] + y[i + 1]) / 2 for i in range(len(f) - 1))


def input_referred(spectra):
    """(vn, {device path: its input-referred part}) in V rms, with the spectra checked."""
    for key in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if key not in spectra:
            raise NoiseError(f"spectra have no {key}")
    f = spectra["frequency"]
    if any(b <= a for a, b in zip(f, f[1:])):
        raise NoiseError("frequency does not increase")
    ins, ons = spectra["inoise_spectrum"], spectra["onoise_spectrum"]
    if min(ins) <= 0 or min(ons) <= 0:
        raise NoiseError("a total density is not positive")
    power = {}
    for name, dens in spectra.items():
        if name.startswith("onoise_") and name != "onoise_spectrum":
            dev = device_of(name[len("onoise_"):])
            if dev is not None:
                acc = power.setdefault(dev, [0.0] * len(f))
                for i, d in enumerate(dens):
                    acc[i] += d * d
    if not power:
        raise NoiseError("spectra have no per-source entries")
    for i in range(len(f)):
        s = sum(p[i] for p in power.values())
        if abs(s / (ons[i] * ons[i]) - 1) > 0.02:
            raise NoiseError(f"sources add up to {100 * s / ons[i] ** 2:.1f} % of onoise at {f[i]:.4g} Hz")
    gain2 = [(o / n) ** 2 for o, n in zip(ons, ins)]
    vn = math.sqrt(_integrate(f, [n * n for n in ins]))
    parts = {d: math.sqrt(_integrate(f, [p[i] / gain2[i] for i in range(len(f))])) for d, p in power.items()}
    return vn, parts


def group(parts, prefixes):
    """Root-sum-square of the parts of the devices whose path starts with any of the prefixes."""
    return math.sqrt(sum(v * v for d, v in parts.items() if any(d == p or d.startswith(p + ".") for p in prefixes)))
