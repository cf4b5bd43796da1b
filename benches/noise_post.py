"""Post script of the noise1 bench: the input-referred figure and the shares of the blocks, of DAC1's tail and of the
reference chain's stages.

Reads $SIGNOFF_DIR/noise_spectra.raw (ngspice's noise1 plot, ASCII raw). Prints name = number lines; exits
non-zero when the spectra are missing or garbled or their sources don't add up (sdm/noise.py).
"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from sdm.noise import NoiseError, group, input_referred, read_raw  # noqa: E402

GROUPS = (
    ("rin", ["xint1.xfb.xrip", "xint1.xfb.xrin"]),
    ("source", ["rsp", "rsn"]),
    ("int1", ["xint1"]),
    ("int2", ["xint2"]),
    ("dac", ["xdac"]),
    ("dac1_tail", ["xdac.xm1t", "xdac.xr1t"]),
    ("dac1_pmos", ["xdac.xm1pp", "xdac.xm1pn", "xdac.xr1pp", "xdac.xr1pn"]),
    ("ref", ["xref"]),
    ("ota1", ["xint1.xota"]),
    ("ref_amp", ["xref.xma1", "xref.xma2", "xref.xma3", "xref.xma4", "xref.xma5", "xref.xma6", "xref.xmat",
                 "xref.xmb0", "xref.xrb", "xref.xrz"]),
    ("ref_rref", ["xref.xrref"]),
    ("ref_mp0", ["xref.xmp0", "xref.xr0"]),
    ("ref_mp1", ["xref.xmp1", "xref.xr1a", "xref.xr1b"]),
    ("ref_nb1", ["xref.xmnr1", "xref.xrn1a", "xref.xrn1b", "xref.xrn1c", "xref.xrn1d"]),
    ("ref_ncas", ["xref.xmnc", "xref.xrc1", "xref.xmp3", "xref.xr3"]),
    ("rep", ["xrep"]),
    ("cmp", ["xcmp"]),
)


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vn, parts = input_referred(read_raw(os.path.join(run_dir, "noise_spectra.raw")))
    except NoiseError as e:
        print(f"noise_post: {e}", file=sys.stderr)
        return 1
    print(f"vn_uvrms = {vn * 1e6:.4f}")
    for name, prefixes in GROUPS:
        print(f"vn_{name}_uv = {group(parts, prefixes) * 1e6:.4f}")
    top = sorted(parts.items(), key=lambda kv: -kv[1])[:5]
    for k, (dev, v) in enumerate(top, start=1):
        print(f"top{k}_uv = {v * 1e6:.4f}")
        print(f"top{k}: {dev}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
