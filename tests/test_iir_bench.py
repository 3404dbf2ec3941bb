"""IIR bench measurement."""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import iir  # noqa: E402
from benches.runner import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def point_line(values):
    """One wrdata row of an operating point: a scale and a value column a vector."""
    return " ".join(f"2.5e+00 {value:.9e}" for value in values) + "\n"


def write_pair(folder, name, plus, minus):
    for label, values in (("plus", plus), ("minus", minus)):
        (folder / f"dc_{name}_{label}.txt").write_text(point_line(values))


def sweep(start=iir.AC_START, stop=iir.AC_STOP):
    decades = np.log10(stop / start)
    count = int(round(decades * iir.AC_POINTS_PER_DECADE)) + 1
    return start * 10 ** (np.arange(count) / iir.AC_POINTS_PER_DECADE)


def write_ac(folder, name, frequency, x, y, s0, s1=None):
    s1 = s0 if s1 is None else s1
    rows = []
    for f, *values in zip(frequency, x, y, s0, s1):
        rows.append(" ".join(f"{f:.9e} {v.real:.9e} {v.imag:.9e}" for v in values))
    (folder / f"ac_{name}.txt").write_text("\n".join(rows) + "\n")


# DC from two operating points

def test_dc_gain_of_a_known_pair(tmp_path):
    print("a DC pair of +-10 mV at the pads with 30 and 21 mV at the summer gives 2.55")
    write_pair(tmp_path, "case", [0.010, 0.031, -0.004, 0.0], [-0.010, -0.020, 0.006, 0.0])
    points = iir.DcPoints(tmp_path)
    assert points.gain("case", "summer", "test") == pytest.approx(2.55, rel=1e-6)
    assert points.gain("case", "sbuf", "test") == pytest.approx(-0.5, rel=1e-6)


def test_dc_gain_of_a_real_pair():
    print("the ngspice pair at full taps, tt, gives the summer's gain of 0.0749")
    folder = CASES / "iir_dc"
    gain = iir.DcPoints(folder).gain("ff31_fb31", "summer", "peaking_db")
    assert gain == pytest.approx(0.074945, rel=1e-4)


def test_dc_gain_refuses_swapped_points(tmp_path):
    print("a pair whose +delta point sits at the negative input must fail")
    write_pair(tmp_path, "case", [-0.010, -0.02, 0, 0], [0.010, 0.031, 0, 0])
    with pytest.raises(BenchError, match="peaking_db"):
        iir.DcPoints(tmp_path).gain("case", "summer", "peaking_db")


def test_dc_gain_refuses_a_step_that_was_not_applied(tmp_path):
    print("two points at the same input must fail, not divide by a tiny step")
    write_pair(tmp_path, "case", [0.0001, 0.02, 0, 0], [-0.0001, 0.01, 0, 0])
    with pytest.raises(BenchError, match="not a step"):
        iir.DcPoints(tmp_path).gain("case", "summer", "ff_tap_dc")


@pytest.mark.parametrize("case", ["missing", "garbled", "short", "nan", "two rows"])
def test_dc_gain_refuses_bad_files(tmp_path, case):
    print(f"a DC pair with a {case} file must fail and name the figure")
    write_pair(tmp_path, "case", [0.01, 0.02, 0, 0], [-0.01, -0.02, 0, 0])
    plus = tmp_path / "dc_case_plus.txt"
    if case == "missing":
        plus.unlink()
    elif case == "garbled":
        plus.write_text("2.5 0.01 2.5 x 2.5 0 2.5 0\n")
    elif case == "short":
        plus.write_text("2.5 0.01 2.5 0.02\n")
    elif case == "nan":
        plus.write_text(point_line([0.01, float("nan"), 0, 0]))
    else:
        plus.write_text(point_line([0.01, 0.02, 0, 0]) * 2)
    with pytest.raises(BenchError, match="loop_gain_dc has no DC value"):
        iir.DcPoints(tmp_path).gain("case", "summer", "loop_gain_dc")


# Reading the summer and the slicer buffer

def test_read_ac_gives_summer_and_buffer_over_the_pads(tmp_path):
    print("y = 2x and s0 = -3jx read as 2 at the summer and -3j at the buffer")
    frequency = sweep()
    x = 0.4 * np.exp(-1j * frequency / 1e10)
    write_ac(tmp_path, "case", frequency, x, 2 * x, -3j * x, 5 * x)
    read_frequency, summer, buffer = iir.read_ac(tmp_path, "case")
    assert read_frequency[0] == pytest.approx(1e8)
    assert np.allclose(summer, 2, rtol=1e-6)
    assert np.allclose(buffer, -3j, rtol=1e-6)


