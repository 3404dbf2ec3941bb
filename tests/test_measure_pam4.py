"""PAM4 coding tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.pam4 import (  # noqa: E402
    PRBS7_PERIOD,
    gray_symbols,
    prbs7,
    symbols_to_bits,
    thermometer_symbols,
)


def test_prbs7_first_bits_by_hand():
    """b[k] = b[k-6] xor b[k-7] from all ones: six zeros, then 1, five zeros, 1, 1."""
    bits = prbs7(14)
    print(f"PRBS7 first 14 bits {bits.tolist()}")
    assert bits.tolist() == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]


def test_prbs7_period_and_weight():
    bits = prbs7(3 * PRBS7_PERIOD)
    period = bits[:PRBS7_PERIOD]
    print(f"PRBS7 ones in one period {int(period.sum())}")
    assert int(period.sum()) == 64
    assert np.array_equal(bits[PRBS7_PERIOD:2 * PRBS7_PERIOD], period)
    # no shorter period
    assert all(not np.array_equal(np.roll(period, shift), period) for shift in range(1, PRBS7_PERIOD))


def test_prbs7_start_state_is_last_seven_bits():
    """State 0b0000001 holds bits 0 to 6 of the all-ones run, newest in bit 0."""
    assert np.array_equal(prbs7(40, state=0b0000001), prbs7(47)[7:])


@pytest.mark.parametrize("state", [0, 128, -1])
def test_prbs7_bad_state_raises(state):
    with pytest.raises(ValueError):
        prbs7(10, state=state)


def test_gray_pairs_each_way():
    bits = [0, 0, 0, 1, 1, 1, 1, 0]
    symbols = gray_symbols(bits)
    print(f"Gray 00 01 11 10 -> {symbols.tolist()}")
    assert symbols.tolist() == [-3, -1, +1, +3]
    assert symbols_to_bits([+3, +1, -1, -3]).tolist() == [1, 0, 1, 1, 0, 1, 0, 0]


def test_gray_round_trip_on_prbs7():
    bits = prbs7(2 * PRBS7_PERIOD)
    assert np.array_equal(symbols_to_bits(gray_symbols(bits)), bits)


@pytest.mark.parametrize("bits", [[0, 1, 1], [0, 2], [[0, 1]], ["0", "1"]])
def test_gray_bad_bits_raise(bits):
    with pytest.raises(ValueError):
        gray_symbols(bits)


@pytest.mark.parametrize("symbols", [[-3, 0], [2], [3, 1.5], [np.nan]])
def test_symbols_outside_four_raise(symbols):
    with pytest.raises(ValueError):
        symbols_to_bits(symbols)


def test_thermometer_codes_and_bubbles():
    low = [0, 1, 1, 1, 0, 1, 0]
    middle = [0, 0, 1, 1, 1, 0, 0]
    high = [0, 0, 0, 1, 0, 1, 1]
    symbols, bubbles = thermometer_symbols(low, middle, high)
    print(f"thermometer symbols {symbols.tolist()}, bubbles {bubbles}")
    assert symbols.tolist() == [-3, -1, +1, +3, -1, +1, -1]
    assert bubbles == 3


def test_thermometer_unequal_lengths_raise():
    with pytest.raises(ValueError, match="length"):
        thermometer_symbols([0, 1], [0, 1], [0])


def test_thermometer_garbled_decision_raises():
    with pytest.raises(ValueError):
        thermometer_symbols([0, 1], [0, 2], [0, 0])
