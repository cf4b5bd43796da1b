"""Mismatch breakdown: the kit's mismatch sigmas set to 1e-30 for one group of devices, every draw kept.

ngspice's agauss and gauss skip their random draw when the variation is exactly zero, so a sigma of 0 (or a
device's mm_ok = 0) hands every later device another draw. 1e-30 keeps the draw and removes its effect.

    python3 -m sdm.zero_sigma models OUT GROUP...         copy of the model folder, GROUP in GROUPS
    python3 -m sdm.zero_sigma cells IN OUT NAME...        cells whose subcircuit NAME or device NAME/X... use
                                                          the *z copies in OUT's folder, zero_sigma.spice
"""

import os
import re
import shutil
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")
TINY = "1e-30"
MOS = "sg13g2_moslv_mismatch.lib"
MOS_MODEL = "sg13g2_moslv_mod_mismatch.lib"
RES = "resistors_mod_mismatch.lib"
CAP = "capacitors_mod_mismatch.lib"

# one group: (file, pattern, replacement)
GROUPS = {
    "nvt": [(MOS, r"(sg13g2_lv_nmos_delvto_mm\s*=\s*)\S+", rf"\g<1>{TINY}")],
    "nu": [(MOS, r"(sg13g2_lv_nmos_factuo_mm\s*=\s*)\S+", rf"\g<1>{TINY}")],
    "nwl": [(MOS, r"(sg13g2_lv_nmos_d[wl]_mm\s*=\s*)\S+", rf"\g<1>{TINY}")],
    "pvt": [(MOS, r"(sg13g2_lv_pmos_delvto_mm\s*=\s*)\S+", rf"\g<1>{TINY}")],
    "pu": [(MOS, r"(sg13g2_lv_pmos_factuo_mm\s*=\s*)\S+", rf"\g<1>{TINY}")],
    "pwl": [(MOS, r"(sg13g2_lv_pmos_d[wl]_mm\s*=\s*)\S+", rf"\g<1>{TINY}")],
    "rppd": [(RES, r"(\.subckt rppd .*?\+smm_rsh=)\S+(.*?\+smm_w=)\S+(.*?\+smm_l=)\S+",
              rf"\g<1>{TINY}\g<2>{TINY}\g<3>{TINY}")],
    "cmim": [(CAP, r"(cap_carea_mm='agauss\(1, )0\.01", rf"\g<1>{TINY}")],
}
GROUPS["nmos"] = GROUPS["nvt"] + GROUPS["nu"] + GROUPS["nwl"]
GROUPS["pmos"] = GROUPS["pvt"] + GROUPS["pu"] + GROUPS["pwl"]


def edit(text, pattern, replacement):
    new = re.sub(pattern, replacement, text, flags=re.S)
    if new == text:
        raise ValueError(f"no match for {pattern}")
    return new


def models(out, groups, kit=KIT):
    """Copy the model folder to out with the groups' sigmas at TINY. Every file is copied, because ngspice
    resolves a library's relative includes from the file's real place."""
    os.makedirs(out, exist_ok=True)
    for name in os.listdir(kit):
        shutil.copy(os.path.join(kit, name), os.path.join(out, name))
    for group in groups:
        for name, pattern, replacement in GROUPS[group]:
            path = os.path.join(out, name)
            with open(path) as f:
                text = f.read()
            with open(path, "w") as f:
                f.write(edit(text, pattern, replacement))


def block(text, name):
    m = re.search(rf"^\.subckt {name} .*?^\.ends[^\n]*\n?", text, re.S | re.M)
    if not m:
        raise ValueError(f"no subcircuit {name}")
    return m.group(0)


def library(kit=KIT):
    """sg13_lv_nmosz, sg13_lv_pmosz, rppdz and cap_cmimz: the kit's devices with their sigmas at TINY."""
    parts = []
    with open(os.path.join(kit, MOS_MODEL)) as f:
        mos = f.read()
    for kind in ("nmos", "pmos"):
        b = block(mos, f"sg13_lv_{kind}").replace(f".subckt sg13_lv_{kind} ", f".subckt sg13_lv_{kind}z ", 1)
        b = b.replace(".include sg13g2_moslv_parm.lib", f".include {kit}/sg13g2_moslv_parm.lib")
        parts.append(re.sub(rf"sg13g2_lv_{kind}_(delvto|factuo|dw|dl)_mm", TINY, b))
    with open(os.path.join(kit, RES)) as f:
        b = block(f.read(), "rppd").replace(".subckt rppd ", ".subckt rppdz ", 1)
    for p in ("smm_rsh", "smm_w", "smm_l"):
        b = edit(b, rf"(\+{p}=)\S+", rf"\g<1>{TINY}")
    parts.append(b)
    with open(os.path.join(kit, CAP)) as f:
        b = block(f.read(), "cap_cmim").replace(".subckt cap_cmim ", ".subckt cap_cmimz ", 1)
    parts.append(edit(b, r"agauss\(1, 0\.01,", f"agauss(1, {TINY},"))
    return "\n".join(parts) + "\n"


def cells(text, names):
    """Point the devices of the named subcircuits (name) or single devices (name/xdevice) at the *z copies."""
    names = {n.lower() for n in names}
    devices = {tuple(n.split("/")) for n in names if "/" in n}
    lines = text.split("\n")
    current, inside = None, False
    for i, line in enumerate(lines):
        low = line.lower()
        if low.startswith(".subckt "):
            current = low.split()[1]
            inside = current in names
        elif low.startswith(".ends"):
            current, inside = None, False
        elif low.startswith("x") and (inside or (current, low.split()[0]) in devices):
            lines[i] = re.sub(r" (sg13_lv_nmos|sg13_lv_pmos|rppd|cap_cmim) ", r" \1z ", line)
    return "\n".join(lines)


def main(argv):
    if len(argv) >= 2 and argv[0] == "models":
        models(argv[1], argv[2:])
    elif len(argv) >= 3 and argv[0] == "cells":
        with open(argv[1]) as f:
            text = f.read()
        with open(argv[2], "w") as f:
            f.write(cells(text, argv[3:]))
        with open(os.path.join(os.path.dirname(os.path.abspath(argv[2])), "zero_sigma.spice"), "w") as f:
            f.write(library())
    else:
        print(__doc__, file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
