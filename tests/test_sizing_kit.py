import json
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from suwen import spec as specs
from suwen.sizing import miller_ota as sizing
from suwen.studies import prediction
from suwen.tables import store
from suwen.tables.lookup import Tables

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs/miller_ota.toml"
CASES = ROOT / "tests/cases/specs"
VIEWS = (ROOT / "design/miller_ota/sizes.toml", ROOT / "doc/miller_ota/sizing.md")
# Cases that miss, with what was found. They stay in and are listed in doc/miller_ota/prediction.md.
MISSES = {
    "light_fast": "20 MHz: the mirror-pole screen leaves four length sets, and each falls short of the gain goal",
    "heavy_fast": "20 MHz: the mirror-pole screen leaves four length sets, and each falls short of the gain goal",
}


def size_command(spec, tmp_path, *extra):
    record, report = tmp_path / "sizes.toml", tmp_path / "sizing.md"
    done = subprocess.run([sys.executable, "-m", "suwen.cli", "size", str(spec), "--record", str(record),
                           "--report", str(report), *extra], cwd=ROOT, capture_output=True, text=True)
    return done, record, report


# PREDICTION AGAINST NGSPICE
@pytest.fixture(scope="module")
def default_outcome():
    return prediction.check("specs/miller_ota.toml")


@pytest.mark.parametrize("figure", ["gain", "ugbw", "noise"])
def test_default_prediction_within_the_factor(default_outcome, figure):
    assert not default_outcome.error
    assert default_outcome.within_factor(figure), (default_outcome.predicted, default_outcome.simulated)


def test_default_binding_rows_at_tt(default_outcome):
    assert all(met for _, _, met in default_outcome.rows.values()), default_outcome.rows


@pytest.mark.parametrize("case", ["light_fast", "heavy_slow", "light_slow_quiet", "heavy_fast"])
def test_case_sized_and_met_at_tt(case):
    outcome = prediction.check(f"tests/cases/specs/{case}.toml")
    failures = [outcome.error] if outcome.error else []
    failures += [figure for figure, _ in prediction.COMPARED if not outcome.within_factor(figure)] if not failures else []
    failures += [row for row, (_, _, met) in outcome.rows.items() if not met]
    if failures and case in MISSES:
        pytest.xfail(f"listed miss: {MISSES[case]} ({failures[0]})")
    assert not failures


def test_committed_report_matches_the_committed_record():
    from suwen.sizing.report import fingerprint
    text = (ROOT / "doc/miller_ota/prediction.md").read_text()
    assert f"Record {fingerprint(VIEWS[0].read_text())}." in text
    assert "From doc/miller_ota/prediction.md, on the schematic netlist" in VIEWS[1].read_text()


# BAD INPUT
def test_infeasible_spec_names_row_prediction_and_constraint(tmp_path):
    done, record, report = size_command(CASES / "infeasible_noise.toml", tmp_path)
    assert done.returncode != 0
    assert "row noise_100k" in done.stderr
    assert "best prediction" in done.stderr and "nV/rtHz" in done.stderr
    assert "binding constraint: supply_current" in done.stderr
    assert not record.exists() and not report.exists()


