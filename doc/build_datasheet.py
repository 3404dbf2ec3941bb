#!/usr/bin/env python3
"""Datasheet generator."""

import argparse
import csv
import fnmatch
import hashlib
import io
import itertools
import json
import math
import re
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COMMAND = "make datasheet"

# Rows whose figure a model computes, compares with transistors, or takes from the flow
ROW_SOURCES = {
    "model_eye_height": "model",
    "responses_model_eye_height": "model",
    "training_shortfall": "model",
    "wake": "model",
    "hmargin": "model",
    "logic_bench": "model",
    "logic_cal_fail": "model",
    "logic_reset": "model",
    "logic_eye_shortfall": "model",
    "logic_threshold_centring": "model",
    "model_agreement": "comparison",
    "model_pulse_agreement": "comparison",
    "model_burst_agreement": "comparison",
    "flow_violations": "flow",
    "flow_slack_slow": "flow",
    "flow_slack_fast": "flow",
}

# values.csv netlist words; kind models calls an extracted netlist "configured"
NETLISTS = {"schematic": "schematic", "configured": "extracted layout", "layout": "extracted layout"}

STATUS_WORDS = ("not measured", "measured", "met", "missed")

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]

# Bench figures by template part: the bench, and rows of (label, printed names)
BENCH_TABLES = {
    "lane_figures": ("lane", [
        ("taps a/b, trim code, feedback limit (model)",
         ["feedforward_code", "feedback_code", "trim_code", "feedback_limit"]),
        ("DAC codes of slicers 0 to 6 (model)", [f"dac_code{k}" for k in range(7)]),
        ("tracked levels in DAC codes (model)", [f"level_code{k}" for k in range(4)]),
        ("DAC gain (mV a code)", ["dac_gain_mv"]),
        ("sampling instant after the clock at the pins, phase 0 and 1 (ps)",
         ["sample_delay_ps0", "sample_delay_ps1"]),
        ("symbols compared, symbol errors", ["symbols_compared", "symbol_errors"]),
        ("eyes of phase 0, lower, middle, upper (mV)",
         ["eye_height_lower0_mv", "eye_height_middle0_mv", "eye_height_upper0_mv"]),
        ("eyes of phase 1, lower, middle, upper (mV)",
         ["eye_height_lower1_mv", "eye_height_middle1_mv", "eye_height_upper1_mv"]),
        ("middle eye, transistors and model (mV)", ["transistor_middle_eye_mv", "model_middle_eye_mv"]),
        ("outer levels at the phase-0 slicer input (mV)", ["upper_level_s0_mv", "lower_level_s0_mv"]),
        ("outer levels inside the DAC full scale (mV)", ["level_margin_mv"]),
        ("switching points of slicers 0 to 2 (mV)", ["threshold0_mv", "threshold1_mv", "threshold2_mv"]),
        ("switching points of slicers 3 to 5 (mV)", ["threshold3_mv", "threshold4_mv", "threshold5_mv"]),
        ("split between the phases at one code, and the split the decisions resolve (mV)",
         ["phase_split_mv", "phase_split_resolution_mv"]),
        ("vcc ripple on the die, peak to peak (mV)", ["vcc_ripple_mv"]),
        ("clock delay to the slicer pins, ck0 to ck3 (ps)",
         ["clock_delay_ck0_ps", "clock_delay_ck1_ps", "clock_delay_ck2_ps", "clock_delay_ck3_ps"]),
        ("skew of the four clock branches (ps)", ["clock_skew_ps"]),
        ("vcc current, neighbour excluded (mA)", ["vcc_current_ma"]),
        ("energy per bit (pJ)", ["energy_pj_bit"]),
        ("CPU time, training chain and transient (s)", ["chain_cpu_s", "transient_cpu_s"]),
    ]),
    "deser_figures": ("deser", [
        ("bits compared, bit errors", ["bits", "errors"]),
        ("power of one div2 and one demux14 (W)", ["power_div2_w", "power_demux14_w"]),
        ("power of one data c2c and of the clock c2c (W)", ["power_c2c_w", "power_clock_c2c_w"]),
        ("power of deser_clk and of one deser18 (W)", ["power_deser_clk_w", "power_deser18_w"]),
        ("retiming latch hold margin (ps)", ["hold_margin_ps"]),
        ("250 Mb/s outputs after the rising edge of ck125, earliest and latest (ns)",
         ["output_delay_min_ns", "output_delay_max_ns"]),
        ("CPU time (s)", ["cpu_seconds"]),
    ]),
    "equaliser_figures": ("blocks", [
        ("peaking at 8 GHz over DC at the summer, and after the slicer buffer (dB)",
         ["iir_peaking_db", "iir_peaking_sbuf_db"]),
        ("DC gain at codes (0, 0), pads to slicer input (dB)", ["iir_dc_gain_db"]),
        ("feed-forward tap at code 31, DC", ["iir_ff_tap_dc"]),
        ("loop gain at full feedback code, DC and 100 MHz", ["iir_loop_gain_dc", "iir_loop_gain_100mhz"]),
        ("trim code chosen, its loop delay (ps)", ["iir_trim_code", "iir_loop_delay_ps"]),
        ("that code's drift at 0 and 100 C (ps)", ["iir_loop_delay_drift_ps_0c", "iir_loop_delay_drift_ps_100c"]),
        ("trim span, largest step (ps)", ["iir_trim_span_ps", "iir_trim_step_max_ps"]),
        ("level compression at 720 mVppd (RLM), summer and slicer input", ["iir_rlm", "iir_rlm_sbuf"]),
        ("pad signal at the slicer buffers with cal high, DC and 8 GHz (dB)",
         ["iir_calibration_leak_dc_db", "iir_calibration_leak_8ghz_db"]),
        ("smallest Vce of a biased npn13G2 (mV)", ["iir_min_vce_mv"]),
        ("vcc current of iir, each sbuf, rx_term (mA)",
         ["iir_supply_iir_ma", "iir_supply_sbuf0_ma", "iir_supply_sbuf1_ma", "iir_supply_term_ma"]),
        ("CPU time of the part (s)", ["iir_cpu_s"]),
    ]),
    "slicer_figures": ("blocks", [
        ("threshold step, smallest and largest (mV)",
         ["slicer_threshold_step_min_mv", "slicer_threshold_step_max_mv"]),
        ("DAC full scale at code 127 (mV)", ["slicer_dac_full_scale_mv"]),
        ("decisions wrong, of decisions checked at 8 GHz", ["slicer_decisions_wrong", "slicer_decisions_checked"]),
        ("clock to output (ps)", ["slicer_clk_to_q_ps"]),
        ("sampling instant from the clock crossing, phase 0 and 1 (ps)",
         ["slicer_aperture_instant_ps", "slicer_aperture_instant_phase1_ps"]),
        ("aperture window, 10 to 90%, phase 0 and 1 (ps)",
         ["slicer_aperture_window_ps", "slicer_aperture_window_phase1_ps"]),
        ("output swing at the next-stage stand-in (mVppd)", ["slicer_q_swing_mvppd"]),
        ("smallest Vce of a biased npn13G2 (mV)", ["slicer_min_vce_mv"]),
        ("slicer current at code 0 and full code (mA)",
         ["slicer_slicer_current_code0_ma", "slicer_slicer_current_full_code_ma"]),
        ("clk_buf current (mA)", ["slicer_clk_buf_current_ma"]),
        ("CPU time of the part (s)", ["slicer_cpu_s"]),
    ]),
    "bias_figures": ("blocks", [
        ("unit current on ib and ibclk, target 500 (uA)", ["bias_unit_current_ua", "bias_unit_clock_current_ua"]),
        ("vcc ripple from the neighbour, with the decap (mV)", ["bias_ripple_mv"]),
        ("ib ramp after en, 10 to 90% (ns)", ["bias_ramp_ns"]),
        ("ib settled to 1% after en (ns)", ["bias_settle_ns"]),
        ("ib with en low, and in idle (mV)", ["bias_ib_off_mv", "bias_ib_idle_mv"]),
        ("largest sg13_lv terminal-pair voltage (V)", ["bias_lv_max_v"]),
        ("bias vcc current (mA)", ["bias_bias_vcc_ma"]),
        ("CPU time of the part (s)", ["bias_cpu_s"]),
    ]),
}

