#!/usr/bin/env python3
"""IIR front-end bench."""
import argparse
import os
import re
import string
import sys

import numpy

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
from benches import limits, runner  # noqa: E402

BENCH = 'iir bench'
FRAME = os.path.join(HERE, 'iir', 'frame.spice')

UNIT_INTERVAL_PS = runner.UNIT_INTERVAL * 1e12
F_PEAK = 8e9
TAP_CODES = [(0, 0), (16, 16), (31, 31), (0, 31), (31, 0)]
TRIM_CODES = range(16)
PAM4_LEVELS = (-0.36, -0.12, 0.12, 0.36)
BIAS_CURRENT = 10e-6
BLOCKS = ('rx_term', 'iir', 'sbuf')
# The blocks under test and the bias block that feeds them
CELLS = BLOCKS + ('bias',)

# Instances of the blocks under test in the frame; the bias block is left out
MEASURED = ('xterm', 'xiir', 'xsbuf0')

# The lane's slicer-input stand-in, four slicers on phase 0 and three on phase 1
LOADS = os.path.join(HERE, 'lane', 'loads.spice')
SLICERS_ON_BUFFER = (4, 3)


def parse_arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('--header', default=os.environ.get('SIGNOFF_HEADER'))
    parser.add_argument('--netlist', nargs='+',
                        default=(os.environ.get('SIGNOFF_NETLIST') or '').split() or None)
    parser.add_argument('--out', default=os.environ.get('SIGNOFF_DIR'))
    arguments = parser.parse_args()
    for name in ('header', 'netlist', 'out'):
        if not getattr(arguments, name):
            parser.error(f'--{name} is not given and its environment variable is empty')
    return arguments


def netlist_files(paths):
    """Expand folders and keep the cells of the bench."""
    files = []
    for path in paths:
        if os.path.isdir(path):
            files += [os.path.join(path, f'{block}.spice') for block in CELLS]
        else:
            files.append(path)
    text = ''.join(open(f).read().lower() for f in files if os.path.isfile(f))
    for block in CELLS:
        if not re.search(rf'^\s*\.subckt\s+{block}\s', text, re.M):
            raise runner.BenchError(f'no subckt {block} in {" ".join(files)}')
    return files, text


def npn_devices(text):
    """List (path, collector, emitter) of every npn13G2 inside the measured blocks."""
    subckts, _ = limits.parse_netlist(text)
    _, top = limits.parse_netlist(open(FRAME).read())
    top = [instance for instance in top if instance[0] in MEASURED]
    if len(top) != len(MEASURED):
        raise runner.BenchError(f'the frame lacks one of {", ".join(MEASURED)}')
    devices = limits.npn_devices(limits.flatten(subckts, top))
    return [(path, collector, emitter) for path, collector, base, emitter in devices]


def loads():
    parts = [f'.include {LOADS}']
    for buffer, count in enumerate(SLICERS_ON_BUFFER):
        for k in range(count):
            parts.append(f'xslicer_input{buffer}_{k} s{buffer}p s{buffer}n vcc_load 0 slicer_input')
    return '\n'.join(parts)


def code_commands(ff, fb, trim, cal=0):
    lines = []
    for bit in range(5):
        lines.append(f'alter vff{bit} dc = {"$level" if ff >> bit & 1 else "0"}')
        lines.append(f'alter vfb{bit} dc = {"$level" if fb >> bit & 1 else "0"}')
    for bit in range(4):
        lines.append(f'alter vtrim{bit} dc = {"$level" if trim >> bit & 1 else "0"}')
    lines.append(f'alter vcal dc = {"$level" if cal else "0"}')
    return lines


def ac_case(name, ff, fb, trim, cal=0):
    return (code_commands(ff, fb, trim, cal)
            + ['ac dec 100 1e7 2e10',
               f'wrdata ac_{name}.txt v(inp,inn) v(yp,yn) v(s0p,s0n) v(s1p,s1n)',
               'destroy all'])


def operating_point_commands(devices):
    lines = code_commands(31, 31, 8) + ['op']
    for path, collector, emitter in devices:
        lines.append(f'let vce = v({collector}) - v({emitter})')
        lines.append(f'let ic = @q.{path}.qnpn13g2[ic]')
        lines.append(f'echo device {path} $&vce $&ic')
    lines += ['echo supply term $&i(vmeter_term)', 'echo supply iir $&i(vmeter_iir)',
              'echo supply sbuf0 $&i(vmeter_sbuf0)', 'echo supply sbuf1 $&i(vmeter_sbuf1)',
              'echo supply iir_low $&i(vmeter_low)',
              'echo level vcm $&v(vcm)', 'echo level vcc $&v(vcc)',
              'let ycm = (v(yp) + v(yn)) / 2', 'echo level summer $&ycm',
              'let scm = (v(s0p) + v(s0n)) / 2', 'echo level sbuf $&scm',
              'destroy all']
    return lines


