"""Host sequences on the model: training, eye centring, error count and wake."""

import math
from typing import NamedTuple

from model import lane as registers
from model.eye import height_at, lane_eye
from model.lane import CLOCK_PERIOD_PS, LaneError
from model.parameters import TAP_BITS, UNIT_INTERVAL_PS
from model.response import peak_time_ps, slicer_response

WORD_NS = 8.0
TRAINING_LIMIT = 120_000       # cycles; the sequencer's own time-outs end near 60,000
WAIT_CHUNK = 256
EYE_CYCLES = 4                 # 512 symbols, four PRBS7 periods
SETTLE_CYCLES = 2000           # loops running on at a new phase
COMPARE_CYCLES = 1000
IDLE_CYCLES = 125              # 1 us idle
WAKE_LIMIT = 2000
AFTER_WAKE_CYCLES = 250
CENTRING_ROUNDS = 3


class TrainingResult(NamedTuple):
    ready: bool
    cycles: int
    state: int
    failure: int


class EyeResult(NamedTuple):
    height_mv: float       # at the sampling instant
    centre_ps: float       # best phase, after launch
    width_ui: float
    upper_mv: float
    lower_mv: float


class WakeResult(NamedTuple):
    wake_ns: float
    ready_ns: float
    data_ns: float
    codes_kept: bool
    frozen_changes: int
    states_seen: int
    prbs_errors_after: int
    excursion: int             # largest step of a kept code from idle to the end of the check


def pulse_centre_ps(parameters, feedforward_code, feedback_code):
    """Return the phase-0 slicer pulse peak after launch, the first guess of the eye centre."""
    return peak_time_ps(slicer_response(parameters, feedforward_code, feedback_code, 0))


def clock_phase_ps(parameters, centre_ps):
    """Return the bench clock phase within its period that samples at centre_ps."""
    return (centre_ps - parameters.sample_delay_ps[0]) % CLOCK_PERIOD_PS


def status_fields(status):
    return status & 0xF, status >> 4 & 0xF


def host_setup(lane, parameters, preset=None):
    """Write the trim, the settle count and the presets, as the host does before training."""
    lane.write(registers.TRIM, parameters.trim)
    lane.write(registers.SETTLE_WORDS, math.ceil(parameters.bias_settle_ns / WORD_NS))

    # The responses hold for the file's trim code alone
    trim = lane.codes()["trim"]
    if trim != parameters.trim:
        raise LaneError(f"the logic drives trim code {trim}, the parameters are for {parameters.trim}")
    if preset is not None:
        feedforward, feedback = preset
        lane.write(registers.PRESET, feedforward | feedback << 8)


def set_feedback_limit(lane, limit):
    """Write the tap search's highest feedback code; return what FEEDBACK_LIMIT reads back.

    The caller checks the read back: a logic without the register reads 0 there.
    """
    if not 0 <= limit < 2 ** TAP_BITS:
        raise ValueError(f"feedback limit {limit} is outside 0 to {2 ** TAP_BITS - 1}")
    lane.write(registers.FEEDBACK_LIMIT, limit)
    return lane.read(registers.FEEDBACK_LIMIT) & 0x1F


def train(lane, limit=TRAINING_LIMIT, say=print, feedback_limit=None):
    """Start training and wait for ready or a failure, at most limit cycles.

    A feedback limit, when given, is written before the train bit.
    """
    if feedback_limit is not None:
        read = set_feedback_limit(lane, feedback_limit)
        say(f"feedback limit {feedback_limit} written, FEEDBACK_LIMIT reads {read}")
    lane.write(registers.CONTROL, registers.TRAIN | registers.ADAPT)
    cycles = 1
    status = 0
    while cycles < limit:
        met, count, status = lane.wait(registers.READY, registers.READY, min(WAIT_CHUNK, limit - cycles))
        cycles += count
        state, failure = status_fields(status)
        if met:
            return TrainingResult(True, cycles, state, failure)
        if state == 15:
            say(f"training failed after {cycles} cycles: {registers.FAILURE_NAMES.get(failure, failure)}")
            return TrainingResult(False, cycles, state, failure)
        if cycles % 8192 < WAIT_CHUNK:
            codes = lane.codes()
            say(f"  cycle {cycles}: state {registers.STATE_NAMES.get(state, state)}, taps "
                f"{codes['feedforward']}/{codes['feedback']}")
    state, failure = status_fields(status)
    say(f"training gave no ready within {limit} cycles (state {state})")
    return TrainingResult(False, cycles, state, failure)


