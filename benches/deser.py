#!/usr/bin/env python3
"""Deserialiser chain bench."""

import math
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import runner  # noqa: E402
from benches.frontend import afe_instance, afe_instances, instance, subckt_ports  # noqa: E402
from measure import deser_order, pam4, pwl, waveform  # noqa: E402

BENCH = "deser"
UNIT_INTERVAL = runner.UNIT_INTERVAL
CLOCK_PERIOD = runner.CLOCK_PERIOD
WORD_PERIOD = deser_order.WORD_SYMBOLS * UNIT_INTERVAL
CK125_PERIOD = 2 * WORD_PERIOD

# Bench clock amplitude as the lane's, per line open circuit
CLOCK_AMPLITUDE = 0.25
# Put the bench clock's rising crossing 25 ps into each even bit at the source, about the bit's
# centre at the slicers: sbuf delays the data about 15 ps, and the slicers sample 1 to 6 ps
# after the crossing at the clock pins (blocks bench, sampling instant).
CLOCK_DELAY = 25e-12 + UNIT_INTERVAL / 2

# Binary PRBS7 at 16 Gb/s into both slicer buffers, 50 ohm a line
DATA_START = 0.1e-9
DATA_EDGE = 20e-12
DATA_SWING = 0.2            # V differential at the sbuf input, each line +-50 mV
# The summer's common mode sat 0.54 to 0.58 V under vcc in the blocks bench's main pulse at
# the three corners (CI run of 2155e3b); sbuf sets the slicer input's own from there.
DATA_BELOW_VCC = 0.56
# Cap the time step at 4 ps, as the blocks bench's pulse decks do: at 2 ps the cap set the
# median step of a 3 ns run at tt, and the chain's 3,900 MOS devices make every step dear.
MAX_STEP = 4e-12

# Slicers of the front end that carry data into a demux14: the phase-0 and phase-1 middle
# slicers, both at DAC code 0. The others decide too and load their outputs as the lane does.
SLICERS = 7
DESER_SLICERS = (1, 4)
PHASE1_SLICER = 4

# Instances in the slice and in this deck (second review S5)
SLICE_DEMUX14 = 7
SLICE_DESER18 = 25
SLICE_C2C = 25              # 24 data lines and the error line; the clock's c2c is apart
SLOTS = deser_order.SLOTS
DECK_DEMUX14 = len(DESER_SLICERS)
DECK_DESER18 = DECK_DEMUX14 * SLOTS
DECK_C2C = DECK_DEMUX14 * SLOTS

# Words: the chain holds about two words from the slicer to the tree outputs (two 1:2
# levels, c2c, eight bits gathered and handed on at the next 250 MHz edge), so the first
# word is read once 12 ns of data have gone in, and the run holds one word more than it
# compares, since the dividers start in any phase.
CHAIN_FILL = 12e-9
MIN_BITS = 256

# Each block type's own supply, by port: (source, rail parameter, node)
SUPPLIES = {
    "front": ("vfront", "vdd", "vcc"),
    "front_low": ("vfront_low", "vddl", "vddl"),
    "div2": ("vdiv2", "vdd", "vcc_div2"),
    "demux14": ("vdemux14", "vdd", "vcc_demux14"),
    "c2c": ("vc2c", "vdd", "vcc_c2c"),
    "c2c_low": ("vc2c_low", "vddl", "vddl_c2c"),
    "clock_c2c": ("vclock_c2c", "vdd", "vcc_clock_c2c"),
    "clock_c2c_low": ("vclock_c2c_low", "vddl", "vddl_clock_c2c"),
    "deser_clk": ("vdeser_clk", "vddl", "vddl_deser_clk"),
    "deser18": ("vdeser18", "vddl", "vddl_deser18"),
    "loads": ("vloads", "vdd", "vcc_loads"),
    "loads_low": ("vloads_low", "vddl", "vddl_loads"),
}
# Per-instance power of each block type: its supplies and its instances in the deck
POWER_BLOCKS = {
    "div2": (("div2",), 2),
    "demux14": (("demux14",), DECK_DEMUX14),
    "c2c": (("c2c", "c2c_low"), DECK_C2C),
    "clock_c2c": (("clock_c2c", "clock_c2c_low"), 1),
    "deser_clk": (("deser_clk",), 1),
    "deser18": (("deser18",), DECK_DESER18),
}

