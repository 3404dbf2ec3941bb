#!/usr/bin/env python3
"""Slicer part of the blocks bench.

The DAC transfer and the operating point come from heated operating points in small decks,
the decisions and clock to output from an 8 GHz transient, and the sampling instant and
aperture window from one more short transient. Every deck solves its device temperatures with
the data at zero difference and the clock at its common mode (design review R16, R26).
"""

import argparse
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import runner  # noqa: E402
from benches.frontend import front_end_wire_loads  # noqa: E402
from benches.runner import ROOT  # noqa: E402
from measure.waveform import read_wrdata  # noqa: E402

BENCH = "slicer bench"
PERIOD = runner.CLOCK_PERIOD
CLOCK_EDGE = 25e-12
CLOCK_DELAY = 100e-12
CLOCK_OPEN_SWING = 0.2       # each line, open circuit, so 400 mVppd at the pins
DATA_EDGE = 15e-12
DATA_CM_BELOW_VCC = 0.2
# dc value of every data source: zero difference at the common mode, for the heated rounds
BALANCED_DATA = f"dc {{vdd - {DATA_CM_BELOW_VCC}}}"
STEP = 0.010
CYCLES = 12                  # nine decided cycles a slicer after the warm-up
WARMUP_EDGES = 3
CLOCK_PATH_GUESS = 16e-12    # bench source to the slicer pins, 15 to 16 ps at tt
SAMPLE_AFTER_EDGE = 100e-12
NOMINAL_LSB = 0.0021
SECANT_STEP = 0.002
SECANT_TRUST = 0.0005        # largest move of the last secant step
SEARCH_GROUP = 3             # codes a search deck
IC_CONDUCTING = 2e-6
# Each op keeps its plain Newton solve first. At tt every op of these decks fails it and
# falls to gmin stepping, but at ss with the plain solve skipped the third secant op of the
# second search deck found no operating point by gmin stepping, source stepping or the
# pseudo-transient.
# Largest time step of both transients. Against 1 ps at tt, 2 ps moved clock to q by
# +0.02 ps, the clock's 20 to 80% rise by up to +0.14 ps and its swing by +0.8 mV, the
# aperture instants by -0.03 ps and windows by at most +0.05 ps, and took about a quarter
# off the transient deck's CPU.
MAX_STEP = 2e-12

# aperture run (see aperture, below)
APERTURE_STEP = 0.020         # V differential, rising and falling steps
APERTURE_OVERDRIVE = 0.010    # setup and hold steps, against nine times as much across
APERTURE_RETURN = 25e-12      # after the crossing, past the window
APERTURE_EDGE = 3e-12         # source edge, short against the window
APERTURE_READ = 100e-12       # output read this long after the clock crossing
APERTURE_MARGIN = 0.05        # V differential; less is undecided
# Decisions against a fitted flip: at most one a kind, none farther from the flip than the
# reach. The grid steps by 1 ps near each centre, so a slicer alternating two tests steps by
# 2 ps and a contrary decision on the first step past the bracket lies 3 ps from the flip;
# 4 ps admits that step and not the next. A flip off by the reach moves the window by about
# a seventh of the narrowest measured (26.5 ps, phase 1 at ff).
APERTURE_CONTRARY_MOST = 1
APERTURE_CONTRARY_REACH = 4e-12
# planned step times about each test's expected flip, one a cycle: 1 ps near it, wider
# towards the ends; the instant lies near -10 ps at every corner, setup between -29 and
# -48 ps and hold between -3 and +2 ps. A coarser grid of 17 steps about a setup centre of
# -38 ps failed at tt: with its steps in another order, the slicer that alternates setup
# and hold decided 1, 1, 1, 0, 0, 1, 0, 0, 0 over its setup steps (its hysteresis).
APERTURE_OFFSETS = np.array([-20, -16, -12, -10, -8, -6, -5, -4, -3, -2, -1, 0,
                             1, 2, 3, 4, 5, 6, 8, 10, 12, 16, 20]) * 1e-12
APERTURE_CYCLES = len(APERTURE_OFFSETS)
APERTURE_CENTRES = {"rise": -10e-12, "fall": -10e-12, "setup": -36e-12, "hold": -2e-12}
# Preset cycles of a slicer that alternates two tests: the data stays at one level, the far
# level of the setup and hold steps, so that the slicer enters each test cycle with the test's
# early decision, as a slicer that sweeps one test does near its flip (its hysteresis).
APERTURE_PRESET = 9 * APERTURE_OVERDRIVE
PRESET_DECISIONS = {"high": 1, "low": -1}
CLOCK_TOLERANCE = 30e-12
DATA_TOLERANCE = 15e-12
CLOCK_PINS = ("ck0p", "ck0n", "ck1p", "ck1n", "ck2p", "ck2n", "ck3p", "ck3n")
# aperture slicers at code 0, on the lane's branches: name, branch, phase, tests
APERTURE_SLICERS = [
    ("a0", 0, 0, ("rise",)),
    ("a1", 0, 0, ("fall",)),
    ("a2", 1, 0, ("setup",)),
    ("a3", 1, 0, ("hold",)),
    ("a4", 2, 1, ("rise",)),
    ("a5", 2, 1, ("fall",)),
    ("a6", 3, 1, ("setup", "hold")),
]

