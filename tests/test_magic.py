import os
import stat

import pytest

from bayline import magic


def test_script_text(tmp_path):
    text = (magic.new_cell("demo")
            + magic.paint("metal1", 0, 0, 1.2, 0.26)
            + magic.paint("metal2", -0.005, 0.1, 2.0, 0.36)
            + magic.port("OUT", "metal2", 0, 0.1, 0.26, 0.36, 1)
            + magic.port("VSS", "metal1", 0, 0, 0.26, 0.26, 2, use="ground")
            + magic.place("unit", 1.5, -0.25, instance="unit_0")
            + magic.save("demo", tmp_path)
            + magic.write_gds(tmp_path / "demo.gds")
            + magic.finish())
    assert text == f"""drc off
cellname create demo
load demo
box values 0.000um 0.000um 1.200um 0.260um
paint metal1
box values -0.005um 0.100um 2.000um 0.360um
paint metal2
box values 0.000um 0.100um 0.260um 0.360um
label OUT c metal2
port make 1
port use signal
port class inout
box values 0.000um 0.000um 0.260um 0.260um
label VSS c metal1
port make 2
port use ground
port class inout
box values 1.500um -0.250um 1.500um -0.250um
getcell unit
identify unit_0
set bayline_here [pwd]
cd {{{tmp_path}}}
save demo
cd $bayline_here
gds write {{{tmp_path}/demo.gds}}
puts "{magic.DONE}"
quit -noprompt
"""


def test_coordinates_stay_on_grid():
    assert magic.micron(12.345) == "12.345um"
    assert magic.micron(-0.005) == "-0.005um"
    with pytest.raises(ValueError):
        magic.micron(0.0025)
    with pytest.raises(magic.MagicError):
        magic.paint("metal1", 0, 0, 0, 1)


def test_port_checks_class_and_use():
    with pytest.raises(magic.MagicError):
        magic.port("A", "metal2", 0, 0, 1, 1, 1, direction="sideways")
    with pytest.raises(magic.MagicError):
        magic.port("A", "metal2", 0, 0, 1, 1, 1, use="bias")


# a stand-in for magic, so that the runner's own checks are tested without the tool
FAKE = """#!/bin/sh
case "$FAKE_MAGIC" in
  fail) echo "segmentation fault"; exit 3 ;;
  stop) echo "Error parsing script" ;;
  quiet) echo "{done}" ;;
  good) echo "{done}"; touch out.gds ;;
esac
"""


@pytest.fixture
def fake_magic(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    program = tools / "magic"
    program.write_text(FAKE.format(done=magic.DONE))
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    rc = tmp_path / "pdk" / magic.RCFILE
    rc.parent.mkdir(parents=True)
    rc.write_text("")
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return tmp_path / "work"


@pytest.mark.parametrize("mode, message", [("fail", "exited with 3"),
                                           ("stop", "did not finish"),
                                           ("quiet", "did not write")])
def test_run_fails_loudly(fake_magic, monkeypatch, mode, message):
    monkeypatch.setenv("FAKE_MAGIC", mode)
    with pytest.raises(magic.MagicError, match=message):
        magic.run(magic.new_cell("demo"), fake_magic, expect=["out.gds"])


def test_run_returns_the_log(fake_magic, monkeypatch):
    monkeypatch.setenv("FAKE_MAGIC", "good")
    log = magic.run(magic.new_cell("demo"), fake_magic, expect=["out.gds"])
    assert magic.DONE in log
    assert (fake_magic / "script.tcl").read_text().endswith("quit -noprompt\n")


def test_run_needs_the_kit(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(magic.MagicError, match="PDK_ROOT"):
        magic.run("", tmp_path)


def test_drc_results():
    log = "x\nbayline: drc count 3\nbayline: drc why Metal1 spacing < 0.14um (met1.2)\n"
    assert magic.drc_results(log) == (3, ["Metal1 spacing < 0.14um (met1.2)"])
    with pytest.raises(magic.MagicError):
        magic.drc_results("no count here")
