import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from blocks.vi_converter import check, converter, design

REPO = Path(__file__).parents[1]
CASE = Path(__file__).parent / "cases" / "check_design" / "converter.spice"
FAULTS = Path(__file__).parent / "faults"
SPAN_STEPS = 40


def edited(*changes):
    text = CASE.read_text()
    for old, new in changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    return text


def written(tmp_path, text, name="converter.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def transfer_data(folder, vbias, g=50e-6, ires=40e-6):
    folder.mkdir(parents=True, exist_ok=True)
    low, high = design.SPAN
    lines = [" v-sweep vin_v iout vbias"]
    for step in range(SPAN_STEPS + 1):
        vin = low + (high - low) * step / SPAN_STEPS
        lines.append(f" {vin:.10e} {vin:.10e} {ires + g * vin:.10e} {vbias:.10e}")
    (folder / "transfer.data").write_text("\n".join(lines) + "\n")


def runs(tmp_path, hot=2.78515):
    """Transfer runs at every corner, VBIAS at hot (V) at ss 130 C."""
    folder = tmp_path / "transfer"
    for corner in design.corners():
        transfer_data(folder / corner["name"], hot if corner["name"] == "ss_hot" else corner["vdd"] - 0.5)
    return folder


def run_check(tmp_path, netlist, folder=None):
    return check.main(["--netlist", str(netlist), "--runs", str(folder or runs(tmp_path))])


# netlist reading

def test_case_holds():
    assert check.netlist_misses(CASE) == []


def test_rendered_netlist_holds(tmp_path, capsys):
    assert run_check(tmp_path, written(tmp_path, converter.netlist())) == 0
    assert capsys.readouterr().out.splitlines()[-1].startswith("design check holds")


def test_devices_found_by_connection():
    found = check.devices(check.flatten(check.read_netlist(CASE)))
    counts = {name: len(fingers) for name, fingers in found.items()}
    assert counts == {"N1": 2, "N2": 2, "P4": 4, "P5": 4, "P6": 2, "P7": 2}
    assert {finger.path for finger in found["N1"]} == {"xcore.xn1_0", "xcore.xn1_1"}


@pytest.mark.parametrize("change", [str.upper, str.lower])
def test_case_of_names_does_not_matter(tmp_path, change):
    assert check.netlist_misses(written(tmp_path, change(CASE.read_text()))) == []


def test_extracted_names_and_swapped_source(tmp_path):
    text = edited(("xp5_0 IOUT G1 VDD VDD", "X17 VDD G1 IOUT VDD"),
                  ("xn2_1 DRAIN2 GATE VSS VSS", "X3 VSS GATE DRAIN2 VSS"))
    assert check.netlist_misses(written(tmp_path, text)) == []


# conditions of equation (5)

@pytest.mark.parametrize("finger, names", [("xn1_0 DRAIN1 BIAS", ("N1 W/L 0.794343", "N2 W/L 0.794286")),
                                           ("xn2_0 DRAIN2 GATE", ("N1 W/L 0.794286", "N2 W/L 0.794343"))])
def test_n1_and_n2_a_little_apart(tmp_path, finger, names):
    old = f"{finger} VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.39"
    misses = check.netlist_misses(written(tmp_path, edited((old, old.replace("w=1.39", "w=1.3902")))))
    assert len(misses) == 1
    assert all(name in misses[0] for name in names)


def test_n1_and_n2_inside_the_tolerance(tmp_path):
    old = "xn2_0 DRAIN2 GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.39"
    assert check.netlist_misses(written(tmp_path, edited((old, old + "0001")))) == []


@pytest.mark.parametrize("short, miss", [("xp5_2 IOUT G1 VDD VDD", "P4 W 20 um and P5 W 15 um differ"),
                                         ("xp4_2 D1 G1 VDD VDD", "P4 W 15 um and P5 W 20 um differ")])
def test_mirror_finger_short(tmp_path, short, miss):
    line = f"{short} sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5.5\n"
    assert check.netlist_misses(written(tmp_path, edited((line, "")))) == [miss]


def test_p7_at_another_length(tmp_path):
    old = "xp7_1 IOUT G2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5.5"
    misses = check.netlist_misses(written(tmp_path, edited((old, old + "05"))))
    assert misses == ["P6 L 5.5 um and P7 L 5.5, 5.505 um differ"]


def test_other_model_fails(tmp_path):
    text = edited(("BIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.39 l=3.5 ad",
                   "BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.39 l=3.5 ad"))
    misses = check.netlist_misses(written(tmp_path, text))
    assert misses == ["N1 finger xcore.xn1_0 is sky130_fd_pr__nfet_01v8, not sky130_fd_pr__nfet_g5v0d10v5"]


def test_miss_exits_one(tmp_path, capsys):
    line = "xp5_2 IOUT G1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5.5\n"
    assert run_check(tmp_path, written(tmp_path, edited((line, "")))) == 1
    assert "P4 W 20 um and P5 W 15 um differ" in capsys.readouterr().out


# garbled netlist

N2_LINES = [line + "\n" for line in CASE.read_text().splitlines() if line.startswith("xn2_")]


@pytest.mark.parametrize("changes, message", [
    ([("GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.39 l=3.5 ad=0.695 as=0.695 pd=3.78 ps=3.78\nxn2_1",
       "GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.39 l=3.5u ad=0.695 as=0.695 pd=3.78 ps=3.78\nxn2_1")],
     "is not a number"),
    ([("xn1_0 DRAIN1 BIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.39 ",
       "xn1_0 DRAIN1 BIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ")], "has no w"),
    ([("xp6_0 G2 G2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5.5",
       "xp6_0 G2 G2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l = 5.5")], "cannot read"),
    ([("w=19.1 l=19.1", "w=19.1 l=19.1 m=2")], "cannot read parameter"),
    ([("xmiller G1 Z miller", "rmiller G1 Z 1k")], "cannot read"),
    ([(line, "") for line in N2_LINES], "N2 is missing"),
    ([("MIRROR OUT output_mirror", "MIRROR OUT outputmirror")], "does not define"),
    ([("xcore VSS VIN VBIAS D1 G2 core", "xcore VSS VIN VBIAS D1 core")], "has 5 ports"),
    ([(".ends core\n", "")], "has no .ends"),
    ([(".ends vi_converter\n", "")], "has no .ends"),
    ([(".subckt vi_converter", ".subckt converter"), (".ends vi_converter", ".ends converter")],
     "no subcircuit vi_converter"),
])
def test_garbled_netlist_cannot_run(tmp_path, capsys, changes, message):
    assert run_check(tmp_path, written(tmp_path, edited(*changes))) == 2
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("text", [None, "", "* only a comment\n"])
def test_missing_or_empty_netlist_cannot_run(tmp_path, capsys, text):
    netlist = tmp_path / "converter.spice"
    if text is not None:
        netlist.write_text(text)
    assert run_check(tmp_path, netlist) == 2
    assert "netlist" in capsys.readouterr().err


# VBIAS headroom

@pytest.mark.parametrize("vbias, code", [(2.8001, 1), (2.7999, 0)])
def test_vbias_at_the_budget(tmp_path, capsys, vbias, code):
    assert run_check(tmp_path, CASE, runs(tmp_path, hot=vbias)) == code
    out = capsys.readouterr().out
    if code:
        assert "VBIAS 2.8001 V at ss_hot is 0.1 mV over VDD - 0.2 V = 2.8000 V" in out
    else:
        assert "VBIAS 0.1 mV inside" in out


@pytest.mark.parametrize("key, value", [("vdd", 3.3), ("temp", 27), ("process", "tt")])
def test_headroom_record_elsewhere_cannot_run(tmp_path, capsys, monkeypatch, key, value):
    record = dict(design.corner_named("ss_hot"), **{key: value})
    monkeypatch.setattr(design, "corner_named", lambda name: record)
    assert run_check(tmp_path, CASE) == 2
    assert "cannot be judged" in capsys.readouterr().err


def test_missing_corner_cannot_run(tmp_path, capsys):
    folder = runs(tmp_path)
    shutil.rmtree(folder / "tt_cold")
    assert run_check(tmp_path, CASE, folder) == 2
    assert "no transfer run of corner tt_cold" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["", " v-sweep vin_v iout vbias\n", " v-sweep vin_v iout\n1.05 1.05 1e-4\n",
                                  " v-sweep vin_v iout vbias\n1.05 1.05 x 2.7\n1.25 1.25 1e-4 2.7\n"])
