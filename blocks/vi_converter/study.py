import argparse
import contextlib
import math
import sys
from pathlib import Path

import numpy as np

from bayline import measure, spice
from bayline.primitives.array import Array, Terminal
from bayline.primitives.device import Device
from blocks.vi_converter import core, design, generator, loop

STUDY = Path(__file__).parent / "templates" / "study"
NFET, PFET = "nfet_g5v0d10v5", "pfet_g5v0d10v5"

# the window of iout_top and the supply row, from the locked limits
WINDOW = (70e-6, 130e-6)
SUPPLY_LIMIT = 300e-6
SUPPLY_VDD = 3.6
HEADROOM = 0.2
DRAIN_MARGIN = 0.2
MARGIN_DEG = 55.0
BANDWIDTH = 5e6
DC_ERROR_PCT = 0.3
SIGMAS = 3.7
SAMPLES = 30

# starting point of the study, with VBIAS held ideally at 2.45 V, 2.6 V and 2.8 V
START_VBIAS = {-30: 2.45, 27: 2.6, 130: 2.8}
START = {"CORE_UNIT": Device(NFET, w=0.905, l=3.5), "P3_FINGERS": 2,
         "BIAS_FINGERS": {"P8": 9, "P9": 1, "P10": 4}, "NULLING_UNIT": Device(NFET, w=1.0, l=1.0),
         "NULLING_GATE": "VDD", "MILLER_PLATE": (17.9, 17.9)}

# the point chosen at the plan's preliminary span, with a fixed 2 uA tail, before the span
# study widened it. The starting cases, the generator candidates and the trades run at it.
PREVIOUS = {"SPAN": (1.05, 1.25), "CORE_UNIT": Device(NFET, w=1.39, l=3.5),
            "BIAS_FINGERS": {"P8": 10, "P9": 2, "P10": 6}, "TAIL_MIRROR_FINGERS": None}

# junction check: 0.5 um of diffusion on each side of every finger, more than the drawn
# cells give a finger
DIFFUSION = 0.5

# compensation and supply trades, each a change of the chosen point
VARIANTS = {
    "chosen": {},
    "junctions": {"diffusion": DIFFUSION},
    "P3 half of P4": {"P3_FINGERS": 2},
    "nulling 1/1.3 at VDD": {"NULLING_UNIT": Device(NFET, w=1.0, l=1.3), "NULLING_GATE": "VDD"},
    "nulling 2.5/1": {"NULLING_UNIT": Device(NFET, w=2.5, l=1.0)},
    "nulling 3.5/1": {"NULLING_UNIT": Device(NFET, w=3.5, l=1.0)},
    "tail 1 uA": {"BIAS_FINGERS": {"P8": 10, "P9": 1, "P10": 6}},
    "tail 3 uA": {"BIAS_FINGERS": {"P8": 10, "P9": 3, "P10": 6}},
    "Miller 0.65 pF": {"MILLER_PLATE": (17.9, 17.9)},
    "Miller 0.9 pF": {"MILLER_PLATE": (21.2, 21.2)},
    "N3/N4 2/2, P2 4/1": {"LOAD_UNIT": Device(NFET, w=2.0, l=2.0), "PAIR_UNIT": Device(PFET, w=1.0, l=1.0)},
}


class StudyError(RuntimeError):
    pass


@contextlib.contextmanager
def changed(values):
    """The design records with some of them changed, restored on leaving."""
    saved = {}
    try:
        for name, value in values.items():
            if not hasattr(design, name):
                raise StudyError(f"design has no record {name}")
            saved[name] = getattr(design, name)
            setattr(design, name, value)
        yield
    finally:
        for name, value in saved.items():
            setattr(design, name, value)


def start_vbias(corner):
    return START_VBIAS[corner["temp"]]


# vbias generator candidates, each a netlist between vdd, vbias and ground
def array_text(array, nodes):
    return array.spice(), f"x{array.name} {' '.join(nodes[port] for port in array.ports)} {array.name}"


