"""Slicer part of the blocks bench: threshold search, operating point and aperture."""

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import runner, slicer  # noqa: E402

PERIOD = slicer.PERIOD


def sampling_fraction(offset, instant, spread):
    """Share of a Gaussian sampling function that lies before offset."""
    return 0.5 * (1 + math.erf((offset - instant) / (spread * math.sqrt(2))))


def model_decision(kind, offset, instant, spread, threshold_error=0.0):
    """Decision of a linear slicer for a step at offset from its clock crossing."""
    before, after = slicer.step_levels(kind)
    share = sampling_fraction(offset, instant, spread)
    value = (before - threshold_error) * share + (after - threshold_error) * (1 - share)
    return 1 if value > 0 else -1


def model_cycles(instant, spread, offsets, threshold_error=0.0):
    return [(kind, offset, model_decision(kind, offset, instant, spread, threshold_error))
            for kind in ("rise", "fall", "setup", "hold") for offset in offsets]


# aperture

def test_known_aperture():
    print("aperture of a linear slicer with a Gaussian sampling function")
    instant, spread = -6e-12, 3e-12
    offsets = np.arange(-30e-12, 20e-12, 0.25e-12)
    figures = slicer.aperture_figures(model_cycles(instant, spread, offsets))
    # 10-to-90% width of a Gaussian's integral
    window = 2 * 1.2816 * spread
    assert figures["instant"] == pytest.approx(instant, abs=0.3e-12)
    assert figures["window"] == pytest.approx(window, abs=0.3e-12)
    assert figures["resolution"] == pytest.approx(0.25e-12)
    # A threshold 1 mV off moves the rising and the falling flip apart, not their mean.
    shifted = slicer.aperture_figures(model_cycles(instant, spread, offsets, threshold_error=0.001))
    assert shifted["instant"] == pytest.approx(instant, abs=0.3e-12)
    assert abs(shifted["flips"]["rise"][0] - shifted["flips"]["fall"][0]) > 0.5e-12


def test_window_follows_spread():
    print("a sampling function twice as wide reads a window twice as wide")
    offsets = np.arange(-40e-12, 30e-12, 0.25e-12)
    narrow = slicer.aperture_figures(model_cycles(0.0, 2e-12, offsets))["window"]
    wide = slicer.aperture_figures(model_cycles(0.0, 4e-12, offsets))["window"]
    assert wide / narrow == pytest.approx(2, rel=0.1)


def test_swapped_step_direction_fails():
    print("a rising step read as a falling one does not flip the expected way")
    offsets = np.arange(-20e-12, 20e-12, 1e-12)
    cycles = model_cycles(0.0, 3e-12, offsets)
    swapped = [("fall" if kind == "rise" else "rise" if kind == "fall" else kind, offset, decision)
               for kind, offset, decision in cycles]
    with pytest.raises(ValueError):
        slicer.aperture_figures(swapped)


def test_flip_time_brackets_and_order():
    print("flip halfway between the last early and the first late decision, in any input order")
    offsets = [3e-12, -1e-12, 1e-12, 0.0, 2e-12, -2e-12]
    decisions = [-1, 1, -1, 0, -1, 1]
    flip, width = slicer.flip_time(offsets, decisions, 1)
    assert flip == pytest.approx(0.0)
    assert width == pytest.approx(2e-12)
    flip, width = slicer.flip_time(offsets[::-1], decisions[::-1], 1)
    assert flip == pytest.approx(0.0)
    # A late early value and an early late value give different flips.
    assert slicer.flip_time([0, 1, 2, 3], [1, 1, -1, -1], 1)[0] == pytest.approx(1.5)
    assert slicer.flip_time([0, 1, 2, 3], [1, -1, -1, -1], 1)[0] == pytest.approx(0.5)


@pytest.mark.parametrize("decisions", [[1, 1, 1, 1], [-1, -1, -1, -1], [1, -1, 1, -1], [1, 0, 1, -1],
                                       [-1, -1, 1, 1]])
def test_flip_time_refuses(decisions):
    print(f"no single flip from 1 to -1 in {decisions}")
    with pytest.raises(ValueError):
        slicer.flip_time([0, 1, 2, 3], decisions, 1)


def test_flip_time_refuses_garbled():
    print("unequal lengths and foreign decision values fail")
    with pytest.raises(ValueError):
        slicer.flip_time([0, 1, 2], [1, -1], 1)
    with pytest.raises(ValueError):
        slicer.flip_time([0, 1, 2], [1, 2, -1], 1)
    with pytest.raises(ValueError):
        slicer.flip_time([0, 1], [1, -1], 0)


