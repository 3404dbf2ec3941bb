#!/usr/bin/env python3
"""Delquar logic bench: the real logic trained on the real-number lane."""

import argparse
import re
import resource
import subprocess
import sys
import time
from dataclasses import replace
from pathlib import Path

import numpy as np
from scipy.signal import lfilter

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import lane as registers  # noqa: E402
from model import sequence  # noqa: E402
from model import training_grid  # noqa: E402
from model.lane import Lane, LaneError, build, divider_state  # noqa: E402
from model.parameters import SAMPLE_PS, SAMPLES_PER_UI, SLICERS, UNIT_INTERVAL_PS, read_parameters  # noqa: E402
from model.response import cursors, peak_time_ps, slicer_response, zero_forcing_codes  # noqa: E402
from model.trace import read_trace  # noqa: E402

CASES = ROOT / "tests" / "cases"
CORNER_CODES = ((0, 0), (0, 31), (31, 0), (31, 31))
RUN_ON_CYCLES = 2000            # loops running on in ready before the codes are judged
ERROR_CYCLES = 500
DRIFT_CYCLES = 4000
DRIFT_GAIN = 0.9
DRIFT_CURSOR = 0.04             # added first post-cursor, of the main cursor
DRIFT_OFFSET_MV = 3.0
AFTER_WAKE_BAND = 3             # largest code step from the kept codes after wake
DIVIDER_SEEDS = (21, 22, 23, 24)
REFERENCE_CODES = (21, 10)       # bits 0, 2, 4 and 1, 3
REFERENCE_WARMUP_CYCLES = 20
REFERENCE_CYCLES = 8
REFERENCE_SKIP = 1600           # samples before the first recorded symbol's history has died out
REFERENCE_TOLERANCE = 1e-6
REFERENCE_LIMIT_MV = 150.0      # summer limit of the reference lane, about the outer level
REFERENCE_MOVE = 0.05           # least change that the limit or the fit makes, of the peak
NOISE_CYCLES = 1000
NOISE_ERRORS = 50               # at least this many symbol errors for the comparison to mean anything
NOISE_AGREEMENT = 0.1
TRAINING_STATES = 0b111100      # states 2 to 5

# Tap search cases (issue 16, part 4)
SHORTFALL_LIMIT_PCT = 10.0      # trained eye against the grid's best
SEARCH_CASES = (("steps_short", 31), ("steps_long", 32), ("reach", 33))
RAIL_SEED = 34
RAIL_LIMITED_SEED = 37
RAIL_LIMIT = 3                  # feedback limit that leaves the feed-forward tap short of zero forcing
RESIDUAL_SEED = 35
THRESHOLD_LIMIT_MV = 2.0        # data threshold from its eye's centre
THRESHOLD_CYCLES = 8            # 1024 symbols for the eye centres
LIMIT_CODE = 8                  # feedback limit of the limit case, under the synthetic lane's best
LIMIT_SEED = 36
DATA_SLICERS = 6                # 0 to 2 phase 0, 3 to 5 phase 1, each lower, middle, upper


class Bench:
    """Failure count and progress."""

    def __init__(self, folder):
        self.failures = 0
        self.grids = {}             # eyes of every code pair, by parameter file
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)

    def say(self, text):
        print(f"logic: {text}", flush=True)

    def check(self, condition, text):
        if condition:
            self.say(f"  pass: {text}")
        else:
            self.failures += 1
            self.say(f"  FAIL: {text}")
        return condition


def main_cursors(parameters):
    """Return h0, h1, h2 of the phase-0 slicer pulse at code (0, 0), sampled at its peak."""
    response = slicer_response(parameters, 0, 0, 0)
    return cursors(response, peak_time_ps(response), 3)


def start_lane(bench, binary, parameters, seed, name):
    """Start a lane at the clock phase of the preset codes' pulse peak."""
    centre = sequence.pulse_centre_ps(parameters, 16, 0)
    state = divider_state(seed)
    bench.say(f"{name}: seed {seed}, frame offset {state['frame_offset']}, pairing {state['pairing']}")
    lane = Lane(binary, parameters, seed, sequence.clock_phase_ps(parameters, centre), bench.folder / name)
    lane.trace(bench.folder / name / "trace.txt")
    return lane, sequence.instant_of(parameters, lane.phase_ps, centre)


