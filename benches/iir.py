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
from benches import limits, runner, thermal  # noqa: E402
from benches.frontend import front_end_wire_loads  # noqa: E402

BENCH = 'iir bench'
FRAME = os.path.join(HERE, 'iir', 'frame.spice')

UNIT_INTERVAL_PS = runner.UNIT_INTERVAL * 1e12
F_PEAK = 8e9
TAP_CODES = [(0, 0), (16, 16), (31, 31), (0, 31), (31, 0)]
TRIM_CODES = range(16)
# A part keeps its trim code across temperature, so the bench prints that code's drift here.
DRIFT_TEMPERATURES = (0, 100)
TEMPERATURE_TOLERANCE = 0.01
# Fast and hot at low supply, where an off switch leaks most: the corner's process at the
# specification's hottest and lowest rails, for the calibration leak alone
HOT_LOW = {'temperature': 100, 'vdd': 2.375, 'vddl': 1.14}
HOT_LOW_SETS = [('hot_low_calibration', 16, 8, 1), ('hot_low_preset', 16, 8, 0)]
PAM4_LEVELS = (-0.36, -0.12, 0.12, 0.36)
BIAS_CURRENT = 10e-6
BLOCKS = ('rx_term', 'iir', 'iir_delay', 'sbuf')
# The blocks under test and the bias block that feeds them
CELLS = BLOCKS + ('bias', 'bias_local')

# Instances of the blocks under test in the frame; the bias block is left out
MEASURED = ('xterm', 'xiir', 'xdelay', 'xsbuf0')

# The lane's slicer-input stand-in, four slicers on phase 0 and three on phase 1
LOADS = os.path.join(HERE, 'lane', 'loads.spice')
SLICERS_ON_BUFFER = (4, 3)

# AC sweep, from above the HBT thermal pole (about 9 MHz), since AC runs at frozen
# device temperatures and has no thermal pole (design review R25)
AC_START = 1e8
AC_STOP = 2e10
AC_POINTS_PER_DECADE = 100
LOOP_BAND = 1e9
FREQUENCY_TOLERANCE = 1e-6

# DC step of the open-circuit transmitter, about 10 mV differential at the pads
SOURCE_DELTA = 0.02
# Least pad step that counts as the source's step having been applied
PAD_STEP_MINIMUM = 0.25 * SOURCE_DELTA
SIGNS = (('plus', 1), ('minus', -1))

# Every AC and operating-point file holds these, in this order.
PROBES = ('v(inp,inn)', 'v(yp,yn)', 'v(s0p,s0n)', 'v(s1p,s1n)')
OUTPUTS = ('input', 'summer', 'sbuf', 'sbuf1')

# Largest power change of any npn13G2 between trim codes 0 and 15 that lets one
# heated operating point serve the whole trim sweep: 0.011 K at Nx=1.
TRIM_POWER_LIMIT = 1e-6
TRIM_CHECKED = (0, 15)

# Code sets of the second deck, at the corner's trim code: (name, ff, fb, cal)
CODE_SETS = [('ff31_fb31', 31, 31, 0), ('ff16_fb16', 16, 16, 0), ('ff31_fb0', 31, 0, 0),
             ('calibration', 16, 8, 1), ('preset', 16, 8, 0)]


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


def low_rail(header):
    """The corner's vddl in volts, from the header's .param line."""
    found = re.findall(r'^\s*\.param\s+vddl\s*=\s*([-+0-9.eE]+)\s*$', open(header).read(),
                       re.M | re.I)
    if len(found) != 1:
        raise runner.BenchError(f'{header} gives no single numeric .param vddl')
    value = float(found[0])
    if not 0.9 < value < 1.4:
        raise runner.BenchError(f'{header} gives vddl = {value}, outside 0.9 to 1.4 V')
    return value


def corner_temperature(header):
    """The corner's temperature in C, from the header's one .temp line."""
    found = re.findall(r'^\s*\.temp\s+([-+0-9.eE]+)\s*$', open(header).read(), re.M | re.I)
    if len(found) != 1:
        raise runner.BenchError(f'{header} gives no single numeric .temp')
    value = float(found[0])
    if not -60 <= value <= 150:
        raise runner.BenchError(f'{header} gives .temp {value}, outside -60 to 150 C')
    return value


