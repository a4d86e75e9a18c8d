import itertools
import math
from dataclasses import dataclass, field, replace
from functools import cached_property
from pathlib import Path

from suwen.engine import mismatch, noise, two_stage
from suwen.engine.two_stage import TwoStage
from suwen.record import MIM_UNIT_MAX_UM2, Device, Record, dump
from suwen.sizing.common import (Fault, Miss, SizingError, binding, covers, goal, judged, limit_of, margin_unit, met,
                                 misses_of,
                                 predict_faults as faults_of, reached, settle, worst)
from suwen.sim import corners as sim_corners
from suwen.sizing import passives as passive_probe
from suwen.tables.grid import CORNERS as KIT_ORDER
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
WIRING_F = 20e-15  # routing at inn beside M1's gate
HOLDING_OHMS = 1e6  # the feedback resistor of the swing bench, from the output to inn
SOLVED_MOST = 20000  # operating points kept between checks
CMRR_STEP = 3.0  # dB, the least rise of the worst cmrr_1k that a longer tail must give, as the prediction is held to 3 dB
SPREAD = (("bcs", "bcs"), ("bcs", "wcs"), ("wcs", "bcs"), ("wcs", "wcs"), ("typ", "typ"))

# MARGINS
# The phase margin is held 12 deg above its limit, and the gain 1.6 dB, which are the 20 % of a 60 deg
# limit and of a gain ratio. The sized block lost 2.6 deg and 0.3 dB from the prediction to the
# extracted netlist at ff and 125 degC. The other rows are held a fifth inside their limits.
MARGINS = {"dc_gain": 1.6, "ugbw": 0.2, "phase_margin": 12.0, "noise_100k": 0.2, "supply_current": 0.2,
           "offset_3sigma": 0.2, "startup": 0.2}


@dataclass(frozen=True)
class Parameters:
    """Every choice of the sizing that is not computed."""

    margins: dict = field(default_factory=lambda: dict(MARGINS))  # preferences, lowered where they can't be held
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
    styles: int = 4  # length sets tried in full at one set of margins; a set that misses its gain is not counted
    tries: int = 24  # length sets tried at one set of margins, counted or not
    # The stretch steps may raise the supply current at its worst point by this fraction of what the binding
    # rows need, because a stretch row is worth less to the group's sensor chips than their current budget.
    stretch_current: float = 0.2
    margin_tries: int = 4  # sizings with more rows at their limits before every row is
    margin_halvings: int = 3  # bisection steps on the share of their margins that the rows at their limits get back
    # gm/ID of the pair, the mirror and the bias devices and the thermal share of the noise, tried in turn where
    # the first choice can't hold the rows: more gain and less noise current, more bandwidth a current, faster
    # mirrors and a looser tail, and the noise's current traded for less flicker area
    choices: tuple = ((21.0, 11.0, 11.0, 0.5), (24.0, 11.0, 11.0, 0.5), (13.0, 11.0, 11.0, 0.5),
                      (17.0, 8.0, 8.0, 0.5), (17.0, 11.0, 11.0, 0.75))
    mirror_gm_ids: tuple = (8.0, 6.0)  # lower mirror gm/ID that a set crowding its mirror pole may trade for
    passes: int = 20
    # The ends of the operating ranges are sized to half of each row's margin, because they already
    # stack the range's extreme on the corner and temperature, and a whole margin there costs the
    # block its current at every point.
    range_share: float = 0.5
    wells: tuple = ("tail", "vdd")  # nets that the pair's n-well may take, the first where both leave equal headroom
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

# The rows that hold at each end of an operating range, as sign-off's range rows judge them
RANGE_ROWS = {"common_mode": ("dc_gain", "ugbw", "phase_margin"), "output": ("dc_gain",),
              "load": ("ugbw", "phase_margin"), "bias_current": ("dc_gain", "ugbw", "phase_margin", "noise_100k")}


@dataclass(frozen=True)
class Where:
    corner: str
    temperature: float
    supply: float
    res: str = "typ"
    cap: str = "typ"
    common_mode: float | None = None  # V; None is the specification's
    output: float | None = None  # V, held by feedback; None is the buffer's, at the common mode
    load: float | None = None  # F
    bias_current: float | None = None  # A
    rows: tuple | None = None  # the rows judged at an end of a range; None is every row
    end: str = ""  # which end, for the label

    @property
    def label(self):
        return f"{self.corner}, {self.temperature:g} degC" + (f", {self.end}" if self.end else "")

    @property
    def nominal(self):
        return self.rows is None


@dataclass(frozen=True)
class Context:
    spec: object
    tables: Tables
    passives: object
    cards: dict
    parameters: Parameters
    conditions: dict = field(default_factory=dict)  # corner -> (supply, res, cap) of the sign-off corner
    # Ends of the ranges that the loop judges on every pass: those that a settled pass has missed. The
    # others are judged only once a pass settles, because they multiply the loop's points by nine.
    ends: set = field(default_factory=set)
    solved: dict = field(default_factory=dict)  # operating points of the sizes that Cc and Rz leave alone

    @cached_property
    def common_mode(self):
        return self.spec.common_mode.to("V").magnitude

    @cached_property
    def bias_current(self):
        return self.spec.bias_current.to("A").magnitude

    @cached_property
    def load(self):
        return self.spec.load.to("F").magnitude

    def vcm(self, where):
        return self.common_mode if where.common_mode is None else where.common_mode

    def vout(self, where):
        return self.vcm(where) if where.output is None else where.output

    def cl(self, where):
        return self.load if where.load is None else where.load

    def reference(self, where):
        return self.bias_current if where.bias_current is None else where.bias_current

    def points(self, ranges=True):
        """Every corner and temperature, each corner at the supply and passives that sign-off gives
        it, or at the lowest supply with typical passives where sign-off has no such corner. With
        ranges, each corner and temperature is followed by the ends of the specification's operating
        ranges, where only the rows of RANGE_ROWS are judged."""
        lowest = self.spec.supply_min.to("V").magnitude
        found = []
        for corner in self.spec.corners:
            supply, res, cap = self.conditions.get(corner, (lowest, "typ", "typ"))
            found += [Where(corner, float(temperature.to("degC").magnitude), supply, res, cap)
                      for temperature in self.spec.temperatures]
        if not ranges:
            return found
        return [end for where in found for end in (where, *self.range_ends(where))]

    def loop_points(self):
        return [where for where in self.points() if where.nominal or where in self.ends]

    def range_ends(self, where):
        ranges = self.spec.ranges
        ends = []
        if ranges.common_mode:
            ends += [replace(where, common_mode=value.to("V").magnitude, rows=RANGE_ROWS["common_mode"],
                             end=f"vcm {value.to('V').magnitude:g} V") for value in ranges.common_mode]
        output = ranges.output(where.supply)
        if output:
            room = ranges.output_from_rails.to("V").magnitude
            ends += [replace(where, output=value, rows=RANGE_ROWS["output"], end=label)
                     for value, label in zip(output, (f"output held at {room:g} V",
                                                      f"output held {room:g} V below vdd"))]
        if ranges.load:
            ends += [replace(where, load=value.to("F").magnitude, rows=RANGE_ROWS["load"],
                             end=f"load {value.to('pF').magnitude:g} pF") for value in ranges.load]
        if ranges.bias_current:
            ends += [replace(where, bias_current=value.to("A").magnitude, rows=RANGE_ROWS["bias_current"],
                             end=f"ibias {value.to('uA').magnitude:g} uA") for value in ranges.bias_current]
        return ends


# OPERATING POINT

@dataclass(frozen=True)
class Bias:
    where: Where
    devices: dict  # name -> lookup Point
    widths: dict  # name -> um
    currents: dict  # name -> A
    nodes: dict  # name -> V
    supply_current_max: float  # A, at the highest supply
    off_pair: object = None  # M2's table point cut off (VSG = 0) at its VSD and VSB, for the rising edge

    def device(self, name):
        return self.devices[name].device_at(self.currents[name])


def _bias_width(sizes, name):
    return sizes.bias_w({"m8": sizes.bias_ng, "m5": sizes.tail_ng, "m7": sizes.source_ng}[name])


