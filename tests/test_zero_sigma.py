"""Mismatch breakdown copies (sdm/zero_sigma.py) on a small stand-in for the kit's model folder."""

import pytest

from sdm import zero_sigma

MOS = """.param sg13g2_lv_nmos_delvto_mm  = 0.0039
.param sg13g2_lv_nmos_factuo_mm  = 0.005
.param sg13g2_lv_pmos_delvto_mm  = 0.0022
"""
MOS_MODEL = """.subckt sg13_lv_nmos d g s b
.include sg13g2_moslv_parm.lib
N1 d g s b m delvto='agauss(0, sg13g2_lv_nmos_delvto_mm/sqrt(l*w*1e12), 1)'
.ends
.subckt sg13_lv_pmos d g s b
.include sg13g2_moslv_parm.lib
N1 d g s b m delvto='agauss(0, sg13g2_lv_pmos_delvto_mm/sqrt(l*w*1e12), 1)'
.ends
"""
RES = """.subckt rhigh 1 2 bn
+smm_rsh=5
.ends rhigh
.subckt rppd 1 2 bn
.model res_rppd r3_cmc
+smm_rsh=1.5 ; relative
+smm_w=0.01  ; absolute
+smm_l=0.01  ; absolute
.ends rppd"""
CAP = """.subckt cap_cmim PLUS MINUS
.param cap_carea_mm='agauss(1, 0.01, (mm_ok != 1 ? 0 : 1))'
.ends cap_cmim
"""
CELLS = """.subckt a x y
XM1 x y 0 0 sg13_lv_nmos w=1u l=1u
XR1 x y 0 rppd w=1u l=10u
.ends a
.subckt b x y
XM1 x y 0 0 sg13_lv_nmos w=1u l=1u
XM2 x y 0 0 sg13_lv_pmos w=1u l=1u
.ends b"""


@pytest.fixture
def kit(tmp_path):
    folder = tmp_path / "kit"
    folder.mkdir()
    for name, text in ((zero_sigma.MOS, MOS), (zero_sigma.MOS_MODEL, MOS_MODEL), (zero_sigma.RES, RES),
                       (zero_sigma.CAP, CAP)):
        (folder / name).write_text(text)
    return folder


def test_models_zero_only_their_group(kit, tmp_path):
    out = tmp_path / "out"
    zero_sigma.models(str(out), ["nvt", "rppd"], kit=str(kit))
    mos = (out / zero_sigma.MOS).read_text()
    assert "sg13g2_lv_nmos_delvto_mm  = 1e-30" in mos
    assert "sg13g2_lv_nmos_factuo_mm  = 0.005" in mos
    assert "sg13g2_lv_pmos_delvto_mm  = 0.0022" in mos
    res = (out / zero_sigma.RES).read_text()
    assert "+smm_rsh=5" in res
    assert res.count("1e-30") == 3
    assert (out / zero_sigma.CAP).read_text() == CAP


def test_library_keeps_every_draw(kit):
    text = zero_sigma.library(kit=str(kit))
    for name in ("sg13_lv_nmosz", "sg13_lv_pmosz", "rppdz", "cap_cmimz"):
        assert f".subckt {name} " in text
    assert "agauss(0, 1e-30/sqrt" in text
    assert "agauss(1, 1e-30, (mm_ok" in text
    assert "_mm/" not in text
    assert f".include {kit}/sg13g2_moslv_parm.lib" in text


def test_cells_point_only_the_chosen_devices(kit):
    text = zero_sigma.cells(CELLS, ["a", "b/xm2"])
    lines = text.split("\n")
    assert lines[1].endswith("sg13_lv_nmosz w=1u l=1u")
    assert lines[2].endswith("rppdz w=1u l=10u")
    assert lines[5].endswith("sg13_lv_nmos w=1u l=1u")
    assert lines[6].endswith("sg13_lv_pmosz w=1u l=1u")


def test_unknown_pattern_is_an_error(kit, tmp_path):
    (kit / zero_sigma.CAP).write_text(".subckt cap_cmim PLUS MINUS\n.ends cap_cmim\n")
    with pytest.raises(ValueError):
        zero_sigma.models(str(tmp_path / "out"), ["cmim"], kit=str(kit))