def train_case(bench, lane, parameters, preset=None):
    sequence.host_setup(lane, parameters, preset)
    return sequence.train(lane, say=bench.say)


def outcome(training):
    """Return the training's end in words, for a check's text."""
    if training.ready:
        return f"ready after {training.cycles} words"
    failure = registers.FAILURE_NAMES.get(training.failure, training.failure)
    return f"no ready after {training.cycles} words (state {training.state}, {failure})"


def error_free(bench, lane, instant, text):
    prbs_errors, compared, errors = sequence.count_errors(lane, instant, ERROR_CYCLES, say=bench.say)
    status = lane.read(registers.STATUS)
    bench.check(status & registers.PRBS_LOCKED and prbs_errors == 0 and errors == 0 and compared > 0,
                f"{text}: locked, logic PRBS errors {prbs_errors}, model {errors} wrong of {compared}")


def eye_centres(times_ps, volts_mv, symbols, instant_ps):
    """Return (centres, heights) in mV of the lower, middle and upper eyes at one instant.

    Each symbol k is sampled instant_ps after its launch at k UI. An eye's centre is the mean
    of the lowest sample of the symbol above it and the highest sample of the symbol below.
    """
    times_ps = np.asarray(times_ps, dtype=float)
    volts_mv = np.asarray(volts_mv, dtype=float)
    if times_ps.ndim != 1 or times_ps.shape != volts_mv.shape or times_ps.size < 2:
        raise ValueError("times and volts must be two equal one-dimensional arrays")
    if not (np.all(np.isfinite(times_ps)) and np.all(np.isfinite(volts_mv))):
        raise ValueError("the waveform holds a value that is not finite")
    if np.any(np.diff(times_ps) <= 0):
        raise ValueError("the waveform's times do not rise")
    indices = np.array(sorted(symbols), dtype=int)
    values = np.array([symbols[k] for k in indices])
    if not set(values.tolist()) <= {-3, -1, 1, 3}:
        raise ValueError(f"symbols outside -3, -1, 1, 3: {sorted(set(values.tolist()) - {-3, -1, 1, 3})}")
    instants = indices * UNIT_INTERVAL_PS + instant_ps
    inside = (instants >= times_ps[0]) & (instants <= times_ps[-1])
    samples = np.interp(instants[inside], times_ps, volts_mv)
    values = values[inside]
    centres, heights = [], []
    for below, above in ((-3, -1), (-1, 1), (1, 3)):
        if not (np.any(values == below) and np.any(values == above)):
            raise ValueError(f"symbols {below} and {above} are not both sampled inside the waveform")
        low = samples[values == below].max()
        high = samples[values == above].min()
        centres.append(0.5 * (low + high))
        heights.append(high - low)
    return centres, heights


def slicer_thresholds_mv(parameters, dac_codes):
    """Return the six data slicers' thresholds referred to the slicer input, mV."""
    return [parameters.dac_gain_mv[k] * dac_codes[k] + parameters.dac_offset_mv[k] - parameters.datapath_offset_mv
            for k in range(DATA_SLICERS)]


def threshold_errors_mv(thresholds, centres):
    """Return each data slicer's threshold less its eye's centre, slicers 0 to 5."""
    if len(thresholds) != DATA_SLICERS or len(centres) != 3:
        raise ValueError(f"need {DATA_SLICERS} thresholds and 3 centres, got {len(thresholds)} and {len(centres)}")
    return [thresholds[k] - centres[k % 3] for k in range(DATA_SLICERS)]


def worst(figures):
    """Return the name and value of the largest figure of a {name: value} map."""
    if not figures:
        raise ValueError("no figures to take the worst of")
    name = max(figures, key=lambda key: figures[key])
    return name, figures[name]


