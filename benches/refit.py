#!/usr/bin/env python3
"""Model refit at the trained codes.

Training on the model ends on a code pair (a, b). This step runs the transistor pulse and
PRBS7 burst of the front end at that pair, fits the loop's kernel at b from the pulse
(given the main and feed-forward responses of the parameter file), and fits the summer's
limit X of y = X tanh(u / X) to the bursts, those that the blocks bench ran and the trained
pair's, by the smallest RMS of their burst errors (design review R19). The kernel is refitted
once X is known, for FIT_ROUNDS rounds. It writes the refined parameter file and returns the
pulse and burst agreement at the trained pair and at the blocks bench's pairs under the
refined model.

On the command line it works on a finished blocks folder, which it only reads:

    python3 benches/refit.py --blocks FOLDER [--codes A B] [--parameters FILE] --out DIR
"""

import argparse
import math
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.blocks import (  # noqa: E402
    BURST_CODES, BURST_SYMBOLS, BURST_TAIL_UI, LAUNCH, PULSE_CODES, RESPONSE_UI, SAMPLES_PER_UI,
    TX_FULL_SCALE, balanced_checks, bit_sum, burst_error_pct, checked_balance, fit_loop_kernel,
    front_end_deck, model_burst, pulse_error_pct, recursion, sampled, write_transmitter,
)
from benches.frontend import subckt_ports  # noqa: E402
from benches.runner import (  # noqa: E402
    UNIT_INTERVAL, BenchError, cpu_seconds, run_deck, write_spiceinit,
)
from measure import pam4  # noqa: E402
from measure.waveform import read_wrdata  # noqa: E402
from model.parameters import NO_LOOP_FIT, ParameterError, read_parameters, write_parameters  # noqa: E402

# Summer limit search, mV
LIMIT_GRID_MV = np.geomspace(100.0, 5000.0, 25)
REFINE_STEPS = 24
FIT_ROUNDS = 2
WAVE_NAMES = ["x", "y", "s0", "s1"]
FIGURE = re.compile(r"^(feedforward_code|feedback_code|trim_code) = (\S+)$", re.M)


class RefitError(BenchError):
    """A refit that can't give its figures."""


class Refit(NamedTuple):
    """Refined model of one corner and its agreement with the transistors, in percent."""

    parameters: Path
    trained: tuple
    summer_limit_mv: float
    loop_fit_code: int
    pulse_errors: dict
    burst_errors: dict
    cpu_seconds: float


def say(text):
    print(f"refit: {text}", flush=True)


def pulse_count():
    return RESPONSE_UI * SAMPLES_PER_UI


def burst_count():
    return (BURST_SYMBOLS + BURST_TAIL_UI) * SAMPLES_PER_UI


def burst_symbols():
    """The blocks bench's PRBS7 burst, in symbol units."""
    return pam4.gray_symbols(pam4.prbs7(2 * BURST_SYMBOLS)).astype(float)


def read_response(folder, name, count):
    """Summer output y of a finished deck, 16 samples a UI from the launch."""
    path = Path(folder) / f"{name}.txt"
    if not path.is_file():
        raise RefitError(f"response {path} is missing")
    return sampled(read_wrdata(path, WAVE_NAMES), "y", count)


def pulse_name(pair):
    """Name of the blocks bench's pulse deck at a pair of PULSE_CODES."""
    return "main" if pair == (0, 0) else f"codes{pair[0]}"


def burst_name(pair):
    return f"burst_{pair[0]}_{pair[1]}"


def checked_pair(codes):
    """Return a pair of tap codes of 0 to 31, or raise."""
    try:
        pair = tuple(int(code) for code in codes)
    except (TypeError, ValueError):
        raise RefitError(f"trained codes {codes!r} are not whole numbers") from None
    if len(pair) != 2 or any(float(code) != whole for code, whole in zip(codes, pair)) \
            or not all(0 <= code <= 31 for code in pair):
        raise RefitError(f"trained codes {codes!r} are not one pair of codes 0 to 31")
    return pair


# Transistor decks at the trained pair

