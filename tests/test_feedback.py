import pytest

from benchruns import NETLIST, case, start, figures
from suwen import record as records, spec as specs
from suwen.sim import corners
from suwen.sizing import miller_ota as sizing
from suwen.tables.lookup import Tables

TT = corners()["tt"]
RECORD = NETLIST.parents[2] / "design" / "miller_ota" / "sizes.toml"

JOBS = {
    "cin": (case("inverting_cin.sp"), NETLIST, {}),
    # a feedback resistor of 1 MOhm, where the admittance of the resistors is ten times smaller
    "cin_1meg": (case("inverting_cin.sp"), NETLIST, {"params": {"rf": 1e6}}),
}


@pytest.fixture(scope="module")
def runs():
    yield from start(JOBS, TT)


@pytest.fixture(scope="module")
def predicted():
    context = sizing.context_for(specs.load(), Tables())
    sizes = sizing.sizes_of(records.load(RECORD))
    where = sizing.Where("tt", TT.temp, TT.vdd)
    return sizing.input_capacitance(context, sizes, sizing.operating_point(context, sizes, where)) * 1e12


# The tool's input capacitance is meant to lie a little above the circuit's, because a feedback
# capacitor too large only adds phase lead.
def test_input_capacitance_against_simulation(runs, predicted):
    measured = figures(runs, "cin")["cin_100k_pf"]
    assert measured * 0.95 <= predicted <= measured * 1.25, (predicted, measured)


def test_input_capacitance_does_not_hang_on_the_resistors(runs):
    assert figures(runs, "cin_1meg")["cin_100k_pf"] == pytest.approx(figures(runs, "cin")["cin_100k_pf"], rel=0.05)


def test_record_holds_the_input_capacitance_at_its_largest():
    record = records.load(RECORD)
    assert record.feedback is not None, f"{RECORD} has no [feedback] table"
    context = sizing.context_for(specs.load(), Tables())
    sizes = sizing.sizes_of(record)
    farads, where = sizing.feedback(context, sizes, sizing.evaluate(context, sizes))
    assert record.feedback["input_capacitance_pf"] == pytest.approx(farads * 1e12, abs=1e-4)
    assert record.feedback["at"] == where.label


def test_holding_resistor_is_the_swing_benchs():
    import re
    deck = (NETLIST.parents[2] / "benches" / "miller_ota" / "swing.sp").read_text()
    found = re.search(r"^rf\s+\S+\s+\S+\s+([0-9.]+)meg\s*$", deck, re.MULTILINE)
    assert found, "no feedback resistor rf in swing.sp, in meg"
    assert float(found.group(1)) * 1e6 == sizing.HOLDING_OHMS
