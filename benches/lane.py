#!/usr/bin/env python3
"""Lane bench on transistors."""

import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.align import align  # noqa: E402
from measure.decisions import decisions  # noqa: E402
from measure.threshold import NotCrossed, switching_threshold  # noqa: E402
from measure import pam4, pwl, slicer_eyes, waveform  # noqa: E402
from benches import runner  # noqa: E402

TX_AMPLITUDE = 0.4          # +3 level into a matched load, 800 mVppd differential
TX_EDGE = 20e-12
CLOCK_AMPLITUDE = 0.25      # per line, open circuit, a sine with 26 ps from 20 to 80%
TX_START = 0.2e-9
WARMUP_SYMBOLS = 20
SENT_SYMBOLS = 180          # 20 of warm-up, about 42 in flight, at least 127 compared
MAX_STEP = 2e-12            # ten points on a 20 ps edge
MAX_LAG = 48                # decisions from a symbol leaving to its decision, 40 to 42 seen
READ_BEFORE = 5e-12         # read a slicer this long before it updates
TX_SOURCE_GAIN = 2          # open circuit against a matched load
# Board coupling capacitors on the data and clock lines: each pin finds its own level, and
# 10 us against 100 ohm leaves no wander over a run of tens of nanoseconds.
COUPLING_CAPACITANCE = "100n"
DECISION_MARGIN = 0.02      # V of slicer output below which a decision is undecided
THRESHOLD_PHASES = 41       # phases across one UI for the switching points
NEIGHBOUR_MEAN = 15e-3
NEIGHBOUR_STEP = 30e-3
NEIGHBOUR_PERIOD = 0.5e-9
NEIGHBOUR_EDGE = 50e-12
# Deser chain instances of the slice (Delquar architecture, Blocks): 24 data lines and the
# error line each take a c2c, and one more carries the 2 GHz clock to deser_clk
DESER_INSTANCES = {"div2": 2, "demux14": 7, "c2c": 25, "clock_c2c": 1, "deser_clk": 1,
                   "deser18": 25}
BIT_RATE = 32e9
ENERGY_CORNER = "tt"
SLICERS = 7
PHASE0_DATA = (0, 1, 2)
PHASE1_DATA = (3, 4, 5)
# Each slicer's threshold in PAM4 levels (-3, -1, +1, +3): lower, middle and upper on each
# phase, and the error slicer at the upper level
SLICER_LEVELS = (-2, 0, 2, -2, 0, 2, 3)
# Slicer clock branches of clk_buf, and whether their slicers sample on the bench clock's
# rising edge (phase 0) or on its falling edge (phase 1, which takes the branch inverted)
CLOCK_BRANCHES = (("ck0", True), ("ck1", True), ("ck2", False), ("ck3", False))
# Levels printed after the heated operating point: pads, clock input and die rail
LEVEL_NODES = ("v(padp)", "v(ckinp)", "v(vcc)")
LEVELS_PRINT = "print " + " ".join(LEVEL_NODES)

BENCH = "lane"


def say(text):
    runner.say(BENCH, text)


def decision_duties(symbols):
    """{latch or next-stage instance: share of symbols decided one} for the heated rounds.

    A slicer decides one on the symbols above its level, and on half of those at it
    (design review R30): under Gray PRBS7 about 75%, 50% and 25% for the lower, middle
    and upper slicers and 12.5% for the error slicer. Each slicer's next stage follows it.
    """
    symbols = np.asarray(symbols)
    if symbols.size == 0 or not np.all(np.isin(symbols, (-3, -1, 1, 3))):
        raise ValueError("duties need PAM4 symbols of -3, -1, +1 and +3")
    duties = {}
    for k, level in enumerate(SLICER_LEVELS):
        duty = float(np.mean(symbols > level) + np.mean(symbols == level) / 2)
        duties[f"xafe.xslicer{k}"] = duty
        duties[f"xnext{k}"] = duty
    return duties


def phase_split(thresholds, codes):
    """(largest difference between the phases' slicers at one code, in volts, the pair).

    Compares each phase-0 data slicer with its phase-1 partner wherever their threshold
    codes agree; raises where a slicer of such a pair never switched or no pair shares a code.
    """
    pairs = [(first, second) for first, second in zip(PHASE0_DATA, PHASE1_DATA)
             if codes[f"threshold{first}"] == codes[f"threshold{second}"]]
    if not pairs:
        raise runner.BenchError("no phase-0 and phase-1 slicers share a threshold code")
    missing = [k for pair in pairs for k in pair if k not in thresholds]
    if missing:
        raise runner.BenchError(f"no phase split: slicer {', '.join(map(str, missing))} never "
                                "switched")
    split = {pair: abs(thresholds[pair[0]] - thresholds[pair[1]]) for pair in pairs}
    pair = max(split, key=split.get)
    return split[pair], pair


