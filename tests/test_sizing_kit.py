import functools
import json
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from suwen import record as record_module, spec as specs
from suwen.sizing import miller_ota as sizing
from suwen.studies import prediction
from suwen.tables import store
from suwen.tables.lookup import Tables

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs/miller_ota.toml"
CASES = ROOT / "tests/cases/specs"
VIEWS = (ROOT / "design/miller_ota/sizes.toml", ROOT / "doc/miller_ota/sizing.md")
# Cases that miss, with what was found. They stay in and are listed in doc/miller_ota/prediction.md.
MISSES = {}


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


@functools.lru_cache(maxsize=None)
def checked(case):
    return prediction.check(f"tests/cases/specs/{case}.toml")


@pytest.mark.parametrize("case", ["light_fast", "heavy_slow", "light_slow_quiet", "heavy_fast", "light_fast_load",
                                  "tight_phase_quiet", "heavy_slow_low_current"])
def test_case_sized_and_met_at_tt(case):
    outcome = checked(case)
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
    # The mirror pole is traded rather than screened, so the phase margin that 200 MHz can't hold within
    # the supply current is the row named.
    ("ugbw_200m", "row phase_margin"),
    ("gain_63", "row dc_gain"),
    ("range_cm_low", "row dc_gain can't be met"),
    ("bias_1m", "conditions.bias_current"),
    ("ugbw_1k", "the prediction failed"),
])
def test_infeasible_cases_name_their_row(tmp_path, case, named):
    done, record, report = size_command(CASES / f"{case}.toml", tmp_path)
    assert done.returncode == 1 and done.stderr.startswith("error: ")
    assert named in done.stderr
    if case.startswith("range_"):
        # the screen names the end of a range where the best set's gain is least
        assert "in the buffer at vcm 0.15 V" in done.stderr or "with the output held at an end of its range" in done.stderr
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
    assert done.returncode == 0, done.stderr


# MARGINS AS PREFERENCES
def margins_of(record):
    from suwen.record import load

    return dict(load(record).margins)


def test_case_sized_below_its_margins_names_the_row(tmp_path):
    done, record, report = size_command(CASES / "heavy_fast.toml", tmp_path)
    assert done.returncode == 0, done.stderr
    margins = margins_of(record)
    assert margins["dc_gain"]["sized_to"] < margins["dc_gain"]["asked"]
    assert all(row["reached"] >= 0 for row in margins.values()), margins
    text = report.read_text()
    assert "The margins asked for could not all be held. Below them at their worst points: " in text
    assert "dc_gain" in text.split("Below them at their worst points: ")[1].split("\n")[0]


@pytest.mark.parametrize("case", ["load_5pf", "light_fast"])
def test_case_held_at_full_margins_by_another_choice(tmp_path, case):
    # Both lowered margins with the first choice of gm/ID, and another choice holds them all.
    done, record, report = size_command(CASES / f"{case}.toml", tmp_path)
    assert done.returncode == 0, done.stderr
    margins = margins_of(record)
    assert all(row["sized_to"] == row["asked"] and row["reached"] >= row["asked"] - 1e-9 for row in margins.values())


@pytest.mark.parametrize("case", ["heavy_fast"])
def test_fast_case_lowers_the_gain_margin_and_meets_every_limit(case):
    outcome = checked(case)
    assert not outcome.error, outcome.error
    lowered = [row for row, *_, short in outcome.margins if short]
    assert "dc_gain" in lowered
    assert all(not reached.startswith("-") for _, _, _, reached, _, _ in outcome.margins), outcome.margins


def test_default_holds_every_margin_asked_for():
    margins = margins_of(VIEWS[0])
    assert set(margins) == set(sizing.ROWS)
    for name, row in margins.items():
        assert row["sized_to"] == row["asked"] == sizing.Parameters().margins[name]
        assert row["reached"] >= row["asked"] - 1e-9, name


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
    # The ends of the ranges are held to the share of the margins that the parameters give them.
    context, result = sized
    share = context.parameters.range_share
    assert result.margins == context.parameters.margins
    for name in sizing.ROWS:
        low = sizing.binding(context.spec, name, result.predictions, result.margins, share)
        judged = sizing.judged(context.spec, name, low, result.margins, share)
        assert sizing.met(context.spec, name, judged, result.margins[name]), (name, low.where)


# A listed miss (suwen:sizing_path): the ends of the ranges that one length set's settled passes found stay
# among the loop's points for the sets and choices tried after it, and an end whose gain rests on M7's current
# can then fail a set in its first pass. Sized with its own choice first, the default draws far less.
@pytest.mark.xfail(reason="suwen:sizing_path: the search reaches the default's choice of gm/ID through other "
                          "choices and draws more current than that choice sized first", strict=False)
