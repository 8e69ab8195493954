from dataclasses import dataclass, replace
from pathlib import Path

from bayline import magic, tech

DUMMY = "D"
TERMINALS = ("d", "g", "s")
POLY = "poly"
POLY_CONTACT = "polycont"
LI = "locali"
MCON = "mcon"
METAL1 = "metal1"
VIA1 = "via1"
METAL2 = "metal2"
METAL3 = "metal3"
MIMCAP = "mimcap"
MIMCC = "mimcc"
METAL4 = "metal4"


def g(name):
    return tech.grid(name)


def um(count):
    return round(count * tech.GRID, 6)


@dataclass
class Finger:
    device: str
    row: int
    index: int
    x0: int
    x1: int
    y0: int
    y1: int
    drain_left: bool
    drain: str
    gate: str
    source: str

    @property
    def dummy(self):
        return self.device == DUMMY

    @property
    def centre(self):
        return (um(self.x0 + self.x1) / 2, um(self.y0 + self.y1) / 2)


@dataclass
class Label:
    net: str
    layer: str
    box: tuple
    index: int
    use: str


# boxes are counted in grid steps, which are Magic's internal units under the kit's startup file
class Layout:
    def __init__(self, name, kind=None):
        self.name = name
        self.kind = kind
        self.layers = tech.DEVICES[kind] if kind else {}
        self.boxes = {}
        self.labels = []
        self.fingers = []
        self.ports = []
        self.ring_outline = None
        self.ring_width = 0

    def add(self, layer, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"empty {layer} box {x0} {y0} {x1} {y1}")
        self.boxes.setdefault(layer, []).append((x0, y0, x1, y1))

    def paint_order(self):
        kinds = tech.DEVICES.values()
        order = [kind[name] for name in ("well", "diff", "tap", "gate") for kind in kinds]
        order += [POLY, LI, METAL1, METAL2, METAL3, MIMCAP, METAL4]
        order += [kind[name] for name in ("contact", "tap_contact") for kind in kinds]
        order += [POLY_CONTACT, MCON, VIA1, MIMCC]
        unknown = sorted(set(self.boxes) - set(order))
        if unknown:
            raise ValueError(f"{self.name}: no paint order for {', '.join(unknown)}")
        return [layer for layer in dict.fromkeys(order) if layer and layer in self.boxes]

    def extent(self):
        every = [box for boxes in self.boxes.values() for box in boxes]
        return (min(box[0] for box in every), min(box[1] for box in every),
                max(box[2] for box in every), max(box[3] for box in every))

    @property
    def bbox(self):
        return tuple(um(value) for value in self.extent())

    @property
    def width(self):
        x0, _, x1, _ = self.extent()
        return um(x1 - x0)

    @property
    def height(self):
        _, y0, _, y1 = self.extent()
        return um(y1 - y0)

    @property
    def area_um2(self):
        return round(self.width * self.height, 6)

    def centroid(self, device):
        chosen = [finger.centre for finger in self.fingers if finger.device == device]
        if not chosen:
            raise ValueError(f"no finger of device {device}")
        return (sum(x for x, _ in chosen) / len(chosen), sum(y for _, y in chosen) / len(chosen))

    def place(self, other, x, y):
        """Paints another layout into this one with its lower left corner at (x, y) in grid
        steps, and returns the shift. Its fingers come along, its labels do not."""
        x0, y0, _, _ = other.extent()
        dx, dy = x - x0, y - y0
        for layer, boxes in other.boxes.items():
            for box in boxes:
                self.add(layer, box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)
        for finger in other.fingers:
            self.fingers.append(replace(finger, x0=finger.x0 + dx, x1=finger.x1 + dx,
                                        y0=finger.y0 + dy, y1=finger.y1 + dy))
        return dx, dy

    def port(self, net):
        found = [label for label in self.labels if label.net == net]
        if len(found) != 1:
            raise ValueError(f"{self.name} has {len(found)} ports named {net}")
        return found[0]

    def tcl(self, gds_path=None, mag_dir="."):
        text = [magic.new_cell(self.name)]
        for layer in self.paint_order():
            for x0, y0, x1, y1 in self.boxes[layer]:
                text.append(magic.paint(layer, um(x0), um(y0), um(x1), um(y1)))
        for label in self.labels:
            x0, y0, x1, y1 = (um(value) for value in label.box)
            text.append(magic.port(label.net, label.layer, x0, y0, x1, y1, label.index,
                                   use=label.use))
        text.append(magic.save(self.name, mag_dir))
        if gds_path is not None:
            text.append(magic.write_gds(gds_path))
        return "".join(text)

    def build(self, directory, extra=""):
        directory = Path(directory)
        gds = directory / f"{self.name}.gds"
        log = magic.run(self.tcl(gds_path=gds, mag_dir=directory) + extra, directory,
                        expect=[gds, directory / f"{self.name}.mag"], name=self.name)
        return gds, log


