#!/usr/bin/env python3
"""Blocks bench and model parameters."""

import fcntl
import hashlib
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.runner import (  # noqa: E402
    ROOT,
    UNIT_INTERVAL,
    BenchError,
    bench_arguments,
    checked_arguments,
    cpu_seconds,
    guarded,
    run_deck,
    say as runner_say,
    write_spiceinit,
)
from benches.frontend import (  # noqa: E402
    afe_instance,
    afe_instances,
    front_end_wire_loads,
    subckt_ports,
)
from measure import pam4  # noqa: E402
from measure.decisions import decisions  # noqa: E402
from measure.waveform import read_wrdata  # noqa: E402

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

# R7 checks
PULSE_CODES = ((0, 0), (16, 16), (31, 31))
BURST_CODES = ((16, 0), (16, 16), (31, 31))

# sampling instant bench
CLOCK_PERIOD = 2 * UNIT_INTERVAL
CLOCK_AMPLITUDE = 0.25        # per line, open circuit, as the lane's bench clock
CLOCK_DELAY = 100e-12
STEP_AMPLITUDE = 0.1          # V differential at the slicer buffer input
# Keep each pulse's fall ahead of the next edge's instant, or the decisions overlap.
STEP_OFFSETS = np.arange(-35e-12, 24e-12, 2.5e-12)
WARMUP_PERIODS = 3
DECISION_MARGIN = 0.02

FRONT_END_BENCHES = {name: ["benches/" + name + ".py"] for name in ("iir", "slicer", "bias")}
MODEL_FIGURES = ("feedforward_code", "feedback_code", "trim_code", "clock_phase_ps",
                 "eye_height_mv", "eye_centre_ps", "outer_level_upper_mv", "outer_level_lower_mv",
                 "prbs_errors", "symbols_compared", "training_words", "training_ready") + \
    tuple(f"dac_code{k}" for k in range(SLICERS))

MODEL_COMMANDS = {"model": ["model/run.py"], "budget": ["model/budget.py"]}
MODEL_SEED = 1
MODEL_TRAINING_FAILED = 1

# Results that the lane bench reuses when it runs on the same corner, netlist and sources
SHARED = ROOT / "build" / "blocks"
SOURCES = ("benches/*.py", "benches/*/*.spice", "model/*.py", "model/*.sv", "model/*.cpp",
           "logic/*.sv", "channel/*.spice", "lane/*.spice", "afe/*.spice")

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def say(text):
    runner_say("blocks", text)


# Figures printed by other scripts

def read_figures(text, source):
    """Return {name: value} of the `name = number` lines of a script's output."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"{source}: figure {name} is not a number: {value!r}") from None
        if not np.isfinite(number):
            raise BenchError(f"{source}: figure {name} is not finite: {value!r}")
        figures[name] = number
    return figures


def needed(figures, names, source):
    """Return the named figures, or raise naming every missing one."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{source} printed no {', '.join(missing)}")
    return {name: figures[name] for name in names}