def equalise(parameters, feedforward, feedback, drive):
    """Return y in volts of a drive (symbol impulses at their launch samples) at fixed codes.

    y = X tanh(u / X) with u = main*x + ff(a)*x + loop(b)*y, or y = u when X is 0; the loop
    kernel is the fitted one at its code. This is the lane's recursion written plainly.
    """
    drive = np.asarray(drive, dtype=float)
    response = parameters.main + parameters.feedforward(feedforward)[: len(parameters.main)]
    linear = np.convolve(drive, response)[: len(drive)]
    loop = parameters.loop(feedback)
    if parameters.summer_limit_mv == 0:
        return lfilter([1.0], np.concatenate([[1.0], -loop[1:]]), linear)

    # Limited summer: the recursion reads the limited output, one sample at a time
    limit = parameters.summer_limit_mv / 1000
    active = np.flatnonzero(loop)
    length = int(active[-1]) + 1 if active.size else 1
    kernel = loop[1:length]
    y = np.zeros(len(linear))
    for n in range(len(linear)):
        past = min(n, length - 1)
        feedback_sum = float(np.dot(kernel[:past], y[n - 1::-1][:past])) if past else 0.0
        y[n] = limit * np.tanh((linear[n] + feedback_sum) / limit)
    return y


def fitted_kernel(parameters, code):
    """Return a loop kernel at a code that differs from the bit sum: half of it, four samples later."""
    kernel = 0.5 * parameters.loop(code)
    return np.concatenate([np.zeros(4), kernel])


def reference_variants(parameters):
    """Return (name, parameters) of the lane against which the reference equaliser is run."""
    feedback = REFERENCE_CODES[1]
    return [
        ("linear", parameters),
        ("summer limit", replace(parameters, summer_limit_mv=REFERENCE_LIMIT_MV)),
        ("fitted loop", replace(parameters, loop_fit_code=feedback,
                                loop_fit=fitted_kernel(parameters, feedback))),
    ]


def reference_case(bench, binary):
    """The lane's phase-0 slicer input equals the reference equaliser at fixed codes.

    Three lanes: linear, with the summer's limit, and with a fitted loop kernel at the
    feedback code in place of the bit sum.
    """
    base = read_parameters(CASES / "model_synthetic.params")
    feedforward, feedback = REFERENCE_CODES
    linear_expected = None
    for variant, parameters in reference_variants(base):
        name = f"reference {variant}"
        folder = "reference_" + variant.replace(" ", "_")
        lane, _ = start_lane(bench, binary, parameters, 9, folder)
        with lane:
            lane.write(registers.TAPS, feedforward | feedback << 8)
            lane.run(REFERENCE_WARMUP_CYCLES)
            codes = lane.codes()
            times, volts, symbols = lane.waveform(REFERENCE_CYCLES, folder)
        if not bench.check((codes["feedforward"], codes["feedback"]) == REFERENCE_CODES,
                           f"{name}: the logic holds the written codes {codes['feedforward']}/{codes['feedback']}"):
            continue

        # Drive the same symbols through the reference equaliser and sbuf0
        first = min(symbols)
        drive = np.zeros(SAMPLES_PER_UI * (max(symbols) - first + 1))
        for index, value in symbols.items():
            drive[SAMPLES_PER_UI * (index - first)] = value
        y = equalise(parameters, feedforward, feedback, drive)
        expected = 1000 * np.convolve(y, parameters.sbuf[0])[: len(y)]
        samples = np.rint(times / SAMPLE_PS).astype(int) - SAMPLES_PER_UI * first
        usable = (samples >= REFERENCE_SKIP) & (samples < len(expected))
        error = np.max(np.abs(volts[usable] - expected[samples[usable]]))
        peak = np.max(np.abs(expected))
        bench.check(usable.sum() > 1000 and error < REFERENCE_TOLERANCE * peak,
                    f"{name}: lane against the reference equaliser over {usable.sum()} samples, "
                    f"largest difference {error:.2e} mV of {peak:.0f} mV")
        if linear_expected is None:
            linear_expected = expected
            continue

        # The item must move the waveform, or the comparison proves nothing
        span = min(len(expected), len(linear_expected))
        moved = np.max(np.abs(expected[REFERENCE_SKIP:span] - linear_expected[REFERENCE_SKIP:span]))
        bench.check(moved > REFERENCE_MOVE * peak,
                    f"{name}: the item moves the reference by up to {moved:.1f} mV of {peak:.0f} mV")