# Plots: the lane's eye at each corner, and the model's plots of the typical corner
COLOURS = 32
IMAGE_LIMIT = 60_000
SHRINK_STEPS = 6
PRINTED = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$", re.MULTILINE)
PLACEHOLDER = re.compile(r"\{\{(\w+)\}\}")


class DatasheetError(Exception):
    """A result, configuration or template that cannot be read as expected."""


def say(text):
    print(f"datasheet: {text}", flush=True)


@dataclass
class Row:
    name: str
    about: str
    bench: str
    unit: str
    minimum: float = None
    maximum: float = None
    corners: list = None
    at: dict = field(default_factory=dict)
    stretch: bool = False
    out_of_reach: bool = False
    specification: bool = False

    @property
    def limit(self):
        """The limit in signoff's own words."""
        words = [f"at {word} {bar:.7g}" for word, bar in (("least", self.minimum), ("most", self.maximum))
                 if bar is not None]
        return ", ".join(words) or "no limit"


@dataclass
class Configuration:
    name: str
    corners: dict
    rows: list
    drawn: list


@dataclass
class Value:
    corner: str
    changes: dict
    sample: int
    statistic: str
    number: float
    netlist: str


# Configuration

def load_configuration(path, root):
    """Corners, rows and drawn cells of a sign-off configuration and the files it includes."""
    path = Path(path)
    try:
        main = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read the configuration {path}: {error}") from None
    parts = [(main, False)]
    includes = main.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        try:
            parts.append((tomllib.loads((Path(root) / included).read_text()), True))
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"cannot read {included}: {error}") from None

    corners, rows, drawn = {}, [], []
    try:
        for data, locked in parts:
            for corner in data.get("corner", []):
                corners[corner["name"]] = corner.get("temp")
            for entry in data.get("spec", []):
                bench, _, _ = entry["figure"].partition(".")
                rows.append(Row(
                    name=entry["name"], about=entry.get("about", entry["name"]), bench=bench,
                    unit=entry.get("unit", ""), minimum=entry.get("min"), maximum=entry.get("max"),
                    corners=entry.get("corners"), at=entry.get("at", {}),
                    stretch=entry.get("stretch", False), out_of_reach=bool(entry.get("out_of_reach")),
                    specification=locked))
            library = data.get("library", {})
            drawn += [cell for cell in library.get("cells", []) if "layout" in library]
            drawn += [cell["name"] for cell in data.get("cell", []) if "layout" in cell]
    except (KeyError, AttributeError, TypeError) as error:
        raise DatasheetError(f"{path} or its includes hold a corner or row without {error}") from None
    if not corners or not rows:
        raise DatasheetError(f"{path} and its includes hold no corner or no row")
    return Configuration(path.stem if "name" not in main else main["name"], corners, rows, drawn)


