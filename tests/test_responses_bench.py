"""Responses bench and training chain helpers."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import blocks, iir  # noqa: E402
from benches import responses  # noqa: E402
from benches.runner import BenchError  # noqa: E402

BINARY = [np.array([0.0, -0.01 * 2 ** bit]) for bit in range(5)]


def test_feedback_limit_scales_the_full_code_band_by_the_bits():
    print("binary bits: code c carries c/31 of the band; 1.0 at 31 keeps codes to 21")
    assert responses.feedback_limit(1.0, BINARY) == 21
    print("twice the band halves the codes: 2.0 keeps codes to 10")
    assert responses.feedback_limit(2.0, BINARY) == 10
    print("a band of 0.62 at full code keeps every code")
    assert responses.feedback_limit(0.62, BINARY) == 31
    print("a band of 100 keeps code 0 alone")
    assert responses.feedback_limit(100.0, BINARY) == 0


def test_feedback_limit_reads_the_bits_as_measured():
    print("tt bit sums -0.0271 to -0.3753 and a band of 0.9075: code 24 at 0.687, 25 at 0.719")
    measured = [np.array([0.0, value]) for value in (-0.0271, -0.0533, -0.1043, -0.2007, -0.3753)]
    assert responses.feedback_limit(0.9075, measured) == 24
    print("the bits in the other sign give the same limit")
    assert responses.feedback_limit(0.9075, [-kernel for kernel in measured]) == 24


@pytest.mark.parametrize("band, kernels", [(0.9, BINARY[:4]), (0.0, BINARY), (-0.5, BINARY),
                                           (float("nan"), BINARY),
                                           (0.9, BINARY[:4] + [np.array([0.0, np.nan])]),
                                           (0.9, [np.zeros(2)] * 5)])
def test_feedback_limit_refuses_garbled_inputs(band, kernels):
    print("four kernels, a band that is not a positive gain, a NaN or empty bits must raise")
    with pytest.raises(BenchError):
        responses.feedback_limit(band, kernels)


def test_loop_deck_is_the_iir_part_less_its_ramp():
    print("the chain's loop deck runs every line of the iir part's but the level ramp")
    paths = ["xiir.xtail", "xdelay.xstage1"]
    part = iir.loop_control(paths)
    ramp = part.index("tran 20p 6n 1n")
    # The part resets the trim to 0 ahead of its ramp, which the next code set does too.
    assert part[ramp - 4:ramp] == iir.trim_commands(0)
    assert part[ramp + 1].startswith("wrdata ramp_main.txt") and part[ramp + 2] == "destroy all"
    assert iir.loop_control(paths, ramp=False) == part[:ramp - 4] + part[ramp + 3:]


def clock_wave(late, periods=30, step=0.25e-12):
    t = np.arange(0, responses.CLOCK_DELAY + periods * responses.CLOCK_PERIOD, step)
    return {"time": t,
            "clock": np.sin(2 * np.pi * (t - responses.CLOCK_DELAY - late) / responses.CLOCK_PERIOD)}


def test_pin_delay_of_a_known_clock():
    print("a clock crossing 3 ps after its source reads 3 ps, one 2 ps ahead reads -2 ps")
    assert responses.pin_delay(clock_wave(3e-12)) == pytest.approx(3e-12, abs=0.01e-12)
    assert responses.pin_delay(clock_wave(-2e-12)) == pytest.approx(-2e-12, abs=0.01e-12)


def test_pin_delay_of_a_wandering_or_short_clock_raises():
    print("a clock whose crossings wander by 4 ps, or one with too few periods, must raise")
    wave = clock_wave(0.0)
    t = wave["time"]
    wave["clock"] = np.sin(2 * np.pi * (t - responses.CLOCK_DELAY - 4e-12 * t / t[-1])
                           / responses.CLOCK_PERIOD)
    with pytest.raises(BenchError):
        responses.pin_delay(wave)
    with pytest.raises(BenchError):
        responses.pin_delay(clock_wave(0.0, periods=4))


FAKE_MODEL = """import sys
print(" ".join(sys.argv[1:]))
sys.stdout.write(open(sys.argv[1]).read())
sys.exit(int(sys.argv[2]))
"""


def fake_model(tmp_path, monkeypatch, trim=7, code=0):
    script = tmp_path / "fake_model.py"
    script.write_text(FAKE_MODEL)
    figures = {name: "1" for name in blocks.MODEL_FIGURES + responses.CHAIN_FIGURES}
    figures.update(trim_code=str(trim), eye_height_mv="88.5", training_ready="1")
    printed = tmp_path / "model_output.txt"
    printed.write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    monkeypatch.setitem(responses.MODEL_COMMANDS, "model", [str(script), str(printed), str(code)])
    monkeypatch.setattr(responses, "write_parameters", lambda path, *values: path.write_text("#\n"))


def test_model_step_writes_the_feedback_limit(tmp_path, monkeypatch):
    print("the model runs with --feedback-limit from the band and the loop bits")
    fake_model(tmp_path, monkeypatch)
    found = {"trim": 7, "loop_band_max": 1.0}
    figures, parameters, limit = responses.model_step(tmp_path, "tt", found, {"loop_bits": BINARY},
                                                      ledger=blocks.Ledger())
    assert limit == 21 and figures["eye_height_mv"] == 88.5
    log = (tmp_path / "model.log").read_text().splitlines()[0].split()
    assert log[log.index("--feedback-limit") + 1] == "21"
    assert log[log.index("--parameters") + 1] == str(parameters)


def test_model_step_refuses_a_model_at_another_trim(tmp_path, monkeypatch):
    print("a model that reports trim 6 while the chain wrote 7 must fail")
    fake_model(tmp_path, monkeypatch, trim=6)
    with pytest.raises(BenchError, match="trim"):
        responses.model_step(tmp_path, "tt", {"trim": 7, "loop_band_max": 1.0},
                             {"loop_bits": BINARY}, ledger=blocks.Ledger())


def test_model_step_fails_on_a_crashed_model(tmp_path, monkeypatch):
    print("a model that exits with 4 fails the chain")
    fake_model(tmp_path, monkeypatch, code=4)
    with pytest.raises(BenchError, match="exited with 4"):
        responses.model_step(tmp_path, "tt", {"trim": 7, "loop_band_max": 1.0},
                             {"loop_bits": BINARY}, ledger=blocks.Ledger())


def test_model_step_fails_without_the_failure_code(tmp_path, monkeypatch):
    print("a model run that printed no failure_code fails the chain by name")
    fake_model(tmp_path, monkeypatch)
    printed = tmp_path / "model_output.txt"
    printed.write_text("".join(line + "\n" for line in printed.read_text().splitlines()
                               if not line.startswith("failure_code")))
    with pytest.raises(BenchError, match="failure_code"):
        responses.model_step(tmp_path, "tt", {"trim": 7, "loop_band_max": 1.0},
                             {"loop_bits": BINARY}, ledger=blocks.Ledger())
