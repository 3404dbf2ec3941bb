#!/usr/bin/env python3
"""Operating-point bench of every front-end block.

Solves the whole front end (rx_afe: bias, decap, rx_term, iir, both sbuf, clk_buf
and the seven slicers) with the pads and the next stages as loads, in each mode:
operation with the taps at preset and at full code, calibration and idle. Each mode gets its own heated
operating point with the data at zero differential and the clock inputs at their
common mode; a +3 run and the clock held at one level are then solved at those
device temperatures. Prints headroom_mv (smallest Vce less 0.3 V of a biased
npn13G2 in operation), float_vce_v (largest Vce of an npn13G2 while its base
floats, every case) and reverse_vbe_v (largest reverse base-emitter voltage, every
case). The power-up orders are the powerseq bench's.

The die rail is held by an ideal source at the corner's supply less the mean IR drop
(30 mV) and the ripple trough (8 mV), the plan's headroom supply (Delquar
architecture, Budgets, Headroom): 2.462 V at tt, 2.337 V at ss and 2.587 V at ff. The
package and the neighbour's current are left out, since that source stands for
them at their worst.
"""

import os
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import limits  # noqa: E402
from runner import (ROOT, BenchError, bench_arguments, checked_arguments,  # noqa: E402
                    guarded, report, run_modes, say)

BENCH = "oppoint"
SLICERS = 7
TX_SWING = 0.36             # open-circuit volts a line: 360 mV at the pads, a long +3 run after DC loss
CLOCK_SWING = 0.25          # open-circuit volts a line, as the lane's bench clock
SOURCE_OHM = 50
PRESET = {"ff": 16, "fb": 0, "trim": 8}        # register reset values (preset a = -0.25, b = 0)
FULL = {"ff": 31, "fb": 31, "trim": 8}
DAC_FULL = 127
# Die rail below the corner's board supply: the mean IR drop of the whole slice
# (about 30 mV at 155 mA) and the ripple trough (about 8 mV), Delquar architecture, Budgets.
IR_DROP = 0.030
RIPPLE_TROUGH = 0.008
DIE_DROP = IR_DROP + RIPPLE_TROUGH

INCLUDES = ["afe/rx_afe.spice", "lane/package.spice", "channel/pads.spice",
            "benches/lane/loads.spice"]
CODE_PORT = re.compile(r"^(en|cal|ff\d|fb\d|trim\d|dac\d+_\d)$")
SIGNAL_PORT = re.compile(r"^(padp|padn|ckinp|ckinn|q\d+[pn]|ckdp|ckdn|vcc|vddl|gnd)$")

# Modes: name, kind, taps, cal, en
# Each mode is solved balanced and then held: a +3 run with the clock at one level.
# The phase-1 slicers take the clock crossed and the DAC signs alternate, so one
# data and one clock level put every slicer side in each state.
MODES = [
    ("preset", "active", PRESET, 0, 1),
    ("full", "active", FULL, 0, 1),
    ("calibrate", "active", PRESET, 1, 1),
    ("idle", "idle", PRESET, 0, 0),
]
STATES = ("balanced", "held")
LEVEL_TOLERANCE = 1e-3      # code lines and drive as set, in volts
HELD_DIFFERENCE = 0.1       # least pad difference of a held +3 run, in volts
# Lines of a log whose operating point came from a fallback, not from a DC solution
NOT_SOLVED = ("source stepping failed", "transient op started")
# Keep ngspice's own steps (plain Newton, gmin and source stepping) and skip its
# pseudo-transient fallback (a final time of 0), whose end is no DC solution.
SHORT_FALLBACK = "optran 0 1 1 0 0 0"


def front_end_ports(text):
    """Port list of rx_afe, each port checked against the nets this bench drives."""
    for line in limits.logical_lines(text):
        words = line.split()
        if words[0] == ".subckt" and words[1] == "rx_afe":
            ports = [word for word in words[2:] if "=" not in word]
            strange = [port for port in ports if not (CODE_PORT.match(port) or SIGNAL_PORT.match(port))]
            if strange:
                raise limits.LimitsError(f"rx_afe has ports this bench does not drive: {strange}")
            return ports
    raise limits.LimitsError("no subckt rx_afe in afe/rx_afe.spice")


