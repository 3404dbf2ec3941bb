#!/usr/bin/env python3
"""Training shortfall over the tap code grid.

Every (feedforward, feedback) code pair is scored by the noiseless middle eye at the
phase-0 slicer input, read by the model's own eye (model/eye.py) on a PRBS7 stream through
the corner's superposed responses. The shortfall is the grid's best eye less the eye at the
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
from model.response import CODES, peak_time_ps, slicer_response  # noqa: E402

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


def slicer_waveform(response_v, symbols):
    """Return (times ps, mV) of symbols k launched at k UI through one slicer response."""
    response_v = np.asarray(response_v, dtype=float)
    if response_v.ndim != 1 or response_v.size == 0 or not np.all(np.isfinite(response_v)):
        raise GridError("the slicer response is empty or holds a value that is not finite")
    samples = (len(symbols) + TAIL_UI) * SAMPLES_PER_UI
    drive = np.zeros(samples)
    drive[::SAMPLES_PER_UI][:len(symbols)] = symbols
    volts_mv = 1000 * fftconvolve(drive, response_v)[:samples]
    return np.arange(samples) * SAMPLE_PS, volts_mv


def pair_eye_mv(parameters, feedforward, feedback):
    """Noiseless middle eye of one code pair at its best phase near the pulse peak, mV."""
    response = slicer_response(parameters, feedforward, feedback, 0)
    values, settle = stream(len(response))
    times, volts = slicer_waveform(response, values)
    read = {k: int(values[k]) for k in range(settle, len(values))}
    height = lane_eye(times, volts, read, peak_time_ps(response)).height_mv
    if not math.isfinite(height):
        raise GridError(f"codes {feedforward}/{feedback} give an eye that is not finite")
    return height


def best_pair(heights_mv):
    """Return ((feedforward, feedback), eye) of the largest eye; a tie keeps the lower codes."""
    heights_mv = np.asarray(heights_mv, dtype=float)
    if heights_mv.shape != (CODES, CODES):
        raise GridError(f"the grid holds {heights_mv.shape} eyes, not {CODES} x {CODES}")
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


def grid_eyes(parameters, report=say):
    """Return the eye of every code pair in mV, indexed [feedforward, feedback]."""
    heights = np.full((CODES, CODES), np.nan)
    for feedforward in range(CODES):
        for feedback in range(CODES):
            heights[feedforward, feedback] = pair_eye_mv(parameters, feedforward, feedback)
        if report and feedforward % 8 == 7:
            report(f"feed-forward codes 0 to {feedforward} scored")
    return heights


def against(heights_mv, trained):
    """Return the GridResult of a grid's eyes against the trained pair."""
    trained = checked_codes(trained)
    best, best_mv = best_pair(heights_mv)
    trained_mv = float(np.asarray(heights_mv, dtype=float)[trained])
    return GridResult(np.asarray(heights_mv, dtype=float), best, best_mv, trained, trained_mv,
                      shortfall_pct(best_mv, trained_mv))


def search(parameters, trained, report=say):
    """Score every code pair and return the GridResult against the trained pair."""
    # Check the codes first, so that a garbled pair fails before the grid's cost
    checked_codes(trained)
    return against(grid_eyes(parameters, report), trained)


def write_table(path, heights_mv):
    """Write the grid's eyes, one feed-forward code a row."""
    lines = ["# middle eye in mV, rows feed-forward code 0 to 31, columns feedback code 0 to 31"]
    lines += [" ".join(f"{value:.3f}" for value in row) for row in heights_mv]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--parameters", type=Path, required=True, help="model parameter file")
    parser.add_argument("--codes", nargs=2, required=True, metavar=("FEEDFORWARD", "FEEDBACK"),
                        help="the codes that training ended on")
    parser.add_argument("--out", type=Path, default=None, help="folder for the grid's table")
    arguments = parser.parse_args(argv)
    try:
        parameters = read_parameters(arguments.parameters)
    except ParameterError as error:
        say(f"parameter file: {error}")
        return EXIT_PARAMETERS
    say(f"corner {parameters.corner}, {CODES} x {CODES} code pairs, {EYE_SYMBOLS} symbols each")
    try:
        result = search(parameters, arguments.codes)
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
