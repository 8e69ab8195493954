import re
import shutil

import pytest

from bayline import layout, magic, spice, tech
from bayline.primitives.capacitor import Capacitor
from bayline.primitives.device import RecordError

COMBINED = "sky130A/libs.tech/combined"
ALLOWED = {"metal3", "mimcap", "mimcc", "metal4"}


@pytest.fixture(scope="module")
def converter():
    return Capacitor("miller", 19.1, 19.1, top="G1", bottom="Z")


@pytest.fixture(scope="module")
def nominal(converter, tmp_path_factory):
    return converter.characterise(tmp_path_factory.mktemp("tt"))


def kit_text(relative):
    return tech.kit_file(relative).read_text()


def mim_model(section):
    """sw_cap_mim_ca (F/um^2) and sw_cap_mim_dw (um) of a section of the kit's library, read
    from the parameter file that the section includes."""
    library = kit_text(spice.MODEL_LIBRARY)
    body = re.search(rf"^\.lib {section}\n(.*?)^\.endl {section}", library, re.M | re.S).group(1)
    corner = float(re.search(r"^\.param corner_factor=(\S+)", body, re.M).group(1))
    included = re.search(r"^\.include (continuous/parameters_cap_\w+\.spice)", body, re.M).group(1)
    text = kit_text(f"{COMBINED}/{included}")
    values = {}
    for name in ("ca", "dw"):
        match = re.search(rf"^\.param sw_cap_mim_{name} = \{{(\S+?)\+corner_factor\*(\S+?)\}}",
                          text, re.M)
        assert match, f"sw_cap_mim_{name} not found in {included}"
        values[name] = float(match.group(1)) + corner * float(match.group(2))
    values["dw"] *= 1e6
    return values


def area(box):
    return (box[2] - box[0]) * (box[3] - box[1])


def inside(box, outer):
    return outer[0] <= box[0] and outer[1] <= box[1] and box[2] <= outer[2] and box[3] <= outer[3]


def model_c(cap, section):
    model = mim_model(section)
    return model["ca"] * (cap.w + model["dw"]) * (cap.l + model["dw"])


# records

@pytest.mark.parametrize("change, message", [
    (dict(kit="nokit"), "nokit"),
    (dict(name="c-comp"), "name"),
    (dict(name="1cap"), "name"),
    (dict(name=""), "name"),
    (dict(name=None), "name"),
    (dict(top="G 2"), "top"),
    (dict(bottom="Z!"), "bottom"),
    (dict(top="Z", bottom="Z"), "both on Z"),
    (dict(w=True), "not a number"),
    (dict(l=False), "not a number"),
    (dict(w="19.1"), "not a number"),
    (dict(w=float("nan")), "not a number"),
    (dict(w=0.995), "outside"),
    (dict(l=0.995), "outside"),
    (dict(w=30.005), "outside"),
    (dict(l=30.005), "outside"),
    (dict(w=19.1025), "grid"),
    (dict(l=5.001), "grid"),
])
def test_record_errors(change, message):
    values = dict(name="miller", w=19.1, l=19.1, top="G1", bottom="Z")
    values.update(change)
    with pytest.raises(RecordError, match=message):
        Capacitor(**values)


def test_limits_are_inclusive():
    Capacitor("least", 1.0, 1.0)
    Capacitor("largest", 30.0, 30)
    Capacitor("narrow", 1, 30.0)


def test_limits_agree_with_the_kit():
    text = kit_text("sky130A/libs.tech/magic/sky130A.tcl")
    defaults = re.search(r"proc sky130::sky130_fd_pr__cap_mim_m3_1_defaults \{\} \{(.*?)\n\}",
                         text, re.S).group(1)
    for key in ("wmax", "lmax"):
        assert float(re.search(rf"\b{key} (\S+)", defaults).group(1)) == tech.MIM_PLATE_MAX
    rules = kit_text("sky130A/libs.tech/magic/sky130A.tech")
    width = re.search(r"width \*mimcap (\d+) .*\(capm\.1\)", rules).group(1)
    assert int(width) / 1000 == tech.rule("capm.1")


