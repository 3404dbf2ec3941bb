#!/usr/bin/env python3
"""Blocks bench and model parameters."""

import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.runner import (  # noqa: E402
    GMIN_FIRST,
    ROOT,
    UNIT_INTERVAL,
    BenchError,
    bench_arguments,
    checked_arguments,
    cpu_seconds,
    guarded,
    run_deck,
    run_modes,
    write_spiceinit,
)
from benches.frontend import (  # noqa: E402
    afe_instance,
    afe_instances,
    front_end_wire_loads,
    instance,
    subckt_ports,
)
from benches import lane  # noqa: E402
from benches.lane import COUPLING_CAPACITANCE  # noqa: E402
from measure import pam4  # noqa: E402
from measure.decisions import decisions  # noqa: E402
from measure.waveform import read_wrdata  # noqa: E402
from model.response import summer_recursion  # noqa: E402

SAMPLES_PER_UI = 16
SAMPLE_STEP = UNIT_INTERVAL / SAMPLES_PER_UI
TX_EDGE = 20e-12
TX_FULL_SCALE = 0.4           # +3 level into a matched load, 800 mVppd differential
TX_SOURCE_GAIN = 2            # open circuit against a matched load
LAUNCH = 0.1e-9               # launch of the first symbol at the transmitter
RESPONSE_UI = 44              # pulse responses: 22 UI of latency, the tail under 0.2% after
LOOP_TAPS = 64                # loop kernel, samples 1 to 64
SBUF_TAPS = 32
# A 4 ps step moves a pulse by 2% of its peak against 1 ps, at a quarter of the time.
MAX_STEP = 4e-12
BURST_SYMBOLS = 40
BURST_TAIL_UI = 24
TAP_BITS = 5
TRIM_CODES = 16
SLICERS = 7
PHASE0_SLICERS = (0, 1, 2, 6)
PHASE1_SLICERS = (3, 4, 5)
# Routes of the sampling deck: the slicer rows and the clock spurs, as rx_afe estimates them
SAMPLING_WIRES = ("s0p", "s0n", "s1p", "s1n", "ck0p", "ck0n", "ck1p", "ck1n",
                  "ck2p", "ck2n", "ck3p", "ck3n")

# R7 checks
PULSE_CODES = ((0, 0), (16, 16), (31, 31))
BURST_CODES = ((16, 0), (16, 16), (31, 31))

# sampling instant bench
CLOCK_PERIOD = 2 * UNIT_INTERVAL
CLOCK_AMPLITUDE = 0.25        # per line, open circuit, as the lane's bench clock
CLOCK_DELAY = 100e-12
STEP_AMPLITUDE = 0.1          # V differential at the slicer buffer input
# Keep each pulse's fall ahead of the next edge's instant, or the decisions overlap.
# The phases sample 1 to 6 ps after the bench edge, later with the slave's clock pair on
# two units and the clock spurs' wire, so rises from 15 ps before it to 30 ps after it,
# 15 ps after their source steps, bracket the instant at every corner with room.
STEP_OFFSETS = np.arange(-30e-12, 17.5e-12, 2.5e-12)
WARMUP_PERIODS = 3
DECISION_MARGIN = 0.02
# A 2 ps step against 1 ps moved the sampling instants at tt by +0.017 and +0.023 ps and
# cut the deck's transient by about 5 of 30 CPU s.
SAMPLING_STEP = 2e-12

# Largest differential that a heated operating point at zero differential may leave on the
# balanced nets. Clean rounds leave under 1e-10 V, and rounds that froze a stray solution
# left 1.3 mV (see balanced_heated_op).
BALANCE_LIMIT = 1e-5
BALANCE_ECHO = "echo heated_imbalance = $&imbalance"
HEATED_REPEATS = 3
# Every op of these decks fails its plain Newton solve and falls to gmin stepping (each
# op's log notes it, at tt). Skipping the plain solve saved 4.1 of 5.8 CPU s on the heated
# op of a pulse deck at tt and left every circuit node within 1e-16 V of where it was. A
# repeat for balance solves plain first, as before. The slicer part keeps the plain solve,
# since without it gmin stepping failed on one of its ops at ss.
PLAIN_FIRST = GMIN_FIRST + "=0"
FRONT_END_PAIRS = (("yp", "yn"), ("s0p", "s0n"), ("s1p", "s1n"))
SAMPLING_PAIRS = (("s0p", "s0n"), ("s1p", "s1n"))

# Block benches that run as parts of this one, each figure printed again under its prefix
PARTS = ("iir", "slicer", "bias")
PART_COMMANDS = {name: ["benches/" + name + ".py"] for name in PARTS}
# Every part and deck runs one ngspice at a time, so one job holds one ngspice process.
# signoff already runs a bench a core; with two jobs, CI's eight cores held eleven ngspice
# processes at its start, and each bench logged about a fifth more CPU than the same code
# had logged with seven or eight processes on the machine.
JOBS = 1

MODEL_FIGURES = ("feedforward_code", "feedback_code", "trim_code", "clock_phase_ps",
                 "eye_height_mv", "eye_centre_ps", "outer_level_upper_mv", "outer_level_lower_mv",
                 "prbs_errors", "symbols_compared", "training_words", "training_ready") + \
    tuple(f"dac_code{k}" for k in range(SLICERS))

MODEL_COMMANDS = {"model": ["model/run.py"], "budget": ["model/budget.py"],
                  "grid": ["model/training_grid.py"]}
GRID_FIGURES = ("best_feedforward_code", "best_feedback_code", "best_eye_mv", "trained_eye_mv",
                "training_shortfall_pct")
MODEL_SEED = 1
MODEL_TRAINING_FAILED = 1

# Idle power: the data group down, every code kept, the clock group running
IDLE_CORNER = "tt"
# Deser blocks that run through idle (Delquar architecture, Budgets): both div2, the clock
# c2c and deser_clk. Every other deser block hangs on the data group.
IDLE_INSTANCES = {"div2": 2, "clock_c2c": 1, "deser_clk": 1}
POWER_MODES = ("active", "idle")
# The data group's converters and trees through idle: the converter's input followers still
# hang on vcc, and deser_clk still clocks every tree. demux14 draws nothing there, since
# each of its devices hangs on the data line that the shunt holds at gnd.
IDLE_CHAIN = ("c2c", "deser18")
IDLE_CLOCK_EDGE = 30e-12     # the clock c2c's output edge
IDLE_CLOCK_OHM = 100         # the clock c2c's output stage
IDLE_SETTLE = 2e-9
IDLE_WINDOW = 8e-9           # one period of ck125, in which every tree clock repeats
IDLE_STEP = 5e-12
POWER_ECHO = re.compile(r"^power_(vcc|vddl)_current = (\S+)$")

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")

# One lock for every line the bench prints
OUTPUT = threading.Lock()


def write_line(text):
    """Write one whole line, so that the lines of the bench's threads never mix."""
    with OUTPUT:
        sys.stdout.write(text + "\n")
        sys.stdout.flush()


def say(text):
    write_line(f"blocks: {text}")


class Ledger:
    """CPU seconds of the scripts reaped so far, so that the rest of the children's are decks."""

    def __init__(self):
        self.lock = threading.Lock()
        self.scripts = 0.0

    def reap(self, process):
        """Wait for a script and count its CPU seconds with those of the runs it waited for."""
        # Wait without reaping, then reap and count in one step, so that decks() never
        # sees the script's seconds in the children's total before they are counted here.
        os.waitid(os.P_PID, process.pid, os.WEXITED | os.WNOWAIT)
        with self.lock:
            _, status, usage = os.wait4(process.pid, 0)
            seconds = usage.ru_utime + usage.ru_stime
            self.scripts += seconds
        process.returncode = os.waitstatus_to_exitcode(status)
        return seconds

    def decks(self):
        """CPU seconds of the decks that this process ran and reaped itself."""
        with self.lock:
            return cpu_seconds() - self.scripts


LEDGER = Ledger()


# Figures printed by other scripts

