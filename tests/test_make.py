import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def dry_run(*goals):
    """The commands that make would run, read with make -n in the project's root."""
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    done = subprocess.run(["make", "-n", *goals], cwd=ROOT, env=environment, capture_output=True, text=True, check=True)
    return [line.strip() for line in done.stdout.splitlines() if not line.startswith("make")]


def position(lines, pattern):
    found = [number for number, line in enumerate(lines) if re.search(pattern, line)]
    assert found, f"make -n runs no command matching {pattern!r}"
    return found


# A full sign-off run, which the drawn records' runs with --only are not.
SIGNOFF = r"^signoff run (?!.*--only)"


def test_plain_make_sizes_before_signoff():
    lines = dry_run()
    tables, size, signoff = (position(lines, pattern) for pattern in (r"suwen\.cli tables", r"suwen\.cli size", SIGNOFF))
    assert len(signoff) == 1
    assert tables[-1] < size[0] < signoff[0]


def test_make_test_runs_tests_then_plain_make_with_one_signoff():
    lines = dry_run("test")
    pytest, size, signoff = (position(lines, pattern) for pattern in (r"-m pytest", r"suwen\.cli size", SIGNOFF))
    assert len(signoff) == 1
    assert pytest[0] < size[0] < signoff[0]


def test_ci_runs_the_readme_test_command():
    readme = (ROOT / "README.md").read_text()
    ci = (ROOT / ".ci/run").read_text()
    assert re.search(r"^\| `make` \|", readme, re.MULTILINE)
    assert re.search(r"^\| `make test` \|", readme, re.MULTILINE)
    assert re.findall(r"^make\b.*$", ci, re.MULTILINE) == ["make test"]


def test_make_test_runs_the_own_checks_between_the_tests_and_signoff():
    lines = dry_run("test")
    pytest, signoff = position(lines, r"-m pytest"), position(lines, SIGNOFF)
    for pattern in (r"^signoff extract ", r"-m suwen\.checks\.layout ", r"rules/lu_b\.py", r"rules/wide_metal\.py",
                    r"-m suwen\.checks\.antenna "):
        found = position(lines, pattern)
        assert pytest[0] < found[0] < signoff[0], pattern


def test_make_test_draws_the_records_after_the_own_checks_and_before_signoff():
    lines = dry_run("test")
    patterns = (r"-m suwen\.checks\.antenna ", r"-m suwen\.checks\.drawn\b", SIGNOFF)
    antenna, drawn, signoff = (position(lines, pattern) for pattern in patterns)
    assert len(drawn) == 1 and len(signoff) == 1
    assert antenna[-1] < drawn[0] < signoff[0]


def test_drawn_records_build_in_their_own_folders():
    folder = "build/drawn/case"
    lines = dry_run(f"BUILD={folder}", "SOURCE_RECORD=tests/cases/first_cut_sizes.toml", "built", "check")
    assert f"-m suwen.record tests/cases/first_cut_sizes.toml {folder}/record/miller_ota.toml" in lines[0]
    for line in lines:
        for path in re.findall(r"build/\S+", line):
            assert path.startswith(folder), line
