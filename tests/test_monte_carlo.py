import math
import shutil
import subprocess
from pathlib import Path

import pytest

import numpy as np

from suwen.sim import kit_root
from suwen.studies.monte_carlo import (GDS_PARAM, MonteCarloError, Point, Sample, Statistics, Value, agree,
                                       bench_deck, check_tail, configured_point, gds_resistance, gds_study,
                                       kit_mismatch, least_point, least_tail, matched_points, nine_points, op_deck,
                                       pair_device, read_samples, read_tails, read_values, same_draw, same_matched,
                                       judged, select, signoff_sim, statistics, where_least, with_resistor)

CASES = Path(__file__).resolve().parent / "cases"
TT27 = Point("tt", 27.0)
FF_COLD = Point("ff", -40.0)
FF_HOT = Point("ff", 125.0)


def run_tree(folder, samples=range(1, 6)):
    """A signoff sim folder of the five-sample offset run, as signoff lays it out."""
    (folder / "spec").mkdir(parents=True)
    shutil.copy(CASES / "mc_run" / "values.csv", folder / "spec" / "values.csv")
    for number in samples:
        run = folder / "spec" / "offset" / f"tt_temp_27.0_sample_{number}"
        run.mkdir(parents=True)
        shutil.copy(CASES / "mc_run" / f"sample_{number}.sp", run / "run.sp")
        shutil.copy(CASES / "mc_run" / f"sample_{number}.out", run / "run.log")
    return folder


# VALUES.CSV
def test_good_values_of_a_mismatch_run():
    values = read_values(CASES / "mc_values_cmrr.csv", samples=40)
    assert [value.row for value in values] == ["cmrr_1k", "cmrr_1k_mismatch", "cmrr_1k_mismatch"]
    assert values[0] == Value("cmrr_1k", Point("ff", 125.0), 63.226212755, "dB")
    assert {value.point for value in values} == {Point("ff", 125.0)}
    assert [value.samples for value in values] == [0, 40, 40]
    assert values[1].value == pytest.approx(60.908498372343246)


def test_good_values_of_a_matched_run():
    values = read_values(CASES / "mc_values_matched.csv")
    assert len(select(values, "cmrr_1k", "case")) == 9
    assert len(matched_points(values, "psrr_1k", "case")) == 9


@pytest.mark.parametrize("case, words", [
    ("mc_values_garbled.csv", "line 3: garbled"),
    ("mc_values_no_value.csv", "no column 'value'"),
    ("mc_values_nan.csv", "line 4: field value: 'nan' is not a number"),
    ("mc_values_word.csv", "line 2: field value: 'failed' is not a number"),
])
def test_bad_values_fail_naming_file_and_field(case, words):
    with pytest.raises(MonteCarloError, match=case) as error:
        read_values(CASES / case, samples=40)
    assert words in str(error.value)


def test_fewer_samples_than_asked_fail():
    with pytest.raises(MonteCarloError, match=r"line 2: field where: 5 samples where 40 were asked for"):
        read_values(CASES / "mc_values_five.csv", samples=40)


@pytest.mark.parametrize("asked", [39, 41])
def test_a_count_just_off_the_one_asked_fails(asked):
    with pytest.raises(MonteCarloError, match=f"40 samples where {asked} were asked for"):
        read_values(CASES / "mc_values_cmrr.csv", samples=asked)


def test_missing_values_fail(tmp_path):
    with pytest.raises(MonteCarloError, match="values.csv: missing"):
        read_values(tmp_path / "values.csv")


def test_a_matched_run_without_sampled_lines_fails_when_samples_are_asked():
    values = read_values(CASES / "mc_values_matched.csv", samples=40)
    with pytest.raises(MonteCarloError, match="no sampled line of row cmrr_1k"):
        select(values, "cmrr_1k", "case", sampled=True)


def test_a_missing_point_of_the_nine_fails(tmp_path):
    lines = (CASES / "mc_values_matched.csv").read_text().splitlines()
    path = tmp_path / "values.csv"
    path.write_text("\n".join(line for line in lines if not line.startswith("psrr_1k,ss temp=27.0")) + "\n")
    with pytest.raises(MonteCarloError, match="row psrr_1k has no value at ss, 27 degC"):
        matched_points(read_values(path), "psrr_1k", path)