def split_resolution(margins, pair):
    """Smallest split, in volts, that the pair's decisions tell from none.

    Each switching point is only known within half its margin, the gap between the highest
    input decided 0 and the lowest decided 1. At a middle code that gap is the middle eye,
    so two slicers that both agree with the code's threshold can still read up to the sum of
    their half margins apart (design review R30). A margin that is missing, not finite or
    negative leaves its switching point unbounded, and raises.
    """
    for k in pair:
        margin = margins.get(k)
        if margin is None or not np.isfinite(margin):
            raise runner.BenchError(f"no split resolution: slicer {k} has no margin")
        if margin < 0:
            raise runner.BenchError(f"no split resolution: slicer {k}'s decisions overlap by "
                                    f"{-margin * 1e3:.1f} mV at every phase")
    return (margins[pair[0]] + margins[pair[1]]) / 2


def clock_delay_for(phase_ps, pin_delay):
    """Delay of the bench clock source that puts its crossing at the pins on the model's phase.

    The model's clock phase is the rising crossing at the clock pins after the launch of an
    even symbol, and the lane launches symbol 0 at TX_START. pin_delay is the source to pins
    delay that the chain's sampling deck reads on the same source and termination.
    """
    if not (np.isfinite(phase_ps) and np.isfinite(pin_delay)):
        raise ValueError("the clock phase and the pin delay must be finite")
    return float((TX_START + phase_ps * 1e-12 - pin_delay) % runner.CLOCK_PERIOD)


def trained_codes(model, pin_delay):
    """The lane's codes from the model's trained figures: both taps, trim, the seven DAC codes
    and the clock delay."""
    names = ["feedforward_code", "feedback_code", "trim_code", "clock_phase_ps"]
    names += [f"dac_code{k}" for k in range(SLICERS)]
    missing = [name for name in names if name not in model]
    if missing:
        raise runner.BenchError(f"the model printed no {', '.join(missing)}")
    codes = {"ff": int(model["feedforward_code"]), "fb": int(model["feedback_code"]),
             "trim": int(model["trim_code"]),
             "clock_delay_ps": clock_delay_for(model["clock_phase_ps"], pin_delay) * 1e12}
    codes.update({f"threshold{k}": int(model[f"dac_code{k}"]) for k in range(SLICERS)})
    return codes


def set_thresholds(codes, gain_mv, offset_mv):
    """Each slicer's threshold in volts at its input, from its code and DAC transfer."""
    if len(gain_mv) != SLICERS or len(offset_mv) != SLICERS:
        raise ValueError(f"need the DAC gain and offset of all {SLICERS} slicers")
    return [(gain_mv[k] * codes[f"threshold{k}"] + offset_mv[k]) * 1e-3 for k in range(SLICERS)]


def phase_instants(edges, delay, phase, lag, compared):
    """(instants, indices of the compared symbols) that one phase's slicers sample.

    Received decision r was taken on the r // 2-th edge of phase r % 2 and belongs to the
    compared symbol r - lag; each is sampled delay after its edge.
    """
    edges = np.asarray(edges, dtype=float)
    if phase not in (0, 1) or lag < 0 or compared < 1:
        raise ValueError(f"phase {phase}, lag {lag} and {compared} compared are not a reading")
    received = 2 * np.arange(edges.size) + phase
    symbol = received - lag
    kept = (symbol >= 0) & (symbol < compared)
    if not np.any(kept):
        raise ValueError(f"no phase-{phase} edge samples a compared symbol")
    return edges[kept] + delay, symbol[kept]


def code_bits(value, width):
    """Bits of an unsigned code, most significant first."""
    value = int(value)
    if not 0 <= value < 2 ** width:
        raise ValueError(f"code {value} does not fit {width} bits")
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def threshold_bits(value):
    """Sign and 7-bit magnitude of a threshold code."""
    value = int(value)
    if abs(value) > 127:
        raise ValueError(f"threshold code {value} is outside +-127")
    return [1 if value > 0 else 0] + code_bits(abs(value), 7)


def rail(bit):
    return "vddl" if bit else "0"


def front_end_line(codes, tx_nets, clock_nets):
    """Instance of rx_afe with its codes tied to the rails."""
    ports = list(tx_nets) + list(clock_nets)
    ports += [f"q{k}{side}" for k in range(SLICERS) for side in "pn"] + ["ckdp", "ckdn"]
    ports += ["vddl", rail(codes.get("cal", 0))]
    ports += [rail(b) for b in code_bits(codes["ff"], 5)]
    ports += [rail(b) for b in code_bits(codes["fb"], 5)]
    ports += [rail(b) for b in code_bits(codes["trim"], 4)]
    for k in range(SLICERS):
        ports += [rail(b) for b in threshold_bits(codes[f"threshold{k}"])]
    ports += ["vcc", "vddl", "0"]
    words = ["xafe"] + ports + ["rx_afe"]
    lines, line = [], words[0]
    for word in words[1:]:
        if len(line) + len(word) > 100:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return "\n".join(lines)


