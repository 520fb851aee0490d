"""ngspice binary raw files (real data, one plot)."""

from pathlib import Path

import numpy as np


def read_raw(path):
    """{vector name: array} of the first plot of a binary raw file, with
    names lowercased and v(...) unwrapped (v(xs1.top) becomes xs1.top)."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path} is not a binary raw file")
    header = data[:marker].decode("ascii", errors="replace").splitlines()

    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            words = line.split()
            if len(words) < 3 or not words[0].isdigit() or int(words[0]) != len(names):
                raise ValueError(f"{path}: garbled variable line {line!r}")
            names.append(words[1].lower())
        elif line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, _, value = line.partition(":")
            fields[key.strip()] = value.strip()

    if "complex" in fields.get("Flags", ""):
        raise ValueError(f"{path} holds complex data")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no variable or point count in the header") from None
    if count != len(names) or count < 2:
        raise ValueError(f"{path}: header lists {len(names)} variables against {count}")

    body = data[marker + len(b"Binary:\n"):]
    if len(body) < points * count * 8:
        raise ValueError(f"{path}: {len(body)} bytes of data for {points} points")
    values = np.frombuffer(body, dtype="<f8", count=points * count).reshape(points, count)

    vectors = {}
    for index, name in enumerate(names):
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        vectors[name] = values[:, index]
    if not np.all(np.diff(values[:, 0]) >= 0):
        raise ValueError(f"{path}: the scale {names[0]} is not monotonic")
    return vectors
