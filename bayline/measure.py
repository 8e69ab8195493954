import math

import numpy as np


class MeasureError(ValueError):
    pass


def finite(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise MeasureError(f"{name} is not a number: {value!r}")
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite: {value!r}")
    return float(value)


def ratio_error_pct(copies, references):
    """100 x (sum of copies / sum of references - 1), signed."""
    if not copies or not references:
        raise MeasureError("ratio error needs at least one copy and one reference current")
    copy = sum(finite(value, "copy current") for value in copies)
    reference = sum(finite(value, "reference current") for value in references)
    if reference <= 0 or copy <= 0:
        raise MeasureError(f"currents must be positive: copies {copy}, references {reference}")
    return 100.0 * (copy / reference - 1.0)


def output_mirror_error_pct(sample):
    """ratio_err_pct of the converter's output mirror from one bench sample."""
    try:
        return ratio_error_pct([sample["i_p5"], sample["i_p7"]], [sample["i_p4"], sample["i_p6"]])
    except KeyError as missing:
        raise MeasureError(f"sample lacks {missing}") from None


def spread(values):
    """Mean, sample sigma and the worst of mean -/+ 3 sigma."""
    values = [finite(value, "sample") for value in values]
    if len(values) < 2:
        raise MeasureError(f"a spread needs at least two samples, got {len(values)}")
    array = np.array(values)
    mean = float(array.mean())
    sigma = float(array.std(ddof=1))
    low, high = mean - 3 * sigma, mean + 3 * sigma
    worst = high if abs(high) >= abs(low) else low
    return {"mean": mean, "sigma": sigma, "low": low, "high": high, "worst": worst}


def pelgrom_sigma_pct(branches, avt_mv_um):
    """Expected sigma of a summed copy ratio from Vth mismatch alone.

    branches: (weight, gm_id, pair_area_um2) for each compared pair, where
    weight is the pair's share of the total current and pair_area_um2 the
    gate area of each device of the pair. The two devices of a pair differ
    by sqrt(2) x avt / sqrt(area).
    """
    if not branches:
        raise MeasureError("no branches to estimate")
    total = 0.0
    for weight, gm_id, area in branches:
        weight = finite(weight, "weight")
        gm_id = finite(gm_id, "gm/ID")
        area = finite(area, "gate area")
        if area <= 0 or gm_id <= 0 or not 0 <= weight <= 1:
            raise MeasureError(f"bad branch: weight {weight}, gm/ID {gm_id}, area {area}")
        sigma_vth = math.sqrt(2) * avt_mv_um * 1e-3 / math.sqrt(area)
        total += (weight * gm_id * sigma_vth) ** 2
    return 100.0 * math.sqrt(total)


# frequency responses

HALF_POWER_DB = -10 * math.log10(2)
LEAST_POINTS = 2


def checked_response(frequency, values):
    """Checked frequency (Hz) and complex response of one sweep."""
    try:
        frequency = np.asarray(frequency, dtype=float)
        values = np.asarray(values, dtype=complex)
    except (TypeError, ValueError):
        raise MeasureError("frequency and response must be numbers") from None
    if frequency.ndim != 1 or values.ndim != 1:
        raise MeasureError("frequency and response must be one-dimensional")
    if len(frequency) != len(values):
        raise MeasureError(f"{len(frequency)} frequencies against {len(values)} response values")
    if len(frequency) < LEAST_POINTS:
        raise MeasureError(f"a response needs at least {LEAST_POINTS} points, got {len(frequency)}")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(values)):
        raise MeasureError("the response holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must be positive and strictly increasing")
    if np.any(values == 0):
        raise MeasureError("a response of exactly zero has no level in dB")
    return frequency, values


def log_interpolate(frequency, index, fraction):
    low, high = np.log(frequency[index]), np.log(frequency[index + 1])
    return float(np.exp(low + fraction * (high - low)))


