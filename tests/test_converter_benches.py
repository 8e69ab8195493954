import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from bayline import measure, spice
from blocks.vi_converter import build, converter, design, figures

SPAN = design.SPAN

# deliberate stand-ins for the converter with known figures, built from ideal elements
LINE_STANDIN = """.subckt vi_converter VDD VSS VIN IBIAS IOUT
gout VDD IOUT VIN VSS {slope}
iout VDD IOUT dc {offset}
rbias VDD IBIAS 10k
vhold vbias VSS 2.7
rhold VDD vbias 1k
.ends vi_converter
"""

PARABOLA_STANDIN = """.subckt vi_converter VDD VSS VIN IBIAS IOUT
bout VDD IOUT i = {offset} + {slope} * v(VIN) + {curve} * (v(VIN) - {middle}) * (v(VIN) - {middle})
rbias VDD IBIAS 10k
.ends vi_converter
"""

SUPPLY_STANDIN = """.subckt vi_converter VDD VSS VIN IBIAS IOUT
bout VDD IOUT i = {per_volt} * v(VDD) * v(VIN)
rbias VDD IBIAS 10k
.ends vi_converter
"""

POLE_STANDIN = """.subckt vi_converter VDD VSS VIN IBIAS IOUT
efollow in VSS VIN VSS 1
rpole in pole {r}
cpole pole VSS {c}
gout VDD IOUT pole VSS 50u
rbias VDD IBIAS 10k
.ends vi_converter
"""

RESONANT_STANDIN = """.subckt vi_converter VDD VSS VIN IBIAS IOUT
efollow in VSS VIN VSS 1
lpole in pole {l}
cpole pole VSS {c}
rpole pole VSS {r}
gout VDD IOUT pole VSS 50u
rbias VDD IBIAS 10k
.ends vi_converter
"""


def standin_deck(name, standin, vdd=3.3, triangle=None):
    title, _, rest = build.converter_bench(name, triangle=triangle).partition("\n")
    return f"{title}\n{standin}\n{rest.replace('{vdd}', str(vdd))}"


def run(name, standin, folder, **values):
    spice.run(standin_deck(name, standin, **values), folder, [])
    return figures.figures(name, folder, 1 / design.TRIANGLE["frequency"])


def test_transfer_of_a_known_line(tmp_path):
    found = run("transfer", LINE_STANDIN.format(slope="60u", offset="20u"), tmp_path)
    assert found["g_us"] == pytest.approx(60, rel=1e-6)
    assert found["ires_ua"] == pytest.approx(20, rel=1e-6)
    assert found["iout_top_ua"] == pytest.approx(20 + 60 * SPAN[1], rel=1e-6)
    assert found["iout_bottom_ua"] == pytest.approx(20 + 60 * SPAN[0], rel=1e-6)
    assert found["vbias_v"] == pytest.approx(2.7, rel=1e-6)


@pytest.mark.parametrize("slope", ["60u", "-60u"])
def test_supply_takes_the_largest_current_in_either_sense(tmp_path, slope):
    found = run("supply", LINE_STANDIN.format(slope=slope, offset="200u"), tmp_path)
    # VDD feeds Iout, the 10 uA of IBIAS and 0.6 mA into the 2.7 V hold
    vin = SPAN[1] if slope == "60u" else SPAN[0]
    expected = 200 + float(slope[:-1]) * vin + 10 + 600
    assert found["idd_ua"] == pytest.approx(expected, rel=1e-5)


def test_line_sensitivity_of_a_known_supply_slope(tmp_path):
    # dIout/dVDD = 5 uA/V x VIN, largest at the span top
    found = run("line", SUPPLY_STANDIN.format(per_volt="5u"), tmp_path)
    assert found["sensitivity_na_per_v"] == pytest.approx(5e3 * SPAN[1], rel=1e-6)


