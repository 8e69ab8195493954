import math

import numpy as np
import pytest

from bayline import measure
from blocks.vi_converter import figures

PERIOD = 1e-6
SPAN = (1.05, 1.25)
HALF = (SPAN[1] - SPAN[0]) / 2
MIDDLE = (SPAN[0] + SPAN[1]) / 2


def triangle(time, period=PERIOD, span=SPAN):
    phase = (time % period) / period
    return span[0] + (span[1] - span[0]) * (1 - np.abs(2 * phase - 1))


def record(current_of, delay=0.0, periods=3, step=1e-9):
    """Time, VIN and Iout of a triangle, Iout a function of VIN delayed by delay."""
    time = np.arange(0, periods * PERIOD + step / 2, step)
    return time, triangle(time), current_of(triangle(time - delay))


def parabola(offset, slope, curve):
    return lambda vin: offset + slope * vin + curve * (vin - MIDDLE) ** 2


def expected_parabola_error(offset, slope, curve, delay):
    """Largest relative distance of the parabola from its own least-squares line
    (offset + curve h^2/3 + slope vin for a VIN spread evenly over the span), over the
    samples of the last period whose delayed VIN lies in the inner 90 %."""
    grid = 2 * PERIOD + PERIOD / 1000 * np.arange(1000)
    vin = triangle(grid - delay)
    inner = (vin >= SPAN[0] + 0.05 * 2 * HALF) & (vin <= SPAN[1] - 0.05 * 2 * HALF)
    line = offset + curve * HALF**2 / 3 + slope * vin[inner]
    error = 100 * (parabola(offset, slope, curve)(vin[inner]) / line - 1)
    return error[np.argmax(np.abs(error))]


@pytest.mark.parametrize("curve", [2e-4, -2e-4])
def test_known_parabola_and_delay(curve):
    offset, slope, delay = 40e-6, 50e-6, 37.3e-9
    found = measure.linearity_error_pct(*record(parabola(offset, slope, curve), delay), PERIOD, SPAN)
    assert found["delay"] == pytest.approx(delay, abs=0.05e-9)
    assert found["slope"] == pytest.approx(slope, rel=1e-4)
    assert found["error_pct"] == pytest.approx(expected_parabola_error(offset, slope, curve, delay), rel=1e-3)
    # the curve's sense is kept: a parabola that opens upwards stands above its line at the edges
    assert math.copysign(1, found["error_pct"]) == math.copysign(1, curve)


@pytest.mark.parametrize("curve", [2e-4, -2e-4])
def test_swing_error_of_a_known_parabola(curve):
    offset, slope, delay = 40e-6, 50e-6, 37.3e-9
    found = measure.linearity_error_pct(*record(parabola(offset, slope, curve), delay), PERIOD, SPAN)

    # at either inner edge the parabola stands curve (0.81 - 1/3) h^2 off its line
    swing = slope * 2 * HALF
    assert found["swing_error_pct"] == pytest.approx(100 * curve * (0.81 - 1 / 3) * HALF**2 / swing, rel=0.02)

    # the error relative to Iout is largest at the bottom edge, where the line is lowest
    line = offset + curve * HALF**2 / 3 + slope * (MIDDLE - 0.9 * HALF)
    assert found["swing_error_pct"] / found["error_pct"] == pytest.approx(line / swing, rel=1e-3)


# a swing under a billionth of the largest current counts as flat
FLAT = measure.EDGE * 40e-6 / (2 * HALF)


@pytest.mark.parametrize("slope", [-1e-9, 0.0, FLAT / 2])
def test_flat_or_falling_line_fails(slope):
    with pytest.raises(measure.MeasureError):
        measure.linearity_error_pct(*record(parabola(40e-6, slope, 0.0)), PERIOD, SPAN)


@pytest.mark.parametrize("slope", [2 * FLAT, 1e-9])
def test_barely_rising_line_is_measured(slope):
    found = measure.linearity_error_pct(*record(parabola(40e-6, slope, 0.0)), PERIOD, SPAN)
    assert found["swing_error_pct"] == pytest.approx(0, abs=1e-3)


def test_a_straight_line_has_no_error():
    found = measure.linearity_error_pct(*record(parabola(40e-6, 50e-6, 0.0), 12e-9), PERIOD, SPAN)
    assert found["error_pct"] == pytest.approx(0, abs=1e-6)
    assert found["delay"] == pytest.approx(12e-9, abs=0.05e-9)


