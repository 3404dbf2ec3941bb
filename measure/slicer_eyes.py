"""Eyes at the slicers' sampling instant."""

import operator
from typing import NamedTuple

import numpy as np

from measure.eye import eye_symbols, middle_heights, open_width, sweep_phases
from measure.pam4 import SYMBOLS
from measure.waveform import sample

# Decision levels between the PAM4 symbols: lower, middle and upper eye
BOUNDARIES = (-2, 0, 2)
EYE_NAMES = ("lower", "middle", "upper")
PHASE_STEPS = 64


class SlicerEye(NamedTuple):
    """One eye against its slicer's threshold."""

    height: float     # twice the smaller of the two margins at the sampling instant
    width: float      # UI of clock offset over which both margins stay positive
    above: float      # lowest sample of the symbols above, less the threshold
    below: float      # threshold less the highest sample of the symbols below


def checked_inputs(times, volts, symbols, instants):
    """Arrays of the inputs, or ValueError on a missing level, a mismatch or a value that is
    not finite."""
    times = np.asarray(times, dtype=float)
    volts = np.asarray(volts, dtype=float)
    instants = np.asarray(instants, dtype=float)
    symbols = eye_symbols(symbols, SYMBOLS)
    if times.ndim != 1 or times.shape != volts.shape or times.size < 2:
        raise ValueError("times and volts must be one-dimensional and equal in length")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(volts))
            and np.all(np.isfinite(instants))):
        raise ValueError("a time, voltage or instant is not finite")
    if instants.shape != symbols.shape:
        raise ValueError(f"{instants.size} instants for {symbols.size} symbols")
    return times, volts, symbols, instants


def margins(samples, symbols, boundary, threshold):
    """(lowest sample above the boundary less the threshold, threshold less the highest below)
    for each row of samples."""
    samples = np.atleast_2d(samples)
    above = samples[:, symbols > boundary].min(axis=1) - threshold
    below = threshold - samples[:, symbols < boundary].max(axis=1)
    return above, below


def eyes_on_thresholds(times, volts, symbols, instants, thresholds, ui, steps=PHASE_STEPS):
    """The lower, middle and upper eyes of one phase against the thresholds actually set.

    Symbol k is sampled at instants[k], the slicers' sampling instant. An eye's height is
    twice the smaller margin of its threshold to the samples either side, so a threshold
    outside the eye, or a sample across it, gives a height at or under zero: a lane with
    symbol errors at its instants cannot show an open eye. The width sweeps the instants
    over one UI and keeps the open span that holds the sampling instant.
    """
    times, volts, symbols, instants = checked_inputs(times, volts, symbols, instants)
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.shape != (len(BOUNDARIES),) or not np.all(np.isfinite(thresholds)):
        raise ValueError(f"need {len(BOUNDARIES)} finite thresholds, got {thresholds.tolist()}")
    if not np.all(np.diff(thresholds) > 0):
        raise ValueError(f"thresholds {thresholds.tolist()} do not rise from lower to upper")
    steps = operator.index(steps)
    if steps % 2:
        raise ValueError("an even number of phase steps puts one on the sampling instant")
    phases = sweep_phases(ui, steps)
    centre = steps // 2
    samples = sample(times, volts, instants[None, :] + phases[:, None])
    eyes = []
    for boundary, threshold in zip(BOUNDARIES, thresholds):
        above, below = margins(samples, symbols, boundary, threshold)
        heights = 2 * np.minimum(above, below)
        width = open_width(phases, heights, centre) / ui
        eyes.append(SlicerEye(float(heights[centre]), float(width), float(above[centre]),
                              float(below[centre])))
    return eyes


def worst(eyes):
    """(smallest height, smallest width) over any number of eyes."""
    eyes = list(eyes)
    if not eyes:
        raise ValueError("no eyes to judge")
    return min(eye.height for eye in eyes), min(eye.width for eye in eyes)


def middle_height(times, volts, symbols, instants):
    """Lowest sample of +1 and +3 less the highest of -1 and -3, each symbol at its instant
    (Delquar architecture, Model: the model and the lane are measured the same way)."""
    times, volts, symbols, instants = checked_inputs(times, volts, symbols, instants)
    return float(middle_heights(times, volts, symbols, instants[None, :])[0])


def outer_levels(times, volts, symbols, instants):
    """Mean samples of the +3 and -3 symbols at their instants."""
    times, volts, symbols, instants = checked_inputs(times, volts, symbols, instants)
    samples = sample(times, volts, instants)
    return float(samples[symbols == 3].mean()), float(samples[symbols == -3].mean())


def level_margin(full_scale, levels):
    """How far the outer levels stay inside the DAC's full scale (negative when outside).

    full_scale is the smaller of the DAC's two ends; levels holds (upper, lower) pairs.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.size == 0 or levels.ndim != 2 or levels.shape[1] != 2:
        raise ValueError("need (upper, lower) pairs of outer levels")
    if not (np.isfinite(full_scale) and full_scale > 0 and np.all(np.isfinite(levels))):
        raise ValueError("the full scale must be positive and every level finite")
    if not np.all(levels[:, 0] > levels[:, 1]):
        raise ValueError("an upper outer level lies under its lower one")
    return float(full_scale - np.max(np.abs(levels)))


def relative_error_pct(model, transistor):
    """Distance of the model's figure from the transistors', in percent of the transistors'."""
    if not (np.isfinite(model) and np.isfinite(transistor)):
        raise ValueError("a figure to compare is not finite")
    if not transistor > 0:
        raise ValueError(f"the transistor eye is {transistor:.4g}, so no relative error exists")
    return float(abs(model - transistor) / transistor * 100)
