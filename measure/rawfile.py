import re
from pathlib import Path

import numpy as np

from . import MeasureError

SECTION = re.compile(rb"^(Binary|Values):[ \t]*\r?\n", re.MULTILINE)
NEXT_PLOT = re.compile(r"^\s*(Title|Plotname):", re.MULTILINE)


def canonical(name):
    """Lower-case vector name with v() removed and i(source) written as source#branch."""
    name = name.strip().lower()
    match = re.fullmatch(r"([vi])\((.+)\)", name)
    if not match:
        return name
    kind, inner = match.groups()
    if kind == "v" or inner.startswith("@") or inner.endswith("#branch"):
        return inner
    return inner + "#branch"


class Waveforms:
    def __init__(self, time, vectors, source):
        self.time = time
        self.vectors = vectors
        self.source = source

    def has(self, name):
        return canonical(name) in self.vectors

    def vector(self, name):
        key = canonical(name)
        if key not in self.vectors:
            raise MeasureError(f"{self.source}: no vector '{key}'")
        values = self.vectors[key]
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{self.source}: vector '{key}' holds NaN or infinite samples")
        return values


def read_raw(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise MeasureError(f"cannot read raw file {path}: {error.strerror}") from None

    match = SECTION.search(data)
    if not match:
        raise MeasureError(f"{path}: no 'Binary:' or 'Values:' line, not an ngspice raw file")
    header = data[:match.start()].decode("latin-1")
    body = data[match.end():]
    names, points = parse_header(header, path)

    if match.group(1) == b"Binary":
        table = binary_values(body, len(names), points, path)
    else:
        table = ascii_values(body, len(names), points, path)

    # TIME AXIS
    if names[0] != "time":
        raise MeasureError(f"{path}: first vector is '{names[0]}', not time (a tran analysis is needed)")
    time = table[:, 0].copy()
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time vector is not finite and increasing")

    vectors = {}
    for column, name in enumerate(names[1:], start=1):
        if name in vectors:
            raise MeasureError(f"{path}: vector '{name}' appears twice")
        vectors[name] = table[:, column].copy()
    return Waveforms(time, vectors, path.name)


def parse_header(header, path):
    lines = header.splitlines()
    fields = {}
    index = 0
    while index < len(lines) and lines[index].strip().lower() != "variables:":
        key, colon, value = lines[index].partition(":")
        if not colon:
            raise MeasureError(f"{path}: garbled header line '{lines[index].strip()}'")
        key = key.strip().lower()
        if key == "plotname" and key in fields:
            raise MeasureError(f"{path}: more than one plot")
        fields[key] = value.strip()
        index += 1
    if index == len(lines):
        raise MeasureError(f"{path}: header has no 'Variables:' line")

    for key in ("flags", "no. variables", "no. points"):
        if key not in fields:
            raise MeasureError(f"{path}: header has no '{key}' field")
    if "complex" in fields["flags"].lower().split():
        raise MeasureError(f"{path}: complex data, a real tran plot is needed")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except ValueError:
        raise MeasureError(f"{path}: garbled vector or point count in header") from None
    if count < 2 or points < 2:
        raise MeasureError(f"{path}: {count} vectors and {points} points, too few to measure")

    names = []
    for number, line in enumerate(lines[index + 1:]):
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(number):
            raise MeasureError(f"{path}: garbled variable line '{line.strip()}'")
        names.append(canonical(fields[1]))
    if len(names) != count:
        raise MeasureError(f"{path}: header lists {len(names)} vectors, expected {count}")
    return names, points


def binary_values(body, count, points, path):
    size = count * points * 8
    if len(body) < size:
        raise MeasureError(f"{path}: binary data truncated ({len(body)} of {size} bytes)")
    if len(body) > size:
        if NEXT_PLOT.search(body[size:size + 4096].decode("latin-1")):
            raise MeasureError(f"{path}: more than one plot")
        raise MeasureError(f"{path}: {len(body) - size} bytes after the binary data")
    return np.frombuffer(body, dtype="<f8").reshape(points, count)


def ascii_values(body, count, points, path):
    text = body.decode("latin-1")
    if NEXT_PLOT.search(text):
        raise MeasureError(f"{path}: more than one plot")
    tokens = text.split()
    if len(tokens) != points * (count + 1):
        raise MeasureError(f"{path}: {len(tokens)} values, expected {points * (count + 1)}")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise MeasureError(f"{path}: unparsable value in ascii data") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise MeasureError(f"{path}: point numbers out of sequence in ascii data")
    return table[:, 1:]
