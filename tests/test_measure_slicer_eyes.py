"""Eyes at the slicers' sampling instant."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import pam4, slicer_eyes  # noqa: E402

UI = 1.0
EDGE = 0.4
LEVELS = {-3: -0.3, -1: -0.1, 1: 0.1, 3: 0.3}


def pam4_wave(symbols, offsets=None):
    """Levels held a UI each with linear edges of EDGE centred on the boundaries.

    Symbol k is centred at k + 0.5; offsets adds a level shift to chosen symbols.
    """
    levels = np.array([LEVELS[s] for s in symbols], dtype=float)
    if offsets:
        for k, shift in offsets.items():
            levels[k] += shift
    times = [0.0]
    volts = [levels[0]]
    for k in range(1, len(levels)):
        times += [k - EDGE / 2, k + EDGE / 2]
        volts += [levels[k - 1], levels[k]]
    times.append(float(len(levels)))
    volts.append(levels[-1])
    fine = np.linspace(0, len(levels), 40 * len(levels) + 1)
    return fine, np.interp(fine, times, volts)


def symbols_and_instants(count=160):
    symbols = pam4.gray_symbols(pam4.prbs7(2 * count))
    # Keep a UI clear at both ends for the phase sweep.
    index = np.arange(2, count - 2)
    return symbols, index, index + 0.5


def test_centred_thresholds_read_each_eye_at_its_full_height():
    print("levels +-0.1 and +-0.3 with thresholds -0.2, 0 and +0.2: every eye 0.2 V high")
    symbols, index, instants = symbols_and_instants()
    t, v = pam4_wave(symbols)
    eyes = slicer_eyes.eyes_on_thresholds(t, v, symbols[index], instants, (-0.2, 0.0, 0.2), UI)
    for eye in eyes:
        assert eye.height == pytest.approx(0.2, abs=1e-9)
        assert eye.above == pytest.approx(0.1, abs=1e-9)
        assert eye.below == pytest.approx(0.1, abs=1e-9)


def test_width_follows_the_edges():
    print("a +1 to -3 edge over 0.4 UI crosses 0 a quarter in, so the middle eye is "
          "1 - 0.4/2 = 0.8 UI wide")
    symbols, index, instants = symbols_and_instants()
    t, v = pam4_wave(symbols)
    middle = slicer_eyes.eyes_on_thresholds(t, v, symbols[index], instants, (-0.2, 0.0, 0.2),
                                            UI)[1]
    assert middle.width == pytest.approx(0.8, abs=0.02)


def test_an_offset_threshold_shrinks_its_eye_to_twice_the_smaller_margin():
    print("the middle threshold at +0.05 leaves 0.05 above: 0.1 V, the other eyes untouched")
    symbols, index, instants = symbols_and_instants()
    t, v = pam4_wave(symbols)
    eyes = slicer_eyes.eyes_on_thresholds(t, v, symbols[index], instants, (-0.2, 0.05, 0.2), UI)
    assert eyes[1].height == pytest.approx(0.1, abs=1e-9)
    assert eyes[1].above == pytest.approx(0.05, abs=1e-9)
    assert eyes[1].below == pytest.approx(0.15, abs=1e-9)
    assert eyes[0].height == pytest.approx(0.2, abs=1e-9)
    print("and below: at -0.05 the margin below is the smaller one")
    eyes = slicer_eyes.eyes_on_thresholds(t, v, symbols[index], instants, (-0.2, -0.05, 0.2), UI)
    assert eyes[1].height == pytest.approx(0.1, abs=1e-9)
    assert eyes[1].below == pytest.approx(0.05, abs=1e-9)


def test_a_threshold_outside_its_eye_reads_closed():
    print("the upper threshold at 0.35, above the +3 level: the slicer errs, the eye is shut")
    symbols, index, instants = symbols_and_instants()
    t, v = pam4_wave(symbols)
    eyes = slicer_eyes.eyes_on_thresholds(t, v, symbols[index], instants, (-0.2, 0.0, 0.35), UI)
    assert eyes[2].height == pytest.approx(-0.1, abs=1e-9)
    assert eyes[2].width == 0.0


def test_one_symbol_across_the_threshold_closes_the_eye():
    print("one +1 symbol pulled to -0.02 lies under the middle threshold: a symbol error")
    symbols, index, instants = symbols_and_instants()
    k = int(index[np.flatnonzero(symbols[index] == 1)[5]])
    t, v = pam4_wave(symbols, {k: -0.12})
    eyes = slicer_eyes.eyes_on_thresholds(t, v, symbols[index], instants, (-0.2, 0.0, 0.2), UI)
    assert eyes[1].height == pytest.approx(-0.04, abs=1e-9)
    print("the middle height of the plan, which ignores the threshold, reads the same symbol")
    assert slicer_eyes.middle_height(t, v, symbols[index], instants) == pytest.approx(0.08, abs=1e-9)


def test_samples_are_read_at_the_instants_given():
    print("instants a quarter UI late on a 0.4 UI edge still read full levels; 0.45 late do not")
    symbols, index, instants = symbols_and_instants()
    t, v = pam4_wave(symbols)
    late = slicer_eyes.middle_height(t, v, symbols[index], instants + 0.25)
    assert late == pytest.approx(0.2, abs=1e-9)
    assert slicer_eyes.middle_height(t, v, symbols[index], instants + 0.45) < 0.2


def test_worst_picks_the_smallest_in_either_order():
    print("the smaller height and the smaller width, whichever eye holds them")
    a = slicer_eyes.SlicerEye(0.05, 0.6, 0.025, 0.03)
    b = slicer_eyes.SlicerEye(0.09, 0.4, 0.045, 0.05)
    assert slicer_eyes.worst([a, b]) == (0.05, 0.4)
    assert slicer_eyes.worst([b, a]) == (0.05, 0.4)
    with pytest.raises(ValueError):
        slicer_eyes.worst([])


def test_outer_levels_and_their_margin_inside_the_full_scale():
    print("outer levels +-0.3 inside a 0.25 V full scale: 50 mV outside, a negative margin")
    symbols, index, instants = symbols_and_instants()
    t, v = pam4_wave(symbols)
    upper, lower = slicer_eyes.outer_levels(t, v, symbols[index], instants)
    assert (upper, lower) == (pytest.approx(0.3), pytest.approx(-0.3))
    assert slicer_eyes.level_margin(0.25, [(upper, lower)]) == pytest.approx(-0.05)
    print("the larger of either sign and either phase sets the margin, in either order")
    assert slicer_eyes.level_margin(0.27, [(0.24, -0.21), (0.22, -0.25)]) == pytest.approx(0.02)
    assert slicer_eyes.level_margin(0.27, [(0.22, -0.25), (0.24, -0.21)]) == pytest.approx(0.02)


def test_relative_error_is_over_the_transistor_eye():
    print("model 120 mV against 100 mV is 20%; 100 against 120 is 16.7%")
    assert slicer_eyes.relative_error_pct(0.12, 0.10) == pytest.approx(20.0)
    assert slicer_eyes.relative_error_pct(0.10, 0.12) == pytest.approx(100 / 6)
    for model, transistor in ((0.1, 0.0), (0.1, -0.02), (float("nan"), 0.1)):
        with pytest.raises(ValueError):
            slicer_eyes.relative_error_pct(model, transistor)


@pytest.mark.parametrize("case", ["missing level", "short instants", "nan", "thresholds",
                                  "falling thresholds", "odd steps"])
def test_garbled_inputs_raise(case):
    print(f"{case} must raise")
    symbols, index, instants = symbols_and_instants()
    t, v = pam4_wave(symbols)
    chosen = symbols[index]
    thresholds = (-0.2, 0.0, 0.2)
    steps = 64
    if case == "missing level":
        chosen = np.where(chosen == 3, 1, chosen)
    elif case == "short instants":
        instants = instants[:-1]
    elif case == "nan":
        v = v.copy()
        v[100] = np.nan
    elif case == "thresholds":
        thresholds = (0.0, 0.2)
    elif case == "falling thresholds":
        thresholds = (0.2, 0.0, -0.2)
    else:
        steps = 63
    with pytest.raises(ValueError):
        slicer_eyes.eyes_on_thresholds(t, v, chosen, instants, thresholds, UI, steps)


def test_level_margin_refuses_garbled_levels():
    print("no levels, swapped levels or a zero full scale must raise")
    for full_scale, levels in ((0.25, []), (0.25, [(-0.2, 0.2)]), (0.0, [(0.2, -0.2)])):
        with pytest.raises(ValueError):
            slicer_eyes.level_margin(full_scale, levels)
