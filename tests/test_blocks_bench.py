"""Blocks bench measurement."""

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import blocks, frontend, lane, thermal  # noqa: E402
from benches import refit as refit_bench  # noqa: E402
from benches import responses as responses_bench  # noqa: E402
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
    text = ("iir bench: running\npeaking_db = 13.5\ntrim_code = 7\nnot a figure = here\n"
            "  leak_db = -6.2e+01\n")
    figures = blocks.read_figures(text, "iir bench")
    assert figures == {"peaking_db": 13.5, "trim_code": 7, "leak_db": -62.0}
    with pytest.raises(BenchError, match="loop_gain3"):
        blocks.needed(figures, ["trim_code", "loop_gain3"], "iir bench")


@pytest.mark.parametrize("line", ["peaking_db = 13.5dB", "peaking_db = 13.5 dB", "peaking_db = nan",
                                  "trim_code = inf", "trim_code =", "trim_code = 1_000",
                                  "trim_code = 0x1f"])
def test_read_figures_refuses_garbled_numbers(line):
    print(f"{line!r} must raise")
    with pytest.raises(BenchError):
        blocks.read_figures(line + "\n", "iir bench")


def test_read_figures_refuses_a_name_printed_twice():
    print("a figure printed twice must raise, whatever its values")
    for text in ("trim_code = 5\ntrim_code = 5\n", "trim_code = 5\npeaking_db = 13\ntrim_code = 6\n"):
        with pytest.raises(BenchError, match="twice"):
            blocks.read_figures(text, "iir part")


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




# Parts of the bench

FAKE_PART = """import os, sys
print("fake part: running", flush=True)
print(f"own_folder = {int(os.path.basename(os.environ['SIGNOFF_DIR']) == sys.argv[1])}")
sys.stdout.write(open(sys.argv[2]).read())
sys.exit(int(sys.argv[3]))
"""


def fake_parts(tmp_path, monkeypatch, outputs):
    """Point each part's command at a script printing its given text and exiting as given."""
    script = tmp_path / "fake_part.py"
    script.write_text(FAKE_PART)
    for name, (text, code) in outputs.items():
        printed = tmp_path / f"{name}_output.txt"
        printed.write_text(text)
        monkeypatch.setitem(blocks.PART_COMMANDS, name, [str(script), name, str(printed), str(code)])
    return argparse.Namespace(header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice",
                              corner="tt")


def test_parts_come_through_under_their_prefixes(tmp_path, monkeypatch):
    print("two parts printing the same name reach the bench's output apart")
    arguments = fake_parts(tmp_path, monkeypatch, {
        "iir": ("trim_code = 5\ncalibration_leak_dc_db = -71.5\n", 0),
        "bias": ("ramp_ns = 80\ntrim_code = 9\n", 0)})
    lines = []
    for name in ("iir", "bias"):
        part = blocks.run_part(arguments, tmp_path / "run", name, blocks.Ledger())
        assert part.failure is None
        assert (tmp_path / "run" / f"{name}.log").is_file()
        lines += blocks.relayed(name, part.figures)
    assert lines == ["iir_own_folder = 1", "iir_trim_code = 5", "iir_calibration_leak_dc_db = -71.5",
                     "bias_own_folder = 1", "bias_ramp_ns = 80", "bias_trim_code = 9"]


@pytest.mark.parametrize("text", ["trim_code = 5\ntrim_code = 5\n", "trim_code = 5\nramp_ns = 80 ns\n"])
def test_a_part_with_unreadable_figures_fails_with_none(tmp_path, monkeypatch, text):
    print(f"a part printing {text!r} fails and relays nothing")
    arguments = fake_parts(tmp_path, monkeypatch, {"slicer": (text, 0)})
    part = blocks.run_part(arguments, tmp_path / "run", "slicer", blocks.Ledger())
    assert part.failure and "slicer part" in part.failure
    assert part.figures == {}


def test_a_part_that_exits_nonzero_keeps_its_figures_and_fails(tmp_path, monkeypatch):
    print("a failed part's figures are printed, and its failure is kept")
    arguments = fake_parts(tmp_path, monkeypatch, {"bias": ("ramp_ns = 80\n", 1)})
    part = blocks.run_part(arguments, tmp_path / "run", "bias", blocks.Ledger())
    assert part.figures == {"own_folder": 1, "ramp_ns": 80}
    assert "exited with 1" in part.failure
    with pytest.raises(BenchError):
        part.checked()