# One step a picosecond, the clean flip between -1 and 0 ps
CONTRARY_OFFSETS = [offset * 1e-12 for offset in range(-5, 5)]


@pytest.mark.parametrize("decisions, contrary", [
    ([1, 1, -1, 1, 1, -1, -1, -1, -1, -1], (-3e-12, -1)),     # late decision on the early side
    ([1, 1, 1, 1, 1, -1, -1, 1, -1, -1], (2e-12, 1)),         # early decision on the late side
])
def test_fit_flip_one_contrary_decision(decisions, contrary):
    print(f"one decision against the flip at -0.5 ps, {contrary[1]:+d} at {contrary[0] * 1e12:.0f} ps, in both orders")
    for order in (1, -1):
        flip, width, fewest, against = slicer.fit_flip(CONTRARY_OFFSETS[::order], decisions[::order], 1)
        assert flip == pytest.approx(-0.5e-12)
        assert width == pytest.approx(1e-12)
        assert fewest == 1
        assert against == [pytest.approx(contrary)]
        assert slicer.flip_time(CONTRARY_OFFSETS[::order], decisions[::order], 1) == pytest.approx((-0.5e-12, 1e-12))


def test_fit_flip_clean_sweep_has_no_contrary_decision():
    print("a sweep that flips once through an undecided run reads as before, with none against it")
    flip, width, fewest, against = slicer.fit_flip(CONTRARY_OFFSETS, [-1, -1, -1, 0, 0, 1, 1, 1, 1, 1], -1)
    assert (flip, width, fewest, against) == (pytest.approx(-1.5e-12), pytest.approx(3e-12), 0, [])


def test_fit_flip_even_places_span_both():
    print("a decision against the trend next to the bracket fits two places equally; the flip takes their span")
    flip, width, fewest, against = slicer.fit_flip(CONTRARY_OFFSETS, [1, 1, 1, 1, -1, 1, -1, -1, -1, -1], 1)
    assert flip == pytest.approx(-0.5e-12)
    assert width == pytest.approx(3e-12)
    assert fewest == 1
    assert [offset for offset, decision in against] == pytest.approx([-1e-12, 0.0])


def test_fit_flip_aperture_figures_report_contrary():
    print("the aperture reports each kind's decisions against its flip")
    offsets = np.arange(-20e-12, 20e-12, 1e-12)
    cycles = model_cycles(0.0, 3e-12, offsets)
    # Turn the hold step 2 ps past its flip the other way.
    hold_flip = slicer.aperture_figures(cycles)["flips"]["hold"][0]
    target = min((abs(offset - hold_flip - 2e-12), n) for n, (kind, offset, decision) in enumerate(cycles)
                 if kind == "hold")[1]
    kind, offset, decision = cycles[target]
    cycles[target] = (kind, offset, -decision)
    figures = slicer.aperture_figures(cycles)
    assert figures["contrary"]["hold"] == (1, [(pytest.approx(offset), -decision)])
    assert all(figures["contrary"][each][0] == 0 for each in ("rise", "fall", "setup"))
    assert figures["flips"]["hold"][0] == pytest.approx(hold_flip)


@pytest.mark.parametrize("offsets, decisions", [
    # the phase-1 setup steps of the slicer bench at slow_passives_fast_hbt (9d41eb1)
    ([-55.87, -47.88, -43.88, -40.87, -38.87, -36.86, -34.85, -32.83, -30.82, -27.85, -23.88, -15.87],
     [1, 1, 1, -1, -1, -1, 1, -1, -1, -1, -1, -1]),
    # two against the flip, each within reach
    ([-5, -4, -3, -2, -1, 0, 1, 2, 3, 4], [1, 1, -1, 1, 1, -1, -1, 1, -1, -1]),
    # an undecided step far before the flip
    ([-12, -8, -4, -2, -1, 0, 1, 2, 4, 8], [0, 1, 1, 1, 1, -1, -1, -1, -1, -1]),
])
def test_fit_flip_refuses_past_bound(offsets, decisions):
    print(f"decisions {decisions} lie past the bound on contrary decisions")
    with pytest.raises(ValueError, match="contrary decisions"):
        slicer.fit_flip([offset * 1e-12 for offset in offsets], decisions, 1)


