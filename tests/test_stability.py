"""Phase margin at the falling unity crossings (sdm/stability.py) and the stability benches' post script."""

import math
import os
import subprocess
import sys

import pytest

from sdm.bitstream import BitstreamError
from sdm.stability import F_MIN_HZ, falling_crossings, read_loop_gain, smallest_margin, wrap_deg

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def two_pole(freqs, a0, p1, p2):
    """Magnitude and phase (degrees) of a0 / ((1 + s/p1)(1 + s/p2)), poles in Hz."""
    mag, ph = [], []
    for f in freqs:
        h = a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))
        mag.append(abs(h))
        ph.append(math.degrees(math.atan2(h.imag, h.real)))
    return mag, ph


def log_sweep(f0, f1, per_decade=200):
    n = int(per_decade * math.log10(f1 / f0))
    return [f0 * 10 ** (k / per_decade) for k in range(n + 1)]


def test_two_pole_margin_known_answer():
    # second pole at the gain-bandwidth product ft: |T| = 1 at f = x ft with x^4 + x^2 = 1, margin 90 - atan(x)
    f = log_sweep(1e3, 1e9)
    a0, p1 = 1e4, 1e3
    ft = a0 * p1
    mag, ph = two_pole(f, a0, p1, ft)
    fc, pm = smallest_margin(f, mag, ph)
    x = math.sqrt((math.sqrt(5) - 1) / 2)
    assert fc == pytest.approx(ft * x, rel=2e-3)
    assert pm == pytest.approx(90 - math.degrees(math.atan(x)), abs=0.05)


def test_factor_of_two_in_second_pole_is_seen():
    f = log_sweep(1e3, 1e9)
    _, pm1 = smallest_margin(f, *two_pole(f, 1e4, 1e3, 1e7))
    _, pm2 = smallest_margin(f, *two_pole(f, 1e4, 1e3, 2e7))
    assert pm2 - pm1 > 10


def test_smallest_of_several_crossings_in_both_orders():
    f = [1e5, 2e5, 3e5, 4e5, 5e5, 6e5]
    mag = [2.0, 0.5, 2.0, 0.5, 2.0, 0.5]
    for ph, worst in (([-100, -100, -150, -150, -120, -120], 30.0), ([-150, -150, -100, -100, -120, -120], 30.0)):
        cross = falling_crossings(f, mag, ph)
        assert len(cross) == 3
        assert smallest_margin(f, mag, ph)[1] == pytest.approx(worst)


def test_crossings_below_the_corner_and_rising_ones_are_ignored():
    f = [1e3, 2e3, 1e5, 2e5, 1e6, 2e6]
    mag = [2.0, 0.5, 0.5, 2.0, 2.0, 0.5]
    ph = [-170, -170, -90, -90, -120, -120]
    cross = falling_crossings(f, mag, ph)
    assert [round(c[1]) for c in cross] == [60]
    assert cross[0][0] > F_MIN_HZ


def test_no_crossing_fails():
    f = log_sweep(1e3, 1e9)
    mag = [0.5] * len(f)
    with pytest.raises(BitstreamError):
        smallest_margin(f, mag, [-90.0] * len(f))


def test_sign_of_the_phase_matters():
    # a loop gain with +90 degrees of phase at its crossing has a margin of -90 (wrapped from 270), not +90
    assert wrap_deg(180 + 90) == pytest.approx(-90)
    assert wrap_deg(180 - 90) == pytest.approx(90)


def write_table(path, rows):
    with open(path, "w") as fh:
        fh.write(" frequency dm_mag dm_ph cm_mag cm_ph\n")
        for r in rows:
            fh.write(" ".join(f"{x:.8e}" for x in r) + "\n")


def run_post(run_dir):
    env = dict(os.environ, SIGNOFF_DIR=str(run_dir))
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "stb_post.py")],
                          env=env, capture_output=True, text=True)


def test_post_prints_both_margins(tmp_path):
    f = log_sweep(1e3, 1e9, 50)
    dm = two_pole(f, 1e4, 1e3, 2e7)
    cm = two_pole(f, 1e3, 1e4, 1e7)
    write_table(tmp_path / "stb_gain.txt", zip(f, dm[0], dm[1], cm[0], cm[1]))
    assert read_loop_gain(tmp_path / "stb_gain.txt")["dm_mag"]
    r = run_post(tmp_path)
    assert r.returncode == 0, r.stderr
    figures = dict(line.split(" = ") for line in r.stdout.splitlines())
    assert float(figures["pm_deg"]) == pytest.approx(smallest_margin(f, *dm)[1], abs=1e-3)
    assert float(figures["cm_pm_deg"]) == pytest.approx(smallest_margin(f, *cm)[1], abs=1e-3)


@pytest.mark.parametrize("text", [None, " frequency dm_mag dm_ph\n 1e5 2 -90\n", " frequency dm_mag dm_ph cm_mag cm_ph\n 1e5 x 1 1 1\n"])
def test_post_fails_on_missing_or_garbled_table(tmp_path, text):
    if text is not None:
        (tmp_path / "stb_gain.txt").write_text(text)
    r = run_post(tmp_path)
    assert r.returncode != 0
    assert " = " not in r.stdout
