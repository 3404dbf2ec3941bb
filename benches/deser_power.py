#!/usr/bin/env python3
"""Deser block power and order from short runs.

Two short decks at the corner's models give each deser block's power per instance at its
own rate (Delquar architecture, Benches and sign-off). The CML deck runs the bench clock
into clk_buf, both div2, one demux14 on 8 Gb/s data, its four data c2c and the clock
converter (c2c_clock) on the second div2. The CMOS deck runs the clock converter, fed
through div2's output followers, into deser_clk, one full deser18 on 2 Gb/s data and 24
deser18 clock loads. Each block type has its own supply source, and each power is the mean of its
current over whole periods, times its supply. Both decks also compare the bits that
demux14 (through its data c2c) and deser18 hand on with the bits sent, at the latency and
line order that the cells give.
"""

import re
import sys
import time
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import runner  # noqa: E402
from benches.runner import BenchError  # noqa: E402
from measure.deser_order import UNDECIDED, falling_crossings, sampled_bits  # noqa: E402
from measure.waveform import read_wrdata  # noqa: E402

BLOCKS = ("div2", "demux14", "c2c", "clock_c2c", "deser_clk", "deser18")
CELLS = ("div2", "demux14", "c2c", "deser_clk", "deser18")
# Subcircuits that the decks instance and no cell uses, by the cell file that holds them
UNUSED_SUBCIRCUITS = {"demux14": "demux14_clock_load", "deser18": "deser18_clock_load",
                      "c2c": "c2c_clock"}
SEED = 0x5A

# CML deck
CLOCK_PERIOD = runner.CLOCK_PERIOD          # 8 GHz bench clock
CLOCK_AMPLITUDE = 0.25                      # per line, open circuit, as the lane's
CLOCK_DELAY = 100e-12                       # first rising zero crossing
CLOCK_PATH = 16e-12                         # bench clock to the slicer pins, 15 to 16 ps at tt
# Slicer clock to output at tt, 9.2 to 20.1 ps over the locked corners (blocks bench). The
# retiming latch is open for 62.5 ps from the rising ck8, so a later launch loses bits.
SLICER_DELAY = 12e-12
SLICER_SWING = 0.31                         # slicer output, 250 ohm load at 1.25 mA
SLICER_OHM = 250
DATA_EDGE = 20e-12
DIVIDED_PERIOD = 4 * CLOCK_PERIOD           # 2 GHz
CML_SETTLE = 2.1e-9                         # after the clock starts
CML_PERIODS = 4                             # whole 2 GHz periods averaged
CML_STEP = 2e-12
# Levels of the isothermal solve, which seed every later solve of the CML deck
LEVELS_FILE = "levels.txt"
LEVEL_LINE = re.compile(r"^\s*(\S+) = (\S+)\s*$")
# Nodes that every levels file must hold: clock, dividers, converter output
LEVEL_NODES = ("ckdp", "ck4p", "c2gp", "c2gn", "ck2", "ib", "ibclk")

# CMOS deck
WORD = 4e-9                                 # one 250 MHz word, one ck250 period
BIT = 0.5e-9                                # 2 Gb/s into deser18
# The source stands for div2's slave latch and drives div2's own output followers, so the
# clock converter sees div2's output levels at the deck's corner.
CLOCK_SWING = 0.3                           # per line, div2's latch at 0.4 mA in 750 ohm
CLOCK_OHM = 750                             # div2's latch load
CLOCK_WIRE_CML = 60e-15                     # div2's output route, as the CML deck's
CLOCK_EDGE = 30e-12
CLOCK_START = 0.25e-9
# demux14 and data c2c after the falling ck2, where the CML deck has not measured it; the
# decks take the CML deck's longest delay at their own corner (306 to 319 ps at tt)
DATA_LAUNCH = 100e-12
DATA_OHM = 100                              # data c2c output stage
CLOCK_WIRE = 150e-15                        # each shared clock net across 25 trees
OUTPUT_LOAD = 20e-15                        # wire and one cell input, estimate
CLOCK_LOADS = 24                            # trees that load the clocks only
CMOS_SETTLE_WORDS = 2                       # the tree's outputs follow two words late
CMOS_WORDS = 1
CMOS_STEP = 5e-12

DATA_CONVERTERS = 4
QUIET_CURRENT = 1e-6                        # the solver's noise on an unused rail

# Bit checks
LINE_MARGIN = 0.2           # of vddl either side of its middle, undecided between
DEMUX_BITS = 4              # q0 to q3 carry bits n - 3 to n
TREE_EARLIEST = 10          # q0 to q7 carry the bits retimed 10 to 3 ck2 edges before ck250 rises
TREE_OUTPUTS = 8
DATA_GUARD = 60e-12         # least distance of a tree's retime edge from a sent data edge
LEAST_BITS = 8              # compared bits that each checked block needs


def say(text):
    runner.say("deser_power", text)


def prbs7(count, seed=SEED):
    """PRBS7 bits, x^7 + x^6 + 1, from a fixed seed."""
    state = seed & 0x7F or 1
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def pwl_text(points):
    return " ".join(f"{t:.5e} {v}" for t, v in points)


