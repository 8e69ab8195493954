import re
import shutil

import pytest

from bayline import layout, magic, tech

MIRROR = dict(name="output_mirror", kind="pfet", w=6, l=5, rows=["DEEFFAABBCCBBAAFFEED"],
              terminals={"A": dict(d="D1", g="G1", s="VDD"), "B": dict(d="IOUT", g="G1", s="VDD"),
                         "C": dict(d="G1", g="G1", s="VDD"), "E": dict(d="G2", g="G2", s="VDD"),
                         "F": dict(d="IOUT", g="G2", s="VDD")},
              rail="VDD")
PAIR = dict(name="input_pair", kind="nfet", w=3, l=3.5, rows=["DABBAD", "DBAABD"],
            terminals={"A": dict(d="DA", g="INP", s="TAIL"), "B": dict(d="DB", g="INN", s="TAIL")},
            rail="VSS")


@pytest.fixture(scope="module")
def mirror():
    return layout.array_cell(**MIRROR)


@pytest.fixture(scope="module")
def pair():
    return layout.array_cell(**PAIR)


def touching(a, b):
    dx = min(a[2], b[2]) - max(a[0], b[0])
    dy = min(a[3], b[3]) - max(a[1], b[1])
    return dx >= 0 and dy >= 0 and (dx > 0 or dy > 0)


def covered(boxes, region):
    xs = sorted({region[0], region[2]} | {v for b in boxes for v in (b[0], b[2])
                                          if region[0] < v < region[2]})
    ys = sorted({region[1], region[3]} | {v for b in boxes for v in (b[1], b[3])
                                          if region[1] < v < region[3]})
    for x0, x1 in zip(xs, xs[1:]):
        for y0, y1 in zip(ys, ys[1:]):
            if not any(b[0] <= x0 and x1 <= b[2] and b[1] <= y0 and y1 <= b[3] for b in boxes):
                return False
    return True


def band(outline, width):
    x0, y0, x1, y1 = outline
    return {"bottom": (x0, y0, x1, y0 + width), "top": (x0, y1 - width, x1, y1),
            "left": (x0, y0, x0 + width, y1), "right": (x1 - width, y0, x1, y1)}


def nets_on_metal(cell):
    # local interconnect, metal 1 and metal 2 joined through their contacts
    conductors = {"locali": ("locali", cell.layers["contact"], cell.layers["tap_contact"],
                             "polycont", "mcon"),
                  "metal1": ("metal1", "mcon", "via1"),
                  "metal2": ("metal2", "via1")}
    shapes = []
    for plane, layers in conductors.items():
        for layer in layers:
            shapes += [(plane, layer, box) for box in cell.boxes.get(layer, ())]
    parent = list(range(len(shapes)))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for i, (plane_a, layer_a, a) in enumerate(shapes):
        for j in range(i):
            plane_b, layer_b, b = shapes[j]
            joined = (plane_a == plane_b or (layer_a == layer_b and layer_a in ("mcon", "via1")))
            if joined and touching(a, b):
                parent[root(i)] = root(j)

    def net_of(layer, box):
        found = {root(i) for i, (_, other, shape) in enumerate(shapes)
                 if other == layer and touching(shape, box)}
        assert len(found) == 1, f"{layer} {box} is not on exactly one piece of metal"
        return found.pop()

    labelled = {}
    for label in cell.labels:
        labelled.setdefault(net_of(label.layer, label.box), set()).add(label.net)
    return net_of, labelled


def test_every_terminal_reaches_its_net(mirror, pair):
    for cell in (mirror, pair):
        net_of, labelled = nets_on_metal(cell)
        assert all(len(names) == 1 for names in labelled.values()), "two ports shorted"
        name = {piece: names.pop() for piece, names in labelled.items()}
        contacts = cell.boxes[cell.layers["contact"]]
        for finger in cell.fingers:
            head = min((box for box in cell.boxes["polycont"]
                        if finger.x0 <= box[0] and box[2] <= finger.x1),
                       key=lambda box: max(box[1] - finger.y1, finger.y0 - box[3]))
            assert name[net_of("polycont", head)] == finger.gate
            left = max((box for box in contacts if box[2] <= finger.x0
                        and box[1] >= finger.y0 and box[3] <= finger.y1), key=lambda b: b[2])
            right = min((box for box in contacts if box[0] >= finger.x1
                         and box[1] >= finger.y0 and box[3] <= finger.y1), key=lambda b: b[0])
            drain, source = (left, right) if finger.drain_left else (right, left)
            assert name[net_of(cell.layers["contact"], drain)] == finger.drain
            assert name[net_of(cell.layers["contact"], source)] == finger.source
        ring = cell.boxes[cell.layers["tap_contact"]]
        assert {name[net_of(cell.layers["tap_contact"], box)] for box in ring} == {
            "VDD" if cell.kind == "pfet" else "VSS"}


