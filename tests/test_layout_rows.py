import json
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rows")
    environment = dict(os.environ, TMPDIR=str(folder),
                       KLAYOUT_PATH=f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/klayout")
    done = subprocess.run(["klayout", "-zz", "-rd", f"root={ROOT}", "-rd", f"out={folder / 'rows.json'}",
                           "-r", str(ROOT / "tests/scripts/rows.py")], capture_output=True, text=True, env=environment)
    assert done.returncode == 0 and (folder / "rows.json").exists(), done.stdout + done.stderr
    return json.loads((folder / "rows.json").read_text())


def test_dummies_keep_the_gate_pitch_in_one_diffusion(rows):
    assert rows["left_step"] == rows["pitch"] == rows["right_step"]
    assert rows["actives"] == 1
    assert rows["ends"] == [["rail", "bottom"], ["rail", "bottom"]]


def test_dummy_pads_of_one_net_may_meet_beside_a_shared_strap(rows):
    assert rows["same_net"] == "built"


def test_dummy_pads_of_two_nets_must_not_meet(rows):
    assert "dummy pads of two rows meet" in rows["other_net"]


def test_bias_units_spread_with_the_odd_finger_at_an_end(rows):
    order = rows["spread"]
    assert {name: order.count(name) for name in "578"} == {"5": 16, "7": 55, "8": 4}
    assert order[0] == "7" and order[1:3] == "77"
    middle = (len(order) - 1) / 2
    for name in "58":
        places = [index for index, device in enumerate(order) if device == name]
        assert abs(sum(places) / len(places) - middle) <= 1, name
    assert order == "7" + "7777557777775577778877557777777755777" + "7775577777777557788777755777777557777"


def test_three_odd_devices_do_not_share_a_row(rows):
    assert "odd finger counts" in rows["three_odd"]