def operating_point(context, sizes, where):
    """DC solution from the tables of the buffer (output on inn, at the common mode), or of the
    inverting amplifier whose feedback holds the output at the point's output."""
    tables = context.tables
    pmos = tables.device("pmos", where.corner, where.temperature)
    nmos = tables.device("nmos", where.corner, where.temperature)
    vcm, vout, vdd = context.vcm(where), context.vout(where), where.supply
    reference = context.reference(where)
    widths = {"m1": sizes.pair_w, "m2": sizes.pair_w, "m3": sizes.mirror_w, "m4": sizes.mirror_w,
              "m5": _bias_width(sizes, "m5"), "m6": sizes.driver_w, "m7": _bias_width(sizes, "m7"),
              "m8": _bias_width(sizes, "m8")}

    m8 = pmos.at_current(reference / widths["m8"], sizes.bias_l, 0.6, diode=True)
    vsg = m8.vgs
    m7 = pmos.at(vsg, sizes.bias_l, vdd - vout, 0.0)
    source = m7.id * widths["m7"]
    m6 = nmos.at_current(source / widths["m6"], sizes.driver_l, vout)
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
    highest = (reference + pmos.at(vsg, sizes.bias_l, high - vtail, 0.0).id * widths["m5"]
               + pmos.at(vsg, sizes.bias_l, high - vout, 0.0).id * widths["m7"])

    devices = {"m1": m1, "m2": m2, "m3": m3, "m4": m4, "m5": m5, "m6": m6, "m7": m7, "m8": m8}
    currents = {name: point.id * widths[name] for name, point in devices.items()}
    nodes = {"tail": vtail, "x": vx, "n1": n1, "bias": vdd - vsg, "out": vout}
    off = pmos.at(0.0, sizes.pair_l, m2.vds, m2.vsb)
    return Bias(where, devices, widths, currents, nodes, highest, off)


# PREDICTION

def capacitance(capacitor, sizes):
    return sizes.cc_units * capacitor.farads(sizes.cc_side)


def amplifier(context, sizes, bias, res="typ", cap="typ"):
    passives = context.passives
    rz = passives.resistors[res, bias.where.temperature].ohms(sizes.rz_l)
    cc = capacitance(passives.capacitors[cap, bias.where.temperature], sizes)
    amp = TwoStage(pair=bias.device("m2"), mirror=bias.device("m4"), tail=bias.device("m5"),
                   driver=bias.device("m6"), source=bias.device("m7"), cc=cc, cl=context.cl(bias.where), rz=rz,
                   pair_bulk_at_tail=sizes.well == "tail", pair_diode_side=bias.device("m1"),
                   mirror_diode=bias.device("m3"))
    # On the rising edge M2 is cut off and its gate-to-well capacitance rides on the tail.
    return replace(amp, c_tail_rising=two_stage.rising_tail_capacitance(amp, bias.off_pair, bias.widths["m2"]))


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
    least over the passive spread, or at the point's own passives where exact is set. At the end
    of a range only the rows judged there are predicted, and the others are None."""
    spec = context.spec
    bias = bias or operating_point(context, sizes, where)
    amp = amplifier(context, sizes, bias, where.res, where.cap)
    frequency = spec.noise_100k.frequency.to("Hz").magnitude
    white, flicker = noise.input_noise_parts(amp)
    if not where.nominal:
        return _range_prediction(context, sizes, where, bias, amp, white, flicker, frequency, exact)
    low, high = (value.to("Hz").magnitude for value in spec.noise_integrated.band)
    spread = _spread(context, sizes, bias, exact)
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
    return Prediction(where, figures, _parts(bias, amp, white, flicker, frequency, systematic, sigma))


def _spread(context, sizes, bias, exact):
    """(phase margin, UGBW in rad/s) over the passive spread, or at the point's own passives."""
    where = bias.where
    found = []
    for res, cap in ((where.res, where.cap),) if exact else SPREAD:
        moved = amplifier(context, sizes, bias, res, cap)
        found.append((two_stage.phase_margin(moved), two_stage.unity_gain_frequency(moved)))
    return found


def _parts(bias, amp, white, flicker, frequency, systematic=None, sigma=None):
    vdsat = lambda name: bias.devices[name].vdsat
    return {
        "bias": bias, "amp": amp, "white": white, "flicker": flicker, "frequency": frequency,
        "systematic": systematic, "sigma": sigma,
        "pair_flicker": 2 * amp.pair.sfl / amp.pair.gm ** 2,
        "mirror_flicker": 2 * amp.mirror.sfl / amp.pair.gm ** 2,
        "pair_headroom": bias.nodes["tail"] - bias.nodes["x"] - vdsat("m2"),
        "tail_headroom": bias.where.supply - bias.nodes["tail"] - vdsat("m5"),
    }


def _range_prediction(context, sizes, where, bias, amp, white, flicker, frequency, exact):
    figures = dict.fromkeys(ROWS + STRETCH)
    if "dc_gain" in where.rows:
        gain = two_stage.dc_gain(amp)
        if where.output is not None:
            # The feedback resistor that holds the output loads it beside M6 and M7.
            conductance = amp.driver.gds + amp.source.gds
            gain *= conductance / (conductance + 1 / HOLDING_OHMS)
        figures["dc_gain"] = two_stage.decibels(gain)
    if "noise_100k" in where.rows:
        figures["noise_100k"] = math.sqrt(noise.density(white, flicker, frequency)) * 1e9
    if "ugbw" in where.rows or "phase_margin" in where.rows:
        spread = _spread(context, sizes, bias, exact)
        figures["phase_margin"] = min(value for value, _ in spread)
        figures["ugbw"] = min(value for _, value in spread) / (2 * math.pi) / 1e6
    return Prediction(where, figures, _parts(bias, amp, white, flicker, frequency))


def input_capacitance(context, sizes, bias):
    """Capacitance at inn (F) in an inverting amplifier, inp at AC ground. The tail follows inn by half,
    so M1's gate-source part counts half, its gate-drain part is raised by the swing of the mirror's
    diode, and its gate-bulk part counts whole with the well on vdd and half with the well on the tail."""
    m1, m3 = bias.device("m1"), bias.device("m3")
    bulk = m1.cgg - m1.cgs - m1.cgd
    return (m1.cgs / 2 + m1.cgd * (1 + m1.gm / (2 * m3.gm)) + bulk * (0.5 if sizes.well == "tail" else 1.0)
            + WIRING_F)


def feedback(context, sizes, biases):
    """(input capacitance in F, where) at the nominal point where it is largest. A resistive feedback
    network needs a capacitor across its feedback resistor of at least Cin * Rin / Rf."""
    return max(((input_capacitance(context, sizes, bias), bias.where) for bias in biases if bias.where.nominal),
               key=lambda found: found[0])


def area(context, sizes):
    """Layout area estimate (um2): gates, Cc and Rz times the layout's overhead."""
    cc = sizes.cc_units * sizes.cc_side ** 2
    rz = sizes.rz_l * passive_probe.RZ_WIDTH_UM
    return (sizes.gate_area() + cc + rz) * context.parameters.layout_overhead


# ROWS

ROWS = ("dc_gain", "ugbw", "phase_margin", "noise_100k", "supply_current", "offset_3sigma", "startup")
STRETCH = ("cmrr_1k", "psrr_1k", "slew_rate", "noise_integrated", "area")
STEPS = ("noise_integrated", "slew_rate", "cmrr_1k")  # the stretch rows with sizing steps, in the order they run


# STEP 3: LENGTHS

@dataclass(frozen=True)
class Style:
    pair_l: float
    mirror_l: float
    driver_l: float
    bias_l: float
    cost: float  # gate area per unit of pair current, um2 per A
    pair_gm_id: float = 17.0
    mirror_gm_id: float = 11.0
    bias_gm_id: float = 11.0
    thermal_share: float = 0.5
    gain: float = math.inf  # the screen's least gain over the points (dB)
    crowded: bool = False  # the mirror pole lies within the ratio of the parameters to the UGBW goal
    well: str = "tail"  # the net of the pair's n-well


