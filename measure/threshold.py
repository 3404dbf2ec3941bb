"""Slicer switching thresholds."""

from typing import NamedTuple

import numpy as np

from measure.waveform import sample


class NotCrossed(ValueError):
    """Decisions that never change, so the input never crossed the slicer's threshold."""


class Threshold(NamedTuple):
    """Switching point of one slicer at the phase where its decisions separate best.

    The true threshold lies within margin / 2 of level: the inputs seen bound it from both sides.
    """

    level: float
    margin: float
    phase: float


def separation(volts, bits):
    """Midpoint and margin between the highest input decided 0 and the lowest decided 1.

    The margin is negative where the decisions overlap, and the midpoint then sits at the
    centre of the overlap.
    """
    volts = np.asarray(volts, dtype=float)
    bits = np.asarray(bits)
    if volts.shape != bits.shape or volts.ndim != 1:
        raise ValueError("inputs and decisions must be one-dimensional and equal in length")
    if not np.all(np.isfinite(volts)):
        raise ValueError("an input sample is not finite")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("decisions must be 0 or 1")
    if np.all(bits == 1) or np.all(bits == 0):
        raise NotCrossed("the decisions never change, so the slicer's threshold is not crossed")
    high = volts[bits == 1].min()
    low = volts[bits == 0].max()
    return (high + low) / 2, high - low


def switching_threshold(times, volts, instants, bits, phases):
    """The slicer's threshold at the phase, of those given, where its decisions separate best.

    bits[i] is the decision that the slicer took on its input near instants[i]; the phase
    with the widest margin between the inputs decided 0 and those decided 1 is kept.
    """
    instants = np.asarray(instants, dtype=float)
    bits = np.asarray(bits)
    phases = np.asarray(phases, dtype=float)
    if instants.shape != bits.shape or instants.size < 8:
        raise ValueError("need at least eight decisions, one an instant")
    if phases.ndim != 1 or phases.size == 0:
        raise ValueError("need at least one phase")
    best = None
    for phase in phases:
        level, margin = separation(sample(times, volts, instants + phase), bits)
        if best is None or margin > best.margin:
            best = Threshold(level, margin, float(phase))
    return best