# DAC codes searched: zero, the small step, points in the upper bit groups and full
# scale, each of both signs, three codes a search deck
DAC_MAGNITUDES = [0, 2, 16, 64, 100, 125, 127]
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

def line_units(netlists, cell, excluded=()):
    """Unit loads (summed Nx) that one instance of a cell puts on the ib line, leaving out the
    instances whose names start with one of excluded."""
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
                    # The block's local reference drives its tails' bases on line.
                    if words[2].lower() in ("ib", "line") and not head[1:].startswith(tuple(excluded)):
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


def deck_head(title, header, netlists, slicers, absent=0.0):
    """Supplies, one bias block a group of seven slicers, clock tree and divider stand-in.

    Each bias block carries, besides its own slicers, unit loads for the equaliser and both
    slicer buffers that the lane puts on the same line; the clock tree sits on the first block,
    and the other blocks carry its load as units too. absent adds units to the first block for
    slicers that the lane puts on it and the deck leaves out.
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
        lines += line_load(line, others + (clock_units if group else absent), f"g{group}_")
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
    before = runner.cpu_seconds()
    runner.run_deck(folder, deck_name, text, outputs=outputs)
    log(f"{deck_name}: {runner.cpu_seconds() - before:.1f} CPU s")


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


def search_groups(names):
    """The codes to simulate, a few a deck; -0 is the same circuit as +0 and is not repeated."""
    distinct = [(name, code, negative_zero) for name, code, negative_zero in names
                if not (code == 0 and negative_zero)]
    return [distinct[start:start + SEARCH_GROUP] for start in range(0, len(distinct), SEARCH_GROUP)]


def stand_in_slicer_units(netlists):
    """Units that one slicer of the lane puts on its bias line: its tails and one DAC bank at
    code 64, about the lane's trained codes. A switched-off DAC cell draws no base current."""
    # Leave out every DAC cell but the positive bank's bit 6.
    units = line_units(netlists, "slicer", ("pos_b0", "pos_b1", "pos_b2", "pos_b3", "pos_b4",
                                            "pos_b5", "neg_b"))
    if not 0 < units < line_units(netlists, "slicer"):
        fail("the slicer's DAC cells on ib were not found")
    return units


