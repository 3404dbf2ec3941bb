#!/usr/bin/env python3
"""Bias generator bench.

Builds ngspice decks from a corner header and the block netlists, runs them
one at a time on one thread and prints figures as `name = number`. The blocks
bench runs it as a script and relays each figure as blocks.bias_NAME.

Every deck reaches its heated operating point first (heated_op, design review
R16): the operating point and the line impedance at the powered state, and each
transient at the powered state too, so that it runs from zero rails at the
device temperatures of the powered block.
"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from benches import runner  # noqa: E402
from benches.lane import neighbour_pwl  # noqa: E402

BENCH = "bias"
UNIT_TARGET_UA = 500.0
NEIGHBOUR_STOP = 50e-9

# Unit loads: (Nx, copies); the Nx=1 sense unit is added separately
DATA_LOAD = [(10, 11), (9, 1)]
CLOCK_LOAD = [(10, 2), (9, 1)]
DATA_WIRE_PF = 1.5
CLOCK_WIRE_PF = 0.35

# Every sg13_lv terminal of the block: nets inside the instance
LV_NETS = ["en", "xbias.shunt", "0"]

# Bias npn carrying current: (collector, emitter, name)
BIAS_NPN = [
    ("xbias.clock_top", "0", "clock multiplier"),
    ("xbias.data_top", "0", "data multiplier"),
    ("vcc", "ibclk", "clock follower"),
    ("vcc", "ib", "data follower"),
]


def parse_arguments():
    parser = argparse.ArgumentParser(description="bias generator bench")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", nargs="+",
                        default=os.environ.get("SIGNOFF_NETLIST", "").split() or None)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args()
    if not arguments.header or not arguments.netlist or not arguments.out:
        parser.error("header, netlist and out are required (or SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR)")
    return arguments


def unit_loads(line, load, wire_pf, tag):
    """Unit sources on a line: one Nx=1 sense unit plus larger copies."""
    lines = [
        f"Xsense_{tag} sense_{tag} {line} sense_emitter_{tag} 0 npn13G2 Nx=1 selft={{hbt_selft}}",
        f"Xsense_{tag}_r sense_emitter_{tag} 0 0 rppd w=1u l=1u",
        f"Vsense_{tag} tail_rail sense_{tag} 0",
    ]
    index = 0
    for nx, copies in load:
        for _ in range(copies):
            index += 1
            lines.append(f"Xload_{tag}{index} tail_rail {line} load_emitter_{tag}{index} 0 npn13G2 Nx={nx} selft={{hbt_selft}}")
            lines.append(f"Xload_{tag}{index}_r load_emitter_{tag}{index} 0 0 rppd w={nx}u l=1u")
    lines.append(f"Cwire_{tag} {line} 0 {wire_pf}p")
    return lines


def deck(title, header, netlists, body, control):
    """Assemble one deck."""
    text = [f"* {title}", f".include {header}"]
    text += [f".include {name}" for name in netlists]
    # Tail rail stand-in: unit collectors near 1.2 V as in the slice
    text.append("Vtail tail_rail 0 1.2")
    text += unit_loads("ib", DATA_LOAD, DATA_WIRE_PF, "data")
    text += unit_loads("ibclk", CLOCK_LOAD, CLOCK_WIRE_PF, "clock")
    text += body
    # Skip the plain Newton solve, which fails on every op of these decks at tt.
    text += [".control", runner.GMIN_FIRST, *control, ".endc", ".end", ""]
    return "\n".join(text)


def run_deck(out, name, text, outputs=()):
    """Run one deck in the out folder through the shared runner and return its log."""
    print(f"running {name}", flush=True)
    return runner.run_deck(out, name + ".cir", text, outputs=outputs)


def corner_label(header):
    """Temperature and supply read from the corner header."""
    temperature, supply = "?", "?"
    with open(header) as handle:
        for row in handle:
            words = row.split()
            if len(words) >= 2 and words[0].lower() == ".temp":
                temperature = words[1]
            if len(words) >= 2 and words[0].lower() == ".param" and words[1].startswith("vdd="):
                supply = words[1].split("=")[1]
    return f"{os.path.basename(header)} at {temperature} C, vcc {supply} V"


def read_table(out, name, columns):
    """Read a wrdata file into lists keyed by column name."""
    path = os.path.join(out, name)
    if not os.path.exists(path):
        raise runner.BenchError(f"missing data {name}")
    table = {column: [] for column in columns}
    with open(path) as handle:
        for row in handle:
            fields = row.split()
            if len(fields) < 2 * len(columns):
                continue
            try:
                values = [float(fields[2 * k + 1]) for k in range(len(columns))]
                time = float(fields[0])
            except ValueError:
                continue
            table.setdefault("time", []).append(time)
            for column, value in zip(columns, values):
                table[column].append(value)
    if not table.get("time"):
        raise runner.BenchError(f"empty data {name}")
    return table


def read_prints(log, names):
    """Read `name = value` lines printed by ngspice."""
    values = {}
    for row in log.splitlines():
        parts = row.split("=", 1)
        if len(parts) != 2:
            continue
        key = parts[0].strip().lower()
        if key in names:
            try:
                values[key] = float(parts[1].split()[0])
            except (ValueError, IndexError):
                pass
    missing = [name for name in names if name not in values]
    if missing:
        raise runner.BenchError(f"missing measure {missing}")
    return values


def lv_worst(table):
    """Largest voltage between any two sg13_lv terminals."""
    worst = 0.0
    columns = [table[name] for name in ("lv_gate", "lv_drain")]
    for gate, drain in zip(*columns):
        worst = max(worst, abs(gate), abs(drain), abs(gate - drain))
    return worst


def settle_time(time, current, final, start, band=0.01):
    """Time after start from which current stays within band of final."""
    last_out = start
    for t, value in zip(time, current):
        if t < start:
            continue
        if abs(value - final) > band * abs(final):
            last_out = t
    return last_out - start


def first_at(time, values, at):
    """First value at or after time at."""
    for t, value in zip(time, values):
        if t >= at:
            return value
    raise runner.BenchError(f"no sample at or after {at * 1e9:.0f} ns")


def rise_time(time, values, final, start, end, low=0.1, high=0.9):
    """Time from low to high of final, first crossings between start and end."""
    window = [(t, value) for t, value in zip(time, values) if start <= t < end]

    def crossing(fraction):
        for t, value in window:
            if value >= fraction * final:
                return t
        raise runner.BenchError(f"never reaches {fraction:.0%} of {final:.4g} "
                                f"between {start * 1e9:.0f} and {end * 1e9:.0f} ns")

    return crossing(high) - crossing(low)


def operating_point_deck(header, netlists):
    """Operating point, headroom and line impedance at 2 GHz; returns the deck and probed nodes."""
    supplies = ["Vcc vcc_pin 0 {vdd}", "Vbias_supply vcc_pin vcc 0",
                "Vvddl vddl 0 {vddl}", "Ven en 0 {vddl}",
                "Xbias en ibclk ib vcc vddl 0 bias",
                "Iprobe_data 0 ib dc 0 ac 1", "Iprobe_clock 0 ibclk dc 0 ac 0"]
    nodes = sorted({node for pair in BIAS_NPN for node in pair[:2]} - {"0"})
    prints = " ".join(f"v({node})" for node in nodes)
    # Frozen temperatures leave no thermal pole, and 2 GHz is far above it.
    control = ["heated_op",
               "print i(vsense_data) i(vsense_clock) i(vbias_supply) v(en) v(xbias.shunt) " + prints,
               "ac lin 1 2e9 2e9",
               "print mag(v(ib))",
               "alter iprobe_data ac = 0",
               "alter iprobe_clock ac = 1",
               "ac lin 1 2e9 2e9",
               "print mag(v(ibclk))"]
    return deck("bias operating point", header, netlists, supplies, control), nodes


def ripple_deck(header, netlists):
    """Neighbour ripple through the package onto the die rail."""
    body = ["Vcc vcc_board 0 {vdd}", "Lpackage vcc_board package 0.5n",
            "Rpackage package vcc 0.2", "Xdecap vcc 0 decap",
            "Vbias_supply vcc bias_vcc 0",
            "Xbias en ibclk ib bias_vcc vddl 0 bias",
            "Vvddl vddl 0 {vddl}", "Ven en 0 {vddl}",
            f"Ineighbour vcc 0 {neighbour_pwl(NEIGHBOUR_STOP)}"]
    # The neighbour starts at its mean, so the rounds solve at its mean current.
    control = ["heated_op",
               "tran 2p 50n 0 5p",
               "meas tran ripple_vcc pp v(vcc) from=40n to=50n",
               "meas tran ripple_data pp i(vsense_data) from=40n to=50n",
               "meas tran ripple_clock pp i(vsense_clock) from=40n to=50n"]
    return deck("bias ripple", header, netlists, body, control)


# Each rail and en of a power-up deck has a dc value at its powered level: the rounds of
# heated_op solve the powered, awake block, and the transient then starts from the PWL
# at time 0, from zero rails, at those frozen device temperatures.

VCC_FIRST_COLUMNS = ["i(vsense_clock)", "i(vsense_data)", "v(ib)", "v(en)", "v(xbias.shunt)", "v(vcc)"]
VDDL_FIRST_COLUMNS = ["v(en)", "v(xbias.shunt)", "i(vsense_data)"]


def vcc_first_deck(header, netlists):
    """vcc first, then vddl, then wake and idle.

    vcc ramps over 1 us with vddl and en at 0, vddl follows at 3 us, en rises at 5 us
    and falls at 7.5 us."""
    body = ["Vcc vcc 0 dc {vdd} pwl(0 0 1u {vdd})",
            "Vvddl vddl 0 dc {vddl} pwl(0 0 3u 0 4u {vddl})",
            "Ven en 0 dc {vddl} pwl(0 0 5u 0 5.01u {vddl} 7.5u {vddl} 7.6u 0)",
            "Xbias en ibclk ib vcc vddl 0 bias"]
    # Keep steps at 0.2 ns: with 2 ns the en edge at 100 C stops on a time-step failure.
    control = ["heated_op",
               "tran 1n 9u 0 0.2n",
               "wrdata bias_vcc_first.txt " + " ".join(VCC_FIRST_COLUMNS)]
    return deck("bias vcc first", header, netlists, body, control)


def vddl_first_deck(header, netlists):
    """vddl first with en high, then vcc."""
    body = ["Vcc vcc 0 dc {vdd} pwl(0 0 2u 0 3u {vdd})",
            "Vvddl vddl 0 dc {vddl} pwl(0 0 1u {vddl})",
            "Ven en 0 dc {vddl} pwl(0 0 1u {vddl})",
            "Xbias en ibclk ib vcc vddl 0 bias"]
    control = ["heated_op",
               "tran 1n 5u 0 0.2n",
               "wrdata bias_vddl_first.txt " + " ".join(VDDL_FIRST_COLUMNS)]
    return deck("bias vddl first", header, netlists, body, control)


def main():
    arguments = parse_arguments()
    out = os.path.abspath(arguments.out)
    header = os.path.abspath(arguments.header)
    netlists = [os.path.abspath(name) for name in arguments.netlist]
    os.makedirs(out, exist_ok=True)
    runner.write_spiceinit(out)
    figures = {}
    lv_seen = []
    print(f"corner {corner_label(header)}", flush=True)

    # Operating point, headroom and line impedance at 2 GHz
    text, nodes = operating_point_deck(header, netlists)
    log = run_deck(out, "bias_op", text)
    names = ["i(vsense_data)", "i(vsense_clock)", "i(vbias_supply)", "v(en)", "v(xbias.shunt)"]
    names += [f"v({node})" for node in nodes]
    values = read_prints(log, names + ["mag(v(ib))", "mag(v(ibclk))"])
    figures["unit_current_ua"] = values["i(vsense_data)"] * 1e6
    figures["unit_clock_current_ua"] = values["i(vsense_clock)"] * 1e6
    figures["bias_vcc_ma"] = values["i(vbias_supply)"] * 1e3
    figures["line_impedance_2ghz_ohm"] = values["mag(v(ib))"]
    figures["clock_line_impedance_2ghz_ohm"] = values["mag(v(ibclk))"]
    voltage = lambda node: 0.0 if node == "0" else values[f"v({node})"]
    headroom = [(voltage(c) - voltage(e), label) for c, e, label in BIAS_NPN]
    figures["min_vce_v"] = min(headroom)[0]
    print(f"tightest headroom on {min(headroom)[1]}", flush=True)
    lv_seen.append(max(abs(voltage("en")), abs(voltage("xbias.shunt")),
                       abs(voltage("en") - voltage("xbias.shunt"))))

    # Neighbour ripple through the package onto the die rail
    log = run_deck(out, "bias_ripple", ripple_deck(header, netlists))
    values = read_prints(log, ["ripple_vcc", "ripple_data", "ripple_clock"])
    figures["ripple_mv"] = values["ripple_vcc"] * 1e3
    figures["unit_ripple_ua"] = values["ripple_data"] * 1e6
    figures["unit_clock_ripple_ua"] = values["ripple_clock"] * 1e6

    # vcc first, then vddl, then wake and idle
    run_deck(out, "bias_vcc_first", vcc_first_deck(header, netlists), outputs=["bias_vcc_first.txt"])
    table = read_table(out, "bias_vcc_first.txt", ["clock", "data", "ib", "lv_gate", "lv_drain", "vcc"])
    time = table["time"]
    clock_final = first_at(time, table["clock"], 2.9e-6)
    figures["settled_ns"] = settle_time([t for t in time if t < 3e-6], table["clock"], clock_final, 0.0) * 1e9
    figures["ib_off_mv"] = max(v for t, v in zip(time, table["ib"]) if t < 5e-6) * 1e3
    data_final = first_at(time, table["data"], 7.4e-6)
    figures["ramp_ns"] = rise_time(time, table["data"], data_final, 5e-6, 7.5e-6) * 1e9
    wake = [(t, c) for t, c in zip(time, table["data"]) if 5e-6 <= t < 7.5e-6]
    figures["settle_ns"] = settle_time([t for t, _ in wake], [c for _, c in wake], data_final, 5e-6) * 1e9
    idle = [v for t, v in zip(time, table["ib"]) if t >= 8.5e-6]
    if not idle:
        raise runner.BenchError("bias_vcc_first.txt ends before the idle reading at 8.5 us")
    figures["ib_idle_mv"] = max(idle) * 1e3
    figures["unit_wake_current_ua"] = data_final * 1e6
    lv_seen.append(lv_worst(table))

    # vddl first with en high, then vcc
    run_deck(out, "bias_vddl_first", vddl_first_deck(header, netlists), outputs=["bias_vddl_first.txt"])
    table = read_table(out, "bias_vddl_first.txt", ["lv_gate", "lv_drain", "data"])
    lv_seen.append(lv_worst(table))
    figures["unit_vddl_first_ua"] = table["data"][-1] * 1e6

    figures["lv_max_v"] = max(lv_seen)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"cpu_seconds = {runner.cpu_seconds():.0f}", flush=True)
    # Report every limit missed; figures above are printed either way
    missed = []
    if abs(figures["unit_current_ua"] / UNIT_TARGET_UA - 1) > 0.1:
        missed.append("unit current outside 10%")
    if figures["ramp_ns"] < 50:
        missed.append("ramp under 50 ns")
    if figures["ib_off_mv"] > 50 or figures["ib_idle_mv"] > 50:
        missed.append("ib above 50 mV while off")
    if figures["lv_max_v"] > 1.32:
        missed.append("sg13_lv terminals beyond 1.32 V")
    if figures["min_vce_v"] < 0.3:
        missed.append("bias npn under 0.3 V")
    for reason in missed:
        print(f"bias limit missed: {reason}", flush=True)


if __name__ == "__main__":
    runner.guarded(BENCH, main)