def row_points(row, configuration):
    """The (corner, changes) at which a row is judged, in the configuration's order."""
    corners = row.corners or list(configuration.corners)
    names = list(row.at)
    choices = [value if isinstance(value, list) else [value] for value in row.at.values()]
    return [(corner, dict(zip(names, combination)))
            for corner in corners for combination in itertools.product(*choices)]


# Results

def parse_where(text):
    """Corner, changes, sample and statistic of a values.csv 'where'."""
    point, _, statistic = text.partition(", ")
    words = point.split()
    if not words:
        raise ValueError("empty")
    corner, changes, sample = words[0], {}, None
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample" and rest:
            sample = int(rest.pop(0))
        elif "=" in word:
            name, _, value = word.partition("=")
            changes[name] = value
        else:
            raise ValueError(f"unknown word {word!r}")
    return corner, changes, sample, statistic


def read_values(path):
    """{row: [Value]} from signoff's values.csv."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    lines = list(csv.reader(io.StringIO(text)))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path} does not begin with the header {','.join(VALUES_HEADER)}")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if not line:
            continue
        try:
            row, where, value, _, netlist = line
            corner, changes, sample, statistic = parse_where(where)
            figure = float(value)
        except ValueError as error:
            raise DatasheetError(f"{path} line {number} cannot be read ({error}): {','.join(line)}") from None
        if not math.isfinite(figure):
            raise DatasheetError(f"{path} line {number} holds no finite value: {','.join(line)}")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{path} line {number} names an unknown netlist {netlist!r}")
        values.setdefault(row, []).append(Value(corner, changes, sample, statistic, figure, netlist))
    return values


def split_cells(line):
    """The cells of one Markdown table line, with escaped bars kept."""
    cells = re.split(r"(?<!\\)\|", line.strip())
    if len(cells) < 2 or cells[0] or cells[-1]:
        raise ValueError("not a table line")
    return [cell.strip().replace(r"\|", "|") for cell in cells[1:-1]]


def read_table(path):
    """{about: (limit, status)} from signoff's table.md."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    try:
        if split_cells(lines[0]) != TABLE_HEADER:
            raise ValueError("another header")
        table = {}
        for line in lines[2:]:
            cells = split_cells(line)
            if len(cells) != len(TABLE_HEADER):
                raise ValueError(f"{len(cells)} cells in {line!r}")
            table[cells[0]] = (cells[1], cells[7])
    except (IndexError, ValueError) as error:
        raise DatasheetError(f"{path} is not signoff's results table: {error}") from None
    return table


