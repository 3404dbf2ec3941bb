"""Slicer decision tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.decisions import decisions  # noqa: E402

TIMES = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
OUTPUT = np.array([0.2, -0.2, 0.004, -0.004, 0.0])


def test_signs_and_undecided():
    bits, undecided = decisions(TIMES, OUTPUT, [0.0, 1.0, 0.5, 2.0, 3.0, 4.0], margin=0.01)
    print(f"decisions {bits.tolist()}, undecided {undecided}")
    assert bits.tolist() == [1, 0, 0, 1, 0, 0]
    # 0.5 lands on zero, 2 and 3 under the margin, 4 exactly zero
    assert undecided == 4


def test_zero_margin_counts_only_exact_zero():
    bits, undecided = decisions(TIMES, OUTPUT, [2.0, 3.0, 4.0], margin=0.0)
    assert bits.tolist() == [1, 0, 0]
    assert undecided == 1


def test_instant_outside_raises():
    with pytest.raises(ValueError, match="outside"):
        decisions(TIMES, OUTPUT, [1.0, 4.5], margin=0.01)


def test_negative_margin_raises():
    with pytest.raises(ValueError):
        decisions(TIMES, OUTPUT, [1.0], margin=-0.01)
