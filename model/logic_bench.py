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
from model.lane import Lane, LaneError, build, divider_state  # noqa: E402
from model.parameters import SAMPLE_PS, SAMPLES_PER_UI, read_parameters  # noqa: E402
from model.response import cursors, peak_time_ps, slicer_response, zero_forcing_codes  # noqa: E402

CASES = ROOT / "tests" / "cases"
CORNER_CODES = ((0, 0), (0, 31), (31, 0), (31, 31))
ZERO_FORCING_CODES = 2          # allowed distance from zero forcing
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


class Bench:
    """Failure count and progress."""

    def __init__(self, folder):
        self.failures = 0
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


def zero_forcing_case(bench, binary, name, seeds):
    """Start from every corner code and end within two codes of zero forcing."""
    parameters = read_parameters(CASES / f"{name}.params")
    h0, h1, h2 = main_cursors(parameters)
    target = zero_forcing_codes(h0, h1, h2)
    bench.say(f"{name}: cursors {h0 * 1e3:.1f}, {h1 * 1e3:.1f}, {h2 * 1e3:.1f} mV, "
              f"zero forcing at codes {target[0]}/{target[1]}")
    for preset, seed in zip(CORNER_CODES, seeds):
        case = f"{name}_from_{preset[0]}_{preset[1]}"
        lane, instant = start_lane(bench, binary, parameters, seed, case)
        with lane:
            training = train_case(bench, lane, parameters, preset)
            if not bench.check(training.ready, f"{case}: {outcome(training)}"):
                continue
            lane.run(RUN_ON_CYCLES)
            codes = lane.codes()
            ends = (codes["feedforward"], codes["feedback"])
            bench.check(abs(ends[0] - target[0]) <= ZERO_FORCING_CODES and abs(ends[1] - target[1]) <= ZERO_FORCING_CODES,
                        f"{case}: ends at {ends[0]}/{ends[1]}, zero forcing {target[0]}/{target[1]}")
            error_free(bench, lane, instant, case)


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
    steps = [
        ("reference", "lane against the reference equaliser", lambda: reference_case(bench, binary)),
        ("r1_a", "zero forcing on cursors 1, 0.31, 0.11",
         lambda: zero_forcing_case(bench, binary, "model_r1_a", (1, 2, 3, 4))),
        ("r1_b", "zero forcing on cursors 1, 0.5, 0.12",
         lambda: zero_forcing_case(bench, binary, "model_r1_b", (11, 12, 13, 14))),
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