def test_script_seconds_are_not_counted_as_decks(tmp_path):
    print("a script's CPU seconds are its own, and the decks' count leaves them out")
    script = tmp_path / "busy.py"
    script.write_text("total = 0\nfor k in range(3000000):\n    total += k\nprint('total =', total)\n")
    ledger = blocks.Ledger()
    before = ledger.decks()
    result = blocks.run_script([sys.executable, str(script)], tmp_path / "busy", {}, "busy",
                               ledger=ledger)
    assert result.figures == {"total": float(sum(range(3000000)))}
    assert result.seconds > 0.05
    assert ledger.scripts == pytest.approx(result.seconds)
    assert abs(ledger.decks() - before) < 0.02


def fake_part_results(failing=()):
    iir = {"trim_code": 5.0, "peaking_db": 13.2, "loop_gain_band_max": 0.9}
    iir.update({f"loop_gain_t{k}": 0.5 for k in range(16)})
    iir.update({f"loop_phase_deg_t{k}": -180.0 for k in range(16)})
    figures = {"iir": iir,
               "slicer": {"dac_gain_mv": 2.0, "dac_offset_mv": 0.5, "dac_full_scale_mv": 251.0},
               "bias": {"settle_ns": 90.0, "ramp_ns": 60.0}}
    return {name: blocks.Script(values, 1.0, f"{name} part exited with 1" if name in failing else None)
            for name, values in figures.items()}


def run_fake_blocks(tmp_path, monkeypatch, failing):
    results = fake_part_results(failing)
    calls = []
    monkeypatch.setattr(blocks, "run_part", lambda arguments, folder, name, ledger: results[name])

    def responses(arguments, folder, trim, pool, ledger):
        calls.append(("responses", trim))
        return {"sample_delay": {0: 1e-11, 1: 7e-11}, "noise_mv": 1.0}

    def model(folder, corner, found, responses, case, ledger):
        calls.append(("model", case, found["loop_band_max"]))
        return ({"eye_height_mv": 50.0, "feedforward_code": 4, "feedback_code": 11},
                folder / "model_parameters.txt", 23)

    def refit(responses_folder, trained, trim, parameters, folder, header, netlist):
        calls.append(("refit", trained, trim))
        return refit_bench.Refit(folder / "refined.txt", trained, 700.0, trained[1],
                                 {(0, 0): 1.0, trained: 0.5}, {(31, 31): 4.0, trained: 0.9}, 20.0)

    def model_again(folder, parameters, limit, trim, case, ledger):
        calls.append(("model again", parameters.name, limit, case))
        return {"eye_height_mv": 51.0, "feedforward_code": 5, "feedback_code": 11, "training_ready": 1,
                **{f"dac_code{k}": 0 for k in range(7)}}

    def checks(folder, parameters, figures, ledger):
        calls.append(("checks",))
        return {"hmargin_ui": 0.3}, []

    def idle(arguments, folder, codes):
        calls.append(("idle", codes["ff"], codes["fb"], codes["trim"]))
        front_end = {"active": {"vcc": 0.2, "vddl": 0.0}, "idle": {"vcc": 0.02, "vddl": 0.0}}
        powers = dict.fromkeys(("div2", "demux14", "c2c", "clock_c2c", "deser_clk", "deser18"), 1e-3)
        return {"share_pct": 7.0, "idle": 0.024, "active": 0.261, "front_end": front_end,
                "blocks": powers, "chain": {"c2c": 1e-4, "deser18": 1e-4}, "deser_cpu": 1.0}

    monkeypatch.setattr(blocks, "transistor_responses", responses)
    monkeypatch.setattr(blocks, "idle_power", idle)
    monkeypatch.setattr(responses_bench, "model_step", model)
    monkeypatch.setattr(responses_bench, "model_run", model_again)
    monkeypatch.setattr(refit_bench, "refit", refit)
    monkeypatch.setattr(blocks, "model_checks", checks)
    arguments = argparse.Namespace(header="h", netlist="n", corner="tt")
    return blocks.run_blocks(arguments, tmp_path), calls


def test_every_part_prints_before_a_failed_one_fails_the_bench(tmp_path, monkeypatch, capsys):
    print("the slicer part fails: all three parts print, the responses run, the model does not")
    (found, responses, model, failures), calls = run_fake_blocks(tmp_path, monkeypatch, ("slicer",))
    printed = capsys.readouterr().out
    for line in ("iir_trim_code = 5", "slicer_dac_full_scale_mv = 251", "bias_ramp_ns = 60"):
        assert line in printed.splitlines()
    assert failures == ["slicer part exited with 1"]
    assert calls == [("responses", 5)]
    assert model is None and found["trim"] == 5 and "dac_gain_mv" not in found


