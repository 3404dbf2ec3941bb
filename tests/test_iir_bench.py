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


# Delay element and trim figures

def write_delay_ac(folder, name, frequency, x, y, tap):
    rows = []
    for f, *values in zip(frequency, x, y, tap):
        rows.append(" ".join(f"{f:.9e} {v.real:.9e} {v.imag:.9e}" for v in values))
    (folder / f"ac_{name}.txt").write_text("\n".join(rows) + "\n")


def element_case(delay_ps, gain, main=1.3, tap_weight=-0.6):
    """Pads, y with the feed-forward tap on, the tap node and M for a delay element of
    the given phase delay and gain, on the bench's delay sweep."""
    frequency = iir.DELAY_START * np.arange(1, iir.DELAY_POINTS + 1)
    x = 0.4 * np.exp(-1j * frequency / 3e10)
    element = gain * np.exp(-2j * np.pi * frequency * delay_ps * 1e-12)
    tap = tap_weight * x * np.exp(-1j * frequency / 2e10)
    return frequency, x, main * x + element * tap, tap, np.full(len(frequency), main, dtype=complex)


@pytest.mark.parametrize("delay_ps", [40.0, 64.0, 80.0])
def test_delay_element_from_a_known_response(tmp_path, delay_ps):
    print(f"a delay element of {delay_ps} ps and gain 0.62 reads back from its files")
    frequency, x, y, tap, main = element_case(delay_ps, 0.62)
    write_delay_ac(tmp_path, "case", frequency, x, y, tap)
    read_frequency, h_tap, tap_over_x = iir.read_delay_ac(tmp_path, "case")
    element = iir.delay_element(main, h_tap, tap_over_x)
    delay, gain = iir.delay_response(read_frequency, element)
    # Past 62.5 ps the phase at 8 GHz is beyond half a turn, so this needs the unwrap.
    assert delay == pytest.approx(delay_ps, abs=0.05)
    assert gain == pytest.approx(0.62, rel=1e-3)


def test_delay_element_refuses_an_inverted_element():
    print("an element that reads -0.62 at 100 MHz must fail")
    frequency, x, y, tap, main = element_case(64.0, -0.62)
    element = iir.delay_element(main, y / x, tap / x)
    with pytest.raises(BenchError, match="quarter turn"):
        iir.delay_response(frequency, element)


def test_delay_element_refuses_a_silent_tap_node():
    print("a tap node with no signal must fail")
    frequency, x, y, tap, main = element_case(64.0, 0.62)
    tap[10] = 0
    with pytest.raises(BenchError, match="no signal"):
        iir.delay_element(main, y / x, tap / x)


@pytest.mark.parametrize("case", ["few columns", "missing", "text", "columns out of step",
                                  "short of 8 GHz", "below 100 MHz"])
def test_read_delay_ac_refuses_bad_files(tmp_path, case):
    print(f"a delay element file {case} must fail")
    frequency, x, y, tap, _ = element_case(64.0, 0.62)
    write_delay_ac(tmp_path, "case", frequency, x, y, tap)
    path = tmp_path / "ac_case.txt"
    rows = path.read_text().splitlines()
    if case == "few columns":
        path.write_text("\n".join(" ".join(row.split()[:6]) for row in rows) + "\n")
    elif case == "missing":
        path.unlink()
    elif case == "text":
        path.write_text(path.read_text().replace("e-01", "ee-01", 1))
    elif case == "columns out of step":
        words = rows[5].split()
        words[6] = "1.0e+09"
        rows[5] = " ".join(words)
        path.write_text("\n".join(rows) + "\n")
    elif case == "short of 8 GHz":
        path.write_text("\n".join(rows[:-1]) + "\n")
    elif case == "below 100 MHz":
        write_delay_ac(tmp_path, "case", np.linspace(5e7, 8e9, len(frequency)), x, y, tap)
    with pytest.raises(BenchError):
        iir.read_delay_ac(tmp_path, "case")


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_trim_steps_find_the_largest_step_in_either_order(order):
    print(f"steps of 1.5 ps with one of 2.9 ps, that step {order} along the code")
    steps = [1.5] * 15
    steps[3 if order == "rising" else 11] = 2.9
    delays = 50 + np.concatenate([[0], np.cumsum(steps)])
    span, largest, smallest = iir.trim_steps(delays)
    assert span == pytest.approx(sum(steps))
    assert largest == pytest.approx(2.9)
    assert smallest == pytest.approx(1.5)


