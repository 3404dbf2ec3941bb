"""Tap reach bench deck."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import iir, reach  # noqa: E402


def test_reach_deck_runs_three_code_pairs_each_heated():
    print("both taps off, feed-forward at 31, feedback at 31, each after its own heated_op")
    control = reach.reach_control(3)
    assert control[0] == "option noopiter"
    assert control.count("heated_op") == 3
    assert iir.output_files(control) == ["reach_ff0_fb0.txt", "reach_ff31_fb0.txt",
                                         "reach_ff0_fb31.txt"]
    # Every AC follows the heated op of its own codes, at 100 MHz alone.
    stale = True
    for line in control:
        if line.startswith(("alter vff", "alter vfb", "alter vcal", "alter vtrim")):
            stale = True
        elif line == "heated_op":
            stale = False
        elif line.startswith("ac "):
            assert not stale
            assert line == "ac lin 1 1e+08 1e+08"


def test_reach_deck_sets_the_trim_code():
    print("trim code 5 sets bits 0 and 2")
    control = reach.reach_control(5)
    assert "alter vtrim0 dc = $level" in control and "alter vtrim2 dc = $level" in control
    assert "alter vtrim1 dc = 0" in control and "alter vtrim3 dc = 0" in control
