"""Lane energy per bit."""

import sys
import types
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import lane, runner  # noqa: E402

UNIT_INTERVAL = runner.UNIT_INTERVAL
SUPPLIES = (2.5, 1.2)

# Per-instance powers of a stand-in deser run, in watts
BLOCKS = {"div2": 7.5e-3, "demux14": 17e-3, "c2c": 1.2e-3, "clock_c2c": 1.3e-3,
          "deser_clk": 2e-3, "deser18": 0.5e-3}
# 0.2 + 0.001 + 2 x 0.0075 + 7 x 0.017 + 25 x 0.0012 + 0.0013 + 0.002 + 25 x 0.0005 W
SLICE_WATTS = 0.3808
SLICE_PJ_BIT = 11.9


def lane_wave(front_end=80e-3, next_stages=8e-3, low=0.5e-3, tstop=12e-9):
    """Board, vddl and next-stage currents of a lane whose board carries the neighbour too."""
    neighbour = lane.neighbour_points(tstop)
    grid = np.arange(0, tstop, 1e-12)
    t = np.union1d(grid, neighbour[neighbour[:, 0] < tstop, 0])
    board = front_end + next_stages + np.interp(t, neighbour[:, 0], neighbour[:, 1])
    wave = {"time": t, "supply": board, "next_supply": np.full(t.size, next_stages),
            "low_supply": np.full(t.size, low)}
    return t, wave, neighbour


def test_pwl_mean_of_a_ramp():
    print("mean of a 0 to 1 ramp over all of it and over its second half")
    ramp = [(0.0, 0.0), (1.0, 1.0)]
    assert lane.pwl_mean(ramp, 0.0, 1.0) == pytest.approx(0.5)
    assert lane.pwl_mean(ramp, 0.5, 1.0) == pytest.approx(0.75)


def test_neighbour_mean_over_whole_periods_is_15_ma():
    print("the neighbour's square wave averages 15 mA over whole 2 GHz periods")
    points = lane.neighbour_points(12e-9)
    for start in (1e-9, 3.137e-9):
        for periods in (1, 7, 17):
            stop = start + periods * lane.NEIGHBOUR_PERIOD
            assert lane.pwl_mean(points, start, stop) == pytest.approx(15e-3, rel=1e-9)
    # A window of half a period from an upper step sits well above the mean.
    assert lane.pwl_mean(points, 0.16e-9, 0.35e-9) == pytest.approx(30e-3)


@pytest.mark.parametrize("start, stop", [(-1.0, 0.5), (0.5, 2.0), (0.6, 0.6), (0.8, 0.2)])
def test_pwl_mean_refuses_a_window_outside(start, stop):
    print(f"window {start} to {stop} must raise")
    with pytest.raises(ValueError):
        lane.pwl_mean([(0.0, 0.0), (1.0, 1.0)], start, stop)


def test_window_mean_weighs_time_not_samples():
    print("a step crowded with samples on one side still averages by time")
    t = np.concatenate([np.linspace(0, 0.5, 1001), np.linspace(0.51, 1.0, 50)])
    values = np.where(t <= 0.5, 1.0, 3.0)
    assert np.mean(values) < 1.2
    # 0.5 s at 1, a 10 ms ramp and 0.49 s at 3
    assert lane.window_mean(t, values, 0.0, 1.0) == pytest.approx(1.99, rel=1e-9)


@pytest.mark.parametrize("case", ["nan", "short", "unequal"])
def test_window_mean_refuses_a_garbled_wave(case):
    print(f"a {case} waveform must raise")
    t, values = np.linspace(0, 1, 11), np.ones(11)
    if case == "nan":
        values[4] = np.nan
    elif case == "short":
        t, values = t[:1], values[:1]
    else:
        values = values[:-1]
    with pytest.raises(ValueError):
        lane.window_mean(t, values, 0.0, 1.0)


def test_energy_window_holds_whole_neighbour_periods():
    print("138 symbols hold 17 neighbour periods; 7 hold none")
    start, stop = lane.energy_window(3e-9, 138)
    assert start == 3e-9
    assert stop - start == pytest.approx(17 * lane.NEIGHBOUR_PERIOD)
    assert lane.energy_window(0.0, 8)[1] == pytest.approx(lane.NEIGHBOUR_PERIOD)
    with pytest.raises(runner.BenchError):
        lane.energy_window(3e-9, 7)


