"""Crossed-corner runner."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import crossed_corners  # noqa: E402


def test_headers_cross_the_right_sections():
    print("crossed corners: each header takes the sections and conditions of its crossing")
    slow_cold = crossed_corners.header_text("slow_cold", crossed_corners.CROSSINGS["slow_cold"], "/models")
    assert "cornerHBT.lib hbt_wcs" in slow_cold and "cornerMOSlv.lib mos_ss" in slow_cold
    assert ".temp 0\n" in slow_cold and ".param vdd=2.375" in slow_cold
    hot = crossed_corners.header_text("fast_hot_low_supply", crossed_corners.CROSSINGS["fast_hot_low_supply"], "/m")
    assert ".temp 100\n" in hot and "hbt_bcs" in hot and ".param vdd=2.375" in hot
    # The two passive crossings are mirror images, never the same.
    slow_passives = crossed_corners.header_text("a", crossed_corners.CROSSINGS["slow_passives_fast_hbt"], "/m")
    fast_passives = crossed_corners.header_text("b", crossed_corners.CROSSINGS["fast_passives_slow_hbt"], "/m")
    assert "res_wcs" in slow_passives and "hbt_bcs" in slow_passives
    assert "res_bcs" in fast_passives and "hbt_wcs" in fast_passives


def test_figures_read_only_number_lines():
    print("crossed corners: figure lines parsed, a garbled value left out")
    text = "iir bench: running\npeaking_db = 19.55\nff_tap_dc = -0.6287\ntrim_span_ps = abc\nmin_vce_mv=417.4\n"
    found = crossed_corners.figures(text)
    assert found == {"peaking_db": 19.55, "ff_tap_dc": -0.6287, "min_vce_mv": 417.4}


def test_missing_kit_fails(monkeypatch):
    print("crossed corners: no PDK_ROOT, no run")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SystemExit):
        crossed_corners.model_folder()
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(SystemExit):
        crossed_corners.model_folder()


def test_summary_names_missing_failed_and_partial_runs(tmp_path):
    print("crossed corners: a run never made, a failed run and a log without its figures are all reported")
    line, bad = crossed_corners.summary_line(tmp_path, "slow_cold", "iir")
    assert bad and "not run" in line
    (tmp_path / "slow_cold").mkdir()
    (tmp_path / "slow_cold" / "iir.status").write_text("1\n")
    (tmp_path / "slow_cold" / "iir.log").write_text("iir bench: FAILED\n")
    line, bad = crossed_corners.summary_line(tmp_path, "slow_cold", "iir")
    assert bad and "FAILED" in line
    (tmp_path / "slow_cold" / "iir.status").write_text("0\n")
    (tmp_path / "slow_cold" / "iir.log").write_text("peaking_db = 19.55\nff_tap_dc = -0.63\n")
    line, bad = crossed_corners.summary_line(tmp_path, "slow_cold", "iir")
    assert bad and "peaking_db 19.55" in line and "not printed" in line and "trim_span_ps" in line


def test_deser_bench_runs_the_deser_power_script(tmp_path, monkeypatch):
    print("crossed corners: the deser bench runs benches/deser_power.py with the crossing's header")
    assert "deser" in crossed_corners.BENCHES and "deser" in crossed_corners.SUMMARY
    for cell in ("div2", "demux14", "c2c", "deser_clk", "deser18"):
        assert cell in crossed_corners.CELLS
    calls = []

    class Finished:
        returncode = 0

    def run(command, **options):
        calls.append((command, options["env"]["SIGNOFF_CORNER"]))
        return Finished()
    monkeypatch.setattr(crossed_corners.subprocess, "run", run)
    assert crossed_corners.run_bench(tmp_path, "slow_cold", "deser", tmp_path / "cells.spice") == 0
    command, corner = calls[0]
    assert Path(command[1]).name == "deser_power.py" and Path(command[1]).is_file()
    assert command[command.index("--header") + 1].endswith("header_slow_cold.spice")
    assert corner == "slow_cold"
    assert crossed_corners.run_bench(tmp_path, "slow_cold", "iir", tmp_path / "cells.spice") == 0
    assert Path(calls[1][0][1]).name == "iir.py"