def test_garbled_run_cannot_run(tmp_path, capsys, text):
    folder = runs(tmp_path)
    (folder / "ss_hot" / "transfer.data").write_text(text)
    assert run_check(tmp_path, CASE, folder) == 2
    assert "transfer run of ss_hot is unreadable" in capsys.readouterr().err


def test_mismatch_samples_are_ignored(tmp_path):
    folder = runs(tmp_path)
    (folder / "ss_hot_sample_7").mkdir()
    (folder / "ss_hot_sample_7" / "transfer.data").write_text("garbled\n")
    assert run_check(tmp_path, CASE, folder) == 0


# comparison

def test_ratios_against_equation_five(tmp_path, capsys):
    assert run_check(tmp_path, CASE) == 0
    lines = capsys.readouterr().out.splitlines()
    for corner in design.corners():
        equation = design.transfer(corner["name"])
        row = next(line.split() for line in lines if line.startswith(corner["name"] + " "))
        assert float(row[3]) == pytest.approx(50e-6 / equation["g"], abs=1e-3)
        assert float(row[6]) == pytest.approx(40e-6 / equation["ires"], abs=1e-3)


# planted faults on a copy of the repository

def copy_of_repository(tmp_path, fault=None):
    copy = tmp_path / "copy"
    tracked = subprocess.run(["git", "ls-files", "-z"], cwd=REPO, capture_output=True, text=True, check=True)
    for name in filter(None, tracked.stdout.split("\0")):
        source = REPO / name
        if source.is_file():
            (copy / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, copy / name)
    if fault:
        applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(FAULTS / fault)],
                                 cwd=copy, capture_output=True, text=True)
        assert applied.returncode == 0, applied.stdout + applied.stderr
    subprocess.run([sys.executable, "-m", "blocks.vi_converter.build", "netlists", "--out", "build"],
                   cwd=copy, capture_output=True, check=True)
    return copy


