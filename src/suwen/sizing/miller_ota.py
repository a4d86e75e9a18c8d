import math
from dataclasses import dataclass, field, replace
from functools import cached_property
from pathlib import Path

from suwen.engine import mismatch, noise, two_stage
from suwen.engine.two_stage import TwoStage
from suwen.record import MIM_UNIT_MAX_UM2, Device, Record, dump
from suwen.sim import corners as sim_corners
from suwen.sizing import passives as passive_probe
from suwen.tables.lookup import Tables
from suwen.tables import store
from suwen.tables.store import TableError
from suwen.tables import mismatch as card_reader

BLOCK = "miller_ota"
PORTS = ("vdd", "vss", "inp", "inn", "out", "ibias")
GRID_UM = 0.04  # finger widths, so that a quartered finger stays on the 10 nm grid
CAP_STEP_UM = 0.1
RZ_STEP_UM = 0.1
HEADROOM = 0.05  # VSD above VDsat of the pair and the tail (V)
AIM = 0.01  # the loop aims this far inside a goal, so that rounding to fingers keeps it met
SPREAD = (("bcs", "bcs"), ("bcs", "wcs"), ("wcs", "bcs"), ("wcs", "wcs"), ("typ", "typ"))


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Parameters:
    """Every choice of the sizing that is not computed."""

    margin: float = 0.2  # each binding row beats its limit by this fraction at its worst point
    finger_um: float = 2.0  # the tables' finger width; fingers are drawn near it
    pair_gm_id: float = 17.0  # 1/V at tt, 27 degC: moderate inversion for noise
    mirror_gm_id: float = 11.0  # nearer strong inversion for matching and a low noise gain
    bias_gm_id: float = 11.0  # M8, M5, M7, with VDsat low enough for the tail at the lowest supply
    thermal_share: float = 0.5  # of the noise power at the noise frequency
    offset_spread: float = 3.5  # sigmas, because 40 samples estimate sigma loosely
    pair_lengths: tuple = (0.5, 0.7, 1.0, 1.4, 2.0)
    mirror_lengths: tuple = (1.0, 1.4, 2.0, 3.0, 5.0)
    driver_lengths: tuple = (0.5, 0.7, 1.0, 1.4, 2.0)
    bias_lengths: tuple = (0.5, 0.7, 1.0, 1.4, 2.0, 3.0)
    styles: int = 4  # length sets tried in full, in order of area, until one meets every binding row
    passes: int = 20
    well: str = "tail"  # the pair's n-well on its sources
    rz_choices: tuple = (1.0, 1.25, 1.6, 2.0, 2.5, 3.2, 4.0, 5.0)  # multiples of the Rz that cancels the second pole
    layout_overhead: float = 1.7  # layout area over drawn device area, from the first cut (6,603 / 3,915 um2)
    tail_fingers: int = 8  # at least, so that one finger of m8 moves the tail current by no more than 1/8
    mirror_pole_ratio: float = 2.0  # mirror fT / 3 over the UGBW, at the point where the UGBW is highest
    # rppd lengths at the 1 um width, from the kit's least to the longest that the layout draws upright in its channel
    rz_lengths: tuple = (0.5, 40.0)


# SIZES

@dataclass(frozen=True)
class Sizes:
    """A drawable circuit: lengths in um, finger counts and finger widths on the grid."""

    well: str
    pair_l: float
    pair_ng: int
    pair_finger: float
    mirror_l: float
    mirror_ng: int
    mirror_finger: float
    driver_l: float
    driver_ng: int
    driver_finger: float
    bias_l: float
    bias_finger: float
    bias_ng: int  # M8
    tail_ng: int  # M5
    source_ng: int  # M7
    cc_side: float  # um, square, of one unit
    cc_units: int  # equal units in parallel
    rz_l: float  # um at passive_probe.RZ_WIDTH_UM

    @property
    def pair_w(self):
        return self.pair_ng * self.pair_finger

    @property
    def mirror_w(self):
        return self.mirror_ng * self.mirror_finger

    @property
    def driver_w(self):
        return self.driver_ng * self.driver_finger

    def bias_w(self, fingers):
        return fingers * self.bias_finger

    def gate_area(self):
        return (2 * self.pair_w * self.pair_l + 2 * self.mirror_w * self.mirror_l + self.driver_w * self.driver_l
                + self.bias_w(self.bias_ng + self.tail_ng + self.source_ng) * self.bias_l)


def on_grid(width, step=GRID_UM):
    return max(step, round(width / step) * step)


def fingers_of(width, finger_um, multiple):
    """(count, finger width) of a device near width, the count a multiple of multiple."""
    count = max(multiple, multiple * round(width / finger_um / multiple))
    return count, round(on_grid(width / count), 6)


# CONDITIONS

@dataclass(frozen=True)
class Where:
    corner: str
    temperature: float
    supply: float
    res: str = "typ"
    cap: str = "typ"

    @property
    def label(self):
        return f"{self.corner}, {self.temperature:g} degC"


@dataclass(frozen=True)
class Context:
    spec: object
    tables: Tables
    passives: object
    cards: dict
    parameters: Parameters
    conditions: dict = field(default_factory=dict)  # corner -> (supply, res, cap) of the sign-off corner

    @cached_property
    def common_mode(self):
        return self.spec.common_mode.to("V").magnitude

    @cached_property
    def bias_current(self):
        return self.spec.bias_current.to("A").magnitude

    @cached_property
    def load(self):
        return self.spec.load.to("F").magnitude

    def points(self):
        """Every corner and temperature, each corner at the supply and passives that sign-off gives
        it, or at the lowest supply with typical passives where sign-off has no such corner."""
        lowest = self.spec.supply_min.to("V").magnitude
        found = []
        for corner in self.spec.corners:
            supply, res, cap = self.conditions.get(corner, (lowest, "typ", "typ"))
            found += [Where(corner, float(temperature.to("degC").magnitude), supply, res, cap)
                      for temperature in self.spec.temperatures]
        return found


# OPERATING POINT

@dataclass(frozen=True)
class Bias:
    where: Where
    devices: dict  # name -> lookup Point
    widths: dict  # name -> um
    currents: dict  # name -> A
    nodes: dict  # name -> V
    supply_current_max: float  # A, at the highest supply

    def device(self, name):
        return self.devices[name].device_at(self.currents[name])


def _bias_width(sizes, name):
    return sizes.bias_w({"m8": sizes.bias_ng, "m5": sizes.tail_ng, "m7": sizes.source_ng}[name])