def read_report(path):
    """Verdict and recorded inputs of signoff's report.json."""
    try:
        report = json.loads(Path(path).read_text())
        verdict, inputs = report["verdict"], report["inputs"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"cannot read the verdict and inputs of {path}: {error!r}") from None
    if not isinstance(inputs, dict):
        raise DatasheetError(f"{path} lists its inputs in no table")
    return verdict, inputs


def read_pending(path):
    """[(key, reason)] of the project's pending list."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    pending = []
    for line in text.splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.strip().partition(" ")
            pending.append((key, reason.strip()))
    return pending


def pending_reason(pending, configuration, row):
    key = f"{configuration.name}:spec:{row.name}"
    for pattern, reason in pending:
        if fnmatch.fnmatchcase(key, pattern):
            return reason
    return None


def row_status(table, row):
    """signoff's own word for a row (met, missed, measured or not measured), and whether it is
    read on the schematic."""
    if row.about not in table:
        raise DatasheetError(f"table.md has no row {row.name!r} ({row.about}); the results come "
                             "from another configuration")
    limit, status = table[row.about]
    if limit != row.limit:
        raise DatasheetError(f"table.md gives {row.name} the limit {limit!r}, the configuration {row.limit!r}")
    bare = status.removesuffix(" (stretch)").removesuffix(" on the schematic")
    if bare not in STATUS_WORDS:
        raise DatasheetError(f"table.md gives {row.name} an unknown status {status!r}")
    return bare


# Commit of the run

def git(root, *arguments):
    result = subprocess.run(["git", "-C", str(root), *arguments], capture_output=True, text=True)
    if result.returncode:
        raise DatasheetError(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
    return result.stdout.strip()


def recorded_commit(results):
    """The commit that make datasheet kept beside the results, if it was kept for this report."""
    path = Path(results).with_suffix(".commit")
    if not path.is_file():
        return None
    words = path.read_text().split()
    if len(words) != 2 or not all(re.fullmatch(r"[0-9a-f]{40}|[0-9a-f]{64}", word) for word in words):
        raise DatasheetError(f"{path} holds no commit and report hash")
    report = hashlib.sha256((Path(results) / "report.json").read_bytes()).hexdigest()
    return words[0] if words[1] == report else None


def run_commit(results, inputs, commit=None):
    """The commit whose files the run's recorded inputs match: the checkout that holds the
    results, or the commit given."""
    repository = git(results, "rev-parse", "--show-toplevel")
    commit = git(repository, "rev-parse", "--verify", f"{commit or 'HEAD'}^{{commit}}")
    checked = 0
    for name, digest in sorted(inputs.items()):
        # Skip a build product, which git ignores and no commit holds
        ignored = subprocess.run(["git", "-C", repository, "check-ignore", "-q", "--no-index", name])
        if ignored.returncode == 0:
            continue

        # Hash each input as that commit holds it
        found = subprocess.run(["git", "-C", repository, "show", f"{commit}:{name}"], capture_output=True)
        if found.returncode or hashlib.sha256(found.stdout).hexdigest() != digest:
            raise DatasheetError(f"the run's {name} is not the one in commit {commit[:7]}: the results come from "
                                 "another commit or an uncommitted tree (give --commit, or run signoff again)")
        checked += 1
    if not checked:
        raise DatasheetError("report.json records no committed input, so no commit can be named")
    return commit


# Tables

def number(value):
    return f"{value:.5g}"


def temperature(changes):
    """'at 0 C' for a temperature change, 'at NAME=VALUE' for others."""
    words = [f"{value} C" if name == "temp" else f"{name}={value}" for name, value in changes.items()]
    return "at " + ", ".join(words)


def same_changes(found, wanted):
    if set(found) != set(wanted):
        return False
    for name, value in wanted.items():
        try:
            if float(found[name]) != float(value):
                return False
        except ValueError:
            if str(found[name]) != str(value):
                return False
    return True


def corner_cells(row, values, configuration):
    """{corner: text} of a row's figures; a corner the row does not cover is left out."""
    points = row_points(row, configuration)
    used = set()
    cells = {}
    for corner, changes in points:
        here = [index for index, value in enumerate(values)
                if value.corner == corner and same_changes(value.changes, changes)]
        used.update(here)
        figures = [values[index] for index in here]
        if not figures:
            text = "not measured"
        else:
            numbers = [value.number for value in figures]
            samples = {value.sample for value in figures if value.sample is not None}
            statistics = {value.statistic for value in figures if value.statistic}
            text = number(numbers[0]) if min(numbers) == max(numbers) else f"{number(min(numbers))} to {number(max(numbers))}"
            if samples:
                text += f" in {len(samples)} samples"
            if statistics:
                text += f" ({', '.join(sorted(statistics))})"
        if changes:
            text += " " + temperature(changes)
        cells.setdefault(corner, []).append(text)
    stray = [value for index, value in enumerate(values) if index not in used]
    if stray:
        value = stray[0]
        raise DatasheetError(f"values.csv holds {row.name} at {value.corner} {value.changes}, where its row "
                             "is not judged; the results come from another configuration")
    return {corner: ", ".join(texts) for corner, texts in cells.items()}


