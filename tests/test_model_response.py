"""Equaliser response and zero-forcing tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.parameters import SAMPLES_PER_UI, read_parameters  # noqa: E402
from model.response import (  # noqa: E402
    ResponseError, cursors, equaliser_response, peak_time_ps, slicer_response, slicer_stream,
    summer_recursion, tap_code, tap_value, zero_forcing, zero_forcing_codes,
)

CASES = ROOT / "tests" / "cases"


def residuals(h, a, b):
    """g1 and g2 of (1 + a/z)/(1 - b/z) on cursors h."""
    h0, h1, h2 = h
    return h1 + (a + b) * h0, h2 + (a + b) * h1 + b * (a + b) * h0


def test_zero_forcing_hand_worked():
    # b = 0.12/0.5 - 0.5 = -0.26, a = -0.5 + 0.26 = -0.24
    a, b = zero_forcing(1.0, 0.5, 0.12)
    print(f"zero forcing on 1, 0.5, 0.12: a = {a:.4f}, b = {b:.4f}")
    assert a == pytest.approx(-0.24)
    assert b == pytest.approx(-0.26)
    assert residuals((1.0, 0.5, 0.12), a, b) == pytest.approx((0.0, 0.0), abs=1e-12)
    # codes: 0.24 * 62 = 14.9 and 0.26 * 62 = 16.1
    assert zero_forcing_codes(1.0, 0.5, 0.12) == (15, 16)


def test_zero_forcing_clamps_feedback_first():
    # b = 0.11/0.31 - 0.31 = +0.045 lies outside 0 to -0.5; with b = 0, a = -0.31
    a, b = zero_forcing(1.0, 0.31, 0.11)
    assert b == pytest.approx(0.0448387, abs=1e-6)
    assert zero_forcing_codes(1.0, 0.31, 0.11) == (19, 0)
    # scaling the cursors changes nothing
    assert zero_forcing_codes(66.0, 20.46, 7.26) == (19, 0)


def test_tap_codes():
    assert tap_value(31) == -0.5
    assert tap_value(0) == 0
    assert tap_code(-0.25) == 16
    assert tap_code(0.1) == 0
    assert tap_code(-0.7) == 31


def test_feedforward_and_loop_signs_on_ideal_taps():
    parameters = read_parameters(CASES / "model_r1_b.params")
    # a = -0.5 nulls g1 = h1 + a h0 of 1, 0.5 and leaves g2 = 0.12 - 0.25
    y = equaliser_response(parameters, 31, 0)
    centre = peak_time_ps(y)
    g = cursors(y, centre, 3) / 0.06
    print(f"code 31/0 cursors {g}")
    assert centre == pytest.approx(250.0)
    assert g == pytest.approx([1.0, 0.0, -0.13], abs=1e-9)
    # b = -0.5: g1 = 0.5 - 0.5, g2 = 0.12 + b g1
    g = cursors(equaliser_response(parameters, 0, 31), centre, 3) / 0.06
    assert g == pytest.approx([1.0, 0.0, 0.12], abs=1e-9)


def test_zero_forcing_codes_null_the_model_response():
    parameters = read_parameters(CASES / "model_r1_b.params")
    y = equaliser_response(parameters, 15, 16)
    g = cursors(y, peak_time_ps(y), 3) / 0.06
    # within one code step (0.016) of the main cursor
    assert np.all(np.abs(g[1:]) < 0.02)


class Summer:
    """Stand-in parameters: a unit impulse a main, no feed-forward, one loop kernel."""

    def __init__(self, loop, limit_mv=0.0, main=None, sbuf=(1.0,)):
        self.main = np.array([1.0]) if main is None else np.asarray(main, dtype=float)
        self.kernel = np.asarray(loop, dtype=float)
        self.summer_limit_mv = limit_mv
        self.sbuf = [np.asarray(sbuf, dtype=float)] * 2

    def feedforward(self, code):
        return np.zeros(len(self.main))

    def loop(self, code):
        return self.kernel


def one_ui_loop(gain):
    """Loop kernel of gain g one UI back."""
    kernel = np.zeros(SAMPLES_PER_UI + 1)
    kernel[SAMPLES_PER_UI] = gain
    return kernel


def test_tail_runs_until_it_falls_under_a_thousandth():
    # y[16 n] = (-0.5)^n: 0.5^9 = 1.95e-3 is the last above 1e-3, so the pulse is 145 samples
    y = equaliser_response(Summer(one_ui_loop(-0.5)), 0, 0)
    print(f"loop -0.5: {len(y)} samples, last kept {y[-1]:.3e}")
    assert len(y) == 9 * SAMPLES_PER_UI + 1
    assert y[-1] == pytest.approx(-0.5 ** 9)
    # A loop of 0.9 needs 66 UI, past the 40 UI that the model once cut at
    y = equaliser_response(Summer(one_ui_loop(0.9)), 0, 0)
    print(f"loop 0.9: {len(y)} samples, sum {y.sum():.5f} against 10")
    assert len(y) == 65 * SAMPLES_PER_UI + 1
    assert y.sum() == pytest.approx(10.0, abs=0.01)


@pytest.mark.parametrize("gain", [1.0, -1.0, 1.2, 0.999])
def test_a_tail_that_does_not_fall_in_time_fails(gain):
    with pytest.raises(ResponseError) as error:
        equaliser_response(Summer(one_ui_loop(gain)), 0, 0)
    print(f"loop {gain}: {error.value}")


def test_summer_limit_known_values():
    # No loop: y = X tanh(u / X), 0.25 tanh(2) = 0.24101 for u = 0.5 and X = 250 mV
    y = summer_recursion(np.array([0.5, -0.5, 0.1]), np.zeros(1), 0.25)
    assert y == pytest.approx([0.2410069, -0.2410069, 0.0949872], abs=1e-6)
    # One step of loop -0.5 on the limited output: u1 = 0.5 - 0.5 y0, not 0.5 - 0.5 u0
    y = summer_recursion(np.array([0.5, 0.5]), np.array([0.0, -0.5]), 0.25)
    assert y[1] == pytest.approx(0.25 * np.tanh((0.5 - 0.5 * 0.2410069) / 0.25))
    # X = 0 is the linear recursion
    y = summer_recursion(np.array([0.5, 0.5, 0.0]), np.array([0.0, -0.5]), 0.0)
    assert y == pytest.approx([0.5, 0.25, -0.125])


def test_limited_stream_runs_symbols_through_the_summer_together():
    symbols = [3, -3, 1, -1, 3, 3, -1]
    count = (len(symbols) + 4) * SAMPLES_PER_UI
    parameters = Summer(one_ui_loop(-0.3), 200.0, main=[0.1])
    limited = slicer_stream(parameters, 0, 0, symbols, count)
    # Work the summer out one sample at a time
    drive = np.zeros(count)
    drive[:len(symbols) * SAMPLES_PER_UI:SAMPLES_PER_UI] = 0.1 * np.array(symbols)
    expected = np.zeros(count)
    for n in range(count):
        back = expected[n - SAMPLES_PER_UI] if n >= SAMPLES_PER_UI else 0.0
        expected[n] = 0.2 * np.tanh((drive[n] - 0.3 * back) / 0.2)
    linear = slicer_stream(Summer(one_ui_loop(-0.3), 0.0, main=[0.1]), 0, 0, symbols, count)
    big = int(np.argmax(np.abs(linear)))
    print(f"largest sample {linear[big]:.4f} V limited to {limited[big]:.4f} V")
    assert limited == pytest.approx(expected, abs=1e-12)
    assert abs(limited[big]) < 0.8 * abs(linear[big])


def test_linear_stream_is_the_sum_of_pulses():
    parameters = read_parameters(CASES / "model_synthetic.params")
    symbols = [3, -1, 1, -3, 3, 1, -1, -3]
    pulse = slicer_response(parameters, 9, 20, 0)
    count = len(pulse) + len(symbols) * SAMPLES_PER_UI
    summed = np.zeros(count)
    for k, symbol in enumerate(symbols):
        summed[k * SAMPLES_PER_UI: k * SAMPLES_PER_UI + len(pulse)] += symbol * pulse
    stream = slicer_stream(parameters, 9, 20, symbols, count)
    peak = np.max(np.abs(summed))
    print(f"stream against summed pulses: {np.max(np.abs(stream - summed)) / peak:.2e} of the peak")
    # The pulse stops at a thousandth of its peak, so the sum may differ by about that
    assert np.max(np.abs(stream - summed)) < 2e-3 * peak
    both = slicer_stream(parameters, 9, [20, 3], symbols, count)
    assert both[:, 0] == pytest.approx(stream)
    assert both[:, 1] == pytest.approx(slicer_stream(parameters, 9, 3, symbols, count))


def test_fitted_loop_replaces_the_bits_at_its_code_only():
    parameters = read_parameters(CASES / "model_synthetic.params")
    before = equaliser_response(parameters, 4, 11)
    parameters.loop_fit_code = 11
    parameters.loop_fit = one_ui_loop(-0.25)
    fitted = equaliser_response(parameters, 4, 11)
    other = equaliser_response(parameters, 4, 12)
    drive = parameters.main + parameters.feedforward(4)[:len(parameters.main)]
    expected = summer_recursion(np.concatenate([drive, np.zeros(len(fitted) - len(drive))]),
                                one_ui_loop(-0.25), 0.0)
    print(f"code 11: {len(before)} samples superposed, {len(fitted)} fitted")
    assert fitted == pytest.approx(expected[:len(fitted)])
    assert np.max(np.abs(fitted[:len(before)] - before[:len(fitted)])) > 1e-3
    assert len(other) > 0


@pytest.mark.parametrize("limit", [-10.0, float("nan"), float("inf")])
def test_a_garbled_summer_limit_fails(limit):
    with pytest.raises(ResponseError):
        equaliser_response(Summer(one_ui_loop(-0.5), limit), 0, 0)


def test_a_loop_with_a_zero_delay_term_fails():
    with pytest.raises(ResponseError):
        summer_recursion(np.ones(4), np.array([0.1, -0.5]), 0.2)
