#!/usr/bin/env python3
"""Delquar budget: swing, noise, ripple and the statistical eye of one corner."""

import argparse
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.special import erfc

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.parameters import ParameterError, UNIT_INTERVAL_PS, read_parameters  # noqa: E402
from model.response import CODES, cursors, peak_time_ps, slicer_response, slicer_stream  # noqa: E402

JITTER_PS = 0.3                 # bench clock, rms random
RIPPLE_MV = 0.5                 # vcc ripple at the summer after 25 dB of rejection, amplitude
THRESHOLD_ERROR_MV = 1.0        # half a DAC step, either sign
TARGET_BER = 1e-12
DAC_MARGIN_MV = 20.0
BIN_MV = 0.02
PHASE_STEP_PS = 0.25
SPAN_UI = 1.0                   # phases scanned either side of the pulse peak
JITTER_SIGMAS = 5
SMALL_CURSOR_MV = 0.005
EYES = ("lower", "middle", "upper")


class Assumptions(NamedTuple):
    noise_mv: float
    jitter_ps: float
    ripple_mv: float
    threshold_error_mv: float


def gaussian_tail(x):
    """Return Q(x), the chance that a unit Gaussian exceeds x."""
    return 0.5 * erfc(x / np.sqrt(2))


def spread(values_mv, pmf, shift_mv):
    """Return the PMF of v + s where s is +-shift and +-3 shift, each a quarter."""
    out = np.zeros_like(pmf)
    for level in (-3, -1, 1, 3):
        bins = int(round(level * shift_mv / BIN_MV))
        if bins >= 0:
            out[bins:] += pmf[: len(pmf) - bins]
        else:
            out[:bins] += pmf[-bins:]
    return out / 4


def ripple_pmf(amplitude_mv):
    """Return the PMF of a sinusoid of the given amplitude sampled at a random phase."""
    phases = (np.arange(720) + 0.5) / 720 * 2 * np.pi
    offsets = np.round(amplitude_mv * np.sin(phases) / BIN_MV).astype(int)
    width = int(np.ceil(amplitude_mv / BIN_MV))
    pmf = np.bincount(offsets + width, minlength=2 * width + 1).astype(float)
    return pmf / pmf.sum()


def isi_pmf(isi_mv, ripple):
    """Return (voltage axis, PMF) of the sum of PAM4 symbols times the ISI cursors, with ripple."""
    reach = 3 * np.sum(np.abs(isi_mv)) + len(ripple) * BIN_MV + 1
    width = int(np.ceil(reach / BIN_MV))
    axis = (np.arange(2 * width + 1) - width) * BIN_MV
    pmf = np.zeros_like(axis)
    pmf[width] = 1.0
    for cursor in isi_mv:
        if abs(cursor) > SMALL_CURSOR_MV:
            pmf = spread(axis, pmf, cursor)
    pmf = np.convolve(pmf, ripple, mode="same")
    return axis, pmf


def eye_errors(main_mv, isi_mv, assumptions, ripple):
    """Return the symbol error rate at each of the three thresholds, at one sampling instant.

    Thresholds sit at -2, 0 and +2 main cursors, where level tracking puts them, moved by the
    threshold error in the worse direction. Only the two levels beside a threshold count.
    """
    axis, pmf = isi_pmf(isi_mv, ripple)
    sigma = max(assumptions.noise_mv, 1e-6)
    rates = []
    for index, threshold in enumerate((-2 * main_mv, 0.0, 2 * main_mv)):
        below, above = (2 * index - 3) * main_mv, (2 * index - 1) * main_mv
        worst = 0.0
        for error in (-assumptions.threshold_error_mv, assumptions.threshold_error_mv):
            level = threshold + error
            low = np.sum(pmf * gaussian_tail((level - below - axis) / sigma))
            high = np.sum(pmf * gaussian_tail((above + axis - level) / sigma))
            worst = max(worst, (low + high) / 4)
        rates.append(worst)
    return rates


def cursor_set(response_mv, instant_ps):
    """Return the main cursor and every other cursor of a response sampled at instant + k UI."""
    count = int(len(response_mv) / 16) + 2
    first = -int(np.ceil(instant_ps / UNIT_INTERVAL_PS))
    values = cursors(response_mv, instant_ps, count - first, first)
    main_index = -first
    return values[main_index], np.delete(values, main_index)