def source(row, values):
    """Model, schematic or extracted layout, from the row's kind and values.csv's netlist."""
    netlists = sorted({NETLISTS[value.netlist] for value in values})
    if not netlists:
        return ""
    kind = ROW_SOURCES.get(row.name)
    if kind == "model":
        return "model"
    if kind == "comparison":
        return " and ".join(f"model against {netlist}" for netlist in netlists)
    if kind == "flow":
        return "routed logic"
    return " and ".join(netlists)


def status_text(row, status):
    words = [status]
    if row.out_of_reach and status == "missed":
        words.append("out of reach")
    if row.stretch:
        words.append("stretch")
    return ", ".join(words)


def escape(text):
    return str(text).replace("|", r"\|")


def results_table(rows, configuration, values, table, commit):
    corners = list(configuration.corners)
    heading = ["Row", "Meaning", "Limit", *[f"{name} ({configuration.corners[name]} C)" for name in corners],
               "Status", "Figure from", "Run"]
    lines = ["| " + " | ".join(heading) + " |", "|---" * len(heading) + "|"]
    for row in rows:
        found = values.get(row.name, [])
        cells = corner_cells(row, found, configuration)
        unit = f" {row.unit}" if row.unit else ""
        run = f"{row.bench}, {commit[:7]}" if found else f"{row.bench} (no figure)"
        line = [f"`{row.name}`", escape(row.about), f"{row.limit}{unit}",
                *[escape(cells.get(corner, "")) for corner in corners],
                status_text(row, row_status(table, row)), source(row, found), run]
        lines.append("| " + " | ".join(line) + " |")
    return "\n".join(lines)