def header_at(header, temperature, folder):
    """A copy of the corner's header at another temperature, written into the run folder."""
    corner_temperature(header)
    return header_with(header, {'temperature': temperature},
                       os.path.join(folder, f'header_{temperature:g}c.spice'))[0]


# Header lines that header_with rewrites, by setting
HEADER_LINES = {'temperature': r'^(\s*\.temp\s+)(\S+)[ \t]*$',
                'vdd': r'^(\s*\.param\s+vdd\s*=\s*)(\S+)[ \t]*$',
                'vddl': r'^(\s*\.param\s+vddl\s*=\s*)(\S+)[ \t]*$'}


def header_with(header, settings, path):
    """A copy of the corner's header with each setting's one line rewritten, written to path,
    and whether the corner already held every setting."""
    text = open(header).read()
    same = True
    for setting, value in settings.items():
        pattern = HEADER_LINES[setting]
        found = re.findall(pattern, text, re.M | re.I)
        if len(found) != 1:
            raise runner.BenchError(f'{header} needs one line of {pattern!r}')
        try:
            same = same and abs(float(found[0][1]) - value) < 1e-6
        except ValueError:
            raise runner.BenchError(f'{header} gives {found[0][1]!r} where a number belongs') from None
        text = re.sub(pattern, rf'\g<1>{value:g}', text, flags=re.M | re.I)
    open(path, 'w').write(text)
    return path, same


def header_hot_low(header, folder):
    """A copy of the corner's header at HOT_LOW's temperature and rails, and whether the
    corner itself already sits there."""
    return header_with(header, HOT_LOW, os.path.join(folder, 'header_hot_low.spice'))


def npn_devices(text):
    """List (path, collector, emitter) of every npn13G2 inside the measured blocks."""
    subckts, _ = limits.parse_netlist(text)
    _, top = limits.parse_netlist(open(FRAME).read())
    top = [instance for instance in top if instance[0] in MEASURED]
    if len(top) != len(MEASURED):
        raise runner.BenchError(f'the frame lacks one of {", ".join(MEASURED)}')
    devices = limits.npn_devices(limits.flatten(subckts, top))
    return [(path, collector, emitter) for path, collector, base, emitter in devices]


def hbt_paths(files, deck):
    """Every npn13G2 of a deck, bias block and loads included, as thermal.py finds them."""
    texts = [open(f).read() for f in files] + [open(LOADS).read(), deck]
    try:
        return thermal.hbt_paths(*thermal.read_cells(texts))
    except thermal.NetlistError as error:
        raise runner.BenchError(f'npn13G2 list: {error}') from None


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
    lines += trim_commands(trim)
    lines.append(f'alter vcal dc = {"$level" if cal else "0"}')
    return lines


def trim_commands(trim):
    return [f'alter vtrim{bit} dc = {"$level" if trim >> bit & 1 else "0"}' for bit in range(4)]


def balanced_commands():
    """Heated operating point with the transmitter at zero differential (design review R26)."""
    return ['alter vdiff dc = 0', 'heated_op']


def dc_pair_commands(name):
    """Two heated operating points at the pads' +delta and -delta, each written to a file.

    Each point takes its own rounds at its own input, since a DC gain with self-heating
    is the difference of two heated operating points (design review R25).
    """
    lines = []
    for label, sign in SIGNS:
        lines += [f'alter vdiff dc = {sign * SOURCE_DELTA:g}', 'heated_op',
                  f'wrdata dc_{name}_{label}.txt {" ".join(PROBES)}', 'destroy all']
    return lines


def ac_commands(name):
    return [f'ac dec {AC_POINTS_PER_DECADE} {AC_START:g} {AC_STOP:g}',
            f'wrdata ac_{name}.txt {" ".join(PROBES)}', 'destroy all']


def power_commands(paths, tag):
    """Echo every npn13G2's dissipation in the last operating point."""
    lines = []
    for path in paths:
        lines.append(f'let power = @q.{path}.qnpn13g2[p]')
        lines.append(f'echo power {tag} {path} $&power')
    return lines


