"""Transmitter PWL tests."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.pam4 import gray_symbols, prbs7  # noqa: E402
from measure.pwl import pam4_pwl, write_pwl, write_pwl_source  # noqa: E402
from measure.waveform import read_wrdata, sample  # noqa: E402

UI = 62.5e-12
EDGE = 20e-12


def test_points_by_hand():
    """+3, -1, -1, +1 from 100 ps: edges centred on 162.5 and 287.5 ps, none between the -1s."""
    points = pam4_pwl([3, -1, -1, 1], UI, EDGE, 0.4, 100e-12)
    print("points (ps, mV) " + ", ".join(f"({time * 1e12:.1f}, {value * 1e3:.1f})" for time, value in points))
    expected = [
        (0.0, 0.4),
        (152.5e-12, 0.4),
        (172.5e-12, -0.4 / 3),
        (277.5e-12, -0.4 / 3),
        (297.5e-12, 0.4 / 3),
        (350e-12, 0.4 / 3),
    ]
    assert np.allclose(points, expected, rtol=0, atol=1e-18)


@pytest.mark.parametrize(
    "symbols, edge, amplitude, start",
    [
        ([], EDGE, 0.4, 0.0),
        ([3, 2], EDGE, 0.4, 0.0),
        ([3], UI, 0.4, 0.0),
        ([3], EDGE, -0.4, 0.0),
        ([3], EDGE, 0.4, -1e-12),
    ],
)
def test_bad_arguments_raise(symbols, edge, amplitude, start):
    with pytest.raises(ValueError):
        pam4_pwl(symbols, UI, edge, amplitude, start)


def test_write_pwl_lines(tmp_path):
    path = tmp_path / "tx.pwl"
    write_pwl(path, pam4_pwl([3, -1], UI, EDGE, 0.4, 0.0))
    lines = path.read_text().splitlines()
    print(f"PWL lines {lines}")
    assert lines == [
        "0.000000000e+00 4.000000e-01",
        "5.250000000e-11 4.000000e-01",
        "7.250000000e-11 -1.333333e-01",
        "1.250000000e-10 -1.333333e-01",
    ]


def test_write_pwl_refuses_times_that_round_together(tmp_path):
    with pytest.raises(ValueError, match="increase"):
        write_pwl(tmp_path / "tx.pwl", [(1e-9, 0.0), (1e-9 + 1e-20, 0.1)])
    with pytest.raises(ValueError):
        write_pwl(tmp_path / "tx.pwl", [(0.0, np.nan)])


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_ngspice_round_trip(tmp_path):
    """ngspice plays the written source back within the printed precision."""
    symbols = gray_symbols(prbs7(2 * 24))
    points = pam4_pwl(symbols, UI, EDGE, 0.4, 50e-12)
    write_pwl_source(tmp_path / "tx.spice", "Vtx", "tx", "0", points)
    deck = [
        "* Source round trip",
        ".include tx.spice",
        "Rload tx 0 1k",
        ".control",
        "set num_threads=1",
        "tran 1p 1.6n 0 2p",
        "wrdata tx.txt v(tx)",
        ".endc",
        ".end",
    ]
    (tmp_path / "deck.cir").write_text("\n".join(deck) + "\n")
    print("running ngspice")
    subprocess.run(["ngspice", "-b", "deck.cir"], cwd=tmp_path, check=True, capture_output=True)
    wave = read_wrdata(tmp_path / "tx.txt", ["tx"])
    played = sample(wave["time"], wave["tx"], points[:, 0])
    print(f"{wave['time'].size} points, worst difference {np.abs(played - points[:, 1]).max():.2e} V")
    assert np.allclose(played, points[:, 1], atol=1e-6)


def test_dc_value_serves_the_operating_point_and_the_points_the_transient(tmp_path):
    """An op solves at the dc value; a transient starts from the first point."""
    points = np.array([[0.0, 0.4], [100e-12, 0.4], [120e-12, -0.4], [200e-12, -0.4]])
    write_pwl_source(tmp_path / "tx.spice", "Vtx", "tx", "0", points, dc=0.1)
    assert (tmp_path / "tx.spice").read_text().splitlines()[1] == "Vtx tx 0 dc 1.000000e-01 pwl("
    deck = ["* Source dc and waveform", ".include tx.spice", "Rload tx 0 1k", ".control",
            "set num_threads=1", "op", "print v(tx)", "tran 1p 0.2n 0 2p",
            "print v(tx)[0]", ".endc", ".end"]
    (tmp_path / "deck.cir").write_text("\n".join(deck) + "\n")
    print("running ngspice")
    result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=tmp_path, check=True,
                            capture_output=True, text=True)
    values = [float(line.split("=")[1]) for line in result.stdout.splitlines()
              if line.startswith("v(tx")]
    print(f"op {values[0]:.3f} V, transient start {values[1]:.3f} V")
    assert values == pytest.approx([0.1, 0.4], abs=1e-6)