def grid_heights(bench, parameters, name):
    """Return the eye of every code pair on a case's responses, or None when the grid fails.

    Cases on the same parameter file share one grid.
    """
    if parameters.source in bench.grids:
        bench.say(f"{name}: the code grid of {Path(parameters.source).name} is scored already")
        return bench.grids[parameters.source]
    bench.say(f"{name}: scoring the 32 x 32 code grid")
    try:
        heights = training_grid.grid_eyes(parameters, report=None)
    except (training_grid.GridError, ValueError) as error:
        bench.check(False, f"{name}: the code grid gives no eyes: {error}")
        heights = None
    bench.grids[parameters.source] = heights
    return heights


def shortfall(bench, heights, name, trained):
    """Return the GridResult of trained codes against the grid's best, or None when undecided."""
    if heights is None:
        return None
    try:
        result = training_grid.against(heights, trained)
    except (training_grid.GridError, ValueError) as error:
        bench.check(False, f"{name}: no shortfall at codes {trained}: {error}")
        return None
    bench.say(f"{name}: trained {result.trained[0]}/{result.trained[1]} at {result.trained_mv:.2f} mV, grid's best "
              f"{result.best[0]}/{result.best[1]} at {result.best_mv:.2f} mV, short by {result.shortfall_pct:.2f}%")
    return result


def train_and_hold(bench, lane, parameters, instant, case, preset=None):
    """Train, run on in ready, and return (training, held codes); a ready lane is checked error-free."""
    training = train_case(bench, lane, parameters, preset)
    ready = bench.check(training.ready, f"{case}: {outcome(training)}")
    if ready:
        lane.run(RUN_ON_CYCLES)
    codes = lane.codes()
    if ready:
        error_free(bench, lane, instant, case)
    return training, codes


def r1_case(bench, binary, name, seeds):
    """Start from every corner code; end ready, error-free and within 10% of the grid's best eye.

    The feedback tap is searched rather than zero-forced (design review R17), so zero forcing
    is printed beside the codes but not judged.
    """
    parameters = read_parameters(CASES / f"{name}.params")
    h0, h1, h2 = main_cursors(parameters)
    target = zero_forcing_codes(h0, h1, h2)
    bench.say(f"{name}: cursors {h0 * 1e3:.1f}, {h1 * 1e3:.1f}, {h2 * 1e3:.1f} mV, "
              f"zero forcing at codes {target[0]}/{target[1]}")
    heights = grid_heights(bench, parameters, name)
    for preset, seed in zip(CORNER_CODES, seeds):
        case = f"{name}_from_{preset[0]}_{preset[1]}"
        lane, instant = start_lane(bench, binary, parameters, seed, case)
        with lane:
            _, codes = train_and_hold(bench, lane, parameters, instant, case, preset)
        result = shortfall(bench, heights, case, (codes["feedforward"], codes["feedback"]))
        if result is None:
            continue
        bench.check(result.shortfall_pct <= SHORTFALL_LIMIT_PCT,
                    f"{case}: ends at {codes['feedforward']}/{codes['feedback']} (zero forcing {target[0]}/{target[1]}), "
                    f"eye {result.shortfall_pct:.2f}% short of the grid's best")


def search_case(bench, binary, name, seed, shortfalls):
    """Train on one of the tap search's cases and judge the eye against the grid's best."""
    parameters = read_parameters(CASES / f"model_{name}.params")
    if name == "reach":
        # Compare the first post-cursor with what the feed-forward tap can take off at code 31
        plain = slicer_response(parameters, 0, 0, 0)
        centre = peak_time_ps(plain)
        h = cursors(plain, centre, 2)
        reach = -cursors(slicer_response(parameters, 31, 0, 0) - plain, centre, 2)[1]
        bench.say(f"reach: first post-cursor {h[1] / h[0]:.3f} of the main, the feed-forward tap's "
                  f"reach at code 31 {reach / h[0]:.3f}")
    lane, instant = start_lane(bench, binary, parameters, seed, name)
    with lane:
        _, codes = train_and_hold(bench, lane, parameters, instant, name)
    result = shortfall(bench, grid_heights(bench, parameters, name), name,
                       (codes["feedforward"], codes["feedback"]))
    if result is None:
        return
    shortfalls[name] = result.shortfall_pct
    print(f"eye_shortfall_pct_{name} = {result.shortfall_pct:.2f}", flush=True)
    bench.check(result.shortfall_pct <= SHORTFALL_LIMIT_PCT,
                f"{name}: trained eye {result.shortfall_pct:.2f}% short of the grid's best, "
                f"at most {SHORTFALL_LIMIT_PCT:.0f}%")


