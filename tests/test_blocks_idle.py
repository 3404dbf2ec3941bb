"""Blocks bench idle power."""

import sys
import types
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import blocks  # noqa: E402
from benches.runner import BenchError  # noqa: E402

# Per-instance powers of a stand-in deser run, in watts
BLOCKS = {"div2": 7.5e-3, "demux14": 17e-3, "c2c": 1.2e-3, "clock_c2c": 1.3e-3,
          "deser_clk": 2e-3, "deser18": 0.5e-3}
FRONT_END = {"active": {"vcc": 0.2, "vddl": 1e-3}, "idle": {"vcc": 0.02, "vddl": 1e-3}}
# Per-instance powers of the data-group converter and tree with the data group down
CHAIN = {"c2c": 0.25e-3, "deser18": 0.2e-3}
# Active: 0.201 W of front end and 0.1798 W of chain. Idle: 0.021 W of front end, both div2,
# the clock c2c and deser_clk, and 25 converters and 25 trees as they sit in idle.
ACTIVE_WATTS = 0.3808
IDLE_WATTS = 0.021 + 2 * 7.5e-3 + 1.3e-3 + 2e-3 + 25 * 0.25e-3 + 25 * 0.2e-3


def front_end(**changes):
    found = {mode: dict(rails) for mode, rails in FRONT_END.items()}
    for name, value in changes.items():
        mode, rail = name.split("_")
        found[mode][rail] = value
    return found


def test_idle_share_known_answer():
    print(f"{IDLE_WATTS:.4f} W idle over {ACTIVE_WATTS} W active")
    share, idle, active = blocks.idle_share(front_end(), BLOCKS, CHAIN)
    assert active == pytest.approx(ACTIVE_WATTS, rel=1e-9)
    assert idle == pytest.approx(IDLE_WATTS, rel=1e-9)
    assert share == pytest.approx(100 * IDLE_WATTS / ACTIVE_WATTS, rel=1e-9)
    assert share == pytest.approx(13.2747, abs=1e-4)


def test_idle_counts_only_the_clock_group():
    print("a demux14 milliwatt moves active alone; a div2 milliwatt moves both, twice")
    _, idle, active = blocks.idle_share(front_end(), BLOCKS, CHAIN)
    _, idle_more, active_more = blocks.idle_share(front_end(), dict(BLOCKS, demux14=18e-3), CHAIN)
    assert idle_more == pytest.approx(idle) and active_more - active == pytest.approx(7e-3)
    _, idle_more, active_more = blocks.idle_share(front_end(), dict(BLOCKS, div2=8.5e-3), CHAIN)
    assert idle_more - idle == pytest.approx(2e-3) and active_more - active == pytest.approx(2e-3)
    for name in ("c2c", "deser18"):
        more = dict(BLOCKS, **{name: 2e-3})
        _, idle_more, active_more = blocks.idle_share(front_end(), more, CHAIN)
        assert idle_more == pytest.approx(idle) and active_more > active
        # Their idle draw counts 25 times in idle alone.
        chain = dict(CHAIN, **{name: CHAIN[name] + 1e-3})
        _, idle_more, active_more = blocks.idle_share(front_end(), BLOCKS, chain)
        assert idle_more - idle == pytest.approx(25e-3) and active_more == pytest.approx(active)


@pytest.mark.parametrize("chain", [{"c2c": 0.25e-3}, {"c2c": 0.25e-3, "deser18": float("nan")},
                                   {"c2c": -1e-3, "deser18": 0.2e-3},
                                   {"c2c": 0.25e-3, "deser18": 0.2e-3, "demux14": 0.0}])
def test_idle_share_refuses_a_missing_or_garbled_idle_chain(chain):
    print(f"idle chain powers {chain} must raise")
    with pytest.raises(BenchError):
        blocks.idle_share(front_end(), BLOCKS, chain)


def idle_wave(converter_vcc=0.1e-3, tree_peak=2e-3):
    """Converter and tree currents: the converter steady, the tree's vddl pulsed by its clock."""
    t = np.arange(0, 10.1e-9, 1e-12)
    # A triangular pulse of 50 ps base at every 250 ps clock edge averages peak / 10.
    phase = np.mod(t, 250e-12)
    pulse = np.clip(1 - np.abs(phase - 25e-12) / 25e-12, 0, None) * tree_peak
    return {"time": t, "converter_vcc": np.full(t.size, converter_vcc),
            "converter_vddl": np.full(t.size, 2e-6), "tree_vddl": pulse}