def nominal(context):
    """tt, or the first of the specification's corners in the kit's order, at the temperature nearest
    27 degC, the cooler of two, so that the order of the specification does not matter."""
    spec = context.spec
    corner = min(spec.corners, key=lambda name: (KIT_ORDER.index(name) if name in KIT_ORDER else len(KIT_ORDER), name))
    temperatures = [float(value.to("degC").magnitude) for value in spec.temperatures]
    temperature = min(temperatures, key=lambda value: (abs(value - 27.0), value))
    return Where(corner, temperature, spec.supply.to("V").magnitude)


@dataclass(frozen=True)
class Densities:
    pair: float
    mirror: float
    bias: float


def densities(context, pair_l, mirror_l, bias_l, gm_ids=None):
    """Drain current per um (A/um) of each role at its gm/ID, at the nominal point."""
    where, parameters = nominal(context), context.parameters
    pair_gm_id, mirror_gm_id, bias_gm_id = gm_ids or (parameters.pair_gm_id, parameters.mirror_gm_id,
                                                      parameters.bias_gm_id)
    tables = context.tables
    pmos = tables.device("pmos", where.corner, where.temperature)
    nmos = tables.device("nmos", where.corner, where.temperature)
    mirror = nmos.lookup(mirror_gm_id, mirror_l, 0.5)
    mirror = nmos.lookup(mirror_gm_id, mirror_l, mirror.vgs)
    return Densities(pmos.lookup(pair_gm_id, pair_l, 0.3).id_w, mirror.id_w,
                     pmos.lookup(bias_gm_id, bias_l, 0.5).id_w)


def style_densities(context, style):
    return densities(context, style.pair_l, style.mirror_l, style.bias_l,
                     (style.pair_gm_id, style.mirror_gm_id, style.bias_gm_id))


def styles(context, margins, gm_ids=None):
    """Length sets whose least gain over the points reaches the gain goal and whose pair and tail
    keep their headroom, cheapest in gate area first.

    The mirror pole is traded rather than screened. A set that puts it within the ratio of the
    parameters to the UGBW goal takes the first lower mirror gm/ID that clears it, and a set that
    none clears comes after every set that is clear, for the loop's phase margin to judge."""
    parameters, spec = context.parameters, context.spec
    pair_gm_id, mirror_gm_id, bias_gm_id, thermal_share = gm_ids or choice_of(parameters)
    wanted = 10 ** (goal(spec, "dc_gain", margins["dc_gain"]) / 20)
    wanted_end = 10 ** (goal(spec, "dc_gain", margins["dc_gain"] * parameters.range_share) / 20)
    ugbw = goal(spec, "ugbw", margins["ugbw"]) * 1e6
    vcm = context.common_mode
    ranges = spec.ranges
    lowest = ranges.common_mode[0].to("V").magnitude if ranges.common_mode else vcm
    # The gain is screened at the nominal common mode, in the buffer at the low end of the common-mode
    # range, whose output sits there too, and with the output held at each end of its range.
    ends = [(vcm, vcm, wanted, "at the nominal common mode")]
    if lowest != vcm:
        ends.append((lowest, lowest, wanted_end, f"in the buffer at vcm {lowest:g} V"))
    # The feedback resistor that holds the output loads the second stage, as a conductance per ampere of
    # M6's current at the first guess of the loop, which the phase margin later raises.
    guess = first_state(context, margins, Style(0.0, 0.0, 0.0, 0.0, 0.0, pair_gm_id, mirror_gm_id, bias_gm_id,
                                                thermal_share))
    holding = 1 / (HOLDING_OHMS * guess.source_current)
    points = context.points(ranges=False)
    mirror_choices = (mirror_gm_id, *[value for value in parameters.mirror_gm_ids if value < mirror_gm_id])
    density = {}
    for length in set(parameters.pair_lengths + parameters.mirror_lengths + parameters.bias_lengths):
        for mirror_choice in mirror_choices:
            density[length, mirror_choice] = densities(context, length, length, length,
                                                       (pair_gm_id, mirror_choice, bias_gm_id))
    pair_density = {length: density[length, mirror_gm_id].pair for length in parameters.pair_lengths}
    mirror_density = {(length, choice): density[length, choice].mirror
                      for length in parameters.mirror_lengths for choice in mirror_choices}
    bias_density = {length: density[length, mirror_gm_id].bias for length in parameters.bias_lengths}

    def source_vsg(pmos, value, pair_l, well, vdd, common_mode):
        """The pair's VSG at the common mode, with the body effect where its well is on vdd."""
        point = pmos.at_current(value, pair_l, 0.3)
        if well == "vdd":
            for _ in range(3):
                point = pmos.at_current(value, pair_l, 0.3, min(max(vdd - common_mode - point.vgs, 0.0), pmos.vsb[-1]))
        return point

    # Every set is screened with each well tie of the parameters, the pair's gain at the low end of the
    # common-mode range. The headroom floor holds at the nominal common mode, and at the ends of the
    # range the range rows judge what is left.
    first, seconds, pair_room, tail_room, pole_room, slowest = {}, {}, {}, {}, {}, {}
    for where in points:
        pmos = context.tables.device("pmos", where.corner, where.temperature)
        nmos = context.tables.device("nmos", where.corner, where.temperature)
        mirrors = {key: nmos.at_current(value, key[0], 0.5, diode=True) for key, value in mirror_density.items()}
        held = ranges.output(where.supply) or ()
        outputs = {vcm, lowest, *held}
        sources = {(length, out): pmos.at_current(value, length, where.supply - out)
                   for length, value in bias_density.items() for out in outputs}
        for pair_l, value in pair_density.items():
            for well in parameters.wells:
                guesses = {common_mode: source_vsg(pmos, value, pair_l, well, where.supply, common_mode)
                           for common_mode in {vcm, lowest}}
                for key, mirror in mirrors.items():
                    index = (pair_l, *key, well)
                    for common_mode, guess in guesses.items():
                        vds = min(max(common_mode + guess.vgs - mirror.vgs, 0.025), 1.3)
                        pair = pmos.at_current(value, pair_l, vds, guess.vsb)
                        if common_mode == vcm:
                            pair_room[index] = min(pair_room.get(index, math.inf), vds - pair.vdsat)
                            # At a fixed pair current and Cc the UGBW follows the pair's gm/ID over the points.
                            pole_room[index] = min(pole_room.get(index, math.inf), mirror.ft / 3 / pair.gm_id)
                            slowest[pair_l, key[1]] = min(slowest.get((pair_l, key[1]), math.inf), pair.gm_id)
                        a1 = pair.gm_id / (pair.gm_id / pair.gm_gds + mirror.gm_id / mirror.gm_gds)
                        first[*index, common_mode] = min(first.get((*index, common_mode), math.inf), a1)
                for bias_l, value_b in bias_density.items():
                    index = (pair_l, bias_l, well)
                    room = where.supply - vcm - guesses[vcm].vgs
                    tail = pmos.at_current(value_b, bias_l, max(room, 0.025))
                    tail_room[index] = min(tail_room.get(index, math.inf), room - tail.vdsat)
        # The second stage at the buffer's output and held at each end of the output range
        for key, mirror in mirrors.items():
            for driver_l in parameters.driver_lengths:
                for out in outputs:
                    driver = nmos.at(mirror.vgs, driver_l, out, 0.0)
                    for bias_l in parameters.bias_lengths:
                        source = sources[bias_l, out]
                        conductance = driver.gm_id / driver.gm_gds + source.gm_id / source.gm_gds
                        a2 = driver.gm_id / conductance
                        if out in held:
                            seconds[*key, driver_l, bias_l, "held"] = min(
                                seconds.get((*key, driver_l, bias_l, "held"), math.inf),
                                driver.gm_id / (conductance + holding))
                        if out in (vcm, lowest):
                            index = (*key, driver_l, bias_l, out)
                            seconds[index] = min(seconds.get(index, math.inf), a2)

    where = nominal(context)
    nmos = context.tables.device("nmos", where.corner, where.temperature)
    clear, crowded = [], []
    best_gain, best_room = -math.inf, None  # over the sets with headroom; the roomiest set where none has it
    best_end = ""
    for pair_l in parameters.pair_lengths:
        for mirror_l in parameters.mirror_lengths:
            for driver_l in parameters.driver_lengths:
                for bias_l, well in itertools.product(parameters.bias_lengths, parameters.wells):
                    found = None
                    for choice in mirror_choices:
                        key = (mirror_l, choice)
                        # the least gain over the screened conditions as a share of its goal there
                        shares = [(first[pair_l, *key, well, common_mode] * seconds[*key, driver_l, bias_l, out]
                                   / goal_of, label) for common_mode, out, goal_of, label in ends]
                        if (*key, driver_l, bias_l, "held") in seconds:
                            shares.append((first[pair_l, *key, well, vcm] * seconds[*key, driver_l, bias_l, "held"]
                                           / wanted_end, "with the output held at an end of its range"))
                        share, label = min(shares)
                        gain = share * wanted
                        rooms = (pair_room[pair_l, *key, well], tail_room[pair_l, bias_l, well])
                        if min(rooms) >= HEADROOM:
                            if 20 * math.log10(gain) > best_gain:
                                best_gain, best_end = 20 * math.log10(gain), label
                        elif best_room is None or min(rooms) > min(best_room[1]):
                            best_room = ((pair_l, mirror_l, driver_l, bias_l), rooms)
                        if gain < wanted or min(rooms) < HEADROOM:
                            continue
                        mirror_vgs = nmos.at_current(mirror_density[key], mirror_l, 0.5, diode=True).vgs
                        driver = nmos.at(mirror_vgs, driver_l, vcm, 0.0).id
                        # pair and mirror at one unit each side, the second stage at three, the bias at six
                        cost = (2 * pair_l / pair_density[pair_l] + 2 * mirror_l / mirror_density[key]
                                + 3 * driver_l / driver + 6 * bias_l / bias_density[bias_l])
                        near = (pole_room[pair_l, *key, well] * slowest[pair_l, choice]
                                < parameters.mirror_pole_ratio * ugbw)
                        style = Style(pair_l, mirror_l, driver_l, bias_l, cost, pair_gm_id, choice, bias_gm_id,
                                      thermal_share, 20 * math.log10(gain), near, well)
                        if not near:
                            found = style
                            break
                        found = found or style
                    if found is not None:
                        (crowded if found.crowded else clear).append(found)
    order = lambda style: style.cost
    found = sorted(clear, key=order) + sorted(crowded, key=order)
    if found:
        return found, len(crowded)
    if best_gain > -math.inf:
        raise Miss("dc_gain", best_gain, None, f"the screen's best length set reaches {best_gain:.2f} dB at its "
                   f"worst point, {best_end}, with the pair and tail {HEADROOM * 1e3:.0f} mV above VDsat at the nominal "
                   "common mode; the longest lengths bind", lengths=False)
    lengths, rooms = best_room
    part = "pair" if rooms[0] < rooms[1] else "tail"
    raise Miss(f"{part} headroom", min(rooms) * 1e3, None,
               f"no length set keeps the pair and the tail {HEADROOM * 1e3:.0f} mV above VDsat at every point; "
               f"the roomiest (pair {lengths[0]:g}, mirror {lengths[1]:g}, second stage {lengths[2]:g}, bias "
               f"{lengths[3]:g} um) leaves the {part} "
               f"{min(rooms) * 1e3:.0f} mV", lower=(), lengths=False)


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
    source_least: bool = False  # M7's current was lowered again to the least that holds every row
    cc_held: float = 0.0  # F, the most Cc may reach while the slew rate is stretched