def test_linearity_of_a_known_parabola(tmp_path):
    offset, slope, curve = 40e-6, 50e-6, 3e-4
    middle = sum(SPAN) / 2
    standin = PARABOLA_STANDIN.format(offset=offset, slope=slope, curve=curve, middle=middle)
    found = run("linearity", standin, tmp_path)

    # the parabola against its least-squares line over an even spread of VIN, at the inner
    # edge nearer the bottom: curve (0.81 - 1/3) h^2 over the line there
    half = (SPAN[1] - SPAN[0]) / 2
    line = offset + curve * half**2 / 3 + slope * (middle - 0.9 * half)
    assert found["lin_err_pct"] == pytest.approx(100 * curve * (0.81 - 1 / 3) * half**2 / line, rel=0.01)
    assert found["lin_delay_ns"] == pytest.approx(0, abs=0.2)


@pytest.mark.parametrize("r, c", [(10e3, 2e-12), (4.7e3, 1.5e-12)])
def test_bandwidth_of_a_single_pole(tmp_path, r, c):
    found = run("ac", POLE_STANDIN.format(r=r, c=c), tmp_path)
    assert found["f3db_mhz"] == pytest.approx(1 / (2 * math.pi * r * c) / 1e6, rel=0.005)
    assert found["peaking_db"] == pytest.approx(0, abs=1e-6)


def test_peaking_of_a_resonance(tmp_path):
    # 1 / (1 + s L/R + s^2 LC) with Q = R sqrt(C/L) = 2 peaks at Q / sqrt(1 - 1/4Q^2)
    inductance, capacitance, quality = 1e-6, 1e-12, 2.0
    resistance = quality * math.sqrt(inductance / capacitance)
    found = run("ac", RESONANT_STANDIN.format(l=inductance, c=capacitance, r=resistance), tmp_path)
    expected = 20 * math.log10(quality / math.sqrt(1 - 1 / (4 * quality**2)))
    assert found["peaking_db"] == pytest.approx(expected, abs=0.05)


# the figures script on written data

def write_ac(folder, poles):
    frequency = np.logspace(3, 9, 301)
    for point, pole in zip(figures.AC_POINTS, poles):
        response = 50e-6 / (1 + 1j * frequency / pole)
        rows = "\n".join(f"{f:.9e} {v.real:.9e} {v.imag:.9e}" for f, v in zip(frequency, response))
        (folder / f"ac_{point}.data").write_text(f" frequency h_real h_imag\n{rows}\n")


@pytest.mark.parametrize("poles", [(5e6, 7e6, 6e6), (7e6, 6e6, 5e6), (6e6, 5e6, 7e6)])
def test_least_bandwidth_of_three_points_in_any_order(tmp_path, poles):
    write_ac(tmp_path, poles)
    assert figures.ac(tmp_path)["f3db_mhz"] == pytest.approx(5.0, rel=1e-3)


def test_missing_span_point_fails(tmp_path):
    write_ac(tmp_path, (5e6, 7e6, 6e6))
    (tmp_path / "ac_top.data").unlink()
    assert figures.main(["ac", "--dir", str(tmp_path)]) == 2


def write_transfer(folder, vbias=None, garble=None):
    vin = np.linspace(SPAN[0], SPAN[1], 41)
    vbias = np.full_like(vin, 2.6) if vbias is None else vbias
    lines = [" v-sweep vin_v iout vbias"] + [f"{v:.9e} {v:.9e} {20e-6 + 60e-6 * v:.9e} {b:.9e}"
                                             for v, b in zip(vin, vbias)]
    if garble is not None:
        lines[garble] = lines[garble].replace("e", "x", 1)
    (folder / "transfer.data").write_text("\n".join(lines) + "\n")


