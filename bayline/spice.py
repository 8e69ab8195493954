import os
import re
import shutil
import subprocess
from pathlib import Path

import jinja2
import numpy as np

from bayline import tech

TEMPLATES = Path(__file__).parent / "templates"

MODEL_LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
# robustness runs outside signoff only
OTHER_LIBRARIES = {"ngspice": "sky130A/libs.tech/ngspice/sky130.lib.spice"}

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
ERROR_LINE = re.compile(r"(^\s*error\b|\berror:|\bfatal\b|\bmeas\b.*\bfailed|not available|no such vector"
                        r"|simulation interrupted|timestep too small|singular matrix)", re.IGNORECASE)
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class SpiceError(RuntimeError):
    pass


def number(value):
    return f"{value:.6g}"


def environment(*folders):
    """Templates of the library, or of the given folders, searched in order."""
    searched = [str(folder) for folder in folders] or [str(TEMPLATES)]
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(searched),
                             undefined=jinja2.StrictUndefined,
                             trim_blocks=True, lstrip_blocks=True,
                             keep_trailing_newline=True)
    env.filters["number"] = number
    return env


def render(template, **values):
    return environment().get_template(template).render(**values)


def model_library(name=None):
    """The kit's combined model library, or another of its libraries by name."""
    if name is None or name == "combined":
        return str(tech.kit_file(MODEL_LIBRARY, SpiceError))
    if name not in OTHER_LIBRARIES:
        raise SpiceError(f"unknown model library {name!r}: expected combined or {', '.join(OTHER_LIBRARIES)}")
    return str(tech.kit_file(OTHER_LIBRARIES[name], SpiceError))


def parse_figures(text, names):
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if not NUMBER.match(value):
            raise SpiceError(f"figure {name} has an unparsed value: {value!r}")
        if name in found:
            raise SpiceError(f"figure {name} printed twice")
        found[name] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError("figures missing from the ngspice output: " + ", ".join(missing))
    return found


def read_data(path, names):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale.

    Returns the sweep scale and a dict of the named columns, as arrays.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SpiceError(f"cannot read {path}: {error}") from None
    if not lines:
        raise SpiceError(f"{path} is empty")
    header = lines[0].split()
    if header[1:] != list(names):
        raise SpiceError(f"{path} has columns {header}, expected the scale and {' '.join(names)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise SpiceError(f"{path} line {number} is garbled: {line!r}") from None
        if len(values) != len(header):
            raise SpiceError(f"{path} line {number} has {len(values)} columns, expected {len(header)}")
        rows.append(values)
    if not rows:
        raise SpiceError(f"{path} holds no data")
    table = np.array(rows)
    return table[:, 0], {name: table[:, column] for column, name in enumerate(names, 1)}


def check_log(text):
    for line in text.splitlines():
        if ERROR_LINE.search(line):
            raise SpiceError(f"ngspice reported: {line.strip()}")


def seeded(deck, seed):
    title, _, rest = deck.partition("\n")
    return f"{title}\n.option seed={int(seed)}\n{rest}"


def run(deck, run_dir, figures, seed=1):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SpiceError("ngspice is not on PATH")

    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    # seed None leaves the deck to draw its own samples with setseed, which a
    # fixed .option seed would undo at every reset
    (run_dir / "deck.sp").write_text(deck if seed is None else seeded(deck, seed))

    # ngspice reads .spiceinit from the working folder and from HOME, so
    # HOME points at the run folder to keep a user's own file out
    env = dict(os.environ, HOME=str(run_dir), OMP_NUM_THREADS="1")
    result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=run_dir, env=env,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (run_dir / "run.log").write_text(output)

    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode} in {run_dir}")
    check_log(output)
    return parse_figures(output, list(figures))


def run_many(jobs, workers=1):
    """Run (deck, run_dir, figures, seed) jobs, each in its own folder."""
    from concurrent.futures import ThreadPoolExecutor

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = [pool.submit(run, *job) for job in jobs]
        return [future.result() for future in futures]
