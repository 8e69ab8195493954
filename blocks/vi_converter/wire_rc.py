import argparse
import csv
import io
import re
import sys
import tomllib
from pathlib import Path

from bayline import spice, tech

ROW = "mirror_ratio"
WIRE = re.compile(r"^(Rw\S*\s+\S+\s+\S+\s+)(\S+)(.*)$")


class WireError(RuntimeError):
    pass


def corners_with_rc(limits):
    chosen = []
    for corner in limits.get("corner", []):
        res = corner.get("res")
        if res is None:
            continue
        if res not in tech.WIRE_RESISTANCE_SCALE:
            raise WireError(f"corner {corner.get('name')} has an unknown res {res!r}")
        chosen.append((corner, tech.WIRE_RESISTANCE_SCALE[res]))
    if not chosen:
        raise WireError("no corner of the limits names a wire resistance")
    return chosen


def row_limits(limits, row=ROW):
    for spec in limits.get("spec", []):
        if spec.get("name") == row:
            return spec["min"], spec["max"]
    raise WireError(f"the limits hold no row {row}")


def scale_wires(netlist, factor):
    lines, count = [], 0
    for line in netlist.splitlines():
        match = WIRE.match(line)
        if match:
            head, value, tail = match.groups()
            try:
                scaled = float(value) * factor
            except ValueError:
                raise WireError(f"wire resistor with a garbled value: {line!r}") from None
            line = f"{head}{scaled:.6g}{tail}"
            count += 1
        lines.append(line)
    if count == 0:
        raise WireError("the extracted netlist holds no wire resistor")
    return "\n".join(lines) + "\n"


def row_bounds(values, corner, row=ROW):
    found = []
    for record in csv.DictReader(io.StringIO(values)):
        if record.get("row") != row or record.get("where", "").split(",")[0] != corner:
            continue
        try:
            found.append(float(record["value"]))
        except (TypeError, ValueError):
            raise WireError(f"garbled value for {row} at {corner}: {record.get('value')!r}") from None
    if len(found) != 2:
        raise WireError(f"expected mean - 3 sigma and mean + 3 sigma of {row} at {corner}, "
                        f"found {len(found)} values")
    return min(found), max(found)


def holds(low, high, shift, minimum, maximum):
    return minimum <= low + shift and high + shift <= maximum


def bench(netlist_path, corner, template):
    library = spice.model_library()
    body = template.replace("{vdd}", str(corner["vdd"]))
    title, _, rest = body.partition("\n")
    return (f"{title}\n.lib {library} {corner['process']}\n.temp {corner['temp']}\n"
            f".include {netlist_path}\n{rest}")


def shift_at(corner, factor, netlist, template, work):
    results = {}
    for label, scale in (("nominal", 1.0), ("corner", factor)):
        folder = Path(work) / corner["name"] / label
        folder.mkdir(parents=True, exist_ok=True)
        scaled = folder / "cell.spice"
        scaled.write_text(scale_wires(netlist, scale))
        deck = bench(scaled.resolve(), corner, template)
        results[label] = spice.run(deck, folder / "run", ["ratio_err_pct"])["ratio_err_pct"]
    return results["corner"] - results["nominal"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m blocks.vi_converter.wire_rc")
    parser.add_argument("--limits", default="signoff/vi_converter.limits.toml")
    parser.add_argument("--netlist", default="build/extracted/output_mirror.spice")
    parser.add_argument("--values", default="build/signoff/vi_converter/spec/values.csv")
    parser.add_argument("--bench", default="build/benches/mirror.sp")
    parser.add_argument("--work", default="build/wire_rc")
    args = parser.parse_args(argv)

    try:
        limits = tomllib.loads(Path(args.limits).read_text())
        netlist = Path(args.netlist).read_text()
        values = Path(args.values).read_text()
        template = Path(args.bench).read_text()
        minimum, maximum = row_limits(limits)
        failed = []
        for corner, factor in corners_with_rc(limits):
            low, high = row_bounds(values, corner["name"])
            shift = shift_at(corner, factor, netlist, template, args.work)
            verdict = "holds" if holds(low, high, shift, minimum, maximum) else "fails"
            print(f"{corner['name']}: wire R x {factor:.3f} moves ratio_err_pct by {shift:+.4f} %, "
                  f"row {low + shift:.3f} to {high + shift:.3f} % {verdict}")
            if verdict == "fails":
                failed.append(corner["name"])
    except (OSError, KeyError, tomllib.TOMLDecodeError, WireError, spice.SpiceError) as error:
        print(f"wire RC check could not run: {error}", file=sys.stderr)
        return 2
    if failed:
        print(f"wire RC check fails at {', '.join(failed)}")
        return 1
    print("wire RC check holds at every corner with a wire resistance")
    return 0


if __name__ == "__main__":
    sys.exit(main())
