import argparse
import sys
from pathlib import Path

import numpy as np

from bayline import measure, spice
from blocks.vi_converter import converter, design, loop

STUDY = Path(__file__).parent / "templates" / "study"
RAMP = 10e-6
STEP = 10e-9
CORNERS = ("ss_cold", "ff_hot")
OP_FIGURES = ["iout_op", "vbias_op", "d1_op", "g1_op"]
COLUMNS = ["vdd_v", "iout", "vbias_v", "d1_v", "g1_v"]

# the end of the ramp's run against the operating point at full supply
IOUT_TOLERANCE = 1e-3
NODE_TOLERANCE = 1e-3
# Iout counts as settled once it stays within 1 % of the operating point
SETTLED = 1e-2


class StartupError(RuntimeError):
    pass


def deck(corner, vin, span=design.SPAN, ramp=RAMP, step=STEP, stop=None):
    """The converter's schematic at a corner record with VDD ramped from 0 V to the
    corner's value in ramp (s), run for three ramps unless stop (s) is given."""
    if not ramp > 0:
        raise StartupError(f"the supply ramp must take a positive time, not {ramp}")
    return spice.environment(STUDY).get_template("startup.sp").render(
        corner=corner, vin=vin, ibias=design.IBIAS, iout_v=design.span_points(span)["middle"],
        library=spice.model_library(), netlist=converter.netlist(corner=corner),
        ramp=ramp, step=step, stop=stop if stop is not None else 3 * ramp)


def settling(time, iout, target, band=SETTLED):
    """Last time (s) at which Iout lies outside band x target of the operating point."""
    time, iout = np.asarray(time, dtype=float), np.asarray(iout, dtype=float)
    target = measure.finite(target, "operating-point Iout")
    if target <= 0:
        raise StartupError(f"the operating point's Iout is {target:.4g} A, not positive")
    outside = np.nonzero(np.abs(iout / target - 1) > band)[0]
    if len(outside) and outside[-1] == len(iout) - 1:
        raise StartupError(f"Iout ends {iout[-1] * 1e6:.3f} uA, outside {100 * band:g} % of {target * 1e6:.3f} uA")
    return float(time[outside[-1] + 1]) if len(outside) else float(time[0])


def judge(point, columns, time):
    """The end of the ramp's run against the operating point, with the settling time."""
    errors = {"iout_error_pct": 100 * (columns["iout"][-1] / point["iout_op"] - 1),
              "vbias_error_v": columns["vbias_v"][-1] - point["vbias_op"],
              "d1_error_v": columns["d1_v"][-1] - point["d1_op"],
              "g1_error_v": columns["g1_v"][-1] - point["g1_op"]}
    holds = bool(abs(errors["iout_error_pct"]) <= 100 * IOUT_TOLERANCE
                 and all(abs(errors[name]) <= NODE_TOLERANCE for name in ("vbias_error_v", "d1_error_v", "g1_error_v")))
    return dict(errors, settled_s=settling(time, columns["iout"], point["iout_op"]), holds=holds)


def simulate(out, corners=CORNERS, span=design.SPAN, workers=loop.MOST_WORKERS, ramp=RAMP):
    chosen = [(design.corner_named(name), label, vin) for name in corners
              for label, vin in design.span_points(span).items()]
    folders = [Path(out) / corner["name"] / label for corner, label, _ in chosen]
    jobs = [(deck(corner, vin, span, ramp), folder, OP_FIGURES, 1)
            for (corner, label, vin), folder in zip(chosen, folders)]
    points = spice.run_many(jobs, workers=workers)
    rows = []
    for (corner, label, vin), folder, point in zip(chosen, folders, points):
        time, columns = spice.read_data(folder / "ramp.data", COLUMNS)
        rows.append({"corner": corner["name"], "point": label, "vin": vin, **point, **judge(point, columns, time)})
    return rows


def table(rows):
    lines = [f"{'corner':<8} {'point':<7} {'Iout op uA':>10} {'Iout err %':>10} {'VBIAS err mV':>12}"
             f" {'D1 err mV':>9} {'G1 err mV':>9} {'settled us':>10}  verdict"]
    for row in rows:
        lines.append(f"{row['corner']:<8} {row['point']:<7} {row['iout_op'] * 1e6:10.2f} {row['iout_error_pct']:+10.4f}"
                     f" {row['vbias_error_v'] * 1e3:+12.3f} {row['d1_error_v'] * 1e3:+9.3f} {row['g1_error_v'] * 1e3:+9.3f}"
                     f" {row['settled_s'] * 1e6:10.2f}  {'holds' if row['holds'] else 'misses'}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m blocks.vi_converter.startup")
    parser.add_argument("--out", default="build/startup")
    parser.add_argument("--workers", type=int, default=loop.MOST_WORKERS)
    args = parser.parse_args(argv)
    try:
        rows = simulate(args.out, workers=args.workers)
    except (ValueError, OSError, StartupError, spice.SpiceError) as error:
        print(f"start-up bench could not run: {error}", file=sys.stderr)
        return 2
    print(table(rows))
    missed = [f"{row['corner']} {row['point']}" for row in rows if not row["holds"]]
    if missed:
        print(f"start-up misses at {', '.join(missed)}")
        return 1
    print(f"start-up holds at {len(rows)} cases")
    return 0


if __name__ == "__main__":
    sys.exit(main())
