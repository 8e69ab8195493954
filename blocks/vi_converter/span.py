import argparse
import math
import sys
from pathlib import Path

from bayline import measure, spice
from bayline.primitives.device import Device
from blocks.vi_converter import build, design, figures, loop
from blocks.vi_converter.study import HEADROOM, StudyError, changed, folder_name, statistics

# conditions that a span must hold at its re-centred point, on the schematic
LINEARITY_PCT = 0.8
MARGIN_DEG = 55.0
BANDWIDTH = 6e6
# N2's gate at the bottom against its constant-current threshold of the device table
INVERSION = 0.15
MISMATCH_CORNER = "ff_cold"
SATURATION_CORNER = "ss_cold"
SAMPLES = 30

# Iout at the top is centred on the geometric mean of the window
WINDOW = (70e-6, 130e-6)
CENTRE = math.sqrt(WINDOW[0] * WINDOW[1])
WIDTH_GRID = 0.01

SPANS = [(1.05, 1.25), (1.05, 1.35), (1.05, 1.39), (1.05, 1.40), (1.05, 1.41), (1.05, 1.42), (1.05, 1.44),
         (1.04, 1.40), (1.03, 1.33), (1.00, 1.40), (0.95, 1.45), (1.00, 1.50)]

# the design before the span study, with the tail fed by the IBIAS mirror, and changes of
# it tried at spans that it misses, each run re-centred
FIXED_TAIL = {"BIAS_FINGERS": {"P8": 10, "P9": 2, "P10": 6}, "TAIL_MIRROR_FINGERS": None}
ATTEMPTS = {
    "fixed 2 uA tail": FIXED_TAIL,
    "tail 3 uA": dict(FIXED_TAIL, BIAS_FINGERS={"P8": 10, "P9": 3, "P10": 6}),
    "Miller 0.9 pF": dict(FIXED_TAIL, MILLER_PLATE=(21.2, 21.2)),
    "Miller 0.9 pF, tail 3 uA": dict(FIXED_TAIL, MILLER_PLATE=(21.2, 21.2),
                                     BIAS_FINGERS={"P8": 10, "P9": 3, "P10": 6}),
    "nulling 2.2/1": dict(FIXED_TAIL, NULLING_UNIT=Device("nfet_g5v0d10v5", w=2.2, l=1.0)),
    "nulling 4/1": dict(FIXED_TAIL, NULLING_UNIT=Device("nfet_g5v0d10v5", w=4.0, l=1.0)),
    "50 fF on N1's drain": dict(FIXED_TAIL, DRAIN_PLATE=(5.0, 5.0)),
    "pair 0.6/3 on a 4 uA tail": dict(FIXED_TAIL, PAIR_UNIT=Device("pfet_g5v0d10v5", w=0.6, l=3.0),
                                      BIAS_FINGERS={"P8": 10, "P9": 4, "P10": 6}),
    "tail mirror 3:7": {"TAIL_MIRROR_FINGERS": {"P11": 3, "P9": 7}},
    "tail mirror 3:8": {"TAIL_MIRROR_FINGERS": {"P11": 3, "P9": 8}},
    # a study case and no single circuit: the tail's fingers change with the corner's
    # temperature, as a tail current rising with temperature would
    "tail 1, 2 and 3 uA at -30, 27 and 130 C": dict(FIXED_TAIL, by_temperature={
        -30: {"BIAS_FINGERS": {"P8": 10, "P9": 1, "P10": 6}},
        130: {"BIAS_FINGERS": {"P8": 10, "P9": 3, "P10": 6}}}),
}

SATURATION_FIGURES = ["iout", "idd", "vbias_v", "tail_margin", "p1_margin", "p2_margin", "n2_overdrive"]


def centred_width(tops, width, centre=CENTRE, grid=WIDTH_GRID):
    """Finger width that puts the geometric mean of the least and greatest Iout at the
    top on centre, from the tops at a finger width, on the layout grid."""
    if not tops:
        raise StudyError("no Iout tops to centre")
    values = [measure.finite(value, "Iout top") for value in tops.values()]
    if min(values) <= 0:
        raise StudyError("Iout at the top is not positive at every corner")
    if not width > 0:
        raise StudyError(f"finger width {width} um is not positive")
    mean = math.sqrt(min(values) * max(values))
    return round(width * centre / mean / grid) * grid


def unit(width):
    return Device(design.CORE_UNIT.model, w=round(width, 3), l=design.CORE_UNIT.l)


