# ngspice binary raw files

from pathlib import Path

import numpy as np

from . import Failure


def read(path):
    """{vector name: array} of a real binary raw file, with the names in lower case."""
    path = Path(path)
    if not path.is_file():
        raise Failure(f"no raw file at {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise Failure(f"{path} is not a binary raw file")

    # Read the header
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            words = line.split()
            if len(words) >= 2 and words[0].isdigit():
                names.append(words[1].lower())
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip().lower()] = value.strip()
    if "complex" in fields.get("flags", ""):
        raise Failure(f"{path} holds complex data")
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise Failure(f"{path} lacks its variable or point count") from None
    if len(names) != count:
        raise Failure(f"{path} names {len(names)} variables for a count of {count}")

    # Read the values, point by point
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * count * points:
        raise Failure(f"{path} holds {len(body)} bytes for {points} points of {count} variables")
    values = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    return {name: values[:, index] for index, name in enumerate(names)}
