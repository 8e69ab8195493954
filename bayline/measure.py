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
