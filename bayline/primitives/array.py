import re
from collections import Counter
from dataclasses import dataclass, field

from bayline import spice
from bayline.primitives.device import Device, RecordError

DUMMY = "D"
NET = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")


@dataclass(frozen=True)
class Terminal:
    name: str
    d: str
    g: str
    s: str


@dataclass(frozen=True)
class Finger:
    name: str
    letter: str
    row: int
    column: int
    d: str
    g: str
    s: str


@dataclass
class Array:
    name: str
    device: Device
    rows: list
    terminals: dict
    ports: list = field(default_factory=list)
    ring: bool = True

    def __post_init__(self):
        if not isinstance(self.device, Device):
            raise RecordError(f"{self.name}: device must be a Device record")
        if not NET.match(self.name):
            raise RecordError(f"cell name {self.name!r} is not a legal cell name")
        self.rows = list(self.rows)
        self.validate()
        if not self.ports:
            self.ports = self.default_ports()

    @property
    def rail(self):
        return self.device.rail

    def validate(self):
        if not 1 <= len(self.rows) <= 2:
            raise RecordError(f"{self.name}: an array has one or two rows, not {len(self.rows)}")
        for row in self.rows:
            if not isinstance(row, str) or not row:
                raise RecordError(f"{self.name}: a row pattern must be a non-empty string")
            if len(row) < 3 or row[0] != DUMMY or row[-1] != DUMMY:
                raise RecordError(f"{self.name}: row {row!r} must have a dummy ({DUMMY}) at both ends")
        if len({len(row) for row in self.rows}) != 1:
            raise RecordError(f"{self.name}: rows {self.rows} differ in length")

        if DUMMY in self.terminals:
            raise RecordError(f"{self.name}: {DUMMY} is reserved for dummies")
        used = set("".join(self.rows)) - {DUMMY}
        unknown = sorted(used - set(self.terminals))
        if unknown:
            raise RecordError(f"{self.name}: pattern names unknown device(s) {', '.join(unknown)}")
        unused = sorted(set(self.terminals) - used)
        if unused:
            raise RecordError(f"{self.name}: device(s) {', '.join(unused)} have zero fingers")

        for letter, terminal in self.terminals.items():
            if not isinstance(terminal, Terminal):
                raise RecordError(f"{self.name}: terminal map of {letter} must be a Terminal")
            if len(letter) != 1 or not letter.isupper():
                raise RecordError(f"{self.name}: device letter {letter!r} must be one capital")
            for net in (terminal.d, terminal.g, terminal.s):
                if not NET.match(net):
                    raise RecordError(f"{self.name}: net {net!r} of {terminal.name} is not a legal name")
        names = [terminal.name for terminal in self.terminals.values()]
        if len(set(names)) != len(names):
            raise RecordError(f"{self.name}: device names repeat: {names}")

    def fingers_of(self, letter):
        return sum(row.count(letter) for row in self.rows)

    def finger_counts(self):
        return Counter(letter for row in self.rows for letter in row if letter != DUMMY)

    def fingers(self):
        seen = Counter()
        result = []
        for row_index, row in enumerate(self.rows):
            for column, letter in enumerate(row):
                if letter == DUMMY:
                    name, d, g, s = f"dummy{seen[letter]}", self.rail, self.rail, self.rail
                else:
                    terminal = self.terminals[letter]
                    name, d, g, s = (f"{terminal.name.lower()}_{seen[letter]}",
                                     terminal.d, terminal.g, terminal.s)
                seen[letter] += 1
                result.append(Finger(name, letter, row_index, column, d, g, s))
        return result

    def nets(self):
        nets = [self.rail]
        for terminal in self.terminals.values():
            for net in (terminal.d, terminal.g, terminal.s):
                if net not in nets:
                    nets.append(net)
        return nets

    def default_ports(self):
        return self.nets()

    def spice(self, diffusion=None):
        """The array's subcircuit. With diffusion (um), each finger carries the junctions
        of a source and a drain that long."""
        return spice.render("array.sp", array=self, fingers=self.fingers(), diffusion=diffusion)

    def layout(self, ring=None):
        from bayline import layout
        terminals = {letter: {"d": t.d, "g": t.g, "s": t.s} for letter, t in self.terminals.items()}
        return layout.array_cell(self.name, self.device.kind, self.device.w, self.device.l,
                                 self.rows, terminals, self.rail,
                                 ring=self.ring if ring is None else ring, ports=self.ports)

    def tcl(self, gds_path=None, mag_dir="."):
        return self.layout().tcl(gds_path=gds_path, mag_dir=mag_dir)

    def characterise(self, run_dir, corner="tt", temp=27, vdd=3.3, vgs=2.0, vds=1.5,
                     samples=0, seed=1, workers=1):
        deck = spice.render("array_bench.sp", array=self, fingers=self.fingers(),
                            library=spice.model_library(), corner=corner, temp=temp,
                            vdd=vdd, vgs=vgs, vds=vds, mismatch=samples > 0)
        names = [f"i_{t.name.lower()}" for t in self.terminals.values()]
        jobs = [(deck, f"{run_dir}/sample{index}", names, seed + index)
                for index in range(max(samples, 1))]
        return spice.run_many(jobs, workers=workers)
