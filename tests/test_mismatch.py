import math
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from suwen.sim import SimulationError, kit_root
from suwen.tables import mismatch
from suwen.tables.mismatch import CardError, Operating, Point, Result

CASES = Path(__file__).parent / "cases"
MODELS = Path("libs.tech") / "ngspice" / "models"


def fake_kit(tmp_path):
    root = tmp_path / "kit"
    (root / MODELS).mkdir(parents=True)
    for name in (mismatch.CARD, mismatch.USE):
        shutil.copy(kit_root() / MODELS / name, root / MODELS / name)
    return root


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def result(card, monte_carlo, device="nmos"):
    operating = Operating(current=1e-6, gm=13.5e-6, gds=0.5e-6, slope_width=-1e3, slope_length=1e3)
    return Result(Point(device, 1e-6, 1e-12, 1), operating, card=card, refined=card,
                  monte_carlo=monte_carlo, pairs=400)


# CARD
def test_card_values():
    table = mismatch.cards()
    nmos, pmos = table["nmos"], table["pmos"]

    assert nmos.vt == pytest.approx(math.sqrt(2) * 0.0039e-6, rel=1e-12)
    assert nmos.beta == pytest.approx(math.sqrt(2) * 0.005e-6, rel=1e-12)
    assert nmos.width == pytest.approx(4e-9, rel=1e-12)
    assert nmos.length == pytest.approx(2e-9, rel=1e-12)
    assert pmos.vt == pytest.approx(math.sqrt(2) * 0.0022e-6, rel=1e-12)
    assert pmos.beta == pytest.approx(math.sqrt(2) * 0.0033e-6, rel=1e-12)
    assert pmos.width == pytest.approx(4e-9, rel=1e-12)
    assert pmos.length == pytest.approx(2e-9, rel=1e-12)


@pytest.mark.parametrize("file, old, new, parameter", [
    (mismatch.CARD, "sg13g2_lv_nmos_factuo_mm  = 0.005", "sg13g2_lv_nmos_factuo_mm  = 0.0.05",
     "sg13g2_lv_nmos_factuo_mm"),
    (mismatch.CARD, ".param sg13g2_lv_pmos_dl_mm      = 2e-9", "", "sg13g2_lv_pmos_dl_mm"),
    (mismatch.USE, "sg13g2_lv_pmos_delvto_mm/sqrt(m*l*w*1e12)", "sg13g2_lv_pmos_delvto_mm/(m*l*w*1e12)",
     "sg13g2_lv_pmos_delvto_mm"),
], ids=["garbled", "missing", "another_form"])
def test_bad_card_names_file_and_parameter(tmp_path, file, old, new, parameter):
    root = fake_kit(tmp_path)
    path = root / MODELS / file
    edit(path, old, new)

    with pytest.raises(CardError, match=parameter) as caught:
        mismatch.cards(root)
    assert str(path) in str(caught.value)


def test_missing_card_file(tmp_path):
    root = fake_kit(tmp_path)
    path = root / MODELS / mismatch.CARD
    path.unlink()

    with pytest.raises(CardError, match=re.escape(str(path))):
        mismatch.cards(root)


def test_wrong_kit():
    root = kit_root("nokit")
    with pytest.raises(CardError, match=re.escape(str(root))):
        mismatch.cards(root)


# PREDICTION
def test_prediction_by_hand():
    # nmos W = 0.5 um, L = 2 um, ID = 4 uA, gm = 50 uS, so ID/gm = 80 mV
    #   dVT   = sqrt(2) 3.9 mV um / 1 um          = 5.51543 mV, squared 30.42 mV^2
    #   dbeta = sqrt(2) 0.5 % um / 1 um           = 0.70711 %,  squared 0.50 %^2
    #   dW/W  = sqrt(2) 4 nm / 500 nm             = 1.13137 %,  squared 1.28 %^2
    #   dL/L  = sqrt(2) 2 nm / 2000 nm            = 0.14142 %,  squared 0.02 %^2
    #   beta, W and L part = (80 mV)^2 1.80e-4    = 1.152 mV^2
    #   sigma = sqrt(30.42 + 1.152) mV            = 5.618897 mV
    card = mismatch.cards()["nmos"]
    sigma = mismatch.predicted_offset(card, 0.5e-6, 2e-6, 4e-6, 50e-6)
    assert sigma == pytest.approx(5.618897e-3, rel=1e-6)


