"""Middle-eye measurement."""

import operator
from typing import NamedTuple

import numpy as np

from measure.pam4 import SYMBOLS, symbol_array
from measure.waveform import sample


class Eye(NamedTuple):
    """Middle eye at its best phase."""

    height: float
    phase: float
    width: float
    heights: np.ndarray


class OuterLevels(NamedTuple):
    """Mean outer levels at one phase."""

    upper: float
    lower: float


def sweep_phases(ui, steps):
    """Return the steps phases from -ui/2 up to one step short of +ui/2."""
    steps = operator.index(steps)
    if steps < 2:
        raise ValueError(f"need at least two phase steps, got {steps}")
    if not ui > 0:
        raise ValueError(f"unit interval must be positive, got {ui}")
    return (np.arange(steps) / steps - 0.5) * ui


def eye_symbols(symbols, needed):
    """Return the symbols as an array, or raise if one of the needed values is absent."""
    symbols = symbol_array(symbols, "symbols")
    absent = [value for value in needed if not np.any(symbols == value)]
    if absent:
        raise ValueError(f"symbols {absent} are absent, the eye needs each of {list(needed)}")
    return symbols


def middle_heights(times, volts, symbols, instants):
    """Return min over +1, +3 less max over -1, -3 for each row of instants."""
    samples = sample(times, volts, instants)
    upper = samples[:, symbols > 0].min(axis=1)
    lower = samples[:, symbols < 0].max(axis=1)
    return upper - lower


def zero_crossing(phases, heights, open_, shut):
    """Return the phase where the height falls to zero between an open and a shut phase."""
    fraction = heights[open_] / (heights[open_] - heights[shut])
    return phases[open_] + (phases[shut] - phases[open_]) * fraction


def open_width(phases, heights, best):
    """Return the open span around phases[best], with zero crossings interpolated."""
    if heights[best] <= 0:
        return 0.0
    closed = np.flatnonzero(heights <= 0)
    before = closed[closed < best]
    after = closed[closed > best]
    start, end = phases[0], phases[-1]
    # Interpolate each edge to zero between the last open and first closed phase
    if before.size:
        start = zero_crossing(phases, heights, before[-1] + 1, before[-1])
    if after.size:
        end = zero_crossing(phases, heights, after[0] - 1, after[0])
    return float(end - start)


def middle_eye(times, volts, symbols, ui, first_centre, steps=64, lag_range=(0, 0)):
    """Return the middle Eye (height, phase, width in UI, heights per phase) of a PAM4 waveform."""
    symbols = eye_symbols(symbols, SYMBOLS)
    phases = sweep_phases(ui, steps)
    first_lag, last_lag = (operator.index(lag) for lag in lag_range)
    if first_lag > last_lag:
        raise ValueError(f"lag range {lag_range} is empty")
    index = np.arange(symbols.size)

    # Try each whole-UI lag; the phase returned includes it
    best = None
    for lag in range(first_lag, last_lag + 1):
        # t_k = first_centre + (k + lag) ui + phase
        instants = first_centre + (index[None, :] + lag) * ui + phases[:, None]
        heights = middle_heights(times, volts, symbols, instants)
        top = int(np.argmax(heights))
        if best is None or heights[top] > best[0][best[1]]:
            best = (heights, top, lag)

    heights, top, lag = best
    width = open_width(phases, heights, top) / ui
    return Eye(float(heights[top]), float(lag * ui + phases[top]), width, heights)


def outer_levels(times, volts, symbols, ui, first_centre, phase):
    """Return the mean samples of symbols +3 and -3 at t_k = first_centre + k ui + phase."""
    symbols = eye_symbols(symbols, (+3, -3))
    instants = first_centre + np.arange(symbols.size) * ui + phase
    samples = sample(times, volts, instants)
    return OuterLevels(float(samples[symbols == +3].mean()), float(samples[symbols == -3].mean()))


def slicer_thresholds(upper, lower):
    """Return the data thresholds c - 2L/3, c, c + 2L/3 of outer levels c + L and c - L."""
    if not upper > lower:
        raise ValueError(f"upper level {upper} must lie above lower level {lower}")
    centre = (upper + lower) / 2
    level = (upper - lower) / 2
    return centre - 2 * level / 3, centre, centre + 2 * level / 3
