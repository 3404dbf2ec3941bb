"""Deserialiser line order."""

# Python mirror of the line-to-symbol table in logic/delquar_lines.sv (design review R12).
# The unit tests run that package in Icarus and compare every line with this mirror.

import operator
from typing import NamedTuple

import numpy as np

from measure.pam4 import PRBS7_PERIOD, binary_array
from measure.waveform import read_wrdata

DATA_LINES = 192
ERROR_LINES = 8
WORD_SYMBOLS = 64
SLICERS = 6
SLOTS = 4
TREE_OUTPUTS = 8
PHASE0_SLICERS = (0, 1, 2)

# Sampled bit that is neither low nor high
UNDECIDED = -1


def line_slicer(line):
    """Slicer of a data line, 0 to 5."""
    return _checked_line(line) // (SLOTS * TREE_OUTPUTS)


def line_symbol(line):
    """Symbol of a data line within the word, -1 to 62."""
    line = _checked_line(line)
    slot = (line // TREE_OUTPUTS) % SLOTS
    position = line % TREE_OUTPUTS
    if line_slicer(line) in PHASE0_SLICERS:
        return 8 * position + 2 * slot
    return 8 * position + 2 * slot - 1


def error_symbol(line):
    """Symbol of an error line within the word."""
    line = operator.index(line)
    if not 0 <= line < ERROR_LINES:
        raise ValueError(f"error line {line} is outside 0 to {ERROR_LINES - 1}")
    return 8 * line


def line_index(slicer, slot, position):
    """Data line of slicer k, demux14 slot j and deser18 output i."""
    for name, value, count in (("slicer", slicer, SLICERS), ("slot", slot, SLOTS),
                               ("position", position, TREE_OUTPUTS)):
        if not 0 <= operator.index(value) < count:
            raise ValueError(f"{name} {value} is outside 0 to {count - 1}")
    return (slicer * SLOTS + slot) * TREE_OUTPUTS + position


def slicer_lines(slicer):
    """Data lines of one slicer, slot by slot and output by output."""
    return [line_index(slicer, slot, position)
            for slot in range(SLOTS) for position in range(TREE_OUTPUTS)]


def _checked_line(line):
    line = operator.index(line)
    if not 0 <= line < DATA_LINES:
        raise ValueError(f"data line {line} is outside 0 to {DATA_LINES - 1}")
    return line


# Words from the tree outputs

def falling_crossings(times, values, level):
    """Interpolated instants at which values falls through level."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    above = values > level
    index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (values[index] - level) / (values[index] - values[index + 1])
    return times[index] + fraction * (times[index + 1] - times[index])


def sampled_bits(times, values, instants, low, high):
    """0 at or under low, 1 at or over high, UNDECIDED between, at each instant."""
    volts = np.interp(instants, times, values)
    bits = np.full(volts.size, UNDECIDED, dtype=np.int8)
    bits[volts <= low] = 0
    bits[volts >= high] = 1
    return bits


def read_words(path, lines, clock, supply, after, margin=0.2):
    """(words, instants) of the tree outputs in a wrdata file (see words_of).

    The file holds the word clock (clock250) under clock and each data line L under line{L}.
    """
    lines = _checked_lines(lines)
    wave = read_wrdata(path, [clock] + [f"line{line}" for line in lines])
    return words_of(wave, lines, clock, supply, after, margin)


def words_of(wave, lines, clock, supply, after, margin=0.2):
    """(words, instants) of the tree outputs in a waveform, sampled as the logic samples them.

    Every word is read at a falling edge of the word clock after the instant after, where
    the logic's 2:1 stage takes the lines. A line within margin of the supply's middle is
    UNDECIDED, which no sent bit matches. words has one row a word and one column a line.
    """
    lines = _checked_lines(lines)
    instants = falling_crossings(wave["time"], wave[clock], supply / 2)
    instants = instants[instants > after]
    if instants.size == 0:
        raise ValueError(f"the word clock has no falling edge after {after * 1e9:.2f} ns")
    low, high = supply * (0.5 - margin), supply * (0.5 + margin)
    words = np.column_stack([sampled_bits(wave["time"], wave[f"line{line}"], instants, low, high)
                             for line in lines])
    return words, instants


def _checked_lines(lines):
    lines = [operator.index(line) for line in lines]
    if not lines or len(set(lines)) != len(lines):
        raise ValueError("the lines must be given, each once")
    return lines


# Rotation and comparison

class Comparison(NamedTuple):
    """Order check of the tree outputs against the sent bits."""

    offset: int             # sent index of symbol 0 of the first word
    first_word_errors: int  # bits of the first word that miss at that offset
    bits: int               # bits compared after the first word
    errors: int             # of those, wrong or undecided


def expected_bits(sent, lines, offset, words):
    """Sent bits that each line should carry in each word, at a sent index offset."""
    symbols = np.array([line_symbol(line) for line in lines])
    index = offset + WORD_SYMBOLS * np.arange(words)[:, None] + symbols[None, :]
    return np.asarray(sent)[index]


def compare(words, lines, sent):
    """Find the word's rotation from the first word, then count wrong bits in every later word.

    words[w][n] is the bit that line lines[n] gave in word w (UNDECIDED where it was neither).
    Word w's symbol s is sent[offset + 64 w + s] for one offset, whatever phase the dividers
    started in, because every line shares them. The offset is the one under which the first
    word misses fewest bits, over every offset that keeps all words inside sent (one PRBS7
    period of them when sent repeats with that period). Two offsets that tie and are not a
    period apart leave the order undecided, which raises.
    """
    sent = binary_array(sent, "sent")
    words = np.asarray(words)
    lines = [operator.index(line) for line in lines]
    if words.ndim != 2 or words.shape[1] != len(lines) or words.shape[0] < 2:
        raise ValueError(f"words of shape {words.shape} are not two or more words of "
                         f"{len(lines)} lines")
    if not np.all(np.isin(words, (0, 1, UNDECIDED))):
        raise ValueError("words hold values other than 0, 1 and undecided")
    if len(set(lines)) != len(lines):
        raise ValueError("a line is given twice")
    symbols = [line_symbol(line) for line in lines]
    count = words.shape[0]

    # Offsets that keep every word's symbols inside sent
    first = -min(symbols)
    last = sent.size - 1 - WORD_SYMBOLS * (count - 1) - max(symbols)
    if last < first:
        raise ValueError(f"{sent.size} sent bits do not cover {count} words")
    periodic = (sent.size > PRBS7_PERIOD
                and np.array_equal(sent[PRBS7_PERIOD:], sent[:-PRBS7_PERIOD]))
    if periodic:
        last = min(last, first + PRBS7_PERIOD - 1)
    misses = {offset: int(np.count_nonzero(words[0] != expected_bits(sent, lines, offset, 1)[0]))
              for offset in range(first, last + 1)}
    fewest = min(misses.values())
    tied = [offset for offset, miss in misses.items() if miss == fewest]
    if len(tied) > 1:
        raise ValueError(f"the first word's rotation is not unique: offsets {tied[0]} and "
                         f"{tied[1]} both miss {fewest} bits")
    offset = tied[0]
    later = words[1:] != expected_bits(sent, lines, offset, count)[1:]
    return Comparison(offset, fewest, int(later.size), int(np.count_nonzero(later)))