def test_a_failed_iir_part_leaves_out_the_responses(tmp_path, monkeypatch, capsys):
    print("the iir part fails: no responses and no model, the other parts still print")
    (found, responses, model, failures), calls = run_fake_blocks(tmp_path, monkeypatch, ("iir",))
    printed = capsys.readouterr().out.splitlines()
    assert "iir_peaking_db = 13.2" in printed and "bias_settle_ns = 90" in printed
    assert calls == [] and responses is None and failures == ["iir part exited with 1"]


def test_all_parts_passing_reach_the_model(tmp_path, monkeypatch):
    print("with every part passing, the model runs on the parts' figures")
    (found, responses, model, failures), calls = run_fake_blocks(tmp_path, monkeypatch, ())
    assert failures == [] and calls == [("responses", 5), ("model", "full", 0.9), ("refit", (4, 11), 5),
                                        ("model again", "refined.txt", 23, "full"), ("checks",),
                                        ("idle", 5, 11, 5)]
    assert found["idle"]["share_pct"] == 7.0
    assert found["dac_full_scale_mv"] == 251.0 and found["settle_ns"] == 90.0
    assert found["feedback_limit"] == 23 and model["hmargin_ui"] == 0.3
    assert model["first_codes"] == (4, 11) and model["feedforward_code"] == 5


def test_the_rows_read_the_refined_agreement(tmp_path, monkeypatch, capsys):
    print("the agreement rows print the refit's figures with the trained pair, the superposed ones apart")
    (found, responses, model, failures), calls = run_fake_blocks(tmp_path, monkeypatch, ())
    responses.update({"pulse_errors": {(0, 0): 3.0}, "burst_errors": {(31, 31): 6.0}})
    blocks.print_blocks(found, responses, model)
    printed = capsys.readouterr().out.splitlines()
    for line in ("pulse_error_pct = 1.000", "burst_error_pct = 4.000", "burst_error_pct_trained = 0.900",
                 "superposed_burst_error_pct_31_31 = 6.000", "first_feedforward_code = 4"):
        assert line in printed
    assert not any(line.startswith("cpu_seconds") for line in printed)


# Heated operating points of the decks

def test_balance_check_known_values():
    print("heated imbalances within the limit pass, and repeats are counted")
    log = "heated_imbalance = 1.2e-11\nheated_op_repeated = 1\nheated_imbalance = 3.0e-06\n"
    assert blocks.checked_balance(log, 2, "main") == 1


@pytest.mark.parametrize("values", [("2e-5", "1e-9"), ("1e-9", "2e-5"), ("nan", "1e-9"),
                                    ("1e-9", "-1e-9")])
def test_balance_check_refuses_an_unbalanced_op_in_either_place(values):
    print(f"imbalances {values} must raise")
    log = "".join(f"heated_imbalance = {value}\n" for value in values)
    with pytest.raises(BenchError):
        blocks.checked_balance(log, 2, "main")


def test_balance_check_refuses_a_missing_print():
    print("a deck that printed fewer imbalances than it solved must raise")
    with pytest.raises(BenchError, match="printed 1"):
        blocks.checked_balance("heated_imbalance = 1e-9\n", 3, "main")


def project_netlist(tmp_path):
    """Header and netlist as signoff writes them, from the committed cells."""
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=2.5\n.param vddl=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(path.read_text() for path in sorted((ROOT / "circuits").glob("*.spice"))))
    return header, netlist, frontend.subckt_ports(netlist.read_text())


def control_lines(deck):
    lines = deck.split(".control", 1)[1].split(".endc", 1)[0].strip().splitlines()
    return [line for line in lines if not line.startswith("*")]


