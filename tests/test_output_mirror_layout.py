import pytest

from bayline import tech
from blocks.vi_converter import design
from test_layout import band, covered, within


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
    sides = band(cell.ring_outline, cell.ring_width).values()
    for layer in (cell.layers["tap"], "locali", "metal1"):
        ring = [box for box in cell.boxes[layer] if within(box, sides)]
        outline = (min(b[0] for b in ring), min(b[1] for b in ring),
                   max(b[2] for b in ring), max(b[3] for b in ring))
        width = min(min(b[2] - b[0], b[3] - b[1]) for b in ring)
        for side, region in band(outline, width).items():
            assert covered(ring, region), f"{layer} ring has a gap on the {side}"
    assert all(within(box, sides) for box in cell.boxes[cell.layers["tap"]])
    assert covered(cell.boxes["nwell"], cell.ring_outline)


def test_ports_in_record_order(cell):
    assert [label.net for label in sorted(cell.labels, key=lambda label: label.index)] == \
        ["VDD", "G1", "D1", "G2", "IOUT"]