def pair_points(bits, first_edge, period, edge, high, low):
    """PWL points of a pair's true line: bit k from first_edge + (k - 1) * period."""
    level = [low, high]
    points = [(0.0, level[bits[0]])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            start = first_edge + (k - 1) * period
            points += [(start, level[bits[k - 1]]), (start + edge, level[bits[k]])]
    return points


def cell_includes(netlist):
    """Include lines for the deser cells that the signoff netlist does not hold, and the
    subcircuits of those it holds that signoff leaves out because no cell uses them."""
    from benches.deser import cell_subcircuit_text

    original = Path(netlist).read_text()
    text = original.lower()
    lines = []
    for cell in CELLS:
        if f".subckt {cell} " not in text:
            lines.append(f".include {ROOT}/circuits/{cell}.spice")
        elif cell in UNUSED_SUBCIRCUITS:
            lines.append(cell_subcircuit_text(original, cell, UNUSED_SUBCIRCUITS[cell]).rstrip("\n"))
    return "\n".join(line for line in lines if line)


def cml_stop():
    return CLOCK_DELAY + CML_SETTLE + CML_PERIODS * DIVIDED_PERIOD + 20e-12


def cml_sent():
    """Bits of the CML deck's data; bit k is the slicer's decision at rising crossing k - 1."""
    return prbs7(int(cml_stop() / CLOCK_PERIOD) + 2)


def cml_deck(header, netlist, levels=None):
    """Bench clock into clk_buf, both div2, one demux14, its four data c2c and the clock
    converter.

    levels: {node: volts} of the deck's isothermal solve, which every solve of the deck then
    starts from (levels_nodeset). Without them, the clock converter's inverters start on one
    side, which the isothermal solve needs.
    """
    from benches.deser import converter_nodeset
    start = converter_nodeset("xclock_converter", "ck2") if levels is None else levels_nodeset(levels)
    stop = cml_stop()
    bits = cml_sent()
    # Change the data as a phase-0 slicer would, after the rising ckd.
    first = CLOCK_DELAY + CLOCK_PATH + SLICER_DELAY
    high, low = "{vdd}", f"{{vdd - {SLICER_SWING}}}"
    true_line = pair_points(bits, first, CLOCK_PERIOD, DATA_EDGE, high, low)
    false_line = pair_points([1 - b for b in bits], first, CLOCK_PERIOD, DATA_EDGE, high, low)
    frequency = 1 / CLOCK_PERIOD
    converters = "".join(
        f"xconverter{i} o{i}p o{i}n d{i} ib converter_vcc converter_vddl 0 c2c\n"
        f"cd{i} d{i} 0 {OUTPUT_LOAD:.3e}\n" for i in range(DATA_CONVERTERS))
    outputs = " ".join(f"o{i}p o{i}n" for i in range(DATA_CONVERTERS))
    return f"""* Deser power, CML deck
.include {header}
.include {netlist}
{cell_includes(netlist)}

* supplies, one a block type
vsupply vcc 0 {{vdd}}
vlow vddl 0 {{vddl}}
vdivider_a divider_a_vcc 0 {{vdd}}
vdivider_b divider_b_vcc 0 {{vdd}}
vdemux demux_vcc 0 {{vdd}}
vconverter converter_vcc 0 {{vdd}}
vconverter_low converter_vddl 0 {{vddl}}
xbias vddl ibclk ib vcc vddl 0 bias

* bench clock, 50 ohm a line, balanced until its first rising crossing
vckp ckp_source 0 dc {{vdd}} sin({{vdd}} {CLOCK_AMPLITUDE} {frequency:.6e} {CLOCK_DELAY:.4e} 0 0)
vckn ckn_source 0 dc {{vdd}} sin({{vdd}} {-CLOCK_AMPLITUDE} {frequency:.6e} {CLOCK_DELAY:.4e} 0 0)
rckp ckp_source ckinp 50
rckn ckn_source ckinn 50
xclock ckinp ckinn ck0p ck0n ck1p ck1n ck2p ck2n ck3p ck3n ckdp ckdn ib ibclk vcc 0 clk_buf
xslicer_clocks0 ck0p ck0n ck1p ck1n vcc 0 slicer_clock_stand_in
xslicer_clocks1 ck2p ck2n ck3p ck3n vcc 0 slicer_clock_stand_in

* routes to the dividers and the demux row, wire load estimates
cw_ckdp ckdp 0 60f
cw_ckdn ckdn 0 60f
cw_ck4p ck4p 0 60f
cw_ck4n ck4n 0 60f
cw_c2gp c2gp 0 60f
cw_c2gn c2gn 0 60f

* dividers, 8 to 4 and 4 to 2 GHz
xdivider_a ckdp ckdn ck4p ck4n ibclk divider_a_vcc 0 div2
xdivider_b ck4p ck4n c2gp c2gn ibclk divider_b_vcc 0 div2

* one demux14 on 8 Gb/s from a slicer output's level and load
vdata_p data_p 0 pwl({pwl_text(true_line)})
vdata_n data_n 0 pwl({pwl_text(false_line)})
rdata_p data_p dp {SLICER_OHM}
rdata_n data_n dn {SLICER_OHM}
cw_dp dp 0 10f
cw_dn dn 0 10f
xdemux dp dn ckdp ckdn ck4p ck4n c2gp c2gn {outputs} ib demux_vcc 0 demux14
xdemux_loads ckdp ckdn ck4p ck4n c2gp c2gn ib vcc 0 demux_row_stand_in

* four data c2c, each into a tree's input
{converters}
* clock converter on the second divider; its power comes from the CMOS deck
xclock_converter c2gn c2gp ck2 ibclk vcc vddl 0 c2c_clock
{start}
cw_ck2 ck2 0 {CLOCK_WIRE + 25 * 4e-15 + 5e-15:.3e}

.subckt slicer_clock_stand_in ap an bp bn vcc gnd
* slicer clock inputs of one branch pair, as the next stage input
xa ap an vcc gnd next_input wire=24f
xb bp bn vcc gnd next_input wire=24f
.ends slicer_clock_stand_in

.subckt demux_row_stand_in ck8p ck8n ck4p ck4n ck2p ck2n ib vcc gnd
* the other six demux14 on the shared clocks
xrow1 ck8p ck8n ck4p ck4n ck2p ck2n ib vcc gnd demux14_clock_load
xrow2 ck8p ck8n ck4p ck4n ck2p ck2n ib vcc gnd demux14_clock_load
xrow3 ck8p ck8n ck4p ck4n ck2p ck2n ib vcc gnd demux14_clock_load
xrow4 ck8p ck8n ck4p ck4n ck2p ck2n ib vcc gnd demux14_clock_load
xrow5 ck8p ck8n ck4p ck4n ck2p ck2n ib vcc gnd demux14_clock_load
xrow6 ck8p ck8n ck4p ck4n ck2p ck2n ib vcc gnd demux14_clock_load
.ends demux_row_stand_in

.include {ROOT}/benches/lane/loads.spice

.control
heated_op
save i(vdivider_a) i(vdivider_b) i(vdemux) i(vconverter) i(vconverter_low) v(c2gp) v(c2gn) v(ck4p) v(ck4n) v(ckdp) v(ckdn) v(ck2) {" ".join(f"v(d{i})" for i in range(DATA_CONVERTERS))}
tran {CML_STEP:.0e} {stop:.4e} 0 {CML_STEP:.0e}
let divider_a = -i(vdivider_a)
let divider_b = -i(vdivider_b)
let demux = -i(vdemux)
let converter_vcc = -i(vconverter)
let converter_vddl = -i(vconverter_low)
let clock2 = v(c2gp) - v(c2gn)
let clock4 = v(ck4p) - v(ck4n)
let clock8 = v(ckdp) - v(ckdn)
wrdata cml.txt divider_a divider_b demux converter_vcc converter_vddl clock2 clock4 clock8 v(ck2) {" ".join(f"v(d{i})" for i in range(DATA_CONVERTERS))}
quit
.endc
.end
"""


def levels_nodeset(levels):
    """A .nodeset line of each node's level."""
    if not levels:
        raise BenchError("no levels to start the CML deck from")
    return "\n".join(f".nodeset v({node})={volts:.7g}" for node, volts in levels.items())


def read_levels(path):
    """{node: volts} of an ngspice "print all" file. A device's internal node (a name with
    #) takes no nodeset and is left out; a line that does not parse, a level that is not a
    number and a missing key node fail."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no levels file {path}")
    levels = {}
    for line in path.read_text(errors="replace").splitlines():
        if not line.strip():
            continue
        found = LEVEL_LINE.match(line)
        if not found:
            raise BenchError(f"{path.name}: unreadable line: {line.strip()}")
        node, text = found.groups()
        try:
            volts = float(text)
        except ValueError:
            raise BenchError(f"{path.name}: {node} is {text}, not a number") from None
        if not np.isfinite(volts):
            raise BenchError(f"{path.name}: {node} is {text}, not a solved level")
        if "#" not in node:
            levels[node.lower()] = volts
    missing = [node for node in LEVEL_NODES if node not in levels]
    if missing:
        raise BenchError(f"{path.name} lacks the nodes {', '.join(missing)}")
    return levels


def isothermal_deck(header, netlist):
    """The CML deck's circuit with self-heating off, solved once, every level printed."""
    rows = cml_deck(header, netlist).split("\n")
    control = rows.index(".control")
    return "\n".join(rows[:1] + [".param hbt_selft=0"] + rows[1:control] +
                      [".control", "op", f"print all > {LEVELS_FILE}", "quit", ".endc", ".end", ""])


def isothermal_levels(folder, header, netlist):
    """{node: volts} of the CML deck's isothermal solve.

    With the bench clock at its common mode, each solve of the heated rounds starts Newton
    from scratch around two balanced dividers and 1,300 nodes, and it failed at ff, slow and
    cold and at fast passives with slow HBTs, after one or two rounds that solved, even with
    the clock held apart. Started from these levels, the rounds solve at ff, tt and the four
    crossings. This solve is no heated operating point, so it runs through
    runner.run_isothermal_deck, on the runner's rule for a failed run.
    """
    folder = Path(folder)
    runner.run_isothermal_deck(folder, "levels.cir", isothermal_deck(header, netlist),
                               outputs=(LEVELS_FILE,))
    return read_levels(folder / LEVELS_FILE)


CML_VECTORS = ("divider_a", "divider_b", "demux", "converter_vcc", "converter_vddl", "clock2",
               "clock4", "clock8", "v(ck2)") + \
    tuple(f"v(d{i})" for i in range(DATA_CONVERTERS))


def cmos_stop():
    return CLOCK_START + (CMOS_SETTLE_WORDS + CMOS_WORDS) * WORD + 20e-12


def cmos_sent():
    """Bits of the CMOS deck's data."""
    return prbs7(int(cmos_stop() / BIT) + 2, seed=0x2B)


def cmos_first_edge(launch=DATA_LAUNCH):
    """Start of the CMOS deck's first data edge, launch after the source's edge that a falling
    ck2 follows, as demux14 and a data c2c hand a bit on after the rising CML clock."""
    return CLOCK_START + BIT / 2 + launch


def cmos_deck(header, netlist, launch=DATA_LAUNCH):
    """Clock converter into deser_clk, one full deser18 and 24 deser18 clock loads."""
    stop = cmos_stop()
    periods = int(stop / BIT) + 2
    # The clock converter takes inp on ckn, so ck2 rises as the source's true line falls.
    clock_bits = [1] + [0, 1] * periods
    high, low = "{vdd}", f"{{vdd - {CLOCK_SWING}}}"
    true_clock = pair_points(clock_bits, CLOCK_START, BIT / 2, CLOCK_EDGE, high, low)
    false_clock = pair_points([1 - b for b in clock_bits], CLOCK_START, BIT / 2, CLOCK_EDGE,
                              high, low)
    data = pair_points(cmos_sent(), cmos_first_edge(launch), BIT, CLOCK_EDGE, "{vddl}", "0")
    loads = "".join(f"xload{k} ck2 ck1g ck500 ck250 loads_vddl 0 deser18_clock_load\n"
                    for k in range(CLOCK_LOADS))
    outputs = " ".join(f"q{i}" for i in range(8))
    wires = "".join(f"cw_{net} {net} 0 {CLOCK_WIRE:.3e}\n" for net in ("ck2", "ck1g", "ck500", "ck250"))
    return f"""* Deser power, CMOS deck
.include {header}
.include {netlist}
{cell_includes(netlist)}

* supplies, one a block type
vsupply vcc 0 {{vdd}}
vlow vddl 0 {{vddl}}
vclock_converter clock_converter_vcc 0 {{vdd}}
vclock_converter_low clock_converter_vddl 0 {{vddl}}
vdivider divider_vddl 0 {{vddl}}
vtree tree_vddl 0 {{vddl}}
vloads loads_vddl 0 {{vddl}}
xbias vddl ibclk ib vcc vddl 0 bias

* 2 GHz clock as the second div2's slave latch gives it, through div2's output followers
vclock_p clock_source_p 0 pwl({pwl_text(true_clock)})
vclock_n clock_source_n 0 pwl({pwl_text(false_clock)})
rclock_p clock_source_p slave_p {CLOCK_OHM}
rclock_n clock_source_n slave_n {CLOCK_OHM}
xreference ibclk divider_line vcc 0 bias_local
xdivider_output slave_p slave_n c2gp c2gn divider_line vcc 0 div2_output
cw_c2gp c2gp 0 {CLOCK_WIRE_CML:.3e}
cw_c2gn c2gn 0 {CLOCK_WIRE_CML:.3e}
xclock_converter c2gn c2gp ck2 ibclk clock_converter_vcc clock_converter_vddl 0 c2c_clock

* tree clocks
xdivider ck2 ck1g ck500 ck250 ck125 divider_vddl 0 deser_clk
{wires}cw_ck125 ck125 0 60f

* one full tree on 2 Gb/s data, and the other trees' clock inputs
vdata data_source 0 pwl({pwl_text(data)})
rdata data_source d {DATA_OHM}
cw_d d 0 10f
xtree d ck2 ck1g ck500 ck250 {outputs} tree_vddl 0 deser18
{"".join(f"cq{i} q{i} 0 {OUTPUT_LOAD:.3e}{chr(10)}" for i in range(8))}{loads}
.control
heated_op
save i(vclock_converter) i(vclock_converter_low) i(vdivider) i(vtree) v(ck2) v(ck1g) v(ck500) v(ck250) {outputs}
tran {CMOS_STEP:.0e} {stop:.4e} 0 {CMOS_STEP:.0e}
let converter_vcc = -i(vclock_converter)
let converter_vddl = -i(vclock_converter_low)
let divider = -i(vdivider)
let tree = -i(vtree)
wrdata cmos.txt converter_vcc converter_vddl divider tree v(ck2) v(ck1g) v(ck500) v(ck250) {" ".join(f"v(q{i})" for i in range(8))}
quit
.endc
.end
"""


CMOS_VECTORS = ("converter_vcc", "converter_vddl", "divider", "tree", "v(ck2)", "v(ck1g)",
                "v(ck500)", "v(ck250)") + \
    tuple(f"v(q{i})" for i in range(8))


def whole_period_mean(t, values, start, period, count):
    """Time-weighted mean of a waveform over count whole periods from start."""
    t, values = np.asarray(t, dtype=float), np.asarray(values, dtype=float)
    if t.ndim != 1 or t.shape != values.shape or t.size < 2:
        raise BenchError("a waveform needs matching times and values, two at least")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(values))):
        raise BenchError("the waveform holds a value that is not a number")
    if np.any(np.diff(t) <= 0):
        raise BenchError("the waveform's times do not increase")
    if count < 1 or int(count) != count or not period > 0:
        raise BenchError(f"{count} periods of {period:g} s is no averaging window")
    stop = start + count * period
    if start < t[0] or stop > t[-1] * (1 + 1e-9):
        raise BenchError(f"the window {start:.4g} to {stop:.4g} s is outside the run "
                         f"({t[0]:.4g} to {t[-1]:.4g} s)")
    # Integrate the trapezoids of the samples, clipped to the window's ends.
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    points = np.interp(times, t, values)
    return float(np.sum((points[1:] + points[:-1]) / 2 * np.diff(times)) / (stop - start))