# Wire load estimates of the chain's shared nets, at 0.2 fF/um a line as rx_afe estimates
# its routes, and the logic's inputs from the kit's typical standard-cell library
WIRES = (
    ("ck8", ("ckdp", "ckdn"), "60f", "spine past the seven demux14, 300 um"),
    ("clock4", ("clock4p", "clock4n"), "60f",
     "spine past the seven demux14 and the second div2, 300 um"),
    ("clock2", ("clock2p", "clock2n"), "60f",
     "spine past the seven demux14 and the clock c2c, 300 um"),
    ("clock2g", ("clock2g",), "100f", "along the 25 trees and deser_clk, 500 um"),
    ("ck1g", ("ck1g",), "100f", "along the 25 trees, 500 um"),
    ("ck500", ("ck500",), "100f", "along the 25 trees, 500 um"),
    ("ck250", ("ck250",), "117f", "along the 25 trees, 500 um, and the logic's clock250 root "
     "(buf_16 input, 17 fF)"),
    ("ck125", ("ck125",), "57f", "to the logic's clock root, 200 um, and its buf_16 input, 17 fF"),
)
# Each tree output into the logic's 2:1 stage: 100 um and one flip-flop's D input (1.55 fF)
LINE_LOAD = "21.6f"

# Solve every operating point by ngspice's transient op alone, 200 ns in 1 ns steps, which
# settles the data bias line's 40 ns ramp; in 2 ns steps it failed at tt. With the bench
# clock at its common mode a divider has no stable point: plain Newton, gmin and source
# stepping all failed on the front end with both div2 at tt, and the transient op ends at
# the divider's balanced point. That op takes each source's value at time 0, not its dc
# value, so the sources start balanced.
OPERATING_POINT_BY_TRANSIENT = "optran 0 0 0 1n 200n 0"

LOW_SUPPLY_MARGIN = 0.2     # of vddl either side of its middle, undecided between


def say(text):
    runner.say(BENCH, text)


# Deck

def used_lines():
    """Data lines that the deck carries, in the order of its waveform columns."""
    return [line for k in DESER_SLICERS for line in deser_order.slicer_lines(k)]


def words_to_run(bits):
    """Words compared after the first to reach at least bits."""
    if bits < 1:
        raise ValueError(f"a run compares at least one bit, not {bits}")
    return math.ceil(bits / (len(used_lines())))


def stop_time(compared_words):
    """End of the transient: the chain filled, the first word, the compared ones and one
    word of divider phase."""
    return DATA_START + CHAIN_FILL + (compared_words + 2) * WORD_PERIOD


def data_bits(stop):
    """PRBS7 bits that the source sends before stop."""
    return pam4.prbs7(int((stop - DATA_START) / UNIT_INTERVAL) + 2)


def write_data_source(folder, bits):
    """Both lines of the binary PRBS7 source about datacm, at zero differential until the first
    bit, so that every operating point, the transient's own too, solves balanced."""
    levels = np.where(np.asarray(bits) > 0, 1.0, -1.0) * DATA_SWING / 2
    points = [(0.0, 0.0), (DATA_START - DATA_EDGE / 2, 0.0),
              (DATA_START + DATA_EDGE / 2, levels[0])]
    for k in range(1, levels.size):
        if levels[k] != levels[k - 1]:
            boundary = DATA_START + k * UNIT_INTERVAL
            points += [(boundary - DATA_EDGE / 2, levels[k - 1]),
                       (boundary + DATA_EDGE / 2, levels[k])]
    points.append((DATA_START + levels.size * UNIT_INTERVAL, levels[-1]))
    points = np.array(points)
    for side, sign in (("p", 1.0), ("n", -1.0)):
        # The source is open circuit into sbuf's bases, so each line carries half the swing.
        half = np.column_stack([points[:, 0], sign * points[:, 1] / 2 + 0.0])
        pwl.write_pwl_source(folder / f"data{side}.spice", f"vdata{side}", f"data{side}_source",
                             "datacm", half, dc=0.0)


def cell_subcircuit_text(netlist_text, cell, name, folder=ROOT / "circuits"):
    """Subcircuit name from the netlist or else from the cell's own file.

    Signoff writes a cell and the subcircuits that it uses, so a subcircuit that the cell
    does not use, such as its clock load or c2c_clock, may be missing from the netlist.
    """
    if name in subckt_ports(netlist_text):
        return ""
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise runner.BenchError(f"no {name} in the netlist and no {path}")
    found = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*$", path.read_text(),
                      re.M | re.S | re.I)
    if not found:
        raise runner.BenchError(f"{path.name} holds no subcircuit {name}")
    return f"* {name} from {path.name}\n{found.group(0)}\n"


