"""Thermal-node nodesets."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import thermal  # noqa: E402
from benches.thermal import NetlistError  # noqa: E402

CELLS = """* two levels
.subckt pair inp inn outp outn tail vcc gnd
xq_left outp inp tail gnd npn13G2 Nx=2     $ 1 mA, the inline comment names no cell
xq_right outn inn tail gnd
+ npn13G2l nx=1 el=2.5
xr_left vcc outp gnd rppd w=1u l=2u
.ends pair
.subckt stage inp inn outp outn vcc gnd
xpair inp inn outp outn tail vcc gnd pair
xq_tail tail bias gnd gnd npn13G2v Nx=1 ; tail source
* xq_commented a b c d npn13G2
.ends stage
"""

DECK = """* bench
.include cells.spice
xfirst a b c d vcc 0 stage
xsecond c d e f vcc 0 stage
xq_lone vcc a 0 0 npn13G2
.control
op
.endc
.end
"""


def test_every_kit_hbt_is_found_by_its_hierarchical_name():
    print("two stages of three HBTs each and one at the top")
    top, cells = thermal.read_cells([CELLS, DECK])
    paths = thermal.hbt_paths(top, cells)
    assert paths == ["xfirst.xpair.xq_left", "xfirst.xpair.xq_right", "xfirst.xq_tail",
                     "xsecond.xpair.xq_left", "xsecond.xpair.xq_right", "xsecond.xq_tail",
                     "xq_lone"]


def test_nodesets_start_each_thermal_node_at_ambient():
    print("one nodeset a device, on its t node, at zero rise")
    lines = thermal.nodesets([CELLS, DECK]).splitlines()
    assert len(lines) == 7
    assert lines[0] == ".nodeset v(xfirst.xpair.xq_left.t)=0"
    assert lines[-1] == ".nodeset v(xq_lone.t)=0"


def test_deck_gets_its_nodesets_once_ahead_of_its_control_block(tmp_path):
    print("the deck's own include is followed, a kit include is not, and a second pass adds none")
    kit = tmp_path / "kit"
    kit.mkdir()
    (kit / "models.lib").write_text(".subckt npn13G2 c b e bn\n.ends npn13G2\n")
    (tmp_path / "cells.spice").write_text(CELLS)
    deck = DECK.replace("* bench\n", f"* bench\n.include {kit / 'models.lib'}\n")
    first = thermal.with_nodesets(deck, tmp_path, kit)
    assert first.count(".nodeset") == 7
    assert first.index(".nodeset") < first.index(".control") < first.index(".end")
    assert thermal.with_nodesets(first, tmp_path, kit) == first


def test_a_deck_without_hbts_gets_no_nodesets():
    print("a resistor divider")
    assert thermal.nodesets(["r1 a 0 1k\nr2 a b 1k\n"]) == ""


@pytest.mark.parametrize("text, reason", [
    (".subckt open a b\nxq a b 0 0 npn13G2\n", "no .ends"),
    (".ends stray\n", ".ends outside"),
    ("xlonely a\n", "without nodes"),
    ("+ a b\n", "continuation"),
    (".subckt one a\n.subckt two b\n.ends two\n.ends one\n", "unexpected"),
])
def test_garbled_netlists_fail(text, reason):
    print(f"garbled: {reason}")
    with pytest.raises(NetlistError, match=reason):
        thermal.nodesets([text])


def test_a_missing_include_fails(tmp_path):
    print("an include that is not there")
    with pytest.raises(NetlistError, match="not found"):
        thermal.with_nodesets(DECK, tmp_path, tmp_path / "kit")


def test_a_deck_without_end_fails(tmp_path):
    print("a deck with neither control block nor end line")
    (tmp_path / "cells.spice").write_text(CELLS)
    with pytest.raises(NetlistError, match="neither"):
        thermal.with_nodesets(DECK.replace(".control\nop\n.endc\n.end\n", ""), tmp_path,
                              tmp_path / "kit")
