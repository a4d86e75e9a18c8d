import math
from dataclasses import replace

import numpy as np
import pytest

from suwen.engine import folded_cascode, mismatch, noise, two_stage
from suwen.engine.device import Device, aspect_ratio, parallel, square_law
from suwen.engine.folded_cascode import FoldedCascode
from suwen.engine.two_stage import TwoStage
from suwen.tables.lookup import Point

REFERENCE = 0.01


# REFERENCE EXAMPLES
# ECE 442 Solid-State Devices & Circuits, 18. Advanced Techniques, section "2-Stage CMOS Op Amp":
# 45 uA a side, 90 uA in the second stage, |Vov| = 0.3 V and |VA| = 10 V for every device.
def test_two_stage_example():
    side = square_law(45e-6, 0.3, 10.0)
    second = square_law(90e-6, 0.3, 10.0)

    assert side.gm == pytest.approx(0.3e-3, rel=REFERENCE)
    assert side.ro == pytest.approx(222e3, rel=REFERENCE)
    assert second.gm == pytest.approx(0.6e-3, rel=REFERENCE)
    assert second.ro == pytest.approx(111e3, rel=REFERENCE)
    assert two_stage.first_stage_gain(side, side) == pytest.approx(-33.3, rel=REFERENCE)
    assert two_stage.second_stage_gain(second, second) == pytest.approx(-33.3, rel=REFERENCE)

    amp = TwoStage(side, side, second, second, second, cc=1e-12, cl=1e-12)
    assert two_stage.dc_gain(amp) == pytest.approx(1109, rel=REFERENCE)
    assert two_stage.decibels(two_stage.dc_gain(amp)) == pytest.approx(61, rel=REFERENCE)

    # design table: Q1 with 40 uA/V2 is 20/0.8, Q6 with 160 uA/V2 is 10/0.8
    assert aspect_ratio(45e-6, 40e-6, 0.3) == pytest.approx(20 / 0.8, rel=REFERENCE)
    assert aspect_ratio(90e-6, 160e-6, 0.3) == pytest.approx(10 / 0.8, rel=REFERENCE)


# Same notes, sections "Folded Cascode Design" and "Folded-Cascode Amp Design": |Vov| = 0.25 V,
# |VA| = 20 V/um at L = 1 um, CL = 5 pF; Q1, Q2 at 100 uA, Q3 to Q8 at 150 uA, Q9, Q10 at 250 uA.
def folded_cascode_example():
    return FoldedCascode(
        pair=square_law(100e-6, 0.25, 20.0),
        cascode=square_law(150e-6, 0.25, 20.0),
        source=square_law(250e-6, 0.25, 20.0),
        mirror_cascode=square_law(150e-6, 0.25, 20.0),
        mirror=square_law(150e-6, 0.25, 20.0),
        cl=5e-12,
    )


def test_folded_cascode_example():
    amp = folded_cascode_example()

    assert amp.pair.gm == pytest.approx(0.8e-3, rel=REFERENCE)
    assert amp.cascode.gm * amp.cascode.ro == pytest.approx(160, rel=REFERENCE)
    assert folded_cascode.cascode_side_resistance(amp) == pytest.approx(9.14e6, rel=REFERENCE)
    assert folded_cascode.mirror_side_resistance(amp) == pytest.approx(21.28e6, rel=REFERENCE)
    assert folded_cascode.output_resistance(amp) == pytest.approx(6.4e6, rel=REFERENCE)
    assert folded_cascode.dc_gain(amp) == pytest.approx(5120, rel=REFERENCE)
    assert folded_cascode.unity_gain_frequency(amp) == pytest.approx(25.5e6, rel=REFERENCE)
    assert folded_cascode.dominant_pole(amp) == pytest.approx(5e3, rel=REFERENCE)

    # design table: W/L of Q1 is 32 with 100 uA/V2, of Q3 is 120 with 40 uA/V2
    assert aspect_ratio(100e-6, 100e-6, 0.25) == pytest.approx(32, rel=REFERENCE)
    assert aspect_ratio(150e-6, 40e-6, 0.25) == pytest.approx(120, rel=REFERENCE)


