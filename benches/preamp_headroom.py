#!/usr/bin/env python3
"""Slicer buffer and preamp headroom on a short deck.

One sbuf drives the preamps of four slicers, as on one phase, with the bias block
feeding their lines. The line also carries unit sources for the front end's other
tails on it (iir, iir_delay, the other sbuf, three slicers and clk_buf), their summed
Nx through each block's stages, as the slicer bench stands them in. The die rail is
held as in the oppoint bench, at the corner's supply less the mean IR drop and the
ripple trough (Delquar architecture, Budgets, Headroom). The summer is a stand-in:
two sources under vcc that hold sbuf's input at zero difference or at a long +3 or
-3 run, with the corner's common mode and +3 difference from the oppoint bench
(SUMMER). Every DAC is at full code with alternate signs, so each preamp side
carries the whole DAC in one of the runs. The clocks hold one level, so every latch
has one state; no latch device is judged.

The deck reaches one heated operating point balanced and solves both runs at those
device temperatures. Prints headroom_mv, the smallest Vce less 0.3 V of a biased
npn13G2 of sbuf or of a preamp (its pair and split tails) over the three cases.
This is the row that the sbuf load slip must fail at every corner, at a fraction of
the oppoint bench's cost.
"""

import os
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import limits  # noqa: E402
import oppoint  # noqa: E402
import slicer  # noqa: E402
from runner import (BenchError, bench_arguments, checked_arguments,  # noqa: E402
                    guarded, report, run_deck, say)

BENCH = "preamp_headroom"
SLICERS = 4                 # one phase: lower, middle and upper data slicers and the error slicer
# Summer common mode under vcc and its difference on a long +3 run, by corner: the
# largest that the oppoint bench read at preset and full taps, 0 and 100 C, rounded up
# to 10 mV. The +3 level falls at ff, where the feed-forward tap is strongest.
SUMMER = {"tt": (0.56, 0.35), "ss": (0.52, 0.39), "ff": (0.59, 0.30)}
CLOCK_DROP = 1.0            # clock tree common mode under vcc, oppoint bench at ss and 0 C
CLOCK_HELD = 0.25           # clock difference, the clock tree's swing
DAC_BITS = 7
LEVEL_TOLERANCE = 1e-3      # sources as set, in volts
# Cases: name, drive (summer difference in units of its +3 level)
CASES = [("balanced", 0), ("positive", 1), ("negative", -1)]
# The front end's other blocks on the data line, as (cell, instances)
OTHER_LOADS = [("iir", 1), ("iir_delay", 1), ("sbuf", 1), ("slicer", 7 - SLICERS), ("clk_buf", 1)]
LINE_PORTS = {"ib", "line"}
JUDGED = re.compile(r"^xsbuf\.|^xslicer\d+\.x(pre_d[pn]|tail_pre_[pn])$")
HEATED_LINE = re.compile(r"^heated_(rounds|change_k) = (\S+)\s*$", re.MULTILINE)


def slicer_line(index):
    """One slicer on the buffer, its DAC at full code with the sign of its index."""
    sign = "vddl" if index % 2 == 0 else "0"
    codes = [sign] + ["vddl"] * DAC_BITS
    return (f"xslicer{index} bufp bufn ckp ckn q{index}p q{index}n {' '.join(codes)} "
            f"ib vcc vddl 0 slicer")


