import copy
import json
from pathlib import Path

import pytest

from suwen.checks import drawn
from suwen.checks.drawn import DrawnError, Outcome, Step

ROOT = Path(__file__).parent.parent
PASSING = {
    "verdict": "PARTIAL",
    "figures": {"miller_ota.area_um2": 6589.2},
    "checks": {
        "drc": {"status": "pass", "items": [{"name": "miller_ota", "status": "pass", "text": "no errors"}]},
        "lvs": {"status": "pass", "items": [{"name": "miller_ota", "status": "pass", "text": "match"},
                                            {"name": "miller_ota/port_order", "status": "pass", "text": "ports"}]},
    },
}
DRC_ITEM = {"name": "miller_ota/MIM.g", "status": "fail",
            "text": "KLayout: 1 of 'Max. MIM area per MIM device (um2) = 5625.00' at (107.64, 62.6)"}
LVS_ITEM = {"name": "miller_ota", "status": "fail", "text": "the ports out and ibias are shorted"}


def report(tmp_path, data):
    path = tmp_path / "report.json"
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


def failing(check, item):
    data = copy.deepcopy(PASSING)
    data["checks"][check]["status"] = "fail"
    data["checks"][check]["items"].insert(0, item)
    return data


def outcome(name, failed_step=None):
    steps = {step: Step("pass") for step in drawn.STEPS}
    if failed_step:
        steps[failed_step] = Step("fail", f"{failed_step}: broken")
    return Outcome(name, Path(f"{name}.toml"), steps, 100.0, 50.0, 5000.0)


# REPORT
def test_passing_report(tmp_path):
    steps, area = drawn.report_steps(report(tmp_path, PASSING))
    assert steps == {"drc": Step("pass"), "lvs": Step("pass")} and area == 6589.2


def test_drc_failure_gives_its_first_item(tmp_path):
    steps, _ = drawn.report_steps(report(tmp_path, failing("drc", DRC_ITEM)))
    assert steps["lvs"] == Step("pass") and steps["drc"].status == "fail"
    assert "miller_ota/MIM.g" in steps["drc"].text and "5625.00" in steps["drc"].text


def test_lvs_failure_gives_its_first_item(tmp_path):
    steps, _ = drawn.report_steps(report(tmp_path, failing("lvs", LVS_ITEM)))
    assert steps["drc"] == Step("pass") and steps["lvs"].status == "fail"
    assert "out and ibias are shorted" in steps["lvs"].text


def test_failed_status_without_items_fails(tmp_path):
    data = copy.deepcopy(PASSING)
    data["checks"]["lvs"] = {"status": "fail", "items": []}
    steps, _ = drawn.report_steps(report(tmp_path, data))
    assert steps["lvs"].status == "fail" and "no failing item" in steps["lvs"].text


def test_status_other_than_pass_fails(tmp_path):
    data = copy.deepcopy(PASSING)
    data["checks"]["drc"]["status"] = "n/a"
    steps, _ = drawn.report_steps(report(tmp_path, data))
    assert steps["drc"].status == "fail"


def test_missing_report_fails(tmp_path):
    with pytest.raises(DrawnError, match=r"report\.json: no report"):
        drawn.report_steps(tmp_path / "report.json")


def test_garbled_report_fails(tmp_path):
    path = report(tmp_path, '{"checks": {"drc": {"status": "pass"},')
    with pytest.raises(DrawnError, match=r"report\.json: not readable as JSON"):
        drawn.report_steps(path)


@pytest.mark.parametrize("check", ["drc", "lvs"])
def test_report_without_a_check_fails(tmp_path, check):
    data = copy.deepcopy(PASSING)
    del data["checks"][check]
    with pytest.raises(DrawnError, match=rf"no check 'checks\.{check}'"):
        drawn.report_steps(report(tmp_path, data))


def test_report_without_a_status_fails(tmp_path):
    data = copy.deepcopy(PASSING)
    del data["checks"]["lvs"]["status"]
    with pytest.raises(DrawnError, match=r"no field 'checks\.lvs\.status'"):
        drawn.report_steps(report(tmp_path, data))


def test_report_without_checks_fails(tmp_path):
    with pytest.raises(DrawnError, match=r"no field 'checks'"):
        drawn.report_steps(report(tmp_path, {"figures": {}}))


def test_area_that_is_no_number_fails(tmp_path):
    data = copy.deepcopy(PASSING)
    data["figures"]["miller_ota.area_um2"] = "large"
    with pytest.raises(DrawnError, match=r"figures\.miller_ota\.area_um2"):
        drawn.report_steps(report(tmp_path, data))