def test_transfer_figures_printed(tmp_path, capsys):
    write_transfer(tmp_path)
    assert figures.main(["transfer", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["iout_top_ua"]) == pytest.approx(20 + 60 * SPAN[1])
    assert float(printed["vbias_v"]) == pytest.approx(2.6)


@pytest.mark.parametrize("vbias, garble", [(None, 5), (np.linspace(2.6, 2.61, 41), None)])
def test_garbled_or_moving_transfer_fails(tmp_path, vbias, garble):
    write_transfer(tmp_path, vbias, garble)
    assert figures.main(["transfer", "--dir", str(tmp_path)]) == 2


def test_no_run_folder_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert figures.main(["supply"]) == 2
    assert figures.main(["supply", "--dir", str(tmp_path / "none")]) == 2


def test_committed_benches_name_the_design_span():
    for name in build.CONVERTER_BENCHES:
        text = Path("benches", f"{name}.sp").read_text()
        assert text == build.converter_bench(name)
        assert "{vdd}" in text and "vi_converter" in text


# the converter's schematic with the kit models

def run_converter(jobs, folder):
    decks = [(deck, folder / name, [], 1) for name, deck in jobs.items()]
    spice.run_many(decks, workers=len(decks))
    return {name: folder / name for name in jobs}


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_linearity_of_a_slow_triangle_against_the_dc_sweep(tmp_path):
    # at 10 kHz the loop adds no error, so the bench must find the DC sweep's own distance
    # from its least-squares line over the inner 90 % of the span
    corner = design.corner_named("tt")
    slow = {"frequency": 1e4, "step": 1e-7}
    folders = run_converter({"linearity": build.converter_deck("linearity", corner, triangle=slow),
                             "transfer": build.converter_deck("transfer", corner)}, tmp_path)
    found = figures.linearity(folders["linearity"], 1 / slow["frequency"])
    _, columns = spice.read_data(folders["transfer"] / "transfer.data", ["vin_v", "iout", "vbias"])
    vin, iout = columns["vin_v"], columns["iout"]
    slope, intercept = np.polyfit(vin, iout, 1)
    # the inner span's edges need not fall on the sweep's 5 mV steps, and the error is
    # largest there, so the sweep is read between its steps
    margin = 0.05 * (SPAN[1] - SPAN[0])
    inner = np.linspace(SPAN[0] + margin, SPAN[1] - margin, 2001)
    dc = 100 * np.max(np.abs(np.interp(inner, vin, iout) / (intercept + slope * inner) - 1))
    assert found["lin_err_pct"] == pytest.approx(dc, rel=0.1)


def first_order_error(f3db, transfer):
    """The linearity error of the converter's DC transfer behind a first-order loop whose
    bandwidth is f3db, from the bench's own measure."""
    period, step = 1 / design.TRIANGLE["frequency"], 0.05e-9
    tau = 1 / (2 * math.pi * f3db)
    time = np.arange(0, design.TRIANGLE["periods"] * period + step / 2, step)
    phase = (time % period) / period
    vin = SPAN[0] + (SPAN[1] - SPAN[0]) * (1 - np.abs(2 * phase - 1))
    followed = np.empty_like(vin)
    followed[0] = vin[0]
    decay = math.exp(-step / tau)
    for index in range(1, len(vin)):
        followed[index] = decay * followed[index - 1] + (1 - decay) * (vin[index] + vin[index - 1]) / 2
    current = np.interp(followed, *transfer)
    return abs(measure.linearity_error_pct(time[::20], vin[::20], current[::20], period, SPAN)["error_pct"])


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_miller_capacitor_against_the_first_order_loop(tmp_path):
    # review case T4: at ss 130 C the Miller plate doubled in area must raise the error by
    # about what a first-order loop of the measured bandwidth does to the DC transfer
    corner = design.corner_named("ss_hot")
    width, length = design.miller_plate(corner)
    drawn = converter.netlist(corner=corner)
    plate = f"w={spice.number(width)} l={spice.number(length)}"
    assert plate in drawn
    doubled = drawn.replace(plate, f"w={spice.number(width * 2**0.5)} l={spice.number(length * 2**0.5)}")
    jobs = {"transfer": build.converter_deck("transfer", corner, drawn)}
    for label, netlist in (("single", drawn), ("double", doubled)):
        for name in ("linearity", "ac"):
            jobs[f"{name}_{label}"] = build.converter_deck(name, corner, netlist)
    folders = run_converter(jobs, tmp_path)

    _, columns = spice.read_data(folders["transfer"] / "transfer.data", ["vin_v", "iout", "vbias"])
    transfer = (columns["vin_v"], columns["iout"])
    measured, modelled = {}, {}
    for label in ("single", "double"):
        bandwidth = figures.ac(folders[f"ac_{label}"])["f3db_mhz"] * 1e6
        measured[label] = figures.linearity(folders[f"linearity_{label}"], 1 / design.TRIANGLE["frequency"])["lin_err_pct"]
        modelled[label] = first_order_error(bandwidth, transfer)
    change = measured["double"] - measured["single"]
    assert change > 0
    assert 0.6 < change / (modelled["double"] - modelled["single"]) < 1.6
