import math
from pathlib import Path

import numpy as np
import pytest

from bayline import measure, spice
from blocks.vi_converter import loop

CASES = Path(__file__).parent / "cases"
GOOD = ([1e3, 1e4, 1e5], [2.0, 0.5, 0.1])


def two_pole(frequency, gain, first, second):
    s = 1j * np.asarray(frequency)
    return gain / ((1 + s / first) * (1 + s / second))


def piecewise(decades, nodes):
    """Response whose level is piecewise linear in log frequency, nodes as (decade, level)."""
    frequency = np.logspace(decades[0], decades[1], 10 * (decades[1] - decades[0]) + 1)
    at, level = zip(*nodes)
    return frequency, np.interp(np.log10(frequency), at, level)


# loop gain

def test_crossover_of_a_two_pole_loop():
    gain, first, second = 1000.0, 1e3, 2e6
    frequency = np.logspace(1, 10, 451)
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2
    exact = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(exact / first) + math.atan(exact / second))

    found, found_margin = measure.crossover(frequency, two_pole(frequency, gain, first, second))
    assert found == pytest.approx(exact, rel=1e-3)
    assert found_margin == pytest.approx(margin, abs=0.1)


def test_gain_that_just_fails_to_reach_one():
    frequency = np.logspace(1, 6, 251)
    with pytest.raises(measure.MeasureError, match="never falls"):
        measure.crossover(frequency, two_pole(frequency, 0.999, 1e3, 1e9))
    found, _ = measure.crossover(frequency, two_pole(frequency, 1.001, 1e3, 1e9))
    assert found == pytest.approx(1e3 * math.sqrt(1.001 ** 2 - 1), rel=0.01)


def test_gain_still_above_one_at_the_last_point():
    frequency = np.array([1e3, 1e4, 1e5, 1e6])
    with pytest.raises(measure.MeasureError, match="last point"):
        measure.crossover(frequency, [10.0, 0.5, 0.9, 1.001])
    found, _ = measure.crossover(frequency, [10.0, 0.5, 0.9, 0.999])
    assert found == pytest.approx(10 ** (3 + math.log(10) / math.log(20)), rel=1e-9)


@pytest.mark.parametrize("phases, margin", [((-30.0, -80.0), 100.0), ((-80.0, -30.0), 150.0)])
def test_last_of_several_crossings(phases, margin):
    frequency, level = piecewise((0, 6), [(0, math.log(10)), (2, math.log(0.5)), (4, math.log(2)),
                                          (6, math.log(0.1))])
    phase = np.where(frequency < 1e3, phases[0], phases[1])
    gain = np.exp(level) * np.exp(1j * np.radians(phase))
    found, found_margin = measure.crossover(frequency, gain)
    assert found == pytest.approx(10 ** (4 + 2 * math.log(2) / math.log(20)), rel=1e-9)
    assert found_margin == pytest.approx(margin)


def test_positive_feedback_fails():
    frequency = np.logspace(1, 8, 351)
    with pytest.raises(measure.MeasureError, match="not negative"):
        measure.crossover(frequency, -two_pole(frequency, 1000.0, 1e3, 1e7))


# transfer

def test_f3db_just_past_the_limit():
    corner = 1e6
    for reach_db, falls in ((2.9, False), (3.1, True)):
        top = corner * math.sqrt(10 ** (reach_db / 10) - 1)
        frequency = np.logspace(2, math.log10(top), 300)
        transfer = 1 / (1 + 1j * frequency / corner)
        if falls:
            assert measure.f3db(frequency, transfer) == pytest.approx(corner, rel=1e-3)
        else:
            with pytest.raises(measure.MeasureError, match="only 2.90 dB"):
                measure.f3db(frequency, transfer)


@pytest.mark.parametrize("dips, expected", [((-4.0, -10.0), 2 * 3.0103 / 4), ((-10.0, -4.0), 2 * 3.0103 / 10)])
def test_f3db_takes_the_first_fall(dips, expected):
    frequency, level = piecewise((0, 6), [(0, 0.0), (2, dips[0]), (3, 0.0), (5, dips[1]), (6, -20.0)])
    assert math.log10(measure.f3db(frequency, 10 ** (level / 20))) == pytest.approx(expected, abs=1e-4)


