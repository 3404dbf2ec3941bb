"""Waveform reading tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.waveform import read_wrdata, sample  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_read_ngspice_case():
    """Four-symbol RC case written by ngspice wrdata from wrdata_rc.cir."""
    wave = read_wrdata(CASES / "wrdata_rc.txt", ["tx", "rx"])
    time, tx, rx = wave["time"], wave["tx"], wave["rx"]
    print(f"case holds {time.size} points to {time[-1] * 1e12:.1f} ps")
    assert list(wave) == ["time", "tx", "rx"]
    assert time.size == 103
    assert np.all(np.diff(time) > 0)
    # PWL corners of the source
    corners = np.array([0, 152.5, 172.5, 277.5, 297.5, 350]) * 1e-12
    levels = np.array([0.4, 0.4, -0.133333, -0.133333, 0.133333, 0.133333])
    assert np.allclose(sample(time, tx, corners), levels, atol=1e-6)
    # RC lags the falling edge
    assert sample(time, rx, 172.5e-12) > -0.05


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


GOOD = " 0.0e+00  1.0e-01  0.0e+00 -1.0e-01\n 1.0e-12  2.0e-01  1.0e-12 -2.0e-01\n"


def test_read_small_file(tmp_path):
    wave = read_wrdata(write(tmp_path, GOOD), ["a", "b"])
    assert wave["time"].tolist() == [0.0, 1e-12]
    assert wave["a"].tolist() == [0.1, 0.2]
    assert wave["b"].tolist() == [-0.1, -0.2]


def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError, match="missing"):
        read_wrdata(tmp_path / "absent.txt", ["a"])


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "no data"),
        ("\n\n", "no data"),
        (" 0.0 1.0 0.0 2.0\n", "one time point"),
        ("time v(a) time v(b)\n" + GOOD, "non-numeric"),
        (GOOD + " 2.0e-12 3.0e-01\n", "columns"),
        (GOOD + " 2.0e-12 3.0e-01 2.0e-12 nan\n", "non-numeric"),
        (GOOD + " 2.0e-12 3.0e-01 2.5e-12 -3.0e-01\n", "disagree"),
        (GOOD + " 1.0e-12 3.0e-01 1.0e-12 -3.0e-01\n", "does not increase"),
        (GOOD + " 0.5e-12 3.0e-01 0.5e-12 -3.0e-01\n", "does not increase"),
        (GOOD + " 2.0e-12 3.0e-01 2.0e-12 -3,0e-01\n", "non-numeric"),
        (GOOD + " 2.0e-12 3.0e-01 2.0e-12 1e999\n", "out of range"),
    ],
)
def test_garbled_file_raises(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        read_wrdata(write(tmp_path, text), ["a", "b"])


def test_sample_interpolates_linearly():
    times = np.array([0.0, 10e-12, 20e-12])
    values = np.array([0.0, 1.0, -1.0])
    at = np.array([0.0, 2.5e-12, 15e-12, 20e-12])
    assert np.allclose(sample(times, values, at), [0.0, 0.25, 0.0, -1.0])


@pytest.mark.parametrize("at", [-1e-15, 20.001e-12, np.nan])
def test_sample_outside_raises(at):
    with pytest.raises(ValueError):
        sample([0.0, 10e-12, 20e-12], [0.0, 1.0, -1.0], [5e-12, at])


def test_sample_missing_data_raises():
    with pytest.raises(ValueError):
        sample([], [], [0.0])
    with pytest.raises(ValueError):
        sample([0.0, 1.0], [0.0], [0.5])