def transfer_tops(span, out, workers, library=None, corners=None):
    corners = corners or design.corners()
    jobs = [(build.converter_deck("transfer", corner, span=span, library=library), Path(out) / corner["name"], [], 1)
            for corner in corners]
    spice.run_many(jobs, workers=workers)
    return {corner["name"]: figures.transfer(Path(out) / corner["name"]) for corner in corners}


def linearity(span, out, workers, library=None, corners=None):
    """lin_err_pct at each corner, and at MISMATCH_CORNER over SAMPLES seeds where it is
    one of the corners."""
    period = 1 / design.TRIANGLE["frequency"]
    corners = corners or design.corners()
    jobs = [(build.converter_deck("linearity", corner, span=span, library=library), Path(out) / corner["name"], [], 1)
            for corner in corners]
    seeds = range(1, SAMPLES + 1) if any(corner["name"] == MISMATCH_CORNER for corner in corners) else []
    jobs += [(build.converter_deck("linearity", design.corner_named(MISMATCH_CORNER), span=span, mismatch=True,
                                   library=library), Path(out) / "mismatch" / f"seed{seed}", [], seed) for seed in seeds]
    spice.run_many(jobs, workers=workers)
    nominal = {corner["name"]: figures.linearity(Path(out) / corner["name"], period)["lin_err_pct"]
               for corner in corners}
    sampled = [figures.linearity(Path(out) / "mismatch" / f"seed{seed}", period)["lin_err_pct"] for seed in seeds]
    return nominal, sampled


def bias_points(span, out, workers, library=None, corners=None):
    """Operating figures at every corner and span point."""
    jobs, keys = [], []
    for corner, label, vin in loop.cases(span, corners):
        jobs.append((loop.deck("op", corner, vin, span, library=library), loop.folder(out, corner, label, "op"),
                     SATURATION_FIGURES, 1))
        keys.append((corner["name"], label))
    return dict(zip(keys, spice.run_many(jobs, workers=workers)))


def run_span(span, out, workers, width=None, library=None, by_temperature=None):
    """The span at its re-centred point, or at the given finger width. by_temperature maps
    a corner temperature to records changed at the corners of that temperature alone."""
    out = Path(out)
    if width is None:
        tops = transfer_tops(span, out / "centre", workers, library)
        width = centred_width({name: found["iout_top_ua"] * 1e-6 for name, found in tops.items()},
                              design.CORE_UNIT.w)
    transfers, nominal, sampled, rows, points = {}, {}, [], [], {}
    groups = {}
    for corner in design.corners():
        groups.setdefault(corner["temp"] if by_temperature else None, []).append(corner)
    for temperature, corners in groups.items():
        records = dict((by_temperature or {}).get(temperature, {}), CORE_UNIT=unit(width))
        with changed(records):
            transfers.update(transfer_tops(span, out / "transfer", workers, library, corners))
            found, samples = linearity(span, out / "linearity", workers, library, corners)
            nominal.update(found)
            sampled += samples
            rows += loop.simulate(span, out / "loop", workers, corners=corners, library=library)
            points.update(bias_points(span, out / "loop", workers, library, corners))
    thresholds = {corner["name"]: design.device_figures(corner["name"])["vth_cc"] for corner in design.corners()}
    return {"span": span, "width": width, "transfer": transfers, "linearity": nominal, "sampled": sampled,
            "loop": rows, "points": points, "thresholds": thresholds}


# cases of the loop sampled for mismatch, the phase margin at the span tops and the
# bandwidth at the span bottoms, and the diffusion on every finger for the layout's junctions
DIFFUSION = 0.5


def sampled_loop(span, out, workers, cases, form):
    """Least phase margin and gain margin (open form) or least bandwidth (closed form) over
    SAMPLES mismatch seeds at each case."""
    jobs, keys = [], []
    for name, label in cases:
        corner = design.corner_named(name)
        vin = design.span_points(span)[label]
        for seed in range(1, SAMPLES + 1):
            folder = Path(out) / name / label / form / f"seed{seed}"
            names = loop.OPEN_FIGURES if form == "open" else loop.CLOSED_FIGURES
            jobs.append((loop.deck(form, corner, vin, span, mismatch=True), folder, names, seed))
            keys.append((name, label, folder))
    spice.run_many(jobs, workers=workers)
    samples = []
    for name, label, folder in keys:
        frequency, response = loop.read_data(folder / loop.DATA[form][0], loop.DATA[form][1:])
        if form == "open":
            _, margin = measure.crossover(frequency, response)
            _, gain_margin = measure.gain_margin(frequency, response)
            samples.append(((name, label), {"margin_deg": margin, "gain_margin_db": gain_margin}))
        else:
            samples.append(((name, label), {"f3db_hz": measure.f3db(frequency, response)}))
    limits = {"margin_deg": MARGIN_DEG} if form == "open" else {"f3db_hz": BANDWIDTH}
    return least_over(samples, limits)


