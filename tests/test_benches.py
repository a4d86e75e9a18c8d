import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from benchruns import NETLIST, bench, case, failure, figures, start
from suwen.sim import corners, spec_rows


TT = corners()["tt"]
CLOAD = TT.params["cload"]
RAMP_90_US = 0.9  # vdd reaches 90 % of its 1 us ramp
BAND = 0.01  # settling band, a fraction of vcm

# STAND-INS
TWO_POLE = {"a0": 1e7, "f1": 1.0, "f2": 1e13, "rout": 3979.0, "rin": 1e4}
THREE_POLE = {"a0": 1e3, "f1": 1e4, "f2": 3e6, "rout": 26526.0, "rin": 1e12}
BELOW_UNITY = {"a0": 0.5, "f1": 1e4, "f2": 1e13, "rout": 3979.0, "rin": 1e12}
WHITE_FAST = {"rnoise": 1e4, "a0": 1e3, "f1": 1e5}
WHITE_SLOW = {"rnoise": 1e4, "a0": 1e3, "f1": 100.0}
DRAW = {"draw": 100e-6}
LATE = {"final": 0.0, "jump": 0.05, "delay": 1e-6, "tau": 2e-6}
JUST_INSIDE = {"final": 0.0099, "jump": -1.0, "delay": 1e-6, "tau": 1e-6}
JUST_OUTSIDE = {"final": 0.0101, "jump": -1.0, "delay": 1e-6, "tau": 1e-6}
STUCK = {"final": 0.05, "jump": 0.0, "delay": 0.0, "tau": 1e-6}
RING_OUT_AT_END = {"swing": 0.1, "ring": 1e6, "ring_phase": math.pi / 2}
RING_IN_AT_END = {"swing": 0.1, "ring": 1e6, "ring_phase": 0.0}


JOBS = {
    # real block, bench and second method
    "ac": (bench("ac"), NETLIST, {}),
    "ac_open_loop": (case("ac_open_loop.sp"), NETLIST, {}),
    "noise": (bench("noise"), NETLIST, {}),
    "noise_density": (case("noise_density.sp"), NETLIST, {}),
    "op": (bench("op"), NETLIST, {}),
    "op_branches": (case("op_branches.sp"), NETLIST, {}),
    "offset": (bench("offset"), NETLIST, {}),
    "offset_open_loop": (case("offset_open_loop.sp"), NETLIST, {}),
    "startup": (bench("startup"), NETLIST, {}),
    "startup_wave": (case("startup_wave.sp"), NETLIST, {}),
    # stand-ins
    "ac_two_pole": (bench("ac"), case("poles.spice"), {"params": TWO_POLE}),
    "ac_three_pole": (bench("ac"), case("poles.spice"), {"params": THREE_POLE}),
    "noise_white_fast": (bench("noise"), case("noisy_input.spice"), {"params": WHITE_FAST}),
    "noise_white_slow": (bench("noise"), case("noisy_input.spice"), {"params": WHITE_SLOW}),
    "op_draw": (bench("op"), case("op_nodes.spice"), {"params": DRAW}),
    "offset_plus": (bench("offset"), case("offset_source.spice"), {"params": {"offset": 2e-3}}),
    "offset_minus": (bench("offset"), case("offset_source.spice"), {"params": {"offset": -2e-3}}),
    "startup_late": (bench("startup"), case("startup_decay.spice"), {"params": LATE}),
    "startup_just_inside": (bench("startup"), case("startup_decay.spice"), {"params": JUST_INSIDE}),
    "startup_just_outside": (bench("startup"), case("startup_decay.spice"), {"params": JUST_OUTSIDE}),
    "startup_ring_out": (bench("startup"), case("startup_ring.spice"), {"params": RING_OUT_AT_END}),
    "startup_ring_in": (bench("startup"), case("startup_ring.spice"), {"params": RING_IN_AT_END}),
    # garbled or missing input
    "missing_netlist": (bench("op"), case("no_such_netlist.spice"), {}),
    "syntax_error": (case("syntax_error.sp"), NETLIST, {}),
    "control_error": (case("control_error.sp"), NETLIST, {}),
    "ac_below_unity": (bench("ac"), case("poles.spice"), {"params": BELOW_UNITY}),
    "startup_stuck": (bench("startup"), case("startup_decay.spice"), {"params": STUCK}),
    "wrong_kit": (bench("op"), NETLIST, {"kit": "nokit"}),
    "hung": (case("hung.sp"), NETLIST, {"wall_seconds": 3}),
}


