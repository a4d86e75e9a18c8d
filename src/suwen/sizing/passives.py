import math
import os
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from suwen.sim import ROOT, Corner, SimulationError, simulate

CORNERS = ("bcs", "typ", "wcs")
DECK = ROOT / "build" / "sizing" / "passives.sp"
RUNS = ROOT / "build" / "sizing" / "runs"
# rppd of one width at two lengths, and square cap_cmim plates of two sides
RZ_WIDTH_UM = 1.0
RZ_LENGTHS_UM = (2.0, 10.0)
CC_SIDES_UM = (20.0, 40.0)
PROBE_CURRENT = 1e-6


class PassiveError(RuntimeError):
    pass


def deck():
    short, long = RZ_LENGTHS_UM
    small, large = CC_SIDES_UM
    return f"""* rppd and cap_cmim probe for the sizing
xrshort rshort 0 0 rppd w={RZ_WIDTH_UM:g}u l={short:g}u b=0
irshort 0 rshort {PROBE_CURRENT:g}
xrlong rlong 0 0 rppd w={RZ_WIDTH_UM:g}u l={long:g}u b=0
irlong 0 rlong {PROBE_CURRENT:g}
xcsmall csmall 0 cap_cmim w={small:g}u l={small:g}u
vcsmall csmall 0 dc 0 ac 1
xclarge clarge 0 cap_cmim w={large:g}u l={large:g}u
vclarge clarge 0 dc 0 ac 1
.control
op
let r_short = v(rshort)/{PROBE_CURRENT:g}
let r_long = v(rlong)/{PROBE_CURRENT:g}
print r_short r_long
ac lin 1 1k 1k
let c_small = abs(i(vcsmall))/(2*pi*1e3)
let c_large = abs(i(vclarge))/(2*pi*1e3)
print c_small c_large
.endc
.end
"""


@dataclass(frozen=True)
class Resistor:
    """rppd of RZ_WIDTH_UM as R = head + per_um * l."""
    head: float
    per_um: float

    def ohms(self, length_um):
        return self.head + self.per_um * length_um

    def length_um(self, ohms):
        return (ohms - self.head) / self.per_um


@dataclass(frozen=True)
class Capacitor:
    """Square cap_cmim as C = area * s^2 + edge * 4 s, with s the side in um."""
    area: float
    edge: float

    def farads(self, side_um):
        return self.area * side_um ** 2 + self.edge * 4 * side_um

    def side_um(self, farads):
        return (-4 * self.edge + math.sqrt(16 * self.edge ** 2 + 4 * self.area * farads)) / (2 * self.area)


@dataclass(frozen=True)
class Passives:
    resistors: dict  # (corner, temperature) -> Resistor
    capacitors: dict  # (corner, temperature) -> Capacitor


def _fit(name, low, high, x_low, x_high, positive=True):
    slope = (high - low) / (x_high - x_low)
    offset = low - slope * x_low
    if not (math.isfinite(slope) and slope > 0 and (offset >= 0 or not positive)):
        raise PassiveError(f"{DECK}: {name} does not grow with size ({low:g} then {high:g})")
    return offset, slope


def _probe(job):
    corner, temperature = job
    at = Corner(name=f"passives_{corner}", process="tt", vdd=1.2, temp=temperature, res=corner, cap=corner)
    try:
        return job, simulate(DECK, [], corner=at, temp=temperature, name=f"passives.{corner}.{temperature:g}",
                             runs=RUNS)
    except SimulationError as error:
        raise PassiveError(str(error)) from None


def measure(temperatures, workers=3):
    """Resistance and capacitance of the passives at each corner of their spread and temperature."""
    # Sizings that run at once share the deck, so each replaces it whole and none reads it half written.
    DECK.parent.mkdir(parents=True, exist_ok=True)
    part = DECK.with_name(f"{DECK.name}.{os.getpid()}.{threading.get_ident()}.part")
    part.write_text(deck())
    part.replace(DECK)
    jobs = [(corner, float(temperature)) for corner in CORNERS for temperature in temperatures]
    with ThreadPoolExecutor(workers) as pool:
        found = dict(pool.map(_probe, jobs))
    resistors, capacitors = {}, {}
    for (corner, temperature), values in found.items():
        missing = [name for name in ("r_short", "r_long", "c_small", "c_large") if name not in values]
        if missing:
            raise PassiveError(f"{DECK}: figure {missing[0]} not printed at {corner}, {temperature:g} degC "
                               f"(log {values.log})")
        head, per_um = _fit("rppd", values["r_short"], values["r_long"], *RZ_LENGTHS_UM)
        # C = a s^2 + 4 e s, so C / s is linear in s
        (small, large) = CC_SIDES_UM
        four_edge, area = _fit("cap_cmim", values["c_small"] / small, values["c_large"] / large, small, large)
        resistors[corner, temperature] = Resistor(head, per_um)
        capacitors[corner, temperature] = Capacitor(area, four_edge / 4)
    return Passives(resistors, capacitors)
