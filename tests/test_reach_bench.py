"""Tap reach bench deck."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import iir, reach  # noqa: E402


def test_reach_deck_runs_three_code_pairs_each_heated():
    print("both taps off from heated_op, then feed-forward at 31 and feedback at 31 in rounds")
    control = reach.reach_control(3, ["xiir.xa"])
    assert "option noopiter" not in control
    assert control.count("heated_op") == 1
    assert iir.output_files(control) == ["reach_ff0_fb0.txt", "reach_ff31_fb0.txt",
                                         "reach_ff0_fb31.txt"]
    # Each full-code file follows a solve after the last round's temperatures.
    for name in ("reach_ff31_fb0", "reach_ff0_fb31"):
        write = control.index(f"wrdata {name}.txt " + " ".join(iir.PROBES))
        alter = max(k for k in range(write) if control[k].startswith("alter @q.xiir.xa"))
        assert any(line == "ac lin 1 1e+08 1e+08" for line in control[alter:write])


def test_reach_deck_sets_the_trim_code():
    print("trim code 5 sets bits 0 and 2")
    control = reach.reach_control(5, [])
    assert "alter vtrim0 dc = $level" in control and "alter vtrim2 dc = $level" in control
    assert "alter vtrim1 dc = 0" in control and "alter vtrim3 dc = 0" in control