def operating_point_commands(devices):
    lines = []
    for path, collector, emitter in devices:
        lines.append(f'let vce = v({collector}) - v({emitter})')
        lines.append(f'let ic = @q.{path}.qnpn13g2[ic]')
        lines.append(f'echo device {path} $&vce $&ic')
    lines += ['echo supply term $&i(vmeter_term)', 'echo supply iir $&i(vmeter_iir)',
              'echo supply sbuf0 $&i(vmeter_sbuf0)', 'echo supply sbuf1 $&i(vmeter_sbuf1)',
              'echo supply iir_low $&i(vmeter_low)',
              'echo level vcm $&v(vcm)', 'echo level vcc $&v(vcc)',
              'let ycm = (v(yp) + v(yn)) / 2', 'echo level summer $&ycm',
              'let scm = (v(s0p) + v(s0n)) / 2', 'echo level sbuf $&scm']
    return lines


def deck_text(title, header, files, control, level):
    frame = string.Template(open(FRAME).read())
    return frame.substitute(
        title=title, header=os.path.abspath(header),
        netlists='\n'.join(f'.include {os.path.abspath(f)}' for f in files),
        loads=loads(), wires=front_end_wire_loads(),
        control='\n'.join(['.control', f'set level = {level:g}'] + control + ['quit', '.endc']))


def write_deck(path, title, header, files, control, level):
    open(path, 'w').write(deck_text(title, header, files, control, level))


def output_files(control):
    """Files that the wrdata lines of a control block write."""
    return [line.split()[1] for line in control if line.startswith('wrdata ')]


def run_deck(out, name, control):
    """Run one deck through the shared runner; return its log and CPU seconds."""
    started = runner.cpu_seconds()
    text = runner.run_deck(out, f'{name}.cir', outputs=output_files(control))
    return text, runner.cpu_seconds() - started


# Measurement

def load_rows(out, name):
    """The path and rows of a wrdata file of the bench; raise if missing or garbled."""
    path = os.path.join(out, name)
    if not os.path.isfile(path):
        raise runner.BenchError(f'{path} is missing')
    try:
        return path, numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise runner.BenchError(f'{path} is garbled: {error}') from None


def read_ac(out, name):
    """Frequencies and the summer's and slicer buffer's responses over the pads.

    Every row must start at or above AC_START, so no point under the thermal pole
    enters a figure.
    """
    path, data = load_rows(out, f'ac_{name}.txt')
    columns = 3 * len(PROBES)
    if data.shape[1] != columns or len(data) < 100 or not numpy.isfinite(data).all():
        raise runner.BenchError(f'{path} is garbled')
    frequency = data[:, 0]
    # Each vector repeats the scale; a column out of step is a garbled file.
    if any(not numpy.array_equal(data[:, 3 * k], frequency) for k in range(len(PROBES))):
        raise runner.BenchError(f'{path} is garbled: its frequency columns differ')
    if numpy.any(numpy.diff(frequency) <= 0):
        raise runner.BenchError(f'{path} is garbled: its frequencies do not rise')
    if frequency[0] < AC_START * (1 - FREQUENCY_TOLERANCE):
        raise runner.BenchError(f'{path} starts at {frequency[0]:.3g} Hz, under {AC_START:.3g} Hz')
    if frequency[-1] < F_PEAK:
        raise runner.BenchError(f'{path} ends at {frequency[-1]:.3g} Hz, under {F_PEAK:.3g} Hz')
    x = data[:, 1] + 1j * data[:, 2]
    if numpy.any(x == 0):
        raise runner.BenchError(f'{path} has no input signal at some frequency')
    y = data[:, 4] + 1j * data[:, 5]
    s0 = data[:, 7] + 1j * data[:, 8]
    return frequency, y / x, s0 / x


def read_point(out, name, label):
    """{output: value} of one operating point file of a DC pair."""
    path, data = load_rows(out, f'dc_{name}_{label}.txt')
    # wrdata gives a scale and a value column for each vector of an operating point.
    if data.shape != (1, 2 * len(PROBES)) or not numpy.isfinite(data).all():
        raise runner.BenchError(f'{path} is garbled: {data.shape[0]} rows of {data.shape[1]}')
    return dict(zip(OUTPUTS, data[0, 1::2]))


def dc_gain(plus, minus, output, figure):
    """Gain from the pads to one output, from the points at +delta and -delta."""
    for point in (plus, minus):
        if output not in point or 'input' not in point:
            raise runner.BenchError(f'{figure}: the DC pair lacks {output} or the input')
    step = plus['input'] - minus['input']
    if not (plus['input'] > 0 > minus['input']) or step < PAD_STEP_MINIMUM:
        raise runner.BenchError(
            f'{figure}: the DC pair has pad inputs {plus["input"]:.4g} V and '
            f'{minus["input"]:.4g} V, not a step of the source about zero')
    return (plus[output] - minus[output]) / step


