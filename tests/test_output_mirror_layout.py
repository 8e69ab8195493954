import pytest

from bayline import tech
from blocks.vi_converter import design
from test_layout import assert_ring_closed, band, covered, within


@pytest.fixture(scope="module")
def cell():
    return design.output_mirror().layout()


def test_p3_p4_p5_share_a_centroid(cell):
    p4 = cell.centroid("A")
    for letter in ("B", "C"):
        x, y = cell.centroid(letter)
        assert abs(x - p4[0]) <= tech.GRID and abs(y - p4[1]) <= tech.GRID


def test_p6_p7_share_a_centroid(cell):
    (x6, y6), (x7, y7) = cell.centroid("E"), cell.centroid("F")
    assert abs(x6 - x7) <= tech.GRID and abs(y6 - y7) <= tech.GRID


def test_dummies_at_both_ends(cell):
    fingers = sorted(cell.fingers, key=lambda finger: finger.x0)
    for end in (fingers[0], fingers[-1]):
        assert end.dummy and end.gate == end.drain == end.source == "VDD"
    assert not any(finger.dummy for finger in fingers[1:-1])


def test_ring_closed_and_only_body_contact(cell):
    assert_ring_closed(cell)
    sides = band(cell.ring_outline, cell.ring_width).values()
    assert all(within(box, sides) for box in cell.boxes[cell.layers["tap"]])
    assert covered(cell.boxes["nwell"], cell.ring_outline)


def test_ports_in_record_order(cell):
    assert [label.net for label in sorted(cell.labels, key=lambda label: label.index)] == \
        ["VDD", "G1", "D1", "G2", "IOUT"]


def test_diode_nets_are_labelled_at_their_diode(cell):
    labels = {label.net: label for label in cell.labels}
    p3 = sorted((f for f in cell.fingers if f.device == "C"), key=lambda f: f.x0)
    drain_x = tech.GRID * (p3[0].x1 + p3[1].x0) / 2
    x0, _, x1, _ = labels["G1"].box
    assert abs(tech.GRID * (x0 + x1) / 2 - drain_x) <= tech.GRID
    assert labels["G1"].layer == "metal2" and labels["VDD"].layer == "metal1"