def run_script(command, folder, environment, source, allowed=(0,)):
    """Run a bench or model script in its own folder and return its figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # Keep the log beside the folder, since a bench may clear logs inside its own.
    log = folder.with_name(folder.name + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=ROOT, env=environment, stdout=handle,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if result.returncode not in allowed:
        tail = " | ".join(text.strip().splitlines()[-3:])
        raise BenchError(f"{source} exited with {result.returncode} ({log}): {tail}")
    return read_figures(text, source)


def per_slicer(figures, name, source):
    """Seven values of a slicer figure, as name0..name6 or one name for every slicer."""
    if all(f"{name}{k}" in figures for k in range(SLICERS)):
        return [figures[f"{name}{k}"] for k in range(SLICERS)]
    if name in figures:
        return [figures[name]] * SLICERS
    raise BenchError(f"{source} printed neither {name} nor {name}0 to {name}{SLICERS - 1}")


def run_bench(arguments, folder, name):
    """Run one front-end block bench into its own folder and return its figures."""
    environment = dict(os.environ, SIGNOFF_HEADER=str(arguments.header),
                       SIGNOFF_NETLIST=str(arguments.netlist), SIGNOFF_CORNER=arguments.corner,
                       SIGNOFF_DIR=str(folder / name))
    say(f"{name} bench")
    return run_script([sys.executable] + FRONT_END_BENCHES[name], folder / name, environment,
                      f"{name} bench")


def loop_figures(iir):
    """Trim code, peaking and the loop's gain and phase at 8 GHz for every trim code."""
    trim = int(needed(iir, ["trim_code"], "iir bench")["trim_code"])
    loop_names = [f"loop_gain_t{k}" for k in range(TRIM_CODES)]
    loop_names += [f"loop_phase_deg_t{k}" for k in range(TRIM_CODES)]
    loop = needed(iir, loop_names + ["peaking_db"], "iir bench")
    return {
        "trim": trim,
        "peaking_db": loop["peaking_db"],
        "loop_gain": [loop[f"loop_gain_t{k}"] for k in range(TRIM_CODES)],
        "loop_phase_deg": [loop[f"loop_phase_deg_t{k}"] for k in range(TRIM_CODES)],
    }


def slicer_and_bias_figures(slicer, bias):
    """DAC transfer of each slicer and the bias settling time."""
    return {
        "dac_gain_mv": per_slicer(slicer, "dac_gain_mv", "slicer bench"),
        "dac_offset_mv": per_slicer(slicer, "dac_offset_mv", "slicer bench"),
        "dac_full_scale_mv": min(per_slicer(slicer, "dac_full_scale_mv", "slicer bench")),
        "settle_ns": needed(bias, ["settle_ns"], "bias bench")["settle_ns"],
    }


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
    text = [f"* {name}", f"{name} {positive} {negative} dc 0 ac {ac} pwl("]
    text += [f"+ {time:.9e} {value:.6e}" for time, value in points]
    text.append("+ )")
    Path(path).write_text("\n".join(text) + "\n")


def write_transmitter(folder, levels, prefix):
    """Open-circuit sources of both lines about the bench common mode, levels in volts."""
    points = level_pwl(levels, LAUNCH)
    half = points.copy()
    half[:, 1] = TX_SOURCE_GAIN * points[:, 1] / 2
    write_source(folder / f"{prefix}p.spice", "vtxp", "txp_source", "txcm", half, ac=0.5)
    half[:, 1] *= -1
    write_source(folder / f"{prefix}n.spice", "vtxn", "txn_source", "txcm", half, ac=-0.5)


def code_sources(feedforward, feedback, trim):
    """Bench sources of the tap, trim and calibration codes, each bit at vddl or 0."""
    def level(code, bit):
        return "{vddl}" if code >> bit & 1 else "0"
    lines = [f"vff{bit} ff{bit} 0 dc {level(feedforward, bit)}" for bit in range(TAP_BITS)]
    lines += [f"vfb{bit} fb{bit} 0 dc {level(feedback, bit)}" for bit in range(TAP_BITS)]
    lines += [f"vtrim{bit} trim{bit} 0 dc {level(trim, bit)}" for bit in range(4)]
    lines.append("vcal cal 0 dc 0")
    return "\n".join(lines)


