import dataclasses
from pathlib import Path

import pytest

from suwen import spec as specs
from suwen.sizing import common
from suwen.sizing.miller_ota import Prediction, Where

ROOT = Path(__file__).resolve().parents[1]
SPEC = specs.load(ROOT / "specs/miller_ota.toml")


def at(corner, **figures):
    return Prediction(Where(corner, 27.0, 1.2), figures, {})


# MARGIN IN EACH ROW'S UNIT
@pytest.mark.parametrize("name, value, wanted", [
    ("dc_gain", 57.5, 2.5),  # dB above the limit
    ("phase_margin", 65.0, 5.0),  # degrees above the limit
    ("ugbw", 12.5, 0.25),  # a fraction of the limit
    ("noise_100k", 20.0, 0.2),
    ("offset_3sigma", -4.0, 0.2),  # the offset row bounds the magnitude
    ("startup", 12.0, -0.2),  # a miss reads as a negative margin
])
def test_reached_margin_in_the_rows_unit(name, value, wanted):
    assert common.reached(SPEC, name, value) == pytest.approx(wanted)


@pytest.mark.parametrize("name, margin", [("dc_gain", 1.6), ("phase_margin", 12.0), ("ugbw", 0.2),
                                          ("noise_100k", 0.2), ("offset_3sigma", 0.2)])
def test_goal_and_reached_agree(name, margin):
    assert common.reached(SPEC, name, common.goal(SPEC, name, margin)) == pytest.approx(margin)


@pytest.mark.parametrize("name, inside, outside", [
    ("phase_margin", 72.001, 71.999),
    ("dc_gain", 56.601, 56.599),
    ("supply_current", 319.99, 320.01),
])
def test_just_past_each_goal(name, inside, outside):
    margin = {"phase_margin": 12.0, "dc_gain": 1.6, "supply_current": 0.2}[name]
    assert common.met(SPEC, name, inside, margin)
    assert not common.met(SPEC, name, outside, margin)


def test_margin_text_names_the_unit():
    assert common.margin_text(SPEC, "phase_margin", 12.0) == "12.00 deg"
    assert common.margin_text(SPEC, "dc_gain", 1.6) == "1.60 dB"
    assert common.margin_text(SPEC, "ugbw", 0.2) == "20.0 %"


# ROWS SIZED BELOW THEIR MARGINS
def test_short_of_names_only_rows_below_their_asked_margin():
    asked = {"phase_margin": 12.0, "ugbw": 0.2}
    held = [at("a", phase_margin=72.5, ugbw=12.5), at("b", phase_margin=73.0, ugbw=13.0)]
    assert common.short_of(SPEC, asked, held) == []
    # A row sized to less that reaches its asked margin anyway is not named.
    short = [at("a", phase_margin=71.9, ugbw=12.5), at("b", phase_margin=73.0, ugbw=11.9)]
    assert common.short_of(SPEC, asked, short) == ["phase_margin", "ugbw"]
    assert common.short_of(SPEC, asked, short[::-1]) == ["phase_margin", "ugbw"]


@pytest.mark.parametrize("order", [0, 1])
def test_misses_take_each_rows_worst_point_in_either_order(order):
    points = [at("a", phase_margin=73.0, ugbw=13.0), at("b", phase_margin=71.0, ugbw=14.0)]
    points = points[::-1] if order else points
    margins = {"phase_margin": 12.0, "ugbw": 0.2}
    assert common.misses_of(SPEC, ("phase_margin", "ugbw"), points, margins) == ["phase_margin"]


def test_margins_table_gives_the_worst_point():
    points = [at("a", phase_margin=73.0), at("b", phase_margin=71.0)]
    lines = common.margins_table(SPEC, points, {"phase_margin": 12.0}, {"phase_margin": 10.0},
                                 {"phase_margin": ("Phase margin", "deg", "{:.1f}")})
    assert lines[-1] == "| Phase margin (deg) | at least 60 | 12.00 deg | 10.00 deg | 11.00 deg | b, 27 degC |"


