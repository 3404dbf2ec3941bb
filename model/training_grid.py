#!/usr/bin/env python3
"""Training shortfall over the tap code grid.

Every (feedforward, feedback) code pair up to the feedback limit is scored by the noiseless
middle eye at the phase-0 slicer input, read by the model's own eye (model/eye.py) on a
PRBS7 stream run through the corner's summer as the lane runs it (the recursion with its
limiting, model/response.py). The shortfall is the grid's best eye less the eye at the
trained codes, over the best. Both eyes come from this grid, each at its own best phase, so
a training that ends on the best pair reads 0.
"""

import argparse
import math
import resource
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.signal import fftconvolve

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.pam4 import gray_symbols, prbs7  # noqa: E402
from model.eye import lane_eye  # noqa: E402
from model.parameters import (  # noqa: E402
    SAMPLE_PS, SAMPLES_PER_UI, ParameterError, read_parameters,
)
from model.response import (  # noqa: E402
    CODES, FULL_CODE, ResponseError, peak_time_ps, slicer_response, slicer_stream,
)

# Stream through the responses
EYE_SYMBOLS = 512             # the model's eye, four 128-symbol words
TAIL_UI = 4                   # past the last read symbol, beyond lane_eye's margins
EXIT_PARAMETERS, EXIT_GRID = 2, 3


class GridError(ValueError):
    """A grid that gives no decided shortfall."""


class GridResult(NamedTuple):
    """Eyes of every code pair, in mV, indexed [feedforward, feedback]."""

    heights_mv: np.ndarray
    best: tuple
    best_mv: float
    trained: tuple
    trained_mv: float
    shortfall_pct: float


def say(text):
    print(f"training grid: {text}", flush=True)


def stream(response_length):
    """Return the symbols of a PRBS7 stream long enough to settle and then read EYE_SYMBOLS.

    The read run starts once every earlier symbol's response is inside the waveform, so each
    read sample carries the full intersymbol interference.
    """
    settle = math.ceil(response_length / SAMPLES_PER_UI)
    count = settle + EYE_SYMBOLS
    values = gray_symbols(prbs7(2 * count)).astype(float)
    return values, settle


def stream_times_ps(symbols):
    """Return the sample times of a stream of symbols with TAIL_UI after the last."""
    return np.arange((len(symbols) + TAIL_UI) * SAMPLES_PER_UI) * SAMPLE_PS


def row_eyes_mv(parameters, feedforward, feedbacks):
    """Noiseless middle eyes of one feed-forward code at several feedback codes, mV.

    Every pair of the row reads the same symbols, once the longest pulse of the row has
    settled, each at its own best phase near its pulse peak.
    """
    responses = [slicer_response(parameters, feedforward, feedback, 0) for feedback in feedbacks]
    values, settle = stream(max(len(response) for response in responses))
    times = stream_times_ps(values)
    volts = 1000 * slicer_stream(parameters, feedforward, list(feedbacks), values, len(times))
    if not np.all(np.isfinite(volts)):
        raise GridError(f"feed-forward code {feedforward}: a stream holds a value that is not finite")
    read = {k: int(values[k]) for k in range(settle, len(values))}
    heights = []
    for column, (feedback, response) in enumerate(zip(feedbacks, responses)):
        height = lane_eye(times, volts[:, column], read, peak_time_ps(response)).height_mv
        if not math.isfinite(height):
            raise GridError(f"codes {feedforward}/{feedback} give an eye that is not finite")
        heights.append(height)
    return np.array(heights)


def pair_eye_mv(parameters, feedforward, feedback):
    """Noiseless middle eye of one code pair at its best phase near the pulse peak, mV."""
    return float(row_eyes_mv(parameters, feedforward, [feedback])[0])


def best_pair(heights_mv):
    """Return ((feedforward, feedback), eye) of the largest eye; a tie keeps the lower codes.

    The grid holds every feed-forward code and the feedback codes 0 to the feedback limit.
    """
    heights_mv = np.asarray(heights_mv, dtype=float)
    if heights_mv.ndim != 2 or heights_mv.shape[0] != CODES or not 1 <= heights_mv.shape[1] <= CODES:
        raise GridError(f"the grid holds {heights_mv.shape} eyes, not {CODES} x 1 to {CODES}")
    if not np.all(np.isfinite(heights_mv)):
        raise GridError("the grid holds an eye that is not finite")
    index = np.unravel_index(int(np.argmax(heights_mv)), heights_mv.shape)
    return (int(index[0]), int(index[1])), float(heights_mv[index])


def shortfall_pct(best_mv, trained_mv):
    """Return (best - trained) / best in percent; an unopened best or a trained eye above it fails."""
    if not (math.isfinite(best_mv) and math.isfinite(trained_mv)):
        raise GridError(f"eyes {best_mv} and {trained_mv} mV are not both finite")
    if not best_mv > 0:
        raise GridError(f"the grid's best eye is {best_mv:.3f} mV, so no code pair opens it")
    if trained_mv > best_mv:
        raise GridError(f"the trained eye {trained_mv:.3f} mV lies above the grid's best "
                        f"{best_mv:.3f} mV")
    return 100 * (best_mv - trained_mv) / best_mv


