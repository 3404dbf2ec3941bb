#!/usr/bin/env python3
"""Power sequencing bench of the front end.

Ramps the rails of the whole front end (rx_afe on the package, with the pads and
the next stages as loads) in both orders, from board sources with their own
resistance: vcc first, then vddl, or vddl first with en following it, then vcc.
Each order then wakes, goes idle and wakes again. Prints lv_stress_v (largest
voltage between two terminals of any sg13_lv device), float_vce_v (largest Vce of
an npn13G2 while its base floats) and reverse_vbe_v (largest reverse base-emitter
voltage of any npn13G2), each over both sequences.

Each deck first solves its heated operating point (heated_op) at the powered, balanced
state: every rail and en at its dc value, the codes at their levels, the data at zero
differential and the clock inputs at their common mode, since the bench transmitter
and clock are quiet and AC-coupled. The sequence transient then starts from the PWL
at time 0, from zero rails, at those frozen device temperatures.
"""

import os
import sys
import time
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import limits  # noqa: E402
import oppoint  # noqa: E402
from runner import (ROOT, bench_arguments, checked_arguments, cpu_seconds, guarded,  # noqa: E402
                    run_deck, say)

BENCH = "powerseq"
RAMP = 200e-9               # rail ramp, slow against the package's 2 ns ring
EDGE = 2e-9                 # en edge from the logic
BOARD_OHM = 0.1             # regulator output resistance, in series with the package
LOW_OHM = 0.5               # vddl source and its path
COUPLING = 10e-12           # bench transmitter and clock are AC-coupled
MAX_STEP = 2e-9
# Breakpoints every MARK_STEP after each en edge with both rails up. At a wake the clock
# lines come up and the latch tails' bases go from floating to held between 36 (ff at
# 100 C) and 59 ns (ss), while Vce rises at about 0.1 V/ns or peaks for about 1.5 ns;
# 2 ns steps read float_vce_v 35 mV low at tt and 65 mV low at ff at 100 C. At ss the
# en fall stops on a time step too small without them. The vcc ramp of vddl first needs
# none: its bases become held on the 200 ns ramp, read within 2.2 mV of 0.1 ns marks.
# A breakpoint costs about four steps on average, whatever its spacing.
MARK_STEP = 0.25e-9
WAKE_MARKS = (25e-9, 75e-9)         # after each en rise
IDLE_MARKS = (0.0, 20e-9)           # after each en fall

# Times of one sequence: first rail, second rail, wake, idle, wake, end
FIRST = 0.0
SECOND = 400e-9
WAKE = 900e-9
IDLE = 1500e-9
AGAIN = 2000e-9
END = 2600e-9

SEQUENCES = ("vcc_first", "vddl_first")


def ramp(start, level):
    """PWL points of one rail ramp from 0 to level."""
    return [(0.0, 0.0), (start, 0.0), (start + RAMP, level)]


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v}" for t, v in points) + ")"


def en_points(sequence, level):
    """en from the logic: low until the wake in vcc first, with vddl from the start in vddl first."""
    if sequence == "vcc_first":
        points = [(0.0, "0"), (WAKE, "0"), (WAKE + EDGE, level)]
    else:
        points = [(0.0, "0"), (FIRST + RAMP, level)]
        points += [(WAKE, level)]
    points += [(IDLE, level), (IDLE + EDGE, "0"), (AGAIN, "0"), (AGAIN + EDGE, level)]
    return points


def mark_points(sequence):
    """Breakpoints of the step marks, alternating 0 and 1 through each window."""
    wakes = [WAKE, AGAIN] if sequence == "vcc_first" else [AGAIN]
    windows = [(start + WAKE_MARKS[0], start + WAKE_MARKS[1]) for start in wakes]
    windows.append((IDLE + IDLE_MARKS[0], IDLE + IDLE_MARKS[1]))
    points = [(0.0, 0)]
    for start, end in sorted(windows):
        count = int(round((end - start) / MARK_STEP))
        points += [(start + k * MARK_STEP, k % 2) for k in range(count + 1)]
    return points


def deck_text(sequence, header, netlist, ports, save_nodes, currents=()):
    """One sequence as a transient deck."""
    code_ports = [port for port in ports if oppoint.CODE_PORT.match(port)]
    levels = oppoint.code_levels(oppoint.PRESET, 0, 1, oppoint.DAC_FULL)
    # Tie each code line to the rail it sits on, so it follows vddl up.
    nets = {port: ("vddl" if levels.get(port, 0) else "0") for port in code_ports if port != "en"}
    nets["en"] = "en"
    vcc_start, vddl_start = (FIRST, SECOND) if sequence == "vcc_first" else (SECOND, FIRST)
    outputs = sorted({port[:-1] for port in ports if port[0] == "q" and port[-1] in "pn"})
    lines = [
        f"* Delquar power sequence, {sequence.replace('_', ' ')}",
        f".include {header}", f".include {netlist}",
        *[f".include {ROOT}/{name}" for name in oppoint.INCLUDES], "",
        "* board rails with their source resistance, vcc through the package",
        f"vboard board_source 0 dc {{vdd}} {pwl(ramp(vcc_start, '{vdd}'))}",
        f"rboard board_source board {BOARD_OHM}",
        "xpackage board vcc 0 package",
        f"vlow low 0 dc {{vddl}} {pwl(ramp(vddl_start, '{vddl}'))}",
        f"rlow low vddl {LOW_OHM}",
        f"ven en 0 dc {{vddl}} {pwl(en_points(sequence, '{vddl}'))}", "",
        "* step marks, no part of the circuit",
        f"vmarks marks 0 {pwl(mark_points(sequence))}",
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
        f".tran 1n {END:.4g} 0 {MAX_STEP:.4g}",
        ".control", "set filetype=binary", "heated_op", "run", f"write {sequence}.raw", ".endc", ".end", ""]
    return "\n".join(lines)


def front_end(netlist):
    """Ports, npn13G2, sg13_lv devices and floating bases, from the netlist text."""
    ports = oppoint.front_end_ports((ROOT / "afe" / "rx_afe.spice").read_text())
    deck = deck_text("vcc_first", "header", "netlist", ports, [])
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
    for sequence in SEQUENCES:
        say(BENCH, f"{sequence.replace('_', ' ')}: {END * 1e6:.1f} us")
        deck = deck_text(sequence, header, netlist, ports, save_nodes, [device[0] for device in npn])
        run_deck(folder, f"{sequence}.cir", deck, [f"{sequence}.raw"])
    figures, notes = judge(folder, devices, npn, lv, floating)
    for note in notes:
        say(BENCH, note)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}", flush=True)
    print(f"cpu_seconds = {cpu_seconds():.0f}", flush=True)
    say(BENCH, f"done in {time.time() - started:.0f} s")


if __name__ == "__main__":
    guarded(BENCH, main)