def test_f3db_of_a_simulated_rc(tmp_path):
    spice.run((CASES / "rc_transfer.sp").read_text(), tmp_path, [])
    frequency, transfer = loop.read_data(tmp_path / "transfer.data", ["h_real", "h_imag"])
    corner = 1 / (2 * math.pi * 10e3 * 1.5e-12)
    assert measure.f3db(frequency, transfer) == pytest.approx(corner, rel=2e-3)
    assert measure.peaking_db(frequency, transfer) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("peaks", [(3.0, 6.0), (6.0, 3.0)])
def test_largest_peaking_in_both_orders(peaks):
    frequency, level = piecewise((0, 6), [(0, 0.0), (2, peaks[0]), (3, 0.0), (4, peaks[1]), (6, -20.0)])
    assert measure.peaking_db(frequency, 10 ** (level / 20)) == pytest.approx(6.0)


def test_peaking_of_a_second_order_transfer():
    quality, corner = 2.0, 1e6
    frequency = np.logspace(4, 8, 8001)
    s = 1j * frequency / corner
    transfer = 1 / (1 + s / quality + s * s)
    expected = 20 * math.log10(quality / math.sqrt(1 - 1 / (4 * quality ** 2)))
    assert measure.peaking_db(frequency, transfer) == pytest.approx(expected, abs=1e-3)


# garbled input

@pytest.mark.parametrize("frequency, values", [
    ([], []),
    ([1e3], [2.0]),
    (None, None),
    ([1e3, 1e4, 1e5], [2.0, 0.5]),
    ([1e3, 1e4, 1e4], [2.0, 0.5, 0.1]),
    ([1e4, 1e3, 1e5], [2.0, 0.5, 0.1]),
    ([0.0, 1e4, 1e5], [2.0, 0.5, 0.1]),
    ([1e3, math.nan, 1e5], [2.0, 0.5, 0.1]),
    ([1e3, 1e4, 1e5], [2.0, math.nan, 0.1]),
    ([1e3, 1e4, 1e5], [2.0, math.inf, 0.1]),
    ([1e3, 1e4, 1e5], ["2", "x", "0.1"]),
    ([1e3, 1e4, 1e5], [2.0, 0.0, 0.1]),
    ([[1e3, 1e4, 1e5]], [[2.0, 0.5, 0.1]]),
])
@pytest.mark.parametrize("figure", [measure.crossover, measure.f3db, measure.peaking_db])
def test_garbled_response_fails(figure, frequency, values):
    with pytest.raises(measure.MeasureError):
        figure(frequency, values)


@pytest.mark.parametrize("figure", [measure.crossover, measure.f3db, measure.peaking_db])
def test_least_points_pass(figure):
    figure(GOOD[0][:2], GOOD[1][:2])
    figure(*GOOD)


# double injection

def injection_case(tmp_path, gain):
    text = spice.environment(CASES, loop.STUDY).get_template("double_injection.sp").render(
        load_ohm=10e3, load_farad=1e-12, gain=gain, drive_ohm=10e3)
    spice.run(text, tmp_path, [])
    return loop.read_data(tmp_path / "loop_gain.data", ["t_real", "t_imag"])


def test_double_injection_with_loading_on_both_sides(tmp_path):
    # the drive and load resistances are equal, so the voltage ratio alone
    # would read about 101 where the loop gain is 50
    frequency, gain = injection_case(tmp_path, 100.0)
    load = 10e3 / (1 + 2j * math.pi * frequency * 10e3 * 1e-12)
    assert np.allclose(gain, 100 * load / (load + 10e3), rtol=1e-6, atol=0)
    pole = 1 / (2 * math.pi * 5e3 * 1e-12)
    found, margin = measure.crossover(frequency, gain)
    assert found == pytest.approx(pole * math.sqrt(50 ** 2 - 1), rel=1e-3)
    assert margin == pytest.approx(180 - math.degrees(math.atan(found / pole)), abs=0.05)


