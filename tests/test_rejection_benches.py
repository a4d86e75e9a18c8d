import math

import pytest

from benchruns import NETLIST, bench, case, failure, figures, start
from suwen.sim import corners, spec_rows


TT = corners()["tt"]
CLOAD = TT.params["cload"]
FREQUENCY = 1e3


def row_min(name):
    return spec_rows()[name]["min"]


CMRR_MIN = row_min("cmrr_1k")
PSRR_MIN = row_min("psrr_1k")

# STAND-INS
# The pole at 1 kHz turns the forward gain by 45 degrees at the bench frequency, so the
# loop term of the closed-loop figure is complex.
GAINS = {"a0": 1e4, "f1": 1e3, "rout": 1e3, "acm": 0.5, "add": 3.0}
MARGINS = {"below": -0.1, "above": 0.1}  # dB from the row's limit
SIGNS = {"plus": 1, "minus": -1}


def stand_in(gain, sign, db):
    return {**GAINS, gain: sign * GAINS["a0"] / 10 ** (db / 20)}


CMRR_CASES = {
    f"cmrr_{side}_{polarity}": stand_in("acm", sign, CMRR_MIN + margin)
    for side, margin in MARGINS.items() for polarity, sign in SIGNS.items()
}
PSRR_CASES = {
    f"psrr_{side}_{polarity}": stand_in("add", sign, PSRR_MIN + margin)
    for side, margin in MARGINS.items() for polarity, sign in SIGNS.items()
}


MISSING = case("cmrr_psrr_missing.spice")
BROKEN = {
    "no_ibias": case("cmrr_psrr_no_ibias.spice"),
    "syntax_error": case("cmrr_psrr_syntax_error.spice"),
    "missing": MISSING,
    "dead_output": case("cmrr_psrr_dead_output.spice"),
}

JOBS = {
    # real block, bench and second method
    "cmrr": (bench("cmrr"), NETLIST, {}),
    "psrr": (bench("psrr"), NETLIST, {}),
    "cmrr_open_loop": (case("cmrr_open_loop.sp"), NETLIST, {}),
    "psrr_open_loop": (case("psrr_open_loop.sp"), NETLIST, {}),
    # stand-ins
    **{name: (bench("cmrr"), case("cmrr_psrr_gains.spice"), {"params": gains})
       for name, gains in CMRR_CASES.items()},
    **{name: (bench("psrr"), case("cmrr_psrr_gains.spice"), {"params": gains})
       for name, gains in PSRR_CASES.items()},
    # garbled or missing input
    **{f"{row}_{fault}": (bench(row), netlist, {"params": GAINS})
       for row in ("cmrr", "psrr") for fault, netlist in BROKEN.items()},
}


@pytest.fixture(scope="module")
def runs():
    yield from start(JOBS, TT)


def db(value):
    return 20 * math.log10(abs(value))


# SECOND METHOD
def gain(values, name):
    return complex(values[f"{name}_re"], values[f"{name}_im"])


def open_loop(runs):
    common = figures(runs, "cmrr_open_loop")
    supply = figures(runs, "psrr_open_loop")
    assert gain(supply, "ad") == pytest.approx(gain(common, "ad"), rel=1e-5)
    return gain(common, "ad"), gain(common, "acm"), gain(supply, "add")


def loop_term_db(ad, acm):
    # Closed, both benches read |1 + Ad - Acm| where the ratio has |Ad|, and the two
    # magnitudes differ by at most 1 + |Acm|.
    return -20 * math.log10(1 - (1 + abs(acm)) / abs(ad))


# The closed-loop bench also loads out with the M1 gate, which the open-loop run hides
# behind the inductor. The allowance covers that and the printed digits.
PRINTED_DB = 0.002


def test_cmrr_matches_open_loop(runs):
    ad, acm, _ = open_loop(runs)
    tolerance = loop_term_db(ad, acm) + PRINTED_DB
    assert tolerance < 0.05

    assert figures(runs, "cmrr")["cmrr_1k_db"] == pytest.approx(db(ad) - db(acm), abs=tolerance)