@pytest.mark.parametrize("offsets, decisions", [
    ([0.0, float("nan"), 2e-12, 3e-12], [1, 1, -1, -1]),
    ([0.0, 1e-12, 2e-12, 3e-12], ["1", "1", "-1", "-1"]),
    ([0.0, 1e-12, 2e-12, 3e-12], [1, 0.5, -1, -1]),
    ([0.0, 1e-12, 2e-12, 3e-12], [1, 1, -1]),
    ([], []),
])
def test_fit_flip_refuses_garbled(offsets, decisions):
    print(f"garbled sweep {offsets} {decisions} fails")
    with pytest.raises(ValueError):
        slicer.fit_flip(offsets, decisions, 1)


def test_hold_before_setup_fails():
    print("a hold flip ahead of the setup flip is refused")
    offsets = np.arange(-20e-12, 20e-12, 1e-12)
    cycles = model_cycles(0.0, 3e-12, offsets)
    exchanged = [("hold" if kind == "setup" else "setup" if kind == "hold" else kind, offset,
                  -decision if kind in ("setup", "hold") else decision)
                 for kind, offset, decision in cycles]
    with pytest.raises(ValueError):
        slicer.aperture_figures(exchanged)


def test_missing_kind_fails():
    print("an aperture without its hold steps fails")
    cycles = [cycle for cycle in model_cycles(0.0, 3e-12, np.arange(-20e-12, 20e-12, 1e-12))
              if cycle[0] != "hold"]
    with pytest.raises(ValueError):
        slicer.aperture_figures(cycles)


def synthetic_run(instant, spread, schedule, edges, step=0.1e-12, swing=0.3, turned=()):
    """Clock, data and output waveforms of a linear slicer that decides at each rising crossing.
    A preset cycle decides its planned decision; the cycles in turned decide the other way."""
    time = np.arange(0, edges[-1] + PERIOD, step)
    clock = np.sin(2 * np.pi * (time - edges[0]) / PERIOD) * 0.25
    data = np.zeros_like(time)
    output = np.zeros_like(time)
    previous = -swing
    for n, (edge, (kind, offset)) in enumerate(zip(edges, schedule)):
        before, after = slicer.cycle_levels(kind, offset)
        start = edges[n - 1] + PERIOD / 2 if n else 0.0
        stop = edge + PERIOD / 2
        span = (time >= start) & (time < stop)
        if offset is None:
            data[span] = before
            decision = slicer.PRESET_DECISIONS[kind]
        else:
            data[span] = np.where(time[span] < edge + offset, before, after)
            decision = model_decision(kind, offset, instant, spread)
        if n in turned:
            decision = -decision
        # the output turns 10 ps after the crossing and holds until the next one turns
        output[(time >= start + 10e-12 - PERIOD / 2 if n else time >= 0) & (time < edge + 10e-12)] = previous
        output[time >= edge + 10e-12] = decision * swing
        previous = decision * swing
    return time, clock, data, output


def test_cycle_results_from_waveforms():
    print("step times and decisions read from clock, data and output waveforms")
    edges = 200e-12 + PERIOD * np.arange(8)
    schedule = [("rise", offset) for offset in (-9e-12, -7e-12, -5e-12, -3e-12, -1e-12, 1e-12, 3e-12, 5e-12)]
    time, clock, data, output = synthetic_run(-2e-12, 2e-12, schedule, edges)
    cycles = slicer.cycle_results(time, clock, data, output, 0.0, edges, schedule)
    offsets = [offset for kind, offset, decision in cycles]
    assert offsets == pytest.approx([offset for kind, offset in schedule], abs=0.15e-12)
    assert [decision for kind, offset, decision in cycles] == [1, 1, 1, 1, -1, -1, -1, -1]
    flip, width = slicer.flip_time(offsets, [d for k, o, d in cycles], 1)
    assert flip == pytest.approx(-2e-12, abs=0.2e-12)


def test_cycle_results_swapped_clock_reads_differently():
    print("the same run read against the other clock edge does not give the same steps")
    edges = 200e-12 + PERIOD * np.arange(8)
    schedule = [("rise", offset) for offset in np.linspace(-9e-12, 5e-12, 8)]
    time, clock, data, output = synthetic_run(-2e-12, 2e-12, schedule, edges)
    right = slicer.cycle_results(time, clock, data, output, 0.0, edges, schedule)
    try:
        swapped = slicer.cycle_results(time, -clock, data, output, 0.0, edges, schedule)
    except ValueError:
        return
    assert [o for k, o, d in swapped] != pytest.approx([o for k, o, d in right], abs=1e-12)