def test_ports_put_the_top_plate_first(converter):
    assert converter.ports == ["G1", "Z"]
    assert Capacitor("cap", 2, 3).ports == ["TOP", "BOTTOM"]


def test_subcircuit(converter):
    assert converter.spice().splitlines() == [
        ".subckt miller G1 Z",
        "x1 G1 Z sky130_fd_pr__cap_mim_m3_1 w=19.1 l=19.1",
        ".ends miller"]
    assert " m=" not in Capacitor("cap", 2.5, 7).spice()


# drawing

def test_layers_and_plate(converter):
    drawn = converter.layout()
    assert set(drawn.boxes) == ALLOWED
    assert drawn.boxes["mimcap"] == [(0, 0, tech.steps(19.1), tech.steps(19.1))]
    assert drawn.paint_order() == ["metal3", "mimcap", "metal4", "mimcc"]

    script = converter.tcl()
    painted = set(re.findall(r"^paint (\S+)$", script, re.M))
    labelled = set(re.findall(r"^label \S+ c (\S+)$", script, re.M))
    assert painted == ALLOWED
    assert labelled == {"metal3", "metal4"}


@pytest.mark.parametrize("w, l", [(19.1, 19.1), (1.0, 1.0), (2.5, 7.0)])
def test_plate_stack(w, l):
    drawn = Capacitor("cap", w, l).layout()
    (plate,) = drawn.boxes["mimcap"]
    (bottom,) = drawn.boxes["metal3"]
    (contact,) = drawn.boxes["mimcc"]
    (top,) = drawn.boxes["metal4"]
    assert (layout.um(plate[2] - plate[0]), layout.um(plate[3] - plate[1])) == (w, l)

    enclosure = tech.grid("capm.3")
    assert bottom[0] == plate[0] - enclosure and bottom[2] == plate[2] + enclosure
    assert bottom[3] == plate[3] + enclosure
    assert bottom[1] == plate[1] - tech.grid("capm.11") - tech.grid("m3.1")

    inset = tech.steps(tech.mimcc_inset())
    assert contact == (plate[0] + inset, plate[1] + inset, plate[2] - inset, plate[3] - inset)
    margin = tech.steps(tech.mimcc_metal4_extension())
    assert top == (contact[0] - margin, contact[1] - margin, contact[2] + margin, contact[3] + margin)

    assert drawn.area_um2 == pytest.approx(
        (w + 2 * tech.rule("capm.3"))
        * (l + tech.rule("capm.3") + tech.rule("capm.11") + tech.rule("m3.1")))


def test_contact_covers_most_of_the_plate(converter):
    drawn = converter.layout()
    (plate,) = drawn.boxes["mimcap"]
    (contact,) = drawn.boxes["mimcc"]
    assert area(contact) > 0.98 * area(plate)


def test_labels(converter):
    drawn = converter.layout()
    (plate,) = drawn.boxes["mimcap"]
    (top,) = drawn.boxes["metal4"]
    (bottom,) = drawn.boxes["metal3"]
    assert [(label.net, label.layer, label.index, label.use) for label in drawn.labels] == [
        ("G1", "metal4", 1, "signal"), ("Z", "metal3", 2, "signal")]

    assert inside(drawn.port("G1").box, top)
    label = drawn.port("Z").box
    assert inside(label, bottom)
    # the bottom port lies clear of the plate by the metal-3 spacing of capm.11
    assert label[3] <= plate[1] - tech.grid("capm.11")


def test_cell_area(converter):
    assert converter.plate_area_um2 == pytest.approx(19.1 * 19.1)
    assert converter.cell_area_um2 == converter.layout().area_um2
    x0, y0, x1, y1 = converter.layout().bbox
    assert converter.cell_area_um2 == pytest.approx((x1 - x0) * (y1 - y0))