def test_lane_supply_takes_the_neighbour_and_stand_ins_out():
    print("80 mA of front end from a board that also carries 15 mA of neighbour and 8 mA of "
          "stand-ins")
    t, wave, neighbour = lane_wave()
    powers, currents = lane.lane_supply(t, wave, lane.energy_window(3e-9, 138), SUPPLIES,
                                        neighbour)
    assert currents["neighbour"] == pytest.approx(15e-3, rel=1e-6)
    assert currents["vcc"] == pytest.approx(80e-3, rel=1e-6)
    # The neighbour added instead of taken out would read 110 mA, and 0.275 W.
    assert powers["lane_vcc"] == pytest.approx(0.2, rel=1e-6)
    assert powers["lane_vddl"] == pytest.approx(0.6e-3, rel=1e-6)


def test_lane_supply_refuses_a_returning_rail():
    print("a board current under the neighbour's, or a vddl that returns current, must raise")
    t, wave, neighbour = lane_wave(front_end=-20e-3)
    with pytest.raises(runner.BenchError):
        lane.lane_supply(t, wave, (3e-9, 8e-9), SUPPLIES, neighbour)
    t, wave, neighbour = lane_wave(low=-1e-3)
    with pytest.raises(runner.BenchError):
        lane.lane_supply(t, wave, (3e-9, 8e-9), SUPPLIES, neighbour)


def test_lane_supply_refuses_a_missing_column():
    print("a lane wave without the stand-ins' current must raise")
    t, wave, neighbour = lane_wave()
    del wave["next_supply"]
    with pytest.raises(KeyError):
        lane.lane_supply(t, wave, (3e-9, 8e-9), SUPPLIES, neighbour)


def test_slice_energy_known_sum():
    print(f"{SLICE_WATTS} W over 32 Gb/s is {SLICE_PJ_BIT} pJ/bit")
    energy, parts = lane.slice_energy({"lane_vcc": 0.2, "lane_vddl": 1e-3}, BLOCKS)
    assert energy == pytest.approx(SLICE_PJ_BIT, rel=1e-9)
    assert sum(parts.values()) == pytest.approx(SLICE_WATTS, rel=1e-9)
    assert parts["demux14"] == pytest.approx(7 * 17e-3)
    assert parts["c2c"] == pytest.approx(25 * 1.2e-3)
    assert parts["clock_c2c"] == pytest.approx(1.3e-3)


def test_slice_energy_counts_every_instance():
    print("each block counts as often as the slice holds it: 2, 7, 25, 1, 1 and 25")
    assert lane.DESER_INSTANCES == {"div2": 2, "demux14": 7, "c2c": 25, "clock_c2c": 1,
                                    "deser_clk": 1, "deser18": 25}
    base, _ = lane.slice_energy({"lane_vcc": 0.0, "lane_vddl": 0.0}, BLOCKS)
    for name, count in lane.DESER_INSTANCES.items():
        more = dict(BLOCKS, **{name: BLOCKS[name] + 1e-3})
        energy, _ = lane.slice_energy({"lane_vcc": 0.0, "lane_vddl": 0.0}, more)
        assert (energy - base) * 32e9 * 1e-12 == pytest.approx(count * 1e-3, rel=1e-9)


@pytest.mark.parametrize("name", sorted(BLOCKS))
def test_slice_energy_refuses_a_missing_block(name):
    print(f"deser powers without {name} must raise")
    blocks = dict(BLOCKS)
    del blocks[name]
    with pytest.raises(runner.BenchError):
        lane.slice_energy({"lane_vcc": 0.2, "lane_vddl": 1e-3}, blocks)


@pytest.mark.parametrize("value", [0.0, -1e-3, float("nan"), float("inf")])
def test_slice_energy_refuses_an_unmeasured_block(value):
    print(f"a deser18 power of {value} W must raise")
    with pytest.raises(runner.BenchError):
        lane.slice_energy({"lane_vcc": 0.2, "lane_vddl": 1e-3}, dict(BLOCKS, deser18=value))


