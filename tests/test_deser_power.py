"""Deser power bench tests."""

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


def test_missing_cells_are_included_whole(tmp_path):
    print("a netlist without the deser cells takes their files")
    from benches import deser_power
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt slicer a b\n.ends slicer\n")
    text = deser_power.cell_includes(netlist)
    assert text.count(".include") == len(deser_power.CELLS)
    assert "demux14_clock_load" not in text