def on_rail(codes):
    return any(code in (0, 2 ** 5 - 1) for code in codes)


def rail_case(bench, binary, name, seed, limit=registers.FEEDBACK_LIMIT_RESET):
    """A lane whose best pair has a tap on a rail ends in failure code 6, not a silent ready.

    With a feedback limit, the best pair is taken over the feedback codes up to it.
    """
    parameters = read_parameters(CASES / "model_rail.params")
    heights = grid_heights(bench, parameters, name)
    if heights is not None:
        allowed = np.full_like(heights, -np.inf)
        allowed[:, : limit + 1] = heights[:, : limit + 1]
        best = np.unravel_index(int(np.argmax(allowed)), allowed.shape)
        bench.check(best[0] in (0, 31),
                    f"{name}: the best pair up to feedback code {limit}, {best[0]}/{best[1]} at "
                    f"{heights[best]:.2f} mV, has the feed-forward tap on a rail")
    lane, _ = start_lane(bench, binary, parameters, seed, name)
    with lane:
        sequence.host_setup(lane, parameters)
        training = sequence.train(lane, say=bench.say, feedback_limit=limit)
        codes = lane.codes()
    held = (codes["feedforward"], codes["feedback"])
    bench.say(f"{name}: {outcome(training)}, codes held {held[0]}/{held[1]}")
    if heights is not None:
        bench.say(f"{name}: eye at the held codes {heights[held]:.2f} mV")
    print(f"{name}_failure_code = {training.failure}", flush=True)
    bench.check(not training.ready and training.state == 15 and training.failure == registers.RAIL_FAILURE,
                f"{name}: state {training.state}, failure code {training.failure}, expected state 15 and "
                f"failure code {registers.RAIL_FAILURE}")
    bench.check(on_rail(held), f"{name}: the codes held, {held[0]}/{held[1]}, show the tap on its rail")


def residual_case(bench, binary):
    """A residual third cursor and compressed outer levels leave every data threshold at its eye's centre."""
    parameters = read_parameters(CASES / "model_residual.params")
    # One phase's eye stands for both only when the phases see the same lane
    same = (np.array_equal(parameters.sbuf[0], parameters.sbuf[1])
            and parameters.sample_delay_ps[0] == parameters.sample_delay_ps[1])
    if not bench.check(same, "residual: both phases share sbuf and sampling delay, so one eye serves both"):
        return
    lane, instant = start_lane(bench, binary, parameters, RESIDUAL_SEED, "residual")
    with lane:
        _, codes = train_and_hold(bench, lane, parameters, instant, "residual")
        levels = lane.levels()
        offsets = [registers.signed_word(lane.read(registers.OFFSET_CODE + slicer)) for slicer in range(SLICERS)]
        times, volts, symbols = lane.waveform(THRESHOLD_CYCLES, "residual_eye")

    # Residual cursors at the held codes and the levels' compression at the instant
    response = slicer_response(parameters, codes["feedforward"], codes["feedback"], 0)
    residual = cursors(response, instant, 4)
    bench.say(f"residual: codes {codes['feedforward']}/{codes['feedback']}, cursors 1 to 3 of the main "
              f"{residual[1] / residual[0]:.3f}, {residual[2] / residual[0]:.3f}, {residual[3] / residual[0]:.3f} "
              f"(linear), tracked levels {levels} codes")
    try:
        centres, heights = eye_centres(times, volts, symbols, instant)
    except ValueError as error:
        bench.check(False, f"residual: no eye centres: {error}")
        return
    means = [np.mean(np.interp([k * UNIT_INTERVAL_PS + instant for k in symbols if symbols[k] == value], times, volts))
             for value in (-3, -1, 1, 3)]
    bench.say(f"residual: mean levels {', '.join(f'{value:.1f}' for value in means)} mV, outer over three inner "
              f"{(means[3] - means[0]) / (3 * (means[2] - means[1])):.3f}, eyes {', '.join(f'{h:.1f}' for h in heights)} mV")
    thresholds = slicer_thresholds_mv(parameters, codes["dac"])
    errors = threshold_errors_mv(thresholds, centres)
    for slicer, error in enumerate(errors):
        print(f"threshold_error_mv{slicer} = {error:.2f}", flush=True)
    print(f"threshold_error_mv = {max(abs(error) for error in errors):.2f}", flush=True)
    # The trim's share: each slicer's threshold at a target of 0
    trims = [parameters.dac_gain_mv[k] * offsets[k] + parameters.dac_offset_mv[k] for k in range(SLICERS)]
    bench.say(f"residual: offset codes {offsets}, trim residuals {', '.join(f'{value:+.2f}' for value in trims)} mV "
              f"(slicers 0 to 6, the error slicer last)")
    # The 2 mV limit is the project row logic_threshold_centring on threshold_error_mv, so a
    # miss stands in the pending list with its figure and the bench's other checks still gate.
    for slicer, error in enumerate(errors):
        eye = ("lower", "middle", "upper")[slicer % 3]
        verdict = "within" if abs(error) <= THRESHOLD_LIMIT_MV else "beyond"
        bench.say(f"residual: slicer {slicer} at {thresholds[slicer]:.2f} mV, {error:+.2f} mV from the {eye} "
                  f"eye's centre {centres[slicer % 3]:.2f} mV, {verdict} {THRESHOLD_LIMIT_MV:.0f} mV")