def test_main_pulse_deck_solves_each_analysis_heated(tmp_path):
    print("the main deck: one balanced heated op, its levels, then the noise and the pulse")
    header, netlist, ports = project_netlist(tmp_path)
    blocks.write_transmitter(tmp_path, [0.1], "pulse")
    deck = blocks.front_end_deck(header, netlist, ports, "pulse", ("main", (0, 0, 5)), 3e-9)
    lines = control_lines(deck)
    marks = [k for k, line in enumerate(lines) if line == "heated_op"]
    assert len(marks) == 2
    assert lines.count("echo heated_imbalance = $&imbalance") == 1
    assert marks[0] < marks[1] < lines.index("echo pad_cm = $&padcm") < \
        next(k for k, line in enumerate(lines) if line.startswith("noise ")) < \
        next(k for k, line in enumerate(lines) if line.startswith("tran "))
    # The noise runs at the case's own codes.
    assert not any(line.startswith("alter") for line in lines)
    expanded = thermal.heated(deck, tmp_path, "/nonexistent-kit")
    # Each heated operating point holds its isothermal op and the op of its rounds' loop.
    assert expanded.count("\nop\n") == 2 * 2


def test_pulse_decks_couple_the_transmitter_through_the_lane_capacitors(tmp_path):
    print("50 ohm and the lane's coupling capacitor on each line, sources about ground")
    header, netlist, ports = project_netlist(tmp_path)
    deck = blocks.front_end_deck(header, netlist, ports, "pulse", ("ff_bit2", (4, 0, 5)), 3e-9)
    lines = deck.splitlines()
    for line in ("rtxp txp_source txp_coupled 50", "rtxn txn_source txn_coupled 50",
                 f"ctxp txp_coupled txp {lane.COUPLING_CAPACITANCE}",
                 f"ctxn txn_coupled txn {lane.COUPLING_CAPACITANCE}"):
        assert line in lines, line
    assert not any(line.startswith("vtxcm") for line in lines)


def test_other_pulse_decks_solve_once_before_their_transient(tmp_path):
    print("a feed-forward bit deck: one balanced heated op, then the pulse")
    header, netlist, ports = project_netlist(tmp_path)
    blocks.write_transmitter(tmp_path, [0.1], "pulse")
    deck = blocks.front_end_deck(header, netlist, ports, "pulse", ("ff_bit2", (4, 0, 5)), 3e-9)
    lines = control_lines(deck)
    assert lines.count("echo heated_imbalance = $&imbalance") == 1
    assert lines.index("heated_op") < next(k for k, line in enumerate(lines)
                                           if line.startswith("tran "))
    assert not any(line.startswith("noise ") for line in lines)


def test_transmitter_sources_sit_at_zero_differential_in_an_op(tmp_path):
    print("each transmitter line's dc is 0 about its common mode, and the lines are opposite")
    blocks.write_transmitter(tmp_path, [0.1], "pulse")
    positive = (tmp_path / "pulsep.spice").read_text()
    negative = (tmp_path / "pulsen.spice").read_text()
    assert "vtxp txp_source 0 dc 0 " in positive and "vtxn txn_source 0 dc 0 " in negative
    values = [float(line.split()[2]) for line in positive.splitlines() if line.startswith("+ ")
              and len(line.split()) == 3]
    assert values[0] == 0 and max(values) == pytest.approx(0.1)
    assert min(float(line.split()[2]) for line in negative.splitlines()
               if line.startswith("+ ") and len(line.split()) == 3) == pytest.approx(-0.1)


def test_sampling_deck_solves_heated_with_balanced_clock_and_data(tmp_path):
    print("the sampling deck: clock lines at dc 0 about the rail, data at dc 0, heated op first")
    header, netlist, ports = project_netlist(tmp_path)
    blocks.write_data_sources(tmp_path)
    deck = blocks.sampling_deck(header, netlist, ports, 1.9)
    assert "vckp ckp_source vcc dc 0 sin(0 0.25 " in deck
    assert "vckn ckn_source vcc dc 0 sin(0 -0.25 " in deck
    assert ".tran" not in deck
    lines = control_lines(deck)
    assert lines[:2] == [blocks.GMIN_FIRST, "heated_op"]
    assert lines.index("echo heated_imbalance = $&imbalance") < \
        next(k for k, line in enumerate(lines) if line.startswith("tran "))
    for phase in (0, 1):
        assert f"vd{phase}p d{phase}p_source datacm dc 0 " in (tmp_path / f"data{phase}p.spice").read_text()
    thermal.heated(deck, tmp_path, "/nonexistent-kit")


def test_deck_seconds_can_be_read_while_a_script_runs(tmp_path):
    print("the decks' count answers while a part is still running")
    script = tmp_path / "slow.py"
    script.write_text("import time\ntime.sleep(1.5)\nprint('done = 1')\n")
    ledger = blocks.Ledger()
    with ThreadPoolExecutor(max_workers=1) as pool:
        future = pool.submit(blocks.run_script, [sys.executable, str(script)], tmp_path / "slow",
                             {}, "slow", ledger=ledger)
        time.sleep(0.3)
        started = time.monotonic()
        ledger.decks()
        assert time.monotonic() - started < 0.5
        assert not future.done()
        assert future.result().figures == {"done": 1}


