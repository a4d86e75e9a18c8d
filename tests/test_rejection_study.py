import json
from pathlib import Path

import pytest

from suwen import spec as specs
from suwen.record import load as load_record
from suwen.studies import rejection
from suwen.studies.rejection import Row, StudyError

ROOT = Path(__file__).resolve().parents[1]
SPEC = specs.load(ROOT / "specs/miller_ota.toml")
RECORD = ROOT / "design/miller_ota/sizes.toml"
POINTS = rejection.point_labels(SPEC)
UNITS = {"cmrr_1k": "dB", "psrr_1k": "dB", "slew_rate": "V/us"}


def bench(base):
    return {point: base + index for index, point in enumerate(POINTS)}


def sign_off_folder(folder, garble=None, drop=None, worst=None):
    """A sign-off output folder with the three rows at every point and the offset's two ends."""
    lines = ["row,where,value,unit,netlist"]
    figures = {}
    for name, unit in UNITS.items():
        values = bench(10.0)
        figures[f"spec.{name}"] = min(values.values())
        for point, value in values.items():
            if (name, point) == drop:
                continue
            text = "10.5x" if (name, point) == garble else repr(value)
            lines.append(f"{name},{point},{text},{unit},layout")
    for point in POINTS[:2]:
        lines += [f'offset_3sigma,"{point}, 3sigma of 40 samples",-1.2,mV,layout',
                  f'offset_3sigma,"{point}, 3sigma of 40 samples",1.6,mV,layout']
    if worst is not None:
        figures["spec.cmrr_1k"] = worst
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    (folder / "report.json").write_text(json.dumps({"figures": figures, "inputs": {}}))
    return folder


# BOUNDS
@pytest.mark.parametrize("step, within", [(3.01, False), (2.99, True), (-3.01, False), (-2.99, True)])
def test_decibel_bound_either_way(step, within):
    measured = {"tt temp=27": 80.0}
    (row,) = rejection.compare("cmrr_1k", {"tt temp=27": 80.0 + step}, measured)
    assert row.within is within
    assert row.difference == pytest.approx(step)


@pytest.mark.parametrize("ratio, within", [(1.2001, False), (1.1999, True), (0.7999, False), (0.8001, True)])
def test_slew_bound_is_a_fifth_of_the_bench(ratio, within):
    (row,) = rejection.compare("slew_rate", {"ss temp=125": 10.0 * ratio}, {"ss temp=125": 10.0})
    assert row.within is within
    assert row.difference == pytest.approx(ratio - 1)


def test_a_point_without_prediction_fails():
    with pytest.raises(StudyError, match="no prediction of 'psrr_1k' at 'ff temp=125'"):
        rejection.compare("psrr_1k", {"tt temp=27": 80.0}, {"tt temp=27": 80.0, "ff temp=125": 70.0})


# WORST
@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_worst_takes_the_largest_difference_either_sign(order):
    rows = [Row("tt temp=-40", 77.5, 80.0, -2.5, True), Row("ff temp=125", 78.0, 63.2, 14.8, False),
            Row("ss temp=-40", 73.2, 98.6, -25.4, False)]
    assert rejection.worst([rows[index] for index in order]).point == "ss temp=-40"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_two_unequal(order):
    rows = [Row("tt temp=27", 10.0, 9.0, 0.111, True), Row("ff temp=27", 10.0, 12.0, -0.167, True)]
    assert rejection.worst([rows[index] for index in order]).point == "ff temp=27"


# SIGN-OFF FIGURES
def test_every_point_is_read(tmp_path):
    figures = rejection.bench_figures(sign_off_folder(tmp_path / "signoff"), SPEC)
    assert sorted(figures) == sorted(UNITS)
    assert figures["slew_rate"] == bench(10.0)
    assert len(POINTS) == 9


def test_missing_report_fails(tmp_path):
    folder = sign_off_folder(tmp_path / "signoff")
    (folder / "report.json").unlink()
    with pytest.raises(StudyError, match="report.json: no sign-off report"):
        rejection.bench_figures(folder, SPEC)


def test_missing_point_fails(tmp_path):
    folder = sign_off_folder(tmp_path / "signoff", drop=("psrr_1k", "ss temp=27"))
    with pytest.raises(StudyError, match="values.csv: row 'psrr_1k' has no figure at 'ss temp=27'"):
        rejection.bench_figures(folder, SPEC)


def test_garbled_value_fails(tmp_path):
    folder = sign_off_folder(tmp_path / "signoff", garble=("slew_rate", "ff temp=-40"))
    with pytest.raises(StudyError, match="values.csv: line .*field 'value' of row 'slew_rate' at 'ff temp=-40'"):
        rejection.bench_figures(folder, SPEC)


def test_report_of_another_run_fails(tmp_path):
    folder = sign_off_folder(tmp_path / "signoff", worst=9.0)
    with pytest.raises(StudyError, match="figures.spec.cmrr_1k"):
        rejection.bench_figures(folder, SPEC)


def test_record_not_signed_off_fails(tmp_path):
    folder = sign_off_folder(tmp_path / "signoff")
    with pytest.raises(StudyError, match="field 'inputs' holds no file"):
        rejection.check_record_signed_off(folder, RECORD)


def test_command_fails_on_a_missing_report(tmp_path, capsys):
    out = tmp_path / "rejection.md"
    code = rejection.main(["--report", str(tmp_path / "none"), "--record", str(RECORD),
                           "--spec", str(ROOT / "specs/miller_ota.toml"), "--out", str(out)])
    assert code == 1
    assert "report.json: no sign-off report" in capsys.readouterr().err
    assert not out.exists()


# RECORD
def test_sizes_of_the_committed_record():
    # The sizes read back give the record's own devices again.
    from suwen.sizing.miller_ota import devices

    record = load_record(RECORD)
    sizes = rejection.sizes_of(record)
    assert sizes.well == record.devices["m2"].pins["b"] == "vdd"
    for device in devices(sizes):
        kept = record.devices[device.name]
        assert (device.w_um, device.l_um, device.ng, device.units) == (kept.w_um, kept.l_um, kept.ng, kept.units)