def test_cycle_results_refuses_garbled():
    print("a NaN, unequal vectors or a missing step fail")
    edges = 200e-12 + PERIOD * np.arange(4)
    schedule = [("rise", offset) for offset in (-4e-12, -2e-12, 0.0, 2e-12)]
    time, clock, data, output = synthetic_run(0.0, 2e-12, schedule, edges)
    broken = output.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        slicer.cycle_results(time, clock, data, broken, 0.0, edges, schedule)
    with pytest.raises(ValueError):
        slicer.cycle_results(time[:-1], clock, data, output, 0.0, edges, schedule)
    with pytest.raises(ValueError):
        slicer.cycle_results(time, clock, np.zeros_like(data) - 0.05, output, 0.0, edges, schedule)
    with pytest.raises(ValueError):
        slicer.cycle_results(time, clock, data, output, 0.0, edges, schedule[:3])


def preset_run(turned=()):
    """A slicer alternating setup and hold steps with a preset cycle ahead of each."""
    schedule = [("high", None), ("setup", -20e-12), ("low", None), ("hold", -8e-12),
                ("high", None), ("setup", -10e-12), ("low", None), ("hold", 0.0)]
    edges = 200e-12 + PERIOD * np.arange(len(schedule))
    return schedule, edges, synthetic_run(-10e-12, 4e-12, schedule, edges, turned=turned)


def test_cycle_results_reads_test_cycles_past_presets():
    print("preset cycles decided as planned leave the test cycles' steps and decisions")
    schedule, edges, (time, clock, data, output) = preset_run()
    cycles = slicer.cycle_results(time, clock, data, output, 0.0, edges, schedule)
    assert [kind for kind, offset, decision in cycles] == ["setup", "hold", "setup", "hold"]
    assert [offset for kind, offset, decision in cycles] == pytest.approx([-20e-12, -8e-12, -10e-12, 0.0],
                                                                         abs=0.15e-12)
    # flips at -15.1 (setup) and -4.9 ps (hold): each test once either side
    assert [decision for kind, offset, decision in cycles] == [1, -1, -1, 1]


@pytest.mark.parametrize("cycle, kind", [(0, "high"), (2, "low"), (6, "low")])
def test_preset_decided_wrongly_fails(cycle, kind):
    print(f"a {kind} preset cycle {cycle} that decided the other way fails by its number")
    schedule, edges, (time, clock, data, output) = preset_run(turned=(cycle,))
    with pytest.raises(ValueError, match=f"preset cycle {cycle} \\({kind}"):
        slicer.cycle_results(time, clock, data, output, 0.0, edges, schedule)


def test_preset_undecided_fails():
    print("a preset cycle whose output sits within the margin fails")
    schedule, edges, (time, clock, data, output) = preset_run()
    held = (time > edges[4] + 5e-12) & (time < edges[5] + 5e-12)
    output[held] = 0.2 * slicer.APERTURE_MARGIN
    with pytest.raises(ValueError, match="preset cycle 4"):
        slicer.cycle_results(time, clock, data, output, 0.0, edges, schedule)


