import re

import pytest

from blocks.vi_converter import converter, design


def subcircuits(text):
    found = {}
    for match in re.finditer(r"^\.subckt (\S+) ([^\n]*)\n(.*?)^\.ends \1$", text, re.M | re.S):
        name, ports, body = match.groups()
        assert name not in found, f"{name} is defined twice"
        lines = [line for line in body.splitlines() if line and not line.startswith("*")]
        found[name] = (ports.split(), lines)
    return found


@pytest.fixture(scope="module")
def netlist():
    return subcircuits(converter.netlist())


def instance(lines, name):
    (line,) = [line for line in lines if line.split()[0] == name]
    return line.split()


def test_top_places_every_cell_on_the_converter_nets(netlist):
    ports, lines = netlist["vi_converter"]
    assert ports == ["VDD", "VSS", "VIN", "IBIAS", "IOUT"]
    assert instance(lines, "xgenerator") == ["xgenerator", "VDD", "VSS", "IBIAS", "VBIAS", "vbias_generator"]
    assert instance(lines, "xtail_mirror") == ["xtail_mirror", "VDD", "TAILBIAS", "TAIL", "tail_mirror"]
    assert instance(lines, "xtail_stack") == ["xtail_stack", "VSS", "VBIAS", "TAILBIAS", "STACK", "tail_stack"]
    assert instance(lines, "xpair") == ["xpair", "VDD", "TAIL", "VIN", "D1", "M", "X", "input_pair"]
    assert instance(lines, "xload") == ["xload", "VSS", "M", "X", "load_mirror"]
    assert instance(lines, "xdriver") == ["xdriver", "VSS", "X", "G1", "driver"]
    assert instance(lines, "xnulling") == ["xnulling", "VSS", "X", "Z", design.NULLING_GATE, "nulling"]
    assert instance(lines, "xmiller") == ["xmiller", "G1", "Z", "miller"]
    assert instance(lines, "xoutput") == ["xoutput", "VDD", "G1", "D1", "G2", "IOUT", "output_mirror"]
    assert instance(lines, "xcore") == ["xcore", "VSS", "VIN", "VBIAS", "D1", "G2", "core"]
    assert len(lines) == 10


def test_n2_gate_at_vin_and_p2_gate_on_n1_drain(netlist):
    _, core = netlist["core"]
    gates = {line.split()[0]: line.split()[2] for line in core}
    drains = {line.split()[0]: line.split()[1] for line in core}
    assert {gates[name] for name in gates if name.startswith("xn2")} == {"VIN"}
    assert {drains[name] for name in drains if name.startswith("xn1")} == {"D1"}
    _, pair = netlist["input_pair"]
    p2 = [line.split() for line in pair if line.startswith("xp2")]
    assert len(p2) == 4 and {fields[2] for fields in p2} == {"D1"}


def fingers(netlist, cell, prefix):
    _, lines = netlist[cell]
    return [dict(field.split("=") for field in line.split()[6:]) for line in lines if line.startswith(prefix)]


@pytest.mark.parametrize("cell, prefix, unit, count", [
    ("input_pair", "xp1", "PAIR_UNIT", 4), ("input_pair", "xp2", "PAIR_UNIT", 4),
    ("load_mirror", "xn3", "LOAD_UNIT", 1), ("load_mirror", "xn4", "LOAD_UNIT", 1),
    ("driver", "xn5", "DRIVER_UNIT", 2), ("nulling", "xnulling", "NULLING_UNIT", 1),
    ("core", "xn1", "CORE_UNIT", 2), ("core", "xn2", "CORE_UNIT", 2),
])
def test_devices_carry_the_record_sizes(netlist, cell, prefix, unit, count):
    found = fingers(netlist, cell, prefix)
    device = getattr(design, unit)
    assert len(found) == count
    assert all(float(sizes["w"]) == device.w and float(sizes["l"]) == device.l for sizes in found)


