#!/usr/bin/env python3
"""Crossed corners of the block benches.

Runs each block's shortest bench (iir, slicer, bias, deser_power) once at each crossing that
the specification's ranges allow and the locked corners leave out: slow and
cold, fast and hot at low supply, and the passives against the transistors in
both directions. It is not part of CI; `make crossed-corners` runs it, four
benches at a time, each ngspice on one thread.
"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ("iir", "slicer", "bias", "deser")
CELLS = ("rx_term", "iir", "iir_delay", "sbuf", "slicer", "clk_buf", "bias", "bias_local", "decap",
         "div2", "demux14", "c2c", "deser_clk", "deser18")
# Script of each bench, where its name is not the bench's
SCRIPTS = {"deser": "deser_power"}
PARALLEL = 4

# Crossing: MOS, resistor, capacitor, HBT and diode sections, vdd, vddl, temperature
CROSSINGS = {
    "slow_cold": ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss", 2.375, 1.14, 0),
    "fast_hot_low_supply": ("mos_ff", "res_bcs", "cap_bcs", "hbt_bcs", "dio_ff", 2.375, 1.14, 100),
    "slow_passives_fast_hbt": ("mos_tt", "res_wcs", "cap_wcs", "hbt_bcs", "dio_tt", 2.5, 1.2, 27),
    "fast_passives_slow_hbt": ("mos_tt", "res_bcs", "cap_bcs", "hbt_wcs", "dio_tt", 2.5, 1.2, 27),
}

# Figures printed in the summary, by bench
SUMMARY = {
    "iir": ("peaking_db", "ff_tap_dc", "loop_gain_dc", "calibration_leak_dc_db", "trim_span_ps",
            "trim_step_max_ps", "min_vce_mv"),
    "slicer": ("threshold_full_scale_mv", "threshold_step_max_mv", "decisions_wrong", "clk_to_q_max_ps",
               "min_vce_mv"),
    "bias": ("unit_current_ua", "unit_clock_current_ua", "ramp_ns", "ib_off_mv", "min_vce_v"),
    "deser": ("div2_first_mw", "div2_second_mw", "demux14_mw", "c2c_mw", "clock_c2c_mw", "deser_clk_mw",
              "deser18_mw", "demux14_bits", "demux14_wrong", "deser18_bits", "deser18_wrong",
              "clock_c2c_cml_edges", "clock_c2c_delay_max_ps"),
}

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def say(text):
    print(f"crossed corners: {text}", flush=True)


def header_text(name, crossing, models):
    """ngspice header of one crossing, as signoff writes one for a locked corner."""
    mos, res, cap, hbt, dio, vdd, vddl, temp = crossing
    return "\n".join([
        f"* {name}",
        f".lib {models}/cornerMOSlv.lib {mos}",
        f".lib {models}/cornerMOShv.lib {mos}",
        f".lib {models}/cornerRES.lib {res}",
        f".lib {models}/cornerCAP.lib {cap}",
        f".lib {models}/cornerHBT.lib {hbt}",
        f".lib {models}/cornerDIO.lib {dio}",
        f".include {models}/sg13g2_bondpad.lib",
        ".option seed=1",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".param vddl={vddl}",
        "",
    ])


def model_folder():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("crossed corners: PDK_ROOT is not set")
    folder = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not (folder / "cornerHBT.lib").exists():
        raise SystemExit(f"crossed corners: no HBT corner library under {folder}")
    return folder


def figures(text):
    """Every `name = number` line of a bench's output."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def run_bench(out, name, bench, netlist):
    # A bench may clear its own folder, so its output goes beside it.
    folder = out / name / bench
    folder.mkdir(parents=True, exist_ok=True)
    log = out / name / f"{bench}.log"
    status_file = out / name / f"{bench}.status"
    status_file.unlink(missing_ok=True)
    say(f"{name}: {bench} bench started")
    environment = dict(os.environ, SIGNOFF_CORNER=name)
    with open(log, "w") as handle:
        result = subprocess.run(
            [sys.executable, str(ROOT / "benches" / f"{SCRIPTS.get(bench, bench)}.py"),
             "--header", str(out / f"header_{name}.spice"),
             "--netlist", str(netlist), "--out", str(folder)],
            cwd=ROOT, env=environment, stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    status_file.write_text(f"{result.returncode}\n")
    say(f"{name}: {bench} bench exited with {result.returncode}")
    return result.returncode


def summary_line(out, name, bench):
    """One crossing's figures from the log that its last run left."""
    log, status_file = out / name / f"{bench}.log", out / name / f"{bench}.status"
    if not status_file.exists():
        return f"{name} {bench}: not run", True
    status = int(status_file.read_text())
    if status != 0:
        return f"{name} {bench}: FAILED (exit {status}), see {log}", True
    found = figures(log.read_text(errors="replace"))
    missing = [figure for figure in SUMMARY[bench] if figure not in found]
    shown = ", ".join(f"{figure} {found[figure]:g}" for figure in SUMMARY[bench] if figure in found)
    return f"{name} {bench}: {shown}" + (f" (not printed: {', '.join(missing)})" if missing else ""), bool(missing)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "crossed"))
    parser.add_argument("--benches", nargs="+", choices=BENCHES, default=list(BENCHES),
                        help="run only these benches; the summary still lists every bench's last run")
    arguments = parser.parse_args()
    out = Path(arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    models = model_folder()
    for name, crossing in CROSSINGS.items():
        (out / f"header_{name}.spice").write_text(header_text(name, crossing, models))
    netlist = out / "cells.spice"
    netlist.write_text("".join((ROOT / "circuits" / f"{cell}.spice").read_text() for cell in CELLS))
    jobs = [(name, bench) for name in CROSSINGS for bench in arguments.benches]
    say(f"{len(jobs)} bench runs, {PARALLEL} at a time")
    with ThreadPoolExecutor(PARALLEL) as pool:
        statuses = list(pool.map(lambda job: run_bench(out, job[0], job[1], netlist), jobs))
    lines, incomplete = [], 0
    for name in CROSSINGS:
        for bench in BENCHES:
            line, bad = summary_line(out, name, bench)
            lines.append(line)
            incomplete += bad
    (out / "summary.txt").write_text("\n".join(lines) + "\n")
    for line in lines:
        print(line, flush=True)
    failed = sum(1 for status in statuses if status != 0)
    if failed or incomplete:
        raise SystemExit(f"crossed corners: {failed} of {len(jobs)} runs failed, {incomplete} of "
                         f"{len(CROSSINGS) * len(BENCHES)} summary lines incomplete")


if __name__ == "__main__":
    main()