def read_figures(text, source):
    """Return {name: value} of the `name = number` lines of a script's output.

    A line that names a figure must hold one finite number, and no name may come twice.
    """
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.group(1), match.group(2).strip()
        if not NUMBER.match(value):
            raise BenchError(f"{source}: figure {name} is not a number: {value!r}")
        if name in figures:
            raise BenchError(f"{source}: figure {name} is printed twice")
        figures[name] = float(value)
    return figures


def needed(figures, names, source):
    """Return the named figures, or raise naming every missing one."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{source} printed no {', '.join(missing)}")
    return {name: figures[name] for name in names}


class Script:
    """Figures, CPU seconds and failure (None if it passed) of one script run."""

    def __init__(self, figures, seconds, failure=None):
        self.figures = figures
        self.seconds = seconds
        self.failure = failure

    def checked(self):
        """The figures of a script that passed; raise on a failed one."""
        if self.failure:
            raise BenchError(self.failure)
        return self.figures


def run_script(command, folder, environment, source, allowed=(0,), ledger=LEDGER):
    """Run a bench or model script in its own folder; a failure is returned, not raised.

    A script that exits with a code outside allowed keeps the figures it printed. One whose
    figure lines can't be read keeps none.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # Keep the log beside the folder, since a bench may clear logs inside its own.
    log = folder.with_name(folder.name + ".log")
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=ROOT, env=environment, stdout=handle,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        seconds = ledger.reap(process)
    text = log.read_text(errors="replace")
    try:
        figures = read_figures(text, source)
    except BenchError as error:
        return Script({}, seconds, f"{error} ({log})")
    if process.returncode not in allowed:
        tail = " | ".join(text.strip().splitlines()[-3:])
        return Script(figures, seconds,
                      f"{source} exited with {process.returncode} ({log}): {tail}")
    return Script(figures, seconds)


def per_slicer(figures, name, source):
    """Seven values of a slicer figure, as name0..name6 or one name for every slicer."""
    if all(f"{name}{k}" in figures for k in range(SLICERS)):
        return [figures[f"{name}{k}"] for k in range(SLICERS)]
    if name in figures:
        return [figures[name]] * SLICERS
    raise BenchError(f"{source} printed neither {name} nor {name}0 to {name}{SLICERS - 1}")


def run_part(arguments, folder, name, ledger=LEDGER):
    """Run one block bench as a part of this one, in its own folder."""
    environment = dict(os.environ, SIGNOFF_HEADER=str(arguments.header),
                       SIGNOFF_NETLIST=str(arguments.netlist), SIGNOFF_CORNER=arguments.corner,
                       SIGNOFF_DIR=str(folder / name))
    say(f"{name} part started")
    return run_script([sys.executable] + PART_COMMANDS[name], folder / name, environment,
                      f"{name} part", ledger=ledger)


def relayed(part, figures):
    """A part's figures as this bench prints them, each name behind the part's prefix.

    A part's own cpu_seconds goes out as PART_cpu_s, since this bench's cpu_seconds already
    holds it and each bench's CPU is counted once.
    """
    return [f"{part}_{'cpu_s' if name == 'cpu_seconds' else name} = {value:.10g}"
            for name, value in figures.items()]


def loop_figures(iir):
    """Trim code, peaking, the loop band at full code and the loop's gain and phase at 8 GHz
    for every trim code."""
    trim = int(needed(iir, ["trim_code"], "iir part")["trim_code"])
    loop_names = [f"loop_gain_t{k}" for k in range(TRIM_CODES)]
    loop_names += [f"loop_phase_deg_t{k}" for k in range(TRIM_CODES)]
    loop = needed(iir, loop_names + ["peaking_db", "loop_gain_band_max"], "iir part")
    return {
        "trim": trim,
        "peaking_db": loop["peaking_db"],
        "loop_band_max": loop["loop_gain_band_max"],
        "loop_gain": [loop[f"loop_gain_t{k}"] for k in range(TRIM_CODES)],
        "loop_phase_deg": [loop[f"loop_phase_deg_t{k}"] for k in range(TRIM_CODES)],
    }


def slicer_figures(slicer):
    """DAC transfer of each slicer."""
    return {
        "dac_gain_mv": per_slicer(slicer, "dac_gain_mv", "slicer part"),
        "dac_offset_mv": per_slicer(slicer, "dac_offset_mv", "slicer part"),
        "dac_full_scale_mv": min(per_slicer(slicer, "dac_full_scale_mv", "slicer part")),
    }


def bias_figures(bias):
    """Settling time of the bias lines."""
    return {"settle_ns": needed(bias, ["settle_ns"], "bias part")["settle_ns"]}


def level_pwl(levels, start, ui=UNIT_INTERVAL, edge=TX_EDGE):
    """(time, value) points of symbol levels with linear edges centred on the UI boundaries."""
    levels = np.asarray(levels, dtype=float)
    points = [(0.0, 0.0)]
    previous = 0.0
    for k, level in enumerate(list(levels) + [0.0]):
        if level == previous:
            continue
        boundary = start + k * ui
        points.append((boundary - edge / 2, previous))
        points.append((boundary + edge / 2, level))
        previous = level
    return np.array(points)


def write_source(path, name, positive, negative, points, ac=0):
    """PWL source about its common-mode node, at zero differential in an operating point."""
    text = [f"* {name}", f"{name} {positive} {negative} dc 0 ac {ac} pwl("]
    text += [f"+ {time:.9e} {value:.6e}" for time, value in points]
    text.append("+ )")
    Path(path).write_text("\n".join(text) + "\n")


def write_transmitter(folder, levels, prefix):
    """Open-circuit sources of both lines about ground, levels in volts."""
    points = level_pwl(levels, LAUNCH)
    half = points.copy()
    half[:, 1] = TX_SOURCE_GAIN * points[:, 1] / 2
    write_source(folder / f"{prefix}p.spice", "vtxp", "txp_source", "0", half, ac=0.5)
    half[:, 1] *= -1
    write_source(folder / f"{prefix}n.spice", "vtxn", "txn_source", "0", half, ac=-0.5)


def code_sources(feedforward, feedback, trim):
    """Bench sources of the tap, trim and calibration codes, each bit at vddl or 0."""
    def level(code, bit):
        return "{vddl}" if code >> bit & 1 else "0"
    lines = [f"vff{bit} ff{bit} 0 dc {level(feedforward, bit)}" for bit in range(TAP_BITS)]
    lines += [f"vfb{bit} fb{bit} 0 dc {level(feedback, bit)}" for bit in range(TAP_BITS)]
    lines += [f"vtrim{bit} trim{bit} 0 dc {level(trim, bit)}" for bit in range(4)]
    lines.append("vcal cal 0 dc 0")
    return "\n".join(lines)


def balanced_heated_op(pairs):
    """Control lines of a heated operating point whose balanced nets must stay balanced.

    Each op of the rounds starts afresh, and one can land on another solution after gmin
    stepping (0.54 V across y was seen at tt). The rounds go on until the temperatures agree
    with the last solution, but that solution may itself be the stray one, so up to
    HEATED_REPEATS further heated operating points run while the pairs stay unbalanced, and
    the deck prints what is left for the bench to check. The first solves gmin stepping
    first and the repeats plain Newton first (see PLAIN_FIRST).
    """
    total = " + ".join(f"abs(v({positive}) - v({negative}))" for positive, negative in pairs)
    return [GMIN_FIRST, "heated_op", f"let imbalance = {total}",
            f"repeat {HEATED_REPEATS}", f"if imbalance < {BALANCE_LIMIT:g}", "break", "end",
            "echo heated_op_repeated = 1", PLAIN_FIRST, "heated_op", f"let imbalance = {total}",
            "end", BALANCE_ECHO]


def balanced_checks(deck):
    """How many balanced heated operating points a deck's control block holds."""
    return deck.count(f"\n{BALANCE_ECHO}\n")


def checked_balance(log, count, deck):
    """Raise unless the deck printed count imbalances, each within BALANCE_LIMIT.

    Returns how many sets of rounds were run again.
    """
    values = [float(value) for value in
              re.findall(r"^heated_imbalance = (\S+)", log, re.M)]
    if len(values) != count:
        raise BenchError(f"{deck} printed {len(values)} heated imbalances, not {count}")
    for value in values:
        if not 0 <= value <= BALANCE_LIMIT:
            raise BenchError(f"{deck}: a heated operating point at zero differential leaves "
                             f"{value * 1e3:.4g} mV across its balanced nets")
    return len(re.findall(r"^heated_op_repeated = 1", log, re.M))


