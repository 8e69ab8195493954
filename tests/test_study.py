import math

import pytest

from bayline import measure, spice
from bayline.primitives.device import Device
from blocks.vi_converter import design, generator, loop, study


@pytest.mark.parametrize("tops", [{"ss_hot": 80e-6, "ff_cold": 112e-6}, {"ff_cold": 112e-6, "ss_hot": 80e-6}])
def test_spread_in_both_orders(tops):
    result = study.spread(tops)
    assert result == {"ratio": pytest.approx(1.4), "low": "ss_hot", "high": "ff_cold"}


def test_spread_needs_positive_tops():
    with pytest.raises(study.StudyError):
        study.spread({})
    with pytest.raises(study.StudyError, match="not positive"):
        study.spread({"tt": 0.0, "ff_cold": 1e-4})


@pytest.mark.parametrize("tops", [{"a": 80e-6, "b": 112e-6, "c": 95e-6}, {"c": 95e-6, "b": 112e-6, "a": 80e-6}])
def test_window_margins_in_both_orders(tops):
    margins = study.window_margins(tops)
    assert margins["low"] == (pytest.approx(10e-6), "a")
    assert margins["high"] == (pytest.approx(18e-6), "b")


def test_window_margin_just_outside():
    margins = study.window_margins({"a": 69.9e-6, "b": 130.1e-6})
    assert margins["low"][0] < 0 and margins["high"][0] < 0


def test_statistics_by_hand():
    mean, sigma = study.statistics([1.0, 2.0, 3.0])
    assert mean == 2.0 and sigma == pytest.approx(1.0)
    with pytest.raises(study.StudyError):
        study.statistics([1.0])


def test_fit_line_by_hand():
    points = [{"vin": 1.05, "iout": 90e-6}, {"vin": 1.15, "iout": 95e-6}, {"vin": 1.25, "iout": 100e-6}]
    g, ires = study.fit_line(points)
    assert g == pytest.approx(50e-6)
    assert ires == pytest.approx(37.5e-6)


def test_changed_restores_the_records():
    unit = design.CORE_UNIT
    with study.changed({"CORE_UNIT": Device("nfet_g5v0d10v5", w=0.905, l=3.5)}):
        assert design.core_array().device.w == 0.905
    assert design.CORE_UNIT is unit
    with pytest.raises(RuntimeError):
        with study.changed({"P3_FINGERS": 2}):
            raise RuntimeError("inside")
    assert design.P3_FINGERS == 1


def test_changed_rejects_an_unknown_record():
    with pytest.raises(study.StudyError, match="no record"):
        with study.changed({"NO_SUCH_RECORD": 1}):
            pass


def test_every_variant_names_records():
    for values in study.VARIANTS.values():
        assert all(hasattr(design, name) for name in values if name != "diffusion")
    assert all(hasattr(design, name) for name in study.START)


def test_folder_names_hold_no_separators():
    assert study.folder_name("N3/N4 2/2, P2 4/1") == "N3_N4_2_2__P2_4_1"


def test_replica_vbias_on_a_hand_sweep():
    # the replica's VBIAS is where its current crosses the target
    assert measure.bias_at([2.0, 2.5, 3.0], [50e-6, 80e-6, 110e-6], 95e-6) == pytest.approx(2.75)


@pytest.mark.parametrize("name", list(study.CANDIDATES))
def test_candidate_decks_hold_kit_devices(name):
    subcircuits, netlist = study.CANDIDATES[name]()
    text = "\n".join(subcircuits) + netlist
    assert "sky130_fd_pr__nfet_g5v0d10v5" in text
    assert " m=" not in text


def test_generator_deck_with_a_ramp():
    corner = design.corner_named("ss_cold")
    text = generator.deck(corner, ramp=10e-6)
    assert "pwl 0 0 1e-05 3" in text and "tran 1e-08 3e-05" in text
    assert "vdd vdd 0 3.6" in generator.deck(corner, vdd=3.6)
    with pytest.raises(ValueError, match="positive"):
        generator.deck(corner, ramp=0)


def test_op_deck_with_mismatch():
    corner = design.corner_named("ff_cold")
    text = loop.deck("op", corner, 1.25, design.SPAN, mismatch=True)
    assert ".lib " in text and " ff_mm" in text
    assert "xgenerator" in text and "vbias vbias 0" not in text
    held = loop.deck("op", corner, 1.25, design.SPAN, vbias=2.45)
    assert "vbias vbias 0 2.45" in held and "xgenerator" not in held


