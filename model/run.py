#!/usr/bin/env python3
"""Delquar model run: train the logic on the real-number lane and read the eye."""

import argparse
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import lane as registers  # noqa: E402
from model import sequence  # noqa: E402
from model.lane import BuildError, Lane, LaneError, build  # noqa: E402
from model.parameters import ParameterError, read_parameters  # noqa: E402
from model.trace import plot_trace  # noqa: E402

CASES = ("full", "train")
EXIT_TRAINING, EXIT_PARAMETERS, EXIT_BUILD, EXIT_RUN = 1, 2, 3, 4


def say(text):
    print(f"model: {text}", flush=True)


def figure(results, name, value):
    results.append(f"{name} = {value}")
    print(f"{name} = {value}", flush=True)


def feedback_limit(text):
    """Return a feedback limit argument, 0 to 31."""
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not an integer") from None
    if not 0 <= value <= 31:
        raise argparse.ArgumentTypeError(f"{value} is outside 0 to 31")
    return value


def run(arguments):
    parameters = read_parameters(arguments.parameters)
    say(f"parameters of corner {parameters.corner} from {arguments.parameters}")
    binary = build(ROOT, say=say)
    out = arguments.out
    out.mkdir(parents=True, exist_ok=True)
    results = []

    # Start at the pulse peak of the preset codes
    guess = sequence.pulse_centre_ps(parameters, 16, 0)
    phase = sequence.clock_phase_ps(parameters, guess)
    say(f"seed {arguments.seed}, first clock phase {phase:.1f} ps")
    with Lane(binary, parameters, arguments.seed, phase, out / "harness") as lane:
        lane.trace(out / "training_trace.txt")
        sequence.host_setup(lane, parameters)
        say("training")
        training = sequence.train(lane, say=say, feedback_limit=arguments.feedback_limit)
        figure(results, "training_ready", int(training.ready))
        figure(results, "training_failure", training.failure)
        figure(results, "failure_code", training.failure)
        if training.ready:
            say(f"ready after {training.cycles} words")
        else:
            # Read the eye at the codes the logic holds, so a failed training is a figure, not a crash.
            failure = registers.FAILURE_NAMES.get(training.failure, "unknown")
            ended = "failed" if training.state == 15 else "gave no ready"
            say(f"training {ended} after {training.cycles} words: state {training.state}, "
                f"failure code {training.failure} ({failure}); reading the eye at the codes held")

        say("centring the clock on the eye")
        eye, instant = sequence.centre_clock(lane, parameters, say=say)
        prbs_errors, compared, model_errors = sequence.count_errors(lane, instant, say=say)
        say(f"{compared} symbols compared, {model_errors} wrong; logic's PRBS count {prbs_errors}")
        codes = lane.codes()
        levels = lane.levels()
        eye = sequence.measure_eye(lane, parameters, centre_guess_ps=instant, instant_ps=instant, name="eye_final")

        figure(results, "feedforward_code", codes["feedforward"])
        figure(results, "feedback_code", codes["feedback"])
        figure(results, "trim_code", codes["trim"])
        for slicer, code in enumerate(codes["dac"]):
            figure(results, f"dac_code{slicer}", code)
        for level, code in enumerate(levels):
            figure(results, f"level_code{level}", code)
        figure(results, "clock_phase_ps", f"{lane.phase_ps:.2f}")
        figure(results, "eye_height_mv", f"{eye.height_mv:.2f}")
        figure(results, "eye_centre_ps", f"{eye.centre_ps:.2f}")
        figure(results, "eye_width_ui", f"{eye.width_ui:.3f}")
        figure(results, "outer_level_upper_mv", f"{eye.upper_mv:.2f}")
        figure(results, "outer_level_lower_mv", f"{eye.lower_mv:.2f}")
        figure(results, "prbs_errors", prbs_errors)
        figure(results, "symbols_compared", compared)
        figure(results, "model_symbol_errors", model_errors)
        figure(results, "training_words", training.cycles)

        if arguments.case == "full" and training.ready:
            say("idle, then wake with the kept codes")
            woken = sequence.wake(lane, instant, say=say)
            figure(results, "wake_ns", f"{woken.wake_ns:.1f}")
            figure(results, "wake_ready_ns", f"{woken.ready_ns:.1f}")
            figure(results, "wake_codes_kept", int(woken.codes_kept))
            figure(results, "wake_prbs_errors", woken.prbs_errors_after)

    plot_trace(out / "training_trace.txt", out / "training_trace.png")
    (out / "results.txt").write_text("\n".join(results) + "\n")
    return 0 if training.ready else EXIT_TRAINING


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--parameters", type=Path, required=True, help="model parameter file")
    parser.add_argument("--out", type=Path, required=True, help="folder for the trace and dumps")
    parser.add_argument("--case", choices=CASES, default="full",
                        help="full: train, centre, count errors and wake; train: all but the wake")
    parser.add_argument("--seed", type=int, default=1, help="seed of the dividers, transmitter and noise")
    parser.add_argument("--feedback-limit", type=feedback_limit, default=registers.FEEDBACK_LIMIT_RESET,
                        help="highest feedback code the tap search tries, written to FEEDBACK_LIMIT (0 to 31)")
    arguments = parser.parse_args()
    try:
        code = run(arguments)
    except ParameterError as error:
        say(f"parameter file: {error}")
        return EXIT_PARAMETERS
    except BuildError as error:
        say(str(error))
        return EXIT_BUILD
    except LaneError as error:
        say(str(error))
        return EXIT_RUN
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    say(f"cpu {sum(item.ru_utime + item.ru_stime for item in usage):.1f} s with the build and the harness")
    return code


if __name__ == "__main__":
    sys.exit(main())