def front_end_deck(header, netlist, ports, prefix, case, tstop, pad_cm=None):
    """Transmitter, channel, pads, rx_term, iir, both sbuf and the slicer input stand-ins.

    With no pad common mode given, the deck first finds it with the transmitter open and
    prints it with the summer's common mode and the noise at the slicer input.
    """
    name, (feedforward, feedback, trim) = case
    instances = afe_instances(ports)
    bias = afe_instance("xbias", instances, ports)
    decap = afe_instance("xdecap", instances, ports)
    term = afe_instance("xterm", instances, ports)
    iir = afe_instance("xiir", instances, ports)
    buffers = "\n".join(afe_instance(f"xsbuf{phase}", instances, ports) for phase in (0, 1))
    stand_ins = "".join(f"xslicer_input0_{k} s0p s0n vcc 0 slicer_input\n" for k in range(4))
    stand_ins += "".join(f"xslicer_input1_{k} s1p s1n vcc 0 slicer_input\n" for k in range(3))

    control = []
    if pad_cm is None:
        pad_cm = 0.0
        control += [
            "* Find the pads' own common mode with the transmitter open.",
            "alter rtxp = 1e9", "alter rtxn = 1e9", "op",
            "let padcm = v(padp)", "let lowrail = v(vddl)", "let summer = (v(yp) + v(yn)) / 2",
            "echo pad_cm = $&padcm", "echo summer_cm = $&summer",
            "set level = $&lowrail", "set padlevel = $&padcm",
            "alter rtxp = 50", "alter rtxn = 50", "alter vtxcm dc = $padlevel",
            "* Read the noise at the slicer input at the preset feed-forward code.",
            "alter vff4 dc = $level",
            f"noise v(s0p,s0n) vtxp dec 20 1e7 {2 / UNIT_INTERVAL:.4g}",
            "setplot noise2", "let noise_total = onoise_total",
            "echo noise_total = $&noise_total", "destroy all",
            f"alter vff4 dc = {'$level' if feedforward >> 4 & 1 else '0'}"]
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

* bench transmitter, 50 ohm a line
vtxcm txcm 0 dc {pad_cm:.6f}
.include {prefix}p.spice
.include {prefix}n.spice
rtxp txp_source txp 50
rtxn txn_source txn 50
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


def fit_loop_kernel(main, response, taps=LOOP_TAPS, smoothing=0.02):
    """Strictly causal kernel L with response - main = L * response (L[0] = 0)."""
    main = np.asarray(main, dtype=float)
    response = np.asarray(response, dtype=float)
    if main.shape != response.shape or main.ndim != 1 or main.size <= 2 * taps:
        raise ValueError("the main and loop responses must be equal, long, one-dimensional")
    if not (np.all(np.isfinite(main)) and np.all(np.isfinite(response))):
        raise ValueError("a response holds a value that is not finite")
    if np.max(np.abs(response)) == 0:
        raise ValueError("the loop response is empty")
    kernel = regularised_fit([delayed(response, range(1, taps + 1))], [response - main],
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


def recursion(drive, loop):
    """y[n] = drive[n] + sum over m >= 1 of loop[m] y[n - m]."""
    drive = np.asarray(drive, dtype=float)
    loop = np.asarray(loop, dtype=float)
    if loop.size and loop[0] != 0:
        raise ValueError("a loop kernel must be strictly causal, loop[0] = 0")
    y = np.zeros(drive.size)
    for n in range(drive.size):
        span = min(n, loop.size - 1)
        y[n] = drive[n] + np.dot(loop[1:span + 1], y[n - span:n][::-1])
    return y


def bit_sum(kernels, code):
    """Sum of the per-bit kernels of the bits set in a tap code."""
    total = np.zeros(max(len(kernel) for kernel in kernels))
    for bit, kernel in enumerate(kernels):
        if code >> bit & 1:
            total[:len(kernel)] += kernel
    return total


def model_pulse(main, feedforward_bits, loop_bits, feedforward, feedback):
    """The model's equaliser output for one +1 symbol at a tap code pair."""
    drive = np.asarray(main, dtype=float) + bit_sum(feedforward_bits, feedforward)[:len(main)]
    return recursion(drive, bit_sum(loop_bits, feedback))


def model_burst(pulse_drive, loop, symbols, count):
    """The model's output for symbols one UI apart, launched from sample 0."""
    drive = np.zeros(count)
    for k, symbol in enumerate(symbols):
        start = k * SAMPLES_PER_UI
        if start >= count:
            break
        span = min(len(pulse_drive), count - start)
        drive[start:start + span] += symbol * pulse_drive[:span]
    return recursion(drive, loop)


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
    clock_p = f"sin(0 {CLOCK_AMPLITUDE} {1 / CLOCK_PERIOD:.6e} {CLOCK_DELAY:.4e} 0 0)"
    clock_n = f"sin(0 {-CLOCK_AMPLITUDE} {1 / CLOCK_PERIOD:.6e} {CLOCK_DELAY:.4e} 0 0)"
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
{front_end_wire_loads(("s0p", "s0n", "s1p", "s1n"))}

.tran 2e-12 {tstop:.4e} 0 1e-12
.control
save {probes}
run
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
              "twin_offset_mv 0", "datapath_offset_mv 0"]
    Path(path).write_text("\n".join(lines) + "\n")


