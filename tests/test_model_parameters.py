"""Model parameter file tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.parameters import ParameterError, read_parameters, write_parameters  # noqa: E402

CASES = ROOT / "tests" / "cases"


def known_lines():
    """Return the lines of a small, complete parameter file."""
    lines = [
        "# known file",
        "corner tt",
        "samples_per_ui 16",
        "trim 9   # loop delay code",
        "main 0 0.01 0.06 0.02",
    ]
    lines += [f"feedforward_bit{bit} 0 0 {-0.001 * 2 ** bit} 0" for bit in range(5)]
    lines += [f"loop_bit{bit} 0 {-0.01 * 2 ** bit}" for bit in range(5)]
    lines += [
        "sbuf0 1.1",
        "sbuf1 1.0 0.1",
        "sample_delay_ps0 21.5",
        "sample_delay_ps1 22",
        "dac_gain_mv 2 2 2 2 2 2 2.1",
        "dac_offset_mv 1 -1 0 0 0 0 3",
        "dac_full_scale_mv 254",
        "noise_mv 0.8",
        "bias_settle_ns 75",
        "twin_offset_mv 0",
        "datapath_offset_mv -4",
        "summer_limit_mv 0",
        "loop_fit_code -1",
        "loop_fit 0",
    ]
    return lines


def write(tmp_path, lines):
    path = tmp_path / "lane.params"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_file(tmp_path):
    parameters = read_parameters(write(tmp_path, known_lines()))
    print(f"read corner {parameters.corner}, trim {parameters.trim}, main {parameters.main}")
    assert parameters.corner == "tt"
    assert parameters.trim == 9
    assert np.array_equal(parameters.main, [0, 0.01, 0.06, 0.02])
    assert parameters.sample_delay_ps == (21.5, 22.0)
    assert parameters.dac_gain_mv[6] == 2.1
    assert parameters.dac_offset_mv[0] == 1 and parameters.dac_offset_mv[1] == -1
    assert parameters.datapath_offset_mv == -4
    assert parameters.bias_settle_ns == 75
    # bits 0 and 1 superposed for code 3
    assert parameters.feedforward(3)[2] == pytest.approx(-0.003)
    assert parameters.loop(31)[1] == pytest.approx(-0.31)
    assert np.array_equal(parameters.sbuf[1], [1.0, 0.1])


def test_generated_case_file():
    parameters = read_parameters(CASES / "model_r1_a.params")
    # main cursor of 60 mV four UI after launch, taps of -0.5 c/31
    assert parameters.main[64] == pytest.approx(0.06)
    assert parameters.loop(31)[16] == pytest.approx(-0.5)
    assert parameters.feedforward(31)[80] == pytest.approx(-0.03)


def test_round_trip(tmp_path):
    parameters = read_parameters(write(tmp_path, known_lines()))
    copy = tmp_path / "copy.params"
    write_parameters(copy, parameters)
    again = read_parameters(copy)
    assert np.array_equal(again.main, parameters.main)
    assert again.noise_mv == parameters.noise_mv
    assert again.summer_limit_mv == 0 and again.loop_fit_code == -1


def test_round_trip_with_fit(tmp_path):
    lines = [line for line in fitted_lines(5, ["0", "-0.02", "-0.01"]) if not line.startswith("summer_limit_mv")]
    parameters = read_parameters(write(tmp_path, lines + ["summer_limit_mv 180.5"]))
    copy = tmp_path / "copy.params"
    write_parameters(copy, parameters)
    again = read_parameters(copy)
    assert again.summer_limit_mv == 180.5
    assert again.loop_fit_code == 5
    assert np.array_equal(again.loop(5), [0, -0.02, -0.01])


@pytest.mark.parametrize("old, new, message", [
    ("noise_mv 0.8", "noise_mv 0.8x", "not a number"),
    ("main 0 0.01 0.06 0.02", "main 0 0.01 nan 0.02", "not finite"),
    ("corner tt", "corner", "has no value"),
    ("trim 9   # loop delay code", "trim 9.5", "not an integer"),
    ("trim 9   # loop delay code", "trim 16", "outside"),
    ("samples_per_ui 16", "samples_per_ui 8", "16 samples"),
    ("dac_gain_mv 2 2 2 2 2 2 2.1", "dac_gain_mv 2 2 2 2 2 2", "takes 7"),
    ("dac_gain_mv 2 2 2 2 2 2 2.1", "dac_gain_mv 2 2 2 0 2 2 2", "positive"),
    ("loop_bit0 0 -0.01", "loop_bit0 0.1 -0.01", "must be 0"),
    ("noise_mv 0.8", "noise_mv -0.8", "negative"),
    ("noise_mv 0.8", "nosie_mv 0.8", "unknown item"),
    ("summer_limit_mv 0", "summer_limit_mv -150", "negative"),
    ("summer_limit_mv 0", "summer_limit_mv 150 160", "takes 1"),
    ("loop_fit_code -1", "loop_fit_code 32", "outside -1 to 31"),
    ("loop_fit_code -1", "loop_fit_code 7.5", "not an integer"),
    ("loop_fit 0", "loop_fit 0 -0.1", "single value 0"),
    ("loop_fit 0", "loop_fit 0 -0.1x", "not a number"),
])
def test_garbled_line_fails(tmp_path, old, new, message):
    lines = [new if line == old else line for line in known_lines()]
    assert new in lines
    with pytest.raises(ParameterError, match=message):
        read_parameters(write(tmp_path, lines))


@pytest.mark.parametrize("name", ["bias_settle_ns", "summer_limit_mv", "loop_fit_code", "loop_fit"])
def test_missing_item_fails(tmp_path, name):
    lines = [line for line in known_lines() if line.split()[0] != name]
    with pytest.raises(ParameterError, match=f"missing {name}$"):
        read_parameters(write(tmp_path, lines))


def fitted_lines(code, kernel):
    """Return the known file with a fitted loop kernel at a code."""
    lines = [line for line in known_lines() if line.split()[0] not in ("loop_fit_code", "loop_fit")]
    return lines + [f"loop_fit_code {code}", "loop_fit " + " ".join(kernel)]


def test_loop_fit_replaces_bit_sum_at_its_code(tmp_path):
    parameters = read_parameters(write(tmp_path, fitted_lines(12, ["0", "-0.05", "-0.07", "0.01"])))
    print(f"code 12 kernel {parameters.loop(12)}, code 13 kernel {parameters.loop(13)}")
    assert parameters.loop_fit_code == 12
    # The fitted kernel at code 12, not the bit sum of -0.12
    assert np.array_equal(parameters.loop(12), [0, -0.05, -0.07, 0.01])
    # Bits 0, 2 and 3 superposed at code 13
    assert parameters.loop(13)[1] == pytest.approx(-0.13)
    assert parameters.loop(11)[1] == pytest.approx(-0.11)


def test_loop_fit_faults(tmp_path):
    with pytest.raises(ParameterError, match=r"loop_fit\[0\] must be 0"):
        read_parameters(write(tmp_path, fitted_lines(12, ["0.1", "-0.05"])))
    with pytest.raises(ParameterError, match="at most 2048"):
        read_parameters(write(tmp_path, fitted_lines(12, ["0"] * 2049)))
    assert len(read_parameters(write(tmp_path, fitted_lines(12, ["0"] * 2048))).loop(12)) == 2048


def test_summer_limit(tmp_path):
    lines = [line for line in known_lines() if not line.startswith("summer_limit_mv")]
    parameters = read_parameters(write(tmp_path, lines + ["summer_limit_mv 150"]))
    # 150 mV tanh(150/150) and its odd mirror; small sums pass nearly unchanged
    limited = parameters.summer(np.array([0.15, -0.15, 0.001]))
    print(f"summer at 150 mV: {limited}")
    assert limited[0] == pytest.approx(0.15 * np.tanh(1.0))
    assert limited[1] == pytest.approx(-0.15 * np.tanh(1.0))
    assert limited[2] == pytest.approx(0.001, rel=1e-4)
    linear = read_parameters(write(tmp_path, known_lines()))
    assert linear.summer(0.3) == 0.3


def test_repeated_item_fails(tmp_path):
    with pytest.raises(ParameterError, match="given twice"):
        read_parameters(write(tmp_path, known_lines() + ["noise_mv 0.9"]))


def test_missing_file_fails(tmp_path):
    with pytest.raises(ParameterError, match="missing"):
        read_parameters(tmp_path / "absent.params")