def build(context, style, state):
    """The drawable circuit of a state, every count and width rounded as the layout needs."""
    parameters, tables = context.parameters, context.tables
    where = nominal(context)
    density = style_densities(context, style)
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
    return Sizes(well=style.well, pair_l=style.pair_l, pair_ng=pair_ng, pair_finger=pair_finger,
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
    # Only the points that the phase-margin row covers judge the choice.
    covered = [index for index, bias in enumerate(biases) if covers(context.spec.phase_margin, bias.where)]
    covered = covered or list(range(len(biases)))
    middle = previous if previous in choices else choices[len(choices) // 2]
    critical = sorted(covered, key=lambda index: margin_at(middle, index))[:3]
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
        margin, index = min((margin_at(best, index), index) for index in covered)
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


def evaluate(context, sizes, full=True):
    """The operating point at every point, or at the loop's points. The ends of the load range share
    the bias of their corner and temperature, because the load does not move it."""
    biases, solved = [], context.solved
    if len(solved) > SOLVED_MOST:
        solved.clear()
    devices = replace(sizes, cc_side=0.0, cc_units=0, rz_l=0.0)
    for where in context.points() if full else context.loop_points():
        key = (devices, replace(where, load=None, rows=None, end=""))
        if key not in solved:
            try:
                solved[key] = operating_point(context, sizes, key[1])
            except TableError as error:
                raise Miss("headroom", None, where, f"the operating point leaves the tables ({error})",
                           lower=()) from None
        biases.append(replace(solved[key], where=where))
    return biases


def first_state(context, margins, style=None):
    parameters, spec = context.parameters, context.spec
    noise_goal = (goal(spec, "noise_100k", margins["noise_100k"]) * 1e-9) ** 2
    ugbw_goal = goal(spec, "ugbw", margins["ugbw"]) * 1e6
    gm_id, share = (style.pair_gm_id, style.thermal_share) if style else (parameters.pair_gm_id,
                                                                          parameters.thermal_share)
    boltzmann = 4 * noise.BOLTZMANN * 398 * 2 / 3  # at 125 degC, for the first guess only
    pair_current = 2 * boltzmann * 2 / (share * noise_goal) / gm_id
    return State(pair_current=pair_current, cc=pair_current * gm_id / (2 * math.pi * ugbw_goal),
                 source_current=2 * pair_current)


def check(context, style, state, margins, previous=None, full=True):
    """(sizes, predictions, missed rows, Rz choice, Rz bound, Rz short) of a state, at every point or at the
    loop's points."""
    sizes = build(context, style, state)
    biases = evaluate(context, sizes, full)
    # A check of every point keeps the loop's Rz, which the loop chose over its own points.
    choices = context.parameters.rz_choices
    if full and previous in choices:
        choices = (previous,)
    sizes, _, choice, bound, short = with_rz(context, sizes, biases, choices, previous)
    predictions = [predict(context, sizes, bias.where, bias) for bias in biases]
    share = context.parameters.range_share
    return sizes, predictions, misses_of(context.spec, ROWS, predictions, margins, share), choice, bound, short


def run_style(context, style, margins, log, start=None, stretch=None, ceiling=math.inf):
    """Settle the loop for a length set at the margins. stretch names the stretch row that a pass
    from a settled start works on: "noise_integrated" by pair area, "slew_rate" by the tail's and
    M7's currents with Cc held and the supply current at most ceiling (uA), and "cmrr_1k" with the
    start's pair area, currents and held Cc kept as floors for a longer tail."""
    parameters, spec = context.parameters, context.spec
    noise_goal = (goal(spec, "noise_100k", margins["noise_100k"]) * 1e-9) ** 2
    ugbw_goal = goal(spec, "ugbw", margins["ugbw"]) * 1e6
    pm_goal = goal(spec, "phase_margin", margins["phase_margin"])
    offset_goal = goal(spec, "offset_3sigma", margins["offset_3sigma"]) * 1e-3
    thermal_goal = style.thermal_share * noise_goal
    band_low, band_high = (value.to("Hz").magnitude for value in spec.noise_integrated.band)
    integrated_limit = (limit_of(spec, "noise_integrated") * 1e-6) ** 2
    slew_limit = limit_of(spec, "slew_rate") * 1e6
    over_current = [0]
    last = {}

    def step(number, state):
        sizes, predictions, misses, state.rz_choice, state.rz_bound, short = check(
            context, style, state, margins, state.rz_choice if number > 1 else None, full=False)
        share = parameters.range_share
        pm = judged(spec, "phase_margin", binding(spec, "phase_margin", predictions, margins, share), margins, share)
        last["misses"] = misses
        log.append((number, style, sizes, {name: worst(spec, name, predictions).figures[name] for name in ROWS},
                    misses, state.rz_bound, short))

        for name, part in (("dc_gain", None), ("pair_headroom", "pair"), ("tail_headroom", "tail")):
            if name == "dc_gain" and "dc_gain" in misses:
                low = worst(spec, name, predictions)
                raise Miss(name, low.figures[name], low.where, "the lengths give too little gain")
            if part:
                low = min((prediction for prediction in predictions if prediction.where.nominal),
                          key=lambda prediction: prediction.parts[name])
                if low.parts[name] < HEADROOM:
                    raise Miss(f"{part} headroom", low.parts[name] * 1e3, low.where,
                               f"VSD of the {part} is {low.parts[name] * 1e3:.0f} mV above VDsat", lower=())

        # The current that noise or the phase margin asks for must fit the supply-current row. Where
        # the tail alone needs more than the row allows, the best noise is the one with the whole
        # supply current in the tail.
        allowed = goal(spec, "supply_current", margins["supply_current"]) * 1e-6 - context.bias_current
        if 2 * state.pair_current > allowed and stretch != "slew_rate":
            loud = worst(spec, "noise_100k", predictions)
            white = loud.parts["white"] * 2 * state.pair_current / max(allowed, 1e-12)
            best = math.sqrt(noise.density(white, loud.parts["flicker"], loud.parts["frequency"])) * 1e9
            raise Miss("noise_100k", best, loud.where,
                       f"supply_current: the tail needs {2 * state.pair_current * 1e6:.0f} uA for the thermal "
                       f"noise, and the row's goal leaves {allowed * 1e6:.0f} uA beside ibias",
                       lower=("noise_100k", "supply_current"), lengths=False)
        # The slew pass only raises currents, so it ends as soon as it passes what the stretch steps may spend.
        spending = worst(spec, "supply_current", predictions)
        if stretch == "slew_rate" and spending.figures["supply_current"] > ceiling:
            spent = Miss("supply_current", spending.figures["supply_current"], spending.where,
                         f"the stretch steps may raise it to {ceiling:.0f} uA", lower=())
            spent.over_budget = True
            raise spent
        over_current[0] = over_current[0] + 1 if "supply_current" in misses else 0
        if over_current[0] == 3:
            high_current = worst(spec, "supply_current", predictions)
            row = next((name for name in ("startup", "noise_100k", "phase_margin", "ugbw") if name in misses), None)
            if row is None:
                raise Miss("supply_current", high_current.figures["supply_current"], high_current.where,
                           "the current that the other rows hold at their goals", lower=("supply_current",))
            best = worst(spec, row, predictions)
            raise Miss(row, best.figures[row], best.where,
                       f"supply_current: {high_current.figures['supply_current']:.0f} uA against a goal of "
                       f"{goal(spec, 'supply_current', margins['supply_current']):.0f} uA at "
                       f"{high_current.where.label}", lower=(row, "supply_current"))

        # THERMAL NOISE AND CURRENT
        # The white noise at an end of a range is weighed as its noise row is judged there.
        quiet_points = [prediction for prediction in predictions if covers(spec.noise_100k, prediction.where)]
        weight = lambda prediction: (judged(spec, "noise_100k", prediction, margins, share)
                                     / prediction.figures["noise_100k"]) ** 2
        white = max(prediction.parts["white"] * weight(prediction) for prediction in quiet_points)
        pair_current = state.pair_current * white / (thermal_goal * (1 - AIM))

        # FLICKER NOISE AND OFFSET: least total area for the flicker share
        noisiest = max(quiet_points, key=lambda prediction: prediction.parts["flicker"] * weight(prediction))
        frequency = noisiest.parts["frequency"]
        flicker_goal = (1 - style.thermal_share) * noise_goal * frequency
        pair_area, mirror_area = sizes.pair_w * sizes.pair_l, sizes.mirror_w * sizes.mirror_l
        a = noisiest.parts["pair_flicker"] * pair_area * weight(noisiest)
        b = noisiest.parts["mirror_flicker"] * mirror_area * weight(noisiest)
        root = math.sqrt(a) + math.sqrt(b)
        pair_need, mirror_need = math.sqrt(a) * root / flicker_goal, math.sqrt(b) * root / flicker_goal
        reasons = {"pair": "flicker noise at the noise_100k frequency", "mirror": "flicker noise at the noise_100k frequency"}

        # The integrated-noise stretch row takes pair area where the white part leaves room, at
        # most four times the pair's own need. The mirror is left alone, because its gate
        # capacitance sets the mirror pole and the phase margin.
        loudest = worst(spec, "noise_integrated", predictions)
        room = (integrated_limit - loudest.parts["white"] * (band_high - band_low)) / math.log(band_high / band_low)
        room -= b / mirror_need
        stretched = True
        if stretch == "noise_integrated":
            # The pair area only grows in this pass, so that the loop does not swing about the row.
            wanted = a / room if room > 0 else math.inf
            stretched = met(spec, "noise_integrated", loudest.figures["noise_integrated"]) or wanted > 4 * pair_need
            pair_need, reasons["pair"] = max(min(wanted, 4 * pair_need), pair_need, state.pair_area), \
                "noise_integrated (stretch)"
        offsets = worst(spec, "offset_3sigma", predictions)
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

        # HELD FLOORS: a length set changed after the stretch steps keeps what they gave
        held = False
        if stretch == "cmrr_1k":
            if floors.pair_area >= pair_need:
                pair_need, reasons["pair"] = floors.pair_area, floors.reasons.get("pair", reasons["pair"])
            if floors.pair_current >= pair_current:
                pair_current, held = floors.pair_current, True
                if "current" in floors.reasons:
                    reasons["current"] = floors.reasons["current"]

        # UNITY-GAIN FREQUENCY
        slow = judged(spec, "ugbw", binding(spec, "ugbw", predictions, margins, share), margins, share)
        cc = state.cc * slow * 1e6 / (ugbw_goal * (1 + AIM))
        tight = slow * 1e6 <= ugbw_goal * (1 + 2 * AIM)
        if stretch == "cmrr_1k" and floors.cc_held and cc > floors.cc_held:
            cc, tight = floors.cc_held, True

        # SLEW RATE: the tail's current into Cc held, and M7's beyond the tail's into the load
        source_floor = 0.0
        if stretch == "slew_rate":
            if state.pair_area >= pair_need:
                pair_need, reasons["pair"] = state.pair_area, state.reasons.get("pair", reasons["pair"])
            cc = min(cc, state.cc_held)
            slewing = worst(spec, "slew_rate", predictions)
            amp = slewing.parts["amp"]
            # The tail current charges Cc, and on the rising edge the tail node too. What M7 can give
            # the output bounds the rising edge as well.
            tail_edge = min(two_stage.falling_slew_rate(amp), amp.tail.current / (amp.cc + amp.c_tail_rising))
            load_edge = two_stage.load_slew_rate(amp)
            # The currents only grow in this pass, so that the loop does not swing about the row.
            pair_current = max(pair_current, state.pair_current)
            if tail_edge < slew_limit:
                pair_current = max(pair_current, state.pair_current * slew_limit / tail_edge * (1 + AIM))
                reasons["current"] = "slew_rate (stretch)"
            elif "current" in state.reasons:
                reasons["current"] = state.reasons["current"]
            if load_edge < slew_limit:
                wanted = min(amp.tail.current + slew_limit * amp.cl, slew_limit * (amp.cl + amp.cc))
                source_floor = state.source_current * wanted / amp.source.current * (1 + AIM)
            stretched = met(spec, "slew_rate", slewing.figures["slew_rate"])

        # PHASE MARGIN: M7's current raised until it holds
        proposal = State(pair_current=pair_current, pair_area=pair_need, mirror_area=mirror_need, cc=cc,
                         source_current=state.source_current, reasons=reasons, source_raised=state.source_raised,
                         cc_held=state.cc_held)
        if stretch == "cmrr_1k":
            source_floor = max(source_floor, floors.source_current)
        source, raised = max(state.source_current, source_floor), state.source_raised
        if pm < pm_goal:
            source *= min(1.3, max(1.03, 1 + (pm_goal - pm) / 40))
            raised = True
        elif "startup" in misses:
            # M7 must carry more than the tail for the output to slew up at all.
            source *= 1.1
            raised = True

        # Settled once every row is met and the two rows that set the current and Cc sit near their goals.
        # With Cc held for the slew rate, the current sets the UGBW and the noise above their goals.
        # A tail at its least fingers carries more than the noise asks for.
        quiet = white >= thermal_goal * (1 - 4 * AIM) or sizes.tail_ng <= parameters.tail_fingers or held
        tight = (tight and quiet) or stretch == "slew_rate"
        if misses == ["startup"] and tight and source > 4 * 2 * state.pair_current:  # M7 at four tails
            late = worst(spec, "startup", predictions)
            raise Miss("startup", late.figures["startup"], late.where,
                       "no step of the sizing but M7's current moves the start-up bound, which follows the slew "
                       "rate and the UGBW")
        if not misses and tight and stretched:
            if short:
                low = worst(spec, "phase_margin", predictions)
                raise Miss("phase_margin", low.figures["phase_margin"], low.where, rz_short_text(short, parameters),
                           lower=())
            # Settled at the loop's points: every end of the ranges is judged once, and the ends
            # missed join the loop's points for the passes that follow.
            whole = check(context, style, state, margins, state.rz_choice)
            missed = missed_ends(spec, whole[1], margins, share)
            if not missed and not whole[2]:
                state.rz_choice, state.rz_bound = whole[3:5]
                return (whole[0], whole[1], state), state
            context.ends.update(missed)
            return None, state
        return None, replace(proposal, source_current=source, source_raised=raised)

    def unsettled(state):
        missed = last.get("misses") or []
        return Miss(missed[0] if missed else "loop", None, None,
                    f"the loop has not settled after {parameters.passes} passes", lower=tuple(missed))

    floors = start
    state = replace(start) if start else first_state(context, margins, style)
    try:
        return settle(step, state, parameters.passes, unsettled)
    except Miss as miss:
        miss.rz = log[-1][5:7] if log else ("", None)
        raise


def missed_ends(spec, predictions, margins, share):
    """The ends of the ranges where a row judged there misses its goal at the margins."""
    return {prediction.where for prediction in predictions if not prediction.where.nominal
            and any(not met(spec, name, judged(spec, name, prediction, margins, share), margins[name])
                    for name in prediction.where.rows)}


def least_source(context, style, state, margins, keep=()):
    """M7's current lowered by bisection on its fingers to the least that holds every binding row at
    its goal and every stretch row of keep. Returns (sizes, predictions, state)."""
    spec = context.spec
    unit = context.bias_current / build(context, style, state).bias_ng

    def holding(fingers):
        trial = replace(state, source_current=fingers * unit)
        sizes, predictions, missed, choice, bound, short = check(context, style, trial, margins, state.rz_choice)
        kept = all(met(spec, name, worst(spec, name, predictions).figures[name]) for name in keep)
        if missed or not kept or short:
            return None
        return sizes, predictions, replace(trial, rz_choice=choice, rz_bound=bound)

    high = build(context, style, state).source_ng
    found = holding(high)
    if found is None:
        return None
    low = high
    while low > 1:
        low = max(1, low * 7 // 10)
        lower = holding(low)
        if lower is None:
            break
        high, found = low, lower
    else:
        return (*found[:2], replace(found[2], source_least=True))
    while high - low > 1:
        middle = (high + low) // 2
        middle_found = holding(middle)
        if middle_found is None:
            low = middle
        else:
            high, found = middle, middle_found
    return (*found[:2], replace(found[2], source_least=True))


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


def sizes_of(record):
    """The Sizes of a record whose devices are named as devices() names them, its inverse."""
    devices = record.devices
    where = str(record.path)
    missing = [name for name in ("m1", "m2", "m3", "m4", "m5", "m6", "m7", "m8", "rz", "cc") if name not in devices]
    if missing:
        raise SizingError(f"{where}: no device {', '.join(missing)}")

    def same(first, second, fields):
        for field in fields:
            if getattr(devices[first], field) != getattr(devices[second], field):
                raise SizingError(f"{where}: field '{field}' of {first} and {second} differ")

    same("m1", "m2", ("w_um", "l_um", "ng"))
    same("m3", "m4", ("w_um", "l_um", "ng"))
    for name in ("m5", "m7"):
        same("m8", name, ("l_um",))
        if not math.isclose(devices[name].finger_um, devices["m8"].finger_um, rel_tol=1e-9):
            raise SizingError(f"{where}: finger width of {name} differs from that of m8")
    bulk = devices["m1"].pins.get("b")
    if bulk != devices["m2"].pins.get("b") or bulk not in ("tail", "vdd"):
        raise SizingError(f"{where}: field 'pins.b' of m1 and m2 must both be 'tail' or 'vdd'")
    cc, rz = devices["cc"], devices["rz"]
    if cc.w_um != cc.l_um:
        raise SizingError(f"{where}: cc must be square, w_um {cc.w_um:g} and l_um {cc.l_um:g}")
    if not math.isclose(rz.w_um, passive_probe.RZ_WIDTH_UM):
        raise SizingError(f"{where}: field 'w_um' of rz must be {passive_probe.RZ_WIDTH_UM:g}")

    finger = lambda name: round(devices[name].finger_um, 6)
    return Sizes(
        well=bulk, pair_l=devices["m2"].l_um, pair_ng=devices["m2"].ng, pair_finger=finger("m2"),
        mirror_l=devices["m4"].l_um, mirror_ng=devices["m4"].ng, mirror_finger=finger("m4"),
        driver_l=devices["m6"].l_um, driver_ng=devices["m6"].ng, driver_finger=finger("m6"),
        bias_l=devices["m8"].l_um, bias_finger=finger("m8"), bias_ng=devices["m8"].ng,
        tail_ng=devices["m5"].ng, source_ng=devices["m7"].ng, cc_side=cc.w_um, cc_units=cc.units, rz_l=rz.l_um)


def record_text(sizes, context, source, reasons, margins=(), feedback=None):
    """The sizing record, written by the record's own writer with each device's reason above it."""
    record = Record(Path(source), BLOCK, PORTS, context.bias_current * 1e6,
                    {device.name: device for device in devices(sizes)}, ("m1", "m2"), ("m3", "m4"), "suwen size",
                    tuple(margins), feedback)
    return dump(record, header=f"# Generated by suwen size from {source} (make size). Do not edit.", notes=reasons)


def margin_rows(result):
    """Each binding row's margin asked for, sized to and reached at its worst point, for the record."""
    spec, asked = result.context.spec, result.context.parameters.margins
    rows = []
    nominal = [prediction for prediction in result.predictions if prediction.where.nominal]
    for name in ROWS:
        low = worst(spec, name, nominal)
        rows.append((name, {"unit": margin_unit(spec, name) or "fraction", "asked": float(asked[name]),
                            "sized_to": float(result.margins[name]),
                            "reached": reached(spec, name, low.figures[name]), "at": low.where.label}))
    return rows


def record_of(result, source):
    farads, where = feedback(result.context, result.sizes, [prediction.parts["bias"] for prediction in result.predictions])
    found = {"input_capacitance_pf": round(farads * 1e12, 4), "at": where.label}
    return record_text(result.sizes, result.context, source, reasons(result), margin_rows(result), found)


# STEP 8: SIZE FAULTS

FAULTS = (
    ("pair_w_quarter", "pair W quartered, finger count kept", ("ugbw", "noise_100k")),
    ("cc_quarter", "Cc quartered, both sides halved", ("phase_margin",)),
)


def faulted(sizes, name):
    if name == "pair_w_quarter":
        return replace(sizes, pair_finger=round(sizes.pair_finger / 4, 6))
    return replace(sizes, cc_side=round(sizes.cc_side / 2, 6))


def predict_faults(context, sizes):
    at = lambda name: [predict(context, faulted(sizes, name), where, exact=True)
                       for where in context.points(ranges=False)]
    return faults_of(FAULTS, at, (TableError, SizingError))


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
    tried: list  # (style, Miss) of the length sets that failed at the margins sized to
    margins: dict = field(default_factory=dict)  # the margins sized to, in each row's unit
    lowered: list = field(default_factory=list)  # (margins, Miss) of the sizings that failed before
    notes: list = field(default_factory=list)  # the stretch steps and what became of them


def _miss_text(spec, miss, margins=None):
    row, value, where, why = miss.args
    target = getattr(spec, row, None)
    unit = target.unit if target else ("mV" if "headroom" in row else "")
    best = "no settled prediction" if value is None else f"best prediction {value:.4g} {unit}".rstrip()
    at = f" at {where.label}" if where else ""
    bounds = ""
    if target is not None and margins is not None and row in margins:
        bounds = f" (goal {goal(spec, row, margins[row]):.4g}, limit {limit_of(spec, row):g} {unit})"
    return f"row {row} can't be met: {best}{at}{bounds}; binding constraint: {why}"


def search_lengths(context, margins, gm_ids=None, only=None):
    """The first length set that settles at the margins, cheapest first: (style, sizes, predictions,
    state, log, tried). A set whose gain misses at once is not counted against the styles of the
    parameters, and a set is skipped where its screened gain, less the least excess that the screen
    has shown over the loop's gain, can't reach the goal. Raises the first settled Miss, or the first."""
    spec, parameters = context.spec, context.parameters
    candidates, crowded = ([only], 0) if only else styles(context, margins, gm_ids)
    wanted = goal(spec, "dc_gain", margins["dc_gain"])
    tried, full, excess = [], 0, None
    for count, style in enumerate(candidates):
        if full == parameters.styles or count == parameters.tries:
            break
        if excess is not None and style.gain - excess < wanted:
            continue
        log = []
        try:
            sizes, predictions, state = run_style(context, style, margins, log)
            return style, sizes, predictions, state, log, tried
        except (ValueError, ArithmeticError) as error:
            if isinstance(error, SizingError):
                raise
            raise SizingError(f"{spec.path}: the prediction failed for the length set of pair {style.pair_l:g}, "
                              f"mirror {style.mirror_l:g} um ({error}); the targets may lie outside what the "
                              "engine can model") from None
        except Miss as miss:
            tried.append((style, miss, log))
            full += miss.args[0] != "dc_gain"
            if miss.args[0] == "dc_gain" and miss.args[1] is not None:
                excess = min(excess if excess is not None else math.inf, style.gain - miss.args[1])
            if not miss.lengths:
                break
    settled = [(miss, log) for _, miss, log in tried if miss.args[1] is not None]
    raise (settled[0] if settled else tried[0][1:])[0] if tried else Miss(
        "dc_gain", None, None, "the screen's gain less its excess over the loop's leaves no length set")


def size(context):
    """Size at the margins asked for, or at the largest that can be held, or refuse where a limit
    can't be met by any length set, gm/ID choice or margin."""
    spec, parameters = context.spec, context.parameters
    check_tables(spec, context.tables)
    ceiling = limit_of(spec, "supply_current") * 1e-6
    if context.bias_current >= ceiling:
        raise SizingError(f"{spec.path}: conditions.bias_current of {context.bias_current * 1e6:g} uA leaves nothing "
                          f"of the supply_current row's limit of {ceiling * 1e6:g} uA for the amplifier")
    asked = {name: float(parameters.margins[name]) for name in ROWS}
    zero = {name: 0.0 for name in ROWS}
    failed = []

    def attempt(margins, gm_ids=None, only=None):
        try:
            return search_lengths(context, margins, gm_ids, only)
        except Miss as miss:
            miss.gm_ids = gm_ids or choice_of(parameters)  # the choice of gm/ID and thermal share
            failed.append((dict(margins), miss))
            return None

    # FULL MARGINS, WITH EACH CHOICE OF GM/ID AND THERMAL SHARE
    # A margin is lowered only where no choice holds them all, because another choice that holds
    # them often draws less current than the first one does at lowered margins.
    choices = [choice_of(parameters), *parameters.choices]
    choice = choices[0]
    margins = dict(asked)
    for choice in choices:
        found = attempt(margins, choice if choice != choices[0] else None)
        if found is not None:
            break
    if found is None:
        choice = choices[0]
        last = failed[0][1]  # the first choice's miss names the rows to lower

    # THE ROWS THAT MISSED AT THEIR LIMITS, THE OTHERS AT THEIR MARGINS
    # A miss names the rows whose margins could free it. Those go to their limits, and a miss
    # there adds the rows it names, until one settles or no new row is named.
    named = []
    for _ in range(parameters.margin_tries):
        if found is not None:
            break
        new = [name for name in last.lower if name in asked and name not in named]
        if not new:
            break
        named += new
        margins = {name: 0.0 if name in named else asked[name] for name in ROWS}
        found = attempt(margins)
        last = failed[-1][1]

    # THE OTHER CHOICES OF GM/ID AND THERMAL SHARE, THEN EVERY ROW AT ITS LIMIT
    # The named rows stay at their limits and every other row keeps its margin as long as a choice
    # settles there, so that one row's miss does not take the others' margins.
    stages = [margins] if named else []
    stages.append(dict(zero))
    for stage in stages:
        if found is not None:
            break
        for choice in choices:
            if any(tried_margins == stage and miss.gm_ids == choice for tried_margins, miss in failed):
                continue
            found = attempt(stage, choice)
            if found is not None:
                margins = dict(stage)
                break
    if found is None:
        # The miss at the limits with the first choice names the row, a settled one first.
        limits = [miss for tried_margins, miss in failed if tried_margins == zero and miss.gm_ids == choices[0]]
        settled = [miss for miss in limits if miss.args[1] is not None]
        miss = (settled or limits or [failed[-1][1]])[0]
        # Of the same row's misses at the limits, the best figure over the choices is the one quoted.
        target = getattr(spec, miss.args[0], None)
        alike = [other for tried_margins, other in failed if tried_margins == zero and other.args[0] == miss.args[0]
                 and other.args[1] is not None]
        if target is not None and alike:
            miss = max(alike, key=lambda other: reached(spec, other.args[0], other.args[1]))
        raise SizingError(f"{spec.path}: {_miss_text(spec, miss, zero)} (at the limits with {len(choices)} choices of "
                          f"gm/ID and thermal share, after {len(failed)} sizings){rz_text(miss, parameters)}")
    if margins == zero:
        named = list(ROWS)

    # THE LARGEST SHARE OF THE NAMED ROWS' MARGINS THAT HOLDS, BY BISECTION
    # Each step tries the length set that settled at the lower margins, not the whole search. Then
    # each named row on its own gets its whole margin back where that still settles.
    if failed and named:
        low, high = 0.0, 1.0
        for _ in range(parameters.margin_halvings):
            share = (low + high) / 2
            trial = {name: asked[name] * share if name in named else asked[name] for name in ROWS}
            held = attempt(trial, choice, found[0])
            if held is None:
                high = share
            else:
                low, found, margins = share, held, trial
        for name in named:
            if margins[name] < asked[name]:
                trial = {**margins, name: asked[name]}
                held = attempt(trial, choice, found[0])
                if held is not None:
                    found, margins = held, trial

    style, sizes, predictions, state, log, tried = found
    gm_ids = (style.pair_gm_id, style.mirror_gm_id, style.bias_gm_id)
    notes = []

    kept = [name for name in STRETCH[:-1] if met(spec, name, worst(spec, name, predictions).figures[name])]
    spent = worst(spec, "supply_current", predictions).figures["supply_current"]
    budget = spent * (1 + parameters.stretch_current)

    # STRETCH: the integrated noise by pair area, then the slew rate by current, then CMRR by the tail's length
    for name in STEPS[:2]:
        loudest = worst(spec, name, predictions)
        if met(spec, name, loudest.figures[name]):
            continue
        more = []
        try:
            start = replace(state, cc_held=state.cc * (1 - AIM / 2))
            wider, stretched, wider_state = run_style(context, style, margins, more, start, stretch=name,
                                                      ceiling=budget)
            # A step may trade the rows of the steps after it, never those before it.
            earlier = ("psrr_1k", *STEPS[:STEPS.index(name)])
            held = [row for row in earlier if row in kept and not met(spec, row, worst(spec, row, stretched).figures[row])]
            better = stretched_better(spec, name, predictions, stretched)
            cost = worst(spec, "supply_current", stretched).figures["supply_current"]
            if cost > budget:
                notes.append(f"the stretch pass for {name} was dropped: it raised the supply current from the "
                             f"{spent:.0f} uA that the binding rows needed before M7 was lowered to {cost:.0f} uA, "
                             f"more than the {parameters.stretch_current * 100:g} % that the stretch steps may add "
                             "(stretch_current of the parameters)")
            elif wider != sizes and better and not held:
                sizes, predictions, state = wider, stretched, wider_state
                log += more
                notes.append(f"{name}: raised from {loudest.figures[name]:.4g} to "
                             f"{worst(spec, name, predictions).figures[name]:.4g} by the stretch pass")
            else:
                notes.append(f"the stretch pass for {name} was dropped: it "
                             + ("lost " + ", ".join(held) if held else "did not move the row's worst point"))
        except (ValueError, ArithmeticError) as error:
            notes.append(f"the stretch pass for {name} was dropped: the prediction failed ({error})")
        except Miss as miss:
            if getattr(miss, "over_budget", False):
                notes.append(f"the stretch pass for {name} was dropped: it raised the supply current past "
                             f"{budget:.0f} uA, the {spent:.0f} uA that the binding rows needed before M7 was lowered "
                             f"and the {parameters.stretch_current * 100:g} % that the stretch steps may add "
                             f"(stretch_current of the parameters), reaching {miss.args[1]:.0f} uA at "
                             f"{miss.args[2].label}")
            else:
                notes.append(f"the stretch pass for {name} was dropped: {_miss_text(spec, miss, margins)}")
        kept = [row for row in STRETCH[:-1] if met(spec, row, worst(spec, row, predictions).figures[row])]

    found, note = tail_length(context, style, state, margins, predictions, kept, budget)
    if found is not None:
        style, sizes, predictions, state = found
        log.append((len(log) + 1, style, sizes, {name: worst(spec, name, predictions).figures[name] for name in ROWS},
                    [], state.rz_bound, None))
    if note:
        notes.append(note)

    # LEAST M7 CURRENT, keeping every stretch row that the steps met
    kept = [name for name in STRETCH[:-1] if met(spec, name, worst(spec, name, predictions).figures[name])]
    least = least_source(context, style, state, margins, kept)
    if least is not None:
        sizes, predictions, state = least

    return Result(context, style, sizes, predictions, state, log, predict_faults(context, sizes),
                  [(style_, miss) for style_, miss, _ in tried], dict(margins),
                  [(margins_, miss) for margins_, miss in failed], notes)


def stretched_better(spec, name, before, after):
    return reached(spec, name, worst(spec, name, after).figures[name]) > \
        reached(spec, name, worst(spec, name, before).figures[name])


def tail_length(context, style, state, margins, predictions, kept, budget=math.inf):
    """CMRR by the tail's length: the bias devices at the first longer length whose settled circuit
    meets cmrr_1k, or else at the one that raises it most. Each longer length is first predicted
    from the settled state, and only the best is settled. Returns (style, sizes, predictions, state,
    note), or None where no longer length raises the row."""
    spec, parameters = context.spec, context.parameters
    name = "cmrr_1k"
    low = worst(spec, name, predictions)
    if met(spec, name, low.figures[name]):
        return None, ""
    best = None
    for length in [value for value in parameters.bias_lengths if value > style.bias_l]:
        longer = replace(style, bias_l=length)
        try:
            _, trial, _, _, _, _ = check(context, longer, state, margins, state.rz_choice)
        except (Miss, TableError, ValueError, ArithmeticError):
            continue
        figure = worst(spec, name, trial).figures[name]
        if best is None or figure > best[1]:
            best = (longer, figure)
        if met(spec, name, figure):
            break
    # A longer tail that neither meets the row nor moves its worst point by CMRR_STEP is not worth a
    # settled loop.
    if best is None:
        return None, "the tail-length step for cmrr_1k was dropped: no longer bias length could be predicted"
    if best[1] < low.figures[name] + CMRR_STEP and not met(spec, name, best[1]):
        return None, (f"the tail-length step for cmrr_1k was dropped: the best longer bias length, {best[0].bias_l:g} "
                      f"um, raises its worst point from {low.figures[name]:.1f} to {best[1]:.1f} dB, less than "
                      f"{CMRR_STEP:g} dB and short of the row")
    dropped = f"the tail-length step for cmrr_1k at a bias length of {best[0].bias_l:g} um was dropped: "
    try:
        sizes, settled, settled_state = run_style(context, best[0], margins, [], state, stretch=name)
    except (Miss, TableError, ValueError, ArithmeticError) as error:
        why = _miss_text(spec, error, margins) if isinstance(error, Miss) else f"the prediction failed ({error})"
        return None, dropped + why
    lost = [row for row in kept if not met(spec, row, worst(spec, row, settled).figures[row])]
    cost = worst(spec, "supply_current", settled).figures["supply_current"]
    if lost:
        return None, dropped + f"it lost {', '.join(lost)}"
    if cost > budget:
        return None, dropped + (f"it raised the supply current to {cost:.0f} uA, past the "
                                f"{context.parameters.stretch_current * 100:g} % that the stretch steps may add")
    if not stretched_better(spec, name, predictions, settled):
        return None, dropped + "the settled circuit did not raise its worst point"
    note = (f"cmrr_1k: the bias devices at {best[0].bias_l:g} um in place of {style.bias_l:g} um raise it from "
            f"{low.figures[name]:.1f} to {worst(spec, name, settled).figures[name]:.1f} dB")
    return (best[0], sizes, settled, settled_state), note


def choice_of(holder):
    """(pair gm/ID, mirror gm/ID, bias gm/ID, thermal share) of the parameters or of a length set."""
    return holder.pair_gm_id, holder.mirror_gm_id, holder.bias_gm_id, holder.thermal_share


def rz_text(miss, parameters):
    """Where a phase-margin miss had Rz at the greatest length in its last pass, that bound."""
    bound, short = getattr(miss, "rz", ("", None))
    if miss.args[0] != "phase_margin" or "Rz must stay" in miss.args[3]:
        return ""
    if short:
        return f"; in its last pass, {rz_short_text(short, parameters)}"
    if bound == "greatest":
        return f"; in its last pass, Rz was held at the greatest rppd length of {parameters.rz_lengths[1]:g} um"
    return ""


def reasons(result):
    """The constraint that set each device, for the record and the report."""
    state, style, spec = result.state, result.style, result.context.spec
    parameters = result.context.parameters
    gain = f"lengths: the least gate area that holds dc_gain at {goal(spec, 'dc_gain', result.margins['dc_gain']):.1f} dB"
    if style.crowded:
        gain += ", the mirror pole nearer the UGBW than the screen's ratio"
    density = style_densities(result.context, style)
    pair_by_area = state.pair_area / style.pair_l > state.pair_current / density.pair
    mirror_by_area = state.mirror_area / style.mirror_l > state.pair_current / density.mirror
    current = state.reasons.get("current", "thermal part of noise_100k")
    pair = (f"current: {current}; width: {state.reasons.get('pair')}" if pair_by_area else
            f"current: {current}; width: gm/ID {style.pair_gm_id:g} at tt, 27 degC")
    mirror_gm_id = f"gm/ID {style.mirror_gm_id:g} at tt, 27 degC"
    if style.mirror_gm_id != parameters.mirror_gm_id:
        mirror_gm_id += ", lowered to keep the mirror pole clear of the UGBW"
    mirror = (f"current: the pair's; width: {state.reasons.get('mirror')}" if mirror_by_area else
              f"current: the pair's; width: {mirror_gm_id}")
    source = ("raised from twice the pair current until phase_margin held its goal" if state.source_raised
              else "twice the pair current")
    if state.source_least:
        source += ", then lowered by bisection to the fewest fingers that hold every binding row's goal"
    tail = ("the tail's length for cmrr_1k (stretch)" if any(note.startswith("cmrr_1k:") for note in result.notes)
            else f"{gain} and tail headroom")
    return {
        "m1": f"{pair}; {gain}", "m2": f"{pair}; {gain}",
        "m3": f"{mirror}; {gain}", "m4": f"{mirror}; {gain}",
        "m5": f"current: twice the pair's, in fingers of m8; {tail}",
        "m6": "width: m7's current at the mirror's VGS, so that the systematic offset is nil; "
              f"{gain}",
        "m7": f"current: {source}; fingers of m8",
        "m8": f"ibias at gm/ID {style.bias_gm_id:g}",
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
