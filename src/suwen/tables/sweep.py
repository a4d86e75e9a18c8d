import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from suwen import sim
from suwen.tables import raw
from suwen.tables.grid import BIAS_ONLY, CORNERS, EXTENSIVE, GRID, MODELS, PSP_OUTPUTS, PSP_SUMS

WALL_SECONDS = 1800  # stops a hung run only
DONE = re.compile(r"^No\. of Data Rows\s*:")
SOURCES = {"nmos": ("gn", "dn", "bn"), "pmos": ("gp", "dp", "bp")}


class SweepError(RuntimeError):
    pass


def label(value):
    return f"{value:g}"


def instance(device, index):
    return f"x{device[0]}{index}"


def output(device, index, name):
    return f"@n.{instance(device, index)}.n{MODELS[device]}[{name}]"


def raw_name(segment, temperature, vsb):
    return f"s{segment}.{label(temperature)}.{label(vsb)}.raw"


def deck(corner, grid=GRID, lengths=None):
    """The sweep deck of one corner: every length of both devices, one model load."""
    lengths = grid.lengths_um if lengths is None else lengths
    lines = [
        f"* gm/ID table sweep at corner {corner}",
        f".lib cornerMOSlv.lib mos_{corner}",
        ".option klu",
        "",
        "* NMOS SOURCES",
        "vgn gn 0 0",
        f"vdn dn 0 {grid.vds[0].start:g}",
        "vbn bn 0 0",
        "",
        "* PMOS SOURCES",
        "* The PMOS gate and drain follow the NMOS sweep sources with the opposite sign, so",
        "* one dc sweep covers both polarities while each keeps sources of its own.",
        "egp gp 0 gn 0 -1",
        "edp dp 0 dn 0 -1",
        "vbp bp 0 0",
        "",
        "* DEVICES",
    ]
    saves = ["v(gn)", "v(dn)", "v(bn)", "v(gp)", "v(dp)", "v(bp)"]
    for device, (gate, drain, bulk) in SOURCES.items():
        for index, length in enumerate(lengths):
            lines.append(f"{instance(device, index)} {drain} {gate} 0 {bulk} {MODELS[device]} "
                         f"w={grid.finger_width_um:g}u l={length:g}u ng=1")
            saves += [output(device, index, name) for name in PSP_OUTPUTS]

    lines += ["", ".control", "set filetype=binary"]
    lines += ["save " + " ".join(saves[start:start + 8]) for start in range(0, len(saves), 8)]
    lines += [
        "foreach temperature " + " ".join(label(value) for value in grid.temperatures),
        "  option temp=$temperature",
        "  foreach vsb " + " ".join(label(value) for value in grid.vsb),
        "    alter vbn dc=-$vsb",
        "    alter vbp dc=$vsb",
    ]
    for number, segment in enumerate(grid.vds):
        lines += [
            f"    dc vgn {grid.vgs.start:g} {grid.vgs.stop:g} {grid.vgs.step:g} "
            f"vdn {segment.start:g} {segment.stop:g} {segment.step:g}",
            f"    write s{number}.{{$temperature}}.{{$vsb}}.raw",
            "    destroy all",
        ]
    lines += ["  end", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweeps(grid=GRID):
    return len(grid.temperatures) * len(grid.vsb) * len(grid.vds)


# RUNS
@dataclass
class Run:
    corner: str
    folder: Path
    lengths: tuple
    process: subprocess.Popen = None
    started: float = 0.0
    done: bool = False

    @property
    def log(self):
        return self.folder / "run.log"

    def finished_sweeps(self):
        try:
            return sum(1 for line in self.log.read_text(errors="replace").splitlines() if DONE.match(line))
        except FileNotFoundError:
            return 0


def setup(corner, folder, kit, grid=GRID, lengths=None):
    if not sim.kit_init(kit).is_file():
        raise SweepError(f"corner {corner}: no ngspice setup for kit {kit} at {sim.kit_init(kit)}")
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.raw"):
        stale.unlink()
    sim.prepare(folder, kit)
    (folder / "sweep.sp").write_text(deck(corner, grid, lengths))
    return Run(corner, folder, grid.lengths_um if lengths is None else tuple(lengths))


def start(run, kit):
    with open(run.log, "w") as log:
        run.process = subprocess.Popen(["ngspice", "-b", "sweep.sp"], cwd=run.folder, env=sim.environment(kit),
                                       stdout=log, stderr=subprocess.STDOUT)
    run.started = time.monotonic()


def check(run, grid=GRID):
    code = run.process.returncode
    if code is not None and code < 0:
        raise SweepError(f"corner {run.corner}: ngspice was killed by signal {-code}; log {run.log}")
    if code:
        raise SweepError(f"corner {run.corner}: ngspice exited with {code}; log {run.log}")
    errors = [line.strip() for line in run.log.read_text(errors="replace").splitlines() if sim.ERROR.match(line)]
    if errors:
        raise SweepError(f"corner {run.corner}: ngspice reported {errors[0]!r}; log {run.log}")
    if run.finished_sweeps() != sweeps(grid):
        raise SweepError(f"corner {run.corner}: {run.finished_sweeps()} of {sweeps(grid)} sweeps finished; log {run.log}")


def execute(runs, kit, workers=None, grid=GRID, progress=sys.stderr, finish=None):
    """Runs every sweep, one ngspice process a core, and calls finish(run) as each one ends."""
    workers = workers or sim.cores()
    waiting, active = list(runs), []
    total = sweeps(grid) * len(runs)
    shown = -1
    try:
        while waiting or active:
            while waiting and len(active) < workers:
                run = waiting.pop(0)
                start(run, kit)
                active.append(run)

            for run in list(active):
                if run.process.poll() is not None:
                    active.remove(run)
                    check(run, grid)
                    if finish:
                        finish(run)
                    run.done = True
                elif time.monotonic() - run.started > WALL_SECONDS:
                    run.process.kill()
                    run.process.wait()
                    raise SweepError(f"corner {run.corner}: still running after {WALL_SECONDS} s, stopped; log {run.log}")

            done = sum(sweeps(grid) if run.done else run.finished_sweeps() for run in runs)
            if progress and done != shown:
                print(f"tables: {done}/{total} sweeps", file=progress, flush=True)
                shown = done
            if active:
                time.sleep(0.2)
    finally:
        for run in active:
            if run.process.poll() is None:
                run.process.kill()
                run.process.wait()


# TABLES
def collect(run, grid=GRID):
    """Arrays of one finished run, per um of width, on the axes temperature, length, VSB, VDS, VGS."""
    vgs, vds = grid.vgs_values, grid.vds_values
    shape = (len(grid.temperatures), len(run.lengths), len(grid.vsb), len(vds), len(vgs))
    arrays = {f"{device}_{name}": np.empty(shape, np.float64)
              for device in MODELS for name in (*PSP_SUMS, *BIAS_ONLY)}
    offset = 0
    for number, segment in enumerate(grid.vds):
        steps = len(segment.values())
        span = slice(offset, offset + steps)
        offset += steps
        for t, temperature in enumerate(grid.temperatures):
            for b, vsb in enumerate(grid.vsb):
                path = run.folder / raw_name(number, temperature, vsb)
                try:
                    vectors = raw.read(path, points=steps * len(vgs))
                except raw.RawError as error:
                    raise SweepError(f"corner {run.corner}: {error}; log {run.log}") from None
                expect_bias(vectors, path, segment.values(), vgs, vsb)
                for device in MODELS:
                    for index in range(len(run.lengths)):
                        for name, parts in {**PSP_SUMS, **BIAS_ONLY}.items():
                            try:
                                total = sum(vectors[output(device, index, part)] for part in parts)
                            except KeyError as missing:
                                raise SweepError(f"{path}: no vector {missing.args[0]}") from None
                            arrays[f"{device}_{name}"][t, index, b, span, :] = total.reshape(steps, len(vgs))

    for key in arrays:
        device, name = key.split("_", 1)
        if name in EXTENSIVE:
            arrays[key] /= grid.finger_width_um
    for device in MODELS:
        # vth does not move with VGS, so one column holds it
        arrays[f"{device}_vth"] = arrays[f"{device}_vth"][..., 0]
    return arrays


def expect_bias(vectors, path, vds, vgs, vsb):
    """The swept voltages must be the grid's, in the order the arrays assume."""
    wanted = {
        "v(gn)": np.tile(vgs, len(vds)), "v(dn)": np.repeat(vds, len(vgs)), "v(bn)": -vsb,
        "v(gp)": -np.tile(vgs, len(vds)), "v(dp)": -np.repeat(vds, len(vgs)), "v(bp)": vsb,
    }
    for name, values in wanted.items():
        if name not in vectors:
            raise SweepError(f"{path}: no vector {name}")
        if not np.allclose(vectors[name], values, atol=1e-9):
            raise SweepError(f"{path}: {name} does not follow the table grid")


def corners_list(names):
    unknown = [name for name in names if name not in CORNERS]
    if unknown:
        raise SweepError(f"unknown corner {unknown[0]!r}; the kit's corners are {', '.join(CORNERS)}")
    return list(names)
