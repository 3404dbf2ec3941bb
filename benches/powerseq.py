#!/usr/bin/env python3
"""Power sequencing bench of the front end.

Ramps the rails of the whole front end (rx_afe on the package, with the pads and
the next stages as loads) in both orders, from board sources with their own
resistance: vcc first, then vddl, or vddl first with en following it, then vcc.
Each order then wakes, goes idle and wakes again. Prints lv_stress_v (largest
voltage between two terminals of any sg13_lv device), float_vce_v (largest Vce of
an npn13G2 while its base floats) and reverse_vbe_v (largest reverse base-emitter
voltage of any npn13G2), each over both sequences.

One deck runs both orders. It first solves its heated operating point (heated_op) at
the powered, balanced state: every rail and en at its dc value, the codes at their
levels, the data at zero differential and the clock inputs at their common mode, since
the bench transmitter and clock are quiet and AC-coupled. That state is the same for
both orders, so both transients run at those frozen device temperatures. Each starts
from its PWL at time 0, from zero rails, and the second takes its own rails, en and
step marks by alter.
"""

import os
import sys
import time
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import limits  # noqa: E402
import oppoint  # noqa: E402
from runner import (ROOT, bench_arguments, checked_arguments, cpu_seconds, guarded,  # noqa: E402
                    report, run_deck, say)

BENCH = "powerseq"
RAMP = 200e-9               # rail ramp, slow against the package's 2 ns ring
EDGE = 2e-9                 # en edge from the logic
BOARD_OHM = 0.1             # regulator output resistance, in series with the package
LOW_OHM = 0.5               # vddl source and its path
COUPLING = 10e-12           # bench transmitter and clock are AC-coupled
# Largest step, set by the rail ramps: the vcc ramp of vddl first holds the clock lines'
# bases on its way up, and 3 ns steps read float_vce_v 8.4 mV low there at ff at 0 C.
MAX_STEP = 2e-9
# Breakpoints after each en edge with both rails up. At a wake the clock lines come up and
# the latch tails' bases go from floating to held between 34 (ff at 100 C) and 59 ns (ss),
# while Vce rises at about 0.1 V/ns or peaks for about 1.5 ns; 2 ns steps read float_vce_v
# 35 mV low at tt and 65 mV low at ff at 100 C, and marks every 1 ns within 1.7 mV of marks
# every 0.25 ns. The en fall stops on a time step too small without fine marks (at ss with
# none, at ff at 100 C with 1 ns marks and 3 ns steps), so its first 5 ns keep 0.25 ns.
# A breakpoint costs about four steps on average, whatever its spacing.
WAKE_MARKS = ((25e-9, 75e-9, 1e-9),)                            # after each en rise
IDLE_MARKS = ((0.0, 5e-9, 0.25e-9), (5e-9, 20e-9, 1e-9))        # after each en fall

# Times of one sequence: first rail, second rail, wake, idle, wake, end
FIRST = 0.0
SECOND = 400e-9
WAKE = 900e-9
IDLE = 1500e-9
AGAIN = 2000e-9
END = 2600e-9

SEQUENCES = ("vcc_first", "vddl_first")


def ramp(start):
    """PWL points of one rail ramp from 0 to full scale."""
    points = [(0.0, 0), (start + RAMP, 1)]
    if start > 0:
        points.insert(1, (start, 0))
    return points


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v}" for t, v in points) + ")"


def vector(points):
    """The same points as an alter vector."""
    return "[ " + " ".join(f"{t:.6g} {v}" for t, v in points) + " ]"


def en_points(sequence):
    """en from the logic, as a fraction of vddl: low until the wake in vcc first, with vddl
    from the start in vddl first."""
    if sequence == "vcc_first":
        points = [(0.0, 0), (WAKE, 0), (WAKE + EDGE, 1)]
    else:
        points = [(0.0, 0), (FIRST + RAMP, 1)]
        points += [(WAKE, 1)]
    points += [(IDLE, 1), (IDLE + EDGE, 0), (AGAIN, 0), (AGAIN + EDGE, 1)]
    return points


