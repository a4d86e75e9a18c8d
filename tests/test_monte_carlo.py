import math
import shutil
import subprocess
from pathlib import Path

import pytest

from suwen.studies.monte_carlo import (MonteCarloError, Point, Value, agree, check_point, configured_point,
                                       least_point, matched_points, read_samples, read_values, select, signoff_sim,
                                       statistics)

CASES = Path(__file__).resolve().parent / "cases"
TT27 = Point("tt", 27.0)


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
    agree(statistics(sample.value for sample in samples),
          select(read_values(path, 5), "offset_3sigma", path, sampled=True), path, "offset_3sigma")


def test_samples_that_disagree_with_signoff_fail(tmp_path):
    folder = run_tree(tmp_path / "run")
    path = folder / "spec" / "values.csv"
    four = statistics(sample.value for sample in read_samples(folder, "offset", "vos_mv", TT27, 5)[:4])
    with pytest.raises(MonteCarloError, match="row offset_3sigma: sample logs give"):
        agree(four, select(read_values(path, 5), "offset_3sigma", path, sampled=True), path, "offset_3sigma")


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


ROWS = {"cmrr_1k_mismatch": {"figure": "cmrr.cmrr_1k_db", "samples": 40, "corners": ["ff"], "at": {"temp": [125]}},
        "two_points": {"figure": "cmrr.cmrr_1k_db", "samples": 40, "corners": ["ff", "ss"], "at": {"temp": [125]}}}


def test_configured_point_passes_when_it_reads_least():
    least = Value("cmrr_1k", Point("ff", 125.0), 63.23, "dB")
    check_point("cmrr_1k_mismatch", configured_point(ROWS, "cmrr_1k_mismatch"), least)


def test_configured_point_fails_naming_both_points():
    least = Value("cmrr_1k", Point("tt", 125.0), 62.9, "dB")
    with pytest.raises(MonteCarloError) as error:
        check_point("cmrr_1k_mismatch", configured_point(ROWS, "cmrr_1k_mismatch"), least)
    assert "row cmrr_1k_mismatch runs at ff, 125 degC" in str(error.value)
    assert "reads least matched at tt, 125 degC" in str(error.value)


def test_a_row_of_two_points_or_none_fails():
    with pytest.raises(MonteCarloError, match="row two_points: fields corners and at.temp must name one point"):
        configured_point(ROWS, "two_points")
    with pytest.raises(MonteCarloError, match="no row absent_mismatch"):
        configured_point(ROWS, "absent_mismatch")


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