def dc_deck(header, netlists, blocks, folder, tag, names, with_capacitance):
    """Heated operating point, both clock states and the threshold search of a few slicers.

    The rounds solve with every data pair at zero difference and both clock inputs at their
    common mode (design review R26). Each clock state is then an operating point at those
    frozen temperatures, and with the master latches transparent each slicer's data takes its
    estimated threshold, that plus SECANT_STEP, and the secant's estimate from the two. A
    small deck keeps Newton short: an operating point of 23 slicers costs about 80 CPU s, of
    seven about 15 s. The bias line carries unit stand-ins for the lane's other slicers on it.
    """
    count = len(names) + (1 if with_capacitance else 0)
    absent = (GROUP_SIZE - count) * stand_in_slicer_units(netlists)
    lines = deck_head(f"Slicer threshold search {tag}", header, netlists, count, absent)
    line = bias_groups(count)[0]
    lines += [
        "* balanced for the heated operating point: data at zero difference, clock at its common mode",
        "Vscale scale 0 0",
        "Vclock_state clock_state 0 0",
        f"Bclock_p clock_source_p 0 V = v(vcc) + {CLOCK_OPEN_SWING} * v(clock_state)",
        f"Bclock_n clock_source_n 0 V = v(vcc) - {CLOCK_OPEN_SWING} * v(clock_state)",
    ]
    devices = hierarchy_devices(blocks, "xclk", "clk_buf",
                                ["ckinp", "ckinn", "ck0p", "ck0n", "ck1p", "ck1n", "ck2p", "ck2n",
                                 "ck3p", "ck3n", "ckdp", "ckdn", "ib_0", "ibclk_0", "vcc_clk", "0"])
    for name, code, negative_zero in names:
        estimate = code * NOMINAL_LSB
        lines.append(f"Vestimate_{name} estimate_{name} 0 {estimate:.6f}")
        for side, sign in (("p", 1), ("n", -1)):
            lines.append(f"Bdata_{name}_{side} data_{name}_{side} 0 V = v(vcc) - {DATA_CM_BELOW_VCC} "
                         f"+ {sign / 2} * v(scale) * v(estimate_{name})")
            lines.append(f"Rin_{name}_{side} data_{name}_{side} d{side}_{name} 50")
        lines += slicer_lines(name, f"dp_{name}", f"dn_{name}", "ck0p", "ck0n", code, line)
        devices += hierarchy_devices(blocks, f"x{name}", "slicer",
                                     [f"dp_{name}", f"dn_{name}", "ck0p", "ck0n", f"q_{name}_p", f"q_{name}_n"]
                                     + code_nets(code) + [line, f"vcc_{name}", "vddl", "0"])
    if with_capacitance:
        lines += [
            f"Vcap_p cap_p 0 DC {{vdd - {DATA_CM_BELOW_VCC}}} AC 1",
            f"Vcap_n cap_n 0 {{vdd - {DATA_CM_BELOW_VCC}}}",
        ]
        lines += slicer_lines("cap", "cap_p", "cap_n", "ck0p", "ck0n", 0, line)
    probes = [f"@q.{device}.qnpn13g2[ic]" for device, c, b, e in devices]

    control = [".control", "heated_op"]
    for state, value in (("clock_low", -1), ("clock_high", 1)):
        control += [f"alter Vclock_state dc = {value}", "op", f"print all > op_{tag}_{state}.txt"]
        control += [f"print {' '.join(probes[start:start + 40])} {'>' if start == 0 else '>>'} "
                    f"ic_{tag}_{state}.txt" for start in range(0, len(probes), 40)]
    control.append("alter Vclock_state dc = -1")
    if with_capacitance:
        control += ["ac lin 8 1e9 8e9", "wrdata ac.txt vcap_p#branch"]
    # Secant search with the master latches transparent: points 0 and 1 a step apart, point 2
    # where their line crosses zero. Python takes the last secant, from points 1 and 2. Control
    # variables (set) carry the values from one operating point's plot to the next.
    control += ["alter Vscale dc = 1", "op"]
    for point in range(3):
        if point:
            control.append("op")
        for name, code, negative_zero in names:
            key = name.replace("_", "")
            control += [f"let x = v(x{name}.pre_p) - v(x{name}.pre_n)", f"set p{point}{key} = $&x",
                        f"let x = v(x{name}.master_p) - v(x{name}.master_n)", f"set m{point}{key} = $&x"]
            if point == 0:
                estimate = code * NOMINAL_LSB
                control += [f"set e0{key} = {estimate:.6f}", f"set e1{key} = {estimate + SECANT_STEP:.6f}"]
            elif point == 1:
                control += [f"let x = $e1{key} - ($p1{key}) * ($e1{key} - $e0{key}) / ($p1{key} - $p0{key})",
                            f"set e2{key} = $&x"]
            if point < 2:
                control.append(f"alter Vestimate_{name} dc = $e{point + 1}{key}")
    echoes = [f"{kind}{point}{name.replace('_', '')} = ${kind}{point}{name.replace('_', '')}"
              for name, code, negative_zero in names for point in range(3) for kind in ("e", "p", "m")]
    control += [f"echo {text} {'>' if index == 0 else '>>'} search_{tag}.txt"
                for index, text in enumerate(echoes)]
    control += [".endc", ".end"]
    outputs = [f"search_{tag}.txt"] + [f"{kind}_{tag}_{state}.txt" for kind in ("op", "ic")
                                       for state in ("clock_low", "clock_high")]
    if with_capacitance:
        outputs.append("ac.txt")
    run_ngspice(folder, f"search_{tag}.sp", "\n".join(lines + control) + "\n", outputs)
    return devices


def secant_threshold(points):
    """Threshold from three (estimate, preamp difference) points of the search.

    The last two points give the secant's zero. The preamp difference must rise between each
    pair of points, and the last point must lie within SECANT_TRUST of the zero it gives.
    """
    points = np.asarray(points, dtype=float)
    if points.shape != (3, 2) or not np.all(np.isfinite(points)):
        raise ValueError(f"three finite (estimate, difference) points are needed, got {points.tolist()}")
    (e0, p0), (e1, p1), (e2, p2) = points
    for (ea, pa), (eb, pb) in (((e0, p0), (e1, p1)), ((e1, p1), (e2, p2))):
        if eb == ea or (pb - pa) / (eb - ea) <= 0:
            raise ValueError(f"the preamp difference does not rise between {ea * 1e3:.3f} and "
                             f"{eb * 1e3:.3f} mV")
    threshold = e2 - p2 * (e2 - e1) / (p2 - p1)
    if abs(threshold - e2) > SECANT_TRUST:
        raise ValueError(f"the secant moved {abs(threshold - e2) * 1e3:.3f} mV on its last step")
    return float(threshold)