def write_deck(path, title, header, files, control):
    frame = string.Template(open(FRAME).read())
    text = frame.substitute(
        title=title, header=os.path.abspath(header),
        netlists='\n'.join(f'.include {os.path.abspath(f)}' for f in files),
        loads=loads(),
        control='\n'.join(['.control', 'op', 'let lowrail = v(vddl)', 'set level = $&lowrail'] + control + ['quit', '.endc']))
    open(path, 'w').write(text)


def output_files(control):
    """Files that the wrdata lines of a control block write."""
    return [line.split()[1] for line in control if line.startswith('wrdata ')]


def run_deck(out, name, control):
    """Run one deck through the shared runner; return its log and CPU seconds."""
    started = runner.cpu_seconds()
    text = runner.run_deck(out, f'{name}.cir', outputs=output_files(control))
    return text, runner.cpu_seconds() - started


def read_ac(out, name):
    path = os.path.join(out, f'ac_{name}.txt')
    if not os.path.isfile(path):
        raise runner.BenchError(f'{path} is missing')
    data = numpy.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 12 or len(data) < 100:
        raise runner.BenchError(f'{path} is garbled')
    frequency = data[:, 0]
    x = data[:, 1] + 1j * data[:, 2]
    y = data[:, 4] + 1j * data[:, 5]
    s0 = data[:, 7] + 1j * data[:, 8]
    return frequency, y / x, s0 / x


def at(frequency, values, target):
    """Interpolate a complex response at one frequency, magnitude and unwrapped phase."""
    magnitude = numpy.interp(target, frequency, numpy.abs(values))
    phase = numpy.interp(target, frequency, numpy.unwrap(numpy.angle(values)))
    return magnitude * numpy.exp(1j * phase), phase


def loop_response(frequency, h_open, h_feedback):
    """Loop L = b D from y = M x + b D y, with a = 0."""
    loop = 1 - h_open / h_feedback
    delay = loop / loop[0]
    value, _ = at(frequency, loop, F_PEAK)
    _, phase = at(frequency, delay, F_PEAK)
    return abs(value), numpy.degrees(phase), -phase / (2 * numpy.pi * F_PEAK) * 1e12, loop[0].real


def rlm(inputs, outputs):
    order = numpy.argsort(inputs)
    levels = numpy.interp(PAM4_LEVELS, inputs[order], outputs[order])
    spacing = numpy.diff(levels)
    return 3 * spacing.min() / (levels[-1] - levels[0])


def figure(name, value):
    if value is None or not numpy.isfinite(value):
        raise runner.BenchError(f'figure {name} is missing')
    print(f'{name} = {value:.4g}', flush=True)