def open_rows(rows, configuration, table, pending):
    """A list of every row that is missed or not measured, with its pending reason."""
    lines = []
    for row in rows:
        status = row_status(table, row)
        if status in ("met", "measured"):
            continue
        reason = pending_reason(pending, configuration, row)
        if reason is None:
            reason = "a stretch row, which gates nothing" if row.stretch else "no pending reason is recorded"
        lines.append(f"- `{row.name}` ({status_text(row, status)}): {escape(reason)}")
    return "\n".join(lines) or "Every row is met."


def idle_table(rows, configuration, values, table):
    """Wake and idle power at each corner."""
    corners = list(configuration.corners)
    lines = ["| Figure | Limit | " + " | ".join(corners) + " | Status |", "|---" * (len(corners) + 3) + "|"]
    for name in ("wake", "idle_power"):
        row = next((row for row in rows if row.name == name), None)
        if row is None:
            raise DatasheetError(f"the configuration has no row {name}")
        cells = corner_cells(row, values.get(name, []), configuration)
        unit = f" {row.unit}" if row.unit else ""
        lines.append(f"| {escape(row.about)} | {row.limit}{unit} | "
                     + " | ".join(escape(cells.get(corner, "")) for corner in corners)
                     + f" | {status_text(row, row_status(table, row))} |")
    return "\n".join(lines)


def printed_figures_text(text):
    """{name: text} of every 'name = value' line; a name printed with several values gets them all."""
    figures = {}
    for name, value in PRINTED.findall(text):
        if value not in figures.setdefault(name, []):
            figures[name].append(value)
    return {name: " then ".join(values) for name, values in figures.items()}


def printed_figures(log):
    """{name: last printed text} of one run's command.log, or None when there is no log."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError:
        return None
    return printed_figures_text(text)


def bench_table(spec, configuration, results, commit):
    bench, entries = spec
    corners = list(configuration.corners)
    runs = {corner: printed_figures(Path(results) / "spec" / bench / corner / "command.log") for corner in corners}
    lines = ["| Figure | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for label, names in entries:
        cells = []
        for corner in corners:
            figures = runs[corner]
            if figures is None:
                cells.append("not run")
            elif all(name not in figures for name in names):
                cells.append("not printed")
            else:
                cells.append(", ".join(figures.get(name, "not printed") for name in names))
        lines.append(f"| {escape(label)} | " + " | ".join(cells) + " |")
    if all(figures is None for figures in runs.values()):
        return f"The sign-off run holds no {bench} bench run."
    return (f"From the {bench} bench's own log at each corner, in the sign-off run of {commit[:7]}, on the "
            "schematic unless the label says model.\n\n" + "\n".join(lines))


# Registers

def readme_table(path, heading):
    """The first table under a heading of logic/README.md."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    section = re.search(rf"^#+ {re.escape(heading)}\n(.*?)(?=^#+ |\Z)", text, re.MULTILINE | re.DOTALL)
    if not section:
        raise DatasheetError(f"{path} has no section {heading}")
    table = re.search(r"^\|.*?(?=\n(?!\|))", section.group(1) + "\n", re.MULTILINE | re.DOTALL)
    if not table:
        raise DatasheetError(f"{path} has no table under {heading}")
    return table.group(0).strip()


# Plots

def save_small(source_path, target):
    """Quantise a plot to 32 colours, shrinking it until it fits the size limit."""
    from PIL import Image

    target = Path(target)
    image = Image.open(source_path).convert("RGB")
    for step in range(SHRINK_STEPS):
        # Shrink by a fifth a step past the first
        scale = 0.8 ** step
        size = (max(1, round(image.width * scale)), max(1, round(image.height * scale)))
        small = image.resize(size, Image.LANCZOS) if step else image
        small.quantize(colors=COLOURS).save(target, optimize=True)
        if target.stat().st_size <= IMAGE_LIMIT:
            say(f"wrote {target} ({target.stat().st_size // 1000} kB{f', scaled {scale:.2f}' if step else ''})")
            return
    raise DatasheetError(f"{source_path} stays over {IMAGE_LIMIT // 1000} kB after {SHRINK_STEPS} steps")


