import math

import pytest

from bayline import measure


def test_ratio_error_sign():
    assert measure.ratio_error_pct([101.0], [100.0]) == pytest.approx(1.0)
    assert measure.ratio_error_pct([99.0], [100.0]) == pytest.approx(-1.0)


def test_output_mirror_error_by_hand():
    sample = {"i_p4": 85e-6, "i_p5": 85.5e-6, "i_p6": 10e-6, "i_p7": 10.1e-6}
    expected = 100 * ((85.5 + 10.1) / (85 + 10) - 1)
    assert measure.output_mirror_error_pct(sample) == pytest.approx(expected)


@pytest.mark.parametrize("sample", [
    {"i_p4": 85e-6, "i_p5": 85e-6, "i_p6": 10e-6},
    {"i_p4": 85e-6, "i_p5": "85e-6", "i_p6": 10e-6, "i_p7": 10e-6},
    {"i_p4": math.nan, "i_p5": 85e-6, "i_p6": 10e-6, "i_p7": 10e-6},
    {"i_p4": -85e-6, "i_p5": 85e-6, "i_p6": -10e-6, "i_p7": 10e-6},
])
def test_output_mirror_error_rejects_bad_samples(sample):
    with pytest.raises(measure.MeasureError):
        measure.output_mirror_error_pct(sample)


def test_spread_worst_in_both_orders():
    high_side = measure.spread([0.5, 0.7, 0.6, 0.8])
    assert high_side["worst"] == pytest.approx(high_side["high"])
    low_side = measure.spread([-0.5, -0.7, -0.6, -0.8])
    assert low_side["worst"] == pytest.approx(low_side["low"])
    assert measure.spread([0.8, 0.5, 0.7, 0.6])["worst"] == pytest.approx(high_side["worst"])


def test_spread_by_hand():
    result = measure.spread([1.0, 2.0, 3.0])
    assert result["mean"] == pytest.approx(2.0)
    assert result["sigma"] == pytest.approx(1.0)
    assert result["high"] == pytest.approx(5.0)


@pytest.mark.parametrize("values", [[], [1.0], [1.0, None], [1.0, math.inf]])
def test_spread_rejects_bad_input(values):
    with pytest.raises(measure.MeasureError):
        measure.spread(values)


def test_pelgrom_by_hand():
    # one pair, gm/ID 2, 120 um2 each: sqrt(2) x 12 / sqrt(120) = 1.549 mV, x 2 = 0.310 %
    assert measure.pelgrom_sigma_pct([(1.0, 2.0, 120.0)], 12) == pytest.approx(0.3098, rel=1e-3)


def test_pelgrom_weights_add_in_quadrature():
    alone = measure.pelgrom_sigma_pct([(0.9, 2.0, 120.0)], 12)
    both = measure.pelgrom_sigma_pct([(0.9, 2.0, 120.0), (0.1, 5.0, 120.0)], 12)
    other = measure.pelgrom_sigma_pct([(0.1, 5.0, 120.0)], 12)
    assert both == pytest.approx(math.hypot(alone, other))


@pytest.mark.parametrize("branch", [(1.1, 2.0, 120.0), (0.5, 0.0, 120.0), (0.5, 2.0, -1.0), (0.5, "2", 120.0)])
def test_pelgrom_rejects_bad_branch(branch):
    with pytest.raises(measure.MeasureError):
        measure.pelgrom_sigma_pct([branch], 12)