# SAMPLE RUNS
def test_samples_reproduce_the_lines_of_signoff(tmp_path):
    folder = run_tree(tmp_path / "run")
    samples = read_samples(folder, "offset", "vos_mv", TT27, 5)
    assert [sample.seed for sample in samples] == [1, 2, 3, 4, 5]
    assert samples[0].value == pytest.approx(0.31139080954)
    path = folder / "spec" / "values.csv"
    agree(samples, select(read_values(path, 5), "offset_3sigma", path, sampled=True), path, "offset_3sigma")


def test_samples_that_disagree_with_signoff_fail(tmp_path):
    folder = run_tree(tmp_path / "run")
    path = folder / "spec" / "values.csv"
    four = read_samples(folder, "offset", "vos_mv", TT27, 5)[:4]
    with pytest.raises(MonteCarloError, match="row offset_3sigma: sample logs give"):
        agree(four, select(read_values(path, 5), "offset_3sigma", path, sampled=True), path, "offset_3sigma")


def test_agree_without_two_lines_fails():
    with pytest.raises(MonteCarloError, match="row offset_3sigma: 1 sampled lines where 2 were expected"):
        agree([Sample(1, 1, 1.0), Sample(2, 2, 2.0)], [Value("offset_3sigma", TT27, 0.1, "mV", "3sigma", 5)], "case",
              "offset_3sigma")


# ROWS JUDGED ON EVERY SAMPLE
FF_HOT_SAMPLES = [Sample(1, 1, 63.278452789), Sample(2, 2, 64.03486227), Sample(3, 3, 63.675982871)]


def test_lines_of_every_sample_are_read():
    values = read_values(CASES / "mc_values_every_sample.csv", 3)
    sampled = select(values, "cmrr_1k_mismatch", "case", sampled=True)
    assert [(value.sample, value.value) for value in sampled] == [(1, 63.278452789), (2, 64.03486227), (3, 63.675982871)]
    agree(FF_HOT_SAMPLES, sampled, "case", "cmrr_1k_mismatch")


def test_a_sample_line_past_the_count_fails():
    with pytest.raises(MonteCarloError, match="line 5: field where: sample 3 where 2 were asked for"):
        read_values(CASES / "mc_values_every_sample.csv", 2)


@pytest.mark.parametrize("logs, message", [
    (FF_HOT_SAMPLES[:2], r"samples \[1, 2, 3\] in values.csv against 2 sample logs"),
    ([*FF_HOT_SAMPLES[:2], Sample(3, 3, 63.7)], "sample 3 reads 63.7 in its log and 63.676 in values.csv"),
])
def test_sample_lines_that_disagree_with_the_logs_fail(logs, message):
    sampled = select(read_values(CASES / "mc_values_every_sample.csv", 3), "cmrr_1k_mismatch", "case", sampled=True)
    with pytest.raises(MonteCarloError, match=message):
        agree(logs, sampled, "case", "cmrr_1k_mismatch")


def test_the_judged_figure_follows_the_row():
    rows = {"every": {"figure": "cmrr.cmrr_1k_db"}, "three": {"statistic": "3sigma"}, "mean": {"statistic": "mean"}}
    assert judged(rows, "every") == ("least", "the least sample")
    assert judged(rows, "three") == ("low", "mean - 3 sigma")
    with pytest.raises(MonteCarloError, match="row mean: statistic 'mean' has no low tail"):
        judged(rows, "mean")
    with pytest.raises(MonteCarloError, match="no row absent"):
        judged(rows, "absent")


def test_a_missing_sample_fails(tmp_path):
    folder = run_tree(tmp_path / "run", samples=(1, 2, 4, 5))
    with pytest.raises(MonteCarloError, match="4 of 5 samples at tt, 27 degC .first missing: sample 3."):
        read_samples(folder, "offset", "vos_mv", TT27, 5)


def test_more_samples_than_asked_fail(tmp_path):
    folder = run_tree(tmp_path / "run")
    with pytest.raises(MonteCarloError, match="sample 5 at tt, 27 degC where 4 were asked for"):
        read_samples(folder, "offset", "vos_mv", TT27, 4)


