"""ngspice waveform reading."""

import re
from pathlib import Path

import numpy as np

FOREIGN = re.compile(r"[^0-9eE.+\-\s]+")


def read_wrdata(path, names):
    """Return {'time': t, name: v, ...} from an ngspice wrdata file of (time, value) column pairs."""
    path = Path(path)
    names = list(names)
    if not names:
        raise ValueError("no vector names given")
    if len(set(names)) != len(names) or "time" in names:
        raise ValueError(f"vector names must be unique and not 'time', got {names}")
    if not path.is_file():
        raise FileNotFoundError(f"wrdata file {path} is missing")
    columns = 2 * len(names)
    text = path.read_text()

    # Refuse letters first, since float() takes nan, inf and 1_0
    stray = FOREIGN.search(text)
    if stray:
        line_number = text.count("\n", 0, stray.start()) + 1
        raise ValueError(f"{path}:{line_number}: non-numeric field near {stray.group()!r}")

    rows = []
    line_numbers = []
    for line_number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise ValueError(
                f"{path}:{line_number}: {len(fields)} columns, expected {columns} "
                f"(a time and a value for each of {names})"
            )
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{line_number}: non-numeric field in {line.strip()!r}") from None
        line_numbers.append(line_number)
    if not rows:
        raise ValueError(f"wrdata file {path} holds no data")
    if len(rows) < 2:
        raise ValueError(f"wrdata file {path} holds one time point, at least two are needed")
    table = np.array(rows)
    overflow = np.flatnonzero(~np.all(np.isfinite(table), axis=1))
    if overflow.size:
        raise ValueError(f"{path}:{line_numbers[overflow[0]]}: value out of range")
    times = table[:, 0::2]
    values = table[:, 1::2]

    # Check every vector's time column against the first
    disagree = np.flatnonzero(np.any(times != times[:, :1], axis=1))
    if disagree.size:
        row = disagree[0]
        raise ValueError(f"{path}:{line_numbers[row]}: time columns disagree: {times[row]}")
    time = times[:, 0]

    # Check that time increases strictly
    stalls = np.flatnonzero(np.diff(time) <= 0)
    if stalls.size:
        row = stalls[0] + 1
        raise ValueError(
            f"{path}:{line_numbers[row]}: time {time[row]:.9e} does not increase "
            f"from {time[row - 1]:.9e}"
        )

    waveform = {"time": time}
    for index, name in enumerate(names):
        waveform[name] = values[:, index]
    return waveform


def sample(times, values, at):
    """Return values linearly interpolated at the instants at, all inside the waveform."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    at = np.asarray(at, dtype=float)
    if times.ndim != 1 or times.size < 2:
        raise ValueError(f"a waveform needs at least two time points, got shape {times.shape}")
    if values.shape != times.shape:
        raise ValueError(f"values shape {values.shape} differs from times shape {times.shape}")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ValueError("waveform holds a value that is not finite")
    if np.any(np.diff(times) <= 0):
        raise ValueError("waveform times do not increase strictly")
    if not np.all(np.isfinite(at)):
        raise ValueError("a sampling instant is not finite")
    outside = (at < times[0]) | (at > times[-1])
    if np.any(outside):
        first = at[outside].flat[0]
        raise ValueError(
            f"sampling instant {first:.6e} s is outside the waveform "
            f"{times[0]:.6e} to {times[-1]:.6e} s"
        )
    return np.interp(at, times, values)