def deck_text(header, netlist, codes, tx_files, tstop, operating_point):
    """The whole lane as one ngspice deck, its transmitter and clock coupled through capacitors.

    The operating point solves with the transmitter at zero differential and the clock at its
    common mode (the sources' dc value), prints the levels of the pads, the clock input and
    the die rail, and the transient starts there from the sources' waveforms.
    """
    delay = codes["clock_delay_ps"] * 1e-12
    if not 0 <= delay < runner.CLOCK_PERIOD:
        raise ValueError(f"clock delay {delay * 1e12:.1f} ps is outside one clock period")
    # Hold the clock balanced until its first rising zero crossing at the clock delay,
    # because the latches' operating point fails to converge with the clock held at a rail.
    clock_p = f"dc 0 sin(0 {CLOCK_AMPLITUDE} {1 / runner.CLOCK_PERIOD:.6e} {delay:.4e} 0 0)"
    clock_n = f"dc 0 sin(0 {-CLOCK_AMPLITUDE} {1 / runner.CLOCK_PERIOD:.6e} {delay:.4e} 0 0)"
    neighbour = neighbour_pwl(tstop)
    levels = f"heated_op\n{LEVELS_PRINT}\n"
    if operating_point:
        tx_sources = "vtxp txp_source 0 dc 0\nvtxn txn_source 0 dc 0"
        analysis = ""
        control = levels
    else:
        tx_sources = f".include {tx_files[0]}\n.include {tx_files[1]}"
        analysis = f".tran {MAX_STEP:.1e} {tstop:.4e} 0 {MAX_STEP:.1e}"
        probes = " ".join(["v(xafe.s0p)", "v(xafe.s0n)", "v(xafe.s1p)", "v(xafe.s1n)"] +
                          [f"v(q{k}p) v(q{k}n)" for k in range(SLICERS)] +
                          ["v(padp)", "v(ckinp)", "v(ckinn)"] +
                          [f"v(xafe.{net}p) v(xafe.{net}n)" for net, _ in CLOCK_BRANCHES] +
                          ["v(vcc)", "v(next_vcc)", "i(vboard)", "i(vlow)"])
        control = (f"save {probes}\n{levels}run\n"
                   "let s0 = v(xafe.s0p) - v(xafe.s0n)\n"
                   "let s1 = v(xafe.s1p) - v(xafe.s1n)\n"
                   + "".join(f"let q{k} = v(q{k}p) - v(q{k}n)\n" for k in range(SLICERS)) +
                   "let clock = v(ckinp) - v(ckinn)\n"
                   + "".join(f"let clock_{net} = v(xafe.{net}p) - v(xafe.{net}n)\n"
                             for net, _ in CLOCK_BRANCHES) +
                   "let supply = -i(vboard)\n"
                   "let low_supply = -i(vlow)\n"
                   f"let next_supply = (v(vcc) - v(next_vcc)) / {NEXT_SENSE:g}\n"
                   "wrdata lane.txt s0 s1 " + " ".join(f"q{k}" for k in range(SLICERS)) +
                   " clock " + " ".join(f"clock_{net}" for net, _ in CLOCK_BRANCHES) +
                   " v(vcc) supply low_supply next_supply\n")
    return f"""* Delquar lane
.include {header}
.include {netlist}
.include {ROOT}/afe/rx_afe.spice
.include {ROOT}/channel/channel.spice
.include {ROOT}/channel/pads.spice
.include {ROOT}/lane/package.spice
.include {ROOT}/benches/lane/loads.spice

* supplies
vboard board 0 {{vdd}}
xpackage board vcc 0 package
ineighbour vcc 0 {neighbour}
vlow low 0 {{vddl}}
rlow low vddl 0.5

* bench transmitter, 50 ohm a line, coupled on the board
{tx_sources}
rtxp txp_source txp_coupled 50
rtxn txn_source txn_coupled 50
ctxp txp_coupled txp {COUPLING_CAPACITANCE}
ctxn txn_coupled txn {COUPLING_CAPACITANCE}
xpads_far txp txn 0 pads
xchannel txp txn padp padn 0 channel
xpads_near padp padn 0 pads

* bench clock, 50 ohm a line, coupled on the board
vckp ckp_source 0 {clock_p}
vckn ckn_source 0 {clock_n}
rckp ckp_source ckp_coupled 50
rckn ckn_source ckn_coupled 50
cckp ckp_coupled ckinp {COUPLING_CAPACITANCE}
cckn ckn_coupled ckinn {COUPLING_CAPACITANCE}

* receiver
{front_end_line(codes, ("padp", "padn"), ("ckinp", "ckinn"))}

* next stages, their current read apart, since the deser chain's own power counts them
rnext vcc next_vcc {NEXT_SENSE:g}
""" + "".join(f"xnext{k} q{k}p q{k}n next_vcc 0 next_input wire=15f\n" for k in range(SLICERS)) + f"""xnextd ckdp ckdn next_vcc 0 next_input wire=20f

{analysis}
.control
{control}.endc
.end
"""


# Sense resistor of the next-stage stand-ins' supply, in ohm. A 0 V ammeter there held the
# lane's transient at ss in steps of 0.014 ps at its start (47 ps in 40 CPU minutes), while
# 0.1 ohm ran at the old pace; it drops under 1 mV at their 8 mA.
NEXT_SENSE = 0.1


