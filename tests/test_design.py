from pathlib import Path

import numpy as np
import pytest

from bayline import spice
from blocks.vi_converter import core, design

CASES = Path(__file__).parent / "cases"

# simulated core against equation (5) with the saturation fit over the span, at tt (VBIAS
# 2.63 V from the generator). N1 runs close to saturation at the span top, and the kit's bulk-charge factor of
# about 1.2 leaves its slope far below the square law, so the two agree only near the top.
MEASURED_RATIO = {"g": 0.698, "ires": 2.316, "top": 0.964}
RATIO_TOLERANCE = 0.05


def test_equation_5_by_hand():
    # W/L = 2.78/3.5 = 0.794286, k = 80 uA/V^2, Vth = 0.75 V, VBIAS = 2.6 V:
    # Ires = 40e-6 x 0.794286 x 0.5625 = 17.871 uA, G = 80e-6 x 0.794286 x 1.1 = 69.897 uS
    result = design.core_transfer(80e-6, 0.75, 2.6, 2.78 / 3.5)
    assert result["ires"] == pytest.approx(17.871e-6, rel=1e-4)
    assert result["g"] == pytest.approx(69.897e-6, rel=1e-4)


# the case tables characterise the unit that the hand figures use
CASE_UNIT = design.Device("nfet_g5v0d10v5", w=1.39, l=3.5)


@pytest.fixture
def case_unit(monkeypatch):
    monkeypatch.setattr(design, "CORE_UNIT", CASE_UNIT)


def transfer_case(corner="tt", **options):
    return design.transfer(corner, path=CASES / "devices_good.csv", vbias_path=CASES / "vbias_good.csv",
                           **options)


def test_transfer_from_a_table(case_unit):
    # two fingers of 1.39/3.5 each, so the hand figures above
    result = transfer_case()
    assert result["vbias"] == 2.6
    assert result["ires"] == pytest.approx(17.871e-6, rel=1e-4)
    assert result["g"] == pytest.approx(69.897e-6, rel=1e-4)
    single = transfer_case(fingers=1)
    assert single["g"] == pytest.approx(result["g"] / 2)
    assert single["ires"] == pytest.approx(result["ires"] / 2)


def test_device_figures_in_si_units():
    figures = design.device_figures("tt", design.MIRROR_UNIT, CASES / "devices_good.csv")
    assert figures["k"] == pytest.approx(25e-6)
    assert figures["gds"] == pytest.approx(0.13e-6)
    assert figures["window"] == (1.8, 2.4)


@pytest.mark.parametrize("case, message", [
    ("devices_garbled.csv", "not a number"),
    ("devices_nan.csv", "not finite"),
    ("devices_header.csv", "columns"),
    ("devices_duplicate.csv", "twice"),
    ("devices_short_row.csv", "fields"),
    ("devices_other_unit.csv", "W/L"),
    ("devices_negative_k.csv", "not positive"),
    ("devices_missing.csv", "missing"),
])
def test_bad_tables_fail(case, message, case_unit):
    with pytest.raises(ValueError, match=message):
        design.transfer("tt", path=CASES / case, vbias_path=CASES / "vbias_good.csv")


def test_corner_missing_from_the_table(case_unit):
    with pytest.raises(ValueError, match="no row"):
        transfer_case("ss_hot")


def test_vbias_from_a_table():
    table = design.vbias_table(CASES / "vbias_good.csv")
    assert table["ss_hot"] == {"vdd": 3.0, "vbias": 2.78, "feed": pytest.approx(4.6e-6)}
    assert design.vbias("tt", CASES / "vbias_good.csv") == 2.6


@pytest.mark.parametrize("case, message", [
    ("vbias_garbled.csv", "not a number"),
    ("vbias_above_vdd.csv", "outside 0 to VDD"),
    ("vbias_duplicate.csv", "twice"),
    ("vbias_header.csv", "columns"),
    ("vbias_empty.csv", "no rows"),
    ("vbias_missing.csv", "missing"),
])
def test_bad_vbias_tables_fail(case, message):
    with pytest.raises(ValueError, match=message):
        design.vbias("tt", CASES / case)


