"""Slicer output decisions."""

import numpy as np

from measure.waveform import sample


def decisions(times, differential, instants, margin):
    """Return the sign bits of a differential slicer output at instants and the undecided count."""
    if not margin >= 0:
        raise ValueError(f"margin must be zero or more, got {margin}")
    volts = sample(times, differential, instants)
    bits = (volts > 0).astype(np.int8)
    # exactly zero is undecided even at zero margin
    undecided = int(np.count_nonzero((np.abs(volts) < margin) | (volts == 0)))
    return bits, undecided
