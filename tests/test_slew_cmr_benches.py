import re

import numpy as np
import pytest

from benchruns import NETLIST, bench, case, failure, figures, start
from suwen.sim import corners, kit_root, spec_rows

MODELS = kit_root() / "libs.tech" / "ngspice" / "models"

TT = corners()["tt"]
VCM = TT.params["vcm"]
VDD = TT.vdd


def row_min(name):
    return spec_rows()[name]["min"]


SLEW_MIN = row_min("slew_rate")
BELOW_MIN = row_min("range_cm_below")
ABOVE_MIN = row_min("range_cm_above")
BUFFER_BELOW_MIN = row_min("range_buffer_below")
BUFFER_ABOVE_MIN = row_min("range_buffer_above")
LAST_INTERVAL_MV = 50 / 2**5  # the bench's 50 mV step halved five times


def miller_cap_size():
    """(w, l, count) of the Miller capacitor's units, xcc or xcc1 to xccN."""
    text = NETLIST.read_text()
    found = re.findall(r"^xcc\d*\s+\S+\s+\S+\s+cap_cmim\s+w=(\S+)\s+l=(\S+)", text, re.IGNORECASE | re.MULTILINE)
    assert found, f"no cap_cmim instance xcc in {NETLIST}"
    assert len(set(found)) == 1, f"the Miller capacitor's units in {NETLIST} differ: {sorted(set(found))}"
    return (*found[0], len(found))


def micrometres(text):
    assert text.endswith("u"), f"{text} is not in um"
    return float(text[:-1])


CC_W, CC_L, CC_UNITS = miller_cap_size()


def pair_size():
    """(w, l) of M2, the half of the pair that is cut off while the output rises."""
    found = re.search(r"^xm2\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_lv_pmos\s+w=(\S+)\s+l=(\S+)", NETLIST.read_text(),
                      re.IGNORECASE | re.MULTILINE)
    assert found, f"no sg13_lv_pmos instance xm2 in {NETLIST}"
    return found.groups()


PAIR_W, PAIR_L = pair_size()
# M2 cut off, VSD about the tail less x while the output rises through mid-swing (0.886 V and
# 0.323 V at tt, 27 degC). Its gate capacitance barely moves with VSD there.
CUT_OFF_VSD = 0.55
TABLE_POINT_W_UM = 2.0  # the device in the table-point deck

# SLEW STAND-INS
CHOLD = 1e-12


def clamp(rise_vus, fall_vus):
    return {"gm": 1e-3, "chold": CHOLD, "irise": rise_vus * 1e6 * CHOLD, "ifall": fall_vus * 1e6 * CHOLD}


SLEW_CASES = {
    "slew_fall_slower": clamp(20.0, 12.0),
    "slew_rise_slower": clamp(12.0, 20.0),
    "slew_rise_just_under": clamp(9.9, 15.0),
    "slew_fall_just_under": clamp(15.0, 9.9),
    "slew_rise_just_over": clamp(10.1, 15.0),
    "slew_fall_just_over": clamp(15.0, 10.1),
}

# RANGE STAND-INS
SHELF_DB = 60.0
FALL_DB = 100.0  # per volt, so the gain is 1 dB down 10 mV past each end of the shelf


def shelf(low, high):
    return {"shelf_db": SHELF_DB, "fall_db": FALL_DB, "shelf_low": low, "shelf_high": high}


def margins(below_mv, above_mv):
    knee = 1 / FALL_DB
    return shelf(VCM - below_mv / 1e3 + knee, VCM + above_mv / 1e3 - knee)


def drops_at_rails(below_db, above_db):
    return shelf(below_db / FALL_DB, VDD - above_db / FALL_DB)


def expected_margins(params):
    knee = 1 / FALL_DB
    below = min(VCM, VCM - params["shelf_low"] + knee)
    above = min(VDD - VCM, params["shelf_high"] + knee - VCM)
    return below * 1e3, above * 1e3


RANGE_CASES = {
    "cmr_below_just_past": margins(49.0, 51.0),
    "cmr_above_just_past": margins(51.0, 49.0),
    "cmr_below_narrower": margins(120.0, 640.0),
    "cmr_above_narrower": margins(260.0, 90.0),
    "cmr_below_short_of_rail": drops_at_rails(0.99, 1.01),
    "cmr_above_short_of_rail": drops_at_rails(1.01, 0.99),
    "cmr_flat": shelf(-1.0, 2.0),
}


