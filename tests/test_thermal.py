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
    rth = thermal.rth_lines(["xa.xq", "xb"])
    assert rth[0] == "let thermal_rth[0] = 3260 * (@xa.xq:npn13g2_nx_vbic[rci] / 12.9) ^ 0.9"
    assert rth[1].startswith("let thermal_rth[1] = 3260 * (@xb:")
    rises = thermal.rise_lines(["xa.xq", "xb"])
    assert rises == ["let thermal_power[0] = @q.xa.xq.qnpn13g2[p]",
                     "let thermal_power[1] = @q.xb.qnpn13g2[p]",
                     "let thermal_rise = thermal_power * thermal_rth"]
    rci_nx1 = 12.9 * 4
    assert 3260 * (rci_nx1 / 12.9) ** 0.9 == pytest.approx(11352, rel=1e-3)


def control_of(text):
    rows = text.splitlines()
    return rows[rows.index(".control") + 1:rows.index(".endc")]


def test_heated_op_becomes_an_isothermal_solve_and_rounds_until_settled(tmp_path):
    print("frozen: selft off, a checked op, then a bounded loop of rises, checks, alters and op")
    text = written(tmp_path)
    rows = text.splitlines()
    assert rows[0] == "* bench" and rows[1] == ".param hbt_selft=0"
    assert "heated_op" not in text
    body = control_of(text)
    # The mode is named on stdout and stderr, and the first mode needs no reset.
    assert body[1:5] == ["echo heated_mode = op1", "echo heated_mode = op1 >> /dev/stderr", "op",
                         "set thermal_solved = $curplot"]
    assert body[5] == "set thermal_status = $sim_status"
    loop = body.index(f"repeat {thermal.MAX_ROUNDS}")
    assert body[loop - 3:loop] == ["if $thermal_status > 0", "set thermal_failed = 0", "end"]
    end = body.index("if $thermal_failed < 0") - 1
    assert body[end] == "end"
    inside = body[loop + 1:end]
    # A failed solve ends the rounds before any power is read.
    assert inside[:3] == ["if $thermal_failed >= 0", "break", "end"]
    assert inside[3:3 + len(PATHS)] == thermal.power_lines(PATHS)
    check = inside.index(thermal.check_lines()[0])
    # NaN fails the finite test, and the settled test breaks before any alter.
    assert inside[check + 1:check + 6] == ["let thermal_finite = thermal_change lt 1000",
                                           "if thermal_finite eq 0",
                                           "set thermal_failed = $&thermal_round", "break", "end"]
    assert inside[check + 6:check + 9] == ["if thermal_change lt 0.1", "break", "end"]
    alters = [row for row in inside if row.startswith("alter @q.")]
    assert alters[0] == "alter @q.xfirst.xpair.xq_left.qnpn13g2[dtemp] = thermal_rise[0]"
    assert len(alters) == len(PATHS) and inside.index(alters[0]) > check + 8
    assert inside[-8:] == ["op", "set thermal_solved = $curplot", "set thermal_status = $sim_status",
                           "setplot $thermal_store", "if $thermal_status > 0",
                           "set thermal_failed = $&thermal_round", "break", "end"]
    # The last solution is checked once more, and what is left is printed, or the failed solve.
    after = body[end + 1:]
    assert after.count(thermal.power_lines(PATHS)[-1]) == 1
    printed = after.index("echo heated_rounds = $&thermal_round")
    assert after[printed:] == ["echo heated_rounds = $&thermal_round",
                               "echo heated_change_k = $&thermal_change",
                               "echo heated_device = $&thermal_device", "else",
                               "echo heated_failed = $thermal_failed", "end",
                               "setplot $thermal_solved", "print v(a)"]
    assert not any(row.startswith("alter") for row in after)
    assert "error" not in "\n".join(after).lower()