def threshold_search(header, netlists, blocks, folder):
    """Threshold of every code, the decks' devices and the folder tags of their operating points."""
    names = dc_codes()
    groups = search_groups(names)
    decks = []
    found = {}
    for index, group in enumerate(groups):
        tag = f"g{index}"
        log(f"threshold search {index + 1} of {len(groups)}: codes "
            + ", ".join(code_label(code, negative_zero) for name, code, negative_zero in group))
        devices = dc_deck(header, netlists, blocks, folder, tag, group, index == 0)
        decks.append((tag, devices, group))
        values = read_print(os.path.join(folder, f"search_{tag}.txt"))
        for name, code, negative_zero in group:
            key = name.replace("_", "")
            keys = [(f"e{point}{key}", f"p{point}{key}") for point in range(3)]
            missing = [key for pair in keys for key in pair if key not in values]
            if missing:
                fail(f"search {tag} printed no {', '.join(missing)}")
            try:
                found[code] = secant_threshold([(values[e], values[p]) for e, p in keys])
            except ValueError as error:
                fail(f"code {code_label(code, negative_zero)}: {error}")
    table = sorted(((code, negative_zero, found[code]) for name, code, negative_zero in names),
                   key=lambda row: (row[0], not row[1]))
    return table, decks


def lowest_vce(devices, voltages, currents):
    """(Vce, device) of the conducting npn13G2 with the smallest Vce, from one operating point."""
    lowest = None
    for device, c, b, e in devices:
        key = f"@q.{device}.qnpn13g2[ic]"
        if key not in currents:
            raise ValueError(f"no collector current for {device}")
        if currents[key] < IC_CONDUCTING:
            continue
        for node in (c, e):
            if node not in voltages:
                raise ValueError(f"no voltage for node {node}")
        vce = voltages[c] - voltages[e]
        if lowest is None or vce < lowest[0]:
            lowest = (vce, device)
    if lowest is None:
        raise ValueError("no npn13G2 conducts")
    return lowest


def operating_point_results(folder, decks):
    """Smallest Vce over every deck and clock state, and the supply currents at clock low."""
    minimum = None
    slicer_currents = {}
    clock_current = None
    for tag, devices, group in decks:
        for state in ("clock_low", "clock_high"):
            voltages = read_print(os.path.join(folder, f"op_{tag}_{state}.txt"))
            voltages["0"] = 0.0
            currents = read_print(os.path.join(folder, f"ic_{tag}_{state}.txt"))
            try:
                vce, device = lowest_vce(devices, voltages, currents)
            except ValueError as error:
                fail(f"operating point {tag} {state}: {error}")
            if minimum is None or vce < minimum[0]:
                minimum = (vce, device, f"{tag} {state}")
            if state != "clock_low":
                continue
            for name, code, negative_zero in group:
                if f"vsup_{name}#branch" not in voltages:
                    fail(f"no supply current of code {code_label(code, negative_zero)}")
                slicer_currents[code] = voltages[f"vsup_{name}#branch"]
            if clock_current is None:
                if "vsup_clk#branch" not in voltages:
                    fail("no supply current of the clock tree")
                clock_current = voltages["vsup_clk#branch"]
    return minimum, (slicer_currents, clock_current)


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


def bench_clock():
    """8 GHz bench clock about vcc, at its common mode in an operating point, and the lane's
    clock spur wire loads on the slicer pins."""
    high = f"{{vdd + {CLOCK_OPEN_SWING}}}"
    low = f"{{vdd - {CLOCK_OPEN_SWING}}}"
    width = PERIOD / 2 - CLOCK_EDGE
    timing = f"{CLOCK_DELAY * 1e12}p {CLOCK_EDGE * 1e12}p {CLOCK_EDGE * 1e12}p {width * 1e12}p {PERIOD * 1e12}p"
    return [f"Vclock_p clock_source_p 0 dc {{vdd}} PULSE({low} {high} {timing})",
            f"Vclock_n clock_source_n 0 dc {{vdd}} PULSE({high} {low} {timing})",
            front_end_wire_loads(CLOCK_PINS)]


def transient_deck(header, netlists, folder, thresholds):
    lines = deck_head("Slicer 8 GHz transient", header, netlists, len(TRANSIENT_SLICERS))
    bias_line = bias_groups(len(TRANSIENT_SLICERS))[0]
    lines += bench_clock()
    for name, branch, phase, code in TRANSIENT_SLICERS:
        threshold = thresholds[(code, code < 0)]
        lines.append(f"Vdata_{name}_p data_{name}_p 0 {BALANCED_DATA} {data_pwl(threshold, phase, 1)}")
        lines.append(f"Vdata_{name}_n data_{name}_n 0 {BALANCED_DATA} {data_pwl(threshold, phase, -1)}")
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
        "heated_op",
        f"tran 1p {stop * 1e12:.1f}p 0 {MAX_STEP * 1e12:.0f}p",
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
    delays = {}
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
        delays[branch] = {}
        for phase, crossings in ((0, rising_crossings(time, diff)), (1, falling_crossings(time, diff))):
            sources = source_edges(phase, CYCLES - WARMUP_EDGES, WARMUP_EDGES)
            try:
                delays[branch][phase] = float(np.mean(
                    [nearest(crossings, source + CLOCK_PATH_GUESS, CLOCK_TOLERANCE, f"ck{branch} crossing") - source
                     for source in sources]))
            except ValueError as error:
                fail(str(error))
    results["clocks"] = clocks
    results["clock_delays"] = delays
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


