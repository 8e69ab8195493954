import math
from dataclasses import dataclass
from numbers import Real

from bayline import spice, tech
from bayline.primitives.array import NET
from bayline.primitives.device import KIT, RecordError, check_kit, on_grid

SUBCIRCUIT = "sky130_fd_pr__cap_mim_m3_1"
FIGURES = ["bias_v", "c_f", "c_per_um2"]

# AC drive of the bench
FREQUENCY = 1e6
DRIVE = 1e-3


def real(value):
    return isinstance(value, Real) and not isinstance(value, bool) and math.isfinite(value)


@dataclass(frozen=True)
class Capacitor:
    name: str
    w: float
    l: float
    top: str = "TOP"
    bottom: str = "BOTTOM"
    kit: str = KIT

    def __post_init__(self):
        check_kit(self.kit)
        for role in ("name", "top", "bottom"):
            value = getattr(self, role)
            if not isinstance(value, str) or not NET.match(value):
                raise RecordError(f"capacitor {role} {value!r} is not a legal name")
        if self.top == self.bottom:
            raise RecordError(f"{self.name}: top and bottom plates are both on {self.top}")
        low, high = tech.rule("capm.1"), tech.MIM_PLATE_MAX
        for side in ("w", "l"):
            value = getattr(self, side)
            if not real(value):
                raise RecordError(f"{self.name}: plate {side} {value!r} is not a number")
            if not low <= value <= high:
                raise RecordError(f"{self.name}: plate {side} = {value} um is outside {low} to {high} um")
            if not on_grid(value):
                raise RecordError(f"{self.name}: plate {side} = {value} um is off the {tech.GRID} um grid")

    @property
    def ports(self):
        return [self.top, self.bottom]

    @property
    def subcircuit(self):
        return SUBCIRCUIT

    @property
    def plate_area_um2(self):
        return round(self.w * self.l, 6)

    @property
    def cell_area_um2(self):
        return self.layout().area_um2

    def spice(self):
        return spice.render("capacitor.sp", cap=self)

    def layout(self):
        from bayline import layout
        return layout.capacitor_cell(self.name, self.w, self.l, self.top, self.bottom)

    def tcl(self, gds_path=None, mag_dir="."):
        return self.layout().tcl(gds_path=gds_path, mag_dir=mag_dir)

    def characterise(self, run_dir, bias=0.0, section="tt", temp=27, seed=1):
        """Capacitance at a DC bias (V) from the top plate to the bottom plate, from the AC
        current at one frequency."""
        if not real(bias):
            raise RecordError(f"{self.name}: bias {bias!r} is not a number")
        deck = spice.render("capacitor_bench.sp", cap=self, cell=self.spice(),
                            library=spice.model_library(), section=section, temp=temp,
                            bias=bias, frequency=FREQUENCY, drive=DRIVE)
        result = spice.run(deck, run_dir, FIGURES, seed=seed)

        # a lost drive or a wrong current reads as zero or negative, never as a capacitance
        if not result["c_f"] > 0:
            raise spice.SpiceError(f"{self.name}: the bench measured C = {result['c_f']} F in {run_dir}")
        if abs(result["bias_v"] - bias) > 1e-6:
            raise spice.SpiceError(f"{self.name}: the plates sat at {result['bias_v']} V, not {bias} V")
        result["c_per_cell_um2"] = result["c_f"] / self.cell_area_um2
        return result