def instance_line(name, ports, cell, nets=None):
    """An X line wrapped at 100 characters."""
    nets = nets or {}
    words = [name] + [nets.get(port, "0" if port == "gnd" else port) for port in ports] + [cell]
    lines, line = [], words[0]
    for word in words[1:]:
        if len(line) + len(word) > 100:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return "\n".join(lines)


def code_levels(taps, cal, en, dac):
    """Level (0 or 1) of every code port for one case."""
    levels = {"en": en, "cal": cal}
    for bit in range(5):
        levels[f"ff{bit}"] = taps["ff"] >> bit & 1
        levels[f"fb{bit}"] = taps["fb"] >> bit & 1
    for bit in range(4):
        levels[f"trim{bit}"] = taps["trim"] >> bit & 1
    for k in range(SLICERS):
        # Full scale, alternate signs, so both preamp sides carry the whole DAC.
        value = dac if k % 2 == 0 else -dac
        bits = [1 if value > 0 else 0] + [abs(value) >> bit & 1 for bit in range(6, -1, -1)]
        for position, level in zip(range(7, -1, -1), bits):
            levels[f"dac{k}_{position}"] = level
    return levels


def mode_levels(mode, code_ports):
    """Level of every code port in one mode; a port the mode does not name is low."""
    name, kind, taps, cal, en = mode
    levels = code_levels(taps, cal, en, DAC_FULL)
    return {port: levels.get(port, 0) for port in code_ports}


def case_names():
    """Every case as (mode, state, case name)."""
    return [(mode, state, f"{mode[0]}_{state}") for mode in MODES for state in STATES]


def loads_and_supplies(ports):
    """Package, supplies, bench sources and next-stage loads around rx_afe."""
    code_ports = [port for port in ports if CODE_PORT.match(port)]
    first = mode_levels(MODES[0], code_ports)
    lines = ["* supplies: the die rail held at the plan's headroom supply, vddl through its own path",
             f"vdie vcc 0 dc {{vdd - {DIE_DROP:g}}}",
             "vlow low 0 dc {vddl}", "rlow low vddl 0.5", "",
             "* bench transmitter and clock, 50 ohm a line, around the levels that the",
             "* pins take alone (vcm and vcc); drive at 1 holds a +3 run and the clock",
             "* at one level. The channel is left out, since its DC loss is in the swing.",
             "vdrive drive 0 dc 0",
             f"btxp txp_source 0 v = v(xafe.vcm) + {TX_SWING:g} * v(drive)",
             f"btxn txn_source 0 v = v(xafe.vcm) - {TX_SWING:g} * v(drive)",
             f"rtxp txp_source padp {SOURCE_OHM}", f"rtxn txn_source padn {SOURCE_OHM}",
             "xpads padp padn 0 pads",
             f"bckp ckp_source 0 v = v(vcc) + {CLOCK_SWING:g} * v(drive)",
             f"bckn ckn_source 0 v = v(vcc) - {CLOCK_SWING:g} * v(drive)",
             f"rckp ckp_source ckinp {SOURCE_OHM}", f"rckn ckn_source ckinn {SOURCE_OHM}", "",
             "* code lines from the logic, at vddl or 0"]
    lines += [f"v{port} {port} 0 dc {'{vddl}' if first[port] else 0}" for port in code_ports]
    lines += ["", "* front end", instance_line("xafe", ports, "rx_afe"), "",
              "* next stages: input pairs of demux14 and div2"]
    outputs = sorted({port[:-1] for port in ports if re.match(r"^q\d+[pn]$", port)})
    lines += [f"xnext_{q} {q}p {q}n vcc 0 next_input wire=15f" for q in outputs]
    lines.append("xnext_ckd ckdp ckdn vcc 0 next_input wire=20f")
    return lines, code_ports


