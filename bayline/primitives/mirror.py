from dataclasses import dataclass

from bayline import spice
from bayline.primitives.array import Array, Terminal
from bayline.primitives.device import RecordError


@dataclass(frozen=True)
class Branch:
    letter: str
    name: str
    fingers: int
    drain: str


class Mirror(Array):
    """Current mirrors that share one unit finger in one array.

    Each group is a list of branches whose first is the diode. Its drain net
    is the group's gate, and every later branch copies it in the ratio of the
    finger counts.
    """

    def __init__(self, name, device, rows, groups, source=None, ports=None, ring=True):
        self.groups = [list(group) for group in groups]
        self.source = source or device.rail
        self.check_groups()
        terminals = {}
        for group in self.groups:
            gate = group[0].drain
            for branch in group:
                terminals[branch.letter] = Terminal(branch.name, branch.drain, gate, self.source)
        super().__init__(name=name, device=device, rows=rows, terminals=terminals,
                         ports=list(ports or []), ring=ring)
        for group in self.groups:
            for branch in group:
                drawn = self.fingers_of(branch.letter)
                if drawn != branch.fingers:
                    raise RecordError(f"{name}: {branch.name} has {branch.fingers} fingers in the record "
                                      f"but {drawn} in the pattern")

    def check_groups(self):
        if not self.groups:
            raise RecordError("a mirror needs at least one group")
        letters = []
        for group in self.groups:
            if len(group) < 2:
                raise RecordError("a mirror group needs a diode and at least one output")
            for branch in group:
                if not isinstance(branch, Branch):
                    raise RecordError("mirror branches must be Branch records")
                if not isinstance(branch.fingers, int) or branch.fingers < 1:
                    raise RecordError(f"{branch.name} must have at least one finger, "
                                      f"not {branch.fingers}")
                letters.append(branch.letter)
        if len(set(letters)) != len(letters):
            raise RecordError(f"mirror letters repeat: {letters}")

        gates = [group[0].drain for group in self.groups]
        if len(set(gates)) != len(gates):
            raise RecordError(f"two diodes share a gate net: {gates}")
        for group in self.groups:
            for branch in group[1:]:
                if branch.drain in gates:
                    raise RecordError(f"{branch.name} drains into the gate net {branch.drain}")

    def spice(self, diffusion=None):
        return spice.render("mirror.sp", mirror=self, array=self, fingers=self.fingers(), diffusion=diffusion)

    def ratio(self, name):
        for group in self.groups:
            for branch in group:
                if branch.name == name:
                    return branch.fingers / group[0].fingers
        raise KeyError(name)

    def characterise(self, run_dir, currents, drains, corner="tt", temp=27, vdd=3.3,
                     samples=0, seed=1, workers=1):
        """Copy currents of every output branch.

        currents maps each diode's name to the current it sinks (A), drains
        maps each output's name to its drain voltage (V). Returns one dict a
        sample with i_NAME for every branch.
        """
        for group in self.groups:
            if group[0].name not in currents:
                raise RecordError(f"no input current for diode {group[0].name}")
            for branch in group[1:]:
                if branch.name not in drains:
                    raise RecordError(f"no drain voltage for {branch.name}")

        branches, diodes = {}, {}
        for group in self.groups:
            for branch in group:
                branches[branch.letter] = branch
                diodes[branch.letter] = group[0]
        deck = spice.render("mirror_bench.sp", mirror=self, fingers=self.fingers(),
                            branches=branches, diodes=diodes,
                            library=spice.model_library(), corner=corner, temp=temp, vdd=vdd,
                            currents=currents, drains=drains, mismatch=samples > 0)
        names = [f"{figure}_{branch.name.lower()}" for group in self.groups for branch in group
                 for figure in ("i", "gm_id")]
        count = max(samples, 1)
        jobs = [(deck, f"{run_dir}/sample{index}", names, seed + index) for index in range(count)]
        return spice.run_many(jobs, workers=workers)
