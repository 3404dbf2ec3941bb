"""Slicer buffer and preamp headroom bench: deck, judged devices, case checks and figures."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import limits  # noqa: E402
import preamp_headroom as bench  # noqa: E402
from runner import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"
CELLS = (CASES / "preamp_headroom_cells.spice").read_text()
VCC = 2.337
HELD = 0.39
SLIP = ROOT / "tests" / "faults" / "sbuf_load_slip.patch"


def test_judged_devices_are_sbuf_and_the_preamps():
    print("sbuf's devices and each preamp's pair and tails; latch and bias devices left out")
    judged = bench.judged_devices(CELLS)
    paths = {device[0] for device in judged}
    assert {"xsbuf.xpair_p", "xsbuf.xpair_n", "xsbuf.xtail"} <= paths
    for index in range(bench.SLICERS):
        for name in ("xpre_dp", "xpre_dn", "xtail_pre_p", "xtail_pre_n"):
            assert f"xslicer{index}.{name}" in paths
    assert not any("master" in path or path.startswith("xbias") for path in paths)
    assert len(paths) == 3 + 4 * bench.SLICERS


def test_a_slicer_without_its_preamp_tails_fails():
    print("cells whose slicer has lost its preamp tails")
    cells = "\n".join(line for line in CELLS.splitlines() if not line.startswith("Xtail_pre"))
    with pytest.raises(limits.LimitsError, match="preamp devices"):
        bench.judged_devices(cells)


def test_deck_heats_the_balanced_case_and_holds_both_runs():
    print("deck: die rail, summer and clock stand-ins, DAC signs, heated balanced case first")
    judged = bench.judged_devices(CELLS)
    lines = bench.deck_text(Path("header.spice"), Path("cells.spice"), judged, 23,
                            bench.summer_levels("ss")).splitlines()
    assert lines[0].startswith("* ")
    assert "vdie vcc 0 dc {vdd - 0.038}" in lines
    assert "bsummerp yp 0 v = v(vcc) - 0.52 + 0.195 * v(drive)" in lines
    assert "bsummern yn 0 v = v(vcc) - 0.52 - 0.195 * v(drive)" in lines
    # 23 stand-in units on the line: one of ten, one of ten and one of three.
    loads = [line for line in lines if line.startswith("Xload_line") and "npn13G2" in line]
    assert [line.split()[6] for line in loads] == ["Nx=10", "Nx=10", "Nx=3"]
    assert all(line.split()[2] == "ib" for line in loads)
    slicers = [line.split() for line in lines if line.startswith("xslicer")]
    assert len(slicers) == bench.SLICERS
    # Sign bit on even slicers only, every magnitude bit high.
    assert [words[7] for words in slicers] == ["vddl", "0", "vddl", "0"]
    assert all(words[8:15] == ["vddl"] * 7 for words in slicers)
    assert lines.index("heated_op") < lines.index("write balanced.raw")
    positive = lines.index("write positive.raw")
    negative = lines.index("write negative.raw")
    assert lines[positive - 2:positive] == ["alter vdrive dc = 1", "op"]
    assert lines[negative - 2:negative] == ["alter vdrive dc = -1", "op"]
    assert lines.count("heated_op") == 1
    assert ".save v(xslicer3.pre_ep)" in lines and ".save v(yn)" in lines
    assert ".save @q.xsbuf.xtail.qnpn13g2[ic]" in lines


def test_summer_levels_by_corner():
    print("the +3 level falls from ss to ff, and an unknown corner fails")
    assert bench.summer_levels("ss") == (0.52, 0.39)
    assert bench.summer_levels("ss")[1] > bench.summer_levels("tt")[1] > bench.summer_levels("ff")[1]
    with pytest.raises(limits.LimitsError, match="sf"):
        bench.summer_levels("sf")


def test_line_units_follow_the_hierarchy():
    print("units on the data line: direct tails, a stage's tails through its ib port, no clock line")
    cells = bench.cell_instances((CASES / "preamp_headroom_line.spice").read_text())
    # Two direct units of 3 and 1, and two stages of 2 through their ib port.
    assert bench.line_units(cells, "block") == pytest.approx(8.0)
    assert bench.line_units(cells, "stage") == pytest.approx(2.0)
    with pytest.raises(limits.LimitsError, match="no subckt missing"):
        bench.line_units(cells, "missing")


def case_vectors(drive, vce=None, vcc=VCC):
    """Vectors of one case, every judged device at 1 mA; a device named in vce gets that Vce.

    Tails sit from 0.15 to 1.2 V and pairs from 1.2 to 2.0 V; a named device's collector
    is moved, and a tail's collector is its pair's emitter, which only widens the pair."""
    vce = vce or {}
    judged = bench.judged_devices(CELLS)
    table = {}
    level = {"vcc": vcc, "drive": float(drive), "yp": 1.8 + drive * HELD / 2,
             "yn": 1.8 - drive * HELD / 2}
    for path, collector, base, emitter in judged:
        if "tail" in path:
            level[emitter], level[collector] = 0.15, 1.2
    for path, collector, base, emitter in judged:
        level.setdefault(emitter, 1.2)
        level.setdefault(collector, 2.0)
        table[limits.current_vector(path)] = np.array([1e-3])
    for path, collector, base, emitter in judged:
        level.setdefault(base, 1.0)
    for path, collector, base, emitter in judged:
        if path in vce:
            level[collector] = level[emitter] + vce[path]
    table.update({f"v({node})": np.array([value]) for node, value in level.items()})
    return table


def test_case_check_passes_the_sources_as_set():
    print("a case whose rail and summer are as set")
    for name, drive in bench.CASES:
        bench.check_case(case_vectors(drive), name, drive, VCC, HELD)


def test_case_check_refuses_a_wrong_rail_drive_or_sign():
    print("the board supply on the die, a balanced drive, a swapped run, a missing node")
    with pytest.raises(limits.LimitsError, match="vcc sits"):
        bench.check_case(case_vectors(1, vcc=2.375), "positive", 1, VCC, HELD)
    table = case_vectors(1)
    table["v(drive)"] = np.array([0.0])
    with pytest.raises(limits.LimitsError, match="drive"):
        bench.check_case(table, "positive", 1, VCC, HELD)
    with pytest.raises(limits.LimitsError, match="summer differs"):
        bench.check_case(case_vectors(-1) | {"v(drive)": np.array([1.0])}, "positive", 1, VCC, HELD)
    table = case_vectors(0)
    del table["v(yp)"]
    with pytest.raises(limits.LimitsError, match="yp"):
        bench.check_case(table, "balanced", 0, VCC, HELD)


def test_judge_picks_the_least_headroom_over_cases_in_both_orders():
    print("least Vce less 0.3 V: 42 mV on a preamp in the negative run, 61 mV on sbuf")
    judged = bench.judged_devices(CELLS)
    results = {"balanced": case_vectors(0, {"xsbuf.xtail": 0.361}),
               "positive": case_vectors(1, {"xslicer1.xpre_dp": 0.35}),
               "negative": case_vectors(-1, {"xslicer2.xpre_dn": 0.342})}
    for order in (judged, judged[::-1]):
        for names in (list(results), list(results)[::-1]):
            figures, note = bench.judge({name: results[name] for name in names}, order, VCC, HELD)
            assert figures["headroom_mv"] == pytest.approx(42.0)
            assert figures["headroom_balanced_mv"] == pytest.approx(61.0)
            assert figures["headroom_positive_mv"] == pytest.approx(50.0)
            assert figures["headroom_negative_mv"] == pytest.approx(42.0)
            assert note == "least headroom on xslicer2.xpre_dn (negative)"


def test_judge_reads_a_saturated_device_as_negative():
    print("a pair at Vce 0.1 V reads -200 mV")
    judged = bench.judged_devices(CELLS)
    results = {name: case_vectors(drive, {"xsbuf.xpair_n": 0.1}) for name, drive in bench.CASES}
    figures, note = bench.judge(results, judged, VCC, HELD)
    assert figures["headroom_mv"] == pytest.approx(-200.0)
    assert "xsbuf.xpair_n" in note


def test_judge_without_a_case_or_a_current_fails():
    print("a case with no output, a device with no collector current")
    judged = bench.judged_devices(CELLS)
    results = {name: case_vectors(drive) for name, drive in bench.CASES}
    with pytest.raises(limits.LimitsError, match="negative has no output"):
        bench.judge({name: results[name] for name in ("balanced", "positive")}, judged, VCC, HELD)
    del results["positive"][limits.current_vector("xslicer0.xpre_dp")]
    with pytest.raises(limits.LimitsError, match="collector current"):
        bench.judge(results, judged, VCC, HELD)


def test_heated_figures_need_both_lines():
    print("rounds and change printed, one missing, a NaN change, a garbled count")
    log = "heated_rounds = 2\nheated_change_k = 0.031\n"
    assert bench.heated_figures(log) == (2, pytest.approx(0.031))
    with pytest.raises(BenchError, match="no rounds"):
        bench.heated_figures("heated_rounds = 2\n")
    with pytest.raises(BenchError, match="NaN"):
        bench.heated_figures("heated_rounds = 2\nheated_change_k = nan\n")
    with pytest.raises(BenchError, match="unreadable"):
        bench.heated_figures("heated_rounds = two\nheated_change_k = 0.1\n")


def test_header_value_reads_one_parameter(tmp_path):
    print("vdd from a corner header, missing and doubled")
    header = tmp_path / "header.spice"
    header.write_text("* ss temp=0\n.temp 0\n.param vdd=2.375\n.param vddl=1.14\n")
    assert bench.header_value(header, "vdd") == pytest.approx(2.375)
    header.write_text("* ss\n.param vddl=1.14\n")
    with pytest.raises(limits.LimitsError, match="0 vdd"):
        bench.header_value(header, "vdd")
    header.write_text(".param vdd=2.375\n.param vdd=2.5\n")
    with pytest.raises(limits.LimitsError, match="2 vdd"):
        bench.header_value(header, "vdd")


def test_load_slip_applies_to_a_copy(tmp_path):
    print("the slip patch says what it is and lengthens one sbuf load in a copy")
    assert "deliberate test bug" in SLIP.read_text().splitlines()[0].lower()
    shutil.copytree(ROOT / "circuits", tmp_path / "circuits")
    result = subprocess.run(["patch", "-p1", "-i", str(SLIP)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    slipped = (tmp_path / "circuits" / "sbuf.spice").read_text()
    assert "Xload_p top outp gnd rppd w=4u l=16u" in slipped
    assert "Xload_n top outn gnd rppd w=4u l=1.6u" in slipped
