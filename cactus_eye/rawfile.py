"""ngspice binary raw files, read through spicelib with checks of its own."""

import re
from pathlib import Path

import numpy as np
from spicelib import RawRead

AXES = ("time", "frequency")


class RawFileError(ValueError):
    pass


class Traces(dict):
    """Waveforms by lower-case vector name, with v( ) or i( ) taken off."""

    def __init__(self, path, values):
        super().__init__(values)
        self.path = path

    def __missing__(self, name):
        raise RawFileError(f"{self.path}: no trace {name}")

    @property
    def axis(self):
        return next(self[name] for name in AXES if name in self)


def trace_name(name):
    name = name.strip().lower()
    match = re.fullmatch(r"[vi]\((.+)\)", name)
    return match[1] if match else name


def _expected_size(path):
    """Header plus one double (real) or two (complex) per variable and point."""
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise RawFileError(f"{path}: not an ngspice binary raw file")
    header = blob[:marker].decode("ascii", errors="replace")
    fields = dict(re.findall(r"(?m)^([A-Za-z. ]+):\s*(.*)$", header))
    try:
        variables = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: header has no variable or point count") from None
    width = 16 if "complex" in fields.get("Flags", "") else 8
    return len(blob), marker + len(b"Binary:\n") + variables * points * width


def read_raw(path):
    """Every trace of a one-plot raw file. A missing, truncated, padded or non-finite file raises."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")
    size, expected = _expected_size(path)
    if size != expected:
        raise RawFileError(f"{path}: {size} bytes where the header calls for {expected}")
    try:
        raw = RawRead(path, dialect="ngspice", verbose=False)
        names = raw.get_trace_names()
        values = {trace_name(name): np.asarray(raw.get_trace(name).get_wave()) for name in names}
    except Exception as error:
        raise RawFileError(f"{path}: {error}") from error

    axis = [name for name in AXES if name in values]
    if len(axis) != 1:
        raise RawFileError(f"{path}: no time or frequency axis")
    scale = values[axis[0]] = values[axis[0]].real
    if len(scale) < 2 or np.any(np.diff(scale) <= 0):
        raise RawFileError(f"{path}: the {axis[0]} axis does not rise")
    for name, wave in values.items():
        if not np.all(np.isfinite(wave)):
            raise RawFileError(f"{path}: trace {name} is not finite")
    return Traces(path, values)
