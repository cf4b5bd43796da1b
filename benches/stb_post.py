"""Post script of the stability benches (ota1_stb, ota2_stb, rep_stb): the smallest margins of the DM and CM loops.

Reads $SIGNOFF_DIR/stb_gain.txt; exits non-zero, printing no figure, when the table is missing or garbled or a loop
has no falling unity crossing above 127 kHz.
"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from sdm.bitstream import BitstreamError  # noqa: E402
from sdm.stability import margin_figures  # noqa: E402


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = margin_figures(os.path.join(run_dir, "stb_gain.txt"))
    except BitstreamError as e:
        print(f"stb_post: {e}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
