import re
from pathlib import Path

import numpy as np

# ngspice wraps some operating-point outputs in i() or v() by their unit
WRAPPED = re.compile(r"^[iv]\((@.*)\)$")


class RawError(RuntimeError):
    pass


def read(path, points=None):
    """Vectors of a real binary ngspice raw file, by name, as float64 arrays."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawError(f"{path}: cannot read ({error.strerror})") from None
    head, marker, body = data.partition(b"Binary:\n")
    if not marker:
        raise RawError(f"{path}: no binary data section")
    lines = head.decode(errors="replace").splitlines()

    def field(name):
        found = [line.split(":", 1)[1].strip() for line in lines if line.startswith(name + ":")]
        if not found:
            raise RawError(f"{path}: header has no '{name}' line")
        return found[0]

    if field("Flags") != "real":
        raise RawError(f"{path}: flags '{field('Flags')}', expected real data")
    try:
        count = int(field("No. Variables"))
        rows = int(field("No. Points"))
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split("\t")[2] for index in range(count)]
    except (ValueError, IndexError):
        raise RawError(f"{path}: garbled header") from None
    if points is not None and rows != points:
        raise RawError(f"{path}: {rows} points, expected {points}")
    if len(body) != 8 * count * rows:
        raise RawError(f"{path}: {len(body)} bytes of data, expected {8 * count * rows} (truncated?)")

    table = np.frombuffer(body, dtype="<f8").reshape(rows, count)
    vectors = {}
    for index, name in enumerate(names):
        match = WRAPPED.match(name)
        vectors[match.group(1) if match else name] = table[:, index]
    return vectors
