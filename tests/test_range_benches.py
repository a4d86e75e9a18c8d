import math
import re

import numpy as np
import pytest
from scipy.optimize import brentq

from benchruns import BENCHES, NETLIST, bench, case, failure, figures, start
from suwen import spec
from suwen.sim import corners, spec_rows

TT = corners()["tt"]
VDD = TT.vdd
CLOAD = TT.params["cload"]
RESISTOR = 100e3  # rin and rf of both benches
MARGIN = 0.1  # of a stand-in's figure either side of its limit, in the row's unit
IBIAS_LOW = 8e-6
IBIAS_HIGH = 12e-6
MISSING = case("range_missing.spice")


def row_min(name):
    return spec_rows()[name]["min"]


GAIN_MIN = row_min("dc_gain")
UGBW_MIN = row_min("ugbw")
PM_MIN = row_min("phase_margin")

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    assert match, f"{text} is not a plain SPICE number"
    return float(match.group(1)) * SCALES.get(match.group(2), 1)


def deck_defaults(path):
    found = {}
    for line in path.read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[len(".param"):]):
                assert name.lower() not in found, f"{path}: {name} is given twice"
                found[name.lower()] = value
    return found


OUT_ROOM = spice_number(deck_defaults(bench("swing"))["out_room"])
ENDS = {"low": (0, OUT_ROOM), "high": (1, VDD - OUT_ROOM)}


def mirror_ratio():
    """Supply current per unit of ibias: M8 carries ibias, and M5 and M7 copy it by width."""
    widths = {}
    for device in ("xm5", "xm7", "xm8"):
        found = re.search(rf"^{device}\s+(?:\S+\s+){{4}}sg13_lv_pmos\s+w=(\S+)\s+l=(\S+)", NETLIST.read_text(),
                          re.IGNORECASE | re.MULTILINE)
        assert found, f"no sg13_lv_pmos instance {device} in {NETLIST}"
        widths[device] = found.groups()
    assert len({length for _, length in widths.values()}) == 1, f"the bias mirror's lengths differ: {widths}"
    width = {device: spice_number(w) for device, (w, _) in widths.items()}
    return 1 + (width["xm5"] + width["xm7"]) / width["xm8"]


# SWING STAND-INS
SWING_POLE_HZ = 10.0  # lowers the reading at 1 Hz by 0.043 dB


def slopes(low_db, high_db, **clamp):
    """swing_two_slopes.spice with these gains at 1 Hz, below and above mid-supply."""
    pole = abs(1 + 1j / SWING_POLE_HZ)
    return {"gain_low": 10 ** (low_db / 20) * pole, "gain_high": 10 ** (high_db / 20) * pole,
            "f1": SWING_POLE_HZ, "out_min": 0.0, "out_max": VDD, **clamp}


SWING_ORDERS = {
    "low_weaker": (GAIN_MIN - MARGIN, GAIN_MIN + MARGIN),
    "high_weaker": (GAIN_MIN + MARGIN, GAIN_MIN - MARGIN),
}
SWING_CASES = {
    f"swing_{order}_{end}": ({**slopes(*gains), "out_end": ENDS[end][0]}, gains[index])
    for order, gains in SWING_ORDERS.items() for index, end in enumerate(ENDS)
}
CLAMPED = slopes(60.0, 60.0, out_min=OUT_ROOM + 0.05, out_max=VDD - OUT_ROOM - 0.05)


# INVERTING STAND-INS
LOOP = {"a0": 3e3, "f1": 1e4, "f2": 80e6, "rout": 1e3, "cin": 0.6e-12, "cf": 0.8e-12}


def loop_gain(frequency, a0, f1, f2, rout, cin, cf):
    """Return ratio of the stand-in's first transconductor in the bench's inverting network."""
    s = 2j * math.pi * np.asarray(frequency)
    forward = a0 / ((1 + s / (2 * math.pi * f1)) * (1 + s / (2 * math.pi * f2)))
    feedback = 1 / RESISTOR + s * cf
    to_ground = 1 / RESISTOR + s * cin
    network = feedback * to_ground / (feedback + to_ground)
    return forward * feedback / (feedback + to_ground) / (1 + rout * (s * CLOAD + network))