def test_trim_steps_show_a_backward_step():
    print("a delay that falls by 0.4 ps between two codes reads a smallest step of -0.4")
    delays = 50 + 1.5 * np.arange(16)
    delays[8:] -= 1.9
    assert iir.trim_steps(delays)[2] == pytest.approx(-0.4)


@pytest.mark.parametrize("case", ["short", "nan"])
def test_trim_steps_refuse_bad_tables(case):
    print(f"a trim table that is {case} must fail")
    delays = list(50 + 1.5 * np.arange(16))
    if case == "short":
        delays = delays[:15]
    else:
        delays[4] = float("nan")
    with pytest.raises(BenchError):
        iir.trim_steps(delays)


@pytest.mark.parametrize("gains", [[0.6, 0.3, 0.45], [0.3, 0.45, 0.6]])
def test_gain_spread_of_a_known_ratio(gains):
    print(f"gains {gains} spread by a factor of 2, 6.02 dB")
    assert iir.gain_spread_db(gains) == pytest.approx(6.0206, abs=1e-3)


@pytest.mark.parametrize("gains", [[0.5, 0.0, 0.4], [0.5, -0.2], [0.5, float("nan")], []])
def test_gain_spread_refuses_bad_gains(gains):
    print(f"gains {gains} must fail")
    with pytest.raises(BenchError):
        iir.gain_spread_db(gains)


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
    for control in (iir.loop_control(paths), iir.codes_control(5, [])):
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
        assert all(float(line.split()[3]) >= 1e8 for line in control if line.startswith("ac "))


def test_low_rail_from_the_header(tmp_path):
    print("vddl is read from the header, and a header without it fails")
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.param vdd=2.375\n.param vddl=1.14\n")
    assert iir.low_rail(header) == pytest.approx(1.14)
    header.write_text("* ss\n.param vdd=2.375\n")
    with pytest.raises(BenchError):
        iir.low_rail(header)


def test_frame_carries_the_front_end_wire_loads(tmp_path):
    print("the deck holds rx_afe's Cw_ lines on the summer and both slicer rows")
    header = tmp_path / "header.spice"
    header.write_text(".param vddl=1.2\n")
    text = iir.deck_text("test", header, [], ["echo"], 1.2)
    for net in ("yp", "yn", "s0p", "s0n", "s1p", "s1n"):
        assert f"Cw_{net} {net} 0 " in text
    assert "$" not in text.replace("$level", "")


# Tap sweep at 100 MHz

def write_reach(folder, ff, fb, summer, x=0.4 - 0.02j, frequency=iir.REACH_FREQUENCY):
    """One wrdata row of a 100 MHz point: the input, the summer and both buffers."""
    values = [x, summer * x, 0.5 * summer * x, 0.5 * summer * x]
    row = " ".join(f"{frequency:.9e} {v.real:.9e} {v.imag:.9e}" for v in values)
    (folder / f"{iir.reach_name(ff, fb)}.txt").write_text(row + "\n")


def test_reach_point_is_the_summer_over_the_pads(tmp_path):
    print("a summer at 1.3 - 0.1j times the pads reads back as 1.3 - 0.1j")
    write_reach(tmp_path, 0, 0, 1.3 - 0.1j)
    assert iir.read_reach_point(tmp_path, 0, 0) == pytest.approx(1.3 - 0.1j, rel=1e-6)


@pytest.mark.parametrize("case", ["missing", "text", "two rows", "nan", "no input",
                                  "wrong frequency", "few columns"])
