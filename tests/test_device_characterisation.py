import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from bayline import measure, spice
from bayline.primitives.device import SWEEP_FIGURES, Device, read_sweeps
from blocks.vi_converter import design

CASES = Path(__file__).parent / "cases"

# constant-current thresholds of shared/studies/thresholds.py at W/L = 5/4 and |Vds| = 0.1 V
THRESHOLDS = {
    ("tt", 27): (0.776, 1.054),
    ("ss", -30): (0.881, 1.186),
    ("ss", 130): (0.651, 0.933),
    ("ff", -30): (0.835, 1.103),
    ("ff", 130): (0.603, 0.849),
}
THRESHOLD_TOLERANCE = 0.002


# synthetic sweeps

def square_law(vgs, k, vth, w_over_l):
    overdrive = np.clip(vgs - vth, 0, None)
    return k / 2 * w_over_l * overdrive**2 + 1e-12


def exponential(vgs, threshold, target):
    return target * np.exp((vgs - threshold) / 0.04)


def triode(vds, beta, overdrive):
    return beta * (overdrive * vds - vds**2 / 2)


def test_square_law_fit_recovers_k_and_vth():
    vgs = np.linspace(0, 3.3, 1651)
    current = square_law(vgs, 84e-6, 0.77, 1.81 / 3.5)
    fit = measure.square_law_fit(vgs, current, 1.81 / 3.5, (1.05, 1.25))
    assert fit["k"] == pytest.approx(84e-6, rel=1e-6)
    assert fit["vth"] == pytest.approx(0.77, abs=1e-6)


def test_square_law_fit_window_at_the_sweep_ends():
    vgs = np.linspace(1.0, 2.0, 11)
    current = square_law(vgs, 50e-6, 0.6, 2.0)
    fit = measure.square_law_fit(vgs, current, 2.0, (1.0, 2.0))
    assert fit["vth"] == pytest.approx(0.6, abs=1e-6)


@pytest.mark.parametrize("window", [(0.999, 2.0), (1.0, 2.001), (1.5, 1.5), (1.6, 1.5), (1.0,), None,
                                    (1.0, math.nan)])
def test_square_law_fit_rejects_windows(window):
    vgs = np.linspace(1.0, 2.0, 11)
    with pytest.raises(measure.MeasureError):
        measure.square_law_fit(vgs, square_law(vgs, 50e-6, 0.6, 2.0), 2.0, window)


def test_square_law_fit_needs_three_points_in_the_window():
    vgs = np.linspace(1.0, 2.0, 11)
    current = square_law(vgs, 50e-6, 0.6, 2.0)
    measure.square_law_fit(vgs, current, 2.0, (1.3, 1.5))
    with pytest.raises(measure.MeasureError, match="fewer than 3"):
        measure.square_law_fit(vgs, current, 2.0, (1.3, 1.45))


def test_square_law_fit_rejects_a_falling_current():
    vgs = np.linspace(1.0, 2.0, 11)
    with pytest.raises(measure.MeasureError, match="does not rise"):
        measure.square_law_fit(vgs, 1e-4 - square_law(vgs, 50e-6, 0.6, 2.0), 2.0, (1.0, 2.0))


def test_constant_current_threshold_recovers_the_crossing():
    vgs = np.linspace(0, 2, 1001)
    target = 0.1e-6 * 5 / 4
    assert measure.constant_current_threshold(vgs, exponential(vgs, 0.7761, target), 5 / 4) == \
        pytest.approx(0.7761, abs=1e-9)


def test_constant_current_threshold_takes_the_first_crossing():
    vgs = np.array([0.0, 0.1, 0.2, 0.3, 0.4])
    current = np.array([1e-9, 1e-6, 1e-9, 1e-9, 1e-6])
    assert measure.constant_current_threshold(vgs, current, 1.0) < 0.1


def test_constant_current_threshold_limits():
    vgs = np.linspace(0, 1, 101)
    target = 0.1e-6
    # crossing exactly at the last point, then just past it
    assert measure.constant_current_threshold(vgs, exponential(vgs, 1.0, target), 1.0) == \
        pytest.approx(1.0, abs=1e-9)
    with pytest.raises(measure.MeasureError, match="never reaches"):
        measure.constant_current_threshold(vgs, exponential(vgs, 1.0001, target), 1.0)
    # already above the target at the first point
    with pytest.raises(measure.MeasureError, match="first point"):
        measure.constant_current_threshold(vgs, exponential(vgs, -0.0001, target), 1.0)


