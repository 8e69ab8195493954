import math
import os
import shutil

import pytest

from bayline import magic, measure, tech
from bayline.primitives import diff_pair
from bayline.primitives.array import Terminal
from bayline.primitives.device import Device, RecordError
from bayline.primitives.diff_pair import DiffPair
from bayline.spice import SpiceError, run

KIT_MISMATCH_MV_UM = 12.0
SAMPLES = 30

PFET = Device("pfet_g5v0d10v5", w=0.5, l=1.0)
NFET = Device("nfet_g5v0d10v5", w=0.5, l=1.0)
P1 = Terminal("P1", "M", "VIN", "TAIL")
P2 = Terminal("P2", "X", "D1", "TAIL")


def converter_pair():
    return DiffPair("input_pair", PFET, P1, P2, ports=["VDD", "TAIL", "VIN", "D1", "M", "X"])


def pair(device=PFET, groups=1, first=P1, second=P2):
    return DiffPair("pair", device, first, second, groups=groups)


# rows and centroid

@pytest.mark.parametrize("device", [PFET, NFET], ids=["pfet", "nfet"])
@pytest.mark.parametrize("groups", [1, 2])
def test_devices_share_a_centroid(device, groups):
    drawn = pair(device, groups).layout()
    (xa, ya), (xb, yb) = drawn.centroid("A"), drawn.centroid("B")
    assert abs(xa - xb) <= tech.GRID and abs(ya - yb) <= tech.GRID


@pytest.mark.parametrize("device", [PFET, NFET], ids=["pfet", "nfet"])
@pytest.mark.parametrize("groups", [1, 2])
def test_rows_are_abba_over_baab_between_dummies(device, groups):
    record = pair(device, groups)
    drawn = record.layout()
    patterns = {0: "ABBA" * groups, 1: "BAAB" * groups}
    for row, inner in patterns.items():
        fingers = sorted((f for f in drawn.fingers if f.row == row), key=lambda f: f.x0)
        assert "".join(f.device for f in fingers) == "D" + inner + "D"
        for end in (fingers[0], fingers[-1]):
            assert end.gate == end.drain == end.source == record.rail
    assert record.finger_counts() == {"A": 4 * groups, "B": 4 * groups}

    # the second row is mirrored above the first
    lower = max(f.y1 for f in drawn.fingers if f.row == 0)
    assert min(f.y0 for f in drawn.fingers if f.row == 1) > lower


# record errors

SWAPS = [False, True]


def build(first, second, swap, device=PFET, groups=1):
    if swap:
        first, second = second, first
    return DiffPair("pair", device, first, second, groups=groups)


@pytest.mark.parametrize("swap", SWAPS)
@pytest.mark.parametrize("first, second, device, message", [
    (P1, Terminal("P2", "X", "D1", "TAIL2"), PFET, "share one tail"),
    (Terminal("P1", "M", "VIN", "VDD"), Terminal("P2", "X", "D1", "VDD"), PFET, "must not be the rail"),
    (Terminal("N1", "M", "VIN", "VSS"), Terminal("N2", "X", "D1", "VSS"), NFET, "must not be the rail"),
    (P1, Terminal("P2", "M", "D1", "TAIL"), PFET, "drain into one net M"),
    (P1, Terminal("P2", "TAIL", "D1", "TAIL"), PFET, "P2 drains into the tail"),
    (P1, Terminal("P2", "X", "VIN", "TAIL"), PFET, "share the gate VIN"),
    (P1, ("P2", "X", "D1", "TAIL"), PFET, "Terminal records"),
])
def test_pair_record_errors(first, second, device, message, swap):
    with pytest.raises(RecordError, match=message):
        build(first, second, swap, device)


def test_drain_on_the_tail_names_the_device():
    with pytest.raises(RecordError, match="P1 drains into the tail"):
        build(Terminal("P1", "TAIL", "VIN", "TAIL"), P2, False)


@pytest.mark.parametrize("groups", [0, -1, True, False, 1.0, 1.5, "2", None])
def test_groups_must_be_a_whole_number(groups):
    with pytest.raises(RecordError, match="groups must be a whole number"):
        pair(groups=groups)