def neighbour_points(tstop):
    """(time, current) corners of the neighbour's 30 mA steps at 2 GHz, from its 15 mA mean,
    as the deck's source has them."""
    points = [(0.0, NEIGHBOUR_MEAN), (0.1e-9, NEIGHBOUR_MEAN)]
    t = 0.1e-9
    level = NEIGHBOUR_STEP
    for _ in range(int(tstop / (NEIGHBOUR_PERIOD / 2)) + 2):
        points.append((t + NEIGHBOUR_EDGE, level))
        t += NEIGHBOUR_PERIOD / 2
        points.append((t, level))
        level = NEIGHBOUR_STEP - level
    # Round as the deck's text does, so that the mean is the source's own.
    return np.array([(float(f"{time:.4e}"), float(f"{value:.4e}")) for time, value in points])


def neighbour_pwl(tstop):
    """Neighbour's 30 mA steps at 2 GHz, from its 15 mA mean."""
    return "pwl(" + " ".join(f"{time:.4e} {value:.4e}"
                             for time, value in neighbour_points(tstop)) + ")"


def write_transmitter(folder, count, common_mode=0.0):
    """Gray PAM4 of a PRBS7 as two includable PWL sources; returns the symbols.

    The lines idle at their common mode until the first symbol. Coupled through capacitors,
    the transient's own operating point takes the sources at time 0, so an idle start is what
    keeps the capacitors' charge, and with it the data, centred on zero differential.
    """
    symbols = np.asarray(pam4.gray_symbols(pam4.prbs7(2 * count)))
    points = pwl.pam4_pwl(symbols, runner.UNIT_INTERVAL, TX_EDGE, TX_AMPLITUDE, TX_START)
    # Replace the first symbol's hold from time 0 by an idle line and an edge into it.
    idle = [(0.0, 0.0), (TX_START - TX_EDGE / 2, 0.0), (TX_START + TX_EDGE / 2, points[0, 1])]
    points = np.vstack([idle, points[1:]])
    # Each source is open-circuit, so it carries twice the swing that reaches a matched load.
    times, values = points[:, 0], points[:, 1]
    pwl.write_pwl_source(folder / "txp.spice", "vtxp", "txp_source", "0",
                         np.column_stack([times, common_mode + TX_SOURCE_GAIN * values / 2]),
                         common_mode)
    pwl.write_pwl_source(folder / "txn.spice", "vtxn", "txn_source", "0",
                         np.column_stack([times, common_mode - TX_SOURCE_GAIN * values / 2]),
                         common_mode)
    return symbols


def printed(text, names):
    """{name: [values]} of the named `name = number` lines of a log, in their order."""
    values = {name: [] for name in names}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.strip() in values:
            try:
                values[name.strip()].append(float(value.split()[0]))
            except (ValueError, IndexError):
                raise runner.BenchError(f"unreadable line: {line}") from None
    return values


def operating_levels(text):
    """Pad, clock input and die rail levels that a lane deck printed at its operating point."""
    values = printed(text, LEVEL_NODES)
    for node in LEVEL_NODES:
        found = values[node]
        if len(found) != 1 or not np.isfinite(found[0]):
            raise runner.BenchError(f"the deck printed {len(found)} levels of {node}, not one "
                                    "finite")
    return tuple(values[node][0] for node in LEVEL_NODES)


# Energy per bit

def header_supplies(header):
    """(vdd, vddl) of a corner header."""
    text = Path(header).read_text()
    found = []
    for name in ("vdd", "vddl"):
        values = re.findall(rf"^\s*\.param\s+{name}\s*=\s*([0-9.eE+-]+)\s*$", text,
                            re.MULTILINE | re.IGNORECASE)
        if len(values) != 1:
            raise runner.BenchError(f"{header}: {len(values)} {name} parameters, not one")
        found.append(float(values[0]))
    return tuple(found)


def pwl_mean(points, start, stop):
    """Exact mean of a piecewise-linear source over [start, stop]."""
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[1] != 2 or not np.all(np.isfinite(points)):
        raise ValueError("a PWL source needs finite (time, value) pairs")
    if np.any(np.diff(points[:, 0]) <= 0):
        raise ValueError("a PWL source's times must rise")
    if not points[0, 0] <= start < stop <= points[-1, 0]:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s is outside the source")
    inside = points[(points[:, 0] > start) & (points[:, 0] < stop), 0]
    times = np.concatenate([[start], inside, [stop]])
    values = np.interp(times, points[:, 0], points[:, 1])
    return float(np.trapezoid(values, times) / (stop - start))


def window_mean(t, values, start, stop):
    """Time-weighted mean of a simulated waveform over [start, stop].

    ngspice's steps crowd around every edge, so a plain mean of the samples weighs the edges
    more than the time between them.
    """
    t, values = np.asarray(t, dtype=float), np.asarray(values, dtype=float)
    if t.shape != values.shape or t.size < 2:
        raise ValueError("a waveform needs matching times and values, two at least")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(values))):
        raise ValueError("the waveform holds a value that is not a number")
    return pwl_mean(np.column_stack([t, values]), start, stop)


def energy_window(first_sample, compared):
    """(start, stop) of the whole neighbour periods within the compared symbols, so that the
    rail's ripple at 2 GHz averages out."""
    periods = int(np.floor(compared * runner.UNIT_INTERVAL / NEIGHBOUR_PERIOD + 1e-9))
    if periods < 1:
        raise runner.BenchError(f"{compared} symbols hold no whole neighbour period")
    return first_sample, first_sample + periods * NEIGHBOUR_PERIOD


