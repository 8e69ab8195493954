import math

import pytest

from bayline import measure, spice
from blocks.vi_converter import build, design, loop, span
from blocks.vi_converter.study import StudyError


@pytest.mark.parametrize("tops", [{"a": 80e-6, "b": 120e-6, "c": 100e-6}, {"c": 100e-6, "b": 120e-6, "a": 80e-6}])
def test_centred_width_by_hand(tops):
    # the geometric mean of 80 and 120 uA is 97.98 uA, so 1.39 um becomes 1.39 x 95.39 / 97.98
    assert span.centred_width(tops, 1.39) == pytest.approx(1.35)


def test_centred_width_needs_positive_tops():
    with pytest.raises(StudyError):
        span.centred_width({}, 1.39)
    with pytest.raises(StudyError, match="not positive"):
        span.centred_width({"a": 0.0, "b": 1e-4}, 1.39)
    with pytest.raises(measure.MeasureError):
        span.centred_width({"a": math.nan, "b": 1e-4}, 1.39)
    with pytest.raises(StudyError):
        span.centred_width({"a": 1e-4}, 0.0)


@pytest.mark.parametrize("values", [{"tt": 0.2, "ss_hot": 0.5}, {"ss_hot": 0.5, "tt": 0.2}])
def test_worst_in_both_orders(values):
    assert span.worst(values) == ("ss_hot", 0.5)


def test_worst_of_nothing_or_garbled_fails():
    with pytest.raises(StudyError):
        span.worst({})
    with pytest.raises(measure.MeasureError):
        span.worst({"tt": math.nan, "ss_hot": 0.5})


def holding(**changes):
    found = {"linearity": (0.79, "ss_hot"), "mismatch": 0.79, "margin": (55.1, "ff_cold top"),
             "bandwidth": (6.01e6, "tt_hot bottom"), "share": (0.5, "ff_cold top"), "tail": 0.001, "pair": 0.001, "overdrive": (0.1, "ss_cold"), "inversion": (0.151, "ss_cold"),
             "tops": (80e-6, 112e-6), "swing": (20.0, 15.0), "supply": 270.0, "width": 1.3}
    found.update(changes)
    return found


@pytest.mark.parametrize("change, words", [
    ({"linearity": (0.801, "ss_hot")}, "linearity 0.801 %"),
    ({"mismatch": 0.801}, "mean + 3 sigma"),
    ({"margin": (54.9, "ff_cold top")}, "phase margin 54.9"),
    ({"bandwidth": (5.99e6, "tt_hot bottom")}, "bandwidth 5.99"),
    ({"share": (0.501, "ff_cold top")}, "of a pole"),
    ({"tail": 0.0}, "tail P9"),
    ({"pair": -0.001}, "input pair"),
    ({"inversion": (0.149, "ss_cold")}, "over its threshold"),
])
def test_each_condition_just_past_its_limit(change, words):
    assert span.misses(holding()) == []
    found = span.misses(holding(**change))
    assert len(found) == 1 and words in found[0]


@pytest.mark.parametrize("order", [1, -1])
def test_widest_holding_span_in_both_orders(order):
    summaries = {(1.05, 1.25): holding(), (1.00, 1.40): holding(margin=(50.0, "ff_cold top")),
                 (1.03, 1.33): holding(), (1.04, 1.34): holding(linearity=(0.3, "tt"))}
    summaries = dict(list(summaries.items())[::order])
    # 1.03 to 1.33 and 1.04 to 1.34 are equally wide, and the second has the lesser error
    assert span.widest(summaries) == (1.04, 1.34)


def test_no_holding_span():
    assert span.widest({(1.0, 1.4): holding(tail=-0.1)}) is None


def result(points=None):
    transfer = {"tt": {"iout_top_ua": 100.0, "iout_bottom_ua": 80.0},
                "ss_hot": {"iout_top_ua": 82.0, "iout_bottom_ua": 68.0},
                "ff_cold": {"iout_top_ua": 110.0, "iout_bottom_ua": 92.0}}
    poles = {"g1_pole": 100e6, "v1_pole": 80e6}
    rows = [{"corner": "tt", "point": "bottom", "margin_deg": 80.0, "f3db_hz": 9e6, "crossover_hz": 8e6, **poles},
            {"corner": "ff_cold", "point": "top", "margin_deg": 56.0, "f3db_hz": 40e6, "crossover_hz": 36e6,
             "g1_pole": 105e6, "v1_pole": math.inf},
            {"corner": "tt_hot", "point": "bottom", "margin_deg": 79.0, "f3db_hz": 6.2e6, "crossover_hz": 5e6, **poles}]
    bias = {"tail_margin": 0.2, "p1_margin": 1.2, "p2_margin": 1.1, "n2_overdrive": 0.3, "idd": 200e-6}
    points = points or {("ss_cold", "top"): dict(bias, tail_margin=0.06), ("ss_cold", "bottom"): dict(bias, n2_overdrive=0.12),
                        ("tt_hot", "bottom"): dict(bias, n2_overdrive=0.3), ("ff_cold", "top"): dict(bias, idd=270e-6),
                        ("ff_hot", "top"): dict(bias, idd=250e-6)}
    thresholds = {"ss_cold": 0.89, "tt_hot": 0.63}
    return {"span": (1.05, 1.40), "thresholds": thresholds, "transfer": transfer,
            "linearity": {"tt": 0.3, "ss_hot": 0.5, "ff_cold": 0.4},
            "sampled": [0.4, 0.5, 0.6], "loop": rows, "points": points}