def test_cascode_body_effect_raises_the_resistance():
    amp = folded_cascode_example()
    boosted = replace(amp, cascode=replace(amp.cascode, gmb=0.2 * amp.cascode.gm))
    ratio = folded_cascode.cascode_side_resistance(boosted) / folded_cascode.cascode_side_resistance(amp)
    assert ratio == pytest.approx(1.2)


# A POINT LIKE THE FIRST CUT
# Operating-point figures of the order that the first-cut probe reads at tt, 27 degC.
PAIR = Device(gm=0.6e-3, gds=8e-6, current=40e-6, gmb=0.1e-3, cgg=300e-15, cgd=20e-15, cgs=200e-15,
              cdd=60e-15, cdg=100e-15, csb=30e-15, sid=4.0e-24, sfl=2.0e-17)
MIRROR = Device(gm=0.45e-3, gds=10e-6, current=40e-6, cgg=150e-15, cgd=15e-15, cdd=30e-15, cdg=50e-15,
                sid=3.5e-24, sfl=6.0e-18)
TAIL = Device(gm=1.0e-3, gds=3e-6, current=80e-6, cdd=80e-15, sid=6.0e-24, sfl=3.0e-17)
DRIVER = Device(gm=2.0e-3, gds=40e-6, current=160e-6, cgg=400e-15, cgd=40e-15, cdd=60e-15, cdg=130e-15,
                sid=1.5e-23, sfl=4.0e-17)
SOURCE = Device(gm=2.0e-3, gds=15e-6, current=160e-6, cdd=120e-15, sid=1.2e-23, sfl=6.0e-17)
POINT = TwoStage(PAIR, MIRROR, TAIL, DRIVER, SOURCE, cc=4.5e-12, cl=2e-12, rz=1350.0)


def test_gain_of_the_full_solution_matches_the_stage_product():
    solved = two_stage.differential_gain(POINT, 2 * math.pi * 1e-3)
    assert abs(solved.imag) < 1e-3 * abs(solved)
    # positive: the pair's gate on the output side is the non-inverting input
    assert solved.real == pytest.approx(two_stage.dc_gain(POINT), rel=0.02)


# SECOND METHOD: POLE-ZERO MODEL AGAINST THE FULL SOLUTION
@pytest.mark.parametrize("rz, cc", [(1350.0, 4.5e-12), (0.0, 4.5e-12), (1350.0, 4.5e-12 / 4), (3000.0, 4.5e-12)])
def test_phase_margin_and_unity_gain_against_the_full_solution(rz, cc):
    amp = replace(POINT, rz=rz, cc=cc)
    assert two_stage.phase_margin(amp) == pytest.approx(two_stage.solved_phase_margin(amp), abs=1.0)
    assert two_stage.unity_gain_frequency(amp) == pytest.approx(two_stage.solved_unity_gain_frequency(amp),
                                                                rel=0.02)


def test_split_pole_estimates_near_the_exact_poles():
    # the estimates leave out Rz and the driver's gate-drain capacitances
    simple = replace(POINT, rz=0.0, driver=replace(DRIVER, cgd=0.0, cdg=0.0))
    poles = two_stage.miller_poles(simple)
    assert poles[0].real == pytest.approx(two_stage.dominant_pole(simple), rel=0.01)
    assert abs(poles[1]) == pytest.approx(two_stage.second_pole(simple), rel=0.05)


def test_buffer_output_carries_the_inverting_gate():
    alone = replace(POINT, buffer=False)
    assert two_stage.output_capacitance(POINT) - two_stage.output_capacitance(alone) == pytest.approx(300e-15)
    assert two_stage.phase_margin(POINT) < two_stage.phase_margin(alone)


def test_unity_gain_near_gm1_over_cc():
    assert two_stage.unity_gain_frequency(POINT) == pytest.approx(two_stage.unity_gain_estimate(POINT), rel=0.1)


def test_zero_sides_of_one_over_gm6():
    # Rz just below 1/gm6 leaves the zero in the right half plane, just above moves it left
    below = replace(POINT, rz=0.999 / DRIVER.gm)
    above = replace(POINT, rz=1.001 / DRIVER.gm)
    assert two_stage.zero(below) > 0 > two_stage.zero(above)
    assert two_stage.phase_margin(above) > two_stage.phase_margin(below)


def test_unstable_loop_reads_negative():
    amp = replace(POINT, cc=4.5e-12 / 40, rz=0.0)
    assert two_stage.phase_margin(amp) < 0
    assert two_stage.solved_phase_margin(amp) < 0