def clock_load_text(netlist_text, cell, folder=ROOT / "circuits"):
    """The cell's clock-load subcircuit, from the netlist or else from the cell's own file."""
    return cell_subcircuit_text(netlist_text, cell, f"{cell}_clock_load", folder)


def converter_nodeset(instance, out):
    """A .nodeset that puts a clock converter's inverters on one side.

    With the bench clock at its common mode each div2 rests balanced, and so does the clock
    converter's receiver, which leaves all four inverters at their trip points. Newton, gmin
    and source stepping then fail on the first heated round at tt. Any consistent side
    serves, since the transient leaves it on the first divider edge.
    """
    return (f".nodeset v({instance}.xreceiver.stage1)={{vddl}} v({instance}.xreceiver.stage2)=0 "
            f"v({instance}.xreceiver.stage3)={{vddl}} v({out})=0")


def clock_load_nets(cell_nets, load_ports, name):
    """Nets of a clock-load instance: each of its ports on the net of the cell's port of that
    name, with its supplies on the loads' own."""
    rails = {"vcc": SUPPLIES["loads"][2], "vddl": SUPPLIES["loads_low"][2], "gnd": "0"}
    nets = {}
    for port in load_ports:
        if port in rails:
            nets[port] = rails[port]
        elif port in cell_nets:
            nets[port] = cell_nets[port]
        else:
            raise runner.BenchError(f"{name} has a port {port} that its cell has not")
    return nets


def chain_lines(ports):
    """div2, demux14, c2c, deser_clk and deser18 instances, the clock loads of the instances
    that the deck leaves out, and the wire and logic loads."""
    needed = ["div2", "demux14", "c2c", "c2c_clock", "deser_clk", "deser18",
              "demux14_clock_load", "deser18_clock_load"]
    missing = [cell for cell in needed if cell not in ports]
    if missing:
        raise runner.BenchError(f"the netlist has no subckt {', '.join(missing)}")
    rail = {name: node for name, (_, _, node) in SUPPLIES.items()}
    lines = ["* dividers, 8 to 4 and 4 to 2 GHz, on the clock group"]
    dividers = (("xdiv2_first", ("ckd", "clock4")), ("xdiv2_second", ("clock4", "clock2")))
    for name, (inp, out) in dividers:
        lines.append(instance(name, "div2", {"ckp": f"{inp}p", "ckn": f"{inp}n",
                                             "qp": f"{out}p", "qn": f"{out}n", "ib": "ibclk",
                                             "vcc": rail["div2"], "gnd": "0"}, ports))

    # The clock tree's slicer branches own the nets ck0p to ck3n, so the divided clocks
    # take other names.
    clocks = {"ck8p": "ckdp", "ck8n": "ckdn", "ck4p": "clock4p", "ck4n": "clock4n",
              "ck2p": "clock2p", "ck2n": "clock2n"}
    tree_clocks = {"ck2": "clock2g", "ck1g": "ck1g", "ck500": "ck500", "ck250": "ck250"}
    lines.append("* one demux14 a slicer, each slot through a c2c into a deser18")
    for k in DESER_SLICERS:
        nets = {"dp": f"q{k}p", "dn": f"q{k}n", "ib": "ib", "vcc": rail["demux14"], "gnd": "0"}
        nets.update(clocks)
        nets.update({f"q{j}{side}": f"m{k}_{j}{side}" for j in range(SLOTS) for side in "pn"})
        lines.append(instance(f"xdemux14_{k}", "demux14", nets, ports))
        for j in range(SLOTS):
            lines.append(instance(f"xc2c_{k}_{j}", "c2c",
                                  {"inp": f"m{k}_{j}p", "inn": f"m{k}_{j}n", "out": f"c{k}_{j}",
                                   "ib": "ib", "vcc": rail["c2c"], "vddl": rail["c2c_low"],
                                   "gnd": "0"}, ports))
            nets = {"d": f"c{k}_{j}", "vddl": rail["deser18"], "gnd": "0"}
            nets.update(tree_clocks)
            nets.update({f"q{i}": f"line{deser_order.line_index(k, j, i)}"
                         for i in range(deser_order.TREE_OUTPUTS)})
            lines.append(instance(f"xdeser18_{k}_{j}", "deser18", nets, ports))

    lines.append("* the 2 GHz clock through its own converter into deser_clk, on the clock group")
    lines.append(instance("xc2c_clock", "c2c_clock",
                          {"inp": "clock2p", "inn": "clock2n", "out": "clock2g", "ib": "ibclk",
                           "vcc": rail["clock_c2c"], "vddl": rail["clock_c2c_low"], "gnd": "0"},
                          ports))
    lines.append(converter_nodeset("xc2c_clock", "clock2g"))
    lines.append(instance("xdeser_clk", "deser_clk",
                          {"ck2": "clock2g", "ck1g": "ck1g", "ck500": "ck500", "ck250": "ck250",
                           "ck125": "ck125", "vddl": rail["deser_clk"], "gnd": "0"}, ports))

    lines.append("* clock loads of the instances left out (second review S5)")
    demux_nets = dict(clocks, ib="ib")
    for n in range(SLICE_DEMUX14 - DECK_DEMUX14):
        name = f"xdemux14_load{n}"
        lines.append(instance(name, "demux14_clock_load",
                              clock_load_nets(demux_nets, ports["demux14_clock_load"], name),
                              ports))
    for n in range(SLICE_DESER18 - DECK_DESER18):
        name = f"xdeser18_load{n}"
        lines.append(instance(name, "deser18_clock_load",
                              clock_load_nets(tree_clocks, ports["deser18_clock_load"], name),
                              ports))

    lines.append("* wire load estimates")
    for route, nets, value, about in WIRES:
        for net in nets:
            lines.append(f"Cw_{route}_{net} {net} 0 {value} $ {about}")
    lines.append("* the logic's inputs, 100 um and one flip-flop's D input each")
    lines += [f"Cw_line{line} line{line} 0 {LINE_LOAD}" for line in used_lines()]
    return lines