def test_a_log_without_its_figure_fails(tmp_path):
    folder = run_tree(tmp_path / "run")
    log = folder / "spec" / "offset" / "tt_temp_27.0_sample_2" / "run.log"
    log.write_text(log.read_text().replace("vos_mv = -1.416186997e-01", "Error: no such vector vos_mv"))
    with pytest.raises(MonteCarloError, match="sample_2/run.log: 0 lines of vos_mv"):
        read_samples(folder, "offset", "vos_mv", TT27, 5)


def test_a_log_with_a_non_number_fails(tmp_path):
    folder = run_tree(tmp_path / "run")
    log = folder / "spec" / "offset" / "tt_temp_27.0_sample_4" / "run.log"
    log.write_text(log.read_text().replace("-2.561140205e-02", "nan"))
    with pytest.raises(MonteCarloError, match="sample_4/run.log: vos_mv: 'nan' is not a number"):
        read_samples(folder, "offset", "vos_mv", TT27, 5)


def test_a_deck_without_its_seed_fails(tmp_path):
    folder = run_tree(tmp_path / "run")
    deck = folder / "spec" / "offset" / "tt_temp_27.0_sample_1" / "run.sp"
    deck.write_text(deck.read_text().replace("seed=1 ", ""))
    with pytest.raises(MonteCarloError, match="sample_1/run.sp: 0 seeds"):
        read_samples(folder, "offset", "vos_mv", TT27, 5)


# STATISTICS
def test_statistics_against_a_written_out_calculation():
    stats = statistics([4.0, 1.0, 10.0, 3.0, 2.0])

    # mean 20/5 = 4, squares 0 + 9 + 36 + 1 + 4 = 50 over n - 1 = 4
    sigma = math.sqrt(50 / 4)
    assert stats.count == 5
    assert stats.mean == pytest.approx(4.0)
    assert stats.sigma == pytest.approx(sigma)
    assert stats.low == pytest.approx(4.0 - 3 * sigma)
    assert stats.high == pytest.approx(4.0 + 3 * sigma)
    assert (stats.least, stats.greatest) == (1.0, 10.0)


def test_one_sample_has_no_sigma():
    with pytest.raises(MonteCarloError, match="1 samples"):
        statistics([63.2])


# POINTS
@pytest.mark.parametrize("order", [1, -1])
def test_least_point_in_both_orders(order):
    values = [Value("cmrr_1k", Point("ff", 125.0), 63.23, "dB"), Value("cmrr_1k", Point("tt", 125.0), 63.24, "dB")]
    assert least_point(values[::order]).point == Point("ff", 125.0)


def test_least_point_of_a_real_matched_run():
    values = read_values(CASES / "mc_values_matched.csv")
    assert least_point(select(values, "cmrr_1k", "case")).point == Point("ff", 125.0)
    assert least_point(select(values, "psrr_1k", "case")).point == Point("ss", -40.0)


ROWS = {"cmrr_1k_mismatch": {"figure": "cmrr.cmrr_1k_db", "samples": 40, "corners": ["ff"], "at": {"temp": [-40]}},
        "two_points": {"figure": "cmrr.cmrr_1k_db", "samples": 40, "corners": ["ff", "ss"], "at": {"temp": [125]}}}


def tails_of(lows, count=40, sigma=1.0):
    """Statistics at the nine points, mean - 3 sigma at 70 dB unless lows says otherwise."""
    tails = {}
    for point in nine_points():
        low = lows.get(point, 70.0)
        mean = low + 3 * sigma
        tails[point] = Statistics(count, mean, sigma, mean - 2 * sigma, mean + 2 * sigma)
    return tails


def test_a_row_of_two_points_or_none_fails():
    with pytest.raises(MonteCarloError, match="row two_points: fields corners and at.temp must name one point"):
        configured_point(ROWS, "two_points")
    with pytest.raises(MonteCarloError, match="no row absent_mismatch"):
        configured_point(ROWS, "absent_mismatch")


# TAILS AT THE NINE POINTS
@pytest.mark.parametrize("cold, hot, least", [(60.28, 60.91, FF_COLD), (60.91, 60.28, FF_HOT)])
def test_least_tail_in_both_orders(cold, hot, least):
    assert least_tail(tails_of({FF_COLD: cold, FF_HOT: hot}), 40, "cmrr_1k_mismatch") == least