def run_trained_decks(folder, header, netlist, pair, trim):
    """Run the pulse and the burst at the trained pair, one ngspice at a time.

    Returns {"pulse": y, "burst": y} and the decks' CPU seconds.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    ports = subckt_ports(netlist.read_text())
    unit = TX_FULL_SCALE / 3
    write_transmitter(folder, [unit], "pulse")
    write_transmitter(folder, burst_symbols() * unit, "burst")
    stops = {"pulse": LAUNCH + RESPONSE_UI * UNIT_INTERVAL + 50e-12,
             "burst": LAUNCH + (BURST_SYMBOLS + BURST_TAIL_UI) * UNIT_INTERVAL + 50e-12}
    names = {"pulse": f"trained_{pair[0]}_{pair[1]}", "burst": burst_name(pair)}
    waves, started = {}, cpu_seconds()
    for kind in ("pulse", "burst"):
        name = names[kind]
        say(f"running {name} at trim code {trim}")
        before = cpu_seconds()
        deck = front_end_deck(header, netlist, ports, kind, (name, (pair[0], pair[1], trim)),
                              stops[kind])
        log = run_deck(folder, f"{name}.sp", deck, [f"{name}.txt"])
        repeated = checked_balance(log, balanced_checks(deck), name)
        if repeated:
            say(f"{name}: rounds run again {repeated} times to balance the heated op")
        say(f"{name}: {cpu_seconds() - before:.1f} CPU s")
        waves[kind] = read_response(folder, name, pulse_count() if kind == "pulse" else burst_count())
    return waves, cpu_seconds() - started


# Model at a pair

def pulse_drive(parameters, feedforward, count=None):
    """The summer's linear drive for one +1 symbol at a feed-forward code, count samples."""
    drive = parameters.main + parameters.feedforward(feedforward)[:len(parameters.main)]
    if count is None:
        return drive
    return np.concatenate([drive, np.zeros(max(count - len(drive), 0))])[:count]


def fitted_loop(parameters, feedback, fit):
    """Loop kernel at a feedback code: the fitted one at its code, else the bits superposed."""
    code, kernel = fit
    if feedback == code:
        return np.asarray(kernel, dtype=float)
    return bit_sum(parameters.loop_bits, feedback)


def model_pulse_at(parameters, pair, fit, limit, count):
    drive = pulse_drive(parameters, pair[0], count)
    return recursion(drive, fitted_loop(parameters, pair[1], fit), limit)


def model_burst_at(parameters, pair, fit, limit, count):
    return model_burst(pulse_drive(parameters, pair[0]), fitted_loop(parameters, pair[1], fit),
                       burst_symbols(), count, limit)


def burst_rms_pct(parameters, bursts, fit, limit):
    """RMS over the bursts of their burst errors, percent."""
    errors = [burst_error_pct(model_burst_at(parameters, pair, fit, limit, len(wave)), wave)
              for pair, wave in bursts.items()]
    return float(np.sqrt(np.mean(np.square(errors))))


def fit_summer_limit(parameters, bursts, fit, floor=0.0):
    """Return (X in volts, RMS burst error) of the best summer limit; 0 is linear.

    X is searched on LIMIT_GRID_MV and 0, then refined between the best point's neighbours
    by golden section. No X at or below floor is tried: the loop fit inverts the tanh on the
    trained pulse, so X must exceed its peak.
    """
    candidates = [0.0] + [value / 1000 for value in LIMIT_GRID_MV if value / 1000 > floor]
    scores = [burst_rms_pct(parameters, bursts, fit, limit) for limit in candidates]
    for score in scores:
        if not math.isfinite(score):
            raise RefitError("a model burst is not finite while the summer limit is searched")
    best = int(np.argmin(scores))
    if best == 0:
        return 0.0, scores[0]
    # Refine between the grid neighbours; the top of the grid is refined toward it alone
    low = candidates[best - 1] if best > 1 else max(candidates[best] * 0.8, floor * 1.001)
    high = candidates[best + 1] if best + 1 < len(candidates) else candidates[best]
    ratio = (math.sqrt(5) - 1) / 2
    limit, score = candidates[best], scores[best]
    left, right = high - ratio * (high - low), low + ratio * (high - low)
    left_score = burst_rms_pct(parameters, bursts, fit, left)
    right_score = burst_rms_pct(parameters, bursts, fit, right)
    for _ in range(REFINE_STEPS):
        if left_score < right_score:
            high, right, right_score = right, left, left_score
            left = high - ratio * (high - low)
            left_score = burst_rms_pct(parameters, bursts, fit, left)
        else:
            low, left, left_score = left, right, right_score
            right = low + ratio * (high - low)
            right_score = burst_rms_pct(parameters, bursts, fit, right)
    for candidate, candidate_score in ((left, left_score), (right, right_score)):
        if candidate_score < score:
            limit, score = candidate, candidate_score
    return limit, score


