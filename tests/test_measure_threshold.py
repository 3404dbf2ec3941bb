"""Slicer switching thresholds."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.threshold import NotCrossed, separation, switching_threshold  # noqa: E402

UI = 62.5e-12


def test_separation_of_a_known_split():
    print("inputs 10, 20, 30 decided 0 and 50, 60 decided 1: threshold 40 mV, margin 20 mV")
    level, margin = separation([0.03, 0.05, 0.01, 0.06, 0.02], [0, 1, 0, 1, 0])
    assert level == pytest.approx(0.04) and margin == pytest.approx(0.02)


def test_a_swapped_sense_reads_an_overlap():
    print("the same inputs with every decision inverted overlap: negative margin")
    level, margin = separation([0.03, 0.05, 0.01, 0.06, 0.02], [1, 0, 1, 0, 1])
    assert margin == pytest.approx(-0.05) and level == pytest.approx(0.035)


def test_a_threshold_below_zero_keeps_its_sign():
    print("switching point at -70 mV")
    volts = np.array([-0.2, -0.1, -0.05, 0.1, 0.2, -0.09])
    bits = (volts > -0.07).astype(int)
    level, margin = separation(volts, bits)
    assert level == pytest.approx(-0.07) and margin == pytest.approx(0.04)


@pytest.mark.parametrize("volts, bits, reason", [
    ([0.1, 0.2], [1, 1], "never change"),
    ([0.1, 0.2], [0, 0], "never change"),
    ([0.1, float("nan")], [0, 1], "not finite"),
    ([0.1, 0.2], [0, 2], "0 or 1"),
    ([0.1, 0.2, 0.3], [0, 1], "equal"),
])
def test_garbled_decisions_fail(volts, bits, reason):
    print(f"garbled: {reason}")
    with pytest.raises(ValueError, match=reason):
        separation(volts, bits)


def square_wave(levels, instants, times):
    """Levels held over one UI from each instant less half a UI."""
    values = np.zeros_like(times)
    for level, instant in zip(levels, instants):
        values[(times >= instant - UI / 2) & (times < instant + UI / 2)] = level
    return values


def test_the_best_phase_is_found_and_a_late_phase_loses():
    print("levels held a UI and a slicer at 30 mV: the gap from -0.1 to 0.1 V holds it")
    rng = np.random.default_rng(7)
    levels = rng.choice([-0.3, -0.1, 0.1, 0.3], size=64)
    instants = 1e-9 + np.arange(64) * UI
    times = np.linspace(0.5e-9, instants[-1] + UI, 20001)
    volts = square_wave(levels, instants, times)
    bits = (levels > 0.03).astype(int)
    phases = np.linspace(-0.6 * UI, 0.6 * UI, 25)
    found = switching_threshold(times, volts, instants, bits, phases)
    print(f"threshold {found.level * 1e3:.1f} mV, margin {found.margin * 1e3:.1f} mV, "
          f"phase {found.phase * 1e12:.1f} ps")
    assert found.level == pytest.approx(0.0, abs=1e-9)
    assert found.margin == pytest.approx(0.2, abs=1e-9)
    assert abs(found.phase) < UI / 2
    # Bits taken one symbol late do not separate at any phase inside the UI.
    late = switching_threshold(times, volts, instants, np.roll(bits, 1), phases[8:17])
    assert late.margin < 0


def test_widest_margin_wins_in_either_order():
    print("two phases with margins 0.2 and 0.1 V, given both ways round")
    instants = 1e-9 + np.arange(8) * UI
    times = np.linspace(0.9e-9, instants[-1] + UI, 8001)
    levels = np.array([-0.3, 0.3, -0.1, 0.1, 0.3, -0.3, 0.1, -0.1])
    volts = square_wave(levels, instants, times)
    bits = (levels > 0).astype(int)
    phases = [0.0, UI * 0.75]
    ahead = switching_threshold(times, volts, instants, bits, phases)
    behind = switching_threshold(times, volts, instants, bits, phases[::-1])
    assert ahead.phase == behind.phase == 0.0
    assert ahead.margin == pytest.approx(0.2)


def test_too_few_decisions_or_no_phase_fail():
    print("four decisions, and an empty phase list")
    times = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError, match="eight"):
        switching_threshold(times, times, times[10:14], [0, 1, 0, 1], [0.0])
    with pytest.raises(ValueError, match="phase"):
        switching_threshold(times, times, times[10:20], [0, 1] * 5, [])


def test_a_slicer_above_every_input_is_not_crossed():
    print("an error slicer above every level decides 0 throughout: a miss of its own kind")
    with pytest.raises(NotCrossed):
        separation([0.1, 0.2, 0.25], [0, 0, 0])