def test_delay_just_past_its_limit():
    line = parabola(40e-6, 50e-6, 0.0)
    at_limit = measure.linearity_error_pct(*record(line, 100e-9), PERIOD, SPAN)
    past = measure.linearity_error_pct(*record(line, 105e-9), PERIOD, SPAN)
    assert at_limit["error_pct"] == pytest.approx(0, abs=1e-6)
    assert past["delay"] == pytest.approx(100e-9)
    # 5 ns at 0.4 V/us leaves 2 mV of VIN, about 0.1 uA of 95 uA
    assert abs(past["error_pct"]) > 0.05


def spiked(vin_at_spike, height=0.5e-6):
    """A line with one narrow bump where VIN first reaches vin_at_spike on the last rise."""
    time, vin, current = record(parabola(40e-6, 50e-6, 0.0))
    rise_time = 2 * PERIOD + (vin_at_spike - SPAN[0]) / (2 * HALF) * PERIOD / 2
    current[np.abs(time - rise_time) < 0.6e-9] += height
    return time, vin, current


def test_inner_span_edge():
    # the edge of the inner 90 % lies at 1.06 V
    inside = measure.linearity_error_pct(*spiked(1.0604), PERIOD, SPAN)
    outside = measure.linearity_error_pct(*spiked(1.0596), PERIOD, SPAN)
    assert inside["error_pct"] == pytest.approx(100 * 0.5e-6 / (40e-6 + 50e-6 * 1.0604), rel=0.02)
    assert abs(outside["error_pct"]) < 0.01


@pytest.mark.parametrize("first, second", [(0.5e-6, -0.3e-6), (-0.3e-6, 0.5e-6), (-0.5e-6, 0.3e-6),
                                           (0.3e-6, -0.5e-6)])
def test_largest_of_two_bumps_in_both_orders(first, second):
    time, vin, current = record(parabola(40e-6, 50e-6, 0.0))
    for at, height in ((2.2e-6, first), (2.7e-6, second)):
        current[np.abs(time - at) < 0.6e-9] += height
    found = measure.linearity_error_pct(time, vin, current, PERIOD, SPAN)
    largest = first if abs(first) > abs(second) else second
    at = 2.2e-6 if largest == first else 2.7e-6
    assert found["time"] == pytest.approx(at, abs=1e-9)
    assert found["error_pct"] == pytest.approx(100 * largest / (40e-6 + 50e-6 * triangle(at)), rel=0.02)
    assert found["swing_error_pct"] == pytest.approx(100 * largest / (50e-6 * 2 * HALF), rel=0.02)


def garbled(change):
    time, vin, current = record(parabola(40e-6, 50e-6, 1e-4))
    return change(time.copy(), vin.copy(), current.copy())


def with_nan(time, vin, current):
    current[100] = math.nan
    return time, vin, current


def backwards(time, vin, current):
    time[200], time[201] = time[201], time[200]
    return time, vin, current


def short(time, vin, current):
    keep = time < 1.05e-6
    return time[keep], vin[keep], current[keep]


def narrow(time, vin, current):
    return time, MIDDLE + (vin - MIDDLE) / 2, current


def flat(time, vin, current):
    return time, np.full_like(vin, MIDDLE), current


def uneven(time, vin, current):
    return time, vin, current[:-1]


@pytest.mark.parametrize("change", [with_nan, backwards, short, narrow, flat, uneven])
def test_garbled_transients_fail(change):
    with pytest.raises(measure.MeasureError):
        measure.linearity_error_pct(*garbled(change), PERIOD, SPAN)


@pytest.mark.parametrize("period, span, samples", [(0.0, SPAN, 1000), (PERIOD, (1.25, 1.05), 1000),
                                                   (PERIOD, SPAN, 5), (PERIOD, SPAN, True), (math.nan, SPAN, 1000)])
def test_bad_settings_fail(period, span, samples):
    with pytest.raises(measure.MeasureError):
        measure.linearity_error_pct(*record(parabola(40e-6, 50e-6, 0.0)), period, span, samples)


