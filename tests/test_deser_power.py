"""Deser power bench tests."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import deser_power  # noqa: E402
from benches.runner import BenchError  # noqa: E402
from measure.waveform import read_wrdata  # noqa: E402

CASES = ROOT / "tests" / "cases" / "deser_power"
SUPPLIES = (2.5, 1.2)


def square(t, period, high, low, delay=0.0):
    """A square wave with sharp edges, high in the first half of each period."""
    phase = ((t - delay) / period) % 1.0
    return np.where(phase < 0.5, high, low)


def test_mean_of_a_sine_over_whole_periods():
    print("3 mA plus a 2 mA sine at 2 GHz over four whole periods is 3 mA")
    t = np.linspace(0, 4e-9, 8001)
    current = 3e-3 + 2e-3 * np.sin(2 * np.pi * 2e9 * t)
    mean = deser_power.whole_period_mean(t, current, 1e-9, 0.5e-9, 4)
    assert mean == pytest.approx(3e-3, rel=1e-4)


def test_mean_of_a_square_catches_a_factor_of_two():
    print("1 mA for the first half of each period and none after is 0.5 mA")
    t = np.linspace(0, 6e-9, 60001)
    current = square(t, 1e-9, 1e-3, 0.0)
    mean = deser_power.whole_period_mean(t, current, 1e-9, 1e-9, 3)
    assert mean == pytest.approx(0.5e-3, rel=2e-3)


def test_mean_depends_on_the_window_start():
    print("a window that starts half a period later reads the same over whole periods")
    t = np.linspace(0, 6e-9, 60001)
    current = square(t, 1e-9, 2e-3, 1e-3)
    early = deser_power.whole_period_mean(t, current, 1e-9, 1e-9, 2)
    late = deser_power.whole_period_mean(t, current, 1.5e-9, 1e-9, 2)
    assert early == pytest.approx(late, rel=2e-3) == pytest.approx(1.5e-3, rel=2e-3)


@pytest.mark.parametrize("start, period, count", [
    (1e-9, 1e-9, 1.5), (1e-9, 1e-9, 0), (1e-9, 0.0, 2), (5e-9, 1e-9, 2), (-1e-9, 1e-9, 2)])
def test_mean_refuses_a_window_of_no_whole_periods(start, period, count):
    print(f"window from {start} s of {count} periods of {period} s must fail")
    t = np.linspace(0, 6e-9, 601)
    with pytest.raises(BenchError):
        deser_power.whole_period_mean(t, np.ones_like(t), start, period, count)


def test_mean_refuses_a_broken_waveform():
    print("a value that is not a number and times that go back must fail")
    t = np.linspace(0, 6e-9, 601)
    values = np.ones_like(t)
    values[100] = np.nan
    with pytest.raises(BenchError):
        deser_power.whole_period_mean(t, values, 1e-9, 1e-9, 2)
    with pytest.raises(BenchError):
        deser_power.whole_period_mean(t[::-1], np.ones_like(t), 1e-9, 1e-9, 2)
    with pytest.raises(BenchError):
        deser_power.whole_period_mean(t, np.ones(10), 1e-9, 1e-9, 2)


def test_pair_points_put_each_edge_at_its_bit():
    print("bits 0 1 1 0 from 1 ns, one a ns: rise at 1 ns, fall at 3 ns")
    points = deser_power.pair_points([0, 1, 1, 0], 1e-9, 1e-9, 0.1e-9, "H", "L")
    expected = [(0.0, "L"), (1e-9, "L"), (1.1e-9, "H"), (3e-9, "H"), (3.1e-9, "L")]
    assert [level for _, level in points] == [level for _, level in expected]
    assert [time for time, _ in points] == pytest.approx([time for time, _ in expected], abs=1e-15)


def cml_wave(divider_a=1.8e-3, divider_b=1.6e-3, clock_swing=0.25):
    t = np.linspace(0, deser_power.cml_stop(), 20001)
    wave = {"time": t, "divider_a": np.full_like(t, divider_a),
            "divider_b": np.full_like(t, divider_b),
            "demux": 4e-3 + square(t, 0.5e-9, 1e-3, -1e-3),
            "converter_vcc": np.full_like(t, 1.2e-3), "converter_vddl": np.full_like(t, 2.4e-3),
            "clock2": clock_swing * np.sin(2 * np.pi * 2e9 * t)}
    for i in range(deser_power.DATA_CONVERTERS):
        wave[f"v(d{i})"] = square(t, 1e-9 * (i + 1), 1.2, 0.0)
    return wave


def test_cml_powers_from_known_currents():
    print("div2 1.8 and 1.6 mA, demux14 4 mA, four c2c 1.2 mA vcc and 2.4 mA vddl")
    powers = deser_power.cml_powers(cml_wave(), SUPPLIES)
    assert powers["divider_a"] == pytest.approx(2.5 * 1.8e-3, rel=1e-6)
    assert powers["divider_b"] == pytest.approx(2.5 * 1.6e-3, rel=1e-6)
    assert powers["div2"] == pytest.approx(2.5 * 1.7e-3, rel=1e-6)
    assert powers["demux14"] == pytest.approx(2.5 * 4e-3, rel=2e-3)
    assert powers["c2c"] == pytest.approx((2.5 * 1.2e-3 + 1.2 * 2.4e-3) / 4, rel=1e-6)


def test_cml_powers_in_the_other_order():
    print("the dividers' currents swapped swap their powers")
    powers = deser_power.cml_powers(cml_wave(1.6e-3, 1.8e-3), SUPPLIES)
    assert powers["divider_a"] == pytest.approx(2.5 * 1.6e-3, rel=1e-6)
    assert powers["divider_b"] == pytest.approx(2.5 * 1.8e-3, rel=1e-6)


def test_cml_powers_fail_on_a_stopped_clock_or_a_returned_current():
    print("a flat 2 GHz clock and a divider that returns current must fail")
    with pytest.raises(BenchError, match="2 GHz clock"):
        deser_power.cml_powers(cml_wave(clock_swing=0.0), SUPPLIES)
    with pytest.raises(BenchError, match="div2"):
        deser_power.cml_powers(cml_wave(divider_b=-1e-3), SUPPLIES)
    wave = cml_wave()
    wave["v(d2)"] = np.zeros_like(wave["time"])
    with pytest.raises(BenchError, match="data line 2"):
        deser_power.cml_powers(wave, SUPPLIES)


def cmos_wave(tree=0.2e-3, outputs=True):
    t = np.linspace(0, deser_power.cmos_stop(), 20001)
    wave = {"time": t, "converter_vcc": np.full_like(t, 0.3e-3),
            "converter_vddl": 1.5e-3 + square(t, 0.5e-9, 1e-3, -1e-3),
            "divider": np.full_like(t, 0.7e-3), "tree": np.full_like(t, tree),
            "v(ck250)": square(t, 4e-9, 1.2, 0.0)}
    for i in range(8):
        wave[f"v(q{i})"] = square(t, 8e-9, 1.2, 0.0, 0.5e-9) if outputs else np.zeros_like(t)
    return wave


def test_cmos_powers_from_known_currents():
    print("clock c2c 0.3 mA vcc and 1.5 mA vddl, deser_clk 0.7 mA, deser18 0.2 mA")
    powers = deser_power.cmos_powers(cmos_wave(), SUPPLIES)
    assert powers["clock_c2c"] == pytest.approx(2.5 * 0.3e-3 + 1.2 * 1.5e-3, rel=2e-3)
    assert powers["deser_clk"] == pytest.approx(1.2 * 0.7e-3, rel=1e-6)
    assert powers["deser18"] == pytest.approx(1.2 * 0.2e-3, rel=1e-6)


def test_clock_converter_may_leave_its_vcc_unused():
    print("a clock converter with no vcc draw is its vddl power; one that returns vcc fails")
    wave = cmos_wave()
    wave["converter_vcc"] = np.full_like(wave["time"], -0.4e-6)
    powers = deser_power.cmos_powers(wave, SUPPLIES)
    assert powers["clock_c2c"] == pytest.approx(1.2 * 1.5e-3, rel=2e-3)
    wave["converter_vcc"] = np.full_like(wave["time"], -3e-6)
    with pytest.raises(BenchError, match="clock converter vcc"):
        deser_power.cmos_powers(wave, SUPPLIES)


@pytest.mark.parametrize("current, watts", [(0.3e-3, 0.75e-3), (0.0, 0.0), (-0.5e-6, 0.0)])
def test_drawn_if_any_known_answers(current, watts):
    print(f"{current * 1e3} mA on 2.5 V is {watts * 1e3} mW")
    assert deser_power.drawn_if_any("rail", current, 2.5) == pytest.approx(watts, abs=1e-12)


@pytest.mark.parametrize("current", [-2e-6, float("nan"), float("inf")])
def test_drawn_if_any_refuses_a_return_or_no_number(current):
    print(f"{current} A on an unused rail must fail")
    with pytest.raises(BenchError):
        deser_power.drawn_if_any("rail", current, 2.5)


def test_cmos_powers_fail_on_still_outputs_or_no_draw():
    print("a tree whose outputs never change, or that draws nothing, must fail")
    with pytest.raises(BenchError, match="output"):
        deser_power.cmos_powers(cmos_wave(outputs=False), SUPPLIES)
    with pytest.raises(BenchError, match="deser18"):
        deser_power.cmos_powers(cmos_wave(tree=0.0), SUPPLIES)


def test_missing_or_garbled_outputs_fail(tmp_path):
    print("a missing, garbled or short wrdata file must fail to read")
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "cml.txt", deser_power.CML_VECTORS)
    for name in ("garbled.txt", "short_row.txt"):
        with pytest.raises(ValueError):
            read_wrdata(CASES / name, ("first", "second"))
    with pytest.raises(KeyError):
        deser_power.cml_powers({"time": np.linspace(0, 1e-8, 11)}, SUPPLIES)


def test_decks_hold_one_supply_a_block_and_the_clock_polarity(tmp_path):
    print("each block type on its own source, the clock c2c on inp=ckn, cells included once")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt div2 ckp ckn qp qn ib vcc gnd\n.ends div2\n")
    cml = deser_power.cml_deck("header.spice", netlist)
    cmos = deser_power.cmos_deck("header.spice", netlist)
    for source in ("vdivider_a divider_a_vcc", "vdivider_b divider_b_vcc", "vdemux demux_vcc",
                   "vconverter converter_vcc", "vconverter_low converter_vddl"):
        assert f"\n{source} 0 " in cml
    for source in ("vclock_converter clock_converter_vcc", "vdivider divider_vddl",
                   "vtree tree_vddl", "vloads loads_vddl"):
        assert f"\n{source} 0 " in cmos
    assert "xclock_converter c2gn c2gp ck2 " in cml and "xclock_converter c2gn c2gp ck2 " in cmos
    # The clock converter takes div2's output levels in both decks.
    assert re.search(r"^xclock_converter .* c2c_clock$", cml, re.M)
    assert re.search(r"^xclock_converter .* c2c_clock$", cmos, re.M)
    assert re.search(r"^xdivider_output slave_p slave_n c2gp c2gn \S+ vcc 0 div2_output$", cmos, re.M)
    assert re.search(r"^rclock_p clock_source_p slave_p ", cmos, re.M)
    # The balanced clock converter of the CML deck starts on one side, alternating by stage.
    nodeset = next(line for line in cml.splitlines() if line.startswith(".nodeset"))
    levels = dict(re.findall(r"v\(([^)]+)\)=(\S+)", nodeset))
    assert levels == {"xclock_converter.xreceiver.stage1": "{vddl}",
                      "xclock_converter.xreceiver.stage2": "0",
                      "xclock_converter.xreceiver.stage3": "{vddl}", "ck2": "0"}
    assert "circuits/div2.spice" not in cml and "circuits/demux14.spice" in cml
    assert cmos.count("deser18_clock_load") == deser_power.CLOCK_LOADS


def test_clock_loads_join_a_netlist_that_holds_their_cells(tmp_path):
    print("signoff's netlist holds demux14 and deser18 but not their clock loads")
    from benches import deser_power
    cells = "".join(f".subckt {cell} a b\n.ends {cell}\n" for cell in deser_power.CELLS)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cells)
    text = deser_power.cell_includes(netlist)
    assert ".include" not in text
    assert ".subckt demux14_clock_load" in text and ".subckt deser18_clock_load" in text
    assert ".subckt div2_clock_load" not in text
    assert ".subckt c2c_clock " in text and ".subckt c2c " not in text


def test_missing_cells_are_included_whole(tmp_path):
    print("a netlist without the deser cells takes their files")
    from benches import deser_power
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt slicer a b\n.ends slicer\n")
    text = deser_power.cell_includes(netlist)
    assert text.count(".include") == len(deser_power.CELLS)
    assert "demux14_clock_load" not in text


# Bit checks

def cml_bits_wave(shift=0, swap=None, delay=300e-12):
    """Clocks of ideal dividers and data c2c outputs that carry the words demux14 gives.

    ckd crosses 22 ps after the bench clock, and each div2 moves 30 ps after the falling edge
    of its input. The first rising 2 GHz edge then comes from the bench clock's falling
    crossing 1, so the j-th word holds bits 4j - 2 to 4j + 1; shift moves every line that
    many bits later in the sent stream, and swap exchanges two lines.
    """
    period = deser_power.CLOCK_PERIOD
    t = np.arange(0, deser_power.cml_stop(), 0.5e-12)
    rising8 = deser_power.CLOCK_DELAY + 22e-12
    rising4 = rising8 + period / 2 + 30e-12
    rising2 = rising4 + period + 30e-12
    wave = {"time": t,
            "clock8": 0.25 * np.sin(2 * np.pi * (t - rising8) / period),
            "clock4": 0.25 * np.sin(2 * np.pi * (t - rising4) / (2 * period)),
            "clock2": 0.25 * np.sin(2 * np.pi * (t - rising2) / (4 * period))}
    sent = np.array(deser_power.cml_sent())
    word = np.maximum(np.floor((t - rising2 - delay) / (4 * period)).astype(int), 1)
    lines = [sent[4 * word - 2 + i - shift] * 1.2 for i in range(4)]
    if swap:
        lines[swap[0]], lines[swap[1]] = lines[swap[1]], lines[swap[0]]
    for i in range(4):
        wave[f"v(d{i})"] = lines[i]
    wave["v(ck2)"] = 0.6 + 0.6 * np.sin(2 * np.pi * (t - rising2 - 400e-12) / (4 * period))
    return wave


def test_demux_bits_known_answer():
    print("four words of four bits, each the sent bits 4j - 2 to 4j + 1, all right")
    check = deser_power.demux_bits(cml_bits_wave(), SUPPLIES)
    assert (check.bits, check.wrong) == (16, 0)


def test_demux_bits_catch_a_latency_error():
    print("every line one bit late in the sent stream must give wrong bits")
    check = deser_power.demux_bits(cml_bits_wave(shift=1), SUPPLIES)
    assert check.bits == 16 and check.wrong >= 4
    assert "sent" in check.misses[0]


def test_demux_bits_catch_swapped_lines():
    print("d1 and d2 exchanged must give wrong bits, and so must d0 and d3")
    for pair in ((1, 2), (0, 3)):
        check = deser_power.demux_bits(cml_bits_wave(swap=pair), SUPPLIES)
        assert check.wrong >= 2, pair


def test_demux_bits_fail_on_a_garbled_or_missing_waveform():
    print("a flat 4 GHz clock, a value that is not a number and a missing line must fail")
    wave = cml_bits_wave()
    wave["clock4"] = np.zeros_like(wave["time"])
    with pytest.raises(BenchError, match="4 GHz"):
        deser_power.demux_bits(wave, SUPPLIES)
    wave = cml_bits_wave()
    wave["v(d3)"] = wave["v(d3)"].copy()
    wave["v(d3)"][5000] = np.nan
    with pytest.raises(BenchError, match="d3"):
        deser_power.demux_bits(wave, SUPPLIES)
    wave = cml_bits_wave()
    del wave["v(d1)"]
    with pytest.raises(KeyError):
        deser_power.demux_bits(wave, SUPPLIES)


def test_undecided_lines_count_as_wrong():
    print("a line held at the middle of vddl is undecided on every word")
    wave = cml_bits_wave()
    wave["v(d2)"] = np.full_like(wave["time"], 0.6)
    check = deser_power.demux_bits(wave, SUPPLIES)
    assert check.wrong == 4 and all("undecided" in miss for miss in check.misses)


def test_demux_delays_in_both_orders():
    print("d0 300 ps and d1 to d3 340 ps after the 2 GHz edge, then the other way round")
    fast, slow = cml_bits_wave(delay=300e-12), cml_bits_wave(delay=340e-12)
    wave = dict(slow, **{"v(d0)": fast["v(d0)"]})
    shortest, longest = deser_power.demux_delays(wave, SUPPLIES)
    assert shortest == pytest.approx(300e-12, abs=2e-12)
    assert longest == pytest.approx(340e-12, abs=2e-12)
    wave = dict(fast, **{"v(d0)": slow["v(d0)"]})
    assert deser_power.demux_delays(wave, SUPPLIES) == pytest.approx((300e-12, 340e-12), abs=2e-12)


def test_clock_converter_edges_and_failures():
    print("a toggling clock c2c counts its rising edges; a stuck one fails the decks")
    wave = cml_bits_wave()
    assert deser_power.clock_converter_edges(wave, SUPPLIES) == 4
    wave["v(ck2)"] = np.full_like(wave["time"], 1.2)
    edges = deser_power.clock_converter_edges(wave, SUPPLIES)
    assert edges == 0
    checks = {"demux14": deser_power.BitCheck(16, 0, ()),
              "deser18": deser_power.BitCheck(8, 1, ("v(q3) at 9.000 ns: 1 sent, 0",))}
    failures = deser_power.bit_failures(checks, edges)
    assert len(failures) == 2 and "deser18 got 1 of 8" in failures[0] and "clock c2c" in failures[1]
    assert deser_power.bit_failures({"demux14": checks["demux14"]}, 4) == []


def clock_converter_wave(delays):
    """cml_bits_wave with ck2 rising each delay in turn after the 2 GHz clock falls."""
    wave = cml_bits_wave()
    t = wave["time"]
    falling2 = deser_power.falling_crossings(t, wave["clock2"], 0.0)
    rising = falling2 + np.resize(delays, falling2.size)
    rising = rising[rising < t[-1]]
    wave["v(ck2)"] = square_edges(t, rising, rising[:-1] + 100e-12)
    return wave


def test_clock_converter_delay_known_answer():
    print("ck2 rises 150 ps after the 2 GHz clock falls, not 400 ps after it rises")
    shortest, longest = deser_power.clock_converter_delays(cml_bits_wave(), SUPPLIES)
    assert shortest == pytest.approx(150e-12, abs=2e-12)
    assert longest == pytest.approx(150e-12, abs=2e-12)


def test_clock_converter_delays_in_both_orders():
    print("ck2 120 and 180 ps after the falling 2 GHz clock in turn, then the other way round")
    for delays in ([120e-12, 180e-12], [180e-12, 120e-12]):
        found = deser_power.clock_converter_delays(clock_converter_wave(delays), SUPPLIES)
        assert found == pytest.approx((120e-12, 180e-12), abs=2e-12)


def test_clock_converter_delays_fail_on_a_stuck_or_missing_output():
    print("a converter output that never rises, or no output at all, must fail")
    wave = cml_bits_wave()
    wave["v(ck2)"] = np.full_like(wave["time"], 1.2)
    with pytest.raises(BenchError, match="does not rise"):
        deser_power.clock_converter_delays(wave, SUPPLIES)
    del wave["v(ck2)"]
    with pytest.raises(KeyError):
        deser_power.clock_converter_delays(wave, SUPPLIES)


def square_edges(t, rising, falling, start_high=False):
    """A 0 to 1.2 V line with sharp edges at the given instants."""
    level = np.full(t.shape, 1.2 if start_high else 0.0)
    for moment in np.sort(np.concatenate([rising, falling])):
        level = np.where(t >= moment, 1.2 if moment in rising else 0.0, level)
    return level


def cmos_bits_wave(delay=150e-12, shift=0, swap=None, skip=False):
    """Tree clocks from ideal toggles and deser18 outputs that carry the word the tree gives.

    ck2 rises delay after each source edge, ck1g toggles 300 ps after each rising ck2, ck500
    200 ps after each rising ck1g and ck250 200 ps after each rising ck500, so ck250 rises at
    ck2 edges 0, 8 and 16. At a 150 ps delay ck2 edge m retimes bit m, and the word moved at
    edge 16 holds bits 6 to 13. skip drops ck500's third transition.
    """
    bit = deser_power.BIT
    t = np.arange(0, deser_power.cmos_stop(), 1e-12)
    edges = deser_power.CLOCK_START + delay + bit * np.arange(int(deser_power.cmos_stop() / bit))
    edges = edges[edges < t[-1] - bit]
    wave = {"time": t, "v(ck2)": square_edges(t, edges, edges + bit / 2)}
    ck1g = edges + 300e-12
    wave["v(ck1g)"] = square_edges(t, ck1g[0::2], ck1g[1::2])
    ck500 = ck1g[0::2] + 200e-12
    rising500, falling500 = ck500[0::2], ck500[1::2]
    if skip:
        falling500 = np.delete(falling500, 1)
    wave["v(ck500)"] = square_edges(t, rising500, falling500)
    ck250 = ck500[0::2] + 200e-12
    wave["v(ck250)"] = square_edges(t, ck250[0::2], ck250[1::2])
    sent = np.array(deser_power.cmos_sent())
    moved = ck250[0::2][2] + 100e-12
    lines = [np.where(t >= moved, sent[6 + i + shift], 0) * 1.2 for i in range(8)]
    if swap:
        lines[swap[0]], lines[swap[1]] = lines[swap[1]], lines[swap[0]]
    for i in range(8):
        wave[f"v(q{i})"] = lines[i]
    return wave


def test_tree_bits_known_answer():
    print("the word moved at ck2 edge 16 holds bits 6 to 13, all right")
    check = deser_power.tree_bits(cmos_bits_wave(), SUPPLIES)
    assert (check.bits, check.wrong) == (8, 0)


def test_tree_bits_catch_a_latency_error():
    print("outputs one bit later in the sent stream, bits 7 to 14, must give wrong bits")
    check = deser_power.tree_bits(cmos_bits_wave(shift=1), SUPPLIES)
    assert check.wrong >= 2


def test_tree_bits_catch_swapped_lines():
    print("two outputs that carry unequal bits, exchanged, must give two wrong bits")
    sent = deser_power.cmos_sent()
    pair = next((i, i + 1) for i in range(7) if sent[6 + i] != sent[7 + i])
    check = deser_power.tree_bits(cmos_bits_wave(swap=pair), SUPPLIES)
    assert check.wrong == 2


def test_tree_bits_fail_on_a_missed_toggle_a_missing_line_or_a_marginal_deck():
    print("a ck500 toggle missed, a missing output and ck2 on a data edge must fail")
    # The missed toggle leaves ck250 with more moves than ck500 has rising edges.
    with pytest.raises(BenchError, match="rising edges of its input"):
        deser_power.tree_bits(cmos_bits_wave(skip=True), SUPPLIES)
    wave = cmos_bits_wave()
    del wave["v(q5)"]
    with pytest.raises(KeyError):
        deser_power.tree_bits(wave, SUPPLIES)
    with pytest.raises(BenchError, match="data edge"):
        deser_power.tree_bits(cmos_bits_wave(delay=360e-12), SUPPLIES)


def test_figures_hold_every_summary_line_of_the_crossed_corners():
    print("the command prints every figure that the crossed-corner summary reads")
    from benches import crossed_corners
    results = deser_power.DeckResults(
        {name: 1e-3 for name in deser_power.BLOCKS}, (4.4e-3, 4.5e-3),
        {"demux14": deser_power.BitCheck(16, 0, ()), "deser18": deser_power.BitCheck(8, 0, ())},
        (300e-12, 320e-12), 4, (140e-12, 150e-12), 54.0)
    figures = deser_power.figures_of(results)
    assert set(crossed_corners.SUMMARY["deser"]) <= set(figures)
    assert figures["div2_first_mw"] == pytest.approx(4.4) and figures["div2_second_mw"] == pytest.approx(4.5)
    assert figures["demux14_bits"] == 16 and figures["deser18_wrong"] == 0
    assert figures["clock_c2c_delay_min_ps"] == pytest.approx(140)
    assert figures["clock_c2c_delay_max_ps"] == pytest.approx(150)


def test_the_data_launch_follows_the_measured_delay(tmp_path):
    print("a 310 ps launch moves the CMOS deck's data edges and the retime guard with them")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt div2 ckp ckn qp qn ib vcc gnd\n.ends div2\n")
    late = deser_power.cmos_deck("header.spice", netlist, 310e-12)
    first = deser_power.cmos_first_edge(310e-12)
    assert first == pytest.approx(deser_power.CLOCK_START + deser_power.BIT / 2 + 310e-12)
    early = deser_power.cmos_deck("header.spice", netlist)

    def data_times(deck):
        line = next(line for line in deck.splitlines() if line.startswith("vdata "))
        return [float(value) for value in line.split("pwl(")[1].rstrip(")").split()[0::2]]
    # Every data edge moves by 210 ps, the difference of the launches.
    assert np.diff([data_times(early)[1:], data_times(late)[1:]], axis=0) == pytest.approx(210e-12)
    # ck2 360 ps after the source sits on a 100 ps launch's data edge but not on a 310 ps one.
    check = deser_power.tree_bits(cmos_bits_wave(delay=360e-12), SUPPLIES, launch=310e-12)
    assert (check.bits, check.wrong) == (8, 0)


def level_text(extra=""):
    """A print-all file that holds every key node, 0.1 V apart, and a device-internal node."""
    rows = [f"{node} = {0.1 * (k + 1):.6e}" for k, node in enumerate(deser_power.LEVEL_NODES)]
    return "\n".join(rows + ["xdivider_a.xtail.x1#collci = 7.000000e-01", extra]) + "\n"


def test_levels_read_each_node_and_leave_out_internal_ones(tmp_path):
    print("each named node at its own level, a device's internal node left out")
    path = tmp_path / "levels.txt"
    path.write_text(level_text("XDIVIDER_A.MASTER_P = 2.365917e+00"))
    levels = deser_power.read_levels(path)
    assert levels["ckdp"] == pytest.approx(0.1) and levels["ibclk"] == pytest.approx(0.7)
    assert levels["xdivider_a.master_p"] == pytest.approx(2.365917)
    assert not any("#" in node for node in levels)
    assert len(levels) == len(deser_power.LEVEL_NODES) + 1


def test_levels_fail_on_a_missing_file_a_garbled_line_a_nan_or_a_missing_node(tmp_path):
    print("no file, an unparsed line, a NaN level and a missing key node each fail")
    path = tmp_path / "levels.txt"
    with pytest.raises(BenchError, match="no levels file"):
        deser_power.read_levels(path)
    path.write_text(level_text("ck4n 1.5"))
    with pytest.raises(BenchError, match="unreadable line"):
        deser_power.read_levels(path)
    path.write_text(level_text("ck4n = nan"))
    with pytest.raises(BenchError, match="not a solved level"):
        deser_power.read_levels(path)
    path.write_text(level_text("ck4n = 1.5x"))
    with pytest.raises(BenchError, match="not a number"):
        deser_power.read_levels(path)
    path.write_text("\n".join(line for line in level_text().splitlines() if not line.startswith("ck2 ")))
    with pytest.raises(BenchError, match="lacks the nodes ck2"):
        deser_power.read_levels(path)


def test_heated_deck_starts_from_the_isothermal_levels(tmp_path):
    print("the isothermal deck solves once with selft off; the heated deck sets each level")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt div2 ckp ckn qp qn ib vcc gnd\n.ends div2\n")
    first = deser_power.isothermal_deck("header.spice", netlist)
    rows = first.splitlines()
    assert rows[1] == ".param hbt_selft=0"
    assert "heated_op" not in first and "\ntran " not in first
    assert rows[rows.index(".control") + 1:rows.index(".endc")] == [
        "op", f"print all > {deser_power.LEVELS_FILE}", "quit"]
    # The isothermal deck keeps the converter's one-side start.
    assert ".nodeset v(xclock_converter.xreceiver.stage1)={vddl}" in first
    levels = {"ck2": 1.5e-7, "xdivider_b.slave_n": 2.363815}
    heated = deser_power.cml_deck("header.spice", netlist, levels)
    nodesets = [line for line in heated.splitlines() if line.startswith(".nodeset")]
    assert nodesets == [".nodeset v(ck2)=1.5e-07", ".nodeset v(xdivider_b.slave_n)=2.363815"]
    assert "heated_op" in heated
    with pytest.raises(BenchError, match="no levels"):
        deser_power.levels_nodeset({})