def test_double_injection_of_a_positive_loop_fails(tmp_path):
    frequency, gain = injection_case(tmp_path, -100.0)
    with pytest.raises(measure.MeasureError, match="not negative"):
        measure.crossover(frequency, gain)


# data files

def test_read_data(tmp_path):
    path = tmp_path / "gain.data"
    path.write_text(" frequency t_real t_imag\n 1e3 2.0 -0.5\n 1e4 0.5 -1.0\n")
    frequency, gain = loop.read_data(path, ["t_real", "t_imag"])
    assert list(frequency) == [1e3, 1e4]
    assert list(gain) == [2.0 - 0.5j, 0.5 - 1.0j]


@pytest.mark.parametrize("text", [
    "",
    " frequency t_real t_imag\n",
    " frequency h_real h_imag\n 1e3 2.0 -0.5\n",
    " frequency t_real t_imag\n 1e3 2.0 -0.5\n 1e4 0.5\n",
    " frequency t_real t_imag\n 1e3 2.0 -0.5\n 1e4 0.5 nonsense\n",
])
def test_garbled_data_fails(tmp_path, text):
    path = tmp_path / "gain.data"
    path.write_text(text)
    with pytest.raises(spice.SpiceError):
        loop.read_data(path, ["t_real", "t_imag"])


def test_missing_data_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="cannot read"):
        loop.read_data(tmp_path / "absent.data", ["t_real", "t_imag"])


# crossover formula

def test_formula_by_hand():
    figures = {"gm1": 6e-6, "gm3": 40e-6, "gm4": 80e-6, "gm5": 200e-6, "gn1": 20e-6, "miller": 0.64e-12}
    # 6 uS / (2 pi 0.64 pF) = 1.49208 MHz, x 200 / 240 x 80 / 20
    assert loop.formula_crossover(figures) == pytest.approx(4.97359e6, rel=1e-5)


@pytest.mark.parametrize("change", [{"gn1": None}, {"gm5": 0.0}, {"miller": -1e-12}, {"gm1": math.nan},
                                    {"gm3": "40e-6"}])
def test_formula_rejects_bad_figures(change):
    figures = {"gm1": 6e-6, "gm3": 40e-6, "gm4": 80e-6, "gm5": 200e-6, "gn1": 20e-6, "miller": 0.64e-12}
    for name, value in change.items():
        if value is None:
            del figures[name]
        else:
            figures[name] = value
    with pytest.raises((loop.LoopError, measure.MeasureError)):
        loop.formula_crossover(figures)


# worst case

ROWS = [
    {"corner": "ss_cold", "point": "top", "margin_deg": 61.0, "f3db_hz": 22e6},
    {"corner": "ss_hot", "point": "bottom", "margin_deg": 90.0, "f3db_hz": 5.6e6},
]


@pytest.mark.parametrize("rows", [ROWS, ROWS[::-1]])
def test_least_in_both_orders(rows):
    assert loop.least(rows, "margin_deg")["corner"] == "ss_cold"
    assert loop.least(rows, "f3db_hz")["corner"] == "ss_hot"


@pytest.mark.parametrize("rows", [[], [{"corner": "tt", "point": "top"}],
                                  [{"corner": "tt", "point": "top", "margin_deg": math.nan}]])
def test_least_rejects_bad_rows(rows):
    with pytest.raises((loop.LoopError, measure.MeasureError)):
        loop.least(rows, "margin_deg")


# runner

