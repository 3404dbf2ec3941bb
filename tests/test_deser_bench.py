"""Deser bench measurement and deck tests."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import deser  # noqa: E402
from benches.runner import BenchError  # noqa: E402

FRONT_CELLS = ("rx_term", "iir", "iir_delay", "sbuf", "slicer", "clk_buf", "bias", "bias_local",
               "decap")
PS = 1e-12
NS = 1e-9


def ramps(edges, start, stop, step, low=-1.0, high=1.0, edge=2 * PS, first=None):
    """(t, v) of a waveform that toggles at each edge with linear edges, starting low or high."""
    t = np.arange(start, stop, step)
    level = low if first is None else first
    v = np.full(t.size, level)
    for at in edges:
        other = high if level == low else low
        fraction = np.clip((t - (at - edge / 2)) / edge, 0, 1)
        v = np.where(t >= at - edge / 2, level + (other - level) * fraction, v)
        level = other
    return t, v


def test_crossings_both_directions():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([-1.0, 1.0, -1.0, 1.0])
    assert deser.crossings(t, v, 0.0, rising=True).tolist() == [0.5, 2.5]
    assert deser.crossings(t, v, 0.0, rising=False).tolist() == [1.5]
    assert deser.crossings(t, 2 * v + 1, 2.0, rising=True).tolist() == pytest.approx([0.75, 2.75])


def test_mean_power_on_uneven_points():
    t = np.array([0.0, 1.0, 3.0, 4.0])
    p = np.array([0.0, 2.0, 2.0, 0.0])
    print("means:", deser.mean_power(t, p, 0, 4), deser.mean_power(t, p, 1, 3),
          deser.mean_power(t, p, 0.5, 3.5))
    assert deser.mean_power(t, p, 0.0, 4.0) == pytest.approx(1.5)
    assert deser.mean_power(t, p, 1.0, 3.0) == pytest.approx(2.0)
    assert deser.mean_power(t, p, 0.5, 3.5) == pytest.approx(5.5 / 3)


def test_mean_power_window_outside_fails():
    with pytest.raises(ValueError, match="outside"):
        deser.mean_power(np.array([0.0, 1.0]), np.array([1.0, 1.0]), 0.5, 2.0)


def latch_clock(periods=12):
    """Differential ck8 with rising crossings at n 125 ps and falling ones 62.5 ps later."""
    edges = []
    for n in range(periods):
        edges += [n * 125 * PS, n * 125 * PS + 62.5 * PS]
    return ramps(edges, -20 * PS, periods * 125 * PS, 0.25 * PS, edge=10 * PS)


@pytest.mark.parametrize("arrivals_after, expected", [((20, 12, 25), 12), ((12, 25, 20), 12),
                                                      ((20, -5, 30), -5)])
def test_hold_margin_from_the_closing_edge(arrivals_after, expected):
    t, clock = latch_clock()
    closing = [(n * 125 + 62.5) * PS for n in (2, 4, 6)]
    edges = [c + a * PS for c, a in zip(closing, arrivals_after)]
    _, data = ramps(edges, -20 * PS, 12 * 125 * PS, 0.25 * PS, edge=6 * PS)
    margin = deser.hold_margin(t, data, clock, 0, 1 * NS)
    print(f"arrivals {arrivals_after} ps after closing: margin {margin / PS:.2f} ps")
    assert margin == pytest.approx(expected * PS, abs=0.2 * PS)


def test_hold_margin_needs_a_crossing():
    t, clock = latch_clock()
    with pytest.raises(ValueError, match="never crosses"):
        deser.hold_margin(t, np.ones(t.size), clock, 0, 1 * NS)


def word_clock_and_lines(delays, late=4.35 * NS, words=4):
    """ck125 rising at n 8 ns, and lines changing delay after each rising edge and late after."""
    step = 0.01 * NS
    clock_edges = [n * 4 * NS for n in range(2 * words)]
    t, clock = ramps(clock_edges, -1 * NS, 2 * words * 4 * NS, step, low=0.0, high=1.2,
                     edge=0.05 * NS)
    lines = []
    for delay in delays:
        edges = sorted([n * 8 * NS + delay for n in range(words)] +
                       [n * 8 * NS + late for n in range(words)])
        lines.append(ramps(edges, -1 * NS, 2 * words * 4 * NS, step, low=0.0, high=1.2,
                           edge=0.05 * NS)[1])
    return t, clock, lines


@pytest.mark.parametrize("delays", [(0.30 * NS, 0.45 * NS), (0.45 * NS, 0.30 * NS)])
def test_output_delays_from_the_rising_edge(delays):
    t, clock, lines = word_clock_and_lines(delays)
    earliest, latest = deser.output_delays(t, clock, lines, 1.2, 0, 30 * NS)
    print(f"delays {delays}: earliest {earliest / NS:.3f} ns, latest {latest / NS:.3f} ns")
    assert earliest == pytest.approx(0.30 * NS, abs=0.01 * NS)
    assert latest == pytest.approx(0.45 * NS, abs=0.01 * NS)


def test_output_delays_need_a_change():
    t, clock, _ = word_clock_and_lines((0.3 * NS,))
    with pytest.raises(ValueError, match="no tree output changes"):
        deser.output_delays(t, clock, [np.zeros(t.size)], 1.2, 0, 30 * NS)


def test_words_and_stop_time():
    assert len(deser.used_lines()) == 64
    assert deser.words_to_run(256) == 4
    assert deser.words_to_run(257) == 5
    assert deser.words_to_run(32) == 1
    with pytest.raises(ValueError):
        deser.words_to_run(0)
    # Chain fill, the first word, four compared and one of divider phase
    assert deser.stop_time(4) == pytest.approx(deser.DATA_START + 12 * NS + 6 * 4 * NS)


def test_data_source_levels_and_edges(tmp_path):
    bits = np.array([1, 1, 0, 1, 0, 0])
    deser.write_data_source(tmp_path, bits)
    text = (tmp_path / "datap.spice").read_text()
    points = np.array([[float(v) for v in line[1:].split()] for line in text.splitlines()
                       if re.match(r"^\+ \d", line)])
    print(points)
    assert "dc 0.000000e+00" in text
    # Each line idles at datacm until the first bit, then swings a quarter of the swing about
    # it; the next edge is at bit 2's start.
    assert points[0].tolist() == [0.0, 0.0]
    assert points[1].tolist() == pytest.approx([deser.DATA_START - deser.DATA_EDGE / 2, 0.0])
    assert points[2].tolist() == pytest.approx([deser.DATA_START + deser.DATA_EDGE / 2,
                                                deser.DATA_SWING / 4])
    assert points[3, 0] == pytest.approx(deser.DATA_START + 2 * deser.UNIT_INTERVAL
                                         - deser.DATA_EDGE / 2)
    assert points[4].tolist() == pytest.approx([deser.DATA_START + 2 * deser.UNIT_INTERVAL
                                                + deser.DATA_EDGE / 2, -deser.DATA_SWING / 4])
    negative = (tmp_path / "datan.spice").read_text()
    assert "-5.000000e-02" in negative and "+ 0.000000000e+00 0.000000e+00" in negative


def test_deck_holds_the_chain_and_its_loads(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((ROOT / "circuits" / f"{cell}.spice").read_text()
                               for cell in FRONT_CELLS)
                       + (ROOT / "tests" / "cases" / "deser_cells.spice").read_text())
    deck = deser.deck_text(tmp_path / "header.spice", netlist, 30 * NS)
    cells = {}
    for line in re.sub(r"\n\+", " ", deck).splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            cell = [word for word in words if "=" not in word][-1]
            cells[cell] = cells.get(cell, 0) + 1
    print(cells)
    assert cells["div2"] == 2
    assert cells["demux14"] == 2
    assert cells["c2c"] == 8
    assert cells["c2c_clock"] == 1
    assert cells["deser_clk"] == 1
    assert cells["deser18"] == 8
    assert cells["slicer"] == 7
    assert cells["demux14_clock_load"] == 5
    assert cells["deser18_clock_load"] == 17
    assert cells["next_input"] == 5
    # Every block type on its own supply, the clock loads apart
    assert re.search(r"^xdiv2_first ckdp ckdn clock4p clock4n ibclk vcc_div2 0 div2$", deck, re.M)
    assert re.search(r"^xc2c_clock clock2p clock2n clock2g ibclk vcc_clock_c2c vddl_clock_c2c 0 "
                     r"c2c_clock$",
                     deck, re.M)
    assert re.search(r"^\.nodeset v\(xc2c_clock\.xreceiver\.stage1\)=\{vddl\} .* v\(clock2g\)=0$",
                     deck, re.M)
    assert re.search(r"^xdemux14_load0 ckdp ckdn clock4p clock4n clock2p clock2n ib vcc_loads 0 "
                     r"demux14_clock_load$", deck, re.M)
    # Slicer 4's slot 1 output 3 is line 139; slicer 1 feeds lines 32 to 63.
    assert re.search(r"^xdeser18_4_1 c4_1 clock2g ck1g ck500 ck250 line136 line137 line138 line139", deck,
                     re.M)
    assert "Cw_line63 line63 0" in deck and "Cw_line159 line159 0" in deck
    assert "Cw_line64 " not in deck
    assert "heated_op" in deck
    # The divided clocks keep off the clock tree's slicer branches, ck0p to ck3n.
    tree = re.search(r"^xclock .*$", deck, re.M).group(0).split()
    chain = deck[deck.index("* dividers"):]
    assert not any(re.search(rf"\b{net}\b", chain) for net in tree[3:11])


def test_deck_without_a_cell_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((ROOT / "circuits" / f"{cell}.spice").read_text()
                               for cell in FRONT_CELLS))
    with pytest.raises(BenchError):
        deser.deck_text(tmp_path / "header.spice", netlist, 30 * NS)


def test_clock_load_from_the_cell_file(tmp_path):
    (tmp_path / "demux14.spice").write_text(
        "* CML demux\n.subckt demux14 dp dn\nr1 dp dn 1\n.ends demux14\n"
        ".subckt demux14_clock_load ck8p ck8n ib vcc gnd\nc1 ck8p gnd 1f\n.ends demux14_clock_load\n")
    text = deser.clock_load_text(".subckt demux14 dp dn\n.ends\n", "demux14", tmp_path)
    assert text.splitlines()[1:] == [".subckt demux14_clock_load ck8p ck8n ib vcc gnd",
                                     "c1 ck8p gnd 1f", ".ends demux14_clock_load"]
    assert deser.clock_load_text(".subckt demux14_clock_load a b\n.ends\n", "demux14",
                                 tmp_path) == ""
    with pytest.raises(BenchError, match="no subcircuit"):
        (tmp_path / "deser18.spice").write_text(".subckt deser18 d\n.ends\n")
        deser.clock_load_text("", "deser18", tmp_path)
    with pytest.raises(BenchError, match="no deser_clk_clock_load"):
        deser.clock_load_text("", "deser_clk", tmp_path)


def test_clock_load_with_a_strange_port_fails():
    with pytest.raises(BenchError, match="port data"):
        deser.clock_load_nets({"ck8p": "ckdp"}, ["ck8p", "data", "vcc"], "xload")


def test_powers_per_instance():
    """Each supply's mean power shared over its block's instances in the deck."""
    t = np.linspace(0, 20 * NS, 2001)
    wave = {"time": t}
    for n, name in enumerate(deser.SUPPLIES):
        wave[f"power_{name}"] = np.full(t.size, 1e-3 * (n + 1))
    # A pulse outside the window must not count.
    wave["power_div2"] = np.where(t < 2 * NS, 1.0, wave["power_div2"])
    powers = deser.powers_of(wave, np.array([4 * NS, 8 * NS, 12 * NS, 16 * NS]))
    level = {name: 1e-3 * (n + 1) for n, name in enumerate(deser.SUPPLIES)}
    print({block: f"{value * 1e3:.4f} mW" for block, value in powers.items()})
    assert set(powers) == {"div2", "demux14", "c2c", "clock_c2c", "deser_clk", "deser18"}
    assert powers["div2"] == pytest.approx(level["div2"] / 2)
    assert powers["demux14"] == pytest.approx(level["demux14"] / 2)
    assert powers["c2c"] == pytest.approx((level["c2c"] + level["c2c_low"]) / 8)
    assert powers["clock_c2c"] == pytest.approx(level["clock_c2c"] + level["clock_c2c_low"])
    assert powers["deser_clk"] == pytest.approx(level["deser_clk"])
    assert powers["deser18"] == pytest.approx(level["deser18"] / 8)
