import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from bayline import measure, spice
from blocks.vi_converter import design, figures

TOP = "vi_converter"
KIT_PREFIX = "sky130_fd_pr__"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
PARAMETERS = ("w", "l", "ad", "as", "pd", "ps")

# devices of equation (5) by model, drain, gate and source on the converter's nets
DEVICES = {"N1": (NFET, "D1", "VBIAS", "VSS"), "N2": (NFET, "G2", "VIN", "VSS"),
           "P4": (PFET, "D1", "G1", "VDD"), "P5": (PFET, "IOUT", "G1", "VDD"),
           "P6": (PFET, "G2", "G2", "VDD"), "P7": (PFET, "IOUT", "G2", "VDD")}
TOLERANCE = 1e-6

# VBIAS headroom, judged at ss 130 C on 3.0 V only
HEADROOM_CORNER = "ss_hot"
HEADROOM_RECORD = {"process": "ss", "temp": 130, "vdd": 3.0}
VBIAS_HEADROOM = 0.2


class CheckError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    nets: list
    reference: str
    values: dict
    where: str


@dataclass
class Subcircuit:
    name: str
    ports: list
    where: str
    instances: list = field(default_factory=list)


@dataclass(frozen=True)
class Finger:
    path: str
    model: str
    nets: tuple
    w: float
    l: float


# netlist reading

def logical_lines(text, path):
    """Lines of a netlist with comments dropped and continuations joined, each with
    the number of its first line."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise CheckError(f"{path} line {number}: continuation with no line to continue")
            lines[-1][1] += " " + stripped[1:]
            continue
        lines.append([number, stripped])
    return lines


def instance(words, line, where):
    split = len(words)
    while split > 0 and "=" in words[split - 1]:
        split -= 1
    if split < 3 or any("=" in word for word in words[:split]):
        raise CheckError(f"{where}: cannot read {line!r}")
    values = {}
    for word in words[split:]:
        name, _, text = word.partition("=")
        if name not in PARAMETERS:
            raise CheckError(f"{where}: cannot read parameter {word!r} of {words[0]}")
        if name in values:
            raise CheckError(f"{where}: {words[0]} gives {name} twice")
        if not spice.NUMBER.match(text):
            raise CheckError(f"{where}: {name} of {words[0]} is not a number: {text!r}")
        values[name] = float(text)
    return Instance(words[0], words[1:split - 1], words[split - 1], values, where)


def read_netlist(path):
    """Subcircuits of a SPICE netlist by name, every name in lower case."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read netlist {path}: {error}") from None
    lines = logical_lines(text, path)
    if not lines:
        raise CheckError(f"netlist {path} is empty")

    subcircuits = {}
    current = None
    for number, line in lines:
        where = f"{path} line {number}"
        words = line.lower().split()
        if words[0] == ".subckt":
            if current is not None:
                raise CheckError(f"{where}: .subckt inside {current.name}, which has no .ends")
            if len(words) < 2 or any("=" in word for word in words[1:]):
                raise CheckError(f"{where}: cannot read {line!r}")
            if words[1] in subcircuits:
                raise CheckError(f"{where}: {words[1]} is defined twice")
            current = Subcircuit(words[1], words[2:], where)
            subcircuits[current.name] = current
        elif words[0] == ".ends":
            if current is None:
                raise CheckError(f"{where}: {line!r} closes no open subcircuit")
            if words[1:] not in ([], [current.name]):
                raise CheckError(f"{where}: {line!r} does not close {current.name}")
            current = None
        elif words[0] == ".end" and current is None:
            break
        elif words[0].startswith("x") and current is not None:
            current.instances.append(instance(words, line, where))
        else:
            raise CheckError(f"{where}: cannot read {line!r}")
    if current is not None:
        raise CheckError(f"{path}: .subckt {current.name} ({current.where}) has no .ends")
    return subcircuits


def flatten(subcircuits, top=TOP):
    """Kit devices below the top subcircuit, on the top subcircuit's net names."""
    top = top.lower()
    if top not in subcircuits:
        raise CheckError(f"the netlist defines no subcircuit {top}")
    found = []

    def expand(name, nets, path, stack):
        for item in subcircuits[name].instances:
            mapped = tuple(nets.get(net, net if net == "0" else path + net) for net in item.nets)
            below = path + item.name
            if item.reference in subcircuits:
                cell = subcircuits[item.reference]
                if item.reference in stack:
                    raise CheckError(f"{item.where}: {item.reference} instantiates itself")
                if len(mapped) != len(cell.ports):
                    raise CheckError(f"{item.where}: {item.name} gives {len(mapped)} nets to {cell.name},"
                                     f" which has {len(cell.ports)} ports")
                if item.values:
                    raise CheckError(f"{item.where}: {item.name} passes parameters to {cell.name}")
                expand(cell.name, dict(zip(cell.ports, mapped)), below + ".", stack + [cell.name])
            elif item.reference.startswith(KIT_PREFIX):
                for key in ("w", "l"):
                    if key not in item.values:
                        raise CheckError(f"{item.where}: {item.name} has no {key}")
                    if item.values[key] <= 0:
                        raise CheckError(f"{item.where}: {key} of {item.name} is not positive")
                found.append(Finger(below, item.reference, mapped, item.values["w"], item.values["l"]))
            else:
                raise CheckError(f"{item.where}: {item.name} calls {item.reference}, which the netlist"
                                 f" does not define")

    ports = subcircuits[top].ports
    expand(top, dict(zip(ports, ports)), "", [top])
    return found