@pytest.mark.parametrize("w, l", [(19.1, 19.1), (1.0, 1.0), (2.5, 7.0)])
def test_magic_draws_a_clean_capacitor(tmp_path, w, l):
    assert shutil.which("magic"), "magic is not on PATH, so the drawn capacitor cannot be checked"
    cap = Capacitor("cap", w, l, top="G1", bottom="Z")
    gds, log = cap.layout().build(tmp_path, extra=magic.drc_count()
                                  + magic.extract(cap.name, tmp_path))
    assert gds.is_file() and gds.stat().st_size > 0
    count, reasons = magic.drc_results(log)
    assert count == 0, reasons

    netlist = (tmp_path / "cap.spice").read_text().splitlines()
    assert ".subckt cap G1 Z" in netlist
    devices = [line.split() for line in netlist if line.startswith("X")]
    assert len(devices) == 1
    fields = devices[0]
    assert fields[1:4] == ["G1", "Z", "sky130_fd_pr__cap_mim_m3_1"]
    sizes = dict(field.split("=") for field in fields[4:])
    assert (float(sizes["w"]), float(sizes["l"])) == (w, l)


# bench

def test_capacitance_by_hand(converter, nominal):
    # ca and dw are read from the parameter file that the tt section of the kit's library
    # includes, not typed here, and a lost dw would move C by 1.6 %
    assert nominal["c_f"] == pytest.approx(model_c(converter, "tt"), rel=1e-4)
    assert nominal["bias_v"] == 0


def test_density_against_the_kit_model(converter, nominal):
    measured = nominal
    assert measured["c_per_um2"] == pytest.approx(measured["c_f"] / converter.plate_area_um2, rel=1e-5)
    assert measured["c_per_um2"] == pytest.approx(model_c(converter, "tt") / (19.1 * 19.1), rel=1e-4)
    assert measured["c_per_cell_um2"] == pytest.approx(measured["c_f"] / converter.cell_area_um2)
    assert measured["c_per_cell_um2"] < mim_model("tt")["ca"] < measured["c_per_um2"]


def test_sections_bracket_the_nominal(converter, nominal, tmp_path):
    c = {section: converter.characterise(tmp_path / section, section=section)["c_f"]
         for section in ("ll", "hh")}
    c["tt"] = nominal["c_f"]
    assert c["ll"] < c["tt"] < c["hh"]
    for section, value in c.items():
        assert value == pytest.approx(model_c(converter, section), rel=1e-4)


def test_bias_leaves_the_capacitance_alone(converter, nominal, tmp_path):
    for bias in (-0.31, 0.37):
        measured = converter.characterise(tmp_path / f"bias{bias}", bias=bias)
        assert measured["bias_v"] == pytest.approx(bias, abs=1e-9)
        assert measured["c_f"] == pytest.approx(nominal["c_f"], rel=1e-6)


def test_bias_must_be_a_number(converter, tmp_path):
    with pytest.raises(RecordError, match="bias"):
        converter.characterise(tmp_path, bias=True)


@pytest.mark.parametrize("old, new, message", [
    ("print c_f c_per_um2", "print c_per_um2", "missing.*c_f"),
    ("print c_f c_per_um2", "echo c_f = garbled\nprint c_per_um2", "unparsed"),
    ("ac 0.001", "ac 0", "measured C = 0"),
    ("ac 0.001", "ac -0.001", "measured C = -"),
])
def test_broken_bench_fails(converter, tmp_path, monkeypatch, old, new, message):
    render = spice.render

    def broken(template, **values):
        text = render(template, **values)
        if template == "capacitor_bench.sp":
            assert old in text
            text = text.replace(old, new)
        return text

    monkeypatch.setattr(spice, "render", broken)
    with pytest.raises(spice.SpiceError, match=message):
        converter.characterise(tmp_path)


def test_unknown_section_fails(converter, tmp_path):
    with pytest.raises(spice.SpiceError):
        converter.characterise(tmp_path, section="nosection")
