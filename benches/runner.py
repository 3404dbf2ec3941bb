"""Bench runner for ngspice."""

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from math import isfinite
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

# Largest temperature change in kelvin that the last round of every heated operating
# point may leave (design review R31); the rounds also stop once every device is within
# it. 0.1 K is 0.17 mV of Vbe, under a tenth of the threshold DAC's 2 mV step. A deck
# without latches leaves 0.04 K after two rounds, and the latch pairs, weighted by their
# duty, no longer move with the state that a solve finds.
HEATED_CHANGE_BOUND = 0.1

# Heated operating point reports, each under the mode label that the log names first
MODE_LINE = re.compile(r"^heated_mode = (\S+)$")
STDERR_LINE = "ngspice stderr:"


class BenchError(RuntimeError):
    """A simulation that failed or left no usable output."""


class HeatedModeError(BenchError):
    """A deck in which one or more modes failed, with the log for the modes that did not.

    failed maps each failed mode label to its reasons; problems holds the deck's own.
    """

    def __init__(self, message, log, failed, problems):
        super().__init__(message)
        self.log = log
        self.failed = failed
        self.problems = problems


def say(bench, text):
    print(f"{bench}: {text}", flush=True)


def kit_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def batch(folder, name, outputs=()):
    """Run one written deck in batch; (stdout, stderr, exit code, log text), the log saved."""
    folder = Path(folder)
    log = folder / (Path(name).stem + ".log")
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    # Keep stderr apart and put it after stdout: merged as they run, ngspice's unbuffered
    # notes land inside its block-buffered stdout and split the lines that benches read.
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=handle,
                                stderr=subprocess.PIPE, stdin=subprocess.DEVNULL)
    stdout = log.read_text(errors="replace")
    stderr = result.stderr.decode(errors="replace")
    text = stdout + ("" if not stdout or stdout.endswith("\n") else "\n")
    text += STDERR_LINE + "\n" + stderr
    log.write_text(text)
    return stdout, stderr, result.returncode, text


def closing_problems(folder, returncode, outputs):
    """A nonzero exit and every missing output, as problems of the run."""
    problems = [f"ngspice exited with {returncode}"] if returncode != 0 else []
    missing = [output for output in outputs if not (Path(folder) / output).is_file()]
    if missing:
        problems.append(f"no output {', '.join(missing)}")
    return problems


def run_isothermal_deck(folder, name, text, outputs=()):
    """Run a deck that holds no heated operating point, every npn13G2 at ambient, and
    return its log; raise BenchError on the same rule as run_deck.

    A bench uses it for a solve that only seeds its heated deck. The deck must set
    hbt_selft to 0 itself, and may hold no heated_op line.
    """
    folder = Path(folder)
    if not re.search(r"^\s*\.param\s+hbt_selft\s*=\s*0\s*$", text, re.M | re.I):
        raise BenchError(f"{name} does not set hbt_selft=0")
    if re.search(rf"^\s*{thermal.HEATED_OP}\b", text, re.M):
        raise BenchError(f"{name} holds a heated operating point; run it with run_deck")
    if not (folder / ".spiceinit").exists():
        write_spiceinit(folder)
    (folder / name).write_text(text)
    stdout, stderr, returncode, log_text = batch(folder, name, outputs)
    problems = closing_problems(folder, returncode, outputs) + failure_lines(stdout + "\n" + stderr)
    if problems:
        raise BenchError(f"{name} failed ({folder / (Path(name).stem + '.log')}): " + "; ".join(problems[:5]))
    return log_text


def heated_deck(deck, folder, self_heating, duties=None):
    """The deck with its heated operating points written out (thermal.expanded) and the option
    that starts operating points with gmin stepping ahead of its closing transient, as an
    expansion of the thermal module."""
    try:
        expansion = thermal.expanded(deck, folder, kit_root(), self_heating,
                                     HEATED_CHANGE_BOUND, duties)
    except thermal.NetlistError as error:
        raise BenchError(f"heated operating point: {error}") from None
    return expansion._replace(text=gmin_first(expansion.text))


def gmin_first(text):
    """The option noopiter ahead of the first transient after the last solving analysis."""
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


def mode_runs(text):
    """[(mode label, lines)] of a log in its order, "" for the lines outside every mode.

    A mode runs from its heated_mode line to the next, in ngspice's stdout and again in
    its stderr, which the log holds after STDERR_LINE. A heated_op in a loop runs again.
    """
    runs = [("", [])]
    for line in text.splitlines():
        if line == STDERR_LINE:
            runs.append(("", []))
            continue
        found = MODE_LINE.match(line.strip())
        if found:
            runs.append((found.group(1), []))
            continue
        runs[-1][1].append(line)
    return runs


def mode_sections(text):
    """{mode label: lines} of a log, every run of a mode together (mode_runs)."""
    sections = {"": []}
    for label, lines in mode_runs(text):
        sections.setdefault(label, []).extend(lines)
    return sections