def run_model(folder, parameters, seed=MODEL_SEED):
    """Train on the model and read its figures, then the budget's horizontal margin.

    Returns the figures and the list of failures, so that the bench can print what it has
    before it fails.
    """
    environment = dict(os.environ)
    # A training that ends without ready (exit 1) still prints the eye at the codes held.
    model = run_script([sys.executable] + MODEL_COMMANDS["model"] +
                       ["--parameters", str(parameters), "--out", str(folder / "model"),
                        "--seed", str(seed)], folder / "model", environment, "model",
                       allowed=(0, MODEL_TRAINING_FAILED))
    figures = needed(model, MODEL_FIGURES, "model")
    if figures["training_ready"]:
        figures.update(needed(model, ["wake_ns"], "model"))
    failures = []
    try:
        codes = [str(int(figures["feedforward_code"])), str(int(figures["feedback_code"]))]
        budget = run_script([sys.executable] + MODEL_COMMANDS["budget"] +
                            ["--parameters", str(parameters), "--codes"] + codes,
                            folder / "budget", environment, "budget")
        figures.update(needed(budget, ["hmargin_ui"], "budget"))
    except (BenchError, OSError) as error:
        failures.append(str(error))
    return figures, failures


# Transistor responses

def transistor_responses(arguments, folder, trim, jobs=2):
    """Pulse responses, loop and buffer kernels, R7 checks and the sampling instant."""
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

    def run(name, pad_cm=None):
        prefix, stop, codes = cases[name]
        say(f"running {name}")
        deck = front_end_deck(header, netlist, ports, prefix, (name, codes), stop, pad_cm)
        return run_deck(folder, f"{name}.sp", deck, [f"{name}.txt"])

    # Run the main pulse first, since it finds the common modes that the others start from.
    main_log = run("main")
    pad_cm = echoed(main_log, "pad_cm")
    summer_cm = echoed(main_log, "summer_cm")
    noise = echoed(main_log, "noise_total")
    write_data_sources(folder)
    sampling = sampling_deck(header, netlist, ports, summer_cm)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        try:
            futures = [pool.submit(run_deck, folder, "sampling.sp", sampling, ["sampling.txt"], True)]
            say("running sampling")
            futures += [pool.submit(run, name, pad_cm) for name in cases if name != "main"]
            for future in futures:
                future.result()
        except BaseException:
            # Drop the queued decks, so that a failure ends the bench soon.
            pool.shutdown(wait=False, cancel_futures=True)
            raise

    # Sample every pulse at 16 a UI from the launch.
    count = RESPONSE_UI * SAMPLES_PER_UI
    names = ["x", "y", "s0", "s1"]
    waves = {name: read_wrdata(folder / f"{name}.txt", names) for name, _ in pulses}
    y = {name: sampled(wave, "y", count) for name, wave in waves.items()}
    main = y["main"]
    feedforward_bits = [y[f"ff_bit{bit}"] - main for bit in range(TAP_BITS)]
    loop_bits = [fit_loop_kernel(main, y[f"fb_bit{bit}"]) for bit in range(TAP_BITS)]
    sbuf = [fit_fir([y[name] for name in waves], [sampled(wave, f"s{phase}", count)
                                                  for wave in waves.values()])
            for phase in (0, 1)]
    for bit in range(TAP_BITS):
        loop = loop_bits[bit]
        say(f"feedback bit {bit}: loop kernel sums to {loop.sum():+.4f}, largest at sample "
            f"{int(np.argmax(np.abs(loop)))}; feed-forward bit sums to "
            f"{feedforward_bits[bit].sum() / main.sum():+.4f} of the main")

    # Hold the model's pulses against the transistors'.
    pulse_errors = {}
    for feedforward, feedback in PULSE_CODES:
        name = "main" if (feedforward, feedback) == (0, 0) else f"codes{feedforward}"
        model = model_pulse(main, feedforward_bits, loop_bits, feedforward, feedback)
        pulse_errors[(feedforward, feedback)] = pulse_error_pct(model, y[name])
    burst_errors = {}
    burst_count = (BURST_SYMBOLS + BURST_TAIL_UI) * SAMPLES_PER_UI
    for name, (feedforward, feedback, _) in bursts:
        wave = read_wrdata(folder / f"{name}.txt", names)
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


