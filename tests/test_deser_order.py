"""Deserialiser line order tests."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import deser_order  # noqa: E402
from measure.deser_order import UNDECIDED, compare, line_index, line_symbol  # noqa: E402
from measure.pam4 import prbs7  # noqa: E402

SENT = prbs7(1200)
# One phase-0 and one phase-1 slicer, as the deser bench has them
LINES = deser_order.slicer_lines(1) + deser_order.slicer_lines(4)
WORDS = 6
SUPPLY = 1.2


def received(offset, words=WORDS, lines=LINES):
    """Words that an ordered chain gives for the sent bits at an offset."""
    return deser_order.expected_bits(SENT, lines, offset, words).astype(np.int8)


def test_known_symbols():
    # slicer 0 slot 0 output 0, slicer 1 slot 2 output 3, slicer 3 slot 0 output 0 and 1,
    # slicer 5 slot 3 output 7
    print("symbols of lines 0, 51, 96, 97, 191:",
          [line_symbol(line) for line in (0, 51, 96, 97, 191)])
    assert [line_symbol(line) for line in (0, 51, 96, 97, 191)] == [0, 28, -1, 7, 61]
    assert line_index(1, 2, 3) == 51
    assert deser_order.line_slicer(191) == 5
    assert deser_order.error_symbol(3) == 24


def test_every_symbol_once_across_the_slicers():
    """Each phase's three slicers cover the even and odd symbols of a word, each three times."""
    symbols = [line_symbol(line) for line in range(deser_order.DATA_LINES)]
    even = sorted(s for s in symbols[:96])
    odd = sorted(s for s in symbols[96:])
    assert even == sorted(list(range(0, 64, 2)) * 3)
    assert odd == sorted(list(range(-1, 62, 2)) * 3)


@pytest.mark.parametrize("offset", [1, 40, 77, 126])
def test_known_offset_no_errors(offset):
    found = compare(received(offset), LINES, SENT)
    print(f"offset {offset}: {found}")
    assert found == (offset, 0, (WORDS - 1) * len(LINES), 0)


def test_planted_errors_counted_after_the_first_word():
    words = received(40)
    words[0, 5] ^= 1
    words[2, 7] ^= 1
    words[4, 60] = UNDECIDED
    words[5, 0] ^= 1
    found = compare(words, LINES, SENT)
    print(f"three wrong bits after the first word and one in it: {found}")
    assert found == (40, 1, 5 * 64, 3)


def test_two_lines_swapped_give_errors():
    words = received(40)
    a, b = LINES.index(line_index(1, 0, 2)), LINES.index(line_index(1, 3, 5))
    words[:, [a, b]] = words[:, [b, a]]
    found = compare(words, LINES, SENT)
    differing = int(np.count_nonzero(words[1:, a] != words[1:, b]))
    print(f"lines swapped: {found}, the two lines differ in {differing} later words")
    assert found.errors == 2 * differing > 0


def test_phase1_line_one_symbol_late_gives_errors():
    words = received(40)
    late = LINES.index(line_index(4, 1, 3))
    words[:, late] = deser_order.expected_bits(SENT, LINES, 41, WORDS)[:, late]
    found = compare(words, LINES, SENT)
    print(f"one phase-1 line a symbol late: {found}")
    assert found.offset == 40
    assert found.errors > 0


def test_phase1_paired_with_the_earlier_symbol_fails():
    """Phase 1 retimed with the phase-0 symbol before it, not after (design review R12).

    Half the first word then fits two offsets equally well, so the order is undecided.
    """
    words = received(40)
    phase1 = [n for n, line in enumerate(LINES) if deser_order.line_slicer(line) >= 3]
    words[:, phase1] = deser_order.expected_bits(SENT, LINES, 42, WORDS)[:, phase1]
    with pytest.raises(ValueError, match="not unique"):
        compare(words, LINES, SENT)


def test_phase1_paired_four_symbols_late_gives_errors():
    words = received(40)
    phase1 = [n for n, line in enumerate(LINES) if deser_order.line_slicer(line) >= 3]
    words[:, phase1] = deser_order.expected_bits(SENT, LINES, 44, WORDS)[:, phase1]
    found = compare(words, LINES, SENT)
    print(f"phase 1 four symbols late: {found}")
    assert found.errors > 0.15 * found.bits


def test_rotation_picks_fewest_misses_in_both_orders():
    """A first word with one miss at the right offset beats every other offset."""
    for offset in (20, 90):
        words = received(offset)
        words[0, 3] ^= 1
        found = compare(words, LINES, SENT)
        print(f"offset {offset} with a miss in the first word: {found}")
        assert (found.offset, found.first_word_errors, found.errors) == (offset, 1, 0)


def test_tied_rotation_raises():
    sent = np.zeros(1200, dtype=np.int8)
    words = np.zeros((WORDS, len(LINES)), dtype=np.int8)
    with pytest.raises(ValueError, match="not unique"):
        compare(words, LINES, sent)


@pytest.mark.parametrize("words", [np.zeros((1, 64)), np.zeros((4, 63)), np.full((4, 64), 2)])
def test_garbled_words_raise(words):
    with pytest.raises(ValueError):
        compare(words, LINES, SENT)