def front_lines(ports):
    """Bias, decap, both slicer buffers, the clock tree and all seven slicers at DAC code 0,
    wired as rx_afe wires them; the slicers that feed no demux14 here drive next_input."""
    instances = afe_instances(ports)
    lines = [afe_instance(name, instances, ports) for name in ("xbias", "xdecap", "xsbuf0",
                                                                "xsbuf1", "xclock")]
    for k in range(SLICERS):
        name = f"xslicer{k}"
        if name not in instances:
            raise runner.BenchError(f"the front end has no instance {name}")
        _, nets = instances[name]
        codes = {port: "0" for port in nets if re.fullmatch(r"dac\d", port)}
        lines.append(afe_instance(name, instances, ports, codes))
        if k not in DESER_SLICERS:
            lines.append(f"xnext{k} {nets['qp']} {nets['qn']} vcc 0 next_input wire=15f")
    return lines


def supply_lines():
    return [f"{source} {node} 0 {{{rail}}}" for source, rail, node in SUPPLIES.values()]


def deck_text(header, netlist, stop):
    """The chain from the bench clock and data sources to the tree outputs, as one deck.

    The heated operating point solves with the data at zero differential and the clock at
    its common mode, and the transient starts from the sources' waveforms.
    """
    netlist_text = Path(netlist).read_text()
    loads = (clock_load_text(netlist_text, "demux14") + clock_load_text(netlist_text, "deser18") +
             cell_subcircuit_text(netlist_text, "c2c", "c2c_clock"))
    ports = subckt_ports(netlist_text + "\n" + loads)
    clock_p = f"dc 0 sin(0 {CLOCK_AMPLITUDE} {1 / CLOCK_PERIOD:.6e} {CLOCK_DELAY:.4e} 0 0)"
    clock_n = f"dc 0 sin(0 {-CLOCK_AMPLITUDE} {1 / CLOCK_PERIOD:.6e} {CLOCK_DELAY:.4e} 0 0)"
    lines = used_lines()
    powers = [f"let power_{name} = -v({node}) * i({source})"
              for name, (source, _, node) in SUPPLIES.items()]
    vectors = (["hold_data", "hold_clock", "ck125", "ck250", "low"] +
               [f"power_{name}" for name in SUPPLIES] + [f"line{line}" for line in lines])
    saves = (["v(q4p)", "v(q4n)", "v(ckdp)", "v(ckdn)", "v(ck125)", "v(ck250)", "v(vddl_deser18)"]
             + [f"v({node})" for _, _, node in SUPPLIES.values()]
             + [f"i({source})" for source, _, _ in SUPPLIES.values()]
             + [f"v(line{line})" for line in lines])
    control = [OPERATING_POINT_BY_TRANSIENT, "heated_op", "save " + " ".join(saves),
               f"tran {MAX_STEP:.1e} {stop:.4e} 0 {MAX_STEP:.1e}",
               f"let hold_data = v(q{PHASE1_SLICER}p) - v(q{PHASE1_SLICER}n)",
               "let hold_clock = v(ckdp) - v(ckdn)",
               "let low = v(vddl_deser18)"] + powers
    control += ["wrdata deser.txt " + " ".join(vectors)]
    return "\n".join([
        "* Delquar deser bench",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/benches/lane/loads.spice",
        loads,
        "* supplies, one a block type so that each block's power is its own current",
        *supply_lines(),
        "",
        "* bench clock about the die rail, 50 ohm a line, as the blocks bench's sampling deck",
        "* Couple no capacitor: its 5 us with 50 ohm would outlast the transient op.",
        f"vckp ckp_source vcc {clock_p}",
        f"vckn ckn_source vcc {clock_n}",
        "rckp ckp_source ckinp 50",
        "rckn ckn_source ckinn 50",
        "",
        "* binary PRBS7 at 16 Gb/s into both slicer buffers, 50 ohm a line, at the summer's level",
        f"vdata_cm datacm 0 dc {{vdd - {DATA_BELOW_VCC}}}",
        ".include datap.spice",
        ".include datan.spice",
        "rdatap datap_source yp 50",
        "rdatan datan_source yn 50",
        "",
        "* front end",
        *front_lines(subckt_ports(netlist_text)),
        "",
        *chain_lines(ports),
        "",
        ".control",
        *control,
        "quit",
        ".endc",
        ".end",
        "",
    ])