@pytest.mark.parametrize("cold, hot, least", [(61.31, 61.9, FF_COLD), (61.9, 61.31, FF_HOT)])
def test_least_sample_in_both_orders(cold, hot, least):
    tails = tails_of({})
    for point, figure in ((FF_COLD, cold), (FF_HOT, hot)):
        tails[point] = Statistics(40, 75.0, 4.0, figure, 90.0)
    assert least_tail(tails, 40, "cmrr_1k_mismatch", judge="least") == least

    # mean - 3 sigma is 63 dB at both, so the pick is the least sample's alone
    assert {tails[FF_COLD].low, tails[FF_HOT].low} == {63.0}


def test_a_row_judged_on_every_sample_fails_away_from_its_least_sample():
    tails = tails_of({})
    tails[FF_COLD] = Statistics(40, 75.0, 5.0, 76.4, 118.0)
    tails[FF_HOT] = Statistics(40, 63.3, 0.8, 61.3, 65.6)
    with pytest.raises(MonteCarloError) as error:
        check_tail("cmrr_1k_mismatch", FF_COLD, tails, 40, "dB", judge="least", label="the least sample")
    assert "runs at ff, -40 degC, where the least sample of 40 samples is 76.40 dB" in str(error.value)
    assert "reads least at ff, 125 degC (61.30 dB)" in str(error.value)
    assert check_tail("cmrr_1k_mismatch", FF_HOT, tails, 40, "dB", judge="least", label="the least sample") == FF_HOT


def test_the_check_follows_the_statistic_where_the_matched_figure_reads_least_elsewhere():
    matched = select(read_values(CASES / "mc_values_matched.csv"), "cmrr_1k", "case")
    assert least_point(matched).point == FF_HOT
    tails = tails_of({FF_COLD: 60.28, FF_HOT: 60.91})
    assert check_tail("cmrr_1k_mismatch", configured_point(ROWS, "cmrr_1k_mismatch"), tails, 40, "dB") == FF_COLD


def test_a_row_away_from_its_least_tail_fails_naming_both_points_and_figures():
    tails = tails_of({FF_COLD: 60.28, FF_HOT: 60.91})
    with pytest.raises(MonteCarloError) as error:
        check_tail("cmrr_1k_mismatch", FF_HOT, tails, 40, "dB")
    assert "row cmrr_1k_mismatch runs at ff, 125 degC, where mean - 3 sigma of 40 samples is 60.91 dB" in str(error.value)
    assert "reads least at ff, -40 degC (60.28 dB)" in str(error.value)


@pytest.mark.parametrize("count", [39, 41])
def test_a_point_with_another_count_fails(count):
    tails = tails_of({FF_COLD: 60.28})
    tails[Point("ss", 27.0)] = Statistics(count, 80.0, 1.0, 78.0, 82.0)
    with pytest.raises(MonteCarloError, match=f"row cmrr_1k_mismatch: {count} samples at ss, 27 degC where 40 are needed"):
        check_tail("cmrr_1k_mismatch", FF_COLD, tails, 40, "dB")


def test_a_missing_point_of_the_tails_fails():
    tails = tails_of({FF_COLD: 60.28})
    del tails[Point("tt", 125.0)]
    with pytest.raises(MonteCarloError, match="row cmrr_1k_mismatch: no samples at tt, 125 degC"):
        check_tail("cmrr_1k_mismatch", FF_COLD, tails, 40, "dB")


def test_a_row_off_the_nine_points_fails():
    with pytest.raises(MonteCarloError, match="runs at tt, 85 degC, which is not one of the nine points"):
        check_tail("cmrr_1k_mismatch", Point("tt", 85.0), tails_of({}), 40, "dB")


def tails_tree(folder, count=3, skip=None):
    """A signoff sim folder of the cmrr bench with count samples at each of the nine points."""
    lines = ["row,where,value,unit,netlist"]
    for index, point in enumerate(nine_points()):
        values = [70.0 + index + 0.25 * number * number for number in range(1, count + 1)]
        for number, value in enumerate(values, start=1):
            if (point, number) == skip:
                continue
            run = folder / "spec" / "cmrr" / f"{point.corner}_temp_{point.temp:.1f}_sample_{number}"
            run.mkdir(parents=True)
            (run / "run.sp").write_text(f"* cmrr\n.option seed={number} rshunt=1e12\n")
            (run / "run.log").write_text(f"No. of Data Rows : 1\ncmrr_1k_db = {value:.10e}\n")
        mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
        where = f'"{point.corner} temp={point.temp:.1f}, 3sigma of {count} samples"'
        lines += [f"cmrr_1k_mismatch,{where},{mean - 3 * sigma!r},dB,layout",
                  f"cmrr_1k_mismatch,{where},{mean + 3 * sigma!r},dB,layout"]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return folder / "spec" / "values.csv"