# THE PASS LOOP
def test_settle_stops_at_the_first_result():
    calls = []

    def step(number, state):
        calls.append(number)
        return (state if state == 3 else None), state + 1

    assert common.settle(step, 0, 10, lambda state: common.Miss("loop", None, None, "")) == 3
    assert calls == [1, 2, 3, 4]


def test_settle_raises_the_miss_after_its_passes():
    def step(number, state):
        return None, state + 1

    with pytest.raises(common.Miss) as caught:
        common.settle(step, 0, 5, lambda state: common.Miss("phase_margin", None, None, f"state {state}"))
    assert caught.value.args[3] == "state 5"


def test_miss_names_the_rows_to_lower():
    assert common.Miss("noise_100k", 1.0, None, "").lower == ("noise_100k",)
    assert common.Miss("noise_100k", 1.0, None, "", lower=("noise_100k", "supply_current")).lower[1] == "supply_current"
    assert common.Miss("pair headroom", 1.0, None, "", lower=()).lower == ()


# FAULTS
def test_faults_not_predicted_are_noted():
    def predict_at(name):
        if name == "bad":
            raise ValueError("left the tables")
        return [at("a", ugbw=9.0)]

    found = common.predict_faults((("good", "", ("ugbw",)), ("bad", "", ("ugbw",))), predict_at, (ValueError,))
    assert found[0].failing(SPEC, "ugbw") == ["a, 27 degC"]
    assert found[1].predictions == [] and found[1].note == "not predicted: left the tables"


# ENDS OF THE OPERATING RANGES
MARGINS = {"dc_gain": 1.6, "ugbw": 0.2, "phase_margin": 12.0, "noise_100k": 0.2}


def nominal(**figures):
    return Prediction(Where("tt", 27.0, 1.2), figures, {})


def end(rows=("dc_gain", "ugbw", "phase_margin", "noise_100k"), **figures):
    return Prediction(Where("ff", 125.0, 1.32, rows=rows, end="ibias 8 uA"), figures, {})


@pytest.mark.parametrize("name, figure, wanted", [
    ("dc_gain", 56.0, 56.8),  # half of 1.6 dB added back
    ("phase_margin", 66.0, 72.0),
    ("ugbw", 11.0, 12.0),  # 11 MHz is the end's goal, judged as the whole goal of 12 MHz
    ("noise_100k", 22.5, 20.0),
])
def test_an_end_is_judged_at_half_its_margin(name, figure, wanted):
    assert common.judged(SPEC, name, end(**{name: figure}), MARGINS, 0.5) == pytest.approx(wanted)
    assert common.judged(SPEC, name, nominal(**{name: figure}), MARGINS, 0.5) == figure
    assert common.judged(SPEC, name, end(**{name: figure}), MARGINS, 1.0) == figure


@pytest.mark.parametrize("figure, missed", [(55.79, True), (55.81, False)])
def test_just_past_the_goal_at_an_end(figure, missed):
    found = [nominal(dc_gain=60.0), end(dc_gain=figure)]
    assert (common.misses_of(SPEC, ["dc_gain"], found, MARGINS, 0.5) == ["dc_gain"]) == missed


@pytest.mark.parametrize("order", [1, -1], ids=["nominal-first", "end-first"])
def test_binding_point_is_the_worst_judged_in_either_order(order):
    # The end's 66.5 deg lies 0.5 deg above its goal, the nominal 72.4 deg 0.4 deg above its own.
    found = [nominal(phase_margin=72.4), end(phase_margin=66.5)][::order]
    assert common.binding(SPEC, "phase_margin", found, MARGINS, 0.5).where.rows is None
    found = [nominal(phase_margin=72.6), end(phase_margin=66.5)][::order]
    assert common.binding(SPEC, "phase_margin", found, MARGINS, 0.5).where.rows is not None


def test_an_end_holds_only_its_own_rows():
    where = Where("ff", 125.0, 1.32, rows=("dc_gain",), end="output held at 0.25 V")
    assert common.covers(SPEC.dc_gain, where)
    assert not common.covers(SPEC.phase_margin, where)
    found = [nominal(phase_margin=72.4), Prediction(where, {"phase_margin": None, "dc_gain": 58.0}, {})]
    assert common.binding(SPEC, "phase_margin", found, MARGINS, 0.5).figures["phase_margin"] == 72.4
