"""Blocks bench measurement."""

import argparse
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import blocks, frontend  # noqa: E402
from benches.runner import BenchError  # noqa: E402

UI = blocks.UNIT_INTERVAL
SAMPLES = blocks.SAMPLES_PER_UI


def smooth_pulse(count=704, centre=350, width=14.0):
    """A channel-like pulse: a Gaussian with a slow positive tail."""
    n = np.arange(count)
    pulse = np.exp(-0.5 * ((n - centre) / width) ** 2)
    tail = np.where(n > centre, 0.08 * np.exp(-(n - centre) / 60.0), 0.0)
    return pulse + tail


def loop_bump(gain, delay=18, width=5.0, taps=64):
    """A strictly causal loop kernel summing to gain, centred one UI and a bit late."""
    m = np.arange(taps + 1)
    bump = np.exp(-0.5 * ((m - delay) / width) ** 2)
    bump[0] = 0.0
    return gain * bump / bump.sum()


@pytest.mark.parametrize("gain", [-0.35, +0.2])
def test_loop_kernel_of_known_recursion(gain):
    print(f"loop kernel fitted to a recursion of gain {gain:+}")
    main = smooth_pulse()
    kernel = loop_bump(gain)
    response = blocks.recursion(main, kernel)
    fitted = blocks.fit_loop_kernel(main, response)
    assert fitted[0] == 0
    assert fitted.sum() == pytest.approx(gain, rel=0.02)
    assert abs(int(np.argmax(np.abs(fitted))) - 18) <= 2
    again = blocks.recursion(main, fitted)
    assert np.max(np.abs(again - response)) < 0.003 * np.max(np.abs(response))


def test_loop_kernel_tells_a_halved_loop():
    print("a loop of half the gain fits to half the kernel")
    main = smooth_pulse()
    full = blocks.fit_loop_kernel(main, blocks.recursion(main, loop_bump(-0.4)))
    half = blocks.fit_loop_kernel(main, blocks.recursion(main, loop_bump(-0.2)))
    assert half.sum() / full.sum() == pytest.approx(0.5, rel=0.03)


@pytest.mark.parametrize("case", ["short", "unequal", "nan", "empty"])
def test_loop_kernel_refuses_bad_input(case):
    print(f"loop kernel fit on {case} input must raise")
    main = smooth_pulse()
    response = blocks.recursion(main, loop_bump(-0.3))
    if case == "short":
        main, response = main[:100], response[:100]
    elif case == "unequal":
        response = response[:-1]
    elif case == "nan":
        response = response.copy()
        response[200] = np.nan
    else:
        response = np.zeros_like(response)
    with pytest.raises(ValueError):
        blocks.fit_loop_kernel(main, response)


def test_recursion_refuses_a_kernel_with_a_zero_delay_term():
    print("a loop kernel with loop[0] set must raise")
    with pytest.raises(ValueError):
        blocks.recursion(np.ones(10), np.array([0.1, 0.2]))


def test_recursion_known_geometric_series():
    print("y[n] = x[n] - 0.5 y[n-1] on an impulse")
    y = blocks.recursion([1, 0, 0, 0], [0, -0.5])
    assert np.allclose(y, [1, -0.5, 0.25, -0.125])


def test_buffer_kernel_of_known_filter():
    print("buffer kernel fitted to a known causal filter")
    rng = np.random.default_rng(3)
    inputs = [smooth_pulse(centre=c) * s for c, s in ((200, 1.0), (300, -0.7))]
    inputs.append(np.convolve(rng.standard_normal(704), np.ones(8) / 8, mode="same"))
    kernel = np.zeros(blocks.SBUF_TAPS)
    kernel[3:9] = [0.1, 0.25, 0.3, 0.2, 0.08, 0.02]
    outputs = [np.convolve(x, kernel)[:x.size] for x in inputs]
    fitted = blocks.fit_fir(inputs, outputs)
    assert fitted.sum() == pytest.approx(kernel.sum(), rel=0.01)
    assert np.max(np.abs(fitted - kernel)) < 0.02