def mark_points(sequence):
    """Breakpoints of the step marks, alternating 0 and 1 through each window."""
    wakes = [WAKE, AGAIN] if sequence == "vcc_first" else [AGAIN]
    windows = [(start + first, start + last, step) for start in wakes
               for first, last, step in WAKE_MARKS]
    windows += [(IDLE + first, IDLE + last, step) for first, last, step in IDLE_MARKS]
    points = [(0.0, 0)]
    for start, end, step in sorted(windows):
        count = int(round((end - start) / step))
        for k in range(count + 1):
            # Skip a mark that a window before this one already holds.
            if start + k * step > points[-1][0] + step / 2:
                points.append((start + k * step, 1 - points[-1][1]))
    return points


def waveforms(sequence):
    """{source: PWL points} of one order: rail ramps, en and step marks."""
    vcc_start, vddl_start = (FIRST, SECOND) if sequence == "vcc_first" else (SECOND, FIRST)
    return {"vboard_ramp": ramp(vcc_start), "vlow_ramp": ramp(vddl_start),
            "ven_ramp": en_points(sequence), "vmarks": mark_points(sequence)}


def control_lines():
    """Heated operating point, then each order's transient and raw file."""
    lines = ["set filetype=binary", "heated_op"]
    for index, sequence in enumerate(SEQUENCES):
        lines.append(f"* {sequence.replace('_', ' ')}")
        if index:
            # Alter vectors need spaces inside their brackets.
            lines += [f"alter @{source}[pwl] = {vector(points)}"
                      for source, points in waveforms(sequence).items()]
        lines += [f"tran 1n {END:.4g} 0 {MAX_STEP:.4g}", f"write {sequence}.raw"]
    return lines


def deck_text(header, netlist, ports, save_nodes, currents=()):
    """Both orders as one transient deck, the first order's waveforms in its sources."""
    code_ports = [port for port in ports if oppoint.CODE_PORT.match(port)]
    levels = oppoint.code_levels(oppoint.PRESET, 0, 1, oppoint.DAC_FULL)
    # Tie each code line to the rail it sits on, so it follows vddl up.
    nets = {port: ("vddl" if levels.get(port, 0) else "0") for port in code_ports if port != "en"}
    nets["en"] = "en"
    first = waveforms(SEQUENCES[0])
    outputs = sorted({port[:-1] for port in ports if port[0] == "q" and port[-1] in "pn"})
    lines = [
        "* Delquar power sequences, both orders",
        f".include {header}", f".include {netlist}",
        *[f".include {ROOT}/{name}" for name in oppoint.INCLUDES], "",
        "* board rails with their source resistance, vcc through the package",
        "* ramps from 0 to 1, scaled to the corner's rails",
        f"vboard_ramp board_ramp 0 dc 1 {pwl(first['vboard_ramp'])}",
        "eboard board_source 0 board_ramp 0 {vdd}",
        f"rboard board_source board {BOARD_OHM}",
        "xpackage board vcc 0 package",
        f"vlow_ramp low_ramp 0 dc 1 {pwl(first['vlow_ramp'])}",
        "elow low 0 low_ramp 0 {vddl}",
        f"rlow low vddl {LOW_OHM}",
        f"ven_ramp en_ramp 0 dc 1 {pwl(first['ven_ramp'])}",
        "een en 0 en_ramp 0 {vddl}", "",
        "* step marks, no part of the circuit",
        f"vmarks marks 0 {pwl(first['vmarks'])}",
        "rmarks marks 0 1k", "",
        "* bench transmitter and clock, AC-coupled and quiet",
        "vtxp txp_source 0 0", "vtxn txn_source 0 0",
        "rtxp txp_source txp_coupled 50", "rtxn txn_source txn_coupled 50",
        f"ctxp txp_coupled padp {COUPLING:g}", f"ctxn txn_coupled padn {COUPLING:g}",
        "xpads padp padn 0 pads",
        "vckp ckp_source 0 0", "vckn ckn_source 0 0",
        "rckp ckp_source ckp_coupled 50", "rckn ckn_source ckn_coupled 50",
        f"cckp ckp_coupled ckinp {COUPLING:g}", f"cckn ckn_coupled ckinn {COUPLING:g}", "",
        "* front end, taps at preset, DAC at full scale",
        oppoint.instance_line("xafe", ports, "rx_afe", nets), "",
        "* next stages",
        *[f"xnext_{q} {q}p {q}n vcc 0 next_input wire=15f" for q in outputs],
        "xnext_ckd ckdp ckdn vcc 0 next_input wire=20f", "",
        *[f".save v({node})" for node in save_nodes],
        *[f".save {limits.current_vector(path)}" for path in currents],
        ".control", *control_lines(), ".endc", ".end", ""]
    return "\n".join(lines)


