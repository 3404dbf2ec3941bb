"""Channel model tests.

Known answers for the line algebra, the generated netlist's loss and
polarity, and refusal of a missing or garbled netlist or parameter.
Run with pytest -v for progress.
"""

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "channel"))
import fit  # noqa: E402


@pytest.fixture(scope="module")
def channel():
    return fit.load_channel(ROOT / "channel" / "channel.spice")


def test_lossless_line_known_answer():
    frequency = np.array([1e8, 3e9, 8e9, 16e9])
    z0, delay = 50.0, 1e-9
    s = 2j * np.pi * frequency
    # Per-metre L and C of a 50 ohm line with 1 ns over 1 m.
    line = fit.abcd_line(s * z0 * delay, s * delay / z0, 1.0)
    gain = fit.s21(line, 50.0)
    assert np.allclose(np.abs(gain), 1.0, atol=1e-9)
    expected = np.exp(-2j * np.pi * frequency * delay)
    assert np.allclose(gain, expected, atol=1e-9)


def test_series_resistor_known_answer():
    resistance = np.array([1.0, 10.0, 100.0])
    gain = fit.s21(fit.abcd_series(resistance.astype(complex)), 50.0)
    assert np.allclose(gain, 100.0 / (100.0 + resistance))


def test_model_length_sets_loss():
    length = fit.solve_length(fit.PARAMETERS)
    assert 0.1 < length < 0.4
    assert abs(fit.db(fit.sdd21(8e9, length)) - fit.TARGET_DB) < 0.01


def test_netlist_loss_at_8ghz(channel):
    loss = float(fit.db(fit.netlist_sdd21(8e9, channel))[0])
    print(f"netlist Sdd21 at 8 GHz = {loss:.3f} dB")
    assert abs(loss - fit.TARGET_DB) <= 0.2


def test_netlist_polarity(channel):
    straight = fit.netlist_sdd21(1e6, channel)[0]
    swapped = fit.netlist_sdd21(1e6, channel, ports=("inp", "inn", "outn", "outp"))[0]
    print(f"differential gain {straight.real:.3f}, outputs swapped {swapped.real:.3f}")
    assert straight.real > 0.9
    assert swapped.real < -0.9


def test_pads_are_180_femtofarad_per_line():
    ports, elements = fit.read_subcircuit(ROOT / "channel" / "pads.spice", "pads")
    assert ports == ["inp", "inn", "gnd"]
    capacitors = {e[2]: e[4] for e in elements if e[0] == "c" and e[3] == "gnd"}
    assert capacitors == pytest.approx({"inp": 180e-15, "inn": 180e-15})


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(OSError):
        fit.load_channel(tmp_path / "absent.spice")


@pytest.mark.parametrize("text", [
    "* no subcircuit\nR1 a b 50\n",
    ".subckt channel inp inn outp outn gnd\nR1 inp outp 50\n",
    ".subckt channel inp inn outp outn gnd\nR1 inp outp\n.ends\n",
    ".subckt channel inp inn outp outn gnd\nR1 inp outp fifty\n.ends\n",
    ".subckt channel inp inn outp outn gnd\nB1 inp outp v=1\n.ends\n",
    ".subckt channel inp inn outp outn gnd\nK1 L1 L2 0.2\n.ends\n",
    ".subckt channel inp inn outp outn gnd\nT1 inp gnd outp gnd z0=50\n.ends\n",
    ".subckt channel inp inn outn outp gnd\nR1 inp outp 50\n.ends\n",
])
def test_garbled_netlist_raises(tmp_path, text):
    path = tmp_path / "channel.spice"
    path.write_text(text)
    with pytest.raises(ValueError):
        elements = fit.load_channel(path)
        fit.netlist_sdd21(1e6, elements)


@pytest.mark.parametrize("change", [
    {"z_odd": None},
    {"permittivity": "3.9"},
    {"loss_tangent": -0.01},
    {"z_even": 40.0},
    {"connector_position": 1.5},
    {"r_skin_1ghz": float("nan")},
    {"stray": 1.0},
])
def test_garbled_parameter_raises(change):
    parameters = dict(fit.PARAMETERS)
    for name, value in change.items():
        if value is None:
            del parameters[name]
        else:
            parameters[name] = value
    with pytest.raises(ValueError):
        fit.solve_length(parameters)
