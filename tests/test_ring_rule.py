import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

from bayline.primitives.array import Array, Terminal
from bayline.primitives.device import Device

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("guard_ring_rule", ROOT / "rules" / "guard_ring.py")
rule = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rule)

WIDTH = 0.5
CUT = 0.17
PITCH = 0.5


class Drawing:
    """A hand-drawn test cell in sky130 GDS layers, sizes in um."""

    def __init__(self, name="cell"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.name = name
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*rule.LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(x0, y0, x1, y1))

    def label(self, net, x, y, layer="met1"):
        index = self.layout.layer(rule.LAYERS[layer][0], 5)
        self.cell.shapes(index).insert(db.DText(net, db.DTrans(x, y)))

    def device(self, kind, x, y):
        implant = "nsdm" if kind == "nfet" else "psdm"
        self.box("diff", x, y, x + 4, y + 2)
        self.box(implant, x - 0.2, y - 0.2, x + 4.2, y + 2.2)
        self.box("poly", x + 1.5, y - 0.5, x + 2.5, y + 2.5)
        self.box("hvi", x - 0.5, y - 0.5, x + 4.5, y + 2.5)

    def ring(self, kind, x0, y0, x1, y1, gap=None, bare=(), metal=True, right_cuts=None, corners=False):
        """A tap ring of outline (x0, y0, x1, y1), with an optional gap of that many um
        cut through every layer of its right side, no contacts on the bare sides, the
        right side's contacts at the given heights, or contacts only in the corners."""
        implant = "psdm" if kind == "p-tap" else "nsdm"
        w = WIDTH
        strips = {"bottom": (x0, y0, x1, y0 + w), "top": (x0, y1 - w, x1, y1),
                  "left": (x0, y0 + w, x0 + w, y1 - w), "right": (x1 - w, y0 + w, x1, y1 - w)}
        if gap:
            middle = (y0 + y1) / 2
            right = strips.pop("right")
            strips["right"] = (right[0], right[1], right[2], middle - gap / 2)
            strips["right_upper"] = (right[0], middle + gap / 2, right[2], right[3])
        layers = ["tap", implant, "li"] + (["met1"] if metal else [])
        for strip in strips.values():
            for layer in layers:
                self.box(layer, *strip)
        if corners:
            for x, y in [(x0, y0), (x1 - w, y0), (x0, y1 - w), (x1 - w, y1 - w)]:
                self.cuts((x, y, x + w, y + w), metal)
            return
        for side, strip in strips.items():
            if side.split("_")[0] in bare:
                continue
            if side == "right" and right_cuts is not None:
                for y in right_cuts:
                    self.cuts((strip[0], y, strip[2], y + CUT), metal)
                continue
            self.cuts(strip, metal)

    def cuts(self, strip, metal):
        x0, y0, x1, y1 = strip
        horizontal = x1 - x0 >= y1 - y0
        length = (x1 - x0) if horizontal else (y1 - y0)
        margin = min(0.1, (length - CUT) / 2)
        count = max(1, int((length - 2 * margin - CUT) // PITCH) + 1)
        for i in range(count):
            along = margin + i * PITCH
            if horizontal:
                cx, cy = x0 + along, (y0 + y1 - CUT) / 2
            else:
                cx, cy = (x0 + x1 - CUT) / 2, y0 + along
            self.box("licon", cx, cy, cx + CUT, cy + CUT)
            if metal:
                self.box("mcon", cx, cy, cx + CUT, cy + CUT)

    def write(self, folder):
        path = Path(folder) / f"{self.name}.gds"
        self.layout.write(str(path))
        return path


def nmos_in_ring(**ring):
    drawing = Drawing()
    drawing.device("nfet", 0, 0)
    drawing.ring("p-tap", -1.5, -1.5, 5.5, 3.5, **ring)
    return drawing


def check(drawing, folder, bodies):
    return rule.check(drawing.write(folder), drawing.name, bodies)


def only(failures, text):
    assert failures and all(text in failure for failure in failures), failures


def test_clean_p_tap_ring_passes(tmp_path):
    drawing = nmos_in_ring()
    drawing.label("VSS", -1.25, 1.0)
    assert check(drawing, tmp_path, {"substrate": "VSS"}) == []


def test_clean_n_tap_ring_in_its_well_passes(tmp_path):
    drawing = Drawing()
    drawing.device("pfet", 0, 0)
    drawing.ring("n-tap", -1.5, -1.5, 5.5, 3.5)
    drawing.box("nwell", -2.0, -2.0, 6.0, 4.0)
    drawing.label("VDD", -1.25, 1.0)
    assert check(drawing, tmp_path, {"nwell": "VDD"}) == []


@pytest.mark.parametrize("gap", [1.0, 0.005])
def test_gap_in_one_side_fails(tmp_path, gap):
    # the gap is clear of any strap, and a gap of one grid step fails as well
    drawing = nmos_in_ring(gap=gap)
    drawing.label("VSS", -1.25, 1.0)
    only(check(drawing, tmp_path, {"substrate": "VSS"}),
         "is not enclosed by a closed p-tap ring: the p-tap around it is open")


def test_ring_of_the_wrong_type_fails(tmp_path):
    drawing = Drawing()
    drawing.device("nfet", 0, 0)
    drawing.ring("n-tap", -1.5, -1.5, 5.5, 3.5)
    drawing.label("VSS", -1.25, 1.0)
    only(check(drawing, tmp_path, {"substrate": "VSS"}),
         "is not enclosed by a closed p-tap ring: it sits in an n-tap ring")


def test_missing_ring_fails(tmp_path):
    drawing = Drawing()
    drawing.device("nfet", 0, 0)
    drawing.box("met1", -3, -3, 7, -2)
    drawing.label("VSS", 0, -2.5)
    failures = check(drawing, tmp_path, {"substrate": "VSS"})
    assert failures == ["cell: the nfet region at (2.00, 1.00) um is not enclosed by a closed p-tap ring"]


def test_ring_joined_to_its_body_net_only_through_the_substrate_fails(tmp_path):
    # VSS is labelled on a second p-tap ring, and no metal joins the two
    drawing = nmos_in_ring()
    drawing.ring("p-tap", 10, -1.5, 14, 3.5)
    drawing.label("VSS", 10.25, 1.0)
    only(check(drawing, tmp_path, {"substrate": "VSS"}),
         "is wired to no port through metal, not to its declared body net VSS")


def test_ring_wired_to_another_port_fails(tmp_path):
    drawing = nmos_in_ring()
    drawing.label("OUT", -1.25, 1.0)
    drawing.box("met1", -3, -4, 7, -3)
    drawing.label("VSS", 0, -3.5)
    only(check(drawing, tmp_path, {"substrate": "VSS"}),
         "is wired to OUT through metal, not to its declared body net VSS")


def test_ring_reaching_its_net_on_metal_2_passes(tmp_path):
    drawing = nmos_in_ring()
    drawing.box("via", -1.33, 0.9, -1.17, 1.06)
    drawing.box("met2", -1.4, 0.8, 9, 1.2)
    drawing.box("met2", 8, -4, 9, 1.2)
    drawing.box("met1", 7, -4, 10, -3)
    drawing.box("via", 8.4, -3.6, 8.56, -3.44)
    drawing.label("VSS", 9.5, -3.5)
    assert check(drawing, tmp_path, {"substrate": "VSS"}) == []


def test_side_without_contacts_fails(tmp_path):
    drawing = nmos_in_ring(bare=("top",))
    drawing.label("VSS", -1.25, 1.0)
    only(check(drawing, tmp_path, {"substrate": "VSS"}), "has no contact on its top side")


def test_contacts_cut_off_from_the_body_net_fail(tmp_path):
    # the ring has no metal, and its li loop is the only path between the sides, so a
    # label on the li of one side reaches the others through li alone
    drawing = nmos_in_ring(metal=False)
    drawing.label("VSS", -1.25, 1.0, layer="li")
    assert check(drawing, tmp_path, {"substrate": "VSS"}) == []

    broken = Drawing()
    broken.device("nfet", 0, 0)
    broken.ring("p-tap", -1.5, -1.5, 5.5, 3.5, metal=False)
    # the li of the left side is cut from the rest and carries its own label
    index = broken.layout.layer(*rule.LAYERS["li"])
    broken.cell.shapes(index).clear()
    for strip in [(-1.5, -1.5, 5.5, -1.0), (-1.5, 3.0, 5.5, 3.5), (5.0, -1.0, 5.5, 3.0),
                  (-1.5, -0.8, -1.0, 2.8)]:
        broken.box("li", *strip)
    broken.label("VSS", 5.25, 1.0, layer="li")
    broken.label("OUT", -1.25, 1.0, layer="li")
    only(check(broken, tmp_path, {"substrate": "VSS"}),
         "contacts of the p-tap ring around the nfet region at (2.00, 1.00) um reach OUT through metal, "
         "not VSS, the first at (-1.25, -0.82) um")


def isolated_well(wired, ring=(-1.5, -1.5, 5.5, 3.5), device=(0, 0), tied=True):
    """An NMOS in a p-well over deep n-well. Its p-tap ring is wired on metal 2 to the
    rail of one of two bias pins, and the n-tap ring over the deep n-well's edge to VDD."""
    drawing = Drawing()
    drawing.device("nfet", *device)
    drawing.ring("p-tap", *ring)
    drawing.box("dnwell", -4, -4, 8, 6)
    if tied:
        for box in [(-5, -5, 9, -3.5), (-5, 5.5, 9, 7), (-5, -3.5, -3.5, 5.5), (7.5, -3.5, 9, 5.5)]:
            drawing.box("nwell", *box)
        drawing.ring("n-tap", -4.5, -4.5, 8.5, 6.5)
        drawing.label("VDD", -4.25, 1.0)
    rails = {"VBN": 8, "VBX": 10}
    for net, y in rails.items():
        drawing.box("met1", -6, y, 10, y + 1)
        drawing.label(net, 0, y + 0.5)
    top = ring[3]
    drawing.box("via", 1.92, top - 0.33, 2.08, top - 0.17)
    drawing.box("met2", 1.8, top - 0.45, 2.2, rails[wired] + 0.6)
    drawing.box("via", 1.92, rails[wired] + 0.42, 2.08, rails[wired] + 0.58)
    return drawing


BIASED = {"isolated": "VBN", "deep_nwell": "VDD"}


def test_isolated_well_on_its_declared_bias_pin_passes(tmp_path):
    assert check(isolated_well("VBN"), tmp_path, BIASED) == []


def test_isolated_well_on_another_bias_pin_fails(tmp_path):
    only(check(isolated_well("VBX"), tmp_path, BIASED),
         "is wired to VBX through metal, not to its declared body net VBN")


def test_isolated_well_needs_its_own_declaration(tmp_path):
    only(check(isolated_well("VBN"), tmp_path, {"substrate": "VBN", "deep_nwell": "VDD"}),
         "declares no isolated net")


def test_isolated_ring_outside_its_deep_n_well_fails(tmp_path):
    drawing = isolated_well("VBN", ring=(-4.4, -4.4, 8.4, 6.4), tied=False)
    failures = check(drawing, tmp_path, BIASED)
    assert "cell: the p-tap ring around the nfet region at (2.00, 1.00) um leaves its deep n-well" in failures


def test_device_across_the_deep_n_well_edge_fails(tmp_path):
    only(check(isolated_well("VBN", ring=(4.5, -1.5, 11.5, 3.5), device=(6, 0), tied=False), tmp_path, BIASED),
         "straddles a deep n-well edge")


def test_untied_deep_n_well_fails(tmp_path):
    failures = check(isolated_well("VBN", tied=False), tmp_path, dict(BIASED, deep_nwell="VBN"))
    assert failures == ["cell: the deep n-well around the nfet region at (2.00, 1.00) um is not enclosed "
                        "by a closed n-tap ring"]


def test_port_on_two_nets_fails(tmp_path):
    # a second VSS pin that only the substrate joins to the ring's
    drawing = nmos_in_ring()
    drawing.label("VSS", -1.25, 1.0)
    drawing.box("met1", -3, -4, 7, -3)
    drawing.label("VSS", 0, -3.5)
    only(check(drawing, tmp_path, {"substrate": "VSS"}), "port VSS labels 2 nets that no metal joins")


def test_contacts_only_in_the_corners_fail(tmp_path):
    drawing = nmos_in_ring(corners=True)
    drawing.label("VSS", -1.25, 1.0)
    failures = check(drawing, tmp_path, {"substrate": "VSS"})
    assert [failure.split()[-2] for failure in failures] == ["bottom", "right", "top", "left"]
    only(failures, "has no contact on its")


def cuts_with_gap(gap):
    # the right side runs from -1.0 um to 3.0 um between the corners
    lower = [-0.9 + 0.4 * i for i in range(4)]
    start = lower[-1] + CUT + gap
    upper = [start + 0.4 * i for i in range(10) if start + 0.4 * i + CUT <= 3.0]
    return lower + upper


@pytest.mark.parametrize("gap, passes", [(0.95, True), (1.05, False)])
def test_longest_stretch_without_a_contact(tmp_path, gap, passes):
    drawing = nmos_in_ring(right_cuts=cuts_with_gap(gap))
    drawing.label("VSS", -1.25, 1.0)
    failures = check(drawing, tmp_path, {"substrate": "VSS"})
    if passes:
        assert failures == []
    else:
        assert failures == ["cell: the p-tap ring around the nfet region at (2.00, 1.00) um has 1.05 um "
                            "without a contact on its right side, more than 1 um"]


def test_stretch_counts_the_ends_of_a_side():
    from klayout.db import Box, Region
    cuts = Region([Box(100, 0, 270, 10), Box(600, 0, 770, 10)])
    assert rule.longest_stretch(cuts, Box(0, 0, 2000, 10), 0) == 1230
    assert rule.longest_stretch(Region([Box(600, 0, 770, 10), Box(100, 0, 270, 10)]),
                                Box(0, 0, 1000, 10), 0) == 330
    assert rule.longest_stretch(Region([Box(0, 500, 10, 670)]), Box(0, 0, 10, 1000), 1) == 500


def test_n_tap_ring_on_another_well_fails(tmp_path):
    drawing = Drawing()
    drawing.device("pfet", 0, 0)
    drawing.box("nwell", -0.8, -0.8, 4.8, 2.8)
    drawing.ring("n-tap", -1.5, -1.5, 5.5, 3.5)
    for box in [(-2, -2, 6, -0.9), (-2, 2.9, 6, 4), (-2, -0.9, -0.9, 2.9), (4.9, -0.9, 6, 2.9)]:
        drawing.box("nwell", *box)
    drawing.label("VDD", -1.25, 1.0)
    only(check(drawing, tmp_path, {"nwell": "VDD"}), "does not lie in the n-well of its devices")


def test_p_tap_ring_in_an_n_well_fails(tmp_path):
    drawing = nmos_in_ring()
    for box in [(-2, -2, 6, -0.8), (-2, 2.8, 6, 4), (-2, -0.8, -0.8, 2.8), (4.8, -0.8, 6, 2.8)]:
        drawing.box("nwell", *box)
    drawing.label("VSS", -1.25, 1.0)
    only(check(drawing, tmp_path, {"substrate": "VSS"}), "lies in an n-well")


@pytest.mark.parametrize("good_first", [True, False])
def test_one_bad_region_fails_in_either_order(tmp_path, good_first):
    drawing = Drawing()
    places = [(0, 0), (20, 0)] if good_first else [(20, 0), (0, 0)]
    good, bad = places
    drawing.device("nfet", *good)
    drawing.ring("p-tap", good[0] - 1.5, -1.5, good[0] + 5.5, 3.5)
    drawing.label("VSS", good[0] - 1.25, 1.0)
    drawing.device("nfet", *bad)
    failures = check(drawing, tmp_path, {"substrate": "VSS"})
    assert failures == [f"cell: the nfet region at ({bad[0] + 2:.2f}, 1.00) um is not enclosed "
                        "by a closed p-tap ring"]


def test_cell_without_thick_devices_fails(tmp_path):
    drawing = nmos_in_ring()
    drawing.label("VSS", -1.25, 1.0)
    drawing.cell.shapes(drawing.layout.layer(*rule.LAYERS["hvi"])).clear()
    only(check(drawing, tmp_path, {"substrate": "VSS"}), "holds no thick-oxide device")


def test_cell_declared_without_devices_passes_only_without_a_gate(tmp_path):
    plate = Drawing("plate")
    plate.box("met3", 0, 0, 10, 10)
    plate.box("met4", 1, 1, 9, 9)
    plate.label("TOP", 5, 5, layer="met4")
    assert check(plate, tmp_path, rule.NO_DEVICES) == []

    thick = nmos_in_ring()
    only(check(thick, tmp_path, rule.NO_DEVICES), "declared with no devices, but holds a gate at (2.00, 1.00) um")
    thick.cell.shapes(thick.layout.layer(*rule.LAYERS["hvi"])).clear()
    only(check(thick, tmp_path, rule.NO_DEVICES), "declared with no devices, but holds a gate")


def test_no_devices_takes_no_body_net_beside_it(tmp_path):
    path = nmos_in_ring().write(tmp_path)
    with pytest.raises(rule.RuleError, match="unknown device places devices"):
        rule.check(path, "cell", {"devices": "none", "substrate": "VSS"})
    with pytest.raises(rule.RuleError, match="unknown device places devices"):
        rule.check(path, "cell", {"devices": "some"})


def test_declared_body_net_must_be_a_port(tmp_path):
    drawing = nmos_in_ring()
    drawing.label("GND", -1.25, 1.0)
    only(check(drawing, tmp_path, {"substrate": "VSS"}), "declared substrate net VSS is no port")


def test_garbled_gds_cannot_be_checked(tmp_path):
    path = tmp_path / "cell.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"\xff" * 40)
    with pytest.raises(rule.RuleError, match="cannot read"):
        rule.check(path, "cell", {"substrate": "VSS"})


def test_missing_gds_and_missing_cell_cannot_be_checked(tmp_path):
    with pytest.raises(rule.RuleError, match="no GDS"):
        rule.check(tmp_path / "none.gds", "none", {"substrate": "VSS"})
    path = nmos_in_ring().write(tmp_path)
    with pytest.raises(rule.RuleError, match="no cell of that name"):
        rule.check(path, "other", {"substrate": "VSS"})
    with pytest.raises(rule.RuleError, match="unknown device places pwell"):
        rule.check(path, "cell", {"pwell": "VSS"})


def test_folder_run_against_the_list(tmp_path, capsys):
    drawing = nmos_in_ring()
    drawing.label("VSS", -1.25, 1.0)
    drawing.write(tmp_path)
    listing = tmp_path / "cells.toml"

    listing.write_text('[cell]\nsubstrate = "VSS"\n')
    assert rule.main(["--cells", str(listing), str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "rings: PASS"

    listing.write_text('[cell]\nsubstrate = "VSS"\n[other]\nsubstrate = "VSS"\n')
    assert rule.main(["--cells", str(listing), str(tmp_path)]) == 1
    assert "FAIL other: listed but not built" in capsys.readouterr().out

    listing.write_text('[other]\nsubstrate = "VSS"\n')
    assert rule.main(["--cells", str(listing), str(tmp_path)]) == 1
    assert "FAIL cell: built but not in the cell list" in capsys.readouterr().out

    listing.write_text('[cell\nsubstrate = "VSS"\n')
    assert rule.main(["--cells", str(listing), str(tmp_path)]) == 1
    assert "cannot read the cell list" in capsys.readouterr().out

    (tmp_path / "garbled.gds").write_bytes(b"not a layout")
    listing.write_text('[cell]\nsubstrate = "VSS"\n[garbled]\nsubstrate = "VSS"\n')
    assert rule.main(["--cells", str(listing), str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "FAIL garbled: cannot read" in out and out.splitlines()[-1] == "rings: FAIL"


def test_empty_folder_fails(tmp_path):
    lines, passed = rule.run({"cell": {"substrate": "VSS"}}, tmp_path)
    assert not passed and "no GDS" in lines[0]


@pytest.fixture(scope="module")
def drawn_array(tmp_path_factory):
    folder = tmp_path_factory.mktemp("drawn")
    paths = {}
    for ring in (True, False):
        array = Array("pair", Device("nfet_g5v0d10v5", w=1.0, l=1.0), ["DABD"],
                      {"A": Terminal("N1", "X", "A", "VSS"), "B": Terminal("N2", "Y", "B", "VSS")},
                      ring=ring)
        paths[ring], _ = array.layout().build(folder / ("ring" if ring else "bare"))
    return paths


def test_library_array_drawn_by_magic(drawn_array):
    assert rule.check(drawn_array[True], "pair", {"substrate": "VSS"}) == []
    only(rule.check(drawn_array[False], "pair", {"substrate": "VSS"}),
         "is not enclosed by a closed p-tap ring")
    only(rule.check(drawn_array[True], "pair", {"substrate": "X"}),
         "is wired to VSS through metal, not to its declared body net X")


def test_library_array_with_a_gap_cut_in_its_ring(drawn_array, tmp_path):
    # a 1 um gap through every layer of the right side, where no strap crosses the ring
    layout = db.Layout()
    layout.read(str(drawn_array[True]))
    top = layout.cell("pair")
    layout.flatten(top.cell_index(), -1, True)
    right = top.bbox().right
    middle = top.bbox().center().y
    cut = db.Region(db.Box(right - 600, middle - 500, right + 10, middle + 500))
    for info in layout.layer_infos():
        index = layout.layer(info)
        shapes = db.Region(top.shapes(index))
        if shapes.is_empty():
            continue
        top.shapes(index).clear()
        top.shapes(index).insert(shapes - cut)
    path = tmp_path / "pair.gds"
    layout.write(str(path))
    only(rule.check(path, "pair", {"substrate": "VSS"}),
         "is not enclosed by a closed p-tap ring: the p-tap around it is open")