def test_rendered_bench_holds_kit_devices_only():
    corner = {"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27}
    for form in loop.FORMS:
        text = loop.deck(form, corner, 1.05, (1.05, 1.25))
        netlist = text.partition(".control")[0]
        block = netlist.partition(".subckt vi_converter")[2].partition(".ends vi_converter")[0]
        assert block.splitlines()[1:] and all(line.startswith("x") for line in block.splitlines()[1:])
        bench = [line for line in netlist.splitlines() if line[:1].lower() in ("m", "r", "c", "e", "g", "f", "h", "l")]
        # the one bench element beside the sources grounds G1 for the last ac run alone
        assert bench == (["chold xdut.g1 0 1e-30"] if form == "open" else [])
        assert netlist.count(" sky130_fd_pr__cap_mim_m3_1 ") == 1
        assert ("vinject sense v1" in netlist) == (form == "open")


def test_unknown_form_fails():
    with pytest.raises(loop.LoopError):
        loop.deck("half", {"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27}, 1.05, (1.05, 1.25))


def test_unknown_span_point_fails():
    with pytest.raises(loop.LoopError):
        loop.cases((1.05, 1.25), labels=["edge"])


def test_wrong_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/nokit")
    with pytest.raises(spice.SpiceError, match="kit file"):
        loop.deck("open", {"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27}, 1.05, (1.05, 1.25))
    assert loop.main(["--span", "1.05", "1.25", "--out", str(tmp_path)]) == 2


@pytest.mark.parametrize("workers", [0, loop.MOST_WORKERS + 1])
def test_workers_outside_the_limit_fail(tmp_path, workers):
    assert loop.main(["--span", "1.05", "1.25", "--out", str(tmp_path), "--workers", str(workers)]) == 2


# the loop's limits

def case(corner, crossover, margin=70.0, g1_pole=200e6, v1_pole=200e6, point="top"):
    return {"corner": corner, "point": point, "crossover_hz": crossover, "margin_deg": margin,
            "g1_pole": g1_pole, "v1_pole": v1_pole}


def test_margin_just_past_its_limit():
    assert loop.misses([case("tt", 10e6, margin=55.0)]) == []
    found = loop.misses([case("tt", 10e6, margin=54.99)])
    assert found == ["tt top: phase margin 55.0 deg under 55 deg"]


@pytest.mark.parametrize("key, name", [("g1_pole", "split G1 pole"), ("v1_pole", "N1 drain pole")])
def test_pole_share_just_past_its_limit(key, name):
    assert loop.misses([case("tt", 50e6, **{key: 100e6})]) == []
    found = loop.misses([case("tt", 50e6, **{key: 99.8e6})])
    assert len(found) == 1 and f"0.501 of the {name}" in found[0]


@pytest.mark.parametrize("order", [1, -1])
def test_pole_share_is_judged_at_the_fastest_case_in_either_order(order):
    slow_bad = case("tt_hot", 5e6, g1_pole=8e6, point="bottom")
    fast_bad = case("ff_cold", 60e6, v1_pole=100e6)
    fast_good = case("ff_cold", 60e6)
    assert loop.misses([slow_bad, fast_good][::order]) == []
    found = loop.misses([slow_bad, fast_bad][::order])
    assert len(found) == 1 and found[0].startswith("ff_cold top: crossover at 0.600 of the N1 drain pole")


@pytest.mark.parametrize("order", [1, -1])
def test_least_and_greatest_in_both_orders(order):
    rows = [case("tt", 10e6), case("ff_cold", 40e6)][::order]
    assert loop.greatest(rows, "crossover_hz")["corner"] == "ff_cold"
    assert loop.least(rows, "crossover_hz")["corner"] == "tt"


def test_drain_without_lag_is_no_miss():
    assert loop.misses([case("ff_cold", 60e6, v1_pole=math.inf)]) == []


def test_garbled_cases_cannot_be_judged():
    with pytest.raises(loop.LoopError):
        loop.misses([])
    row = case("tt", 10e6)
    del row["v1_pole"]
    with pytest.raises(loop.LoopError, match="lacks v1_pole"):
        loop.misses([row])
    with pytest.raises(measure.MeasureError):
        loop.misses([case("tt", 10e6, g1_pole=math.nan)])
    with pytest.raises(loop.LoopError, match="g1_pole = -1"):
        loop.misses([case("tt", 10e6, g1_pole=-1e6)])
    with pytest.raises(measure.MeasureError):
        loop.misses([case("tt", 10e6, margin="high")])


# N1's drain

@pytest.mark.parametrize("ratio", [0.2, 0.5, 2.0])
def test_phase_of_a_single_pole(ratio):
    pole = 1e6
    frequency = np.logspace(3, 9, 301)
    response = 1 / (1 + 1j * frequency / pole)
    assert measure.phase_at(frequency, response, ratio * pole) == pytest.approx(-math.degrees(math.atan(ratio)),
                                                                                abs=0.05)
    assert loop.drain_pole(ratio * pole, math.degrees(math.atan(ratio))) == pytest.approx(pole)


def test_phase_is_unwrapped_past_minus_180():
    frequency = np.logspace(3, 9, 601)
    response = 1 / (1 + 1j * frequency / 1e5) ** 3
    assert measure.phase_at(frequency, response, 1e9) == pytest.approx(-270, abs=0.1)


def test_phase_outside_the_sweep_fails():
    frequency = np.logspace(3, 6, 31)
    response = 1 / (1 + 1j * frequency / 1e5)
    with pytest.raises(measure.MeasureError, match="outside the sweep"):
        measure.phase_at(frequency, response, 1.001e6)
    with pytest.raises(measure.MeasureError, match="outside the sweep"):
        measure.phase_at(frequency, response, 999.0)
    with pytest.raises(measure.MeasureError):
        measure.phase_at(frequency, response, math.nan)
    with pytest.raises(measure.MeasureError):
        measure.phase_at(frequency[:-1], response, 1e4)


def test_drain_pole_without_lag_and_past_one_pole():
    assert loop.drain_pole(40e6, 0.0) == math.inf
    assert loop.drain_pole(40e6, -3.0) == math.inf
    assert loop.drain_pole(40e6, 26.565) == pytest.approx(80e6, rel=1e-4)
    with pytest.raises(loop.LoopError, match="more than one pole"):
        loop.drain_pole(40e6, 90.0)


# gain margin

@pytest.mark.parametrize("gain, margin", [(4.0, 20 * math.log10(2.0)), (8.2, 20 * math.log10(8 / 8.2))])
def test_gain_margin_of_three_equal_poles(gain, margin):
    # the phase of three equal poles reaches -180 deg at sqrt(3) times the pole, where
    # the gain has fallen by 8
    pole = 1e6
    frequency = np.logspace(2, 9, 701)
    loop_gain = gain / (1 + 1j * frequency / pole) ** 3
    at, found = measure.gain_margin(frequency, loop_gain)
    assert at == pytest.approx(math.sqrt(3) * pole, rel=1e-3)
    assert found == pytest.approx(margin, abs=0.01)


def test_gain_margin_of_a_loop_that_never_reaches_minus_180():
    frequency = np.logspace(1, 10, 451)
    assert measure.gain_margin(frequency, two_pole(frequency, 1000.0, 1e3, 1e7)) == (math.inf, math.inf)


def test_gain_margin_of_garbled_or_positive_feedback_fails():
    frequency = np.logspace(1, 8, 351)
    with pytest.raises(measure.MeasureError, match="not negative"):
        measure.gain_margin(frequency, -two_pole(frequency, 1000.0, 1e3, 1e7))
    with pytest.raises(measure.MeasureError):
        measure.gain_margin(frequency[:-1], two_pole(frequency, 1000.0, 1e3, 1e7))
    with pytest.raises(measure.MeasureError):
        measure.gain_margin([1e3, math.nan, 1e5], [2.0, 0.5, 0.1])


def test_table_without_a_finite_gain_margin():
    row = dict(case("tt", 10e6), gain_margin_db=math.inf, f3db_hz=12e6, peaking_db=0.0, iout=1e-4,
               gm1=1e-5, gn1=2e-5, mirror_pole=5e8)
    text = loop.table([row])
    assert "the loop phase reaches -180 deg in no case" in text
    assert "least gain margin" not in loop.table([dict(row, gain_margin_db=math.inf)])
    assert "least gain margin 12.0 dB at tt top" in loop.table([dict(row, gain_margin_db=12.0)])