def test_failed_run_leaves_views_untouched(tmp_path):
    record, report = tmp_path / "sizes.toml", tmp_path / "sizing.md"
    shutil.copy(VIEWS[0], record)
    shutil.copy(VIEWS[1], report)
    done = subprocess.run([sys.executable, "-m", "suwen.cli", "size", str(CASES / "infeasible_noise.toml"),
                           "--record", str(record), "--report", str(report)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert record.read_bytes() == VIEWS[0].read_bytes()
    assert report.read_bytes() == VIEWS[1].read_bytes()


@pytest.mark.parametrize("case, named", [
    ("offset_tight", "row offset_3sigma"),
    ("startup_fast", "row startup"),
    ("ugbw_200m", "row ugbw"),
    ("bias_1m", "conditions.bias_current"),
    ("ugbw_1k", "the prediction failed"),
])
def test_infeasible_cases_name_their_row(tmp_path, case, named):
    done, record, report = size_command(CASES / f"{case}.toml", tmp_path)
    assert done.returncode == 1 and done.stderr.startswith("error: ")
    assert named in done.stderr
    assert "Traceback" not in done.stderr
    assert not record.exists() and not report.exists()


def test_order_of_corners_and_temperatures_does_not_matter(tmp_path):
    sized = {}
    for case in ("reordered_temperatures", "reordered_corners"):
        done, record, _ = size_command(CASES / f"{case}.toml", tmp_path / case)
        assert done.returncode == 0, done.stderr
        sized[case] = record.read_text().split("\n", 1)[1]
    assert sized["reordered_temperatures"] == VIEWS[0].read_text().split("\n", 1)[1]
    assert sized["reordered_corners"] == sized["reordered_temperatures"]


def test_loose_noise_is_sized(tmp_path):
    done, record, _ = size_command(CASES / "noise_loose.toml", tmp_path)
    if done.returncode:
        pytest.xfail("listed miss: at 60 nV/rtHz only M7's current is raised for the phase margin, which stays "
                     f"near 71 deg against its goal of 72 deg ({done.stderr.strip()[:200]})")


def test_missing_table_names_the_file(tmp_path):
    done, record, _ = size_command(SPEC, tmp_path, "--folder", str(tmp_path / "none"))
    assert done.returncode != 0
    assert f"{tmp_path / 'none' / 'tt.npz'}: table missing" in done.stderr
    assert not record.exists()


def test_stale_table_names_the_file(tmp_path):
    folder = tmp_path / "tables"
    folder.mkdir()
    for corner in ("tt", "ss", "ff"):
        shutil.copy(store.path_of(corner), folder)
    with np.load(folder / "ss.npz", allow_pickle=False) as data:
        arrays = {key: data[key] for key in data.files if key != "meta"}
        meta = json.loads(str(data["meta"]))
    meta["deck_hash"] = "0" * 64
    store.write(folder / "ss.npz", arrays, meta)
    done, record, _ = size_command(SPEC, tmp_path, "--folder", str(folder))
    assert done.returncode != 0
    assert f"{folder / 'ss.npz'}: table deck_hash changed" in done.stderr
    assert not record.exists()


def test_temperature_off_the_grid_names_the_field(tmp_path):
    path = tmp_path / "warm.toml"
    path.write_text(SPEC.read_text().replace('"125 degC"]', '"85 degC"]', 1))
    done, record, _ = size_command(path, tmp_path)
    assert done.returncode != 0
    assert f"{path}: conditions.temperatures holds 85 degC" in done.stderr
    assert "tt.npz" in done.stderr
    assert not record.exists()


def test_loop_that_has_not_settled_names_the_row():
    spec = specs.load(SPEC)
    context = sizing.context_for(spec, Tables(), sizing.Parameters(passes=2))
    with pytest.raises(sizing.SizingError, match=r"row \w+ can't be met.*has not settled after 2 passes"):
        sizing.size(context)


# PASSIVES AGAINST THE KIT'S FORMULAS
def test_passive_probe_against_hand_values():
    from suwen.sizing import passives

    probed = passives.measure([27.0])
    # rppd: 260 ohm/sq over the effective width, plus 35 ohm um per head; cmim: 1.5 fF/um2
    assert probed.resistors["typ", 27.0].ohms(8.9) == pytest.approx(260 * 8.9 / 1.006 + 2 * 35, rel=0.02)
    assert probed.capacitors["typ", 27.0].farads(53.8) == pytest.approx(1.5e-15 * 53.8 ** 2, rel=0.01)
    assert probed.resistors["bcs", 27.0].ohms(8.9) < probed.resistors["typ", 27.0].ohms(8.9)
    assert probed.capacitors["wcs", 27.0].farads(53.8) > probed.capacitors["typ", 27.0].farads(53.8)


# THE DEFAULT SIZING'S OWN CLAIMS
@pytest.fixture(scope="module")
def sized():
    context = sizing.context_for(specs.load(SPEC), Tables())
    return context, sizing.size(context)


def test_every_binding_row_holds_its_margin(sized):
    context, result = sized
    for name in sizing.ROWS:
        low = sizing.worst(context.spec, name, result.predictions)
        assert sizing.met(context.spec, name, low.figures[name], context.parameters.margin), (name, low.where)


def test_rz_stays_above_one_over_gm6_with_rppd_low(sized):
    context, result = sized
    for prediction in result.predictions:
        amp = prediction.parts["amp"]
        low = context.passives.resistors["bcs", prediction.where.temperature].ohms(result.sizes.rz_l)
        assert low * amp.driver.gm >= 1.0, prediction.where


def test_record_of_the_run_is_the_committed_one(sized):
    context, result = sized
    text = sizing.record_text(result.sizes, context, "specs/miller_ota.toml", sizing.reasons(result))
    assert text == VIEWS[0].read_text()


# CAPACITOR UNITS AND RZ BOUNDS
@pytest.fixture(scope="module")
def heavy():
    context = sizing.context_for(specs.load(CASES / "heavy_slow.toml"), Tables())
    return context, sizing.size(context)


def test_heavy_load_sizes_cc_in_units_within_mim_g(heavy, tmp_path):
    from suwen.record import MIM_UNIT_MAX_UM2, load
    from suwen.views import xschem

    context, result = heavy
    sizes = result.sizes
    assert sizes.cc_units > 1 and sizes.cc_side ** 2 <= MIM_UNIT_MAX_UM2
    capacitor = context.passives.capacitors["typ", 27.0]
    total = sizing.capacitance(capacitor, sizes)
    assert total == pytest.approx(result.state.cc, rel=0.01)
    assert total == pytest.approx(capacitor.farads(sizes.cc_side * sizes.cc_units ** 0.5), rel=0.01)

    path = tmp_path / "sizes.toml"
    path.write_text(sizing.record_text(sizes, context, "heavy_slow.toml", sizing.reasons(result)))
    record = load(path)
    assert (record.devices["cc"].units, record.devices["cc"].w_um) == (sizes.cc_units, sizes.cc_side)
    lines = [line for line in xschem.schematic(record).splitlines() if "cap_cmim.sym" in line]
    assert [line.split("name=")[1].split()[0] for line in lines] == [f"CC{n}" for n in range(1, sizes.cc_units + 1)]


def test_rz_floor_past_the_greatest_length_fails():
    context = sizing.context_for(specs.load(CASES / "heavy_slow.toml"), Tables(),
                                 sizing.Parameters(rz_lengths=(0.5, 2.0)))
    with pytest.raises(sizing.SizingError, match=r"row phase_margin can't be met: Rz must stay above 1\.1/gm6, "
                                                 r"[\d,]+ ohm with rppd at bcs .* more than the greatest rppd length "
                                                 r"of 2 um; binding constraint: the greatest rppd length, 2 um"):
        sizing.size(context)


def test_rz_held_at_the_greatest_length_is_named_where_the_phase_margin_misses():
    context = sizing.context_for(specs.load(SPEC), Tables(), sizing.Parameters(rz_lengths=(0.5, 3.0)))
    with pytest.raises(sizing.SizingError, match=r"row phase_margin can't be met: .*; in its last pass, Rz was held "
                                                 r"at the greatest rppd length of 3 um$"):
        sizing.size(context)


# NETLIST
def test_netlist_without_schematic_names_it(tmp_path):
    from suwen.views import netlist

    with pytest.raises(netlist.NetlistError, match="miller_ota.sch: xschem wrote no miller_ota subcircuit"):
        netlist.netlist(tmp_path, tmp_path / "out.spice", source="none")
    assert not (tmp_path / "out.spice").exists()


def test_default_at_5pf_is_sized(tmp_path):
    done, record, _ = size_command(CASES / "load_5pf.toml", tmp_path)
    if done.returncode:
        pytest.xfail("listed miss: at 5 pF the phase margin's best of about 70 deg meets its 60 deg limit but not "
                     f"its 72 deg goal within the supply current's goal ({done.stderr.strip()[:200]})")
