import os

import pytest

from bayline import measure
from blocks.vi_converter import design

KIT_MISMATCH_MV_UM = 12.0
SAMPLES = 30


@pytest.fixture(scope="module")
def samples(tmp_path_factory):
    mirror = design.output_mirror()
    currents, drains = design.mirror_bias()
    workers = min(8, os.cpu_count() or 1)
    return mirror.characterise(tmp_path_factory.mktemp("mirror"), currents, drains,
                               corner="tt", temp=27, vdd=3.3, samples=SAMPLES, seed=1,
                               workers=workers)


def test_samples_are_independent_and_repeatable(samples, tmp_path):
    mirror = design.output_mirror()
    currents, drains = design.mirror_bias()
    again = mirror.characterise(tmp_path, currents, drains, samples=2, seed=1, workers=2)
    assert again == samples[:2]
    assert samples[0]["i_p4"] != samples[1]["i_p4"]


def test_spread_against_pelgrom(samples):
    point = design.OPERATING_POINT
    errors = [measure.output_mirror_error_pct(sample) for sample in samples]
    simulated = measure.spread(errors)["sigma"]

    mirror = design.output_mirror()
    unit = mirror.device.area_um2
    i1, i2 = point["i1"], point["i2"]
    gm_id_45 = (samples[0]["gm_id_p4"] + samples[0]["gm_id_p5"]) / 2
    gm_id_67 = (samples[0]["gm_id_p6"] + samples[0]["gm_id_p7"]) / 2
    estimate = measure.pelgrom_sigma_pct([
        (i1 / (i1 + i2), gm_id_45, unit * mirror.fingers_of("A")),
        (i2 / (i1 + i2), gm_id_67, unit * mirror.fingers_of("F")),
    ], KIT_MISMATCH_MV_UM)
    assert simulated == pytest.approx(estimate, rel=0.30)


def test_nominal_copy_is_close(tmp_path):
    mirror = design.output_mirror()
    currents, drains = design.mirror_bias()
    sample = mirror.characterise(tmp_path, currents, drains)[0]
    assert sample["i_p4"] == pytest.approx(mirror.ratio("P4") * currents["P3"], rel=0.01)
    assert abs(measure.output_mirror_error_pct(sample)) < 0.3
