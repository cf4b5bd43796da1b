"""Known-answer cases of the slow-ramp bench's post script."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDD = 1.2
USAGE = "Accepted timepoints = {tp}\nTotal analysis time (seconds) = {cpu}\n"


def write_run(path, tend, tready, code, dacs):
    """A run that raises ready at tready and holds the code and the DAC voltages to tend."""
    names = ["time", "v(vdd)", "v(ready)", "v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)",
             "idac1n", "idac2n", "idac1p", "idac2p"]
    lines = [" ".join(names)]
    n = 4000
    for k in range(n + 1):
        t = tend * k / n
        ready = VDD if t > tready else 0.0
        bits = [VDD if code >> b & 1 else 0.0 for b in (4, 3, 2, 1, 0)]
        lines.append(" ".join(f"{x:.9g}" for x in [t, VDD, ready] + bits + list(dacs)))
    path.write_text("\n".join(lines) + "\n")


def run_post(run_dir):
    env = dict(os.environ, SIGNOFF_DIR=str(run_dir), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "slowramp_post.py")],
                          env=env, capture_output=True, text=True)


def figures(stdout):
    return {k: float(v) for k, v in (line.split(" = ") for line in stdout.splitlines())}


def test_shift_and_code(tmp_path):
    write_run(tmp_path / "slowramp_fast.txt", 50e-6, 35e-6, 16, (0.100, 0.050, 0.200, 0.080))
    write_run(tmp_path / "slowramp_slow.txt", 1.04e-3, 0.95e-3, 15, (0.1005, 0.050, 0.198, 0.080))
    (tmp_path / "slowramp_usage.txt").write_text(USAGE.format(tp=100, cpu=10) + USAGE.format(tp=900, cpu=90))
    r = run_post(tmp_path)
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["code_fast"] == 16 and f["code_slow"] == 15
    assert f["code_diff"] == -1  # a swapped difference reads +1
    assert f["idac1n_shift_pct"] == pytest.approx(0.5, abs=1e-6)
    assert f["idac1p_shift_pct"] == pytest.approx(-1.0, abs=1e-6)
    assert f["dac_shift_pct"] == pytest.approx(1.0, abs=1e-6)  # not 2, not 0.5
    assert f["ready_slow_us"] == pytest.approx(950, abs=3)
    assert f["cpu_s"] == 100


def test_missing_run_fails(tmp_path):
    write_run(tmp_path / "slowramp_fast.txt", 50e-6, 35e-6, 16, (0.1, 0.05, 0.2, 0.08))
    (tmp_path / "slowramp_usage.txt").write_text(USAGE.format(tp=100, cpu=10))
    r = run_post(tmp_path)
    assert r.returncode != 0
    assert " = " not in r.stdout


@pytest.mark.parametrize("fault", ["no_ready", "garbled", "no_usage"])
def test_bad_input_fails(tmp_path, fault):
    write_run(tmp_path / "slowramp_fast.txt", 50e-6, 35e-6, 16, (0.1, 0.05, 0.2, 0.08))
    tready = 2e-3 if fault == "no_ready" else 0.95e-3
    write_run(tmp_path / "slowramp_slow.txt", 1.04e-3, tready, 16, (0.1, 0.05, 0.2, 0.08))
    if fault == "garbled":
        p = tmp_path / "slowramp_slow.txt"
        p.write_text(p.read_text().replace("0.05", "x", 3))
    if fault != "no_usage":
        (tmp_path / "slowramp_usage.txt").write_text(USAGE.format(tp=100, cpu=10))
    r = run_post(tmp_path)
    assert r.returncode != 0
    assert " = " not in r.stdout