def test_report_without_area_leaves_it_to_the_gds(tmp_path):
    data = copy.deepcopy(PASSING)
    del data["figures"]
    assert drawn.report_steps(report(tmp_path, data))[1] is None


# VERDICT
def test_passing_record_passes():
    lines, code = drawn.conclude([outcome("default")], set())
    assert code == 0 and lines[1].split()[:9] == ["default", "100.00", "x", "50.00", "5000", *["pass"] * 4]


@pytest.mark.parametrize("step", drawn.STEPS)
def test_failing_unlisted_record_fails(step):
    lines, code = drawn.conclude([outcome("default"), outcome("wide", step)], set())
    assert code == 1
    assert " FAIL " in lines[2] and lines[2].endswith(f"{step}: broken")


def test_failing_record_fails_in_either_order():
    for order in ([outcome("a"), outcome("b", "lvs")], [outcome("b", "lvs"), outcome("a")]):
        assert drawn.conclude(order, set())[1] == 1


def test_listed_miss_does_not_fail_the_run():
    lines, code = drawn.conclude([outcome("default"), outcome("wide", "drc")], {"wide"})
    assert code == 0 and "listed miss" in lines[2]


def test_listed_record_that_passes_fails():
    lines, code = drawn.conclude([outcome("wide")], {"wide"})
    assert code == 1 and "FAIL (listed, passes)" in lines[1] and "suwen:drawn_wide" in lines[1]


def test_row_naming_no_record_fails_a_full_run_only():
    assert drawn.conclude([outcome("default")], {"gone"})[1] == 1
    assert drawn.conclude([outcome("default")], {"gone"}, every=False)[1] == 0


def test_record_that_was_not_built_fails():
    record = Outcome("broken", Path("broken.toml"), {"build": Step("fail", "build: error (exit 2)")})
    lines, code = drawn.conclude([record], set())
    assert code == 1 and "-" in lines[1].split()[1] and lines[1].endswith("build: error (exit 2)")


# OPEN LIST
def test_listed_reads_the_drawn_rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text("suwen:drawn_wide   fails DRC\nsuwen:lef   not written\nmiller_ota:drc   other\n")
    assert drawn.listed(path) == {"wide"}


def test_garbled_open_list_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("suwen:drawn_wide\n")
    with pytest.raises(drawn.pending.PendingError, match="has no reason"):
        drawn.listed(path)


# LOGS
def test_log_reason_picks_the_failing_line(tmp_path):
    log = tmp_path / "rules.log"
    log.write_text("$ make rules\nbuild/gds/x.gds: top cell x\nLU.b 5.2 um from a tie at (1, 2)\n"
                   "LU.b: 1\ntotal: 1\nmake: *** [Makefile:130: rules] Error 1\n")
    assert drawn.log_reason(log, 2).startswith("LU.b 5.2 um from a tie")
    log.write_text("$ make layout-check\nFAIL: no closed ptap ring on vss around the mirror\n")
    assert drawn.log_reason(log, 2).startswith("FAIL: no closed ptap ring")
    assert drawn.log_reason(tmp_path / "none.log", 2) == f"exit 2, see {tmp_path / 'none.log'}"


# RECORDS
def test_records_list_the_default_first_then_by_name():
    found = drawn.records()
    names = [name for name, _ in found]
    assert found[0] == drawn.DEFAULT
    assert names[1:] == sorted(path.stem for path in (ROOT / drawn.CASES).glob("*.toml"))


def test_missing_record_folder_fails():
    with pytest.raises(DrawnError, match="no such folder"):
        drawn.records(Path("tests/cases/no_records"))


# LAYOUT SIZE
def test_missing_gds_fails(tmp_path):
    with pytest.raises(DrawnError, match=r"none\.gds: not readable"):
        drawn.gds_size(tmp_path / "none.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout")
    with pytest.raises(DrawnError, match=r"garbled\.gds: not readable"):
        drawn.gds_size(path)


def test_gds_size_reads_the_top_cell(tmp_path):
    layout = drawn.db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("miller_ota")
    top.shapes(layout.layer(8, 0)).insert(drawn.db.Box(0, 0, 12000, 3500))
    layout.write(str(tmp_path / "cell.gds"))
    assert drawn.gds_size(tmp_path / "cell.gds") == pytest.approx((12.0, 3.5))