def crossover(frequency, gain):
    """Crossover (Hz) and phase margin (degrees) of a loop gain T.

    T is the return ratio, positive at low frequency for negative feedback.
    The crossover is the last downward crossing of |T| = 1, and the phase is
    unwrapped from the first point.
    """
    frequency, gain = checked_response(frequency, gain)
    level = np.log(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) >= 90:
        raise MeasureError(f"loop gain starts at {phase[0]:.1f} deg, so the feedback is not negative there")
    falls = np.nonzero((level[:-1] >= 0) & (level[1:] < 0))[0]
    if len(falls) == 0:
        raise MeasureError("the loop gain never falls through 1")
    if level[-1] >= 0:
        raise MeasureError(f"the loop gain is {np.exp(level[-1]):.4g} at the last point, above 1")
    index = falls[-1]
    fraction = level[index] / (level[index] - level[index + 1])
    margin = 180 + phase[index] + fraction * (phase[index + 1] - phase[index])
    return log_interpolate(frequency, index, fraction), float(margin)


def gain_margin(frequency, gain):
    """Frequency (Hz) where the phase of a loop gain T, unwrapped from the first point,
    first reaches -180 degrees, and the gain margin there (dB). Both are infinite where
    the phase never gets there inside the sweep."""
    frequency, gain = checked_response(frequency, gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) >= 90:
        raise MeasureError(f"loop gain starts at {phase[0]:.1f} deg, so the feedback is not negative there")
    reached = np.nonzero(phase <= -180)[0]
    if len(reached) == 0:
        return math.inf, math.inf
    index = reached[0] - 1
    fraction = (phase[index] + 180) / (phase[index] - phase[index + 1])
    level = np.log(np.abs(gain))
    at = level[index] + fraction * (level[index + 1] - level[index])
    return log_interpolate(frequency, index, fraction), float(-20 * at / math.log(10))


def phase_at(frequency, response, at):
    """Phase (degrees) of a response at a frequency inside the sweep, unwrapped from the
    first point and interpolated in log frequency."""
    frequency, response = checked_response(frequency, response)
    at = finite(at, "frequency")
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:.4g} Hz lies outside the sweep ({frequency[0]:.4g} to {frequency[-1]:.4g} Hz)")
    phase = np.degrees(np.unwrap(np.angle(response)))
    return float(np.interp(np.log(at), np.log(frequency), phase))


def relative_db(values):
    return 20 * np.log10(np.abs(values) / np.abs(values[0]))


def f3db(frequency, transfer):
    """Frequency (Hz) where |H| first falls 3 dB below its value at the first point."""
    frequency, transfer = checked_response(frequency, transfer)
    relative = relative_db(transfer)
    below = np.nonzero(relative <= HALF_POWER_DB)[0]
    if len(below) == 0:
        raise MeasureError(f"the transfer falls by only {-relative.min():.2f} dB")
    index = below[0] - 1
    fraction = (relative[index] - HALF_POWER_DB) / (relative[index] - relative[index + 1])
    return log_interpolate(frequency, index, fraction)


def peaking_db(frequency, transfer):
    """Largest rise of |H| above its value at the first point, in dB."""
    frequency, transfer = checked_response(frequency, transfer)
    return float(relative_db(transfer).max())


# device sweeps

SWEEP_LEAST_POINTS = 3
EDGE = 1e-9