@pytest.mark.parametrize("case", ["below the pole", "columns out of step", "few columns",
                                  "missing", "text", "short of 8 GHz"])
def test_read_ac_refuses_bad_sweeps(tmp_path, case):
    print(f"an AC file {case} must fail")
    frequency = sweep()
    x = np.ones(len(frequency), dtype=complex)
    if case == "below the pole":
        frequency = sweep(start=1e7)
        x = np.ones(len(frequency), dtype=complex)
    write_ac(tmp_path, "case", frequency, x, x, x)
    path = tmp_path / "ac_case.txt"
    rows = path.read_text().splitlines()
    if case == "columns out of step":
        words = rows[5].split()
        words[3] = "1.0e+09"
        rows[5] = " ".join(words)
        path.write_text("\n".join(rows) + "\n")
    elif case == "few columns":
        path.write_text("\n".join(" ".join(row.split()[:9]) for row in rows) + "\n")
    elif case == "missing":
        path.unlink()
    elif case == "text":
        path.write_text(path.read_text().replace("e+00", "ee+00", 1))
    elif case == "short of 8 GHz":
        path.write_text("\n".join(rows[:150]) + "\n")
    with pytest.raises(BenchError):
        iir.read_ac(tmp_path, "case")


# Loop figures

def test_loop_response_of_a_known_delay():
    print("L = -0.5 exp(-j w 62.5 ps) reads 0.5, -180 degrees and 62.5 ps at 8 GHz")
    frequency = sweep()
    loop = -0.5 * np.exp(-2j * np.pi * frequency * 62.5e-12)
    gain, phase, delay = iir.loop_response(frequency, loop, -0.55)
    assert gain == pytest.approx(0.5, rel=1e-3)
    assert phase == pytest.approx(-180, abs=0.5)
    assert delay == pytest.approx(62.5, abs=0.2)


def test_loop_response_refuses_a_loop_of_the_other_sign():
    print("a loop that reads +0.5 at 100 MHz against a DC gain of -0.5 must fail")
    frequency = sweep()
    loop = 0.5 * np.exp(-2j * np.pi * frequency * 62.5e-12)
    with pytest.raises(BenchError, match="opposite sign"):
        iir.loop_response(frequency, loop, -0.5)


def test_loop_of_open_and_closed_responses():
    print("M = 1.3 and M / (1 - L) with L = -0.8 give L back")
    assert iir.loop_of(np.array([1.3]), np.array([1.3 / 1.8]))[0] == pytest.approx(-0.8)


def test_signed_magnitude():
    print("a gain keeps the sign of its real part")
    assert iir.signed_magnitude(-0.6 + 0.08j) == pytest.approx(-abs(-0.6 + 0.08j))
    assert iir.signed_magnitude(0.6 - 0.08j) == pytest.approx(abs(0.6 - 0.08j))
    with pytest.raises(BenchError):
        iir.signed_magnitude(complex("nan"))


def band_loop(frequency, peak_at, peak):
    """A loop of 0.6 with a bump of the given height at one frequency."""
    return -0.6 - (peak - 0.6) * np.exp(-((np.log10(frequency / peak_at)) / 0.05) ** 2)


@pytest.mark.parametrize("dc, peak, expected, where",
                         [(-0.9, 0.75, 0.9, 0.0), (-0.65, 0.75, 0.75, 5e8)])
def test_band_maximum_picks_dc_or_ac_whichever_is_larger(dc, peak, expected, where):
    print(f"DC {dc} against an AC bump of {peak} at 500 MHz gives {expected}")
    frequency = sweep()
    largest, found = iir.band_maximum(dc, frequency, band_loop(frequency, 5e8, peak))
    assert largest == pytest.approx(expected, rel=1e-3)
    assert found == pytest.approx(where, rel=0.02)


def test_band_maximum_ignores_points_above_the_band():
    print("a bump of 0.95 at 3 GHz is outside the band and does not count")
    frequency = sweep()
    largest, found = iir.band_maximum(-0.62, frequency, band_loop(frequency, 3e9, 0.95))
    assert largest == pytest.approx(0.62, rel=1e-3)
    assert found == 0.0


@pytest.mark.parametrize("case", ["starts low", "starts high", "ends low", "nan dc", "nan ac"])
def test_band_maximum_refuses_bad_sweeps(case):
    print(f"a band maximum on a sweep that {case} must fail")
    frequency = sweep()
    loop = band_loop(frequency, 5e8, 0.7).astype(complex)
    dc = -0.6
    if case == "starts low":
        frequency = sweep(start=1e7)
        loop = band_loop(frequency, 5e8, 0.7)
    elif case == "starts high":
        frequency, loop = frequency[5:], loop[5:]
    elif case == "ends low":
        frequency, loop = frequency[:50], loop[:50]
    elif case == "nan dc":
        dc = float("nan")
    else:
        loop[30] = complex("nan")
    with pytest.raises(BenchError):
        iir.band_maximum(dc, frequency, loop)