def lane_supply(t, wave, window, supplies, neighbour):
    """({lane_vcc, lane_vddl: watts}, {current name: amperes}) of the lane over the window.

    The vcc power is the board supply times the board current less the neighbour's (its
    own PWL averaged exactly) and less the next-stage stand-ins', which the deser chain's
    input stages replace.
    """
    vdd, vddl = supplies
    start, stop = window
    currents = {"board": window_mean(t, wave["supply"], start, stop),
                "neighbour": pwl_mean(neighbour, start, stop),
                "next_stages": window_mean(t, wave["next_supply"], start, stop),
                "vddl": window_mean(t, wave["low_supply"], start, stop)}
    vcc = currents["board"] - currents["neighbour"] - currents["next_stages"]
    currents["vcc"] = vcc
    if vcc <= 0:
        raise runner.BenchError(f"the lane's own vcc current is {vcc * 1e3:.3f} mA")
    # Allow a microampere of the solver's noise on the quiet code rail.
    if currents["vddl"] < -1e-6:
        raise runner.BenchError(f"the vddl rail returns {-currents['vddl'] * 1e3:.3f} mA")
    return {"lane_vcc": vdd * vcc, "lane_vddl": vddl * max(currents["vddl"], 0.0)}, currents


def slice_energy(lane_powers, block_powers, instances=None, bit_rate=BIT_RATE):
    """(pJ/bit, {part: watts}) of the slice: the lane's own power plus each deser block's
    power per instance times its count, over the bit rate."""
    instances = DESER_INSTANCES if instances is None else instances
    missing = [name for name in instances if name not in block_powers]
    strange = [name for name in block_powers if name not in instances]
    if missing or strange:
        raise runner.BenchError("deser powers: " + "; ".join(
            ([f"no {', '.join(missing)}"] if missing else []) +
            ([f"no count for {', '.join(strange)}"] if strange else [])))
    for name in ("lane_vcc", "lane_vddl"):
        value = lane_powers.get(name)
        if value is None or not np.isfinite(value) or value < 0:
            raise runner.BenchError(f"the lane's {name} power is {value}")
    parts = {"lane_vcc": float(lane_powers["lane_vcc"]),
             "lane_vddl": float(lane_powers["lane_vddl"])}
    for name, count in instances.items():
        value = float(block_powers[name])
        if not np.isfinite(value) or value <= 0:
            raise runner.BenchError(f"deser power of {name} is {value:g} W, not a measured draw")
        parts[name] = count * value
    return sum(parts.values()) / bit_rate * 1e12, parts


def deser_powers(arguments, folder):
    """Power per instance of each deser block from the short runs at their own rates."""
    # Import here, so that the lane's other benches and tests need no deser decks.
    from benches.deser_power import block_powers
    return block_powers(arguments, folder)


def chain_energy(arguments, folder, lane_powers):
    """Energy per bit, its parts, the deser blocks' powers and the deser decks' CPU seconds."""
    before = runner.cpu_seconds()
    blocks = deser_powers(arguments, folder)
    deser_cpu = runner.cpu_seconds() - before
    energy, parts = slice_energy(lane_powers, blocks)
    return energy, parts, blocks, deser_cpu


def lane_lines(powers, currents):
    """Notes that show the lane's own part of the sum."""
    return [f"lane vcc {powers['lane_vcc'] * 1e3:.2f} mW: board {currents['board'] * 1e3:.3f} mA "
            f"less the neighbour's {currents['neighbour'] * 1e3:.3f} mA and the next-stage "
            f"stand-ins' {currents['next_stages'] * 1e3:.3f} mA",
            f"lane vddl {powers['lane_vddl'] * 1e3:.3f} mW from {currents['vddl'] * 1e3:.4f} mA"]


def energy_lines(energy, parts, blocks):
    """Notes that show the deser chain's part of the sum and the total."""
    lines = [f"{name} {DESER_INSTANCES[name]} x {blocks[name] * 1e3:.3f} mW = "
              f"{parts[name] * 1e3:.2f} mW" for name in DESER_INSTANCES]
    lines.append(f"slice {sum(parts.values()) * 1e3:.2f} mW over {BIT_RATE / 1e9:.0f} Gb/s is "
                 f"{energy:.3f} pJ/bit")
    return lines