def test_corner_missing_from_the_vbias_table():
    with pytest.raises(ValueError, match="no VBIAS"):
        design.vbias("ff_cold", CASES / "vbias_good.csv")


@pytest.mark.parametrize("corner", ["nocorner", "TT"])
def test_unknown_corner(corner):
    with pytest.raises(ValueError):
        design.corner_named(corner)


@pytest.mark.parametrize("fingers", [0, -1, 1.5, "2"])
def test_bad_finger_count(fingers, case_unit):
    with pytest.raises(ValueError, match="fingers"):
        transfer_case(fingers=fingers)


def test_characterisation_bias():
    corner = design.corner_named("ss_hot")
    assert design.characterisation_bias(corner, design.CORE_UNIT, CASES / "vbias_good.csv") == \
        (2.78, design.SPAN[1])
    assert design.characterisation_bias(corner, design.MIRROR_UNIT) == \
        (design.MIRROR_VSG, pytest.approx(3.0 - design.SPAN[1]))
    with pytest.raises(ValueError):
        design.characterisation_bias(corner, design.PAIR_UNIT)


def test_committed_table_covers_every_corner():
    table = design.device_table()
    names = [corner["name"] for corner in design.corners()]
    assert sorted(table) == sorted((name, device.model) for name in names
                                   for device in design.CHARACTERISED)
    for name in names:
        nmos = table[(name, design.CORE_UNIT.model)]
        pmos = table[(name, design.MIRROR_UNIT.model)]
        assert 0.5 < nmos["vth"] < 1.0 and 0.5 < pmos["vth_cc"] < 1.3
        assert 20e-6 < nmos["k"] < 200e-6 and 5e-6 < pmos["k"] < 100e-6
    assert design.DEVICES.read_text().startswith("# generated by blocks/vi_converter/build.py")


def test_committed_vbias_table_covers_every_corner():
    table = design.vbias_table()
    assert sorted(table) == sorted(corner["name"] for corner in design.corners())
    for corner in design.corners():
        assert table[corner["name"]]["vdd"] == corner["vdd"]
        assert 2.0 < table[corner["name"]]["vbias"] < corner["vdd"]
    assert design.VBIAS_TABLE.read_text().startswith("# generated by blocks/vi_converter/build.py")


def test_bad_core_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        core.read_core(tmp_path)
    (tmp_path / "core.txt").write_text((CASES / "core_garbled.txt").read_text())
    with pytest.raises(spice.SpiceError):
        core.read_core(tmp_path)


@pytest.fixture(scope="module")
def core_tt(tmp_path_factory):
    run_dir = tmp_path_factory.mktemp("core")
    spice.run(core.core_deck("tt"), run_dir, [])
    return core.read_core(run_dir)


def test_core_bench_sweeps_the_span(core_tt):
    assert core_tt["vin"][0] == pytest.approx(design.SPAN[0])
    assert core_tt["vin"][-1] == pytest.approx(design.SPAN[1])
    assert np.all(core_tt["i1"] > 0) and np.all(core_tt["i2"] > 0)
    assert np.allclose(core_tt["iout"], core_tt["i1"] + core_tt["i2"])


def test_equation_5_against_the_simulated_core_at_tt(core_tt):
    predicted = design.transfer("tt")
    slope, intercept = np.polyfit(core_tt["vin"], core_tt["iout"], 1)
    top = predicted["ires"] + predicted["g"] * design.SPAN[1]
    assert slope / predicted["g"] == pytest.approx(MEASURED_RATIO["g"], rel=RATIO_TOLERANCE)
    assert intercept / predicted["ires"] == pytest.approx(MEASURED_RATIO["ires"], rel=RATIO_TOLERANCE)
    assert core_tt["iout"][-1] / top == pytest.approx(MEASURED_RATIO["top"], rel=RATIO_TOLERANCE)
