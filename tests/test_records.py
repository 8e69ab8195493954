import pytest

from bayline.primitives.array import Array, Terminal
from bayline.primitives.device import Device, RecordError
from bayline.primitives.mirror import Branch, Mirror
from blocks.vi_converter import design

PFET = Device("pfet_g5v0d10v5", 6, 5)


def pair(rows=("DABBAD",), terminals=None):
    terminals = terminals or {"A": Terminal("M1", "X", "G", "VDD"), "B": Terminal("M2", "Y", "G", "VDD")}
    return Array("pair", PFET, list(rows), terminals)


def test_good_array():
    array = pair()
    assert array.finger_counts() == {"A": 2, "B": 2}
    assert array.rail == "VDD"


@pytest.mark.parametrize("model, w, l, message", [
    ("pfet_g5v0d10v5", 0.41, 5, "outside"),
    ("pfet_g5v0d10v5", 100.005, 5, "outside"),
    ("nfet_g5v0d10v5", 3, 0.495, "outside"),
    ("nfet_g5v0d10v5", 3, 20.205, "outside"),
    ("pfet_g5v0d10v5", 3.002, 5, "grid"),
    ("pfet_01v8", 3, 5, "unknown device model"),
])
def test_device_limits(model, w, l, message):
    with pytest.raises(RecordError, match=message):
        Device(model, w, l)


def test_device_limits_inclusive():
    Device("nfet_g5v0d10v5", 0.42, 0.5)
    Device("nfet_g5v0d10v5", 100, 20.2)


def test_wrong_kit():
    with pytest.raises(RecordError, match="nokit"):
        Device("pfet_g5v0d10v5", 6, 5, kit="nokit")


def test_pattern_names_unknown_device():
    with pytest.raises(RecordError, match="unknown device.*C"):
        pair(rows=["DACBAD"])


def test_device_with_zero_fingers():
    terminals = {"A": Terminal("M1", "X", "G", "VDD"), "B": Terminal("M2", "Y", "G", "VDD"),
                 "C": Terminal("M3", "Z", "G", "VDD")}
    with pytest.raises(RecordError, match="zero fingers"):
        pair(terminals=terminals)


def test_row_without_end_dummies():
    with pytest.raises(RecordError, match="dummy"):
        pair(rows=["ABBAD"])


def test_rows_of_unequal_length():
    with pytest.raises(RecordError, match="differ"):
        pair(rows=["DABBAD", "DBAD"])


def test_three_rows():
    with pytest.raises(RecordError, match="one or two rows"):
        pair(rows=["DABD", "DBAD", "DABD"])


def test_mirror_finger_count_must_match_pattern():
    with pytest.raises(RecordError, match="3 fingers in the record but 2"):
        Mirror("m", PFET, ["DABBAD"], [[Branch("A", "P1", 3, "G"), Branch("B", "P2", 2, "OUT")]])


def test_mirror_with_zero_fingers():
    with pytest.raises(RecordError, match="at least one finger"):
        Mirror("m", PFET, ["DABBAD"], [[Branch("A", "P1", 0, "G"), Branch("B", "P2", 2, "OUT")]])


def test_mirror_output_into_its_gate():
    with pytest.raises(RecordError, match="drains into the gate net G"):
        Mirror("m", PFET, ["DABBAD"], [[Branch("A", "P1", 2, "G"), Branch("B", "P2", 2, "G")]])


def test_output_mirror_record():
    mirror = design.output_mirror()
    assert mirror.ratio("P4") == 4 and mirror.ratio("P5") == 4 and mirror.ratio("P7") == 1
    assert mirror.ports == ["VDD", "G1", "D1", "G2", "IOUT"]
    text = mirror.spice()
    unit = f"sky130_fd_pr__pfet_g5v0d10v5 w={mirror.device.w:g} l={mirror.device.l:g}"
    assert text.count(unit) == 15
    assert "m=" not in text