def front_end_deck(header, netlist, ports, prefix, case, tstop):
    """Transmitter, channel, pads, rx_term, iir, iir_delay, both sbuf and the slicer input stand-ins.

    The transmitter is coupled through the lane's board capacitors, so the pads find their
    own level. The heated operating point solves at the case's codes with the transmitter at
    zero differential, and the pulse runs from there. The main case also prints the pads'
    and the summer's common mode and the noise at the slicer input.
    """
    name, (feedforward, feedback, trim) = case
    instances = afe_instances(ports)
    bias = afe_instance("xbias", instances, ports)
    decap = afe_instance("xdecap", instances, ports)
    term = afe_instance("xterm", instances, ports)
    iir = afe_instance("xiir", instances, ports)
    delay = afe_instance("xdelay", instances, ports)
    buffers = "\n".join(afe_instance(f"xsbuf{phase}", instances, ports) for phase in (0, 1))
    stand_ins = "".join(f"xslicer_input0_{k} s0p s0n vcc 0 slicer_input\n" for k in range(4))
    stand_ins += "".join(f"xslicer_input1_{k} s1p s1n vcc 0 slicer_input\n" for k in range(3))

    control = balanced_heated_op(FRONT_END_PAIRS)
    if name == "main":
        control += [
            "let padcm = v(padp)", "let summer = (v(yp) + v(yn)) / 2",
            "echo pad_cm = $&padcm", "echo summer_cm = $&summer",
            "* Read the noise at the slicer input at the case's codes. At the preset",
            "* feed-forward code the heated operating point lands on unbalanced states.",
            f"noise v(s0p,s0n) vtxp dec 20 1e7 {2 / UNIT_INTERVAL:.4g}",
            "* The integrated noise is the current plot after the analysis.",
            "let noise_total = onoise_total",
            "echo noise_total = $&noise_total", "destroy all"]
    control += ["save v(padp) v(padn) v(yp) v(yn) v(s0p) v(s0n) v(s1p) v(s1n)",
                f"tran {MAX_STEP:.1e} {tstop:.4e} 0 {MAX_STEP:.1e}",
                "let x = v(padp) - v(padn)", "let y = v(yp) - v(yn)",
                "let s0 = v(s0p) - v(s0n)", "let s1 = v(s1p) - v(s1n)",
                f"wrdata {name}.txt x y s0 s1"]
    return f"""* Delquar blocks bench, front end, {name}
.include {header}
.include {netlist}
.include {ROOT}/channel/channel.spice
.include {ROOT}/channel/pads.spice
.include {ROOT}/lane/package.spice
.include {ROOT}/benches/lane/loads.spice

* supplies
vboard board 0 {{vdd}}
xpackage board vcc 0 package
vlow low 0 {{vddl}}
rlow low vddl 0.5

* bench transmitter, 50 ohm a line, coupled on the board as in the lane
.include {prefix}p.spice
.include {prefix}n.spice
rtxp txp_source txp_coupled 50
rtxn txn_source txn_coupled 50
ctxp txp_coupled txp {COUPLING_CAPACITANCE}
ctxn txn_coupled txn {COUPLING_CAPACITANCE}
xpads_far txp txn 0 pads
xchannel txp txn padp padn 0 channel
xpads_near padp padn 0 pads

* codes
{code_sources(feedforward, feedback, trim)}

* front end
{bias}
{decap}
{term}
{iir}
{delay}
{buffers}
{stand_ins}{front_end_wire_loads()}

.control
{chr(10).join(control)}
quit
.endc
.end
"""


def echoed(log, name):
    match = re.search(rf"^{name} = (\S+)", log, re.M)
    if not match:
        raise BenchError(f"the deck printed no {name}")
    return float(match.group(1))


# Sampled responses

def sampled(wave, name, count, start=LAUNCH):
    """The vector at 16 samples a UI from start, less its value before the launch."""
    t = wave["time"]
    grid = start + np.arange(count) * SAMPLE_STEP
    if grid[-1] > t[-1]:
        raise BenchError(f"{name} ends at {t[-1] * 1e9:.3f} ns, before {grid[-1] * 1e9:.3f} ns")
    baseline = np.interp(start - TX_EDGE, t, wave[name])
    return np.interp(grid, t, wave[name]) - baseline


def delayed(signal, delays):
    """Matrix whose column j is signal delayed by delays[j] samples, zero before the start."""
    signal = np.asarray(signal, dtype=float)
    matrix = np.zeros((signal.size, len(delays)))
    for column, delay in enumerate(delays):
        matrix[delay:, column] = signal[:signal.size - delay]
    return matrix


def regularised_fit(blocks, targets, taps, smoothing):
    """Least squares kernel over stacked (matrix, target) pairs with a second-difference penalty."""
    matrix = np.vstack(blocks)
    target = np.concatenate(targets)
    scale = np.linalg.norm(matrix, 2)
    difference = np.diff(np.eye(taps), n=2, axis=0)
    system = np.vstack([matrix, smoothing * scale * difference])
    right = np.concatenate([target, np.zeros(difference.shape[0])])
    kernel, *_ = np.linalg.lstsq(system, right, rcond=None)
    return kernel


def fit_loop_kernel(main, response, taps=LOOP_TAPS, smoothing=0.02, limit=0.0):
    """Strictly causal kernel L with u - main = L * response (L[0] = 0).

    main is the summer's linear drive and response its output y. With a summer limit X
    (volts, 0 for linear) the summer's sum is u = X atanh(y / X), so y must stay inside X.
    """
    main = np.asarray(main, dtype=float)
    response = np.asarray(response, dtype=float)
    if main.shape != response.shape or main.ndim != 1 or main.size <= 2 * taps:
        raise ValueError("the main and loop responses must be equal, long, one-dimensional")
    if not (np.all(np.isfinite(main)) and np.all(np.isfinite(response))):
        raise ValueError("a response holds a value that is not finite")
    if np.max(np.abs(response)) == 0:
        raise ValueError("the loop response is empty")
    if not (np.isfinite(limit) and limit >= 0):
        raise ValueError(f"summer limit {limit} V is not a finite X >= 0")
    linear = response
    if limit > 0:
        if np.max(np.abs(response)) >= limit:
            raise ValueError(f"the loop response reaches {np.max(np.abs(response)) * 1e3:.1f} mV, "
                             f"outside the summer limit of {limit * 1e3:.1f} mV")
        linear = limit * np.arctanh(response / limit)
    kernel = regularised_fit([delayed(response, range(1, taps + 1))], [linear - main],
                             taps, smoothing)
    return np.concatenate([[0.0], kernel])


def fit_fir(inputs, outputs, taps=SBUF_TAPS, smoothing=0.005):
    """Causal kernel h with output = h * input, fitted over every (input, output) pair."""
    blocks, targets = [], []
    for x, y in zip(inputs, outputs):
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
        if x.shape != y.shape or x.ndim != 1 or x.size <= 2 * taps:
            raise ValueError("buffer input and output must be equal, long, one-dimensional")
        blocks.append(delayed(x, range(taps)))
        targets.append(y)
    if not blocks:
        raise ValueError("no buffer responses to fit")
    return regularised_fit(blocks, targets, taps, smoothing)


def recursion(drive, loop, limit=0.0):
    """y[n] = X tanh(u[n] / X), u[n] = drive[n] + sum over m >= 1 of loop[m] y[n - m].

    X is the summer limit in volts, and 0 gives the linear recursion; this is the model's
    own summer (model/response.py).
    """
    if not (np.isfinite(limit) and limit >= 0):
        raise ValueError(f"summer limit {limit} V is not a finite X >= 0")
    return summer_recursion(drive, loop, limit)


def bit_sum(kernels, code):
    """Sum of the per-bit kernels of the bits set in a tap code."""
    total = np.zeros(max(len(kernel) for kernel in kernels))
    for bit, kernel in enumerate(kernels):
        if code >> bit & 1:
            total[:len(kernel)] += kernel
    return total


