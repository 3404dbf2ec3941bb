"""Model refit at the trained codes."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

from benches import blocks, refit  # noqa: E402
from make_model_cases import channel_case  # noqa: E402
from model.parameters import read_parameters, write_parameters  # noqa: E402

TRAINED = (4, 11)
LIMIT = 0.25                  # V, the synthetic summer's X
KERNEL_SCALE = 1.3            # the trained code's loop against its bits superposed


def truth():
    """A synthetic corner, its true summer limit and its true kernel at the trained code."""
    parameters = channel_case("refit")
    kernel = KERNEL_SCALE * blocks.bit_sum(parameters.loop_bits, TRAINED[1])
    return parameters, kernel


def true_waves(parameters, kernel):
    """Pulses and bursts of the synthetic corner, as the transistor decks would give them."""
    fit = (TRAINED[1], kernel)
    pulses = {pair: refit.model_pulse_at(parameters, pair, fit, LIMIT, refit.pulse_count())
              for pair in blocks.PULSE_CODES + (TRAINED,)}
    bursts = {pair: refit.model_burst_at(parameters, pair, fit, LIMIT, refit.burst_count())
              for pair in blocks.BURST_CODES + (TRAINED,)}
    return pulses, bursts


def write_wave(path, wave):
    """An ngspice wrdata file of x, y, s0 and s1 whose y holds wave from the launch."""
    times = np.concatenate([[0.0], blocks.LAUNCH + np.arange(len(wave)) * blocks.SAMPLE_STEP])
    y = np.concatenate([[0.0], wave])
    zeros = np.zeros_like(y)
    np.savetxt(path, np.column_stack([times, zeros, times, y, times, zeros, times, zeros]))


@pytest.fixture
def finished(tmp_path, monkeypatch):
    """A finished blocks folder of the synthetic corner, and decks that give the true waves."""
    parameters, kernel = truth()
    pulses, bursts = true_waves(parameters, kernel)
    responses = tmp_path / "responses"
    responses.mkdir()
    for pair in blocks.PULSE_CODES:
        write_wave(responses / f"{refit.pulse_name(pair)}.txt", pulses[pair])
    for pair in blocks.BURST_CODES:
        write_wave(responses / f"{refit.burst_name(pair)}.txt", bursts[pair])
    write_parameters(tmp_path / "model_parameters.txt", parameters)

    def decks(folder, header, netlist, pair, trim):
        print(f"synthetic decks at {pair}, trim code {trim}")
        return {"pulse": pulses[pair], "burst": bursts[pair]}, 0.0

    monkeypatch.setattr(refit, "run_trained_decks", decks)
    return tmp_path, parameters, kernel


def run(folder, trained=TRAINED, trim=8):
    return refit.refit(folder / "responses", trained, trim, folder / "model_parameters.txt",
                       folder / "out", folder / "header.spice", folder / "cells.spice")


def test_refit_finds_the_known_limit_and_kernel(finished):
    folder, parameters, kernel = finished
    result = run(folder)
    print(f"summer limit {result.summer_limit_mv:.2f} mV against {LIMIT * 1e3} mV")
    assert result.summer_limit_mv == pytest.approx(LIMIT * 1e3, rel=0.02)
    refined = read_parameters(result.parameters)
    assert refined.loop_fit_code == TRAINED[1] == result.loop_fit_code
    assert refined.summer_limit_mv == pytest.approx(result.summer_limit_mv, rel=1e-5)
    # The fit holds 64 taps, and the synthetic kernel runs to 80
    span = min(len(kernel), len(refined.loop_fit))
    error = np.max(np.abs(refined.loop_fit[:span] - kernel[:span])) / np.max(np.abs(kernel))
    print(f"loop fit against the true kernel: {error:.4f} of its peak")
    assert error < 0.05
    # The landed responses stay as they were
    assert refined.main == pytest.approx(parameters.main, rel=1e-6, abs=1e-12)
    for name, errors in (("pulse", result.pulse_errors), ("burst", result.burst_errors)):
        print(f"{name} errors: {errors}")
        assert TRAINED in errors
        assert max(errors.values()) < 0.5


def test_refit_without_the_limit_reads_a_larger_burst_error(finished):
    folder, parameters, kernel = finished
    pulses, bursts = true_waves(parameters, kernel)
    linear = refit.burst_rms_pct(parameters, bursts, (TRAINED[1], kernel), 0.0)
    limited = refit.burst_rms_pct(parameters, bursts, (TRAINED[1], kernel), LIMIT)
    print(f"RMS burst error {linear:.3f}% linear, {limited:.2e}% at the true limit")
    assert limited < 1e-6 < 1.0 < linear


def test_linear_bursts_give_a_linear_summer():
    parameters, kernel = truth()
    fit = (TRAINED[1], kernel)
    bursts = {pair: refit.model_burst_at(parameters, pair, fit, 0.0, refit.burst_count())
              for pair in blocks.BURST_CODES}
    limit, score = refit.fit_summer_limit(parameters, bursts, fit)
    assert (limit, score) == (0.0, 0.0)


def test_a_missing_landed_burst_fails(finished):
    folder, _, _ = finished
    (folder / "responses" / "burst_31_31.txt").unlink()
    with pytest.raises(refit.RefitError):
        run(folder)


def test_a_trim_code_other_than_the_file_fails(finished):
    folder, _, _ = finished
    with pytest.raises(refit.RefitError):
        run(folder, trim=9)


def test_a_garbled_parameter_file_fails(finished):
    folder, _, _ = finished
    path = folder / "model_parameters.txt"
    path.write_text(path.read_text().replace("summer_limit_mv 0", "summer_limit_mv x"))
    with pytest.raises(refit.RefitError):
        run(folder)


@pytest.mark.parametrize("codes", [(4,), (4, 32), (-1, 3), ("a", 3), (4.5, 3), (1, 2, 3)])
def test_garbled_trained_codes_fail(codes):
    with pytest.raises(refit.RefitError):
        refit.checked_pair(codes)


def test_figures_take_the_worst_pair_in_either_order(capsys):
    for pulse in ({(0, 0): 1.5, (4, 11): 2.5}, {(4, 11): 2.5, (0, 0): 1.5}):
        result = refit.Refit(Path("x"), (4, 11), 700.0, 11, pulse,
                             {(16, 0): 3.25, (4, 11): 0.5}, 17.0)
        refit.print_refit(result)
        output = capsys.readouterr().out
        print(output)
        assert "\npulse_error_pct = 2.500\n" in output
        assert "\nburst_error_pct = 3.250\n" in output
        assert "\nburst_error_pct_trained = 0.500\n" in output


def test_logged_codes(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("blocks: x\nfeedforward_code = 4\nfeedback_code = 11\ntrim_code = 7\n")
    assert refit.logged_codes(log) == ((4, 11), 7)
    for text in ("feedforward_code = 4\ntrim_code = 7\n",
                 "feedforward_code = 4\nfeedback_code = 1.5\ntrim_code = 7\n",
                 "feedforward_code = 4\nfeedback_code = 11\nfeedback_code = 12\ntrim_code = 7\n"):
        log.write_text(text)
        with pytest.raises(refit.RefitError):
            refit.logged_codes(log)