def front_end(netlist):
    """Ports, npn13G2, sg13_lv devices and floating bases, from the netlist text."""
    ports = oppoint.front_end_ports((ROOT / "afe" / "rx_afe.spice").read_text())
    deck = deck_text("header", "netlist", ports, [])
    texts = [netlist.read_text()] + [(ROOT / name).read_text() for name in oppoint.INCLUDES]
    texts.append(deck.split(".control")[0])
    subckts, top = limits.parse_netlist("\n".join(texts))
    devices = limits.flatten(subckts, top)
    inside = limits.front_end_devices(devices)
    npn = limits.npn_devices(inside)
    lv = limits.lv_devices(inside)
    if not npn or not lv:
        raise limits.LimitsError("no npn13G2 or no sg13_lv device in the front end")
    floating = limits.floating_nodes(devices, {device[2] for device in npn})
    return ports, devices, npn, lv, floating


def judge(folder, devices, npn, lv, floating):
    """Figures of each sequence and the worst of both."""
    figures, notes, rows = {}, [], {"lv_stress_v": [], "float_vce_v": [], "reverse_vbe_v": []}
    for sequence in SEQUENCES:
        vectors = limits.read_raw(folder / f"{sequence}.raw")
        if "time" not in vectors or vectors["time"][-1] < END * 0.999:
            raise limits.LimitsError(f"{sequence} stopped before {END * 1e6:.1f} us")
        for figure, (value, device) in (
                ("lv_stress_v", limits.lv_stress(vectors, lv)),
                ("float_vce_v", limits.floating_vce(vectors, npn,
                                                    limits.held_mask(devices, vectors, floating,
                                                                     limits.front_end_devices(devices)))),
                ("reverse_vbe_v", limits.reverse_vbe(vectors, npn))):
            figures[f"{figure.rsplit('_', 1)[0]}_{sequence}_v"] = value
            rows[figure].append((value, f"{device} ({sequence})"))
    for figure, pairs in rows.items():
        value, device = limits.worst(pairs, max)
        figures[figure] = value
        notes.append(f"{figure} on {device}")
    return figures, notes


def main():
    arguments = checked_arguments(bench_arguments(__doc__))
    folder = arguments.out
    started = time.time()
    header = Path(arguments.header).resolve()
    netlist = Path(arguments.netlist).resolve()
    ports, devices, npn, lv, floating = front_end(netlist)
    save_nodes = limits.device_nodes(npn, lv, limits.mos_devices(limits.front_end_devices(devices)))
    say(BENCH, f"{len(npn)} npn13G2, {len(lv)} sg13_lv devices, {len(save_nodes)} nodes saved; "
               f"bases with no resistive path: {' '.join(sorted(floating)) or 'none'}")
    orders = " and ".join(sequence.replace("_", " ") for sequence in SEQUENCES)
    say(BENCH, f"one heated operating point, then {orders}, {END * 1e6:.1f} us each")
    deck = deck_text(header, netlist, ports, save_nodes, [device[0] for device in npn])
    before = cpu_seconds()
    run_deck(folder, "sequences.cir", deck, [f"{sequence}.raw" for sequence in SEQUENCES])
    say(BENCH, f"the deck took {cpu_seconds() - before:.0f} CPU s")
    figures, notes = judge(folder, devices, npn, lv, floating)
    report(BENCH, figures, notes, started)


if __name__ == "__main__":
    guarded(BENCH, main)