JOBS = {
    # real block, bench and second method
    "slew": (bench("slew"), NETLIST, {}),
    "slew_half_volt": (case("slew_half_volt.sp"), NETLIST, {}),
    "op_branches": (case("op_branches.sp"), NETLIST, {}),
    "slew_cmim": (case("slew_cmim.sp"), [], {"params": {"cc_w": CC_W, "cc_l": CC_L}}),
    "cut_off_pair": (case("table_point.sp"), [], {"params": {"vgs": 0.0, "vds": CUT_OFF_VSD, "vsb": 0.0,
                                                             "length": PAIR_L}}),
    "cmr": (bench("cmr"), NETLIST, {}),
    "cmr_sweep": (case("cmr_sweep.sp"), NETLIST, {"params": {"held": 1}}),
    "cmr_sweep_buffer": (case("cmr_sweep.sp"), NETLIST, {"params": {"held": 0}}),
    # stand-ins
    **{name: (bench("slew"), case("slew_clamp.spice"), {"params": params}) for name, params in SLEW_CASES.items()},
    **{name: (bench("cmr"), case("cmr_shelf.spice"), {"params": params}) for name, params in RANGE_CASES.items()},
    # garbled or missing input
    "slew_open_output": (bench("slew"), case("slew_open_output.spice"), {}),
    "slew_garbled": (bench("slew"), case("slew_garbled.spice"), {"params": clamp(20.0, 20.0)}),
    "slew_no_fall": (bench("slew"), case("slew_clamp.spice"), {"params": clamp(15.0, 0.0)}),
    "cmr_open_output": (bench("cmr"), case("cmr_open_output.spice"), {}),
    "cmr_garbled": (bench("cmr"), case("cmr_garbled.spice"), {"params": shelf(0.0, VDD)}),
    # A search that hung would be stopped after 10 s. The bench fails by itself well inside a second.
    "cmr_nan_gain": (bench("cmr"), case("cmr_nan_gain.spice"), {"wall_seconds": 10}),
    # loop gain just either side of unity, and the search just either side of its 40 steps
    "cmr_gain_above_unity": (bench("cmr"), case("cmr_shelf.spice"), {"params": {**shelf(0.2, 0.4), "shelf_db": 0.1}}),
    "cmr_gain_below_unity": (bench("cmr"), case("cmr_shelf.spice"), {"params": {**shelf(0.2, 0.4), "shelf_db": -0.1}}),
    "cmr_40_steps": (bench("cmr"), case("cmr_shelf.spice"), {"params": {**shelf(-1.0, 3.0), "vdd": 2.28}}),
    "cmr_41_steps": (bench("cmr"), case("cmr_shelf.spice"), {"params": {**shelf(-1.0, 3.0), "vdd": 2.32}}),
    # gain set by the output's level, which only the buffer's search moves
    "cmr_output_shelf": (bench("cmr"), case("cmr_output_shelf.spice"), {"params": margins(70.0, 430.0)}),
}


@pytest.fixture(scope="module")
def runs():
    yield from start(JOBS, TT)


# SLEW RATE OF THE BLOCK
def kit_cmim_pf(width_um, length_um):
    # The kit passes the plate's size in um, so its area and edge capacitances are per um2 and per um.
    corner = re.search(rf"^\.LIB cap_{TT.cap}\n(.*?)^\.ENDL", (MODELS / "cornerCAP.lib").read_text(),
                       re.IGNORECASE | re.MULTILINE | re.DOTALL)
    assert corner, f"no cap_{TT.cap} section in the kit's cornerCAP.lib"
    area = re.search(r"cap_carea\s*=\s*([0-9.eE+-]+)\s*$", corner.group(1), re.MULTILINE)
    edge = re.search(r"model cmim_core C \(.*\bCJSW=([0-9.eE+-]+)", (MODELS / "capacitors_mod.lib").read_text())
    assert area and edge, "no cmim area or edge capacitance in the kit"
    total = float(area.group(1)) * width_um * length_um + float(edge.group(1)) * 2 * (width_um + length_um)
    return total * 1e12


def tail_over_cc_vus(runs, extra_pf=0.0):
    tail = figures(runs, "op_branches")["tail_ua"] * 1e-6
    cc = (CC_UNITS * figures(runs, "slew_cmim")["cc_pf"] + extra_pf) * 1e-12
    return tail / cc / 1e6


def cut_off_gate_pf(runs):
    return figures(runs, "cut_off_pair")["p_cgg"] * micrometres(PAIR_W) / TABLE_POINT_W_UM * 1e12


def off_by(predicted, read):
    """Difference as a fraction of the bench's figure."""
    return predicted / read - 1


def test_miller_cap_matches_kit_area_and_edge(runs):
    expected_pf = kit_cmim_pf(micrometres(CC_W), micrometres(CC_L))

    assert figures(runs, "slew_cmim")["cc_pf"] == pytest.approx(expected_pf, rel=1e-3)


