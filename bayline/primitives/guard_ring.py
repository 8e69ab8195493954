from dataclasses import dataclass

from bayline import spice, tech
from bayline.primitives.array import NET
from bayline.primitives.device import KIT, RecordError, check_kit, on_grid

KINDS = {"ntap": "pfet", "ptap": "nfet"}


@dataclass(frozen=True)
class GuardRing:
    name: str
    kind: str
    width: float
    height: float
    rail: str
    kit: str = KIT

    def __post_init__(self):
        check_kit(self.kit)
        if self.kind not in KINDS:
            raise RecordError(f"ring kind {self.kind!r} must be one of {', '.join(KINDS)}")
        if not NET.match(self.name) or not NET.match(self.rail):
            raise RecordError(f"ring {self.name!r} on {self.rail!r}: not legal names")
        for side in ("width", "height"):
            value = getattr(self, side)
            if not isinstance(value, (int, float)) or value < tech.rule("difftap.1"):
                raise RecordError(f"{self.name}: opening {side} {value} um is too small")
            if not on_grid(value):
                raise RecordError(f"{self.name}: opening {side} {value} um is off the grid")

    def spice(self):
        return spice.render("guard_ring.sp", ring=self)

    def layout(self, ring=True):
        from bayline import layout
        return layout.ring_cell(self.name, KINDS[self.kind], self.width, self.height, self.rail,
                                ring=ring)

    def tcl(self, gds_path=None, mag_dir="."):
        return self.layout().tcl(gds_path=gds_path, mag_dir=mag_dir)

    def squares(self):
        """Squares of li and of metal 1 along each side, on the strap's centre line."""
        drawn = self.layout()
        x0, y0, x1, y1 = drawn.ring_outline
        ring = drawn.ring_width
        across, up = tech.GRID * (x1 - x0 - ring), tech.GRID * (y1 - y0 - ring)
        result = {}
        for layer in ("locali", "metal1"):
            # the first box of each loop is its bottom strap
            bottom = drawn.boxes[layer][0]
            width = tech.GRID * (bottom[3] - bottom[1])
            result[layer] = {"bottom": across / width, "right": up / width,
                             "top": across / width, "left": up / width}
        return result

    def characterise(self, run_dir, seed=1):
        """Resistance of the ring from its port corner to the far corner."""
        deck = spice.render("guard_ring_bench.sp", ring=self, squares=self.squares(),
                            sheet=tech.SHEET_OHMS)
        return spice.run(deck, run_dir, ["r_far_ohm"], seed=seed)
