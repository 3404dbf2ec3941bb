"""Deser block power from short runs.

Two short decks at the corner's models give each deser block's power per instance at its
own rate (Delquar architecture, Benches and sign-off). The CML deck runs the bench clock
into clk_buf, both div2, one demux14 on 8 Gb/s data and its four data c2c. The CMOS deck
runs the clock c2c into deser_clk, one full deser18 on 2 Gb/s data and 24 deser18 clock
loads. Each block type has its own supply source, and each power is the mean of its
current over whole periods, times its supply.
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import runner  # noqa: E402
from benches.runner import BenchError  # noqa: E402
from measure.waveform import read_wrdata  # noqa: E402

BLOCKS = ("div2", "demux14", "c2c", "clock_c2c", "deser_clk", "deser18")
CELLS = ("div2", "demux14", "c2c", "deser_clk", "deser18")
# Cells whose clock-load subcircuits the decks instance
LOADED_CELLS = ("demux14", "deser18")
SEED = 0x5A

# CML deck
CLOCK_PERIOD = runner.CLOCK_PERIOD          # 8 GHz bench clock
CLOCK_AMPLITUDE = 0.25                      # per line, open circuit, as the lane's
CLOCK_DELAY = 100e-12                       # first rising zero crossing
CLOCK_PATH = 16e-12                         # bench clock to ckd through clk_buf
SLICER_DELAY = 25e-12                       # slicer clock to output, estimate
SLICER_SWING = 0.31                         # slicer output, 250 ohm load at 1.25 mA
SLICER_OHM = 250
DATA_EDGE = 20e-12
DIVIDED_PERIOD = 4 * CLOCK_PERIOD           # 2 GHz
CML_SETTLE = 2.1e-9                         # after the clock starts
CML_PERIODS = 4                             # whole 2 GHz periods averaged
CML_STEP = 2e-12

# CMOS deck
WORD = 4e-9                                 # one 250 MHz word, one ck250 period
BIT = 0.5e-9                                # 2 Gb/s into deser18
CLOCK_SWING = 0.3                           # per line; the CML deck's div2 gives 0.27 V at tt
CLOCK_OHM = 250                             # div2's load as the source
CLOCK_EDGE = 30e-12
CLOCK_START = 0.25e-9
DATA_LAUNCH = 100e-12                       # demux14 and data c2c after the falling ck2
DATA_OHM = 100                              # data c2c output stage
CLOCK_WIRE = 150e-15                        # each shared clock net across 25 trees
OUTPUT_LOAD = 20e-15                        # wire and one cell input, estimate
CLOCK_LOADS = 24                            # trees that load the clocks only
CMOS_SETTLE_WORDS = 2                       # the tree's outputs follow two words late
CMOS_WORDS = 1
CMOS_STEP = 5e-12

DATA_CONVERTERS = 4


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
    clock-load subcircuits of those it holds, which signoff leaves out because no cell uses them."""
    from benches.deser import clock_load_text

    original = Path(netlist).read_text()
    text = original.lower()
    lines = []
    for cell in CELLS:
        if f".subckt {cell} " not in text:
            lines.append(f".include {ROOT}/circuits/{cell}.spice")
        elif cell in LOADED_CELLS:
            lines.append(clock_load_text(original, cell).rstrip("\n"))
    return "\n".join(line for line in lines if line)


def cml_stop():
    return CLOCK_DELAY + CML_SETTLE + CML_PERIODS * DIVIDED_PERIOD + 20e-12