def devices(fingers):
    """Fingers of each device of equation (5), found by drain, gate and source.
    Drain and source are taken either way round, because an extractor cannot tell
    them apart."""
    found = {name: [] for name in DEVICES}
    for finger in fingers:
        if len(finger.nets) != 4:
            continue
        drain, gate, source, _ = finger.nets
        for name, (_, wanted_drain, wanted_gate, wanted_source) in DEVICES.items():
            if gate == wanted_gate.lower() and {drain, source} == {wanted_drain.lower(), wanted_source.lower()}:
                found[name].append(finger)
    for name, (model, drain, gate, source) in DEVICES.items():
        if not found[name]:
            raise CheckError(f"{name} is missing: no device with drain {drain}, gate {gate} and source {source}")
    return found


# conditions of equation (5)

def close(first, second):
    return math.isclose(first, second, rel_tol=TOLERANCE)


def listed(numbers):
    distinct = []
    for number in sorted(numbers):
        if not distinct or not close(distinct[-1], number):
            distinct.append(number)
    return ", ".join(f"{number:.6g}" for number in distinct)


def equation_misses(found):
    misses = []
    for name, fingers in found.items():
        model = DEVICES[name][0]
        for finger in fingers:
            if finger.model != model.lower():
                misses.append(f"{name} finger {finger.path} is {finger.model}, not {model}")

    ratios = {name: sum(finger.w / finger.l for finger in found[name]) for name in ("N1", "N2")}
    if not close(ratios["N1"], ratios["N2"]):
        misses.append(f"N1 W/L {ratios['N1']:.6g} and N2 W/L {ratios['N2']:.6g} differ")

    for first, second in (("P4", "P5"), ("P6", "P7")):
        lengths = [finger.l for finger in found[first] + found[second]]
        if not close(min(lengths), max(lengths)):
            misses.append(f"{first} L {listed(finger.l for finger in found[first])} um and"
                          f" {second} L {listed(finger.l for finger in found[second])} um differ")
        widths = {name: sum(finger.w for finger in found[name]) for name in (first, second)}
        if not close(widths[first], widths[second]):
            misses.append(f"{first} W {widths[first]:.6g} um and {second} W {widths[second]:.6g} um differ")
    return misses


def netlist_misses(path):
    return equation_misses(devices(flatten(read_netlist(path))))


# transfer runs

def read_runs(runs, names):
    found = {}
    for name in names:
        folder = Path(runs) / name
        if not folder.is_dir():
            raise CheckError(f"no transfer run of corner {name} in {runs}")
        try:
            found[name] = figures.transfer(folder)
        except (measure.MeasureError, spice.SpiceError) as error:
            raise CheckError(f"transfer run of {name} is unreadable: {error}") from None
    return found


def headroom_misses(vbias, record):
    for key, wanted in HEADROOM_RECORD.items():
        if record.get(key) != wanted:
            raise CheckError(f"corner {record.get('name')} has {key} {record.get(key)!r}, not {wanted!r},"
                             f" so its VBIAS cannot be judged")
    limit = record["vdd"] - VBIAS_HEADROOM
    if vbias > limit:
        return [f"VBIAS {vbias:.4f} V at {record['name']} is {(vbias - limit) * 1e3:.1f} mV over"
                f" VDD - {VBIAS_HEADROOM:g} V = {limit:.4f} V"]
    return []


def ratio(bench, equation, name, corner):
    if not math.isfinite(equation) or equation <= 0:
        raise CheckError(f"equation (5) gives {name} = {equation:.6g} at {corner}")
    return measure.finite(bench, name) / equation


def comparison(runs):
    rows = []
    for corner in design.corners():
        name = corner["name"]
        bench = runs[name]
        equation = design.transfer(name)
        rows.append({"corner": name, "g_us": bench["g_us"], "g_eq_us": equation["g"] * 1e6,
                     "g_ratio": ratio(bench["g_us"] * 1e-6, equation["g"], "G", name),
                     "ires_ua": bench["ires_ua"], "ires_eq_ua": equation["ires"] * 1e6,
                     "ires_ratio": ratio(bench["ires_ua"] * 1e-6, equation["ires"], "Ires", name)})
    return rows


def table(rows):
    lines = [f"{'corner':<8} {'G uS':>7} {'eq (5)':>7} {'ratio':>6} {'Ires uA':>8} {'eq (5)':>7} {'ratio':>6}"]
    for row in rows:
        lines.append(f"{row['corner']:<8} {row['g_us']:7.2f} {row['g_eq_us']:7.2f} {row['g_ratio']:6.3f}"
                     f" {row['ires_ua']:8.2f} {row['ires_eq_ua']:7.2f} {row['ires_ratio']:6.3f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m blocks.vi_converter.check")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--runs", required=True)
    args = parser.parse_args(argv)
    try:
        misses = netlist_misses(args.netlist)
        names = [corner["name"] for corner in design.corners()]
        if HEADROOM_CORNER not in names:
            names.append(HEADROOM_CORNER)
        runs = read_runs(args.runs, names)
        rows = comparison(runs)
        record = design.corner_named(HEADROOM_CORNER)
        misses += headroom_misses(runs[HEADROOM_CORNER]["vbias_v"], record)
    except (ValueError, OSError, spice.SpiceError) as error:
        print(f"design check could not run: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        print(f"design check crashed: {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    print("transfer bench against equation (5), bench / equation")
    print(table(rows))
    if misses:
        print("design check misses:\n  " + "\n  ".join(misses))
        return 1
    print(f"design check holds: N1 and N2 at equal W/L, P4 as P5 and P6 as P7, and VBIAS"
          f" {(record['vdd'] - VBIAS_HEADROOM - runs[HEADROOM_CORNER]['vbias_v']) * 1e3:.1f} mV inside"
          f" VDD - {VBIAS_HEADROOM:g} V at {HEADROOM_CORNER}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
