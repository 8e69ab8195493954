from dataclasses import dataclass
from pathlib import Path

from bayline import spice, tech

KIT = "sky130"

# legal finger sizes in um, from the bins of the kit's phv and nhv models
MODELS = {
    "pfet_g5v0d10v5": {"polarity": "p", "w": (0.42, 100.0), "l": (0.5, 20.2)},
    "nfet_g5v0d10v5": {"polarity": "n", "w": (0.42, 100.0), "l": (0.5, 20.2)},
}

# point figures of the sweep bench and the files its wrdata lines write
SWEEP_FIGURES = ["id", "gm", "gds", "vth", "vdsat"]
SWEEPS = {"saturation": "vgs", "linear": "vgs", "output": "vds"}


class RecordError(ValueError):
    pass


def on_grid(value):
    return abs(value / tech.GRID - round(value / tech.GRID)) < 1e-6


def check_kit(kit):
    if kit != KIT:
        raise RecordError(f"unknown kit {kit!r}: only {KIT} is supported")


@dataclass(frozen=True)
class Device:
    model: str
    w: float
    l: float
    kit: str = KIT

    def __post_init__(self):
        check_kit(self.kit)
        if self.model not in MODELS:
            raise RecordError(f"unknown device model {self.model!r}: expected one of "
                              + ", ".join(sorted(MODELS)))
        for name in ("w", "l"):
            value = getattr(self, name)
            low, high = MODELS[self.model][name]
            if not isinstance(value, (int, float)) or not low <= value <= high:
                raise RecordError(f"{self.model} {name} = {value} um is outside {low} to {high} um")
            if not on_grid(value):
                raise RecordError(f"{self.model} {name} = {value} um is off the {tech.GRID} um grid")

    @property
    def polarity(self):
        return MODELS[self.model]["polarity"]

    @property
    def kind(self):
        return "pfet" if self.polarity == "p" else "nfet"

    @property
    def subcircuit(self):
        return f"sky130_fd_pr__{self.model}"

    @property
    def rail(self):
        return "VDD" if self.polarity == "p" else "VSS"

    @property
    def area_um2(self):
        return self.w * self.l

    def spice(self, name="unit", diffusion=None):
        return spice.render("device.sp", name=name, device=self, diffusion=diffusion)

    def characterise(self, run_dir, corner="tt", temp=27, vgs=2.0, vds=1.5, seed=1):
        deck = spice.render("device_bench.sp", device=self, cell=self.spice(),
                            library=spice.model_library(), corner=corner, temp=temp,
                            vgs=vgs, vds=vds)
        return spice.run(deck, run_dir, ["id", "gm", "gds", "vth", "vdsat", "gm_id"], seed=seed)

    def sweep_deck(self, corner="tt", temp=27, vgs=2.0, vds=1.5, saturation=2.0, linear=0.1,
                   stop=3.3, step=0.002):
        """Deck of the sweep bench. Voltages are magnitudes, for either polarity."""
        return spice.render("device_sweep.sp", device=self, cell=self.spice(),
                            library=spice.model_library(), corner=corner, temp=temp,
                            vgs=vgs, vds=vds, vds_saturation=saturation, vds_linear=linear,
                            vgs_stop=stop, vds_stop=stop, step=step)

    def sweep(self, run_dir, corner="tt", temp=27, seed=1, **bias):
        """Id against Vgs in saturation and at small Vds, Id against Vds, and the model's
        figures at the bias point (vgs, vds)."""
        point = spice.run(self.sweep_deck(corner, temp, **bias), run_dir, SWEEP_FIGURES, seed=seed)
        return read_sweeps(run_dir, point)


def read_sweeps(run_dir, point):
    """Sweeps written by the sweep bench into run_dir, as (bias, current) arrays."""
    result = {"point": dict(point)}
    for name, bias in SWEEPS.items():
        _, columns = spice.read_data(Path(run_dir) / f"{name}.txt", [bias, "id"])
        result[name] = (columns[bias], columns["id"])
    return result