def least_over(samples, limits):
    """The least of each figure over the samples of each case, and how many samples of
    the case fall under the limits. A gain margin may be infinite, never NaN."""
    found = {}
    for case, figures in samples:
        record = found.setdefault(case, {"below": 0})
        for key, value in figures.items():
            if math.isnan(value):
                raise StudyError(f"{key} of a sample at {case} is not a number")
            record[key] = min(record.get(key, math.inf), value)
        if any(figures[key] < limit for key, limit in limits.items()):
            record["below"] += 1
    return found


def robustness(span, out, workers, width):
    """The loop with DIFFUSION on every finger at every case, and under mismatch at the
    span tops and bottoms."""
    lines = []
    with changed({"CORE_UNIT": unit(width)}):
        rows = loop.simulate(span, Path(out) / "diffusion", workers, diffusion=DIFFUSION)
        margin, bandwidth = loop.least(rows, "margin_deg"), loop.least(rows, "f3db_hz")
        lines.append(f"with {DIFFUSION} um of diffusion on every finger: least phase margin {margin['margin_deg']:.1f} deg"
                     f" ({margin['corner']} {margin['point']}), least bandwidth {bandwidth['f3db_hz'] / 1e6:.2f} MHz"
                     f" ({bandwidth['corner']} {bandwidth['point']})")
        names = [corner["name"] for corner in design.corners()]
        tops = sampled_loop(span, Path(out) / "mismatch", workers, [(name, "top") for name in names], "open")
        bottoms = sampled_loop(span, Path(out) / "mismatch", workers, [(name, "bottom") for name in names], "closed")
    for (name, label), found in tops.items():
        lines.append(f"{name} {label}, {SAMPLES} samples: least phase margin {found['margin_deg']:.1f} deg,"
                     f" least gain margin {found['gain_margin_db']:.1f} dB, {found['below']} under {MARGIN_DEG:g} deg")
    for (name, label), found in bottoms.items():
        lines.append(f"{name} {label}, {SAMPLES} samples: least bandwidth {found['f3db_hz'] / 1e6:.2f} MHz,"
                     f" {found['below']} under {BANDWIDTH / 1e6:g} MHz")
    return "\n".join(lines)


def worst(values):
    """Key and value of the largest of a dict of figures."""
    if not values:
        raise StudyError("no figures to compare")
    key = max(values, key=lambda name: measure.finite(values[name], name))
    return key, values[key]


def summary(result):
    """The figures that decide a span, each with the case where it is worst."""
    mean, sigma = statistics(result["sampled"])
    rows = result["loop"]
    margin = loop.least(rows, "margin_deg")
    bandwidth = loop.least(rows, "f3db_hz")
    fastest = loop.greatest(rows, "crossover_hz")
    share = max(fastest["crossover_hz"] / fastest[pole] for pole in ("g1_pole", "v1_pole"))
    points = result["points"]
    saturation = {key: value for key, value in points.items() if key == (SATURATION_CORNER, "top")}
    if not saturation:
        raise StudyError(f"no operating point at {SATURATION_CORNER} top")
    bottoms = {key[0]: value["n2_overdrive"] for key, value in points.items() if key[1] == "bottom"}
    if not bottoms:
        raise StudyError("no operating point at the span bottom")
    overdrive = min(bottoms, key=bottoms.get)
    if set(result["thresholds"]) != set(bottoms):
        raise StudyError("the device table's thresholds and the bottom's operating points name other corners")
    threshold = max(result["thresholds"], key=result["thresholds"].get)
    tops = {name: found["iout_top_ua"] for name, found in result["transfer"].items()}
    swings = {name: found["iout_top_ua"] - found["iout_bottom_ua"] for name, found in result["transfer"].items()}
    supply = {key[0]: value["idd"] for key, value in points.items()
              if key[1] == "top" and design.corner_named(key[0])["vdd"] == max(design.SUPPLY_RANGE)}
    held = saturation[(SATURATION_CORNER, "top")]
    linearity_corner, linearity_pct = worst(result["linearity"])
    return {"linearity": (linearity_pct, linearity_corner), "mismatch": mean + 3 * sigma,
            "margin": (margin["margin_deg"], f"{margin['corner']} {margin['point']}"),
            "bandwidth": (bandwidth["f3db_hz"], f"{bandwidth['corner']} {bandwidth['point']}"),
            "share": (share, f"{fastest['corner']} {fastest['point']}"),
            "tail": held["tail_margin"], "pair": min(held["p1_margin"], held["p2_margin"]),
            "overdrive": (bottoms[overdrive], overdrive),
            "inversion": (result["span"][0] - result["thresholds"][threshold], threshold),
            "tops": (min(tops.values()), max(tops.values())), "swing": (swings["tt"], min(swings.values())),
            "supply": max(supply.values()) * 1e6 if supply else math.nan}