# aperture (design review R23)
#
# The sampling instant is the step time, from the crossing of the clock at the slicer's own
# pins, at which a 20 mV step from 10 mV below the threshold to 10 mV above stops reaching the
# decision: the 50% point of the integral of the slicer's sampling function. It is the mean of
# a rising and a falling step, so that a threshold error cancels. The aperture window is the
# 10-to-90% width of that integral, read as setup plus hold time at 10 mV of overdrive: the
# latest step from 90 mV below the threshold to 10 mV above that still decides high (10% of
# the weight before it), and the earliest step from 10 mV above to 90 mV below that still
# decides high (90% before it). The preamp stays linear over 100 mV, and its pole makes the
# long side of the window, ahead of the instant. A slicer's hysteresis of a few mV moves the
# setup and hold points in a little (to about 6% and 94%). A step's time is its crossing, at
# the pins, of the middle of its two levels; each cycle's data returns to the next cycle's
# first level APERTURE_RETURN after the crossing, so that level stands well ahead of its step.
# Near a flip the hysteresis tends to repeat the slicer's previous decision. A slicer that
# sweeps one test enters its flip on that test's early decision; the slicer that alternates
# setup and hold runs a preset cycle on the same decision ahead of each test cycle, since its
# hold decisions turn in mid-sweep (Design failures, the phase-1 aperture at the passive
# crossings).

def step_levels(kind):
    """Levels before and after a step of one aperture test, in volts from the threshold."""
    half, over = APERTURE_STEP / 2, APERTURE_OVERDRIVE
    levels = {"rise": (-half, half), "fall": (half, -half),
              "setup": (-9 * over, over), "hold": (over, -9 * over)}
    if kind not in levels:
        raise ValueError(f"no aperture test {kind!r}")
    return levels[kind]


def early_decision(kind):
    """Decision of a test's steps well ahead of the crossing: the sign of its last level."""
    return 1 if step_levels(kind)[1] > 0 else -1


def preset_kind(kind):
    """Preset cycle that leaves a slicer on the early decision of the test that follows."""
    return "high" if early_decision(kind) > 0 else "low"


def cycle_levels(kind, offset):
    """First and last level of one cycle: a test's step levels, or a preset's one level."""
    if kind in PRESET_DECISIONS:
        if offset is not None:
            raise ValueError(f"a {kind} preset cycle takes no step, got one at {offset * 1e12:.1f} ps")
        level = PRESET_DECISIONS[kind] * APERTURE_PRESET
        return level, level
    if offset is None:
        raise ValueError(f"a {kind} cycle needs a step time")
    return step_levels(kind)


def aperture_schedule(kinds):
    """(kind, planned step time from the crossing) of each cycle, for one slicer's kinds.

    A slicer with one kind takes every offset of its grid. A slicer with two alternates
    between them and takes every other offset of each grid, and ahead of each such test cycle
    it runs a preset cycle (kind "high" or "low", step time None) on that test's early decision.
    """
    schedule = []
    for cycle, offset in enumerate(APERTURE_OFFSETS):
        kind = kinds[cycle % len(kinds)]
        if len(kinds) > 1:
            schedule.append((preset_kind(kind), None))
        schedule.append((kind, float(APERTURE_CENTRES[kind] + offset)))
    return schedule