def test_a_part_that_cannot_start_fails_without_stopping_the_others(tmp_path, monkeypatch, capsys):
    print("the bias part raises on start: the bench goes on and keeps its failure")
    results = fake_part_results()

    def start(arguments, folder, name, ledger):
        if name == "bias":
            raise OSError("no such interpreter")
        return results[name]

    monkeypatch.setattr(blocks, "run_part", start)
    monkeypatch.setattr(blocks, "transistor_responses", lambda *values: {"noise_mv": 1.0})
    found, responses, model, failures = blocks.run_blocks(
        argparse.Namespace(header="h", netlist="n", corner="tt"), tmp_path)
    assert failures == ["bias part: no such interpreter"]
    assert "slicer_dac_gain_mv = 2" in capsys.readouterr().out.splitlines()
    assert model is None and found["dac_full_scale_mv"] == 251.0


def test_an_iir_part_without_its_loop_figures_fails_by_name(tmp_path, monkeypatch):
    print("an iir part that printed no loop_gain_t3 fails the bench with that name, no responses")
    results = fake_part_results()
    del results["iir"].figures["loop_gain_t3"]
    monkeypatch.setattr(blocks, "run_part", lambda arguments, folder, name, ledger: results[name])
    monkeypatch.setattr(blocks, "transistor_responses", lambda *values: pytest.fail("ran"))
    found, responses, model, failures = blocks.run_blocks(
        argparse.Namespace(header="h", netlist="n", corner="tt"), tmp_path)
    assert failures == ["iir part printed no loop_gain_t3"]
    assert found["settle_ns"] == 90.0 and "trim" not in found


def test_a_part_cpu_time_is_relayed_under_a_name_of_its_own():
    print("iir's cpu_seconds comes out as iir_cpu_s, its other figures as printed")
    lines = blocks.relayed("iir", {"cpu_seconds": 114.4, "peaking_db": 30.54})
    assert lines == ["iir_cpu_s = 114.4", "iir_peaking_db = 30.54"]
    assert not any(line.split(" = ")[0].endswith("cpu_seconds") for line in lines)


def test_the_bench_expects_as_many_imbalances_as_the_deck_prints(tmp_path):
    print("main deck: one balanced heated operating point; a bit deck: one; sampling: one")
    header, netlist, ports = project_netlist(tmp_path)
    blocks.write_transmitter(tmp_path, [0.1], "pulse")
    main = blocks.front_end_deck(header, netlist, ports, "pulse", ("main", (0, 0, 5)), 3e-9)
    bit = blocks.front_end_deck(header, netlist, ports, "pulse", ("ff_bit1", (2, 0, 5)), 3e-9)
    assert blocks.balanced_checks(main) == 1 and blocks.balanced_checks(bit) == 1
    assert blocks.balanced_checks("* no control block\n") == 0


def test_a_balance_repeat_solves_plain_newton_first():
    print("the first heated op skips the plain solve, each repeat takes it first again")
    lines = blocks.balanced_heated_op(blocks.FRONT_END_PAIRS)
    marks = [k for k, line in enumerate(lines) if line == "heated_op"]
    assert len(marks) == 2
    assert lines[marks[0] - 1] == "option noopiter"
    assert lines[marks[1] - 1] == "option noopiter=0"
    assert lines.index("echo heated_op_repeated = 1") < marks[1] < lines.index(blocks.BALANCE_ECHO)


# Model scripts

FAKE_SCRIPT = """import sys
sys.stdout.write(open(sys.argv[1]).read())
sys.exit(int(sys.argv[2]))
"""
GRID_OUTPUT = ("best_feedforward_code = 2\nbest_feedback_code = 15\nbest_eye_mv = 126.5\n"
               "trained_eye_mv = 78.0\ntraining_shortfall_pct = 38.36\n")


def fake_model_scripts(tmp_path, monkeypatch, outputs):
    """Point each model script at a fake printing its given text and exiting as given."""
    script = tmp_path / "fake_script.py"
    script.write_text(FAKE_SCRIPT)
    for name, (text, code) in outputs.items():
        printed = tmp_path / f"{name}_output.txt"
        printed.write_text(text)
        monkeypatch.setitem(blocks.MODEL_COMMANDS, name, [str(script), str(printed), str(code)])


