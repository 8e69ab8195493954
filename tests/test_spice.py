from pathlib import Path

import pytest

from bayline import spice
from bayline.primitives.device import Device

CASES = Path(__file__).parent / "cases"


def run_case(name, tmp_path, figures):
    return spice.run((CASES / name).read_text(), tmp_path / name, figures)


def test_good_deck_gives_figures(tmp_path):
    figures = run_case("good_figures.sp", tmp_path, ["current", "ratio"])
    assert figures["current"] == pytest.approx(0.25e-3, rel=1e-4)
    assert figures["ratio"] == pytest.approx(0.75, rel=1e-4)


def test_ngspice_error_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        run_case("ngspice_error.sp", tmp_path, ["current"])


def test_failed_measure_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="failed"):
        run_case("failed_measure.sp", tmp_path, ["current"])


def test_missing_figure_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="missing.*ratio"):
        run_case("missing_figure.sp", tmp_path, ["current", "ratio"])


def test_garbled_value_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="unparsed"):
        run_case("garbled_figure.sp", tmp_path, ["current"])


def test_parse_rejects_repeated_figure():
    with pytest.raises(spice.SpiceError, match="twice"):
        spice.parse_figures("x = 1\nx = 2\n", ["x"])


def test_seed_is_on_the_second_line():
    assert spice.seeded("title\nv1 a 0 1\n", 7).splitlines()[:2] == ["title", ".option seed=7"]


def test_rendered_device_template():
    text = Device("pfet_g5v0d10v5", 6, 5).spice("unit")
    assert text.splitlines() == [
        ".subckt unit d g s b",
        "x1 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=6 l=5",
        ".ends unit",
    ]


def test_missing_pdk_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/nokit")
    with pytest.raises(spice.SpiceError, match="kit file"):
        spice.model_library()
