"""Heated operating points."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import thermal  # noqa: E402
from benches.thermal import NetlistError  # noqa: E402

CELLS = """* two levels
.subckt pair inp inn outp outn tail vcc gnd
xq_left outp inp tail gnd npn13G2 Nx=2 selft={hbt_selft}    $ 1 mA, the inline comment names no cell
xq_right outn inn tail gnd
+ npn13G2 nx=1 selft = {hbt_selft}
xr_left vcc outp gnd rppd w=1u l=2u
.ends pair
.subckt stage inp inn outp outn vcc gnd
xpair inp inn outp outn tail vcc gnd pair
xq_tail tail bias gnd gnd npn13G2 Nx=1 selft={hbt_selft} ; tail source
* xq_commented a b c d npn13G2
.ends stage
"""

DECK = """* bench
.include cells.spice
xfirst a b c d vcc 0 stage
xsecond c d e f vcc 0 stage
xq_lone vcc a 0 0 npn13G2 selft={hbt_selft}
.control
heated_op
print v(a)
.endc
.end
"""

PATHS = ["xfirst.xpair.xq_left", "xfirst.xpair.xq_right", "xfirst.xq_tail",
         "xsecond.xpair.xq_left", "xsecond.xpair.xq_right", "xsecond.xq_tail", "xq_lone"]


def written(tmp_path, deck=DECK, cells=CELLS, mode="frozen"):
    (tmp_path / "cells.spice").write_text(cells)
    return thermal.heated(deck, tmp_path, tmp_path / "kit", mode)


def test_every_kit_hbt_is_found_by_its_hierarchical_name():
    print("two stages of three HBTs each and one at the top")
    top, cells = thermal.read_cells([CELLS, DECK])
    assert thermal.hbt_paths(top, cells) == PATHS


def test_a_round_sets_each_device_from_its_own_power():
    print("rth of Nx=1 is 11.35 K/mW: 3.26e3 (rci / 12.9)^0.9 with rci = 51.6 ohm")
    lines = thermal.rise_lines(["xa.xq", "xb"])
    assert lines[0] == ("let thermal_rise[0] = @q.xa.xq.qnpn13g2[p] * 3260 * "
                        "(@xa.xq:npn13g2_nx_vbic[rci] / 12.9) ^ 0.9")
    assert lines[1].startswith("let thermal_rise[1] = @q.xb.qnpn13g2[p]")
    rci_nx1 = 12.9 * 4
    assert 3260 * (rci_nx1 / 12.9) ** 0.9 == pytest.approx(11352, rel=1e-3)


def control_of(text):
    rows = text.splitlines()
    return rows[rows.index(".control") + 1:rows.index(".endc")]


def test_heated_op_becomes_an_isothermal_solve_and_rounds_until_settled(tmp_path):
    print("frozen: selft off, op, then a bounded loop of rises, a check, alters and op")
    text = written(tmp_path)
    rows = text.splitlines()
    assert rows[0] == "* bench" and rows[1] == ".param hbt_selft=0"
    assert "heated_op" not in text
    body = control_of(text)
    assert body[1] == "op"
    loop = body.index(f"repeat {thermal.MAX_ROUNDS}")
    end = body.index("end", body.index("break") + 2)
    inside = body[loop + 1:end]
    # Rises, then the check and its way out, then the alters and the solve.
    assert inside[0] == "setplot $thermal_store"
    assert inside[1:1 + len(PATHS)] == thermal.rise_lines(PATHS)
    check = inside.index("let thermal_change = vecmax(abs(thermal_rise - thermal_applied))")
    assert inside[check + 1:check + 4] == [f"if thermal_change < {thermal.SETTLED:g}", "break", "end"]
    alters = [row for row in inside if row.startswith("alter @q.")]
    assert alters[0] == "alter @q.xfirst.xpair.xq_left.qnpn13g2[dtemp] = thermal_rise[0]"
    assert len(alters) == len(PATHS) and inside[-2:] == ["op", "set thermal_solved = $curplot"]
    # The last solution is checked once more, and what is left is printed.
    after = body[end + 1:]
    assert after.count(thermal.rise_lines(PATHS)[-1]) == 1
    assert after[-4:] == ["echo heated_rounds = $&thermal_round",
                          "echo heated_change_k = $&thermal_change", "setplot $thermal_solved",
                          "print v(a)"]
    assert "error" not in "\n".join(after).lower()


def test_every_heated_op_line_is_expanded(tmp_path):
    print("two modes, two heated operating points")
    deck = DECK.replace("print v(a)\n", "print v(a)\nalter vcode dc = 1\nheated_op\n")
    text = written(tmp_path, deck)
    assert text.count("alter @q.") == 2 * len(PATHS)
    assert text.count(f"repeat {thermal.MAX_ROUNDS}") == 2
    assert "heated_op" not in text


def test_a_deck_with_no_powered_device_solves_once():
    print("no HBT: the heated operating point is a plain op")
    assert thermal.heating_rounds([]) == ["op"]


def test_live_keeps_the_kit_thermal_node_and_a_plain_op(tmp_path):
    print("live: selft on, heated_op is op, no round")
    text = written(tmp_path, mode="live")
    assert text.splitlines()[1] == ".param hbt_selft=1"
    assert "alter" not in text and "heated_op" not in text and "\nop\n" in text


def test_a_deck_with_hbts_and_no_heated_op_fails(tmp_path):
    print("an op without the rounds would run isothermal")
    with pytest.raises(NetlistError, match="no heated_op"):
        written(tmp_path, DECK.replace("heated_op", "op"))


def test_a_deck_without_hbts_needs_no_heated_op(tmp_path):
    print("a resistor divider")
    text = written(tmp_path, "* divider\nr1 a 0 1k\nr2 a b 1k\n.control\nop\n.endc\n.end\n", "")
    assert text.splitlines()[1] == ".param hbt_selft=0" and "alter" not in text


def test_an_hbt_without_the_parameter_fails(tmp_path):
    print("an npn13G2 that would keep its thermal node in Newton")
    cells = CELLS.replace("npn13G2 Nx=1 selft={hbt_selft} ; tail", "npn13G2 Nx=1 ; tail")
    with pytest.raises(NetlistError, match="xfirst.xq_tail lacks"):
        written(tmp_path, cells=cells)


def test_another_kit_hbt_fails(tmp_path):
    print("npn13G2l has another thermal resistance law")
    cells = CELLS.replace("npn13G2 nx=1 selft", "npn13G2l nx=1 selft")
    with pytest.raises(NetlistError, match="npn13g2l"):
        written(tmp_path, cells=cells)


def test_an_unknown_mode_and_a_missing_title_fail(tmp_path):
    print("mode 'warm', and a deck that starts with a dot card")
    with pytest.raises(NetlistError, match="mode"):
        written(tmp_path, mode="warm")
    with pytest.raises(NetlistError, match="title"):
        written(tmp_path, ".include cells.spice\n" + DECK)


def test_a_kit_include_is_not_followed(tmp_path):
    print("the kit's model file holds an npn13G2 subcircuit, which is not an instance")
    kit = tmp_path / "kit"
    kit.mkdir()
    (kit / "models.lib").write_text(".subckt npn13G2 c b e bn\nxinner c b e bn other\n.ends npn13G2\n")
    (tmp_path / "cells.spice").write_text(CELLS)
    deck = DECK.replace("* bench\n", f"* bench\n.include {kit / 'models.lib'}\n")
    text = thermal.heated(deck, tmp_path, kit)
    assert text.count("alter @q.") == len(PATHS)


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
        thermal.hbt_paths(*thermal.read_cells([text]))


def test_a_missing_include_fails(tmp_path):
    print("an include that is not there")
    with pytest.raises(NetlistError, match="not found"):
        thermal.heated(DECK, tmp_path, tmp_path / "kit")
