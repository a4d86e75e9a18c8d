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
    assert "a dummy pad on out and a dummy pad on other at finger place 0" in rows["other_net"]


def test_short_row_takes_its_extra_dummy_at_the_rail_end(rows):
    assert rows["short_row"] == [2, 1]


def test_no_split_keeps_a_pad_clear_of_the_longer_row_strap(rows):
    assert "at finger place" in rows["no_split"]


def test_bias_block_folds_into_rows_that_share_a_strap(rows):
    folds = rows["bias_folds"]
    assert sorted(folds, key=int) == [str(count) for count in range(2, 17)]
    refused = {count: text for count, text in folds.items() if isinstance(text, str)}
    assert not refused
    assert folds["2"] == [["out", "vdd", 39], ["vdd", "vdd", 40]]
    for count, built in folds.items():
        assert sum(length for _, _, length in built) == 79, count


def test_nearest_cuts_of_the_bias_block_still_clash(rows):
    assert "a dummy pad on out and a dummy pad on tail at finger place 0" in rows["bias_nearest"]


def test_capacitor_grid_is_one_capacitor(rows):
    grid = rows["grid"]
    assert (grid["MIM"], grid["Metal5"], grid["TopMetal1"]) == (4, 1, 1)
    assert (grid["w"], grid["h"], grid["columns"]) == (2 * 21200, 2 * 21200, 2)
    # the left column's top plate runs unbroken from the lower unit to the upper one
    assert grid["top_plate"] == [600 + 550, 100000 + 600 + 550, 600 + 20000 - 550, 100000 + 21200 + 600 + 20000 - 550]


def test_capacitor_units_must_fill_the_rows(rows):
    assert "do not fill 2 rows" in rows["uneven_grid"]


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
    assert "odd finger counts of m5, m7, m8 need at least 2 rows" in rows["three_odd"]


def test_three_odd_devices_fold_with_the_third_at_a_cut(rows):
    folds = rows["odd_folds"]
    assert sorted(folds, key=int) == [str(count) for count in range(2, 17)]
    # Two rows share one strap, so two of their three odd ends always face each other under it.
    refused = {count: text for count, text in folds.items() if isinstance(text, str)}
    assert list(refused) == ["2"] and "strap and a dummy pad on out" in refused["2"]
    for count, built in folds.items():
        if count in refused:
            continue
        lengths = [length for _, _, length in built]
        assert len(built) == int(count) and sum(lengths) == 133, count
        assert max(lengths) - min(lengths) <= 4, count
        assert built[0][0] == "m5" and built[-1][1] == "m7", count
        assert built[int(count) // 2 - 1][1] == "m8", count