@pytest.fixture(scope="module")
def generator_points(tmp_path_factory):
    corners = [design.corner_named(name) for name in ("ss_hot", "ff_cold")]
    return generator.operating_points(tmp_path_factory.mktemp("generator"), corners=corners, workers=2)


def test_generator_matches_the_committed_table(generator_points):
    for name, point in generator_points.items():
        assert point["vbias_v"] == pytest.approx(design.vbias(name), abs=1e-3)


def test_generator_stops_short_of_vdd_at_ss_hot(generator_points):
    # the feed leaves saturation at ss 130 C, so it carries less than its share of IBIAS
    share = design.IBIAS * design.BIAS_FINGERS["P10"] / design.BIAS_FINGERS["P8"]
    assert generator_points["ss_hot"]["vbias_v"] <= 3.0 - study.HEADROOM
    assert generator_points["ss_hot"]["feed"] < 0.9 * share
    assert generator_points["ff_cold"]["feed"] == pytest.approx(share, rel=0.05)
    assert math.isfinite(generator_points["ff_cold"]["idd"])


def test_generator_at_a_supply_against_a_hand_diode(tmp_path):
    # VBIAS of the diode at the feed's current, from the kit diode alone at that current
    corner = design.corner_named("tt")
    point = generator.operating_points(tmp_path / "fed", corners=[corner])["tt"]
    deck = (f"* kit diode at the feed current\n.lib {spice.model_library()} tt\n.temp 27\n"
            f"xd vbias vbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={design.GENERATOR_UNIT.w} "
            f"l={design.GENERATOR_UNIT.l}\nifeed 0 vbias {point['feed']:.6g}\n"
            ".control\nop\nlet vbias_v = v(vbias)\nprint vbias_v\n.endc\n.end\n")
    alone = spice.run(deck, tmp_path / "alone", ["vbias_v"])
    assert alone["vbias_v"] == pytest.approx(point["vbias_v"], abs=2e-3)


def mim_capacitance(run_dir, section, width, length):
    deck = (f"* kit MIM capacitor at {section}\n.lib {spice.model_library()} {section}\n"
            f"xc a 0 sky130_fd_pr__cap_mim_m3_1 w={width} l={length}\nva a 0 0.3\n"
            ".control\nop\nlet cap = @c.xc.c1[capacitance]\nprint cap\n.endc\n.end\n")
    return spice.run(deck, run_dir, ["cap"])["cap"]


@pytest.mark.parametrize("setting, section", [("low", "ll"), ("high", "hh")])
def test_scaled_plate_against_the_kit_corner(tmp_path, setting, section):
    # the kit's own low or high cap section against the typical model with the scaled plate
    width, length = design.MILLER_PLATE
    corner = mim_capacitance(tmp_path / section, section, width, length)
    scaled = mim_capacitance(tmp_path / "tt", "tt", *design.miller_plate({"name": section, "cap": setting}))
    assert scaled == pytest.approx(corner, rel=0.01)


def test_miller_plate_at_each_setting():
    assert design.miller_plate({"name": "tt", "cap": "typical"}) == design.MILLER_PLATE
    low, high = (design.miller_plate({"name": "x", "cap": cap})[0] for cap in ("low", "high"))
    assert low < design.MILLER_PLATE[0] < high
    with pytest.raises(ValueError, match="cap setting"):
        design.miller_plate({"name": "x", "cap": "nokit"})


def test_every_locked_corner_has_a_cap_setting():
    settings = {corner["name"]: corner["cap"] for corner in design.corners()}
    assert settings["ss_hot"] == "high" and settings["ff_cold"] == "low" and settings["tt"] == "typical"


def test_nulling_gate_and_junctions_in_the_deck():
    corner = design.corner_named("tt")
    text = loop.deck("op", corner, 1.15, design.SPAN)
    nulling = next(line for line in text.splitlines() if line.startswith("xnulling "))
    assert nulling.split() == ["xnulling", "VSS", "X", "Z", design.NULLING_GATE, "nulling"]
    assert " ad=" not in text
    with_junctions = loop.deck("op", corner, 1.15, design.SPAN, diffusion=0.5)
    finger = next(line for line in with_junctions.splitlines() if line.startswith("xn1_0"))
    width = design.CORE_UNIT.w
    assert f"ad={width * 0.5:g} as={width * 0.5:g} pd={2 * (width + 0.5):g}" in finger
