import pytest

from bayline.primitives.array import Array, Terminal
from bayline.primitives.device import Device

PFET = Device("pfet_g5v0d10v5", 5, 5.5)


def test_device_gm_against_finite_difference(tmp_path):
    point = PFET.characterise(tmp_path / "point", vgs=2.0, vds=1.5)
    low = PFET.characterise(tmp_path / "low", vgs=1.99, vds=1.5)
    high = PFET.characterise(tmp_path / "high", vgs=2.01, vds=1.5)
    assert point["gm"] == pytest.approx((high["id"] - low["id"]) / 0.02, rel=0.01)
    assert point["gm_id"] == pytest.approx(point["gm"] / point["id"], rel=1e-4)


def test_device_gds_against_finite_difference(tmp_path):
    point = PFET.characterise(tmp_path / "point", vgs=2.0, vds=1.5)
    low = PFET.characterise(tmp_path / "low", vgs=2.0, vds=1.45)
    high = PFET.characterise(tmp_path / "high", vgs=2.0, vds=1.55)
    assert point["gds"] == pytest.approx((high["id"] - low["id"]) / 0.1, rel=0.05)


def test_array_finger_current_matches_the_device(tmp_path):
    array = Array("pair", PFET, ["DABBAD"], {"A": Terminal("M1", "X", "G", "VDD"),
                                            "B": Terminal("M2", "Y", "G", "VDD")})
    nominal = array.characterise(tmp_path / "array", vgs=2.0, vds=1.5)[0]
    alone = PFET.characterise(tmp_path / "device", vgs=2.0, vds=1.5)
    assert nominal["i_m1"] == pytest.approx(alone["id"], rel=1e-4)
    assert nominal["i_m2"] == pytest.approx(alone["id"], rel=1e-4)

    drawn = array.characterise(tmp_path / "mismatch", vgs=2.0, vds=1.5, samples=2)
    assert drawn[0]["i_m1"] != drawn[0]["i_m2"]
    assert drawn[0] != drawn[1]
