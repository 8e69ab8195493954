from dataclasses import dataclass
from pathlib import Path

from bayline import layout, spice, tech
from blocks.vi_converter import design

TEMPLATES = Path(__file__).parent / "templates" / "characterise"
CELLS = Path(__file__).parent / "templates" / "cells"
FIGURES = ["vbias_v", "feed", "idd"]
BIAS_NODES = {"VDD": "vdd", "BIAS": "bias", "TAIL": "0", "VBIAS": "vbias_feed"}
DIODE_NODES = {"VSS": "0", "VBIAS": "vbias"}


@dataclass(frozen=True)
class Placed:
    name: str
    text: str
    nodes: list


def placed(array, nodes):
    return Placed(array.name, array.spice(), [nodes[port] for port in array.ports])


def deck(corner, vdd=None, ramp=None, step=10e-9, stop=None):
    """The generator with its IBIAS mirror at a corner record, at the corner's supply
    or at vdd. With ramp (s), VDD rises from 0 V to its value in that time."""
    supply = corner["vdd"] if vdd is None else vdd
    if ramp is not None and not ramp > 0:
        raise ValueError(f"the supply ramp must take a positive time, not {ramp}")
    return spice.environment(TEMPLATES).get_template("vbias.sp").render(
        corner=corner, library=spice.model_library(), vdd=supply, ibias=design.IBIAS,
        bias=placed(design.bias_mirror(), BIAS_NODES), diode=placed(design.vbias_diode(), DIODE_NODES),
        ramp=ramp, step=step, stop=stop if stop is not None else (ramp or 0) * 3)


def operating_points(out, corners=None, vdd=None, workers=1):
    """VBIAS, the feed current and the supply current at each corner."""
    chosen = corners or design.corners()
    jobs = [(deck(corner, vdd=vdd), Path(out) / corner["name"], FIGURES, 1) for corner in chosen]
    return dict(zip((corner["name"] for corner in chosen), spice.run_many(jobs, workers=workers)))


class GeneratorCell:
    """The IBIAS mirror over the VBIAS diode, each in its own ring, with P10's drain
    wired to the diode on metal 2."""

    name = "vbias_generator"

    def __init__(self):
        self.bias = design.bias_mirror()
        self.diode = design.vbias_diode()
        self.ports = ["VDD", "VSS", "BIAS"] + (["TAIL"] if "TAIL" in self.bias.ports else []) + ["VBIAS"]
        nets = set(self.bias.ports) | set(self.diode.ports)
        if nets != set(self.ports):
            raise ValueError(f"{self.name}: its parts have the nets {sorted(nets)}, not {self.ports}")

    def spice(self, diffusion=None):
        return spice.environment(CELLS).get_template("vbias_generator.sp").render(
            name=self.name, ports=self.ports, bias=self.bias, diode=self.diode, diffusion=diffusion)

    def layout(self):
        bias, diode = self.bias.layout(), self.diode.layout()
        cell = layout.Layout(self.name)

        # the diode under the mirror, both flush on the right
        gap = tech.steps(GAP)
        bias_box, diode_box = bias.extent(), diode.extent()
        diode_height = diode_box[3] - diode_box[1]
        right = max(bias_box[2] - bias_box[0], diode_box[2] - diode_box[0])
        shifts = {"bias": cell.place(bias, right - (bias_box[2] - bias_box[0]), diode_height + gap),
                  "diode": cell.place(diode, right - (diode_box[2] - diode_box[0]), 0)}

        def moved(part, box):
            dx, dy = shifts[part]
            return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)

        # VBIAS leaves both buses on the right and drops past the ends of the other buses
        upper = moved("bias", bus(bias, "VBIAS"))
        lower = moved("diode", bus(diode, "VBIAS"))
        ends = [moved("bias", box)[2] for box in bias.boxes[layout.METAL2]]
        ends += [moved("diode", box)[2] for box in diode.boxes[layout.METAL2]]
        x0 = max(ends) + tech.grid("m2.2")
        x1 = x0 + upper[3] - upper[1]
        cell.add(layout.METAL2, upper[2], upper[1], x1, upper[3])
        cell.add(layout.METAL2, lower[2], lower[1], x1, lower[3])
        cell.add(layout.METAL2, x0, lower[1], x1, upper[3])

        sources = {"VDD": ("bias", bias), "VSS": ("diode", diode), "BIAS": ("bias", bias),
                   "TAIL": ("bias", bias), "VBIAS": ("bias", bias)}
        for index, net in enumerate(self.ports, start=1):
            part, drawn = sources[net]
            label = drawn.port(net)
            cell.labels.append(layout.Label(net, label.layer, moved(part, label.box), index, label.use))
        cell.ports = list(self.ports)
        return cell


# clear of the kit's spacing from the mirror's n-well to the diode's p-tap ring
GAP = 1.0


def bus(drawn, net):
    """The metal 2 bus of a net, the box under its port."""
    label = drawn.port(net)
    x0, y0, x1, y1 = label.box
    found = [box for box in drawn.boxes[layout.METAL2]
             if box[0] <= x0 and x1 <= box[2] and box[1] <= y0 and y1 <= box[3]]
    if len(found) != 1:
        raise ValueError(f"{drawn.name}: {net} lies on {len(found)} metal 2 buses")
    return found[0]