def misses(found):
    """The conditions that a span's summary misses."""
    missed = []
    if found["linearity"][0] > LINEARITY_PCT:
        missed.append(f"linearity {found['linearity'][0]:.3f} % at {found['linearity'][1]} over {LINEARITY_PCT} %")
    if found["mismatch"] > LINEARITY_PCT:
        missed.append(f"linearity {found['mismatch']:.3f} % at {MISMATCH_CORNER}, mean + 3 sigma, over {LINEARITY_PCT} %")
    if found["margin"][0] < MARGIN_DEG:
        missed.append(f"phase margin {found['margin'][0]:.1f} deg at {found['margin'][1]} under {MARGIN_DEG:g} deg")
    if found["bandwidth"][0] < BANDWIDTH:
        missed.append(f"bandwidth {found['bandwidth'][0] / 1e6:.2f} MHz at {found['bandwidth'][1]}"
                      f" under {BANDWIDTH / 1e6:g} MHz")
    if found["share"][0] > loop.POLE_SHARE:
        missed.append(f"crossover at {found['share'][0]:.3f} of a pole inside the loop at {found['share'][1]},"
                      f" over {loop.POLE_SHARE}")
    if not found["tail"] > 0:
        missed.append(f"tail P9 out of saturation by {-found['tail']:.3f} V at {SATURATION_CORNER} top")
    if not found["pair"] > 0:
        missed.append(f"input pair out of saturation by {-found['pair']:.3f} V at {SATURATION_CORNER} top")
    if found["inversion"][0] < INVERSION:
        missed.append(f"N2's gate {found['inversion'][0]:.3f} V over its threshold at {found['inversion'][1]} bottom,"
                      f" under {INVERSION} V")
    return missed


def widest(summaries):
    """The widest span that misses nothing, the lesser linearity error between equals."""
    holding = [span for span, found in summaries.items() if not misses(found)]
    if not holding:
        return None
    return min(holding, key=lambda span: (-round(span[1] - span[0], 6), summaries[span]["linearity"][0]))


def table(summaries):
    width = max([11] + [len(key) for key in summaries if isinstance(key, str)])
    lines = [f"{'span V':<{width}} {'N1 W':>5} {'lin %':>6} {'where':<8} {'mm 3s':>6} {'PM deg':>6} {'where':<15}"
             f" {'f3db':>5} {'where':<15} {'fc/pole':>7} {'tail V':>6} {'pair V':>6} {'N2 Vov':>6} {'N2-Vtn':>6} {'where':<8}"
             f" {'Iout top uA':>11} {'swing tt':>8} {'least':>5} {'IDD 3.6':>7}"]
    for key, found in summaries.items():
        label = key if isinstance(key, str) else f"{key[0]:.2f}-{key[1]:.2f}"
        lines.append(
            f"{label:<{width}} {found['width']:5.2f} {found['linearity'][0]:6.3f} {found['linearity'][1]:<8}"
            f" {found['mismatch']:6.3f} {found['margin'][0]:6.1f} {found['margin'][1]:<15}"
            f" {found['bandwidth'][0] / 1e6:5.2f} {found['bandwidth'][1]:<15} {found['share'][0]:7.3f} {found['tail']:6.3f} {found['pair']:6.3f}"
            f" {found['overdrive'][0]:6.3f} {found['inversion'][0]:6.3f} {found['inversion'][1]:<8}"
            f" {found['tops'][0]:5.1f}-{found['tops'][1]:5.1f} {found['swing'][0]:8.1f} {found['swing'][1]:5.1f}"
            f" {found['supply']:7.1f}")
        for missed in misses(found):
            lines.append(f"    misses {missed}")
    return "\n".join(lines)


