import cmath
import math
from dataclasses import dataclass, replace
from functools import lru_cache

import numpy as np
from numpy.polynomial import Polynomial
from scipy.optimize import brentq

from suwen.engine.device import Device, parallel


@dataclass(frozen=True)
class TwoStage:
    """Two-stage Miller OTA: a pair on a mirror load, then a common-source stage.

    The pair's gate on the mirror's diode side is the inverting input. Capacitances
    are in farads and include each device's own; the wiring terms add the layout's.

    The closed forms take the two halves as matched. The full small-signal solution takes
    M1 and M3 at their own bias where they are given, because the drain of M1 sits at the
    mirror's VGS and that of M2 at the driver's, and the difference sets the rejection.
    """

    pair: Device  # M2, and M1 where pair_diode_side is not given
    mirror: Device  # M4, and M3 where mirror_diode is not given
    tail: Device  # M5
    driver: Device  # M6
    source: Device  # M7
    cc: float
    cl: float
    rz: float = 0.0
    c1_wiring: float = 0.0  # first-stage output
    c2_wiring: float = 0.0  # output
    pair_bulk_at_tail: bool = False
    buffer: bool = True  # the output drives the inverting input, as in unity feedback
    pair_diode_side: Device | None = None  # M1
    mirror_diode: Device | None = None  # M3
    c_tail_rising: float = 0.0  # tail node while the output slews up, beyond Cc

    def __post_init__(self):
        for name in ("cc", "cl"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"field '{name}' must be positive and finite, got {value!r}")
        for name in ("rz", "c1_wiring", "c2_wiring", "c_tail_rising"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value >= 0):
                raise ValueError(f"field '{name}' must be finite and not negative, got {value!r}")


# GAIN AND RESISTANCE
def first_stage_resistance(pair, mirror):
    return parallel(pair.ro, mirror.ro)


def second_stage_resistance(driver, source):
    return parallel(driver.ro, source.ro)


def first_stage_gain(pair, mirror):
    return -pair.gm * first_stage_resistance(pair, mirror)


def second_stage_gain(driver, source):
    return -driver.gm * second_stage_resistance(driver, source)


def dc_gain(amp):
    return first_stage_gain(amp.pair, amp.mirror) * second_stage_gain(amp.driver, amp.source)


def decibels(ratio):
    return 20 * math.log10(abs(ratio))


# NODE CAPACITANCES
def first_stage_capacitance(amp):
    return amp.pair.cdd + amp.mirror.cdd + amp.driver.cgg + amp.c1_wiring


def output_capacitance(amp):
    """With the output on the inverting input, the gate of that side of the pair loads it too.

    The tail follows the mean of the two gates, so half of that gate's charge to its
    source moves with it and is not drawn from the output.
    """
    feedback = amp.pair.cgg - amp.pair.cgs / 2 if amp.buffer else 0.0
    return amp.cl + amp.driver.cdd + amp.source.cdd + amp.c2_wiring + feedback


def tail_capacitance(amp):
    """To signal ground, the pair's gate-source capacitances left out."""
    return amp.tail.cdd + (0.0 if amp.pair_bulk_at_tail else 2 * amp.pair.csb)


def mirror_capacitance(amp):
    return 2 * amp.mirror.cgg + amp.mirror.cdd + amp.pair.cdd


# POLES AND ZEROS (rad/s)
def dominant_pole(amp):
    """Sum of the open-circuit time constants, near 1/(R1 gm6 R2 Cc)."""
    r1 = first_stage_resistance(amp.pair, amp.mirror)
    r2 = second_stage_resistance(amp.driver, amp.source)
    c1, c2, cc = first_stage_capacitance(amp), output_capacitance(amp), amp.cc
    return 1 / (r1 * (c1 + cc * (1 + amp.driver.gm * r2)) + r2 * (c2 + cc) + amp.rz * cc)