def within(box, regions):
    return any(covered([region], box) for region in regions)


def assert_ring_closed(cell):
    sides = band(cell.ring_outline, cell.ring_width).values()
    for layer in (cell.layers["tap"], "locali", "metal1"):
        ring = [box for box in cell.boxes[layer] if within(box, sides)]
        outline = (min(b[0] for b in ring), min(b[1] for b in ring),
                   max(b[2] for b in ring), max(b[3] for b in ring))
        width = min(min(b[2] - b[0], b[3] - b[1]) for b in ring)
        for side, region in band(outline, width).items():
            assert covered(ring, region), f"{layer} ring has a gap on the {side}"


def test_ring_is_closed_and_contacted(mirror, pair):
    for cell in (mirror, pair):
        assert_ring_closed(cell)
        sides = band(cell.ring_outline, cell.ring_width).values()

        x0, y0, x1, y1 = cell.ring_outline
        corner = 2 * (cell.ring_width + tech.grid("ct.2"))
        for layer in (cell.layers["tap_contact"], "mcon"):
            strips = [box for box in cell.boxes[layer] if within(box, sides)]
            assert len(strips) == 4
            assert sum(box[2] - box[0] >= x1 - x0 - corner for box in strips) >= 2
            assert sum(box[3] - box[1] >= y1 - y0 - corner for box in strips) >= 2


def test_ring_is_the_only_body_contact(mirror, pair):
    for cell in (mirror, pair):
        sides = band(cell.ring_outline, cell.ring_width).values()
        assert all(within(box, sides) for box in cell.boxes[cell.layers["tap"]])
        assert all(within(box, sides) for box in cell.boxes[cell.layers["tap_contact"]])
    well = mirror.boxes["nwell"]
    assert len(well) == 1 and covered(well, mirror.ring_outline)
    assert "nwell" not in pair.boxes


def test_dummies_close_every_row(mirror, pair):
    for cell in (mirror, pair):
        for row in {finger.row for finger in cell.fingers}:
            fingers = sorted((f for f in cell.fingers if f.row == row), key=lambda f: f.x0)
            for end in (fingers[0], fingers[-1]):
                assert end.dummy
                assert end.gate == end.drain == end.source == cell.ports[-1]


def test_common_centroid(mirror, pair):
    a, b, c = (mirror.centroid(device) for device in "ABC")
    for point in (b, c):
        assert abs(point[0] - a[0]) <= tech.GRID and abs(point[1] - a[1]) <= tech.GRID
    a, b = pair.centroid("A"), pair.centroid("B")
    assert abs(a[0] - b[0]) <= tech.GRID and abs(a[1] - b[1]) <= tech.GRID


def test_pairs_share_diffusion(mirror, pair):
    assert len(mirror.boxes["mvpdiff"]) == 1
    fingers = sorted(mirror.fingers, key=lambda f: f.x0)
    for first, second in zip(fingers[1:-1:2], fingers[2:-1:2]):
        assert first.device == second.device
        assert not first.drain_left and second.drain_left

    # the tail is shared inside each row, and the diffusion breaks beside both dummies
    assert len(pair.boxes["mvndiff"]) == 6


def test_ports_are_the_nets(mirror, pair):
    assert [label.net for label in mirror.labels] == ["D1", "G1", "IOUT", "G2", "VDD"]
    assert {label.layer for label in mirror.labels if label.net != "VDD"} == {"metal2"}
    ordered = layout.array_cell(**dict(PAIR, ports=["VSS", "INP", "INN", "DA", "DB", "TAIL"]))
    assert [(label.net, label.index) for label in ordered.labels][:2] == [("VSS", 1), ("INP", 2)]
    with pytest.raises(ValueError):
        layout.array_cell(**dict(PAIR, ports=["VSS", "INP"]))