def test_refined_reduces_to_first_order():
    card = mismatch.cards()["pmos"]
    width, length, current, gm = 8e-6, 0.5e-6, 9.6e-6, 130e-6
    first_order = Operating(current=current, gm=gm, gds=0.0, slope_width=-current / gm / width,
                            slope_length=current / gm / length)

    assert mismatch.refined_offset(card, width, length, first_order) == pytest.approx(
        mismatch.predicted_offset(card, width, length, current, gm), rel=1e-12)


# COMPARISON
@pytest.mark.parametrize("monte_carlo, miss", [(1.21, True), (1.19, False), (0.79, True), (0.81, False)])
def test_tolerance_on_both_sides(monte_carlo, miss):
    assert mismatch.is_miss(monte_carlo, 1.0) is miss
    assert mismatch.disagreement(monte_carlo, 1.0) == pytest.approx(abs(monte_carlo - 1.0))


def test_worst_in_either_order():
    low, high = result(1.0, 1.05), result(1.0, 0.8)

    assert mismatch.worst([low, high]) is high
    assert mismatch.worst([high, low]) is high


def test_uncertainty():
    assert mismatch.uncertainty(400) == pytest.approx(1 / math.sqrt(798))


def test_report_lists_misses():
    results = [result(1e-3, 1.1e-3), result(1e-3, 0.7e-3, device="pmos")]
    text = mismatch.report(results, mismatch.cards())
    lines = text.splitlines()

    assert lines[0] == mismatch.COMMAND
    assert sum(line.startswith("- Miss: ") for line in lines) == 1
    assert "- Miss: pmos L = 1 um, area 1 um2 disagrees by 30.0%." in lines
    assert "- The largest disagreement is 30.0%, at pmos L = 1 um, area 1 um2." in lines


# MONTE CARLO
def test_fixed_seed(tmp_path):
    point = Point("nmos", 0.5e-6, 1e-12, seed=1)
    deck = mismatch._write(mismatch.pairs_deck(point, 40), "mismatch_seed", tmp_path)
    with ThreadPoolExecutor(3) as pool:
        first, again, other = pool.map(lambda seed: mismatch.offsets(deck, 40, seed), (7, 7, 8))

    assert np.array_equal(first, again)
    assert not np.allclose(first, other)
    assert np.std(first) > 1e-3


@pytest.mark.parametrize("case, pairs", [("mismatch_broken", 1), ("mismatch_short", 2)], ids=["failed", "short"])
def test_bad_run_names_deck_and_log(case, pairs):
    deck = CASES / f"{case}.sp"
    with pytest.raises(SimulationError, match=re.escape(str(deck))) as caught:
        mismatch.offsets(deck, pairs, seed=1)
    log = Path(re.search(r"log (\S+run\.log)", str(caught.value)).group(1))
    assert log.is_file()


def test_command_fails_without_kit(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert mismatch.main([]) != 0
    assert str(tmp_path) in capsys.readouterr().err


def test_command_fails_on_a_failed_run(monkeypatch, capsys):
    def broken(*args, **kwargs):
        raise SimulationError("mismatch_nmos_l0.5_a1.sp (run folder build/sim/x): ngspice exited with 1")

    monkeypatch.setattr(mismatch, "study", broken)
    assert mismatch.main([]) != 0
    assert "mismatch_nmos_l0.5_a1.sp" in capsys.readouterr().err


def test_command_writes_report(tmp_path, monkeypatch):
    monkeypatch.setattr(mismatch, "DECKS", tmp_path / "decks")
    out = tmp_path / "report.md"

    assert mismatch.main(["--pairs", "4", "--out", str(out)]) == 0
    lines = out.read_text().splitlines()
    assert lines[0] == mismatch.COMMAND
    rows = [line for line in lines if re.match(r"^\| (nmos|pmos) \|", line) and line.count("|") == 13]
    assert len(rows) == 12
    assert all(row.split("|")[9].strip() == "4" for row in rows)