# Measurements

def crossings(t, values, level, rising):
    """Interpolated instants at which values crosses level in one direction."""
    t, values = np.asarray(t, dtype=float), np.asarray(values, dtype=float)
    above = values > level
    index = np.flatnonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def mean_power(t, power, start, stop):
    """Mean of a power waveform from start to stop, by the trapezoidal rule on its own points."""
    t, power = np.asarray(t, dtype=float), np.asarray(power, dtype=float)
    if not (t[0] <= start < stop <= t[-1]):
        raise ValueError(f"window {start:.4g} to {stop:.4g} s is outside the waveform")
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[np.interp(start, t, power)], power[inside],
                             [np.interp(stop, t, power)]])
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(times)) / (stop - start))


def hold_margin(t, data, clock, start, stop):
    """Smallest time from the retiming latch's closing edge to the next phase-1 bit at its input.

    The latch closes on the falling crossing of its clock, the edge that launches the next
    phase-1 bit, so each crossing of the slicer's output is paired with the closing edge
    nearest to it, and its margin is the crossing less that edge: the slicer's clock-to-output
    less the clock skew to the latch. Only crossings from start to stop count.
    """
    closing = crossings(t, clock, 0.0, rising=False)
    arrivals = np.concatenate([crossings(t, data, 0.0, True), crossings(t, data, 0.0, False)])
    arrivals = np.sort(arrivals[(arrivals >= start) & (arrivals <= stop)])
    if arrivals.size == 0:
        raise ValueError("the phase-1 slicer's output never crosses in the window")
    if closing.size < 2:
        raise ValueError("the latch clock has fewer than two closing edges")
    index = np.clip(np.searchsorted(closing, arrivals), 1, closing.size - 1)
    before, after = closing[index - 1], closing[index]
    nearest = np.where(arrivals - before <= after - arrivals, before, after)
    if np.any(np.abs(arrivals - nearest) > CLOCK_PERIOD):
        raise ValueError("a crossing of the slicer's output has no closing edge within a period")
    return float(np.min(arrivals - nearest))


def output_delays(t, clock, outputs, supply, start, stop):
    """(earliest, latest) delay from a rising edge of ck125 to a tree output's change after it.

    Only changes within half a ck125 period of their edge count, those that the rising edge
    launches; each is read at the middle of the supply.
    """
    level = supply / 2
    edges = crossings(t, clock, level, rising=True)
    delays = []
    for values in outputs:
        changes = np.concatenate([crossings(t, values, level, True),
                                  crossings(t, values, level, False)])
        changes = changes[(changes >= start) & (changes <= stop)]
        index = np.searchsorted(edges, changes) - 1
        kept = index >= 0
        delay = changes[kept] - edges[index[kept]]
        delays.append(delay[delay < CK125_PERIOD / 2])
    delays = np.concatenate(delays) if delays else np.array([])
    if delays.size == 0:
        raise ValueError("no tree output changes after a rising edge of ck125 in the window")
    return float(np.min(delays)), float(np.max(delays))


