"""Logic bench measurement tests: the reference equaliser, eye centres and shortfalls."""

import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import logic_bench  # noqa: E402
from model.parameters import LaneParameters  # noqa: E402


def small_lane(main, loop_step=-0.1, summer_limit_mv=0.0):
    """Return a lane with a given main response, no feed-forward, and a one-sample loop per bit."""
    loop_bits = [np.array([0.0, loop_step * 2 ** bit]) for bit in range(5)]
    return LaneParameters(
        corner="test", samples_per_ui=16, trim=8, main=np.asarray(main, dtype=float),
        feedforward_bits=[np.zeros(len(main)) for _ in range(5)], loop_bits=loop_bits,
        sbuf=[np.array([1.0]), np.array([1.0])], sample_delay_ps=(20.0, 20.0),
        dac_gain_mv=np.full(7, 2.0), dac_offset_mv=np.zeros(7), dac_full_scale_mv=254.0,
        noise_mv=0.0, bias_settle_ns=80.0, twin_offset_mv=0.0, datapath_offset_mv=0.0,
        summer_limit_mv=summer_limit_mv,
    )


def test_constant_drive_through_tanh():
    # 0.1 V every sample, no loop at code 0, limited at 100 mV: 100 tanh(1) mV
    lane = small_lane([0.1], summer_limit_mv=100.0)
    y = logic_bench.equalise(lane, 0, 0, np.ones(50))
    print(f"limited constant drive settles at {1000 * y[-1]:.4f} mV")
    assert y[-1] == pytest.approx(0.1 * math.tanh(1.0), rel=1e-12)
    linear = logic_bench.equalise(replace(lane, summer_limit_mv=0.0), 0, 0, np.ones(50))
    assert linear[-1] == pytest.approx(0.1)


def test_recursion_reads_the_limited_output():
    # Code 5 is a one-sample loop of -0.5; y = X tanh((c + b y) / X) at rest
    lane = small_lane([0.1], summer_limit_mv=100.0)
    y = logic_bench.equalise(lane, 0, 5, np.ones(400))
    rest = brentq(lambda value: value - 0.1 * math.tanh((0.1 - 0.5 * value) / 0.1), -1, 1)
    print(f"limited loop at rest {1000 * y[-1]:.4f} mV, expected {1000 * rest:.4f} mV")
    assert y[-1] == pytest.approx(rest, rel=1e-9)
    # A loop of the other sign or a linear summer lands elsewhere
    assert abs(rest - 0.1 / 1.5) > 0.005
    assert abs(rest - brentq(lambda value: value - 0.1 * math.tanh((0.1 + 0.5 * value) / 0.1), -1, 1)) > 0.01


def test_fitted_kernel_replaces_bit_sum():
    lane = replace(small_lane([0.1]), loop_fit_code=10, loop_fit=np.array([0.0, 0.0, -0.2]))
    fitted = logic_bench.equalise(lane, 0, 10, np.ones(400))
    summed = logic_bench.equalise(lane, 0, 6, np.ones(400))
    print(f"code 10 (fitted) at rest {fitted[-1]:.6f} V, code 6 (bit sum) {summed[-1]:.6f} V")
    # y = c / (1 + 0.2) with the fit, c / (1 + 0.6) with the bit sum of code 6
    assert fitted[-1] == pytest.approx(0.1 / 1.2, rel=1e-9)
    assert summed[-1] == pytest.approx(0.1 / 1.6, rel=1e-9)
    # The fit's two-sample delay: y[1] still sees no feedback
    assert fitted[1] == pytest.approx(0.1)


def test_symbol_impulses_follow_the_main_response():
    lane = small_lane([0.0, 0.02, 0.06, 0.01])
    drive = np.zeros(8)
    drive[0], drive[4] = 3, -1
    y = logic_bench.equalise(lane, 0, 0, drive)
    assert np.allclose(y, [0, 0.06, 0.18, 0.03, 0, -0.02, -0.06, -0.01])


