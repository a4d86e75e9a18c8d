import math
import subprocess
import sys
import time

import numpy as np
import pytest

from suwen.sim import Corner, simulate
from suwen.tables import store, sweep
from suwen.tables.grid import Grid, Sweep
from suwen.tables.lookup import Tables
from suwen.tables.store import TableError

POINT = dict(vgs=0.6, vds=0.2, vsb=0.4, length_um=0.5)  # a grid point at ss, 125 degC
TINY = Grid(lengths_um=(0.5,), vgs=Sweep(0.3, 0.9, 0.1), vds=(Sweep(0.2, 0.3, 0.1),), vsb=(0.0,), temperatures=(27.0,))


@pytest.fixture(scope="module")
def tables():
    store.ensure(["tt", "ss"])
    return Tables()


@pytest.fixture(scope="module")
def direct():
    """The same two devices run alone at the point, with .temp rather than the sweep's loop."""
    return simulate("tests/cases/table_point.sp", [], corner=Corner("ss", "ss", 1.2, 125.0),
                    params=dict(vgs=POINT["vgs"], vds=POINT["vds"], vsb=POINT["vsb"],
                                length=f"{POINT['length_um']}u"))


def table_point(tables, device):
    return tables.device(device, "ss", 125).at(POINT["vgs"], POINT["length_um"], POINT["vds"], POINT["vsb"])


# AGAINST A DIRECT OPERATING POINT
@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_point_against_operating_point(tables, direct, device):
    point, kind, width = table_point(tables, device), device[0], 2.0
    assert point.id_w * width == pytest.approx(direct[f"{kind}_ids"], rel=0.01)
    assert point.gm * width == pytest.approx(direct[f"{kind}_gm"], rel=0.01)
    assert point.gds * width == pytest.approx(direct[f"{kind}_gds"], rel=0.01)
    assert point.ft == pytest.approx(direct[f"{kind}_gm"] / (2 * math.pi * direct[f"{kind}_cgg"]), rel=0.01)


# SECOND SIMULATIONS
# fT from the current gain of an ac run, which holds the overlap capacitances in cgg
@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_ft_against_current_gain(tables, direct, device):
    assert table_point(tables, device).ft == pytest.approx(direct[f"{device[0]}_ft_ac"], rel=0.01)


# The kit's flicker exponent is 1 (efo), so the spectrum is sid + sfl / f.
@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_noise_against_noise_run(tables, direct, device):
    point, kind, width = table_point(tables, device), device[0], 2.0
    sid, sfl = point.sid * width, point.sfl * width
    assert sfl == pytest.approx(direct[f"{kind}_noise_1"] - sid, rel=0.01)
    assert sid == pytest.approx(direct[f"{kind}_noise_10m"] - sfl / 1e7, rel=0.01)


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_lookup_by_gm_id_finds_the_grid_point(tables, device):
    point = table_point(tables, device)
    found = tables.lookup(device, "ss", 125, point.gm_id, POINT["length_um"], POINT["vds"], POINT["vsb"])
    assert found.vgs == pytest.approx(POINT["vgs"], abs=1e-3)
    assert found.id_w == pytest.approx(point.id_w, rel=0.005)
    assert found.gm_gds == pytest.approx(point.gm_gds, rel=0.005)


# Off the grid in length, VDS or VSB, against a direct operating point at the bias found.
# gm/gds between the coarse VDS steps is the least accurate figure.
OFF_GRID = [
    ("pmos", 13.0, 0.6, 0.3, 0.0),
    ("nmos", 10.0, 0.6, 0.3, 0.0),
    ("pmos", 13.0, 0.42, 0.35, 0.1),
    ("nmos", 8.0, 1.2, 0.15, 0.3),
    ("pmos", 18.0, 4.0, 0.25, 0.0),
    ("nmos", 15.0, 0.15, 0.7, 0.0),
    # the pair with its well on vdd, between the VSB lines
    ("pmos", 17.0, 1.4, 0.3, 0.2),
    ("pmos", 24.0, 1.4, 0.3, 0.6),
]