def crossings(t, values, level):
    """Count of the waveform's crossings of level, either way."""
    above = np.asarray(values) > level
    return int(np.count_nonzero(above[1:] != above[:-1]))


def check_activity(name, t, values, level, start, least):
    """Fail unless a node crosses its middle at least least times after start."""
    late = np.asarray(t) >= start
    found = crossings(np.asarray(t)[late], np.asarray(values)[late], level)
    if found < least:
        raise BenchError(f"{name} crosses {level:.3g} V {found} times after "
                         f"{start * 1e9:.2f} ns, fewer than {least}")
    return found


def drawn(name, current, supply):
    """Power of a mean supply current; a block that returns current fails."""
    if not np.isfinite(current) or current <= 0:
        raise BenchError(f"{name} draws {current * 1e3:.4f} mA, not a measured draw")
    return supply * current


def drawn_if_any(name, current, supply):
    """Power of a rail that a block may leave unused; a return past the solver's noise fails."""
    if not np.isfinite(current) or current < -QUIET_CURRENT:
        raise BenchError(f"{name} draws {current * 1e3:.4f} mA, not a measured draw")
    return supply * max(current, 0.0)


def cml_powers(wave, supplies):
    """{div2, demux14, c2c: watts per instance} from the CML deck's waveforms."""
    vdd, vddl = supplies
    t = wave["time"]
    start = CLOCK_DELAY + CML_SETTLE

    def mean(name):
        return whole_period_mean(t, wave[name], start, DIVIDED_PERIOD, CML_PERIODS)

    # Check that the dividers and the demux ran.
    check_activity("the 2 GHz clock", t, wave["clock2"], 0.0, start, 2 * CML_PERIODS)
    for i in range(DATA_CONVERTERS):
        check_activity(f"data line {i}", t, wave[f"v(d{i})"], vddl / 2, start, 1)
    divider = [drawn(f"div2 {side}", mean(f"divider_{side}"), vdd) for side in "ab"]
    return {"div2": sum(divider) / 2, "divider_a": divider[0], "divider_b": divider[1],
            "demux14": drawn("demux14", mean("demux"), vdd),
            "c2c": (drawn("the data c2c vcc", mean("converter_vcc"), vdd) +
                    drawn("the data c2c vddl", mean("converter_vddl"), vddl)) / DATA_CONVERTERS}


