"""Bench runner for ngspice."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# Reach the package from a bench that imports this file by its bare name.
sys.path.insert(0, str(ROOT))
from benches import thermal  # noqa: E402

UNIT_INTERVAL = 62.5e-12
CLOCK_PERIOD = 2 * UNIT_INTERVAL

SPICEINIT = """set num_threads=1
set ngbehavior=hsa
osdi {osdi}/psp103.osdi
osdi {osdi}/r3_cmc.osdi
"""

# Start each transient's own operating point with gmin stepping, skipping the plain Newton
# solve. On a blocks-bench pulse deck at ss, the transient after a plain Newton start took
# 172 CPU s and after gmin stepping 20 s, and the pulse moved by 0.02 mV. Operating points
# of their own keep the plain solve first: gmin stepping ends within the solver's tolerance,
# which left 72 uV across a balanced pair against 1e-10 V, and one code set of the
# operating-point bench at tt spent over 9 CPU minutes in it without converging.
# The option holds for the rest of the deck, so it goes ahead of the first transient after
# which no analysis solves an operating point of its own.
GMIN_FIRST = "option noopiter"
TRANSIENT_LINE = re.compile(r"^\s*(tran|run)\b", re.IGNORECASE)
SOLVING_LINE = re.compile(r"^\s*(op|ac|dc|noise|tf|sens|pz|disto)\b", re.IGNORECASE)

# One rule for a failed run: any of these lines, a nonzero exit or a missing output.
FAILURE_LINES = re.compile(r"\berror\b|no convergence|timestep too small|time step too small",
                           re.IGNORECASE)


class BenchError(RuntimeError):
    """A simulation that failed or left no usable output."""


def say(bench, text):
    print(f"{bench}: {text}", flush=True)


def kit_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def heated_deck(deck, folder, self_heating):
    """The deck with its heated operating points written out (thermal.heated) and the option
    that starts operating points with gmin stepping ahead of its closing transient."""
    try:
        text = thermal.heated(deck, folder, kit_root(), self_heating)
    except thermal.NetlistError as error:
        raise BenchError(f"heated operating point: {error}") from None
    lines = text.split("\n")
    control = next((k for k, line in enumerate(lines) if line.strip().lower() == ".control"),
                   len(lines))
    solving = [k for k in range(control + 1, len(lines)) if SOLVING_LINE.match(lines[k])]
    after = max(solving, default=control)
    for index in range(after + 1, len(lines)):
        if TRANSIENT_LINE.match(lines[index]):
            return "\n".join(lines[:index] + [GMIN_FIRST] + lines[index:])
    return text


def write_spiceinit(folder):
    """Put the kit's OSDI models and one thread into a run folder."""
    osdi = kit_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    Path(folder, ".spiceinit").write_text(SPICEINIT.format(osdi=osdi))


def failure_lines(text):
    """Lines of an ngspice log that fail a run."""
    return [line for line in text.splitlines() if FAILURE_LINES.search(line)]


def run_deck(folder, name, text=None, outputs=(), self_heating="frozen"):
    """Run one deck in batch and return its log; raise BenchError on any failure.

    Each heated_op line of the deck's control block becomes an isothermal solve and up to two
    rounds of device temperatures (thermal.heated), and the analyses after it run at those
    temperatures, and a transient after the last of its other analyses starts its own
    operating point with gmin stepping.
    The deck is written once, as it runs, so a failed deck stays as it failed.
    """
    folder = Path(folder)
    if not (folder / ".spiceinit").exists():
        write_spiceinit(folder)
    if text is None:
        text = (folder / name).read_text()
    deck = folder / name
    deck.write_text(heated_deck(text, folder, self_heating))
    log = folder / (Path(name).stem + ".log")
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    # Keep stderr apart and put it after stdout: merged as they run, ngspice's unbuffered
    # notes land inside its block-buffered stdout and split the lines that benches read.
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=handle,
                                stderr=subprocess.PIPE, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if text and not text.endswith("\n"):
        text += "\n"
    text += result.stderr.decode(errors="replace")
    log.write_text(text)
    problems = failure_lines(text)
    if result.returncode != 0:
        problems.insert(0, f"ngspice exited with {result.returncode}")
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        problems.append(f"no output {', '.join(missing)}")
    if problems:
        raise BenchError(f"{name} failed ({log}): " + "; ".join(problems[:5]))
    return text


def cpu_seconds():
    """CPU seconds of every child process so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def bench_arguments(description, corner=True):
    """Parse the header, netlist and run folder that signoff passes, or their options."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    if corner:
        parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    return parser


def checked_arguments(parser, argv=None):
    arguments = parser.parse_args(argv)
    for name in ("header", "netlist", "out"):
        if not getattr(arguments, name):
            parser.error(f"--{name} or its SIGNOFF variable is needed")
    arguments.out = Path(arguments.out).resolve()
    arguments.out.mkdir(parents=True, exist_ok=True)
    return arguments


def guarded(bench, main):
    """Run a bench's main and exit nonzero with one line on any failure."""
    try:
        main()
    except Exception as error:  # every failure ends the bench, whatever its kind
        print(f"{bench}: FAILED: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
