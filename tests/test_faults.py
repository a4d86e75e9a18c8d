import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests/faults").glob("*.patch"))


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_says_it_is_a_test_bug_and_applies(patch):
    assert patch.read_text().lower().startswith("deliberate test bug")
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stdout + result.stderr


def faulted_record(tmp_path, name):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "src", copy / "src")
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / f"tests/faults/{name}.patch")], cwd=copy, check=True)
    target = tmp_path / "sizes.toml"
    subprocess.run([sys.executable, "-m", "suwen.record", str(ROOT / "design/miller_ota/sizes.toml"), str(target)],
                   cwd=copy, env={"PYTHONPATH": str(copy / "src")}, check=True)
    return tomllib.loads(target.read_text())["device"]


def committed():
    return tomllib.loads((ROOT / "design/miller_ota/sizes.toml").read_text())["device"]


def test_pair_fault_quarters_each_finger(tmp_path):
    devices, sized = faulted_record(tmp_path, "pair_w_quarter"), committed()
    for name in ("m1", "m2"):
        assert devices[name]["w_um"] == pytest.approx(sized[name]["w_um"] / 4)
        assert devices[name]["ng"] == sized[name]["ng"]
    assert devices["m3"]["w_um"] == sized["m3"]["w_um"]
    assert devices["cc"]["w_um"] == sized["cc"]["w_um"]


def test_cc_fault_quarters_the_capacitor(tmp_path):
    devices, sized = faulted_record(tmp_path, "cc_quarter"), committed()
    assert devices["cc"]["w_um"] * devices["cc"]["l_um"] == pytest.approx(sized["cc"]["w_um"] * sized["cc"]["l_um"] / 4)
    assert devices["cc"]["units"] == sized["cc"].get("units", 1)
    assert devices["m1"]["w_um"] == sized["m1"]["w_um"]