def test_dummies_sit_on_the_rail():
    fingers = design.output_mirror().fingers()
    dummies = [finger for finger in fingers if finger.letter == "D"]
    assert [finger.column for finger in dummies] == [0, 14]
    assert all((finger.d, finger.g, finger.s) == ("VDD",) * 3 for finger in dummies)


def two_groups(first, second, rows=("DEFAACCAAFED",)):
    return Mirror("m", PFET, list(rows), [first, second])


def test_copy_into_the_other_groups_gate():
    with pytest.raises(RecordError, match="P7 drains into the gate net G1"):
        two_groups([Branch("C", "P3", 2, "G1"), Branch("A", "P4", 4, "D1")],
                   [Branch("E", "P6", 2, "G2"), Branch("F", "P7", 2, "G1")])
    with pytest.raises(RecordError, match="P4 drains into the gate net G2"):
        two_groups([Branch("C", "P3", 2, "G1"), Branch("A", "P4", 4, "G2")],
                   [Branch("E", "P6", 2, "G2"), Branch("F", "P7", 2, "IOUT")])


def test_two_diodes_on_one_gate():
    with pytest.raises(RecordError, match="share a gate net"):
        two_groups([Branch("C", "P3", 2, "G1"), Branch("A", "P4", 4, "D1")],
                   [Branch("E", "P6", 2, "G1"), Branch("F", "P7", 2, "IOUT")])


def test_bias_mirror_record():
    mirror = design.bias_mirror()
    (row,) = mirror.rows
    assert row == row[::-1]
    assert mirror.ratio("P10") == pytest.approx(0.6)
    assert mirror.ports == ["VDD", "BIAS", "VBIAS"]


def test_bias_mirror_with_the_tail(monkeypatch):
    monkeypatch.setattr(design, "BIAS_FINGERS", {"P8": 10, "P9": 2, "P10": 6})
    with pytest.raises(ValueError, match="not both"):
        design.bias_mirror()
    monkeypatch.setattr(design, "TAIL_MIRROR_FINGERS", None)
    mirror = design.bias_mirror()
    assert mirror.ratio("P9") == pytest.approx(0.2)
    assert mirror.ports == ["VDD", "BIAS", "TAIL", "VBIAS"]


def test_tail_mirror_rows(monkeypatch):
    monkeypatch.setattr(design, "TAIL_MIRROR_FINGERS", {"P11": 3, "P9": 8})
    assert design.tail_mirror().rows == ["DBBBABABABBBD"]
    monkeypatch.setattr(design, "TAIL_MIRROR_FINGERS", {"P11": 3, "P9": 1})
    with pytest.raises(ValueError, match="at least 2"):
        design.tail_mirror()


def test_tail_records():
    mirror = design.tail_mirror()
    assert mirror.rows == ["DBBABABABBD"]
    assert mirror.ratio("P9") == pytest.approx(2)
    assert mirror.ports == ["VDD", "TAILBIAS", "TAIL"]
    stack = design.tail_stack()
    assert stack.rows == ["DBABD"]
    fingers = {finger.letter: (finger.d, finger.g, finger.s) for finger in stack.fingers()}
    assert fingers["A"] == ("TAILBIAS", "VBIAS", "STACK") and fingers["B"] == ("STACK", "STACK", "VSS")


def test_vbias_diode_record():
    diode = design.vbias_diode()
    assert diode.rows == ["DAD"] and diode.ports == ["VSS", "VBIAS"]
    (finger,) = [finger for finger in diode.fingers() if finger.letter == "A"]
    assert (finger.d, finger.g, finger.s) == ("VBIAS", "VBIAS", "VSS")


def test_mirror_bias_takes_the_share_of_p3():
    currents, drains = design.mirror_bias({"i1": 100e-6, "i2": 8e-6, "vin": 1.25, "iout_v": 1.15})
    assert currents == {"P3": pytest.approx(25e-6), "P6": 8e-6}
    assert drains == {"P4": 1.25, "P5": 1.15, "P7": 1.15}
