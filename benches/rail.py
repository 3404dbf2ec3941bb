#!/usr/bin/env python3
"""Rail impedance bench.

The die rail on its own: the board supply, the package, the decap and the front end's
current as a DC sink. An AC current of 1 A into the die rail reads the rail's impedance in
ohm, and a transient of the neighbour's 30 mA steps at 2 GHz reads the ripple that they
leave once the start has rung out. Neither deck holds a transistor, so the run takes a few
CPU seconds, and it is how the decap's damped share was chosen.
"""

import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import runner  # noqa: E402
from benches.lane import neighbour_pwl  # noqa: E402
from measure import waveform  # noqa: E402

BENCH = "rail"
FRONT_END_CURRENT = 87.6e-3     # the front end's vcc current in the lane at tt, neighbour excluded
SWEEP_START = 10e6
SWEEP_STOP = 10e9
POINTS_PER_DECADE = 400         # 0.6% a point, so the peak reads within 0.1 dB
NEIGHBOUR_FREQUENCY = 2e9
# The neighbour's start rings the rail at a time constant near 5 ns, so read the ripple
# from 40 to 50 ns, after eight time constants.
RIPPLE_FROM = 40e-9
RIPPLE_TO = 50e-9
MAX_STEP = 5e-12                # ten points on the neighbour's 50 ps edge


def say(text):
    runner.say(BENCH, text)


def deck_text(header, netlist, analysis):
    """The rail deck with an AC or a neighbour transient analysis."""
    if analysis == "ac":
        sources = "iprobe 0 vcc dc 0 ac 1\n"
        control = (f"ac dec {POINTS_PER_DECADE} {SWEEP_START:.3e} {SWEEP_STOP:.3e}\n"
                   "let impedance = mag(v(vcc))\n"
                   "wrdata rail_ac.txt impedance\n")
    elif analysis == "tran":
        sources = f"ineighbour vcc 0 {neighbour_pwl(RIPPLE_TO)}\n"
        control = (f"tran {MAX_STEP:.1e} {RIPPLE_TO:.4e} 0 {MAX_STEP:.1e}\n"
                   "wrdata rail_tran.txt v(vcc)\n")
    else:
        raise ValueError(f"unknown analysis {analysis}")
    return f"""* Delquar rail, {analysis}
.include {header}
.include {netlist}
.include {ROOT}/lane/package.spice

* board supply and package
vboard board 0 {{vdd}}
xpackage board vcc 0 package

* die rail
xdecap vcc 0 decap
ifront vcc 0 dc {FRONT_END_CURRENT:.4e}
{sources}
.control
{control}.endc
.end
"""


def impedance_peak(frequency, impedance):
    """Largest impedance and its frequency; the peak must lie inside the sweep."""
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=float)
    if frequency.size < 3 or frequency.size != impedance.size:
        raise runner.BenchError("the impedance sweep is too short or its columns disagree")
    if not np.all(np.isfinite(impedance)) or np.any(np.diff(frequency) <= 0):
        raise runner.BenchError("the impedance sweep holds bad values or unsorted frequencies")
    index = int(np.argmax(impedance))
    if index in (0, impedance.size - 1):
        raise runner.BenchError(f"the impedance peaks at the sweep's edge, "
                                f"{frequency[index] / 1e6:.0f} MHz")
    return float(impedance[index]), float(frequency[index])


def impedance_at(frequency, impedance, at):
    """Impedance at one frequency, interpolated on a log axis."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise runner.BenchError(f"{at / 1e6:.0f} MHz lies outside the sweep")
    return float(np.interp(np.log(at), np.log(frequency), impedance))


def window_ripple(t, volts, start, stop):
    """Peak-to-peak of a waveform within a time window that it covers."""
    t = np.asarray(t, dtype=float)
    if t[0] > start or t[-1] < stop:
        raise runner.BenchError(f"the run ends at {t[-1] * 1e9:.1f} ns, before the window's "
                                f"end at {stop * 1e9:.1f} ns")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 10:
        raise runner.BenchError("too few points in the ripple window")
    return float(np.ptp(np.asarray(volts, dtype=float)[inside]))


def main():
    args = runner.checked_arguments(runner.bench_arguments(__doc__))
    folder = args.out
    netlist = Path(args.netlist).resolve()
    runner.write_spiceinit(folder)
    say(f"corner {args.corner}")
    started = time.time()

    # Sweep the rail's impedance.
    say(f"impedance from {SWEEP_START / 1e6:.0f} MHz to {SWEEP_STOP / 1e9:.0f} GHz")
    runner.run_deck(folder, "rail_ac.sp", deck_text(args.header, netlist, "ac"),
                    outputs=("rail_ac.txt",))
    sweep = waveform.read_wrdata(folder / "rail_ac.txt", ["impedance"])
    peak, peak_frequency = impedance_peak(sweep["time"], sweep["impedance"])
    neighbour = impedance_at(sweep["time"], sweep["impedance"], NEIGHBOUR_FREQUENCY)
    say(f"peak {peak:.2f} ohm at {peak_frequency / 1e6:.0f} MHz, {neighbour:.3f} ohm at 2 GHz")

    # Run the neighbour's steps.
    say(f"neighbour's steps for {RIPPLE_TO * 1e9:.0f} ns")
    runner.run_deck(folder, "rail_tran.sp", deck_text(args.header, netlist, "tran"),
                    outputs=("rail_tran.txt",))
    wave = waveform.read_wrdata(folder / "rail_tran.txt", ["v(vcc)"])
    ripple = window_ripple(wave["time"], wave["v(vcc)"], RIPPLE_FROM, RIPPLE_TO)

    print(f"rail_peak_ohm = {peak:.3f}")
    print(f"rail_peak_mhz = {peak_frequency / 1e6:.0f}")
    print(f"rail_2ghz_ohm = {neighbour:.4f}")
    print(f"rail_ripple_mv = {ripple * 1e3:.2f}")
    print(f"cpu_seconds = {runner.cpu_seconds():.1f}")
    say(f"done in {time.time() - started:.0f} s")


if __name__ == "__main__":
    runner.guarded(BENCH, main)
