"""Model run and host sequence tests, without the harness."""

import argparse
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import lane as registers  # noqa: E402
from model import sequence  # noqa: E402
from model.run import feedback_limit  # noqa: E402


class RecordingLane:
    """Stand-in lane that keeps its writes in order and reads back a register file."""

    def __init__(self, mapped=True):
        self.writes = []
        self.values = {}
        self.mapped = mapped

    def write(self, address, value):
        self.writes.append((address, value))
        self.values[address] = value

    def read(self, address):
        if address == registers.FEEDBACK_LIMIT and not self.mapped:
            return 0
        return self.values.get(address, 0)

    def wait(self, mask, value, limit):
        return True, 10, registers.READY | 6


@pytest.mark.parametrize("text, value", [("0", 0), ("31", 31), ("17", 17)])
def test_feedback_limit_argument(text, value):
    assert feedback_limit(text) == value


@pytest.mark.parametrize("text", ["32", "-1", "7.5", "x"])
def test_feedback_limit_argument_fails(text):
    with pytest.raises(argparse.ArgumentTypeError):
        feedback_limit(text)


def test_limit_written_before_train_bit():
    lane = RecordingLane()
    result = sequence.train(lane, say=print, feedback_limit=19)
    print(f"writes {lane.writes}")
    assert result.ready
    assert lane.writes[0] == (registers.FEEDBACK_LIMIT, 19)
    assert lane.writes[1] == (registers.CONTROL, registers.TRAIN | registers.ADAPT)


def test_limit_read_back():
    assert sequence.set_feedback_limit(RecordingLane(), 12) == 12
    # A logic without the register reads 0, which the caller must catch
    assert sequence.set_feedback_limit(RecordingLane(mapped=False), 12) == 0
    with pytest.raises(ValueError):
        sequence.set_feedback_limit(RecordingLane(), 32)
