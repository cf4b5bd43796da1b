"""The cal, startup and noise1 post scripts fail, printing no figure, when their tables are missing or garbled."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run_post(script, run_dir):
    env = dict(os.environ, SIGNOFF_DIR=str(run_dir), SIGNOFF_VDD="1.2")
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", script)],
                          env=env, capture_output=True, text=True)


@pytest.mark.parametrize("script", ["cal_post.py", "startup_post.py", "noise_post.py"])
def test_missing_tables_fail(tmp_path, script):
    r = run_post(script, tmp_path)
    assert r.returncode != 0
    assert " = " not in r.stdout


GARBLED = {
    "cal_post.py": {"cal_meta.txt": "fm 1e6 t0\n", "cal_wave.txt": " time v(vdd)\n 0 1.2\n 1e-9 1.2\n"},
    "startup_post.py": {"startup_meta.txt": "tramp 10e-6 clock 390.625e-9\n",
                        "startup_wave.txt": " time v(vdd) ib1\n 0 1.2 x\n"},
    "noise_post.py": {"noise_spectra.raw": "Title: t\nNo. Variables: 2\nNo. Points: 2\nVariables:\n"},
}


@pytest.mark.parametrize("script", sorted(GARBLED))
def test_garbled_tables_fail(tmp_path, script):
    for name, text in GARBLED[script].items():
        (tmp_path / name).write_text(text)
    r = run_post(script, tmp_path)
    assert r.returncode != 0
    assert " = " not in r.stdout