def test_reach_point_refuses_bad_files(tmp_path, case):
    print(f"a 100 MHz point that is {case} must fail")
    write_reach(tmp_path, 31, 0, 0.56)
    path = tmp_path / f"{iir.reach_name(31, 0)}.txt"
    row = path.read_text()
    if case == "missing":
        path.unlink()
    elif case == "text":
        path.write_text(row.replace("e+08", "x+08", 1))
    elif case == "two rows":
        path.write_text(row * 2)
    elif case == "nan":
        write_reach(tmp_path, 31, 0, complex("nan"))
    elif case == "no input":
        write_reach(tmp_path, 31, 0, 0.56, x=0j)
    elif case == "wrong frequency":
        write_reach(tmp_path, 31, 0, 0.56, frequency=1e7)
    else:
        path.write_text(" ".join(row.split()[:9]) + "\n")
    with pytest.raises(BenchError):
        iir.read_reach_point(tmp_path, 31, 0)


def test_feedforward_reach_of_a_known_tap():
    print("M = 1.3 and M (1 + aD) with aD = -0.57 read -0.57")
    assert iir.tap_reach("feedforward", 1.3, 1.3 * (1 - 0.57)) == pytest.approx(-0.57)
    print("and a tap of the wrong polarity reads +0.57")
    assert iir.tap_reach("feedforward", 1.3, 1.3 * (1 + 0.57)) == pytest.approx(0.57)


def test_feedback_reach_of_a_known_loop():
    print("M = 1.3 and M / (1 - L) with L = -0.57 read -0.57")
    assert iir.tap_reach("feedback", 1.3, 1.3 / 1.57) == pytest.approx(-0.57)
    print("and the feed-forward reading of the same response differs")
    assert iir.tap_reach("feedforward", 1.3, 1.3 / 1.57) == pytest.approx(-0.363, abs=1e-3)


def test_reach_refuses_an_unknown_tap():
    print("a tap that is neither feedforward nor feedback must fail")
    with pytest.raises(BenchError):
        iir.tap_reach("forward", 1.3, 1.0)
    with pytest.raises(BenchError):
        iir.tap_code_pair("forward", 3)
    with pytest.raises(BenchError):
        iir.tap_code_pair("feedback", 32)


def ideal_reaches(unit=-0.0184, backward=None):
    """Reach of every code, a binary tap of equal steps with one step changed."""
    reaches = {code: unit * code for code in range(iir.FULL_CODE + 1)}
    for code, step in (backward or {}).items():
        for later in range(code + 1, iir.FULL_CODE + 1):
            reaches[later] += step - unit
    return reaches


def test_backward_step_of_a_monotonic_tap_is_its_smallest_step():
    print("equal steps of -0.0184 give a backward step of -0.0184")
    step, code = iir.backward_step(ideal_reaches())
    assert step == pytest.approx(-0.0184)


def test_backward_step_finds_the_top_bit():
    print("code 16 reaching 0.02 less than code 15 gives +0.02 from code 15")
    step, code = iir.backward_step(ideal_reaches(backward={15: 0.02}))
    assert step == pytest.approx(0.02)
    assert code == 15


@pytest.mark.parametrize("order", ["first", "second"])
def test_backward_step_picks_the_larger_in_either_order(order):
    print(f"backward steps of 0.02 and 0.005, the larger {order}, give 0.02")
    steps = {7: 0.02, 23: 0.005} if order == "first" else {7: 0.005, 23: 0.02}
    step, code = iir.backward_step(ideal_reaches(backward=steps))
    assert step == pytest.approx(0.02)
    assert code == (7 if order == "first" else 23)


@pytest.mark.parametrize("case", ["missing code", "nan"])
def test_backward_step_refuses_a_broken_sweep(case):
    print(f"a sweep with a {case} must fail")
    reaches = ideal_reaches()
    if case == "missing code":
        del reaches[16]
    else:
        reaches[9] = float("nan")
    with pytest.raises(BenchError):
        iir.backward_step(reaches)


