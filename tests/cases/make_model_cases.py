"""Model parameter files for tests and the logic bench.

This script generated the model_*.params files beside it. They are synthetic:
cursors on a smooth pulse, not block runs. Run it again after a change of
the parameter format:

    python3 tests/cases/make_model_cases.py
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model.parameters import (  # noqa: E402
    NO_LOOP_FIT, SAMPLE_PS, SAMPLES_PER_UI, SLICERS, TAP_BITS, UNIT_INTERVAL_PS, LaneParameters, write_parameters,
)

HERE = Path(__file__).resolve().parent

# Main cursor per +1 symbol at y: the +3 level then sits near 200 mV at the
# slicer input with sbuf's gain of 1.1, inside the DAC's 250 mV full scale.
UNIT_MV = 60.0
CHANNEL_DELAY_UI = 4
SBUF_GAIN = 1.1
SBUF_POLE_PS = 8.0
LOOP_POLES = 6
FEEDFORWARD_POLES = 5
LOOP_FREQUENCY_HZ = 8e9
RESPONSE_UI = 16
KERNEL_UI = 5
DAC_STEP_MV = 2.0
WORKED_CURSORS = (0.05, 1.0, 0.31, 0.11, 0.06)

# Logic bench cases of issue 16, part 4
SHORT_STEPS, LONG_STEPS = 0.75, 1.25
REACH_CURSORS = (0.05, 1.0, 0.45, 0.2, 0.08)      # design review R17's post-cursor of 0.45
RAIL_CURSORS = (1.0, 0.6, 0.36, 0.2, 0.1)         # one pole of 0.6: zero forcing wants a = -0.6
RESIDUAL_CODES = (16, 12)                         # trained pair the residual case is built around
RESIDUAL_CURSOR = 0.05                            # third cursor left at that pair, of the main
LEVEL_COMPRESSION = 0.95                          # outer level over three inner levels
CURSOR_COUNT = 8


def bit_weights():
    """Return the tap value of each code bit, -0.5 * 2^bit / 31."""
    return [-0.5 * 2 ** bit / (2 ** TAP_BITS - 1) for bit in range(TAP_BITS)]


def cursor_pulse(cursors, first, unit_mv, length):
    """Return a response with the given cursors one UI apart on a cos^2 pulse two UI wide.

    The pulse is 1 at its centre and 0 one UI either side, so the samples at the
    cursor instants are exactly the cursors.
    """
    times = np.arange(length) * SAMPLE_PS
    response = np.zeros(length)
    for index, cursor in enumerate(cursors):
        centre = (CHANNEL_DELAY_UI + first + index) * UNIT_INTERVAL_PS
        offset = (times - centre) / UNIT_INTERVAL_PS
        inside = np.abs(offset) < 1
        response[inside] += cursor * np.cos(np.pi * offset[inside] / 2) ** 2
    return response * unit_mv / 1000


def pole_kernel(poles, length):
    """Return the discrete kernel of equal real poles, each 30 degrees at 8 GHz, sum 1."""
    tau = math.tan(math.pi / LOOP_POLES) / (2 * math.pi * LOOP_FREQUENCY_HZ) * 1e12
    times = np.arange(length) * SAMPLE_PS
    kernel = times ** (poles - 1) * np.exp(-times / tau)
    return kernel / kernel.sum()


def one_pole(gain, tau_ps, length):
    """Return a discrete one-pole kernel of the given DC gain."""
    alpha = math.exp(-SAMPLE_PS / tau_ps)
    return gain * (1 - alpha) * alpha ** np.arange(length)


def dac_spread(seed):
    """Return per-slicer DAC gains and offsets, seeded."""
    rng = np.random.default_rng(seed)
    gains = DAC_STEP_MV * (1 + 0.01 * rng.standard_normal(SLICERS))
    offsets = 3.0 * rng.standard_normal(SLICERS)
    return np.round(gains, 4), np.round(offsets, 3)


def channel_case(corner, noise_mv=0.8, datapath_offset_mv=0.0, twin_offset_mv=0.0,
                 cursors=WORKED_CURSORS, tap_scale=1.0):
    """Return a lane on the worked 9 dB cursors with pole-made taps and a one-pole sbuf.

    tap_scale sets both taps' steps against the nominal -0.5 c/31.
    """
    length = RESPONSE_UI * SAMPLES_PER_UI
    main = cursor_pulse(cursors, -1, UNIT_MV, length)
    delay = pole_kernel(FEEDFORWARD_POLES, KERNEL_UI * SAMPLES_PER_UI)
    delayed = np.convolve(main, delay)[:length]
    loop = pole_kernel(LOOP_POLES, KERNEL_UI * SAMPLES_PER_UI)
    sbuf = one_pole(SBUF_GAIN, SBUF_POLE_PS, 6 * SAMPLES_PER_UI)
    gains, offsets = dac_spread(1)
    return LaneParameters(
        corner=corner, samples_per_ui=SAMPLES_PER_UI, trim=8, main=main,
        feedforward_bits=[tap_scale * weight * delayed for weight in bit_weights()],
        loop_bits=[tap_scale * weight * loop for weight in bit_weights()],
        sbuf=[sbuf, sbuf], sample_delay_ps=(20.0, 20.0), dac_gain_mv=gains, dac_offset_mv=offsets,
        dac_full_scale_mv=round(127 * gains.min(), 2), noise_mv=noise_mv, bias_settle_ns=80.0,
        twin_offset_mv=twin_offset_mv, datapath_offset_mv=datapath_offset_mv,
        summer_limit_mv=0.0, loop_fit_code=NO_LOOP_FIT, loop_fit=np.zeros(1),
    )


def ideal_case(corner, cursors, noise_mv=0.5, summer_limit_mv=0.0):
    """Return a lane whose taps are exact one-UI delays and whose sbuf is a pure gain.

    Its equaliser is (1 + a/z)/(1 - b/z) on the cursors at the cursor instants, so the
    codes that training should reach are zero forcing on those cursors.
    """
    length = RESPONSE_UI * SAMPLES_PER_UI
    main = cursor_pulse(cursors, 0, UNIT_MV, length)
    delayed = np.concatenate([np.zeros(SAMPLES_PER_UI), main[:-SAMPLES_PER_UI]])
    unit_delay = np.zeros(SAMPLES_PER_UI + 1)
    unit_delay[SAMPLES_PER_UI] = 1.0
    gains, offsets = dac_spread(2)
    return LaneParameters(
        corner=corner, samples_per_ui=SAMPLES_PER_UI, trim=8, main=main,
        feedforward_bits=[weight * delayed for weight in bit_weights()],
        loop_bits=[weight * unit_delay for weight in bit_weights()],
        sbuf=[np.array([SBUF_GAIN]), np.array([SBUF_GAIN])], sample_delay_ps=(20.0, 20.0),
        dac_gain_mv=gains, dac_offset_mv=offsets, dac_full_scale_mv=round(127 * gains.min(), 2),
        noise_mv=noise_mv, bias_settle_ns=80.0, twin_offset_mv=0.0, datapath_offset_mv=0.0,
        summer_limit_mv=summer_limit_mv, loop_fit_code=NO_LOOP_FIT, loop_fit=np.zeros(1),
    )


def tap_value(code):
    """Return the nominal tap value of a code, -0.5 c/31."""
    return -0.5 * code / (2 ** TAP_BITS - 1)


def residual_cursors(codes=RESIDUAL_CODES, residual=RESIDUAL_CURSOR, count=CURSOR_COUNT):
    """Return cursors that ideal taps at codes equalise to 1, 0, 0 and a residual third cursor.

    The channel is g (1 - b/z) / (1 + a/z) with g = 1 + residual / z^3, cut at count cursors.
    """
    feedforward, feedback = (tap_value(code) for code in codes)
    target = np.zeros(count)
    target[0], target[3] = 1.0, residual
    numerator = np.convolve(target, [1.0, -feedback])[:count]
    cursors = np.zeros(count)
    for index in range(count):
        cursors[index] = numerator[index] - (feedforward * cursors[index - 1] if index else 0.0)
    return [round(float(value), 6) for value in cursors]


def compression_limit_mv(ratio=LEVEL_COMPRESSION, unit_mv=UNIT_MV):
    """Return the summer limit X at which X tanh(3u/X) is ratio times 3 X tanh(u/X), u the unit level."""
    low, high = 1e-6, 3.0
    # Bisect on v = u/X; the ratio tanh(3v) / (3 tanh v) falls from 1 as v grows
    for _ in range(200):
        middle = 0.5 * (low + high)
        if math.tanh(3 * middle) / (3 * math.tanh(middle)) > ratio:
            low = middle
        else:
            high = middle
    return round(unit_mv / (0.5 * (low + high)), 3)


CASES = {
    "model_synthetic": (
        lambda: channel_case("synthetic"),
        "Cursors 0.05, 1, 0.31, 0.11, 0.06 of 60 mV, six-pole loop, five-pole feed-forward, sbuf 1.1 with one pole."),
    "model_r1_a": (
        lambda: ideal_case("r1_a", [1.0, 0.31, 0.11]),
        "Design review R1 cursors 1, 0.31, 0.11 of 60 mV on ideal one-UI taps."),
    "model_r1_b": (
        lambda: ideal_case("r1_b", [1.0, 0.5, 0.12]),
        "Design review R1 cursors 1, 0.5, 0.12 of 60 mV on ideal one-UI taps."),
    "model_noise_20mv": (
        lambda: ideal_case("noise_20mv", [1.0, 0.31, 0.11], noise_mv=20.0),
        "Design review R1 cursors 1, 0.31, 0.11 with 20 mV of slicer noise, so that errors occur."),
    "model_offset_15mv": (
        lambda: channel_case("offset_15mv", datapath_offset_mv=15.0),
        "The synthetic lane with a 15 mV data-path offset (design review R2)."),
    "model_cal_fail": (
        lambda: channel_case("cal_fail", twin_offset_mv=300.0),
        "The synthetic lane with a 300 mV twin-pair offset, beyond the DAC's reach."),
    "model_steps_short": (
        lambda: channel_case("steps_short", tap_scale=SHORT_STEPS),
        "The synthetic lane with both taps' steps 25% short."),
    "model_steps_long": (
        lambda: channel_case("steps_long", tap_scale=LONG_STEPS),
        "The synthetic lane with both taps' steps 25% long."),
    "model_reach": (
        lambda: channel_case("reach", cursors=REACH_CURSORS),
        "Cursors 0.05, 1, 0.45, 0.2, 0.08: a first post-cursor beyond the feed-forward tap's reach."),
    "model_rail": (
        lambda: ideal_case("rail", list(RAIL_CURSORS)),
        "Cursors 1, 0.6, 0.36, 0.2, 0.1 on ideal one-UI taps: the best pair has the feed-forward tap at code 31."),
    "model_residual": (
        lambda: ideal_case("residual", residual_cursors(), summer_limit_mv=compression_limit_mv()),
        f"Ideal taps at codes {RESIDUAL_CODES[0]}/{RESIDUAL_CODES[1]} leave a third cursor of "
        f"{RESIDUAL_CURSOR} of the main; the summer limit compresses the outer levels to "
        f"{LEVEL_COMPRESSION} (design review R18)."),
}


def garbled_copy(source, path):
    """Write a copy of a case file with one sample of main that is not a number."""
    lines = source.read_text().splitlines()
    for index, line in enumerate(lines):
        if line.startswith("main "):
            fields = line.split()
            fields[5] = "0.0x12"
            lines[index] = " ".join(fields)
    header = f"# Deliberately garbled copy of {source.stem}: one sample of main is not a number."
    path.write_text("\n".join([header] + lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=HERE)
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)
    for name, (make, about) in CASES.items():
        path = arguments.out / f"{name}.params"
        write_parameters(path, make(), comments=[
            "Generated by tests/cases/make_model_cases.py; synthetic, not from block runs.", about])
        print(f"wrote {path}", flush=True)
    garbled = arguments.out / "model_garbled.params"
    garbled_copy(arguments.out / "model_r1_a.params", garbled)
    print(f"wrote {garbled}", flush=True)


if __name__ == "__main__":
    main()
