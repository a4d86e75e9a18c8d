import dataclasses
import math
import types
from pathlib import Path

import pytest

from suwen import spec as specs
from suwen.record import MIM_UNIT_MAX_UM2, load
from suwen.sizing import miller_ota as sizing
from suwen.sizing.passives import Capacitor
from suwen.studies import prediction

ROOT = Path(__file__).resolve().parents[1]
SPEC = specs.load(ROOT / "specs/miller_ota.toml")


def on_grid(value, step):
    return abs(value / step - round(value / step)) < 1e-6


# STEP 9: FINGERS
@pytest.mark.parametrize("width", [0.3, 7.7, 30.0, 111.9, 112.1, 250.0])
@pytest.mark.parametrize("multiple", [1, 2, 4])
def test_fingers_keep_the_count_rule_and_the_grid(width, multiple):
    count, finger = sizing.fingers_of(width, 2.0, multiple)
    assert count % multiple == 0 and count >= multiple
    assert on_grid(finger, 0.04)
    assert on_grid(finger / 4, 0.01)


def test_committed_record_keeps_the_finger_rules():
    record = load(ROOT / "design/miller_ota/sizes.toml")
    for name, multiple in (("m1", 4), ("m2", 4), ("m3", 2), ("m4", 2), ("m5", 1), ("m6", 1), ("m7", 1), ("m8", 1)):
        device = record.devices[name]
        assert device.ng % multiple == 0, name
        assert on_grid(device.finger_um, 0.04), name


# LIMITS AND GOALS
@pytest.mark.parametrize("name, inside, outside", [
    ("dc_gain", 55.001, 54.999),
    ("ugbw", 10.001, 9.999),
    ("phase_margin", 60.001, 59.999),
    ("noise_100k", 24.999, 25.001),
    ("supply_current", 399.99, 400.01),
    ("offset_3sigma", -4.999, -5.001),
    ("offset_3sigma", 4.999, 5.001),
    ("startup", 9.999, 10.001),
])
def test_just_past_each_limit(name, inside, outside):
    assert sizing.met(SPEC, name, inside)
    assert not sizing.met(SPEC, name, outside)


def test_goal_moves_each_kind_of_row_by_its_own_unit():
    assert sizing.goal(SPEC, "ugbw", 0.2) == pytest.approx(12.0)
    assert sizing.goal(SPEC, "noise_100k", 0.2) == pytest.approx(20.0)
    assert sizing.goal(SPEC, "dc_gain", 1.6) == pytest.approx(56.6)
    assert sizing.goal(SPEC, "phase_margin", 12.0) == pytest.approx(72.0)
    assert not sizing.met(SPEC, "ugbw", 11.9, 0.2)
    assert sizing.met(SPEC, "noise_100k", 19.9, 0.2)
    assert sizing.met(SPEC, "phase_margin", 72.001, 12.0)
    assert not sizing.met(SPEC, "phase_margin", 71.999, 12.0)
    assert sizing.met(SPEC, "dc_gain", 56.601, 1.6)
    assert not sizing.met(SPEC, "dc_gain", 56.599, 1.6)


def test_default_margins_keep_the_goals_of_the_twenty_percent_margin():
    margins = sizing.Parameters().margins
    assert sizing.goal(SPEC, "phase_margin", margins["phase_margin"]) == pytest.approx(60 * 1.2)
    assert sizing.goal(SPEC, "dc_gain", margins["dc_gain"]) == pytest.approx(55 + 20 * math.log10(1.2), abs=0.02)
    assert set(margins) == set(sizing.ROWS)


def guess(label, **figures):
    return sizing.Prediction(sizing.Where(label, 27.0, 1.08), figures, {})


@pytest.mark.parametrize("name, low, high, wanted", [
    ("ugbw", 11.0, 12.0, "a"),
    ("noise_100k", 21.0, 20.0, "a"),
    ("offset_3sigma", -3.0, 2.0, "a"),
    ("offset_3sigma", 2.0, -3.0, "b"),
])
def test_worst_in_both_orders(name, low, high, wanted):
    first, second = guess("a", **{name: low}), guess("b", **{name: high})
    assert sizing.worst(SPEC, name, [first, second]).where.corner == wanted
    assert sizing.worst(SPEC, name, [second, first]).where.corner == wanted


def test_fault_fails_only_past_its_limit():
    fault = sizing.Fault("pair_w_quarter", "", ("ugbw",), [guess("a", ugbw=9.999), guess("b", ugbw=10.001)])
    assert fault.failing(SPEC, "ugbw") == ["a, 27 degC"]


def sized(**changes):
    sizes = sizing.Sizes(well="tail", pair_l=1.0, pair_ng=8, pair_finger=2.0, mirror_l=3.0, mirror_ng=2,
                         mirror_finger=2.2, driver_l=2.0, driver_ng=4, driver_finger=2.0, bias_l=1.0,
                         bias_finger=2.24, bias_ng=4, tail_ng=8, source_ng=16, cc_side=50.0, cc_units=1, rz_l=9.0)
    return dataclasses.replace(sizes, **changes)


