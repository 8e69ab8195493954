import tomllib
from pathlib import Path

from bayline.primitives.device import Device
from bayline.primitives.mirror import Branch, Mirror

# provisional operating point at the top of the span, until the
# operating-point study fixes it
OPERATING_POINT = {
    "i1": 85e-6,
    "i2": 10e-6,
    "span_top": 1.35,
    "iout_v": 1.2,
}

LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "vi_converter.limits.toml"

MIRROR_UNIT = Device("pfet_g5v0d10v5", w=5.0, l=5.5)

# starting point of the operating-point study
SPAN = (1.05, 1.25)
IBIAS = 10e-6

# VBIAS by temperature, held by an ideal source until the generator is chosen
VBIAS = {-30: 2.45, 27: 2.6, 130: 2.8}

CORE_UNIT = Device("nfet_g5v0d10v5", w=1.81, l=3.5)
PAIR_UNIT = Device("pfet_g5v0d10v5", w=2.0, l=1.0)
LOAD_UNIT = Device("nfet_g5v0d10v5", w=1.0, l=1.0)
TAIL_UNIT = Device("pfet_g5v0d10v5", w=2.0, l=4.0)
TAIL_FINGERS = {"P8": 9, "P9": 1}
DRIVER_UNIT = Device("nfet_g5v0d10v5", w=20.0, l=1.0)
NULLING_UNIT = Device("nfet_g5v0d10v5", w=1.0, l=1.0)

# kit MIM capacitor, about 0.64 pF
MILLER_PLATE = (17.9, 17.9)


def output_mirror(ring=True):
    p3_p4_p5 = [Branch("C", "P3", 2, "G1"), Branch("A", "P4", 4, "D1"), Branch("B", "P5", 4, "IOUT")]
    p6_p7 = [Branch("E", "P6", 2, "G2"), Branch("F", "P7", 2, "IOUT")]
    return Mirror("output_mirror", MIRROR_UNIT, ["DEFAABBCCBBAAFED"], [p3_p4_p5, p6_p7],
                  ports=["VDD", "G1", "D1", "G2", "IOUT"], ring=ring)


def mirror_bias(point=None):
    point = point or OPERATING_POINT
    currents = {"P3": point["i1"] / 2, "P6": point["i2"]}
    drains = {"P4": point["span_top"], "P5": point["iout_v"], "P7": point["iout_v"]}
    return currents, drains


def vbias(temp):
    try:
        return VBIAS[temp]
    except KeyError:
        raise ValueError(f"no VBIAS for {temp} C: the curve has {sorted(VBIAS)}") from None


def span_points(span=SPAN):
    low, high = span
    if not low < high:
        raise ValueError(f"span bottom {low} V must lie below its top {high} V")
    return {"bottom": low, "middle": (low + high) / 2, "top": high}


def corners(limits=LIMITS):
    with open(limits, "rb") as handle:
        table = tomllib.load(handle)
    found = table.get("corner")
    if not found:
        raise ValueError(f"{limits} lists no corners")
    return [{key: corner[key] for key in ("name", "process", "vdd", "temp")} for corner in found]