class DcPoints:
    """DC gains of the bench's code sets from their operating-point pairs."""

    def __init__(self, out):
        self.out = out
        self.points = {}

    def gain(self, name, output, figure):
        if name not in self.points:
            try:
                self.points[name] = [read_point(self.out, name, label) for label, _ in SIGNS]
            except runner.BenchError as error:
                raise runner.BenchError(f'{figure} has no DC value: {error}') from None
        return dc_gain(*self.points[name], output, figure)


def at(frequency, values, target):
    """Interpolate a complex response at one frequency, magnitude and unwrapped phase."""
    if not frequency[0] <= target <= frequency[-1]:
        raise runner.BenchError(f'{target:.3g} Hz is outside the sweep')
    magnitude = numpy.interp(target, frequency, numpy.abs(values))
    phase = numpy.interp(target, frequency, numpy.unwrap(numpy.angle(values)))
    return magnitude * numpy.exp(1j * phase), phase


def loop_of(h_open, h_feedback):
    """Loop L = b D from y = M x + b D y, with a = 0: L = 1 - M / (M / (1 - L))."""
    return 1 - h_open / h_feedback


def loop_response(frequency, loop, loop_dc):
    """Loop gain, phase in degrees and delay in ps at 8 GHz.

    The phase is that of the loop over the sign of its DC gain, unwrapped from the first
    AC point, which must lie within a quarter turn of that sign.
    """
    if not numpy.isfinite(loop_dc) or loop_dc == 0:
        raise runner.BenchError('the loop has no DC gain to take its sign from')
    relative = loop / numpy.sign(loop_dc)
    if abs(numpy.angle(relative[0])) > numpy.pi / 2:
        raise runner.BenchError(f'the loop at {frequency[0]:.3g} Hz has the opposite sign '
                                f'of its DC gain {loop_dc:.4g}')
    value, phase = at(frequency, relative, F_PEAK)
    return abs(value), numpy.degrees(phase), -phase / (2 * numpy.pi * F_PEAK) * 1e12


def signed_magnitude(value):
    """A complex gain's magnitude with the sign of its real part."""
    if not numpy.isfinite(value) or value.real == 0:
        raise runner.BenchError(f'gain {value} has no sign')
    return abs(value) * numpy.sign(value.real)


def band_maximum(loop_dc, frequency, loop, band=LOOP_BAND):
    """Largest loop gain magnitude from DC to the band edge, and the frequency of it (0 at DC).

    DC comes from the operating-point pair and the rest from AC points between AC_START
    and the band edge; the sweep must start at AC_START and reach the band edge.
    """
    if not numpy.isfinite(loop_dc):
        raise runner.BenchError('the loop has no DC gain for its band maximum')
    if abs(frequency[0] - AC_START) > AC_START * FREQUENCY_TOLERANCE:
        raise runner.BenchError(f'the loop sweep starts at {frequency[0]:.3g} Hz, not {AC_START:.3g} Hz')
    if frequency[-1] < band * (1 - FREQUENCY_TOLERANCE):
        raise runner.BenchError(f'the loop sweep ends at {frequency[-1]:.3g} Hz, under {band:.3g} Hz')
    inside = frequency <= band * (1 + FREQUENCY_TOLERANCE)
    magnitude = numpy.abs(loop[inside])
    if not numpy.isfinite(magnitude).all():
        raise runner.BenchError('the loop has a point that is not finite in its band')
    worst = int(numpy.argmax(magnitude))
    if abs(loop_dc) >= magnitude[worst]:
        return abs(loop_dc), 0.0
    return magnitude[worst], frequency[inside][worst]


def trim_power_shift(log, paths):
    """Largest change of an npn13G2's power between the checked trim codes, and its path."""
    powers = {}
    for tag, path, value in re.findall(r'^power (\S+) (\S+) (\S+)\s*$', log, re.M):
        try:
            powers.setdefault(tag, {})[path] = float(value)
        except ValueError:
            raise runner.BenchError(f'power of {path} at {tag} is not a number: {value}') from None
    tags = [f'trim{code}' for code in TRIM_CHECKED]
    for tag in tags:
        missing = [path for path in paths if path not in powers.get(tag, {})]
        if missing:
            raise runner.BenchError(f'no power at {tag} for {len(missing)} npn13G2, '
                                    f'{missing[0]} first')
    first, last = (powers[tag] for tag in tags)
    shifts = [(abs(last[path] - first[path]), path) for path in paths]
    if not all(numpy.isfinite(shift) for shift, _ in shifts):
        raise runner.BenchError('an npn13G2 power is not finite')
    return max(shifts)