def lone_diode(unit, current):
    diode = Array("diode", unit, ["DAD"], {"A": Terminal("N6", "VBIAS", "VBIAS", "VSS")}, ports=["VSS", "VBIAS"])
    text, instance = array_text(diode, {"VSS": "0", "VBIAS": "vbias"})
    return [text], f"{instance}\nifeed vdd vbias {current:.6g}"


def stacked_diodes(upper, lower, current):
    top = Array("upper", upper, ["DAD"], {"A": Terminal("N6", "VBIAS", "VBIAS", "MID")}, ports=["VSS", "VBIAS", "MID"])
    bottom = Array("lower", lower, ["DAD"], {"A": Terminal("N7", "MID", "MID", "VSS")}, ports=["VSS", "MID"])
    top_text, top_instance = array_text(top, {"VSS": "0", "VBIAS": "vbias", "MID": "mid"})
    bottom_text, bottom_instance = array_text(bottom, {"VSS": "0", "MID": "mid"})
    return [top_text, bottom_text], f"{top_instance}\n{bottom_instance}\nifeed vdd vbias {current:.6g}"


CANDIDATES = {
    "A lone diode 1.0/20 at 6 uA": lambda: lone_diode(Device(NFET, w=1.0, l=20.0), 6e-6),
    "B lone diode 1.34/20 at 8 uA": lambda: lone_diode(Device(NFET, w=1.34, l=20.0), 8e-6),
    "C diode 2/3.5 over 10/2 at 6 uA": lambda: stacked_diodes(Device(NFET, w=2.0, l=3.5),
                                                               Device(NFET, w=10.0, l=2.0), 6e-6),
}
REPLICA = "D N1 replica at a fixed I1"
CHOSEN = "E diode 0.9/20 fed by P10"
REPLICA_I1 = 85e-6


def candidate_vbias(name, out, workers):
    jobs = []
    for corner in design.corners():
        subcircuits, netlist = CANDIDATES[name]()
        deck = spice.environment(STUDY).get_template("candidate.sp").render(
            name=name, corner=corner, library=spice.model_library(), subcircuits=subcircuits, netlist=netlist)
        jobs.append((deck, Path(out) / corner["name"], ["vbias_v"], 1))
    results = spice.run_many(jobs, workers=workers)
    return {corner["name"]: result["vbias_v"] for corner, result in zip(design.corners(), results)}


def replica_vbias(out, workers, target=REPLICA_I1, low=1.8, high=3.6, step=0.002):
    """VBIAS at which N1 with its drain at the span top conducts target, at each corner:
    a replica of N1 held at a reference current by an ideal loop."""
    array = design.core_array()
    nodes = {"VSS": "0", "VIN": "vin", "VBIAS": "vbias", "D1": "d1", "G2": "d2"}
    jobs = []
    for corner in design.corners():
        deck = spice.environment(STUDY).get_template("replica.sp").render(
            corner=corner, library=spice.model_library(), core=array.spice(), name=array.name,
            nodes=[nodes[port] for port in array.ports], top=design.SPAN[1], drain=design.N2_DRAIN,
            low=low, high=high, step=step)
        jobs.append((deck, Path(out) / corner["name"], [], 1))
    spice.run_many(jobs, workers=workers)
    found = {}
    for corner in design.corners():
        _, columns = spice.read_data(Path(out) / corner["name"] / "replica.data", ["vbias_v", "i1", "i2"])
        found[corner["name"]] = measure.bias_at(columns["vbias_v"], columns["i1"], target)
    return found


def core_points(vbias, out, workers):
    """Iout at the span top, DC error and the fitted G and Ires of the core with N1
    forced ideally, at each corner's VBIAS."""
    jobs = [(core.core_deck(name, vbias=value), Path(out) / name, [], 1) for name, value in vbias.items()]
    spice.run_many(jobs, workers=workers)
    points = {}
    for name in vbias:
        sweep = core.read_core(Path(out) / name)
        fit = measure.line_error_pct(sweep["vin"], sweep["iout"])
        points[name] = {"top": float(sweep["iout"][-1]), "bottom": float(sweep["iout"][0]),
                        "dc_error_pct": fit["error_pct"], "g": fit["slope"], "ires": fit["intercept"]}
    return points


