import hashlib
import json
import os
import re
import subprocess
import sys
import zipfile
from pathlib import Path

import numpy as np

from suwen.sim import ROOT, kit_init, kit_root
from suwen.tables import sweep
from suwen.tables.grid import BIAS_ONLY, GRID, MODELS, PSP_SUMS, UNITS, Grid

KIT = "ihp-sg13g2"
FOLDER = ROOT / "build" / "tables"
GENERATOR = "suwen.tables (make tables)"
# .include FILE or .lib FILE SECTION; a bare .lib NAME opens a section
INCLUDE = re.compile(r"^\s*\.(?:include\s+['\"]?([^\s'\"]+)|lib\s+['\"]?([^\s'\"]+)['\"]?\s+\S+)", re.IGNORECASE)
OSDI = re.compile(r"^\s*osdi\s+['\"]?([^\s'\"]+)", re.IGNORECASE)


class TableError(RuntimeError):
    pass


# PROVENANCE
def model_files(kit=KIT):
    """The kit's files that a table deck reads: its .spiceinit, the OSDI modules and every model file."""
    init = kit_init(kit)
    if not init.is_file():
        raise TableError(f"no ngspice setup for kit {kit} at {init}")
    files = [init]
    for line in init.read_text().splitlines():
        match = OSDI.match(line)
        if match:
            path = Path(match.group(1).replace("$PDK_ROOT", str(kit_root(kit).parent)).replace("$PDK", kit))
            if not path.is_file():
                raise TableError(f"{init}: OSDI module {path} does not exist")
            files.append(path)

    pending, seen = [init.parent / "models" / "cornerMOSlv.lib"], set()
    while pending:
        path = pending.pop()
        if path in seen:
            continue
        if not path.is_file():
            raise TableError(f"model file {path} of kit {kit} does not exist")
        seen.add(path)
        for line in path.read_text(errors="replace").splitlines():
            match = INCLUDE.match(line)
            if match:
                pending.append(path.parent / (match.group(1) or match.group(2)))
    return files + sorted(seen)


def model_hash(kit=KIT):
    digest = hashlib.sha256()
    for path in model_files(kit):
        digest.update(path.name.encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()


def ngspice_version():
    try:
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise TableError("ngspice is not on the PATH") from None
    match = re.search(r"ngspice-(\S+)", done.stdout)
    if not match:
        raise TableError(f"cannot read the ngspice version from 'ngspice -v': {done.stdout.strip()[:200]!r}")
    return match.group(1)


def deck_hash(corner, grid=GRID):
    return hashlib.sha256(sweep.deck(corner, grid).encode()).hexdigest()


def provenance(corner, kit=KIT, grid=GRID):
    return {
        "kit": kit,
        "corner": corner,
        "grid": grid.as_dict(),
        "ngspice": ngspice_version(),
        "model_hash": model_hash(kit),
        "deck_hash": deck_hash(corner, grid),
    }


# FILES
def path_of(corner, folder=FOLDER):
    return Path(folder) / f"{corner}.npz"


def quantities():
    return [f"{device}_{name}" for device in MODELS for name in (*PSP_SUMS, *BIAS_ONLY)]


def write(path, arrays, meta):
    """Writes a table in one step, so a stopped build never leaves half a file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    meta = dict(meta, generator=GENERATOR, units=UNITS, quantities=quantities(),
                axes=["temperature", "length", "vsb", "vds", "vgs"])
    scratch = path.with_name(path.name + ".part")
    with open(scratch, "wb") as handle:
        np.savez_compressed(handle, meta=np.array(json.dumps(meta, sort_keys=True)),
                            **{key: np.asarray(value, np.float32) for key, value in arrays.items()})
    os.replace(scratch, path)


def _open(path, keys):
    """Metadata and the named arrays of a table file, or an error that names the file."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table")
    try:
        with np.load(path, allow_pickle=False) as data:
            if "meta" not in data.files:
                raise TableError(f"{path}: no metadata block")
            meta = json.loads(str(data["meta"]))
            missing = [key for key in keys if key not in data.files]
            if missing:
                raise TableError(f"{path}: quantity {missing[0]} is missing")
            return meta, {key: data[key] for key in keys}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
        raise TableError(f"{path}: unreadable or truncated table ({error})") from None


def read_meta(path):
    return _open(path, [])[0]


def read(path):
    """Metadata and arrays of a table, every quantity present and on its grid."""
    path = Path(path)
    meta, arrays = _open(path, quantities())
    try:
        grid = Grid.from_dict(meta["grid"])
    except (KeyError, TypeError, ValueError) as error:
        raise TableError(f"{path}: metadata has no readable grid ({error})") from None
    for key, values in arrays.items():
        wanted = grid.shape[:-1] if key.split("_", 1)[1] in BIAS_ONLY else grid.shape
        if values.shape != wanted:
            raise TableError(f"{path}: quantity {key} has shape {values.shape}, the grid needs {wanted}")
        if not np.all(np.isfinite(values)):
            raise TableError(f"{path}: quantity {key} holds a value that is not a number")
    return meta, grid, arrays


def stale(path, wanted):
    """Why a table must be rebuilt, or None while it is current. A damaged file raises."""
    path = Path(path)
    if not path.exists():
        return "missing"
    meta = read_meta(path)
    # through JSON, so that tuples compare with the lists read back
    wanted = json.loads(json.dumps(wanted))
    for key in ("kit", "corner", "grid", "ngspice", "model_hash", "deck_hash"):
        if meta.get(key) != wanted[key]:
            return f"{key} changed"
    return None


# BUILD
def ensure(corners=sweep.CORNERS, folder=FOLDER, kit=KIT, grid=GRID, workers=None, progress=sys.stderr):
    """Builds every missing or stale table of the corners and returns their paths."""
    corners = sweep.corners_list(corners)
    folder = Path(folder)
    runs, wanted = [], {}
    for corner in corners:
        wanted[corner] = provenance(corner, kit, grid)
        reason = stale(path_of(corner, folder), wanted[corner])
        if reason:
            if progress:
                print(f"tables: {corner} {reason}, rebuilding", file=progress)
            runs.append(sweep.setup(corner, folder / "runs" / corner, kit, grid))

    def finish(run):
        write(path_of(run.corner, folder), sweep.collect(run, grid), wanted[run.corner])
        for used in run.folder.glob("*.raw"):
            used.unlink()

    sweep.execute(runs, kit, workers, grid, progress, finish)
    return [path_of(corner, folder) for corner in corners]
