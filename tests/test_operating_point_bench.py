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


def open_deck(codes=None):
    codes = codes or operating_point.draw_code_sets()[0]
    return lane.deck_text("header.spice", "cells.spice", codes, None, 0.0, 0.0, 1e-9,
                          operating_point=True)


def test_code_sets_make_a_lane_deck():
    print("every drawn set gives a lane deck with its threshold bits and a heated operating point")
    for codes in operating_point.draw_code_sets():
        deck = open_deck(codes)
        assert "xafe" in deck and "heated_op\n" in deck
        assert operating_point.code_set_deck(deck).count("heated_op") == 1


def test_code_set_deck_solves_open_then_drives_the_sources_through_50_ohm():
    print("open heated operating point, then the four sources at the pins' levels through 50 ohm")
    deck = operating_point.code_set_deck(open_deck())
    control = deck[deck.index(".control"):].splitlines()
    heated = control.index("heated_op")
    # The lane's own solver settings, with no optran line.
    assert control[heated - 1] == ".control" and "optran" not in deck
    for name in operating_point.DRIVEN_SOURCES:
        assert control.index(f"alter {name} = 50") > heated
    assert control.index("alter vtxp dc = $pad_level") > control.index("print open_pad open_clock open_rail")
    assert control.index("alter vckn dc = $clock_level") > heated
    driven = control.index("print driven_pad driven_clock driven_rail")
    # The driven solve is a plain op at the temperatures of the open one.
    assert control[driven - 4] == "op"
    assert "rtxp txp_source txp 1e9" in deck


def test_code_set_deck_refuses_a_deck_without_its_sources_or_its_operating_point():
    print("a driven resistor where an open one should be, a missing one, and no heated_op")
    deck = open_deck()
    with pytest.raises(BenchError, match="rckn"):
        operating_point.code_set_deck(deck.replace("rckn ckn_source ckinn 1e9", "rckn ckn_source ckinn 50"))
    with pytest.raises(BenchError, match="rtxp"):
        operating_point.code_set_deck(deck.replace("rtxp txp_source txp 1e9\n", ""))
    with pytest.raises(BenchError, match="heated operating point"):
        operating_point.code_set_deck(deck.replace("heated_op\n", "op\n"))


def test_levels_of_a_converged_log():
    print("converged log: pads, clock input and rail, open and driven")
    levels = operating_point.solved_levels((CASES / "op_converged.log").read_text())
    assert levels["open"] == pytest.approx((1.721359, 2.479256, 2.479340), abs=1e-6)
    assert levels["driven"] == pytest.approx((1.721373, 2.479258, 2.479340), abs=1e-6)
    assert levels["open"] != levels["driven"]


def test_fallback_log_is_no_solution():
    print("a log shaped like ngspice's pseudo-transient fallback, with levels, must fail")
    with pytest.raises(BenchError, match="no DC solution"):
        operating_point.solved_levels((CASES / "op_fallback.log").read_text())


@pytest.mark.parametrize("change", [
    ("driven_rail = 2.479340e+00\n", ""),
    ("open_pad = 1.721359e+00", "open_pad = nan"),
    ("driven_clock = 2.479258e+00", "driven_clock = garbled"),
    ("open_pad = 1.721359e+00", "open_pad ="),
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