def test_gain_below_unity_fails():
    weak = replace(POINT, pair=replace(PAIR, gm=1e-6), driver=replace(DRIVER, gm=1e-4))
    with pytest.raises(ValueError, match="below unity"):
        two_stage.unity_gain_frequency(weak)


@pytest.mark.parametrize("rz_factors, cc_factors", [((0.9, 1.1), (0.9, 1.1)), ((1.1, 0.9), (1.1, 0.9))])
def test_spread_takes_the_least_margin_in_both_orders(rz_factors, cc_factors):
    margin, rz_factor, cc_factor = two_stage.phase_margin_over_spread(POINT, rz_factors, cc_factors)
    every = [two_stage.phase_margin(replace(POINT, rz=POINT.rz * r, cc=POINT.cc * c))
             for r in rz_factors for c in cc_factors]
    assert margin == pytest.approx(min(every))
    assert margin == pytest.approx(two_stage.phase_margin(replace(POINT, rz=POINT.rz * rz_factor,
                                                                  cc=POINT.cc * cc_factor)))
    assert margin < max(every)


# COMMON MODE AND SLEWING
@pytest.mark.parametrize("bulk_at_tail", [False, True])
def test_cmrr_against_the_full_solution(bulk_at_tail):
    amp = replace(POINT, pair_bulk_at_tail=bulk_at_tail)
    assert two_stage.decibels(two_stage.cmrr(amp)) == pytest.approx(two_stage.decibels(two_stage.solved_cmrr(amp)),
                                                                     abs=0.5)


def test_cmrr_by_hand():
    # 2 gm3 (gm1 + gmb1 + gds1) (ro2 || ro4) / gds5 = 2 * 0.45m * 0.708m * 55.6k / 3u
    assert two_stage.cmrr(POINT) == pytest.approx(2 * 0.45e-3 * 0.708e-3 * (1 / 18e-6) / 3e-6, rel=1e-3)


@pytest.mark.parametrize("tail_current, falling", [(80e-6, True), (150e-6, False)])
def test_slew_rate_takes_the_slower_edge(tail_current, falling):
    # M7's 160 uA raises the output at the faster of what the tail leaves it for 2 pF, and all of
    # it into 2 pF and Cc once x has reached ground.
    amp = replace(POINT, tail=replace(TAIL, current=tail_current))
    edges = (tail_current / 4.5e-12, max((160e-6 - tail_current) / 2e-12, 160e-6 / 6.5e-12))
    assert two_stage.slew_rate(amp) == pytest.approx(min(edges))
    assert (edges[0] < edges[1]) == falling


@pytest.mark.parametrize("source_current, expected", [
    (160e-6, 80e-6 / 2e-12),  # the tail leaves 40 V/us, x at ground gives 24.6 V/us
    (100e-6, 100e-6 / 6.5e-12),  # the tail leaves 10 V/us, x at ground gives 15.4 V/us
    (120e-6, 40e-6 / 2e-12),  # 20.0 against 18.5 V/us
    (114e-6, 114e-6 / 6.5e-12),  # 17.0 against 17.5 V/us
])
def test_load_edge_takes_the_faster_regime(source_current, expected):
    amp = replace(POINT, source=replace(SOURCE, current=source_current))
    assert two_stage.load_slew_rate(amp) == pytest.approx(expected)


def test_rising_edge_by_hand():
    # 80 uA into 4.5 pF of Cc and 1.5 pF on the tail, against 80 uA left by M7 for 2 pF
    amp = replace(POINT, c_tail_rising=1.5e-12)
    assert two_stage.rising_slew_rate(amp) == pytest.approx(80e-6 / 6e-12)
    assert two_stage.falling_slew_rate(amp) == pytest.approx(80e-6 / 4.5e-12)
    assert two_stage.slew_rate(amp) == pytest.approx(13.33e6, rel=1e-3)


def test_rising_edge_without_tail_capacitance_is_the_falling_one():
    assert two_stage.slew_rate(POINT) == pytest.approx(min(80e-6 / 4.5e-12, 80e-6 / 2e-12))
    assert two_stage.rising_slew_rate(POINT) == pytest.approx(two_stage.falling_slew_rate(POINT))


