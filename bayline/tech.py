import os
from pathlib import Path

# every value is in micrometres, as the kit's rule decks state them
GRID = 0.005

RULES = {
    # n-well
    "nwell.1": 0.84,
    "nwell.2a": 1.27,

    # diffusion and tap
    "difftap.1": 0.15,
    "difftap.2": 0.42,
    "difftap.3": 0.27,
    "difftap.14": 0.29,
    "difftap.15a": 0.30,
    "difftap.15b": 0.37,
    "difftap.17": 0.33,
    "difftap.19": 0.33,

    # poly
    "poly.1a": 0.15,
    "poly.1b": 0.50,
    "poly.2": 0.21,
    "poly.4": 0.075,
    "poly.5": 0.055,
    "poly.7": 0.25,
    "poly.8": 0.13,

    # implant edge used by the poly contact spacing
    "psdm.5a": 0.125,

    # licon
    "licon.1": 0.17,
    "licon.2": 0.17,
    "licon.5a": 0.04,
    "licon.5c": 0.06,
    "licon.7": 0.12,
    "licon.8": 0.05,
    "licon.8a": 0.08,
    "licon.9": 0.11,
    "licon.11": 0.055,
    "licon.14": 0.19,

    # local interconnect
    "li.1": 0.17,
    "li.3": 0.17,
    "li.5": 0.08,
    "li.6": 0.0561,

    # mcon
    "ct.1": 0.17,
    "ct.2": 0.19,

    # metal 1
    "m1.1": 0.14,
    "m1.2": 0.14,
    "m1.3b": 0.28,
    "m1.4": 0.03,
    "m1.5": 0.06,
    "m1.6": 0.083,

    # via 1
    "via.1a": 0.15,
    "via.2": 0.17,
    "via.4a": 0.055,
    "via.5a": 0.085,

    # metal 2
    "m2.1": 0.14,
    "m2.2": 0.14,
    "m2.4": 0.055,
    "m2.5": 0.085,
    "m2.6": 0.0676,

    # metal 3
    "m3.1": 0.30,

    # via 3
    "via3.4": 0.06,

    # metal 4
    "m4.1": 0.30,
    "m4.3": 0.065,

    # MIM capacitor
    "capm.1": 1.00,
    "capm.3": 0.14,
    "capm.4": 0.14,
    "capm.11": 0.50,

    # thick-oxide marker, which Magic writes with the GDS
    "hvi.1": 0.60,
    "hvi.2a": 0.70,
}

DEVICES = {
    "pfet": {
        "model": "sky130_fd_pr__pfet_g5v0d10v5",
        "diff": "mvpdiff",
        "gate": "mvpfet",
        "contact": "mvpdiffc",
        "tap": "mvnsubdiff",
        "tap_contact": "mvnsubdiffc",
        "well": "nwell",
    },
    "nfet": {
        "model": "sky130_fd_pr__nfet_g5v0d10v5",
        "diff": "mvndiff",
        "gate": "mvnfet",
        "contact": "mvndiffc",
        "tap": "mvpsubdiff",
        "tap_contact": "mvpsubdiffc",
        "well": None,
    },
}


def rule(name):
    return RULES[name]


def steps(value):
    count = round(value / GRID)
    if abs(count * GRID - value) > 1e-9:
        raise ValueError(f"{value} um is off the {GRID} um grid")
    return count


def grid(name):
    return steps(RULES[name])


# sizes of Magic's drawn contact layers, which carry their own enclosure
def via1_size():
    return rule("via.1a") + 2 * rule("via.4a")


def via1_metal1_extension():
    return rule("via.5a") - rule("via.4a")


def via1_metal2_extension():
    return rule("m2.5") - rule("m2.4")


# the p+ implant edge around a poly contact keeps it further from p+ diffusion and p+ taps
def poly_contact_to_diffusion(kind):
    if kind == "pfet":
        return rule("licon.9") + rule("psdm.5a")
    return rule("licon.14")


def poly_contact_to_tap(kind):
    if kind == "nfet":
        return rule("licon.9") + rule("psdm.5a")
    return rule("licon.14")


def diffusion_to_tap(kind):
    if kind == "nfet":
        return rule("difftap.15b")
    return rule("difftap.3")


def well_enclosure():
    return max(rule("difftap.17"), rule("difftap.19"))


# Magic's mimcc is the contact area, whose via3 cuts sit the via3.4 border inside it
def mimcc_inset():
    return rule("capm.4") - rule("via3.4")


def mimcc_metal4_extension():
    return rule("m4.3") - rule("via3.4")


# wmax and lmax of sky130_fd_pr__cap_mim_m3_1 in the kit's Magic device library (sky130A.tcl)
MIM_PLATE_MAX = 30.0


# nominal sheet resistance in ohms a square, from the extract section of the kit's Magic tech file
SHEET_OHMS = {"locali": 12.8, "metal1": 0.125}


def kit_file(relative, error=FileNotFoundError):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise error("PDK_ROOT is not set")
    path = Path(root) / relative
    if not path.is_file():
        raise error(f"kit file not found: {path}")
    return path

# widest change of li, metal-1 and metal-2 sheet resistance in the kit's hrhc and lrlc
# extract styles against the nominal one (li 17.0 and 10.5 against 12.8 ohms a square)
WIRE_RESISTANCE_SCALE = {"high": 17000 / 12800, "low": 10500 / 12800}