def second_pole(amp):
    c1, c2 = first_stage_capacitance(amp), output_capacitance(amp)
    return amp.driver.gm * amp.cc / (c1 * c2 + amp.cc * (c1 + c2))


def _mirror_conductance(amp):
    return amp.mirror.gm + amp.mirror.gds + amp.pair.gds


def mirror_gain(amp):
    """Current gain of the mirror, short of 1 by its own and the pair's output conductance."""
    return amp.mirror.gm / _mirror_conductance(amp)


def mirror_pole(amp):
    return _mirror_conductance(amp) / mirror_capacitance(amp)


def zero(amp):
    """1/(Cc (1/gm6 - Rz)), in the right half plane where positive."""
    tau = amp.cc * (1 / amp.driver.gm - amp.rz)
    return math.inf if tau == 0 else 1 / tau


@lru_cache(maxsize=256)
def second_stage_polynomials(amp):
    """Numerator and denominator in s of the second stage's transimpedance, out over the current into C1.

    The Rz-Cc branch and the driver's gate-drain capacitance Cf bridge C1 and C2. With
    Yb the bridge's admittance the transfer is -(gm6 - Yb) / ((G1 + s C1)(G2 + s C2)
    + Yb (G1 + G2 + gm6 + s (C1 + C2))), exact for this circuit, where gm6 carries the
    driver's transcapacitance as gm6 - s Cdg. Both are multiplied by 1/Rz + s Cc to
    clear the branch's fraction, and the sign is dropped.
    """
    g1 = 1 / first_stage_resistance(amp.pair, amp.mirror)
    g2 = 1 / second_stage_resistance(amp.driver, amp.source)
    cf = amp.driver.cgd
    c1 = first_stage_capacitance(amp) - cf
    c2 = output_capacitance(amp) - cf
    gm6 = (amp.driver.gm, -amp.driver.cdg)
    ground = _times((g1, c1), (g2, c2))
    through = (g1 + g2 + gm6[0], c1 + c2 + gm6[1])
    if amp.rz == 0:
        bridge = (0.0, amp.cc + cf)
        return Polynomial(_plus(gm6, _times(bridge, (-1.0,)))), Polynomial(_plus(ground, _times(bridge, through)))
    gz = 1 / amp.rz
    clearing = (gz, amp.cc)
    bridge = (0.0, amp.cc * gz + cf * gz, cf * amp.cc)
    return (Polynomial(_plus(_times(gm6, clearing), _times(bridge, (-1.0,)))),
            Polynomial(_plus(_times(ground, clearing), _times(bridge, through))))


def _times(a, b):
    """Product of two polynomials given as coefficients, lowest power first."""
    product = [0.0] * (len(a) + len(b) - 1)
    for i, x in enumerate(a):
        for j, y in enumerate(b):
            product[i + j] += x * y
    return product


def _plus(a, b):
    longer, shorter = (a, b) if len(a) >= len(b) else (b, a)
    return [x + (shorter[i] if i < len(shorter) else 0.0) for i, x in enumerate(longer)]


def miller_poles(amp):
    """Poles (rad/s, positive real part) of the second stage, the roots of its exact denominator.

    They stay right where the split-pole estimates above fail (Rz near the zero, Cc far
    from its size).
    """
    return sorted((-root for root in second_stage_polynomials(amp)[1].roots()), key=abs)


def miller_zeros(amp):
    """Zeros (rad/s) of the second stage, in the right half plane where positive."""
    return sorted(second_stage_polynomials(amp)[0].roots(), key=abs)


