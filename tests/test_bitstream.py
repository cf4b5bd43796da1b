"""Known-answer cases of the bit-stream mean (sdm/bitstream.py) and the loop bench's post script."""

import os
import subprocess
import sys

import pytest

from sdm.bitstream import (BitstreamError, bits_after_ready, input_fs, mean_err_pct, mean_power_uw, read_table,
                           rising_crossings)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
VDD = 1.2
TS = 390.625e-9


def test_129_ones_in_256_read_0_78125_pct():
    bits = [1] * 129 + [-1] * 127
    assert mean_err_pct(bits, 0.0) == pytest.approx(0.78125, abs=1e-12)


def test_half_scale_and_a_factor_of_2():
    bits = [1, 1, 1, -1] * 64  # mean 0.5
    assert mean_err_pct(bits, 0.5) == pytest.approx(0.0, abs=1e-12)
    assert mean_err_pct(bits, 0.25) == pytest.approx(25.0)  # a halved input is caught
    assert mean_err_pct(bits, 1.0) == pytest.approx(50.0)   # a doubled one too


def test_swapped_sign_caught():
    bits = [1, 1, 1, -1] * 64
    assert mean_err_pct(bits, -0.5) == pytest.approx(100.0)


def test_bits_must_be_plus_minus_one():
    with pytest.raises(BitstreamError):
        mean_err_pct([1, 0, 1], 0.0)
    with pytest.raises(BitstreamError):
        mean_err_pct([], 0.0)


def write_table(path, pattern, ready_cycle=10, cycles=340, vind=0.25, q_shift=0.0, edge=0.2e-9):
    """A loop table: clock rising at k*TS + 100 ns, ready rising in cycle ready_cycle, q taking
    pattern[k] (+1/-1) 3 ns after edge k and holding it for the period (shifted by q_shift)."""
    rows = []
    t0 = 100e-9
    for k in range(cycles):
        e = t0 + k * TS
        b = pattern[k % len(pattern)]
        qv = VDD if b > 0 else 0.0
        ready = VDD if k >= ready_cycle else 0.0
        for dt, clk in ((-edge, 0.0), (edge, VDD), (TS / 2 - edge, VDD), (TS / 2 + edge, 0.0)):
            rows.append((e + dt, clk, ready, None, vind))
        rows.append((e + 3e-9 + q_shift, VDD, ready, qv, vind))
    rows.sort(key=lambda r: r[0])
    # fill q by holding the last value written
    q = 0.0
    with open(path, "w") as f:
        f.write(" time v(clk) v(ready) v(q) vind i(vdd)\n")
        last_t = None
        for t, clk, ready, qv, vd in rows:
            if qv is not None:
                q = qv
            if last_t is not None and t <= last_t:
                t = last_t + 1e-13
            f.write(f" {t:.9e} {clk:.6e} {ready:.6e} {q:.6e} {vd:.6e} {-50e-6:.6e}\n")
            last_t = t


def test_bits_skip_64_cycles_after_ready(tmp_path):
    # +1 for the first 64 + a few cycles, then a pattern of mean 0.5: only the pattern may be counted
    pattern = [1] * 200 + [-1] * 140
    p = tmp_path / "w.txt"
    write_table(p, pattern, ready_cycle=10, cycles=340)
    cols = read_table(p)
    bits = bits_after_ready(cols, VDD)
    assert len(bits) == 256
    # ready rises just before clock edge 10, so edge 10 is the first after it; bits count from edge 10 + 64
    expected = [pattern[k] for k in range(10 + 64, 10 + 64 + 256)]
    assert bits != [pattern[k] for k in range(11 + 64, 11 + 64 + 256)]  # one cycle late is caught
    assert bits == expected