def bathtub(response_mv, centre_ps, assumptions):
    """Return (phases from the centre in ps, rates [phase, eye]) with the clock jitter folded in.

    The rates are worked out on a phase grid and then convolved with the jitter's Gaussian
    sampled on that grid, which holds while the jitter spans a few grid steps.
    """
    phases = np.arange(-SPAN_UI * UNIT_INTERVAL_PS, SPAN_UI * UNIT_INTERVAL_PS + PHASE_STEP_PS / 2, PHASE_STEP_PS)
    ripple = ripple_pmf(assumptions.ripple_mv)
    clean = np.zeros((len(phases), 3))
    for row, phase in enumerate(phases):
        main, isi = cursor_set(response_mv, centre_ps + phase)
        clean[row] = eye_errors(main, isi, assumptions, ripple) if main > 0 else 0.25
    if assumptions.jitter_ps <= 0:
        return phases, clean
    reach = int(np.ceil(JITTER_SIGMAS * assumptions.jitter_ps / PHASE_STEP_PS))
    offsets = np.arange(-reach, reach + 1) * PHASE_STEP_PS
    kernel = np.exp(-0.5 * (offsets / assumptions.jitter_ps) ** 2)
    kernel /= kernel.sum()
    padded = np.pad(clean, ((reach, reach), (0, 0)), mode="edge")
    rates = np.stack([np.convolve(padded[:, eye], kernel, mode="valid") for eye in range(3)], axis=1)
    return phases, rates


def open_span(phases, rates, target=TARGET_BER):
    """Return the width in ps of the open run around the best phase where rate <= target."""
    best = int(np.argmin(rates))
    if rates[best] > target:
        return 0.0
    start = best
    while start > 0 and rates[start - 1] <= target:
        start -= 1
    end = best
    while end < len(rates) - 1 and rates[end + 1] <= target:
        end += 1
    return float(phases[end] - phases[start])


def peak_distortion_height(response_mv, instant_ps):
    """Return the worst-case middle-eye height at one instant: 2 main less 6 sum |ISI|."""
    main, isi = cursor_set(response_mv, instant_ps)
    return 2 * main - 6 * np.sum(np.abs(isi))


def best_codes(parameters):
    """Return the code pair with the largest peak-distortion middle eye, searched at the pulse peak +-8 ps."""
    best = None
    for feedforward in range(CODES):
        for feedback in range(CODES):
            response = 1000 * slicer_response(parameters, feedforward, feedback, 0)
            peak = peak_time_ps(response)
            height = max(peak_distortion_height(response, peak + offset) for offset in np.arange(-8, 8.1, 2))
            if best is None or height > best[0]:
                best = (height, feedforward, feedback)
    return best[1], best[2]