def cmos_powers(wave, supplies):
    """{clock_c2c, deser_clk, deser18: watts per instance} from the CMOS deck's waveforms."""
    vdd, vddl = supplies
    t = wave["time"]
    start = CLOCK_START + CMOS_SETTLE_WORDS * WORD

    def mean(name):
        return whole_period_mean(t, wave[name], start, WORD, CMOS_WORDS)

    # Check that the tree clocks and the tree's outputs ran.
    check_activity("ck250", t, wave["v(ck250)"], vddl / 2, start, 2 * CMOS_WORDS)
    late = t >= CLOCK_START
    changes = sum(crossings(t[late], wave[f"v(q{i})"][late], vddl / 2) for i in range(8))
    if changes < 1:
        raise BenchError("no output of the tree changes in the run")
    # The clock converter's level shift draws on div2's followers, so its own vcc may
    # carry nothing.
    return {"clock_c2c": drawn_if_any("the clock converter vcc", mean("converter_vcc"), vdd) +
            drawn("the clock converter vddl", mean("converter_vddl"), vddl),
            "deser_clk": drawn("deser_clk", mean("divider"), vddl),
            "deser18": drawn("deser18", mean("tree"), vddl)}


# Bit checks

class BitCheck(NamedTuple):
    """Bits of one block compared with the bits sent."""

    bits: int           # compared
    wrong: int          # of those, wrong or undecided
    misses: tuple       # a note for each wrong bit, in time order


