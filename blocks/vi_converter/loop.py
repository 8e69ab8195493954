import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from bayline import measure, spice
from blocks.vi_converter import converter, design

STUDY = Path(__file__).parent / "templates" / "study"

FORMS = ("open", "closed", "op")
OPEN_FIGURES = ["gm1", "gm3", "gm4", "gm5", "gn1", "nulling_ohm", "miller", "i1", "itail", "vin_v", "vbias_v", "idd", "g2_v",
                "g1_x_v", "cg1", "cx", "g1_pole", "cm", "mirror_pole"]
CLOSED_FIGURES = ["iout"]
OP_FIGURES = ["iout", "idd", "vbias_v", "g1_x_v"]
DATA = {"open": ("loop_gain.data", "t_real", "t_imag"), "closed": ("transfer.data", "h_real", "h_imag"),
        "drain": ("v1_impedance.data", "z_real", "z_imag")}

# the closed sweep stops at 1 GHz, because gate feedthrough from the ideal VIN
# source rises above the DC transfer near 5 GHz and would read as peaking
SWEEP = {"open": {"points": 50, "start": 10, "stop": 1e10},
         "closed": {"points": 50, "start": 10, "stop": 1e9}}
MOST_WORKERS = os.cpu_count() or 1

# at every case, and at the fastest case the crossover against the poles inside the loop
MARGIN_DEG = 55.0
POLE_SHARE = 0.5


class LoopError(RuntimeError):
    pass


def deck(form, corner, vin, span, vbias=None, mismatch=False, diffusion=None, library=None):
    """The loop bench on the converter's schematic at a corner record, with the
    generator's VBIAS or with VBIAS held ideally at vbias (V), and the kit's combined
    models unless library names another."""
    if form not in FORMS:
        raise LoopError(f"unknown form {form!r}: expected one of {', '.join(FORMS)}")
    held = vbias is not None
    netlist = converter.netlist(diffusion=diffusion, broken=form == "open", held=held, corner=corner)
    return spice.environment(STUDY).get_template("loop.sp").render(
        form=form, corner=corner, vin=vin, ibias=design.IBIAS, vbias=vbias, mismatch=mismatch,
        iout_v=design.span_points(span)["middle"], library=spice.model_library(library),
        netlist=netlist, members=converter.members(held), **SWEEP.get(form, {}))


def read_data(path, names):
    """Frequency and complex values from a wrdata file of a real and an imaginary column."""
    frequency, columns = spice.read_data(path, names)
    real, imaginary = names
    return frequency, columns[real] + 1j * columns[imaginary]


def formula_crossover(figures):
    """(gm1 / 2 pi Cc) x gm5 / (gm3 + gm5) x gm4 / gN1 in Hz."""
    try:
        gm1, gm3, gm4, gm5, gn1, miller = (measure.finite(figures[name], name)
                                           for name in ("gm1", "gm3", "gm4", "gm5", "gn1", "miller"))
    except KeyError as missing:
        raise LoopError(f"operating point lacks {missing}") from None
    if min(gm1, gm3, gm4, gm5, gn1, miller) <= 0:
        raise LoopError(f"operating-point figures must be positive: {figures}")
    return gm1 / (2 * math.pi * miller) * gm5 / (gm3 + gm5) * gm4 / gn1


def cases(span, corners=None, labels=None):
    points = design.span_points(span)
    unknown = set(labels or []) - set(points)
    if unknown:
        raise LoopError(f"unknown span points {sorted(unknown)}: expected {', '.join(points)}")
    return [(corner, label, vin) for corner in (corners or design.corners()) for label, vin in points.items()
            if labels is None or label in labels]


def folder(out, corner, label, form):
    return Path(out) / corner["name"] / label / form


def simulate(span, out, workers=MOST_WORKERS, corners=None, labels=None, vbias=None, diffusion=None, library=None):
    """Loop gain and closed-loop transfer at each case. vbias, a function of the
    corner record, holds VBIAS ideally in place of the generator."""
    if not 1 <= workers <= MOST_WORKERS:
        raise LoopError(f"workers must lie in 1 to {MOST_WORKERS}, not {workers}")
    chosen = cases(span, corners, labels)
    jobs = []
    for corner, label, vin in chosen:
        held = vbias(corner) if vbias else None
        for form, names in (("open", OPEN_FIGURES), ("closed", CLOSED_FIGURES)):
            jobs.append((deck(form, corner, vin, span, held, diffusion=diffusion, library=library),
                         folder(out, corner, label, form),
                         names, 1))
    results = spice.run_many(jobs, workers=workers)

    rows = []
    for index, (corner, label, vin) in enumerate(chosen):
        figures, closed = results[2 * index], results[2 * index + 1]
        frequency, gain = read_data(folder(out, corner, label, "open") / DATA["open"][0], DATA["open"][1:])
        crossover, margin = measure.crossover(frequency, gain)
        _, gain_margin = measure.gain_margin(frequency, gain)
        frequency, impedance = read_data(folder(out, corner, label, "open") / DATA["drain"][0], DATA["drain"][1:])
        # the impedance is real at DC, and the 1 F hold is not yet a full ground at 10 Hz
        v1_lag = -measure.phase_at(frequency, impedance, crossover)
        frequency, transfer = read_data(folder(out, corner, label, "closed") / DATA["closed"][0],
                                        DATA["closed"][1:])
        rows.append({"corner": corner["name"], "point": label, "vin": vin, "crossover_hz": crossover,
                     "margin_deg": margin, "gain_margin_db": gain_margin, "v1_lag_deg": v1_lag,
                     "v1_pole": drain_pole(crossover, v1_lag),
                     "f3db_hz": measure.f3db(frequency, transfer),
                     "peaking_db": measure.peaking_db(frequency, transfer), "iout": closed["iout"], **figures})
    return rows


