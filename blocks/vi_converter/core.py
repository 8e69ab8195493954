import argparse
import sys
from pathlib import Path

from bayline import measure, spice
from blocks.vi_converter import design

HERE = Path(__file__).parent
NODES = {"VSS": "0", "VIN": "vin", "VBIAS": "vbias", "D1": "n1", "G2": "d2"}


def core_deck(corner, step=0.005, vbias=None):
    """The core bench at a corner name, N1 and N2 drawn as design.core_array(), at
    the generator's VBIAS or at vbias (V)."""
    record = design.corner_named(corner)
    array = design.core_array()
    if vbias is None:
        vbias = design.vbias(corner)
    return spice.environment(HERE / "templates" / "characterise").get_template("core.sp").render(
        library=spice.model_library(), corner=record["process"], temp=record["temp"],
        core=array.spice(), name=array.name, nodes=[NODES[port] for port in array.ports],
        span=design.SPAN, vbias=vbias, drain=design.N2_DRAIN, step=step)


def read_core(run_dir):
    """VIN, I1, I2 and Iout of the core bench, as arrays."""
    return spice.read_data(Path(run_dir) / "core.txt", ["vin", "i1", "i2", "iout"])[1]


def compare(corner, run_dir):
    """Equation (5) against the simulated core at a corner name."""
    spice.run(core_deck(corner), run_dir, [])
    sweep = read_core(run_dir)
    predicted = design.transfer(corner)
    fit = measure.line_error_pct(sweep["vin"], sweep["iout"])
    return {"corner": corner, "vbias": predicted["vbias"], "k": predicted["k"], "vth": predicted["vth"],
            "g": predicted["g"], "g_sim": fit["slope"], "ires": predicted["ires"], "ires_sim": fit["intercept"],
            "top": predicted["ires"] + predicted["g"] * design.SPAN[1], "top_sim": sweep["iout"][-1],
            "dc_error_pct": fit["error_pct"]}


def table(rows):
    lines = [f"{'corner':<8} {'VBIAS':>5} {'k uA/V2':>8} {'Vth':>6} {'G uS':>6} {'sim':>6} {'Ires uA':>7}"
             f" {'sim':>6} {'top uA':>6} {'sim':>6} {'DC err %':>8}"]
    for row in rows:
        lines.append(f"{row['corner']:<8} {row['vbias']:5.2f} {row['k'] * 1e6:8.2f} {row['vth']:6.3f}"
                     f" {row['g'] * 1e6:6.2f} {row['g_sim'] * 1e6:6.2f} {row['ires'] * 1e6:7.2f}"
                     f" {row['ires_sim'] * 1e6:6.2f} {row['top'] * 1e6:6.1f} {row['top_sim'] * 1e6:6.1f}"
                     f" {row['dc_error_pct']:8.3f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m blocks.vi_converter.core")
    parser.add_argument("--out", default="build/core")
    args = parser.parse_args(argv)
    try:
        rows = [compare(corner["name"], Path(args.out) / corner["name"]) for corner in design.corners()]
    except (ValueError, OSError, spice.SpiceError) as error:
        print(f"core comparison could not run: {error}", file=sys.stderr)
        return 2
    print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
