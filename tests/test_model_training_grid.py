"""Training grid tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

from make_model_cases import SBUF_GAIN, UNIT_MV, ideal_case  # noqa: E402
from model import training_grid as grid  # noqa: E402
from model.response import tap_value  # noqa: E402

CASES = ROOT / "tests" / "cases"
TAIL_CURSORS = 12


def tail_case(feedforward, feedback):
    """Ideal one-UI taps behind a channel that the pair (feedforward, feedback) equalises exactly.

    Cursors 1, c, c r, c r^2 ... make H = (1 + (c - r)/z)/(1 - r/z), so a = -r and
    b = r - c leave a lone main cursor: an eye of 2 x 60 mV x 1.1 at that pair alone.
    """
    ratio = -tap_value(feedforward)
    first = ratio - tap_value(feedback)
    cursors = [1.0] + [first * ratio ** k for k in range(TAIL_CURSORS)]
    return ideal_case(f"tail_{feedforward}_{feedback}", cursors)


@pytest.fixture(scope="module")
def tail_12_20():
    print("scoring the grid of a channel equalised at 12/20", flush=True)
    return grid.grid_eyes(tail_case(12, 20), report=print)


@pytest.fixture(scope="module")
def tail_3_28():
    print("scoring the grid of a channel equalised at 3/28", flush=True)
    return grid.grid_eyes(tail_case(3, 28), report=print)


def test_best_pair_of_an_exactly_equalised_channel(tail_12_20, tail_3_28):
    full_eye = 2 * UNIT_MV * SBUF_GAIN
    for heights, pair in ((tail_12_20, (12, 20)), (tail_3_28, (3, 28))):
        best, best_mv = grid.best_pair(heights)
        print(f"best {best} at {best_mv:.3f} mV, expected {pair} at {full_eye:.3f} mV")
        assert best == pair
        assert best_mv == pytest.approx(full_eye, rel=1e-3)


def test_trained_at_the_best_pair_falls_short_by_nothing(tail_12_20):
    result = grid.against(tail_12_20, (12, 20))
    print(f"trained at the best: shortfall {result.shortfall_pct} %")
    assert result.shortfall_pct == 0
    assert result.trained_mv == result.best_mv


def test_one_feedback_step_off_gives_its_known_shortfall(tail_12_20):
    # Feedback 19 leaves cursors g1 = 0.5/31, then g1 b^k with b = -9.5/31. PRBS7 holds every
    # three-symbol pattern but not every longer one, so the middle eye loses between
    # 3 (g1 + |g2| - the rest) and 3 (g1 + |g2| + the rest) of the full eye.
    first, ratio = 0.5 / 31, 9.5 / 31
    two = first * (1 + ratio)
    rest = first * ratio ** 2 / (1 - ratio)
    low, high = 300 * (two - rest), 300 * (two + rest)
    result = grid.against(tail_12_20, (12, 19))
    print(f"trained at 12/19: shortfall {result.shortfall_pct:.3f} %, expected {low:.3f} to {high:.3f} %")
    assert low <= result.shortfall_pct <= high
    # Swap the codes and the shortfall is far larger.
    assert grid.against(tail_12_20, (20, 12)).shortfall_pct > 2 * high


@pytest.mark.parametrize("place", [(0, 0), (31, 31), (0, 31), (31, 0), (7, 22)])
def test_best_pair_found_wherever_it_lies(place):
    heights = np.full((32, 32), 10.0)
    heights[place] = 12.0
    heights[31 - place[0], 31 - place[1]] = 11.0
    assert grid.best_pair(heights) == (place, 12.0)


def test_shortfall_known_and_refused_the_other_way_round():
    assert grid.shortfall_pct(100.0, 80.0) == pytest.approx(20.0)
    assert grid.shortfall_pct(80.0, -40.0) == pytest.approx(150.0)
    with pytest.raises(grid.GridError):
        grid.shortfall_pct(80.0, 100.0)


@pytest.mark.parametrize("eyes", [(0.0, -5.0), (-3.0, -5.0), (float("nan"), 1.0), (5.0, float("inf"))])
def test_shortfall_refuses_an_undecided_pair(eyes):
    with pytest.raises(grid.GridError):
        grid.shortfall_pct(*eyes)


@pytest.mark.parametrize("heights", [np.zeros((31, 32)), np.zeros((32, 33)), np.zeros((32, 0)),
                                     np.zeros(1024), np.full((32, 32), np.nan)])
def test_best_pair_refuses_a_garbled_grid(heights):
    with pytest.raises(grid.GridError):
        grid.best_pair(heights)


@pytest.mark.parametrize("codes", [("5", "x"), ("5.5", "3"), (32, 0), (0, -1), (1,), (1, 2, 3)])
def test_garbled_trained_codes_fail(codes):
    with pytest.raises(grid.GridError):
        grid.checked_codes(codes)


def test_script_fails_on_a_missing_or_garbled_input(tmp_path, capsys):
    missing = grid.main(["--parameters", str(tmp_path / "absent.params"), "--codes", "1", "2"])
    garbled = grid.main(["--parameters", str(CASES / "model_garbled.params"), "--codes", "1", "2"])
    codes = grid.main(["--parameters", str(CASES / "model_r1_a.params"), "--codes", "1", "40"])
    output = capsys.readouterr().out
    print(output)
    assert (missing, garbled, codes) == (grid.EXIT_PARAMETERS, grid.EXIT_PARAMETERS, grid.EXIT_GRID)
    assert "training_shortfall_pct" not in output


def test_script_prints_every_figure(tmp_path, capsys):
    status = grid.main(["--parameters", str(CASES / "model_r1_a.params"), "--codes", "20", "0",
                        "--out", str(tmp_path)])
    output = capsys.readouterr().out
    print(output)
    assert status == 0
    for name in ("best_feedforward_code", "best_feedback_code", "best_eye_mv",
                 "trained_feedforward_code", "trained_feedback_code", "trained_eye_mv",
                 "training_shortfall_pct"):
        assert f"\n{name} = " in output
    table = np.loadtxt(tmp_path / "grid_eyes.txt")
    assert table.shape == (32, 32)


def test_grid_stops_at_the_feedback_limit(capsys):
    parameters = tail_case(12, 20)
    heights = grid.grid_eyes(parameters, report=print, feedback_limit=19)
    print(f"grid to feedback code 19: {heights.shape}")
    assert heights.shape == (32, 20)
    # The exact pair lies above the limit, so the best within it sits on the limit
    best, _ = grid.best_pair(heights)
    assert best[1] == 19
    with pytest.raises(grid.GridError):
        grid.against(heights, (12, 20))


@pytest.mark.parametrize("limit", [-1, 32, 3.5, "7", True])
def test_a_garbled_feedback_limit_fails(limit):
    with pytest.raises(grid.GridError):
        grid.checked_limit(limit)


def test_a_limited_summer_scores_a_smaller_eye():
    parameters = tail_case(12, 20)
    linear = grid.pair_eye_mv(parameters, 12, 20)
    parameters.summer_limit_mv = 150.0
    limited = grid.pair_eye_mv(parameters, 12, 20)
    print(f"eye at 12/20: {linear:.2f} mV linear, {limited:.2f} mV through a 150 mV limit")
    assert limited < 0.9 * linear
