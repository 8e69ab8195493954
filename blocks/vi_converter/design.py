import csv
import math
import tomllib
from pathlib import Path

from bayline.primitives.array import Array, Terminal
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

# N1 and N2 are two fingers each, 1.81/3.5 in all
CORE_UNIT = Device("nfet_g5v0d10v5", w=0.905, l=3.5)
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


# device characterisation table, written by build.py characterisation
DEVICES = LIMITS.parents[1] / "views" / "devices.csv"
DEVICE_COLUMNS = ["corner", "device", "w_um", "l_um", "fit_low_v", "fit_high_v", "k_ua_v2",
                  "vth_fit_v", "vth_cc_v", "vgs_v", "vds_v", "vdsat_v", "vdsat_gds_v", "gds_us"]

# N2's drain in the core bench, and the drain of the saturation sweep that fits k and Vth
N2_DRAIN = 2.0

# the core unit is fitted over the span, where N2's gate sits, and the mirror unit near
# the gate of P4 at the span top
CHARACTERISED = [CORE_UNIT, MIRROR_UNIT]
FIT_WINDOW = {CORE_UNIT.model: SPAN, MIRROR_UNIT.model: (1.8, 2.4)}
MIRROR_VSG = 2.1


def corner_named(name, limits=LIMITS):
    for corner in corners(limits):
        if corner["name"] == name:
            return corner
    raise ValueError(f"no corner named {name!r} in {limits}")


def characterisation_bias(corner, device):
    """|Vgs| and |Vds| at which the table reports vdsat and gds: N1 at the span top,
    and P4 with its drain at the span top."""
    if device == CORE_UNIT:
        return vbias(corner["temp"]), SPAN[1]
    if device == MIRROR_UNIT:
        return MIRROR_VSG, corner["vdd"] - SPAN[1]
    raise ValueError(f"{device} is not characterised")


def device_table(path=DEVICES):
    """Rows of the characterisation table keyed by (corner, device), in SI units."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"characterisation table {path} is missing: run the build's characterisation step")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    reader = csv.reader(lines)
    header = next(reader, None)
    if header != DEVICE_COLUMNS:
        raise ValueError(f"{path} has columns {header}, expected {DEVICE_COLUMNS}")
    table = {}
    for row in reader:
        if len(row) != len(DEVICE_COLUMNS):
            raise ValueError(f"{path}: row {row} has {len(row)} fields, not {len(DEVICE_COLUMNS)}")
        record = dict(zip(DEVICE_COLUMNS, row))
        key = (record.pop("corner"), record.pop("device"))
        if key in table:
            raise ValueError(f"{path}: {key} appears twice")
        values = {}
        for name, text in record.items():
            try:
                value = float(text)
            except ValueError:
                raise ValueError(f"{path}: {name} of {key} is not a number: {text!r}") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}: {name} of {key} is not finite")
            values[name] = value
        table[key] = {"w": values["w_um"], "l": values["l_um"],
                      "window": (values["fit_low_v"], values["fit_high_v"]),
                      "k": values["k_ua_v2"] * 1e-6, "vth": values["vth_fit_v"],
                      "vth_cc": values["vth_cc_v"], "vgs": values["vgs_v"], "vds": values["vds_v"],
                      "vdsat": values["vdsat_v"], "vdsat_gds": values["vdsat_gds_v"],
                      "gds": values["gds_us"] * 1e-6}
    return table


def device_figures(corner, device=CORE_UNIT, path=DEVICES):
    """k (A/V^2), Vth and the other table figures of a device at a corner name."""
    try:
        figures = device_table(path)[(corner, device.model)]
    except KeyError:
        raise ValueError(f"{path} has no row for {device.model} at {corner!r}") from None
    if (figures["w"], figures["l"]) != (device.w, device.l):
        raise ValueError(f"{path} characterises {device.model} at W/L {figures['w']}/{figures['l']}, "
                         f"not {device.w}/{device.l}")
    if figures["k"] <= 0:
        raise ValueError(f"{path}: k of {device.model} at {corner!r} is not positive")
    return figures


def core_transfer(k, vth, vbias, w_over_l):
    """Ires (A) and G (S) of equation (5): Iout = Ires + G x VIN."""
    return {"ires": k / 2 * w_over_l * vth**2, "g": k * w_over_l * (vbias - 2 * vth)}


def transfer(corner, fingers=None, path=DEVICES):
    """Ires and G of N1 and N2 made of fingers of CORE_UNIT each (by default as many
    as core_array() draws), at a corner name, from the committed k and Vth and the
    corner's VBIAS."""
    if fingers is None:
        fingers = core_fingers()
    if not isinstance(fingers, int) or fingers < 1:
        raise ValueError(f"fingers must be a positive whole number, not {fingers!r}")
    figures = device_figures(corner, CORE_UNIT, path)
    bias = vbias(corner_named(corner)["temp"])
    w_over_l = fingers * CORE_UNIT.w / CORE_UNIT.l
    result = core_transfer(figures["k"], figures["vth"], bias, w_over_l)
    result.update(k=figures["k"], vth=figures["vth"], vbias=bias, w_over_l=w_over_l)
    return result


def core_array():
    """N1 and N2 in one row about a common centroid."""
    return Array("core", CORE_UNIT, ["DABBAD"],
                 {"A": Terminal("N1", "D1", "VBIAS", "VSS"), "B": Terminal("N2", "G2", "VIN", "VSS")},
                 ports=["VSS", "VIN", "VBIAS", "D1", "G2"])


def core_fingers():
    array = core_array()
    fingers = array.fingers_of("A")
    if array.fingers_of("B") != fingers:
        raise ValueError(f"N1 has {fingers} fingers but N2 has {array.fingers_of('B')}")
    return fingers


# P1/P2 stand in one row until the common-centroid pair primitive exists
def input_pair():
    return Array("input_pair", PAIR_UNIT, ["DABD"],
                 {"A": Terminal("P1", "M", "VIN", "TAIL"), "B": Terminal("P2", "X", "V1", "TAIL")})


def load_mirror():
    return Mirror("load_mirror", LOAD_UNIT, ["DABD"], [[Branch("A", "N3", 1, "M"), Branch("B", "N4", 1, "X")]])


def tail_mirror():
    diode, copy = TAIL_FINGERS["P8"], TAIL_FINGERS["P9"]
    row = "D" + "A" * (diode // 2) + "B" * copy + "A" * (diode - diode // 2) + "D"
    return Mirror("tail_mirror", TAIL_UNIT, [row],
                  [[Branch("A", "P8", diode, "BIAS"), Branch("B", "P9", copy, "TAIL")]])