def channel_plot(root, images):
    """The channel's loss plot, which make channel writes into doc/img."""
    plot = Path(root) / "doc" / "img" / "channel_loss.png"
    target = Path(images) / "channel_loss.png"
    if not plot.is_file():
        raise DatasheetError(f"{plot} is missing: make channel writes it")
    if plot.resolve() != target.resolve() or plot.stat().st_size > IMAGE_LIMIT:
        save_small(plot, target)
    return "![Channel loss](img/channel_loss.png)"


def lane_eyes(results, images, configuration):
    """Markdown for the lane's eye at each corner, copying each plot that the run left."""
    lines = []
    for corner in configuration.corners:
        plot = Path(results) / "spec" / "lane" / corner / "eye.png"
        if not plot.is_file():
            say(f"the lane at {corner} left no eye plot")
            lines.append(f"The lane run at {corner} left no eye plot.")
            continue
        target = Path(images) / f"lane_eye_{corner}.png"
        save_small(plot, target)
        lines.append(f"![Lane eyes at {corner}](img/{target.name})")
    return "\n\n".join(lines)


def model_plots(results, images, values, root):
    """The training trace and the bathtub of the blocks bench at tt, the bathtub remade by the
    budget from the same refined parameters and codes as the run's hmargin."""
    folder = Path(results) / "spec" / "blocks" / "tt"
    trace = folder / "refined_model" / "training_trace.png"
    parameters = folder / "refit" / "model_parameters_refined.txt"
    trained = printed_figures(folder / "refined_model" / "results.txt")
    if not trace.is_file() or not parameters.is_file() or not trained:
        say("the blocks bench at tt left no refined model")
        return "The sign-off run holds no refined model of the blocks bench at tt, so no training trace or bathtub is shown."
    lines = []
    save_small(trace, Path(images) / "model_training_trace_tt.png")
    lines.append("![Training trace at tt](img/model_training_trace_tt.png)")
    codes = [trained.get("feedforward_code", ""), trained.get("feedback_code", "")]
    if not all(re.fullmatch(r"\d+", code) for code in codes):
        raise DatasheetError(f"{folder / 'refined_model' / 'results.txt'} gives no single pair of trained codes")

    # Run the budget again for its plot, and hold it to the run's own margin
    with tempfile.TemporaryDirectory() as scratch:
        say(f"budget on {parameters} at codes {codes[0]}/{codes[1]}")
        result = subprocess.run([sys.executable, str(Path(root) / "model" / "budget.py"), "--parameters",
                                 str(parameters), "--codes", *codes, "--out", scratch],
                                capture_output=True, text=True, cwd=root)
        margin = printed_figures_text(result.stdout).get("hmargin_ui", "")
        assumed = re.search(r"^budget: corner \w+; (.+)$", result.stdout, re.MULTILINE)
        if result.returncode or not re.fullmatch(r"\d+(\.\d+)?", margin) or not assumed:
            raise DatasheetError(f"the budget failed on {parameters}: {result.stderr.strip()[-400:]}")
        run_margin = [value.number for value in values.get("hmargin", []) if value.corner == "tt"]

        # The budget prints three decimals
        if len(run_margin) != 1 or abs(float(margin) - run_margin[0]) > 0.0006:
            raise DatasheetError(f"the budget gives {margin} UI at tt, the run's hmargin {run_margin}: "
                                 "the bathtub would not be the run's")
        save_small(Path(scratch) / "bathtub.png", Path(images) / "model_bathtub_tt.png")
    lines.append(f"The bathtub assumes {assumed.group(1).strip()}.")
    lines.append("![Bathtub at tt](img/model_bathtub_tt.png)")
    return "\n\n".join(lines)


def layout_text(configuration):
    if not configuration.drawn:
        return ("No block is drawn yet, so the datasheet shows no layout, and no figure comes from an "
                "extracted layout.")
    return (f"{', '.join(configuration.drawn)} {'is' if len(configuration.drawn) == 1 else 'are'} drawn, "
            "and the generator makes no picture of a layout yet.")


# Datasheet