def main():
    parser = runner.bench_arguments(__doc__)
    parser.add_argument("--plot", help="phase-0 eye plot (default eye.png in the out folder)")
    args = runner.checked_arguments(parser)
    folder = args.out
    runner.write_spiceinit(folder)
    say(f"corner {args.corner}: training on the model from this corner's transistor runs")
    started = time.time()

    # Train at this corner. The import sits here because the chain's module imports the
    # blocks bench, which imports this one.
    from benches.responses import print_training, train
    training = train(args, folder / "chain")
    chain_cpu = runner.cpu_seconds()
    print_training(training)
    codes = trained_codes(training.model, training.responses["pin_delay"])
    if codes["trim"] != training.blocks["trim"]:
        raise runner.BenchError(f"the model trained at trim code {codes['trim']}, the chain "
                                f"chose {training.blocks['trim']}")
    thresholds_set = set_thresholds(codes, training.blocks["dac_gain_mv"],
                                    training.blocks["dac_offset_mv"])
    delay0, delay1 = training.blocks["sample_delay"][0], training.blocks["sample_delay"][1]
    say(f"trained codes: taps {codes['ff']}/{codes['fb']}, trim {codes['trim']}, DAC "
        + " ".join(str(codes[f"threshold{k}"]) for k in range(SLICERS))
        + f", clock source delay {codes['clock_delay_ps']:.2f} ps for the model's phase "
        f"{training.model['clock_phase_ps']:.2f} ps")
    say(f"the chain took {chain_cpu:.0f} CPU s")

    symbols = write_transmitter(folder, SENT_SYMBOLS)
    tstop = TX_START + (SENT_SYMBOLS + 2) * runner.UNIT_INTERVAL
    duties = decision_duties(symbols)
    say("latch duties in the heated rounds: " + ", ".join(
        f"slicer {k} {duties[f'xafe.xslicer{k}']:.3f}" for k in range(SLICERS)))

    # Run the lane.
    deck = deck_text(args.header, args.netlist, codes, ("txp.spice", "txn.spice"), tstop,
                     operating_point=False)
    (folder / "lane.sp").write_text(deck)
    say(f"transient of {SENT_SYMBOLS} symbols, {tstop * 1e9:.2f} ns")
    log = runner.run_deck(folder, "lane.sp", outputs=("lane.txt",), duties=duties)
    lane_cpu = runner.cpu_seconds() - chain_cpu
    pad, clock_input, rail = operating_levels(log)
    say(f"the deck took {lane_cpu:.0f} CPU s; at its operating point the pads sat at {pad:.3f} V, "
        f"the clock input at {clock_input:.3f} V and the die rail at {rail:.3f} V")

    names = (["s0", "s1"] + [f"q{k}" for k in range(SLICERS)] +
             ["clock"] + [f"clock_{net}" for net, _ in CLOCK_BRANCHES] +
             ["v(vcc)", "supply", "low_supply", "next_supply"])
    wave = waveform.read_wrdata(folder / "lane.txt", names)
    t = wave["time"]

    # Pair every rising bench edge with the falling edge after it.
    rising = clock_crossings(t, wave["clock"], rising=True)
    rising = rising[rising > TX_START]
    falling = clock_crossings(t, wave["clock"], rising=False)
    falling = falling[falling > rising[0]]
    count = min(len(rising), len(falling)) - 1
    phase_error = clock_phase_error(rising[0], training.model["clock_phase_ps"])
    say(f"the clock crosses at its pins {phase_error * 1e12:+.2f} ps from the model's phase")

    # Read every slicer just before its next update.
    decided, undecided = {}, 0
    for k in range(SLICERS):
        edges = falling if k in PHASE1_DATA else rising
        bits_k, missed = decisions(t, wave[f"q{k}"], edges[1:count + 1] - READ_BEFORE,
                                   DECISION_MARGIN)
        decided[k] = np.asarray(bits_k)
        undecided += missed
    phase0, bubbles0 = pam4.thermometer_symbols(*(decided[k] for k in PHASE0_DATA))
    phase1, bubbles1 = pam4.thermometer_symbols(*(decided[k] for k in PHASE1_DATA))
    received = np.empty(2 * count, dtype=int)
    received[0::2] = phase0
    received[1::2] = phase1

    # Align decisions to the symbols sent after the warm-up.
    sent = symbols[WARMUP_SYMBOLS:]
    lag, compared, errors = align(sent, received, max_lag=MAX_LAG, min_compared=127)
    say(f"aligned at lag {lag}, {compared} symbols compared, {errors} wrong")

    # Time every clock branch against the bench clock at the pins.
    branch_delays = clock_branch_delays(
        t, [(wave[f"clock_{net}"], phase0) for net, phase0 in CLOCK_BRANCHES],
        rising[:count], falling[:count])
    skew = clock_skew(branch_delays)
    say("clock branches " + ", ".join(f"{net} {delay * 1e12:.1f} ps" for (net, _), delay
                                      in zip(CLOCK_BRANCHES, branch_delays)) +
        f" after the bench edge that their slicers sample on, {skew * 1e12:.1f} ps apart")

    # Find each slicer's switching point from its decisions, over phases about the clock at
    # its pins. Leave out the decisions ahead of the first compared symbol, since the latches
    # start from the operating point's state before data arrives.
    phases = np.linspace(-runner.UNIT_INTERVAL / 2, runner.UNIT_INTERVAL / 2, THRESHOLD_PHASES)
    settled = (lag + 1) // 2
    thresholds = {}
    for k in range(SLICERS):
        phase1 = k in PHASE1_DATA
        edges, delay = (falling, branch_delays[2]) if phase1 else (rising, branch_delays[0])
        try:
            thresholds[k] = switching_threshold(t, wave["s1" if phase1 else "s0"],
                                                edges[settled:count] + delay,
                                                decided[k][settled:], phases)
        except NotCrossed:
            say(f"slicer {k} never switched: it decided {decided[k][settled]} on every symbol")
            continue
        say(f"slicer {k} switches at {thresholds[k].level * 1e3:+.1f} mV against "
            f"{thresholds_set[k] * 1e3:+.1f} mV set, +-{thresholds[k].margin / 2 * 1e3:.1f} mV")

    # Read all three eyes of each phase at the slicers' sampling instant, against the
    # thresholds set (design review R23).
    eyes, levels = {}, []
    for phase, (name, edges, delay) in enumerate((("s0", rising, delay0),
                                                  ("s1", falling, delay1))):
        instants, index = phase_instants(edges[:count], delay, phase, lag, compared)
        eyes[phase] = slicer_eyes.eyes_on_thresholds(
            t, wave[name], sent[index], instants, thresholds_set[3 * phase:3 * phase + 3],
            runner.UNIT_INTERVAL)
        levels.append(slicer_eyes.outer_levels(t, wave[name], sent[index], instants))
        for eye_name, eye in zip(slicer_eyes.EYE_NAMES, eyes[phase]):
            say(f"phase {phase} {eye_name} eye at the sampling instant: {eye.height * 1e3:.1f} mV "
                f"({eye.above * 1e3:+.1f} above and {eye.below * 1e3:+.1f} below its "
                f"threshold), {eye.width:.3f} UI")
    height, width = slicer_eyes.worst(eyes[0] + eyes[1])
    margin = slicer_eyes.level_margin(training.blocks["dac_full_scale_mv"] * 1e-3, levels)

    # Compare the middle eye with the model's, read as the model reads it: the phase-0 slicer
    # input at its sampling instant, every compared symbol.
    first_sample = rising[0] + lag * runner.UNIT_INTERVAL + delay0
    instants = first_sample + np.arange(compared) * runner.UNIT_INTERVAL
    transistor_eye = slicer_eyes.middle_height(t, wave["s0"], sent[:compared], instants)
    model_eye = training.model["eye_height_mv"] * 1e-3
    plot_eye(args.plot or folder / "eye.png", t, wave["s0"], sent[:compared], first_sample,
             args.corner)
    window = (t >= first_sample) & (t <= first_sample + compared * runner.UNIT_INTERVAL)
    supply = float(np.mean(wave["supply"][window])) - NEIGHBOUR_MEAN
    low_supply = float(np.mean(wave["low_supply"][window]))
    ripple = float(np.ptp(wave["v(vcc)"][window]))

    # Sum the slice's power at the energy row's corner.
    lane_power, energy, energy_failure = None, None, None
    if args.corner == ENERGY_CORNER:
        try:
            lane_power = lane_supply(t, wave, energy_window(first_sample, compared),
                                     header_supplies(args.header), neighbour_points(tstop))
            for line in lane_lines(*lane_power):
                say(line)
            say("deser chain power from the short runs of each block at its own rate")
            energy = chain_energy(args, folder / "deser", lane_power[0])
            for line in energy_lines(*energy[:3]):
                say(line)
        except Exception as error:  # the lane's other figures print first, then the bench fails
            energy_failure = f"no energy per bit: {error}"
            say(energy_failure)
    else:
        say(f"energy per bit is read at {ENERGY_CORNER} only")

    print(f"symbols_compared = {compared}")
    print(f"symbol_errors = {errors}")
    print(f"eye_height_mv = {height * 1e3:.2f}")
    print(f"eye_width_ui = {width:.4f}")
    for phase in (0, 1):
        for eye_name, eye in zip(slicer_eyes.EYE_NAMES, eyes[phase]):
            print(f"eye_height_{eye_name}{phase}_mv = {eye.height * 1e3:.2f}")
            print(f"eye_width_{eye_name}{phase}_ui = {eye.width:.4f}")
    print(f"transistor_middle_eye_mv = {transistor_eye * 1e3:.2f}")
    print(f"model_middle_eye_mv = {model_eye * 1e3:.2f}")
    print(f"level_margin_mv = {margin * 1e3:.2f}")
    for name, (upper, lower) in zip(("s0", "s1"), levels):
        print(f"upper_level_{name}_mv = {upper * 1e3:.1f}")
        print(f"lower_level_{name}_mv = {lower * 1e3:.1f}")
    print(f"bubbles = {bubbles0 + bubbles1}")
    print(f"undecided = {undecided}")
    print(f"clock_delay_ps = {codes['clock_delay_ps']:.2f}")
    print(f"clock_phase_error_ps = {phase_error * 1e12:.2f}")
    for (net, _), delay in zip(CLOCK_BRANCHES, branch_delays):
        print(f"clock_delay_{net}_ps = {delay * 1e12:.2f}")
    print(f"clock_skew_ps = {skew * 1e12:.2f}")
    print(f"slicers_switching = {len(thresholds)}")
    for k in range(SLICERS):
        print(f"threshold_set{k}_mv = {thresholds_set[k] * 1e3:.2f}")
    for k, found in thresholds.items():
        print(f"threshold{k}_mv = {found.level * 1e3:.2f}")
        print(f"threshold_margin{k}_mv = {found.margin * 1e3:.2f}")
    print(f"vcc_ripple_mv = {ripple * 1e3:.1f}")
    print(f"vcc_current_ma = {supply * 1e3:.2f}")
    print(f"vddl_current_ma = {low_supply * 1e3:.3f}")
    if lane_power:
        for name in ("board", "neighbour", "next_stages", "vcc", "vddl"):
            print(f"energy_{name}_current_ma = {lane_power[1][name] * 1e3:.4f}")
    if energy:
        value, parts, blocks, deser_cpu = energy
        for name, watts in parts.items():
            print(f"energy_{name}_mw = {watts * 1e3:.4f}")
        for name, watts in blocks.items():
            print(f"deser_power_{name}_mw = {watts * 1e3:.4f}")
        print(f"energy_slice_mw = {sum(parts.values()) * 1e3:.3f}")
        print(f"energy_pj_bit = {value:.4f}")
        print(f"deser_cpu_s = {deser_cpu:.0f}")
    print(f"chain_cpu_s = {chain_cpu:.0f}")
    print(f"transient_cpu_s = {lane_cpu:.0f}")
    print(f"cpu_seconds = {runner.cpu_seconds():.0f}")
    # Compare with the model, then the phases, last: a closed transistor eye or a slicer that
    # never switched fails the bench after the other figures.
    print(f"model_error_pct = {slicer_eyes.relative_error_pct(model_eye, transistor_eye):.2f}")
    split, (first, second) = phase_split({k: found.level for k, found in thresholds.items()}, codes)
    print(f"phase_split_mv = {split * 1e3:.2f}")
    resolution = split_resolution({k: found.margin for k, found in thresholds.items()},
                                  (first, second))
    print(f"phase_split_resolution_mv = {resolution * 1e3:.2f}")
    say(f"largest split between the phases at one code: slicers {first} and {second}, "
        f"{split * 1e3:.1f} mV, " + ("beyond" if split > resolution else "within") +
        f" the {resolution * 1e3:.1f} mV that their decisions resolve")
    if energy_failure:
        raise runner.BenchError(energy_failure)
    say(f"done in {time.time() - started:.0f} s")