def test_summary_picks_each_worst():
    found = span.summary(result())
    assert found["linearity"] == (0.5, "ss_hot")
    assert found["mismatch"] == pytest.approx(0.5 + 3 * 0.1)
    assert found["margin"] == (56.0, "ff_cold top")
    assert found["bandwidth"] == (6.2e6, "tt_hot bottom")
    # the fastest case's drain does not lag, so its G1 pole decides
    assert found["share"] == (pytest.approx(36 / 105), "ff_cold top")
    assert found["tail"] == 0.06 and found["pair"] == 1.1
    assert found["overdrive"] == (0.12, "ss_cold")
    assert found["inversion"] == (pytest.approx(0.16), "ss_cold")
    assert found["tops"] == (82.0, 110.0)
    assert found["swing"] == (20.0, 14.0)
    assert found["supply"] == pytest.approx(270.0)


def test_summary_without_the_saturation_case_fails():
    with pytest.raises(StudyError, match="ss_cold top"):
        span.summary(result({("tt", "bottom"): {"n2_overdrive": 0.2}}))


@pytest.mark.parametrize("text", [["1.0_1.4"], ["1.4-1.0"], ["a-b"]])
def test_garbled_span_fails(text):
    with pytest.raises((StudyError, ValueError)):
        span.parse_spans(text)


def test_other_model_library():
    assert spice.model_library("ngspice").endswith("libs.tech/ngspice/sky130.lib.spice")
    assert spice.model_library() == spice.model_library("combined")
    with pytest.raises(spice.SpiceError):
        spice.model_library("nokit")


def test_mismatch_and_library_in_a_converter_deck():
    corner = design.corner_named("ff_cold")
    text = build.converter_deck("linearity", corner, span=(1.0, 1.4), mismatch=True, library="ngspice")
    assert f".lib {spice.model_library('ngspice')} ff_mm\n" in text
    assert "pwl(0 1 5e-07 1.4 1e-06 1)" in text


def test_bias_figures_against_the_device_table(tmp_path):
    # N2's overdrive at the bottom against VIN less the constant-current threshold of the
    # device table, and the tail margin against VDD less the tail node
    corner = design.corner_named("tt")
    bottom = design.SPAN[0]
    text = loop.deck("op", corner, bottom, design.SPAN).replace("print iout idd", "let tail_v = v(xdut.tail)\nprint tail_v iout idd")
    found = spice.run(text, tmp_path, span.SATURATION_FIGURES + ["tail_v"])
    threshold = design.device_figures("tt")["vth_cc"]
    assert found["n2_overdrive"] == pytest.approx(bottom - threshold, abs=0.04)
    headroom = corner["vdd"] - found["tail_v"]
    assert 0.05 < headroom - found["tail_margin"] < 0.5
    assert found["p1_margin"] > 0 and found["p2_margin"] > 0


def test_greatest_threshold_in_both_orders():
    forward, backward = result(), result()
    backward["thresholds"] = dict(reversed(list(forward["thresholds"].items())))
    assert span.summary(forward)["inversion"] == span.summary(backward)["inversion"]


def test_thresholds_of_other_corners_fail():
    found = result()
    found["thresholds"] = {"ss_cold": 0.89, "ff_hot": 0.6}
    with pytest.raises(StudyError, match="other corners"):
        span.summary(found)


@pytest.mark.parametrize("order", [1, -1])
def test_least_over_samples_in_both_orders(order):
    samples = [(("tt", "top"), {"margin_deg": 54.9, "gain_margin_db": math.inf}),
               (("tt", "top"), {"margin_deg": 61.0, "gain_margin_db": 7.5}),
               (("ss_cold", "top"), {"margin_deg": 55.0, "gain_margin_db": 9.0})][::order]
    found = span.least_over(samples, {"margin_deg": 55.0})
    assert found[("tt", "top")] == {"below": 1, "margin_deg": 54.9, "gain_margin_db": 7.5}
    assert found[("ss_cold", "top")]["below"] == 0


def test_least_over_a_garbled_sample_fails():
    with pytest.raises(StudyError, match="not a number"):
        span.least_over([(("tt", "bottom"), {"f3db_hz": math.nan})], {"f3db_hz": 6e6})
