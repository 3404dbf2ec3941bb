"""Model client tests: divider states, harness items and the trace reader."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.lane import divider_state, parameter_items, signed_word  # noqa: E402
from model.parameters import read_parameters  # noqa: E402
from model.sequence import clock_phase_ps, instant_of  # noqa: E402
from model.trace import read_trace  # noqa: E402


def test_divider_states_are_seeded_and_even():
    states = [divider_state(seed) for seed in range(40)]
    assert divider_state(3) == divider_state(3)
    assert all(state["frame_offset"] % 2 == 0 and 0 <= state["frame_offset"] <= 62 for state in states)
    assert {state["pairing"] for state in states} == {0, 1}
    assert len({state["frame_offset"] for state in states}) > 10


def test_items_cover_the_file():
    parameters = read_parameters(ROOT / "tests" / "cases" / "model_r1_a.params")
    items = parameter_items(parameters)
    assert len(items) == 23
    assert items["summer_limit_mv"].tolist() == [0.0]
    assert items["loop_fit_code"].tolist() == [-1]
    assert items["loop_fit"].tolist() == [0.0]
    assert len(items["dac_gain_mv"]) == 7
    assert np.array_equal(items["sample_delay_ps"], [20.0, 20.0])


def test_clock_phase_and_instant():
    parameters = read_parameters(ROOT / "tests" / "cases" / "model_r1_a.params")
    # eye centre 250 ps after launch, 20 ps of sampling delay: clock at 230 - 125 ps
    assert clock_phase_ps(parameters, 250.0) == pytest.approx(105.0)
    assert instant_of(parameters, 105.0, 250.0) == pytest.approx(250.0)
    assert instant_of(parameters, 105.0, 130.0) == pytest.approx(125.0)


def test_signed_word():
    assert signed_word(0xFFFF) == -1
    assert signed_word(0x0040) == 64


def test_trace_reader(tmp_path):
    good = tmp_path / "trace.txt"
    good.write_text("# header\n7 48.0 0 16 0 8 -43 0 43 -43 0 43 64 0 0 0\n9 64.0 1 16 0 8 -43 0 43 -43 0 43 64 0 1 0\n")
    trace = read_trace(good)
    assert trace["bias_enable"].tolist() == [0, 1]
    assert trace["dac0"][0] == -43
    bad = tmp_path / "bad.txt"
    bad.write_text("7 48.0 0 16 0 8\n")
    with pytest.raises(ValueError):
        read_trace(bad)