def rising_crossings(times, values, level):
    """Interpolated instants at which values rises through level."""
    return falling_crossings(times, -np.asarray(values, dtype=float), -level)


def checked_wave(wave, names):
    """The waveform's times, after checking that each named vector is a finite series on them."""
    t = np.asarray(wave["time"], dtype=float)
    if t.ndim != 1 or t.size < 2 or not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise BenchError("the waveform's times are not an increasing series of two or more")
    for name in names:
        values = np.asarray(wave[name], dtype=float)
        if values.shape != t.shape or not np.all(np.isfinite(values)):
            raise BenchError(f"{name} is not a finite vector on the waveform's times")
    return t


def latest_before(edges, instants, name):
    """Index of the latest of the edges before each instant; an instant with none fails."""
    index = np.searchsorted(edges, instants, side="left") - 1
    if np.any(index < 0):
        first = np.asarray(instants)[index < 0][0]
        raise BenchError(f"{name} has no edge before {first * 1e9:.3f} ns")
    return index


def toggle_sources(input_rising, output_rising, output_falling, name):
    """Index of the input's rising edge that made each rising edge of a divider's output.

    A toggle moves once on each rising edge of its input from the first, so its transitions
    either way, in time order, pair with the input's rising edges in order. Every pair's
    delay must be positive and within half an input period of the others; a missed or an
    added edge moves it by a whole period.
    """
    transitions = np.sort(np.concatenate([output_rising, output_falling]))
    if transitions.size < 2 or transitions.size > input_rising.size:
        raise BenchError(f"{name} moves {transitions.size} times on {input_rising.size} "
                         "rising edges of its input")
    delays = transitions - input_rising[:transitions.size]
    period = float(np.median(np.diff(input_rising)))
    if np.any(delays <= 0) or np.ptp(delays) > period / 2:
        raise BenchError(f"{name} does not move once on each rising edge of its input: its "
                         f"delays run from {delays.min() * 1e12:.0f} to "
                         f"{delays.max() * 1e12:.0f} ps")
    return np.searchsorted(transitions, output_rising)


