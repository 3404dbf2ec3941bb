"""Operating-point bench of every block: modes, deck, case checks and worst figures."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import limits  # noqa: E402
import oppoint  # noqa: E402
from runner import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"
PORTS = oppoint.front_end_ports((ROOT / "afe" / "rx_afe.spice").read_text())
CODE_PORTS = [port for port in PORTS if oppoint.CODE_PORT.match(port)]
MODES = {mode[0]: mode for mode in oppoint.MODES}
VDDL = 1.2


def test_mode_levels_set_the_codes_of_each_mode():
    print("tap, cal and en bits of each mode")
    preset = oppoint.mode_levels(MODES["preset"], CODE_PORTS)
    assert [preset[f"ff{bit}"] for bit in range(5)] == [0, 0, 0, 0, 1]
    assert [preset[f"fb{bit}"] for bit in range(5)] == [0] * 5
    assert [preset[f"trim{bit}"] for bit in range(4)] == [0, 0, 0, 1]
    assert (preset["en"], preset["cal"]) == (1, 0)
    full = oppoint.mode_levels(MODES["full"], CODE_PORTS)
    assert all(full[f"{tap}{bit}"] == 1 for tap in ("ff", "fb") for bit in range(5))
    assert oppoint.mode_levels(MODES["calibrate"], CODE_PORTS)["cal"] == 1
    idle = oppoint.mode_levels(MODES["idle"], CODE_PORTS)
    assert (idle["en"], idle["cal"]) == (0, 0)
    # Full-scale thresholds with alternate signs: sign bit high on even slicers only.
    assert [preset[f"dac{k}_7"] for k in range(7)] == [1, 0, 1, 0, 1, 0, 1]
    assert all(preset[f"dac{k}_{bit}"] == 1 for k in range(7) for bit in range(7))


def test_every_mode_has_its_heated_point_before_its_cases():
    print("control block: codes, balanced heated_op, then the held op")
    lines = oppoint.control_lines(CODE_PORTS)
    assert sum(line.startswith("heated_op ") for line in lines) == len(oppoint.MODES)
    levels = oppoint.mode_levels(oppoint.MODES[0], CODE_PORTS)
    for mode in oppoint.MODES:
        balanced = lines.index(f"write {mode[0]}_balanced.raw")
        held = lines.index(f"write {mode[0]}_held.raw")
        # Each mode's rounds carry its name, for the log to name a mode that fails.
        assert lines[balanced - 2:balanced] == ["alter vdrive dc = 0", f"heated_op {mode[0]}"]
        assert lines[balanced + 1:held] == ["alter vdrive dc = 1", "op"]
        assert lines[held + 1] == "rusage time"
        # Every code line that the mode changes is altered after the mode before.
        start = max(k for k, line in enumerate(lines[:balanced]) if line.startswith("echo mode"))
        wanted = oppoint.mode_levels(mode, CODE_PORTS)
        for port in CODE_PORTS:
            alter = f"alter v{port} dc = {'vddl_level' if wanted[port] else 0}"
            assert (alter in lines[start:balanced]) == (wanted[port] != levels[port]), port
        levels = wanted
    assert lines[0] == ".control" and lines[-1] == ".endc"


def test_deck_holds_the_die_supply_and_balanced_sources():
    print("deck: die rail 38 mV under the corner's supply, sources at zero differential")
    deck = oppoint.deck_text(Path("header.spice"), Path("cells.spice"), PORTS,
                             [("xafe.xq", "xafe.c", "xafe.b", "xafe.e")], [])
    lines = deck.splitlines()
    assert "vdie vcc 0 dc {vdd - 0.038}" in lines
    assert not any(line.startswith(("xpackage", "ineighbour", "vboard")) for line in lines)
    assert "vdrive drive 0 dc 0" in lines
    assert ".csparam vddl_level={vddl}" in lines
    assert "ven en 0 dc {vddl}" in lines and "vcal cal 0 dc 0" in lines
    for node in ("drive", "padp", "padn", "en", "xafe.c"):
        assert f".save v({node})" in lines
    assert ".save @q.xafe.xq.qnpn13g2[ic]" in lines
    assert not any(" uic" in line or line.startswith(".tran") for line in lines)


def case_vectors(mode, state, difference=None):
    """Raw-style vectors of one case with its codes and drive as set."""
    table = {f"v({port})": np.array([level * VDDL])
             for port, level in oppoint.mode_levels(mode, CODE_PORTS).items()}
    held = state == "held"
    table["v(drive)"] = np.array([1.0 if held else 0.0])
    if difference is None:
        difference = 0.36 if held else 0.0
    table["v(padp)"] = np.array([1.9 + difference / 2])
    table["v(padn)"] = np.array([1.9 - difference / 2])
    return table


def test_case_check_passes_the_codes_as_set():
    print("a case whose codes and drive are as set")
    for mode in oppoint.MODES:
        for state in oppoint.STATES:
            oppoint.check_case(case_vectors(mode, state), mode, state, CODE_PORTS, VDDL)


def test_case_check_refuses_a_wrong_code_drive_or_sign():
    print("a code line left at the last mode, a balanced drive, a swapped run, a missing node")
    table = case_vectors(MODES["full"], "held")
    table["v(fb0)"] = np.array([0.0])
    with pytest.raises(limits.LimitsError, match="fb0"):
        oppoint.check_case(table, MODES["full"], "held", CODE_PORTS, VDDL)
    table = case_vectors(MODES["preset"], "held")
    table["v(drive)"] = np.array([0.0])
    with pytest.raises(limits.LimitsError, match="drive"):
        oppoint.check_case(table, MODES["preset"], "held", CODE_PORTS, VDDL)
    table = case_vectors(MODES["preset"], "held", difference=-0.36)
    with pytest.raises(limits.LimitsError, match="no \\+3 run"):
        oppoint.check_case(table, MODES["preset"], "held", CODE_PORTS, VDDL)
    table = case_vectors(MODES["idle"], "balanced", difference=0.05)
    with pytest.raises(limits.LimitsError, match="not balanced"):
        oppoint.check_case(table, MODES["idle"], "balanced", CODE_PORTS, VDDL)
    table = case_vectors(MODES["idle"], "balanced")
    del table["v(en)"]
    with pytest.raises(limits.LimitsError, match="en"):
        oppoint.check_case(table, MODES["idle"], "balanced", CODE_PORTS, VDDL)


def figures(headroom, float_vce, reverse):
    return {"headroom": headroom, "float_vce": float_vce, "reverse_vbe": reverse}


def test_worst_figures_pick_over_cases_in_both_orders():
    print("worst headroom of active cases, largest float and reverse over all cases")
    cases = {
        "preset_held": ("active", figures((0.012, "xa"), (0.5, "xb"), (0.40, "xc"))),
        "full_held": ("active", figures((0.004, "xd"), (0.0, None), (0.47, "xe"))),
        # Idle devices with no current give no headroom, whatever their Vce.
        "idle_held": ("idle", figures((-0.2, "xf"), (0.9, "xg"), (0.30, "xh"))),
    }
    for order in (list(cases), list(cases)[::-1]):
        found, notes = oppoint.worst_figures({name: cases[name] for name in order})
        assert found["headroom_mv"] == pytest.approx(4.0)
        assert found["float_vce_v"] == pytest.approx(0.9)
        assert found["reverse_vbe_v"] == pytest.approx(0.47)
        assert found["headroom_preset_held_mv"] == pytest.approx(12.0)
        assert "headroom_idle_held_mv" not in found
        assert "least headroom on xd (full_held)" in notes
        assert "largest floating-base Vce on xg (idle_held)" in notes
        assert "largest reverse Vbe on xe (full_held)" in notes


def test_worst_figures_without_an_active_case_fail():
    print("headroom with no active case")
    cases = {"idle_held": ("idle", figures((0.1, "xa"), (0.5, "xb"), (0.3, "xc")))}
    with pytest.raises(limits.LimitsError, match="no device"):
        oppoint.worst_figures(cases)


def test_header_vddl_reads_one_parameter(tmp_path):
    print("vddl from a corner header, missing and doubled")
    header = tmp_path / "header.spice"
    header.write_text("* ss temp=100\n.temp 100\n.param vdd=2.375\n.param vddl=1.14\n")
    assert oppoint.header_vddl(header) == pytest.approx(1.14)
    header.write_text("* ss\n.param vdd=2.375\n")
    with pytest.raises(limits.LimitsError, match="0 vddl"):
        oppoint.header_vddl(header)
    header.write_text(".param vddl=1.14\n.param vddl=1.26\n")
    with pytest.raises(limits.LimitsError, match="2 vddl"):
        oppoint.header_vddl(header)


def test_a_fallback_operating_point_fails():
    print("a log whose operating point came from the transient fallback")
    oppoint.solved((CASES / "op_converged.log").read_text())
    with pytest.raises(BenchError, match="no DC solution"):
        oppoint.solved((CASES / "op_fallback.log").read_text())


def test_a_fallback_fails_its_own_mode_alone(tmp_path):
    print("source stepping failed in the preset mode's stderr: preset fails, full does not")
    from runner import STDERR_LINE, mode_sections
    log = "\n".join(["heated_mode = preset", "heated_rounds = 2", "heated_mode = full",
                     "heated_rounds = 2", STDERR_LINE, "heated_mode = preset",
                     "Warning: source stepping failed", "heated_mode = full", "Note: done"])
    sections = mode_sections(log)
    oppoint.solved("\n".join(sections["full"]))
    with pytest.raises(BenchError, match="no DC solution: source stepping failed"):
        oppoint.judge_mode(tmp_path, MODES["preset"], sections["preset"], [], [], set(),
                           CODE_PORTS, VDDL)