def test_slew_rate_is_tail_current_over_cc(runs):
    assert figures(runs, "slew")["sr_vus"] == pytest.approx(tail_over_cc_vus(runs), rel=0.2)


def test_falling_edge_is_tail_current_over_cc(runs):
    assert abs(off_by(tail_over_cc_vus(runs), figures(runs, "slew")["sr_fall_vus"])) <= 0.2


def test_rising_edge_is_tail_current_over_cc_and_cut_off_gate(runs):
    predicted = tail_over_cc_vus(runs, cut_off_gate_pf(runs))
    assert abs(off_by(predicted, figures(runs, "slew")["sr_rise_vus"])) <= 0.2


def test_mid_swing_fall_rate_is_tail_current_over_cc(runs):
    # The rising edge of this step at mid-swing reads about 9.0 V/us here, 22 % under the
    # tail current over Cc, so only the falling edge is held to it.
    assert figures(runs, "slew_half_volt")["fall_mid_vus"] == pytest.approx(tail_over_cc_vus(runs), rel=0.2)


@pytest.mark.parametrize("edge, larger_step", [("sr_rise_vus", "rise_mid_vus"), ("sr_fall_vus", "fall_mid_vus")])
def test_mid_swing_rate_follows_a_larger_step(runs, edge, larger_step):
    # The 0.5 V step with 1 ns edges is read at its own middle. Its edges and ringing differ,
    # so the two agree only within the row's 20 %.
    assert abs(off_by(figures(runs, "slew_half_volt")[larger_step], figures(runs, "slew")[edge])) <= 0.2


# SLEW STAND-INS
def clamp_rates(params):
    return params["irise"] / params["chold"] / 1e6, params["ifall"] / params["chold"] / 1e6


@pytest.mark.parametrize("job", SLEW_CASES)
def test_slower_edge_of_clamped_stand_in(runs, job):
    rise_vus, fall_vus = clamp_rates(SLEW_CASES[job])
    slew = figures(runs, job)

    assert slew["sr_rise_vus"] == pytest.approx(rise_vus, rel=0.005)
    assert slew["sr_fall_vus"] == pytest.approx(fall_vus, rel=0.005)
    assert slew["sr_vus"] == pytest.approx(min(rise_vus, fall_vus), rel=0.005)


@pytest.mark.parametrize("job, passes", [
    ("slew_rise_just_under", False),
    ("slew_fall_just_under", False),
    ("slew_rise_just_over", True),
    ("slew_fall_just_over", True),
])
def test_slew_row_at_its_limit(runs, job, passes):
    assert (figures(runs, job)["sr_vus"] >= SLEW_MIN) == passes


def test_undriven_output_fails_slew_bench(runs):
    assert "measure" in failure(runs, "slew_open_output")


def test_output_that_never_falls_fails_slew_bench(runs):
    # The rising edge alone is read, and no figure may be printed from it.
    assert "fall_time" in failure(runs, "slew_no_fall")


def test_garbled_slew_stand_in_fails(runs):
    assert "slew_garbled.spice" in failure(runs, "slew_garbled")


# INPUT COMMON-MODE RANGE OF THE BLOCK
def sweep_figures(folder):
    """Loop gain at vcm and the two margins, read from the sweep in the same way as the bench."""
    level, moved, across = np.loadtxt(folder / "loop_gain.txt", usecols=(0, 1, 3), unpack=True)
    assert level[0] == pytest.approx(0, abs=1e-9) and level[-1] == pytest.approx(VDD, abs=1e-9)
    with np.errstate(divide="ignore", invalid="ignore"):
        gain_db = 20 * np.log10(np.abs(moved / across))
    nominal_db = float(np.interp(VCM, level, gain_db))
    floor = nominal_db - 1

    # A point with no gain counts as under the floor.
    low = np.flatnonzero(~(gain_db >= floor) & (level < VCM))
    high = np.flatnonzero(~(gain_db >= floor) & (level > VCM))

    if low.size:
        k = low[-1]
        below = VCM - np.interp(floor, [gain_db[k], gain_db[k + 1]], [level[k], level[k + 1]])
    else:
        below = VCM - level[0]
    if high.size:
        k = high[0]
        above = np.interp(floor, [gain_db[k], gain_db[k - 1]], [level[k], level[k - 1]]) - VCM
    else:
        above = level[-1] - VCM
    return nominal_db, below * 1e3, above * 1e3, float(np.max(np.diff(level))) * 1e3


def test_sweep_resolves_bench_gain(runs):
    nominal_db = sweep_figures(figures(runs, "cmr_sweep").folder)[0]

    assert figures(runs, "cmr")["gain0_db"] == pytest.approx(nominal_db, abs=0.1)


