import re
from pathlib import Path

import numpy as np
import pytest

from blocks.vi_converter import design, loop

FIXTURES = Path(__file__).parent / "fixtures"
CORNER = "ss_hot"
POINT = "bottom"


def loop_model():
    lines = (FIXTURES / "loop_model_ss_hot_bottom.txt").read_text().splitlines()
    command = next(line for line in lines if "loop_model.py" in line)
    options = dict(re.findall(r"--(gm1|rzero|miller) (\S+)", command))
    process, temp, vdd, vin, vbias = re.search(r"--point (\S+) (\S+) (\S+) (\S+) (\S+)", command).groups()
    result = re.search(r"fc\s+(\S+) MHz\s+phase margin\s+(\S+) deg", lines[-1])
    return {"process": process, "temp": int(temp), "vdd": float(vdd), "vin": float(vin), "vbias": float(vbias),
            **{name: float(value) for name, value in options.items()},
            "crossover_hz": float(result.group(1)) * 1e6, "margin_deg": float(result.group(2))}


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    out = tmp_path_factory.mktemp("loop")
    corners = [corner for corner in design.corners() if corner["name"] == CORNER]
    rows = loop.simulate(design.SPAN, out, workers=2, corners=corners, labels=[POINT])
    return rows[0], out, corners[0]


def test_loop_is_negative(bench):
    _, out, corner = bench
    frequency, gain = loop.read_data(loop.folder(out, corner, POINT, "open") / "loop_gain.data",
                                     ["t_real", "t_imag"])
    assert frequency[0] == pytest.approx(10)
    assert gain[0].real > 100
    assert abs(np.angle(gain[0], deg=True)) < 5


def test_closed_loop_holds_n1_at_vin(bench):
    row, _, _ = bench
    assert row["iout"] > row["i1"] > 0
    assert row["f3db_hz"] > 1e6


def test_crossover_against_formula(bench):
    # the formula leaves out the nulling zero and the poles at G1 and X, which
    # lie well above the crossover at this point; the two were 4 % apart
    row, _, _ = bench
    assert row["crossover_hz"] == pytest.approx(loop.formula_crossover(row), rel=0.15)


def test_loop_model_fixture_matches_this_point(bench):
    row, _, corner = bench
    model = loop_model()
    assert (model["process"], model["temp"], model["vdd"]) == (corner["process"], corner["temp"], corner["vdd"])
    assert (model["vin"], model["vbias"]) == (row["vin_v"], row["vbias_v"])
    # the fixture was made with this bench's own figures, so a change to the
    # design must be followed by a new run of loop_model.py
    assert model["gm1"] == pytest.approx(row["gm1"], rel=0.02)
    assert model["rzero"] == pytest.approx(row["nulling_ohm"], rel=0.02)
    assert model["miller"] == pytest.approx(row["miller"], rel=0.02)


def test_crossover_against_loop_model(bench):
    # the model's first stage is an ideal gm1 into 1.5 Mohm and 50 fF, with
    # 14.7 fF on N1's drain and 55 fF on G1, so it lacks the N3/N4 mirror
    # pole and the pair's own gate and drain capacitance; above the first
    # stage pole both crossovers are set by gm1 / Cc and should agree closely
    # (measured 4 % apart)
    row, _, _ = bench
    assert row["crossover_hz"] == pytest.approx(loop_model()["crossover_hz"], rel=0.15)