def test_search_draws_no_more_than_its_choice_sized_first(sized):
    context, result = sized
    style = result.style
    first = sizing.Parameters(pair_gm_id=style.pair_gm_id, mirror_gm_id=style.mirror_gm_id,
                              bias_gm_id=style.bias_gm_id, thermal_share=style.thermal_share)
    alone = sizing.size(sizing.context_for(context.spec, Tables(), first))
    current = lambda found: sizing.worst(context.spec, "supply_current", found.predictions).figures["supply_current"]
    assert current(result) <= current(alone) * 1.05, (current(result), current(alone))


def test_m7_holds_the_least_current(sized):
    # Five per cent less M7 current, with every other size kept, misses the phase margin's goal.
    from dataclasses import replace

    context, result = sized
    assert result.state.source_least
    state = replace(result.state, source_current=result.state.source_current * 0.95)
    sizes, predictions, missed, *_ = sizing.check(context, result.style, state, result.margins)
    assert sizes.source_ng < result.sizes.source_ng
    low = sizing.worst(context.spec, "phase_margin", predictions)
    assert low.figures["phase_margin"] < sizing.goal(context.spec, "phase_margin", result.margins["phase_margin"])
    assert "phase_margin" in missed


def test_one_finger_less_of_m7_misses_a_goal(sized):
    from dataclasses import replace

    context, result = sized
    unit = context.bias_current / result.sizes.bias_ng
    state = replace(result.state, source_current=(result.sizes.source_ng - 1) * unit)
    *_, missed, _, _, _ = sizing.check(context, result.style, state, result.margins)
    assert missed


def test_rz_stays_above_one_over_gm6_with_rppd_low(sized):
    context, result = sized
    for prediction in result.predictions:
        amp = prediction.parts["amp"]
        low = context.passives.resistors["bcs", prediction.where.temperature].ohms(result.sizes.rz_l)
        assert low * amp.driver.gm >= 1.0, prediction.where


def test_record_of_the_run_is_the_committed_one(sized):
    context, result = sized
    assert sizing.record_of(result, "specs/miller_ota.toml") == VIEWS[0].read_text()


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
                                 sizing.Parameters(rz_lengths=(0.5, 2.0), choices=()))
    with pytest.raises(sizing.SizingError, match=r"row phase_margin can't be met: .*binding constraint: Rz must stay "
                                                 r"above 1\.1/gm6, [\d,]+ ohm with rppd at bcs .* more than the "
                                                 r"greatest rppd length of 2 um"):
        sizing.size(context)


def test_rz_held_at_the_greatest_length_lowers_the_phase_margin_and_names_it():
    # With Rz held at 3 um the phase margin can't reach its goal, but its limit can be met.
    # Only the first choice of gm/ID is tried, because another can hold the margins with a shorter Rz.
    context = sizing.context_for(specs.load(SPEC), Tables(), sizing.Parameters(rz_lengths=(0.5, 3.0), choices=()))
    result = sizing.size(context)
    assert result.sizes.rz_l == 3.0 and result.state.rz_bound == "greatest"
    assert result.margins["phase_margin"] < context.parameters.margins["phase_margin"]
    low = sizing.worst(context.spec, "phase_margin", result.predictions)
    assert sizing.met(context.spec, "phase_margin", low.figures["phase_margin"])
    assert sizing.reasons(result)["rz"].startswith("the greatest rppd length")


# NETLIST
def test_netlist_without_schematic_names_it(tmp_path):
    from suwen.views import netlist

    with pytest.raises(netlist.NetlistError, match="miller_ota.sch: xschem wrote no miller_ota subcircuit"):
        netlist.netlist(tmp_path, tmp_path / "out.spice", source="none")
    assert not (tmp_path / "out.spice").exists()




# REVIEW R18 CASES
@pytest.mark.parametrize("first, second", [("temps_hot_first", "temps_hot_last"), ("corners_ff_ss", "corners_ss_ff")])
def test_order_without_tt_or_27_degc_does_not_matter(tmp_path, first, second):
    sized = {}
    for case in (first, second):
        done, record, _ = size_command(CASES / f"{case}.toml", tmp_path / case)
        assert done.returncode == 0, done.stderr
        sized[case] = record.read_text().split("\n", 1)[1]
    assert sized[first] == sized[second]


def test_quiet_block_on_little_current_is_sized(tmp_path):
    done, record, _ = size_command(CASES / "noise_16_i140.toml", tmp_path)
    assert done.returncode == 0, done.stderr
    assert all(row["reached"] >= 0 for row in margins_of(record).values())