def test_tails_of_a_run_tree(tmp_path):
    path = tails_tree(tmp_path)
    tails = read_tails(tmp_path, "cmrr", "cmrr_1k_db", "cmrr_1k_mismatch", read_values(path, 3), path, 3)
    assert set(tails) == set(nine_points())
    assert [sample.value for sample in tails[Point("tt", -40.0)]] == pytest.approx([70.25, 71.0, 72.25])
    assert [sample.seed for sample in tails[FF_HOT]] == [1, 2, 3]


def test_a_point_of_the_tree_short_of_a_sample_fails(tmp_path):
    path = tails_tree(tmp_path, skip=(Point("ss", 27.0), 2))
    with pytest.raises(MonteCarloError, match="2 of 3 samples at ss, 27 degC .first missing: sample 2."):
        read_tails(tmp_path, "cmrr", "cmrr_1k_db", "cmrr_1k_mismatch", read_values(path, 3), path, 3)


def test_a_point_without_its_lines_in_values_fails(tmp_path):
    path = tails_tree(tmp_path)
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if "ss temp=125.0" not in line))
    with pytest.raises(MonteCarloError, match="row cmrr_1k_mismatch at ss, 125 degC: 0 sampled lines where 2"):
        read_tails(tmp_path, "cmrr", "cmrr_1k_db", "cmrr_1k_mismatch", read_values(path, 3), path, 3)


def test_matched_lines_of_the_sampled_run_against_the_matched_run():
    values = read_values(CASES / "mc_values_cmrr.csv", samples=40)
    same_matched({FF_HOT: 63.226212767}, values, "cmrr_1k", "case")
    with pytest.raises(MonteCarloError, match="row cmrr_1k at ff, 125 degC reads 63.2262, the matched run 63.3"):
        same_matched({FF_HOT: 63.3}, values, "cmrr_1k", "case")
    with pytest.raises(MonteCarloError, match="0 lines of row cmrr_1k at ff, -40 degC"):
        same_matched({FF_COLD: 84.4}, values, "cmrr_1k", "case")


def test_same_draw_of_two_runs():
    first = [Sample(1, 1, 61.5), Sample(2, 2, 63.0)]
    same_draw(first, [Sample(1, 1, 61.5), Sample(2, 2, 63.0)], "case")

    # Two extractions of the layout, seed 28 at ff, -40 degC
    same_draw([Sample(1, 28, 118.72391768)], [Sample(1, 28, 118.72391459)], "case")
    same_draw(first, [Sample(1, 1, 61.5), Sample(2, 2, 63.0 * (1 + 0.9e-6))], "case")
    with pytest.raises(MonteCarloError, match="sample 2 reads 63 .seed 2."):
        same_draw(first, [Sample(1, 1, 61.5), Sample(2, 2, 63.0 * (1 + 1.1e-6))], "case")
    with pytest.raises(MonteCarloError, match="sample 2 reads 63 .seed 2. against 63.01 .seed 2."):
        same_draw(first, [Sample(1, 1, 61.5), Sample(2, 2, 63.01)], "case")
    with pytest.raises(MonteCarloError, match="sample 1 reads 61.5 .seed 1. against 61.5 .seed 7."):
        same_draw(first, [Sample(1, 7, 61.5), Sample(2, 2, 63.0)], "case")
    with pytest.raises(MonteCarloError, match="2 samples against 1"):
        same_draw(first, first[:1], "case")


