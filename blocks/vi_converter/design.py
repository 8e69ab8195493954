import csv
import math
import tomllib
from pathlib import Path

from bayline.primitives.array import Array, Terminal
from bayline.primitives.capacitor import Capacitor
from bayline.primitives.device import Device
from bayline.primitives.diff_pair import DiffPair
from bayline.primitives.mirror import Branch, Mirror

# currents of the chosen point from make study (the loop bench at tt, span top), and
# the least I1 over the corners and the span (ss 130 C, span bottom), at which the G1
# pole is lowest. P4's drain is at VIN and IOUT at the middle of the span. The tail is
# the loop bench's at tt, mid-span.
OPERATING_POINT = {"i1": 93.6e-6, "i2": 12.0e-6, "vin": 1.40, "iout_v": 1.225, "tail": 1.57e-6}
LEAST_POINT = {"i1": 63.5e-6, "i2": 2.7e-6, "vin": 1.05, "iout_v": 1.225}

LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "vi_converter.limits.toml"

MIRROR_UNIT = Device("pfet_g5v0d10v5", w=5.0, l=5.5)

# the widest span that the span study found the loop, the linearity and the devices to allow
SPAN = (1.05, 1.40)
IBIAS = 10e-6
SUPPLY_RANGE = (3.0, 3.6)

# converter benches: the DC sweep's step, the triangle of the linearity bench and the
# transconductance sweep, which stops at 1 GHz for the reason given in loop.py
TRANSFER_STEP = 0.005
TRIANGLE = {"frequency": 1e6, "periods": 3, "step": 1e-9}
AC_SWEEP = {"points": 50, "start": 1e3, "stop": 1e9}

# N1 and N2 are two fingers each, 2.6/3.5 in all, which centres Iout at the top of the span
CORE_UNIT = Device("nfet_g5v0d10v5", w=1.3, l=3.5)
# P1 and P2 are four fingers each. The combined library bins a 0.5 um finger apart from a
# 2 um one, and four of them gave 4 % less gm1 than one 2/1 finger, so the finger is 0.6 um
PAIR_UNIT = Device("pfet_g5v0d10v5", w=0.6, l=1.0)
LOAD_UNIT = Device("nfet_g5v0d10v5", w=1.0, l=1.0)
BIAS_UNIT = Device("pfet_g5v0d10v5", w=2.0, l=4.0)

# P8 is the IBIAS diode and P10 the feed of the VBIAS generator. With fingers for P9
# here, the IBIAS mirror feeds the first stage's tail as well
BIAS_FINGERS = {"P8": 10, "P9": 0, "P10": 6}

# The tail P9 is fed by N7, whose gate is at VBIAS, over the diode N8, mirrored by P11.
# N7 sees VBIAS less two thresholds, which rises about threefold from -30 C to 130 C,
# so the tail and gm1 rise with temperature and the loop's crossover spreads less over
# the corners. None leaves the tail to the IBIAS mirror.
TAIL_STACK_UNIT = Device("nfet_g5v0d10v5", w=0.5, l=5.0)
TAIL_STACK_FINGERS = {"N7": 1, "N8": 2}
TAIL_MIRROR_UNIT = Device("pfet_g5v0d10v5", w=1.0, l=4.0)
TAIL_MIRROR_FINGERS = {"P11": 3, "P9": 6}

# VBIAS generator: P10 into a long NMOS diode. At ss 130 C on 3.0 V the diode
# asks for more than P10 can give, so VBIAS stops short of VDD there
GENERATOR_UNIT = Device("nfet_g5v0d10v5", w=0.9, l=20.0)
# N5 is two fingers, 20/1 in all
DRIVER_UNIT = Device("nfet_g5v0d10v5", w=10.0, l=1.0)
DRIVER_FINGERS = 2
# the nulling device's gate is at VBIAS, which rises with temperature, so its resistance
# moves far less over the corners than with the gate at VDD. At the first choice, with the
# wider pair, 3/1 left 58.3 deg at ff -30 C, span top once every finger had 0.5 um of
# diffusion, and 2.8/1 60.8 deg
NULLING_UNIT = Device("nfet_g5v0d10v5", w=2.8, l=1.0)
NULLING_GATE = "VBIAS"

# kit MIM capacitor, about 0.74 pF
MILLER_PLATE = (19.1, 19.1)
# MIM capacitor from N1's drain to VSS, none if None
DRAIN_PLATE = None

# the MIM capacitor at the kit's low and high cap corners against its typical value,
# measured at 0.3 V with the ll and hh sections of the kit's library. The schematic
# benches take the corner's cap setting as a plate scaled by this much in area.
MIM_CORNER = {"typical": 1.0, "low": 0.8807, "high": 1.1268}


# kit library sections that set the MIM capacitor's corner; ss and ff load the typical value
MIM_SECTION = {"typical": "tt", "low": "ll", "high": "hh"}
MILLER_COLUMNS = ["corner", "point", "section", "g1_x_v", "c_pf", "c_bench_pf"]


