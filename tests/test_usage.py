"""Known-answer cases of the run-cost reader (sdm/usage.py)."""

import pytest

from sdm.usage import UsageError, read_usage

BLOCK = """Total elapsed time (seconds) = 3.5
Transient timepoints = {tp}
Accepted timepoints = {tp}
Rejected timepoints = 12
Total analysis time (seconds) = {cpu}
Transient analysis time = {cpu}
"""


def test_one_run(tmp_path):
    p = tmp_path / "u.txt"
    p.write_text(BLOCK.format(tp=24000, cpu=210.5))
    u = read_usage(p)
    assert u["cpu_s"] == pytest.approx(210.5)
    assert u["timepoints"] == 24000
    assert u["runs"] == 1


def test_a_second_run_adds_its_cost(tmp_path):
    p = tmp_path / "u.txt"
    p.write_text(BLOCK.format(tp=3000, cpu=40.0) + BLOCK.format(tp=24000, cpu=200.0))
    u = read_usage(p)
    assert u["cpu_s"] == pytest.approx(240.0)  # not the last run's 200 alone, nor twice it
    assert u["timepoints"] == 27000
    assert u["runs"] == 2


def test_missing_file_fails(tmp_path):
    with pytest.raises(UsageError):
        read_usage(tmp_path / "none.txt")


@pytest.mark.parametrize("text", [
    "",
    "Accepted timepoints = 100\n",
    "Total analysis time (seconds) = 1.5\n",
    "Total analysis time (seconds) = x\nAccepted timepoints = 100\n",
    "Total analysis time (seconds) = 1.5\nAccepted timepoints =\n",
])
def test_garbled_file_fails(tmp_path, text):
    p = tmp_path / "u.txt"
    p.write_text(text)
    with pytest.raises(UsageError):
        read_usage(p)