@pytest.mark.parametrize("fault, names, code", [(None, (), 0),
                                                ("n2_half_length_both.patch", ("N1", "N2"), 1),
                                                ("output_mirror_finger_both.patch", ("P4", "P5"), 1)])
def test_fault_on_a_copy(tmp_path, capsys, fault, names, code):
    copy = copy_of_repository(tmp_path, fault)
    assert run_check(tmp_path, copy / "build" / "views" / "vi_converter.spice") == code
    out = capsys.readouterr().out
    misses = [line for line in out.splitlines() if line.startswith("  ")]
    assert len(misses) == (1 if names else 0)
    assert all(name in out for name in names)


def test_half_length_n2_in_both_views(tmp_path):
    copy = copy_of_repository(tmp_path, "n2_half_length_both.patch")
    core = (copy / "build" / "views" / "core.spice").read_text().splitlines()
    lengths = {line.split()[0]: line.split()[-1] for line in core if line.startswith("xn")}
    assert lengths == {"xn1_0": "l=3.5", "xn1_1": "l=3.5", "xn2_0": "l=1.75", "xn2_1": "l=1.75"}

    script = ("import json\nfrom blocks.vi_converter import design\n"
              "print(json.dumps([[f.device, f.x1 - f.x0] for f in design.core_array().layout().fingers]))")
    drawn = subprocess.run([sys.executable, "-c", script], cwd=copy, capture_output=True, text=True, check=True)
    extents = {}
    for letter, length in json.loads(drawn.stdout):
        extents.setdefault(letter, set()).add(length)
    assert extents["B"] == {min(extents["A"]) // 2} and len(extents["A"]) == 1
    assert extents["D"] == extents["A"]