@pytest.mark.parametrize("c_tail, source_current, expected", [
    (1.5e-12, 160e-6, 80e-6 / 6e-12),  # tail 13.3 V/us, load 40 V/us
    (1.5e-12, 80e-6, 80e-6 / 6.5e-12),  # tail 13.3 V/us, load 12.3 V/us with x at ground
    (0.2e-12, 115e-6, 80e-6 / 4.7e-12),  # tail 17.0 V/us, load 17.7 V/us with x at ground
    (0.2e-12, 110e-6, 110e-6 / 6.5e-12),  # tail 17.0 V/us, load 16.9 V/us with x at ground
])
def test_rising_edge_takes_the_lower_limit(c_tail, source_current, expected):
    amp = replace(POINT, c_tail_rising=c_tail, source=replace(SOURCE, current=source_current))
    assert two_stage.rising_slew_rate(amp) == pytest.approx(expected)


@pytest.mark.parametrize("value", [-1e-15, math.nan, math.inf])
def test_garbled_tail_capacitance_fails(value):
    with pytest.raises(ValueError, match="c_tail_rising"):
        replace(POINT, c_tail_rising=value)


# M2 cut off, per um, of the order of the pmos table at L = 1 um, tt, 27 degC, VSG = 0
CUT_OFF = Point("pmos", "tt", 27.0, 1.0, 0.3, 0.0, 0.0, 0.4,
                {"cgg": 3.09e-15, "cgd": 0.459e-15, "cgs": 0.485e-15, "cdd": 0.791e-15, "csb": 0.373e-15})


@pytest.mark.parametrize("bulk_at_tail, expected", [
    # (cgg + cdd - 2 cgd) 184 um of M2, cdd - cgd of M1 and cdd of M5
    (True, (3.09e-15 + 0.791e-15 - 2 * 0.459e-15) * 184 + 40e-15 + 80e-15),
    # (cgs + csb) 184 um of M2, csb of M1 and cdd of M5
    (False, (0.485e-15 + 0.373e-15) * 184 + 30e-15 + 80e-15),
])
def test_tail_capacitance_by_hand(bulk_at_tail, expected):
    amp = replace(POINT, pair_bulk_at_tail=bulk_at_tail)
    assert two_stage.rising_tail_capacitance(amp, CUT_OFF, 184.0) == pytest.approx(expected)


def test_tail_capacitance_takes_the_diode_side_of_the_pair():
    amp = replace(POINT, pair_bulk_at_tail=True, pair_diode_side=replace(PAIR, cdd=90e-15))
    more = two_stage.rising_tail_capacitance(amp, CUT_OFF, 184.0) - two_stage.rising_tail_capacitance(
        replace(amp, pair_diode_side=None), CUT_OFF, 184.0)
    assert more == pytest.approx(30e-15)


@pytest.mark.parametrize("width_um", [0.0, -184.0, math.nan])
def test_tail_capacitance_of_no_width_fails(width_um):
    with pytest.raises(ValueError, match="width"):
        two_stage.rising_tail_capacitance(POINT, CUT_OFF, width_um)


def test_tail_capacitance_of_a_garbled_point_fails():
    garbled = Point("pmos", "tt", 27.0, 1.0, 0.3, 0.0, 0.0, 0.4, {**CUT_OFF.values, "cgg": math.nan})
    with pytest.raises(ValueError, match="rising edge"):
        two_stage.rising_tail_capacitance(replace(POINT, pair_bulk_at_tail=True), garbled, 184.0)


def test_tail_capacitance_of_a_point_without_cgg_fails():
    bare = Point("pmos", "tt", 27.0, 1.0, 0.3, 0.0, 0.0, 0.4, {"cgd": 0.459e-15, "cdd": 0.791e-15})
    with pytest.raises(AttributeError, match="cgg"):
        two_stage.rising_tail_capacitance(replace(POINT, pair_bulk_at_tail=True), bare, 184.0)



def test_halves_given_as_matched_change_nothing():
    amp = replace(POINT, pair_diode_side=PAIR, mirror_diode=MIRROR)
    omega = 2 * math.pi * 1e3
    assert two_stage.solved_cmrr(amp, omega) == pytest.approx(two_stage.solved_cmrr(POINT, omega), rel=1e-12)
    assert two_stage.psrr(amp, omega) == pytest.approx(two_stage.psrr(POINT, omega), rel=1e-12)