def operating_point(context, sizes, where):
    """DC solution of the buffer (output on inn) from the tables, the output at the common mode."""
    tables = context.tables
    pmos = tables.device("pmos", where.corner, where.temperature)
    nmos = tables.device("nmos", where.corner, where.temperature)
    vcm, vdd = context.common_mode, where.supply
    widths = {"m1": sizes.pair_w, "m2": sizes.pair_w, "m3": sizes.mirror_w, "m4": sizes.mirror_w,
              "m5": _bias_width(sizes, "m5"), "m6": sizes.driver_w, "m7": _bias_width(sizes, "m7"),
              "m8": _bias_width(sizes, "m8")}

    m8 = pmos.at_current(context.bias_current / widths["m8"], sizes.bias_l, 0.6, diode=True)
    vsg = m8.vgs
    m7 = pmos.at(vsg, sizes.bias_l, vdd - vcm, 0.0)
    source = m7.id * widths["m7"]
    m6 = nmos.at_current(source / widths["m6"], sizes.driver_l, vcm)
    vx = m6.vgs

    vtail = vcm + 0.5
    for _ in range(100):
        m5 = pmos.at(vsg, sizes.bias_l, vdd - vtail, 0.0)
        tail = m5.id * widths["m5"]
        vsb = 0.0 if sizes.well == "tail" else vdd - vtail
        m2 = pmos.at_current(tail / 2 / widths["m2"], sizes.pair_l, vtail - vx, vsb)
        settled = abs(vcm + m2.vgs - vtail) < 1e-7
        vtail = vcm + m2.vgs
        if settled:
            break
    else:
        raise SizingError(f"the tail voltage did not settle at {where.label}")

    m3 = nmos.at_current(tail / 2 / widths["m3"], sizes.mirror_l, 0.5, diode=True)
    n1 = m3.vgs
    m1 = pmos.at(m2.vgs, sizes.pair_l, vtail - n1, vsb)
    m4 = nmos.at(n1, sizes.mirror_l, vx, 0.0)

    # The supply current at the highest supply moves only with the VSD of M5 and M7.
    high = context.spec.supply_max.to("V").magnitude
    highest = (context.bias_current + pmos.at(vsg, sizes.bias_l, high - vtail, 0.0).id * widths["m5"]
               + pmos.at(vsg, sizes.bias_l, high - vcm, 0.0).id * widths["m7"])

    devices = {"m1": m1, "m2": m2, "m3": m3, "m4": m4, "m5": m5, "m6": m6, "m7": m7, "m8": m8}
    currents = {name: point.id * widths[name] for name, point in devices.items()}
    nodes = {"tail": vtail, "x": vx, "n1": n1, "bias": vdd - vsg, "out": vcm}
    return Bias(where, devices, widths, currents, nodes, highest)


# PREDICTION

def capacitance(capacitor, sizes):
    return sizes.cc_units * capacitor.farads(sizes.cc_side)


def amplifier(context, sizes, bias, res="typ", cap="typ"):
    passives = context.passives
    rz = passives.resistors[res, bias.where.temperature].ohms(sizes.rz_l)
    cc = capacitance(passives.capacitors[cap, bias.where.temperature], sizes)
    return TwoStage(pair=bias.device("m2"), mirror=bias.device("m4"), tail=bias.device("m5"),
                    driver=bias.device("m6"), source=bias.device("m7"), cc=cc, cl=context.load, rz=rz,
                    pair_bulk_at_tail=sizes.well == "tail")


def offset_parts(context, sizes, bias, amp):
    """(systematic, random sigma) of the input offset in V.

    The systematic part is the current that M4 draws beyond M2's at the mirror's gate
    voltage and the driver's drain voltage, referred through gm2.
    """
    systematic = (bias.currents["m4"] - bias.currents["m2"]) / amp.pair.gm

    def sigmas(card, width, length):
        width, length = width * 1e-6, length * 1e-6
        return mismatch.pelgrom(card.vt, width, length), card_reader.current_sigma(card, width, length)

    pair = sigmas(context.cards["pmos"], sizes.pair_w, sizes.pair_l)
    mirror = sigmas(context.cards["nmos"], sizes.mirror_w, sizes.mirror_l)
    return systematic, mismatch.random_offset(amp, *pair, *mirror)


@dataclass(frozen=True)
class Prediction:
    where: Where
    figures: dict  # row name -> value in the row's unit
    parts: dict  # what the sizing steps read


def predict(context, sizes, where, bias=None, exact=False):
    """Every row at a point, with the point's own passives. The phase margin and UGBW are the
    least over the passive spread, or at the point's own passives where exact is set."""
    spec = context.spec
    bias = bias or operating_point(context, sizes, where)
    amp = amplifier(context, sizes, bias, where.res, where.cap)
    frequency = spec.noise_100k.frequency.to("Hz").magnitude
    white, flicker = noise.input_noise_parts(amp)
    low, high = (value.to("Hz").magnitude for value in spec.noise_integrated.band)
    spread = []
    for res, cap in ((where.res, where.cap),) if exact else SPREAD:
        moved = amplifier(context, sizes, bias, res, cap)
        spread.append((two_stage.phase_margin(moved), two_stage.unity_gain_frequency(moved)))
    systematic, sigma = offset_parts(context, sizes, bias, amp)
    ugbw = min(value for _, value in spread)
    slew = two_stage.slew_rate(amp)
    cmrr_frequency = 2 * math.pi * spec.cmrr_1k.frequency.to("Hz").magnitude
    psrr_frequency = 2 * math.pi * spec.psrr_1k.frequency.to("Hz").magnitude
    figures = {
        "dc_gain": two_stage.decibels(two_stage.dc_gain(amp)),
        "ugbw": ugbw / (2 * math.pi) / 1e6,
        "phase_margin": min(value for value, _ in spread),
        "noise_100k": math.sqrt(noise.density(white, flicker, frequency)) * 1e9,
        "supply_current": bias.supply_current_max * 1e6,
        "offset_3sigma": (abs(systematic) + context.parameters.offset_spread * sigma) * 1e3,
        # an upper bound from the start of the ramp: slewing to the common mode, then 1 % settling
        "startup": (context.common_mode / slew + math.log(100) / ugbw) * 1e6 if slew > 0 else math.inf,
        "cmrr_1k": two_stage.decibels(two_stage.solved_cmrr(amp, cmrr_frequency)),
        "psrr_1k": two_stage.decibels(two_stage.psrr(amp, psrr_frequency)),
        "slew_rate": slew / 1e6,
        "noise_integrated": noise.integrated(white, flicker, low, high) * 1e6,
    }
    vdsat = lambda name: bias.devices[name].vdsat
    parts = {
        "bias": bias, "amp": amp, "white": white, "flicker": flicker, "frequency": frequency,
        "systematic": systematic, "sigma": sigma,
        "pair_flicker": 2 * amp.pair.sfl / amp.pair.gm ** 2,
        "mirror_flicker": 2 * amp.mirror.sfl / amp.pair.gm ** 2,
        "pair_headroom": bias.nodes["tail"] - bias.nodes["x"] - vdsat("m2"),
        "tail_headroom": where.supply - bias.nodes["tail"] - vdsat("m5"),
    }
    return Prediction(where, figures, parts)