@pytest.fixture(scope="module")
def runs():
    yield from start(JOBS, TT)


# LOOP GAIN
def open_loop_figures(folder):
    frequency, real, imaginary = np.loadtxt(folder / "open_loop.txt", unpack=True)
    gain = real + 1j * imaginary
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    below = int(np.argmax(magnitude < 1))
    assert below > 0, "open-loop gain never crosses 0 dB"
    span = slice(below - 1, below + 1)
    log_fu = np.interp(0, np.log10(magnitude[span])[::-1], np.log10(frequency[span])[::-1])
    pm = 180 + np.interp(log_fu, np.log10(frequency), phase)
    return 20 * np.log10(magnitude[0]), 10**log_fu / 1e6, pm


def pole_figures(a0, f1, f2, rout, rin):
    divided = a0 * rin / (rin + rout)
    poles = (f1, f2, (rin + rout) / (2 * math.pi * rout * rin * CLOAD))

    def gain(frequency):
        return divided / np.prod([1 + 1j * frequency / pole for pole in poles])

    fu = brentq(lambda frequency: abs(gain(frequency)) - 1, 1, 1e11, xtol=1e-3)
    phase = -sum(math.degrees(math.atan(fu / pole)) for pole in poles)
    return 20 * math.log10(abs(gain(1.0))), fu / 1e6, 180 + phase


def test_loop_gain_matches_open_loop(runs):
    loop = figures(runs, "ac")
    gain_db, ugbw_mhz, pm_deg = open_loop_figures(figures(runs, "ac_open_loop").folder)

    # The open-loop run drives inp with inn grounded, so out is spared the inn gate load
    # and the signal skips the n1 mirror. Together they move fu by about 2 % and the
    # margin by about 3 degrees.
    assert loop["gain_db"] == pytest.approx(gain_db, abs=0.1)
    assert loop["ugbw_mhz"] == pytest.approx(ugbw_mhz, rel=0.05)
    assert loop["pm_deg"] == pytest.approx(pm_deg, abs=4)


@pytest.mark.parametrize("job, poles", [("ac_two_pole", TWO_POLE), ("ac_three_pole", THREE_POLE)])
def test_loop_gain_of_pole_stand_in(runs, job, poles):
    gain_db, ugbw_mhz, pm_deg = pole_figures(**poles)
    loop = figures(runs, job)

    assert loop["gain_db"] == pytest.approx(gain_db, abs=0.05)
    assert loop["ugbw_mhz"] == pytest.approx(ugbw_mhz, rel=0.005)
    assert loop["pm_deg"] == pytest.approx(pm_deg, abs=0.5)


def test_unstable_stand_in_has_negative_margin(runs):
    assert pole_figures(**THREE_POLE)[2] < -5
    assert figures(runs, "ac_three_pole")["pm_deg"] < 0


# NOISE
def input_noise(folder):
    frequency, output = np.loadtxt(folder / "noise.txt", unpack=True)
    gain_frequency, real, imaginary = np.loadtxt(folder / "gain.txt", unpack=True)
    assert np.allclose(frequency, gain_frequency, rtol=1e-9)
    return frequency, output / np.abs(real + 1j * imaginary)