# FREQUENCY RESPONSE OF THE POLE-ZERO MODEL
@lru_cache(maxsize=256)
def _factors(amp):
    """DC gain, poles and zeros (rad/s) of the pole-zero model, found once for each circuit.

    Half of the pair's current reaches the first-stage output through the mirror, with
    the mirror's gain and pole, k (1 - s Cdg4/gm4) / (1 + s/pm) added to the direct half.
    """
    numerator, denominator = second_stage_polynomials(amp)
    gain = amp.pair.gm * (1 + mirror_gain(amp)) / 2 * numerator(0) / denominator(0)
    k, mirror = mirror_gain(amp), mirror_pole(amp)
    halves = Polynomial([1 + k, 1 / mirror - k * amp.mirror.cdg / amp.mirror.gm])
    poles = [*miller_poles(amp), mirror]
    zeros = [*miller_zeros(amp), *halves.roots()]
    if amp.pair.cdg:
        zeros.append(amp.pair.gm / amp.pair.cdg)
    return complex(gain), tuple(complex(pole) for pole in poles), tuple(complex(zero_) for zero_ in zeros)


def _model(amp, omega, factors=None):
    """Open-loop gain (complex) and its phase (rad) unwrapped from 0 at DC.

    Each pole and zero is a factor of its own, so that the phase sums without wrapping. A caller that
    sweeps omega passes the factors, which saves hashing the circuit at every step.
    """
    gain, poles, zeros = factors or _factors(amp)
    phase = 0.0
    for pole in poles:
        term = 1 / (1 + 1j * omega / pole)
        gain *= term
        phase += cmath.phase(term)
    for zero_ in zeros:
        term = 1 - 1j * omega / zero_
        gain *= term
        phase += cmath.phase(term)
    return gain, phase


def unity_gain_estimate(amp):
    """gm1/Cc in rad/s, the unity-gain frequency of the dominant pole alone."""
    return amp.pair.gm / amp.cc


def unity_gain_frequency(amp):
    """Frequency (rad/s) where the pole-zero model falls to unity gain."""
    low, high = dominant_pole(amp), 1e3 * unity_gain_estimate(amp)
    factors = _factors(amp)
    if abs(_model(amp, low, factors)[0]) <= 1:
        raise ValueError("the open-loop gain is below unity at the dominant pole")

    def excess(log_omega):
        return math.log(abs(_model(amp, math.exp(log_omega), factors)[0]))

    # Near gm1/Cc first, because the wide bracket costs three times the steps.
    estimate = unity_gain_estimate(amp)
    near = (max(low, estimate / 10), min(high, estimate * 10))
    if excess(math.log(near[0])) > 0 > excess(math.log(near[1])):
        low, high = near
    return math.exp(brentq(excess, math.log(low), math.log(high), xtol=1e-12))


def phase_margin(amp):
    """Phase margin in degrees of the loop in unity feedback, negative where it is unstable."""
    omega = unity_gain_frequency(amp)
    return 180 + math.degrees(_model(amp, omega)[1])


def phase_margin_over_spread(amp, rz_factors, cc_factors):
    """Least phase margin with Rz and Cc moved apart over their own spreads.

    Returns the margin and the two factors that gave it.
    """
    found = []
    for rz_factor in rz_factors:
        for cc_factor in cc_factors:
            moved = replace(amp, rz=amp.rz * rz_factor, cc=amp.cc * cc_factor)
            found.append((phase_margin(moved), rz_factor, cc_factor))
    return min(found)


# COMMON MODE AND SLEWING
def cmrr(amp):
    """Low-frequency common-mode rejection of matched devices, set by the tail's output conductance.

    Both stages see the common mode of the first-stage output alike, so the first stage sets it.
    The halves of a real buffer are not matched (see solved_cmrr), and this is no bound on it.
    """
    pair, mirror = amp.pair, amp.mirror
    source_conductance = pair.gm + pair.gds + (0.0 if amp.pair_bulk_at_tail else pair.gmb)
    return 2 * mirror.gm * source_conductance * first_stage_resistance(pair, mirror) / amp.tail.gds


def falling_slew_rate(amp):
    """The tail current into Cc. The tail node holds still, because M2's gate does."""
    return amp.tail.current / amp.cc