def model_pulse(main, feedforward_bits, loop_bits, feedforward, feedback, limit=0.0):
    """The model's equaliser output for one +1 symbol at a tap code pair, bits superposed."""
    drive = np.asarray(main, dtype=float) + bit_sum(feedforward_bits, feedforward)[:len(main)]
    return recursion(drive, bit_sum(loop_bits, feedback), limit)


def model_burst(pulse_drive, loop, symbols, count, limit=0.0):
    """The model's output for symbols one UI apart, launched from sample 0."""
    drive = np.zeros(count)
    for k, symbol in enumerate(symbols):
        start = k * SAMPLES_PER_UI
        if start >= count:
            break
        span = min(len(pulse_drive), count - start)
        drive[start:start + span] += symbol * pulse_drive[:span]
    return recursion(drive, loop, limit)


def pulse_error_pct(model, transistor):
    """Largest difference of two pulse responses, in percent of the transistor peak."""
    model = np.asarray(model, dtype=float)
    transistor = np.asarray(transistor, dtype=float)
    if model.shape != transistor.shape or model.size == 0:
        raise ValueError("pulse responses differ in length or are empty")
    peak = np.max(np.abs(transistor))
    if not peak > 0:
        raise ValueError("the transistor pulse response is empty")
    return float(np.max(np.abs(model - transistor)) / peak * 100)


def burst_error_pct(model, transistor):
    """RMS difference of two bursts, in percent of the transistor burst's peak-to-peak swing."""
    model = np.asarray(model, dtype=float)
    transistor = np.asarray(transistor, dtype=float)
    if model.shape != transistor.shape or model.size == 0:
        raise ValueError("bursts differ in length or are empty")
    swing = np.ptp(transistor)
    if not swing > 0:
        raise ValueError("the transistor burst does not move")
    return float(np.sqrt(np.mean((model - transistor) ** 2)) / swing * 100)


# Sampling instant of the slicers

def step_levels(offsets, amplitude):
    """Per clock period a rise at the offset from the period start and a fall one UI later."""
    points = [(0.0, -amplitude)]
    for n, offset in enumerate(offsets):
        edge = CLOCK_DELAY + (n + WARMUP_PERIODS) * CLOCK_PERIOD + offset
        points += [(edge - TX_EDGE / 2, -amplitude), (edge + TX_EDGE / 2, amplitude),
                   (edge + UNIT_INTERVAL - TX_EDGE / 2, amplitude),
                   (edge + UNIT_INTERVAL + TX_EDGE / 2, -amplitude)]
    return np.array(points)


def sampling_deck(header, netlist, ports, summer_cm):
    """Clock tree and every slicer, fed through both sbuf from 50 ohm data sources."""
    instances = afe_instances(ports)
    tree = afe_instance("xclock", instances, ports)
    slicers = []
    for k in range(SLICERS):
        name = f"xslicer{k}"
        if name not in instances:
            raise BenchError(f"the front end has no instance {name}")
        cell, nets = instances[name]
        # Tie every threshold code to 0, so that each slicer decides at its own offset.
        codes = {port: "0" for port in nets if re.fullmatch(r"dac\d", port)}
        slicers.append(afe_instance(name, instances, ports, codes))
        slicers.append(f"xnext{k} {nets['qp']} {nets['qn']} vcc 0 next_input wire=15f")
    buffers = "\n".join(afe_instance(f"xsbuf{phase}", instances, ports,
                                      {"inp": f"y{phase}p", "inn": f"y{phase}n"})
                         for phase in (0, 1))
    bias = afe_instance("xbias", instances, ports)
    decap = afe_instance("xdecap", instances, ports)
    tstop = CLOCK_DELAY + (len(STEP_OFFSETS) + WARMUP_PERIODS + 1) * CLOCK_PERIOD
    # Give each clock line dc 0, its sine's offset, so that both sit at the rail in the op.
    clock_p = f"dc 0 sin(0 {CLOCK_AMPLITUDE} {1 / CLOCK_PERIOD:.6e} {CLOCK_DELAY:.4e} 0 0)"
    clock_n = f"dc 0 sin(0 {-CLOCK_AMPLITUDE} {1 / CLOCK_PERIOD:.6e} {CLOCK_DELAY:.4e} 0 0)"
    probes = " ".join(["v(ckinp)", "v(ckinn)", "v(s0p)", "v(s0n)", "v(s1p)", "v(s1n)"] +
                      [f"v(q{k}p) v(q{k}n)" for k in range(SLICERS)])
    return f"""* Delquar blocks bench, slicer sampling instant
.include {header}
.include {netlist}
.include {ROOT}/lane/package.spice
.include {ROOT}/benches/lane/loads.spice

* supplies
vboard board 0 {{vdd}}
xpackage board vcc 0 package
vlow low 0 {{vddl}}
rlow low vddl 0.5

* bench clock about the die rail, 50 ohm a line
* Hold the clock balanced until its first rising crossing, as the lane does.
vckp ckp_source vcc {clock_p}
vckn ckn_source vcc {clock_n}
rckp ckp_source ckinp 50
rckn ckn_source ckinn 50

* data into each slicer buffer at the summer's common mode, 50 ohm a line
vdata_cm datacm 0 dc {summer_cm:.4f}
.include data0p.spice
.include data0n.spice
.include data1p.spice
.include data1n.spice
rd0p d0p_source y0p 50
rd0n d0n_source y0n 50
rd1p d1p_source y1p 50
rd1n d1n_source y1n 50

* blocks
{bias}
{decap}
{buffers}
{tree}
xnextd ckdp ckdn vcc 0 next_input wire=20f
{chr(10).join(slicers)}
{front_end_wire_loads(SAMPLING_WIRES)}

.control
* Solve the device temperatures with the clock at its common mode and the data at zero
* differential, then run from the sources' waveforms.
{chr(10).join(balanced_heated_op(SAMPLING_PAIRS))}
save {probes}
tran {SAMPLING_STEP:.0e} {tstop:.4e} 0 {SAMPLING_STEP:.0e}
let clock = v(ckinp) - v(ckinn)
let s0 = v(s0p) - v(s0n)
let s1 = v(s1p) - v(s1n)
{chr(10).join(f"let q{k} = v(q{k}p) - v(q{k}n)" for k in range(SLICERS))}
wrdata sampling.txt clock s0 s1 {" ".join(f"q{k}" for k in range(SLICERS))}
quit
.endc
.end
"""


def write_data_sources(folder):
    """Step trains for both phases, the phase-1 train half a clock period later."""
    for phase in (0, 1):
        points = step_levels(STEP_OFFSETS, STEP_AMPLITUDE)
        points[1:, 0] += phase * UNIT_INTERVAL
        half = points.copy()
        half[:, 1] = TX_SOURCE_GAIN * points[:, 1] / 2
        write_source(folder / f"data{phase}p.spice", f"vd{phase}p", f"d{phase}p_source", "datacm",
                     half)
        half[:, 1] *= -1
        write_source(folder / f"data{phase}n.spice", f"vd{phase}n", f"d{phase}n_source", "datacm",
                     half)