def run_blocks(arguments, folder):
    """Every step of the blocks bench; returns the figures that the lane bench goes on from."""
    blocks = loop_figures(run_bench(arguments, folder, "iir"))
    say(f"trim code {blocks['trim']}, peaking {blocks['peaking_db']:.2f} dB")
    # Run the slicer and bias benches beside the responses, which need only the trim code.
    with ThreadPoolExecutor(max_workers=2) as pool:
        slicer = pool.submit(run_bench, arguments, folder, "slicer")
        bias = pool.submit(run_bench, arguments, folder, "bias")
        responses = transistor_responses(arguments, folder / "responses", blocks["trim"])
        blocks.update(slicer_and_bias_figures(slicer.result(), bias.result()))
    say(f"DAC full scale {blocks['dac_full_scale_mv']:.1f} mV, bias settles in "
        f"{blocks['settle_ns']:.1f} ns")
    blocks["sample_delay"] = responses["sample_delay"]
    blocks["noise_mv"] = responses["noise_mv"]
    parameters = folder / "model_parameters.txt"
    write_parameters(parameters, arguments.corner, blocks["trim"], responses, blocks)
    say(f"model parameters in {parameters}")
    model, failures = run_model(folder, parameters)
    return blocks, responses, model, failures


def cache_key(header, netlist, corner):
    """Digest of the corner, the netlist and every project source the blocks result follows."""
    digest = hashlib.sha256(corner.encode())
    # Leave out comment lines, which name the bench that wrote the file.
    for path in (Path(header), Path(netlist)):
        lines = [line for line in path.read_text().splitlines() if not line.startswith("*")]
        digest.update("\n".join(lines).encode())
    for pattern in SOURCES:
        for path in sorted(ROOT.glob(pattern)):
            digest.update(str(path.relative_to(ROOT)).encode())
            digest.update(path.read_bytes())
    return digest.hexdigest()


def to_json(blocks, responses, model):
    """The blocks result as plain lists and numbers."""
    def plain(value):
        if isinstance(value, np.ndarray):
            return value.tolist()
        if isinstance(value, dict):
            return {(",".join(map(str, key)) if isinstance(key, tuple) else str(key)): plain(item)
                    for key, item in value.items()}
        if isinstance(value, (list, tuple)):
            return [plain(item) for item in value]
        if isinstance(value, (np.floating, np.integer)):
            return value.item()
        return value
    return json.dumps({"blocks": plain(blocks), "responses": plain(responses),
                       "model": plain(model)})