# One heated operating point for the trim sweep

def power_log(first, last):
    lines = [f"power trim0 {path} {value:.6e}" for path, value in first.items()]
    lines += [f"power trim15 {path} {value:.6e}" for path, value in last.items()]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("order", ["first", "second"])
def test_trim_power_shift_finds_the_largest_in_either_order(order):
    print(f"the larger shift, on the {order} device, is found")
    first = {"xa.q1": 1.0e-3, "xb.q2": 2.0e-3}
    last = {"xa.q1": 1.0e-3 + 3e-6, "xb.q2": 2.0e-3 - 1e-6}
    if order == "second":
        last = {"xa.q1": 1.0e-3 + 1e-6, "xb.q2": 2.0e-3 - 3e-6}
    shift, path = iir.trim_power_shift(power_log(first, last), list(first))
    assert shift == pytest.approx(3e-6, rel=1e-3)
    assert path == ("xa.q1" if order == "first" else "xb.q2")


@pytest.mark.parametrize("case", ["missing device", "missing tag", "garbled"])
def test_trim_power_shift_refuses_bad_logs(case):
    print(f"a power log with a {case} must fail")
    first = {"xa.q1": 1.0e-3, "xb.q2": 2.0e-3}
    log = power_log(first, first)
    if case == "missing device":
        log = log.replace("power trim15 xb.q2", "power trim15 xc.q9")
    elif case == "missing tag":
        log = "\n".join(line for line in log.splitlines() if "trim15" not in line)
    else:
        log = log.replace("2.000000e-03", "2.0x-03", 1)
    with pytest.raises(BenchError):
        iir.trim_power_shift(log, list(first))


# Deck control

def test_every_dc_point_takes_its_own_heated_operating_point():
    print("each DC point alters the source, runs heated_op and writes its own file")
    lines = iir.dc_pair_commands("ff31_fb31")
    assert lines[:3] == [f"alter vdiff dc = {iir.SOURCE_DELTA:g}", "heated_op",
                         "wrdata dc_ff31_fb31_plus.txt " + " ".join(iir.PROBES)]
    assert lines[4:7] == [f"alter vdiff dc = {-iir.SOURCE_DELTA:g}", "heated_op",
                          "wrdata dc_ff31_fb31_minus.txt " + " ".join(iir.PROBES)]


def test_every_analysis_follows_a_heated_operating_point_at_its_codes():
    print("no ac or tran runs on codes that changed since the last balanced heated_op")
    paths = ["xiir.xmain_p"]
    for control in (iir.loop_control(paths), iir.codes_control(5, []),
                    iir.drift_control(5, "0c")):
        stale, balanced = True, False
        for line in control:
            if line.startswith(("alter vff", "alter vfb", "alter vcal")):
                stale = True
            elif line.startswith("alter vdiff"):
                balanced = line.endswith("= 0")
            elif line == "heated_op":
                stale = not balanced
            elif line.split()[0] in ("ac", "tran"):
                assert not stale, line
        # An AC never starts under 100 MHz.
        assert all(line.split()[3] == "1e+08" for line in control if line.startswith("ac "))


def test_low_rail_from_the_header(tmp_path):
    print("vddl is read from the header, and a header without it fails")
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.param vdd=2.375\n.param vddl=1.14\n")
    assert iir.low_rail(header) == pytest.approx(1.14)
    header.write_text("* ss\n.param vdd=2.375\n")
    with pytest.raises(BenchError):
        iir.low_rail(header)


def test_the_open_loop_is_swept_at_every_trim_code():
    print("the loop deck writes a feedback-off and a full-feedback sweep at each trim code")
    control = iir.loop_control(["xiir.xmain_p"])
    files = iir.output_files(control)
    for trim in iir.TRIM_CODES:
        assert f"ac_{iir.open_name(trim)}.txt" in files
        assert f"ac_loop_t{trim}.txt" in files
    assert len(set(files)) == len(files)


# Trim reach and drift

def test_corner_temperature_from_the_header(tmp_path):
    print("the corner's .temp is read, and a header without one or with two fails")
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.temp 100\n.param vddl=1.14\n")
    assert iir.corner_temperature(header) == pytest.approx(100)
    for text in ("* ss\n.param vddl=1.14\n", "* ss\n.temp 0\n.temp 100\n", "* ss\n.temp hot\n"):
        header.write_text(text)
        with pytest.raises(BenchError):
            iir.corner_temperature(header)


