#!/usr/bin/env python3
"""Tap reach bench."""
import argparse
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
from benches import iir, runner  # noqa: E402

BENCH = 'reach bench'

# The trim caps hang on the delay stages' outputs and act above 1 GHz, so any trim code
# serves at 100 MHz.
TRIM_CODE = 0


def parse_arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('--header', default=os.environ.get('SIGNOFF_HEADER'))
    parser.add_argument('--netlist', nargs='+',
                        default=(os.environ.get('SIGNOFF_NETLIST') or '').split() or None)
    parser.add_argument('--out', default=os.environ.get('SIGNOFF_DIR'))
    parser.add_argument('--trim', type=int, default=TRIM_CODE, choices=iir.TRIM_CODES)
    arguments = parser.parse_args()
    for name in ('header', 'netlist', 'out'):
        if not getattr(arguments, name):
            parser.error(f'--{name} is not given and its environment variable is empty')
    return arguments


def reach_control(trim_code):
    """Both taps off, then each tap alone at full code, each from its own heated op."""
    # Start each operating point with gmin stepping, as the iir bench's tap sweep does.
    control = ['option noopiter'] + iir.reach_commands(0, 0, trim_code)
    for tap in iir.TAPS:
        control += iir.reach_commands(*iir.tap_code_pair(tap, iir.FULL_CODE), trim_code)
    return control


def main():
    arguments = parse_arguments()
    out = os.path.abspath(arguments.out)
    os.makedirs(out, exist_ok=True)
    runner.write_spiceinit(out)
    files, _ = iir.netlist_files(arguments.netlist)
    level = iir.low_rail(arguments.header)

    # Run the three code pairs in one deck
    print(f'reach bench: both taps at full code, trim {arguments.trim}', flush=True)
    control = reach_control(arguments.trim)
    iir.write_deck(os.path.join(out, 'reach.cir'), 'tap reach at 100 MHz', arguments.header,
                   files, control, level)
    _, seconds = iir.run_deck(out, 'reach', control)
    print(f'reach bench: deck took {seconds:.1f} CPU seconds', flush=True)

    # Read each tap at full code against both taps off
    for tap in iir.TAPS:
        reaches = iir.tap_reaches(out, tap, codes=(iir.FULL_CODE,))
        iir.figure(f'{tap}_tap_reach', reaches[iir.FULL_CODE])
    iir.figure('cpu_seconds', runner.cpu_seconds())


if __name__ == '__main__':
    runner.guarded(BENCH, main)
