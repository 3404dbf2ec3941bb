"""Front-end tap sweep helpers."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import lane, runner, taps  # noqa: E402
from measure import pam4  # noqa: E402

UNIT_INTERVAL = runner.UNIT_INTERVAL


def delayed_wave(latency_ui, shift, amplitude=0.3):
    """Ideal PAM4 with one-UI ramps, delayed by whole UIs and a shift."""
    symbols = np.asarray(pam4.gray_symbols(pam4.prbs7(2 * taps.SYMBOLS)))
    t = np.arange(0, lane.TX_START + (taps.SYMBOLS + 2) * UNIT_INTERVAL, 0.5e-12)
    start = lane.TX_START + latency_ui * UNIT_INTERVAL + shift
    index = np.clip(np.floor((t - start) / UNIT_INTERVAL).astype(int), 0, len(symbols) - 1)
    volts = symbols[index] / 3 * amplitude
    # Ramp each transition over one UI, so the eye peaks only at the symbol centre.
    kernel = np.ones(125) / 125
    volts = np.convolve(volts, kernel, mode="same")
    return {"time": t, "s0": volts}, symbols


@pytest.mark.parametrize("latency", [12, 25, 39])
def test_best_eye_finds_latency_and_centre(latency):
    print(f"known latency of {latency} UI and 7 ps")
    wave, symbols = delayed_wave(latency, 7e-12)
    eye, centre, levels = taps.best_eye(wave, symbols)
    expected = lane.TX_START + (taps.WARMUP + latency + 0.5) * UNIT_INTERVAL + 7e-12
    assert centre == pytest.approx(expected, abs=2.5e-12)
    assert eye.height == pytest.approx(0.2, abs=0.01)
    assert levels.upper == pytest.approx(0.3, abs=0.005)
    assert levels.lower == pytest.approx(-0.3, abs=0.005)


def test_best_eye_sign_of_levels():
    print("an inverted waveform closes the eye and swaps the levels")
    wave, symbols = delayed_wave(20, 0.0)
    wave["s0"] = -wave["s0"]
    eye, _, levels = taps.best_eye(wave, symbols)
    assert eye.height < 0


def test_best_eye_missing_waveform_raises():
    print("a wave without s0 must raise")
    wave, symbols = delayed_wave(20, 0.0)
    del wave["s0"]
    with pytest.raises(KeyError):
        taps.best_eye(wave, symbols)


def test_best_eye_short_waveform_raises():
    print("a wave that ends early must raise")
    wave, symbols = delayed_wave(20, 0.0)
    keep = wave["time"] < 3e-9
    with pytest.raises(ValueError):
        taps.best_eye({"time": wave["time"][keep], "s0": wave["s0"][keep]}, symbols)