def test_every_heated_op_line_is_expanded_with_its_mode(tmp_path):
    print("two modes, each named, the second from ambient, and a doubled or garbled label")
    deck = DECK.replace("heated_op\n", "heated_op first\n").replace(
        "print v(a)\n", "print v(a)\nalter vcode dc = 1\nheated_op\n")
    (tmp_path / "cells.spice").write_text(CELLS)
    expansion = thermal.expanded(deck, tmp_path, tmp_path / "kit", settled=0.1)
    text = expansion.text
    assert expansion.labels == ["first", "op2"] and expansion.paths == PATHS
    assert text.count(f"repeat {thermal.MAX_ROUNDS}") == 2
    assert "heated_op" not in text
    # Every dtemp back at 0 ahead of the second mode's first solve, none ahead of the first.
    body = control_of(text)
    second = body.index("echo heated_mode = op2")
    zeros = [f"alter @q.{path}.qnpn13g2[dtemp] = 0" for path in PATHS]
    assert body[second + 2:second + 2 + len(PATHS)] == zeros
    first = body.index("echo heated_mode = first")
    assert body[first + 2] == "op"
    with pytest.raises(NetlistError, match="share the mode label first"):
        thermal.expanded(deck.replace("heated_op\n", "heated_op first\n"), tmp_path,
                         tmp_path / "kit", settled=0.1)
    with pytest.raises(NetlistError, match="unreadable"):
        thermal.expanded(deck.replace("heated_op first", "heated_op first second"), tmp_path,
                         tmp_path / "kit", settled=0.1)


def test_a_heated_op_in_a_loop_is_optional(tmp_path):
    print("a heated_op inside an if or a loop may run never or more than once")
    deck = DECK.replace("print v(a)\n", "if v(a) > 1\nrepeat 3\nheated_op again\nend\nend\n"
                        "heated_op last\n")
    (tmp_path / "cells.spice").write_text(CELLS)
    expansion = thermal.expanded(deck, tmp_path, tmp_path / "kit", settled=0.1)
    assert expansion.labels == ["op1", "again", "last"] and expansion.optional == {"again"}


def test_the_rounds_stop_at_the_runners_bound(tmp_path):
    print("settled is the runner's bound unless given")
    from benches import runner
    text = written(tmp_path)
    assert f"if thermal_change lt {runner.HEATED_CHANGE_BOUND:g}" in text
    (tmp_path / "cells.spice").write_text(CELLS)
    assert "if thermal_change lt 0.5" in thermal.heated(DECK, tmp_path, tmp_path / "kit", settled=0.5)


SWITCHED = """* latch and next stage
.subckt slicer d q
xmaster_track_p a d e 0 npn13G2 Nx=1 selft={hbt_selft}
xmaster_track_n b d e 0 npn13G2 Nx=1 selft={hbt_selft}
xmaster_hold_p a d e 0 npn13G2 Nx=1 selft={hbt_selft}
xmaster_hold_n b d e 0 npn13G2 Nx=1 selft={hbt_selft}
xslave_track_p a d e 0 npn13G2 Nx=1 selft={hbt_selft}
xslave_track_n b d e 0 npn13G2 Nx=1 selft={hbt_selft}
xslave_hold_p a d e 0 npn13G2 Nx=1 selft={hbt_selft}
xslave_hold_n b d e 0 npn13G2 Nx=1 selft={hbt_selft}
xmaster_clock_t e d f 0 npn13G2 Nx=1 selft={hbt_selft}
xmaster_clock_h e d f 0 npn13G2 Nx=1 selft={hbt_selft}
xslave_clock_t e d f 0 npn13G2 Nx=2 selft={hbt_selft}
xslave_clock_h e d f 0 npn13G2 Nx=2 selft={hbt_selft}
xpre a d e 0 npn13G2 Nx=1 selft={hbt_selft}
.ends slicer
.subckt next_input inp inn vcc gnd
xq1 c1 inp tail gnd npn13G2 Nx=2 selft={hbt_selft}
xq2 c2 inn tail gnd npn13G2 Nx=2 selft={hbt_selft}
.ends next_input
xafe.xslicer0 d q slicer
xnext0 q qb vcc 0 next_input
"""