def clock_phase_error(first_rising, phase_ps):
    """Distance of the clock's rising crossing at the pins from the model's phase, within
    half a clock period."""
    error = (first_rising - TX_START - phase_ps * 1e-12) % runner.CLOCK_PERIOD
    return float(error - runner.CLOCK_PERIOD if error >= runner.CLOCK_PERIOD / 2 else error)


def clock_delay(t, slicer_clock, bench_edges, rising):
    """Mean delay from the bench clock edge to the crossing at the slicer."""
    crossings = clock_crossings(t, slicer_clock, rising)
    # Allow a crossing slightly ahead of the bench edge, as an ideal buffer gives.
    index = np.searchsorted(crossings, bench_edges - runner.UNIT_INTERVAL / 4)
    index = index[index < len(crossings)]
    delays = crossings[index] - bench_edges[:len(index)]
    if len(delays) < 10 or np.ptp(delays) > runner.UNIT_INTERVAL / 2:
        raise runner.BenchError("the clock at the slicers does not follow the bench clock")
    return float(np.mean(delays))


def clock_branch_delays(t, branches, rising_edges, falling_edges):
    """Delay of each clock branch from the bench edge that its slicers sample on.

    branches holds (differential waveform, phase 0) pairs. A phase-0 branch is read at its
    rising crossing against the bench's rising edges; a phase-1 branch, which its slicers
    take inverted, at its falling crossing against the bench's falling edges.
    """
    if not branches:
        raise runner.BenchError("no clock branches to time")
    return [clock_delay(t, wave, rising_edges if phase0 else falling_edges, rising=phase0)
            for wave, phase0 in branches]


