import pytest

from blocks.vi_converter import build, design, wire_rc

LIMITS = {
    "corner": [{"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27},
               {"name": "ss_hot", "process": "ss", "vdd": 3.0, "temp": 130, "res": "high"},
               {"name": "ff_cold", "process": "ff", "vdd": 3.6, "temp": -30, "res": "low"}],
    "spec": [{"name": "mirror_ratio", "min": -1.5, "max": 1.5}],
}

VALUES = """row,where,value,unit,netlist
mirror_ratio,"ss_hot, 3sigma of 30 samples",0.84,%,layout
mirror_ratio,"ss_hot, 3sigma of 30 samples",-0.54,%,layout
mirror_ratio,"ff_cold, 3sigma of 30 samples",-0.84,%,layout
mirror_ratio,"ff_cold, 3sigma of 30 samples",1.12,%,layout
"""

# deliberate stand-in for the extracted mirror: each port current is set by one wire resistor
STANDIN = """.subckt output_mirror VDD G1 D1 G2 IOUT
Rw0 VDD G1 {rg}
Rw1 VDD G2 {rg}
Rw2 VDD D1 {r4}
Rw3 VDD IOUT {r57}
Rother VDD 0 1e9
.ends output_mirror
"""


def test_only_wire_resistors_are_scaled():
    text = wire_rc.scale_wires("Rw0 a b 10\nRother a b 10\nCw0 a b 1e-15\n", 1.5)
    assert text.splitlines() == ["Rw0 a b 15", "Rother a b 10", "Cw0 a b 1e-15"]


@pytest.mark.parametrize("netlist", ["Rw0 a b ten\n", "Rother a b 10\n", ""])
def test_bad_netlist_fails(netlist):
    with pytest.raises(wire_rc.WireError):
        wire_rc.scale_wires(netlist, 1.5)


def test_row_bounds_in_both_orders():
    assert wire_rc.row_bounds(VALUES, "ss_hot") == (-0.54, 0.84)
    assert wire_rc.row_bounds(VALUES, "ff_cold") == (-0.84, 1.12)


@pytest.mark.parametrize("values", [
    VALUES.replace("0.84,%", "x,%", 1),
    "row,where,value,unit,netlist\n",
    VALUES + 'mirror_ratio,"ss_hot, 3sigma of 30 samples",0.9,%,layout\n',
])
def test_bad_values_fail(values):
    with pytest.raises(wire_rc.WireError):
        wire_rc.row_bounds(values, "ss_hot")


def test_limits_just_past_each_side():
    assert wire_rc.holds(-0.5, 1.45, 0.05, -1.5, 1.5)
    assert not wire_rc.holds(-0.5, 1.45, 0.051, -1.5, 1.5)
    assert wire_rc.holds(-1.45, 0.5, -0.05, -1.5, 1.5)
    assert not wire_rc.holds(-1.45, 0.5, -0.051, -1.5, 1.5)


def test_corner_choice():
    chosen = wire_rc.corners_with_rc(LIMITS)
    assert [(corner["name"], factor > 1) for corner, factor in chosen] == [("ss_hot", True),
                                                                           ("ff_cold", False)]
    with pytest.raises(wire_rc.WireError, match="unknown res"):
        wire_rc.corners_with_rc({"corner": [{"name": "x", "res": "typical"}]})
    with pytest.raises(wire_rc.WireError, match="no corner"):
        wire_rc.corners_with_rc({"corner": LIMITS["corner"][:1]})


def test_shift_against_hand_calculation(tmp_path):
    corner = LIMITS["corner"][1]
    r4, r57 = 20e3, 18e3
    netlist = STANDIN.format(rg=10e3, r4=r4, r57=r57)
    currents, drains = design.mirror_bias()
    template = build.bench_environment().get_template("mirror.sp").render(currents=currents,
                                                                          drains=drains)
    factor = 1.328
    shift = wire_rc.shift_at(corner, factor, netlist, template, tmp_path)

    i6 = currents["P6"]

    def error(scale):
        i4 = (corner["vdd"] - drains["P4"]) / (r4 * scale)
        i57 = (corner["vdd"] - drains["P5"]) / (r57 * scale)
        return 100 * (i57 / (i4 + i6) - 1)

    assert shift == pytest.approx(error(factor) - error(1.0), rel=1e-3)


def test_missing_input_fails(tmp_path, capsys):
    code = wire_rc.main(["--netlist", str(tmp_path / "none.spice"), "--work", str(tmp_path)])
    assert code == 2
    assert "could not run" in capsys.readouterr().err
