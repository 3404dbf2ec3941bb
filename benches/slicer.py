#!/usr/bin/env python3
"""Slicer and clock buffer bench."""

import argparse
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import runner  # noqa: E402
from benches.runner import ROOT  # noqa: E402

BENCH = "slicer bench"
PERIOD = runner.CLOCK_PERIOD
CLOCK_EDGE = 25e-12
CLOCK_DELAY = 100e-12
CLOCK_OPEN_SWING = 0.2       # each line, open circuit, so 400 mVppd at the pins
DATA_EDGE = 15e-12
DATA_CM_BELOW_VCC = 0.2
STEP = 0.010
CYCLES = 20
WARMUP_EDGES = 3
CLOCK_PATH_GUESS = 35e-12
SAMPLE_AFTER_EDGE = 100e-12
NOMINAL_LSB = 0.002
SECANT_STEP = 0.002
SEARCH_RUNS = 2
IC_CONDUCTING = 2e-6

DAC_MAGNITUDES = [0, 1, 2, 4, 8, 16, 32, 64, 100, 125, 127]
FULL_CODE = 127
GROUP_SIZE = 7               # slicers on one bias block, as in the lane
LOAD_UNIT_SIZE = 10          # Nx of each stand-in unit on a bias line

# transient slicers: name, clock branch, phase, signed code
TRANSIENT_SLICERS = [
    ("s0", 0, 0, 0),
    ("s1", 0, 0, 100),
    ("s2", 1, 0, -100),
    ("s3", 1, 0, 125),
    ("s4", 2, 1, 0),
    ("s5", 2, 1, -125),
    ("s6", 3, 1, 64),
]


def log(message):
    print(f"[slicer bench] {message}", flush=True)


def fail(message):
    raise runner.BenchError(message)


# netlist parsing

def read_subckt_devices(paths):
    """Return {subckt: (ports, [(instance, c, b, e)])} for every npn13G2."""
    blocks = {}
    for path in paths:
        current = None
        with open(path) as handle:
            for raw in handle:
                line = raw.split("$")[0].strip()
                if not line or line.startswith("*"):
                    continue
                words = line.split()
                head = words[0].lower()
                if head == ".subckt":
                    current = words[1].lower()
                    blocks[current] = ([w.lower() for w in words[2:]], [])
                elif head == ".ends":
                    current = None
                elif current and head.startswith("x") and "npn13g2" in [w.lower() for w in words]:
                    blocks[current][1].append((head, words[1].lower(), words[2].lower(), words[3].lower()))
    return blocks


def code_nets(code):
    """Map a signed code to the nets on dac7..dac0."""
    magnitude = abs(code)
    if magnitude > 127:
        fail(f"code {code} out of range")
    nets = ["vddl" if code > 0 else "0"]
    for bit in range(6, -1, -1):
        nets.append("vddl" if (magnitude >> bit) & 1 else "0")
    return nets


def code_label(code, negative_zero=False):
    if code == 0:
        return "-0" if negative_zero else "+0"
    return f"{code:+d}"


# deck pieces

def line_units(netlists, cell):
    """Unit loads (summed Nx) that one instance of a cell puts on the ib line."""
    blocks = read_subckt_devices(netlists)
    if cell not in blocks:
        fail(f"no subckt {cell} in the netlists")
    ports, devices = blocks[cell]
    if "ib" not in ports:
        fail(f"subckt {cell} has no ib port")
    units = 0.0
    for path in netlists:
        with open(path) as handle:
            inside = False
            for raw in handle:
                words = raw.split("$")[0].split()
                if not words:
                    continue
                head = words[0].lower()
                if head == ".subckt":
                    inside = words[1].lower() == cell
                elif head == ".ends":
                    inside = False
                elif inside and head.startswith("x") and "npn13g2" in [w.lower() for w in words]:
                    if words[2].lower() == "ib":
                        sizes = [w for w in words if w.lower().startswith("nx=")]
                        units += float(sizes[0].split("=")[1]) if sizes else 1.0
    return units