def test_psrr_matches_open_loop(runs):
    ad, acm, add = open_loop(runs)
    tolerance = loop_term_db(ad, acm) + PRINTED_DB
    assert tolerance < 0.05

    assert figures(runs, "psrr")["psrr_1k_db"] == pytest.approx(db(ad) - db(add), abs=tolerance)


def test_closed_loop_from_open_loop(runs):
    ad, acm, add = open_loop(runs)
    loop = 1 + ad - acm

    assert figures(runs, "cmrr")["cmrr_1k_db"] == pytest.approx(db(loop) - db(acm), abs=PRINTED_DB)
    assert figures(runs, "psrr")["psrr_1k_db"] == pytest.approx(db(loop) - db(add), abs=PRINTED_DB)


# STAND-INS
def stand_in_outputs(a0, f1, rout, acm, add):
    """Output of each bench for a unit source, in closed loop."""
    forward = 1 / ((1 + 1j * FREQUENCY / f1) * (1 + 2j * math.pi * FREQUENCY * rout * CLOAD))
    loop = 1 + forward * (a0 - acm / 2)
    return forward * acm / loop, forward * add / loop


@pytest.mark.parametrize("job", CMRR_CASES)
def test_cmrr_of_stand_in(runs, job):
    gains = CMRR_CASES[job]
    ratio_db = db(gains["a0"] / gains["acm"])
    expected_db = -db(stand_in_outputs(**gains)[0])
    assert expected_db == pytest.approx(ratio_db, abs=0.01)

    cmrr_db = figures(runs, job)["cmrr_1k_db"]
    assert cmrr_db == pytest.approx(expected_db, abs=1e-4)
    assert (cmrr_db >= CMRR_MIN) == ("above" in job)


@pytest.mark.parametrize("job", PSRR_CASES)
def test_psrr_of_stand_in(runs, job):
    gains = PSRR_CASES[job]
    ratio_db = db(gains["a0"] / gains["add"])
    expected_db = -db(stand_in_outputs(**gains)[1])
    assert expected_db == pytest.approx(ratio_db, abs=0.01)

    psrr_db = figures(runs, job)["psrr_1k_db"]
    assert psrr_db == pytest.approx(expected_db, abs=1e-4)
    assert (psrr_db >= PSRR_MIN) == ("above" in job)


@pytest.mark.parametrize("row, side", [(row, side) for row in ("cmrr", "psrr") for side in MARGINS])
def test_negative_gain_reads_as_positive(runs, row, side):
    # Only acm enters the loop, as acm/2 beside a0, so its sign moves the figure by under 0.001 dB.
    plus = figures(runs, f"{row}_{side}_plus")[f"{row}_1k_db"]
    minus = figures(runs, f"{row}_{side}_minus")[f"{row}_1k_db"]

    assert minus == pytest.approx(plus, abs=0.002)


# GARBLED OR MISSING INPUT
@pytest.mark.parametrize("row", ["cmrr", "psrr"])
def test_stand_in_without_ibias_fails(runs, row):
    assert "Too many parameters" in failure(runs, f"{row}_no_ibias")


@pytest.mark.parametrize("row", ["cmrr", "psrr"])
def test_stand_in_syntax_error_fails(runs, row):
    assert "syntax error" in failure(runs, f"{row}_syntax_error")


@pytest.mark.parametrize("row", ["cmrr", "psrr"])
def test_missing_netlist_fails(runs, row):
    assert not MISSING.exists()
    assert f"no such netlist {MISSING}" in failure(runs, f"{row}_missing")


@pytest.mark.parametrize("row", ["cmrr", "psrr"])
def test_dead_output_fails(runs, row):
    # ngspice refuses db of an exact zero, so the figure is never printed as inf.
    message = failure(runs, f"{row}_dead_output")
    assert "argument out of range for db" in message
    assert f"{row}_1k_db =" not in message