def limit_case(bench, binary):
    """FEEDBACK_LIMIT resets to 31, reads back a write, and bounds every feedback code the search tries."""
    parameters = read_parameters(CASES / "model_synthetic.params")
    lane, instant = start_lane(bench, binary, parameters, LIMIT_SEED, "feedback_limit")
    with lane:
        reset = lane.read(registers.FEEDBACK_LIMIT) & 0x1F
        bench.check(reset == registers.FEEDBACK_LIMIT_RESET, f"feedback_limit: reads {reset} after reset")
        sequence.host_setup(lane, parameters)
        read = sequence.set_feedback_limit(lane, LIMIT_CODE)
        bench.check(read == LIMIT_CODE, f"feedback_limit: reads {read} after a write of {LIMIT_CODE}")
        training = sequence.train(lane, say=bench.say)
        bench.check(training.ready, f"feedback_limit: {outcome(training)}")
    try:
        highest = int(read_trace(bench.folder / "feedback_limit" / "trace.txt")["feedback"].max())
    except (OSError, ValueError) as error:
        bench.check(False, f"feedback_limit: the trace can't be read: {error}")
        return
    bench.check(highest <= LIMIT_CODE, f"feedback_limit: highest feedback code in training {highest}, "
                                       f"limit {LIMIT_CODE}")


def offset_case(bench, binary):
    """A 15 mV data-path offset still trains error-free (design review R2)."""
    parameters = read_parameters(CASES / "model_offset_15mv.params")
    lane, instant = start_lane(bench, binary, parameters, 5, "offset_15mv")
    with lane:
        training = train_case(bench, lane, parameters)
        if bench.check(training.ready, f"offset_15mv: {outcome(training)}"):
            error_free(bench, lane, instant, "offset_15mv")


def calibration_failure_case(bench, binary):
    """An offset beyond the DAC's reach ends in the offset trim's failure code."""
    parameters = read_parameters(CASES / "model_cal_fail.params")
    lane, _ = start_lane(bench, binary, parameters, 6, "cal_fail")
    with lane:
        training = train_case(bench, lane, parameters)
    flagged = (not training.ready) and training.state == 15 and training.failure == 2
    bench.check(flagged, f"cal_fail: state {training.state}, failure code {training.failure} "
                         f"({registers.FAILURE_NAMES.get(training.failure, '?')}), expected 2")
    return flagged


def drifted(parameters):
    """Return the lane with lower levels, a larger first post-cursor and an added offset."""
    shift = np.concatenate([np.zeros(SAMPLES_PER_UI), parameters.main[:-SAMPLES_PER_UI]])
    main = DRIFT_GAIN * (parameters.main + DRIFT_CURSOR * shift)
    return replace(parameters, main=main,
                   feedforward_bits=[DRIFT_GAIN * bit for bit in parameters.feedforward_bits],
                   datapath_offset_mv=parameters.datapath_offset_mv + DRIFT_OFFSET_MV)