def fit_trained_model(parameters, pair, pulse, bursts):
    """Return ((code, kernel), X in volts, RMS burst error) of the refined model.

    Each round fits the kernel at b from the trained pulse under the round's X, then X from
    the bursts under that kernel; the round with the smallest RMS burst error is kept. At
    b = 0 the loop is off, so nothing is fitted there and the code stays NO_LOOP_FIT.
    """
    feedback = pair[1]
    limit, best = 0.0, None
    for round_ in range(FIT_ROUNDS):
        if feedback == 0:
            fit = (NO_LOOP_FIT, np.zeros(1))
        else:
            kernel = fit_loop_kernel(pulse_drive(parameters, pair[0], len(pulse)), pulse, limit=limit)
            fit = (feedback, kernel)
        limit, score = fit_summer_limit(parameters, bursts, fit, float(np.max(np.abs(pulse))))
        say(f"round {round_ + 1}: loop fit at feedback code {fit[0]} sums to "
            f"{np.sum(fit[1]):+.4f}, summer limit {limit * 1e3:.1f} mV, RMS burst error {score:.3f}%")
        if best is None or score < best[2]:
            best = (fit, limit, score)
    return best


def agreement(parameters, fit, limit, pulses, bursts):
    """Pulse and burst errors of the refined model at every pair given, percent."""
    pulse_errors = {pair: pulse_error_pct(model_pulse_at(parameters, pair, fit, limit, len(wave)), wave)
                    for pair, wave in pulses.items()}
    burst_errors = {pair: burst_error_pct(model_burst_at(parameters, pair, fit, limit, len(wave)), wave)
                    for pair, wave in bursts.items()}
    return pulse_errors, burst_errors


def refit(responses, trained, trim, parameters, folder, header, netlist):
    """Refine one corner's model at its trained codes and return its agreement (Refit).

    responses is the folder of the blocks bench's finished response decks, read only;
    parameters the corner's parameter file. The trained pair's decks and the refined file
    (model_parameters_refined.txt) go to folder.
    """
    pair = checked_pair(trained)
    folder = Path(folder)
    try:
        model = read_parameters(parameters)
    except ParameterError as error:
        raise RefitError(f"parameter file: {error}") from None
    if model.trim != int(trim):
        raise RefitError(f"the parameter file holds trim code {model.trim}, not {trim}")
    say(f"corner {model.corner}, trained codes {pair[0]}/{pair[1]}, trim code {trim}")

    # Read the landed responses, then run the trained pair's
    pulses = {code: read_response(responses, pulse_name(code), pulse_count()) for code in PULSE_CODES}
    bursts = {code: read_response(responses, burst_name(code), burst_count()) for code in BURST_CODES}
    waves, seconds = run_trained_decks(folder, header, netlist, pair, trim)
    pulses[pair] = waves["pulse"]
    bursts[pair] = waves["burst"]

    fit, limit, score = fit_trained_model(model, pair, pulses[pair], bursts)
    model.loop_fit_code, model.loop_fit = fit[0], np.asarray(fit[1], dtype=float)
    model.summer_limit_mv = limit * 1000
    pulse_errors, burst_errors = agreement(model, fit, limit, pulses, bursts)
    for errors in (pulse_errors, burst_errors):
        for value in errors.values():
            if not math.isfinite(value):
                raise RefitError("an agreement figure is not finite")

    refined = folder / "model_parameters_refined.txt"
    folder.mkdir(parents=True, exist_ok=True)
    write_parameters(refined, model, comments=[
        f"Delquar model parameters of corner {model.corner}, refined at trained codes "
        f"{pair[0]}/{pair[1]} (design review R19)",
        f"loop_fit from the transistor pulse at those codes, summer_limit_mv from "
        f"{len(bursts)} bursts, RMS burst error {score:.3f}%"])
    check = read_parameters(refined)
    if check.loop_fit_code != model.loop_fit_code or check.summer_limit_mv != as_written(model.summer_limit_mv):
        raise RefitError(f"{refined} does not read back as written")
    say(f"refined parameters in {refined}")
    return Refit(refined, pair, model.summer_limit_mv, int(fit[0]), pulse_errors, burst_errors,
                 seconds)


