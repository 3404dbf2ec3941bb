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
SOURCE_RESISTANCE = "50"    # the bench transmitter and clock, as in the lane's transient
OPEN_RESISTANCE = "1e9"
DRIVEN_SOURCES = ("rtxp", "rtxn", "rckp", "rckn")
LEVELS = ("v(padp)", "v(ckinp)", "v(vcc)")
# Lines of a log whose operating point came from a fallback, not from a DC solution.
NOT_SOLVED = ("source stepping failed", "transient op started")
# Keep ngspice's own steps (plain Newton, dynamic and true gmin, then source stepping) and skip
# its pseudo-transient fallback (a final time of 0), whose end the bench never accepts.
SHORT_FALLBACK = "optran 0 1 1 0 0 0"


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


def driven_deck(deck):
    """The lane's operating-point deck with its sources through 50 ohm, as the transient starts."""
    lines = deck.splitlines()
    count = 0
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0] in DRIVEN_SOURCES:
            if len(words) != 4 or words[3] != OPEN_RESISTANCE:
                raise BenchError(f"unexpected source line in the lane deck: {line}")
            lines[index] = " ".join(words[:3] + [SOURCE_RESISTANCE])
            count += 1
    if count != len(DRIVEN_SOURCES):
        raise BenchError(f"found {count} of the {len(DRIVEN_SOURCES)} bench source resistors")
    return "\n".join(lines) + "\n"


def short_fallback(deck):
    """The deck with ngspice's pseudo-transient fallback cut short."""
    start = ".control\nheated_op\n"
    if deck.count(start) != 1:
        raise BenchError("the lane deck has no single operating point in its control block")
    return deck.replace(start, f".control\n{SHORT_FALLBACK}\nheated_op\n")


def solved_levels(text):
    """Pad, clock input and die rail levels of a log; raise BenchError if no DC solution."""
    low = text.lower()
    fallback = [line for line in NOT_SOLVED if line in low]
    if fallback:
        raise BenchError("no DC solution: " + ", ".join(fallback))
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.strip() in LEVELS:
            try:
                values[name.strip()] = float(value.split()[0])
            except (ValueError, IndexError):
                raise BenchError(f"unreadable level: {line}") from None
    missing = [name for name in LEVELS if name not in values]
    if missing:
        raise BenchError("the log lacks " + ", ".join(missing))
    if not all(np.isfinite(list(values.values()))):
        raise BenchError("a level is not finite")
    return tuple(values[name] for name in LEVELS)


def solve(folder, name, deck):
    """Run one operating point; return its levels."""
    text = runner.run_deck(folder, name, short_fallback(deck))
    return solved_levels(text)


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
        # Find the levels with open sources, as the lane does first.
        open_deck = lane.deck_text(args.header, args.netlist, codes, None, 0.0, 0.0, 1e-9,
                                   operating_point=True)
        try:
            tx_cm, clock_cm, vcc = solve(folder, f"open{index}.sp", open_deck)
        except BenchError as error:
            failures += 1
            say(f"code set {index + 1}: open operating point failed: {error}")
            continue
        # Drive the sources at those levels through 50 ohm, where the transient starts.
        deck = driven_deck(lane.deck_text(args.header, args.netlist, codes, None, clock_cm, tx_cm,
                                          1e-9, operating_point=True))
        try:
            solve(folder, f"driven{index}.sp", deck)
        except BenchError as error:
            failures += 1
            say(f"code set {index + 1}: driven operating point failed: {error}")
            continue
        say(f"code set {index + 1}: converged, pads at {tx_cm:.3f} V, clock input at "
            f"{clock_cm:.3f} V, die rail {vcc:.3f} V")
    print(f"failures = {failures}")
    print(f"code_sets = {len(code_sets)}")
    print(f"cpu_seconds = {cpu_seconds():.0f}")


if __name__ == "__main__":
    runner.guarded(BENCH, main)