def miller_plate(corner, plate=None):
    """W and L (um) of a typical-model plate with the capacitance of the Miller plate, or
    of another plate, at a corner record."""
    try:
        factor = MIM_CORNER[corner.get("cap", "typical")]
    except KeyError:
        raise ValueError(f"unknown cap setting {corner.get('cap')!r} at {corner.get('name')}") from None
    width, length = plate or MILLER_PLATE
    return round(width * factor ** 0.5, 2), round(length * factor ** 0.5, 2)


# P3 carries I1/4, so N5 does too
P3_FINGERS = 1
MIRROR_ROWS = {1: "DEFAABBCBBAAFED", 2: "DEFAABBCCBBAAFED"}


def output_mirror(ring=True):
    p3_p4_p5 = [Branch("C", "P3", P3_FINGERS, "G1"), Branch("A", "P4", 4, "D1"), Branch("B", "P5", 4, "IOUT")]
    p6_p7 = [Branch("E", "P6", 2, "G2"), Branch("F", "P7", 2, "IOUT")]
    return Mirror("output_mirror", MIRROR_UNIT, [MIRROR_ROWS[P3_FINGERS]], [p3_p4_p5, p6_p7],
                  ports=["VDD", "G1", "D1", "G2", "IOUT"], ring=ring)


def mirror_bias(point=None):
    point = point or OPERATING_POINT
    currents = {"P3": point["i1"] / output_mirror().ratio("P4"), "P6": point["i2"]}
    drains = {"P4": point["vin"], "P5": point["iout_v"], "P7": point["iout_v"]}
    return currents, drains


def vbias(corner, path=None):
    """VBIAS of the generator at a corner name, from the committed table."""
    table = vbias_table(path or VBIAS_TABLE)
    try:
        return table[corner]["vbias"]
    except KeyError:
        raise ValueError(f"{path or VBIAS_TABLE} has no VBIAS at {corner!r}") from None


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
    return [dict({key: corner[key] for key in ("name", "process", "vdd", "temp")}, cap=corner.get("cap", "typical"))
            for corner in found]


# device characterisation table, written by build.py characterisation
DEVICES = LIMITS.parents[1] / "views" / "devices.csv"
DEVICE_COLUMNS = ["corner", "device", "w_um", "l_um", "fit_low_v", "fit_high_v", "k_ua_v2",
                  "vth_fit_v", "vth_cc_v", "vgs_v", "vds_v", "vdsat_v", "vdsat_gds_v", "gds_us"]

# VBIAS of the generator at each corner, written by build.py characterisation
VBIAS_TABLE = DEVICES.parent / "vbias.csv"
VBIAS_COLUMNS = ["corner", "vdd_v", "vbias_v", "feed_ua"]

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


def characterisation_bias(corner, device, vbias_path=None):
    """|Vgs| and |Vds| at which the table reports vdsat and gds: N1 at the span top,
    and P4 with its drain at the span top."""
    if device == CORE_UNIT:
        return vbias(corner["name"], vbias_path), SPAN[1]
    if device == MIRROR_UNIT:
        return MIRROR_VSG, corner["vdd"] - SPAN[1]
    raise ValueError(f"{device} is not characterised")


def read_table(path, columns, keys, step):
    """Rows of a generated CSV table keyed by the named columns, every other field a float."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"table {path} is missing: run the build's {step} step")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    reader = csv.reader(lines)
    header = next(reader, None)
    if header != columns:
        raise ValueError(f"{path} has columns {header}, expected {columns}")
    table = {}
    for row in reader:
        if len(row) != len(columns):
            raise ValueError(f"{path}: row {row} has {len(row)} fields, not {len(columns)}")
        record = dict(zip(columns, row))
        key = tuple(record.pop(name) for name in keys)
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
        table[key] = values
    if not table:
        raise ValueError(f"{path} has no rows")
    return table


def device_table(path=DEVICES):
    """Rows of the characterisation table keyed by (corner, device), in SI units."""
    table = {}
    for key, values in read_table(path, DEVICE_COLUMNS, ("corner", "device"), "characterisation").items():
        table[key] = {"w": values["w_um"], "l": values["l_um"],
                      "window": (values["fit_low_v"], values["fit_high_v"]),
                      "k": values["k_ua_v2"] * 1e-6, "vth": values["vth_fit_v"],
                      "vth_cc": values["vth_cc_v"], "vgs": values["vgs_v"], "vds": values["vds_v"],
                      "vdsat": values["vdsat_v"], "vdsat_gds": values["vdsat_gds_v"],
                      "gds": values["gds_us"] * 1e-6}
    return table


def vbias_table(path=VBIAS_TABLE):
    """VBIAS (V) and the generator's feed current (A) at each corner name."""
    table = {}
    for (corner,), values in read_table(path, VBIAS_COLUMNS, ("corner",), "characterisation").items():
        if not 0 < values["vbias_v"] < values["vdd_v"]:
            raise ValueError(f"{path}: VBIAS {values['vbias_v']} V at {corner!r} lies outside 0 to VDD")
        table[corner] = {"vdd": values["vdd_v"], "vbias": values["vbias_v"], "feed": values["feed_ua"] * 1e-6}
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


