from dataclasses import dataclass, field
from pathlib import Path

from bayline import spice
from bayline.primitives.array import DUMMY
from bayline.primitives.capacitor import Capacitor
from blocks.vi_converter import design, generator

CELLS = Path(__file__).parent / "templates" / "cells"
NAME = "vi_converter"
PORTS = ["VDD", "VSS", "VIN", "IBIAS", "IOUT"]

# ports that a bench adds: both sides of the break between N1's drain and P2's gate,
# and VBIAS where a bench holds it in place of the generator's diode
BREAK = ["D1", "SENSE"]
HELD = ["VBIAS"]
MIM = "sky130_fd_pr__cap_mim_m3_1"


@dataclass(frozen=True)
class Instance:
    name: str
    cell: object
    nets: dict = field(default_factory=dict)


def instances(broken=False, held=False, corner=None):
    """The converter's cells with the converter nets on their ports where the two differ.
    broken puts P2's gate on SENSE, held leaves the generator's diode out, and a corner
    record scales the Miller plate to that corner's capacitance."""
    bias = {"BIAS": "IBIAS"}
    if held:
        first = Instance("bias", design.bias_mirror(), bias)
    else:
        first = Instance("generator", generator.GeneratorCell(), bias)
    drain = design.drain_capacitor(corner)
    tail = ([Instance("tail_mirror", design.tail_mirror()), Instance("tail_stack", design.tail_stack())]
            if design.TAIL_MIRROR_FINGERS else [])
    return [first, *tail,
            Instance("pair", design.input_pair(), {"D1": "SENSE"} if broken else {}),
            Instance("load", design.load_mirror()),
            Instance("driver", design.driver()),
            Instance("nulling", design.nulling_device()),
            Instance("miller", design.miller(corner)),
            Instance("output", design.output_mirror()),
            Instance("core", design.core_array())] + ([Instance("drain_cap", drain)] if drain else [])


def ports(broken=False, held=False):
    return PORTS + (BREAK if broken else []) + (HELD if held else [])


def text(cell, diffusion):
    if isinstance(cell, Capacitor):
        return cell.spice()
    return cell.spice(diffusion=diffusion)


def netlist(diffusion=None, broken=False, held=False, corner=None):
    """The converter's netlist with every cell's subcircuit, rendered from the records
    of design.py. diffusion (um) gives every finger its junctions."""
    placed = instances(broken, held, corner)
    return spice.environment(CELLS).get_template("vi_converter.sp").render(
        name=NAME, ports=ports(broken, held), instances=placed,
        texts=[text(instance.cell, diffusion) for instance in placed])


def arrays(instance):
    cell = instance.cell
    if isinstance(cell, generator.GeneratorCell):
        return [(f"x{instance.name}.xbias", cell.bias), (f"x{instance.name}.xdiode", cell.diode)]
    if isinstance(cell, Capacitor):
        return []
    return [(f"x{instance.name}", cell)]


def members(held=False):
    """Paths of every device's fingers below the converter's instance, by device name,
    with the kit subcircuit of each."""
    found = {}
    for instance in instances(held=held):
        for path, array in arrays(instance):
            for finger in array.fingers():
                if finger.letter == DUMMY:
                    continue
                name = array.terminals[finger.letter].name
                found.setdefault(name, []).append((f"{path}.x{finger.name}", array.device.subcircuit))
        if isinstance(instance.cell, Capacitor):
            found[instance.name.upper()] = [(f"x{instance.name}.x1", MIM)]
    return found