def cell_instances(netlist_text):
    """{subckt: (ports, [words of each X line])}, lower case."""
    cells, current = {}, None
    for line in limits.logical_lines(netlist_text):
        words = line.replace(" = ", "=").split()
        if words[0] == ".subckt":
            current = words[1]
            cells[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            current = None
        elif current and words[0].startswith("x"):
            cells[current][1].append(words)
    return cells


def line_units(cells, cell, nets=frozenset(LINE_PORTS), depth=8):
    """Summed Nx of the npn13G2 whose base sits on the data line, through the hierarchy.

    A block's local reference (bias_local) passes ib on as its line."""
    if cell not in cells:
        raise limits.LimitsError(f"no subckt {cell} in the netlist")
    if depth == 0:
        raise limits.LimitsError(f"subckt {cell} nests too deep")
    ports, instances = cells[cell]
    units = 0.0
    for words in instances:
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes.pop()
        if model == "npn13g2":
            if nodes[1] in nets:
                sizes = [word.split("=")[1] for word in words if word.startswith("nx=")]
                units += float(sizes[0]) if sizes else 1.0
        elif model in cells and model != "bias_local":
            inner = {port for port, node in zip(cells[model][0], nodes) if node in nets}
            if inner:
                units += line_units(cells, model, frozenset(inner), depth - 1)
    return units


def other_units(netlist_text):
    """Unit loads that the rest of the front end puts on the data line."""
    cells = cell_instances(netlist_text)
    return sum(count * line_units(cells, cell) for cell, count in OTHER_LOADS)


def summer_levels(corner):
    """Common mode drop and +3 difference of the summer at one corner."""
    if corner not in SUMMER:
        raise limits.LimitsError(f"no summer levels for corner {corner!r}")
    return SUMMER[corner]


def deck_text(header, netlist, judged, units, summer):
    """The whole short deck: supplies, summer and clock stand-ins, bias, sbuf and slicers."""
    drop, held = summer
    lines = [
        "* Delquar slicer buffer and preamp headroom",
        f".include {header}", f".include {netlist}", "",
        "* supplies: the die rail held at the plan's headroom supply, vddl through its own path",
        f"vdie vcc 0 dc {{vdd - {oppoint.DIE_DROP:g}}}",
        "vlow low 0 dc {vddl}", "rlow low vddl 0.5", "",
        "* summer stand-in; drive 0, 1 or -1 for balanced, +3 and -3",
        "vdrive drive 0 dc 0",
        f"bsummerp yp 0 v = v(vcc) - {drop:g} + {held / 2:g} * v(drive)",
        f"bsummern yn 0 v = v(vcc) - {drop:g} - {held / 2:g} * v(drive)", "",
        "* clock stand-in, held at one level",
        f"bclockp ckp 0 v = v(vcc) - {CLOCK_DROP:g} + {CLOCK_HELD / 2:g}",
        f"bclockn ckn 0 v = v(vcc) - {CLOCK_DROP:g} - {CLOCK_HELD / 2:g}", "",
        "* bias block, enabled, with the line's other loads",
        "* Hold the stand-in units' collectors at a tail's level, as the slicer bench does.",
        "vtail_rail tail_rail 0 1.2",
        "xbias vddl ibclk ib vcc vddl 0 bias",
        *slicer.line_load("ib", units, "line"), "",
        "* one slicer buffer and its slicers",
        "xsbuf yp yn bufp bufn ib vcc 0 sbuf",
        *[slicer_line(index) for index in range(SLICERS)], ""]
    nodes = sorted(set(limits.device_nodes(judged, [])) | {"vcc", "yp", "yn", "drive"})
    lines += [f".save v({node})" for node in nodes]
    lines += [f".save {limits.current_vector(path)}" for path, *_ in judged]
    lines += ["", ".control", "set filetype=binary", oppoint.SHORT_FALLBACK]
    for name, drive in CASES:
        lines.append(f"echo case {name}")
        lines.append(f"alter vdrive dc = {drive}")
        # Heat the balanced case; the runs keep its device temperatures.
        lines.append("heated_op" if drive == 0 else "op")
        lines.append(f"write {name}.raw")
    lines += ["rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


def judged_devices(netlist_text):
    """The npn13G2 of sbuf and of each preamp, from the cells and the deck's instances."""
    instances = [slicer_line(index) for index in range(SLICERS)]
    instances += ["xsbuf yp yn bufp bufn ib vcc 0 sbuf", "xbias vddl ibclk ib vcc vddl 0 bias"]
    subckts, top = limits.parse_netlist("\n".join([netlist_text] + instances))
    npn = limits.npn_devices(limits.flatten(subckts, top))
    judged = [device for device in npn if JUDGED.search(device[0])]
    buffer = [device for device in judged if device[0].startswith("xsbuf.")]
    preamps = [device for device in judged if not device[0].startswith("xsbuf.")]
    if not buffer or len(preamps) != 4 * SLICERS:
        raise limits.LimitsError(f"found {len(buffer)} sbuf and {len(preamps)} preamp devices, "
                                 f"expected some and {4 * SLICERS}")
    return judged


def header_value(header, name):
    """One .param of a corner header."""
    found = re.findall(rf"^\s*\.param\s+{name}\s*=\s*([0-9.eE+-]+)\s*$", Path(header).read_text(),
                       re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise limits.LimitsError(f"{header}: {len(found)} {name} parameters, expected one")
    return float(found[0])


def check_case(vectors, name, drive, vcc, held):
    """Raise LimitsError unless one case holds the die rail and summer drive as set."""
    rail = float(limits.voltage(vectors, "vcc")[0])
    if abs(rail - vcc) > LEVEL_TOLERANCE:
        raise limits.LimitsError(f"case {name}: vcc sits at {rail:.4f} V, not {vcc:.4f} V")
    if abs(float(limits.voltage(vectors, "drive")[0]) - drive) > LEVEL_TOLERANCE:
        raise limits.LimitsError(f"case {name}: drive is not {drive}")
    difference = float(limits.voltage(vectors, "yp")[0] - limits.voltage(vectors, "yn")[0])
    if abs(difference - drive * held) > LEVEL_TOLERANCE:
        raise limits.LimitsError(f"case {name}: the summer differs by {difference * 1e3:.1f} mV, "
                                 f"not {drive * held * 1e3:.0f} mV")


def heated_figures(log):
    """Rounds and last temperature change that the heated operating point printed."""
    found = dict(HEATED_LINE.findall(log))
    if set(found) != {"rounds", "change_k"}:
        raise BenchError("the heated operating point printed no rounds or change")
    try:
        rounds, change = int(float(found["rounds"])), float(found["change_k"])
    except ValueError:
        raise BenchError(f"unreadable heated figures: {found}") from None
    if change != change:
        raise BenchError("the heated operating point ended with a NaN change")
    return rounds, change


def judge(results, judged, vcc, held):
    """Headroom of each case and the worst over them, as ({name: mV}, note).

    results holds each case's vectors by case name; every case must be there."""
    figures, rows = {}, []
    for name, drive in CASES:
        if name not in results:
            raise limits.LimitsError(f"case {name} has no output")
        vectors = results[name]
        check_case(vectors, name, drive, vcc, held)
        value, device = limits.headroom(vectors, judged)
        say(BENCH, f"{name}: headroom {value * 1e3:.1f} mV on {device}")
        figures[f"headroom_{name}_mv"] = value * 1e3
        rows.append((value, f"{device} ({name})"))
    value, device = limits.worst(rows, min)
    figures["headroom_mv"] = value * 1e3
    return figures, f"least headroom on {device}"


def main():
    arguments = checked_arguments(bench_arguments(__doc__))
    folder = arguments.out
    started = time.time()
    header = Path(arguments.header).resolve()
    netlist = Path(arguments.netlist).resolve()
    vcc = header_value(header, "vdd") - oppoint.DIE_DROP
    summer = summer_levels(arguments.corner)
    text = netlist.read_text()
    judged = judged_devices(text)
    units = other_units(text)
    say(BENCH, f"{len(judged)} judged npn13G2 of sbuf and {SLICERS} preamps, "
               f"{units:g} other units on the line, die rail {vcc:.3f} V, summer "
               f"{summer[0]:g} V under it and {summer[1]:g} V on a +3 run, {len(CASES)} cases")
    log = run_deck(folder, "preamp_headroom.cir", deck_text(header, netlist, judged, units, summer),
                   [f"{name}.raw" for name, _ in CASES])
    oppoint.solved(log)
    rounds, change = heated_figures(log)
    say(BENCH, f"heated operating point: {rounds} rounds, last change {change:.3g} K")
    results = {name: limits.read_raw(folder / f"{name}.raw") for name, _ in CASES}
    figures, note = judge(results, judged, vcc, summer[1])
    report(BENCH, figures, [note], started)


if __name__ == "__main__":
    guarded(BENCH, main)
