"""Equaliser responses and zero forcing.

The summer is y = X tanh(u / X), with u the linear sum of the main path, the feed-forward
bits and the loop's recursion on the limited y (X = summer_limit_mv, 0 for linear). The
loop's kernel at a feedback code is the fitted loop_fit at loop_fit_code, else the sum of
the bit kernels. Each isolated pulse runs until the loop's tail falls under TAIL_FRACTION of
its peak (design review R19), and a pulse that has not decayed by RESPONSE_LIMIT fails.
"""

import numpy as np
from scipy.signal import lfilter

from model.parameters import SAMPLE_PS, SAMPLES_PER_UI, TAP_BITS

CODES = 2 ** TAP_BITS
FULL_CODE = CODES - 1
FULL_TAP = -0.5
TAIL_FRACTION = 1e-3
RESPONSE_LIMIT = 4096         # samples, the lane's longest main response


class ResponseError(ValueError):
    """A response whose loop's tail does not decay, or a summer that can't be run."""


def tap_value(code):
    """Return the nominal tap value of a code, -0.5 c/31."""
    return FULL_TAP * code / FULL_CODE


def tap_code(value):
    """Return the nearest code of a tap value, clamped to 0 to 31."""
    return int(np.clip(round(value / FULL_TAP * FULL_CODE), 0, FULL_CODE))


def summer_limit_v(parameters):
    """Return the summer's limit X in volts, 0 for a linear summer."""
    limit = float(parameters.summer_limit_mv) / 1000
    if not (np.isfinite(limit) and limit >= 0):
        raise ResponseError(f"summer limit {parameters.summer_limit_mv} mV is not a finite X >= 0")
    return limit


def summer_recursion(drive, loop, limit):
    """Return y[n] = X tanh(u[n] / X), u[n] = drive[n] + sum over m >= 1 of loop[m] y[n - m].

    drive is (samples,) or (samples, columns) and loop is (taps,) or (taps, columns), one
    kernel a column. X = 0 gives the linear recursion.
    """
    drive = np.asarray(drive, dtype=float)
    loop = np.asarray(loop, dtype=float)
    if loop.shape[0] < 1 or np.any(loop[0] != 0):
        raise ResponseError("a loop kernel must be strictly causal, loop[0] = 0")
    single = drive.ndim == 1 and loop.ndim == 1
    columns = max(drive.shape[1] if drive.ndim > 1 else 1, loop.shape[1] if loop.ndim > 1 else 1)
    feed = np.broadcast_to(drive.reshape(drive.shape[0], -1), (drive.shape[0], columns))
    kernel = np.broadcast_to(loop.reshape(loop.shape[0], -1), (loop.shape[0], columns))
    if limit == 0:
        y = np.column_stack([lfilter([1.0], np.concatenate([[1.0], -kernel[1:, column]]),
                                     feed[:, column]) for column in range(columns)])
        return y[:, 0] if single else y
    taps = kernel.shape[0] - 1
    # Run the outputs behind taps zeros, oldest first, against the kernel reversed
    reversed_kernel = np.ascontiguousarray(kernel[:0:-1])
    outputs = np.zeros((taps + feed.shape[0], columns))
    for n in range(feed.shape[0]):
        u = feed[n] + np.einsum("ij,ij->j", reversed_kernel, outputs[n:n + taps])
        outputs[taps + n] = limit * np.tanh(u / limit)
    y = outputs[taps:]
    return y[:, 0] if single else y


def tail_end(y, start, window):
    """Return the length at which y's tail from start stays under TAIL_FRACTION of its peak.

    Returns None while the last window (the loop's memory) still reaches the fraction, so
    that the caller runs longer or fails.
    """
    magnitude = np.abs(y)
    peak = np.max(magnitude)
    if not peak > 0:
        raise ResponseError("the response is empty")
    above = np.nonzero(magnitude >= TAIL_FRACTION * peak)[0]
    last = int(above[-1]) if above.size else 0
    if last >= len(y) - window:
        return None
    return max(last + 1, start)


def equaliser_response(parameters, feedforward_code, feedback_code):
    """Return y for one isolated +1 symbol, volts a sample, run until the loop's tail decays.

    Raises ResponseError when the tail still reaches TAIL_FRACTION of the peak after
    RESPONSE_LIMIT samples, as with a loop gain of 1 or more.
    """
    drive = parameters.main + parameters.feedforward(feedforward_code)[: len(parameters.main)]
    loop = np.asarray(parameters.loop(feedback_code), dtype=float)
    limit = summer_limit_v(parameters)
    # The tail is judged over the loop's memory, at least one UI
    window = max(len(loop) - 1, SAMPLES_PER_UI)
    length = len(drive) + window
    while True:
        padded = np.concatenate([drive, np.zeros(length - len(drive))])
        y = summer_recursion(padded, loop, limit)
        if not np.all(np.isfinite(y)):
            raise ResponseError(f"codes {feedforward_code}/{feedback_code}: the loop diverges")
        end = tail_end(y, len(drive), window)
        if end is not None:
            return y[:end]
        if length >= RESPONSE_LIMIT:
            raise ResponseError(
                f"codes {feedforward_code}/{feedback_code}: the loop's tail is still above "
                f"{TAIL_FRACTION:g} of the peak after {RESPONSE_LIMIT} samples "
                f"(loop kernel sums to {np.sum(loop[1:]):+.4f})")
        length = min(2 * length, RESPONSE_LIMIT)