def rlm(inputs, outputs):
    order = numpy.argsort(inputs)
    levels = numpy.interp(PAM4_LEVELS, inputs[order], outputs[order])
    spacing = numpy.diff(levels)
    return 3 * spacing.min() / (levels[-1] - levels[0])


def figure(name, value):
    if value is None or not numpy.isfinite(value):
        raise runner.BenchError(f'figure {name} is missing')
    print(f'{name} = {value:.4g}', flush=True)


def decibels(value):
    return 20 * numpy.log10(abs(value))


# Decks

def open_name(trim):
    """Name of the sweep with the feedback off at one trim code."""
    return 'open' if trim == 0 else f'open_t{trim}'


def loop_control(paths, ramp=True):
    """Feedback off and at full code, each at every trim code.

    Trim codes move only the switched caps of the delay stages, whose plates carry no
    DC current, so one heated operating point at trim 0 serves the whole sweep. The deck
    shows it: it prints every npn13G2's power at trim 0 and again from an operating point
    at trim 15 at the same frozen temperatures, and the bench fails if one moves.
    The feedback-off sweep is taken at every trim code too, because the off slices and
    the tap node still carry a little of y through the delay element.
    ramp: the level ramp at trim 0 after the feedback-off sweep, which the training chain
    leaves out because it reads only the trim code and the loop band.
    """
    control = code_commands(0, 0, 0) + dc_pair_commands('ff0_fb0') + balanced_commands()
    for trim in TRIM_CODES:
        control += trim_commands(trim) + ac_commands(open_name(trim))
    if ramp:
        control += trim_commands(0)
        control += ['tran 20p 6n 1n', 'wrdata ramp_main.txt v(inp,inn) v(yp,yn) v(s0p,s0n)',
                    'destroy all']
    control += code_commands(0, 31, 0) + dc_pair_commands('ff0_fb31') + balanced_commands()
    control += power_commands(paths, f'trim{TRIM_CHECKED[0]}') + ['destroy all']
    for trim in TRIM_CODES:
        control += trim_commands(trim) + ac_commands(f'loop_t{trim}')
    control += trim_commands(TRIM_CHECKED[1]) + ['op']
    control += power_commands(paths, f'trim{TRIM_CHECKED[1]}') + ['destroy all']
    return control


def drift_control(trim_code, tag):
    """The open loop and full feedback at one trim code, each from its own balanced rounds."""
    control = code_commands(0, 0, trim_code) + balanced_commands()
    control += ac_commands(f'open_{tag}')
    control += code_commands(0, 31, trim_code) + balanced_commands()
    return control + ac_commands(f'loop_{tag}')


def drift_loop(out, tag, frequency, loop_dc):
    """Loop gain and delay at 8 GHz from a drift deck's two sweeps."""
    drift_frequency, h_open, _ = read_ac(out, f'open_{tag}')
    loop_frequency, h_loop, _ = read_ac(out, f'loop_{tag}')
    for other in (drift_frequency, loop_frequency):
        if not numpy.array_equal(other, frequency):
            raise runner.BenchError(f'the drift sweep at {tag} differs from the open one')
    gain, _, delay = loop_response(frequency, loop_of(h_open, h_loop), loop_dc)
    return gain, delay


def reach(table, target=UNIT_INTERVAL_PS):
    """The trim code whose loop delay is nearest one UI, and its distance from it in ps."""
    if not table:
        raise runner.BenchError('the trim table is empty')
    broken = [row[0] for row in table if not numpy.isfinite(row[1])]
    if broken:
        raise runner.BenchError(f'the loop delay of trim code {broken[0]} is not finite')
    code, delay = min(((row[0], row[1]) for row in table), key=lambda row: abs(row[1] - target))
    return code, abs(delay - target)