def load_slew_rate(amp):
    """How fast M7 can raise the output. While the mirror still pulls x down, M7 has what the tail
    leaves for the load. Once x has reached ground, Cc hangs on the output beside the load and M7
    charges both. The output takes the faster of the two."""
    return max((amp.source.current - amp.tail.current) / amp.cl, amp.source.current / (amp.cl + amp.cc))


def rising_slew_rate(amp):
    """The tail current into Cc and the tail node, which follows the output, or what M7 can give
    the output, whichever is less."""
    return min(amp.tail.current / (amp.cc + amp.c_tail_rising), load_slew_rate(amp))


def slew_rate(amp):
    return min(falling_slew_rate(amp), rising_slew_rate(amp))


def rising_tail_capacitance(amp, off_pair, width_um):
    """Capacitance (F) that the tail node charges while the output slews up, Cc left out.

    off_pair is the table point, per um of width, of M2 cut off (VSG = 0 at its VSD and VSB),
    and width_um its width. M2's gate and drain hold still while its source moves with the
    output. With the well on the tail that charges all of M2's gate but the part to the drain
    and M2's drain junction, and M1's drain junction as well, because M1's gate moves along.
    With the well on vdd it charges M2's gate-source and the source junctions of both halves.
    Cut off, the intrinsic gate-drain terms vanish, so cgd stands for the overlap.
    """
    if not (math.isfinite(width_um) and width_um > 0):
        raise ValueError(f"the cut-off half's width must be positive and finite, got {width_um!r} um")
    on_pair = amp.pair_diode_side or amp.pair
    if amp.pair_bulk_at_tail:
        off = off_pair.cgg + off_pair.cdd - 2 * off_pair.cgd
        on = on_pair.cdd - on_pair.cgd
    else:
        off = off_pair.cgs + off_pair.csb
        on = on_pair.csb
    found = off * width_um + on + amp.tail.cdd
    if not (math.isfinite(found) and found >= 0):
        raise ValueError(f"the tail's capacitance on a rising edge comes out {found!r} F")
    return found


# FULL SMALL-SIGNAL SOLUTION
NODES = ("mirror", "first", "rz", "out", "tail")


def _stamp(matrix, rhs, known, current_from, current_to, control_plus, control_minus, value):
    """Current value * (v[control_plus] - v[control_minus]) flowing from one node to the other."""
    for node, sign in ((current_from, 1), (current_to, -1)):
        if node not in NODES:
            continue
        row = NODES.index(node)
        for control, control_sign in ((control_plus, 1), (control_minus, -1)):
            if control in NODES:
                matrix[row, NODES.index(control)] += sign * control_sign * value
            else:
                rhs[row] -= sign * control_sign * value * known[control]