def heated_report(lines, paths, bound=HEATED_CHANGE_BOUND):
    """Why one mode's heated operating point failed, from its stdout lines, or None.

    A mode fails on a failed solve (heated_failed, 0 for the isothermal one), on a report
    that is missing, doubled or not a number, and on a last change above the bound, which
    names the device that made it.
    """
    values = {}
    for line in lines:
        name, equals, value = line.strip().partition(" = ")
        if equals and name in ("heated_failed", "heated_rounds", "heated_change_k",
                                "heated_device"):
            values.setdefault(name, []).append(value.strip())
    if "heated_failed" in values:
        solve = values["heated_failed"][0]
        which = "the isothermal solve" if solve == "0" else f"the solve after round {solve}"
        return f"{which} of its heated rounds failed"
    numbers = {}
    for name in ("heated_rounds", "heated_change_k", "heated_device"):
        found = values.get(name, [])
        if len(found) != 1:
            return f"the log holds {len(found)} {name} lines, not one"
        try:
            numbers[name] = float(found[0])
        except ValueError:
            return f"unreadable {name}: {found[0]}"
    change, device = numbers["heated_change_k"], numbers["heated_device"]
    if not isfinite(change):
        return f"its last heated change is {change}, not a number of kelvin"
    # With no change at all, every device ties, the spare element of the vectors too.
    if device != int(device) or not 0 <= device < len(paths) + (change == 0):
        return f"heated_device {device:g} is not one of its {len(paths)} npn13G2"
    if change > bound:
        return (f"its last round moved {paths[int(device)]} by {change:.3g} K, above the "
                f"bound of {bound:g} K")
    return None


def judged(stdout, stderr, expansion):
    """({mode label: reasons} of the modes that failed, the deck's own problems)."""
    failed = {}
    outputs = mode_sections(stdout)
    errors = mode_sections(stderr)
    for label in expansion.labels:
        runs = [lines for name, lines in mode_runs(stdout) if name == label]
        if not runs and label not in expansion.optional:
            failed[label] = ["the log never reached it"]
        reasons = [heated_report(lines, expansion.paths) for lines in runs]
        if any(reasons):
            failed[label] = sorted({reason for reason in reasons if reason})
    problems = failure_lines("\n".join(outputs[""] + errors[""]))
    for label, lines in list(outputs.items()) + list(errors.items()):
        if label:
            failed_lines = failure_lines("\n".join(lines))
            if failed_lines:
                failed.setdefault(label, []).extend(failed_lines)
    return failed, problems


def run_deck(folder, name, text=None, outputs=(), self_heating="frozen", duties=None):
    """Run one deck in batch and return its log; raise BenchError on any failure.

    Each heated_op line of the deck's control block becomes an isothermal solve and up to
    thermal.MAX_ROUNDS rounds of device temperatures (thermal.expanded), and the analyses after it run at those
    temperatures, and a transient after the last of its other analyses starts its own
    operating point with gmin stepping. duties gives switched pairs their decision duty.
    Every heated operating point's report is judged: a failed solve, a missing report or a
    last change above HEATED_CHANGE_BOUND fails its mode, and so do the failure lines
    between its heated_mode line and the next. A deck with a failed mode raises
    HeatedModeError, which names each mode and carries the log for the others.
    The deck is written once, as it runs, so a failed deck stays as it failed.
    """
    folder = Path(folder)
    if not (folder / ".spiceinit").exists():
        write_spiceinit(folder)
    if text is None:
        text = (folder / name).read_text()
    deck = folder / name
    expansion = heated_deck(text, folder, self_heating, duties)
    deck.write_text(expansion.text)
    stdout, stderr, returncode, text = batch(folder, name, outputs)
    log = folder / (Path(name).stem + ".log")
    failed, problems = judged(stdout, stderr, expansion)
    problems = closing_problems(folder, returncode, outputs) + problems
    named = [f"mode {label}: " + "; ".join(reasons[:3]) for label, reasons in failed.items()]
    if failed:
        raise HeatedModeError(f"{name} failed ({log}): " + "; ".join(named + problems[:5]),
                              text, failed, problems)
    if problems:
        raise BenchError(f"{name} failed ({log}): " + "; ".join(problems[:5]))
    return text


def run_modes(folder, name, text, modes, judge, outputs=(), duties=None):
    """Run a deck of several modes, judge each mode that ran, then fail for those that did not.

    judge(mode, lines) gets the mode's log lines (mode_sections) and returns its figures or
    raises. A failed mode does not stop the judging of the others, so the bench prints their
    figures before it fails for the modes that it names. Returns {mode: figures}.
    """
    try:
        log = run_deck(folder, name, text, outputs, duties=duties)
        failed, problems = {}, []
    except HeatedModeError as error:
        log, failed, problems = error.log, dict(error.failed), error.problems
    sections = mode_sections(log)
    strange = sorted(set(sections) - set(modes) - {""})
    if strange:
        problems.append(f"the log names modes that the bench does not: {', '.join(strange)}")
    results = {}
    for mode in modes:
        if mode in failed:
            continue
        try:
            results[mode] = judge(mode, sections.get(mode, []))
        except Exception as error:  # any failure of one mode's judging fails that mode alone
            failed[mode] = [f"{type(error).__name__}: {error}"]
    if failed or problems:
        named = [f"mode {mode}: " + "; ".join(reasons[:3]) for mode, reasons in failed.items()]
        raise BenchError(f"{name}: " + "; ".join(named + problems[:5]))
    return results


def report(bench, figures, notes, started):
    """Print a bench's notes, its figures as "name = value", its CPU seconds and its time."""
    for note in notes:
        say(bench, note)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}", flush=True)
    print(f"cpu_seconds = {cpu_seconds():.0f}", flush=True)
    say(bench, f"done in {time.time() - started:.0f} s")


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