def fill(template, parts):
    """The template with every placeholder replaced; an unknown or unused one fails."""
    named = set(PLACEHOLDER.findall(template))
    if named - set(parts):
        raise DatasheetError(f"the template names unknown parts: {', '.join(sorted(named - set(parts)))}")
    if set(parts) - named:
        raise DatasheetError(f"the template leaves out: {', '.join(sorted(set(parts) - named))}")
    return PLACEHOLDER.sub(lambda match: parts[match.group(1)], template)


def build(root, results, template, commit, images, with_plots=True):
    """The datasheet's text from a sign-off run's results."""
    root, results = Path(root), Path(results)
    configuration = load_configuration(root / "signoff" / "delquar.toml", root)
    verdict, _ = read_report(results / "report.json")
    values = read_values(results / "spec" / "values.csv")
    table = read_table(results / "spec" / "table.md")
    pending = read_pending(root / "signoff" / "pending")
    known = {row.name for row in configuration.rows}
    if unknown := sorted(set(values) - known):
        raise DatasheetError(f"values.csv holds rows that the configuration lacks: {', '.join(unknown)}")
    say(f"{len(configuration.rows)} rows, {sum(map(len, values.values()))} values, verdict {verdict}")

    specification = [row for row in configuration.rows if row.specification]
    project = [row for row in configuration.rows if not row.specification]
    parts = {
        "run": (f"Every figure below comes from the sign-off run of commit {commit[:7]} "
                f"(`signoff run signoff/delquar.toml`), whose verdict was {verdict}."),
        "specification_results": results_table(specification, configuration, values, table, commit),
        "project_results": results_table(project, configuration, values, table, commit),
        "open_rows": open_rows(specification + project, configuration, table, pending),
        "idle_figures": idle_table(configuration.rows, configuration, values, table),
        "registers": readme_table(root / "logic" / "README.md", "Registers"),
        "failures": failure_table(root / "logic" / "README.md"),
        "layout": layout_text(configuration),
    }
    for name, spec in BENCH_TABLES.items():
        parts[name] = bench_table(spec, configuration, results, commit)
    if with_plots:
        Path(images).mkdir(parents=True, exist_ok=True)
        parts["channel_plot"] = channel_plot(root, images)
        parts["lane_eyes"] = lane_eyes(results, images, configuration)
        parts["model_plots"] = model_plots(results, images, values, root)
    else:
        parts["channel_plot"] = parts["lane_eyes"] = parts["model_plots"] = "Plots were left out of this build."
    notice = (f"<!-- Generated by {COMMAND} (doc/build_datasheet.py) from doc/datasheet_template.md and the "
              f"sign-off run of {commit[:7]}. Do not edit this file by hand. -->\n")
    return notice + fill(Path(template).read_text(), parts)


def failure_table(path):
    """The failure code table of logic/README.md's training section."""
    text = Path(path).read_text()
    table = re.search(r"^\| Failure \| Meaning \|\n(?:\|.*\n?)+", text, re.MULTILINE)
    if not table:
        raise DatasheetError(f"{path} has no failure code table")
    return table.group(0).strip()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes doc/datasheet.md from the last sign-off run.")
    parser.add_argument("--results", type=Path, default=ROOT / "build" / "signoff" / "delquar",
                        help="the sign-off folder (build/signoff/delquar)")
    parser.add_argument("--commit", help="the commit that the run was made on (default: the one that make "
                        "datasheet kept for this report, else HEAD of the checkout that holds the results); "
                        "the run's recorded inputs must match it")
    parser.add_argument("--template", type=Path, default=ROOT / "doc" / "datasheet_template.md")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet.md")
    parser.add_argument("--images", type=Path, default=ROOT / "doc" / "img")
    args = parser.parse_args(argv)
    try:
        say(f"reading {args.results}")
        _, inputs = read_report(args.results / "report.json")
        commit = run_commit(args.results, inputs, args.commit or recorded_commit(args.results))
        say(f"the run's inputs match commit {commit[:7]}")
        text = build(ROOT, args.results, args.template, commit, args.images)
    except DatasheetError as error:
        print(f"datasheet: FAILED: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    say(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
