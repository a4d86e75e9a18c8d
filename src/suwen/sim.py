import math
import os
import re
import subprocess
import tempfile
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RUNS = ROOT / "build" / "sim"
LIMITS = ROOT / "signoff" / "miller_ota.limits.toml"
CONFIG = ROOT / "signoff" / "miller_ota.toml"
KIT = "ihp-sg13g2"
WALL_SECONDS = 600  # stops a hung run only

FIGURE = re.compile(
    r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf))\s*$",
    re.IGNORECASE,
)
ERROR = re.compile(r"^\s*error\b", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    params: dict = field(default_factory=dict)


class Figures(dict):
    def __init__(self, values, folder, log):
        super().__init__(values)
        self.folder = folder
        self.log = log


def corners(path=LIMITS):
    with open(path, "rb") as handle:
        tables = tomllib.load(handle).get("corner", [])
    found = {}
    for table in tables:
        found[table["name"]] = Corner(
            name=table["name"],
            process=table["process"],
            vdd=float(table["vdd"]),
            temp=float(table["temp"]),
            res=table.get("res", "typ"),
            cap=table.get("cap", "typ"),
            params=dict(table.get("params", {})),
        )
    return found


def spec_rows(path=CONFIG):
    """The rows of the sign-off configuration and of the limits it includes, by name."""
    path = Path(path)
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    rows = list(data.get("spec", []))
    if "include" in data:
        with open(ROOT / data["include"], "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    found = {}
    for row in rows:
        if row["name"] in found:
            raise ValueError(f"{path}: two rows named {row['name']}")
        found[row["name"]] = row
    return found


def spice_settings(path=CONFIG):
    """Simulator options and .spiceinit lines of the sign-off configuration, so that our runs match its."""
    with open(path, "rb") as handle:
        spice = tomllib.load(handle).get("spice", {})
    return spice.get("options", ""), list(spice.get("init", []))


def kit_root(kit=KIT):
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / kit


def kit_init(kit=KIT):
    return kit_root(kit) / "libs.tech" / "ngspice" / ".spiceinit"


def prepare(folder, kit=KIT):
    """Copies the kit's .spiceinit into a run folder with the configuration's init lines.

    The kit's .spiceinit is read from the working folder and finds the corner libraries
    through PDK_ROOT and PDK. The configuration's init lines hold ngspice to one thread,
    because it ignores OMP_NUM_THREADS.
    """
    init = kit_init(kit)
    Path(folder, ".spiceinit").write_text(init.read_text() + "\n" + "\n".join(spice_settings()[1]) + "\n")


def cores():
    """Cores that this process may run on, which taskset or a container can make fewer than the machine's."""
    return len(os.sched_getaffinity(0))


def environment(kit=KIT):
    return dict(os.environ, PDK=kit, PDK_ROOT=str(kit_root(kit).parent))


def number(value):
    return value if isinstance(value, str) else f"{value:.12g}"


def header(corner, temp=None, options=(), includes=(), title=""):
    temp = corner.temp if temp is None else temp
    lines = [
        f"* {title or 'run'} at {corner.name}, {corner.vdd:g} V, {temp:g} C",
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".lib cornerRES.lib res_{corner.res}",
        f".lib cornerCAP.lib cap_{corner.cap}",
        f".temp {temp:g}",
        ".option " + " ".join([spice_settings()[0], *options]).strip(),
    ]
    lines += [f".include {Path(path).resolve()}" for path in includes]
    return "\n".join(lines) + "\n"


def parameters(corner, params=None):
    values = {"vdd": corner.vdd, **corner.params, **(params or {})}
    return ".param " + " ".join(f"{name}={number(value)}" for name, value in values.items())


def body(deck):
    text = Path(deck).read_text()
    return text.split("\n", 1)[1] if "\n" in text else ""


def with_parameters(text, parameter_line):
    """Places the parameter line before the deck's .end, or last where it has none.

    ngspice keeps the last value given to a parameter, so ours must follow the deck's own
    defaults (.param ibias=10u) to override them.
    """
    lines = text.rstrip("\n").split("\n")
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    at = ends[0] if ends else len(lines)
    return "\n".join(lines[:at] + [parameter_line] + lines[at:]) + "\n"


def figures_in(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def simulate(deck, netlists, corner=None, temp=None, params=None, options=(), name=None,
             kit=KIT, wall_seconds=WALL_SECONDS, runs=RUNS):
    deck = Path(deck)
    corner = corner or corners()["tt"]
    name = name or deck.stem
    netlists = [Path(path) for path in ([netlists] if isinstance(netlists, (str, Path)) else netlists)]

    # RUN FOLDER
    Path(runs).mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"{name}.", dir=runs))

    def fail(reason, log=None):
        where = f"run folder {folder}" if log is None else f"run folder {folder}, log {folder / 'run.log'}"
        tail = "\n".join((log or "").strip().splitlines()[-20:])
        raise SimulationError(f"{deck} ({where}): {reason}" + (f"\n{tail}" if tail else ""))

    if not deck.is_file():
        fail("no such deck")
    for path in netlists:
        if not path.is_file():
            fail(f"no such netlist {path}")
    if not kit_init(kit).is_file():
        fail(f"no ngspice setup for kit {kit} at {kit_init(kit)}")

    # DECK
    prepare(folder, kit)
    text = with_parameters(header(corner, temp, options, netlists, title=name) + body(deck),
                           parameters(corner, params))
    run_deck = folder / "run.sp"
    run_deck.write_text(text)

    # RUN
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment(kit),
                              capture_output=True, text=True, timeout=wall_seconds)
    except subprocess.TimeoutExpired as hung:
        # The output caught before the kill arrives as bytes even in text mode.
        log = hung.stdout.decode(errors="replace") if isinstance(hung.stdout, bytes) else hung.stdout or ""
        (folder / "run.log").write_text(log)
        fail(f"still running after {wall_seconds} s of wall time, stopped", log)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)

    # CHECKS
    if done.returncode != 0:
        fail(f"ngspice exited with {done.returncode}", log)
    errors = [line.strip() for line in log.splitlines() if ERROR.match(line)]
    if errors:
        fail(f"ngspice reported {errors[0]!r}", log)
    values = figures_in(done.stdout)
    if not values:
        fail("no figure printed", log)
    strange = [name for name, value in values.items() if not math.isfinite(value)]
    if strange:
        fail(f"figure {strange[0]} is not a number", log)
    return Figures(values, folder, log)