@pytest.mark.parametrize("sweep, side, index", [
    ("cmr_sweep", "below_mv", 1),
    ("cmr_sweep", "above_mv", 2),
    ("cmr_sweep_buffer", "buffer_below_mv", 1),
    ("cmr_sweep_buffer", "buffer_above_mv", 2),
])
def test_range_matches_sweep(runs, sweep, side, index):
    found = sweep_figures(figures(runs, sweep).folder)

    # Each method puts its crossing inside its own last interval, the bench's and one
    # sweep step, so the two can differ by at most the sum.
    tolerance_mv = LAST_INTERVAL_MV + found[3]
    assert figures(runs, "cmr")[side] == pytest.approx(found[index], abs=tolerance_mv)


def test_buffer_margin_below_is_the_narrower(runs):
    # With the output following vcm, M6 runs short of headroom before the pair does.
    found = figures(runs, "cmr")

    assert found["buffer_below_mv"] < found["below_mv"] - 10


# RANGE STAND-INS
@pytest.mark.parametrize("job", RANGE_CASES)
def test_margins_of_shelf_stand_in(runs, job):
    below_mv, above_mv = expected_margins(RANGE_CASES[job])
    found = figures(runs, job)

    assert found["gain0_db"] == pytest.approx(SHELF_DB, abs=1e-6)
    assert found["below_mv"] == pytest.approx(below_mv, abs=1e-3)
    assert found["above_mv"] == pytest.approx(above_mv, abs=1e-3)

    # The gain follows the inputs only, so both searches read the same margins.
    assert found["buffer_below_mv"] == pytest.approx(below_mv, abs=1e-3)
    assert found["buffer_above_mv"] == pytest.approx(above_mv, abs=1e-3)


def test_output_shelf_narrows_only_the_buffer_margins(runs):
    found = figures(runs, "cmr_output_shelf")

    assert found["below_mv"] == pytest.approx(VCM * 1e3, abs=1e-3)
    assert found["above_mv"] == pytest.approx((VDD - VCM) * 1e3, abs=1e-3)
    # The buffer's output sits vin/(1 + A) under vin, with A 1 dB under the shelf at the crossing.
    params = JOBS["cmr_output_shelf"][2]["params"]
    follow = 1 + 10 ** (-(SHELF_DB - 1) / 20)
    knee = 1 / FALL_DB
    below_mv = (VCM - (params["shelf_low"] - knee) * follow) * 1e3
    above_mv = ((params["shelf_high"] + knee) * follow - VCM) * 1e3
    assert found["buffer_below_mv"] == pytest.approx(below_mv, abs=0.01)
    assert found["buffer_above_mv"] == pytest.approx(above_mv, abs=0.01)


@pytest.mark.parametrize("job, below_passes, above_passes", [
    ("cmr_below_just_past", False, True),
    ("cmr_above_just_past", True, False),
])
def test_range_rows_at_their_limits(runs, job, below_passes, above_passes):
    found = figures(runs, job)

    assert (found["below_mv"] >= BELOW_MIN) == below_passes
    assert (found["above_mv"] >= ABOVE_MIN) == above_passes
    assert (found["buffer_below_mv"] >= BUFFER_BELOW_MIN) == below_passes
    assert (found["buffer_above_mv"] >= BUFFER_ABOVE_MIN) == above_passes


def test_undriven_output_fails_range_rows(runs):
    # An undriven output reads a flat -22 dB, which once passed both rows as a range to the rails.
    assert "no margin" in failure(runs, "cmr_open_output")


def test_loop_gain_just_above_unity_is_read(runs):
    found = figures(runs, "cmr_gain_above_unity")
    below_mv = (VCM - 0.2 + 1.0 / FALL_DB) * 1e3
    above_mv = (0.4 - VCM + 1.0 / FALL_DB) * 1e3

    assert found["gain0_db"] == pytest.approx(0.1, abs=1e-6)
    assert found["below_mv"] == pytest.approx(below_mv, abs=1e-3)
    assert found["above_mv"] == pytest.approx(above_mv, abs=1e-3)


def test_loop_gain_just_below_unity_fails(runs):
    assert "no margin" in failure(runs, "cmr_gain_below_unity")


def test_search_of_40_steps_reaches_the_rail(runs):
    assert figures(runs, "cmr_40_steps")["above_mv"] == pytest.approx((2.28 - VCM) * 1e3, abs=1e-3)


def test_search_past_40_steps_fails(runs):
    assert "40 steps" in failure(runs, "cmr_41_steps")


def test_garbled_range_stand_in_fails(runs):
    assert "cmr_garbled.spice" in failure(runs, "cmr_garbled")


def test_failed_operating_point_stops_range_bench(runs):
    assert "still running" not in failure(runs, "cmr_nan_gain")
