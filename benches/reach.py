#!/usr/bin/env python3
"""Tap reach bench."""
import argparse
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
from benches import iir, runner  # noqa: E402

BENCH = 'reach bench'

# The trim caps hang on the delay stages' outputs; between trim codes 0 and 7 the reach
# at 100 MHz moved by 0.004 at tt.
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


def full_code_pairs():
    return [iir.tap_code_pair(tap, iir.FULL_CODE) for tap in iir.TAPS]


def reach_control(trim_code, paths):
    """Both taps off from a heated op, then each tap alone at full code in the iir bench's
    rounds, each at its own device temperatures."""
    control = iir.reach_commands(0, 0, trim_code)[:-1]
    control += ['set thermal_solved = $curplot']
    for ff, fb in full_code_pairs():
        control += iir.swept_reach_commands(ff, fb, trim_code, paths)
    return control


def main():
    arguments = parse_arguments()
    out = os.path.abspath(arguments.out)
    os.makedirs(out, exist_ok=True)
    runner.write_spiceinit(out)
    files, _ = iir.netlist_files(arguments.netlist)
    level = iir.low_rail(arguments.header)
    paths = iir.hbt_paths(files, iir.deck_text('paths', arguments.header, files, [], level))

    # Run the three code pairs in one deck
    print(f'reach bench: both taps at full code, trim {arguments.trim}', flush=True)
    control = reach_control(arguments.trim, paths)
    iir.write_deck(os.path.join(out, 'reach.cir'), 'tap reach at 100 MHz', arguments.header,
                   files, control, level)
    log, seconds = iir.run_deck(out, 'reach', control)
    print(f'reach bench: deck took {seconds:.1f} CPU seconds', flush=True)
    change, changed = iir.sweep_changes(log, [iir.reach_name(*pair) for pair in full_code_pairs()])
    iir.figure('reach_change_k', change)
    if change >= iir.thermal.SETTLED:
        raise runner.BenchError(f'{changed} left {change:.3g} K between a device\'s temperature '
                                'and its own power after the rounds')

    # Read each tap at full code against both taps off
    for tap in iir.TAPS:
        reaches = iir.tap_reaches(out, tap, codes=(iir.FULL_CODE,))
        iir.figure(f'{tap}_tap_reach', reaches[iir.FULL_CODE])
    iir.figure('cpu_seconds', runner.cpu_seconds())


if __name__ == '__main__':
    runner.guarded(BENCH, main)
