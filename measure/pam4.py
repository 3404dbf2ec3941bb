"""PAM4 symbol coding."""

import operator

import numpy as np

# PRBS7, x^7 + x^6 + 1
PRBS7_ALL_ONES = 0b1111111
PRBS7_START = PRBS7_ALL_ONES
PRBS7_PERIOD = 127

SYMBOLS = (-3, -1, +1, +3)

# Gray map, indexed by 2*msb + lsb
SYMBOL_OF_PAIR = np.array([-3, -1, +3, +1])


def binary_array(values, name):
    """Return a 1-D int8 array of 0/1 values, or raise."""
    array = np.asarray(values)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size and not np.all(np.isin(array, (0, 1))):
        raise ValueError(f"{name} holds values other than 0 and 1")
    return array.astype(np.int8)


def symbol_array(values, name):
    """Return a 1-D int8 array of PAM4 symbols, or raise."""
    array = np.asarray(values)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size and not np.all(np.isin(array, SYMBOLS)):
        outside = array[~np.isin(array, SYMBOLS)]
        raise ValueError(f"{name} holds values outside -3, -1, +1, +3, first {outside[0]!r}")
    return array.astype(np.int8)


def prbs7(count, state=PRBS7_START):
    """Return count bits of PRBS7, b[k] = b[k-6] xor b[k-7], from the seven bits in state."""
    count = operator.index(count)
    state = operator.index(state)
    if count < 0:
        raise ValueError(f"bit count must not be negative, got {count}")
    if not 0 < state <= PRBS7_ALL_ONES:
        raise ValueError(f"PRBS7 state must be 1 to 127, got {state}")
    bits = np.empty(count, dtype=np.int8)
    # register of the last seven bits, newest in bit 0
    for k in range(count):
        bit = ((state >> 5) ^ (state >> 6)) & 1
        state = ((state << 1) | bit) & PRBS7_ALL_ONES
        bits[k] = bit
    return bits


def gray_symbols(bits):
    """Return the Gray-coded PAM4 symbols of bit pairs, first bit the MSB."""
    bits = binary_array(bits, "bits")
    if bits.size % 2:
        raise ValueError(f"bit count must be even, got {bits.size}")
    msb, lsb = bits[0::2], bits[1::2]
    return SYMBOL_OF_PAIR[2 * msb + lsb].astype(np.int8)


def symbols_to_bits(symbols):
    """Return the bit pairs, MSB first, of Gray-coded PAM4 symbols."""
    symbols = symbol_array(symbols, "symbols")
    level = (symbols + 3) // 2
    msb = level >> 1
    lsb = msb ^ (level & 1)
    bits = np.empty(2 * symbols.size, dtype=np.int8)
    bits[0::2] = msb
    bits[1::2] = lsb
    return bits


def thermometer_symbols(low, middle, high):
    """Return the symbols and bubble count of slicer decisions at -2L/3, 0 and +2L/3."""
    low = binary_array(low, "low")
    middle = binary_array(middle, "middle")
    high = binary_array(high, "high")
    if not low.size == middle.size == high.size:
        raise ValueError(
            f"decision arrays differ in length: low {low.size}, middle {middle.size}, high {high.size}"
        )
    ones = low + middle + high
    symbols = (2 * ones - 3).astype(np.int8)
    # bubble: an upper slicer fires above a lower one that did not
    bubbles = int(np.count_nonzero((middle > low) | (high > middle)))
    return symbols, bubbles