def test_switched_pairs_take_their_duty_or_half():
    print("four latch pairs and two clock pairs of a slicer and the next stage's pair")
    paths, switched = thermal.walk_instances(*thermal.read_cells([SWITCHED]))
    assert switched == {"xafe.xslicer0": "slicer", "xnext0": "next_input"}
    pairs = thermal.switched_pairs(paths, switched, {"xafe.xslicer0": 0.25})
    names = [(paths[one], paths[other], duty) for one, other, duty in pairs]
    assert names[0] == ("xafe.xslicer0.xmaster_track_p", "xafe.xslicer0.xmaster_track_n", 0.25)
    assert names[3] == ("xafe.xslicer0.xslave_hold_p", "xafe.xslicer0.xslave_hold_n", 0.25)
    # The clock pairs take half whatever the decision duty.
    assert names[4] == ("xafe.xslicer0.xmaster_clock_t", "xafe.xslicer0.xmaster_clock_h", 0.5)
    assert names[5] == ("xafe.xslicer0.xslave_clock_t", "xafe.xslicer0.xslave_clock_h", 0.5)
    assert names[6] == ("xnext0.xq1", "xnext0.xq2", 0.5)
    assert len(pairs) == 7 and not any("xpre" in name for row in names for name in row[:2])
    # The hot-in-one device takes duty * hot + (1 - duty) * cold, whichever side is hot.
    lines = thermal.power_lines(paths, [(0, 1, 0.25)])
    assert lines[-3] == "let thermal_shift = thermal_pair_spread[0] * -0.25 + 0 * thermal_mean"
    assert lines[-2:] == ["let thermal_power[0] = thermal_pair_mean[0] + thermal_shift",
                          "let thermal_power[1] = thermal_pair_mean[0] - thermal_shift"]


@pytest.mark.parametrize("duties, reason", [
    ({"xafe.xslicer9": 0.25}, "holds no switched pair"),
    ({"xafe.xslicer0": 1.5}, "not between 0 and 1"),
    ({"xafe.xslicer0": -0.25}, "not between 0 and 1"),
])
def test_a_wrong_duty_fails(duties, reason):
    print(f"duty: {reason}")
    paths, switched = thermal.walk_instances(*thermal.read_cells([SWITCHED]))
    with pytest.raises(NetlistError, match=reason):
        thermal.switched_pairs(paths, switched, duties)


def test_a_switched_cell_without_its_pair_fails():
    print("a slicer whose slave hold pair is gone")
    text = SWITCHED.replace("xslave_hold_n b d e 0 npn13G2 Nx=1 selft={hbt_selft}\n", "")
    paths, switched = thermal.walk_instances(*thermal.read_cells([text]))
    with pytest.raises(NetlistError, match="lacks the npn13G2 xafe.xslicer0.xslave_hold_n"):
        thermal.switched_pairs(paths, switched)


def test_a_deck_with_no_powered_device_solves_once():
    print("no HBT: the heated operating point is a plain op")
    assert thermal.heating_rounds([], 0.1) == ["op"]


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
    assert text.count("[dtemp] = thermal_rise[") == len(PATHS)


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


PAIR_DECK = """* next stage pair, one side on
.lib {models} hbt_typ
.subckt next_input inp inn vcc gnd
xq1 c1 inp tail gnd npn13G2 Nx=2 selft={{hbt_selft}}
xq2 c2 inn tail gnd npn13G2 Nx=2 selft={{hbt_selft}}
rload1 vcc c1 500
rload2 vcc c2 500
rtail tail gnd 1k
.ends next_input
vcc vcc 0 2.5
vp inp 0 dc {positive}
vn inn 0 dc {negative}
xnext inp inn vcc 0 next_input
.control
heated_op
echo power_one = $&@q.xnext.xq1.qnpn13g2[p]
echo power_other = $&@q.xnext.xq2.qnpn13g2[p]
setplot $thermal_store
let rise_one = thermal_rise[0]
let rise_other = thermal_rise[1]
echo rise_one = $&rise_one
echo rise_other = $&rise_other
.endc
.end
"""