def node_voltages(amp, omega, inp, inn, injected=None, supply=0.0):
    """Solves the small-signal circuit at one angular frequency for given input voltages.

    injected maps a node to a current driven into it from outside, which stands for a
    device's noise or a current error. supply is the ripple on vdd. The bias gate of M5
    and M7 follows vdd exactly, because the reference current into the diode M8 is fixed.
    Returns a dict of node voltages.
    """
    matrix = np.zeros((len(NODES), len(NODES)), dtype=complex)
    rhs = np.zeros(len(NODES), dtype=complex)
    known = {"ground": 0.0, "inp": inp, "inn": inn, "vdd": supply}
    s = 1j * omega

    def device(model, drain, gate, source, bulk):
        _stamp(matrix, rhs, known, drain, source, gate, source, model.gm - s * model.cdg)
        _stamp(matrix, rhs, known, drain, source, drain, source, model.gds)
        _stamp(matrix, rhs, known, drain, source, bulk, source, model.gmb)

    def admittance(node_a, node_b, value):
        _stamp(matrix, rhs, known, node_a, node_b, node_a, node_b, value)

    bulk = "tail" if amp.pair_bulk_at_tail else "vdd"
    device(amp.pair_diode_side or amp.pair, "mirror", "inn", "tail", bulk)
    device(amp.pair, "first", "inp", "tail", bulk)
    device(amp.mirror_diode or amp.mirror, "mirror", "mirror", "ground", "ground")
    device(amp.mirror, "first", "mirror", "ground", "ground")
    device(amp.tail, "tail", "vdd", "vdd", "vdd")
    device(amp.driver, "out", "first", "ground", "ground")
    device(amp.source, "out", "vdd", "vdd", "vdd")

    # A resistor of no ohms would leave the matrix badly scaled, so Cc then takes the first stage.
    if amp.rz > 0:
        admittance("first", "rz", 1 / amp.rz)
        admittance("rz", "out", s * amp.cc)
    else:
        admittance("first", "out", s * amp.cc)
        admittance("rz", "ground", 1.0)
    # The gate-drain capacitances of M4 and M6 bridge their nodes, and the rest of each
    # node's capacitance goes to ground.
    admittance("mirror", "first", s * amp.mirror.cgd)
    admittance("first", "out", s * amp.driver.cgd)
    admittance("first", "ground", s * (first_stage_capacitance(amp) - amp.mirror.cgd - amp.driver.cgd))
    admittance("mirror", "ground", s * (mirror_capacitance(amp) - amp.mirror.cgd))
    admittance("out", "ground", s * (output_capacitance(amp) - amp.driver.cgd))
    # The pair's gate-source capacitances couple the inputs into the tail.
    admittance("inp", "tail", s * amp.pair.cgs)
    admittance("inn", "tail", s * amp.pair.cgs)
    admittance("tail", "ground", s * tail_capacitance(amp))
    for node, current in (injected or {}).items():
        if node not in NODES:
            raise ValueError(f"no node '{node}' to drive a current into; the nodes are {', '.join(NODES)}")
        rhs[NODES.index(node)] += current

    return dict(zip(NODES, np.linalg.solve(matrix, rhs)))


def differential_gain(amp, omega):
    return node_voltages(amp, omega, 0.5, -0.5)["out"]


def common_mode_gain(amp, omega):
    return node_voltages(amp, omega, 1.0, 1.0)["out"]


def solved_unity_gain_frequency(amp):
    low, high = dominant_pole(amp), 1e3 * unity_gain_estimate(amp)

    def excess(log_omega):
        return math.log(abs(differential_gain(amp, math.exp(log_omega))))

    return math.exp(brentq(excess, math.log(low), math.log(high), xtol=1e-12))


def solved_phase_margin(amp, points_per_decade=200):
    """Phase margin of the full solution, its phase unwrapped from far below the dominant pole."""
    omega_u = solved_unity_gain_frequency(amp)
    start = dominant_pole(amp) / 100
    count = int(points_per_decade * math.log10(omega_u / start)) + 2
    sweep = np.geomspace(start, omega_u, count)
    phase = np.unwrap([np.angle(differential_gain(amp, omega)) for omega in sweep])
    return 180 + math.degrees(phase[-1])


def solved_cmrr(amp, omega=2 * math.pi):
    """Common-mode rejection of the full solution, with M1 and M3 at their own bias where given.

    The mirror cancels the tail's part down to its error (gds3 + gds1)/gm3, which leaves it of
    the order of the difference of the two halves' output conductances times the tail's swing.
    That difference follows the systematic drain-voltage step between n1 and x, and it can cancel
    the tail's part or add to it, so the result moves by tens of dB over temperature.
    """
    return abs(differential_gain(amp, omega) / common_mode_gain(amp, omega))


def supply_gain(amp, omega):
    return node_voltages(amp, omega, 0.0, 0.0, supply=1.0)["out"]


def psrr(amp, omega=2 * math.pi):
    """Rejection of vdd ripple referred to the input, open loop, with the supply's own capacitive
    paths left out (the n-well of the pair and the drain junctions of M5 and M7)."""
    return abs(differential_gain(amp, omega) / supply_gain(amp, omega))
