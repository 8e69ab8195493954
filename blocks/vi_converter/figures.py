import argparse
import os
import sys
from pathlib import Path

import numpy as np

from bayline import measure, spice
from blocks.vi_converter import design

# data files that the converter's sign-off decks write, with their columns
DATA = {"transfer": ("transfer.data", ["vin_v", "iout", "vbias"]),
        "supply": ("supply.data", ["vin_v", "idd"]),
        "line": ("line.data", ["vin_v", "vdd_v", "iout"]),
        "linearity": ("linearity.data", ["vin_v", "iout"]),
        "ac": ("ac_{}.data", ["h_real", "h_imag"])}
AC_POINTS = ("bottom", "middle", "top")


def read(folder, bench, point=None):
    name, columns = DATA[bench]
    return spice.read_data(Path(folder) / name.format(point), columns)


def span_of(vin):
    """Bottom and top of the span that a deck swept, from its VIN column."""
    vin = np.asarray(vin, dtype=float)
    if len(vin) == 0 or not np.all(np.isfinite(vin)):
        raise measure.MeasureError("VIN column is empty or not finite")
    return float(vin.min()), float(vin.max())


def transfer(folder):
    _, columns = read(folder, "transfer")
    vin, iout = columns["vin_v"], columns["iout"]
    bottom, top = span_of(vin)
    line = measure.line_error_pct(vin, iout)
    vbias = columns["vbias"]
    if np.ptp(vbias) > 1e-3:
        raise measure.MeasureError(f"VBIAS moves by {np.ptp(vbias) * 1e3:.2f} mV over the span")
    return {"iout_top_ua": 1e6 * measure.value_at(vin, iout, top, "transfer"),
            "iout_bottom_ua": 1e6 * measure.value_at(vin, iout, bottom, "transfer"),
            "g_us": 1e6 * line["slope"], "ires_ua": 1e6 * line["intercept"],
            "vbias_v": measure.finite(float(vbias.mean()), "vbias")}


def supply(folder):
    _, columns = read(folder, "supply")
    current, _ = measure.largest(columns["idd"], "supply current")
    return {"idd_ua": 1e6 * current}


def line(folder):
    _, columns = read(folder, "line")
    slope, _ = measure.line_sensitivity(columns["vin_v"], columns["vdd_v"], columns["iout"])
    return {"sensitivity_na_per_v": 1e9 * abs(slope)}


def linearity(folder, period):
    time, columns = read(folder, "linearity")
    found = measure.linearity_error_pct(time, columns["vin_v"], columns["iout"], period, span_of(columns["vin_v"]))
    return {"lin_err_pct": abs(found["error_pct"]), "lin_delay_ns": 1e9 * found["delay"],
            "lin_err_swing_pct": abs(found["swing_error_pct"])}


def ac(folder):
    bandwidths, peaks = [], []
    for point in AC_POINTS:
        frequency, columns = read(folder, "ac", point)
        response = columns["h_real"] + 1j * columns["h_imag"]
        bandwidths.append(measure.f3db(frequency, response))
        peaks.append(measure.peaking_db(frequency, response))
    return {"f3db_mhz": min(bandwidths) / 1e6, "peaking_db": max(peaks)}


def figures(bench, folder, period=None):
    if bench == "linearity":
        return linearity(folder, period)
    return {"transfer": transfer, "supply": supply, "line": line, "ac": ac}[bench](folder)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m blocks.vi_converter.figures")
    parser.add_argument("bench", choices=sorted(DATA))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--period", type=float, default=1 / design.TRIANGLE["frequency"])
    args = parser.parse_args(argv)
    if not args.dir:
        print("no run folder: give --dir or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        found = figures(args.bench, args.dir, args.period)
    except (measure.MeasureError, spice.SpiceError) as error:
        print(f"{args.bench} figures could not be taken: {error}", file=sys.stderr)
        return 2
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
