"""Symbol alignment tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.align import align  # noqa: E402
from measure.pam4 import PRBS7_PERIOD, gray_symbols, prbs7  # noqa: E402

SENT = gray_symbols(prbs7(2 * 400))
SEED = 7


def received_with(lag, length, errors_at):
    """Return SENT delayed by lag, junk before it, and wrong symbols at errors_at."""
    junk = np.random.default_rng(SEED).choice([-3, -1, 1, 3], size=lag)
    received = np.concatenate([junk, SENT[:length - lag]])
    for position in errors_at:
        received[position] = -received[position]
    return received


@pytest.mark.parametrize("lag", [0, 5, 20])
def test_known_lag_and_planted_errors(lag):
    """Errors planted at the first, a middle and the last compared symbol."""
    received = received_with(lag, 200, [lag, lag + 60, 199])
    found = align(SENT, received, max_lag=20, min_compared=127)
    print(f"lag {lag}: found {found}")
    assert found == (lag, 200 - lag, 3)


def test_compared_limited_by_sent():
    received = received_with(3, 150, [])
    assert align(SENT[:100], received, max_lag=4, min_compared=90) == (3, 100, 0)


def test_lags_one_period_apart_take_the_first():
    received = received_with(2, 320, [50])
    assert align(SENT, received, max_lag=PRBS7_PERIOD + 5, min_compared=127) == (2, 318, 1)


def test_unperiodic_ties_a_period_apart_take_the_first():
    """A changed last symbol breaks the period, so lags 0 and 127 both stand, tied at no error."""
    sent = SENT[:300].copy()
    sent[-1] = -sent[-1]
    assert align(sent, sent[:200], max_lag=PRBS7_PERIOD + 3, min_compared=50) == (0, 200, 0)


def test_ranks_by_error_ratio():
    """At lag 0, 120 of 200 wrong; a wrong lag of 80 compares 120 at about 3/4 wrong, so fewer errors."""
    sent = np.random.default_rng(SEED).choice([-3, -1, 1, 3], size=200)
    received = sent.copy()
    received[::5] = -received[::5]
    received[1::5] = -received[1::5]
    received[2::5] = -received[2::5]
    lag, compared, errors = align(sent, received, max_lag=80, min_compared=100)
    print(f"noisy copy: lag {lag}, {errors} errors in {compared}")
    assert (lag, compared, errors) == (0, 200, 120)


def test_ambiguous_lag_raises():
    alternating = np.tile([1, 3], 100)
    with pytest.raises(ValueError, match="not unique"):
        align(alternating, alternating, max_lag=4, min_compared=127)


def test_too_few_compared_raises():
    with pytest.raises(ValueError, match="fewer than"):
        align(SENT, SENT[:140], max_lag=20, min_compared=127)


@pytest.mark.parametrize(
    "sent, received",
    [([], [1, 3]), ([1, 3], []), ([1, 3, 0], [1, 3, 1]), ([1, 3, 1], [1, 2, 1])],
)
def test_garbled_symbols_raise(sent, received):
    with pytest.raises(ValueError):
        align(sent, received, max_lag=0, min_compared=1)