def clock_skew(delays):
    """Largest difference between the branches' delays."""
    if len(delays) < 2:
        raise runner.BenchError("skew needs at least two clock branches")
    return float(max(delays) - min(delays))


def plot_eye(path, t, volts, symbols, centre, corner):
    """Eye diagram of the slicer input over two UI."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 4), dpi=80)
    offsets = np.linspace(-runner.UNIT_INTERVAL, runner.UNIT_INTERVAL, 81)
    for k in range(len(symbols)):
        at = centre + k * runner.UNIT_INTERVAL + offsets
        if at[0] < t[0] or at[-1] > t[-1]:
            continue
        axes.plot(offsets * 1e12, np.interp(at, t, volts) * 1e3, color="tab:blue", linewidth=0.5,
                  antialiased=False)
    axes.axvline(0, color="grey", linewidth=0.8)
    axes.set_xlabel("time from sampling instant (ps)")
    axes.set_ylabel("slicer input, differential (mV)")
    axes.set_title(f"Lane eye at the phase-0 slicer input, {corner}, schematic")
    figure.tight_layout()
    figure.savefig(path)


def clock_crossings(t, clock, rising):
    """Zero crossings of the bench clock."""
    sign = np.sign(clock)
    if rising:
        index = np.nonzero((sign[:-1] < 0) & (sign[1:] >= 0))[0]
    else:
        index = np.nonzero((sign[:-1] > 0) & (sign[1:] <= 0))[0]
    if len(index) < 10:
        raise runner.BenchError("the bench clock has too few edges")
    fraction = -clock[index] / (clock[index + 1] - clock[index])
    return t[index] + fraction * (t[index + 1] - t[index])


if __name__ == "__main__":
    runner.guarded(BENCH, main)
