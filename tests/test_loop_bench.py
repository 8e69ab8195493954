import math
import re
from pathlib import Path

import numpy as np
import pytest

from bayline import measure, spice
from blocks.vi_converter import converter, design, loop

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
    # lie well above the crossover at this point; the two were 6 % apart
    row, _, _ = bench
    assert row["crossover_hz"] == pytest.approx(loop.formula_crossover(row), rel=0.15)


def test_split_g1_pole_against_a_hand_calculation(bench):
    # the two-pole split of a Miller stage, with P3's diode beside N5 on G1
    row, _, _ = bench
    cc, cg1, cx = row["miller"], row["cg1"], row["cx"]
    hand = (row["gm3"] + row["gm5"]) * cc / (2 * math.pi * (cx * cg1 + cc * (cx + cg1)))
    assert row["g1_pole"] == pytest.approx(hand, rel=1e-4)
    assert cg1 > 10 * cx > 0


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
    # (4.64 MHz here against 4.58 MHz in the model)
    row, _, _ = bench
    assert row["crossover_hz"] == pytest.approx(loop_model()["crossover_hz"], rel=0.15)


def test_supply_current_against_the_branches(bench):
    # P4 and P5 carry I1, P6 and P7 carry I2 = Iout - I1, P3 carries I1/4, the IBIAS
    # mirror draws IBIAS with the generator's feed on top, and the tail mirror draws the
    # tail with P11's share on top
    row, _, _ = bench
    bias = design.IBIAS * (1 + design.bias_mirror().ratio("P10"))
    tail = row["itail"] * (1 + 1 / design.tail_mirror().ratio("P9"))
    branches = 2 * row["iout"] + row["i1"] / design.output_mirror().ratio("P4") + bias + tail
    assert row["idd"] == pytest.approx(branches, rel=0.03)


def finger_probes(array, names):
    """Operating-point paths of each named device's fingers, placed as xdut."""
    return {name: [f"@m.xdut.x{finger.name}.m{array.device.subcircuit}" for finger in array.fingers()
                   if finger.letter != "D" and array.terminals[finger.letter].name == name]
            for name in names}


def pole_two_ways(run_dir, title, corner, circuit, node, gm, capacitance, start):
    """The estimate gm / (2 pi C) from the operating point against the 3 dB fall of the
    node's impedance, with an ac current of 1 A driven into the node by the circuit."""
    deck = f"""* {title}, two ways
.lib {spice.model_library()} {corner['process']}
.temp {corner['temp']}
{circuit}
.control
op
let estimate = ({gm}) / (2 * pi * ({capacitance}))
print estimate
ac dec 100 {start:g} {start * 1e5:g}
let impedance = abs(v({node}))
let corner_impedance = impedance[0] / sqrt(2)
meas ac pole when impedance=$&corner_impedance
.endc
.end
"""
    return spice.run(deck, run_dir, ["estimate", "pole"])


def test_g1_pole_estimate_against_an_ac_run(tmp_path):
    # P3 alone on G1 at the least I1: the loop bench's capacitance sum with gm5 = 0
    # against the pole of G1's impedance in an ac sweep
    mirror = design.output_mirror()
    fingers = finger_probes(mirror, ("P3", "P4", "P5"))
    currents, drains = design.mirror_bias(design.LEAST_POINT)
    corner = design.corner_named("ss_hot")
    circuit = f"""{mirror.spice()}
vdd vdd 0 {corner['vdd']}
xdut vdd g1 d1 g2 iout output_mirror
ip3 g1 0 dc {currents['P3']:.6g} ac 1
ip6 g2 0 {currents['P6']:.6g}
vd1 d1 0 {drains['P4']}
viout iout 0 {drains['P5']}"""
    capacitance = " + ".join([f"{finger}[cgg]" for name in ("P3", "P4", "P5") for finger in fingers[name]]
                             + [f"{finger}[cdd]" for finger in fingers["P3"]])
    gm = " + ".join(f"{finger}[gm]" for finger in fingers["P3"])
    figures = pole_two_ways(tmp_path, "G1 pole of the output mirror", corner, circuit, "g1", gm, capacitance, 1e4)
    assert figures["estimate"] == pytest.approx(figures["pole"], rel=0.15)


@pytest.fixture(scope="module")
def cold_top(tmp_path_factory):
    out = tmp_path_factory.mktemp("cold_top")
    corners = [design.corner_named("ss_cold")]
    return loop.simulate(design.SPAN, out, workers=2, corners=corners, labels=["top"])[0], corners[0]


def test_n1_drain_lag_against_a_bench_of_its_own(cold_top, tmp_path):
    # the loop bench grounds G1 for ac alone inside its own deck; here the operating point
    # of the closed loop is taken first and G1 is held by a source at that voltage, so that
    # the two agree only if the bench's ac ground and injection are what they claim
    row, corner = cold_top
    vin = design.span_points(design.SPAN)["top"]
    head = f"""* N1's drain impedance with G1 held
.lib {spice.model_library()} {corner['process']}
.temp {corner['temp']}
{converter.netlist(corner=corner)}
vdd vdd 0 {corner['vdd']}
vin vin 0 {vin}
ibias ibias 0 {design.IBIAS}
viout iout 0 {design.span_points(design.SPAN)['middle']}
xdut vdd 0 vin ibias iout vi_converter
"""
    held = spice.run(head + ".control\nop\nlet g1_v = v(xdut.g1)\nprint g1_v\n.endc\n.end\n",
                     tmp_path / "op", ["g1_v"])["g1_v"]
    deck = head + f"""vhold xdut.g1 0 {held:.9g}
iprobe 0 xdut.d1 dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
ac dec 50 10 1e10
let z_real = real(v(xdut.d1))
let z_imag = imag(v(xdut.d1))
wrdata impedance.data z_real z_imag
.endc
.end
"""
    spice.run(deck, tmp_path / "ac", [])
    frequency, impedance = loop.read_data(tmp_path / "ac" / "impedance.data", ["z_real", "z_imag"])
    lag = -measure.phase_at(frequency, impedance, row["crossover_hz"])
    assert row["v1_lag_deg"] == pytest.approx(lag, abs=0.05)
    assert row["v1_pole"] == pytest.approx(loop.drain_pole(row["crossover_hz"], lag), rel=0.02)


def test_mirror_pole_estimate_against_an_ac_run(tmp_path):
    # N3/N4 alone at a 1 uA diode current, N4's drain held: the loop bench's estimate with
    # P1's drain left out against the pole of the diode node's impedance
    mirror = design.load_mirror()
    fingers = finger_probes(mirror, ("N3", "N4"))
    corner = design.corner_named("ff_cold")
    circuit = f"""{mirror.spice()}
xdut 0 m x load_mirror
idiode 0 m dc 1u ac 1
vx x 0 1.0"""
    capacitance = " + ".join([f"{finger}[cgg]" for name in ("N3", "N4") for finger in fingers[name]]
                             + [f"{finger}[cdd]" for finger in fingers["N3"]])
    gm = " + ".join(f"{finger}[gm]" for finger in fingers["N3"])
    figures = pole_two_ways(tmp_path, "N3/N4 mirror pole", corner, circuit, "m", gm, capacitance, 1e5)
    assert figures["estimate"] == pytest.approx(figures["pole"], rel=0.15)