def transfer(corner, fingers=None, path=DEVICES, vbias_path=None):
    """Ires and G of N1 and N2 made of fingers of CORE_UNIT each (by default as many
    as core_array() draws), at a corner name, from the committed k and Vth and the
    corner's VBIAS."""
    if fingers is None:
        fingers = core_fingers()
    if not isinstance(fingers, int) or fingers < 1:
        raise ValueError(f"fingers must be a positive whole number, not {fingers!r}")
    figures = device_figures(corner, CORE_UNIT, path)
    corner_named(corner)
    bias = vbias(corner, vbias_path)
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


# offset table of the pair, written by build.py characterisation
PAIR_SAMPLES = 30
PAIR_COLUMNS = ["corner", "samples", "mean_mv", "sigma_mv", "low_mv", "high_mv"]


def input_pair():
    """P1 at VIN and P2 at N1's drain, ABBA over BAAB."""
    return DiffPair("input_pair", PAIR_UNIT, Terminal("P1", "M", "VIN", "TAIL"), Terminal("P2", "X", "D1", "TAIL"),
                    ports=["VDD", "TAIL", "VIN", "D1", "M", "X"])


def load_mirror():
    return Mirror("load_mirror", LOAD_UNIT, ["DABD"], [[Branch("A", "N3", 1, "M"), Branch("B", "N4", 1, "X")]],
                  ports=["VSS", "M", "X"])


def driver():
    return Array("driver", DRIVER_UNIT, ["D" + "A" * DRIVER_FINGERS + "D"], {"A": Terminal("N5", "G1", "X", "VSS")},
                 ports=["VSS", "X", "G1"])


def nulling_device():
    return Array("nulling", NULLING_UNIT, ["DAD"], {"A": Terminal("NULLING", "Z", NULLING_GATE, "X")},
                 ports=["VSS", "X", "Z", NULLING_GATE])


def miller(corner=None):
    """The Miller capacitor, top plate on G1. With a corner record, the plate that gives
    that corner's capacitance with the typical model."""
    width, length = MILLER_PLATE if corner is None else miller_plate(corner)
    return Capacitor("miller", width, length, top="G1", bottom="Z")


def drain_capacitor(corner=None):
    """The capacitor on N1's drain, or None. With a corner record, the plate that gives
    that corner's capacitance with the typical model."""
    if DRAIN_PLATE is None:
        return None
    width, length = DRAIN_PLATE if corner is None else miller_plate(corner, DRAIN_PLATE)
    return Capacitor("drain_cap", width, length, top="D1", bottom="VSS")


def bias_mirror():
    diode, tail, feed = (BIAS_FINGERS[name] for name in ("P8", "P9", "P10"))
    if tail and TAIL_MIRROR_FINGERS:
        raise ValueError("the tail P9 is fed either by the IBIAS mirror or by its own mirror, not both")
    half = "A" * (diode // 2) + "C" * (feed // 2)
    row = "D" + half + "B" * tail + half[::-1] + "A" * (diode % 2) + "C" * (feed % 2) + "D"
    branches = [Branch("A", "P8", diode, "BIAS")] + ([Branch("B", "P9", tail, "TAIL")] if tail else [])
    return Mirror("bias_mirror", BIAS_UNIT, [row], [branches + [Branch("C", "P10", feed, "VBIAS")]])


def tail_mirror():
    """P11, the diode on N7's drain, with a finger of the tail P9 between each two of its
    fingers and the rest of P9 at both ends."""
    diode, tail = TAIL_MIRROR_FINGERS["P11"], TAIL_MIRROR_FINGERS["P9"]
    outer = tail - (diode - 1)
    if outer < 0:
        raise ValueError(f"the tail P9 needs at least {diode - 1} fingers to interleave P11's {diode}")
    row = "D" + "B" * (outer // 2) + "AB" * (diode - 1) + "A" + "B" * (outer - outer // 2) + "D"
    return Mirror("tail_mirror", TAIL_MIRROR_UNIT, [row],
                  [[Branch("A", "P11", diode, "TAILBIAS"), Branch("B", "P9", tail, "TAIL")]])


def tail_stack():
    """N7 with its gate at VBIAS over the diode N8, N8's fingers at both ends."""
    stacked, diode = TAIL_STACK_FINGERS["N7"], TAIL_STACK_FINGERS["N8"]
    row = "D" + "B" * (diode // 2) + "A" * stacked + "B" * (diode - diode // 2) + "D"
    return Array("tail_stack", TAIL_STACK_UNIT, [row],
                 {"A": Terminal("N7", "TAILBIAS", "VBIAS", "STACK"), "B": Terminal("N8", "STACK", "STACK", "VSS")},
                 ports=["VSS", "VBIAS", "TAILBIAS", "STACK"])


def vbias_diode():
    return Array("vbias_diode", GENERATOR_UNIT, ["DAD"], {"A": Terminal("N6", "VBIAS", "VBIAS", "VSS")},
                 ports=["VSS", "VBIAS"])
