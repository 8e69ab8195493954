import pytest

from bayline import tech
from blocks.vi_converter import design
from test_layout import assert_ring_closed, band, covered, within


@pytest.fixture(scope="module")
def cell():
    return design.output_mirror().layout()


def test_p4_p5_share_a_centroid(cell):
    (x4, y4), (x5, y5) = cell.centroid("A"), cell.centroid("B")
    assert abs(x4 - x5) <= tech.GRID and abs(y4 - y5) <= tech.GRID


def test_p3_sits_at_the_middle_of_the_row(cell):
    # P3's lone finger has its drain on one side, so its centre is off by half a
    # diffusion break. Only N5's share of I1 depends on it.
    x3, y3 = cell.centroid("C")
    x4, y4 = cell.centroid("A")
    assert abs(x3 - x4) <= 0.3 and abs(y3 - y4) <= tech.GRID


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
    (p3,) = [finger for finger in cell.fingers if finger.device == "C"]
    drain_edge = p3.x0 if p3.drain_left else p3.x1
    x0, _, x1, _ = labels["G1"].box
    # the label sits on the drain contact, within 0.2 um of the gate edge
    assert abs(tech.GRID * ((x0 + x1) / 2 - drain_edge)) <= 0.2
    assert labels["G1"].layer == "metal2" and labels["VDD"].layer == "metal1"