def loop_figures(params):
    fu = brentq(lambda frequency: abs(loop_gain(frequency, **params)) - 1, 1, 1e11, xtol=1e-6, rtol=1e-12)
    phase = np.degrees(np.unwrap(np.angle(loop_gain(np.geomspace(1, fu, 2000), **params))))
    return {"gain_db": 20 * math.log10(abs(loop_gain(1.0, **params))), "ugbw_mhz": fu / 1e6, "pm_deg": 180 + phase[-1]}


FIGURES = {"gain": ("gain_db", GAIN_MIN), "ugbw": ("ugbw_mhz", UGBW_MIN), "pm": ("pm_deg", PM_MIN)}


def tuned(figure, target):
    """LOOP with one time constant moved so that the figure lands on the target.

    The gain moves a0 with a0 * f1 held, so the unity-gain frequency stays put.
    """
    name = FIGURES[figure][0]

    def stand_in(value):
        if figure == "gain":
            return {**LOOP, "a0": value, "f1": LOOP["a0"] * LOOP["f1"] / value}
        return {**LOOP, {"ugbw": "f1", "pm": "f2"}[figure]: value}

    low, high = {"gain": (30.0, 3e5), "ugbw": (1e2, 1e6), "pm": (1e6, 1e10)}[figure]
    return stand_in(brentq(lambda value: loop_figures(stand_in(value))[name] - target, low, high, rtol=1e-12))


INVERTING_CASES = {
    f"inverting_{figure}_{side}": tuned(figure, limit + sign * MARGIN)
    for figure, (_, limit) in FIGURES.items() for side, sign in (("under", -1), ("over", 1))
}


JOBS = {
    # real block, bench and second method
    **{f"swing_{end}": (bench("swing"), NETLIST, {"params": {"out_end": out_end}})
       for end, (out_end, _) in ENDS.items()},
    **{f"swing_slope_{end}": (case("swing_slope.sp"), NETLIST, {"params": {"out_end": out_end}})
       for end, (out_end, _) in ENDS.items()},
    "inverting": (bench("inverting"), NETLIST, {}),
    "inverting_voltage": (case("inverting_voltage.sp"), NETLIST, {}),
    "op_ibias_low": (bench("op"), NETLIST, {"params": {"ibias": IBIAS_LOW}}),
    "op_ibias_high": (bench("op"), NETLIST, {"params": {"ibias": IBIAS_HIGH}}),
    # stand-ins
    **{name: (bench("swing"), case("swing_two_slopes.spice"), {"params": params})
       for name, (params, _) in SWING_CASES.items()},
    **{name: (bench("inverting"), case("inverting_poles.spice"), {"params": params})
       for name, params in INVERTING_CASES.items()},
    "inverting_base": (bench("inverting"), case("inverting_poles.spice"), {"params": LOOP}),
    # garbled or missing input
    **{f"swing_clamped_{end}": (bench("swing"), case("swing_two_slopes.spice"),
                                {"params": {**CLAMPED, "out_end": out_end}})
       for end, (out_end, _) in ENDS.items()},
    **{f"{name}_open_output": (bench(name), case("cmr_open_output.spice"), {}) for name in ("swing", "inverting")},
    "swing_garbled": (bench("swing"), case("range_garbled.spice"), {"params": slopes(60.0, 60.0)}),
    "inverting_garbled": (bench("inverting"), case("range_garbled.spice"), {"params": LOOP}),
    **{f"{name}_missing": (bench(name), MISSING, {}) for name in ("swing", "inverting")},
}


@pytest.fixture(scope="module")
def runs():
    yield from start(JOBS, TT)


# BIAS CURRENT PARAMETER
@pytest.mark.parametrize("deck", sorted(BENCHES.glob("*.sp")), ids=lambda deck: deck.name)
def test_deck_default_bias_is_the_specification(deck):
    defaults = deck_defaults(deck)
    bias = spec.load().bias_current.to("A").magnitude

    assert "ibias" in defaults, f"{deck} has no .param ibias"
    assert spice_number(defaults["ibias"]) == pytest.approx(bias, rel=1e-9)
    assert "{ibias}" in deck.read_text()


