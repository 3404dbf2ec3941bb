"""Synthetic case generator tests: the residual cursor and the level compression."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import make_model_cases as cases  # noqa: E402
from model.parameters import read_parameters  # noqa: E402


def equalised(cursors, codes):
    """Return cursors through ideal taps (1 + a/z) / (1 - b/z)."""
    feedforward, feedback = (cases.tap_value(code) for code in codes)
    driven = np.convolve(cursors, [1.0, feedforward])[: len(cursors)]
    out = np.zeros(len(driven))
    for index, value in enumerate(driven):
        out[index] = value + (feedback * out[index - 1] if index else 0.0)
    return out


def test_residual_cursors_leave_the_third():
    cursors = cases.residual_cursors()
    result = equalised(cursors, cases.RESIDUAL_CODES)
    print(f"cursors {cursors}, equalised {np.round(result, 5)}")
    assert result[0] == pytest.approx(1.0)
    assert abs(result[1]) < 1e-5 and abs(result[2]) < 1e-5
    assert result[3] == pytest.approx(0.05, abs=1e-5)
    # Another pair leaves cursor 1 open, so the channel is tied to its codes
    assert abs(equalised(cursors, (12, 12))[1]) > 0.05


def test_compression_limit():
    limit = cases.compression_limit_mv(0.95, 60.0)
    ratio = math.tanh(180.0 / limit) / (3 * math.tanh(60.0 / limit))
    print(f"summer limit {limit} mV gives outer over three inner {ratio:.5f}")
    assert ratio == pytest.approx(0.95, abs=1e-4)
    # Harder compression needs a lower limit
    assert cases.compression_limit_mv(0.9, 60.0) < limit


def test_case_files_match_the_generator(tmp_path):
    for name in ("model_steps_short", "model_residual", "model_rail"):
        make, _ = cases.CASES[name]
        stored = read_parameters(ROOT / "tests" / "cases" / f"{name}.params")
        fresh = make()
        assert np.allclose(stored.main, fresh.main, atol=1e-9)
        assert np.allclose(stored.loop(31), fresh.loop(31), atol=1e-9)
        assert stored.summer_limit_mv == pytest.approx(fresh.summer_limit_mv)
    short = read_parameters(ROOT / "tests" / "cases" / "model_steps_short.params")
    nominal = read_parameters(ROOT / "tests" / "cases" / "model_synthetic.params")
    assert np.allclose(short.loop(31), 0.75 * nominal.loop(31), atol=1e-9)
