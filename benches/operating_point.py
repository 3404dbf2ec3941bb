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
# Levels printed after each solve: pads, clock input and die rail
LEVELS = ("pad", "clock", "rail")
STATES = ("open", "driven")
# Lines of a log whose operating point came from a fallback, not from a DC solution.
NOT_SOLVED = ("source stepping failed", "transient op started")
LANE_CONTROL = "heated_op\nprint v(padp) v(ckinp) v(vcc)\n"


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


def printed_levels(state):
    """Control lines that print the pad, clock input and rail levels of one state."""
    lines = [f"let {state}_{name} = {node}" for name, node in
             zip(LEVELS, ("v(padp)", "v(ckinp)", "v(vcc)"))]
    return lines + ["print " + " ".join(f"{state}_{name}" for name in LEVELS)]


def code_set_deck(deck):
    """The lane's open operating-point deck, going on to its sources driven through 50 ohm.

    The heated operating point is solved with the sources open, as the lane finds its levels.
    The sources are then set to those levels through 50 ohm, where the lane's transient starts,
    and solved once more at the same device temperatures.
    """
    if deck.count(LANE_CONTROL) != 1:
        raise BenchError("the lane deck has no single heated operating point in its control block")
    resistors = {words[0]: words[3:] for words in map(str.split, deck.splitlines())
                 if len(words) >= 3 and words[0] in DRIVEN_SOURCES}
    for name in DRIVEN_SOURCES:
        if resistors.get(name) != [OPEN_RESISTANCE]:
            raise BenchError(f"the lane deck has no open source resistor {name}")
    control = ["heated_op"] + printed_levels("open")
    # Set the sources to the levels that the pins took alone.
    control += ["set pad_level = $&open_pad", "set clock_level = $&open_clock",
                "alter vtxp dc = $pad_level", "alter vtxn dc = $pad_level",
                "alter vckp dc = $clock_level", "alter vckn dc = $clock_level"]
    control += [f"alter {name} = {SOURCE_RESISTANCE}" for name in DRIVEN_SOURCES]
    control += ["op"] + printed_levels("driven")
    return deck.replace(LANE_CONTROL, "\n".join(control) + "\n")


def printed(text, names):
    """{name: [values]} of the named `name = number` lines of a log, in their order."""
    values = {name: [] for name in names}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.strip() in values:
            try:
                values[name.strip()].append(float(value.split()[0]))
            except (ValueError, IndexError):
                raise BenchError(f"unreadable line: {line}") from None
    return values


def solved_levels(text):
    """{state: (pad, clock input, rail)} of a log; raise BenchError if either has no DC solution."""
    low = text.lower()
    fallback = [line for line in NOT_SOLVED if line in low]
    if fallback:
        raise BenchError("no DC solution: " + ", ".join(fallback))
    names = [f"{state}_{name}" for state in STATES for name in LEVELS]
    values = {name: found[-1] for name, found in printed(text, names).items() if found}
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError("the log lacks " + ", ".join(missing))
    if not all(np.isfinite(list(values.values()))):
        raise BenchError("a level is not finite")
    return {state: tuple(values[f"{state}_{name}"] for name in LEVELS) for state in STATES}


def heated_change(text):
    """Largest temperature change of the heated operating point's last round, in kelvin."""
    values = printed(text, ["heated_change_k"])["heated_change_k"]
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
        deck = code_set_deck(lane.deck_text(args.header, args.netlist, codes, None, 0.0, 0.0,
                                            1e-9, operating_point=True))
        before = cpu_seconds()
        try:
            log = runner.run_deck(folder, f"codes{index}.sp", deck)
            levels = solved_levels(log)
            change = heated_change(log)
        except BenchError as error:
            failures += 1
            say(f"code set {index + 1}: no operating point: {error}")
            continue
        pad, clock, rail = levels["driven"]
        say(f"code set {index + 1}: converged open and driven in {cpu_seconds() - before:.0f} "
            f"CPU s, pads at {pad:.3f} V, clock input at {clock:.3f} V, die rail {rail:.3f} V, "
            f"last round moved a device by {change:.3f} K")
    print(f"failures = {failures}")
    print(f"code_sets = {len(code_sets)}")
    print(f"cpu_seconds = {cpu_seconds():.0f}")


if __name__ == "__main__":
    runner.guarded(BENCH, main)