def area(context, sizes):
    """Layout area estimate (um2): gates, Cc and Rz times the layout's overhead."""
    cc = sizes.cc_units * sizes.cc_side ** 2
    rz = sizes.rz_l * passive_probe.RZ_WIDTH_UM
    return (sizes.gate_area() + cc + rz) * context.parameters.layout_overhead


# ROWS

ROWS = ("dc_gain", "ugbw", "phase_margin", "noise_100k", "supply_current", "offset_3sigma", "startup")
STRETCH = ("cmrr_1k", "psrr_1k", "slew_rate", "noise_integrated", "area")


def limit_of(spec, name):
    target = getattr(spec, name)
    if target.unit == "dB":
        return float(target.limit.magnitude)
    return float(target.limit.to({"deg": "degree"}.get(target.unit, target.unit)).magnitude)


def goal(spec, name, margin):
    """The value a row is sized to: the limit moved by the margin, a gain in dB by its ratio."""
    target = getattr(spec, name)
    limit = limit_of(spec, name)
    if target.unit == "dB":
        return limit + 20 * math.log10(1 + margin)
    if target.bound == "min":
        return limit * (1 + margin)
    return limit * (1 - margin)


def met(spec, name, value, margin=0.0):
    target = getattr(spec, name)
    wanted = goal(spec, name, margin)
    if target.bound == "min":
        return value >= wanted
    return (abs(value) if target.bound == "magnitude" else value) <= wanted


def covers(target, where):
    temperatures = [float(value.to("degC").magnitude) for value in target.temperatures]
    return where.corner in target.corners and where.temperature in temperatures


def worst(spec, name, predictions):
    """The prediction whose figure is worst for the row among the points it covers, the first of
    equal ones."""
    target = getattr(spec, name)
    predictions = [prediction for prediction in predictions if covers(target, prediction.where)] or predictions
    if target.bound == "min":
        return min(predictions, key=lambda prediction: prediction.figures[name])
    if target.bound == "magnitude":
        return max(predictions, key=lambda prediction: abs(prediction.figures[name]))
    return max(predictions, key=lambda prediction: prediction.figures[name])


# STEP 3: LENGTHS

@dataclass(frozen=True)
class Style:
    pair_l: float
    mirror_l: float
    driver_l: float
    bias_l: float
    cost: float  # gate area per unit of pair current, um2 per A