def test_script_stays_on_grid(mirror, tmp_path):
    text = mirror.tcl(gds_path=tmp_path / "a.gds", mag_dir=tmp_path)
    values = re.findall(r"(-?\d+\.\d+)um", text)
    assert len(values) == 4 * (sum(len(boxes) for boxes in mirror.boxes.values())
                               + len(mirror.labels))
    assert all(round(float(value) * 1000) % 5 == 0 for value in values)
    assert text.count("gds write") == 1
    assert "gds write" not in mirror.tcl(mag_dir=tmp_path)


def test_size(mirror):
    x0, y0, x1, y1 = mirror.bbox
    assert mirror.area_um2 == pytest.approx((x1 - x0) * (y1 - y0))
    assert mirror.area_um2 < 1000


def test_unknown_letter_is_refused_before_drawing(monkeypatch):
    def draw(*args, **kwargs):
        raise AssertionError("drawing started")

    monkeypatch.setattr(layout, "place_row", draw)
    with pytest.raises(ValueError, match="X"):
        layout.array_cell(**dict(MIRROR, rows=["DAXAD"], terminals={"A": MIRROR["terminals"]["A"]}))


@pytest.mark.parametrize("change", [dict(kind="nokit"), dict(l=0.4), dict(w=6.0025),
                                    dict(rows=["DAAD", "DAAD", "DAAD"]), dict(rows="DAAD"),
                                    dict(terminals={"A": dict(d="X", g="Y")}, rows=["DAD"]),
                                    dict(terminals=dict(MIRROR["terminals"], D=dict(d="X", g="X", s="X")))])
def test_bad_records_are_refused(change):
    with pytest.raises(ValueError):
        layout.array_cell(**dict(MIRROR, **change))


def test_drawn_without_ring(mirror):
    bare = layout.array_cell(**dict(MIRROR, ring=False))
    assert mirror.layers["tap"] not in bare.boxes
    assert bare.bbox == mirror.bbox
    assert "paint mvpfet" in bare.tcl()


def test_magic_draws_clean_array(tmp_path):
    assert shutil.which("magic"), "magic is not on PATH, so the drawn array cannot be checked"
    cell = layout.array_cell(**MIRROR)
    gds, log = cell.build(tmp_path, extra=magic.drc_count()
                          + magic.extract(cell.name, tmp_path))
    assert gds.is_file() and gds.stat().st_size > 0
    count, reasons = magic.drc_results(log)
    assert count == 0, reasons

    devices = [line.split() for line in (tmp_path / f"{cell.name}.spice").read_text().splitlines()
               if line.startswith("X")]
    assert len(devices) == len(MIRROR["rows"][0])
    assert all(fields[5] == "sky130_fd_pr__pfet_g5v0d10v5" and "w=6" in fields
               and "l=5" in fields and fields[4] == "VDD" for fields in devices)
    assert sum(fields[1:5] == ["VDD"] * 4 for fields in devices) == 2


def test_label_sits_at_the_strap_nearest_the_drain_centroid():
    assert layout.label_x([100, 300, 900], 0, 1000, 20) == 290
    assert layout.label_x([900, 300, 100], 0, 1000, 20) == 290
    # a tie goes to the left strap, whatever the order
    assert layout.label_x([200, 400], 0, 1000, 20) == 190
    assert layout.label_x([400, 200], 0, 1000, 20) == 190


def test_label_of_a_gate_only_bus_is_centred():
    assert layout.label_x(None, 0, 1000, 20) == 490
    assert layout.label_x([], -500, 500, 20) == -10


def test_palindrome_takes_the_mirror_image():
    terminals = {"A": dict(d="D1", g="VB", s="VSS"), "B": dict(d="G2", g="VIN", s="VSS")}
    states = layout.orient("DABBAD", terminals, "VSS")
    assert states == [not state for state in states[::-1]]
    # one diffusion break between each N1 finger and the N2 pair, as in the best orientation
    fingers, _, segments, _ = layout.place_row("DABBAD", terminals, "VSS", layout.Sizes("nfet", 278, 700))
    assert len(segments) == 3


def test_palindrome_keeps_the_best_orientation_when_the_mirror_shares_less():
    # a mirrored row would share one region, the best shares two
    terminals = {"A": dict(d="N1", g="G", s="N2"), "B": dict(d="N2", g="G", s="N1")}
    states = layout.orient("DABAD", terminals, "VSS")
    fingers, _, segments, _ = layout.place_row("DABAD", terminals, "VSS", layout.Sizes("nfet", 278, 700))
    assert len(segments) == 3
    assert states != [not state for state in states[::-1]]