def test_model_pulse_superposes_bits():
    print("model pulse at code 3 uses bits 0 and 1 of both taps")
    main = smooth_pulse()
    feedforward = [(-0.01 * 2 ** bit) * np.roll(main, SAMPLES) for bit in range(5)]
    loops = [loop_bump(-0.01 * 2 ** bit) for bit in range(5)]
    model = blocks.model_pulse(main, feedforward, loops, 3, 3)
    expected = blocks.recursion(main + feedforward[0] + feedforward[1], loops[0] + loops[1])
    assert np.allclose(model, expected)


def test_model_burst_is_a_sum_of_pulses():
    print("model burst of two symbols is the sum of two shifted pulses")
    pulse = smooth_pulse(count=300, centre=40)
    burst = blocks.model_burst(pulse, np.zeros(2), [3, -1], 400)
    expected = np.zeros(400)
    expected[:300] += 3 * pulse
    expected[SAMPLES:SAMPLES + 300] -= pulse
    assert np.allclose(burst, expected)


def test_transmitter_levels_superpose():
    print("a burst's transmitter waveform is the sum of its symbols' pulses")
    symbols = [3, -1, -1, 1, -3]
    t = np.arange(0, 1e-9, 0.5e-12)
    burst = blocks.level_pwl(np.array(symbols, dtype=float), blocks.LAUNCH)
    total = np.interp(t, burst[:, 0], burst[:, 1])
    pulses = np.zeros_like(t)
    for k, symbol in enumerate(symbols):
        pulse = blocks.level_pwl([symbol], blocks.LAUNCH + k * UI)
        pulses += np.interp(t, pulse[:, 0], pulse[:, 1])
    assert np.allclose(total, pulses, atol=1e-12)
    assert np.interp(blocks.LAUNCH + 0.5 * UI, t, total) == pytest.approx(3)


def test_pulse_error_known_and_in_both_orders():
    print("pulse error of 5% of the transistor peak, model above and below")
    transistor = smooth_pulse() / np.max(smooth_pulse()) * 0.2
    model = transistor.copy()
    model[400] += 0.01
    assert blocks.pulse_error_pct(model, transistor) == pytest.approx(5.0, rel=1e-3)
    model[400] -= 0.02
    assert blocks.pulse_error_pct(model, transistor) == pytest.approx(5.0, rel=1e-3)
    # The peak is the transistor's, so swapping the two changes the figure.
    assert blocks.pulse_error_pct(transistor * 2, transistor) == pytest.approx(100.0, rel=1e-3)
    assert blocks.pulse_error_pct(transistor, transistor * 2) == pytest.approx(50.0, rel=1e-3)


def test_burst_error_known():
    print("burst error of a 10 mV offset on an 800 mV swing")
    transistor = 0.4 * np.sin(np.linspace(0, 20, 1000))
    error = blocks.burst_error_pct(transistor + 0.01, transistor)
    assert error == pytest.approx(0.01 / np.ptp(transistor) * 100, rel=1e-6)


@pytest.mark.parametrize("check", [blocks.pulse_error_pct, blocks.burst_error_pct])
def test_errors_refuse_bad_input(check):
    print(f"{check.__name__} on unequal or flat input must raise")
    with pytest.raises(ValueError):
        check(np.ones(10), np.ones(11))
    with pytest.raises(ValueError):
        check(np.ones(10), np.zeros(10))


def test_sampling_instant_of_known_slicer():
    print("sampling instant 17 ps after the bench edge")
    edges = 100e-12 + np.arange(30) * 125e-12
    delays = np.arange(-20e-12, 40e-12, 2e-12)
    rises = edges + delays
    bits = ((delays < 17e-12) & (delays + UI > 17e-12)).astype(int)
    assert blocks.sampling_instant(edges, rises, bits) == pytest.approx(17e-12, abs=1.01e-12)
    # An instant past the early pulses' falls reads 0 there too.
    bits = ((delays < 50e-12) & (delays + UI > 50e-12)).astype(int)
    with pytest.raises(ValueError):
        blocks.sampling_instant(edges, rises, bits)