def four_level_wave(levels_mv, spread_mv, instant_ps=30.0, count=64):
    """Return (times, volts, symbols): each symbol holds its level plus a known spread at the instant."""
    ui = 62.5
    rng = np.random.default_rng(5)
    values = rng.choice([-3, -1, 1, 3], size=count)
    values[:4] = [-3, -1, 1, 3]
    times = np.arange(-ui, (count + 1) * ui, ui / 16)
    volts = np.zeros(len(times))
    for k, value in enumerate(values):
        level = levels_mv[[-3, -1, 1, 3].index(value)]
        # Alternate the spread so each level's extremes are known
        inside = np.abs(times - (k * ui + instant_ps)) < ui / 2
        volts[inside] = level + (spread_mv if k % 2 else -spread_mv)
    return times, volts, {k: int(value) for k, value in enumerate(values)}


def test_eye_centres_known_answer():
    times, volts, symbols = four_level_wave([-150, -40, 60, 170], 5.0)
    centres, heights = logic_bench.eye_centres(times, volts, symbols, 30.0)
    print(f"centres {centres}, heights {heights}")
    # Lower eye from -145 to -45, middle from -35 to 55, upper from 65 to 165
    assert centres == pytest.approx([-95.0, 10.0, 115.0])
    assert heights == pytest.approx([100.0, 90.0, 100.0])


def test_eye_centres_fail_on_bad_input():
    times, volts, symbols = four_level_wave([-150, -40, 60, 170], 5.0)
    with pytest.raises(ValueError, match="not both sampled"):
        logic_bench.eye_centres(times, volts, {k: v for k, v in symbols.items() if v != 3}, 30.0)
    with pytest.raises(ValueError, match="outside"):
        logic_bench.eye_centres(times, volts, {**symbols, 5: 2}, 30.0)
    garbled = volts.copy()
    garbled[40] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        logic_bench.eye_centres(times, garbled, symbols, 30.0)
    with pytest.raises(ValueError, match="equal"):
        logic_bench.eye_centres(times[:-1], volts, symbols, 30.0)
    with pytest.raises(ValueError, match="do not rise"):
        logic_bench.eye_centres(times[::-1], volts, symbols, 30.0)


def test_threshold_errors_by_slicer():
    lane = small_lane([0.06])
    lane = replace(lane, dac_gain_mv=np.array([2.0, 2.0, 2.0, 2.1, 2.0, 2.0, 2.0]),
                   dac_offset_mv=np.array([1.0, 0.0, 0.0, 0.0, -1.0, 0.0, 0.0]), datapath_offset_mv=0.5)
    thresholds = logic_bench.slicer_thresholds_mv(lane, [-50, 2, 51, -50, 2, 51, 80])
    # Slicer 0: 2 * -50 + 1 - 0.5; slicer 3: 2.1 * -50 - 0.5; slicer 4: 4 - 1 - 0.5
    assert thresholds == pytest.approx([-99.5, 3.5, 101.5, -105.5, 2.5, 101.5])
    errors = logic_bench.threshold_errors_mv(thresholds, [-100.0, 2.0, 100.0])
    assert errors == pytest.approx([0.5, 1.5, 1.5, -5.5, 0.5, 1.5])
    with pytest.raises(ValueError):
        logic_bench.threshold_errors_mv(thresholds[:5], [-100.0, 2.0, 100.0])


def test_worst_in_either_order():
    assert logic_bench.worst({"steps_short": 3.2, "reach": 7.5}) == ("reach", 7.5)
    assert logic_bench.worst({"reach": 7.5, "steps_short": 3.2}) == ("reach", 7.5)
    assert logic_bench.worst({"a": 1.0, "b": 9.0, "c": 4.0}) == ("b", 9.0)
    with pytest.raises(ValueError):
        logic_bench.worst({})
