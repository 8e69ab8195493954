import argparse
import sys
import tomllib
from pathlib import Path

import klayout.db as db

# sky130 GDS layer and datatype
LAYERS = {
    "nwell": (64, 20),
    "dnwell": (64, 18),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvi": (75, 20),
}

# only metal, vias and contacts carry a ring to its net: tap, diffusion, well and substrate never do
CONDUCTORS = ["licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "via4", "met5"]
STACK = list(zip(CONDUCTORS, CONDUCTORS[1:]))

# text of a label or of a pin on each conductor
TEXT_DATATYPES = (5, 16)
LABELLED = ["li", "met1", "met2", "met3", "met4", "met5"]

# where a device sits, the ring it needs and the name of its device kind
PLACES = {
    "substrate": ("p-tap", "nfet"),
    "isolated": ("p-tap", "nfet"),
    "nwell": ("n-tap", "pfet"),
}
ARTICLE = {"n-tap": "an", "p-tap": "a"}
# nets a cell can declare: one for each place, and the tie of a deep n-well
DECLARED = list(PLACES) + ["deep_nwell"]
# a cell with no device at all, such as a MIM capacitor, declares this instead of body nets
NO_DEVICES = {"devices": "none"}

# the library fills every side of a ring with contacts at the kit's least pitch, so a
# longer stretch without one is a contact strip left out or cut
CONTACT_STRETCH = 1.0


class RuleError(Exception):
    """The rule could not run on its input, which is never a pass."""


def read(path, name):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{name}: no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{name}: cannot read {path}: {error}") from None
    top = layout.cell(name)
    if top is None:
        raise RuleError(f"{name}: {path} holds no cell of that name")
    return layout, top


def top_labels(layout, top):
    """Port labels of the cell itself, as (net, conductor, point); labels in subcells are
    not the cell's ports."""
    labels = []
    for conductor in LABELLED:
        number = LAYERS[conductor][0]
        for datatype in TEXT_DATATYPES:
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            for shape in top.shapes(index).each(db.Shapes.STexts):
                text = shape.text
                labels.append((text.string, conductor, db.Point(text.x, text.y)))
    return labels


class Cell:
    def __init__(self, path, name):
        self.name = name
        self.layout, top = read(path, name)
        self.labels = top_labels(self.layout, top)
        self.layout.flatten(top.cell_index(), -1, True)
        self.top = top
        self.dbu = self.layout.dbu
        self.regions = {}

    def region(self, name):
        if name not in self.regions:
            index = self.layout.find_layer(*LAYERS[name])
            shapes = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
            self.regions[name] = shapes.merged()
        return self.regions[name]

    def nets(self):
        iterator = db.RecursiveShapeIterator(self.layout, self.top, [])
        self.extractor = db.LayoutToNetlist(iterator)
        self.conductors = {}
        for name in CONDUCTORS:
            self.conductors[name] = self.extractor.make_layer(self.layout.layer(*LAYERS[name]), name)
            self.extractor.connect(self.conductors[name])
        for lower, upper in STACK:
            self.extractor.connect(self.conductors[lower], self.conductors[upper])
        self.extractor.extract_netlist()

    def net_at(self, conductor, point):
        net = self.extractor.probe_net(self.conductors[conductor], point)
        return None if net is None else net.cluster_id

    def where(self, box):
        centre = box.center()
        return f"({centre.x * self.dbu:.2f}, {centre.y * self.dbu:.2f}) um"


def holes_around(ring, region):
    """The holes of a ring polygon that hold the whole of a region."""
    found = []
    for hole in db.Region(ring).holes().each():
        if region.not_inside(db.Region(hole)).is_empty():
            found.append(hole)
    return found


def sides(ring, hole):
    """The four sides of a ring without its corners, each with the axis it runs along."""
    outer, inner = ring.bbox(), hole.bbox()
    boxes = {"bottom": (db.Box(inner.left, outer.bottom, inner.right, inner.bottom), 0),
             "right": (db.Box(inner.right, inner.bottom, outer.right, inner.top), 1),
             "top": (db.Box(inner.left, inner.top, inner.right, outer.top), 0),
             "left": (db.Box(outer.left, inner.bottom, inner.left, inner.top), 1)}
    return {side: (db.Region(ring) & db.Region(box), box, axis) for side, (box, axis) in boxes.items()}


def longest_stretch(cuts, box, axis):
    """Longest stretch of a side, along its axis, that no contact covers."""
    low, high = (box.left, box.right) if axis == 0 else (box.bottom, box.top)
    spans = sorted((cut.bbox().left, cut.bbox().right) if axis == 0 else (cut.bbox().bottom, cut.bbox().top)
                   for cut in cuts.each())
    longest, reached = 0, low
    for start, end in spans:
        longest = max(longest, start - reached)
        reached = max(reached, end)
    return max(longest, high - reached)


def check_ring(cell, ring, hole, ring_kind, body, subject, ports):
    contacts = cell.region("licon").interacting(db.Region(ring))
    failures = []
    for side, (strip, box, axis) in sides(ring, hole).items():
        cuts = contacts.interacting(strip)
        if cuts.is_empty():
            failures.append(f"the {ring_kind} ring around {subject} has no contact on its {side} side")
            continue
        stretch = longest_stretch(cuts, box, axis) * cell.dbu
        if stretch > CONTACT_STRETCH + 1e-9:
            failures.append(f"the {ring_kind} ring around {subject} has {stretch:.2f} um without a contact "
                            f"on its {side} side, more than {CONTACT_STRETCH:g} um")

    # every contact of the ring must reach the body net
    astray = {}
    for cut in contacts.each():
        net = cell.net_at("licon", cut.bbox().center())
        reached = sorted(port for port, found in ports.items() if net in found)
        if body not in reached:
            astray[cut.bbox()] = reached
    if not astray:
        return failures
    names = sorted({name for reached in astray.values() for name in reached})
    wired = ", ".join(names) if names else "no port"
    if len(astray) == contacts.count():
        failures.append(f"the {ring_kind} ring around {subject} is wired to {wired} through metal, "
                        f"not to its declared body net {body}")
    else:
        first = min(astray, key=lambda box: (box.left, box.bottom))
        failures.append(f"{len(astray)} of the {contacts.count()} contacts of the {ring_kind} ring around "
                        f"{subject} reach {wired} through metal, not {body}, the first at {cell.where(first)}")
    return failures


def enclosing(polygons, region):
    """The polygon of a merged layer that holds the whole of a region, or None."""
    for polygon in polygons.each():
        if region.not_inside(db.Region(polygon)).is_empty():
            return db.Region(polygon)
    return None


def rings_around(cell, taps, ring_kind, device, subject, explain=True):
    """Closed rings of one kind around a device region, or a failure that says why
    there is none."""
    alone = db.Region(device)
    rings = [(ring, hole) for ring in taps[ring_kind].each() for hole in holes_around(ring, alone)]
    if rings:
        return rings, None
    other = "p-tap" if ring_kind == "n-tap" else "n-tap"
    reason = ""
    if explain and any(holes_around(ring, alone) for ring in taps[other].each()):
        reason = f": it sits in {ARTICLE[other]} {other} ring"
    elif explain and any(device.bbox().inside(ring.bbox()) for ring in taps[ring_kind].each()):
        reason = f": the {ring_kind} around it is open"
    return [], f"{subject} is not enclosed by a closed {ring_kind} ring{reason}"


def check(path, name, bodies):
    """Failures of the ring rule on one cell, given the body net that the cell declares
    for each place a device can sit (substrate, nwell, isolated) and for the tie of a
    deep n-well (deep_nwell)."""
    if bodies == NO_DEVICES:
        return check_bare(Cell(path, name), name)
    unknown = sorted(set(bodies) - set(DECLARED))
    if unknown:
        raise RuleError(f"{name}: unknown device places {', '.join(unknown)} (known: {', '.join(DECLARED)})")
    cell = Cell(path, name)

    gates = cell.region("poly") & cell.region("diff")
    thick = gates & cell.region("hvi")
    devices = cell.region("diff").interacting(thick)
    if devices.is_empty():
        return [f"{name}: holds no thick-oxide device, so no ring can be checked"]

    # a port is one net, or two pins that only the substrate joins would pass as one
    cell.nets()
    ports = {}
    failures = []
    for net, conductor, point in cell.labels:
        found = cell.net_at(conductor, point)
        if found is None:
            failures.append(f"{name}: port {net} at {cell.where(db.Box(point, point))} lies on no {conductor}")
            continue
        ports.setdefault(net, set()).add(found)
    for net, found in sorted(ports.items()):
        if len(found) > 1:
            failures.append(f"{name}: port {net} labels {len(found)} nets that no metal joins")

    nwell, dnwell = cell.region("nwell"), cell.region("dnwell")
    taps = {"n-tap": cell.region("tap") & cell.region("nsdm"), "p-tap": cell.region("tap") & cell.region("psdm")}
    for device in devices.each():
        alone = db.Region(device)
        where = cell.where(device.bbox())
        # the well that holds the device, which its ring must sit in too
        place, holder = "substrate", None
        for wells, inside, edge in ((nwell, "nwell", "an n-well"), (dnwell, "isolated", "a deep n-well")):
            if not alone.interacting(wells).is_empty():
                place, holder = inside, enclosing(wells, alone)
                if holder is None:
                    failures.append(f"{name}: device region at {where} straddles {edge} edge")
                break
        if place != "substrate" and holder is None:
            continue
        ring_kind, kind = PLACES[place]
        subject = f"the {kind} region at {where}"

        needed = [(place, ring_kind, subject)]
        if place == "isolated":
            needed.append(("deep_nwell", "n-tap", f"the deep n-well around {subject}"))
        for declared, ring_kind, around in needed:
            body = bodies.get(declared)
            if body is None:
                failures.append(f"{name}: declares no {declared} net, so {around} cannot be traced")
                continue
            if body not in ports:
                failures.append(f"{name}: its declared {declared} net {body} is no port of the cell")
                continue
            rings, missing = rings_around(cell, taps, ring_kind, device, around,
                                          explain=declared != "deep_nwell")
            if missing:
                failures.append(f"{name}: {missing}")
            for ring, hole in rings:
                failures += [f"{name}: {text}" for text in
                             placement(ring, ring_kind, declared, around, holder, nwell)]
                failures += [f"{name}: {text}" for text in
                             check_ring(cell, ring, hole, ring_kind, body, around, ports)]
    return list(dict.fromkeys(failures))


def check_bare(cell, name):
    """A cell declared with no devices passes only when no gate of any oxide is drawn in it."""
    gates = cell.region("poly") & cell.region("diff")
    if gates.is_empty():
        return []
    return [f"{name}: declared with no devices, but holds a gate at {cell.where(gates.bbox())}"]


def placement(ring, ring_kind, declared, subject, holder, nwell):
    """A ring must sit in the well that holds the devices it ties: an n-tap ring in their
    own n-well, a p-tap ring out of every n-well, and that of an isolated p-well inside
    its deep n-well."""
    region = db.Region(ring)
    if declared == "nwell" and not region.not_inside(holder).is_empty():
        return [f"the n-tap ring around {subject} does not lie in the n-well of its devices"]
    if declared == "deep_nwell" and not region.not_inside(nwell).is_empty():
        return [f"the n-tap ring around {subject} does not lie in an n-well"]
    if ring_kind == "p-tap" and not region.interacting(nwell).is_empty():
        return [f"the p-tap ring around {subject} lies in an n-well"]
    if declared == "isolated" and not region.not_inside(holder).is_empty():
        return [f"the p-tap ring around {subject} leaves its deep n-well"]
    return []


def load_list(path):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RuleError(f"cannot read the cell list {path}: {error}") from None
    if not table:
        raise RuleError(f"the cell list {path} names no cell")
    for name, bodies in table.items():
        if not isinstance(bodies, dict) or not bodies or \
                not all(isinstance(net, str) and net for net in bodies.values()):
            raise RuleError(f"{path}: cell {name} must map device places to body nets")
    return table


def run(listed, folder):
    """Checks every GDS in a folder against the list, and returns the report lines and
    whether every cell passed."""
    folder = Path(folder)
    built = {path.stem: path for path in sorted(folder.glob("*.gds"))}
    lines = []
    passed = True
    if not built:
        return [f"FAIL no GDS in {folder}"], False
    for name in sorted(set(built) | set(listed)):
        if name not in listed:
            lines.append(f"FAIL {name}: built but not in the cell list, so its body nets are unknown")
            passed = False
            continue
        if name not in built:
            lines.append(f"FAIL {name}: listed but not built in {folder}")
            passed = False
            continue
        try:
            failures = check(built[name], name, listed[name])
        except RuleError as error:
            failures = [str(error)]
        if failures:
            passed = False
            lines += [f"FAIL {text}" for text in failures]
        else:
            lines.append(f"PASS {name}")
    return lines, passed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="guard_ring.py")
    parser.add_argument("--cells", required=True, help="TOML list of cells and their body nets")
    parser.add_argument("folder", help="folder of built GDS files")
    args = parser.parse_args(argv)
    try:
        lines, passed = run(load_list(args.cells), args.folder)
    except RuleError as error:
        lines, passed = [f"FAIL {error}"], False
    for line in lines:
        print(line)
    print("rings: PASS" if passed else "rings: FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
