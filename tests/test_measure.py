import math

import numpy as np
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


def test_line_error_of_a_known_parabola():
    # 1 + v + 0.01 v^2 at 0, 0.5 and 1: the line is 0.999167 + 1.01 v, and the
    # middle point lies 0.01/6 below it, 0.1108 % of 1.504167
    bias = np.array([0.0, 0.5, 1.0])
    fit = measure.line_error_pct(bias, 1 + bias + 0.01 * bias**2)
    assert fit["slope"] == pytest.approx(1.01)
    assert fit["intercept"] == pytest.approx(1 - 0.01 / 12)
    assert fit["error_pct"] == pytest.approx(0.11080, rel=1e-4)


def test_line_error_of_a_straight_line_is_zero():
    bias = np.linspace(1.05, 1.25, 41)
    assert measure.line_error_pct(bias, 20e-6 + 40e-6 * bias)["error_pct"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("bumps, expected", [
    ((0.03, -0.01), 0.022 / 1.008),
    ((-0.01, 0.03), 0.022 / 1.008),
    ((-0.03, 0.01), 0.022 / 0.992),
])
def test_line_error_picks_the_largest_distance(bumps, expected):
    # a flat current with bumps at 0.25 and 0.75: the line is 1.004 -/+ 0.016 (v - 0.5),
    # and the larger bump stands 0.022 from it
    bias = np.linspace(0, 1, 5)
    current = np.ones(5)
    current[1], current[3] = 1 + bumps[0], 1 + bumps[1]
    assert measure.line_error_pct(bias, current)["error_pct"] == pytest.approx(100 * expected, rel=1e-6)


@pytest.mark.parametrize("bias, current", [
    ([1.0, 1.1], [1.0, 2.0]),
    ([1.0, 1.1, 1.2], [1.0, math.nan, 2.0]),
    ([1.0, 1.2, 1.1], [1.0, 1.5, 2.0]),
    ([1.0, 1.1, 1.2], [1.0, 1.5]),
    ([1.0, 1.1, 1.2], [-1.0, -1.5, -2.0]),
])
def test_line_error_rejects_bad_sweeps(bias, current):
    with pytest.raises(measure.MeasureError):
        measure.line_error_pct(bias, current)


def test_bias_at_interpolates_the_first_crossing():
    assert measure.bias_at([1.0, 2.0, 3.0, 4.0], [1.0, 3.0, 2.0, 5.0], 2.5) == pytest.approx(1.75)


def test_bias_at_limits():
    assert measure.bias_at([1.0, 2.0, 3.0], [1.0, 2.0, 3.0], 3.0) == pytest.approx(3.0)
    with pytest.raises(measure.MeasureError, match="never reaches"):
        measure.bias_at([1.0, 2.0, 3.0], [1.0, 2.0, 3.0], 3.0001)
    with pytest.raises(measure.MeasureError, match="first point"):
        measure.bias_at([1.0, 2.0, 3.0], [1.0, 2.0, 3.0], 1.0)


@pytest.mark.parametrize("bias, current", [([1.0, 2.0], [1.0, 2.0]), ([1.0, "x", 3.0], [1.0, 2.0, 3.0]),
                                           ([1.0, 2.0, 3.0], [1.0, float("nan"), 3.0])])
def test_bias_at_rejects_garbled_sweeps(bias, current):
    with pytest.raises(measure.MeasureError):
        measure.bias_at(bias, current, 1.5)