def crossings(t, volts, rising):
    """Interpolated zero crossings of a waveform in one direction."""
    sign = np.sign(volts)
    if rising:
        index = np.nonzero((sign[:-1] < 0) & (sign[1:] >= 0))[0]
    else:
        index = np.nonzero((sign[:-1] > 0) & (sign[1:] <= 0))[0]
    fraction = -volts[index] / (volts[index + 1] - volts[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def sampling_instant(edges, rises, bits):
    """Delay from the bench edge at which a rising data crossing stops reaching the decision.

    bits[n] is the decision at edges[n] on data that rose at rises[n] and fell one UI later,
    so the decision is 1 while the rise comes before the sampling instant.
    """
    edges, rises = (np.asarray(a, dtype=float) for a in (edges, rises))
    bits = np.asarray(bits).astype(int)
    if not edges.size == rises.size == bits.size or edges.size < 4:
        raise ValueError("edges, crossings and decisions must be equal in count and at least four")
    delays = rises - edges
    order = np.argsort(delays)
    delays, bits = delays[order], bits[order]
    # An early rise whose fall also came before the instant reads 0 too, so take the 1-to-0 step.
    falls = np.flatnonzero((bits[:-1] == 1) & (bits[1:] == 0))
    if falls.size != 1 or np.count_nonzero(bits[falls[0] + 1:]) != 0:
        raise ValueError(f"the decisions do not step once from 1 to 0 over the sweep: {bits}")
    j = falls[0]
    return float((delays[j] + delays[j + 1]) / 2)


def measure_sampling(wave):
    """Sampling delay of each phase from the bench clock crossing, averaged over its slicers."""
    t = wave["time"]
    rising = crossings(t, wave["clock"], True)
    falling = crossings(t, wave["clock"], False)
    delays = {}
    for phase, slicers, edges in ((0, PHASE0_SLICERS, rising), (1, PHASE1_SLICERS, falling)):
        edges = edges[edges > CLOCK_DELAY + (WARMUP_PERIODS - 0.25) * CLOCK_PERIOD]
        edges = edges[:len(STEP_OFFSETS)]
        if edges.size != len(STEP_OFFSETS):
            raise BenchError(f"the bench clock has {edges.size} phase-{phase} edges in the sweep")
        rises = crossings(t, wave[f"s{phase}"], True)
        # Pair every edge with the rise of its own period, about 15 ps after the source's.
        expected = edges + STEP_OFFSETS + 15e-12
        rise_of = rises[np.argmin(np.abs(rises[None, :] - expected[:, None]), axis=1)]
        if np.max(np.abs(rise_of - expected)) > 20e-12:
            raise BenchError(f"the phase-{phase} data crossings do not follow their sources")
        values = []
        for k in slicers:
            bits, undecided = decisions(t, wave[f"q{k}"], edges + CLOCK_PERIOD - 5e-12,
                                        DECISION_MARGIN)
            if undecided:
                raise BenchError(f"slicer {k} left {undecided} decisions undecided")
            values.append(sampling_instant(edges, rise_of, bits))
        delays[phase] = float(np.mean(values))
        say(f"phase {phase} samples {delays[phase] * 1e12:.1f} ps after the bench edge "
            f"(slicers {', '.join(f'{v * 1e12:.1f}' for v in values)} ps)")
    return delays


# Model parameter file

def vector_line(name, values):
    return name + " " + " ".join(f"{value:.6e}" for value in values)


def write_parameters(path, corner, trim, responses, blocks):
    """The model parameter file of one corner."""
    lines = [f"# Delquar model parameters from the blocks bench, corner {corner}",
             f"corner {corner}", f"samples_per_ui {SAMPLES_PER_UI}", f"trim {trim}",
             vector_line("main", responses["main"])]
    lines += [vector_line(f"feedforward_bit{bit}", responses["feedforward_bits"][bit])
              for bit in range(TAP_BITS)]
    lines += [vector_line(f"loop_bit{bit}", responses["loop_bits"][bit]) for bit in range(TAP_BITS)]
    lines += [vector_line("sbuf0", responses["sbuf"][0]), vector_line("sbuf1", responses["sbuf"][1]),
              f"sample_delay_ps0 {blocks['sample_delay'][0] * 1e12:.3f}",
              f"sample_delay_ps1 {blocks['sample_delay'][1] * 1e12:.3f}",
              vector_line("dac_gain_mv", blocks["dac_gain_mv"]),
              vector_line("dac_offset_mv", blocks["dac_offset_mv"]),
              f"dac_full_scale_mv {blocks['dac_full_scale_mv']:.3f}",
              f"noise_mv {blocks['noise_mv']:.4f}",
              f"bias_settle_ns {blocks['settle_ns']:.3f}",
              "twin_offset_mv 0", "datapath_offset_mv 0",
              "summer_limit_mv 0", "loop_fit_code -1", "loop_fit 0"]
    Path(path).write_text("\n".join(lines) + "\n")


def model_checks(folder, parameters, model, ledger=LEDGER):
    """The budget's horizontal margin and the training grid's shortfall at the trained codes.

    Returns their figures and the list of failures, so that the bench can print what it has
    before it fails.
    """
    environment = dict(os.environ)
    figures, failures = {}, []
    codes = [str(int(model["feedforward_code"])), str(int(model["feedback_code"]))]
    try:
        budget = run_script([sys.executable] + MODEL_COMMANDS["budget"] +
                            ["--parameters", str(parameters), "--codes"] + codes,
                            folder / "budget", environment, "budget", ledger=ledger)
        say(f"budget: {budget.seconds:.0f} CPU s")
        figures.update(needed(budget.checked(), ["hmargin_ui"], "budget"))
    except (BenchError, OSError) as error:
        failures.append(str(error))
    try:
        grid = run_script([sys.executable] + MODEL_COMMANDS["grid"] +
                          ["--parameters", str(parameters), "--out", str(folder / "grid"),
                           "--codes"] + codes, folder / "grid", environment, "training grid",
                          ledger=ledger)
        say(f"training grid: {grid.seconds:.0f} CPU s")
        figures.update(needed(grid.checked(), GRID_FIGURES, "training grid"))
    except (BenchError, OSError) as error:
        failures.append(str(error))
    return figures, failures


# Transistor responses

def pulse_kernels(folder, names, report=say):
    """Each pulse deck's y at 16 samples a UI from the launch, and the model's kernels.

    names are the pulse decks in folder, main and every tap bit among them. Returns y by
    name, the main response, the feed-forward bits, the loop kernels and the two sbuf
    kernels, which are fitted over every deck given.
    """
    count = RESPONSE_UI * SAMPLES_PER_UI
    waves = {name: read_wrdata(folder / f"{name}.txt", ["x", "y", "s0", "s1"]) for name in names}
    y = {name: sampled(wave, "y", count) for name, wave in waves.items()}
    main = y["main"]
    feedforward_bits = [y[f"ff_bit{bit}"] - main for bit in range(TAP_BITS)]
    loop_bits = [fit_loop_kernel(main, y[f"fb_bit{bit}"]) for bit in range(TAP_BITS)]
    sbuf = [fit_fir([y[name] for name in waves], [sampled(wave, f"s{phase}", count)
                                                  for wave in waves.values()])
            for phase in (0, 1)]
    for bit in range(TAP_BITS):
        loop = loop_bits[bit]
        report(f"feedback bit {bit}: loop kernel sums to {loop.sum():+.4f}, largest at sample "
               f"{int(np.argmax(np.abs(loop)))}; feed-forward bit sums to "
               f"{feedforward_bits[bit].sum() / main.sum():+.4f} of the main")
    return y, main, feedforward_bits, loop_bits, sbuf


def transistor_responses(arguments, folder, trim, pool=None, ledger=LEDGER):
    """Pulse responses, loop and buffer kernels, R7 checks and the sampling instant.

    The decks run in pool, which may hold other jobs of the bench, or in a pool of JOBS.
    """
    if pool is None:
        with ThreadPoolExecutor(max_workers=JOBS) as own:
            return transistor_responses(arguments, folder, trim, own, ledger)
    header = Path(arguments.header).resolve()
    netlist = Path(arguments.netlist).resolve()
    ports = subckt_ports(netlist.read_text())
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    unit = TX_FULL_SCALE / 3
    write_transmitter(folder, [unit], "pulse")
    burst_symbols = pam4.gray_symbols(pam4.prbs7(2 * BURST_SYMBOLS)).astype(float)
    write_transmitter(folder, burst_symbols * unit, "burst")
    pulse_stop = LAUNCH + RESPONSE_UI * UNIT_INTERVAL + 50e-12
    burst_stop = LAUNCH + (BURST_SYMBOLS + BURST_TAIL_UI) * UNIT_INTERVAL + 50e-12

    # Run one case a deck, because a second transient in one ngspice session can crash it.
    pulses = [("main", (0, 0, trim))]
    pulses += [(f"ff_bit{bit}", (1 << bit, 0, trim)) for bit in range(TAP_BITS)]
    pulses += [(f"fb_bit{bit}", (0, 1 << bit, trim)) for bit in range(TAP_BITS)]
    pulses += [(f"codes{a}", (a, b, trim)) for a, b in PULSE_CODES if (a, b) != (0, 0)]
    bursts = [(f"burst_{a}_{b}", (a, b, trim)) for a, b in BURST_CODES]
    cases = {name: ("pulse", pulse_stop, codes) for name, codes in pulses}
    cases.update({name: ("burst", burst_stop, codes) for name, codes in bursts})

    def run_checked(name, deck):
        # One job holds one ngspice, so the children's seconds over a deck are its own.
        before = ledger.decks()
        log = run_deck(folder, f"{name}.sp", deck, [f"{name}.txt"])
        repeated = checked_balance(log, balanced_checks(deck), name)
        if repeated:
            say(f"{name}: rounds run again {repeated} times to balance the heated op")
        say(f"{name}: {ledger.decks() - before:.1f} CPU s")
        return log

    def run(name):
        prefix, stop, codes = cases[name]
        say(f"running {name}")
        return run_checked(name, front_end_deck(header, netlist, ports, prefix, (name, codes), stop))

    def run_sampling(deck):
        return run_checked("sampling", deck)

    # Run the main pulse first: the sampling deck's data sits at the summer level it prints.
    started = ledger.decks()
    main_job = pool.submit(run, "main")
    futures = [pool.submit(run, name) for name in cases if name != "main"]
    try:
        main_log = main_job.result()
        pad_cm = echoed(main_log, "pad_cm")
        summer_cm = echoed(main_log, "summer_cm")
        noise = echoed(main_log, "noise_total")
        say(f"main pulse: pads at {pad_cm:.4f} V, summer at {summer_cm:.4f} V")
        write_data_sources(folder)
        say("running sampling")
        futures.append(pool.submit(run_sampling, sampling_deck(header, netlist, ports, summer_cm)))
        for future in futures:
            future.result()
    except BaseException:
        # Drop the queued decks, so that a failure ends the bench soon.
        for future in futures:
            future.cancel()
        raise
    say(f"{len(futures) + 1} response decks: {ledger.decks() - started:.0f} CPU s")

    count = RESPONSE_UI * SAMPLES_PER_UI
    y, main, feedforward_bits, loop_bits, sbuf = pulse_kernels(folder, [name for name, _ in pulses])

    # Hold the model's pulses against the transistors'.
    pulse_errors = {}
    for feedforward, feedback in PULSE_CODES:
        name = "main" if (feedforward, feedback) == (0, 0) else f"codes{feedforward}"
        model = model_pulse(main, feedforward_bits, loop_bits, feedforward, feedback)
        pulse_errors[(feedforward, feedback)] = pulse_error_pct(model, y[name])
    burst_errors = {}
    burst_count = (BURST_SYMBOLS + BURST_TAIL_UI) * SAMPLES_PER_UI
    for name, (feedforward, feedback, _) in bursts:
        wave = read_wrdata(folder / f"{name}.txt", ["x", "y", "s0", "s1"])
        transistor = sampled(wave, "y", burst_count)
        drive = main + bit_sum(feedforward_bits, feedforward)[:count]
        model = model_burst(drive, bit_sum(loop_bits, feedback), burst_symbols, burst_count)
        burst_errors[(feedforward, feedback)] = burst_error_pct(model, transistor)

    # Find each phase's sampling instant.
    wave = read_wrdata(folder / "sampling.txt",
                       ["clock", "s0", "s1"] + [f"q{k}" for k in range(SLICERS)])
    sample_delay = measure_sampling(wave)

    return {
        "main": main, "feedforward_bits": feedforward_bits, "loop_bits": loop_bits,
        "sbuf": sbuf, "pulse_errors": pulse_errors, "burst_errors": burst_errors,
        "sample_delay": sample_delay, "noise_mv": noise * 1e3,
    }


def collect(future, name, failures):
    """Print a finished part's figures under its prefix and return them, or None if it failed."""
    try:
        part = future.result()
    except Exception as error:  # a part that could not start fails like one that stopped
        failures.append(f"{name} part: {error}")
        return None
    say(f"{name} part: {part.seconds:.0f} CPU s, {len(part.figures)} figures"
        + (", failed" if part.failure else ""))
    for line in relayed(name, part.figures):
        write_line(line)
    if part.failure:
        failures.append(part.failure)
        return None
    return part.figures


def read_part(reader, figures, blocks, failures):
    """Add what a reader takes from a part's figures to blocks, or its failure to failures."""
    try:
        blocks.update(reader(figures))
    except BenchError as error:
        failures.append(str(error))


def run_blocks(arguments, folder, ledger=LEDGER):
    """Every step of the blocks bench: the parts, the responses and the model.

    Returns what it found and the list of failures. Each part runs to its end whatever the
    others do, and what needs a failed part is left out.
    """
    failures = []
    blocks, responses, model = {}, None, None
    # Start iir and bias at once, and the slicer in the first free job.
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        parts = {name: pool.submit(run_part, arguments, folder, name, ledger)
                 for name in ("iir", "bias", "slicer")}
        iir = collect(parts["iir"], "iir", failures)
        if iir is not None:
            read_part(loop_figures, iir, blocks, failures)
        if "trim" in blocks:
            say(f"trim code {blocks['trim']}, peaking {blocks['peaking_db']:.2f} dB")
            try:
                responses = transistor_responses(arguments, folder / "responses", blocks["trim"],
                                                 pool, ledger)
            except Exception as error:  # the other parts still run, so that their figures print
                failures.append(f"transistor responses: {error}")
        slicer = collect(parts["slicer"], "slicer", failures)
        bias = collect(parts["bias"], "bias", failures)
    if slicer is not None:
        read_part(slicer_figures, slicer, blocks, failures)
    if bias is not None:
        read_part(bias_figures, bias, blocks, failures)
    if failures or responses is None:
        return blocks, responses, model, failures

    say(f"DAC full scale {blocks['dac_full_scale_mv']:.1f} mV, bias settles in "
        f"{blocks['settle_ns']:.1f} ns")
    blocks["sample_delay"] = responses["sample_delay"]
    blocks["noise_mv"] = responses["noise_mv"]
    # Train through the chain's own model step, so that the step exists once. The import
    # sits here because the responses bench imports this module.
    from benches.refit import refit
    from benches.responses import model_run, model_step
    try:
        model, parameters, limit = model_step(folder, arguments.corner, blocks, responses,
                                              case="full", ledger=ledger)
        blocks["feedback_limit"] = limit
    except (BenchError, OSError) as error:
        failures.append(str(error))
        return blocks, responses, model, failures

    # Refine the model at the trained pair, then train once more on it (design review R19).
    trained = (int(model["feedforward_code"]), int(model["feedback_code"]))
    say(f"refit at the trained codes {trained[0]}/{trained[1]}")
    try:
        before = cpu_seconds()
        refined = refit(folder / "responses", trained, blocks["trim"], parameters,
                        folder / "refit", arguments.header, arguments.netlist)
        say(f"refit: {cpu_seconds() - before:.0f} CPU s, summer limit "
            f"{refined.summer_limit_mv:.0f} mV, loop fitted at code {refined.loop_fit_code}")
        responses["refit"] = refined
        first = model
        model = model_run(folder / "refined_model", refined.parameters, limit, blocks["trim"],
                          case="full", ledger=ledger)
        model["first_codes"] = trained
        say(f"first training {trained[0]}/{trained[1]} with {first['eye_height_mv']:.1f} mV, "
            f"on the refined model {int(model['feedforward_code'])}/"
            f"{int(model['feedback_code'])} with {model['eye_height_mv']:.1f} mV")
        checks, check_failures = model_checks(folder, refined.parameters, model, ledger=ledger)
        model.update(checks)
        failures += check_failures
    except (BenchError, OSError) as error:
        failures.append(str(error))

    # Read idle power at the trained codes at tt alone: its two operating points and the
    # deser power decks take about 150 CPU s, past the bench's line at every corner.
    if arguments.corner != IDLE_CORNER:
        say(f"idle power is read at {IDLE_CORNER} only")
        return blocks, responses, model, failures
    try:
        blocks["idle"] = idle_power(arguments, folder / "idle", kept_codes(model, blocks["trim"]))
    except Exception as error:  # the other figures still print
        failures.append(f"idle power: {error}")
    return blocks, responses, model, failures


# Idle power

def kept_code_nets(codes):
    """{rx_afe port: rail} of every code line at the kept codes; en is the bench's own net."""
    nets = {"en": "en", "cal": "0"}
    for name, width in (("ff", 5), ("fb", 5), ("trim", 4)):
        for bit, level in zip(range(width - 1, -1, -1), lane.code_bits(codes[name], width)):
            nets[f"{name}{bit}"] = lane.rail(level)
    for k in range(SLICERS):
        for position, level in zip(range(7, -1, -1), lane.threshold_bits(codes[f"threshold{k}"])):
            nets[f"dac{k}_{position}"] = lane.rail(level)
    return nets


def kept_codes(model, trim):
    """The trained codes that idle keeps: both taps, the trim and the seven DAC codes."""
    names = ["feedforward_code", "feedback_code"] + [f"dac_code{k}" for k in range(SLICERS)]
    missing = [name for name in names if name not in model]
    if missing:
        raise BenchError(f"the model printed no {', '.join(missing)}")
    codes = {"ff": int(model["feedforward_code"]), "fb": int(model["feedback_code"]),
             "trim": int(trim)}
    codes.update({f"threshold{k}": int(model[f"dac_code{k}"]) for k in range(SLICERS)})
    return codes


def power_deck(header, netlist, codes):
    """The whole front end at the kept codes, solved heated with en high and then low.

    The transmitter and the bench clock are quiet behind the lane's board capacitors, so
    the data sits at zero differential and the clock inputs at their common mode. The
    next-stage stand-ins hang on their own ammeter, since the deser chain's power counts
    its input stages.
    """
    ports = subckt_ports((ROOT / "afe" / "rx_afe.spice").read_text())
    if "rx_afe" not in ports:
        raise BenchError("the front end's netlist holds no rx_afe")
    nets = {port: port for port in ports["rx_afe"]}
    nets["gnd"] = "0"
    nets.update(kept_code_nets(codes))
    stand_ins = "".join(f"xnext{k} q{k}p q{k}n next_vcc 0 next_input wire=15f\n"
                        for k in range(SLICERS))
    readings = ["let front_vcc = -i(vboard) - i(vnext)", "let front_vddl = -i(vlow)",
                "echo power_vcc_current = $&front_vcc", "echo power_vddl_current = $&front_vddl"]
    control = ["heated_op active", *readings,
               "* Take the data group down and keep every code.",
               "alter ven dc = 0", "heated_op idle", *readings, "quit"]
    return f"""* Delquar blocks bench, front-end power in operation and idle
.include {header}
.include {netlist}
.include {ROOT}/afe/rx_afe.spice
.include {ROOT}/channel/pads.spice
.include {ROOT}/lane/package.spice
.include {ROOT}/benches/lane/loads.spice

* supplies, as in the lane
vboard board 0 {{vdd}}
xpackage board vcc 0 package
vlow low 0 {{vddl}}
rlow low vddl 0.5
ven en 0 dc {{vddl}}

* bench transmitter and clock, quiet, 50 ohm a line, coupled on the board
vtxp txp_source 0 dc 0
vtxn txn_source 0 dc 0
rtxp txp_source txp_coupled 50
rtxn txn_source txn_coupled 50
ctxp txp_coupled padp {COUPLING_CAPACITANCE}
ctxn txn_coupled padn {COUPLING_CAPACITANCE}
xpads padp padn 0 pads
vckp ckp_source 0 dc 0
vckn ckn_source 0 dc 0
rckp ckp_source ckp_coupled 50
rckn ckn_source ckn_coupled 50
cckp ckp_coupled ckinp {COUPLING_CAPACITANCE}
cckn ckn_coupled ckinn {COUPLING_CAPACITANCE}

* front end at the kept codes
{instance("xafe", "rx_afe", nets, ports)}

* next stages
vnext vcc next_vcc 0
{stand_ins}xnextd ckdp ckdn next_vcc 0 next_input wire=20f

.control
{chr(10).join(control)}
.endc
.end
"""


def idle_chain_deck(header, netlist):
    """One data c2c into one deser18 with the data group down, the tree clocked by deser_clk.

    The converter's data line sits at gnd, as the shunt holds it, and its inputs at vcc,
    where demux14's loads leave them with no tail current. Each cell has its own supply
    source, so that each draw is read alone.
    """
    period = 1 / 2e9
    clock = (f"pulse(0 {{vddl}} 0.1n {IDLE_CLOCK_EDGE:.3g} {IDLE_CLOCK_EDGE:.3g} "
             f"{period / 2 - IDLE_CLOCK_EDGE:.4g} {period:.4g})")
    outputs = " ".join(f"q{k}" for k in range(8))
    tstop = IDLE_SETTLE + IDLE_WINDOW + 0.1e-9
    return f"""* Delquar blocks bench, data-group converter and tree through idle
.include {header}
.include {netlist}

* supplies, one a cell
vsupply vcc 0 {{vdd}}
vconverter_low converter_low 0 {{vddl}}
vtree_low tree_low 0 {{vddl}}
vclock_low clock_low 0 {{vddl}}

* 2 GHz CMOS clock as the clock c2c drives it
vclock ck2_source 0 dc 0 {clock}
rclock ck2_source ck2 {IDLE_CLOCK_OHM}
xdivider ck2 ck1g ck500 ck250 ck125 clock_low 0 deser_clk

* data converter and tree
xconverter vcc vcc d 0 vcc converter_low 0 c2c
xtree d ck2 ck1g ck500 ck250 {outputs} tree_low 0 deser18

.control
heated_op
save i(vsupply) i(vconverter_low) i(vtree_low)
tran {IDLE_STEP:.0e} {tstop:.4g} 0 {IDLE_STEP:.0e}
let converter_vcc = -i(vsupply)
let converter_vddl = -i(vconverter_low)
let tree_vddl = -i(vtree_low)
wrdata idle_chain.txt converter_vcc converter_vddl tree_vddl
quit
.endc
.end
"""


def idle_chain_powers(wave, supplies):
    """{c2c, deser18: watts} per instance through idle, over the window of whole ck125 periods."""
    start, stop = IDLE_SETTLE, IDLE_SETTLE + IDLE_WINDOW
    currents = {name: lane.window_mean(wave["time"], wave[name], start, stop)
                for name in ("converter_vcc", "converter_vddl", "tree_vddl")}
    # Allow a microampere of the solver's noise on a quiet rail.
    returning = [name for name, value in currents.items() if value < -1e-6]
    if returning:
        raise BenchError(f"idle chain: {', '.join(returning)} returns current")
    current = {name: max(value, 0.0) for name, value in currents.items()}
    return {"c2c": supplies[0] * current["converter_vcc"] + supplies[1] * current["converter_vddl"],
            "deser18": supplies[1] * current["tree_vddl"]}


def idle_chain(arguments, folder, supplies):
    """Per-instance power of the data-group converter and tree through idle."""
    run_deck(folder, "idle_chain.cir", idle_chain_deck(arguments.header, arguments.netlist),
             outputs=("idle_chain.txt",))
    wave = read_wrdata(folder / "idle_chain.txt", ("converter_vcc", "converter_vddl", "tree_vddl"))
    return idle_chain_powers(wave, supplies)


def mode_power(lines, supplies):
    """{vcc, vddl: watts} that one mode of the power deck echoed."""
    found = {}
    for line in lines:
        match = POWER_ECHO.match(line.strip())
        if match:
            if match.group(1) in found:
                raise BenchError(f"the power deck echoed {match.group(1)} twice in one mode")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"unreadable power line: {line.strip()}") from None
    missing = [rail for rail in ("vcc", "vddl") if rail not in found]
    if missing:
        raise BenchError(f"the power deck echoed no {' or '.join(missing)} current")
    if not all(np.isfinite(value) for value in found.values()):
        raise BenchError(f"the power deck echoed currents that are not numbers: {found}")
    return {"vcc": supplies[0] * found["vcc"], "vddl": supplies[1] * found["vddl"]}


def idle_share(front_end, blocks, chain):
    """(idle power over active power in %, idle watts, active watts).

    front_end holds the front end's {vcc, vddl} power in each mode, blocks the deser
    blocks' power per instance in operation and chain the data-group converter's and
    tree's per instance through idle. Active is the front end in operation and every deser
    instance; idle is the front end with en low, the deser blocks that run through it, and
    every converter and tree of the data group as they sit there.
    """
    totals = {}
    for mode in POWER_MODES:
        rails = front_end.get(mode)
        if rails is None or set(rails) != {"vcc", "vddl"}:
            raise BenchError(f"no front-end power in {mode}")
        if not all(np.isfinite(value) for value in rails.values()) or rails["vcc"] <= 0:
            raise BenchError(f"the front end's power in {mode} is {rails}")
        # Allow a microwatt of the solver's noise on the quiet code rail.
        if rails["vddl"] < -1e-6:
            raise BenchError(f"the front end's vddl returns power in {mode}")
        totals[mode] = rails["vcc"] + max(rails["vddl"], 0.0)
    if totals["idle"] >= totals["active"]:
        raise BenchError(f"the front end draws {totals['idle'] * 1e3:.2f} mW with en low against "
                         f"{totals['active'] * 1e3:.2f} mW in operation")
    # Check the deser powers as the energy sum does.
    _, parts = lane.slice_energy({"lane_vcc": totals["active"], "lane_vddl": 0.0}, blocks)
    active = sum(parts.values())
    if set(chain) != set(IDLE_CHAIN):
        raise BenchError(f"idle chain powers {sorted(chain)}, not {', '.join(IDLE_CHAIN)}")
    if not all(np.isfinite(value) and value >= 0 for value in chain.values()):
        raise BenchError(f"idle chain powers {chain}")
    idle = totals["idle"] + sum(count * blocks[name] for name, count in IDLE_INSTANCES.items())
    idle += sum(lane.DESER_INSTANCES[name] * chain[name] for name in IDLE_CHAIN)
    return 100 * idle / active, idle, active


def idle_power(arguments, folder, codes):
    """Idle and active power of the slice at the kept codes, with their parts."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    supplies = lane.header_supplies(arguments.header)
    say("front-end power: heated operating points with en high, then low")
    before = cpu_seconds()
    deck = power_deck(arguments.header, arguments.netlist, codes)
    front_end = run_modes(folder, "power.cir", deck, POWER_MODES,
                          lambda mode, lines: mode_power(lines, supplies))
    say(f"the power deck took {cpu_seconds() - before:.0f} CPU s")
    say("data-group converter and tree with the data group down")
    before = cpu_seconds()
    chain = idle_chain(arguments, folder, supplies)
    say(f"the idle chain deck took {cpu_seconds() - before:.0f} CPU s")
    say("deser chain power from the short runs of each block at its own rate")
    before = cpu_seconds()
    blocks = lane.deser_powers(arguments, folder / "deser")
    deser_cpu = cpu_seconds() - before
    share, idle, active = idle_share(front_end, blocks, chain)
    say(f"the deser power decks took {deser_cpu:.0f} CPU s")
    return {"share_pct": share, "idle": idle, "active": active, "front_end": front_end,
            "blocks": blocks, "chain": chain, "deser_cpu": deser_cpu}


def print_idle(idle):
    """Idle power over active power, and the parts of each sum."""
    front_end, blocks = idle["front_end"], idle["blocks"]
    for mode in POWER_MODES:
        say(f"front end in {mode}: vcc {front_end[mode]['vcc'] * 1e3:.2f} mW, vddl "
            f"{front_end[mode]['vddl'] * 1e3:.3f} mW")
    say("deser blocks in operation: " + ", ".join(
        f"{name} {lane.DESER_INSTANCES[name]} x {blocks[name] * 1e3:.3f} mW"
        for name in lane.DESER_INSTANCES))
    running = [f"{name} {count} x {blocks[name] * 1e3:.3f} mW"
               for name, count in IDLE_INSTANCES.items()]
    down = [f"{name} {lane.DESER_INSTANCES[name]} x {idle['chain'][name] * 1e3:.4f} mW with the "
            "data group down" for name in IDLE_CHAIN]
    say("through idle: " + ", ".join(running + down))
    for mode in POWER_MODES:
        for rail in ("vcc", "vddl"):
            print(f"power_front_end_{mode}_{rail}_mw = {front_end[mode][rail] * 1e3:.4f}")
    for name, watts in blocks.items():
        print(f"power_deser_{name}_mw = {watts * 1e3:.4f}")
    for name in IDLE_CHAIN:
        print(f"power_idle_{name}_mw = {idle['chain'][name] * 1e3:.5f}")
    print(f"power_active_mw = {idle['active'] * 1e3:.3f}")
    print(f"power_idle_mw = {idle['idle'] * 1e3:.3f}")
    print(f"idle_power_pct = {idle['share_pct']:.3f}")
    print(f"idle_deser_cpu_s = {idle['deser_cpu']:.0f}")


def print_blocks(blocks, responses, model):
    """Figures of the blocks bench as `name = value` lines, as far as each step went."""
    if "peaking_db" in blocks:
        print(f"peaking_db = {blocks['peaking_db']:.3f}")
    if model:
        print(f"model_eye_height_mv = {model['eye_height_mv']:.2f}")
        print(f"training_ready = {int(model['training_ready'])}")
        if "wake_ns" in model:
            print(f"wake_ns = {model['wake_ns']:.1f}")
        if "hmargin_ui" in model:
            print(f"hmargin_ui = {model['hmargin_ui']:.4f}")
        if "training_shortfall_pct" in model:
            print(f"training_shortfall_pct = {model['training_shortfall_pct']:.2f}")
            print(f"best_feedforward_code = {int(model['best_feedforward_code'])}")
            print(f"best_feedback_code = {int(model['best_feedback_code'])}")
            print(f"best_eye_mv = {model['best_eye_mv']:.2f}")
            print(f"trained_eye_mv = {model['trained_eye_mv']:.2f}")
    if "trim" in blocks:
        for k in range(TRIM_CODES):
            print(f"loop_gain{k} = {blocks['loop_gain'][k]:.4f}")
            print(f"loop_phase_deg{k} = {blocks['loop_phase_deg'][k]:.2f}")
        print(f"trim_code = {blocks['trim']}")
    if "feedback_limit" in blocks:
        print(f"feedback_limit = {blocks['feedback_limit']}")
    if model:
        print(f"feedforward_code = {int(model['feedforward_code'])}")
        print(f"feedback_code = {int(model['feedback_code'])}")
        for k in range(SLICERS):
            print(f"dac_code{k} = {int(model[f'dac_code{k}'])}")
    if responses:
        print(f"sample_delay_ps0 = {responses['sample_delay'][0] * 1e12:.2f}")
        print(f"sample_delay_ps1 = {responses['sample_delay'][1] * 1e12:.2f}")
        print(f"noise_mv = {responses['noise_mv']:.4f}")
        # The superposed bits' agreement, for the record; the rows read the refined model's
        for (feedforward, feedback), error in responses["pulse_errors"].items():
            print(f"superposed_pulse_error_pct_{feedforward}_{feedback} = {error:.3f}")
        for (feedforward, feedback), error in responses["burst_errors"].items():
            print(f"superposed_burst_error_pct_{feedforward}_{feedback} = {error:.3f}")
        if "refit" in responses:
            from benches.refit import print_refit
            print_refit(responses["refit"], with_cpu=False)
    if model and "first_codes" in model:
        print(f"first_feedforward_code = {model['first_codes'][0]}")
        print(f"first_feedback_code = {model['first_codes'][1]}")
    if "idle" in blocks:
        print_idle(blocks["idle"])


def main():
    parser = bench_arguments(__doc__)
    arguments = checked_arguments(parser)
    blocks, responses, model, failures = run_blocks(arguments, arguments.out)
    print_blocks(blocks, responses, model)
    print(f"cpu_seconds = {cpu_seconds():.0f}", flush=True)
    if failures:
        raise BenchError("; ".join(failures))


if __name__ == "__main__":
    guarded("blocks", main)