def control_lines(code_ports):
    """Control block: a heated operating point for each mode, then its held state.

    Each mode's rounds start from ambient (design review R31), so a mode whose solve
    fails leaves no temperature to the next. A held op takes the balanced temperatures,
    because a +3 run or a held clock lasts far shorter than the thermal pole."""
    lines = [".control", "set filetype=binary", SHORT_FALLBACK]
    levels = mode_levels(MODES[0], code_ports)
    for mode in MODES:
        wanted = mode_levels(mode, code_ports)
        changed = [port for port in code_ports if wanted[port] != levels[port]]
        levels = wanted
        lines.append(f"echo mode {mode[0]}: {len(changed)} code lines change")
        # Set the codes, then solve the rounds balanced.
        lines += [f"alter v{port} dc = {'vddl_level' if wanted[port] else 0}" for port in changed]
        lines += ["alter vdrive dc = 0", f"heated_op {mode[0]}", f"write {mode[0]}_balanced.raw"]
        # Hold the run and the clock at the frozen temperatures.
        lines += ["alter vdrive dc = 1", "op", f"write {mode[0]}_held.raw", "rusage time"]
    return lines + [".endc"]


def deck_text(header, netlist, ports, npn, mos):
    """The whole operating-point deck."""
    body, code_ports = loads_and_supplies(ports)
    saves = [f".save v({node})" for node in limits.device_nodes(npn, [], mos)]
    saves += [f".save v({node})" for node in sorted(set(code_ports) | {"drive", "padp", "padn"})
              if node not in limits.device_nodes(npn, [], mos)]
    saves += [f".save {limits.current_vector(path)}" for path, *_ in npn]
    return "\n".join([
        "* Delquar operating point of every block",
        f".include {header}", f".include {netlist}",
        *[f".include {ROOT}/{name}" for name in INCLUDES],
        ".csparam vddl_level={vddl}", "",
        *body, "", *saves, "",
        *control_lines(code_ports), ".end", ""])


def solved(log):
    """Raise BenchError if any operating point of a log came from a fallback."""
    low = log.lower()
    fallback = [line for line in NOT_SOLVED if line in low]
    if fallback:
        raise BenchError("no DC solution: " + ", ".join(fallback))


def check_case(vectors, mode, state, code_ports, vddl):
    """Raise LimitsError unless one case's raw file holds the codes and drive it was set to."""
    name = f"{mode[0]}_{state}"
    for port, level in mode_levels(mode, code_ports).items():
        value = float(limits.voltage(vectors, port)[0])
        if abs(value - level * vddl) > LEVEL_TOLERANCE:
            raise limits.LimitsError(f"case {name}: {port} sits at {value:.3f} V, not {level * vddl:g} V")
    drive = float(limits.voltage(vectors, "drive")[0])
    if abs(drive - (state == "held")) > LEVEL_TOLERANCE:
        raise limits.LimitsError(f"case {name}: drive is {drive:g}")
    difference = float(limits.voltage(vectors, "padp")[0] - limits.voltage(vectors, "padn")[0])
    if state == "held" and difference < HELD_DIFFERENCE:
        raise limits.LimitsError(f"case {name}: the pads differ by {difference * 1e3:.1f} mV, no +3 run")
    if state == "balanced" and abs(difference) > LEVEL_TOLERANCE:
        raise limits.LimitsError(f"case {name}: the pads differ by {difference * 1e3:.1f} mV, not balanced")


def case_figures(vectors, devices, npn, floating):
    """Headroom, floating-base Vce and reverse Vbe of one case, each as (volts, device)."""
    held = limits.held_mask(devices, vectors, floating, limits.front_end_devices(devices))
    return {"headroom": limits.headroom(vectors, npn),
            "float_vce": limits.floating_vce(vectors, npn, held),
            "reverse_vbe": limits.reverse_vbe(vectors, npn)}