# Run

def run_chain(header, netlist, folder, bits):
    """Run the deck for at least bits compared bits; returns (comparison, waveform, instants)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    runner.write_spiceinit(folder)
    compared_words = words_to_run(bits)
    stop = stop_time(compared_words)
    sent = data_bits(stop)
    write_data_source(folder, sent)
    deck = deck_text(header, netlist, stop)
    say(f"transient of {stop * 1e9:.1f} ns, {sent.size} bits sent, {compared_words} words "
        "compared after the first")
    runner.run_deck(folder, "deser.sp", deck, outputs=("deser.txt",))

    names = (["hold_data", "hold_clock", "ck125", "ck250", "low"] +
             [f"power_{name}" for name in SUPPLIES] + [f"line{line}" for line in used_lines()])
    wave = waveform.read_wrdata(folder / "deser.txt", names)
    supply = float(np.median(wave["low"]))
    words, instants = deser_order.words_of(wave, used_lines(), "ck250", supply,
                                           DATA_START + CHAIN_FILL, LOW_SUPPLY_MARGIN)
    if words.shape[0] < compared_words + 1:
        raise runner.BenchError(f"the run holds {words.shape[0]} words after the chain filled, "
                                f"not {compared_words + 1}")
    words, instants = words[:compared_words + 1], instants[:compared_words + 1]
    try:
        comparison = deser_order.compare(words, used_lines(), sent)
    except ValueError as error:
        raise runner.BenchError(f"tree outputs against the sent bits: {error}") from None
    say(f"word rotation at sent bit {comparison.offset}, {comparison.first_word_errors} of the "
        f"first word's {len(used_lines())} bits missed there")
    return comparison, wave, instants


def powers_of(wave, instants):
    """Per-instance power in watts of each block type over the compared words."""
    start, stop = instants[0], instants[-1]
    powers = {}
    for block, (supplies, count) in POWER_BLOCKS.items():
        total = sum(mean_power(wave["time"], wave[f"power_{name}"], start, stop)
                    for name in supplies)
        powers[block] = total / count
    return powers


def block_powers(arguments, folder, bits):
    """{block: power per instance in watts} of div2, demux14, c2c, clock_c2c, deser_clk and
    deser18 from a short run of the chain with bits compared bits.

    Raises BenchError when the run fails, compares fewer bits or finds a wrong one.
    """
    comparison, wave, instants = run_chain(arguments.header, arguments.netlist, folder, bits)
    if comparison.bits < bits or comparison.errors:
        raise runner.BenchError(f"the deser run compared {comparison.bits} bits with "
                                f"{comparison.errors} wrong, against {bits} with none")
    return powers_of(wave, instants)


def main():
    parser = runner.bench_arguments(__doc__)
    arguments = runner.checked_arguments(parser)
    started = time.time()
    say(f"corner {arguments.corner}: slicers {' and '.join(map(str, DESER_SLICERS))} through "
        "demux14, c2c and deser18")
    comparison, wave, instants = run_chain(arguments.header, arguments.netlist, arguments.out,
                                           MIN_BITS)
    t = wave["time"]
    start, stop = instants[0] - WORD_PERIOD, instants[-1]
    powers = powers_of(wave, instants)
    margin = hold_margin(t, wave["hold_data"], wave["hold_clock"], start, stop)
    supply = float(np.median(wave["low"]))
    outputs = [wave[f"line{line}"] for line in used_lines()]
    earliest, latest = output_delays(t, wave["ck125"], outputs, supply, start, stop)
    figures = {"bits": comparison.bits, "errors": comparison.errors}
    figures.update({f"power_{block}_w": value for block, value in powers.items()})
    figures.update({"hold_margin_ps": margin * 1e12, "output_delay_min_ns": earliest * 1e9,
                    "output_delay_max_ns": latest * 1e9})
    notes = [f"{comparison.bits} bits compared, {comparison.errors} wrong",
             "per-instance power " + ", ".join(f"{block} {value * 1e3:.2f} mW"
                                               for block, value in powers.items())]
    runner.report(BENCH, figures, notes, started)


if __name__ == "__main__":
    runner.guarded(BENCH, main)