def compared_bits(block, t, wave, lines, instants, expected, supply):
    """BitCheck of the lines sampled at the instants against expected[instant, line]."""
    expected = np.asarray(expected)
    if expected.shape != (len(instants), len(lines)):
        raise BenchError(f"{block}: {expected.shape} expected bits for {len(instants)} "
                         f"instants of {len(lines)} lines")
    low, high = supply * (0.5 - LINE_MARGIN), supply * (0.5 + LINE_MARGIN)
    misses = []
    for column, line in enumerate(lines):
        got = sampled_bits(t, wave[line], instants, low, high)
        for row in np.flatnonzero(got != expected[:, column]):
            seen = "undecided" if got[row] == UNDECIDED else str(got[row])
            misses.append((instants[row], f"{line} at {instants[row] * 1e9:.3f} ns: "
                                          f"{expected[row, column]} sent, {seen}"))
    bits = expected.size
    if bits < LEAST_BITS:
        raise BenchError(f"{block}: {bits} bits to compare, fewer than {LEAST_BITS}")
    return BitCheck(bits, len(misses), tuple(note for _, note in sorted(misses)))


def demux_bits(wave, supplies):
    """BitCheck of the four data c2c outputs, each word read at the next rising 2 GHz edge.

    demux14's outputs move on the rising edge of its 2 GHz clock, and each word is read at
    the next one, where the next word leaves, the latest instant at which a tree could take
    it. The edge that moved it is traced back through the clocks that made it, each to the
    latest edge before it of the clock above: the falling 4 GHz edge that the second div2
    turned into it, the falling 8 GHz edge that the first div2 turned into that, and the
    bench clock's falling crossing n behind clk_buf. That word carries bits n - 3 to n on q0
    to q3 (demux14 header), where bit k is the decision that the slicer launched after the
    bench clock's rising crossing k - 1.
    """
    vddl = supplies[1]
    lines = [f"v(d{i})" for i in range(DATA_CONVERTERS)]
    t = checked_wave(wave, ["clock2", "clock4", "clock8"] + lines)
    rising2 = rising_crossings(t, wave["clock2"], 0.0)
    falling4 = falling_crossings(t, wave["clock4"], 0.0)
    falling8 = falling_crossings(t, wave["clock8"], 0.0)
    instants = rising2[rising2 > CLOCK_DELAY + CML_SETTLE]
    moved = rising2[latest_before(rising2, instants, "the rising 2 GHz clock")]
    divided = falling4[latest_before(falling4, moved, "the falling 4 GHz clock")]
    divided = falling8[latest_before(falling8, divided, "the falling 8 GHz clock")]
    newest = np.floor((divided - CLOCK_DELAY) / CLOCK_PERIOD - 0.5).astype(int)
    sent = np.asarray(cml_sent())
    if newest.size and (newest.min() < DEMUX_BITS - 1 or newest.max() >= sent.size):
        raise BenchError(f"demux14: bits {newest.min() - DEMUX_BITS + 1} to {newest.max()} "
                         f"fall outside the {sent.size} sent")
    expected = sent[newest[:, None] - DEMUX_BITS + 1 + np.arange(DEMUX_BITS)[None, :]]
    return compared_bits("demux14", t, wave, lines, instants,
                         expected.reshape(len(instants), DEMUX_BITS), vddl)


def demux_delays(wave, supplies):
    """(shortest, longest) delay from a rising 2 GHz edge to the data c2c outputs' crossings
    of vddl/2 that it causes, after the settling time."""
    vddl = supplies[1]
    lines = [f"v(d{i})" for i in range(DATA_CONVERTERS)]
    t = checked_wave(wave, ["clock2"] + lines)
    rising2 = rising_crossings(t, wave["clock2"], 0.0)
    moves = np.sort(np.concatenate(
        [rising_crossings(t, wave[line], vddl / 2) for line in lines] +
        [falling_crossings(t, wave[line], vddl / 2) for line in lines]))
    moves = moves[moves > CLOCK_DELAY + CML_SETTLE]
    if moves.size == 0:
        raise BenchError("no data c2c output moves after the settling time")
    delays = moves - rising2[latest_before(rising2, moves, "the rising 2 GHz clock")]
    return float(delays.min()), float(delays.max())