def slicer_response(parameters, feedforward_code, feedback_code, phase=0):
    """Return s = sbuf*y for one isolated +1 symbol at a phase's slicer input, volts a sample."""
    y = equaliser_response(parameters, feedforward_code, feedback_code)
    return np.convolve(y, parameters.sbuf[phase])[: len(y)]


def symbol_drive(parameters, feedforward_code, symbols, count):
    """Return the summer's linear drive for symbols k launched at k UI, count samples."""
    pulse = parameters.main + parameters.feedforward(feedforward_code)[: len(parameters.main)]
    impulses = np.zeros(count)
    launches = np.arange(len(symbols)) * SAMPLES_PER_UI
    kept = launches < count
    impulses[launches[kept]] = np.asarray(symbols, dtype=float)[kept]
    return np.convolve(impulses, pulse)[:count]


def loop_kernels(parameters, feedback_codes):
    """Return the loop kernels of several feedback codes, one a column, padded to one length."""
    kernels = [np.asarray(parameters.loop(code), dtype=float) for code in feedback_codes]
    matrix = np.zeros((max(len(kernel) for kernel in kernels), len(kernels)))
    for column, kernel in enumerate(kernels):
        matrix[:len(kernel), column] = kernel
    return matrix


def slicer_stream(parameters, feedforward_code, feedback_code, symbols, count, phase=0):
    """Return a phase's slicer input for symbols launched one UI apart, as the lane works it out.

    The symbols go through the summer's recursion and limiting together, never as a sum of
    isolated pulses, which holds only for a linear summer. A list of feedback codes gives one
    column a code.
    """
    drive = symbol_drive(parameters, feedforward_code, symbols, count)
    if np.ndim(feedback_code) == 0:
        loop = np.asarray(parameters.loop(feedback_code), dtype=float)
    else:
        loop = loop_kernels(parameters, feedback_code)
    y = summer_recursion(drive, loop, summer_limit_v(parameters))
    kernel = np.asarray(parameters.sbuf[phase], dtype=float)
    if y.ndim == 1:
        return np.convolve(y, kernel)[:count]
    return np.column_stack([np.convolve(y[:, column], kernel)[:count] for column in range(y.shape[1])])


def peak_time_ps(response):
    """Return the time of a response's peak, from a parabola through the three top samples."""
    top = int(np.argmax(response))
    if 0 < top < len(response) - 1:
        before, at, after = response[top - 1: top + 2]
        bend = before - 2 * at + after
        shift = 0.5 * (before - after) / bend if bend != 0 else 0.0
    else:
        shift = 0.0
    return (top + shift) * SAMPLE_PS


def cursors(response, centre_ps, count, first=0):
    """Return response samples at centre + k UI for k = first .. first + count - 1, interpolated."""
    instants = (centre_ps + np.arange(first, first + count) * SAMPLES_PER_UI * SAMPLE_PS) / SAMPLE_PS
    return np.interp(instants, np.arange(len(response)), response, left=0.0, right=0.0)


def zero_forcing(h0, h1, h2):
    """Return the taps (a, b) of (1 + a/z)/(1 - b/z) that null the first two post-cursors.

    With g1 = h1 + (a + b) h0 and g2 = h2 + (a + b) h1 + b (a + b) h0, g1 = g2 = 0 gives
    a + b = -h1/h0 and b = h2/h1 - h1/h0.
    """
    if h0 == 0 or h1 == 0:
        raise ValueError(f"zero forcing needs nonzero h0 and h1, got {h0} and {h1}")
    feedback = h2 / h1 - h1 / h0
    return -h1 / h0 - feedback, feedback


def zero_forcing_codes(h0, h1, h2):
    """Return (feedforward, feedback) codes of zero forcing clamped to the code range.

    b is clamped first; a then nulls g1 = h1 + (a + b) h0 alone, the point that the a update
    settles on when b rests on a rail.
    """
    _, feedback = zero_forcing(h0, h1, h2)
    feedback = float(np.clip(feedback, FULL_TAP, 0.0))
    feedforward = float(np.clip(-h1 / h0 - feedback, FULL_TAP, 0.0))
    return tap_code(feedforward), tap_code(feedback)
