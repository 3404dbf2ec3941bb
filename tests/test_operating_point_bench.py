"""Operating-point bench helpers."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import lane, operating_point  # noqa: E402
from benches.runner import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_code_sets_repeat_with_the_named_seed():
    print("same seed twice, then another seed")
    first = operating_point.draw_code_sets()
    assert first == operating_point.draw_code_sets()
    assert len(first) == 8
    assert first != operating_point.draw_code_sets(seed=operating_point.CODE_SEED + 1)


def test_code_sets_cover_the_whole_code_space():
    print("400 sets reach both ends of every code and stay inside them")
    sets = operating_point.draw_code_sets(count=400)
    for name, low, high in (("ff", 0, 31), ("fb", 0, 31), ("trim", 0, 15), ("cal", 0, 1)):
        values = [codes[name] for codes in sets]
        assert min(values) == low and max(values) == high, name
    for k in range(lane.SLICERS):
        values = [codes[f"threshold{k}"] for codes in sets]
        assert min(values) >= -127 and max(values) <= 127
        assert min(values) < -100 and max(values) > 100
        assert any(value < 0 for value in values) and any(value > 0 for value in values)


def operating_deck(codes=None):
    codes = codes or operating_point.draw_code_sets()[0]
    return lane.deck_text("header.spice", "cells.spice", codes, None, 1e-9, operating_point=True)


def test_code_sets_make_a_lane_deck():
    print("every drawn set gives a lane deck with its threshold bits and one heated operating point")
    for codes in operating_point.draw_code_sets():
        deck = operating_deck(codes)
        assert "xafe" in deck and deck.count("heated_op\n") == 1


def test_operating_deck_is_the_lane_start_with_its_sources_coupled():
    print("sources at dc 0 through 50 ohm and a coupling capacitor, levels printed after the rounds")
    deck = operating_deck()
    for line in ("vtxp txp_source 0 dc 0", "rtxp txp_source txp_coupled 50",
                 f"ctxn txn_coupled txn {lane.COUPLING_CAPACITANCE}",
                 f"cckp ckp_coupled ckinp {lane.COUPLING_CAPACITANCE}"):
        assert line in deck.splitlines(), line
    assert "vckn ckn_source 0 dc 0 sin(0 -0.25" in deck
    control = deck[deck.index(".control"):].splitlines()
    assert control[1:3] == ["heated_op", "print v(padp) v(ckinp) v(vcc)"]
    assert "optran" not in deck and ".tran" not in deck


def test_levels_of_a_converged_log():
    print("converged log: pads, clock input and rail in that order")
    levels = operating_point.solved_levels((CASES / "op_converged.log").read_text())
    assert levels == pytest.approx((1.721359, 2.479256, 2.479340), abs=1e-6)


def test_fallback_log_is_no_solution():
    print("a log shaped like ngspice's pseudo-transient fallback, with levels, must fail")
    with pytest.raises(BenchError, match="no DC solution"):
        operating_point.solved_levels((CASES / "op_fallback.log").read_text())


@pytest.mark.parametrize("change", [
    ("v(vcc) = 2.479340e+00\n", ""),
    ("v(padp) = 1.721359e+00", "v(padp) = nan"),
    ("v(ckinp) = 2.479256e+00", "v(ckinp) = garbled"),
    ("v(padp) = 1.721359e+00", "v(padp) ="),
    ("v(vcc) = 2.479340e+00\n", "v(vcc) = 2.479340e+00\nv(vcc) = 2.4e+00\n"),
])
def test_missing_or_garbled_level_fails(change):
    print(f"log with {change[1]!r} in place of {change[0].strip()!r}")
    text = (CASES / "op_converged.log").read_text()
    assert change[0] in text
    with pytest.raises(BenchError):
        operating_point.solved_levels(text.replace(change[0], change[1]))


def test_empty_log_fails():
    print("empty log")
    with pytest.raises(BenchError):
        operating_point.solved_levels("")


def test_heated_change_of_a_converged_log():
    print("the last round of the heated operating point moved a device by 0.036 K")
    text = (CASES / "op_converged.log").read_text()
    assert operating_point.heated_change(text) == pytest.approx(0.0364394)


@pytest.mark.parametrize("change", [("heated_change_k = 3.64394e-02\n", ""),
                                    ("heated_change_k = 3.64394e-02", "heated_change_k = nan"),
                                    ("heated_change_k = 3.64394e-02", "heated_change_k = warm")])
def test_missing_or_garbled_heated_change_fails(change):
    print(f"log with {change[1]!r} in place of the heated change")
    text = (CASES / "op_converged.log").read_text()
    with pytest.raises(BenchError):
        operating_point.heated_change(text.replace(*change))