def cml_deck(header, netlist):
    """Bench clock into clk_buf, both div2, one demux14 and its four data c2c."""
    stop = cml_stop()
    count = int(stop / CLOCK_PERIOD) + 2
    bits = prbs7(count)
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
* clock c2c as the second divider's load; its power comes from the CMOS deck
xclock_converter c2gn c2gp ck2 ibclk vcc vddl 0 c2c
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
save i(vdivider_a) i(vdivider_b) i(vdemux) i(vconverter) i(vconverter_low) v(c2gp) v(c2gn) {" ".join(f"v(d{i})" for i in range(DATA_CONVERTERS))}
tran {CML_STEP:.0e} {stop:.4e} 0 {CML_STEP:.0e}
let divider_a = -i(vdivider_a)
let divider_b = -i(vdivider_b)
let demux = -i(vdemux)
let converter_vcc = -i(vconverter)
let converter_vddl = -i(vconverter_low)
let clock2 = v(c2gp) - v(c2gn)
wrdata cml.txt divider_a divider_b demux converter_vcc converter_vddl clock2 {" ".join(f"v(d{i})" for i in range(DATA_CONVERTERS))}
quit
.endc
.end
"""


CML_VECTORS = ("divider_a", "divider_b", "demux", "converter_vcc", "converter_vddl", "clock2") + \
    tuple(f"v(d{i})" for i in range(DATA_CONVERTERS))


def cmos_stop():
    return CLOCK_START + (CMOS_SETTLE_WORDS + CMOS_WORDS) * WORD + 20e-12


def cmos_deck(header, netlist):
    """Clock c2c into deser_clk, one full deser18 and 24 deser18 clock loads."""
    stop = cmos_stop()
    periods = int(stop / BIT) + 2
    # The clock c2c takes inp on ckn, so ck2 rises as the source's true line falls.
    clock_bits = [1] + [0, 1] * periods
    high, low = "{vdd}", f"{{vdd - {CLOCK_SWING}}}"
    true_clock = pair_points(clock_bits, CLOCK_START, BIT / 2, CLOCK_EDGE, high, low)
    false_clock = pair_points([1 - b for b in clock_bits], CLOCK_START, BIT / 2, CLOCK_EDGE,
                              high, low)
    # Change the data after ck2 falls, so that it is steady at the rising ck2.
    bits = prbs7(int(stop / BIT) + 2, seed=0x2B)
    data = pair_points(bits, CLOCK_START + BIT / 2 + DATA_LAUNCH, BIT, CLOCK_EDGE,
                       "{vddl}", "0")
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

* 2 GHz clock from the second div2's level and load
vclock_p clock_source_p 0 pwl({pwl_text(true_clock)})
vclock_n clock_source_n 0 pwl({pwl_text(false_clock)})
rclock_p clock_source_p c2gp {CLOCK_OHM}
rclock_n clock_source_n c2gn {CLOCK_OHM}
cw_c2gp c2gp 0 15f
cw_c2gn c2gn 0 15f
xclock_converter c2gn c2gp ck2 ibclk clock_converter_vcc clock_converter_vddl 0 c2c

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
save i(vclock_converter) i(vclock_converter_low) i(vdivider) i(vtree) v(ck250) {outputs}
tran {CMOS_STEP:.0e} {stop:.4e} 0 {CMOS_STEP:.0e}
let converter_vcc = -i(vclock_converter)
let converter_vddl = -i(vclock_converter_low)
let divider = -i(vdivider)
let tree = -i(vtree)
wrdata cmos.txt converter_vcc converter_vddl divider tree v(ck250) {" ".join(f"v(q{i})" for i in range(8))}
quit
.endc
.end
"""


CMOS_VECTORS = ("converter_vcc", "converter_vddl", "divider", "tree", "v(ck250)") + \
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
    return {"clock_c2c": drawn("the clock c2c vcc", mean("converter_vcc"), vdd) +
            drawn("the clock c2c vddl", mean("converter_vddl"), vddl),
            "deser_clk": drawn("deser_clk", mean("divider"), vddl),
            "deser18": drawn("deser18", mean("tree"), vddl)}


def header_supplies(header):
    """(vdd, vddl) of a corner header."""
    from benches.lane import header_supplies as supplies
    return supplies(header)


def block_powers(arguments, folder):
    """{div2, demux14, c2c, clock_c2c, deser_clk, deser18: watts per instance} at the
    corner of arguments.header, from the CML and the CMOS deck. Raises BenchError when a
    deck fails or a block does not run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    runner.write_spiceinit(folder)
    supplies = header_supplies(arguments.header)
    say("CML deck: clk_buf, both div2, one demux14, four data c2c")
    before = runner.cpu_seconds()
    runner.run_deck(folder, "cml.cir", cml_deck(arguments.header, arguments.netlist),
                    outputs=("cml.txt",))
    cml_cpu = runner.cpu_seconds() - before
    say(f"the CML deck took {cml_cpu:.0f} CPU s")
    cml = cml_powers(read_wrdata(folder / "cml.txt", CML_VECTORS), supplies)
    say("CMOS deck: clock c2c, deser_clk, one deser18, 24 tree clock loads")
    before = runner.cpu_seconds()
    runner.run_deck(folder, "cmos.cir", cmos_deck(arguments.header, arguments.netlist),
                    outputs=("cmos.txt",))
    cmos_cpu = runner.cpu_seconds() - before
    say(f"the CMOS deck took {cmos_cpu:.0f} CPU s")
    cmos = cmos_powers(read_wrdata(folder / "cmos.txt", CMOS_VECTORS), supplies)
    powers = {name: {**cml, **cmos}[name] for name in BLOCKS}
    say(f"div2 {cml['divider_a'] * 1e3:.3f} and {cml['divider_b'] * 1e3:.3f} mW")
    say("per instance: " + ", ".join(f"{name} {powers[name] * 1e3:.3f} mW" for name in BLOCKS))
    return powers
