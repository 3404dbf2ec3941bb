"""Middle-eye tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.eye import middle_eye, outer_levels, slicer_thresholds, sweep_phases  # noqa: E402
from measure.pam4 import gray_symbols, prbs7  # noqa: E402
from measure.pwl import pam4_pwl  # noqa: E402

UI = 62.5e-12
AMPLITUDE = 0.4
SYMBOLS = gray_symbols(prbs7(2 * 40))
START = 100e-12
FIRST_CENTRE = START + UI / 2


def triangles(levels, peak_offset):
    """Return a waveform of one triangle a symbol, peaking at its level peak_offset after centre."""
    peaks = FIRST_CENTRE + np.arange(len(levels)) * UI + peak_offset
    corners = np.ravel(np.column_stack([peaks - UI / 2, peaks]))
    values = np.ravel(np.column_stack([np.zeros(len(levels)), levels]))
    times = np.concatenate([[0.0], corners, [peaks[-1] + UI]])
    values = np.concatenate([[0.0], values, [0.0]])
    return times, values


def plateaus(levels):
    """Return a waveform holding each level over the middle 0.9 UI of its symbol."""
    centres = FIRST_CENTRE + np.arange(len(levels)) * UI
    times = np.ravel(np.column_stack([centres - 0.45 * UI, centres + 0.45 * UI]))
    values = np.repeat(levels, 2)
    return np.concatenate([[0.0], times]), np.concatenate([[levels[0]], values])


def test_triangle_eye_best_phase_and_height():
    """Height 2A/3 (1 - 2|p - d|/UI), best at d = +10 grid steps."""
    step = UI / 64
    offset = 10 * step
    times, volts = triangles(SYMBOLS / 3 * AMPLITUDE, offset)
    eye = middle_eye(times, volts, SYMBOLS, UI, FIRST_CENTRE)
    print(f"triangle eye {eye.height * 1e3:.2f} mV at {eye.phase * 1e12:.3f} ps, width {eye.width:.3f} UI")
    assert eye.height == pytest.approx(2 * AMPLITUDE / 3, rel=1e-9)
    assert eye.phase == pytest.approx(offset, abs=1e-18)
    phases = sweep_phases(UI, 64)
    open_ = phases > offset - UI / 2
    expected = 2 * AMPLITUDE / 3 * (1 - 2 * np.abs(phases - offset) / UI)
    assert np.allclose(eye.heights[open_], expected[open_], atol=1e-9)
    # opens at d - UI/2, runs to the last phase
    assert eye.width == pytest.approx((phases[-1] - (offset - UI / 2)) / UI, abs=1e-9)


def test_transmitter_eye_width():
    """Edges e wide: +1 to -3 crosses zero e/4 before the boundary, so width is 1 - e/(2 UI)."""
    edge = 20e-12
    points = pam4_pwl(SYMBOLS, UI, edge, AMPLITUDE, START)
    eye = middle_eye(points[:, 0], points[:, 1], SYMBOLS[:-1], UI, FIRST_CENTRE)
    print(f"transmitter eye {eye.height * 1e3:.2f} mV, width {eye.width:.4f} UI")
    assert eye.height == pytest.approx(2 * AMPLITUDE / 3, rel=1e-9)
    assert eye.width == pytest.approx(1 - edge / (2 * UI), abs=1e-9)


def planted(worst_upper_at, worst_lower_at):
    """Return levels of SYMBOLS with +1 at 0.13 V but one 0.05 V, -1 at -0.13 V but one -0.08 V."""
    levels = SYMBOLS / 3 * 0.39
    upper = np.flatnonzero(SYMBOLS == 1)
    lower = np.flatnonzero(SYMBOLS == -1)
    levels[upper[worst_upper_at]] = 0.05
    levels[lower[worst_lower_at]] = -0.08
    return levels


@pytest.mark.parametrize("worst_upper_at, worst_lower_at", [(0, 0), (-1, -1), (0, -1), (-1, 0)])
def test_worst_samples_first_and_last(worst_upper_at, worst_lower_at):
    times, volts = plateaus(planted(worst_upper_at, worst_lower_at))
    eye = middle_eye(times, volts, SYMBOLS, UI, FIRST_CENTRE, steps=16)
    print(f"worst upper {worst_upper_at}, lower {worst_lower_at}: {eye.height * 1e3:.2f} mV")
    assert eye.height == pytest.approx(0.05 - (-0.08), rel=1e-9)


def test_outer_levels_mean_of_unequal_samples():
    levels = SYMBOLS / 3 * 0.3
    outer_upper = np.flatnonzero(SYMBOLS == 3)
    outer_lower = np.flatnonzero(SYMBOLS == -3)
    levels[outer_upper[0]] = 0.38
    levels[outer_lower[-1]] = -0.34
    times, volts = plateaus(levels)
    upper, lower = outer_levels(times, volts, SYMBOLS, UI, FIRST_CENTRE, 0.0)
    print(f"outer levels {upper * 1e3:.2f} mV, {lower * 1e3:.2f} mV")
    assert upper == pytest.approx((0.3 * (outer_upper.size - 1) + 0.38) / outer_upper.size, rel=1e-9)
    assert lower == pytest.approx((-0.3 * (outer_lower.size - 1) - 0.34) / outer_lower.size, rel=1e-9)


def test_slicer_thresholds():
    low, middle, high = slicer_thresholds(0.32, -0.28)
    assert (low, middle, high) == pytest.approx((0.02 - 0.2, 0.02, 0.02 + 0.2))
    with pytest.raises(ValueError):
        slicer_thresholds(-0.3, 0.3)


def test_lag_range_finds_delayed_waveform():
    times, volts = triangles(SYMBOLS / 3 * AMPLITUDE, 0.0)
    # waveform one UI later than the symbols say
    times = times + UI
    closed = middle_eye(times, volts, SYMBOLS[:-2], UI, FIRST_CENTRE)
    found = middle_eye(times, volts, SYMBOLS[:-2], UI, FIRST_CENTRE, lag_range=(0, 2))
    print(f"no lag search {closed.height * 1e3:.3f} mV, with search {found.height * 1e3:.1f} mV")
    # closed but for the zero bases at the sweep's edge
    assert closed.height < 1e-9
    assert found.height == pytest.approx(2 * AMPLITUDE / 3, rel=1e-9)
    assert found.phase == pytest.approx(UI, abs=1e-18)


def test_absent_symbol_raises():
    symbols = np.where(SYMBOLS == 1, 3, SYMBOLS)
    times, volts = plateaus(symbols / 3 * AMPLITUDE)
    with pytest.raises(ValueError, match="absent"):
        middle_eye(times, volts, symbols, UI, FIRST_CENTRE)


def test_symbols_past_waveform_raise():
    times, volts = plateaus(SYMBOLS / 3 * AMPLITUDE)
    with pytest.raises(ValueError, match="outside"):
        middle_eye(times, volts, SYMBOLS, UI, FIRST_CENTRE + 3 * UI)
    with pytest.raises(ValueError, match="outside"):
        middle_eye(times, volts, np.concatenate([SYMBOLS, SYMBOLS[:4]]), UI, FIRST_CENTRE)


def test_missing_or_garbled_data_raises():
    times, volts = plateaus(SYMBOLS / 3 * AMPLITUDE)
    with pytest.raises(ValueError):
        middle_eye([], [], SYMBOLS, UI, FIRST_CENTRE)
    with pytest.raises(ValueError):
        middle_eye(times, volts[:-1], SYMBOLS, UI, FIRST_CENTRE)
    volts[7] = np.nan
    with pytest.raises(ValueError):
        middle_eye(times, volts, SYMBOLS, UI, FIRST_CENTRE)
    with pytest.raises(ValueError):
        middle_eye(times, np.zeros_like(times), np.where(SYMBOLS == 1, 0, SYMBOLS), UI, FIRST_CENTRE)