def level_registers(lane):
    return (registers.signed_word(lane.read(registers.LEVEL_CENTRE)),
            registers.signed_word(lane.read(registers.LEVEL_SPAN)))


def drift_wake_case(bench, binary):
    """Drift after ready, then idle and wake: no kept code moves while frozen (design review R15)."""
    parameters = read_parameters(CASES / "model_synthetic.params")
    lane, instant = start_lane(bench, binary, parameters, 7, "drift_wake")
    with lane:
        training = train_case(bench, lane, parameters)
        if not bench.check(training.ready, f"drift_wake: {outcome(training)}"):
            return
        lane.run(RUN_ON_CYCLES)
        before = lane.codes()
        levels_before = level_registers(lane)
        lane.refresh(drifted(parameters))
        lane.run(DRIFT_CYCLES)
        after = lane.codes()
        levels_after = level_registers(lane)
        bench.say(f"drift_wake: levels c, L {levels_before} before the drift, {levels_after} after; taps "
                  f"{before['feedforward']}/{before['feedback']} to {after['feedforward']}/{after['feedback']}")
        bench.check(levels_after[1] < levels_before[1], "drift_wake: the level loop followed the lower swing")
        error_free(bench, lane, instant, "drift_wake after the drift")

        # Idle and wake with the loops frozen
        levels_kept = level_registers(lane)
        woken = sequence.wake(lane, instant, say=bench.say)
        bench.check(woken.frozen_changes == 0,
                    f"drift_wake: {woken.frozen_changes} code changes from the idle write to ready")
        bench.check(woken.codes_kept, "drift_wake: codes at ready equal the kept codes")
        bench.check(woken.states_seen & TRAINING_STATES == 0,
                    f"drift_wake: back to ready without training (states seen {woken.states_seen:#06x})")
        bench.check(woken.wake_ns < 1000, f"drift_wake: error-free data and ready {woken.wake_ns:.0f} ns after wake")
        bench.check(woken.prbs_errors_after == 0, f"drift_wake: {woken.prbs_errors_after} PRBS errors after ready")
        # Words sampled before the bias settled would push the codes on as soon as the loops run
        bench.check(woken.excursion <= AFTER_WAKE_BAND,
                    f"drift_wake: codes stay within {woken.excursion} of the kept ones until "
                    f"{sequence.AFTER_WAKE_CYCLES} words after ready")
        levels_woken = level_registers(lane)
        bench.check(max(abs(a - b) for a, b in zip(levels_woken, levels_kept)) <= AFTER_WAKE_BAND,
                    f"drift_wake: levels {levels_woken} after wake, {levels_kept} kept")


def noise_case(bench, binary):
    """With 20 mV of slicer noise the logic's PRBS count follows the lane's symbol errors."""
    parameters = read_parameters(CASES / "model_noise_20mv.params")
    lane, instant = start_lane(bench, binary, parameters, 8, "noise_20mv")
    with lane:
        training = train_case(bench, lane, parameters)
        if not bench.check(training.ready, f"noise_20mv: {outcome(training)}"):
            return
        prbs_errors, compared, errors = sequence.count_errors(lane, instant, NOISE_CYCLES, say=bench.say)
    # A Gray symbol error to the next level is one bit error
    bench.check(errors >= NOISE_ERRORS and abs(prbs_errors - errors) <= NOISE_AGREEMENT * errors,
                f"noise_20mv: logic PRBS errors {prbs_errors}, lane {errors} wrong of {compared}")


def divider_case(bench, binary):
    """Several divider seeds all lock (design review R6)."""
    parameters = read_parameters(CASES / "model_r1_a.params")
    states = set()
    for seed in DIVIDER_SEEDS:
        state = divider_state(seed)
        states.add((state["frame_offset"], state["pairing"]))
        lane, instant = start_lane(bench, binary, parameters, seed, f"divider_seed{seed}")
        with lane:
            training = train_case(bench, lane, parameters)
            if bench.check(training.ready, f"divider_seed{seed}: {outcome(training)}"):
                error_free(bench, lane, instant, f"divider_seed{seed}")
    pairings = {pairing for _, pairing in states}
    bench.check(len(states) == len(DIVIDER_SEEDS) and pairings == {0, 1},
                f"divider seeds give {len(states)} distinct starts and pairings {sorted(pairings)}")