@pytest.mark.parametrize("device, gm_id, length, vds, vsb", OFF_GRID)
def test_off_grid_lookup_against_operating_point(tables, device, gm_id, length, vds, vsb):
    point = tables.lookup(device, "tt", 27, gm_id, length, vds, vsb)
    direct = simulate("tests/cases/table_point.sp", [], corner=Corner("tt", "tt", 1.2, 27.0),
                      params=dict(vgs=point.vgs, vds=vds, vsb=vsb, length=f"{length}u"))
    kind = device[0]
    gm, current, gds = direct[f"{kind}_gm"], direct[f"{kind}_ids"], direct[f"{kind}_gds"]
    ft = gm / (2 * math.pi * direct[f"{kind}_cgg"])
    print(f"{device} gm/ID {gm_id:g} L {length:g} VDS {vds:g} VSB {vsb:g}: gm/ID {gm / current / gm_id - 1:+.2%} "
          f"ID/W {point.id_w * 2.0 / current - 1:+.2%} fT {point.ft / ft - 1:+.2%} "
          f"gm/gds {point.gm_gds / (gm / gds) - 1:+.2%}")
    assert gm / current == pytest.approx(gm_id, rel=0.02)
    assert point.id_w * 2.0 == pytest.approx(current, rel=0.02)
    assert point.ft == pytest.approx(ft, rel=0.02)
    assert point.gm_gds == pytest.approx(gm / gds, rel=0.05)


def test_pmos_table_is_on(tables):
    point = tables.lookup("pmos", "ss", 125, 12.0, 1.0, 0.2, 0.0)
    assert 1e-8 < point.id_w < 1e-4 and point.vth > 0.2


# BUILD
def test_made_up_kit_fails(tmp_path):
    with pytest.raises(TableError, match=r"kit nokit at .*nokit/libs\.tech/ngspice/\.spiceinit"):
        store.ensure(["tt"], tmp_path, kit="nokit", grid=TINY, progress=None)
    assert not list(tmp_path.glob("*.npz"))


def test_stale_hash_rebuilds(tmp_path):
    path, = store.ensure(["tt"], tmp_path, grid=TINY, progress=None)
    meta, _, arrays = store.read(path)
    store.write(path, arrays, dict(meta, model_hash="0" * 64))
    assert store.stale(path, store.provenance("tt", grid=TINY)) == "model_hash changed"

    store.ensure(["tt"], tmp_path, grid=TINY, progress=None)
    rebuilt, _, again = store.read(path)
    assert rebuilt["model_hash"] == store.model_hash()
    assert np.array_equal(again["nmos_gm"], arrays["nmos_gm"])


def test_current_table_is_kept(tmp_path):
    path, = store.ensure(["tt"], tmp_path, grid=TINY, progress=None)
    before = path.stat().st_mtime_ns
    store.ensure(["tt"], tmp_path, grid=TINY, progress=None)
    assert path.stat().st_mtime_ns == before


def test_damaged_table_is_an_error_not_a_rebuild(tmp_path):
    path, = store.ensure(["tt"], tmp_path, grid=TINY, progress=None)
    path.write_bytes(path.read_bytes()[:100])
    with pytest.raises(TableError, match=r"tt\.npz: unreadable or truncated"):
        store.ensure(["tt"], tmp_path, grid=TINY, progress=None)


def test_failed_run_names_corner_and_log(tmp_path, monkeypatch):
    broken = lambda corner, grid, lengths=None: "* broken\n.lib cornerMOSlv.lib mos_nosection\n.end\n"
    monkeypatch.setattr(sweep, "deck", broken)
    with pytest.raises(sweep.SweepError, match=r"corner ff: .*log .*runs/ff/run\.log"):
        store.ensure(["ff"], tmp_path, grid=TINY, progress=None)
    assert not (tmp_path / "ff.npz").exists()


def test_killed_run_names_corner_and_log(tmp_path, monkeypatch):
    def start(run, kit):
        run.process = subprocess.Popen(["sh", "-c", "kill -KILL $$"], cwd=run.folder)
        run.started = time.monotonic()
    monkeypatch.setattr(sweep, "start", start)
    with pytest.raises(sweep.SweepError, match=r"corner sf: ngspice was killed by signal 9; log .*runs/sf/run\.log"):
        store.ensure(["sf"], tmp_path, grid=TINY, progress=None)


def test_progress_is_shown(tmp_path, capsys):
    store.ensure(["tt"], tmp_path, grid=TINY, progress=sys.stderr)
    err = capsys.readouterr().err
    assert "tt missing, rebuilding" in err and "tables: 1/1 sweeps" in err