def drain_pole(crossover, lag):
    """The single pole (Hz) that lags by as much as N1's drain impedance does at the
    crossover, infinite where the drain does not lag there."""
    if lag <= 0:
        return math.inf
    if lag >= 90:
        raise LoopError(f"N1's drain lags by {lag:.1f} deg at the crossover, more than one pole can")
    return crossover / math.tan(math.radians(lag))


def pick(rows, key, choose):
    if not rows:
        raise LoopError(f"no cases to pick from by {key}")
    values = []
    for row in rows:
        try:
            values.append(measure.finite(row[key], key))
        except KeyError:
            raise LoopError(f"case {row.get('corner')} {row.get('point')} lacks {key}") from None
    return rows[int(choose(values))]


def least(rows, key):
    return pick(rows, key, np.argmin)


def greatest(rows, key):
    return pick(rows, key, np.argmax)


def misses(rows, margin=MARGIN_DEG, share=POLE_SHARE):
    """Cases under the phase margin, and the fastest case where its crossover passes
    share of the split G1 pole or of N1's drain pole."""
    found = [f"{row['corner']} {row['point']}: phase margin {row['margin_deg']:.1f} deg under {margin:g} deg"
             for row in rows if measure.finite(row["margin_deg"], "margin_deg") < margin]
    fastest = greatest(rows, "crossover_hz")
    for key, name in (("g1_pole", "split G1 pole"), ("v1_pole", "N1 drain pole")):
        if key not in fastest:
            raise LoopError(f"case {fastest['corner']} {fastest['point']} lacks {key}")
        pole = fastest[key]
        # a drain that does not lag at the crossover has its pole at infinity
        if pole != math.inf:
            pole = measure.finite(pole, key)
        if not pole > 0:
            raise LoopError(f"case {fastest['corner']} {fastest['point']} has {key} = {pole}")
        ratio = fastest["crossover_hz"] / pole
        if ratio > share:
            found.append(f"{fastest['corner']} {fastest['point']}: crossover at {ratio:.3f} of the {name},"
                         f" over {share:g}")
    return found


def table(rows):
    lines = [f"{'corner':<8} {'point':<7} {'fc MHz':>7} {'margin':>7} {'GM dB':>6} {'f3db MHz':>9} {'peak dB':>8}"
             f" {'Iout uA':>8} {'gm1 uS':>7} {'gN1 uS':>7} {'fc/G1':>6} {'fc/D1':>6} {'fc/M':>6}"]
    for row in rows:
        lines.append(f"{row['corner']:<8} {row['point']:<7} {row['crossover_hz'] / 1e6:7.2f} {row['margin_deg']:7.1f}"
                     f" {row['gain_margin_db']:6.1f} {row['f3db_hz'] / 1e6:9.2f} {row['peaking_db']:8.2f} {row['iout'] * 1e6:8.1f}"
                     f" {row['gm1'] * 1e6:7.2f} {row['gn1'] * 1e6:7.2f} {row['crossover_hz'] / row['g1_pole']:6.3f}"
                     f" {row['crossover_hz'] / row['v1_pole']:6.3f} {row['crossover_hz'] / row['mirror_pole']:6.3f}")
    worst = least(rows, "margin_deg")
    lines.append(f"least phase margin {worst['margin_deg']:.1f} deg at {worst['corner']} {worst['point']}")
    # a loop whose phase never reaches -180 deg inside the sweep has no finite gain margin
    finite = [row for row in rows if math.isfinite(row["gain_margin_db"])]
    if finite:
        worst = least(finite, "gain_margin_db")
        lines.append(f"least gain margin {worst['gain_margin_db']:.1f} dB at {worst['corner']} {worst['point']}")
    else:
        lines.append("the loop phase reaches -180 deg in no case")
    worst = least(rows, "f3db_hz")
    lines.append(f"least closed-loop bandwidth {worst['f3db_hz'] / 1e6:.2f} MHz at {worst['corner']} {worst['point']}")
    slow, fast = least(rows, "crossover_hz"), greatest(rows, "crossover_hz")
    lines.append(f"least crossover {slow['crossover_hz'] / 1e6:.2f} MHz at {slow['corner']} {slow['point']}")
    lines.append(f"greatest crossover {fast['crossover_hz'] / 1e6:.2f} MHz at {fast['corner']} {fast['point']},"
                 f" split G1 pole {fast['g1_pole'] / 1e6:.1f} MHz, N1 drain pole {fast['v1_pole'] / 1e6:.1f} MHz,"
                 f" N3/N4 mirror pole {fast['mirror_pole'] / 1e6:.1f} MHz")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m blocks.vi_converter.loop")
    parser.add_argument("--span", type=float, nargs=2, default=design.SPAN, metavar=("BOTTOM", "TOP"))
    parser.add_argument("--out", default="build/loop")
    parser.add_argument("--workers", type=int, default=MOST_WORKERS)
    args = parser.parse_args(argv)
    try:
        rows = simulate(tuple(args.span), args.out, workers=args.workers)
        print(table(rows))
        found = misses(rows)
    except (ValueError, OSError, LoopError, spice.SpiceError) as error:
        print(f"loop bench could not run: {error}", file=sys.stderr)
        return 2
    if found:
        print("loop misses:\n  " + "\n  ".join(found))
        return 1
    print(f"loop holds at all {len(rows)} cases")
    return 0


if __name__ == "__main__":
    sys.exit(main())