def clock_converter_edges(wave, supplies):
    """Rising crossings of vddl/2 that the clock converter makes on the second div2's output
    after the settling time; the clock of every tree."""
    t = checked_wave(wave, ["v(ck2)"])
    edges = rising_crossings(t, wave["v(ck2)"], supplies[1] / 2)
    return int(np.count_nonzero(edges > CLOCK_DELAY + CML_SETTLE))


def clock_converter_delays(wave, supplies):
    """(shortest, longest) delay from the second div2's falling output, the clock converter's
    rising input, to its output's rising crossing of vddl/2, after the settling time."""
    t = checked_wave(wave, ["clock2", "v(ck2)"])
    edges = rising_crossings(t, wave["v(ck2)"], supplies[1] / 2)
    edges = edges[edges > CLOCK_DELAY + CML_SETTLE]
    if edges.size == 0:
        raise BenchError("the clock converter's output does not rise after the settling time")
    falling2 = falling_crossings(t, wave["clock2"], 0.0)
    delays = edges - falling2[latest_before(falling2, edges, "the falling 2 GHz clock")]
    return float(delays.min()), float(delays.max())


def retimed_bits(instants, launch=DATA_LAUNCH):
    """Sent index of the bit at the tree's input at each rising ck2; an edge within
    DATA_GUARD of a sent data edge leaves the bit to the deck's timing, which fails."""
    middle = cmos_first_edge(launch) + CLOCK_EDGE / 2
    position = (np.asarray(instants) - middle) / BIT
    index = np.floor(position).astype(int) + 1
    distance = np.abs(position - np.round(position)) * BIT
    if np.any(distance < DATA_GUARD):
        first = np.asarray(instants)[distance < DATA_GUARD][0]
        raise BenchError(f"deser18: the rising ck2 at {first * 1e9:.3f} ns lies within "
                         f"{DATA_GUARD * 1e12:.0f} ps of a data edge, so the deck does not "
                         "say which bit the tree takes")
    return index


def tree_bits(wave, supplies, launch=DATA_LAUNCH):
    """BitCheck of deser18's outputs, each word read at the falling ck250 after it moves.

    Each divider of deser_clk moves once on each rising edge of its input, so every rising
    ck250 is traced to the rising ck2 edge R that made it by counting edges. The word that it
    moves carries the bits retimed on ck2 edges R - 10 to R - 3 on q0 to q7 (deser18 header);
    only words whose bits were all retimed in the run are compared.
    """
    vddl = supplies[1]
    clocks = ["v(ck2)", "v(ck1g)", "v(ck500)", "v(ck250)"]
    lines = [f"v(q{i})" for i in range(TREE_OUTPUTS)]
    t = checked_wave(wave, clocks + lines)
    rising = {name: rising_crossings(t, wave[name], vddl / 2) for name in clocks}
    falling = {name: falling_crossings(t, wave[name], vddl / 2) for name in clocks}
    # Follow each rising ck250 back to its ck2 edge.
    edge = np.arange(rising["v(ck250)"].size)
    for above, below in reversed(list(zip(clocks[:-1], clocks[1:]))):
        edge = toggle_sources(rising[above], rising[below], falling[below], below[2:-1])[edge]
    launched = rising["v(ck250)"]
    after = np.searchsorted(falling["v(ck250)"], launched, side="right")
    keep = (edge >= TREE_EARLIEST) & (after < falling["v(ck250)"].size)
    instants = falling["v(ck250)"][after[keep]]
    retimed = retimed_bits(rising["v(ck2)"], launch)
    sent = np.asarray(cmos_sent())
    if retimed.max() >= sent.size or retimed.min() < 0:
        raise BenchError("deser18: a retimed bit falls outside the sent bits")
    expected = sent[retimed[edge[keep][:, None] - TREE_EARLIEST + np.arange(TREE_OUTPUTS)[None, :]]]
    return compared_bits("deser18", t, wave, lines, instants,
                         expected.reshape(len(instants), TREE_OUTPUTS), vddl)


def bit_failures(checks, clock_edges):
    """One line for each block that got a bit wrong or undecided, with its first misses, and
    one for a clock converter that does not clock the trees in the CML deck."""
    failures = [f"{block} got {check.wrong} of {check.bits} bits wrong or undecided: " +
                "; ".join(check.misses[:4]) for block, check in checks.items() if check.wrong]
    if clock_edges < CML_PERIODS - 1:
        failures.append(f"the clock c2c on the second div2's output rises {clock_edges} times "
                        f"after {(CLOCK_DELAY + CML_SETTLE) * 1e9:.2f} ns in the CML deck, "
                        f"fewer than {CML_PERIODS - 1}, so no tree is clocked")
    return failures


def header_supplies(header):
    """(vdd, vddl) of a corner header."""
    from benches.lane import header_supplies as supplies
    return supplies(header)


