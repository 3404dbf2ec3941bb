#!/usr/bin/env python3
"""Front-end eye over tap codes."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import lane, runner  # noqa: E402
from benches.frontend import front_end_wire_loads  # noqa: E402
from measure import waveform  # noqa: E402
from measure.eye import middle_eye, outer_levels  # noqa: E402

BENCH = "taps"
SYMBOLS = 170
WARMUP = 20
# Two ngspice runs at once, the machine's share for one helper
JOBS = 2


def say(text):
    runner.say(BENCH, text)


def deck_text(header, netlist, ff, fb, trim, tx_cm, tstop):
    """Termination, equaliser and slicer buffers behind the channel."""
    tap_codes = " ".join(lane.rail(b) for b in lane.code_bits(ff, 5) + lane.code_bits(fb, 5))
    trim_codes = " ".join(lane.rail(b) for b in lane.code_bits(trim, 4))
    return f"""* Front-end eye, ff {ff} fb {fb} trim {trim}
.include {header}
.include {netlist}
.include {runner.ROOT}/channel/channel.spice
.include {runner.ROOT}/channel/pads.spice
.include {runner.ROOT}/lane/package.spice
.include {runner.ROOT}/benches/lane/loads.spice

* supplies
vboard board 0 {{vdd}}
xpackage board vcc 0 package
ineighbour vcc 0 {lane.neighbour_pwl(tstop)}
vlow low 0 {{vddl}}
rlow low vddl 0.5

* bench transmitter, 50 ohm a line
.include txp.spice
.include txn.spice
rtxp txp_source txp 50
rtxn txn_source txn 50
xpads_far txp txn 0 pads
xchannel txp txn padp padn 0 channel
xpads_near padp padn 0 pads

* front end without slicers
xbias vddl ibclk ib vcc vddl 0 bias
xdecap vcc 0 decap
xterm padp padn vcm vddl vcc 0 rx_term
xiir padp padn vcm yp yn tapp tapn {tap_codes} 0 ib vcc vddl 0 iir
xdelay tapp tapn yp yn {trim_codes} ib vcc vddl 0 iir_delay
xsbuf0 yp yn s0p s0n ib vcc 0 sbuf
xsbuf1 yp yn s1p s1n ib vcc 0 sbuf
""" + "".join(f"xslicer_input0_{k} s0p s0n vcc 0 slicer_input\n" for k in range(4)) + \
        "".join(f"xslicer_input1_{k} s1p s1n vcc 0 slicer_input\n" for k in range(3)) + f"""
* routes between cells, as rx_afe estimates them
{front_end_wire_loads()}

.tran 1p {tstop:.4e} 0 1p
.control
save v(s0p) v(s0n)
heated_op
run
let s0 = v(s0p) - v(s0n)
wrdata eye.txt s0
.endc
.end
"""


def run_case(folder, header, netlist, ff, fb, trim, tx_cm, symbols, tstop):
    """One tap pair: its eye at the phase-0 slicer input."""
    case = folder / f"ff{ff}_fb{fb}"
    case.mkdir(parents=True, exist_ok=True)
    runner.write_spiceinit(case)
    for name in ("txp.spice", "txn.spice"):
        (case / name).write_text((folder / name).read_text())
    deck = deck_text(header, netlist, ff, fb, trim, tx_cm, tstop)
    runner.run_deck(case, "eye.sp", deck, outputs=("eye.txt",))
    wave = waveform.read_wrdata(case / "eye.txt", ["s0"])
    return wave


def best_eye(wave, symbols):
    """Best middle eye over the symbol alignment and phase."""
    t = wave["time"]
    best = None
    # Try every whole-UI latency that the channel and front end can have.
    for latency in range(12, 40):
        centre = lane.TX_START + (WARMUP + latency + 0.5) * runner.UNIT_INTERVAL
        eye_symbols = symbols[WARMUP:SYMBOLS - latency - 2]
        eye = middle_eye(t, wave["s0"], eye_symbols, runner.UNIT_INTERVAL, centre)
        if best is None or eye.height > best[0].height:
            best = (eye, centre)
    eye, centre = best
    centred = centre + eye.phase
    eye = middle_eye(t, wave["s0"], symbols[WARMUP:SYMBOLS - 40], runner.UNIT_INTERVAL, centred)
    levels = outer_levels(t, wave["s0"], symbols[WARMUP:SYMBOLS - 40], runner.UNIT_INTERVAL, centred, eye.phase)
    return eye, centred + eye.phase, levels


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--trim", type=int, required=True)
    parser.add_argument("--ff", type=int, nargs="+", default=[4, 8, 12, 16])
    parser.add_argument("--fb", type=int, nargs="+", default=[0, 4, 8])
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--tx-cm", type=float, required=True, help="pad common mode from the lane bench")
    args = parser.parse_args()
    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Write the transmitter once for every case.
    symbols = lane.write_transmitter(folder, SYMBOLS, args.tx_cm)
    tstop = lane.TX_START + (SYMBOLS + 2) * runner.UNIT_INTERVAL

    cases = [(ff, fb) for ff in args.ff for fb in args.fb]
    say(f"{len(cases)} tap pairs at trim {args.trim}, {args.jobs} at a time")
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {case: pool.submit(run_case, folder, args.header, args.netlist, *case, args.trim,
                                     args.tx_cm, symbols, tstop) for case in cases}
        for (ff, fb), future in futures.items():
            eye, centre, levels = best_eye(future.result(), symbols)
            print(f"ff {ff:2d} fb {fb:2d}: eye {eye.height * 1e3:6.1f} mV {eye.width:.3f} UI, "
                  f"centre at {centre * 1e12:.1f} ps, levels {levels.upper * 1e3:.1f} "
                  f"{levels.lower * 1e3:.1f} mV", flush=True)
    say(f"{runner.cpu_seconds():.0f} CPU s")


if __name__ == "__main__":
    runner.guarded(BENCH, main)