def test_a_switched_pair_takes_its_duty_whichever_side_the_solve_found(tmp_path):
    print("ngspice: a next-stage pair at duty 0.25, solved on each side in turn")
    from benches import runner
    models = runner.kit_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerHBT.lib"
    rth = 3260 * (4 / 2) ** 0.9      # K/W at Nx=2
    found = {}
    for side, (positive, negative) in (("one", (1.6, 1.2)), ("other", (1.2, 1.6))):
        folder = tmp_path / side
        folder.mkdir()
        deck = PAIR_DECK.format(models=models, positive=positive, negative=negative)
        log = runner.run_deck(folder, "pair.cir", deck, duties={"xnext": 0.25})
        values = {}
        for line in log.splitlines():
            name, equals, value = line.partition(" = ")
            if equals and name in ("power_one", "power_other", "rise_one", "rise_other"):
                values[name] = float(value)
        assert len(values) == 4, log[-2000:]
        hot, cold = max(values["power_one"], values["power_other"]), \
            min(values["power_one"], values["power_other"])
        print(f"{side} on: powers {values['power_one'] * 1e3:.3f} and "
              f"{values['power_other'] * 1e3:.3f} mW, rises {values['rise_one']:.3f} and "
              f"{values['rise_other']:.3f} K")
        # The pair is switched: one side carries the tail and the other nothing.
        assert hot > 0.5e-3 and cold < 0.05 * hot
        assert values["rise_one"] == pytest.approx(rth * (0.25 * hot + 0.75 * cold), rel=1e-3)
        assert values["rise_other"] == pytest.approx(rth * (0.75 * hot + 0.25 * cold), rel=1e-3)
        found[side] = values
    # The device hot in the one state runs cooler at a duty of 0.25, on either solve.
    assert found["one"]["rise_one"] == pytest.approx(found["other"]["rise_one"], abs=0.05)
    assert found["one"]["rise_one"] < found["one"]["rise_other"] / 2


DESERIALISER = """* demultiplexer latch and clock buffer
.subckt demux14_latch d q
xtrack_p a d e 0 npn13G2 Nx=1 selft={hbt_selft}
xtrack_n b d e 0 npn13G2 Nx=1 selft={hbt_selft}
xhold_p a d e 0 npn13G2 Nx=1 selft={hbt_selft}
xhold_n b d e 0 npn13G2 Nx=1 selft={hbt_selft}
xclock_track e d f 0 npn13G2 Nx=1 selft={hbt_selft}
xclock_hold e d f 0 npn13G2 Nx=1 selft={hbt_selft}
xtail f d g 0 npn13G2 Nx=1 selft={hbt_selft}
.ends demux14_latch
.subckt demux14_clock_buffer inp inn
xpair_p a inp e 0 npn13G2 Nx=1 selft={hbt_selft}
xpair_n b inn e 0 npn13G2 Nx=1 selft={hbt_selft}
xtail e inp g 0 npn13G2 Nx=1 selft={hbt_selft}
.ends demux14_clock_buffer
xdemux.xlatch d q demux14_latch
xdemux.xbuffer d q demux14_clock_buffer
"""


def test_demultiplexer_latch_and_clock_buffer_pairs():
    print("a demux14 latch takes its decision duty, its clock pair and the clock buffer half")
    paths, switched = thermal.walk_instances(*thermal.read_cells([DESERIALISER]))
    assert switched == {"xdemux.xlatch": "demux14_latch", "xdemux.xbuffer": "demux14_clock_buffer"}
    pairs = thermal.switched_pairs(paths, switched, {"xdemux.xlatch": 0.25})
    names = [(paths[one], paths[other], duty) for one, other, duty in pairs]
    assert names == [("xdemux.xlatch.xtrack_p", "xdemux.xlatch.xtrack_n", 0.25),
                     ("xdemux.xlatch.xhold_p", "xdemux.xlatch.xhold_n", 0.25),
                     ("xdemux.xlatch.xclock_track", "xdemux.xlatch.xclock_hold", 0.5),
                     ("xdemux.xbuffer.xpair_p", "xdemux.xbuffer.xpair_n", 0.5)]
