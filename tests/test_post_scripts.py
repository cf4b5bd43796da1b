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


def test_cal_garbled_meta_fails(tmp_path):
    (tmp_path / "cal_meta.txt").write_text("fm 1e6 t0\n")
    (tmp_path / "cal_wave.txt").write_text(" time v(vdd)\n 0 1.2\n 1e-9 1.2\n")
    r = run_post("cal_post.py", tmp_path)
    assert r.returncode != 0
    assert " = " not in r.stdout


def test_startup_garbled_table_fails(tmp_path):
    (tmp_path / "startup_meta.txt").write_text("tramp 10e-6 clock 390.625e-9\n")
    (tmp_path / "startup_wave.txt").write_text(" time v(vdd) ib1\n 0 1.2 x\n")
    r = run_post("startup_post.py", tmp_path)
    assert r.returncode != 0
    assert " = " not in r.stdout


def test_noise_garbled_raw_fails(tmp_path):
    (tmp_path / "noise_spectra.raw").write_text("Title: t\nNo. Variables: 2\nNo. Points: 2\nVariables:\n")
    r = run_post("noise_post.py", tmp_path)
    assert r.returncode != 0
    assert " = " not in r.stdout