def test_device_must_be_a_record():
    with pytest.raises(RecordError, match="Device record"):
        DiffPair("pair", "pfet_g5v0d10v5", P1, P2)


def test_array_checks_still_apply():
    with pytest.raises(RecordError, match="not a legal name"):
        pair(first=Terminal("P1", "M-1", "VIN", "TAIL"))
    with pytest.raises(RecordError, match="device names repeat"):
        pair(second=Terminal("P1", "X", "D1", "TAIL"))


# subcircuit and ports

def test_rows_of_groups():
    assert diff_pair.pair_rows(1) == ["DABBAD", "DBAABD"]
    assert diff_pair.pair_rows(2) == ["DABBAABBAD", "DBAABBAABD"]


def test_subcircuit_text():
    lines = converter_pair().spice().splitlines()
    assert lines[0] == "* pair P1:P2 = 4:4 fingers on tail TAIL"
    assert lines[1] == ".subckt input_pair VDD TAIL VIN D1 M X"
    assert lines[-1] == ".ends input_pair"
    unit = "sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1"
    fingers = [line.split(maxsplit=1)[1] for line in lines[2:-1]]
    assert fingers.count(f"M VIN TAIL VDD {unit}") == 4
    assert fingers.count(f"X D1 TAIL VDD {unit}") == 4
    assert fingers.count(f"VDD VDD VDD VDD {unit}") == 4
    assert len(fingers) == 12
    assert not any("m=" in line for line in lines)

    wider = pair(groups=2).spice()
    assert wider.splitlines()[0] == "* pair P1:P2 = 8:8 fingers on tail TAIL"
    assert wider.count(unit) == 20


def test_default_ports():
    assert pair().ports == ["VDD", "TAIL", "VIN", "D1", "M", "X"]
    assert pair().ports == converter_pair().ports
    nmos = pair(NFET, first=Terminal("N1", "DA", "INP", "TAIL"), second=Terminal("N2", "DB", "INN", "TAIL"))
    assert nmos.ports == ["VSS", "TAIL", "INP", "INN", "DA", "DB"]
    assert nmos.spice().splitlines()[1] == ".subckt pair VSS TAIL INP INN DA DB"


def test_given_ports_order_the_labels():
    order = ["VDD", "M", "X", "VIN", "D1", "TAIL"]
    drawn = DiffPair("pair", PFET, P1, P2, ports=order).layout()
    assert [label.net for label in sorted(drawn.labels, key=lambda label: label.index)] == order


# drawn cell

def test_converter_pair_is_drc_clean(tmp_path):
    assert shutil.which("magic"), "magic is not on PATH, so the drawn pair cannot be checked"
    drawn = converter_pair().layout()
    gds, log = drawn.build(tmp_path, extra=magic.drc_count() + magic.extract(drawn.name, tmp_path))
    count, reasons = magic.drc_results(log)
    assert gds.is_file() and gds.stat().st_size > 0
    assert count == 0, reasons

    # source and drain of an extracted finger may come in either order
    devices = [line.split() for line in (tmp_path / "input_pair.spice").read_text().splitlines()
               if line.startswith("X")]
    assert all(fields[5] == "sky130_fd_pr__pfet_g5v0d10v5" and "w=0.5" in fields and "l=1" in fields
               and fields[4] == "VDD" for fields in devices)
    found = sorted((fields[2], tuple(sorted((fields[1], fields[3])))) for fields in devices)
    assert found == sorted([("D1", ("TAIL", "X"))] * 4 + [("VDD", ("VDD", "VDD"))] * 4
                           + [("VIN", ("M", "TAIL"))] * 4)


# offset bench

@pytest.fixture(scope="module")
def sampled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("offset")
    workers = min(8, os.cpu_count() or 1)
    samples = converter_pair().characterise(folder, corner="tt", temp=27, vdd=3.3,
                                            tail_current=2e-6, common_mode=1.15, drain=1.0,
                                            samples=SAMPLES, seed=1, workers=workers)
    return folder, samples