def test_sampling_on_the_wrong_edge_is_caught(tmp_path):
    # q changes 3 ns after each rising edge; a bit taken just before the edge would be the previous one
    pattern = [1, -1, -1, 1, 1, 1, -1]
    p = tmp_path / "w.txt"
    write_table(p, pattern, ready_cycle=10, cycles=340)
    bits = bits_after_ready(read_table(p), VDD)
    assert bits[:7] == [pattern[(74 + k) % 7] for k in range(7)]
    assert bits[:7] != [pattern[(73 + k) % 7] for k in range(7)]


def test_too_few_cycles_fail(tmp_path):
    p = tmp_path / "w.txt"
    write_table(p, [1, -1], ready_cycle=10, cycles=300)
    with pytest.raises(BitstreamError):
        bits_after_ready(read_table(p), VDD)


def test_ready_never_rising_fails(tmp_path):
    p = tmp_path / "w.txt"
    write_table(p, [1, -1], ready_cycle=10_000, cycles=340)
    with pytest.raises(BitstreamError):
        bits_after_ready(read_table(p), VDD)


def test_input_as_fraction_of_full_scale(tmp_path):
    p = tmp_path / "w.txt"
    write_table(p, [1, -1], vind=0.25)
    assert input_fs(read_table(p)) == pytest.approx(0.5)
    write_table(p, [1, -1], vind=-0.25)
    assert input_fs(read_table(p)) == pytest.approx(-0.5)


def test_crossings_interpolate():
    t = [0.0, 1.0, 2.0, 3.0]
    v = [0.0, 1.0, 0.0, 1.0]
    assert rising_crossings(t, v, 0.5) == pytest.approx([0.5, 2.5])


def test_missing_file_fails(tmp_path):
    with pytest.raises(BitstreamError):
        read_table(tmp_path / "none.txt")


def test_garbled_file_fails():
    with pytest.raises(BitstreamError):
        read_table(os.path.join(CASES, "loop_wave_garbled.txt"))


def run_post(run_dir, vin=None):
    env = dict(os.environ, SIGNOFF_DIR=str(run_dir), SIGNOFF_VDD=str(VDD))
    env.pop("SIGNOFF_VIN_FS", None)
    if vin is not None:
        env["SIGNOFF_VIN_FS"] = str(vin)
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "loop_post.py")],
                          env=env, capture_output=True, text=True)


def write_usage(run_dir):
    (run_dir / "loop_usage.txt").write_text("Total analysis time (seconds) = 12.5\nAccepted timepoints = 4000\n")


def test_power_of_a_constant_current(tmp_path):
    p = tmp_path / "w.txt"
    write_table(p, [1, -1])
    cols = read_table(p)
    assert mean_power_uw(cols, VDD, 1e-6, 50e-6) == pytest.approx(60.0)  # 50 uA from 1.2 V


def test_post_prints_figures(tmp_path):
    write_table(tmp_path / "loop_wave.txt", [1, 1, 1, -1], vind=0.25)
    write_usage(tmp_path)
    r = run_post(tmp_path, vin=0.5)
    assert r.returncode == 0, r.stderr
    figs = dict(line.split(" = ") for line in r.stdout.splitlines())
    assert float(figs["mean_err_pct"]) == pytest.approx(0.0, abs=1e-9)
    assert int(figs["ones"]) == 192
    assert float(figs["power_uw"]) == pytest.approx(60.0)
    assert float(figs["timepoints"]) == 4000


def test_post_fails_without_usage(tmp_path):
    write_table(tmp_path / "loop_wave.txt", [1, 1, 1, -1], vind=0.25)
    r = run_post(tmp_path, vin=0.5)
    assert r.returncode != 0


def test_post_fails_without_table(tmp_path):
    r = run_post(tmp_path, vin=0.5)
    assert r.returncode != 0
    assert "mean_err_pct" not in r.stdout


def test_post_fails_when_input_disagrees(tmp_path):
    write_table(tmp_path / "loop_wave.txt", [1, 1, 1, -1], vind=0.25)
    write_usage(tmp_path)
    r = run_post(tmp_path, vin=-0.5)
    assert r.returncode != 0