def test_alternating_schedule_has_presets():
    print("the alternating slicer runs a preset on each test's early decision ahead of each test cycle")
    single = slicer.aperture_schedule(("setup",))
    assert single == [("setup", pytest.approx(-36e-12 + offset)) for offset in slicer.APERTURE_OFFSETS]
    schedule = slicer.aperture_schedule(("setup", "hold"))
    assert len(schedule) == 2 * slicer.APERTURE_CYCLES
    presets, tests = schedule[0::2], schedule[1::2]
    assert [kind for kind, offset in tests] == ["setup", "hold"] * (slicer.APERTURE_CYCLES // 2) + ["setup"]
    assert all(offset is None for kind, offset in presets)
    assert [kind for kind, offset in presets] == [{"setup": "high", "hold": "low"}[kind] for kind, offset in tests]
    # the test cycles keep the grid: setup at -56, hold at -18, setup at -48 ps and on
    assert [offset for kind, offset in tests[:3]] == pytest.approx([-56e-12, -18e-12, -48e-12])
    assert slicer.early_decision("setup") == 1 and slicer.early_decision("hold") == -1
    assert slicer.early_decision("rise") == 1 and slicer.early_decision("fall") == -1


def test_preset_pwl_levels():
    print("a preset holds 90 mV on its test's early side through its edge, then the test's first level")
    threshold = 0.004
    edges = slicer.source_edges(1, 4, slicer.WARMUP_EDGES)
    schedule = [("high", None), ("setup", -36e-12), ("low", None), ("hold", -2e-12)]
    text = slicer.aperture_pwl(threshold, edges, schedule, 2)
    points = [(float(t) * 1e-12, float(v)) for t, v in re.findall(r"([0-9.]+)p \{\{vdd\} - 0.2 \+ (-?[0-9.]+)\}", text)]
    times = np.array([t for t, v in points])
    values = np.array([v for t, v in points]) - threshold
    # through each preset's edge
    for edge, level in ((edges[0], 0.090), (edges[2], -0.090)):
        for moment in (edge - 60e-12, edge, edge + slicer.APERTURE_RETURN - 2e-12):
            assert np.interp(moment, times, values) == pytest.approx(level)
    # the first level of the test from the return on, and the test's step in place
    assert np.interp(edges[0] + slicer.APERTURE_RETURN + 2e-12, times, values) == pytest.approx(-0.090)
    assert np.interp(edges[1] - 36e-12 - 2e-12, times, values) == pytest.approx(-0.090)
    assert np.interp(edges[1] - 36e-12 + 2e-12, times, values) == pytest.approx(0.010)
    assert np.interp(edges[1] + slicer.APERTURE_RETURN + 2e-12, times, values) == pytest.approx(-0.090)
    assert np.interp(edges[2] + slicer.APERTURE_RETURN + 2e-12, times, values) == pytest.approx(0.010)
    assert np.interp(edges[3] - 2e-12 + 2e-12, times, values) == pytest.approx(-0.090)
    # a preset with a step, or a test without one, is refused
    with pytest.raises(ValueError):
        slicer.aperture_pwl(threshold, edges, [("high", -36e-12)] + schedule[1:], 1)
    with pytest.raises(ValueError):
        slicer.aperture_pwl(threshold, edges, [("setup", None)] + schedule[1:], 1)


def test_aperture_results_missing_file(tmp_path):
    print("a missing aperture run fails the bench")
    with pytest.raises(runner.BenchError):
        slicer.aperture_results(str(tmp_path), {}, 0.0, {0: 0, 1: 0, 2: 0, 3: 0})


def test_aperture_pwl_levels_and_order():
    print("aperture steps reach their levels about the threshold in order")
    edges = slicer.source_edges(0, slicer.APERTURE_CYCLES, slicer.WARMUP_EDGES)
    text = slicer.aperture_pwl(0.01, edges, slicer.aperture_schedule(("setup",)), 1)
    values = sorted({float(value) for value in re.findall(r"\+ (-?[0-9.]+)\}", text)})
    # -90 and +10 mV about a 10 mV threshold, half of each on the positive line
    assert values == pytest.approx([(0.01 - 0.09) / 2, (0.01 + 0.01) / 2])
    with pytest.raises(ValueError):
        slicer.step_levels("sideways")


def test_alternating_pwl_returns_to_the_next_level():
    print("a slicer that alternates setup and hold steps returns to the next cycle's first level")
    edges = slicer.source_edges(1, 4, slicer.WARMUP_EDGES)
    schedule = [("setup", -16e-12), ("hold", -6e-12), ("setup", -15e-12), ("hold", -5e-12)]
    text = slicer.aperture_pwl(0.0, edges, schedule, 2)
    points = [(float(t) * 1e-12, float(v)) for t, v in re.findall(r"([0-9.]+)p \{\{vdd\} - 0.2 \+ (-?[0-9.]+)\}", text)]
    times = np.array([t for t, v in points])
    values = np.array([v for t, v in points])
    for edge, (kind, offset) in zip(edges, schedule):
        before, after = slicer.step_levels(kind)
        # the level just ahead of each step is that step's first level
        assert np.interp(edge + offset - 2e-12, times, values) == pytest.approx(before)
        assert np.interp(edge + offset + 2e-12, times, values) == pytest.approx(after)
    with pytest.raises(ValueError):
        slicer.aperture_pwl(0.0, edges[:3], schedule, 1)


# threshold search

def test_secant_threshold_of_known_curve():
    print("three search points of a curved preamp give its zero")
    def curve(x):
        return 1.1 * (x - 0.2634) + 2.0 * (x - 0.2634) ** 2
    e0 = 0.2667
    e1 = e0 + slicer.SECANT_STEP
    e2 = e1 - curve(e1) * (e1 - e0) / (curve(e1) - curve(e0))
    threshold = slicer.secant_threshold([(e, curve(e)) for e in (e0, e1, e2)])
    assert threshold == pytest.approx(0.2634, abs=2e-6)


@pytest.mark.parametrize("points", [
    [(0.0, 0.004), (0.002, 0.003), (0.001, 0.0)],        # falling preamp
    [(0.0, 0.004), (0.002, 0.004), (0.001, 0.0)],        # no gain
    [(0.0, 0.004), (0.002, float("nan")), (0.001, 0.0)],
    [(0.0, 0.004), (0.002, 0.006)],
    [(0.0, -0.010), (0.002, -0.008), (0.012, -0.007)],   # last step far from its zero
])
def test_secant_threshold_refuses(points):
    print(f"search points {points} give no threshold")
    with pytest.raises(ValueError):
        slicer.secant_threshold(points)


def test_dac_figures_pick_the_smaller_end_in_both_orders():
    print("full scale is the smaller end, whichever it is")
    for top, bottom in ((0.270, -0.260), (0.260, -0.270)):
        thresholds = {(127, False): top, (-127, True): bottom, (0, True): 0.001}
        gain, offset, full = slicer.dac_figures(thresholds)
        assert full == pytest.approx(0.260)
        assert gain == pytest.approx(0.530 / 254)
        assert offset == pytest.approx(0.001)
    with pytest.raises(runner.BenchError):
        slicer.dac_figures({(127, False): -0.26, (-127, True): 0.27, (0, True): 0.0})


def test_search_groups_cover_every_code_once():
    print("every code in one deck, -0 folded into +0")
    names = slicer.dc_codes()
    groups = slicer.search_groups(names)
    codes = [code for group in groups for name, code, negative_zero in group]
    assert sorted(codes) == sorted({code for name, code, negative_zero in names})
    assert all(len(group) <= slicer.SEARCH_GROUP for group in groups)


# operating point

def test_lowest_vce_in_both_orders():
    print("smallest Vce of a conducting device, whichever comes first")
    devices = [("xa.q1", "c1", "b1", "e1"), ("xa.q2", "c2", "b2", "e2"), ("xa.q3", "c3", "b3", "e3")]
    voltages = {"c1": 2.0, "e1": 1.2, "c2": 1.9, "e2": 1.5, "c3": 1.0, "e3": 0.9}
    currents = {"@q.xa.q1.qnpn13g2[ic]": 1e-3, "@q.xa.q2.qnpn13g2[ic]": 1e-3,
                "@q.xa.q3.qnpn13g2[ic]": 1e-9}
    assert slicer.lowest_vce(devices, voltages, currents) == (pytest.approx(0.4), "xa.q2")
    assert slicer.lowest_vce(devices[::-1], voltages, currents) == (pytest.approx(0.4), "xa.q2")
    with pytest.raises(ValueError):
        slicer.lowest_vce(devices, voltages, {"@q.xa.q1.qnpn13g2[ic]": 1e-3})
    with pytest.raises(ValueError):
        slicer.lowest_vce(devices, {"c1": 2.0}, currents)


def test_read_print_missing_and_garbled(tmp_path):
    print("a missing print file fails, a garbled value fails")
    with pytest.raises(runner.BenchError):
        slicer.read_print(str(tmp_path / "none.txt"))
    path = tmp_path / "garbled.txt"
    path.write_text("v(a) = 1.0\nv(b) = one\n")
    with pytest.raises(ValueError):
        slicer.read_print(str(path))


def test_stand_in_slicer_load():
    print("a stand-in slicer loads its bias line with its tails and one DAC bank at code 64")
    netlists = [str(Path(__file__).resolve().parent.parent / "circuits" / "slicer.spice")]
    every = slicer.line_units(netlists, "slicer")
    tails = slicer.line_units(netlists, "slicer", ("pos_b", "neg_b"))
    stand_in = slicer.stand_in_slicer_units(netlists)
    assert tails < stand_in < every
    # bit 6 of one bank is a quarter of both banks' cells
    assert stand_in - tails == pytest.approx((every - tails) * 4 / 22)