def nominal(context):
    spec = context.spec
    corner = "tt" if "tt" in spec.corners else spec.corners[0]
    temperatures = [float(value.to("degC").magnitude) for value in spec.temperatures]
    temperature = 27.0 if 27.0 in temperatures else temperatures[len(temperatures) // 2]
    return Where(corner, temperature, spec.supply.to("V").magnitude)


@dataclass(frozen=True)
class Densities:
    pair: float
    mirror: float
    bias: float


def densities(context, pair_l, mirror_l, bias_l):
    """Drain current per um (A/um) of each role at its gm/ID, at the nominal point."""
    where, parameters = nominal(context), context.parameters
    tables = context.tables
    pmos = tables.device("pmos", where.corner, where.temperature)
    nmos = tables.device("nmos", where.corner, where.temperature)
    mirror = nmos.lookup(parameters.mirror_gm_id, mirror_l, 0.5)
    mirror = nmos.lookup(parameters.mirror_gm_id, mirror_l, mirror.vgs)
    return Densities(pmos.lookup(parameters.pair_gm_id, pair_l, 0.3).id_w, mirror.id_w,
                     pmos.lookup(parameters.bias_gm_id, bias_l, 0.5).id_w)


def styles(context):
    """Length sets whose least gain over the points reaches the gain row with its margin and whose
    pair and tail keep their headroom, cheapest in gate area first."""
    parameters, spec = context.parameters, context.spec
    wanted = 10 ** (goal(spec, "dc_gain", parameters.margin) / 20)
    ugbw = goal(spec, "ugbw", parameters.margin) * 1e6
    vcm = context.common_mode
    points = context.points()
    pair_density = {length: densities(context, length, length, length).pair for length in parameters.pair_lengths}
    mirror_density = {length: densities(context, length, length, length).mirror for length in parameters.mirror_lengths}
    bias_density = {length: densities(context, length, length, length).bias for length in parameters.bias_lengths}

    first, seconds, pair_room, tail_room, pole_room, slowest = {}, {}, {}, {}, {}, {}
    for where in points:
        pmos = context.tables.device("pmos", where.corner, where.temperature)
        nmos = context.tables.device("nmos", where.corner, where.temperature)
        mirrors = {length: nmos.at_current(density, length, 0.5, diode=True) for length, density in mirror_density.items()}
        sources = {length: pmos.at_current(density, length, where.supply - vcm) for length, density in bias_density.items()}
        for pair_l, density in pair_density.items():
            guess = pmos.at_current(density, pair_l, 0.3)
            for mirror_l, mirror in mirrors.items():
                vds = min(max(vcm + guess.vgs - mirror.vgs, 0.025), 1.3)
                pair = pmos.at_current(density, pair_l, vds)
                key = (pair_l, mirror_l)
                a1 = pair.gm_id / (pair.gm_id / pair.gm_gds + mirror.gm_id / mirror.gm_gds)
                first[key] = min(first.get(key, math.inf), a1)
                # At a fixed pair current and Cc the UGBW follows the pair's gm/ID over the points.
                pole_room[key] = min(pole_room.get(key, math.inf), mirror.ft / 3 / pair.gm_id)
                slowest[pair_l] = min(slowest.get(pair_l, math.inf), pair.gm_id)
                pair_room[key] = min(pair_room.get(key, math.inf), vds - pair.vdsat)
            for bias_l, density_b in bias_density.items():
                room = where.supply - vcm - guess.vgs
                tail = pmos.at_current(density_b, bias_l, max(room, 0.025))
                key = (pair_l, bias_l)
                tail_room[key] = min(tail_room.get(key, math.inf), room - tail.vdsat)
        for mirror_l, mirror in mirrors.items():
            for driver_l in parameters.driver_lengths:
                driver = nmos.at(mirror.vgs, driver_l, vcm, 0.0)
                for bias_l, source in sources.items():
                    a2 = driver.gm_id / (driver.gm_id / driver.gm_gds + source.gm_id / source.gm_gds)
                    key = (mirror_l, driver_l, bias_l)
                    seconds[key] = min(seconds.get(key, math.inf), a2)

    where = nominal(context)
    nmos = context.tables.device("nmos", where.corner, where.temperature)
    found, crowded = [], 0
    for pair_l in parameters.pair_lengths:
        for mirror_l in parameters.mirror_lengths:
            mirror_vgs = nmos.at_current(mirror_density[mirror_l], mirror_l, 0.5, diode=True).vgs
            for driver_l in parameters.driver_lengths:
                driver = nmos.at(mirror_vgs, driver_l, vcm, 0.0).id
                for bias_l in parameters.bias_lengths:
                    gain = first[pair_l, mirror_l] * seconds[mirror_l, driver_l, bias_l]
                    rooms = (pair_room[pair_l, mirror_l], tail_room[pair_l, bias_l])
                    if gain < wanted or min(rooms) < HEADROOM:
                        continue
                    if pole_room[pair_l, mirror_l] * slowest[pair_l] < parameters.mirror_pole_ratio * ugbw:
                        crowded += 1
                        continue
                    # pair and mirror at one unit each side, the second stage at three, the bias at six
                    cost = (2 * pair_l / pair_density[pair_l] + 2 * mirror_l / mirror_density[mirror_l]
                            + 3 * driver_l / driver + 6 * bias_l / bias_density[bias_l])
                    found.append(Style(pair_l, mirror_l, driver_l, bias_l, cost))
    return sorted(found, key=lambda style: style.cost), crowded


# STEPS 1, 2, 4, 5 AND 7: THE LOOP

@dataclass
class State:
    pair_current: float  # each side (A)
    pair_area: float = 0.0  # um2 that flicker noise or offset ask of each pair device
    mirror_area: float = 0.0
    cc: float = 1e-12  # F at typ, 27 degC
    source_current: float = 0.0  # M7 (A)
    rz_choice: float = 1.0
    rz_bound: str = ""  # the rppd length bound that holds Rz, where one binds
    reasons: dict = field(default_factory=dict)
    source_raised: bool = False  # M7's current was raised for the phase margin


def build(context, style, state):
    """The drawable circuit of a state, every count and width rounded as the layout needs."""
    parameters, tables = context.parameters, context.tables
    where = nominal(context)
    density = densities(context, style.pair_l, style.mirror_l, style.bias_l)
    pmos = tables.device("pmos", where.corner, where.temperature)
    nmos = tables.device("nmos", where.corner, where.temperature)
    reference = context.bias_current

    bias_ng, bias_finger = fingers_of(reference / density.bias, parameters.finger_um, 1)
    unit = reference / bias_ng  # current of one bias finger, as M8 sets it
    tail_ng = max(parameters.tail_fingers, round(2 * state.pair_current / unit))
    source_ng = max(1, round(state.source_current / unit))

    side = max(state.pair_current, parameters.tail_fingers * unit / 2)  # the least tail sets a floor
    pair_w = max(side / density.pair, state.pair_area / style.pair_l)
    pair_ng, pair_finger = fingers_of(pair_w, parameters.finger_um, 4)
    mirror_w = max(side / density.mirror, state.mirror_area / style.mirror_l)
    mirror_ng, mirror_finger = fingers_of(mirror_w, parameters.finger_um, 2)

    # M6 at the mirror's gate voltage carries M7's current, so the systematic offset is nil at the
    # nominal point.
    m8 = pmos.at_current(reference / (bias_ng * bias_finger), style.bias_l, 0.6, diode=True)
    source = pmos.at(m8.vgs, style.bias_l, where.supply - context.common_mode, 0.0).id * source_ng * bias_finger
    tail = pmos.at(m8.vgs, style.bias_l, where.supply / 2, 0.0).id * tail_ng * bias_finger
    mirror_vgs = nmos.at_current(tail / 2 / (mirror_ng * mirror_finger), style.mirror_l, 0.5, diode=True).vgs
    driver_w = source / nmos.at(mirror_vgs, style.driver_l, context.common_mode, 0.0).id
    driver_ng, driver_finger = fingers_of(driver_w, parameters.finger_um, 1)

    cc_units, cc_side = capacitor_units(context.passives.capacitors["typ", where.temperature], state.cc)
    return Sizes(well=parameters.well, pair_l=style.pair_l, pair_ng=pair_ng, pair_finger=pair_finger,
                 mirror_l=style.mirror_l, mirror_ng=mirror_ng, mirror_finger=mirror_finger,
                 driver_l=style.driver_l, driver_ng=driver_ng, driver_finger=driver_finger,
                 bias_l=style.bias_l, bias_finger=bias_finger, bias_ng=bias_ng, tail_ng=tail_ng,
                 source_ng=source_ng, cc_side=cc_side, cc_units=cc_units, rz_l=1.0)


def capacitor_units(capacitor, farads):
    """(count, side in um) of the fewest equal square units of cap_cmim that give farads, each within MIM.g."""
    units = 1
    while capacitor.side_um(farads / units) ** 2 > MIM_UNIT_MAX_UM2:
        units += 1
    steps = capacitor.side_um(farads / units) / CAP_STEP_UM
    side = round(max(1, round(steps)) * CAP_STEP_UM, 3)
    if side ** 2 > MIM_UNIT_MAX_UM2:
        side = round(math.floor(steps) * CAP_STEP_UM, 3)
    return units, side


def rz_bounded(length, bounds):
    """(length, bound) of an rppd length held within bounds, the bound "least" or "greatest" where it binds."""
    least, greatest = bounds
    if length < least:
        return least, "least"
    if length > greatest:
        return greatest, "greatest"
    return length, ""


def with_rz(context, sizes, biases, choices, previous=None):
    """Sizes with the Rz of the choices that gives the greatest least phase margin, kept above
    1/gm6 with rppd at its low corner at every point and within the rppd lengths of the parameters.
    Returns (sizes, margin, choice, the bound that binds or "", and where the floor needs more than the
    greatest length, (ohms at bcs, point, length), else None)."""
    resistors = context.passives.resistors
    where = nominal(context)
    bounds = context.parameters.rz_lengths
    floor, needed = 0.0, None
    for bias in biases:
        driver = amplifier(context, sizes, bias).driver.gm
        low = resistors["bcs", bias.where.temperature]
        typ = resistors["typ", bias.where.temperature]
        ohms = typ.ohms(low.length_um(1.1 / driver))
        if ohms > floor:
            floor, needed = ohms, (1.1 / driver, bias.where)

    # FLOOR AGAINST THE GREATEST LENGTH
    # Rz is held at the greatest length and the loop goes on, because the first passes run M6 at far
    # less current than the settled circuit does. Only a settled circuit fails on it.
    floor_length = resistors["typ", where.temperature].length_um(floor)
    short = (*needed, floor_length) if floor_length > bounds[1] else None

    # The Rz that cancels the second pole is taken at the nominal corner and temperature, or at
    # the first point in name order, so that the order of the specification does not matter.
    key = lambda bias: (bias.where.corner, bias.where.temperature) != (where.corner, where.temperature)
    reference = min(biases, key=lambda bias: (key(bias), bias.where.corner, bias.where.temperature))
    amp = amplifier(context, sizes, reference)
    cancel = (1 + two_stage.output_capacitance(amp) / amp.cc) / amp.driver.gm

    def length_of(choice):
        ohms = max(floor, choice * cancel)
        steps = round(resistors["typ", where.temperature].length_um(ohms) / RZ_STEP_UM)
        return rz_bounded(steps * RZ_STEP_UM, bounds)

    def trial(choice):
        return replace(sizes, rz_l=round(length_of(choice)[0], 3))

    found = {}

    def margin_at(choice, index):
        if (choice, index) not in found:
            found[choice, index] = least_margin(context, trial(choice), biases[index])
        return found[choice, index]

    def least(choice, among):
        return min(margin_at(choice, index) for index in among)

    # The choices are compared at the three points of least margin with the middle choice. Where
    # the chosen one has less margin at another point, that point joins them and the choice is
    # made again.
    # After the first pass the search climbs from the previous choice through its neighbours.
    middle = previous if previous in choices else choices[len(choices) // 2]
    critical = sorted(range(len(biases)), key=lambda index: margin_at(middle, index))[:3]
    while True:
        if previous in choices:
            position = choices.index(previous)
            low, high = max(position - 1, 0), min(position + 1, len(choices) - 1)
            while True:
                window = choices[low:high + 1]
                best = max(window, key=lambda choice: least(choice, critical))
                if best == window[0] and low > 0:
                    low -= 1
                elif best == window[-1] and high < len(choices) - 1:
                    high += 1
                else:
                    break
        else:
            best = max(choices, key=lambda choice: least(choice, critical))
        margin, index = min((margin_at(best, index), index) for index in range(len(biases)))
        if margin >= least(best, critical) or index in critical:
            return trial(best), margin, best, length_of(best)[1], short
        critical.append(index)


def rz_short_text(short, parameters):
    ohms, where, length = short
    return (f"Rz must stay above 1.1/gm6, {ohms:,.0f} ohm with rppd at bcs at {where.label}, which takes "
            f"{length:.2f} um of rppd {passive_probe.RZ_WIDTH_UM:g} um wide, more than the greatest rppd length "
            f"of {parameters.rz_lengths[1]:g} um")


def least_margin(context, sizes, bias):
    return min(two_stage.phase_margin(amplifier(context, sizes, bias, res, cap)) for res, cap in SPREAD)


class Miss(Exception):
    """A style that can't meet a row: (row, best figure, where, why)."""


def evaluate(context, sizes):
    biases = []
    for where in context.points():
        try:
            biases.append(operating_point(context, sizes, where))
        except TableError as error:
            raise Miss("headroom", None, where, f"the operating point leaves the tables ({error})") from None
    return biases


def run_style(context, style, log, start=None, stretch=False):
    parameters, spec = context.parameters, context.spec
    margin = parameters.margin
    noise_goal = (goal(spec, "noise_100k", margin) * 1e-9) ** 2
    ugbw_goal = goal(spec, "ugbw", margin) * 1e6
    pm_goal = goal(spec, "phase_margin", margin)
    offset_goal = goal(spec, "offset_3sigma", margin) * 1e-3
    thermal_goal = parameters.thermal_share * noise_goal

    gm_id = parameters.pair_gm_id
    boltzmann = 4 * noise.BOLTZMANN * 398 * 2 / 3  # at 125 degC, for the first guess only
    pair_current = 2 * boltzmann * 2 / (parameters.thermal_share * noise_goal) / gm_id
    first = State(pair_current=pair_current, cc=pair_current * gm_id / (2 * math.pi * ugbw_goal),
                  source_current=2 * pair_current)
    state = replace(start) if start else first
    band_low, band_high = (value.to("Hz").magnitude for value in spec.noise_integrated.band)
    integrated_limit = (limit_of(spec, "noise_integrated") * 1e-6) ** 2
    over_current = 0
    for number in range(1, parameters.passes + 1):
        sizes = build(context, style, state)
        biases = evaluate(context, sizes)
        sizes, pm, state.rz_choice, state.rz_bound, short = with_rz(context, sizes, biases, parameters.rz_choices,
                                                                    state.rz_choice if number > 1 else None)
        predictions = [predict(context, sizes, bias.where, bias) for bias in biases]
        misses = [name for name in ROWS if not met(spec, name, worst(spec, name, predictions).figures[name], margin)]
        log.append((number, style, sizes, {name: worst(spec, name, predictions).figures[name] for name in ROWS},
                    misses, state.rz_bound, short))

        for name, part in (("dc_gain", None), ("pair_headroom", "pair"), ("tail_headroom", "tail")):
            if name == "dc_gain" and "dc_gain" in misses:
                low = worst(spec, name, predictions)
                raise Miss(name, low.figures[name], low.where, "the lengths give too little gain")
            if part:
                low = min(predictions, key=lambda prediction: prediction.parts[name])
                if low.parts[name] < HEADROOM:
                    raise Miss(f"{part} headroom", low.parts[name] * 1e3, low.where,
                               f"VSD of the {part} is {low.parts[name] * 1e3:.0f} mV above VDsat")

        # The current that noise or the phase margin asks for must fit the supply-current row. Where
        # the tail alone needs more than the row allows, the best noise is the one with the whole
        # supply current in the tail.
        allowed = goal(spec, "supply_current", margin) * 1e-6 - context.bias_current
        if 2 * state.pair_current > allowed:
            loud = worst(spec, "noise_100k", predictions)
            white = loud.parts["white"] * 2 * state.pair_current / max(allowed, 1e-12)
            best = math.sqrt(noise.density(white, loud.parts["flicker"], loud.parts["frequency"])) * 1e9
            raise Miss("noise_100k", best, loud.where,
                       f"supply_current: the tail needs {2 * state.pair_current * 1e6:.0f} uA for the thermal "
                       f"noise, and the row's goal leaves {allowed * 1e6:.0f} uA beside ibias")
        over_current = over_current + 1 if "supply_current" in misses else 0
        if over_current == 3:
            high_current = worst(spec, "supply_current", predictions)
            row = next((name for name in ("startup", "noise_100k", "phase_margin", "ugbw") if name in misses),
                       "noise_100k")
            best = worst(spec, row, predictions)
            raise Miss(row, best.figures[row], best.where,
                       f"supply_current: {high_current.figures['supply_current']:.0f} uA against a goal of "
                       f"{goal(spec, 'supply_current', margin):.0f} uA at {high_current.where.label}")

        # THERMAL NOISE AND CURRENT
        white = max(prediction.parts["white"] for prediction in predictions)
        pair_current = state.pair_current * white / (thermal_goal * (1 - AIM))

        # FLICKER NOISE AND OFFSET: least total area for the flicker share
        noisiest = max(predictions, key=lambda prediction: prediction.parts["flicker"])
        frequency = noisiest.parts["frequency"]
        flicker_goal = (1 - parameters.thermal_share) * noise_goal * frequency
        pair_area, mirror_area = sizes.pair_w * sizes.pair_l, sizes.mirror_w * sizes.mirror_l
        a = noisiest.parts["pair_flicker"] * pair_area
        b = noisiest.parts["mirror_flicker"] * mirror_area
        root = math.sqrt(a) + math.sqrt(b)
        pair_need, mirror_need = math.sqrt(a) * root / flicker_goal, math.sqrt(b) * root / flicker_goal
        reasons = {"pair": "flicker noise at the noise_100k frequency", "mirror": "flicker noise at the noise_100k frequency"}

        # The integrated-noise stretch row takes pair area where the white part leaves room, at
        # most four times the pair's own need. The mirror is left alone, because its gate
        # capacitance sets the mirror pole and the phase margin.
        loudest = worst(spec, "noise_integrated", predictions)
        room = (integrated_limit - loudest.parts["white"] * (band_high - band_low)) / math.log(band_high / band_low)
        room -= b / mirror_need
        noise_done = met(spec, "noise_integrated", loudest.figures["noise_integrated"])
        if stretch:
            # The pair area only grows in this pass, so that the loop does not swing about the row.
            wanted = a / room if room > 0 else math.inf
            noise_done = noise_done or wanted > 4 * pair_need
            pair_need, reasons["pair"] = max(min(wanted, 4 * pair_need), pair_need, state.pair_area), \
                "noise_integrated (stretch)"
        offsets = max(predictions, key=lambda prediction: prediction.figures["offset_3sigma"])
        room = offset_goal - abs(offsets.parts["systematic"])
        if room <= 0:
            raise Miss("offset_3sigma", offsets.figures["offset_3sigma"], offsets.where,
                       "the systematic offset alone fills the row")
        scale = (parameters.offset_spread * offsets.parts["sigma"] / room) ** 2
        if scale > 16:
            raise Miss("offset_3sigma", offsets.figures["offset_3sigma"], offsets.where,
                       f"pair and mirror area: the row asks for {scale:.0f} times the present gate area in one pass")
        if pair_area * scale > pair_need:
            pair_need, reasons["pair"] = pair_area * scale, "offset_3sigma"
        if mirror_area * scale > mirror_need:
            mirror_need, reasons["mirror"] = mirror_area * scale, "offset_3sigma"

        # UNITY-GAIN FREQUENCY
        slow = worst(spec, "ugbw", predictions)
        cc = state.cc * slow.figures["ugbw"] * 1e6 / (ugbw_goal * (1 + AIM))

        # PHASE MARGIN: M7's current raised until it holds
        proposal = State(pair_current=pair_current, pair_area=pair_need, mirror_area=mirror_need, cc=cc,
                         source_current=state.source_current, reasons=reasons, source_raised=state.source_raised)
        source, raised = state.source_current, state.source_raised
        if pm < pm_goal:
            source *= min(1.3, max(1.03, 1 + (pm_goal - pm) / 40))
            raised = True
        elif "startup" in misses:
            # M7 must carry more than the tail for the output to slew up at all.
            source *= 1.1
            raised = True

        # Settled once every row is met and the two rows that set the current and Cc sit near their goals.
        tight = slow.figures["ugbw"] * 1e6 <= ugbw_goal * (1 + 2 * AIM) and white >= thermal_goal * (1 - 4 * AIM)
        if misses == ["startup"] and tight and source > 4 * 2 * state.pair_current:  # M7 at four tails
            late = worst(spec, "startup", predictions)
            raise Miss("startup", late.figures["startup"], late.where,
                       "no step of the sizing but M7's current moves the start-up bound, which follows the slew "
                       "rate and the UGBW")
        if not misses and tight and (noise_done or not stretch):
            if short:
                raise SizingError(f"{spec.path}: row phase_margin can't be met: {rz_short_text(short, parameters)}; "
                                  f"binding constraint: the greatest rppd length, {parameters.rz_lengths[1]:g} um")
            return sizes, predictions, state
        state = replace(proposal, source_current=source, source_raised=raised)
    raise Miss(misses[0] if misses else "loop", None, None,
               f"the loop has not settled after {parameters.passes} passes")


# RECORD

def devices(sizes):
    """Every device of the block, as the sizing record holds it."""
    well = "tail" if sizes.well == "tail" else "vdd"
    bias = lambda count: round(count * sizes.bias_finger, 6)
    mos = lambda name, model, role, pins, width, length, count: Device(
        name, model, role, pins, round(width, 6), length, count)
    cc_role = ("Miller capacitor, top plate on nz" if sizes.cc_units == 1 else
               f"Miller capacitor, {sizes.cc_units} equal units in parallel, top plates on nz")
    return [
        mos("m1", "sg13_lv_pmos", "input pair, diode side", {"d": "n1", "g": "inn", "s": "tail", "b": well},
            sizes.pair_w, sizes.pair_l, sizes.pair_ng),
        mos("m2", "sg13_lv_pmos", "input pair, output side", {"d": "x", "g": "inp", "s": "tail", "b": well},
            sizes.pair_w, sizes.pair_l, sizes.pair_ng),
        mos("m3", "sg13_lv_nmos", "mirror load, diode", {"d": "n1", "g": "n1", "s": "vss", "b": "vss"},
            sizes.mirror_w, sizes.mirror_l, sizes.mirror_ng),
        mos("m4", "sg13_lv_nmos", "mirror load, output", {"d": "x", "g": "n1", "s": "vss", "b": "vss"},
            sizes.mirror_w, sizes.mirror_l, sizes.mirror_ng),
        mos("m5", "sg13_lv_pmos", f"tail current source, {sizes.tail_ng} fingers to the {sizes.bias_ng} of m8",
            {"d": "tail", "g": "ibias", "s": "vdd", "b": "vdd"}, bias(sizes.tail_ng), sizes.bias_l, sizes.tail_ng),
        mos("m6", "sg13_lv_nmos", "second stage, common source", {"d": "out", "g": "x", "s": "vss", "b": "vss"},
            sizes.driver_w, sizes.driver_l, sizes.driver_ng),
        mos("m7", "sg13_lv_pmos", f"second-stage current source, {sizes.source_ng} fingers to the {sizes.bias_ng} of m8",
            {"d": "out", "g": "ibias", "s": "vdd", "b": "vdd"}, bias(sizes.source_ng), sizes.bias_l, sizes.source_ng),
        mos("m8", "sg13_lv_pmos", "bias diode fed by ibias", {"d": "ibias", "g": "ibias", "s": "vdd", "b": "vdd"},
            bias(sizes.bias_ng), sizes.bias_l, sizes.bias_ng),
        Device("rz", "rppd", "nulling resistor", {"p": "x", "m": "nz", "body": "vss"}, passive_probe.RZ_WIDTH_UM,
               sizes.rz_l),
        Device("cc", "cap_cmim", cc_role, {"plus": "nz", "minus": "out"}, sizes.cc_side, sizes.cc_side,
               units=sizes.cc_units),
    ]


def record_text(sizes, context, source, reasons):
    """The sizing record, written by the record's own writer with each device's reason above it."""
    record = Record(Path(source), BLOCK, PORTS, context.bias_current * 1e6,
                    {device.name: device for device in devices(sizes)}, ("m1", "m2"), ("m3", "m4"), "suwen size")
    return dump(record, header=f"# Generated by suwen size from {source} (make size). Do not edit.", notes=reasons)


# STEP 8: SIZE FAULTS

@dataclass(frozen=True)
class Fault:
    name: str
    description: str
    rows: tuple  # the rows that sign-off expects it to fail
    predictions: list  # one a point, or empty where the operating point left the tables
    note: str = ""

    def failing(self, spec, name):
        """Labels of the points where the row misses its limit."""
        return [prediction.where.label for prediction in self.predictions
                if not met(spec, name, prediction.figures[name])]


FAULTS = (
    ("pair_w_quarter", "pair W quartered, finger count kept", ("ugbw", "noise_100k")),
    ("cc_quarter", "Cc quartered, both sides halved", ("phase_margin",)),
)


def faulted(sizes, name):
    if name == "pair_w_quarter":
        return replace(sizes, pair_finger=round(sizes.pair_finger / 4, 6))
    return replace(sizes, cc_side=round(sizes.cc_side / 2, 6))


def predict_faults(context, sizes):
    found = []
    for name, description, rows in FAULTS:
        try:
            predictions = [predict(context, faulted(sizes, name), where, exact=True) for where in context.points()]
            found.append(Fault(name, description, rows, predictions))
        except (TableError, SizingError) as error:
            found.append(Fault(name, description, rows, [], f"not predicted: {error}"))
    return found


# TABLES AND GRID

def check_tables(spec, tables):
    """Every corner's table present, current and holding the specification's conditions."""
    for corner in spec.corners:
        path = store.path_of(corner, tables.folder)
        reason = store.stale(path, store.provenance(corner))
        if reason:
            raise SizingError(f"{path}: table {reason}; make tables rebuilds it")
        _, grid, _ = tables.corner(corner)
        for temperature in spec.temperatures:
            value = float(temperature.to("degC").magnitude)
            if value not in grid.temperatures:
                raise SizingError(f"{spec.path}: conditions.temperatures holds {value:g} degC, which is not on the "
                                  f"grid of {path} ({', '.join(f'{t:g}' for t in grid.temperatures)} degC)")
        # M7's VSD at the highest supply is the largest that a lookup asks for.
        top = min(max(grid.vds_values), max(grid.vgs_values))
        reach = (spec.supply_max - spec.common_mode).to("V").magnitude
        if reach > top:
            raise SizingError(f"{spec.path}: conditions.supply_max less common_mode is {reach:g} V, above the "
                              f"{top:g} V that the grid of {path} reaches")


# SIZING

@dataclass
class Result:
    context: Context
    style: Style
    sizes: Sizes
    predictions: list
    state: State
    log: list
    faults: list
    tried: list  # (style, Miss) of the styles that failed first
    stretch_note: str


def _miss_text(spec, miss, margin=None):
    row, value, where, why = miss.args
    target = getattr(spec, row, None)
    unit = target.unit if target else ("mV" if "headroom" in row else "")
    best = "no settled prediction" if value is None else f"best prediction {value:.4g} {unit}".rstrip()
    at = f" at {where.label}" if where else ""
    bounds = ""
    if target is not None and margin is not None:
        bounds = (f" (goal {goal(spec, row, margin):.4g} with the {margin * 100:g} % margin, "
                  f"limit {limit_of(spec, row):g} {unit})")
    return f"row {row} can't be met: {best}{at}{bounds}; binding constraint: {why}"


def size(context):
    spec, parameters = context.spec, context.parameters
    check_tables(spec, context.tables)
    ceiling = goal(spec, "supply_current", parameters.margin) * 1e-6
    if context.bias_current >= ceiling:
        raise SizingError(f"{spec.path}: conditions.bias_current of {context.bias_current * 1e6:g} uA leaves nothing "
                          f"of the supply_current row's goal of {ceiling * 1e6:g} uA for the amplifier")
    candidates, crowded = styles(context)
    crowding = (f"; {crowded} more length sets held the gain but put the mirror pole within "
                f"{parameters.mirror_pole_ratio:g} times the UGBW" if crowded else "")
    if not candidates and crowded:
        raise SizingError(f"{spec.path}: row ugbw can't be met: every one of the {crowded} length sets that hold the "
                          f"gain puts the mirror pole within {parameters.mirror_pole_ratio:g} times the UGBW goal of "
                          f"{goal(spec, 'ugbw', parameters.margin):.4g} MHz; binding constraint: the mirror's fT at the "
                          "lengths that the gain needs")
    if not candidates:
        raise SizingError(f"{spec.path}: row dc_gain can't be met: no length set reaches "
                          f"{goal(spec, 'dc_gain', parameters.margin):.1f} dB at every point with the pair and tail "
                          f"{HEADROOM * 1e3:.0f} mV above VDsat; binding constraint: the longest lengths{crowding}")
    tried, full, settled_style = [], 0, None
    for style in candidates:
        if full == parameters.styles:
            break
        log = []
        try:
            sizes, predictions, state = run_style(context, style, log)
            settled_style = style
            break
        except SizingError:
            raise
        except (ValueError, ArithmeticError) as error:
            raise SizingError(f"{spec.path}: the prediction failed for the length set of pair {style.pair_l:g}, "
                              f"mirror {style.mirror_l:g} um ({error}); the targets may lie outside what the "
                              "engine can model") from None
        except Miss as miss:
            tried.append((style, miss, log))
            # A set whose gain falls short at once costs little and is not counted.
            full += not (miss.args[0] == "dc_gain" and len(log) <= 2)
    style = settled_style
    if style is None:
        settled = [(miss, log) for _, miss, log in tried if miss.args[1] is not None]
        miss, log = settled[0] if settled else tried[0][1:]
        bound, short = log[-1][5:] if log and miss.args[0] == "phase_margin" else ("", None)
        held = ""
        if short:
            held = f"; in its last pass, {rz_short_text(short, parameters)}"
        elif bound == "greatest":
            held = f"; in its last pass, Rz was held at the greatest rppd length of {parameters.rz_lengths[1]:g} um"
        raise SizingError(f"{spec.path}: {_miss_text(spec, miss, parameters.margin)} (after {len(tried)} length "
                          f"sets{crowding}){held}")

    # STRETCH: the integrated noise by pair area, from the settled state
    note = ""
    loudest = worst(spec, "noise_integrated", predictions)
    if not met(spec, "noise_integrated", loudest.figures["noise_integrated"]):
        more = []
        try:
            wider, stretched, wider_state = run_style(context, style, more, state, stretch=True)
            if wider != sizes:
                sizes, predictions, state = wider, stretched, wider_state
                log += more
        except SizingError as error:
            note = f"the pair-area pass for noise_integrated was dropped ({error})"
        except (ValueError, ArithmeticError) as error:
            note = f"the pair-area pass for noise_integrated was dropped: the prediction failed ({error})"
        except Miss as miss:
            note = f"the pair-area pass for noise_integrated was dropped: {_miss_text(spec, miss, parameters.margin)}"

    return Result(context, style, sizes, predictions, state, log, predict_faults(context, sizes),
                  [(style, miss) for style, miss, _ in tried], note)


def reasons(result):
    """The constraint that set each device, for the record and the report."""
    state, style, spec = result.state, result.style, result.context.spec
    parameters = result.context.parameters
    gain = f"lengths: the least gate area that holds dc_gain at {goal(spec, 'dc_gain', parameters.margin):.1f} dB"
    density = densities(result.context, style.pair_l, style.mirror_l, style.bias_l)
    pair_by_area = state.pair_area / style.pair_l > state.pair_current / density.pair
    mirror_by_area = state.mirror_area / style.mirror_l > state.pair_current / density.mirror
    pair = (f"current: thermal part of noise_100k; width: {state.reasons.get('pair')}" if pair_by_area else
            f"current: thermal part of noise_100k; width: gm/ID {parameters.pair_gm_id:g} at tt, 27 degC")
    mirror = (f"current: the pair's; width: {state.reasons.get('mirror')}" if mirror_by_area else
              f"current: the pair's; width: gm/ID {parameters.mirror_gm_id:g} at tt, 27 degC")
    source = ("raised from twice the pair current until phase_margin held its goal" if state.source_raised
              else "twice the pair current")
    return {
        "m1": f"{pair}; {gain}", "m2": f"{pair}; {gain}",
        "m3": f"{mirror}; {gain}", "m4": f"{mirror}; {gain}",
        "m5": f"current: twice the pair's, in fingers of m8; {gain} and tail headroom",
        "m6": "width: m7's current at the mirror's VGS, so that the systematic offset is nil; "
              f"{gain}",
        "m7": f"current: {source}; fingers of m8",
        "m8": f"ibias at gm/ID {parameters.bias_gm_id:g}",
        "cc": "ugbw at its worst point" + ("" if result.sizes.cc_units == 1 else
                                           f"; {result.sizes.cc_units} units, as one cmim holds at most "
                                           f"{MIM_UNIT_MAX_UM2:g} um2 (MIM.g)"),
        "rz": rz_reason(state, parameters),
    }


def rz_reason(state, parameters):
    least, greatest = parameters.rz_lengths
    cancel = f"{state.rz_choice:g} times the Rz that cancels the second pole"
    floor = "above 1.1/gm6 with rppd at bcs"
    if state.rz_bound == "least":
        return f"the least rppd length, {least:g} um, in place of {cancel}; {floor}"
    if state.rz_bound == "greatest":
        return (f"the greatest rppd length that the layout draws upright in its channel, {greatest:g} um, in place "
                f"of {cancel}; {floor}")
    return f"{cancel}, for the greatest least phase margin over the passive spread, and {floor}"


def context_for(spec, tables, parameters=None):
    temperatures = [float(value.to("degC").magnitude) for value in spec.temperatures]
    try:
        probed = passive_probe.measure(temperatures)
        cards = card_reader.cards()
    except (passive_probe.PassiveError, card_reader.CardError) as error:
        raise SizingError(str(error)) from None
    conditions = {name: (corner.vdd, corner.res, corner.cap) for name, corner in sim_corners().items()}
    return Context(spec, tables, probed, cards, parameters or Parameters(), conditions)
