"""Reader for the binary raw files that ngspice writes."""

from pathlib import Path

import numpy as np
from spicelib import RawRead

BINARY_MARKER = b"Binary:\n"
REQUIRED_KEYS = ("Plotname", "Flags", "No. Variables", "No. Points")


class RawFileError(Exception):
    pass


class Waveforms:
    def __init__(self, vectors, source="waveforms"):
        self.source = str(source)
        self._vectors = {}
        for name, values in vectors.items():
            key = name.lower()
            if key in self._vectors:
                raise RawFileError(f"{self.source}: vector {name} appears twice")
            self._vectors[key] = np.asarray(values, dtype=float)

        if "time" not in self._vectors:
            raise RawFileError(f"{self.source}: no time vector")
        time = self._vectors["time"]
        if time.ndim != 1 or time.size < 2:
            raise RawFileError(f"{self.source}: time holds fewer than two points")

        for name, values in self._vectors.items():
            if values.shape != time.shape:
                raise RawFileError(f"{self.source}: {name} has {values.size} points, time has {time.size}")
            if not np.all(np.isfinite(values)):
                raise RawFileError(f"{self.source}: {name} holds NaN or infinite values")

        steps = np.diff(time)
        if np.any(steps < 0):
            where = int(np.argmax(steps < 0))
            raise RawFileError(f"{self.source}: time goes backwards after {time[where]:.6g} s")

    @property
    def time(self):
        return self._vectors["time"]

    @property
    def names(self):
        return list(self._vectors)

    def __contains__(self, name):
        return name.lower() in self._vectors

    def __getitem__(self, name):
        try:
            return self._vectors[name.lower()]
        except KeyError:
            raise RawFileError(f"{self.source}: vector {name} is not in the file") from None


def read_raw(path):
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: raw file not found")

    blob = path.read_bytes()
    names, points = _check_layout(path, blob)

    # spicelib reads lazily and lets a short header count through, so the
    # layout is checked above and every trace is read here at once
    try:
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
        read_names = raw.get_trace_names()
        vectors = {name: np.array(raw.get_wave(name), dtype=float) for name in read_names}
    except Exception as error:
        raise RawFileError(f"{path}: unreadable raw file ({error})") from error

    if [name.lower() for name in read_names] != [name.lower() for name in names]:
        raise RawFileError(f"{path}: spicelib read other vectors than the header lists")
    for name, values in vectors.items():
        if values.size != points:
            raise RawFileError(f"{path}: {name} holds {values.size} points, the header promises {points}")

    return Waveforms(vectors, source=path)


def _check_layout(path, blob):
    end = blob.find(BINARY_MARKER)
    if end < 0:
        if b"\nValues:" in blob:
            raise RawFileError(f"{path}: ASCII raw file, the benches must write binary")
        raise RawFileError(f"{path}: no binary section")

    try:
        header = blob[:end].decode("utf-8")
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: garbled header") from None

    fields = {}
    names = []
    lines = header.split("\n")
    if lines and lines[-1] == "":
        lines.pop()

    # header cards
    position = 0
    while position < len(lines):
        line = lines[position]
        position += 1
        if line.strip() == "Variables:":
            break
        key, colon, value = line.partition(":")
        if not colon or not key.strip():
            raise RawFileError(f"{path}: unexpected header line {line!r}")
        fields[key.strip()] = value.strip()
    else:
        raise RawFileError(f"{path}: no Variables section")

    # variable list
    for line in lines[position:]:
        parts = line.split()
        if len(parts) < 3 or parts[0] != str(len(names)):
            raise RawFileError(f"{path}: unexpected variable line {line!r}")
        names.append(parts[1])

    for key in REQUIRED_KEYS:
        if key not in fields:
            raise RawFileError(f"{path}: header has no {key} line")
    flags = fields["Flags"].lower().split()
    if "real" not in flags or "complex" in flags:
        raise RawFileError(f"{path}: expected real data, flags are {fields['Flags']!r}")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except ValueError:
        raise RawFileError(f"{path}: garbled variable or point count") from None
    if count != len(names):
        raise RawFileError(f"{path}: header promises {count} variables and lists {len(names)}")
    if points < 1:
        raise RawFileError(f"{path}: header promises no points")

    # ngspice writes every value as a little-endian double
    expected = end + len(BINARY_MARKER) + points * count * 8
    if len(blob) != expected:
        raise RawFileError(f"{path}: {len(blob)} bytes on disk, the header promises {expected}")
    return names, points