def test_idle_chain_powers_known_answer():
    print("0.1 mA at 2.5 V and 2 uA at 1.2 V a converter, 0.2 mA mean at 1.2 V a tree")
    powers = blocks.idle_chain_powers(idle_wave(), (2.5, 1.2))
    assert powers["c2c"] == pytest.approx(0.25e-3 + 2.4e-6, rel=1e-6)
    assert powers["deser18"] == pytest.approx(0.24e-3, rel=1e-3)


def test_idle_chain_powers_refuse_a_returning_rail_and_a_missing_column():
    print("a converter that returns current, or a wave without the tree, must raise")
    with pytest.raises(BenchError):
        blocks.idle_chain_powers(idle_wave(converter_vcc=-1e-3), (2.5, 1.2))
    wave = idle_wave()
    del wave["tree_vddl"]
    with pytest.raises(KeyError):
        blocks.idle_chain_powers(wave, (2.5, 1.2))
    wave = idle_wave()
    wave["time"] = wave["time"][:5000]
    with pytest.raises(ValueError):
        blocks.idle_chain_powers(wave, (2.5, 1.2))


def test_idle_chain_deck_holds_the_data_line_at_gnd():
    print("the converter's data line at gnd and its inputs at vcc, each cell on its own supply")
    deck = blocks.idle_chain_deck("header.spice", "cells.spice")
    lines = deck.splitlines()
    assert "xconverter vcc vcc d 0 vcc converter_low 0 c2c" in lines
    assert "xtree d ck2 ck1g ck500 ck250 q0 q1 q2 q3 q4 q5 q6 q7 tree_low 0 deser18" in lines
    assert "xdivider ck2 ck1g ck500 ck250 ck125 clock_low 0 deser_clk" in lines
    assert "rclock ck2_source ck2 100" in lines
    control = deck.split(".control")[1]
    assert control.index("heated_op") < control.index("tran")
    assert "wrdata idle_chain.txt converter_vcc converter_vddl tree_vddl" in control


def test_idle_share_refuses_swapped_modes():
    print("a front end that draws more with en low than in operation must raise")
    swapped = {"active": FRONT_END["idle"], "idle": FRONT_END["active"]}
    with pytest.raises(BenchError):
        blocks.idle_share(swapped, BLOCKS, CHAIN)


@pytest.mark.parametrize("case", ["no idle", "no vddl", "nan", "zero vcc", "returning vddl"])
def test_idle_share_refuses_a_missing_front_end_power(case):
    print(f"front-end power with {case} must raise")
    found = front_end()
    if case == "no idle":
        del found["idle"]
    elif case == "no vddl":
        del found["active"]["vddl"]
    elif case == "nan":
        found["idle"]["vcc"] = float("nan")
    elif case == "zero vcc":
        found["idle"]["vcc"] = 0.0
    else:
        found["active"]["vddl"] = -1e-3
    with pytest.raises(BenchError):
        blocks.idle_share(found, BLOCKS, CHAIN)


@pytest.mark.parametrize("name", sorted(BLOCKS))
def test_idle_share_refuses_a_missing_block(name):
    print(f"deser powers without {name} must raise")
    powers = dict(BLOCKS)
    del powers[name]
    with pytest.raises(BenchError):
        blocks.idle_share(front_end(), powers, CHAIN)


def test_mode_power_reads_both_rails():
    print("80 mA at 2.5 V and 0.5 mA at 1.2 V")
    lines = ["heated_rounds = 2", "power_vcc_current = 8.0e-02", "power_vddl_current = 5e-04"]
    power = blocks.mode_power(lines, (2.5, 1.2))
    assert power["vcc"] == pytest.approx(0.2) and power["vddl"] == pytest.approx(0.6e-3)


@pytest.mark.parametrize("lines", [
    ["power_vcc_current = 8.0e-02"],
    ["power_vcc_current = 8.0e-02", "power_vddl_current = nan"],
    ["power_vcc_current = 8.0e-02", "power_vddl_current = 5e-04", "power_vcc_current = 7e-02"],
    ["power_vcc_current = 8.0e-02", "power_vddl_current = five"]])
