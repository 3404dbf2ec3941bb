"""Lane bench helpers."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import lane, runner  # noqa: E402

UNIT_INTERVAL = runner.UNIT_INTERVAL
CLOCK_PERIOD = runner.CLOCK_PERIOD


def clock_wave(delay, count=40, step=0.25e-12):
    """Sine clock at 8 GHz whose rising zero crossings sit at delay + k * 125 ps."""
    t = np.arange(0, count * CLOCK_PERIOD, step)
    return t, np.sin(2 * np.pi * (t - delay) / CLOCK_PERIOD)


def test_threshold_bits_sign_and_magnitude():
    print("threshold codes to sign and magnitude bits")
    assert lane.threshold_bits(5) == [1, 0, 0, 0, 0, 1, 0, 1]
    assert lane.threshold_bits(-5) == [0, 0, 0, 0, 0, 1, 0, 1]
    assert lane.threshold_bits(0) == [0] * 8
    assert lane.threshold_bits(127) == [1] * 8


def test_code_bits_most_significant_first():
    print("tap and trim codes to bits")
    assert lane.code_bits(16, 5) == [1, 0, 0, 0, 0]
    assert lane.code_bits(1, 5) == [0, 0, 0, 0, 1]
    assert lane.code_bits(6, 4) == [0, 1, 1, 0]


@pytest.mark.parametrize("value, width", [(32, 5), (-1, 4), (16, 4)])
def test_code_bits_out_of_range_raises(value, width):
    print(f"code {value} in {width} bits must raise")
    with pytest.raises(ValueError):
        lane.code_bits(value, width)


@pytest.mark.parametrize("value", [128, -128, 300])
def test_threshold_out_of_range_raises(value):
    print(f"threshold code {value} must raise")
    with pytest.raises(ValueError):
        lane.threshold_bits(value)


def codes_text(skip=None):
    names = ["ff", "fb", "trim", "clock_delay_ps"] + [f"threshold{k}" for k in range(7)]
    return "".join(f"{name} = 3\n" for name in names if name != skip)


def test_read_codes(tmp_path):
    print("codes file with comments")
    path = tmp_path / "codes.txt"
    path.write_text("# found by hand\n" + codes_text() + "cal = 0  # trailing comment\n")
    codes = lane.read_codes(path)
    assert codes["ff"] == 3 and codes["threshold6"] == 3 and codes["cal"] == 0


def test_read_codes_missing_name_raises(tmp_path):
    print("codes file without fb must raise")
    path = tmp_path / "codes.txt"
    path.write_text(codes_text(skip="fb"))
    with pytest.raises(ValueError, match="fb"):
        lane.read_codes(path)


def test_read_codes_garbled_raises(tmp_path):
    print("garbled codes file must raise")
    path = tmp_path / "codes.txt"
    path.write_text(codes_text() + "trim 7\n")
    with pytest.raises(ValueError):
        lane.read_codes(path)
    path.write_text(codes_text() + "trim = seven\n")
    with pytest.raises(ValueError):
        lane.read_codes(path)


def test_read_codes_missing_file_raises(tmp_path):
    print("missing codes file must raise")
    with pytest.raises(OSError):
        lane.read_codes(tmp_path / "absent.txt")


def test_clock_crossings_rising_and_falling():
    print("rising and falling crossings of a known clock")
    t, clock = clock_wave(20e-12)
    rising = lane.clock_crossings(t, clock, rising=True)
    falling = lane.clock_crossings(t, clock, rising=False)
    assert np.allclose(rising[:5], 20e-12 + np.arange(5) * CLOCK_PERIOD, atol=0.05e-12)
    assert np.allclose(falling[:5], 20e-12 + UNIT_INTERVAL + np.arange(5) * CLOCK_PERIOD, atol=0.05e-12)


def test_clock_crossings_flat_clock_raises():
    print("a dead clock must raise")
    t = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(RuntimeError):
        lane.clock_crossings(t, np.full(t.size, 0.3), rising=True)


def test_clock_delay_known():
    print("delay from bench edge to slicer clock, 17 ps")
    t, bench = clock_wave(20e-12)
    _, slicer = clock_wave(37e-12)
    edges = lane.clock_crossings(t, bench, rising=True)[:-1]
    assert lane.clock_delay(t, slicer, edges, rising=True) == pytest.approx(17e-12, abs=0.1e-12)


def test_clock_delay_inverted_clock_reads_half_period():
    print("a slicer clock with p and n swapped reads 62.5 ps late")
    t, bench = clock_wave(20e-12)
    edges = lane.clock_crossings(t, bench, rising=True)[:-1]
    assert lane.clock_delay(t, -bench, edges, rising=True) == pytest.approx(UNIT_INTERVAL, abs=0.1e-12)


def test_clock_delay_wandering_clock_raises():
    print("a slicer clock that does not follow the bench must raise")
    t, bench = clock_wave(20e-12)
    edges = lane.clock_crossings(t, bench, rising=True)[:-1]
    # Run the slicer clock at 7 GHz, so its crossings drift through the whole period.
    wandering = np.sin(2 * np.pi * t * 7e9)
    with pytest.raises(RuntimeError):
        lane.clock_delay(t, wandering, edges, rising=True)


def test_neighbour_starts_at_mean_and_steps_full():
    print("neighbour current starts at 15 mA and steps between 0 and 30 mA")
    text = lane.neighbour_pwl(3e-9)
    values = [float(x) for x in text[4:-1].split()][1::2]
    assert values[0] == pytest.approx(15e-3)
    assert max(values) == pytest.approx(30e-3) and min(values) == pytest.approx(0.0)


def source_points(path):
    lines = path.read_text().splitlines()
    head = lines[1].split()
    points = [tuple(map(float, line.split()[1:])) for line in lines[2:] if len(line.split()) == 3]
    return head, np.array(points)


def test_transmitter_idles_balanced_then_sends_the_first_symbol(tmp_path):
    print("both lines at 0 V differential from time 0 to the first edge, then opposite symbols")
    symbols = lane.write_transmitter(tmp_path, 40)
    head, positive = source_points(tmp_path / "txp.spice")
    _, negative = source_points(tmp_path / "txn.spice")
    assert head[:5] == ["vtxp", "txp_source", "0", "dc", "0.000000e+00"]
    assert positive[0].tolist() == [0.0, 0.0] and positive[1][1] == 0.0
    assert positive[1][0] == pytest.approx(lane.TX_START - lane.TX_EDGE / 2)
    # The first symbol at the +-3 level is the open-circuit +-0.4 V a line.
    first = symbols[0] / 3 * lane.TX_AMPLITUDE * lane.TX_SOURCE_GAIN / 2
    assert positive[2].tolist() == pytest.approx([lane.TX_START + lane.TX_EDGE / 2, first])
    assert np.allclose(positive[:, 1], -negative[:, 1])
    assert np.all(np.diff(positive[:, 0]) > 0)


def test_transmitter_idles_at_its_common_mode_when_given(tmp_path):
    print("a common mode of 1.7 V: the dc value and the idle level, with the data about it")
    lane.write_transmitter(tmp_path, 40, 1.7)
    head, positive = source_points(tmp_path / "txp.spice")
    _, negative = source_points(tmp_path / "txn.spice")
    assert float(head[4]) == pytest.approx(1.7)
    assert positive[0][1] == pytest.approx(1.7)
    assert np.allclose(positive[:, 1] + negative[:, 1], 3.4)


def branch_set(delays, phases, bench_delay=20e-12):
    """Bench clock and sine branches whose sampling crossings lag the bench by delays."""
    t, bench = clock_wave(bench_delay)
    branches = [(clock_wave(bench_delay + delay)[1], phase0) for delay, phase0 in zip(delays, phases)]
    rising = lane.clock_crossings(t, bench, rising=True)[:-1]
    falling = lane.clock_crossings(t, bench, rising=False)[:-1]
    return t, branches, rising, falling


def test_clock_branch_delays_known():
    print("four branches at 17, 21, 14 and 25 ps, the last two read at their falling crossing")
    t, branches, rising, falling = branch_set([17e-12, 21e-12, 14e-12, 25e-12],
                                              [True, True, False, False])
    delays = lane.clock_branch_delays(t, branches, rising, falling)
    assert delays == pytest.approx([17e-12, 21e-12, 14e-12, 25e-12], abs=0.1e-12)
    assert lane.clock_skew(delays) == pytest.approx(11e-12, abs=0.1e-12)


def test_clock_branch_delays_phase1_reads_the_falling_crossing():
    print("a phase-1 branch whose falling crossing alone is late by 6 ps reads 6 ps late")
    t, bench = clock_wave(20e-12)
    rising = lane.clock_crossings(t, bench, rising=True)[:-1]
    falling = lane.clock_crossings(t, bench, rising=False)[:-1]
    # Shift only the negative half cycles, so the rising crossing stays at the bench's.
    late = np.where(bench < 0, np.interp(t - 6e-12, t, bench), bench)
    phase1, phase0 = lane.clock_branch_delays(t, [(late, False), (late, True)], rising, falling)
    assert phase1 == pytest.approx(6e-12, abs=0.3e-12)
    assert phase0 == pytest.approx(0.0, abs=0.3e-12)


def test_clock_branch_delays_swapped_branch_reads_half_a_period():
    print("a phase-1 branch with p and n swapped reads 62.5 ps late")
    t, branches, rising, falling = branch_set([14e-12], [False])
    swapped = [(-branches[0][0], False)]
    delay, = lane.clock_branch_delays(t, swapped, rising, falling)
    assert delay == pytest.approx(14e-12 + UNIT_INTERVAL, abs=0.1e-12)


@pytest.mark.parametrize("delays", [[17e-12, 21e-12, 14e-12, 25e-12], [25e-12, 14e-12, 21e-12, 17e-12]])
def test_clock_skew_is_the_largest_difference_in_either_order(delays):
    print(f"skew of {[round(d * 1e12) for d in delays]} ps is 11 ps")
    assert lane.clock_skew(delays) == pytest.approx(11e-12)


def test_clock_branch_delays_dead_branch_raises():
    print("a branch that never crosses must raise")
    t, branches, rising, falling = branch_set([17e-12], [True])
    dead = branches + [(np.full(t.size, 0.2), False)]
    with pytest.raises(RuntimeError):
        lane.clock_branch_delays(t, dead, rising, falling)


def test_clock_branch_delays_and_skew_need_branches():
    print("no branches, or one delay, must raise")
    t, _, rising, falling = branch_set([], [])
    with pytest.raises(RuntimeError):
        lane.clock_branch_delays(t, [], rising, falling)
    with pytest.raises(RuntimeError):
        lane.clock_skew([17e-12])


def test_decision_duties_of_gray_prbs7():
    print("lower 0.75, middle 0.5, upper 0.25, error slicer 0.125, each next stage as its slicer")
    from measure import pam4
    duties = lane.decision_duties(pam4.gray_symbols(pam4.prbs7(2 * 127)))
    expected = (0.75, 0.5, 0.25, 0.75, 0.5, 0.25, 0.125)
    for k, duty in enumerate(expected):
        assert duties[f"xafe.xslicer{k}"] == pytest.approx(duty, abs=0.01), k
        assert duties[f"xnext{k}"] == duties[f"xafe.xslicer{k}"]


def test_decision_duties_follow_the_symbols():
    print("all +3: every slicer decides one, the error slicer half the time; all -1: only lower")
    duties = lane.decision_duties([3, 3, 3, 3])
    assert [duties[f"xafe.xslicer{k}"] for k in range(7)] == [1, 1, 1, 1, 1, 1, 0.5]
    duties = lane.decision_duties([-1, -1])
    assert [duties[f"xafe.xslicer{k}"] for k in range(7)] == [1, 0, 0, 1, 0, 0, 0]


@pytest.mark.parametrize("symbols", [[], [0, 1, 3], [2, -3]])
def test_decision_duties_refuse_what_is_not_pam4(symbols):
    print(f"symbols {symbols} must raise")
    with pytest.raises(ValueError):
        lane.decision_duties(symbols)


def split_codes(upper_phase1=66):
    codes = {f"threshold{k}": code for k, code in enumerate((-65, 0, 66, -65, 0, upper_phase1, 98))}
    return codes


def test_phase_split_is_the_largest_difference_at_one_code():
    print("ss's CI switching points: slicers 2 and 5 apart by 46.3 mV, in either order")
    levels = {0: -0.1400, 1: -0.0402, 2: 0.2130, 3: -0.1380, 4: -0.0003, 5: 0.1667, 6: 0.25}
    split, pair = lane.phase_split(levels, split_codes())
    assert split == pytest.approx(0.0463) and pair == (2, 5)
    levels[2], levels[5] = levels[5], levels[2]
    assert lane.phase_split(levels, split_codes()) == (pytest.approx(0.0463), (2, 5))
    # Slicers at different codes are not compared.
    split, pair = lane.phase_split(levels, split_codes(upper_phase1=70))
    assert split == pytest.approx(0.0399) and pair == (1, 4)


def test_phase_split_without_a_switching_point_or_shared_code_raises():
    print("a compared slicer that never switched, and no pair at one code")
    levels = {0: -0.14, 1: 0.0, 2: 0.2, 3: -0.14, 5: 0.2}
    with pytest.raises(runner.BenchError, match="slicer 4 never switched"):
        lane.phase_split(levels, split_codes())
    codes = {f"threshold{k}": k for k in range(7)}
    with pytest.raises(runner.BenchError, match="share a threshold code"):
        lane.phase_split({k: 0.0 for k in range(7)}, codes)


def test_split_resolution_is_the_sum_of_half_margins():
    print("ss's middle slicers: margins 128.6 and 126.6 mV resolve 127.6 mV, in either order")
    margins = {1: 0.1286, 4: 0.1266, 2: 0.0100}
    assert lane.split_resolution(margins, (1, 4)) == pytest.approx(0.1276)
    assert lane.split_resolution(margins, (4, 1)) == pytest.approx(0.1276)
    # Unequal margins, so a doubled or a dropped half shows.
    assert lane.split_resolution(margins, (2, 4)) == pytest.approx(0.0683)


@pytest.mark.parametrize("margins", [{1: 0.13}, {1: 0.13, 4: float("nan")}, {1: 0.13, 4: -0.002}])
def test_split_resolution_without_a_bounded_reading_raises(margins):
    print(f"margins {margins} must raise")
    with pytest.raises(runner.BenchError, match="slicer 4"):
        lane.split_resolution(margins, (1, 4))
