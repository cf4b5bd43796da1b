"""Command bench ota1_stb: OTA1's loop gain in the closed first integrator, on the schematic or the extracted cell.

Opens sdm_int1 from $SIGNOFF_NETLIST at its OTA outputs (sdm/openloop.py), runs benches/ota1_stb.sp around it with
$SIGNOFF_HEADER and the neighbours' schematics, and prints the smallest margins at the falling unity crossings
above 127 kHz. Exits non-zero, printing no margin, when the netlist can't be opened, ngspice fails or a loop has no
such crossing.
"""

import os
import re
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)

from sdm.bitstream import BitstreamError  # noqa: E402
from sdm.openloop import NetlistError, defined_subckts, open_at_outputs  # noqa: E402
from sdm.stability import margin_figures  # noqa: E402

NEIGHBOURS = ("sdm_int2", "sdm_cmp", "sdm_ref")
ECHOED = ("dc_gain_db", "idd_ua", "op_match_mv")


def build_deck(netlist_path, header_path):
    with open(netlist_path) as f:
        text = f.read()
    opened, moved = open_at_outputs(text, "sdm_int1", {"vop": "aop", "von": "aon"}, "sdm_int1_open",
                                    ["sdm_int1_ota"])
    defined = defined_subckts(text)
    drawn = "sdm_int1_ota" not in defined
    includes = [header_path, netlist_path]
    includes += [os.path.join(ROOT, "cells", f"{c}.spice") for c in NEIGHBOURS if c not in defined]
    with open(os.path.join(ROOT, "benches", "ota1_stb.sp")) as f:
        title, body = f.read().split("\n", 1)
    deck = [title] + [f".include {p}" for p in includes] + [opened, f".param int1_drawn={int(drawn)}", body]
    return "\n".join(deck), moved, drawn


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    try:
        deck, moved, drawn = build_deck(os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"])
    except (KeyError, OSError, NetlistError) as e:
        print(f"ota1_stb: {e}", file=sys.stderr)
        return 1
    deck_path = os.path.join(run_dir, "ota1_stb_run.sp")
    with open(deck_path, "w") as f:
        f.write(deck)
    with open(os.path.join(run_dir, "ngspice.log"), "w") as log:
        r = subprocess.run(["ngspice", "-b", deck_path], cwd=run_dir, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(run_dir, "ngspice.log")) as f:
        log_text = f.read()
    if r.returncode != 0 or re.search(r"^\s*Error", log_text, re.M):
        print(f"ota1_stb: ngspice failed (exit {r.returncode}), see {run_dir}/ngspice.log", file=sys.stderr)
        return 1
    try:
        figures = margin_figures(os.path.join(run_dir, "stb_gain.txt"))
    except BitstreamError as e:
        print(f"ota1_stb: {e}", file=sys.stderr)
        return 1
    for name in ECHOED:
        m = re.search(rf"^{name} = (\S+)", log_text, re.M)
        if m:
            print(f"{name} = {m.group(1)}")
    print(f"int1_drawn = {int(drawn)}")
    print(f"opened_devices = {moved['vop'] + moved['von']}")
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