@pytest.mark.parametrize("bits", [[1] * 30, [0] * 30, [0] * 15 + [1] * 15,
                                  [1] * 10 + [0] * 5 + [1] * 5 + [0] * 10])
def test_sampling_instant_refuses_garbled_decisions(bits):
    print(f"decisions {bits} must raise")
    edges = np.arange(30) * 125e-12
    with pytest.raises(ValueError):
        blocks.sampling_instant(edges, edges + np.arange(30) * 2e-12, bits)


def test_crossings_known():
    print("rising and falling crossings of a sine")
    t = np.arange(0, 1e-9, 0.1e-12)
    volts = np.sin(2 * np.pi * 8e9 * (t - 30e-12))
    assert blocks.crossings(t, volts, True)[0] == pytest.approx(30e-12, abs=0.05e-12)
    assert blocks.crossings(t, volts, False)[0] == pytest.approx(92.5e-12, abs=0.05e-12)


def test_read_figures_and_needed():
    print("figures from a script's output")
    text = "iir bench: running\npeaking_db = 13.5\ntrim_code = 7\nnot a figure = here\n"
    figures = blocks.read_figures(text, "iir bench")
    assert figures == {"peaking_db": 13.5, "trim_code": 7}
    with pytest.raises(BenchError, match="loop_gain3"):
        blocks.needed(figures, ["trim_code", "loop_gain3"], "iir bench")


@pytest.mark.parametrize("line", ["peaking_db = 13.5dB", "peaking_db = nan", "trim_code = inf"])
def test_read_figures_refuses_garbled_numbers(line):
    print(f"{line!r} must raise")
    with pytest.raises(BenchError):
        blocks.read_figures(line + "\n", "iir bench")


def test_per_slicer_forms():
    print("slicer figures per slicer or one for all")
    each = {f"dac_gain_mv{k}": 2.0 + k for k in range(7)}
    assert blocks.per_slicer(each, "dac_gain_mv", "slicer") == [2.0 + k for k in range(7)]
    assert blocks.per_slicer({"dac_gain_mv": 2.1}, "dac_gain_mv", "slicer") == [2.1] * 7
    del each["dac_gain_mv4"]
    with pytest.raises(BenchError):
        blocks.per_slicer(each, "dac_gain_mv", "slicer")


def test_instance_by_port_name():
    print("instances follow the subckt's port order and refuse unknown ports")
    ports = frontend.subckt_ports(".subckt sbuf inp inn\n+ outp outn ib vcc gnd\n.ends\n")
    nets = {"inp": "a", "inn": "b", "outp": "c", "outn": "d", "ib": "ib", "vcc": "vcc", "gnd": "0"}
    assert frontend.instance("x1", "sbuf", nets, ports) == "x1 a b c d ib vcc 0 sbuf"
    del nets["ib"]
    with pytest.raises(BenchError, match="ib"):
        frontend.instance("x1", "sbuf", nets, ports)
    with pytest.raises(BenchError):
        frontend.instance("x1", "iir", nets, ports)


def test_parameter_file_reads_back(tmp_path):
    print("the parameter file reads back through the model's reader")
    reader = pytest.importorskip("model.parameters")
    main = smooth_pulse(count=64)
    responses = {"main": main, "feedforward_bits": [main * -0.01 * 2 ** b for b in range(5)],
                 "loop_bits": [loop_bump(-0.01 * 2 ** b) for b in range(5)],
                 "sbuf": [np.ones(4) / 4, np.ones(4) / 4]}
    found = {"sample_delay": (17e-12, 18e-12), "dac_gain_mv": [2.0] * 7,
             "dac_offset_mv": [0.5] * 7, "dac_full_scale_mv": 252.0, "noise_mv": 1.1,
             "settle_ns": 90.0}
    path = tmp_path / "parameters.txt"
    blocks.write_parameters(path, "tt", 7, responses, found)
    parameters = reader.read_parameters(path)
    assert parameters.trim == 7
    assert np.allclose(parameters.main, main)
    assert parameters.sample_delay_ps == pytest.approx((17.0, 18.0))
    assert np.allclose(parameters.loop_bits[4], loop_bump(-0.16))