def as_written(value):
    """The value as write_parameters prints it (six significant digits)."""
    return float(f"{value:.6g}")


def print_refit(result, with_cpu=True):
    """The refit's figures as `name = value` lines; a bench that prints its own CPU leaves it out."""
    print(f"refit_feedforward_code = {result.trained[0]}")
    print(f"refit_feedback_code = {result.trained[1]}")
    print(f"summer_limit_mv = {result.summer_limit_mv:.2f}")
    print(f"loop_fit_code = {result.loop_fit_code}")
    for (feedforward, feedback), error in result.pulse_errors.items():
        print(f"pulse_error_pct_{feedforward}_{feedback} = {error:.3f}")
    print(f"pulse_error_pct_trained = {result.pulse_errors[result.trained]:.3f}")
    print(f"pulse_error_pct = {max(result.pulse_errors.values()):.3f}")
    for (feedforward, feedback), error in result.burst_errors.items():
        print(f"burst_error_pct_{feedforward}_{feedback} = {error:.3f}")
    print(f"burst_error_pct_trained = {result.burst_errors[result.trained]:.3f}")
    print(f"burst_error_pct = {max(result.burst_errors.values()):.3f}")
    if with_cpu:
        print(f"cpu_seconds = {result.cpu_seconds:.0f}", flush=True)


def logged_codes(log):
    """The trained codes and the trim code that a blocks bench's log printed."""
    found = {}
    for name, value in FIGURE.findall(Path(log).read_text(errors="replace")):
        if name in found:
            raise RefitError(f"{log} prints {name} twice")
        try:
            found[name] = int(value)
        except ValueError:
            raise RefitError(f"{log}: {name} = {value!r} is not a code") from None
    missing = [name for name in ("feedforward_code", "feedback_code", "trim_code") if name not in found]
    if missing:
        raise RefitError(f"{log} printed no {', '.join(missing)}")
    return (found["feedforward_code"], found["feedback_code"]), found["trim_code"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--blocks", type=Path, required=True,
                        help="finished blocks folder (responses/, model_parameters.txt, command.log)")
    parser.add_argument("--codes", type=int, nargs=2, metavar=("FEEDFORWARD", "FEEDBACK"),
                        help="trained codes; default those of the folder's command.log")
    parser.add_argument("--parameters", type=Path,
                        help="parameter file; default the folder's model_parameters.txt")
    parser.add_argument("--out", type=Path, required=True, help="folder for the decks and the refined file")
    arguments = parser.parse_args(argv)
    blocks = arguments.blocks.resolve()
    try:
        codes, trim = logged_codes(blocks / "command.log")
        if arguments.codes:
            codes = tuple(arguments.codes)
        parameters = arguments.parameters or blocks / "model_parameters.txt"
        result = refit(blocks / "responses", codes, trim, parameters,
                       arguments.out, blocks / "header.spice", blocks / "cells.spice")
    except (BenchError, OSError, ValueError) as error:
        say(f"failed: {error}")
        return 1
    print_refit(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
