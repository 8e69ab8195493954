import argparse
import sys
from pathlib import Path

import jinja2


from blocks.vi_converter import design

HERE = Path(__file__).parent
NOTE = "* rendered by blocks/vi_converter/build.py from the records in blocks/vi_converter/design.py\n"


def cells():
    return [design.output_mirror()]


def bench_environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(HERE / "templates")),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"wrote {path}")


def netlists(out):
    for cell in cells():
        write(out / "views" / f"{cell.name}.spice", NOTE + cell.spice())


def benches(out):
    currents, drains = design.mirror_bias()
    environment = bench_environment()
    for name in ("mirror", "mirror_pole"):
        text = environment.get_template(f"{name}.sp").render(currents=currents, drains=drains)
        write(out / "benches" / f"{name}.sp", text)
    review(out)


# review cases of the plan, rendered with the kit that PDK_ROOT names
REVIEW_CASES = {
    "s1_ss_hot": ("s1.sp", {"corner": "ss_hot", "process": "ss", "temp": 130, "vdd": 3.0,
                            "vin": 1.05, "vbias": 2.8}),
    "s1_ff_cold": ("s1.sp", {"corner": "ff_cold", "process": "ff", "temp": -30, "vdd": 3.6,
                             "vin": 1.35, "vbias": 2.45}),
    "s2_ff_cold": ("s2.sp", {"corner": "ff_cold", "process": "ff", "temp": -30,
                             "vin": 1.35, "ibias": "129.54u"}),
}


def review_deck(name):
    from bayline import spice

    template, values = REVIEW_CASES[name]
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(HERE / "templates" / "review")),
                                     undefined=jinja2.StrictUndefined, trim_blocks=True,
                                     lstrip_blocks=True, keep_trailing_newline=True)
    return environment.get_template(template).render(library=spice.model_library(), **values)


def review(out):
    for name in REVIEW_CASES:
        write(out / "benches" / "review" / f"{name}.sp", review_deck(name))


def layouts(out):
    from bayline import magic

    (out / "mag").mkdir(parents=True, exist_ok=True)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    for cell in cells():
        gds = (out / "gds" / f"{cell.name}.gds").resolve()
        layout = cell.layout()
        script = layout.tcl(gds_path=str(gds), mag_dir=str((out / "mag").resolve()))
        magic.run(script, out / "magic" / cell.name, expect=[gds])
        print(f"wrote {gds}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m blocks.vi_converter.build")
    parser.add_argument("what", choices=["netlists", "benches", "layouts", "all"])
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    out = Path(args.out)
    steps = {"netlists": [netlists], "benches": [benches], "layouts": [layouts],
             "all": [netlists, benches, layouts]}[args.what]
    for step in steps:
        step(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