@pytest.mark.parametrize("ratio", [0, -1.0, math.nan, "5/4"])
def test_constant_current_threshold_rejects_bad_ratio(ratio):
    vgs = np.linspace(0, 1, 101)
    with pytest.raises(measure.MeasureError):
        measure.constant_current_threshold(vgs, exponential(vgs, 0.5, 0.1e-6), ratio)


def test_constant_current_threshold_rejects_zero_current():
    vgs = np.linspace(0, 1, 101)
    current = exponential(vgs, 0.5, 0.1e-6)
    current[3] = 0
    with pytest.raises(measure.MeasureError, match="positive"):
        measure.constant_current_threshold(vgs, current, 1.0)


def test_saturation_voltage_of_a_square_law_triode():
    # gds = beta (Vov - Vds), so it falls to a tenth of its value at Vds = 0.9 Vov
    vds = np.linspace(0, 1.2, 601)
    current = triode(vds, 1e-4, 1.3)
    assert measure.saturation_voltage(vds, current, 0.1) == pytest.approx(0.9 * 1.3, rel=1e-9)
    assert measure.saturation_voltage(vds, current, 0.5) == pytest.approx(0.5 * 1.3, rel=1e-9)


def test_saturation_voltage_limits():
    overdrive = 1.0
    reached = np.linspace(0, 0.9 * overdrive + 0.002, 452)
    assert measure.saturation_voltage(reached, triode(reached, 1e-4, overdrive), 0.1) == \
        pytest.approx(0.9, rel=1e-9)
    short = np.linspace(0, 0.9 * overdrive - 0.002, 450)
    with pytest.raises(measure.MeasureError, match="falls only"):
        measure.saturation_voltage(short, triode(short, 1e-4, overdrive), 0.1)


@pytest.mark.parametrize("fraction", [0, 1, -0.1, math.nan])
def test_saturation_voltage_rejects_bad_fraction(fraction):
    vds = np.linspace(0, 1.2, 601)
    with pytest.raises(measure.MeasureError):
        measure.saturation_voltage(vds, triode(vds, 1e-4, 1.0), fraction)


def test_saturation_voltage_needs_the_sweep_from_zero():
    vds = np.linspace(0.01, 1.2, 600)
    with pytest.raises(measure.MeasureError, match="start at 0"):
        measure.saturation_voltage(vds, triode(vds, 1e-4, 1.0))


def test_saturation_voltage_rejects_a_falling_current():
    vds = np.linspace(0, 1.2, 601)
    with pytest.raises(measure.MeasureError, match="not positive"):
        measure.saturation_voltage(vds, -triode(vds, 1e-4, 1.0))


def test_drain_conductance_of_a_quadratic():
    vds = np.linspace(0, 3.3, 1651)
    current = 1e-5 + 2e-6 * vds - 3e-7 * vds**2
    for at in (0.0, 1.25, 1.251, 3.3):
        assert measure.drain_conductance(vds, current, at) == pytest.approx(2e-6 - 6e-7 * at, rel=1e-6)


@pytest.mark.parametrize("at", [-0.001, 3.301, math.inf, "1.25"])
def test_drain_conductance_outside_the_sweep(at):
    vds = np.linspace(0, 3.3, 1651)
    with pytest.raises(measure.MeasureError):
        measure.drain_conductance(vds, 1e-5 + 2e-6 * vds, at)


GOOD = np.linspace(0, 1, 5), np.linspace(1e-6, 5e-6, 5)


@pytest.mark.parametrize("bias, current", [
    (GOOD[0][:2], GOOD[1][:2]),
    (GOOD[0], GOOD[1][:4]),
    (np.array([0, 0.25, 0.25, 0.75, 1]), GOOD[1]),
    (np.array([0, 0.5, 0.25, 0.75, 1]), GOOD[1]),
    (GOOD[0], np.array([1e-6, math.nan, 3e-6, 4e-6, 5e-6])),
    (GOOD[0], ["1e-6", "x", "3e-6", "4e-6", "5e-6"]),
    (GOOD[0].reshape(5, 1), GOOD[1]),
])
def test_garbled_sweeps_fail_every_measurement(bias, current):
    for measurement in (lambda: measure.constant_current_threshold(bias, current, 1.0),
                        lambda: measure.square_law_fit(bias, current, 1.0, (0, 1)),
                        lambda: measure.saturation_voltage(bias, current),
                        lambda: measure.drain_conductance(bias, current, 0.5)):
        with pytest.raises(measure.MeasureError):
            measurement()


