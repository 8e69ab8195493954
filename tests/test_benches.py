import math

import pytest

from bayline import spice
from blocks.vi_converter import build, design

# deliberate stand-ins for the output mirror with known currents and a known pole
CURRENT_STANDIN = """.subckt output_mirror VDD G1 D1 G2 IOUT
rg1 VDD G1 10k
rg2 VDD G2 10k
i4 VDD D1 {i4}
i57 VDD IOUT {i57}
.ends output_mirror
"""

POLE_STANDIN = """.subckt output_mirror VDD G1 D1 G2 IOUT
rg1 VDD G1 {r}
cg1 G1 0 {c}
rg2 VDD G2 10k
rd1 VDD D1 10k
rout VDD IOUT 10k
.ends output_mirror
"""


def deck(name, standin, vdd=3.3):
    currents, drains = design.mirror_bias()
    text = build.bench_environment().get_template(f"{name}.sp").render(currents=currents,
                                                                       drains=drains)
    title, _, rest = text.partition("\n")
    return f"{title}\n{standin}\n{rest.replace('{vdd}', str(vdd))}"


@pytest.mark.parametrize("i4, i57", [(85e-6, 95.95e-6), (85e-6, 94.05e-6)])
def test_mirror_ratio_error_sense(tmp_path, i4, i57):
    figures = spice.run(deck("mirror", CURRENT_STANDIN.format(i4=i4, i57=i57)), tmp_path,
                        ["ratio_err_pct"])
    i6 = design.mirror_bias()[0]["P6"]
    assert figures["ratio_err_pct"] == pytest.approx(100 * (i57 / (i4 + i6) - 1), rel=1e-4)


@pytest.mark.parametrize("r, c", [(10e3, 1e-12), (4.7e3, 3.3e-12)])
def test_gate_pole_of_a_known_rc(tmp_path, r, c):
    figures = spice.run(deck("mirror_pole", POLE_STANDIN.format(r=r, c=c)), tmp_path,
                        ["g1_pole_mhz"])
    assert figures["g1_pole_mhz"] == pytest.approx(1 / (2 * math.pi * r * c) / 1e6, rel=0.01)


def test_gate_pole_without_a_corner_fails(tmp_path):
    # a pure resistor never falls by 3 dB, so the measure must fail, not report
    with pytest.raises(spice.SpiceError):
        spice.run(deck("mirror_pole", POLE_STANDIN.format(r=10e3, c=1e-21)), tmp_path,
                  ["g1_pole_mhz"])