class Sizes:
    def __init__(self, kind, w, l):
        self.w = w
        self.l = l
        self.contact = g("licon.1")
        self.mcon = g("ct.1")
        self.via = tech.steps(tech.via1_size())
        self.half = self.via // 2
        self.via_metal1 = tech.steps(tech.via1_metal1_extension())
        self.via_metal2 = tech.steps(tech.via1_metal2_extension())

        # gate pad, kept clear of the drain and source straps that pass it
        self.pad = max(self.via, self.mcon + 2 * g("m1.5"))
        room = (l - self.pad) // 2
        self.gate_contact = max(g("licon.11"), g("m1.2") + self.half - self.contact // 2 - room)
        self.inset = max(0, g("m1.2") + self.half - self.gate_contact - self.contact // 2)

        # channel direction
        self.shared = 2 * self.gate_contact + self.contact
        self.end = max(g("poly.7"), self.gate_contact + self.contact + g("licon.5a"))
        self.gap = g("difftap.15a")

        # width direction
        self.contact_inset = g("licon.5c")
        self.head_offset = max(tech.steps(tech.poly_contact_to_diffusion(kind)),
                               g("li.3") + g("li.5") - self.contact_inset,
                               g("m1.2") + g("m1.4") + g("m1.5") - self.contact_inset)
        self.head_contact = max(self.contact, self.mcon)
        self.head = self.head_offset + self.head_contact + g("licon.8")
        self.overhang = g("poly.8")
        self.bus_pitch = self.via + g("m2.2")

        # ring cross-section
        self.ring = self.contact + 2 * g("licon.7")
        self.ring_li_inset = (self.ring - (self.contact + 2 * g("li.5"))) // 2
        self.ring_metal_inset = (self.ring - (self.mcon + 2 * g("m1.5"))) // 2
        self.ring_contact_inset = g("licon.7")
        self.ring_mcon_inset = (self.ring - self.mcon) // 2


def validate(name, kind, w, l, rows, terminals, rail, ports):
    if kind not in tech.DEVICES:
        raise ValueError(f"unknown device kind {kind!r}")
    if not name or not name.replace("_", "").isalnum():
        raise ValueError(f"bad cell name {name!r}")
    try:
        w_steps, l_steps = tech.steps(w), tech.steps(l)
    except ValueError as error:
        raise ValueError(f"finger size off grid: {error}") from None
    if w_steps < max(g("difftap.2"), g("difftap.14")):
        raise ValueError(f"finger width {w} um is under the minimum")
    if l_steps < g("poly.1b"):
        raise ValueError(f"finger length {l} um is under the thick-oxide minimum")
    if isinstance(rows, str) or not 1 <= len(rows) <= 2:
        raise ValueError("rows must be a list of one or two patterns")
    if not rail or not isinstance(rail, str):
        raise ValueError("the rail net must be named")
    if DUMMY in terminals:
        raise ValueError(f"{DUMMY} is the dummy and takes no terminals")

    letters = set()
    for pattern in rows:
        if not pattern or not pattern.isalpha():
            raise ValueError(f"bad row pattern {pattern!r}")
        letters.update(pattern)
    missing = sorted(letters - set(terminals) - {DUMMY})
    if missing:
        raise ValueError("pattern names devices without terminals: " + ", ".join(missing))
    unused = sorted(set(terminals) - letters)
    if unused:
        raise ValueError("devices with no finger in the pattern: " + ", ".join(unused))

    for device, nets in terminals.items():
        if set(nets) != set(TERMINALS):
            raise ValueError(f"device {device} needs exactly d, g and s")
        for net in nets.values():
            if not net or not isinstance(net, str) or not net.replace("_", "").isalnum():
                raise ValueError(f"device {device} has a bad net name {net!r}")

    nets = net_order(terminals, rail)
    if ports is not None and sorted(ports) != sorted(nets):
        raise ValueError(f"ports {list(ports)} differ from the nets {nets}")
    return w_steps, l_steps


def net_order(terminals, rail):
    nets = []
    for device in terminals.values():
        for side in TERMINALS:
            if device[side] != rail and device[side] not in nets:
                nets.append(device[side])
    return nets + [rail]


def bus_order(terminals, rail):
    gates = [device["g"] for device in terminals.values()]
    nets = net_order(terminals, rail)[:-1]
    return sorted(nets, key=lambda net: (net not in gates, nets.index(net)))


def orient(pattern, terminals, rail):
    nets = []
    for letter in pattern:
        if letter == DUMMY:
            nets.append((rail, rail, False))
        else:
            nets.append((terminals[letter]["d"], terminals[letter]["s"], True))

    def sides(i, drain_left):
        drain, source, _ = nets[i]
        return (drain, source) if drain_left else (source, drain)

    # most shared regions first, then most shared drains
    def junction(i, state, previous):
        shared = sides(i - 1, previous)[1] == sides(i, state)[0]
        drains = shared and nets[i][2] and nets[i - 1][2] and state and not previous
        return (int(shared), int(bool(drains)))

    def add(*totals):
        return tuple(sum(values) for values in zip(*totals))

    scores = [{False: (0, 0), True: (0, 0)}]
    back = [{}]
    for i in range(1, len(nets)):
        scores.append({})
        back.append({})
        for state in (False, True):
            best = max(((add(scores[i - 1][previous], junction(i, state, previous)), previous)
                        for previous in (False, True)), key=lambda option: option[0])
            scores[i][state], back[i][state] = best

    def path(last, state):
        chosen = [state]
        for i in range(last, 0, -1):
            state = back[i][state]
            chosen.append(state)
        return chosen[::-1]

    state = max((False, True), key=lambda option: scores[-1][option])
    best = scores[-1][state]
    chosen = path(len(nets) - 1, state)

    # a palindrome takes a mirror-image orientation where it shares as much, so that
    # devices placed about the centre keep one centroid
    count = len(nets)
    half = count // 2
    if count < 3 or pattern != pattern[::-1]:
        return chosen
    options = []
    for state in (False, True):
        middles = [None] if count % 2 == 0 else [False, True]
        for middle in middles:
            left = path(half - 1, state)
            full = left + ([] if middle is None else [middle]) + [not value for value in left[::-1]]
            total = add(*(junction(i, full[i], full[i - 1]) for i in range(1, count)))
            options.append((total, full))
    total, mirrored = max(options, key=lambda option: option[0])
    return mirrored if total >= best else chosen


def place_row(pattern, terminals, rail, sizes):
    orientation = orient(pattern, terminals, rail)
    fingers = []
    for index, (letter, drain_left) in enumerate(zip(pattern, orientation)):
        nets = {"d": rail, "g": rail, "s": rail} if letter == DUMMY else terminals[letter]
        left, right = (nets["d"], nets["s"]) if drain_left else (nets["s"], nets["d"])
        fingers.append(dict(device=letter, index=index, drain_left=drain_left, left=left,
                            right=right, drain=nets["d"], gate=nets["g"], source=nets["s"]))

    regions = []
    segments = []
    start = 0
    x = 0
    for i, finger in enumerate(fingers):
        if i == 0:
            x = sizes.end
            regions.append((finger["left"], x - sizes.gate_contact - sizes.contact))
        elif fingers[i - 1]["right"] == finger["left"]:
            regions.append((finger["left"], x + sizes.gate_contact))
            x += sizes.shared
        else:
            regions.append((fingers[i - 1]["right"], x + sizes.gate_contact))
            segments.append((start, x + sizes.end))
            start = x + sizes.end + sizes.gap
            x = start + sizes.end
            regions.append((finger["left"], x - sizes.gate_contact - sizes.contact))
        finger["x0"], finger["x1"] = x, x + sizes.l
        x += sizes.l
    regions.append((fingers[-1]["right"], x + sizes.gate_contact))
    segments.append((start, x + sizes.end))
    return fingers, regions, segments, x + sizes.end


class Row:
    def __init__(self, kind, sizes, rail):
        self.layers = tech.DEVICES[kind]
        self.sizes = sizes
        self.rail = rail
        self.boxes = {}
        self.outward = []
        self.buses = {}
        self.straps = {}
        self.fingers = []

    def add(self, layer, x0, y0, x1, y1):
        self.boxes.setdefault(layer, []).append([x0, y0, x1, y1])

    def draw(self, fingers, regions, segments, shift, bus_nets):
        size = self.sizes
        w = size.w
        diff, gate = self.layers["diff"], self.layers["gate"]

        # diffusion and gates
        for x0, x1 in segments:
            self.add(diff, x0 + shift, 0, x1 + shift, w)
        for finger in fingers:
            finger["x0"] += shift
            finger["x1"] += shift
            self.add(gate, finger["x0"], 0, finger["x1"], w)

        # buses over the diffusion, beside the inner gate heads
        column_bottom = size.contact_inset - g("m1.5")
        column_top = w - size.contact_inset + g("m1.5")
        height = len(bus_nets) * size.via + (len(bus_nets) - 1) * g("m2.2")
        top = column_top - size.via_metal1
        if top - height < column_bottom + size.via_metal1:
            top = column_bottom + size.via_metal1 + height
        for i, net in enumerate(bus_nets):
            y1 = top - i * size.bus_pitch
            self.buses[net] = [None, y1 - size.via, None, y1]

        vias = []
        for net, x0 in regions:
            vias += self.draw_region(net, x0 + shift, column_bottom, column_top)
        for finger in fingers:
            vias += self.draw_gate(finger)

        # every bus of the row runs the full span of the straps
        self.fingers = fingers
        if not vias:
            return
        left = min(x0 for x0, _ in vias) - size.via_metal2
        right = max(x1 for _, x1 in vias) + size.via_metal2
        for bus in self.buses.values():
            bus[0], bus[2] = left, right

    def draw_region(self, net, x0, column_bottom, column_top):
        size = self.sizes
        x1 = x0 + size.contact
        middle = x0 + size.contact // 2
        bottom, top = size.contact_inset, size.w - size.contact_inset
        self.add(self.layers["contact"], x0, bottom, x1, top)
        self.add(LI, x0, bottom - g("li.5"), x1, top + g("li.5"))
        self.add(MCON, x0, bottom, x1, top)
        strap = [middle - size.half, column_bottom, middle + size.half, column_top]
        if net == self.rail:
            self.outward.append(strap)
            return []
        self.straps.setdefault(net, []).append(middle)
        return [self.via_on(net, strap)]

    def via_on(self, net, strap):
        size = self.sizes
        _, y0, _, y1 = self.buses[net]
        strap[1] = min(strap[1], y0 - size.via_metal1)
        strap[3] = max(strap[3], y1 + size.via_metal1)
        self.add(METAL1, *strap)
        self.add(VIA1, strap[0], y0, strap[2], y1)
        return (strap[0], strap[2])

    def draw_gate(self, finger):
        size = self.sizes
        x0, x1, w = finger["x0"], finger["x1"], size.w
        middle = (x0 + x1) // 2

        # heads face the buses, or the ring where the gate is on the rail
        inner = finger["gate"] != self.rail
        if inner:
            self.add(POLY, x0, w, x1, w + size.head)
            self.add(POLY, x0, -size.overhang, x1, 0)
            base = w + size.head_offset
        else:
            self.add(POLY, x0, -size.head, x1, 0)
            self.add(POLY, x0, w, x1, w + size.overhang)
            base = -size.head_offset - size.head_contact
        top = base + size.head_contact

        contact_x0 = x0 + g("licon.8a")
        contact_x1 = x1 - g("licon.8a")
        self.add(POLY_CONTACT, contact_x0, base, contact_x1, top)
        self.add(LI, contact_x0 - g("li.5"), base, contact_x1 + g("li.5"), top)
        pad_x0, pad_x1 = x0 + size.inset, x1 - size.inset
        self.add(MCON, pad_x0 + g("m1.5"), base, pad_x1 - g("m1.5"), top)
        self.add(METAL1, pad_x0, base - g("m1.4"), pad_x1, top + g("m1.4"))

        strap = [middle - size.half, base - g("m1.4"), middle + size.half, top + g("m1.4")]
        if not inner:
            self.outward.append(strap)
            return []
        return [self.via_on(finger["gate"], strap)]

    def placed(self, base, mirrored):
        def move(box):
            x0, y0, x1, y1 = box
            if mirrored:
                return (x0, base - y1, x1, base - y0)
            return (x0, base + y0, x1, base + y1)

        boxes = {layer: [move(box) for box in items] for layer, items in self.boxes.items()}
        buses = {net: move(box) for net, box in self.buses.items()}
        outward = [move(box) for box in self.outward]
        return boxes, buses, outward


CATEGORIES = {
    "diffusion": ("diff", "gate", "contact"),
    "poly": (POLY, "gate", POLY_CONTACT),
    "poly_contact": (POLY_CONTACT,),
    "li": (LI, "contact", POLY_CONTACT, MCON),
    "metal1": (METAL1, MCON, VIA1),
    "metal2": (METAL2, VIA1),
}


def category_layers(layers, category):
    return [layers.get(name, name) for name in CATEGORIES[category]]


def reach(boxes, layers, category, axis, upper):
    values = [box[axis + 2] if upper else box[axis]
              for layer in category_layers(layers, category) for box in boxes.get(layer, ())]
    if not values:
        return None
    return max(values) if upper else min(values)


def row_spacing(kind):
    spacing = [("diffusion", "diffusion", g("difftap.15a")),
               ("poly", "poly", g("poly.2")),
               ("poly_contact", "diffusion", tech.steps(tech.poly_contact_to_diffusion(kind))),
               ("poly", "diffusion", g("poly.4")),
               ("li", "li", g("li.3")),
               ("metal1", "metal1", g("m1.2")),
               ("metal2", "metal2", g("m2.2"))]
    return spacing + [(b, a, value) for a, b, value in spacing if a != b]


def ring_clearance(kind, sizes):
    return {"diffusion": tech.steps(tech.diffusion_to_tap(kind)),
            "poly": g("poly.5"),
            "poly_contact": tech.steps(tech.poly_contact_to_tap(kind)),
            "li": g("li.3") - sizes.ring_li_inset,
            "metal1": g("m1.2") - sizes.ring_metal_inset}


def array_cell(name, kind, w, l, rows, terminals, rail, ring=True, ports=None):
    w_steps, l_steps = validate(name, kind, w, l, rows, terminals, rail, ports)
    sizes = Sizes(kind, w_steps, l_steps)
    layout = Layout(name, kind)
    layers = layout.layers
    order = bus_order(terminals, rail)

    # rows, each centred on x = 0
    drawn = []
    for pattern in rows:
        fingers, regions, segments, width = place_row(pattern, terminals, rail, sizes)
        used = {finger[side] for finger in fingers for side in ("drain", "gate", "source")}
        row = Row(kind, sizes, rail)
        row.draw(fingers, regions, segments, -(width // 2), [net for net in order if net in used])
        drawn.append(row)

    # the second row is mirrored so that both rows turn their bus side inwards
    bases = [0]
    if len(drawn) == 2:
        base = 0
        for first, second, value in row_spacing(kind):
            top = reach(drawn[0].boxes, layers, first, 1, True)
            other = reach(drawn[1].boxes, layers, second, 1, True)
            if top is not None and other is not None:
                base = max(base, top + other + value)
        bases.append(base)

    buses, outward = [], []
    for index, (row, base) in enumerate(zip(drawn, bases)):
        mirrored = index == 1
        boxes, row_buses, row_outward = row.placed(base, mirrored)
        for layer, items in boxes.items():
            for box in items:
                layout.add(layer, *box)
        buses.append(row_buses)
        outward += [(box, mirrored) for box in row_outward]
        y0, y1 = (base - sizes.w, base) if mirrored else (base, base + sizes.w)
        for finger in row.fingers:
            layout.fingers.append(Finger(finger["device"], index, finger["index"],
                                         finger["x0"], finger["x1"], y0, y1,
                                         finger["drain_left"], finger["drain"],
                                         finger["gate"], finger["source"]))

    join_rows(layout, buses, [box for box, _ in outward], sizes)
    for row_buses in buses:
        for box in row_buses.values():
            layout.add(METAL2, *box)

    ring_metal = draw_ring(layout, sizes, ring_outline(layout, sizes), ring)

    # rail straps run out across the ring metal
    for (x0, y0, x1, y1), upward in outward:
        if upward:
            layout.add(METAL1, x0, y0, x1, ring_metal[3])
        else:
            layout.add(METAL1, x0, ring_metal[1], x1, y1)

    # ports on the bus metal and the ring metal
    layout.ports = list(ports) if ports is not None else net_order(terminals, rail)
    for index, net in enumerate(layout.ports, start=1):
        if net == rail:
            rail_label(layout, sizes, ring_metal, rail, index)
            continue
        row = next(i for i, row_buses in enumerate(buses) if net in row_buses)
        x0, y0, x1, y1 = buses[row][net]
        x = label_x(drawn[row].straps.get(net), x0, x1, sizes.via)
        layout.labels.append(Label(net, METAL2, (x, y0, x + sizes.via, y1), index, "signal"))
    return layout


def label_x(straps, left, right, width):
    # a port sits where its drain current enters the bus, at the strap nearest the centroid of
    # the drain straps, so that no DC current runs along a bus that also feeds gates
    if not straps:
        return (left + right - width) // 2
    centre = sum(straps) / len(straps)
    nearest = min(straps, key=lambda x: (abs(x - centre), x))
    return nearest - width // 2


def join_rows(layout, buses, straps, sizes):
    if len(buses) < 2:
        return
    shared = [net for net in buses[0] if net in buses[1]]
    if not shared:
        return
    start = max(box[2] for box in layout.boxes[METAL1] + straps) + g("m1.2")
    for i, net in enumerate(shared):
        x0 = start + i * (sizes.via + g("m1.2"))
        x1 = x0 + sizes.via
        lower, upper = sorted((buses[0][net], buses[1][net]), key=lambda box: box[1])
        layout.add(METAL1, x0, lower[1] - sizes.via_metal1, x1, upper[3] + sizes.via_metal1)
        for row_buses in buses:
            bx0, by0, bx1, by1 = row_buses[net]
            layout.add(VIA1, x0, by0, x1, by1)
            row_buses[net] = (bx0, by0, max(bx1, x1 + sizes.via_metal2), by1)


def ring_outline(layout, sizes):
    layers = layout.layers
    clearance = ring_clearance(layout.kind, sizes)
    inner = [None, None, None, None]
    for category, value in clearance.items():
        for axis in (0, 1):
            low = reach(layout.boxes, layers, category, axis, False)
            high = reach(layout.boxes, layers, category, axis, True)
            if low is None:
                continue
            inner[axis] = low - value if inner[axis] is None else min(inner[axis], low - value)
            inner[axis + 2] = (high + value if inner[axis + 2] is None
                               else max(inner[axis + 2], high + value))
    width = sizes.ring
    return (inner[0] - width, inner[1] - width, inner[2] + width, inner[3] + width)


def draw_ring(layout, sizes, outline, ring):
    layers = layout.layers
    width = sizes.ring

    # without the ring only its metal stays, which still carries the rail
    loop(layout, METAL1, outline, sizes.ring_metal_inset, width)
    if ring:
        loop(layout, layers["tap"], outline, 0, width)
        loop(layout, LI, outline, sizes.ring_li_inset, width)
        strips(layout, layers["tap_contact"], outline, sizes.ring_contact_inset, sizes.contact,
               g("licon.2"))
        strips(layout, MCON, outline, sizes.ring_mcon_inset, sizes.mcon, g("ct.2"))
    layout.ring_outline, layout.ring_width = outline, width

    if layers["well"]:
        margin = tech.steps(tech.well_enclosure())
        layout.add(layers["well"], outline[0] - margin, outline[1] - margin,
                   outline[2] + margin, outline[3] + margin)

    inset = sizes.ring_metal_inset
    return (outline[0] + inset, outline[1] + inset, outline[2] - inset, outline[3] - inset)


def rail_label(layout, sizes, ring_metal, rail, index):
    # the middle of the lower side, so that the ring's current splits both ways round
    side = sizes.ring - 2 * sizes.ring_metal_inset
    middle = (ring_metal[0] + ring_metal[2] - side) // 2
    box = (middle, ring_metal[1], middle + side, ring_metal[1] + side)
    use = "power" if layout.kind == "pfet" else "ground"
    layout.labels.append(Label(rail, METAL1, box, index, use))


def loop(layout, layer, outline, inset, ring_width):
    x0, y0, x1, y1 = outline
    width = ring_width - 2 * inset
    x0, y0, x1, y1 = x0 + inset, y0 + inset, x1 - inset, y1 - inset
    layout.add(layer, x0, y0, x1, y0 + width)
    layout.add(layer, x0, y1 - width, x1, y1)
    layout.add(layer, x0, y0 + width, x0 + width, y1 - width)
    layout.add(layer, x1 - width, y0 + width, x1, y1 - width)


def strips(layout, layer, outline, inset, width, spacing):
    # the side strips stop short of the corners so that no two cuts come too close
    x0, y0, x1, y1 = outline[0] + inset, outline[1] + inset, outline[2] - inset, outline[3] - inset
    layout.add(layer, x0, y0, x1, y0 + width)
    layout.add(layer, x0, y1 - width, x1, y1)
    layout.add(layer, x0, y0 + width + spacing, x0 + width, y1 - width - spacing)
    layout.add(layer, x1 - width, y0 + width + spacing, x1, y1 - width - spacing)


def ring_cell(name, kind, width, height, rail, ring=True):
    if kind not in tech.DEVICES:
        raise ValueError(f"unknown device kind {kind!r}")
    opening = [tech.steps(width), tech.steps(height)]
    if min(opening) < g("difftap.1"):
        raise ValueError(f"{name}: ring opening {width} x {height} um is too small")
    sizes = Sizes(kind, g("difftap.2"), g("poly.1b"))
    layout = Layout(name, kind)

    half_x, half_y = opening[0] // 2, opening[1] // 2
    inner = (-half_x, -half_y, opening[0] - half_x, opening[1] - half_y)
    outline = (inner[0] - sizes.ring, inner[1] - sizes.ring, inner[2] + sizes.ring, inner[3] + sizes.ring)

    ring_metal = draw_ring(layout, sizes, outline, ring)
    layout.ports = [rail]
    rail_label(layout, sizes, ring_metal, rail, 1)
    return layout


def capacitor_cell(name, w, l, top, bottom):
    plate = (0, 0, tech.steps(w), tech.steps(l))
    if min(plate[2:]) < g("capm.1"):
        raise ValueError(f"{name}: plate {w} x {l} um is under capm.1")
    layout = Layout(name)
    layout.add(MIMCAP, *plate)

    # bottom plate, run on to a port strip capm.11 below the plate, so that the level above
    # can join it on metal 3 or through vias clear of the capm
    enclosure = g("capm.3")
    strip = (plate[0] - enclosure, -g("capm.11") - g("m3.1"), plate[2] + enclosure, -g("capm.11"))
    layout.add(METAL3, strip[0], strip[1], strip[2], plate[3] + enclosure)

    # one contact area over the whole plate, so that the top plate has low resistance
    inset = tech.steps(tech.mimcc_inset())
    contact = (inset, inset, plate[2] - inset, plate[3] - inset)
    layout.add(MIMCC, *contact)
    margin = tech.steps(tech.mimcc_metal4_extension())
    metal4 = (contact[0] - margin, contact[1] - margin, contact[2] + margin, contact[3] + margin)
    layout.add(METAL4, *metal4)

    # the top port runs along the far edge of metal 4, away from the bottom port
    top_strip = (metal4[0], metal4[3] - g("m4.1"), metal4[2], metal4[3])
    layout.ports = [top, bottom]
    layout.labels.append(Label(top, METAL4, top_strip, 1, "signal"))
    layout.labels.append(Label(bottom, METAL3, strip, 2, "signal"))
    return layout