def test_three_points_make_a_sweep():
    vds = np.array([0.0, 0.5, 1.0])
    assert measure.drain_conductance(vds, 1e-5 * vds, 0.5) == pytest.approx(1e-5)


# sweep files

@pytest.mark.parametrize("case", ["sweep_garbled.txt", "sweep_columns.txt", None])
def test_bad_sweep_files_fail(tmp_path, case):
    if case:
        shutil.copy(CASES / case, tmp_path / "saturation.txt")
    with pytest.raises(spice.SpiceError):
        read_sweeps(tmp_path, {})


# comparisons with the kit

@pytest.fixture(scope="module")
def thresholds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("thresholds")
    jobs, keys = [], []
    for process, temp in THRESHOLDS:
        for model in ("nfet_g5v0d10v5", "pfet_g5v0d10v5"):
            device = Device(model, 5, 4)
            run_dir = folder / f"{process}{temp}_{model}"
            jobs.append((device.sweep_deck(process, temp, linear=0.1, stop=2.0), run_dir,
                         ["vth"], 1))
            keys.append((process, temp, model, run_dir))
    points = spice.run_many(jobs, workers=4)
    found = {}
    for (process, temp, model, run_dir), point in zip(keys, points):
        sweeps = read_sweeps(run_dir, point)
        found[(process, temp, model)] = measure.constant_current_threshold(*sweeps["linear"], 5 / 4)
    return found


@pytest.mark.parametrize("corner", list(THRESHOLDS))
def test_constant_current_threshold_against_the_study(thresholds, corner):
    vtn, vtp = THRESHOLDS[corner]
    assert thresholds[(*corner, "nfet_g5v0d10v5")] == pytest.approx(vtn, abs=THRESHOLD_TOLERANCE)
    assert thresholds[(*corner, "pfet_g5v0d10v5")] == pytest.approx(vtp, abs=THRESHOLD_TOLERANCE)


@pytest.fixture(scope="module")
def tt_sweeps(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sweeps")
    cases = {"n1": (design.CORE_UNIT, 2.6, 1.25), "nmos": (design.CORE_UNIT, 2.0, 2.0),
             "pmos": (design.MIRROR_UNIT, 2.1, 2.05)}
    jobs = [(device.sweep_deck(vgs=vgs, vds=vds), folder / name, SWEEP_FIGURES, 1)
            for name, (device, vgs, vds) in cases.items()]
    points = spice.run_many(jobs, workers=3)
    return {name: read_sweeps(folder / name, point) for name, point in zip(cases, points)}


# the kit's vdsat sits where gds has fallen to about 11 % of its value at Vds = 0 for the
# NMOS and about 6 % for the PMOS, so the tenth-of-gds voltage lies a few percent above
# the NMOS figure and below the PMOS one
@pytest.mark.parametrize("name, tolerance", [("n1", 0.05), ("nmos", 0.05), ("pmos", 0.10)])
def test_model_vdsat_against_a_tenth_of_gds(tt_sweeps, name, tolerance):
    sweeps = tt_sweeps[name]
    assert measure.saturation_voltage(*sweeps["output"], 0.1) == \
        pytest.approx(sweeps["point"]["vdsat"], rel=tolerance)


@pytest.mark.parametrize("name, vds", [("n1", 1.25), ("nmos", 2.0), ("pmos", 2.05)])
def test_model_gds_against_the_output_sweep(tt_sweeps, name, vds):
    sweeps = tt_sweeps[name]
    assert measure.drain_conductance(*sweeps["output"], vds) == \
        pytest.approx(sweeps["point"]["gds"], rel=0.01)


def test_sweep_current_matches_the_bias_point(tt_sweeps):
    vds, current = tt_sweeps["n1"]["output"]
    assert np.interp(1.25, vds, current) == pytest.approx(tt_sweeps["n1"]["point"]["id"], rel=1e-4)
