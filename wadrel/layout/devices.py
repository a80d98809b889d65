"""Kit devices the generators may use, with the facts the layout needs."""

from dataclasses import dataclass

from wadrel.layout import params as checks
from wadrel.layout.params import ParameterError


@dataclass(frozen=True)
class Mos:
    name: str
    polarity: str
    w_min: float
    l_min: float

    @property
    def model(self):
        return f"sky130_fd_pr__{self.name}"

    @property
    def gencell(self):
        return f"sky130::sky130_fd_pr__{self.name}"


MOS = {
    "pfet_g5v0d10v5": Mos("pfet_g5v0d10v5", "p", 0.42, 0.5),
    "nfet_g5v0d10v5": Mos("nfet_g5v0d10v5", "n", 0.42, 0.5),
}


def mos(name):
    if name not in MOS:
        raise ParameterError(f"device: unknown device {name!r}, expected one of {', '.join(sorted(MOS))}")
    return MOS[name]


def unit_transistor(parameters):
    """Name, device, W and L of a generator built from one kit transistor, W and L in grid units."""
    name = checks.cell_name(parameters)
    device = mos(checks.require(parameters, "device"))
    return {
        "name": name,
        "device": device,
        "w": checks.on_grid(parameters, "w", device.w_min),
        "l": checks.on_grid(parameters, "l", device.l_min),
    }