def checked_codes(codes):
    """Return a trained pair of whole codes within the tap range, or raise."""
    try:
        pair = tuple(int(code) for code in codes)
    except (TypeError, ValueError):
        raise GridError(f"trained codes {codes!r} are not whole numbers") from None
    if len(pair) != 2 or any(float(code) != whole for code, whole in zip(codes, pair)):
        raise GridError(f"trained codes {codes!r} are not one whole pair")
    if not all(0 <= code < CODES for code in pair):
        raise GridError(f"trained codes {pair} lie outside 0 to {CODES - 1}")
    return pair


def checked_limit(feedback_limit):
    """Return a feedback limit of 0 to 31, or raise."""
    if isinstance(feedback_limit, bool) or not isinstance(feedback_limit, (int, np.integer)) \
            or not 0 <= feedback_limit <= FULL_CODE:
        raise GridError(f"feedback limit {feedback_limit!r} is not a code of 0 to {FULL_CODE}")
    return int(feedback_limit)


def grid_eyes(parameters, report=say, feedback_limit=FULL_CODE):
    """Return the eye of every code pair in mV, indexed [feedforward, feedback 0 to the limit]."""
    feedbacks = list(range(checked_limit(feedback_limit) + 1))
    heights = np.full((CODES, len(feedbacks)), np.nan)
    for feedforward in range(CODES):
        try:
            heights[feedforward] = row_eyes_mv(parameters, feedforward, feedbacks)
        except ResponseError as error:
            raise GridError(str(error)) from None
        if report and feedforward % 8 == 7:
            report(f"feed-forward codes 0 to {feedforward} scored")
    return heights


def against(heights_mv, trained):
    """Return the GridResult of a grid's eyes against the trained pair."""
    trained = checked_codes(trained)
    best, best_mv = best_pair(heights_mv)
    if trained[1] >= np.asarray(heights_mv).shape[1]:
        raise GridError(f"trained feedback code {trained[1]} lies above the feedback limit "
                        f"{np.asarray(heights_mv).shape[1] - 1}")
    trained_mv = float(np.asarray(heights_mv, dtype=float)[trained])
    return GridResult(np.asarray(heights_mv, dtype=float), best, best_mv, trained, trained_mv,
                      shortfall_pct(best_mv, trained_mv))


def search(parameters, trained, report=say, feedback_limit=FULL_CODE):
    """Score every code pair up to the feedback limit and return the GridResult against the trained pair."""
    # Check the codes first, so that a garbled pair fails before the grid's cost
    pair = checked_codes(trained)
    if pair[1] > checked_limit(feedback_limit):
        raise GridError(f"trained feedback code {pair[1]} lies above the feedback limit {feedback_limit}")
    return against(grid_eyes(parameters, report, feedback_limit), trained)


def write_table(path, heights_mv):
    """Write the grid's eyes, one feed-forward code a row."""
    lines = ["# middle eye in mV, rows feed-forward code 0 to 31, columns feedback code 0 to "
             f"{np.asarray(heights_mv).shape[1] - 1}"]
    lines += [" ".join(f"{value:.3f}" for value in row) for row in heights_mv]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--parameters", type=Path, required=True, help="model parameter file")
    parser.add_argument("--codes", nargs=2, required=True, metavar=("FEEDFORWARD", "FEEDBACK"),
                        help="the codes that training ended on")
    parser.add_argument("--out", type=Path, default=None, help="folder for the grid's table")
    parser.add_argument("--feedback-limit", type=int, default=FULL_CODE,
                        help="highest feedback code searched, as the FEEDBACK_LIMIT register")
    arguments = parser.parse_args(argv)
    try:
        parameters = read_parameters(arguments.parameters)
    except ParameterError as error:
        say(f"parameter file: {error}")
        return EXIT_PARAMETERS
    say(f"corner {parameters.corner}, {CODES} x {arguments.feedback_limit + 1} code pairs, "
        f"{EYE_SYMBOLS} symbols each, summer limit {parameters.summer_limit_mv:g} mV")
    try:
        result = search(parameters, arguments.codes, feedback_limit=arguments.feedback_limit)
    except (GridError, ValueError) as error:
        say(str(error))
        return EXIT_GRID
    if arguments.out:
        arguments.out.mkdir(parents=True, exist_ok=True)
        write_table(arguments.out / "grid_eyes.txt", result.heights_mv)
    say(f"best {result.best[0]}/{result.best[1]} at {result.best_mv:.2f} mV, trained "
        f"{result.trained[0]}/{result.trained[1]} at {result.trained_mv:.2f} mV")
    print(f"best_feedforward_code = {result.best[0]}")
    print(f"best_feedback_code = {result.best[1]}")
    print(f"best_eye_mv = {result.best_mv:.2f}")
    print(f"trained_feedforward_code = {result.trained[0]}")
    print(f"trained_feedback_code = {result.trained[1]}")
    print(f"trained_eye_mv = {result.trained_mv:.2f}")
    print(f"training_shortfall_pct = {result.shortfall_pct:.2f}")
    usage = resource.getrusage(resource.RUSAGE_SELF)
    say(f"cpu {usage.ru_utime + usage.ru_stime:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