def spread(tops):
    """Greatest over least of the Iout tops, with the corners of each."""
    if not tops:
        raise StudyError("no Iout tops to compare")
    low = min(tops, key=tops.get)
    high = max(tops, key=tops.get)
    if tops[low] <= 0:
        raise StudyError(f"Iout at the top is not positive at {low}")
    return {"ratio": tops[high] / tops[low], "low": low, "high": high}


def window_margins(tops, window=WINDOW):
    """Least distance of the Iout tops inside each end of the window (A), with its corner."""
    least = min(tops, key=tops.get)
    most = max(tops, key=tops.get)
    return {"low": (tops[least] - window[0], least), "high": (window[1] - tops[most], most)}


def candidates_table(out, workers):
    lines = [f"{'candidate':<32} " + " ".join(f"{c['name']:>8}" for c in design.corners())
             + f" {'spread':>6} {'headroom':>8}"]
    results = {}
    names = list(CANDIDATES) + [CHOSEN, REPLICA]
    for name in names:
        folder = Path(out) / "candidates" / folder_name(name)
        if name == REPLICA:
            vbias = replica_vbias(folder / "replica", workers)
        elif name == CHOSEN:
            found = generator.operating_points(folder / "vbias", workers=workers)
            vbias = {corner: point["vbias_v"] for corner, point in found.items()}
        else:
            vbias = candidate_vbias(name, folder / "vbias", workers)
        points = core_points(vbias, folder / "core", workers)
        tops = {corner: point["top"] for corner, point in points.items()}
        ratio = spread(tops)
        ss_hot = design.corner_named("ss_hot")
        headroom = ss_hot["vdd"] - HEADROOM - vbias["ss_hot"]
        results[name] = {"vbias": vbias, "points": points, "spread": ratio, "headroom": headroom}
        lines.append(f"{name:<32} " + " ".join(f"{vbias[c['name']]:8.3f}" for c in design.corners())
                     + f" {ratio['ratio']:6.3f} {headroom:+8.3f}")
        lines.append(f"{'  Iout top uA, DC error %':<32} "
                     + " ".join(f"{points[c['name']]['top'] * 1e6:8.1f}" for c in design.corners()))
        lines.append(f"{'':<32} " + " ".join(f"{points[c['name']]['dc_error_pct']:8.3f}" for c in design.corners()))
    return results, "\n".join(lines)


def summary(name, rows):
    worst = loop.least(rows, "margin_deg")
    slow = loop.least([row for row in rows if row["point"] == "bottom"] or rows, "f3db_hz")
    tops = {row["corner"]: row["iout"] for row in rows if row["point"] == "top"}
    idd = {row["corner"]: row["idd"] for row in rows if row["point"] == "top"}
    text = (f"{name:<20} margin {worst['margin_deg']:5.1f} ({worst['corner']} {worst['point']})"
            f"  f3db {slow['f3db_hz'] / 1e6:5.2f} MHz ({slow['corner']} {slow['point']})")
    if tops:
        text += (f"  Iout top {min(tops.values()) * 1e6:5.1f} to {max(tops.values()) * 1e6:5.1f} uA"
                 f"  IDD top {max(idd.values()) * 1e6:5.1f} uA")
    return text


def first_cases(out, workers):
    """The starting point at the -30 C span tops and the 130 C span bottoms, VBIAS
    held at its starting curve."""
    corners = design.corners()
    cold = [corner for corner in corners if corner["temp"] == -30]
    hot = [corner for corner in corners if corner["temp"] == 130]
    with changed(START):
        rows = loop.simulate(design.SPAN, Path(out) / "first", workers, corners=cold, labels=["top"],
                             vbias=start_vbias)
        rows += loop.simulate(design.SPAN, Path(out) / "first", workers, corners=hot, labels=["bottom"],
                              vbias=start_vbias)
    return rows