def aperture_pwl(threshold, edges, schedule, sign):
    """PWL of one data line: each test cycle's step at edge + offset, each preset cycle's level
    through its edge, and APERTURE_RETURN after the edge a step to the first level of the next
    cycle. The last cycle returns to its own first level, which holds to the end of the run."""
    if len(edges) != len(schedule) or not schedule:
        raise ValueError("one edge is needed for each cycle")
    points = [(0.0, cycle_levels(*schedule[0])[0])]
    for cycle, (edge, (kind, offset)) in enumerate(zip(edges, schedule)):
        before, after = cycle_levels(kind, offset)
        following = cycle_levels(*schedule[min(cycle + 1, len(schedule) - 1)])[0]
        if offset is not None:
            step = edge + offset
            points += [(step - APERTURE_EDGE / 2, before), (step + APERTURE_EDGE / 2, after)]
        back = edge + APERTURE_RETURN
        points += [(back - APERTURE_EDGE / 2, after), (back + APERTURE_EDGE / 2, following)]
    points.append((edges[-1] + PERIOD, points[-1][1]))
    times = [t for t, v in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("aperture steps overlap")
    offset = f"{{vdd}} - {DATA_CM_BELOW_VCC}"
    text = " ".join(f"{t * 1e12:.3f}p {{{offset} + {sign * (threshold + v) / 2:.6f}}}" for t, v in points)
    return f"PWL({text})"


def source_edges(phase, cycles, first):
    """Crossings of the bench clock source that a slicer of one phase decides on."""
    start = CLOCK_DELAY + CLOCK_EDGE / 2 + phase * PERIOD / 2
    return np.array([start + (first + n) * PERIOD for n in range(cycles)])


def aperture_deck(header, netlists, folder, threshold, clock_delays):
    """Seven slicers at code 0 on the lane's clock branches, each sweeping steps against its edge."""
    lines = deck_head("Slicer aperture", header, netlists, len(APERTURE_SLICERS))
    bias_line = bias_groups(len(APERTURE_SLICERS))[0]
    lines += bench_clock()
    schedules = {}
    for name, branch, phase, kinds in APERTURE_SLICERS:
        schedules[name] = aperture_schedule(kinds)
        edges = source_edges(phase, len(schedules[name]), WARMUP_EDGES) + clock_delays[branch]
        for line, sign in (("p", 1), ("n", -1)):
            lines.append(f"Vdata_{name}_{line} data_{name}_{line} 0 {BALANCED_DATA} "
                         f"{aperture_pwl(threshold, edges, schedules[name], sign)}")
            lines.append(f"Rin_{name}_{line} data_{name}_{line} d{line}_{name} 50")
        ckp, ckn = clock_pins(branch, phase)
        lines += slicer_lines(name, f"dp_{name}", f"dn_{name}", ckp, ckn, 0, bias_line)
    # Run to the longest schedule; the others hold their last level.
    stop = CLOCK_DELAY + (WARMUP_EDGES + max(len(each) for each in schedules.values()) + 1) * PERIOD
    vectors = []
    for name, branch, phase, kinds in APERTURE_SLICERS:
        ckp, ckn = clock_pins(branch, phase)
        vectors += [f"v({ckp})-v({ckn})", f"v(dp_{name})-v(dn_{name})", f"v(q_{name}_p)-v(q_{name}_n)"]
    control = [".control", "heated_op",
               f"tran 1p {stop * 1e12:.1f}p 0 {MAX_STEP * 1e12:.0f}p",
               f"wrdata aperture.txt {' '.join(vectors)}", ".endc", ".end"]
    run_ngspice(folder, "aperture.sp", "\n".join(lines + control) + "\n", ["aperture.txt"])
    return schedules


def clock_pins(branch, phase):
    """Nets on a slicer's ckp and ckn pins; a phase-1 slicer takes its branch swapped."""
    positive, negative = f"ck{branch}p", f"ck{branch}n"
    return (negative, positive) if phase else (positive, negative)


def nearest(times, target, tolerance, what):
    """The time in times nearest target, or an error when none lies within tolerance."""
    times = np.asarray(times, dtype=float)
    if times.size == 0 or np.min(np.abs(times - target)) > tolerance:
        raise ValueError(f"no {what} within {tolerance * 1e12:.0f} ps of {target * 1e12:.1f} ps")
    return float(times[np.argmin(np.abs(times - target))])


def cycle_results(time, clock, data, q, threshold, edges, schedule):
    """(kind, step time from the crossing at the pins, decision) of each test cycle of one slicer.

    clock is the difference at the slicer's own clock pins (ckp - ckn), data the difference
    at its data pins and q its output difference. edges are the planned crossings. The
    decision is the sign of q APERTURE_READ after the crossing, 0 within APERTURE_MARGIN.
    A preset cycle returns nothing and fails, by its number, unless it decided as planned.
    """
    time, clock, data, q = (np.asarray(a, dtype=float) for a in (time, clock, data, q))
    if not (time.ndim == 1 and time.size > 1 and clock.shape == data.shape == q.shape == time.shape):
        raise ValueError("time, clock, data and output must be equal vectors")
    if not all(np.all(np.isfinite(a)) for a in (time, clock, data, q)):
        raise ValueError("a waveform holds a value that is not finite")
    if len(edges) != len(schedule):
        raise ValueError("one planned edge is needed for each cycle")
    crossings = rising_crossings(time, clock)
    results = []
    for cycle, (edge, (kind, offset)) in enumerate(zip(edges, schedule)):
        before, after = cycle_levels(kind, offset)
        crossing = nearest(crossings, edge, CLOCK_TOLERANCE, "rising clock crossing at the pins")
        read = crossing + APERTURE_READ
        if read > time[-1]:
            raise ValueError(f"the run ends before the decision at {read * 1e12:.1f} ps")
        value = float(np.interp(read, time, q))
        decision = 0 if abs(value) < APERTURE_MARGIN else (1 if value > 0 else -1)
        if kind in PRESET_DECISIONS:
            if decision != PRESET_DECISIONS[kind]:
                raise ValueError(f"preset cycle {cycle} ({kind}, clock crossing at {crossing * 1e12:.1f} ps) "
                                 f"decided {decision:+d} where {PRESET_DECISIONS[kind]:+d} was planned")
            continue
        middle = threshold + (before + after) / 2
        steps = (rising_crossings if after > before else falling_crossings)(time, data - middle)
        step = nearest(steps, edge + offset, DATA_TOLERANCE, f"{kind} step at the pins")
        results.append((kind, step - crossing, decision))
    return results


def fit_flip(offsets, decisions, early):
    """Step that best separates the early and the late decisions of one test.

    Each gap between an early decision and the next decided step, late, is a place for the
    flip. Against a place count the decided steps on its wrong side and the undecided (0)
    ones outside its gap. The flip lies halfway between the outer steps of the places with
    the fewest such decisions, and the bracket is their span, so a sweep that flips once
    reads halfway between its last early and first late step. Returns the flip, the bracket
    width, the count at the best places and every decision counted there, as (offset,
    decision). Fails past APERTURE_CONTRARY_MOST or APERTURE_CONTRARY_REACH.
    """
    offsets = np.asarray(offsets, dtype=float)
    decisions = np.asarray(decisions)
    if offsets.ndim != 1 or offsets.shape != decisions.shape or offsets.size < 2:
        raise ValueError("offsets and decisions must be equal vectors of two or more")
    if not np.all(np.isfinite(offsets)):
        raise ValueError("an offset is not finite")
    if early not in (1, -1):
        raise ValueError(f"the early decision must be 1 or -1, got {early}")
    if decisions.dtype.kind not in "iuf" or not set(np.unique(decisions)) <= {-1, 0, 1}:
        raise ValueError("decisions must be 1, -1 or 0")
    order = np.argsort(offsets, kind="stable")
    offsets, decisions = offsets[order], decisions[order].astype(int)
    if not (np.any(decisions == early) and np.any(decisions == -early)):
        raise ValueError(f"the sweep from {offsets[0] * 1e12:.1f} to {offsets[-1] * 1e12:.1f} ps "
                         "does not bracket the flip")
    # Score each place: an early decision followed by a late one.
    decided = np.flatnonzero(decisions != 0)
    places = []
    for left, right in zip(decided[:-1], decided[1:]):
        if decisions[left] != early or decisions[right] != -early:
            continue
        against = [i for i in range(offsets.size)
                   if (i <= left and decisions[i] != early) or (i >= right and decisions[i] != -early)]
        places.append((len(against), left, right, against))
    if not places:
        raise ValueError(f"no early decision is followed by a late one: {decisions.tolist()}")
    fewest = min(place[0] for place in places)
    best = [place for place in places if place[0] == fewest]
    low, high = offsets[best[0][1]], offsets[best[-1][2]]
    flip, width = float((low + high) / 2), float(high - low)
    counted = sorted({i for place in best for i in place[3]})
    contrary = [(float(offsets[i]), int(decisions[i])) for i in counted]
    # Refuse too many decisions against the flip, or one far from it.
    far = [(offset, decision) for offset, decision in contrary if abs(offset - flip) > APERTURE_CONTRARY_REACH]
    if fewest > APERTURE_CONTRARY_MOST or far:
        named = ", ".join(f"{decision:+d} at {offset * 1e12:.2f} ps ({abs(offset - flip) * 1e12:.1f} ps away)"
                          for offset, decision in contrary)
        raise ValueError(f"the flip at {flip * 1e12:.2f} ps has {fewest} contrary decisions, where at most "
                         f"{APERTURE_CONTRARY_MOST} may lie, each within {APERTURE_CONTRARY_REACH * 1e12:.0f} ps "
                         f"of it: {named}; decisions by step time {decisions.tolist()}")
    return flip, width, fewest, contrary


def flip_time(offsets, decisions, early):
    """Flip time and bracket width of one test (see fit_flip)."""
    flip, width, fewest, contrary = fit_flip(offsets, decisions, early)
    return flip, width


def aperture_figures(results):
    """Sampling instant and aperture window from the cycles of one phase's slicers (s).

    results holds (kind, step time, decision) of every cycle, all four kinds present. Besides
    the figures, flips holds each kind's flip and bracket, and contrary each kind's count of
    decisions against its flip with those decisions.
    """
    flips, contrary = {}, {}
    for kind in ("rise", "fall", "setup", "hold"):
        cycles = [(offset, decision) for each, offset, decision in results if each == kind]
        if not cycles:
            raise ValueError(f"no {kind} steps")
        offsets, decisions = zip(*cycles)
        try:
            flip, width, fewest, against = fit_flip(offsets, decisions, early_decision(kind))
        except ValueError as error:
            raise ValueError(f"{kind} steps: {error}") from None
        flips[kind] = (flip, width)
        contrary[kind] = (fewest, against)
    instant = (flips["rise"][0] + flips["fall"][0]) / 2
    window = flips["hold"][0] - flips["setup"][0]
    if not window > 0:
        raise ValueError(f"the hold flip at {flips['hold'][0] * 1e12:.1f} ps does not follow the "
                         f"setup flip at {flips['setup'][0] * 1e12:.1f} ps")
    resolution = max(width for flip, width in flips.values())
    return {"instant": instant, "window": window, "resolution": resolution, "flips": flips,
            "contrary": contrary}


def aperture_results(folder, schedules, threshold, clock_delays):
    """Aperture figures of each phase from the aperture run."""
    names = []
    for name, branch, phase, kinds in APERTURE_SLICERS:
        names += [f"clock_{name}", f"data_{name}", f"q_{name}"]
    try:
        wave = read_wrdata(os.path.join(folder, "aperture.txt"), names)
    except (OSError, ValueError) as error:
        fail(f"aperture run: {error}")
    figures = {}
    for phase in (0, 1):
        results = []
        for name, branch, each_phase, kinds in APERTURE_SLICERS:
            if each_phase != phase:
                continue
            edges = source_edges(phase, len(schedules[name]), WARMUP_EDGES) + clock_delays[branch]
            try:
                results += cycle_results(wave["time"], wave[f"clock_{name}"], wave[f"data_{name}"],
                                         wave[f"q_{name}"], threshold, edges, schedules[name])
            except ValueError as error:
                fail(f"aperture slicer {name}: {error}")
            presets = sum(1 for kind, offset in schedules[name] if kind in PRESET_DECISIONS)
            if presets:
                log(f"aperture slicer {name}: {presets} preset cycles decided as planned")
        try:
            figures[phase] = aperture_figures(results)
        except ValueError as error:
            fail(f"aperture of phase {phase}: {error}")
        flips = figures[phase]["flips"]
        log(f"phase {phase} flips: " + ", ".join(f"{kind} {flip * 1e12:.2f} ps (bracket {width * 1e12:.1f})"
                                                 for kind, (flip, width) in flips.items()))
        log(f"phase {phase} decisions against the flip: " + ", ".join(
            f"{kind} {fewest}" + "".join(f" ({decision:+d} at {offset * 1e12:.2f} ps, "
                                         f"{abs(offset - flips[kind][0]) * 1e12:.1f} ps from it)"
                                         for offset, decision in against)
            for kind, (fewest, against) in figures[phase]["contrary"].items()))
    return figures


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
    table, decks = threshold_search(header, netlists, blocks, folder)
    minimum, supply = operating_point_results(folder, decks)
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

    # aperture
    log("aperture at 8 GHz")
    delays = result["clock_delays"]
    log("clock delay from the source to the pins: " + ", ".join(
        f"ck{branch} {delays[branch][phase] * 1e12:.1f} ps" for branch, phase in ((0, 0), (1, 0), (2, 1), (3, 1))))
    branch_delays = {branch: delays[branch][phase] for branch, phase in ((0, 0), (1, 0), (2, 1), (3, 1))}
    schedules = aperture_deck(header, netlists, folder, thresholds[(0, False)], branch_delays)
    aperture = aperture_results(folder, schedules, thresholds[(0, False)], branch_delays)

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
    print(f"slicer_current_code0_ma = {slicer_currents[0] * 1e3:.3f}")
    print(f"slicer_current_full_code_ma = {slicer_currents[125] * 1e3:.3f}")
    print(f"slicer_current_tran_ma = {result['current_slicers']['s0'] * 1e3:.3f}")
    print(f"clk_buf_current_ma = {result['current_clk'] * 1e3:.3f}")
    for frequency, value in capacitance:
        print(f"input_cap_{frequency / 1e9:.0f}ghz_ff = {value * 1e15:.2f}")
    print(f"aperture_instant_ps = {aperture[0]['instant'] * 1e12:.2f}")
    print(f"aperture_window_ps = {aperture[0]['window'] * 1e12:.2f}")
    print(f"aperture_instant_phase1_ps = {aperture[1]['instant'] * 1e12:.2f}")
    print(f"aperture_window_phase1_ps = {aperture[1]['window'] * 1e12:.2f}")
    print(f"aperture_resolution_ps = {max(aperture[0]['resolution'], aperture[1]['resolution']) * 1e12:.2f}")
    contrary = sum(fewest for phase in (0, 1) for fewest, against in aperture[phase]["contrary"].values())
    print(f"aperture_contrary_decisions = {contrary}")
    print(f"cpu_seconds = {runner.cpu_seconds():.1f}")
    if result["wrong"] != 0:
        log("wrong decisions in the transient")


if __name__ == "__main__":
    runner.guarded(BENCH, main)