def test_gain_reached_with_the_well_on_vdd_is_sized(tmp_path):
    done, record, _ = size_command(CASES / "beyond_reach_gain.toml", tmp_path)
    assert done.returncode == 0, done.stderr
    assert margins_of(record)["dc_gain"]["reached"] >= 0
    assert 'b = "vdd"' in record.read_text().split("[device.m2]")[1].split("[device.")[0]


def test_gain_reached_by_another_pair_gm_id_is_sized(tmp_path):
    done, record, report = size_command(CASES / "gain_61.toml", tmp_path)
    assert done.returncode == 0, done.stderr
    assert margins_of(record)["dc_gain"]["reached"] >= 0
    # another choice of the pair's gm/ID than the first, 17
    text = report.read_text()
    assert "width: gm/ID 17 at tt" not in text
    assert "width: gm/ID 21 at tt, 27 degC" in text or "width: gm/ID 24 at tt, 27 degC" in text


def test_rows_that_hold_their_margins_keep_them(tmp_path):
    # Only the gain, and the rows its miss names, may lose their margins.
    done, record, _ = size_command(CASES / "gain_60_5.toml", tmp_path)
    assert done.returncode == 0, done.stderr
    margins = margins_of(record)
    assert margins["dc_gain"]["sized_to"] < margins["dc_gain"]["asked"]
    for name in ("noise_100k", "supply_current", "offset_3sigma", "startup"):
        assert margins[name]["sized_to"] == margins[name]["asked"], name


def test_tail_headroom_that_no_length_keeps_is_named(tmp_path):
    done, record, report = size_command(CASES / "vcm_05.toml", tmp_path)
    assert done.returncode == 1
    assert "row tail headroom can't be met: best prediction -" in done.stderr
    assert not record.exists() and not report.exists()


def test_longer_tail_that_meets_cmrr_is_taken(tmp_path):
    done, record, report = size_command(CASES / "cmrr_71_3_quiet.toml", tmp_path)
    assert done.returncode == 0, done.stderr
    text = report.read_text()
    assert "cmrr_1k: the bias devices at" in text
    missed = text.split("Stretch rows missed, with their best prediction:")[-1].split("Stretch steps")[0]
    assert "- cmrr_1k:" not in missed


def test_cmrr_met_without_the_longer_tail_takes_no_step(tmp_path):
    done, record, report = size_command(CASES / "cmrr_63_quiet.toml", tmp_path)
    assert done.returncode == 0, done.stderr
    assert "cmrr_1k: the bias devices at" not in report.read_text()


def test_m7_is_least_where_the_phase_margin_covers_one_corner():
    from dataclasses import replace

    context = sizing.context_for(specs.load(CASES / "pm_ss_only.toml"), Tables())
    result = sizing.size(context)
    unit = context.bias_current / result.sizes.bias_ng
    state = replace(result.state, source_current=(result.sizes.source_ng - 1) * unit)
    *_, missed, _, _, _ = sizing.check(context, result.style, state, result.margins, result.state.rz_choice)
    assert missed


# OPERATING RANGES
def test_every_end_of_every_range_is_a_point():
    context = sizing.context_for(specs.load(), Tables())
    points = context.points()
    ends = [where for where in points if not where.nominal]
    assert len(context.points(ranges=False)) == 9 and len(points) == 9 * 9
    assert {where.end for where in ends} == {"vcm 0.25 V", "vcm 0.45 V", "output held at 0.25 V",
                                             "output held 0.25 V below vdd", "load 0.5 pF", "load 4 pF",
                                             "ibias 8 uA", "ibias 12 uA"}
    held = [where for where in ends if where.output is not None and where.corner == "ss"]
    assert sorted(where.output for where in held) == pytest.approx([0.25] * 3 + [0.83] * 3)
    assert all(where.rows == sizing.RANGE_ROWS["bias_current"] for where in ends if where.bias_current)


def test_committed_block_holds_every_range_end_by_prediction():
    spec = specs.load()
    context = sizing.context_for(spec, Tables())
    sizes = sizing.sizes_of(record_module.load(ROOT / "design/miller_ota/sizes.toml"))
    missed = []
    for bias in sizing.evaluate(context, sizes):
        if bias.where.nominal:
            continue
        prediction = sizing.predict(context, sizes, bias.where, bias)
        missed += [(name, bias.where.label, prediction.figures[name]) for name in bias.where.rows
                   if not sizing.met(spec, name, prediction.figures[name])]
    assert missed == []


def test_default_ties_the_pair_well_to_vdd():
    record = record_module.load(ROOT / "design/miller_ota/sizes.toml")
    assert record.devices["m1"].pins["b"] == record.devices["m2"].pins["b"] == "vdd"