def test_integrated_noise_matches_trapezoid(runs):
    frequency, density = input_noise(figures(runs, "noise_density").folder)
    assert frequency[0] == pytest.approx(1) and frequency[-1] == pytest.approx(1e6)
    total_uv = math.sqrt(np.trapezoid(density**2, frequency)) * 1e6

    assert figures(runs, "noise")["vn_int_uv"] == pytest.approx(total_uv, rel=0.01)


def resistor_noise_nv(ohms):
    return math.sqrt(4 * 1.380649e-23 * (TT.temp + 273.15) * ohms) * 1e9


def test_spot_noise_is_output_noise_over_gain(runs):
    frequency, density = input_noise(figures(runs, "noise_density").folder)
    at_100k = int(np.argmin(np.abs(frequency - 1e5)))
    assert frequency[at_100k] == pytest.approx(1e5, rel=1e-6)

    assert figures(runs, "noise")["vn_100k_nv"] == pytest.approx(density[at_100k] * 1e9, rel=0.01)


@pytest.mark.parametrize(
    "job, stand_in", [("noise_white_fast", WHITE_FAST), ("noise_white_slow", WHITE_SLOW)]
)
def test_spot_noise_of_white_stand_in(runs, job, stand_in):
    # The slow stand-in's closed-loop gain is down to 0.7 at 100 kHz, which tells input
    # noise from output noise.
    expected_nv = resistor_noise_nv(stand_in["rnoise"])
    assert figures(runs, job)["vn_100k_nv"] == pytest.approx(expected_nv, rel=0.002)


def test_integrated_noise_of_white_stand_in(runs):
    total_uv = resistor_noise_nv(WHITE_FAST["rnoise"]) * math.sqrt(1e6 - 1) / 1e3

    assert figures(runs, "noise_white_fast")["vn_int_uv"] == pytest.approx(total_uv, rel=0.002)


def test_integrated_noise_of_slow_stand_in(runs):
    total_uv = resistor_noise_nv(WHITE_SLOW["rnoise"]) * math.sqrt(1e6 - 1) / 1e3

    assert figures(runs, "noise_white_slow")["vn_int_uv"] == pytest.approx(total_uv, rel=0.01)


# OPERATING POINT
def test_supply_current_is_sum_of_branches(runs):
    branches = figures(runs, "op_branches")
    total_ua = branches["tail_ua"] + branches["second_ua"] + branches["bias_ua"]

    assert figures(runs, "op")["idd_ua"] == pytest.approx(total_ua, rel=0.002)


def test_stand_in_supply_current(runs):
    # 100 uA drawn inside, plus the 10 uA bias sink fed through the stand-in's resistor
    assert figures(runs, "op_draw")["idd_ua"] == pytest.approx(110, abs=0.01)


# OFFSET
def test_offset_matches_open_loop(runs):
    transfer = figures(runs, "offset_open_loop").folder / "transfer.txt"
    difference, out, mid = np.loadtxt(transfer, usecols=(0, 1, 3), unpack=True)
    error = out - mid
    above = int(np.argmax(error > 0))
    assert above > 0 and error[-1] > 0, "out never crosses vcm within the sweep"
    to_vcm_mv = np.interp(0, error[above - 1:above + 1], difference[above - 1:above + 1]) * 1e3

    # An offset that lifts the buffer's output is cancelled open loop by the opposite input difference.
    assert figures(runs, "offset")["vos_mv"] == pytest.approx(-to_vcm_mv, abs=0.005)


@pytest.mark.parametrize("job, offset_mv", [("offset_plus", 2.0), ("offset_minus", -2.0)])
def test_offset_sign(runs, job, offset_mv):
    assert figures(runs, job)["vos_mv"] == pytest.approx(offset_mv, abs=0.01)