def checked_sweep(bias, current, name="sweep"):
    """Checked bias (V) and current (A) arrays of one sweep, bias strictly rising."""
    try:
        bias = np.asarray(bias, dtype=float)
        current = np.asarray(current, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: bias and current must be numbers") from None
    if bias.ndim != 1 or current.ndim != 1:
        raise MeasureError(f"{name}: bias and current must be one-dimensional")
    if len(bias) != len(current):
        raise MeasureError(f"{name}: {len(bias)} bias points against {len(current)} currents")
    if len(bias) < SWEEP_LEAST_POINTS:
        raise MeasureError(f"{name}: needs at least {SWEEP_LEAST_POINTS} points, got {len(bias)}")
    if not np.all(np.isfinite(bias)) or not np.all(np.isfinite(current)):
        raise MeasureError(f"{name}: holds a value that is not finite")
    if np.any(np.diff(bias) <= 0):
        raise MeasureError(f"{name}: bias must rise strictly")
    return bias, current


def checked_ratio(w_over_l):
    w_over_l = finite(w_over_l, "W/L")
    if w_over_l <= 0:
        raise MeasureError(f"W/L must be positive, not {w_over_l}")
    return w_over_l


def first_reached(current, target):
    """Index of the first point at or above target, which must not be the first point."""
    reached = np.nonzero(current >= target)[0]
    if len(reached) == 0:
        raise MeasureError(f"the current never reaches {target:.4g} A (largest {current.max():.4g} A)")
    index = reached[0]
    if index == 0:
        raise MeasureError(f"the current is already {current[0]:.4g} A at the first point, "
                           f"above {target:.4g} A")
    return index


def constant_current_threshold(vgs, current, w_over_l, unit_current=0.1e-6):
    """Gate voltage at which the drain current first reaches unit_current x W/L.

    The current is interpolated on a log scale between the two points around
    the crossing, because below threshold it rises exponentially.
    """
    vgs, current = checked_sweep(vgs, current, "threshold sweep")
    target = checked_ratio(w_over_l) * finite(unit_current, "unit current")
    if target <= 0:
        raise MeasureError(f"unit current must be positive, not {unit_current}")
    if np.any(current <= 0):
        raise MeasureError("threshold sweep: currents must be positive")
    index = first_reached(current, target)
    low, high = np.log(current[index - 1]), np.log(current[index])
    fraction = (np.log(target) - low) / (high - low)
    return float(vgs[index - 1] + fraction * (vgs[index] - vgs[index - 1]))


def bias_at(bias, current, target):
    """Bias (V) at which a rising current first reaches target, interpolated linearly."""
    bias, current = checked_sweep(bias, current, "bias sweep")
    target = finite(target, "target current")
    index = first_reached(current, target)
    fraction = (target - current[index - 1]) / (current[index] - current[index - 1])
    return float(bias[index - 1] + fraction * (bias[index] - bias[index - 1]))


def square_law_fit(vgs, current, w_over_l, window):
    """k (A/V^2) and Vth (V) from a straight line through sqrt(Id) against Vgs.

    Id = (k/2)(W/L)(Vgs - Vth)^2 in saturation, fitted by least squares over
    the points of the sweep that lie inside the gate window (low, high).
    """
    vgs, current = checked_sweep(vgs, current, "saturation sweep")
    w_over_l = checked_ratio(w_over_l)
    try:
        low, high = (finite(value, "window edge") for value in window)
    except (TypeError, ValueError):
        raise MeasureError(f"the window must be two gate voltages, not {window!r}") from None
    if not low < high:
        raise MeasureError(f"window bottom {low} V must lie below its top {high} V")
    if low < vgs[0] - EDGE or high > vgs[-1] + EDGE:
        raise MeasureError(f"window {low} V to {high} V lies outside the sweep "
                           f"({vgs[0]} V to {vgs[-1]} V)")
    inside = (vgs >= low - EDGE) & (vgs <= high + EDGE)
    if inside.sum() < SWEEP_LEAST_POINTS:
        raise MeasureError(f"window {low} V to {high} V holds {inside.sum()} points, "
                           f"fewer than {SWEEP_LEAST_POINTS}")
    if np.any(current[inside] <= 0):
        raise MeasureError("saturation sweep: currents in the window must be positive")
    slope, intercept = np.polyfit(vgs[inside], np.sqrt(current[inside]), 1)
    if slope <= 0:
        raise MeasureError("sqrt(Id) does not rise with Vgs in the window")
    return {"k": float(2 * slope**2 / w_over_l), "vth": float(-intercept / slope)}


def drain_conductances(vds, current):
    return np.gradient(current, vds, edge_order=2)


def saturation_voltage(vds, current, fraction=0.1):
    """Drain voltage at which gds first falls to fraction x its value at Vds = 0."""
    vds, current = checked_sweep(vds, current, "output sweep")
    fraction = finite(fraction, "fraction")
    if not 0 < fraction < 1:
        raise MeasureError(f"fraction must lie between 0 and 1, not {fraction}")
    if abs(vds[0]) > EDGE:
        raise MeasureError(f"output sweep must start at 0 V, not {vds[0]} V")
    conductance = drain_conductances(vds, current)
    if conductance[0] <= 0:
        raise MeasureError(f"gds at 0 V is {conductance[0]:.4g} S, not positive")
    relative = conductance / conductance[0]
    below = np.nonzero(relative <= fraction)[0]
    if len(below) == 0:
        raise MeasureError(f"gds falls only to {relative.min():.4g} of its value at 0 V, "
                           f"not to {fraction}")
    index = below[0]
    step = (relative[index - 1] - fraction) / (relative[index - 1] - relative[index])
    return float(vds[index - 1] + step * (vds[index] - vds[index - 1]))


def drain_conductance(vds, current, at):
    """gds (S) at the drain voltage at, from the slope of the output sweep."""
    vds, current = checked_sweep(vds, current, "output sweep")
    at = finite(at, "drain voltage")
    if not vds[0] - EDGE <= at <= vds[-1] + EDGE:
        raise MeasureError(f"drain voltage {at} V lies outside the sweep ({vds[0]} V to {vds[-1]} V)")
    return float(np.interp(at, vds, drain_conductances(vds, current)))


def line_error_pct(bias, current):
    """Largest relative distance (%) of a current from its least-squares line
    against the bias, and the line's slope and intercept."""
    bias, current = checked_sweep(bias, current, "transfer sweep")
    slope, intercept = np.polyfit(bias, current, 1)
    line = slope * bias + intercept
    if np.any(line <= 0):
        raise MeasureError("the fitted line is not positive over the sweep")
    error = 100 * np.max(np.abs(current / line - 1))
    return {"error_pct": float(error), "slope": float(slope), "intercept": float(intercept)}


# converter benches

def value_at(bias, values, at, name="sweep"):
    """The value of a sweep at a bias point that the sweep holds."""
    bias, values = checked_sweep(bias, values, name)
    at = finite(at, "bias point")
    hits = np.nonzero(np.abs(bias - at) <= EDGE)[0]
    if len(hits) != 1:
        raise MeasureError(f"{name} holds no point at {at} V")
    return float(values[hits[0]])


def largest(values, name):
    """The greatest of a list of numbers, and its index."""
    values = [finite(value, name) for value in values]
    if not values:
        raise MeasureError(f"no {name} to pick from")
    index = int(np.argmax(values))
    return values[index], index


def checked_columns(name, least, *columns):
    """Columns of numbers of one length, at least least long, every value finite."""
    try:
        columns = [np.asarray(values, dtype=float) for values in columns]
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: values must be numbers") from None
    if any(values.ndim != 1 for values in columns) or len({len(values) for values in columns}) != 1:
        raise MeasureError(f"{name}: the columns must be one-dimensional and of one length")
    if len(columns[0]) < least or not all(np.all(np.isfinite(values)) for values in columns):
        raise MeasureError(f"{name}: shorter than {least} points, or holds a value that is not finite")
    return columns


def line_sensitivity(vin, vdd, iout):
    """Largest magnitude of dIout/dVDD (A/V) over the VIN points of a sweep that holds
    each VIN point at two supplies, and the VIN where it lies."""
    vin, vdd, iout = checked_columns("line sweep", 1, vin, vdd, iout)
    supplies = np.unique(vdd)
    if len(supplies) != 2 or supplies[1] - supplies[0] <= EDGE:
        raise MeasureError(f"line sweep: needs two supplies, got {supplies.tolist()}")
    worst, where = None, None
    for point in np.unique(vin):
        chosen = np.abs(vin - point) <= EDGE
        low = chosen & (vdd == supplies[0])
        high = chosen & (vdd == supplies[1])
        if low.sum() != 1 or high.sum() != 1:
            raise MeasureError(f"line sweep: VIN {point} V is not held once at each supply")
        slope = (iout[high][0] - iout[low][0]) / (supplies[1] - supplies[0])
        if worst is None or abs(slope) > abs(worst):
            worst, where = float(slope), float(point)
    return worst, where


# the inner share of the span over which the linearity error counts, and the delays
# that the ideal line is tried at
INNER = 0.9
DELAYS = (0.0, 100e-9)
DELAY_STEPS = 1001
PERIOD_SAMPLES = 1000


def linearity_error_pct(time, vin, iout, period, span, samples=PERIOD_SAMPLES):
    """Largest relative linearity error (%) of Iout over the last period of a triangle.

    The ideal line a + b VIN(t - td) is the least-squares line over the last period at
    the delay td in DELAYS of least rms error, and the error counts while VIN(t - td)
    lies in the inner INNER of the span. The last period is resampled at samples evenly
    spaced points. Returns the error (signed, largest magnitude), td, a, b and the time
    of the error, and the largest error as a share of the swing b (top - bottom) over
    the same points, also signed."""
    time, vin, iout = checked_columns("transient", SWEEP_LEAST_POINTS, time, vin, iout)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("transient: time must rise strictly")
    period = finite(period, "period")
    bottom, top = (finite(value, "span") for value in span)
    if period <= 0:
        raise MeasureError(f"period {period} s is not positive")
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 10:
        raise MeasureError(f"samples must be a whole number of at least 10, not {samples!r}")
    if not bottom < top:
        raise MeasureError(f"span bottom {bottom} V must lie below its top {top} V")
    start = time[-1] - period
    if start - DELAYS[1] < time[0] - EDGE * period:
        raise MeasureError(f"transient of {time[-1] - time[0]:.4g} s is shorter than a period and the longest delay")

    grid = start + period / samples * np.arange(samples)
    current = np.interp(grid, time, iout)
    window = (time >= start - EDGE * period)
    tolerance = 1e-3 * (top - bottom)
    if vin[window].min() > bottom + tolerance or vin[window].max() < top - tolerance:
        raise MeasureError(f"VIN runs from {vin[window].min():.4g} V to {vin[window].max():.4g} V over the last"
                           f" period, not over the span {bottom} V to {top} V")

    # least-squares line at every delay, and the delay of least rms error
    delays = np.linspace(*DELAYS, DELAY_STEPS)
    delayed = np.interp(grid[None, :] - delays[:, None], time, vin)
    mean_x = delayed.mean(axis=1, keepdims=True)
    mean_y = current.mean()
    spread_x = ((delayed - mean_x) ** 2).sum(axis=1, keepdims=True)
    if np.any(spread_x <= 0):
        raise MeasureError("VIN is constant over the last period")
    slope = ((delayed - mean_x) * (current - mean_y)).sum(axis=1, keepdims=True) / spread_x
    intercept = mean_y - slope * mean_x
    residual = current - (intercept + slope * delayed)
    best = int(np.argmin(np.sqrt((residual ** 2).mean(axis=1))))

    x = delayed[best]
    ideal = intercept[best, 0] + slope[best, 0] * x
    margin = (1 - INNER) / 2 * (top - bottom)
    inner = (x >= bottom + margin) & (x <= top - margin)
    if not inner.any():
        raise MeasureError("no point of the last period lies in the inner span")
    if np.any(ideal[inner] <= 0):
        raise MeasureError("the ideal line is not positive over the inner span")
    # a swing within the rounding of the currents counts as flat
    swing = slope[best, 0] * (top - bottom)
    if swing <= EDGE * np.abs(current).max():
        raise MeasureError(f"the ideal line does not rise over the span (slope {slope[best, 0]:.4g} A/V)")
    error = 100 * (current[inner] / ideal[inner] - 1)
    index = int(np.argmax(np.abs(error)))
    swing_error = 100 * (current[inner] - ideal[inner]) / swing
    swing_index = int(np.argmax(np.abs(swing_error)))
    return {"error_pct": float(error[index]), "delay": float(delays[best]), "intercept": float(intercept[best, 0]),
            "slope": float(slope[best, 0]), "time": float(grid[inner][index]),
            "swing_error_pct": float(swing_error[swing_index])}