def test_slice_energy_refuses_an_uncounted_block_and_a_missing_lane_part():
    print("a block with no count, or a lane without its vddl power, must raise")
    with pytest.raises(runner.BenchError):
        lane.slice_energy({"lane_vcc": 0.2, "lane_vddl": 1e-3}, dict(BLOCKS, retimer=1e-3))
    with pytest.raises(runner.BenchError):
        lane.slice_energy({"lane_vcc": 0.2}, BLOCKS)


def test_header_supplies(tmp_path):
    print("vdd and vddl from a corner header; a missing or doubled one must raise")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=2.5\n.param vddl=1.2\n")
    assert lane.header_supplies(header) == (2.5, 1.2)
    header.write_text("* tt\n.param vdd=2.5\n")
    with pytest.raises(runner.BenchError):
        lane.header_supplies(header)
    header.write_text(".param vdd=2.5\n.param vdd=2.4\n.param vddl=1.2\n")
    with pytest.raises(runner.BenchError):
        lane.header_supplies(header)


def stand_in_deser(monkeypatch, powers):
    """A deser module whose block_powers returns the given powers and records its call."""
    calls = []

    def block_powers(arguments, folder):
        calls.append((arguments, folder))
        return dict(powers)
    module = types.ModuleType("benches.deser_power")
    module.block_powers = block_powers
    monkeypatch.setitem(sys.modules, "benches.deser_power", module)
    return calls


def test_lane_energy_through_a_stand_in_deser(tmp_path, monkeypatch):
    print("the lane's 80 mA at 2.5 V and 0.5 mA at 1.2 V plus the stand-in chain")
    calls = stand_in_deser(monkeypatch, BLOCKS)
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=2.5\n.param vddl=1.2\n")
    arguments = types.SimpleNamespace(header=header)
    t, wave, neighbour = lane_wave()
    powers, currents = lane.lane_supply(t, wave, lane.energy_window(3e-9, 138),
                                        lane.header_supplies(header), neighbour)
    energy, parts, blocks, _ = lane.chain_energy(arguments, tmp_path / "deser", powers)
    assert calls == [(arguments, tmp_path / "deser")]
    # 0.2 W and 0.6 mW of lane, 0.1798 W of chain
    assert energy == pytest.approx((0.2006 + SLICE_WATTS - 0.201) * 31.25, rel=1e-6)
    assert len(lane.lane_lines(powers, currents)) == 2
    assert len(lane.energy_lines(energy, parts, blocks)) == 7


def test_lane_energy_fails_with_a_failed_deser_deck(tmp_path, monkeypatch):
    print("a deser power deck that fails must fail the energy sum")
    module = types.ModuleType("benches.deser_power")

    def block_powers(arguments, folder):
        raise runner.BenchError("cml.cir failed")
    module.block_powers = block_powers
    monkeypatch.setitem(sys.modules, "benches.deser_power", module)
    with pytest.raises(runner.BenchError, match="cml.cir"):
        lane.chain_energy(types.SimpleNamespace(), tmp_path, {"lane_vcc": 0.2, "lane_vddl": 0.0})


def test_lane_deck_reads_the_stand_ins_apart():
    print("the next-stage stand-ins hang on their own sense resistor, written with the board current")
    codes = {"ff": 4, "fb": 11, "trim": 7, "clock_delay_ps": 40.0}
    codes.update({f"threshold{k}": 0 for k in range(lane.SLICERS)})
    deck = lane.deck_text("header.spice", "cells.spice", codes, ("txp.spice", "txn.spice"),
                          12e-9, operating_point=False)
    assert "rnext vcc next_vcc 0.1\n" in deck and "vnext" not in deck
    stand_ins = [line for line in deck.splitlines() if line.startswith("xnext")]
    assert len(stand_ins) == lane.SLICERS + 1
    assert all(line.split()[3] == "next_vcc" for line in stand_ins)
    assert "let next_supply = (v(vcc) - v(next_vcc)) / 0.1" in deck
    assert deck.count(" supply low_supply next_supply\n") == 1
