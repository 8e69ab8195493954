from bayline import spice
from bayline.primitives.array import DUMMY, Array, Terminal
from bayline.primitives.device import Device, RecordError

# offset sweep of the second gate about the first, in V
SWEEP = 0.2
STEP = 1e-3


def pair_rows(groups):
    return [DUMMY + "ABBA" * groups + DUMMY, DUMMY + "BAAB" * groups + DUMMY]


class DiffPair(Array):
    """Two devices on one tail in two rows, ABBA over BAAB, about one centroid.

    first is drawn as A and second as B, each with 4 x groups fingers.
    """

    def __init__(self, name, device, first, second, groups=1, ports=None, ring=True):
        if not isinstance(device, Device):
            raise RecordError(f"{name}: device must be a Device record")
        self.first, self.second, self.groups = first, second, groups
        self.check_pair(name, device.rail)
        super().__init__(name=name, device=device, rows=pair_rows(groups),
                         terminals={"A": first, "B": second}, ports=list(ports or []), ring=ring)

    def check_pair(self, name, rail):
        first, second = self.first, self.second
        for terminal in (first, second):
            if not isinstance(terminal, Terminal):
                raise RecordError(f"{name}: both devices of a pair must be Terminal records")
        if isinstance(self.groups, bool) or not isinstance(self.groups, int) or self.groups < 1:
            raise RecordError(f"{name}: groups must be a whole number of at least 1, "
                              f"not {self.groups!r}")

        if first.s != second.s:
            raise RecordError(f"{name}: {first.name} and {second.name} must share one tail, "
                              f"not sources {first.s} and {second.s}")
        tail = first.s
        if tail == rail:
            raise RecordError(f"{name}: the tail {tail} must not be the rail")
        if first.d == second.d:
            raise RecordError(f"{name}: {first.name} and {second.name} drain into one net {first.d}")
        for terminal in (first, second):
            if terminal.d == tail:
                raise RecordError(f"{name}: {terminal.name} drains into the tail {tail}")
        if first.g == second.g:
            raise RecordError(f"{name}: {first.name} and {second.name} share the gate {first.g}")

    @property
    def tail(self):
        return self.first.s

    def default_ports(self):
        first, second = self.first, self.second
        return [self.rail, self.tail, first.g, second.g, first.d, second.d]

    def spice(self, diffusion=None):
        return spice.render("diff_pair.sp", pair=self, array=self, fingers=self.fingers(),
                            diffusion=diffusion)

    def bench(self, corner="tt", temp=27, vdd=3.3, tail_current=2e-6, common_mode=1.15,
              drain=1.0, mismatch=False):
        """Offset bench deck. common_mode and drain are measured from the side opposite the
        rail, from ground for a PMOS pair and down from VDD for an NMOS pair."""
        return spice.render("diff_pair_bench.sp", pair=self, fingers=self.fingers(),
                            library=spice.model_library(), corner=corner, temp=temp, vdd=vdd,
                            tail_current=tail_current, common_mode=common_mode, drain=drain,
                            sweep=SWEEP, step=STEP, mismatch=mismatch)

    def characterise(self, run_dir, corner="tt", temp=27, vdd=3.3, tail_current=2e-6,
                     common_mode=1.15, drain=1.0, samples=30, seed=1, workers=1):
        """Input offset, the second gate less the first at equal drain currents (offset_v),
        one dict a sample."""
        deck = self.bench(corner, temp, vdd, tail_current, common_mode, drain,
                          mismatch=samples > 0)
        jobs = [(deck, f"{run_dir}/sample{index}", ["offset_v"], seed + index)
                for index in range(max(samples, 1))]
        return spice.run_many(jobs, workers=workers)