def test_tap_reaches_from_files(tmp_path):
    print("files of a feedback tap of -0.018 a code read back code by code")
    write_reach(tmp_path, 0, 0, 1.3)
    for code in range(1, iir.FULL_CODE + 1):
        write_reach(tmp_path, 0, code, 1.3 / (1 + 0.018 * code))
    reaches = iir.tap_reaches(tmp_path, "feedback")
    assert reaches[0] == 0
    assert reaches[31] == pytest.approx(-0.558)
    assert iir.backward_step(reaches)[0] == pytest.approx(-0.018)
    print("and a sweep with one file missing fails")
    (tmp_path / f"{iir.reach_name(0, 12)}.txt").unlink()
    with pytest.raises(BenchError):
        iir.tap_reaches(tmp_path, "feedback")


def test_reach_of_a_real_run():
    print("the ngspice points at tt read -0.569 for both taps at full code")
    folder = CASES / "iir_reach"
    for tap in iir.TAPS:
        reach = iir.tap_reaches(folder, tap, codes=(iir.FULL_CODE,))[iir.FULL_CODE]
        assert reach == pytest.approx(-0.569, abs=0.002)


def test_taps_control_runs_every_code_once():
    print("the tap sweep holds both taps off and 62 swept pairs, each written to its own file")
    control = iir.taps_control(5, ["xiir.xa", "xiir.xb"])
    assert "option noopiter" not in control
    assert control.count("heated_op") == 1
    files = iir.output_files(control)
    assert len(set(files)) == len(files) == 63
    assert files[0] == "reach_ff0_fb0.txt"
    assert "reach_ff31_fb0.txt" in files and "reach_ff0_fb31.txt" in files
    assert "reach_ff1_fb1.txt" not in files


def test_every_swept_pair_is_written_after_a_round_at_its_codes():
    print("each pair solves at the old temperatures, then rounds of its own, then writes")
    paths = ["xiir.xa", "xiir.xb"]
    lines = iir.swept_reach_commands(0, 7, 3, paths)
    last_code = max(k for k, line in enumerate(lines) if line.startswith("alter vfb"))
    solves = [k for k, line in enumerate(lines) if line.split()[0] == "ac"]
    assert len(solves) == 2 and solves[0] > last_code
    assert all(lines[k] == "ac lin 1 1e+08 1e+08" for k in solves)
    # The second solve follows the temperatures of every device, inside the rounds.
    rounds = lines.index(f"repeat {iir.thermal.MAX_ROUNDS}")
    for index, path in enumerate(paths):
        alter = lines.index(f"alter @q.{path}.qnpn13g2[dtemp] = thermal_rise[{index}]")
        assert rounds < alter < solves[1]
    assert "alter vdiff dc = 0" in lines[:solves[0]]
    assert lines[-3].startswith("echo sweep_change reach_ff0_fb7 ")
    assert lines[-2:] == ["setplot $thermal_solved",
                          "wrdata reach_ff0_fb7.txt " + " ".join(iir.PROBES)]


@pytest.mark.parametrize("order", ["first", "second"])
def test_sweep_changes_finds_the_largest_in_either_order(order):
    print(f"changes of 0.02 and 0.07 K, the larger {order}, give 0.07 K")
    values = (0.07, 0.02) if order == "first" else (0.02, 0.07)
    log = f"sweep_change reach_ff1_fb0 {values[0]}\nsweep_change reach_ff2_fb0 {values[1]}\n"
    change, name = iir.sweep_changes(log, ["reach_ff1_fb0", "reach_ff2_fb0"])
    assert change == pytest.approx(0.07)
    assert name == ("reach_ff1_fb0" if order == "first" else "reach_ff2_fb0")


@pytest.mark.parametrize("case", ["missing", "garbled", "nan"])
def test_sweep_changes_refuses_bad_logs(case):
    print(f"a sweep log with a {case} change must fail")
    second = {"missing": "", "garbled": "sweep_change reach_ff2_fb0 0.0x1\n",
              "nan": "sweep_change reach_ff2_fb0 nan\n"}[case]
    log = "sweep_change reach_ff1_fb0 0.02\n" + second
    with pytest.raises(BenchError):
        iir.sweep_changes(log, ["reach_ff1_fb0", "reach_ff2_fb0"])

