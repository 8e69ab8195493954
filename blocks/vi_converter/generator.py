from dataclasses import dataclass
from pathlib import Path

from bayline import spice
from blocks.vi_converter import design

TEMPLATES = Path(__file__).parent / "templates" / "characterise"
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