def shared_result():
    blocks_figures = {"trim": 7, "peaking_db": 21.5, "loop_gain": [0.5] * 16,
                      "loop_phase_deg": [90.0] * 16, "dac_gain_mv": [2.0] * 7,
                      "dac_offset_mv": [0.5] * 7, "dac_full_scale_mv": 260.0, "settle_ns": 80.0,
                      "sample_delay": {0: 1.0e-11, 1: 7.25e-11}, "noise_mv": 1.25}
    responses = {"main": np.arange(5.0), "feedforward_bits": [np.ones(3), np.zeros(3)],
                 "loop_bits": [np.full(4, 0.25)], "sbuf": [np.ones(2), np.ones(2) * 2],
                 "pulse_errors": {(0, 0): 1.5, (31, 31): 2.5},
                 "burst_errors": {(16, 0): 0.5}, "sample_delay": {0: 1.0e-11, 1: 7.25e-11},
                 "noise_mv": 1.25}
    model = {"eye_height_mv": 61.0, "training_ready": 1.0}
    return blocks_figures, responses, model


def test_blocks_result_survives_its_file():
    print("arrays, tuple keys and phase keys come back as they went")
    blocks_figures, responses, model = shared_result()
    again = blocks.from_json(blocks.to_json(blocks_figures, responses, model))
    assert again[0]["sample_delay"] == {0: 1.0e-11, 1: 7.25e-11}
    assert again[0]["trim"] == 7
    assert np.array_equal(again[1]["main"], np.arange(5.0))
    assert np.array_equal(again[1]["sbuf"][1], np.ones(2) * 2)
    assert again[1]["pulse_errors"] == {(0, 0): 1.5, (31, 31): 2.5}
    assert again[2] == model


def test_a_garbled_result_file_fails():
    print("a cut result file")
    with pytest.raises(ValueError):
        blocks.from_json('{"blocks": {"trim": 7}')


def test_cache_key_follows_corner_and_netlist(tmp_path):
    print("same inputs, same key; another corner or netlist, another key")
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n.temp 27\n")
    netlist.write_text(".subckt sbuf a b\n.ends\n")
    first = blocks.cache_key(header, netlist, "tt")
    assert first == blocks.cache_key(header, netlist, "tt")
    assert first != blocks.cache_key(header, netlist, "ss")
    netlist.write_text("* The cells of another bench\n.subckt sbuf a b\n.ends\n")
    assert first == blocks.cache_key(header, netlist, "tt")
    netlist.write_text(".subckt sbuf a b c\n.ends\n")
    assert first != blocks.cache_key(header, netlist, "tt")


def test_second_bench_reuses_a_clean_result(tmp_path, monkeypatch):
    print("the first bench runs, the second reuses; a failed run is not kept")
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n")
    netlist.write_text("* cells\n")
    monkeypatch.setattr(blocks, "SHARED", tmp_path / "shared")
    runs = []
    outcome = {"failures": ["budget printed no hmargin_ui"]}

    def fake_run(arguments, folder):
        runs.append(folder)
        return (*shared_result(), list(outcome["failures"]))

    monkeypatch.setattr(blocks, "run_blocks", fake_run)
    arguments = argparse.Namespace(header=header, netlist=netlist, corner="tt")
    assert blocks.shared_blocks(arguments, tmp_path / "a")[3] == outcome["failures"]
    outcome["failures"] = []
    assert blocks.shared_blocks(arguments, tmp_path / "b")[3] == []
    again = blocks.shared_blocks(arguments, tmp_path / "c")
    assert len(runs) == 2
    assert again[3] == [] and again[0]["trim"] == 7