def measure_eye(lane, parameters, centre_guess_ps=None, instant_ps=None, name="eye"):
    """Dump the phase-0 slicer input and read its middle eye near the guessed centre."""
    codes = lane.codes()
    if centre_guess_ps is None:
        centre_guess_ps = pulse_centre_ps(parameters, codes["feedforward"], codes["feedback"])
    times, volts, symbols = lane.waveform(EYE_CYCLES, name)
    eye = lane_eye(times, volts, symbols, centre_guess_ps)
    height = eye.height_mv if instant_ps is None else height_at(times, volts, symbols, instant_ps)
    return EyeResult(height, eye.centre_ps, eye.width_ui, eye.upper_mv, eye.lower_mv)


def instant_of(parameters, phase_ps, near_ps):
    """Return the sampling instant after launch set by a clock phase, the one nearest near_ps."""
    instant = phase_ps + parameters.sample_delay_ps[0]
    return instant + UNIT_INTERVAL_PS * round((near_ps - instant) / UNIT_INTERVAL_PS)


def centre_clock(lane, parameters, say=print):
    """Move the clock to the eye centre, let the loops follow, and repeat a few rounds."""
    eye = measure_eye(lane, parameters)
    for round_ in range(CENTRING_ROUNDS):
        lane.set_phase(clock_phase_ps(parameters, eye.centre_ps))
        lane.run(SETTLE_CYCLES)
        instant = instant_of(parameters, lane.phase_ps, eye.centre_ps)
        moved = eye.centre_ps
        eye = measure_eye(lane, parameters, centre_guess_ps=instant, instant_ps=instant, name=f"eye{round_}")
        say(f"  centring round {round_ + 1}: eye {eye.height_mv:.1f} mV at {instant:.1f} ps, "
            f"best {eye.centre_ps:.1f} ps")
        if abs(eye.centre_ps - moved) < 1.0:
            break
    return eye, instant


def count_errors(lane, centre_ps, cycles=COMPARE_CYCLES, say=print):
    """Return (logic's PRBS errors, model symbols compared, model symbol errors) over some cycles."""
    lane.record(True)
    lane.compare(centre_ps)
    lane.write(registers.PRBS_ERRORS, 0)
    lane.run(cycles)
    prbs_errors = lane.read(registers.PRBS_ERRORS)
    compared, errors, _, _, phase1_errors = lane.errors()
    lane.record(False)
    if errors:
        say(f"  {errors} wrong decisions, {phase1_errors} of them on the phase-1 slicers")
    return prbs_errors, compared, errors


def kept_codes(codes):
    """Return the codes that idle keeps; the error slicer's code alternates between levels."""
    return (codes["feedforward"], codes["feedback"], codes["trim"], tuple(codes["dac"][:6]))


def wake(lane, centre_ps, say=print):
    """Idle, wake with kept codes, and time the return to ready and to error-free data."""
    lane.write(registers.CONTROL, registers.IDLE | registers.ADAPT)
    before = lane.codes()
    lane.mark()
    lane.run(IDLE_CYCLES)
    lane.record(True)
    lane.compare(centre_ps)
    lane.write(registers.CONTROL, registers.ADAPT)
    _, woken_ps = lane.time()
    met, cycles, status = lane.wait(registers.READY, registers.READY, WAKE_LIMIT)
    if not met:
        raise LaneError(f"no ready within {WAKE_LIMIT} cycles of the wake write (status {status:#x})")
    _, ready_ps = lane.time()
    frozen_changes, _, states_seen, _ = lane.changes()
    kept = frozen_changes == 0 and kept_codes(lane.codes()) == kept_codes(before)
    lane.write(registers.PRBS_ERRORS, 0)
    lane.run(AFTER_WAKE_CYCLES)
    prbs_errors = lane.read(registers.PRBS_ERRORS)
    compared, errors, first_ps, last_error_ps, _ = lane.errors()
    _, _, _, excursion = lane.changes()
    lane.record(False)
    if compared == 0:
        raise LaneError("no decision was compared after the wake")
    data_ps = (last_error_ps + UNIT_INTERVAL_PS if errors else first_ps) - woken_ps
    ready_ns = (ready_ps - woken_ps) / 1000
    data_ns = data_ps / 1000
    say(f"  wake: ready after {ready_ns:.0f} ns, error-free data after {data_ns:.0f} ns")
    return WakeResult(max(ready_ns, data_ns), ready_ns, data_ns, kept, frozen_changes, states_seen, prbs_errors,
                      excursion)