def plot(path, parameters, codes, centre_ps, phases, rates, hmargin_ps):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (eye_axes, tub_axes) = plt.subplots(1, 2, figsize=(11, 4.5))
    # Run a random burst through the summer as the lane does, two UI an eye trace
    rng = np.random.default_rng(1)
    symbols = rng.choice([-3, -1, 1, 3], size=600)
    wave = 1000 * slicer_stream(parameters, codes[0], codes[1], symbols, len(symbols) * 16)
    start = int(centre_ps / (UNIT_INTERVAL_PS / 16)) - 16
    for k in range(60, len(symbols) - 60):
        segment = wave[start + 16 * k: start + 16 * k + 33]
        eye_axes.plot((np.arange(33) - 16) / 16, segment, color="tab:blue", alpha=0.05)
    eye_axes.set_xlabel("time from centre (UI)")
    eye_axes.set_ylabel("slicer input (mV)")
    eye_axes.set_title("eye at the phase-0 slicer input, noiseless")
    for index, name in enumerate(EYES):
        tub_axes.semilogy(phases / UNIT_INTERVAL_PS, np.maximum(rates[:, index], 1e-30), label=f"{name} eye")
    tub_axes.axhline(TARGET_BER, color="gray", linestyle="--")
    tub_axes.set_ylim(1e-30, 1)
    tub_axes.set_xlabel("sampling phase from the pulse peak (UI)")
    tub_axes.set_ylabel("symbol error rate")
    tub_axes.set_title(f"bathtub, margin {hmargin_ps / UNIT_INTERVAL_PS:.3f} UI at 1e-12")
    tub_axes.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--parameters", type=Path, required=True)
    parser.add_argument("--codes", type=int, nargs=2, metavar=("FEEDFORWARD", "FEEDBACK"),
                        help="tap codes, for example those that training found; default the best peak-distortion pair")
    parser.add_argument("--out", type=Path, default=None, help="folder for bathtub.png")
    parser.add_argument("--jitter-ps", type=float, default=JITTER_PS)
    parser.add_argument("--ripple-mv", type=float, default=RIPPLE_MV)
    arguments = parser.parse_args()

    try:
        parameters = read_parameters(arguments.parameters)
    except ParameterError as error:
        print(f"budget: parameter file: {error}", flush=True)
        return 2
    sbuf_gain = float(np.sum(parameters.sbuf[0]))
    assumptions = Assumptions(parameters.noise_mv, arguments.jitter_ps, arguments.ripple_mv * sbuf_gain,
                              THRESHOLD_ERROR_MV)
    print(f"budget: corner {parameters.corner}; noise {assumptions.noise_mv} mV rms at the slicer (parameter file), "
          f"clock jitter {assumptions.jitter_ps} ps rms, ripple {arguments.ripple_mv} mV at the summer "
          f"({assumptions.ripple_mv:.2f} mV at the slicer), thresholds off by +-{THRESHOLD_ERROR_MV} mV, "
          f"independent equiprobable PAM4 symbols", flush=True)

    if arguments.codes:
        feedforward, feedback = arguments.codes
    else:
        print("budget: searching the 1024 code pairs for the largest peak-distortion middle eye", flush=True)
        feedforward, feedback = best_codes(parameters)
    # The statistical eye superposes the cursors of one isolated symbol, which through a
    # limited summer (summer_limit_mv above 0) leaves out the outer levels' compression.
    response = 1000 * slicer_response(parameters, feedforward, feedback, 0)
    peak = peak_time_ps(response)
    main, isi = cursor_set(response, peak)

    # Swing and DAC reach
    outer = 3 * main
    offsets = np.max(np.abs(parameters.dac_offset_mv)) + abs(parameters.datapath_offset_mv)
    print(f"budget: codes {feedforward}/{feedback}, pulse peak {peak:.1f} ps after launch, "
          f"summer limit {parameters.summer_limit_mv:g} mV", flush=True)
    print(f"main_cursor_mv = {main:.2f}")
    print(f"outer_level_mv = {outer:.2f}")
    print(f"slicer_swing_mvppd = {2 * outer:.1f}")
    print(f"dac_headroom_mv = {parameters.dac_full_scale_mv - outer - offsets:.1f}")
    print(f"noise_mv = {assumptions.noise_mv:.3f}")
    print(f"ripple_at_slicer_mv = {assumptions.ripple_mv:.3f}")
    print(f"jitter_ps = {assumptions.jitter_ps:.2f}")
    print(f"peak_distortion_eye_mv = {peak_distortion_height(response, peak):.2f}")
    if parameters.dac_full_scale_mv - outer - offsets < DAC_MARGIN_MV:
        print(f"budget: the outer level and offsets come within {DAC_MARGIN_MV} mV of the DAC's full scale", flush=True)

    # Bathtub and margin
    phases, rates = bathtub(response, peak, assumptions)
    spans = [open_span(phases, rates[:, index]) for index in range(3)]
    for name, span in zip(EYES, spans):
        print(f"budget: {name} eye open {span / UNIT_INTERVAL_PS:.3f} UI at {TARGET_BER:g}", flush=True)
    hmargin = min(spans)
    print(f"hmargin_ui = {hmargin / UNIT_INTERVAL_PS:.3f}")
    print("budget: hmargin_ui is an estimate from the statistical eye under the assumptions above, "
          "not a measured error rate", flush=True)
    if arguments.out:
        arguments.out.mkdir(parents=True, exist_ok=True)
        plot(arguments.out / "bathtub.png", parameters, (feedforward, feedback), peak, phases, rates, hmargin)
        print(f"budget: wrote {arguments.out / 'bathtub.png'}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