def test_first_order_loop_lag_is_taken_out_by_the_delay():
    # a first-order loop of 30 ns tracks a ramp 30 ns late, so only the turns leave an error,
    # 2 s tau exp(-t/tau) of VIN at t past each turn, above the line after the bottom turn
    tau, step = 30e-9, 0.1e-9
    time = np.arange(0, 3 * PERIOD + step / 2, step)
    vin = triangle(time)
    followed = np.empty_like(vin)
    followed[0] = vin[0]
    decay = math.exp(-step / tau)
    for index in range(1, len(vin)):
        followed[index] = decay * followed[index - 1] + (1 - decay) * (vin[index] + vin[index - 1]) / 2
    found = measure.linearity_error_pct(time, vin, 40e-6 + 50e-6 * followed, PERIOD, SPAN)
    assert found["delay"] == pytest.approx(tau, rel=0.1)

    # the inner span starts 25 ns of the ramp past the turn, and the least-squares line
    # leans towards both turns, so the error stays under the turn's own bound there
    edge = found["delay"] + 25e-9
    assert 2e-6 + edge <= found["time"] <= 2e-6 + edge + 2e-9
    bound = 100 * 50e-6 * 2 * 0.4e6 * tau * math.exp(-edge / tau) / (40e-6 + 50e-6 * (SPAN[0] + 0.01))
    assert 0 < found["error_pct"] < bound


# the figures script on a written transient

def write_linearity(folder, garble=None):
    lines = [" time vin_v iout"] + [f"{t:.9e} {v:.9e} {i:.9e}"
                                    for t, v, i in zip(*record(parabola(40e-6, 50e-6, 2e-4)))]
    if garble is not None:
        lines[garble] = lines[garble].replace("e", "x", 1)
    (folder / "linearity.data").write_text("\n".join(lines) + "\n")


def test_linearity_figures_printed(tmp_path, capsys):
    write_linearity(tmp_path)
    assert figures.main(["linearity", "--dir", str(tmp_path), "--period", str(PERIOD)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    swing = 100 * 2e-4 * (0.81 - 1 / 3) * HALF**2 / (50e-6 * 2 * HALF)
    assert float(printed["lin_err_swing_pct"]) == pytest.approx(swing, rel=0.02)
    assert float(printed["lin_err_pct"]) < float(printed["lin_err_swing_pct"])


def test_garbled_or_missing_linearity_file_fails(tmp_path):
    assert figures.main(["linearity", "--dir", str(tmp_path), "--period", str(PERIOD)]) == 2
    write_linearity(tmp_path, garble=5)
    assert figures.main(["linearity", "--dir", str(tmp_path), "--period", str(PERIOD)]) == 2


# figures of the other converter benches

def test_value_at_a_held_point():
    assert measure.value_at([1.0, 1.1, 1.2], [3.0, 4.0, 5.0], 1.2) == 5.0
    with pytest.raises(measure.MeasureError):
        measure.value_at([1.0, 1.1, 1.2], [3.0, 4.0, 5.0], 1.21)


@pytest.mark.parametrize("values, expected", [([1.0, 3.0, 2.0], (3.0, 1)), ([3.0, 1.0, 2.0], (3.0, 0)),
                                              ([2.0, 1.0, 3.0], (3.0, 2))])
def test_largest_in_any_order(values, expected):
    assert measure.largest(values, "current") == expected


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [1.0, "2"]])
def test_largest_of_garbled_values_fails(values):
    with pytest.raises(measure.MeasureError):
        measure.largest(values, "current")


@pytest.mark.parametrize("rises", [(1e-6, -3e-6, 2e-6), (-3e-6, 1e-6, 2e-6), (2e-6, 1e-6, 3e-6)])
def test_line_sensitivity_takes_the_largest_magnitude(rises):
    vin = [1.05, 1.15, 1.25] * 2
    vdd = [3.0] * 3 + [3.6] * 3
    iout = [100e-6] * 3 + [100e-6 + 0.6 * rise for rise in rises]
    slope, where = measure.line_sensitivity(vin, vdd, iout)
    largest = max(rises, key=abs)
    assert slope == pytest.approx(largest)
    assert where == pytest.approx(vin[rises.index(largest)])


@pytest.mark.parametrize("vin, vdd, iout", [
    ([1.05, 1.15], [3.0, 3.0], [1e-4, 1e-4]),
    ([1.05, 1.05, 1.15], [3.0, 3.6, 3.0], [1e-4, 1e-4, 1e-4]),
    ([1.05, 1.05], [3.0, 3.6], [1e-4, math.nan]),
    ([1.05, 1.05], [3.0, 3.6], [1e-4]),
    ([], [], []),
])
def test_garbled_line_sweeps_fail(vin, vdd, iout):
    with pytest.raises(measure.MeasureError):
        measure.line_sensitivity(vin, vdd, iout)