def line_load(line, units, tag):
    """Unit sources on a bias line standing in for the front end's other blocks on it."""
    lines = []
    remaining = int(round(units))
    index = 0
    while remaining > 0:
        size = min(LOAD_UNIT_SIZE, remaining)
        index += 1
        lines += [f"Xload_{tag}{index} tail_rail {line} load_{tag}{index}_e 0 npn13G2 Nx={size} selft={{hbt_selft}}",
                  f"Xload_{tag}{index}_r load_{tag}{index}_e 0 0 rppd w={size}u l=1u"]
        remaining -= size
    return lines


def bias_groups(count):
    """Line names of the bias blocks that feed count slicers, seven a block as in the lane."""
    return [f"ib_{group}" for group in range((count + GROUP_SIZE - 1) // GROUP_SIZE)]


def deck_head(title, header, netlists, slicers):
    """Supplies, one bias block a group of seven slicers, clock tree and divider stand-in.

    Each bias block carries, besides its own slicers, unit loads for the equaliser and both
    slicer buffers that the lane puts on the same line; the clock tree sits on the first block,
    and the other blocks carry its load as units too.
    """
    lines = [f"* {title}", f".include {header}"]
    lines += [f".include {path}" for path in netlists]
    lines += [f".include {ROOT}/benches/lane/loads.spice",
              "Vvcc vcc 0 {vdd}",
              "Vvddl vddl 0 {vddl}",
              "* Hold the stand-in units' collectors at a tail's level, as the bias bench does:",
              "* at vcc they avalanche and push the line up.",
              "Vtail_rail tail_rail 0 1.2"]
    others = line_units(netlists, "iir") + 2 * line_units(netlists, "sbuf")
    clock_units = line_units(netlists, "clk_buf")
    for group, line in enumerate(bias_groups(slicers)):
        lines += [f"* bias block {group}, with the line's other loads",
                  f"Xbias_{group} vddl ibclk_{group} {line} vcc vddl 0 bias"]
        lines += line_load(line, others + (clock_units if group else 0), f"g{group}_")
    lines += [
        "Vsup_clk vcc vcc_clk 0",
        "Rclock_p clock_source_p ckinp 50",
        "Rclock_n clock_source_n ckinn 50",
        "Xclk ckinp ckinn ck0p ck0n ck1p ck1n ck2p ck2n ck3p ck3n ckdp ckdn ib_0 ibclk_0 vcc_clk 0 clk_buf",
        "* divider input, as the lane loads it",
        "Xnext_divider ckdp ckdn vcc 0 next_input wire=20f",
    ]
    return lines


def slicer_lines(name, dp, dn, ckp, ckn, code, line):
    nets = " ".join(code_nets(code))
    return [
        f"Vsup_{name} vcc vcc_{name} 0",
        f"X{name} {dp} {dn} {ckp} {ckn} q_{name}_p q_{name}_n {nets} {line} vcc_{name} vddl 0 slicer",
        f"Xnext_{name} q_{name}_p q_{name}_n vcc 0 next_input wire=15f",
    ]


def hierarchy_devices(blocks, instance, subckt, port_nets):
    ports, devices = blocks[subckt]
    mapping = dict(zip(ports, port_nets))
    result = []
    for device, c, b, e in devices:
        nodes = [mapping.get(n, f"{instance}.{n}") for n in (c, b, e)]
        nodes = ["0" if n in ("0", "gnd") else n for n in nodes]
        result.append((f"{instance}.{device}", *nodes))
    return result


# ngspice

def run_ngspice(folder, deck_name, text, outputs):
    log(f"running ngspice on {deck_name}")
    runner.run_deck(folder, deck_name, text, outputs=outputs)


def read_print(path):
    values = {}
    if not os.path.exists(path):
        fail(f"missing {path}")
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\s*(\S+)\s*=\s*(\S+)", line)
            if match:
                values[match.group(1).lower()] = float(match.group(2))
    return values


def read_columns(path, count):
    if not os.path.exists(path):
        fail(f"missing {path}")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * count:
        fail(f"{path} holds {data.shape} and not {count} vectors")
    return data[:, 0], data[:, 1::2]


def zero_crossing(x, y):
    """First x where y crosses zero, linearly interpolated, or None."""
    sign = np.sign(y)
    index = np.nonzero(sign[:-1] * sign[1:] <= 0)[0]
    if len(index) == 0:
        return None
    i = index[0]
    if y[i + 1] == y[i]:
        return float(x[i])
    return float(x[i] - y[i] * (x[i + 1] - x[i]) / (y[i + 1] - y[i]))


def rising_crossings(time, signal):
    above = signal > 0
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return np.array([time[i] - signal[i] * (time[i + 1] - time[i]) / (signal[i + 1] - signal[i])
                     for i in index])


def falling_crossings(time, signal):
    return rising_crossings(time, -signal)


# DAC transfer and operating point

def dc_codes():
    codes = []
    for magnitude in DAC_MAGNITUDES:
        codes.append((magnitude, False))
        codes.append((-magnitude, True))
    return [(f"d{index}", code, negative_zero) for index, (code, negative_zero) in enumerate(codes)]


def dc_deck(header, netlists, blocks, folder, names, estimates, tag, with_operating_point):
    """Operating points at each slicer's estimated threshold and at estimate + SECANT_STEP."""
    lines = deck_head(f"Slicer threshold search {tag}", header, netlists, len(names) + 1)
    groups = bias_groups(len(names) + 1)
    lines += [
        "Vdelta delta 0 0",
        "Vscale scale 0 1",
        "Vclock_state clock_state 0 -1",
        f"Bclock_p clock_source_p 0 V = v(vcc) + {CLOCK_OPEN_SWING} * v(clock_state)",
        f"Bclock_n clock_source_n 0 V = v(vcc) - {CLOCK_OPEN_SWING} * v(clock_state)",
    ]
    devices = hierarchy_devices(blocks, "xclk", "clk_buf",
                                ["ckinp", "ckinn", "ck0p", "ck0n", "ck1p", "ck1n", "ck2p", "ck2n",
                                 "ck3p", "ck3n", "ckdp", "ckdn", "ib_0", "ibclk_0", "vcc_clk", "0"])
    for index, (name, code, negative_zero) in enumerate(names):
        bias_line = groups[index // GROUP_SIZE]
        estimate = estimates[name]
        for line, sign in (("p", 1), ("n", -1)):
            lines.append(f"Bdata_{name}_{line} data_{name}_{line} 0 V = v(vcc) - {DATA_CM_BELOW_VCC} "
                         f"+ {sign / 2} * v(scale) * ({estimate:.9f} + v(delta))")
            lines.append(f"Rin_{name}_{line} data_{name}_{line} d{line}_{name} 50")
        lines += slicer_lines(name, f"dp_{name}", f"dn_{name}", "ck0p", "ck0n", code, bias_line)
        devices += hierarchy_devices(blocks, f"x{name}", "slicer",
                                     [f"dp_{name}", f"dn_{name}", "ck0p", "ck0n", f"q_{name}_p", f"q_{name}_n"]
                                     + code_nets(code) + [bias_line, f"vcc_{name}", "vddl", "0"])
    probes = [f"@q.{device}.qnpn13g2[ic]" for device, c, b, e in devices]
    differences = []
    for name, code, negative_zero in names:
        differences.append(f"v(x{name}.pre_p)-v(x{name}.pre_n)")
        differences.append(f"v(x{name}.master_p)-v(x{name}.master_n)")

    def print_block(vectors, file_name):
        block = []
        for start in range(0, len(vectors), 40):
            redirect = ">" if start == 0 else ">>"
            block.append(f"print {' '.join(vectors[start:start + 40])} {redirect} {file_name}")
        return block

    control = [".control"]
    if with_operating_point:
        lines += [
            f"Vcap_p cap_p 0 DC {{vdd - {DATA_CM_BELOW_VCC}}} AC 1",
            f"Vcap_n cap_n 0 {{vdd - {DATA_CM_BELOW_VCC}}}",
        ]
        lines += slicer_lines("cap", "cap_p", "cap_n", "ck0p", "ck0n", 0, groups[-1])
        control += ["alter Vscale dc = 0"]
        for state, value in (("clock_low", -1), ("clock_high", 1)):
            control += [f"alter Vclock_state dc = {value}", "op", f"print all > op_{state}.txt"]
            control += print_block(probes, f"ic_{state}.txt")
        control += ["alter Vclock_state dc = -1", "ac lin 8 1e9 8e9", "wrdata ac.txt vcap_p#branch",
                    "alter Vscale dc = 1"]
    # Sweep rather than alter, so the second point starts from the first; a fresh
    # operating point at a balanced latch needs slow gmin stepping.
    control += [f"dc Vdelta 0 {SECANT_STEP} {SECANT_STEP}"]
    for start in range(0, len(differences), 20):
        control.append(f"wrdata search_{tag}_{start // 20}.txt {' '.join(differences[start:start + 20])}")
    control += [".endc", ".end"]
    outputs = [f"search_{tag}_{start // 20}.txt" for start in range(0, len(differences), 20)]
    if with_operating_point:
        states = ("clock_low", "clock_high")
        outputs += [f"{kind}_{state}.txt" for kind in ("op", "ic") for state in states]
        outputs.append("ac.txt")
    run_ngspice(folder, f"search_{tag}.sp", "\n".join(lines + control) + "\n", outputs)
    return devices


def search_results(folder, names, tag):
    """Preamp and master differences at the two sweep points of one search run."""
    columns = []
    for start in range(0, 2 * len(names), 20):
        count = min(20, 2 * len(names) - start)
        sweep, block = read_columns(os.path.join(folder, f"search_{tag}_{start // 20}.txt"), count)
        if len(sweep) != 2:
            fail(f"search run {tag} returned {len(sweep)} points")
        columns += [block[:, k] for k in range(count)]
    points = []
    for point in (0, 1):
        row = {}
        for index, (name, code, negative_zero) in enumerate(names):
            row[name] = (columns[2 * index][point], columns[2 * index + 1][point])
        points.append(row)
    return points


def threshold_search(header, netlists, blocks, folder):
    names = dc_codes()
    estimates = {name: code * NOMINAL_LSB for name, code, negative_zero in names}
    devices = None
    for iteration in range(SEARCH_RUNS):
        log(f"threshold search run {iteration + 1} of {SEARCH_RUNS}")
        tag = f"run{iteration}"
        result = dc_deck(header, netlists, blocks, folder, names, estimates, tag, iteration == 0)
        if iteration == 0:
            devices = result
        first, second = search_results(folder, names, tag)
        for name, code, negative_zero in names:
            slope = (second[name][0] - first[name][0]) / SECANT_STEP
            if slope <= 0:
                fail(f"preamp of code {code_label(code, negative_zero)} has no gain at {estimates[name]:.4f} V")
            estimates[name] -= first[name][0] / slope
    master_residual = max(abs(first[name][1]) for name, *_ in names)
    preamp_residual = max(abs(first[name][0]) for name, *_ in names)
    log(f"last run residual: preamp {preamp_residual * 1e3:.3f} mV, master {master_residual * 1e3:.3f} mV")
    table = sorted(((code, negative_zero, estimates[name]) for name, code, negative_zero in names),
                   key=lambda row: (row[0], not row[1]))
    return table, devices


def operating_point_results(folder, devices):
    minimum = None
    supply = None
    for tag in ("clock_low", "clock_high"):
        voltages = read_print(os.path.join(folder, f"op_{tag}.txt"))
        voltages["0"] = 0.0
        currents = read_print(os.path.join(folder, f"ic_{tag}.txt"))
        for device, c, b, e in devices:
            key = f"@q.{device}.qnpn13g2[ic]"
            if key not in currents:
                fail(f"no collector current for {device}")
            if currents[key] < IC_CONDUCTING:
                continue
            for node in (c, e):
                if node not in voltages:
                    fail(f"no voltage for node {node}")
            vce = voltages[c] - voltages[e]
            if minimum is None or vce < minimum[0]:
                minimum = (vce, device, tag)
        if tag == "clock_low":
            names = dc_codes()
            lookup = {(code, negative_zero): voltages.get(f"vsup_{name}#branch")
                      for name, code, negative_zero in names}
            supply = (lookup, voltages.get("vsup_clk#branch"))
            if supply[1] is None or None in lookup.values():
                fail("supply current missing")
    return minimum, supply


def input_capacitance(folder):
    path = os.path.join(folder, "ac.txt")
    if not os.path.exists(path):
        fail("missing ac.txt")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 3 or data.shape[0] < 2:
        fail("input capacitance probe garbled")
    return [(row[0], abs(row[2]) / (2 * math.pi * row[0])) for row in (data[0], data[-1])]


# transient at 8 GHz

def data_pwl(threshold, phase, sign):
    """PWL of one data line: threshold +-STEP alternating every period."""
    stop = CLOCK_DELAY + (CYCLES + 2) * PERIOD
    first_sample = CLOCK_DELAY + CLOCK_EDGE / 2 + CLOCK_PATH_GUESS + phase * PERIOD / 2
    points = []
    level = None
    for k in range(CYCLES + 3):
        value = threshold + (STEP if k % 2 == 0 else -STEP)
        edge = first_sample + (k - 0.5) * PERIOD
        if k == 0:
            points.append((0.0, value))
        else:
            points.append((edge - DATA_EDGE / 2, level))
            points.append((edge + DATA_EDGE / 2, value))
        level = value
    points.append((stop, level))
    offset = f"{{vdd}} - {DATA_CM_BELOW_VCC}"
    text = " ".join(f"{t * 1e12:.3f}p {{{offset} + {sign * v / 2:.6f}}}" for t, v in points)
    return f"PWL({text})"


def expected_bit(time, phase):
    first_sample = CLOCK_DELAY + CLOCK_EDGE / 2 + CLOCK_PATH_GUESS + phase * PERIOD / 2
    k = int(math.floor((time - first_sample) / PERIOD + 0.5))
    return 1 if k % 2 == 0 else -1


def transient_deck(header, netlists, folder, thresholds):
    lines = deck_head("Slicer 8 GHz transient", header, netlists, len(TRANSIENT_SLICERS))
    bias_line = bias_groups(len(TRANSIENT_SLICERS))[0]
    high = f"{{vdd + {CLOCK_OPEN_SWING}}}"
    low = f"{{vdd - {CLOCK_OPEN_SWING}}}"
    width = PERIOD / 2 - CLOCK_EDGE
    lines += [
        f"Vclock_p clock_source_p 0 PULSE({low} {high} {CLOCK_DELAY * 1e12}p {CLOCK_EDGE * 1e12}p "
        f"{CLOCK_EDGE * 1e12}p {width * 1e12}p {PERIOD * 1e12}p)",
        f"Vclock_n clock_source_n 0 PULSE({high} {low} {CLOCK_DELAY * 1e12}p {CLOCK_EDGE * 1e12}p "
        f"{CLOCK_EDGE * 1e12}p {width * 1e12}p {PERIOD * 1e12}p)",
    ]
    for name, branch, phase, code in TRANSIENT_SLICERS:
        threshold = thresholds[(code, code < 0)]
        lines.append(f"Vdata_{name}_p data_{name}_p 0 {data_pwl(threshold, phase, 1)}")
        lines.append(f"Vdata_{name}_n data_{name}_n 0 {data_pwl(threshold, phase, -1)}")
        lines.append(f"Rin_{name}_p data_{name}_p dp_{name} 50")
        lines.append(f"Rin_{name}_n data_{name}_n dn_{name} 50")
        ckp, ckn = f"ck{branch}p", f"ck{branch}n"
        if phase == 1:
            ckp, ckn = ckn, ckp
        lines += slicer_lines(name, f"dp_{name}", f"dn_{name}", ckp, ckn, code, bias_line)
    stop = CLOCK_DELAY + (CYCLES + 1) * PERIOD
    vectors = ["v(ck0p)", "v(ck0n)", "v(ck1p)", "v(ck1n)", "v(ck2p)", "v(ck2n)", "v(ck3p)", "v(ck3n)",
               "v(ckdp)", "v(ckdn)", "i(vsup_clk)"]
    for name, branch, phase, code in TRANSIENT_SLICERS:
        vectors += [f"v(q_{name}_p)", f"v(q_{name}_n)", f"i(vsup_{name})"]
    control = [
        ".control",
        f"tran 0.5p {stop * 1e12:.1f}p 0 0.5p",
        f"wrdata tran.txt {' '.join(vectors)}",
        ".endc",
        ".end",
    ]
    run_ngspice(folder, "tran.sp", "\n".join(lines + control) + "\n", ["tran.txt"])
    return vectors


def transient_results(folder, vectors):
    time, columns = read_columns(os.path.join(folder, "tran.txt"), len(vectors))
    column = {name: columns[:, k] for k, name in enumerate(vectors)}
    settled = time > CLOCK_DELAY + WARMUP_EDGES * PERIOD
    results = {"wrong": 0, "checked": 0}

    # clock at the slicers
    clocks = {}
    for branch in range(4):
        p, n = column[f"v(ck{branch}p)"], column[f"v(ck{branch}n)"]
        diff = p - n
        swing = diff[settled].max() - diff[settled].min()
        common = ((p + n) / 2)[settled].mean()
        low, high = diff[settled].min(), diff[settled].max()
        edges_20 = rising_crossings(time[settled], diff[settled] - (low + 0.2 * swing))
        edges_80 = rising_crossings(time[settled], diff[settled] - (low + 0.8 * swing))
        count = min(len(edges_20), len(edges_80))
        if count < 3:
            fail(f"clock ck{branch} does not toggle")
        rise = np.mean(edges_80[:count] - edges_20[:count])
        if rise <= 0:
            rise = np.mean(edges_80[1:count] - edges_20[:count - 1])
        clocks[branch] = (common, swing, rise)
    results["clocks"] = clocks
    ckd = column["v(ckdp)"] - column["v(ckdn)"]
    results["ckd_swing"] = ckd[settled].max() - ckd[settled].min()

    # decisions
    delays = []
    for name, branch, phase, code in TRANSIENT_SLICERS:
        diff_clock = column[f"v(ck{branch}p)"] - column[f"v(ck{branch}n)"]
        edges = rising_crossings(time, diff_clock) if phase == 0 else falling_crossings(time, diff_clock)
        q = column[f"v(q_{name}_p)"] - column[f"v(q_{name}_n)"]
        edges = edges[edges > CLOCK_DELAY + WARMUP_EDGES * PERIOD]
        edges = edges[edges + SAMPLE_AFTER_EDGE < time[-1]]
        if len(edges) < CYCLES - WARMUP_EDGES - 2:
            fail(f"slicer {name} sees too few clock edges")
        for edge in edges:
            value = np.interp(edge + SAMPLE_AFTER_EDGE, time, q)
            decided = 1 if value > 0 else -1
            results["checked"] += 1
            if decided != expected_bit(edge, phase):
                results["wrong"] += 1
            window = (time > edge) & (time < edge + SAMPLE_AFTER_EDGE)
            crossing = zero_crossing(time[window], q[window])
            if name == "s0" and crossing is not None:
                delays.append(crossing - edge)
        if name == "s0":
            results["q_swing"] = q[settled].max() - q[settled].min()
            single = column[f"v(q_{name}_p)"][settled]
            results["q_single_swing"] = single.max() - single.min()
    if len(delays) < CYCLES // 2:
        fail("too few output transitions to measure clock to q")
    results["clk_to_q"] = float(np.mean(delays))
    results["clk_to_q_max"] = float(np.max(delays))
    results["current_clk"] = float(column["i(vsup_clk)"][settled].mean())
    results["current_slicers"] = {name: float(column[f"i(vsup_{name})"][settled].mean())
                                  for name, *_ in TRANSIENT_SLICERS}
    return results


def dac_figures(thresholds):
    """Mean threshold a code over the range, switching point at code 0, and full scale (V).

    thresholds maps (signed code, negative zero) to volts at the slicer input. Code 0 is read
    as the lane drives it, with the sign bit low. Full scale is the smaller of the two ends.
    """
    top, bottom = thresholds[(FULL_CODE, False)], thresholds[(-FULL_CODE, True)]
    zero = thresholds[(0, True)]
    if not top > zero > bottom:
        fail("the DAC transfer does not rise over its range")
    return (top - bottom) / (2 * FULL_CODE), zero, min(top, -bottom)


def main():
    parser = argparse.ArgumentParser(description="slicer and clk_buf bench")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", nargs="+", default=(os.environ.get("SIGNOFF_NETLIST") or "").split() or None)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args()
    if not args.header or not args.netlist or not args.out:
        fail("need --header, --netlist and --out (or SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR)")
    header = os.path.abspath(args.header)
    netlists = [os.path.abspath(path) for path in args.netlist]
    folder = os.path.abspath(args.out)
    os.makedirs(folder, exist_ok=True)
    runner.write_spiceinit(folder)

    blocks = read_subckt_devices(netlists)
    for needed in ("slicer", "clk_buf"):
        if needed not in blocks:
            fail(f"no subckt {needed} in the netlists")

    # threshold transfer
    log("DAC transfer and operating point")
    table, devices = threshold_search(header, netlists, blocks, folder)
    minimum, supply = operating_point_results(folder, devices)
    with open(os.path.join(folder, "dac_transfer.txt"), "w") as handle:
        handle.write("code threshold_mv\n")
        for code, negative_zero, threshold in table:
            handle.write(f"{code_label(code, negative_zero)} {threshold * 1e3:.3f}\n")
    for code, negative_zero, threshold in table:
        log(f"code {code_label(code, negative_zero):>5} threshold {threshold * 1e3:8.3f} mV")
    thresholds = {(code, negative_zero): value for code, negative_zero, value in table}
    lsb_positive = (thresholds[(2, False)] - thresholds[(0, False)]) / 2
    lsb_negative = (thresholds[(0, True)] - thresholds[(-2, True)]) / 2
    full_scale = min(thresholds[(125, False)], -thresholds[(-125, True)])
    linear = [(thresholds[(m, False)] - thresholds[(-m, True)]) / (2 * m) for m in DAC_MAGNITUDES[1:]]
    capacitance = input_capacitance(folder)

    # transient
    log("transient at 8 GHz")
    vectors = transient_deck(header, netlists, folder, thresholds)
    result = transient_results(folder, vectors)

    # figures
    print(f"threshold_lsb_mv = {(lsb_positive + lsb_negative) / 2 * 1e3:.4f}")
    print(f"threshold_lsb_min_mv = {min(lsb_positive, lsb_negative) * 1e3:.4f}")
    print(f"threshold_step_min_mv = {min(linear) * 1e3:.4f}")
    print(f"threshold_step_max_mv = {max(linear) * 1e3:.4f}")
    print(f"threshold_zero_mv = {thresholds[(0, False)] * 1e3:.4f}")
    print(f"threshold_full_scale_mv = {full_scale * 1e3:.3f}")
    print(f"threshold_full_scale_positive_mv = {thresholds[(125, False)] * 1e3:.3f}")
    print(f"threshold_full_scale_negative_mv = {thresholds[(-125, True)] * 1e3:.3f}")
    gain, offset, full_scale_dac = dac_figures(thresholds)
    print(f"dac_gain_mv = {gain * 1e3:.5f}")
    print(f"dac_offset_mv = {offset * 1e3:.3f}")
    print(f"dac_full_scale_mv = {full_scale_dac * 1e3:.2f}")
    print(f"clk_to_q_ps = {result['clk_to_q'] * 1e12:.2f}")
    print(f"clk_to_q_max_ps = {result['clk_to_q_max'] * 1e12:.2f}")
    print(f"decisions_wrong = {result['wrong']}")
    print(f"decisions_checked = {result['checked']}")
    print(f"q_swing_mvppd = {result['q_swing'] * 1e3:.1f}")
    print(f"q_swing_single_mv = {result['q_single_swing'] * 1e3:.1f}")
    for branch, (common, swing, rise) in result["clocks"].items():
        print(f"ck{branch}_common_v = {common:.4f}")
        print(f"ck{branch}_swing_mvppd = {swing * 1e3:.1f}")
        print(f"ck{branch}_rise_20_80_ps = {rise * 1e12:.2f}")
    print(f"ckd_swing_mvppd = {result['ckd_swing'] * 1e3:.1f}")
    print(f"min_vce_mv = {minimum[0] * 1e3:.1f}")
    log(f"smallest Vce at {minimum[1]} with the clock {minimum[2].replace('clock_', '')}")
    slicer_currents, clk_current = supply
    print(f"slicer_current_code0_ma = {slicer_currents[(0, False)] * 1e3:.3f}")
    print(f"slicer_current_full_code_ma = {slicer_currents[(125, False)] * 1e3:.3f}")
    print(f"slicer_current_tran_ma = {result['current_slicers']['s0'] * 1e3:.3f}")
    print(f"clk_buf_current_ma = {result['current_clk'] * 1e3:.3f}")
    for frequency, value in capacitance:
        print(f"input_cap_{frequency / 1e9:.0f}ghz_ff = {value * 1e15:.2f}")
    print(f"cpu_seconds = {runner.cpu_seconds():.1f}")
    if result["wrong"] != 0:
        log("wrong decisions in the transient")


if __name__ == "__main__":
    runner.guarded(BENCH, main)