TRAINED = {"feedforward_code": 3.0, "feedback_code": 17.0}


def test_the_grid_takes_the_trained_codes_and_its_figures_come_through(tmp_path, monkeypatch):
    print("the training grid runs at the codes that the model trained to")
    fake_model_scripts(tmp_path, monkeypatch, {"budget": ("hmargin_ui = 0.2\n", 0),
                                               "grid": (GRID_OUTPUT, 0)})
    seen = []
    original = blocks.run_script

    def spy(command, *arguments, **options):
        seen.append(command)
        return original(command, *arguments, **options)

    monkeypatch.setattr(blocks, "run_script", spy)
    figures, failures = blocks.model_checks(tmp_path, tmp_path / "parameters.txt", TRAINED,
                                            ledger=blocks.Ledger())
    assert failures == []
    grid = next(command for command in seen if "grid_output.txt" in " ".join(command))
    assert grid[grid.index("--codes") + 1:grid.index("--codes") + 3] == ["3", "17"]
    assert figures["training_shortfall_pct"] == 38.36 and figures["best_feedback_code"] == 15


@pytest.mark.parametrize("grid", [(GRID_OUTPUT.replace("training_shortfall_pct = 38.36\n", ""), 0),
                                  (GRID_OUTPUT, 3), ("training_shortfall_pct = 38.36 %\n", 0)])
def test_a_grid_without_its_shortfall_fails_the_bench(tmp_path, monkeypatch, grid, capsys):
    print("a grid that prints no shortfall, fails, or prints a garbled line fails the bench")
    fake_model_scripts(tmp_path, monkeypatch, {"budget": ("hmargin_ui = 0.2\n", 0),
                                               "grid": grid})
    figures, failures = blocks.model_checks(tmp_path, tmp_path / "parameters.txt", TRAINED,
                                            ledger=blocks.Ledger())
    assert len(failures) == 1 and "training grid" in failures[0]
    assert "training_shortfall_pct" not in figures
    assert figures["hmargin_ui"] == 0.2
    trained = {name: 1.0 for name in blocks.MODEL_FIGURES}
    blocks.print_blocks({}, None, dict(trained, **figures))
    assert "training_shortfall_pct" not in capsys.readouterr().out


def test_loop_kernel_fitted_through_the_summer_limit():
    print("loop kernel of a limited recursion, fitted with and without the limit")
    main = 0.3 * smooth_pulse()
    kernel = loop_bump(-0.4)
    limit = 0.4
    response = blocks.recursion(main, kernel, limit)
    fitted = blocks.fit_loop_kernel(main, response, smoothing=1e-4, limit=limit)
    linear = blocks.fit_loop_kernel(main, response, smoothing=1e-4)
    print(f"with the limit: {np.max(np.abs(fitted - kernel)):.2e} off; without: "
          f"{np.max(np.abs(linear - kernel)):.2e} off")
    assert np.max(np.abs(fitted - kernel)) < 0.002
    assert np.max(np.abs(linear - kernel)) > 5 * np.max(np.abs(fitted - kernel))
    # A response outside the limit can't come from the tanh
    with pytest.raises(ValueError):
        blocks.fit_loop_kernel(main, response, limit=0.5 * np.max(np.abs(response)))


def test_limited_burst_compresses_against_the_linear_one():
    print("a burst through a 300 mV summer limit against the linear burst")
    pulse = 0.1 * smooth_pulse(count=300, centre=40)
    symbols = [3, -3, 3, -1, 1]
    linear = blocks.model_burst(pulse, np.zeros(2), symbols, 400)
    limited = blocks.model_burst(pulse, np.zeros(2), symbols, 400, limit=0.3)
    assert limited == pytest.approx(0.3 * np.tanh(linear / 0.3))
    assert blocks.model_pulse(pulse, [np.zeros(1)] * 5, [np.zeros(2)] * 5, 0, 0, limit=0.3) == \
        pytest.approx(0.3 * np.tanh(pulse / 0.3))


@pytest.mark.parametrize("limit", [-0.1, float("nan"), float("inf")])
def test_a_garbled_summer_limit_fails(limit):
    with pytest.raises(ValueError):
        blocks.recursion(np.ones(10), np.zeros(2), limit)
    with pytest.raises(ValueError):
        blocks.fit_loop_kernel(smooth_pulse(), smooth_pulse(), limit=limit)