# ngspice operating points of the committed block's schematic in the CMRR bench (gm, gds and
# current of M1 to M7), and the bench's CMRR at 1 kHz, 109.45 dB at tt -40 degC and 63.54 dB at
# ff 125 degC. The matched halves read 77.5 and 78.0 dB from the same points.
UNMATCHED = {
    "tt -40": ([(5.678e-4, 3.132e-6, 19.95e-6), (5.685e-4, 3.21e-6, 19.99e-6), (2.721e-4, 7.02e-6, 19.95e-6),
                (2.725e-4, 6.975e-6, 19.99e-6), (5.077e-4, 4.164e-6, 39.94e-6), (1.992e-3, 6.425e-5, 141.4e-6),
                (1.789e-3, 7.761e-6, 141.4e-6)], 109.45),
    "ff 125": ([(3.724e-4, 3.031e-6, 20.51e-6), (3.719e-4, 2.825e-6, 20.47e-6), (1.698e-4, 6.14e-6, 20.52e-6),
                (1.695e-4, 6.277e-6, 20.47e-6), (3.818e-4, 1.791e-6, 40.98e-6), (1.238e-3, 5.042e-5, 142.1e-6),
                (1.323e-3, 4.699e-6, 142.1e-6)], 63.54),
}


@pytest.mark.parametrize("point", sorted(UNMATCHED))
def test_unmatched_halves_follow_the_cmrr_bench(point):
    values, bench = UNMATCHED[point]
    m1, m2, m3, m4, m5, m6, m7 = (Device(gm=gm, gds=gds, current=current) for gm, gds, current in values)
    amp = TwoStage(m2, m4, m5, m6, m7, cc=2.6e-12, cl=2e-12, rz=8e3, pair_bulk_at_tail=True,
                   pair_diode_side=m1, mirror_diode=m3)
    omega = 2 * math.pi * 1e3
    assert two_stage.decibels(two_stage.solved_cmrr(amp, omega)) == pytest.approx(bench, abs=1.0)
    matched = replace(amp, pair_diode_side=None, mirror_diode=None)
    assert abs(two_stage.decibels(two_stage.solved_cmrr(matched, omega)) - bench) > 10


# NOISE
def test_input_noise_by_hand():
    white, flicker = noise.input_noise_parts(POINT)
    a1 = 0.6e-3 / 18e-6
    tail = (2 * 0.6e-3 * two_stage.cmrr(POINT)) ** 2
    assert white == pytest.approx(2 * 7.5e-24 / 0.36e-6 + 2.7e-23 / (2e-3 * a1) ** 2 + 6e-24 / tail)
    assert flicker == pytest.approx(2 * 2.6e-17 / 0.36e-6 + 1e-16 / (2e-3 * a1) ** 2 + 3e-17 / tail)


def test_input_noise_against_injections_in_the_full_solution():
    # Each device's drain current noise is driven between its drain and source in the
    # small-signal circuit at 1 kHz, and the output is referred through the gain.
    omega = 2 * math.pi * 1e3
    gain = abs(two_stage.differential_gain(POINT, omega))
    branches = [(PAIR, "mirror", "tail"), (PAIR, "first", "tail"), (MIRROR, "mirror", None),
                (MIRROR, "first", None), (TAIL, "tail", None), (DRIVER, "out", None), (SOURCE, "out", None)]
    total = 0.0
    for device, drain, source in branches:
        injected = {drain: 1.0, **({source: -1.0} if source else {})}
        out = two_stage.node_voltages(POINT, omega, 0.0, 0.0, injected)["out"]
        total += device.sid * abs(out / gain) ** 2
    white, _ = noise.input_noise_parts(POINT)
    assert white == pytest.approx(total, rel=0.02)


def test_square_law_thermal_noise():
    # 4 k T (2/3) gm at 300 K and 1 mS
    assert noise.thermal_current_noise(1e-3, 300.0) == pytest.approx(1.1045e-23, rel=1e-4)
    assert noise.flicker_current_noise(1e-3, 1e-22, 1e-10) == pytest.approx(1e-18)


def test_corner_frequency():
    assert noise.corner_frequency(1e-16, 1e-11) == pytest.approx(1e5)
    assert noise.density(1e-16, 1e-11, 1e5) == pytest.approx(2e-16)