def codes_control(trim_code, devices):
    """Each code set at the corner's trim code: its DC pair, then AC at zero differential."""
    control = []
    for name, ff, fb, cal in CODE_SETS:
        control += code_commands(ff, fb, trim_code, cal) + dc_pair_commands(name)
        control += balanced_commands()
        if name == 'ff31_fb31':
            control += operating_point_commands(devices) + ['destroy all']
        control += ac_commands(name)
    return control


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
    level = low_rail(arguments.header)
    paths = hbt_paths(files, deck_text('paths', arguments.header, files, [], level))

    # Sweep the trim codes with the feedback tap alone
    print('iir bench: DC pairs, trim sweep and level ramp', flush=True)
    control = loop_control(paths)
    write_deck(os.path.join(out, 'loop.cir'), 'trim sweep', arguments.header, files, control, level)
    log, seconds = run_deck(out, 'loop', control)
    print(f'iir bench: loop deck took {seconds:.1f} CPU seconds', flush=True)
    shift, shifted = trim_power_shift(log, paths)
    figure('trim_power_shift_uw', shift * 1e6)
    if shift > TRIM_POWER_LIMIT:
        raise runner.BenchError(f'{shifted} moves {shift * 1e6:.3g} uW between trim codes '
                                f'{TRIM_CHECKED[0]} and {TRIM_CHECKED[1]}, so one heated '
                                'operating point cannot serve the trim sweep')

    # Pick the trim code nearest one UI
    dc = DcPoints(out)
    loop_dc = 1 - (dc.gain('ff0_fb0', 'summer', 'loop_gain_dc')
                   / dc.gain('ff0_fb31', 'summer', 'loop_gain_dc'))
    frequency, h_open, s_open = read_ac(out, 'open')
    table, loops, slicers = [], {}, {}
    for trim in TRIM_CODES:
        trim_frequency, h_loop, slicers[trim] = read_ac(out, f'loop_t{trim}')
        if not numpy.array_equal(trim_frequency, frequency):
            raise runner.BenchError(f'the sweep of trim code {trim} differs from the open one')
        open_frequency, h_trim_open, _ = read_ac(out, open_name(trim))
        if not numpy.array_equal(open_frequency, frequency):
            raise runner.BenchError(f'the open sweep of trim code {trim} differs from trim 0')
        loops[trim] = loop_of(h_trim_open, h_loop)
        gain, phase, delay = loop_response(frequency, loops[trim], loop_dc)
        table.append((trim, delay, gain, phase))
    trim_code, error = reach(table)
    chosen = next(row for row in table if row[0] == trim_code)
    with open(os.path.join(out, 'loop_trim.txt'), 'w') as handle:
        handle.write('trim_code loop_delay_ps loop_gain_8ghz loop_phase_8ghz_deg\n')
        for row in table:
            handle.write('%d %.2f %.4f %.1f\n' % row)

    # Run that trim code at the other ends of the temperature range
    temperature = corner_temperature(arguments.header)
    drift = {}
    for other in DRIFT_TEMPERATURES:
        if abs(other - temperature) < TEMPERATURE_TOLERANCE:
            continue
        tag = f'{other:g}c'
        print(f'iir bench: trim {trim_code} at {other:g} C', flush=True)
        control = drift_control(trim_code, tag)
        write_deck(os.path.join(out, f'drift_{tag}.cir'), f'trim drift at {other:g} C',
                   header_at(arguments.header, other, out), files, control, level)
        _, seconds = run_deck(out, f'drift_{tag}', control)
        print(f'iir bench: drift deck at {other:g} C took {seconds:.1f} CPU seconds', flush=True)
        drift[other] = drift_loop(out, tag, frequency, loop_dc)

    # Run the tap codes at that trim
    print(f'iir bench: tap codes at trim {trim_code}', flush=True)
    control = codes_control(trim_code, devices)
    write_deck(os.path.join(out, 'codes.cir'), 'tap codes', arguments.header, files, control,
               level)
    log, seconds = run_deck(out, 'codes', control)
    print(f'iir bench: codes deck took {seconds:.1f} CPU seconds', flush=True)

    # Run the calibration leak at the corner's process, hot and at low supply
    hot_low, same = header_hot_low(arguments.header, out)
    if not same:
        print('iir bench: calibration leak at {temperature} C, {vdd} V and {vddl} V'.format(**HOT_LOW),
              flush=True)
        control = []
        for name, ff, fb, cal in HOT_LOW_SETS:
            control += code_commands(ff, fb, trim_code, cal) + dc_pair_commands(name)
        write_deck(os.path.join(out, 'hot_low.cir'), 'calibration leak, hot and low supply', hot_low,
                   files, control, HOT_LOW['vddl'])
        _, seconds = run_deck(out, 'hot_low', control)
        print(f'iir bench: hot, low-supply deck took {seconds:.1f} CPU seconds', flush=True)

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

    # Responses at 8 GHz, the codes without feedback from the loop deck
    responses = {'ff0_fb0': (h_open, s_open), 'ff0_fb31': (None, slicers[trim_code])}
    for name, *_ in CODE_SETS:
        code_frequency, summer, slicer = read_ac(out, name)
        if not numpy.array_equal(code_frequency, frequency):
            raise runner.BenchError(f'the sweep of {name} differs from the open one')
        responses[name] = (summer, slicer)

    # Peaking over DC at the summer, and after the slicer buffer for comparison
    summer, slicer = responses['ff31_fb31']
    figure('peaking_db', decibels(at(frequency, summer, F_PEAK)[0]
                                  / dc.gain('ff31_fb31', 'summer', 'peaking_db')))
    figure('peaking_sbuf_db', decibels(at(frequency, slicer, F_PEAK)[0]
                                       / dc.gain('ff31_fb31', 'sbuf', 'peaking_sbuf_db')))
    figure('dc_gain_db', decibels(dc.gain('ff0_fb0', 'sbuf', 'dc_gain_db')))
    figure('dc_gain_summer_db', decibels(dc.gain('ff0_fb0', 'summer', 'dc_gain_summer_db')))
    figure('main_gain_8ghz_db', decibels(at(frequency, s_open, F_PEAK)[0]))
    for ff, fb in TAP_CODES:
        name = f'ff{ff}_fb{fb}'
        figure(f'gain_dc_{name}_db', decibels(dc.gain(name, 'sbuf', f'gain_dc_{name}_db')))
        figure(f'gain_8ghz_{name}_db', decibels(at(frequency, responses[name][1], F_PEAK)[0]))
    figure('ff_tap_dc', dc.gain('ff31_fb0', 'summer', 'ff_tap_dc')
           / dc.gain('ff0_fb0', 'summer', 'ff_tap_dc') - 1)

    # Check that no data reaches the slicers in calibration
    figure('calibration_leak_dc_db',
           decibels(dc.gain('calibration', 'sbuf', 'calibration_leak_dc_db')
                    / dc.gain('preset', 'sbuf', 'calibration_leak_dc_db')))
    # The slow corner already sits hot at the low supply, so its own pair serves there.
    leak_sets = ('calibration', 'preset') if same else tuple(name for name, *_ in HOT_LOW_SETS)
    figure('calibration_leak_hot_low_dc_db',
           decibels(dc.gain(leak_sets[0], 'sbuf', 'calibration_leak_hot_low_dc_db')
                    / dc.gain(leak_sets[1], 'sbuf', 'calibration_leak_hot_low_dc_db')))
    figure('calibration_leak_8ghz_db',
           decibels(at(frequency, responses['calibration'][1], F_PEAK)[0]
                    / at(frequency, responses['preset'][1], F_PEAK)[0]))

    # Loop at 8 GHz for every trim code, and across the data band at the trim code
    for trim, delay, gain, phase in table:
        figure(f'loop_delay_ps_t{trim}', delay)
        figure(f'loop_gain_t{trim}', gain)
        figure(f'loop_phase_deg_t{trim}', phase)
    figure('loop_gain_dc', loop_dc)
    largest, where = band_maximum(loop_dc, frequency, loops[trim_code])
    # The band maximum has checked that the sweep's first point is AC_START.
    figure('loop_gain_100mhz', signed_magnitude(loops[trim_code][0]))
    figure('loop_gain_band_max', largest)
    figure('loop_gain_band_max_hz', where)
    figure('trim_code', trim_code)
    figure('loop_delay_ps', chosen[1])
    figure('loop_delay_error_ps', error)
    # Print the chosen code's drift, the corner's own temperature included
    for other in DRIFT_TEMPERATURES:
        gain, delay = drift.get(other, (chosen[2], chosen[1]))
        figure(f'loop_delay_ps_{other:g}c', delay)
        figure(f'loop_delay_drift_ps_{other:g}c', delay - chosen[1])
        figure(f'loop_gain_{other:g}c', gain)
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
    figure('cpu_seconds', runner.cpu_seconds())


if __name__ == '__main__':
    runner.guarded(BENCH, main)