def worst_figures(cases):
    """Figures over every case from {case: (kind, case_figures)}; headroom from active cases."""
    figures, notes = {}, []
    rows = {"headroom": [], "float_vce": [], "reverse_vbe": []}
    for name, (kind, found) in cases.items():
        for figure, (value, device) in found.items():
            if figure == "headroom" and kind != "active":
                continue
            rows[figure].append((value, f"{device} ({name})"))
        if kind == "active":
            figures[f"headroom_{name}_mv"] = found["headroom"][0] * 1e3
    for figure, pick, scale, name, label in (
            ("headroom", min, 1e3, "headroom_mv", "least headroom"),
            ("float_vce", max, 1, "float_vce_v", "largest floating-base Vce"),
            ("reverse_vbe", max, 1, "reverse_vbe_v", "largest reverse Vbe")):
        value, device = limits.worst(rows[figure], pick)
        figures[name] = value * scale
        notes.append(f"{label} on {device}")
    return figures, notes


def judge_mode(folder, mode, lines, devices, npn, floating, code_ports, vddl):
    """{case: (kind, case_figures)} of one mode's two cases, each printed as it is judged."""
    solved("\n".join(lines))
    cases = {}
    for state in STATES:
        name = f"{mode[0]}_{state}"
        vectors = limits.read_raw(folder / f"{name}.raw")
        check_case(vectors, mode, state, code_ports, vddl)
        found = case_figures(vectors, devices, npn, floating)
        cases[name] = (mode[1], found)
        shown = [f"{figure} {value:.4f} V on {device or 'no device'}"
                 for figure, (value, device) in found.items()]
        say(BENCH, f"{name}: " + ", ".join(shown))
    return cases


def front_end(netlist):
    """Ports of rx_afe, every device of the deck, the front end's npn13G2 and floating bases."""
    afe_text = (ROOT / "afe" / "rx_afe.spice").read_text()
    ports = front_end_ports(afe_text)
    body, _ = loads_and_supplies(ports)
    texts = [netlist.read_text()] + [(ROOT / name).read_text() for name in INCLUDES] + body
    subckts, top = limits.parse_netlist("\n".join(texts))
    devices = limits.flatten(subckts, top)
    npn = limits.npn_devices(limits.front_end_devices(devices))
    if not npn:
        raise limits.LimitsError("no npn13G2 in the front end")
    floating = limits.floating_nodes(devices, {device[2] for device in npn})
    return ports, devices, npn, floating


def header_vddl(header):
    """The vddl parameter of a corner header."""
    found = re.findall(r"^\s*\.param\s+vddl\s*=\s*([0-9.eE+-]+)\s*$", Path(header).read_text(),
                       re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise limits.LimitsError(f"{header}: {len(found)} vddl parameters, expected one")
    return float(found[0])


def main():
    arguments = checked_arguments(bench_arguments(__doc__))
    folder = arguments.out
    started = time.time()
    header = Path(arguments.header).resolve()
    netlist = Path(arguments.netlist).resolve()
    vddl = header_vddl(header)
    ports, devices, npn, floating = front_end(netlist)
    code_ports = [port for port in ports if CODE_PORT.match(port)]
    lv = limits.lv_devices(limits.front_end_devices(devices))
    say(BENCH, f"{len(npn)} npn13G2 and {len(lv)} sg13_lv devices, {len(MODES)} modes, "
               f"{len(case_names())} cases; bases with no resistive path: "
               f"{' '.join(sorted(floating)) or 'none'}")
    mos = limits.mos_devices(limits.front_end_devices(devices))
    deck = deck_text(header, netlist, ports, npn, mos)
    outputs = [f"{name}.raw" for *_, name in case_names()]
    # Judge each mode that ran, and fail after them for any mode that did not.
    modes = {mode[0]: mode for mode in MODES}
    found = run_modes(folder, "oppoint.cir", deck, list(modes),
                      lambda label, lines: judge_mode(folder, modes[label], lines, devices, npn,
                                                      floating, code_ports, vddl), outputs)
    cases = {name: case for mode_cases in found.values() for name, case in mode_cases.items()}
    figures, notes = worst_figures(cases)
    report(BENCH, figures, notes, started)


if __name__ == "__main__":
    guarded(BENCH, main)
