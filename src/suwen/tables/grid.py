from dataclasses import asdict, dataclass

import numpy as np

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
CORNERS = ("tt", "ss", "ff", "sf", "fs")

# QUANTITIES
# Each stored quantity is the sum of PSP operating-point outputs. PSP gives the overlap and
# junction capacitances apart from the intrinsic ones, so the stored totals add them back,
# which is what the circuit around a device sees.
PSP_SUMS = {
    "id": ("ids",),
    "gm": ("gm",),
    "gds": ("gds",),
    "gmb": ("gmb",),
    "cgg": ("cgg", "cgsol", "cgdol"),
    "cgs": ("cgs", "cgsol"),
    "cgd": ("cgd", "cgdol"),
    "cdd": ("cdd", "cgdol", "cjd"),
    "cdg": ("cdg",),  # intrinsic transcapacitance -dQd/dVg, without the overlap
    "csb": ("csb", "cjs"),
    "vdsat": ("vdss",),
    "sid": ("sid",),
    "sfl": ("sfl",),
}
# vth depends on VDS and VSB only, so it is stored without the VGS axis
BIAS_ONLY = {"vth": ("vth",)}
PSP_OUTPUTS = tuple(sorted({name for names in (*PSP_SUMS.values(), *BIAS_ONLY.values()) for name in names}))

# per um of width, so a device of width W carries W times the stored value
EXTENSIVE = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "cdg", "csb", "sid", "sfl")
UNITS = {
    "id": "A/um", "gm": "S/um", "gds": "S/um", "gmb": "S/um",
    "cgg": "F/um", "cgs": "F/um", "cgd": "F/um", "cdd": "F/um", "cdg": "F/um", "csb": "F/um",
    "vdsat": "V", "vth": "V", "sid": "A^2/Hz/um", "sfl": "A^2/Hz/um",
}


@dataclass(frozen=True)
class Sweep:
    """A uniform dc sweep segment, start to stop inclusive."""

    start: float
    stop: float
    step: float

    def values(self):
        count = int(round((self.stop - self.start) / self.step)) + 1
        return np.round(self.start + self.step * np.arange(count), 6)


@dataclass(frozen=True)
class Grid:
    """Axes of one corner's table. Voltages are magnitudes, source at 0 V."""

    lengths_um: tuple = (0.13, 0.18, 0.25, 0.35, 0.5, 0.7, 1.0, 1.4, 2.0, 3.0, 5.0)
    finger_width_um: float = 2.0
    vgs: Sweep = Sweep(0.0, 1.32, 0.02)
    # fine steps where the input pair runs, coarse above
    vds: tuple = (Sweep(0.025, 0.3, 0.025), Sweep(0.4, 1.3, 0.1))
    vsb: tuple = (0.0, 0.4, 0.8)  # up to the pair's VSB with its well on vdd, at 1.32 V and the lowest common mode
    temperatures: tuple = (-40.0, 27.0, 125.0)

    @property
    def vgs_values(self):
        return self.vgs.values()

    @property
    def vds_values(self):
        values = np.concatenate([segment.values() for segment in self.vds])
        if np.any(np.diff(values) <= 0):
            raise ValueError(f"VDS segments overlap or run backwards: {self.vds}")
        return values

    @property
    def shape(self):
        """Axes of a stored quantity: temperature, length, VSB, VDS, VGS."""
        return (len(self.temperatures), len(self.lengths_um), len(self.vsb),
                len(self.vds_values), len(self.vgs_values))

    def as_dict(self):
        return asdict(self)

    @classmethod
    def from_dict(cls, data):
        return cls(
            lengths_um=tuple(float(value) for value in data["lengths_um"]),
            finger_width_um=float(data["finger_width_um"]),
            vgs=Sweep(**data["vgs"]),
            vds=tuple(Sweep(**segment) for segment in data["vds"]),
            vsb=tuple(float(value) for value in data["vsb"]),
            temperatures=tuple(float(value) for value in data["temperatures"]),
        )


GRID = Grid()