def test_n1_and_n2_and_the_mirror_pairs_are_equal(netlist):
    assert len(fingers(netlist, "core", "xn1")) == len(fingers(netlist, "core", "xn2"))
    assert len(fingers(netlist, "output_mirror", "xp4")) == len(fingers(netlist, "output_mirror", "xp5"))
    assert len(fingers(netlist, "output_mirror", "xp6")) == len(fingers(netlist, "output_mirror", "xp7"))
    assert design.DRIVER_FINGERS * design.DRIVER_UNIT.w == 20.0


def test_miller_capacitor_is_one_kit_mim_of_the_record_plate(netlist):
    ports, (line,) = netlist["miller"]
    assert ports == ["G1", "Z"]
    assert line.split()[:4] == ["x1", "G1", "Z", "sky130_fd_pr__cap_mim_m3_1"]
    assert line.split()[4:] == [f"w={design.MILLER_PLATE[0]:g}", f"l={design.MILLER_PLATE[1]:g}"]
    assert sum(line.count("sky130_fd_pr__cap_mim_m3_1") for _, lines in netlist.values() for line in lines) == 1


def test_every_element_is_a_subcircuit_instance_without_m(netlist):
    own = set(netlist)
    for name, (_, lines) in netlist.items():
        for line in lines:
            fields = line.split()
            assert fields[0].startswith("x"), f"{name}: {line}"
            model = [field for field in fields if "=" not in field][-1]
            assert model in own or model.startswith("sky130_fd_pr__"), f"{name}: {line}"
            assert not any(field.startswith("m=") for field in fields), f"{name}: {line}"


def test_broken_and_held_forms():
    broken = subcircuits(converter.netlist(broken=True))
    ports, lines = broken["vi_converter"]
    assert ports == ["VDD", "VSS", "VIN", "IBIAS", "IOUT", "D1", "SENSE"]
    assert instance(lines, "xpair")[4] == "SENSE"
    held = subcircuits(converter.netlist(held=True))
    ports, lines = held["vi_converter"]
    assert ports[-1] == "VBIAS" and "vbias_diode" not in held and "vbias_generator" not in held
    assert instance(lines, "xbias") == ["xbias", "VDD", "IBIAS", "VBIAS", "bias_mirror"]
    assert instance(lines, "xtail_stack")[2] == "VBIAS"


def test_corner_scales_the_plates():
    ports, (line,) = subcircuits(converter.netlist(corner=design.corner_named("ff_cold")))["miller"]
    assert line.split()[4:] == ["w=17.92", "l=17.92"]


def test_member_paths_name_placed_fingers(netlist):
    members = converter.members()
    cells = {name: instance_line[-1] for name, instance_line in
             ((line.split()[0], line.split()) for line in netlist["vi_converter"][1])}
    for device, paths in members.items():
        for path, model in paths:
            parts = path.split(".")
            cell = cells[parts[0]]
            for part in parts[1:-1]:
                cell = instance(netlist[cell][1], part)[-1]
            if model.startswith("sky130_fd_pr__cap"):
                continue
            assert instance(netlist[cell][1], parts[-1])[5] == model
    assert [len(members[name]) for name in ("P1", "P2", "N5", "N1", "P4", "NULLING")] == [4, 4, 2, 2, 4, 1]
    assert members["MILLER"] == [("xmiller.x1", converter.MIM)]


def test_drain_plate_scales_like_the_miller_plate(monkeypatch):
    assert design.drain_capacitor() is None
    monkeypatch.setattr(design, "DRAIN_PLATE", (5.0, 5.0))
    corner = design.corner_named("ff_cold")
    ports, (line,) = subcircuits(converter.netlist(corner=corner))["drain_cap"]
    assert ports == ["D1", "VSS"]
    # 5 um x sqrt(0.8807) at the low cap corner
    assert line.split()[4:] == ["w=4.69", "l=4.69"]
    with pytest.raises(ValueError, match="cap setting"):
        design.drain_capacitor(dict(corner, cap="garbled"))