def main():
    arguments = parse_arguments()
    out = os.path.abspath(arguments.out)
    os.makedirs(out, exist_ok=True)
    runner.write_spiceinit(out)
    # Clear earlier outputs, but never the caller's command log in the same folder.
    for name in os.listdir(out):
        if name.endswith(('.txt', '.log')) and not name.startswith('command'):
            os.remove(os.path.join(out, name))
    files, text = netlist_files(arguments.netlist)
    devices = npn_devices(text)
    cpu = 0.0

    # Sweep the trim codes with the feedback tap alone
    print('iir bench: operating point, trim sweep and level ramp', flush=True)
    control = operating_point_commands(devices)
    control += ac_case('open', 0, 0, 0)
    for trim in TRIM_CODES:
        control += ac_case(f'loop_t{trim}', 0, 31, trim)
    control += code_commands(0, 0, 0) + [
        'tran 20p 6n 1n',
        'wrdata ramp_main.txt v(inp,inn) v(yp,yn) v(s0p,s0n)', 'destroy all']
    write_deck(os.path.join(out, 'trim.cir'), 'trim sweep', arguments.header, files, control)
    log, seconds = run_deck(out, 'trim', control)
    cpu += seconds

    # Read the operating point
    points = re.findall(r'^device (\S+) (\S+) (\S+)', log, re.M)
    vce = [(float(v), name) for name, v, i in points if abs(float(i)) > BIAS_CURRENT]
    if len(points) != len(devices) or not vce:
        raise runner.BenchError('operating point of the npn13G2 devices is missing')
    supplies = dict((m.group(1), float(m.group(2)))
                    for m in re.finditer(r'^supply (\S+) (\S+)', log, re.M))
    levels = dict((m.group(1), float(m.group(2)))
                  for m in re.finditer(r'^level (\S+) (\S+)', log, re.M))
    if len(supplies) != 5 or len(levels) != 4:
        raise runner.BenchError('supply currents or levels are missing')

    # Pick the trim code nearest one UI
    frequency, h_open, _ = read_ac(out, 'open')
    table = []
    for trim in TRIM_CODES:
        _, h_loop, _ = read_ac(out, f'loop_t{trim}')
        gain, phase, delay, dc = loop_response(frequency, h_open, h_loop)
        table.append((trim, delay, gain, phase, dc))
    trim_code = min(table, key=lambda row: abs(row[1] - UNIT_INTERVAL_PS))[0]
    with open(os.path.join(out, 'loop_trim.txt'), 'w') as handle:
        handle.write('trim_code loop_delay_ps loop_gain_8ghz loop_phase_8ghz_deg loop_gain_dc\n')
        for row in table:
            handle.write('%d %.2f %.4f %.1f %.4f\n' % row)

    # Run the tap codes at that trim
    print(f'iir bench: tap codes at trim {trim_code}', flush=True)
    control = []
    for ff, fb in TAP_CODES:
        control += ac_case(f'ff{ff}_fb{fb}', ff, fb, trim_code)
    control += ac_case('calibration', 16, 8, trim_code, cal=1)
    control += ac_case('preset', 16, 8, trim_code)
    write_deck(os.path.join(out, 'codes.cir'), 'tap codes', arguments.header, files, control)
    _, seconds = run_deck(out, 'codes', control)
    cpu += seconds

    responses = {}
    for ff, fb in TAP_CODES:
        frequency, summer, slicer = read_ac(out, f'ff{ff}_fb{fb}')
        responses[(ff, fb)] = (summer, slicer)

    # Check that no data reaches the slicers in calibration
    _, _, calibration = read_ac(out, 'calibration')
    _, _, preset = read_ac(out, 'preset')
    leak_dc = abs(calibration[0]) / abs(preset[0])
    leak_peak = abs(at(frequency, calibration, F_PEAK)[0]) / abs(at(frequency, preset, F_PEAK)[0])

    # Print the figures
    summer, slicer = responses[(31, 31)]
    figure('peaking_db', 20 * numpy.log10(abs(at(frequency, slicer, F_PEAK)[0]) / abs(slicer[0])))
    figure('peaking_summer_db',
           20 * numpy.log10(abs(at(frequency, summer, F_PEAK)[0]) / abs(summer[0])))
    summer, slicer = responses[(0, 0)]
    figure('dc_gain_db', 20 * numpy.log10(abs(slicer[0])))
    figure('dc_gain_summer_db', 20 * numpy.log10(abs(summer[0])))
    figure('main_gain_8ghz_db', 20 * numpy.log10(abs(at(frequency, slicer, F_PEAK)[0])))
    for (ff, fb), (summer, slicer) in responses.items():
        figure(f'gain_dc_ff{ff}_fb{fb}_db', 20 * numpy.log10(abs(slicer[0])))
        figure(f'gain_8ghz_ff{ff}_fb{fb}_db',
               20 * numpy.log10(abs(at(frequency, slicer, F_PEAK)[0])))
    feedforward = responses[(31, 0)][0] / responses[(0, 0)][0] - 1
    figure('ff_tap_dc', feedforward[0].real)
    figure('calibration_leak_dc_db', 20 * numpy.log10(leak_dc))
    figure('calibration_leak_8ghz_db', 20 * numpy.log10(leak_peak))
    for trim, delay, gain, phase, dc in table:
        figure(f'loop_delay_ps_t{trim}', delay)
        figure(f'loop_gain_t{trim}', gain)
        figure(f'loop_phase_deg_t{trim}', phase)
    figure('loop_gain_dc', table[trim_code][4])
    figure('trim_code', trim_code)
    figure('trim_span_ps', table[-1][1] - table[0][1])
    figure('trim_step_max_ps', max(b[1] - a[1] for a, b in zip(table, table[1:])))

    sweep = numpy.loadtxt(os.path.join(out, 'ramp_main.txt'))
    if sweep.ndim != 2 or sweep.shape[1] != 6 or sweep[:, 1].min() > -0.4 or sweep[:, 1].max() < 0.4:
        raise runner.BenchError('level ramp is garbled')
    figure('rlm', rlm(sweep[:, 1], sweep[:, 3]))
    figure('rlm_sbuf', rlm(sweep[:, 1], sweep[:, 5]))
    worst = min(vce)
    figure('min_vce_mv', worst[0] * 1e3)
    print(f'iir bench: lowest Vce in {worst[1]}', flush=True)
    for name in ('term', 'iir', 'sbuf0', 'sbuf1'):
        figure(f'supply_{name}_ma', supplies[name] * 1e3)
    figure('supply_iir_vddl_ma', supplies['iir_low'] * 1e3)
    for name in ('vcm', 'summer', 'sbuf'):
        figure(f'{name}_below_vcc_v', levels['vcc'] - levels[name])
    print(f'iir bench: {cpu:.1f} CPU seconds in ngspice', flush=True)


if __name__ == '__main__':
    runner.guarded(BENCH, main)
