import subprocess
from pathlib import Path

from bayline import tech

RCFILE = "sky130A/libs.tech/magic/sky130A.magicrc"
DONE = "bayline: script done"
PORT_CLASSES = ("input", "output", "inout", "tristate", "feedthrough")
PORT_USES = ("signal", "power", "ground", "analog", "clock")


class MagicError(RuntimeError):
    pass


def rcfile():
    return tech.kit_file(RCFILE, MagicError)


def micron(value):
    count = tech.steps(value)
    sign = "-" if count < 0 else ""
    nanometres = abs(count) * round(tech.GRID * 1000)
    return f"{sign}{nanometres // 1000}.{nanometres % 1000:03d}um"


def quoted(path):
    text = str(path)
    if any(character in text for character in "{}\\"):
        raise MagicError(f"path cannot be quoted for Tcl: {text}")
    return "{" + text + "}"


def box(x0, y0, x1, y1):
    if x1 <= x0 or y1 <= y0:
        raise MagicError(f"empty box {x0} {y0} {x1} {y1}")
    return f"box values {micron(x0)} {micron(y0)} {micron(x1)} {micron(y1)}\n"


def new_cell(name):
    # a cell created in memory first is never read back from a stale .mag on the search path
    return f"drc off\ncellname create {name}\nload {name}\n"


def paint(layer, x0, y0, x1, y1):
    return box(x0, y0, x1, y1) + f"paint {layer}\n"


def port(name, layer, x0, y0, x1, y1, index, direction="inout", use="signal"):
    if direction not in PORT_CLASSES:
        raise MagicError(f"unknown port class {direction}")
    if use not in PORT_USES:
        raise MagicError(f"unknown port use {use}")
    return (box(x0, y0, x1, y1)
            + f"label {name} c {layer}\n"
            + f"port make {index}\n"
            + f"port use {use}\n"
            + f"port class {direction}\n")


def place(cell, x, y, instance=None):
    text = f"box values {micron(x)} {micron(y)} {micron(x)} {micron(y)}\ngetcell {cell}\n"
    if instance:
        text += f"identify {instance}\n"
    return text


def save(cell, directory):
    # save with a path would rename the cell after the path, so change folder instead
    return (f"set bayline_here [pwd]\ncd {quoted(Path(directory).resolve())}\n"
            f"save {cell}\ncd $bayline_here\n")


def write_gds(path):
    return f"gds write {quoted(Path(path).resolve())}\n"


def load(cell, directory):
    return f"drc off\naddpath {quoted(Path(directory).resolve())}\nload {cell}\n"


def drc_count():
    return ("drc on\ndrc style drc(full)\nselect top cell\ndrc check\ndrc catchup\n"
            'puts "bayline: drc count [drc list count total]"\n'
            'foreach {why boxes} [drc listall why] {puts "bayline: drc why $why"}\n')


def extract(cell, directory):
    return (f"set bayline_here [pwd]\ncd {quoted(Path(directory).resolve())}\n"
            "extract all\next2spice lvs\n"
            f"ext2spice -o {cell}.spice\ncd $bayline_here\n")


def finish():
    return f'puts "{DONE}"\nquit -noprompt\n'


def run(script, directory, expect=(), name="script"):
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    if not script.endswith(finish()):
        script += finish()
    path = directory / f"{name}.tcl"
    path.write_text(script)
    expected = [Path(item) if Path(item).is_absolute() else directory / item for item in expect]
    for item in expected:
        if item.exists():
            item.unlink()

    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile()), str(path.resolve())]
    try:
        result = subprocess.run(command, cwd=directory, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True)
    except FileNotFoundError as error:
        raise MagicError("magic is not on PATH") from error
    log = result.stdout + result.stderr
    (directory / f"{name}.log").write_text(log)

    tail = "\n".join(log.splitlines()[-20:])
    if result.returncode != 0:
        raise MagicError(f"magic exited with {result.returncode} on {path}\n{tail}")
    # magic exits 0 even when the script stops on a Tcl error
    if DONE not in log:
        raise MagicError(f"magic did not finish {path}\n{tail}")
    missing = [str(item) for item in expected if not item.is_file()]
    if missing:
        raise MagicError(f"magic did not write {', '.join(missing)}\n{tail}")
    return log


def drc_results(log):
    count = None
    reasons = []
    for line in log.splitlines():
        if line.startswith("bayline: drc count "):
            count = int(line.split()[-1])
        elif line.startswith("bayline: drc why "):
            reasons.append(line[len("bayline: drc why "):])
    if count is None:
        raise MagicError("the log holds no DRC count")
    return count, reasons
