#!/usr/bin/env python3
"""Lane front-end operating point over drawn code sets."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import lane, runner  # noqa: E402
from benches.runner import BenchError, cpu_seconds  # noqa: E402

BENCH = "operating_point"
CODE_SEED = 20261220        # named seed of the drawn code sets, fixed so every run sees the same sets
CODE_SETS = 8
SLICERS = lane.SLICERS
TAP_CODES = 32
TRIM_CODES = 16
THRESHOLD_LIMIT = 127
# Lines of a log whose operating point came from a fallback, not from a DC solution.
NOT_SOLVED = ("source stepping failed", "transient op started")


def say(text):
    runner.say(BENCH, text)


def draw_code_sets(seed=CODE_SEED, count=CODE_SETS):
    """Code sets drawn uniformly over the whole code space."""
    rng = np.random.default_rng(seed)
    sets = []
    for _ in range(count):
        codes = {"ff": int(rng.integers(0, TAP_CODES)), "fb": int(rng.integers(0, TAP_CODES)),
                 "trim": int(rng.integers(0, TRIM_CODES)), "cal": int(rng.integers(0, 2)),
                 "clock_delay_ps": 0.0}
        for k in range(SLICERS):
            codes[f"threshold{k}"] = int(rng.integers(-THRESHOLD_LIMIT, THRESHOLD_LIMIT + 1))
        sets.append(codes)
    return sets


def solved_levels(text):
    """(pad, clock input, rail) of a log; raise BenchError if it holds no DC solution."""
    low = text.lower()
    fallback = [line for line in NOT_SOLVED if line in low]
    if fallback:
        raise BenchError("no DC solution: " + ", ".join(fallback))
    return lane.operating_levels(text)


def heated_change(text):
    """Largest temperature change of the heated operating point's last round, in kelvin."""
    values = lane.printed(text, ["heated_change_k"])["heated_change_k"]
    if len(values) != 1 or not np.isfinite(values[0]):
        raise BenchError(f"the log holds {len(values)} heated changes, not one finite")
    return values[0]


def main():
    args = runner.checked_arguments(runner.bench_arguments(__doc__))
    folder = args.out
    runner.write_spiceinit(folder)
    code_sets = draw_code_sets()
    say(f"corner {args.corner}, {len(code_sets)} code sets from seed {CODE_SEED}")
    failures = 0
    for index, codes in enumerate(code_sets):
        shown = ", ".join(f"{name} {value:g}" for name, value in codes.items()
                          if name != "clock_delay_ps")
        say(f"code set {index + 1} of {len(code_sets)}: {shown}")
        deck = lane.deck_text(args.header, args.netlist, codes, None, 1e-9,
                              operating_point=True)
        before = cpu_seconds()
        try:
            log = runner.run_deck(folder, f"codes{index}.sp", deck)
            levels = solved_levels(log)
            change = heated_change(log)
        except BenchError as error:
            failures += 1
            say(f"code set {index + 1}: no operating point: {error}")
            continue
        pad, clock, rail = levels
        say(f"code set {index + 1}: converged in {cpu_seconds() - before:.0f} "
            f"CPU s, pads at {pad:.3f} V, clock input at {clock:.3f} V, die rail {rail:.3f} V, "
            f"last round moved a device by {change:.3f} K")
    print(f"failures = {failures}")
    print(f"code_sets = {len(code_sets)}")
    print(f"cpu_seconds = {cpu_seconds():.0f}")


if __name__ == "__main__":
    runner.guarded(BENCH, main)