def test_the_note_names_both_least_points_when_they_differ():
    matched = {row: {point: 80.0 for point in nine_points()} for row in ("cmrr_1k", "psrr_1k")}
    tails = {"cmrr_1k": {"stats": tails_of({FF_COLD: 60.28, FF_HOT: 60.91}), "point": FF_COLD, "matched_least": FF_HOT},
             "psrr_1k": {"stats": tails_of({Point("ss", -40.0): 75.4}), "point": Point("ss", -40.0),
                         "matched_least": Point("ss", -40.0)}}
    text = " ".join(where_least(matched, tails))
    assert "cmrr_1k reads least matched at ff, 125 degC (80.00 dB), but mean - 3 sigma reads least at ff, -40 degC" in text
    assert "psrr_1k reads least at ss, -40 degC, both matched and by mean - 3 sigma." in text


# OUTPUT CONDUCTANCE OF THE PAIR
@pytest.mark.parametrize("change, resistance", [(0.03, 1 / (0.03 * 2.5e-6)), (-0.03, -1 / (0.03 * 2.5e-6))])
def test_resistor_of_a_gds_change(change, resistance):
    # 1 / (0.03 * 2.5 uS) = 13.33 Mohm, negative for -3 %
    assert gds_resistance(2.5e-6, change) == pytest.approx(resistance)
    assert abs(gds_resistance(2.5e-6, change)) == pytest.approx(13.333333e6)


@pytest.mark.parametrize("gds, change", [(0.0, 0.03), (-2.5e-6, 0.03), (math.nan, 0.03), (2.5e-6, 0.0)])
def test_a_resistor_of_no_gds_or_no_change_fails(gds, change):
    with pytest.raises(MonteCarloError, match="is not a"):
        gds_resistance(gds, change)


@pytest.mark.parametrize("device, nodes", [("XM1", "n1 tail"), ("XM2", "x tail")])
def test_the_resistor_lands_inside_the_subcircuit_across_drain_and_source(device, nodes):
    text = (CASES / "mc_pair.spice").read_text()
    lines = with_resistor(text, "miller_ota", device, "case").splitlines()
    added = [line for line in lines if line not in text.splitlines()]
    assert added == [f"rgds_{device.lower()} {nodes} {{{GDS_PARAM}}}"]
    start = lines.index(".subckt miller_ota vdd vss inp inn out ibias")
    end = start + lines[start:].index(".ends")
    assert start < lines.index(added[0]) < end
    assert lines[:4] == text.splitlines()[:4]


def test_the_resistor_follows_the_continuation_of_its_device():
    lines = with_resistor((CASES / "mc_pair.spice").read_text(), "miller_ota", "XM1", "case").splitlines()
    where = lines.index(f"rgds_xm1 n1 tail {{{GDS_PARAM}}}")
    assert lines[where - 1] == "+ ng=92 m=1"
    assert lines[where - 2].startswith("XM1 n1 inn tail tail")


def test_pair_device_reads_the_device_of_the_cell_and_not_its_namesake():
    assert pair_device((CASES / "mc_pair.spice").read_text(), "miller_ota", "xm1", "case")[1:] == \
        ("n1", "tail", "sg13_lv_pmos")


@pytest.mark.parametrize("case, device, words", [
    ("mc_pair.spice", "XM9", "0 lines of device XM9 in subcircuit miller_ota"),
    ("mc_pair_no_ends.spice", "XM1", "garbled, subcircuit miller_ota has no .ends"),
    ("mc_pair_short_line.spice", "XM2", "garbled line of device XM2"),
])
def test_a_missing_device_or_a_garbled_netlist_fails(case, device, words):
    with pytest.raises(MonteCarloError, match=words):
        with_resistor((CASES / case).read_text(), "miller_ota", device, case)


def test_a_netlist_without_the_cell_fails():
    text = (CASES / "mc_pair.spice").read_text().replace(".subckt miller_ota", ".subckt other")
    with pytest.raises(MonteCarloError, match="0 subcircuits miller_ota where one was expected"):
        with_resistor(text, "miller_ota", "XM1", "case")


def test_a_second_resistor_of_the_same_name_fails():
    once = with_resistor((CASES / "mc_pair.spice").read_text(), "miller_ota", "XM2", "case")
    with pytest.raises(MonteCarloError, match="already holds an element rgds_xm2"):
        with_resistor(once, "miller_ota", "XM2", "case")


def test_devices_off_one_source_are_no_pair(tmp_path):
    with pytest.raises(MonteCarloError, match="XM1 and XM2 share no source"):
        gds_study(CASES / "cmrr_open_loop.sp", "cmrr_1k_db", [TT27], tmp_path, netlist=CASES / "mc_pair_split.spice")