@pytest.mark.parametrize("exponent", [1.0, 0.9])
def test_noise_integral_against_a_sum_of_the_density(exponent):
    white, flicker = noise.input_noise_parts(POINT)
    frequencies = np.geomspace(1.0, 1e6, 60001)
    power = np.trapezoid(noise.density(white, flicker, frequencies, exponent), frequencies)
    assert noise.integrated(white, flicker, 1.0, 1e6, exponent) == pytest.approx(math.sqrt(power), rel=1e-4)


@pytest.mark.parametrize("low, high", [(1e6, 1.0), (0.0, 1e6), (1e3, 1e3)])
def test_noise_band_that_is_no_band_fails(low, high):
    with pytest.raises(ValueError, match="not a band"):
        noise.integrated(1e-16, 1e-11, low, high)


def test_current_into_an_unknown_node_fails():
    with pytest.raises(ValueError, match="no node 'outt'"):
        two_stage.node_voltages(POINT, 0.0, 0.0, 0.0, {"outt": 1e-6})


# MISMATCH
def test_pelgrom_area():
    # 5 mV um over 10 um x 1 um
    assert mismatch.pelgrom(5e-9, 10e-6, 1e-6) == pytest.approx(5e-3 / math.sqrt(10))


def test_random_offset_by_hand():
    sigma = mismatch.random_offset(POINT, pair_vt=1e-3, pair_beta=0.01, mirror_vt=2e-3, mirror_beta=0.02)
    vt_part = 1e-6 + (0.75 * 2e-3) ** 2
    beta_part = (40e-6 / 0.6e-3) ** 2 * (1e-4 + 4e-4)
    assert sigma == pytest.approx(math.sqrt(vt_part + beta_part))


def test_square_law_beta_term_is_half_the_overdrive():
    side = square_law(40e-6, 0.2, 10.0)
    amp = replace(POINT, pair=side, mirror=replace(side, gm=1e-12))
    assert mismatch.random_offset(amp, 0.0, 0.01, 0.0, 0.0) == pytest.approx(0.1 * 0.01)


def test_mirror_threshold_step_against_the_full_solution():
    # A threshold step of M3 moves its current by gm3 times the step.
    step = 1e-3
    out = two_stage.node_voltages(POINT, 0.0, 0.0, 0.0, {"mirror": -MIRROR.gm * step})["out"]
    referred = abs(out / two_stage.differential_gain(POINT, 0.0))
    assert referred == pytest.approx(mismatch.random_offset(POINT, 0.0, 0.0, step, 0.0), rel=0.02)


@pytest.mark.parametrize("driver_current, sign", [(150e-6, 1), (170e-6, -1)])
def test_systematic_offset_in_both_senses(driver_current, sign):
    offset = mismatch.systematic_offset(POINT, driver_current)
    assert math.copysign(1, offset) == sign
    # a current left in the output node, referred through the full solution's gain
    out = two_stage.node_voltages(POINT, 0.0, 0.0, 0.0, {"out": 160e-6 - driver_current})["out"]
    assert offset == pytest.approx((out / two_stage.differential_gain(POINT, 0.0)).real, rel=0.03)


@pytest.mark.parametrize("mean", [0.5e-3, -0.5e-3])
def test_offset_bound_in_both_signs(mean):
    assert mismatch.offset_bound(mean, 1e-3) == pytest.approx(4e-3)


# BAD INPUT
@pytest.mark.parametrize("field, value", [("gm", math.nan), ("gds", -1e-6), ("cgg", math.inf)])
def test_garbled_device_fails(field, value):
    with pytest.raises(ValueError, match=f"'{field}'"):
        replace(PAIR, **{field: value})


@pytest.mark.parametrize("field, value", [("cc", 0.0), ("cl", -1e-12), ("rz", -1.0), ("c1_wiring", math.nan)])
def test_garbled_amplifier_fails(field, value):
    with pytest.raises(ValueError, match=f"'{field}'"):
        replace(POINT, **{field: value})


def test_parallel_with_an_open():
    assert parallel(math.inf, 1e3) == pytest.approx(1e3)
    assert parallel(2e3, 2e3) == pytest.approx(1e3)
    assert math.isinf(parallel(math.inf, math.inf))