def folder_name(name):
    return "".join(character if character.isalnum() else "_" for character in name)


def variants(out, workers):
    lines, chosen = [], None
    for name, values in VARIANTS.items():
        records = dict(values)
        diffusion = records.pop("diffusion", None)
        with changed(records):
            rows = loop.simulate(design.SPAN, Path(out) / "variants" / folder_name(name), workers,
                                 diffusion=diffusion)
        lines.append(summary(name, rows))
        if name == "chosen":
            chosen = rows
    return chosen, "\n".join(lines)


def op_rows(out, corners, vdd=None, mismatch=False, seeds=(1,), workers=1):
    """Iout and the supply current at the span top, each corner and seed."""
    top = design.SPAN[1]
    jobs, keys = [], []
    for corner in corners:
        record = dict(corner, vdd=vdd) if vdd is not None else corner
        for seed in seeds:
            deck = loop.deck("op", record, top, design.SPAN, mismatch=mismatch)
            jobs.append((deck, Path(out) / corner["name"] / f"seed{seed}", loop.OP_FIGURES, seed))
            keys.append((corner["name"], seed))
    results = spice.run_many(jobs, workers=workers)
    return {key: result for key, result in zip(keys, results)}


def statistics(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise StudyError("a spread needs at least two samples")
    return float(np.mean(values)), float(np.std(values, ddof=1))


def mismatch(out, workers):
    seeds = range(1, SAMPLES + 1)
    corners = [design.corner_named(name) for name in ("ss_hot", "ff_cold", "ff_hot")]
    results = op_rows(out, corners, mismatch=True, seeds=seeds, workers=workers)
    lines = [f"{'corner':<8} {'Iout mean':>9} {'sigma':>6} {'-3.7s':>6} {'+3.7s':>6}"
             f" {'IDD mean':>8} {'sigma':>6} {'+3.7s':>6} {'VBIAS':>6} {'sigma':>6}"
             f"  (uA and V, {SAMPLES} samples, seeds 1 to {SAMPLES})"]
    figures = {}
    for corner in corners:
        iout = statistics([results[(corner["name"], seed)]["iout"] for seed in seeds])
        idd = statistics([results[(corner["name"], seed)]["idd"] for seed in seeds])
        vbias = statistics([results[(corner["name"], seed)]["vbias_v"] for seed in seeds])
        figures[corner["name"]] = {"iout": iout, "idd": idd, "vbias": vbias}
        lines.append(f"{corner['name']:<8} {iout[0] * 1e6:9.2f} {iout[1] * 1e6:6.2f}"
                     f" {(iout[0] - SIGMAS * iout[1]) * 1e6:6.1f} {(iout[0] + SIGMAS * iout[1]) * 1e6:6.1f}"
                     f" {idd[0] * 1e6:8.1f} {idd[1] * 1e6:6.2f} {(idd[0] + SIGMAS * idd[1]) * 1e6:6.1f}"
                     f" {vbias[0]:6.3f} {vbias[1] * 1e3:6.2f}m")
    return figures, "\n".join(lines)


def margin_mismatch(out, workers, cases=(("ss_cold", "top"), ("ff_cold", "top"))):
    """Phase margin and crossover over the mismatch samples at the fastest cases."""
    seeds = range(1, SAMPLES + 1)
    jobs, keys = [], []
    for name, label in cases:
        corner = design.corner_named(name)
        vin = design.span_points(design.SPAN)[label]
        for seed in seeds:
            folder = Path(out) / name / label / f"seed{seed}"
            jobs.append((loop.deck("open", corner, vin, design.SPAN, mismatch=True), folder,
                         loop.OPEN_FIGURES, seed))
            keys.append((name, label, folder))
    spice.run_many(jobs, workers=workers)
    lines = [f"{'case':<15} {'least':>6} {'mean':>6} {'sigma':>6} {'mean-3s':>7} {'fc MHz':>13}"
             f"  (deg, {SAMPLES} samples, seeds 1 to {SAMPLES})"]
    for name, label in cases:
        margins, crossovers = [], []
        for key_name, key_label, folder in keys:
            if (key_name, key_label) != (name, label):
                continue
            frequency, gain = loop.read_data(folder / loop.DATA["open"][0], loop.DATA["open"][1:])
            crossover, margin = measure.crossover(frequency, gain)
            margins.append(margin)
            crossovers.append(crossover)
        mean, sigma = statistics(margins)
        lines.append(f"{name + ' ' + label:<15} {min(margins):6.1f} {mean:6.1f} {sigma:6.2f} {mean - 3 * sigma:7.1f}"
                     f" {min(crossovers) / 1e6:6.1f}-{max(crossovers) / 1e6:6.1f}")
    return "\n".join(lines)


def start_up(out, workers, ramp=10e-6, tolerance=0.01):
    """VBIAS at the end of a 0 V to VDD ramp against its operating point, and VBIAS at
    3.0 V, at each corner."""
    corners = design.corners()
    jobs = [(generator.deck(corner, ramp=ramp), Path(out) / "ramp" / corner["name"], [], 1) for corner in corners]
    spice.run_many(jobs, workers=workers)
    settled = generator.operating_points(Path(out) / "op", workers=workers)
    low = generator.operating_points(Path(out) / "low", vdd=3.0, workers=workers)
    lines = [f"{'corner':<8} {'VBIAS op':>8} {'end of ramp':>11} {'error %':>8} {'at 3.0 V':>8}"]
    worst = 0.0
    for corner in corners:
        _, columns = spice.read_data(Path(out) / "ramp" / corner["name"] / "ramp.data", ["vdd_v", "vbias_v"])
        final = float(columns["vbias_v"][-1])
        error = 100 * abs(final / settled[corner["name"]]["vbias_v"] - 1)
        worst = max(worst, error)
        lines.append(f"{corner['name']:<8} {settled[corner['name']]['vbias_v']:8.3f} {final:11.3f}"
                     f" {error:8.3f} {low[corner['name']]['vbias_v']:8.3f}")
    verdict = "holds" if worst <= 100 * tolerance else "misses"
    lines.append(f"start-up {verdict}: worst error {worst:.3f} % against {100 * tolerance:g} %")
    return worst, "\n".join(lines)


def fit_line(points):
    """G and Ires from Iout at the span points of one corner."""
    vin = np.array([point["vin"] for point in points])
    iout = np.array([point["iout"] for point in points])
    slope, intercept = np.polyfit(vin, iout, 1)
    return float(slope), float(intercept)


def corner_table(rows, supply, out, workers):
    """The seven-corner table of the chosen point."""
    vbias = {name: design.vbias(name) for name in (c["name"] for c in design.corners())}
    forced = core_points(vbias, Path(out) / "core", workers)
    lines = []
    header = (f"{'corner':<8} {'VBIAS':>5} {'vdsat':>6} {'margin':>6} {'gN1 uS':>6} {'gm4/gN1':>7}"
              f" {'fc bot':>6} {'PM bot':>6} {'fc top':>6} {'PM top':>6} {'f3db bot':>8} {'N2 drain':>8}"
              f" {'Iout bot':>8} {'Iout top':>8} {'swing':>6} {'G eq5':>5} {'G sim':>5} {'Ires eq5':>8} {'Ires sim':>8}"
              f" {'DC err %':>8} {'IDD 3.6':>7} {'fc/G1':>5} {'Rnull k':>7}")
    lines.append(header)
    for corner in design.corners():
        name = corner["name"]
        by_point = {row["point"]: row for row in rows if row["corner"] == name}
        bottom, top = by_point["bottom"], by_point["top"]
        # k and Vth come from the device table's unit, so the previous point's N1 and N2
        # take them per square
        device = design.device_figures(name)
        equation = design.core_transfer(device["k"], device["vth"], vbias[name],
                                        design.core_fingers() * design.CORE_UNIT.w / design.CORE_UNIT.l)
        g_sim, ires_sim = fit_line(by_point.values())
        drain = top["g2_v"] - (design.SPAN[1] - device["vth_cc"])
        lines.append(
            f"{name:<8} {vbias[name]:5.3f} {device['vdsat']:6.3f} {device['vdsat'] - design.SPAN[1]:+6.3f}"
            f" {top['gn1'] * 1e6:6.2f} {top['gm4'] / top['gn1']:7.2f}"
            f" {bottom['crossover_hz'] / 1e6:6.2f} {bottom['margin_deg']:6.1f}"
            f" {top['crossover_hz'] / 1e6:6.2f} {top['margin_deg']:6.1f} {bottom['f3db_hz'] / 1e6:8.2f}"
            f" {drain:+8.3f} {bottom['iout'] * 1e6:8.1f} {top['iout'] * 1e6:8.1f} {(top['iout'] - bottom['iout']) * 1e6:6.1f}"
            f" {equation['g'] * 1e6:5.1f} {g_sim * 1e6:5.1f} {equation['ires'] * 1e6:8.2f} {ires_sim * 1e6:8.2f}"
            f" {forced[name]['dc_error_pct']:8.3f} {supply[(name, 1)]['idd'] * 1e6:7.1f}"
            f" {max(row['crossover_hz'] / row['g1_pole'] for row in by_point.values()):5.2f}"
            f" {top['nulling_ohm'] / 1e3:7.2f}")
    margins = window_margins({row["corner"]: row["iout"] for row in rows if row["point"] == "top"})
    lines.append(f"Iout at the top is {margins['low'][0] * 1e6:.1f} uA inside the window's bottom at"
                 f" {margins['low'][1]} and {margins['high'][0] * 1e6:.1f} uA inside its top at {margins['high'][1]}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m blocks.vi_converter.study")
    parser.add_argument("--out", default="build/study")
    parser.add_argument("--workers", type=int, default=loop.MOST_WORKERS)
    args = parser.parse_args(argv)
    out, workers = Path(args.out), args.workers
    sections = []
    try:
        with changed(PREVIOUS):
            rows = first_cases(out, workers)
            sections.append(("starting point, -30 C span tops and 130 C span bottoms", loop.table(rows)))
            _, text = candidates_table(out, workers)
            sections.append(("vbias generator candidates: VBIAS (V) at each corner, Iout top spread, "
                             "headroom at ss_hot", text))
            previous, text = variants(out, workers)
            sections.append(("compensation and supply trades at the previous point, 21 cases each", text))
            supply = op_rows(out / "previous" / "supply", design.corners(), vdd=SUPPLY_VDD, workers=workers)
            sections.append(("previous point, span 1.05 V to 1.25 V, at every corner",
                             corner_table(previous, supply, out / "previous", workers)))
        chosen = loop.simulate(design.SPAN, out / "chosen", workers)
        sections.append(("chosen point, loop at every corner and span point", loop.table(chosen)))
        supply = op_rows(out / "supply", design.corners(), vdd=SUPPLY_VDD, workers=workers)
        sections.append(("chosen point at every corner", corner_table(chosen, supply, out, workers)))
        _, text = mismatch(out / "mismatch", workers)
        sections.append(("mismatch at the span top", text))
        sections.append(("phase margin under mismatch", margin_mismatch(out / "margin", workers)))
        _, text = start_up(out / "startup", workers)
        sections.append(("vbias generator start-up from a 10 us supply ramp, and VBIAS at 3.0 V", text))
    except (ValueError, OSError, StudyError, loop.LoopError, spice.SpiceError) as error:
        print(f"operating-point study could not run: {error}", file=sys.stderr)
        return 2
    report = "\n\n".join(f"== {title}\n{text}" for title, text in sections)
    out.mkdir(parents=True, exist_ok=True)
    (out / "report.txt").write_text(report + "\n")
    print(report)
    return 0


if __name__ == "__main__":
    sys.exit(main())
