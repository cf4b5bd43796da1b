"""Known-answer cases of the input-referred noise and its shares (sdm/noise.py)."""

import math

import pytest

from sdm.noise import NoiseError, device_of, group, input_referred, read_raw

F = [1e3, 2e3, 3e3]
GAIN = [10.0, 5.0, 2.0]


def spectra(a=1e-8, b=2e-8, scale=1.0):
    """Two white input-referred sources a and b (V/rtHz) through a gain that falls with frequency."""
    out = {"frequency": F}
    out["onoise_n.xdac.xm1t.nsg13_lv_nmos_idid"] = [a * g for g in GAIN]
    out["onoise_n.xdac.xm1t.nsg13_lv_nmos"] = [99.0 for _ in GAIN]  # device-level entry: ignored
    out["onoise_n.xint1.xfb.xrip.nr1_body thermal noise"] = [b * g for g in GAIN]
    out["onoise_rsp_thermal"] = [0.0 for _ in GAIN]
    out["onoise_spectrum"] = [math.hypot(a, b) * g * scale for g in GAIN]
    out["inoise_spectrum"] = [math.hypot(a, b) for _ in GAIN]
    return out


def test_device_paths():
    assert device_of("n.xdac.xm1t.nsg13_lv_nmos_flicker") == "xdac.xm1t"
    assert device_of("n.xint1.xfb.xrip.nr1_body thermal noise") == "xint1.xfb.xrip"
    assert device_of("rsp_thermal") == "rsp"
    assert device_of("n.xdac.xm1t.nsg13_lv_nmos") is None


def test_known_answer():
    vn, parts = input_referred(spectra())
    bw = 2e3
    assert vn == pytest.approx(math.hypot(1e-8, 2e-8) * math.sqrt(bw))
    assert parts["xdac.xm1t"] == pytest.approx(1e-8 * math.sqrt(bw))      # the gain is divided out
    assert parts["xint1.xfb.xrip"] == pytest.approx(2e-8 * math.sqrt(bw))
    assert group(parts, ["xdac"]) == pytest.approx(1e-8 * math.sqrt(bw))
    assert group(parts, ["xint"]) == 0.0                                   # whole path components only
    assert group(parts, ["xdac", "xint1"]) == pytest.approx(vn)           # parts add as powers


def test_sources_that_do_not_add_up_fail():
    with pytest.raises(NoiseError):
        input_referred(spectra(scale=2.0))


def test_missing_vector_fails():
    s = spectra()
    del s["inoise_spectrum"]
    with pytest.raises(NoiseError):
        input_referred(s)


def test_raw_file(tmp_path):
    s = spectra()
    names = list(s)
    p = tmp_path / "n.raw"
    with open(p, "w") as f:
        f.write(f"Title: t\nPlotname: Noise Spectral Density Curves\nFlags: real\nNo. Variables: {len(names)}\n")
        f.write(f"No. Points: {len(F)}\nVariables:\n")
        for i, n in enumerate(names):
            f.write(f"\t{i}\t{n}\tvoltage-density\n")
        f.write("Values:\n")
        for k in range(len(F)):
            f.write(f" {k}\t{s[names[0]][k]:.15e}\n")
            for n in names[1:]:
                f.write(f"\t{s[n][k]:.15e}\n")
            f.write("\n")
    back = read_raw(p)
    assert back["inoise_spectrum"] == pytest.approx(s["inoise_spectrum"])
    assert input_referred(back)[0] == pytest.approx(input_referred(s)[0])
    with open(p) as f:
        text = f.read()
    (tmp_path / "bad.raw").write_text(text.replace("Values:", "Valuez:"))
    with pytest.raises(NoiseError):
        read_raw(tmp_path / "bad.raw")
    with pytest.raises(NoiseError):
        read_raw(tmp_path / "none.raw")
