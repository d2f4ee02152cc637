"""Read an ngspice binary raw file (one real transient plot)."""
from pathlib import Path

import numpy as np


def read(path):
    """Return {vector name (lower case): numpy array} of PATH's first plot."""
    data = Path(path).read_bytes()
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise ValueError(f"{path}: not a binary raw file")
    head = data[:mark].decode("ascii", "replace").splitlines()
    nvars = npoints = None
    names = []
    in_vars = False
    for line in head:
        key = line.split(":", 1)[0].strip().lower()
        if key == "no. variables":
            nvars = int(line.split(":", 1)[1])
        elif key == "no. points":
            npoints = int(line.split(":", 1)[1])
        elif key == "flags" and "complex" in line:
            raise ValueError(f"{path}: complex plot")
        elif key == "variables":
            in_vars = True
        elif in_vars:
            parts = line.split()
            if len(parts) >= 3:
                names.append(parts[1].lower())
    if nvars is None or npoints is None or len(names) != nvars:
        raise ValueError(f"{path}: unreadable header")
    body = np.frombuffer(data, dtype="<f8", offset=mark + len(b"Binary:\n"))
    if body.size < nvars * npoints:
        raise ValueError(f"{path}: {body.size} values, expected {nvars * npoints}")
    table = body[: nvars * npoints].reshape(npoints, nvars)
    return {name: table[:, i].copy() for i, name in enumerate(names)}