class DeckResults(NamedTuple):
    """What the two decks measured at one corner."""

    powers: dict        # watts per instance, by the names in BLOCKS
    dividers: tuple     # watts of the first and the second div2
    checks: dict        # BitCheck of demux14 (through its data c2c) and of deser18
    delays: tuple       # shortest and longest delay, 2 GHz edge to data c2c output
    clock_edges: int    # rising edges of the clock converter on the second div2 in the CML deck
    clock_delays: tuple  # shortest and longest delay, div2 output to clock converter output
    cpu: float          # CPU seconds of both decks


def run_decks(arguments, folder):
    """DeckResults of the CML and the CMOS deck at the corner of arguments.header. Raises
    BenchError when a deck fails, a block does not run or a waveform cannot be read; wrong
    and undecided bits are counted, not raised."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    runner.write_spiceinit(folder)
    supplies = header_supplies(arguments.header)
    say("CML deck: clk_buf, both div2, one demux14, four data c2c")
    before = runner.cpu_seconds()
    levels = isothermal_levels(folder, arguments.header, arguments.netlist)
    runner.run_deck(folder, "cml.cir", cml_deck(arguments.header, arguments.netlist, levels),
                    outputs=("cml.txt",))
    cml_cpu = runner.cpu_seconds() - before
    say(f"the CML deck took {cml_cpu:.0f} CPU s")
    wave = read_wrdata(folder / "cml.txt", CML_VECTORS)
    cml = cml_powers(wave, supplies)
    checks = {"demux14": demux_bits(wave, supplies)}
    delays = demux_delays(wave, supplies)
    clock_edges = clock_converter_edges(wave, supplies)
    # Leave a stuck converter to bit_failures, which names it.
    clock_delays = clock_converter_delays(wave, supplies) if clock_edges else ()
    say("CMOS deck: clock converter, deser_clk, one deser18, 24 tree clock loads")
    before = runner.cpu_seconds()
    # Launch the tree's data as late after the source's edge as the data c2c outputs came.
    launch = delays[1]
    runner.run_deck(folder, "cmos.cir", cmos_deck(arguments.header, arguments.netlist, launch),
                    outputs=("cmos.txt",))
    cmos_cpu = runner.cpu_seconds() - before
    say(f"the CMOS deck took {cmos_cpu:.0f} CPU s")
    wave = read_wrdata(folder / "cmos.txt", CMOS_VECTORS)
    cmos = cmos_powers(wave, supplies)
    checks["deser18"] = tree_bits(wave, supplies, launch)
    powers = {name: {**cml, **cmos}[name] for name in BLOCKS}
    say(f"div2 {cml['divider_a'] * 1e3:.3f} and {cml['divider_b'] * 1e3:.3f} mW")
    say("per instance: " + ", ".join(f"{name} {powers[name] * 1e3:.3f} mW" for name in BLOCKS))
    for block, check in checks.items():
        say(f"{block}: {check.bits} bits compared, {check.wrong} wrong or undecided")
    say(f"data c2c outputs move {delays[0] * 1e12:.0f} to {delays[1] * 1e12:.0f} ps after "
        f"the rising 2 GHz edge; the clock converter on the second div2 rises {clock_edges} times")
    if clock_delays:
        say(f"the clock converter's output rises {clock_delays[0] * 1e12:.0f} to "
            f"{clock_delays[1] * 1e12:.0f} ps after the second div2's output")
    return DeckResults(powers, (cml["divider_a"], cml["divider_b"]), checks, delays, clock_edges,
                       clock_delays, cml_cpu + cmos_cpu)


def block_powers(arguments, folder):
    """{div2, demux14, c2c, clock_c2c, deser_clk, deser18: watts per instance} at the
    corner of arguments.header, from the CML and the CMOS deck. Raises BenchError when a
    deck fails, a block does not run, or demux14 or deser18 hands on a wrong or undecided bit."""
    results = run_decks(arguments, folder)
    failures = bit_failures(results.checks, results.clock_edges)
    if failures:
        raise BenchError("; ".join(failures))
    return results.powers


def figures_of(results):
    """The figures that the command prints, by name: powers in mW and the bit counts."""
    figures = {f"{name}_mw": watts * 1e3 for name, watts in results.powers.items()}
    figures["div2_first_mw"], figures["div2_second_mw"] = (watts * 1e3 for watts in results.dividers)
    for block, check in results.checks.items():
        figures[f"{block}_bits"] = check.bits
        figures[f"{block}_wrong"] = check.wrong
    figures["demux14_c2c_delay_min_ps"], figures["demux14_c2c_delay_max_ps"] = (
        delay * 1e12 for delay in results.delays)
    figures["clock_c2c_cml_edges"] = results.clock_edges
    if results.clock_delays:
        figures["clock_c2c_delay_min_ps"], figures["clock_c2c_delay_max_ps"] = (
            delay * 1e12 for delay in results.clock_delays)
    figures["deser_cpu_s"] = results.cpu
    return figures


def main():
    arguments = runner.checked_arguments(runner.bench_arguments(__doc__))
    started = time.time()
    say(f"corner {arguments.corner}")
    results = run_decks(arguments, arguments.out)
    runner.report("deser_power", figures_of(results), [], started)
    failures = bit_failures(results.checks, results.clock_edges)
    if failures:
        raise BenchError("; ".join(failures))


if __name__ == "__main__":
    runner.guarded("deser_power", main)