def test_samples_run_on_seeds_1_to_30(sampled):
    folder, samples = sampled
    assert len(samples) == SAMPLES
    for index in range(SAMPLES):
        deck = (folder / f"sample{index}" / "deck.sp").read_text().splitlines()
        assert deck[1] == f".option seed={index + 1}"
        assert deck[2].endswith(" tt_mm")
    assert len({sample["offset_v"] for sample in samples}) == SAMPLES


def test_offset_spread_against_pelgrom(sampled):
    _, samples = sampled
    spread = measure.spread([sample["offset_v"] for sample in samples])
    area = 4 * PFET.area_um2
    estimate = math.sqrt(2) * KIT_MISMATCH_MV_UM * 1e-3 / math.sqrt(area)

    # the kit sits near 1.2x the constant and 30 samples carry 13 % error, so 0.7x to 1.7x still refuses 2x
    assert 0.7 * estimate <= spread["sigma"] <= 1.7 * estimate

    assert abs(spread["mean"]) < 3 * spread["sigma"] / math.sqrt(SAMPLES)
    assert abs(spread["worst"]) == pytest.approx(abs(spread["mean"]) + 3 * spread["sigma"])


@pytest.mark.parametrize("device", [PFET, NFET], ids=["pfet", "nfet"])
def test_offset_without_mismatch_is_zero(device, tmp_path):
    (sample,) = pair(device).characterise(tmp_path, samples=0)
    assert abs(sample["offset_v"]) < 0.1e-3


def test_second_gate_shift_moves_the_offset(tmp_path):
    deck = converter_pair().bench()
    fingers = [line for line in deck.splitlines() if line.startswith("xp2_")]
    assert len(fingers) == 4 and all(" g2 tail rail " in line for line in fingers)

    # the second device's gates sit 3 mV above the swept node, so balance comes 3 mV lower
    for line in fingers:
        deck = deck.replace(line, line.replace(" g2 tail rail ", " g2s tail rail "))
    deck = deck.replace("vos g2 g1 0\n", "vos g2 g1 0\nvshift g2s g2 3m\n")
    shifted = run(deck, tmp_path, ["offset_v"])
    assert shifted["offset_v"] == pytest.approx(-3e-3, abs=1e-6)


@pytest.mark.parametrize("device, sign", [(PFET, 1), (NFET, -1)], ids=["pfet", "nfet"])
def test_stronger_second_device_sets_the_sign(device, sign, tmp_path):
    # a fifth finger on the second device must be turned down at its gate to balance,
    # which is upwards for a PMOS pair
    record = pair(device)
    deck = record.bench()
    (line,) = [line for line in deck.splitlines() if line.startswith("xp2_0 ")]
    deck = deck.replace(line, f"{line}\nxp2_extra {line.split(maxsplit=1)[1]}")
    offset = run(deck, tmp_path, ["offset_v"])["offset_v"]
    assert sign * offset > 1e-3


# bench failures

def edited(monkeypatch, change):
    original = DiffPair.bench

    def bench(self, *args, **kwargs):
        return change(original(self, *args, **kwargs))

    monkeypatch.setattr(DiffPair, "bench", bench)


@pytest.mark.parametrize("change, message", [
    (lambda deck: deck.replace("meas dc offset_v", "meas dc offset"), "missing"),
    (lambda deck: deck.replace("meas dc offset_v when balance=0", "echo offset_v = 1.2.3"), "unparsed"),
    (lambda deck: deck.replace("meas dc offset_v when balance=0",
                               "meas dc offset_v when balance=0\necho offset_v = 0"), "twice"),
])
def test_missing_or_garbled_offset_fails(monkeypatch, tmp_path, change, message):
    edited(monkeypatch, change)
    with pytest.raises(SpiceError, match=message):
        converter_pair().characterise(tmp_path, samples=0)


def test_offset_beyond_the_sweep_fails(monkeypatch, tmp_path):
    # sample 1 lies near 6 mV, outside a 1 mV sweep
    monkeypatch.setattr(diff_pair, "SWEEP", 1e-3)
    with pytest.raises(SpiceError, match="failed"):
        converter_pair().characterise(tmp_path, samples=1)