def from_json(text):
    """The blocks result of to_json, with arrays, integer keys and tuple keys restored."""
    data = json.loads(text)
    blocks, responses, model = data["blocks"], data["responses"], data["model"]
    blocks["sample_delay"] = {int(key): value for key, value in blocks["sample_delay"].items()}
    responses["sample_delay"] = {int(key): value for key, value in responses["sample_delay"].items()}
    for name in ("main",):
        responses[name] = np.asarray(responses[name])
    for name in ("feedforward_bits", "loop_bits", "sbuf"):
        responses[name] = [np.asarray(item) for item in responses[name]]
    for name in ("pulse_errors", "burst_errors"):
        responses[name] = {tuple(int(part) for part in key.split(",")): value
                           for key, value in responses[name].items()}
    return blocks, responses, model


def shared_blocks(arguments, folder):
    """The blocks result of this corner and netlist: reused if another bench made it, else run.

    A lock makes a second bench on the same corner wait for the first, so that the blocks
    bench and the lane bench never both run it. Only a result without failures is kept.
    """
    key = cache_key(arguments.header, arguments.netlist, arguments.corner)
    place = SHARED / f"{arguments.corner}-{key[:20]}"
    place.mkdir(parents=True, exist_ok=True)
    with open(place / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        result = place / "result.json"
        if result.is_file():
            say(f"reusing the blocks result of this corner, netlist and sources from {place}")
            blocks, responses, model = from_json(result.read_text())
            return blocks, responses, model, []
        blocks, responses, model, failures = run_blocks(arguments, folder)
        if not failures:
            result.write_text(to_json(blocks, responses, model))
        return blocks, responses, model, failures


def print_blocks(blocks, responses, model):
    """Figures of the blocks bench as `name = value` lines."""
    print(f"peaking_db = {blocks['peaking_db']:.3f}")
    print(f"model_eye_height_mv = {model['eye_height_mv']:.2f}")
    print(f"training_ready = {int(model['training_ready'])}")
    if "wake_ns" in model:
        print(f"wake_ns = {model['wake_ns']:.1f}")
    if "hmargin_ui" in model:
        print(f"hmargin_ui = {model['hmargin_ui']:.4f}")
    for k in range(TRIM_CODES):
        print(f"loop_gain{k} = {blocks['loop_gain'][k]:.4f}")
        print(f"loop_phase_deg{k} = {blocks['loop_phase_deg'][k]:.2f}")
    print(f"trim_code = {blocks['trim']}")
    print(f"feedforward_code = {int(model['feedforward_code'])}")
    print(f"feedback_code = {int(model['feedback_code'])}")
    for k in range(SLICERS):
        print(f"dac_code{k} = {int(model[f'dac_code{k}'])}")
    print(f"sample_delay_ps0 = {responses['sample_delay'][0] * 1e12:.2f}")
    print(f"sample_delay_ps1 = {responses['sample_delay'][1] * 1e12:.2f}")
    print(f"noise_mv = {responses['noise_mv']:.4f}")
    for (feedforward, feedback), error in responses["pulse_errors"].items():
        print(f"pulse_error_pct_{feedforward}_{feedback} = {error:.3f}")
    print(f"pulse_error_pct = {max(responses['pulse_errors'].values()):.3f}")
    for (feedforward, feedback), error in responses["burst_errors"].items():
        print(f"burst_error_pct_{feedforward}_{feedback} = {error:.3f}")
    print(f"burst_error_pct = {max(responses['burst_errors'].values()):.3f}")


def main():
    parser = bench_arguments(__doc__)
    arguments = checked_arguments(parser)
    blocks, responses, model, failures = shared_blocks(arguments, arguments.out)
    print_blocks(blocks, responses, model)
    print(f"cpu_seconds = {cpu_seconds():.0f}", flush=True)
    if failures:
        raise BenchError("; ".join(failures))


if __name__ == "__main__":
    guarded("blocks", main)
