import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from suwen.checks import antenna

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
GATE = "(0.435, 0.000)..(0.565, 0.500) um"


def counts(text):
    """{rule: count} and the total from the summary that main prints."""
    lines = text.splitlines()
    found = {}
    for line in lines[lines.index("counts") + 1:]:
        if line.startswith("total "):
            return found, int(line.split()[1])
        rule, count = line.split()
        found[rule] = int(count)
    raise AssertionError("no total line")


def violations(text):
    lines = text.splitlines()
    return [line.split()[0] for line in lines[1:lines.index("counts")]]


# REPORTS
def test_report_without_violations(capsys):
    assert antenna.main(["--report", str(CASES / "antenna_none.lyrdb")]) == 0
    found, total = counts(capsys.readouterr().out)
    assert total == 0 and set(found) == set(antenna.RULES) and not any(found.values())


def test_report_with_one_violation(capsys):
    assert antenna.main(["--report", str(CASES / "antenna_one.lyrdb")]) == 1
    out = capsys.readouterr().out
    found, total = counts(out)
    assert total == 1 and found["Ant.b_Metal1"] == 1 and sum(found.values()) == 1
    assert f"Ant.b_Metal1       antenna_case     {GATE}" in out


# Two violations of Ant.b_Metal1 and one of Ant.a, listed in both orders.
@pytest.mark.parametrize("case, order", [
    ("antenna_two.lyrdb", ["Ant.b_Metal1", "Ant.b_Metal1", "Ant.a"]),
    ("antenna_two_swapped.lyrdb", ["Ant.a", "Ant.b_Metal1", "Ant.b_Metal1"]),
])
def test_report_with_two_rules(capsys, case, order):
    assert antenna.main(["--report", str(CASES / case)]) == 1
    out = capsys.readouterr().out
    found, total = counts(out)
    assert total == 3 and found["Ant.b_Metal1"] == 2 and found["Ant.a"] == 1 and sum(found.values()) == 3
    assert violations(out) == order
    assert "(3.000, 4.000)..(5.000, 6.500) um" in out


@pytest.mark.parametrize("case", [
    "antenna_garbled.lyrdb",       # cut off inside an item
    "antenna_absent.lyrdb",        # no such file
    "antenna_partial.lyrdb",       # Ant.i missing, as from a deck that stopped early
    "antenna_stray.lyrdb",         # an item of a category the report does not declare
])
def test_unreadable_report_fails(capsys, case):
    assert antenna.main(["--report", str(CASES / case)]) == 2
    assert "error:" in capsys.readouterr().err


# RUNNER DECISIONS
# A stand-in for the kit's runner, so that each exit status and report can be paired.
class FakeRunner:
    def __init__(self, status, case=None, hang=False):
        self.status, self.case, self.hang = status, case, hang

    def __call__(self, command, **kwargs):
        run_dir = Path(next(arg for arg in command if arg.startswith("--run_dir=")).split("=", 1)[1])
        if self.case:
            shutil.copy(CASES / self.case, run_dir / "case_top_antenna.lyrdb")
        runner = self

        class Process:
            pid = 4242

            def wait(self, timeout=None):
                if runner.hang and timeout is not None:
                    raise subprocess.TimeoutExpired(command, timeout)
                return runner.status

        return Process()


@pytest.fixture
def layout_file(tmp_path):
    path = tmp_path / "case.gds"
    path.write_bytes(b"")
    return path


@pytest.mark.parametrize("status, case, expected", [
    (0, "antenna_none.lyrdb", 0),
    (1, "antenna_two.lyrdb", 1),
    (1, "antenna_none.lyrdb", 2),      # the runner failed on its own
    (0, "antenna_one.lyrdb", 2),       # runner and report disagree
    (3, "antenna_none.lyrdb", 2),
    (1, None, 2),                      # no report
    (1, "antenna_garbled.lyrdb", 2),
])
def test_runner_status_and_report(monkeypatch, tmp_path, layout_file, status, case, expected):
    monkeypatch.setattr(antenna.subprocess, "Popen", FakeRunner(status, case))
    assert antenna.main(["--gds", str(layout_file), "--run-dir", str(tmp_path / "run")]) == expected