@pytest.mark.parametrize("units", [1, 3])
def test_faulted_sizes_quarter_the_pair_finger_and_cc(units):
    sizes = sized(cc_units=units)
    pair = sizing.faulted(sizes, "pair_w_quarter")
    assert (pair.pair_w, pair.pair_ng, pair.cc_side, pair.cc_units) == (4.0, 8, 50.0, units)
    cc = sizing.faulted(sizes, "cc_quarter")
    assert (cc.cc_side, cc.cc_units, cc.pair_w) == (25.0, units, 16.0)


# CAPACITOR UNITS
CMIM = Capacitor(area=1.5e-15, edge=4e-17)  # typ at 27 degC, as the passive probe finds it


def test_capacitor_at_the_mim_limit_is_one_unit():
    assert sizing.capacitor_units(CMIM, CMIM.farads(75.0)) == (1, 75.0)


def test_capacitor_just_past_the_mim_limit_is_two_units():
    units, side = sizing.capacitor_units(CMIM, CMIM.farads(75.0) * 1.0001)
    assert units == 2 and side ** 2 <= MIM_UNIT_MAX_UM2
    assert units * CMIM.farads(side) == pytest.approx(CMIM.farads(75.0), rel=0.01)


@pytest.mark.parametrize("square", [1, 3, 7])
def test_units_give_the_capacitance_and_keep_the_limit(square):
    farads = square * CMIM.farads(70.04)
    units, side = sizing.capacitor_units(CMIM, farads)
    assert units == square and side ** 2 <= MIM_UNIT_MAX_UM2
    assert sizing.capacitance(CMIM, sized(cc_side=side, cc_units=units)) == pytest.approx(farads, rel=0.01)


def test_unit_side_rounds_down_where_rounding_up_breaks_the_limit(monkeypatch):
    # The limit moved off the 0.1 um grid, to just under a side of 75 um.
    monkeypatch.setattr(sizing, "MIM_UNIT_MAX_UM2", 74.96 ** 2)
    assert sizing.capacitor_units(CMIM, CMIM.farads(74.96)) == (1, 74.9)


def test_area_counts_every_unit():
    context = types.SimpleNamespace(parameters=sizing.Parameters())
    one, three = sized(cc_units=1), sized(cc_units=3)
    overhead = context.parameters.layout_overhead
    assert sizing.area(context, three) - sizing.area(context, one) == pytest.approx(2 * 50.0 ** 2 * overhead)


def test_record_of_a_capacitor_in_units():
    cc = next(device for device in sizing.devices(sized(cc_side=70.0, cc_units=3)) if device.name == "cc")
    assert (cc.w_um, cc.l_um, cc.units, cc.pins) == (70.0, 70.0, 3, {"plus": "nz", "minus": "out"})


# RZ LENGTH BOUNDS
@pytest.mark.parametrize("length, bounded", [
    (0.4, (0.5, "least")),
    (0.5, (0.5, "")),
    (40.0, (40.0, "")),
    (40.1, (40.0, "greatest")),
])
def test_rz_length_is_held_within_its_bounds(length, bounded):
    assert sizing.rz_bounded(length, sizing.Parameters().rz_lengths) == bounded


@pytest.mark.parametrize("bound, named", [
    ("least", "the least rppd length, 0.5 um, in place of 2 times"),
    ("greatest", "the greatest rppd length that the layout draws upright in its channel, 40 um, in place of 2 times"),
    ("", "2 times the Rz that cancels the second pole, for the greatest least phase margin"),
])
def test_rz_reason_names_the_bound_that_binds(bound, named):
    state = sizing.State(pair_current=1e-5, rz_choice=2.0, rz_bound=bound)
    assert sizing.rz_reason(state, sizing.Parameters()).startswith(named)


# STUDY FIGURES
@pytest.mark.parametrize("ratio, inside", [(1.49, True), (1.51, False), (1 / 1.49, True), (1 / 1.51, False)])
def test_factor_bound_both_ways(ratio, inside):
    outcome = prediction.Outcome(spec="x", predicted={"gain": ratio}, simulated={"gain": 1.0})
    assert outcome.within_factor("gain") is inside


def test_offset_figure_takes_the_larger_end():
    samples = [1.0, 2.0, 3.0]  # mean 2, sigma 1
    assert prediction.offset_figure(samples) == pytest.approx(5.0)
    assert prediction.offset_figure([-value for value in samples]) == pytest.approx(5.0)


def test_offset_figure_needs_two_samples():
    with pytest.raises(Exception):
        prediction.offset_figure([1.0])


def test_worst_keeps_to_the_points_a_row_covers():
    import dataclasses

    narrow = dataclasses.replace(SPEC, noise_100k=dataclasses.replace(SPEC.noise_100k, corners=("tt",)))
    quiet, loud = guess("tt", noise_100k=15.0), guess("ss", noise_100k=30.0)
    assert sizing.worst(narrow, "noise_100k", [quiet, loud]).where.corner == "tt"
    assert sizing.worst(narrow, "noise_100k", [loud, quiet]).where.corner == "tt"
    assert sizing.worst(SPEC, "noise_100k", [quiet, loud]).where.corner == "ss"


def test_max_row_is_not_a_magnitude():
    assert sizing.met(SPEC, "startup", -20.0)
    assert not sizing.met(SPEC, "offset_3sigma", -20.0)
