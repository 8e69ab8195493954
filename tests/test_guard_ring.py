import pytest

from bayline import magic, tech
from bayline.primitives.device import RecordError
from bayline.primitives.guard_ring import GuardRing


def test_ring_record_errors():
    with pytest.raises(RecordError, match="kind"):
        GuardRing("ring", "mvtap", 10, 10, "VDD")
    with pytest.raises(RecordError, match="too small"):
        GuardRing("ring", "ntap", 0.1, 10, "VDD")
    with pytest.raises(RecordError, match="grid"):
        GuardRing("ring", "ntap", 10.002, 10, "VDD")
    with pytest.raises(RecordError, match="nokit"):
        GuardRing("ring", "ptap", 10, 10, "VSS", kit="nokit")


def test_ring_subcircuit_has_only_its_rail():
    assert GuardRing("ring", "ptap", 10, 10, "VSS").spice().splitlines()[1:] == [
        ".subckt ring VSS", ".ends ring"]


@pytest.mark.parametrize("kind", ["ntap", "ptap"])
def test_ring_is_closed_on_every_layer(kind):
    drawn = GuardRing("ring", kind, 12, 7, "VDD").layout()
    x0, y0, x1, y1 = drawn.ring_outline
    tap = drawn.layers["tap"]
    for layer in (tap, "locali", "metal1"):
        boxes = drawn.boxes[layer]
        assert len(boxes) == 4
        left = min(box[0] for box in boxes)
        right = max(box[2] for box in boxes)
        low = min(box[1] for box in boxes)
        high = max(box[3] for box in boxes)
        # the side straps reach the top and bottom straps, so the loop has no gap
        bottom, top, side_left, side_right = boxes
        assert side_left[1] == bottom[3] and side_left[3] == top[1]
        assert side_right[1] == bottom[3] and side_right[3] == top[1]
        assert (bottom[0], bottom[2], top[0], top[2]) == (left, right, left, right)
        assert low >= y0 and high <= y1 and left >= x0 and right <= x1
    assert len(drawn.boxes[drawn.layers["tap_contact"]]) == 4
    assert len(drawn.boxes["mcon"]) == 4


def test_ring_resistance_by_hand(tmp_path):
    ring = GuardRing("ring", "ntap", 20, 10, "VDD")
    drawn = ring.layout()
    x0, y0, x1, y1 = drawn.ring_outline
    half_path = tech.GRID * ((x1 - x0 - drawn.ring_width) + (y1 - y0 - drawn.ring_width))

    def strap(layer):
        bottom = drawn.boxes[layer][0]
        return tech.SHEET_OHMS[layer] * half_path / (tech.GRID * (bottom[3] - bottom[1]))

    li, metal = strap("locali"), strap("metal1")
    path = li * metal / (li + metal)
    assert ring.characterise(tmp_path)["r_far_ohm"] == pytest.approx(path / 2, rel=1e-4)


@pytest.mark.parametrize("kind, rail", [("ntap", "VDD"), ("ptap", "VSS")])
def test_ring_alone_is_drc_clean(tmp_path, kind, rail):
    drawn = GuardRing("ring", kind, 12, 7, rail).layout()
    gds, log = drawn.build(tmp_path, extra=magic.drc_count())
    count, reasons = magic.drc_results(log)
    assert gds.is_file()
    assert count == 0, reasons