# START-UP
def last_band_crossing_us(folder):
    time, out, inp = np.loadtxt(folder / "wave.txt", usecols=(0, 1, 3), unpack=True)
    excess = np.abs(out - inp) / (BAND * inp) - 1
    outside = np.flatnonzero(excess >= 0)
    assert 0 < outside[-1] < len(time) - 1, "waveform does not end inside the band"
    last = outside[-1]
    crossing = np.interp(0, [excess[last + 1], excess[last]], [time[last + 1], time[last]])
    return crossing * 1e6


def test_settle_time_matches_waveform(runs):
    startup = figures(runs, "startup")
    crossing_us = last_band_crossing_us(figures(runs, "startup_wave").folder)

    assert startup["t_last"] * 1e6 == pytest.approx(crossing_us, abs=0.01)
    assert startup["settle_us"] == pytest.approx(max(crossing_us - RAMP_90_US, 0), abs=0.01)


def test_late_settling_stand_in(runs):
    settled_us = (LATE["delay"] + LATE["tau"] * math.log(LATE["jump"] / BAND)) * 1e6

    assert figures(runs, "startup_late")["settle_us"] == pytest.approx(settled_us - RAMP_90_US, abs=0.01)


def test_just_inside_band_at_end_settles(runs):
    rise = JUST_INSIDE["tau"] * math.log(-JUST_INSIDE["jump"] / (JUST_INSIDE["final"] + BAND))
    settled_us = (JUST_INSIDE["delay"] + rise) * 1e6
    startup = figures(runs, "startup_just_inside")

    assert startup["settle_us"] == pytest.approx(settled_us - RAMP_90_US, abs=0.01)


def test_just_outside_band_at_end_never_settles(runs):
    startup = figures(runs, "startup_just_outside")

    assert startup["excess_end"] > 1
    assert "settle_us" not in startup


def test_ringing_output_never_settles(runs):
    assert "settle_us" not in figures(runs, "startup_ring_out")


def test_ringing_output_in_band_at_end_never_settles(runs):
    assert "settle_us" not in figures(runs, "startup_ring_in")


# GARBLED OR MISSING INPUT
def test_missing_netlist_fails(runs):
    assert "no_such_netlist.spice" in failure(runs, "missing_netlist")


def test_netlist_syntax_error_fails(runs):
    message = failure(runs, "syntax_error")
    log = re.search(r"log (\S+run\.log)\)", message)
    assert log and Path(log.group(1)).is_file()


def test_control_syntax_error_fails(runs):
    assert "run.log" in failure(runs, "control_error")


def test_loop_gain_that_never_reaches_unity_fails(runs):
    assert "measure" in failure(runs, "ac_below_unity")


def test_output_that_never_enters_band_fails(runs):
    assert "t_last" in failure(runs, "startup_stuck")


def test_unknown_kit_fails(runs):
    assert "nokit" in failure(runs, "wrong_kit")


def test_hung_run_is_stopped(runs):
    assert "still running" in failure(runs, "hung")


# CORES
@pytest.mark.parametrize("count", [1, 2])
def test_cores_are_those_the_process_may_use(count):
    allowed = ",".join(str(core) for core in sorted(os.sched_getaffinity(0))[:count])
    done = subprocess.run(["taskset", "-c", allowed, sys.executable, "-c", "from suwen.sim import cores; print(cores())"],
                          capture_output=True, text=True, check=True)
    assert int(done.stdout) == count


# SIGN-OFF ROWS
def test_rows_of_the_configuration_and_its_limits(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('include = "signoff/miller_ota.limits.toml"\n\n'
                      '[[spec]]\nname = "range_own"\nfigure = "cmr.below_mv"\nmin = 50\n')
    rows = spec_rows(config)

    assert rows["range_own"]["min"] == 50
    assert rows["dc_gain"]["min"] == 55


def test_a_row_named_twice_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('include = "signoff/miller_ota.limits.toml"\n\n'
                      '[[spec]]\nname = "dc_gain"\nfigure = "ac.gain_db"\nmin = 50\n')
    with pytest.raises(ValueError, match="two rows named dc_gain"):
        spec_rows(config)
