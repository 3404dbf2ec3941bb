"""Transmitter PWL waveform."""

from pathlib import Path

import numpy as np

from measure.pam4 import symbol_array

TIME_FORMAT = "{:.9e}"
VALUE_FORMAT = "{:.6e}"


def pam4_pwl(symbols, ui, edge, amplitude, start):
    """Return (time, value) points of symbols at s/3 amplitude, edges centred on UI boundaries."""
    symbols = symbol_array(symbols, "symbols")
    if symbols.size == 0:
        raise ValueError("no symbols to send")
    if not 0 < edge < ui:
        raise ValueError(f"edge must lie between 0 and the UI {ui}, got {edge}")
    if not amplitude > 0:
        raise ValueError(f"amplitude must be positive, got {amplitude}")
    if not start >= 0:
        raise ValueError(f"start must not be negative, got {start}")
    levels = symbols / 3 * amplitude

    # Hold the first symbol from time 0
    points = [(0.0, levels[0])]
    for k in range(1, symbols.size):
        if symbols[k] == symbols[k - 1]:
            continue
        boundary = start + k * ui
        points.append((boundary - edge / 2, levels[k - 1]))
        points.append((boundary + edge / 2, levels[k]))
    points.append((start + symbols.size * ui, levels[-1]))
    return np.array(points, dtype=float)


def format_points(points):
    """Return 'time value' text lines of points, checking that time increases after rounding."""
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[1] != 2 or points.shape[0] < 1:
        raise ValueError(f"points must be rows of (time, value), got shape {points.shape}")
    if not np.all(np.isfinite(points)):
        raise ValueError("a point is not finite")
    times = [TIME_FORMAT.format(time) for time in points[:, 0]]
    if np.any(np.diff([float(time) for time in times]) <= 0):
        raise ValueError("PWL times do not increase strictly at the written precision")
    return [f"{time} {VALUE_FORMAT.format(value)}" for time, value in zip(times, points[:, 1])]


def write_pwl(path, points):
    """Write points as ngspice PWL data, one 'time value' line each."""
    # ngspice-45 rejects `pwl file=`; XSPICE filesource reads these lines
    # but drops to 0 after the last one, so end past the run
    lines = format_points(points)
    Path(path).write_text("\n".join(lines) + "\n")


def write_pwl_source(path, name, positive, negative, points, dc=None):
    """Write an includable ngspice PWL voltage source of points.

    With dc, an operating point solves at that value and a transient starts from the points.
    """
    lines = format_points(points)
    level = "" if dc is None else f"dc {VALUE_FORMAT.format(dc)} "
    text = [f"* {name} waveform", f"{name} {positive} {negative} {level}pwl("]
    text += [f"+ {line}" for line in lines]
    text.append("+ )")
    Path(path).write_text("\n".join(text) + "\n")
