import tomllib
from pathlib import Path

import pytest

from bayline import layout, tech
from blocks.vi_converter import build, design, generator
from test_layout import touching

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def core():
    return design.core_array().layout()


@pytest.fixture(scope="module")
def drawn():
    return generator.GeneratorCell().layout()


def test_n1_n2_share_a_centroid_between_dummies(core):
    (x1, y1), (x2, y2) = core.centroid("A"), core.centroid("B")
    assert abs(x1 - x2) <= tech.GRID and abs(y1 - y2) <= tech.GRID
    fingers = sorted(core.fingers, key=lambda finger: finger.x0)
    assert [finger.device for finger in fingers] == list("DABBAD")
    for end in (fingers[0], fingers[-1]):
        assert end.gate == end.drain == end.source == "VSS"


def test_n1_n2_fingers_are_the_study_size(core):
    for finger in core.fingers:
        assert tech.GRID * (finger.x1 - finger.x0) == pytest.approx(design.CORE_UNIT.l)
        assert tech.GRID * (finger.y1 - finger.y0) == pytest.approx(design.CORE_UNIT.w)
    assert [label.net for label in sorted(core.labels, key=lambda label: label.index)] == \
        ["VSS", "VIN", "VBIAS", "D1", "G2"]


def test_generator_subcircuit_places_both_parts():
    text = generator.GeneratorCell().spice()
    lines = text.splitlines()
    assert ".subckt vbias_generator VDD VSS BIAS VBIAS" in lines
    assert "xbias VDD BIAS VBIAS bias_mirror" in lines
    assert "xdiode VSS VBIAS vbias_diode" in lines
    assert ".subckt bias_mirror VDD BIAS VBIAS" in lines
    assert ".subckt vbias_diode VSS VBIAS" in lines
    assert " ad=" not in text
    junctions = generator.GeneratorCell().spice(diffusion=0.5).splitlines()
    diode = next(line for line in junctions if line.startswith("xn6_0"))
    assert diode.endswith(f"ad={0.9 * 0.5:g} as={0.9 * 0.5:g} pd={2 * (0.9 + 0.5):g} ps={2 * (0.9 + 0.5):g}")


def test_generator_parts_keep_their_own_rings(drawn):
    mirror, diode = design.bias_mirror().layout(), design.vbias_diode().layout()
    assert len(drawn.fingers) == len(mirror.fingers) + len(diode.fingers)
    assert len(drawn.boxes["mvnsubdiff"]) == len(mirror.boxes["mvnsubdiff"])
    assert len(drawn.boxes["mvpsubdiff"]) == len(diode.boxes["mvpsubdiff"])

    # the diode and its p-tap ring lie wholly under the mirror's n-well
    (well,) = drawn.boxes["nwell"]
    assert max(box[3] for box in drawn.boxes["mvpsubdiff"]) <= well[1] - tech.steps(generator.GAP)
    assert drawn.width == pytest.approx(max(mirror.width, diode.width))


def metal2_pieces(drawn):
    boxes = drawn.boxes[layout.METAL2]
    parent = list(range(len(boxes)))

    def root(i):
        while parent[i] != i:
            i = parent[i]
        return i

    for i, a in enumerate(boxes):
        for j in range(i):
            if touching(a, boxes[j]):
                parent[root(i)] = root(j)

    def piece(box):
        found = {root(i) for i, other in enumerate(boxes) if touching(other, box)}
        assert len(found) == 1
        return found.pop()

    return piece


def test_vbias_wire_joins_the_feed_and_the_diode_alone(drawn):
    piece = metal2_pieces(drawn)
    ports = {label.net: label for label in drawn.labels}
    wire = piece(ports["VBIAS"].box)

    # the diode's bus sits in the lower part, under the mirror
    diode_height = design.vbias_diode().layout().extent()
    diode_top = diode_height[3] - diode_height[1]
    lower = [box for box in drawn.boxes[layout.METAL2] if box[3] <= diode_top]
    assert lower and all(piece(box) == wire for box in lower)
    assert piece(ports["BIAS"].box) != wire


def test_generator_ports_in_order(drawn):
    ordered = sorted(drawn.labels, key=lambda label: label.index)
    assert [label.net for label in ordered] == generator.GeneratorCell().ports
    layers = {label.net: label.layer for label in ordered}
    assert layers == {"VDD": "metal1", "VSS": "metal1", "BIAS": "metal2", "VBIAS": "metal2"}


def test_place_shifts_boxes_and_fingers_not_labels():
    part = design.core_array().layout()
    whole = layout.Layout("whole")
    x0, y0, _, _ = part.extent()
    dx, dy = whole.place(part, 100, 200)
    assert (dx, dy) == (100 - x0, 200 - y0)
    assert whole.extent()[:2] == (100, 200)
    assert whole.width == part.width and whole.height == part.height
    assert [finger.x0 - dx for finger in whole.fingers] == [finger.x0 for finger in part.fingers]
    assert whole.labels == []


def test_port_lookup_needs_exactly_one_label(core):
    assert core.port("VIN").net == "VIN"
    with pytest.raises(ValueError, match="0 ports named VDD"):
        core.port("VDD")
    twice = layout.Layout("twice")
    twice.labels = [core.port("VIN"), core.port("VIN")]
    with pytest.raises(ValueError, match="2 ports named VIN"):
        twice.port("VIN")


def test_unknown_layer_has_no_paint_order():
    cell = layout.Layout("odd")
    cell.add("metal5", 0, 0, 10, 10)
    with pytest.raises(ValueError, match="no paint order for metal5"):
        cell.tcl()


def test_every_built_cell_is_listed_for_signoff_and_the_ring_rule():
    with open(ROOT / "signoff" / "vi_converter.toml", "rb") as handle:
        configured = {cell["name"]: cell for cell in tomllib.load(handle)["cell"] if cell.get("layout")}
    with open(ROOT / "rules" / "cells.toml", "rb") as handle:
        ringed = tomllib.load(handle)
    built = {cell.name: cell for cell in build.cells()}
    assert set(configured) == set(built) == set(ringed)
    for name, cell in built.items():
        assert configured[name]["ports"].split() == list(cell.ports)
        assert configured[name]["layout"] == f"build/gds/{name}.gds"
        assert configured[name]["schematic"] == f"build/views/{name}.spice"