def test_hung_runner_fails(monkeypatch, tmp_path, layout_file):
    runner, ended = FakeRunner(0, "antenna_none.lyrdb", hang=True), []
    monkeypatch.setattr(antenna.subprocess, "Popen", runner)
    monkeypatch.setattr(antenna.os, "killpg", lambda pid, sig: ended.append(pid))
    assert antenna.main(["--gds", str(layout_file), "--run-dir", str(tmp_path / "run")]) == 2
    assert ended == [4242]


def test_stale_report_is_cleared(monkeypatch, tmp_path, layout_file):
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    shutil.copy(CASES / "antenna_one.lyrdb", run_dir / "old_top_antenna.lyrdb")
    monkeypatch.setattr(antenna.subprocess, "Popen", FakeRunner(1, None))
    assert antenna.main(["--gds", str(layout_file), "--run-dir", str(run_dir)]) == 2
    assert not (run_dir / "old_top_antenna.lyrdb").exists()


# MISSING INPUTS AND TOOLS
def test_missing_layout_fails(tmp_path):
    assert antenna.main(["--gds", str(tmp_path / "absent.gds"), "--run-dir", str(tmp_path / "run")]) == 2


def test_wrong_kit_fails(tmp_path, layout_file):
    assert antenna.main(["--gds", str(layout_file), "--run-dir", str(tmp_path / "run"), "--kit", "nokit"]) == 2


def test_missing_klayout_fails(monkeypatch, tmp_path, layout_file):
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    monkeypatch.setenv("PYTHON_EXE", sys.executable)
    assert antenna.main(["--gds", str(layout_file), "--run-dir", str(tmp_path / "run")]) == 2


def test_run_folder_holding_the_layout_is_refused(tmp_path, layout_file):
    assert antenna.main(["--gds", str(layout_file), "--run-dir", str(tmp_path)]) == 2
    assert layout_file.exists()


# THE KIT'S DECK
def antenna_case(path, metal_um):
    """A 0.13 by 0.5 um gate whose poly is contacted to a Metal1 line 0.26 um wide and metal_um long,
    with no diode on the net. The Metal1 to gate area ratio is 4 per um of line."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("antenna_case")

    def box(layer, x1, y1, x2, y2):
        top.shapes(layout.layer(layer, 0)).insert(db.DBox(x1, y1, x2, y2))

    box(1, 0.0, 0.0, 1.0, 0.5)                        # Activ
    box(5, 0.435, -0.18, 0.565, 1.1)                  # GatPoly
    box(5, 0.35, 0.8, 0.65, 1.1)                      # poly pad
    box(6, 0.42, 0.87, 0.58, 1.03)                    # Cont
    box(8, 0.37, 0.82, 0.37 + metal_um, 1.08)         # Metal1
    layout.write(str(path))
    return path


def run_module(gds, run_dir):
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    return subprocess.run([sys.executable, "-m", "suwen.checks.antenna", "--gds", str(gds), "--run-dir", str(run_dir)],
                          capture_output=True, text=True, env=env, timeout=antenna.TIMEOUT)


# Ant.b is a ratio of 200, met at or above it: 50.5 um gives 202, 49.5 um gives 198.
def test_deck_flags_long_line_without_diode(tmp_path):
    done = run_module(antenna_case(tmp_path / "long.gds", 50.5), tmp_path / "run")
    assert done.returncode == 1, done.stderr
    found, total = counts(done.stdout)
    assert found["Ant.b_Metal1"] == 1 and found["Ant.a"] == 0 and total >= 1
    assert f"Ant.b_Metal1       antenna_case     {GATE}" in done.stdout


def test_deck_passes_line_just_short_of_the_ratio(tmp_path):
    done = run_module(antenna_case(tmp_path / "short.gds", 49.5), tmp_path / "run")
    assert done.returncode == 0, done.stdout + done.stderr
    assert counts(done.stdout)[1] == 0
