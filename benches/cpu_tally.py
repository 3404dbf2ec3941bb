#!/usr/bin/env python3
"""CPU tally of a sign-off run.

Reads the cpu_seconds line that every bench prints at the end of its log, one log a run, from
the sign-off folder's benches (spec/BENCH/RUN/command.log) and its faults' runs
(faults/FAULT/run/spec/BENCH/RUN/command.log), and prints each bench's sum and the total
against the CI budget. A run whose log holds no such line, or more than one, fails the tally.
"""

import argparse
import re
import sys
from pathlib import Path

# Summed CPU seconds of CI's landed benches: the plan's 11,850 less the deser, offset and
# psrr lines that are not built yet (Delquar architecture, Benches and sign-off)
BUDGET = 7650
CPU_LINE = re.compile(r"^cpu_seconds = (.*)$", re.MULTILINE)


class TallyError(ValueError):
    """A run log without one readable CPU figure."""


def run_seconds(text, name):
    """The CPU seconds that one run's log printed."""
    found = CPU_LINE.findall(text)
    if len(found) != 1:
        raise TallyError(f"{name}: {len(found)} cpu_seconds lines, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise TallyError(f"{name}: unreadable cpu_seconds {found[0]!r}") from None
    if not value >= 0:
        raise TallyError(f"{name}: cpu_seconds {found[0]} is not a time")
    return value


def tally(folder):
    """{bench: {run: seconds}} of every run log under a sign-off folder; a fault's runs count
    under 'fault NAME: BENCH'."""
    folder = Path(folder)
    logs = [(f"{log.parent.parent.name}", log) for log in folder.glob("spec/*/*/command.log")]
    logs += [(f"fault {log.parents[4].name}: {log.parent.parent.name}", log)
             for log in folder.glob("faults/*/run/spec/*/*/command.log")]
    if not logs:
        raise TallyError(f"no run logs under {folder}")
    benches = {}
    for bench, log in sorted(logs, key=lambda pair: (pair[0], str(pair[1]))):
        run = log.parent.name
        benches.setdefault(bench, {})[run] = run_seconds(log.read_text(errors="replace"),
                                                         f"{bench}/{run}")
    return benches


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="the sign-off folder (build/signoff/delquar)")
    args = parser.parse_args(argv)
    try:
        benches = tally(args.folder)
    except TallyError as error:
        print(f"cpu tally: FAILED: {error}", file=sys.stderr)
        return 1
    total = 0.0
    for bench, runs in benches.items():
        seconds = sum(runs.values())
        total += seconds
        shown = ", ".join(f"{run} {value:.0f}" for run, value in runs.items())
        print(f"cpu tally: {bench}: {seconds:.0f} CPU s ({shown})")
    state = "within" if total <= BUDGET else "over"
    print(f"cpu tally: {total:.0f} CPU s in all, {state} the budget of {BUDGET}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