def test_header_at_another_temperature(tmp_path):
    print("the drift header is the corner's with only its .temp changed")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib models hbt_typ\n.temp 27\n.param vddl=1.2\n")
    path = iir.header_at(header, 100, tmp_path)
    assert Path(path).read_text() == "* tt\n.lib models hbt_typ\n.temp 100\n.param vddl=1.2\n"
    assert iir.corner_temperature(path) == pytest.approx(100)


def test_header_hot_low_moves_temperature_and_both_rails(tmp_path):
    print("the hot, low-supply header is the corner's at 100 C, 2.375 V and 1.14 V")
    header = tmp_path / "header.spice"
    header.write_text("* ff\n.lib models hbt_bcs\n.temp 0\n.param vdd=2.625\n.param vddl=1.26\n")
    path, same = iir.header_hot_low(header, tmp_path)
    assert Path(path).read_text() == "* ff\n.lib models hbt_bcs\n.temp 100\n.param vdd=2.375\n.param vddl=1.14\n"
    assert not same
    print("the slow corner already sits there, whichever rail is named first")
    header.write_text("* ss\n.param vddl=1.14\n.param vdd=2.375\n.temp 100\n")
    assert iir.header_hot_low(header, tmp_path)[1]
    print("a hot corner at the nominal supply is not the same")
    header.write_text("* tt\n.temp 100\n.param vdd=2.5\n.param vddl=1.2\n")
    assert not iir.header_hot_low(header, tmp_path)[1]


@pytest.mark.parametrize("text", ["* ff\n.temp 0\n.param vdd=2.625\n",
                                  "* ff\n.temp 0\n.temp 27\n.param vdd=2.625\n.param vddl=1.26\n",
                                  "* ff\n.temp cold\n.param vdd=2.625\n.param vddl=1.26\n",
                                  ""])
def test_header_hot_low_refuses_a_missing_doubled_or_garbled_line(tmp_path, text):
    header = tmp_path / "header.spice"
    header.write_text(text)
    with pytest.raises(BenchError):
        iir.header_hot_low(header, tmp_path)


@pytest.mark.parametrize("order", [1, -1])
def test_reach_picks_the_code_nearest_one_ui_in_either_order(order):
    print("of delays 58.1, 61.0, 63.2 and 66.0 ps, code 2 is nearest 62.5 ps, 0.7 ps off")
    table = [(0, 58.1, 0.4, -170), (1, 61.0, 0.35, -175), (2, 63.2, 0.3, -182),
             (3, 66.0, 0.25, -190)][::order]
    code, error = iir.reach(table)
    assert code == 2
    assert error == pytest.approx(0.7)


@pytest.mark.parametrize("case", ["empty", "nan"])
def test_reach_refuses_an_empty_or_broken_table(case):
    print(f"a {case} trim table fails")
    table = [] if case == "empty" else [(0, float("nan"), 0.3, -180)]
    with pytest.raises(BenchError):
        iir.reach(table)


def test_drift_loop_of_a_known_delay(tmp_path):
    print("M = 1.3 and M / (1 - L) with L = -0.4 exp(-j w 60 ps) read 0.4 and 60 ps")
    frequency = sweep()
    x = np.ones(len(frequency), dtype=complex)
    loop = -0.4 * np.exp(-2j * np.pi * frequency * 60e-12)
    write_ac(tmp_path, "open_0c", frequency, x, 1.3 * x, 0.9 * x)
    write_ac(tmp_path, "loop_0c", frequency, x, 1.3 / (1 - loop), 0.9 * x)
    frequency = iir.read_ac(tmp_path, "open_0c")[0]
    gain, delay = iir.drift_loop(tmp_path, "0c", frequency, -0.5)
    assert gain == pytest.approx(0.4, rel=1e-3)
    assert delay == pytest.approx(60.0, abs=0.1)


@pytest.mark.parametrize("case", ["missing", "other_sweep"])
def test_drift_loop_refuses_a_missing_or_mismatched_sweep(tmp_path, case):
    print(f"a {case} drift sweep fails")
    frequency = sweep()
    x = np.ones(len(frequency), dtype=complex)
    write_ac(tmp_path, "open_100c", frequency, x, 1.3 * x, 0.9 * x)
    if case == "other_sweep":
        other = sweep(stop=iir.AC_STOP / 2)
        ones = np.ones(len(other), dtype=complex)
        write_ac(tmp_path, "loop_100c", other, ones, 2 * ones, ones)
    frequency = iir.read_ac(tmp_path, "open_100c")[0]
    with pytest.raises(BenchError):
        iir.drift_loop(tmp_path, "100c", frequency, -0.5)