def reset_test(bench):
    """Run the logic's reset test in Icarus and pass its figure on."""
    test = ROOT / "logic" / "tests" / "reset_test.sv"
    if not bench.check(test.is_file(), f"reset test {test.relative_to(ROOT)} is present"):
        return
    sources = registers.logic_sources(ROOT)
    binary = bench.folder / "reset_test.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(path) for path in sources] + [str(test)],
                              capture_output=True, text=True)
    if not bench.check(compiled.returncode == 0, "reset test compiles in Icarus"):
        bench.say(compiled.stderr[-2000:])
        return
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    found = re.search(r"^reset_unknowns = (\d+)$", result.stdout, re.MULTILINE)
    if bench.check(found is not None, "reset test prints reset_unknowns"):
        print(f"reset_unknowns = {found.group(1)}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "logic_bench")
    parser.add_argument("--only", nargs="+", metavar="STEP",
                        help="run only these steps, for work on one case; sign-off runs them all")
    arguments = parser.parse_args()
    bench = Bench(arguments.out)
    started = time.time()

    bench.say("building the model around the logic")
    try:
        binary = build(ROOT, say=bench.say)
    except LaneError as error:
        bench.say(str(error))
        print("failures = 1", flush=True)
        return 1

    flagged = False
    shortfalls = {}
    steps = [
        ("reference", "lane against the reference equaliser", lambda: reference_case(bench, binary)),
        ("r1_a", "cursors 1, 0.31, 0.11 from the four corner codes",
         lambda: r1_case(bench, binary, "model_r1_a", (1, 2, 3, 4))),
        ("r1_b", "cursors 1, 0.5, 0.12 from the four corner codes",
         lambda: r1_case(bench, binary, "model_r1_b", (11, 12, 13, 14))),
    ]
    steps += [(name, f"tap search: {name.replace('_', ' ')}",
               lambda name=name, seed=seed: search_case(bench, binary, name, seed, shortfalls))
              for name, seed in SEARCH_CASES]
    steps += [
        ("rail", "best pair on a rail", lambda: rail_case(bench, binary, "rail", RAIL_SEED)),
        ("rail_limited", "best pair on a rail under a feedback limit",
         lambda: rail_case(bench, binary, "rail_limited", RAIL_LIMITED_SEED, RAIL_LIMIT)),
        ("residual", "residual third cursor and compressed levels", lambda: residual_case(bench, binary)),
        ("limit", "feedback limit register", lambda: limit_case(bench, binary)),
        ("offset", "15 mV data-path offset", lambda: offset_case(bench, binary)),
        ("drift", "drift, idle and wake", lambda: drift_wake_case(bench, binary)),
        ("dividers", "divider seeds", lambda: divider_case(bench, binary)),
        ("noise", "slicer noise and the PRBS count", lambda: noise_case(bench, binary)),
    ]
    chosen = set(arguments.only or [key for key, _, _ in steps] + ["cal_fail", "reset"])
    for key, title, step in steps:
        if key not in chosen:
            continue
        bench.say(title)
        try:
            step()
        except LaneError as error:
            bench.check(False, f"{title}: {error}")
    if "cal_fail" in chosen:
        bench.say("calibration that can't succeed")
        try:
            flagged = calibration_failure_case(bench, binary)
        except LaneError as error:
            bench.check(False, f"calibration failure case: {error}")
    if "reset" in chosen:
        bench.say("reset test in Icarus")
        reset_test(bench)

    # The row takes the worst of the three search cases, and only when all three gave one
    names = [name for name, _ in SEARCH_CASES]
    if all(name in shortfalls for name in names):
        name, value = worst(shortfalls)
        bench.say(f"worst eye shortfall {value:.2f}% on {name}")
        print(f"eye_shortfall_pct = {value:.2f}", flush=True)
    elif any(name in chosen for name in names):
        bench.check(False, f"eye_shortfall_pct is undecided: figures for {sorted(shortfalls)} of {names}")

    usage = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime + children.ru_utime + children.ru_stime
    bench.say(f"done in {time.time() - started:.0f} s")
    print(f"cal_fail_flagged = {int(flagged)}", flush=True)
    print(f"failures = {bench.failures}", flush=True)
    print(f"cpu_seconds = {cpu:.0f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