def corner_table(result):
    """Iout at the top, VBIAS, the supply current at the top and the loop's least margin and
    bandwidth over the span points, at each corner of one span's run."""
    lines = [f"{'corner':<8} {'Iout top':>8} {'swing':>6} {'VBIAS':>6} {'headroom':>8} {'IDD top':>7}"
             f" {'least PM':>8} {'least f3db':>10}  (uA, V, deg, MHz; IDD at the corner's VDD)"]
    for corner in design.corners():
        name = corner["name"]
        transfer = result["transfer"][name]
        rows = [row for row in result["loop"] if row["corner"] == name]
        if not rows or (name, "top") not in result["points"]:
            raise StudyError(f"the run has no loop or operating point at {name}")
        margin, bandwidth = loop.least(rows, "margin_deg"), loop.least(rows, "f3db_hz")
        headroom = corner["vdd"] - HEADROOM - transfer["vbias_v"]
        lines.append(f"{name:<8} {transfer['iout_top_ua']:8.2f} {transfer['iout_top_ua'] - transfer['iout_bottom_ua']:6.2f}"
                     f" {transfer['vbias_v']:6.4f} {headroom:+8.4f} {result['points'][(name, 'top')]['idd'] * 1e6:7.1f}"
                     f" {margin['margin_deg']:5.1f} {margin['point'][0]} {bandwidth['f3db_hz'] / 1e6:8.2f} {bandwidth['point'][0]}")
    return "\n".join(lines)


def parse_spans(text):
    spans = []
    for item in text:
        try:
            bottom, top = (float(value) for value in item.split("-"))
        except ValueError:
            raise StudyError(f"span {item!r} is not BOTTOM-TOP in volts") from None
        design.span_points((bottom, top))
        spans.append((bottom, top))
    return spans


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m blocks.vi_converter.span")
    parser.add_argument("spans", nargs="*", help="spans as BOTTOM-TOP in volts, the sweep's list by default")
    parser.add_argument("--out", default="build/span")
    parser.add_argument("--workers", type=int, default=loop.MOST_WORKERS)
    parser.add_argument("--width", type=float, help="N1 and N2 finger width (um) in place of re-centring")
    parser.add_argument("--library", choices=["combined", *spice.OTHER_LIBRARIES], default="combined")
    parser.add_argument("--attempts", action="store_true", help="run each of ATTEMPTS at the one span given")
    parser.add_argument("--attempt", action="append", choices=sorted(ATTEMPTS), help="run only these attempts")
    parser.add_argument("--robustness", action="store_true",
                        help="also run the loop with diffusion and under mismatch at each span's point")
    args = parser.parse_args(argv)
    summaries = {}
    try:
        spans = parse_spans(args.spans) if args.spans else SPANS
        names = args.attempt or (list(ATTEMPTS) if args.attempts else [])
        cases = [(name, ATTEMPTS[name], span) for span in spans for name in names] or [(None, {}, span) for span in spans]
        for name, records, span in cases:
            folder = Path(args.out) / folder_name(f"{span[0]:.2f}_{span[1]:.2f}") / folder_name(name or "")
            records = dict(records)
            by_temperature = records.pop("by_temperature", None)
            with changed(records):
                result = run_span(span, folder, args.workers, width=args.width, library=args.library,
                                  by_temperature=by_temperature)
                sampled = (robustness(span, folder / "robustness", args.workers, result["width"])
                           if args.robustness else None)
            key = f"{span[0]:.2f}-{span[1]:.2f} {name}" if name else span
            summaries[key] = dict(summary(result), width=result["width"], span=span)
            print(table({key: summaries[key]}).splitlines()[1], flush=True)
            if len(cases) == 1:
                print(corner_table(result))
            if sampled:
                print(sampled, flush=True)
    except (ValueError, OSError, StudyError, loop.LoopError, spice.SpiceError, measure.MeasureError) as error:
        print(f"span sweep could not run: {error}", file=sys.stderr)
        return 2
    report = table(summaries)
    if not names:
        chosen = widest(summaries)
        report += ("\nno span holds every condition" if chosen is None
                   else f"\nwidest span holding every condition: {chosen[0]:.2f} V to {chosen[1]:.2f} V")
    Path(args.out).mkdir(parents=True, exist_ok=True)
    (Path(args.out) / "report.txt").write_text(report + "\n")
    print(report)
    return 0


if __name__ == "__main__":
    sys.exit(main())
