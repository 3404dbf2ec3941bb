"""Received symbol alignment."""

import operator
from fractions import Fraction

import numpy as np

from measure.pam4 import PRBS7_PERIOD, symbol_array


def align(sent, received, max_lag, min_compared):
    """Return (lag, compared, errors) at the lag 0..max_lag where received[k] best fits sent[k - lag]."""
    sent = symbol_array(sent, "sent")
    received = symbol_array(received, "received")
    max_lag = operator.index(max_lag)
    min_compared = operator.index(min_compared)
    if sent.size == 0 or received.size == 0:
        raise ValueError(f"nothing to align: {sent.size} sent, {received.size} received")
    if max_lag < 0 or min_compared < 1:
        raise ValueError(f"need max_lag >= 0 and min_compared >= 1, got {max_lag}, {min_compared}")

    # Fold lags a period apart on a periodic pattern, keeping the longer comparison
    periodic = sent.size > PRBS7_PERIOD and np.array_equal(sent[PRBS7_PERIOD:], sent[:-PRBS7_PERIOD])
    last_lag = min(max_lag, PRBS7_PERIOD - 1) if periodic else max_lag

    results = []
    for lag in range(last_lag + 1):
        compared = min(received.size - lag, sent.size)
        if compared < min_compared:
            raise ValueError(
                f"lag {lag} compares {max(compared, 0)} symbols, fewer than {min_compared}: "
                f"{received.size} received, {sent.size} sent"
            )
        errors = int(np.count_nonzero(received[lag:lag + compared] != sent[:compared]))
        results.append((lag, compared, errors))

    # Rank by error ratio, since longer lags compare fewer symbols
    ratios = [Fraction(errors, compared) for _, compared, errors in results]
    fewest = min(ratios)
    tied = [lag for (lag, _, _), ratio in zip(results, ratios) if ratio == fewest]
    apart = [lag for lag in tied if (lag - tied[0]) % PRBS7_PERIOD]
    if apart:
        raise ValueError(
            f"best lag is not unique: lags {tied[0]} and {apart[0]} both give "
            f"an error ratio of {float(fewest):.4f}"
        )
    return results[tied[0]]
