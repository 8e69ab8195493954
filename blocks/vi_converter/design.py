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

MIRROR_UNIT = Device("pfet_g5v0d10v5", w=5.0, l=5.5)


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