def test_mode_power_refuses_a_missing_or_garbled_echo(lines):
    print(f"echoes {lines} must raise")
    with pytest.raises(BenchError):
        blocks.mode_power(lines, (2.5, 1.2))


def test_kept_code_nets():
    print("tap 5 as bits 0 and 2, threshold -5 as sign low and bits 0 and 2, en on its own net")
    codes = {"ff": 5, "fb": 16, "trim": 6}
    codes.update({f"threshold{k}": -5 if k == 3 else 127 for k in range(blocks.SLICERS)})
    nets = blocks.kept_code_nets(codes)
    assert nets["en"] == "en" and nets["cal"] == "0"
    assert [nets[f"ff{bit}"] for bit in range(5)] == ["vddl", "0", "vddl", "0", "0"]
    assert [nets[f"fb{bit}"] for bit in range(5)] == ["0", "0", "0", "0", "vddl"]
    assert [nets[f"trim{bit}"] for bit in range(4)] == ["0", "vddl", "vddl", "0"]
    assert [nets[f"dac3_{bit}"] for bit in range(8)] == ["vddl", "0", "vddl"] + ["0"] * 5
    assert all(nets[f"dac0_{bit}"] == "vddl" for bit in range(8))


def test_kept_codes_refuse_a_missing_dac_code():
    print("a model without dac_code6 must raise")
    model = {"feedforward_code": 5, "feedback_code": 11}
    model.update({f"dac_code{k}": 0 for k in range(blocks.SLICERS - 1)})
    with pytest.raises(BenchError):
        blocks.kept_codes(model, 7)


def codes():
    found = {"ff": 5, "fb": 11, "trim": 7}
    found.update({f"threshold{k}": 10 * k - 30 for k in range(blocks.SLICERS)})
    return found


def test_power_deck_takes_en_low_between_its_modes():
    print("active with en high, then en low and idle, the stand-ins on their own ammeter")
    deck = blocks.power_deck("header.spice", "cells.spice", codes())
    lines = deck.splitlines()
    steps = ("heated_op active", "alter ven dc = 0", "heated_op idle")
    order = [lines.index(line) for line in steps]
    assert order == sorted(order)
    assert "ven en 0 dc {vddl}" in lines and "vnext vcc next_vcc 0" in lines
    assert deck.count("echo power_vcc_current = $&front_vcc") == 2
    stand_ins = [line for line in lines if line.startswith("xnext")]
    assert len(stand_ins) == blocks.SLICERS + 1
    assert all(line.split()[3] == "next_vcc" for line in stand_ins)
    instance = deck.split("* front end at the kept codes\n")[1].split("\n\n")[0]
    words = instance.replace("\n+", " ").split()
    assert words[0] == "xafe" and words[-1] == "rx_afe" and "en" in words


def test_idle_power_through_stand_ins(tmp_path, monkeypatch):
    print("idle power from a stand-in power deck and deser run")
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=2.5\n.param vddl=1.2\n")
    deser = types.ModuleType("benches.deser_power")
    deser.block_powers = lambda arguments, folder: dict(BLOCKS)
    monkeypatch.setitem(sys.modules, "benches.deser_power", deser)
    echoes = {"active": ["power_vcc_current = 8.0e-02", "power_vddl_current = 0"],
              "idle": ["power_vcc_current = 8.0e-03", "power_vddl_current = 0"]}

    def run_modes(folder, name, text, modes, judge, outputs=(), duties=None):
        return {mode: judge(mode, echoes[mode]) for mode in modes}
    monkeypatch.setattr(blocks, "run_modes", run_modes)
    monkeypatch.setattr(blocks, "idle_chain", lambda arguments, folder, supplies: dict(CHAIN))
    arguments = types.SimpleNamespace(header=header, netlist=tmp_path / "cells.spice")
    found = blocks.idle_power(arguments, tmp_path / "idle", codes())
    active = 0.2 + 0.1798
    idle = 0.02 + 2 * 7.5e-3 + 1.3e-3 + 2e-3 + 25 * 0.25e-3 + 25 * 0.2e-3
    assert found["share_pct"] == pytest.approx(100 * idle / active, rel=1e-9)