def test_too_few_sent_bits_raise():
    with pytest.raises(ValueError, match="do not cover"):
        compare(received(40), LINES, SENT[:300])


# Waveform reading

def write_waveform(path, lines, words, delay=0.3e-9, mid_rail_at=None):
    """wrdata file of the word clock and tree outputs changing delay after its rising edges."""
    period = 4e-9
    times = np.arange(0, (len(words) + 1) * period, 0.05e-9)
    clock = np.where((times % period) < period / 2, SUPPLY, 0.0)
    columns = [clock]
    for n, _ in enumerate(lines):
        # Word w shows from delay after rising edge w + 1.
        index = np.clip(np.floor((times - delay) / period).astype(int) - 1, 0, len(words) - 1)
        values = SUPPLY * words[index, n].astype(float)
        if mid_rail_at is not None and n == mid_rail_at[1]:
            values[np.abs(times - mid_rail_at[0]) < 0.3e-9] = SUPPLY / 2
        columns.append(values)
    rows = np.column_stack([np.column_stack([times, c]) for c in columns])
    np.savetxt(path, rows, fmt="%.9e")


def test_read_words_known_answer(tmp_path):
    lines = LINES[:3]
    words = np.array([[0, 1, 1], [1, 0, 1], [1, 1, 0], [0, 0, 1]], dtype=np.int8)
    write_waveform(tmp_path / "deser.txt", lines, words)
    found, instants = deser_order.read_words(tmp_path / "deser.txt", lines, "clock250", SUPPLY,
                                             after=5e-9)
    print(f"words {found.tolist()} at {np.round(instants * 1e9, 3).tolist()} ns")
    # Falling edges at 6, 10, 14 and 18 ns read words 0 to 3 shown from 4.3 ns on.
    assert np.allclose(instants, [6e-9, 10e-9, 14e-9, 18e-9], atol=0.06e-9)
    assert found.tolist() == words.tolist()


def test_read_words_mid_rail_is_undecided(tmp_path):
    lines = LINES[:2]
    words = np.array([[0, 1], [1, 0], [1, 1]], dtype=np.int8)
    write_waveform(tmp_path / "deser.txt", lines, words, mid_rail_at=(10e-9, 1))
    found, _ = deser_order.read_words(tmp_path / "deser.txt", lines, "clock250", SUPPLY,
                                      after=5e-9)
    assert found[1].tolist() == [1, UNDECIDED]


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        deser_order.read_words(tmp_path / "absent.txt", LINES[:2], "clock250", SUPPLY, after=0)


def test_garbled_waveform_fails(tmp_path):
    lines = LINES[:2]
    write_waveform(tmp_path / "deser.txt", lines, np.array([[0, 1], [1, 0]], dtype=np.int8))
    text = (tmp_path / "deser.txt").read_text().splitlines()
    text[20] = text[20].rsplit(" ", 1)[0]
    (tmp_path / "garbled.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(ValueError, match="columns"):
        deser_order.read_words(tmp_path / "garbled.txt", lines, "clock250", SUPPLY, after=0)


def test_waveform_without_word_clock_edges_fails(tmp_path):
    lines = LINES[:2]
    write_waveform(tmp_path / "deser.txt", lines, np.array([[0, 1], [1, 0]], dtype=np.int8))
    with pytest.raises(ValueError, match="no falling edge"):
        deser_order.read_words(tmp_path / "deser.txt", lines, "clock250", SUPPLY, after=1e-6)


# The SystemVerilog package itself

def test_mirror_matches_the_package_in_icarus(tmp_path):
    """Every data line, error line and line index as Icarus evaluates logic/delquar_lines.sv."""
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "Icarus Verilog (iverilog, vvp) is needed for the line table check"
    program = tmp_path / "dump.vvp"
    subprocess.run([iverilog, "-g2012", "-o", str(program), str(ROOT / "logic" / "delquar_lines.sv"),
                    str(ROOT / "tests" / "cases" / "deser_lines_dump.sv")], check=True)
    output = subprocess.run([vvp, "-n", str(program)], check=True, capture_output=True,
                            text=True).stdout
    rows = [line.split() for line in output.splitlines() if line.split()[:1] in (["data"], ["error"],
                                                                               ["index"])]
    data = [[int(v) for v in row[1:]] for row in rows if row[0] == "data"]
    error = [[int(v) for v in row[1:]] for row in rows if row[0] == "error"]
    index = [[int(v) for v in row[1:]] for row in rows if row[0] == "index"]
    print(f"Icarus printed {len(data)} data lines, {len(error)} error lines, {len(index)} indices")
    assert len(data) == deser_order.DATA_LINES
    assert len(error) == deser_order.ERROR_LINES
    assert len(index) == deser_order.DATA_LINES
    for line, slicer, symbol in data:
        assert (deser_order.line_slicer(line), line_symbol(line)) == (slicer, symbol), line
    for line, symbol in error:
        assert deser_order.error_symbol(line) == symbol
    for slicer, slot, position, line in index:
        assert line_index(slicer, slot, position) == line
