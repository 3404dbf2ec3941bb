"""Rail impedance bench helpers."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import rail  # noqa: E402

INDUCTANCE = 0.5e-9
RESISTANCE = 0.2
CAPACITANCE = 200e-12


def package_impedance(frequency, capacitance=CAPACITANCE):
    """Package inductance and resistance against a capacitor, seen from the die."""
    omega = 2 * np.pi * frequency
    admittance = 1 / (RESISTANCE + 1j * omega * INDUCTANCE) + 1j * omega * capacitance
    return np.abs(1 / admittance)


def sweep(points_per_decade=400):
    return np.logspace(7, 10, 3 * points_per_decade + 1)


def test_impedance_peak_of_the_package_resonance():
    print("0.5 nH and 0.2 ohm against 200 pF peak near 12.5 ohm at 503 MHz")
    frequency = sweep()
    peak, at = rail.impedance_peak(frequency, package_impedance(frequency))
    assert at == pytest.approx(503e6, rel=0.01)
    # Z0 squared over R: 2.5 ohm^2 / 0.2 ohm
    assert peak == pytest.approx(12.5, rel=0.02)


def test_impedance_peak_moves_with_the_capacitance():
    print("100 pF peaks at 712 MHz and near 25 ohm")
    frequency = sweep()
    peak, at = rail.impedance_peak(frequency, package_impedance(frequency, 100e-12))
    assert at == pytest.approx(712e6, rel=0.01)
    assert peak == pytest.approx(25.0, rel=0.02)


@pytest.mark.parametrize("first, second", [(3.0, 5.0), (5.0, 3.0)])
def test_impedance_peak_takes_the_larger_of_two(first, second):
    print(f"peaks of {first} and {second} ohm: 5 ohm wins")
    frequency = sweep()
    impedance = (first * np.exp(-np.log(frequency / 1e8) ** 2 / 0.1) +
                 second * np.exp(-np.log(frequency / 1e9) ** 2 / 0.1))
    peak, at = rail.impedance_peak(frequency, impedance)
    assert peak == pytest.approx(5.0, rel=1e-3)
    assert at == pytest.approx(1e8 if first > second else 1e9, rel=0.01)


def test_impedance_peak_at_the_sweep_edge_raises():
    print("an impedance still rising at the sweep's end must raise")
    frequency = sweep()
    with pytest.raises(RuntimeError, match="edge"):
        rail.impedance_peak(frequency, frequency / 1e9)


@pytest.mark.parametrize("case", ["nan", "short", "unsorted", "lengths"])
def test_impedance_peak_garbled_sweep_raises(case):
    print(f"a garbled sweep ({case}) must raise")
    frequency = sweep()
    impedance = package_impedance(frequency)
    if case == "nan":
        impedance[100] = np.nan
    elif case == "short":
        frequency, impedance = frequency[:2], impedance[:2]
    elif case == "unsorted":
        frequency = frequency[::-1]
    else:
        impedance = impedance[:-1]
    with pytest.raises(RuntimeError):
        rail.impedance_peak(frequency, impedance)


def test_impedance_at_reads_a_capacitor():
    print("200 pF reads 0.398 ohm at 2 GHz between sweep points")
    frequency = sweep(50)
    impedance = 1 / (2 * np.pi * frequency * CAPACITANCE)
    assert rail.impedance_at(frequency, impedance, 2e9) == pytest.approx(0.398, rel=0.005)


def test_impedance_at_outside_the_sweep_raises():
    print("a frequency outside the sweep must raise")
    frequency = np.logspace(7, 9, 101)
    with pytest.raises(RuntimeError):
        rail.impedance_at(frequency, np.ones(frequency.size), 2e9)


def test_window_ripple_of_a_known_sine():
    print("a 10 mV sine reads 20 mV peak to peak inside the window, not the step before it")
    t = np.arange(0, 50e-9, 5e-12)
    volts = 2.4 + 0.01 * np.sin(2 * np.pi * 2e9 * t) + np.where(t < 30e-9, 0.1, 0.0)
    assert rail.window_ripple(t, volts, 40e-9, 50e-9 - 5e-12) == pytest.approx(0.02, rel=0.01)


def test_window_ripple_run_too_short_raises():
    print("a run that ends before the window must raise")
    t = np.arange(0, 30e-9, 5e-12)
    with pytest.raises(RuntimeError, match="ends"):
        rail.window_ripple(t, np.zeros(t.size), 40e-9, 50e-9)


def test_deck_text_drives_the_rail_with_one_ampere():
    print("the AC deck feeds 1 A into vcc and holds the package and decap")
    text = rail.deck_text("header.spice", "cells.spice", "ac")
    assert "iprobe 0 vcc dc 0 ac 1" in text
    assert "xpackage board vcc 0 package" in text and "xdecap vcc 0 decap" in text
    assert "wrdata rail_ac.txt impedance" in text
    tran = rail.deck_text("header.spice", "cells.spice", "tran")
    assert "ineighbour vcc 0 pwl(" in tran and "ac 1" not in tran


def test_deck_text_unknown_analysis_raises():
    print("an unknown analysis must raise")
    with pytest.raises(ValueError):
        rail.deck_text("header.spice", "cells.spice", "noise")
