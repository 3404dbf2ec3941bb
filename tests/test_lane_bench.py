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


def model_figures(**changes):
    """Figures as model/run.py prints them after training."""
    figures = {"feedforward_code": 4.0, "feedback_code": 11.0, "trim_code": 7.0,
               "clock_phase_ps": 60.0, "eye_height_mv": 131.9}
    figures.update({f"dac_code{k}": float(code)
                    for k, code in enumerate((-80, -1, 77, -79, 0, 76, -120))})
    figures.update(changes)
    return figures


def test_clock_delay_puts_the_pin_crossing_on_the_model_phase():
    print("the lane launches symbol 0 at 200 ps, so phase 0 with no pin delay is 75 ps")
    assert lane.clock_delay_for(0.0, 0.0) == pytest.approx(75e-12, abs=1e-16)
    print("phase 60 ps, pins 5 ps behind the source: 200 + 60 - 5 = 255, modulo 125 is 5 ps")
    assert lane.clock_delay_for(60.0, 5e-12) == pytest.approx(5e-12, abs=1e-16)
    print("a pin delay taken with the wrong sign would give 15 ps")
    assert lane.clock_delay_for(60.0, 5e-12) != pytest.approx(15e-12, abs=1e-13)
    print("the source delay less the pin delay comes back as the model's phase")
    for phase, pin in ((3.0, 2.5e-12), (124.0, 7e-12), (62.5, 0.0)):
        delay = lane.clock_delay_for(phase, pin)
        assert 0 <= delay < CLOCK_PERIOD
        assert lane.clock_phase_error(delay + pin, phase) == pytest.approx(0, abs=1e-16)


def test_clock_delay_refuses_a_value_that_is_not_finite():
    print("a phase or pin delay that is not finite must raise")
    with pytest.raises(ValueError):
        lane.clock_delay_for(float("nan"), 0.0)
    with pytest.raises(ValueError):
        lane.clock_delay_for(10.0, float("inf"))


def test_clock_phase_error_is_signed_within_half_a_period():
    print("a crossing 3 ps late reads +3, 3 ps early -3, and a whole period later still +3")
    assert lane.clock_phase_error(lane.TX_START + 63e-12, 60.0) == pytest.approx(3e-12)
    assert lane.clock_phase_error(lane.TX_START + 57e-12, 60.0) == pytest.approx(-3e-12)
    assert lane.clock_phase_error(lane.TX_START + 63e-12 + CLOCK_PERIOD, 60.0) == \
        pytest.approx(3e-12)


def test_trained_codes_come_from_the_model_figures():
    print("taps, trim and DAC codes as trained, the clock delay mapped from the phase")
    codes = lane.trained_codes(model_figures(), 5e-12)
    assert (codes["ff"], codes["fb"], codes["trim"]) == (4, 11, 7)
    assert [codes[f"threshold{k}"] for k in range(7)] == [-80, -1, 77, -79, 0, 76, -120]
    assert codes["clock_delay_ps"] == pytest.approx(5.0)
    print("the codes make a lane instance whose first tap bits are code 4, most significant first")
    line = lane.front_end_line(codes, ("padp", "padn"), ("ckinp", "ckinn"))
    words = line.replace("\n+", "").split()
    first = words.index("ckdn") + 3
    assert words[first:first + 5] == ["0", "0", "vddl", "0", "0"]


@pytest.mark.parametrize("name", ["feedback_code", "clock_phase_ps", "dac_code6"])
def test_trained_codes_without_a_model_figure_raise(name):
    print(f"a model run that printed no {name} must fail the lane")
    figures = model_figures()
    del figures[name]
    with pytest.raises(runner.BenchError, match=name):
        lane.trained_codes(figures, 0.0)


def test_thresholds_set_follow_each_slicer_transfer():
    print("code 50 at 2 mV a code from +1 mV is 101 mV; code -50 at 2.5 from -1 is -126 mV")
    codes = {f"threshold{k}": 50 for k in range(7)}
    codes["threshold3"] = -50
    gains = [2.0, 2.0, 2.0, 2.5, 2.0, 2.0, 2.0]
    offsets = [1.0, 1.0, 1.0, -1.0, 1.0, 1.0, 1.0]
    volts = lane.set_thresholds(codes, gains, offsets)
    assert volts[0] == pytest.approx(0.101) and volts[3] == pytest.approx(-0.126)
    with pytest.raises(ValueError):
        lane.set_thresholds(codes, gains[:6], offsets)


def test_phase_instants_pair_each_edge_with_its_symbol():
    edges = 1e-9 + np.arange(10) * CLOCK_PERIOD
    print("lag 3: phase 1's first edge takes received 1, before the compared symbols; "
          "its second takes received 3, symbol 0")
    instants, index = lane.phase_instants(edges, 4e-12, 1, 3, 12)
    assert index.tolist() == [0, 2, 4, 6, 8, 10]
    assert instants[0] == pytest.approx(edges[1] + 4e-12)
    print("phase 0 at the same lag takes the odd symbols, from received 4")
    instants, index = lane.phase_instants(edges, 4e-12, 0, 3, 12)
    assert index.tolist() == [1, 3, 5, 7, 9, 11]
    assert instants[0] == pytest.approx(edges[2] + 4e-12)
    print("lag 2 swaps them back")
    _, index = lane.phase_instants(edges, 0.0, 0, 2, 12)
    assert index.tolist() == [0, 2, 4, 6, 8, 10]


def test_phase_instants_without_a_compared_symbol_raise():
    print("a lag past every edge, a third phase or no symbols must raise")
    edges = np.arange(4) * CLOCK_PERIOD
    for phase, lag, compared in ((0, 40, 10), (2, 0, 10), (0, 0, 0)):
        with pytest.raises(ValueError):
            lane.phase_instants(edges, 0.0, phase, lag, compared)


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