def test_a_missing_schematic_fails(tmp_path):
    with pytest.raises(MonteCarloError, match="absent.spice: missing"):
        gds_study(CASES / "cmrr_open_loop.sp", "cmrr_1k_db", [TT27], tmp_path, netlist=tmp_path / "absent.spice")


def test_the_operating_point_deck_keeps_the_bench_circuit():
    bench = Path("benches/miller_ota/cmrr.sp")
    text = op_deck(bench.read_text(), {"gds_xm1": "@n.xdut.xm1.nsg13_lv_pmos[gds]"}, bench)
    lines = text.splitlines()
    assert "xdut vdd 0 inp inn out ibias miller_ota" in lines
    assert "vcmfb inn out dc 0 ac 1" in lines
    assert lines[lines.index(".control"):] == [".control", "op", "let gds_xm1 = @n.xdut.xm1.nsg13_lv_pmos[gds]",
                                                "print gds_xm1", ".endc", ".end"]
    assert "ac lin 1 1k 1k" not in lines


def test_a_bench_without_one_control_block_fails():
    with pytest.raises(MonteCarloError, match="0 .control lines"):
        op_deck("* bench\nvdd vdd 0 1.2\n.end\n", {"gds_xm1": "@n.xdut.xm1.nsg13_lv_pmos[gds]"}, "case")


def test_bench_decks_of_the_configuration():
    assert bench_deck("cmrr") == Path("benches/miller_ota/cmrr.sp")
    with pytest.raises(MonteCarloError, match="0 benches absent"):
        bench_deck("absent")


def test_the_parameters_a_mismatch_section_draws():
    varied, sigmas = kit_mismatch(CASES / "mc_kit", "mos_tt_mismatch")
    assert varied == ["delvto", "factuo", "l", "w"]
    assert sigmas["sg13g2_lv_pmos_delvto_mm"] == pytest.approx(0.0022)
    assert sigmas["sg13g2_lv_pmos_dl_mm"] == pytest.approx(2e-9)


@pytest.mark.parametrize("section, words", [
    ("mos_tt", "draws no instance parameter with agauss"),
    ("mos_ss_mismatch", "sg13g2_moslv_absent.lib: missing, though section mos_ss_mismatch includes it"),
    ("mos_ff_mismatch", "no section mos_ff_mismatch closed by .ENDL"),
    ("mos_sf_mismatch", "no section mos_sf_mismatch"),
])
def test_a_mismatch_section_that_cannot_be_read_fails(section, words, tmp_path):
    if section == "mos_tt":
        (tmp_path / "cornerMOSlv.lib").write_text(".LIB mos_tt\n.include sg13g2_moslv_mismatch.lib\n.ENDL mos_tt\n")
        (tmp_path / "sg13g2_moslv_mismatch.lib").write_text((CASES / "mc_kit" / "sg13g2_moslv_mismatch.lib").read_text())
        folder = tmp_path
    else:
        folder = CASES / "mc_kit"
    with pytest.raises(MonteCarloError, match=words):
        kit_mismatch(folder, section)


def test_the_installed_kit_draws_four_parameters_per_instance():
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    for section in ("mos_tt_mismatch", "mos_ss_mismatch", "mos_ff_mismatch"):
        assert kit_mismatch(models, section)[0] == ["delvto", "factuo", "l", "w"]


# SIGNOFF RUNS
def test_a_failed_signoff_run_fails(tmp_path, monkeypatch):
    def failed(command, **options):
        return subprocess.CompletedProcess(command, 2, "", "SIGNOFF ERROR: there is no bench absent\n")

    monkeypatch.setattr(subprocess, "run", failed)
    with pytest.raises(MonteCarloError, match="signoff sim exited with 2: SIGNOFF ERROR: there is no bench absent"):
        signoff_sim(["absent"], tmp_path / "run", "tt", [27], 0, 1)
    assert "there is no bench absent" in (tmp_path / "run" / "signoff.log").read_text()


def test_a_missing_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MonteCarloError, match="signoff: not found on PATH"):
        signoff_sim(["offset"], tmp_path / "run", "tt", [27], 0, 1)
