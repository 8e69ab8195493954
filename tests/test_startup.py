import numpy as np
import pytest

from bayline import measure
from blocks.vi_converter import design, startup

TIME = np.linspace(0, 30e-6, 301)
POINT = {"iout_op": 100e-6, "vbias_op": 2.5, "d1_op": 1.25, "g1_op": 1.9}


def ramped(final=100e-6, settle=12e-6):
    return np.where(TIME < settle, final * TIME / settle * 0.9, final)


def columns(iout=None, vbias=2.5, d1=1.25, g1=1.9):
    iout = ramped() if iout is None else iout
    return {"iout": iout, "vbias_v": np.full_like(TIME, vbias), "d1_v": np.full_like(TIME, d1),
            "g1_v": np.full_like(TIME, g1)}


def test_settling_time_of_a_known_ramp():
    assert startup.settling(TIME, ramped(), 100e-6) == pytest.approx(12e-6)
    assert startup.settling(TIME, np.full_like(TIME, 100e-6), 100e-6) == 0.0


def test_settling_fails_when_the_end_lies_outside_the_band():
    iout = ramped()
    iout[-1] = 98.9e-6
    with pytest.raises(startup.StartupError, match="ends"):
        startup.settling(TIME, iout, 100e-6)
    iout[-1] = 99.1e-6
    assert startup.settling(TIME, iout, 100e-6) == pytest.approx(12e-6)


@pytest.mark.parametrize("name, value, holds", [
    ("iout", 100.1e-6, True), ("iout", 100.11e-6, False), ("iout", 99.89e-6, False),
    ("vbias_v", 2.501, True), ("vbias_v", 2.5011, False), ("vbias_v", 2.4989, False),
    ("d1_v", 1.2511, False), ("g1_v", 1.8989, False),
])
def test_end_of_the_ramp_just_inside_and_past_each_tolerance(name, value, holds):
    found = columns()
    found[name] = found[name].copy()
    found[name][-1] = value
    assert startup.judge(POINT, found, TIME)["holds"] is holds


def test_garbled_operating_point_fails():
    with pytest.raises(startup.StartupError, match="not positive"):
        startup.settling(TIME, ramped(), 0.0)
    with pytest.raises(measure.MeasureError):
        startup.settling(TIME, ramped(), float("nan"))
    with pytest.raises(KeyError):
        startup.judge({"iout_op": 100e-6}, columns(), TIME)


def test_deck_ramps_the_supply_of_the_converter():
    corner = design.corner_named("ss_cold")
    text = startup.deck(corner, 1.15)
    assert f"vdd vdd 0 dc {corner['vdd']:g} pwl 0 0 1e-05 {corner['vdd']:g}" in text
    assert "xdut vdd 0 vin ibias iout vi_converter" in text
    assert ".subckt vi_converter VDD VSS VIN IBIAS IOUT" in text
    assert "tran 1e-08 3e-05" in text
    with pytest.raises(startup.StartupError):
        startup.deck(corner, 1.15, ramp=0)
