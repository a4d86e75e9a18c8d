import math
from dataclasses import dataclass


@dataclass(frozen=True)
class Device:
    """Small-signal view of one transistor at its bias point, in SI units.

    Table mode fills it from the gm/ID tables or an operating point, square-law mode
    from k', Vov and VA through square_law().
    """

    gm: float
    gds: float
    current: float = 0.0
    gmb: float = 0.0
    cgg: float = 0.0  # gate total
    cgd: float = 0.0  # gate to drain, part of cgg and of cdd
    cgs: float = 0.0  # gate to source, part of cgg
    cdd: float = 0.0  # drain total
    cdg: float = 0.0  # intrinsic drain-gate transcapacitance, -dQd/dVg, which cgd does not hold
    csb: float = 0.0  # source to bulk
    sid: float = 0.0  # thermal drain-current noise, A^2/Hz
    sfl: float = 0.0  # flicker drain-current noise at 1 Hz, A^2/Hz

    def __post_init__(self):
        for name, value in vars(self).items():
            if not (math.isfinite(value) and value >= 0):
                raise ValueError(f"device field '{name}' must be finite and not negative, got {value!r}")

    @property
    def ro(self):
        return math.inf if self.gds == 0 else 1 / self.gds

    @property
    def intrinsic_gain(self):
        return self.gm / self.gds


# SQUARE-LAW MODE
def transconductance(current, overdrive):
    return 2 * current / overdrive


def output_resistance(early_voltage, current):
    return early_voltage / current


def aspect_ratio(current, kprime, overdrive):
    return 2 * current / (kprime * overdrive ** 2)


def square_law(current, overdrive, early_voltage):
    return Device(
        gm=transconductance(current, overdrive),
        gds=1 / output_resistance(early_voltage, current),
        current=current,
    )


def parallel(*resistances):
    conductance = sum(0.0 if math.isinf(r) else 1 / r for r in resistances)
    return math.inf if conductance == 0 else 1 / conductance