def test_ibias_reaches_the_block(runs):
    low = figures(runs, "op_ibias_low")["idd_ua"]
    high = figures(runs, "op_ibias_high")["idd_ua"]
    step_ua = (IBIAS_HIGH - IBIAS_LOW) * 1e6

    # M5 and M7 sit at other drain voltages than M8, which moves the ratio by about 1 %.
    assert (high - low) / step_ua == pytest.approx(mirror_ratio(), rel=0.03)


# OUTPUT SWING OF THE BLOCK
@pytest.mark.parametrize("end", ENDS)
def test_swing_gain_matches_dc_slope(runs, end):
    level = ENDS[end][1]
    swing = figures(runs, f"swing_{end}")
    slope = figures(runs, f"swing_slope_{end}")

    assert swing["vout"] == pytest.approx(level, abs=1e-3)
    assert slope["vout"] == pytest.approx(level, abs=1e-3)
    assert swing["gain_db"] == pytest.approx(slope["gain_db"], abs=1.0)


# INVERTING GAIN OF THE BLOCK
def test_inverting_loop_matches_voltage_injection(runs):
    tian = figures(runs, "inverting")
    voltage = figures(runs, "inverting_voltage")

    assert tian["pm_deg"] == pytest.approx(voltage["pm_deg"], abs=2)
    assert tian["ugbw_mhz"] == pytest.approx(voltage["ugbw_mhz"], rel=0.05)


# SWING STAND-INS
@pytest.mark.parametrize("job", SWING_CASES)
def test_swing_gain_of_two_slope_stand_in(runs, job):
    params, gain_db = SWING_CASES[job]
    level = ENDS["high" if params["out_end"] else "low"][1]
    swing = figures(runs, job)

    assert swing["vout"] == pytest.approx(level, abs=1e-4)
    assert swing["gain_db"] == pytest.approx(gain_db, abs=1e-3)
    assert (swing["gain_db"] >= GAIN_MIN) == (gain_db > GAIN_MIN)


@pytest.mark.parametrize("end", ENDS)
def test_clamped_output_fails_swing(runs, end):
    message = failure(runs, f"swing_clamped_{end}")

    assert "more than 5 mV from its end" in message
    assert "vout =" in message
    assert "gain_db =" not in message


def test_undriven_output_fails_swing(runs):
    message = failure(runs, "swing_open_output")

    assert "more than 5 mV from its end" in message
    assert "gain_db =" not in message


def test_garbled_stand_in_fails_swing(runs):
    assert "range_garbled.spice" in failure(runs, "swing_garbled")


# INVERTING STAND-INS
@pytest.mark.parametrize("job", ["inverting_base", *INVERTING_CASES])
def test_inverting_loop_of_pole_stand_in(runs, job):
    expected = loop_figures(LOOP if job == "inverting_base" else INVERTING_CASES[job])
    loop = figures(runs, job)

    assert loop["gain_db"] == pytest.approx(expected["gain_db"], abs=0.01)
    assert loop["ugbw_mhz"] == pytest.approx(expected["ugbw_mhz"], rel=0.002)
    assert loop["pm_deg"] == pytest.approx(expected["pm_deg"], abs=0.05)


@pytest.mark.parametrize("job", INVERTING_CASES)
def test_inverting_figure_at_its_limit(runs, job):
    name, limit = FIGURES[job.split("_")[1]]

    assert (figures(runs, job)[name] >= limit) == job.endswith("_over")


def test_stand_in_cf_is_not_the_default():
    # The stand-ins run with a cf of their own, so the tests above fail if the bench kept its default.
    default = {**LOOP, "cf": spice_number(deck_defaults(bench("inverting"))["cf"])}

    assert abs(loop_figures(default)["pm_deg"] - loop_figures(LOOP)["pm_deg"]) > 1


def test_undriven_output_fails_inverting(runs):
    assert "out of range" in failure(runs, "inverting_open_output")


def test_garbled_stand_in_fails_inverting(runs):
    assert "range_garbled.spice" in failure(runs, "inverting_garbled")


@pytest.mark.parametrize("name", ["swing", "inverting"])
def test_missing_stand_in_fails(runs, name):
    assert not MISSING.exists()
    assert f"no such netlist {MISSING}" in failure(runs, f"{name}_missing")
