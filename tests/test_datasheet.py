"""Datasheet generator."""

import hashlib
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import build_datasheet as datasheet  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
COMMIT = "abc1234def5678"


@pytest.fixture
def case(tmp_path):
    """A writable copy of the small project and its sign-off results."""
    shutil.copytree(CASES, tmp_path, dirs_exist_ok=True)
    return tmp_path


def build(case):
    return datasheet.build(case / "project", case / "results", case / "project" / "template.md", COMMIT,
                           case / "images", with_plots=False)


def table_line(text, name):
    lines = [line for line in text.splitlines() if line.startswith(f"| `{name}` |")]
    assert len(lines) == 1, f"{len(lines)} table lines for {name}"
    return lines[0]


def values_without(case, row, where):
    path = case / "results" / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith(f"{row},{where},")) + "\n")


def test_a_known_row_gives_its_known_line(case):
    print("peaking at 31.69, 13.98 and 26.01 dB against at least 12 dB, met on the schematic")
    text = build(case)
    assert table_line(text, "iir_peaking") == (
        "| `iir_peaking` | Equaliser peaking at 8 GHz over DC, both taps at full code | at least 12 dB | 31.69 | "
        "13.98 | 26.01 | met | schematic | blocks, abc1234 |")
    assert "| Row | Meaning | Limit | tt (27 C) | ss (100 C) | ff (0 C) | Status | Figure from | Run |" in text


def test_each_corner_keeps_its_own_figure(case):
    print("ss and ff exchanged in values.csv move to each other's column")
    path = case / "results" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("iir_peaking,ss,13.98", "iir_peaking,ss,26.01X")
                    .replace("iir_peaking,ff,26.01", "iir_peaking,ff,13.98").replace("26.01X", "26.01"))
    assert "| at least 12 dB | 31.69 | 26.01 | 13.98 |" in table_line(build(case), "iir_peaking")


def test_a_row_missing_at_one_corner_is_not_measured_there(case):
    print("iir_peaking has no ss line")
    values_without(case, "iir_peaking", "ss")
    assert "| 31.69 | not measured | 26.01 |" in table_line(build(case), "iir_peaking")


def test_a_row_missing_everywhere_says_so_with_its_pending_reason(case):
    print("slicer_offset has no line and table.md calls it not measured")
    for sample in (1, 2, 3):
        values_without(case, "slicer_offset", f"tt sample {sample}")
    table = case / "results" / "spec" / "table.md"
    table.write_text(table.read_text().replace("| at most 6 | 5.3 | mV | tt sample 2 | 2.1 | 5.3 | met on the schematic |",
                                               "| at most 6 |  | mV |  |  |  | not measured |"))
    text = build(case)
    line = table_line(text, "slicer_offset")
    assert "| not measured |  |  | not measured |  | offset (no figure) |" in line
    assert "- `slicer_offset` (not measured): the offset deck is not built yet" in text


def test_temperatures_are_shown_in_order_whatever_the_file_order(case):
    print("headroom at tt: 100 C comes before 0 C in values.csv")
    line = table_line(build(case), "headroom")
    assert "| 138.1 at 0 C, 51.57 at 100 C | 25.74 at 0 C, 55.93 at 100 C | 129.7 at 0 C, 65.15 at 100 C |" in line
    values_without(case, "headroom", "ss temp=100")
    assert "| 25.74 at 0 C, not measured at 100 C |" in table_line(build(case), "headroom")


@pytest.mark.parametrize("order", [("2.1", "5.3", "3.0"), ("5.3", "3.0", "2.1")])
def test_samples_show_their_span_in_either_order(case, order):
    print(f"three offset samples in the order {order}")
    path = case / "results" / "spec" / "values.csv"
    lines = [line for line in path.read_text().splitlines() if not line.startswith("slicer_offset,")]
    lines += [f"slicer_offset,tt sample {index},{value},mV,schematic" for index, value in enumerate(order, start=1)]
    path.write_text("\n".join(lines) + "\n")
    assert "| at most 6 mV | 2.1 to 5.3 in 3 samples |  |  | met |" in table_line(build(case), "slicer_offset")


def test_sources_follow_the_row_and_the_netlist(case):
    print("wake is the model's, the burst compares the model with the schematic, a configured netlist is extracted")
    text = build(case)
    assert "| met | model | blocks, abc1234 |" in table_line(text, "wake")
    assert "| missed | model against schematic |" in table_line(text, "model_burst_agreement")
    assert "| met | extracted layout | lane, abc1234 |" in table_line(text, "front_end_current")
    assert "| at least 78.84, at most 96.36 mA | 87.29 |  |  |" in table_line(text, "front_end_current")


def test_specification_and_project_rows_go_to_their_own_tables(case):
    print("the locked file's rows come first, then the configuration's own")
    text = build(case)
    specification, project = text.index("`iir_peaking`"), text.index("`front_end_current`")
    assert specification < project
    assert "| Model against transistors on a PRBS7 burst \\| RMS difference over the swing |" in text


def test_missed_and_unmeasured_rows_are_listed_with_their_reasons(case):
    print("the burst row is missed, with a pending pattern; idle_power is a stretch row not measured")
    text = build(case)
    assert "- `model_burst_agreement` (missed): the loop compresses at full code" in text
    assert "- `idle_power` (not measured, stretch): a stretch row, which gates nothing" in text
    assert "`iir_peaking` (" not in text


def test_the_idle_section_holds_wake_and_idle_power(case):
    print("wake 328, 360 and 280 ns; idle power not printed")
    text = build(case)
    assert ("| Wake from idle with kept codes to error-free data, model with transistor bias settling | "
            "at most 1000 ns | 328 | 360 | 280 | met |") in text
    assert ("| Idle power as a share of active power | at most 10 % | not measured | not measured | "
            "not measured | not measured, stretch |") in text


def test_the_run_and_registers_are_filled_in(case):
    print("commit, verdict, the register and failure tables of the logic's README")
    text = build(case)
    assert "sign-off run of commit abc1234" in text and "verdict was OPEN" in text
    assert "| 0x00 | control | 0 train, 1 idle, 2 adapt | 0x0004 | start, idle and adapt |" in text
    assert "| 1 | no data line rose |" in text
    assert "{{" not in text
    assert text.startswith("<!-- Generated by make datasheet ") and "sign-off run of abc1234" in text.splitlines()[0]


def test_bench_figures_come_from_each_corners_log(case):
    print("the lane log at tt prints vcc_current_ma twice; ss and ff have no log")
    text = build(case)
    assert "| taps a/b, trim code, feedback limit (model) | 8, 5, 7, not printed | not run | not run |" in text
    assert "| vcc current, neighbour excluded (mA) | 87.29 then 87.31 | not run | not run |" in text
    assert "| energy per bit (pJ) | not printed | not run | not run |" in text
    assert "The sign-off run holds no blocks bench run." in text


@pytest.mark.parametrize("line, words", [
    ("iir_peaking,ss,fast,dB,schematic", "cannot be read"),
    ("iir_peaking,ss,nan,dB,schematic", "no finite value"),
    ("iir_peaking,ss,13.98,dB", "cannot be read"),
    ("iir_peaking,,13.98,dB,schematic", "cannot be read"),
    ("iir_peaking,ss sample,13.98,dB,schematic", "cannot be read"),
    ("iir_peaking,ss,13.98,dB,drawn", "unknown netlist"),
    ("peaking_typo,ss,13.98,dB,schematic", "configuration lacks"),
    ("iir_peaking,ss temp=0,13.98,dB,schematic", "is not judged"),
])
def test_a_garbled_values_file_fails(case, line, words):
    print(f"values.csv holds {line!r}")
    path = case / "results" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("iir_peaking,ss,13.98,dB,schematic", line))
    with pytest.raises(datasheet.DatasheetError, match=words):
        build(case)


def test_a_values_file_with_another_header_fails(case):
    print("values.csv begins with row,value")
    path = case / "results" / "spec" / "values.csv"
    path.write_text("row,value\n" + "\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="header"):
        build(case)


@pytest.mark.parametrize("missing", ["report.json", "spec/values.csv", "spec/table.md"])
def test_a_missing_result_fails(case, missing):
    print(f"no {missing}")
    (case / "results" / missing).unlink()
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        build(case)


@pytest.mark.parametrize("text", ["{", "{\"verdict\": \"OPEN\"}", "[]"])
def test_a_garbled_report_fails(case, text):
    print(f"report.json holds {text!r}")
    (case / "results" / "report.json").write_text(text)
    with pytest.raises(datasheet.DatasheetError, match="report.json"):
        build(case)


@pytest.mark.parametrize("old, new, words", [
    ("| at least 12 | 13.98 |", "| at least 11 | 13.98 |", "limit"),
    ("met on the schematic |\n| Wake", "passed |\n| Wake", "unknown status"),
    ("| Equaliser peaking at 8 GHz over DC, both taps at full code |", "| Peaking |", "no row 'iir_peaking'"),
    ("| Row | Limit |", "| Row | Bar |", "not signoff's results table"),
])
def test_a_results_table_that_disagrees_fails(case, old, new, words):
    print(f"table.md with {old!r} as {new!r}")
    path = case / "results" / "spec" / "table.md"
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(datasheet.DatasheetError, match=words):
        build(case)


@pytest.mark.parametrize("old, new, words", [("{{layout}}", "{{layout}} {{colour}}", "unknown parts: colour"),
                                             ("{{layout}}", "", "leaves out: layout")])
def test_a_template_that_misses_a_part_fails(case, old, new, words):
    print(f"template with {old!r} as {new!r}")
    path = case / "project" / "template.md"
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(datasheet.DatasheetError, match=words):
        build(case)


def test_a_row_without_a_figure_fails(case):
    print("the project's burst row loses its figure")
    path = case / "project" / "signoff" / "delquar.toml"
    path.write_text(path.read_text().replace('figure = "blocks.burst_error_pct"\n', ""))
    with pytest.raises(datasheet.DatasheetError, match="without 'figure'"):
        build(case)


def test_a_register_table_missing_from_the_readme_fails(case):
    print("the logic README loses its Registers heading")
    path = case / "project" / "logic" / "README.md"
    path.write_text(path.read_text().replace("## Registers", "## Register map"))
    with pytest.raises(datasheet.DatasheetError, match="no section Registers"):
        build(case)


def test_the_commit_is_named_only_when_the_inputs_match_it():
    print("the Makefile's hash at HEAD names HEAD; another hash fails")
    head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "HEAD"], capture_output=True, text=True).stdout.strip()
    blob = subprocess.run(["git", "-C", str(ROOT), "show", "HEAD:Makefile"], capture_output=True).stdout
    digest = hashlib.sha256(blob).hexdigest()
    assert datasheet.run_commit(ROOT, {"Makefile": digest}) == head
    assert datasheet.run_commit(ROOT, {"Makefile": digest}, "HEAD") == head
    with pytest.raises(datasheet.DatasheetError, match="not the one in commit"):
        datasheet.run_commit(ROOT, {"Makefile": "0" * 64})
    with pytest.raises(datasheet.DatasheetError, match="not the one in commit"):
        datasheet.run_commit(ROOT, {"no/such/file": digest})
    with pytest.raises(datasheet.DatasheetError, match="no committed input"):
        datasheet.run_commit(ROOT, {})

    print("a build product that git ignores is left out, but cannot stand alone")
    assert datasheet.run_commit(ROOT, {"Makefile": digest, "build/extracted/iir_delay.spice": "1" * 64}) == head
    with pytest.raises(datasheet.DatasheetError, match="no committed input"):
        datasheet.run_commit(ROOT, {"build/extracted/iir_delay.spice": "1" * 64})


def test_a_kept_commit_counts_only_for_its_own_report(case):
    print("a commit kept with the report's hash, then with another hash, then garbled")
    results = case / "results"
    report = hashlib.sha256((results / "report.json").read_bytes()).hexdigest()
    kept = case / "results.commit"
    assert datasheet.recorded_commit(results) is None
    kept.write_text(f"{'a' * 40} {report}\n")
    assert datasheet.recorded_commit(results) == "a" * 40
    kept.write_text(f"{'a' * 40} {'0' * 64}\n")
    assert datasheet.recorded_commit(results) is None
    kept.write_text("main\n")
    with pytest.raises(datasheet.DatasheetError, match="no commit"):
        datasheet.recorded_commit(results)


def test_plots_are_quantised_under_the_size_limit(tmp_path):
    print("smoothed noise at 1200 x 900 shrinks under 60 kB in 32 colours; raw noise never fits")
    from PIL import Image
    import numpy as np

    noise = np.random.default_rng(1).integers(0, 256, (90, 120, 3), dtype=np.uint8)
    Image.fromarray(noise).resize((1200, 900), Image.BILINEAR).save(tmp_path / "smooth.png")
    datasheet.save_small(tmp_path / "smooth.png", tmp_path / "small.png")
    small = Image.open(tmp_path / "small.png")
    assert (tmp_path / "small.png").stat().st_size <= datasheet.IMAGE_LIMIT
    assert small.mode == "P" and len(small.getcolors()) <= 32
    assert small.width < 1200

    noise = np.random.default_rng(2).integers(0, 256, (1200, 1600, 3), dtype=np.uint8)
    Image.fromarray(noise).save(tmp_path / "noise.png")
    with pytest.raises(datasheet.DatasheetError, match="stays over 60 kB"):
        datasheet.save_small(tmp_path / "noise.png", tmp_path / "noise_small.png")


def test_eyes_are_copied_where_the_lane_left_them(case):
    print("an eye plot at tt only")
    from PIL import Image

    configuration = datasheet.load_configuration(case / "project" / "signoff" / "delquar.toml", case / "project")
    Image.new("RGB", (480, 320), "white").save(case / "results" / "spec" / "lane" / "tt" / "eye.png")
    (case / "images").mkdir()
    text = datasheet.lane_eyes(case / "results", case / "images", configuration)
    assert "![Lane eyes at tt](img/lane_eye_tt.png)" in text
    assert "The lane run at ss left no eye plot." in text and "The lane run at ff left no eye plot." in text
    assert (case / "images" / "lane_eye_tt.png").is_file()


def test_a_missing_channel_plot_fails(case):
    print("no doc/img/channel_loss.png in the project")
    with pytest.raises(datasheet.DatasheetError, match="make channel"):
        datasheet.channel_plot(case / "project", case / "images")


def test_without_a_refined_model_no_model_plot_is_shown(case):
    print("the results hold no blocks run at tt")
    text = datasheet.model_plots(case / "results", case / "images", {}, case / "project")
    assert "no refined model" in text


STUB_BUDGET = """\
\"\"\"Budget stand-in.\"\"\"
import sys
from pathlib import Path
from PIL import Image
arguments = sys.argv[1:]
Image.new("RGB", (400, 300), "white").save(Path(arguments[arguments.index("--out") + 1]) / "bathtub.png")
print("budget: corner tt; noise 1.28 mV rms at the slicer, clock jitter 0.3 ps rms")
print("hmargin_ui = 0.420")
"""


def refined_model(case, codes="feedforward_code = 6\nfeedback_code = 6\n"):
    """The blocks bench's tt folder with a trace, refined parameters and trained codes, and a
    stand-in budget that prints 0.420 UI."""
    from PIL import Image

    folder = case / "results" / "spec" / "blocks" / "tt"
    (folder / "refined_model").mkdir(parents=True)
    (folder / "refit").mkdir()
    Image.new("RGB", (400, 300), "white").save(folder / "refined_model" / "training_trace.png")
    (folder / "refined_model" / "results.txt").write_text("training_ready = 1\n" + codes)
    (folder / "refit" / "model_parameters_refined.txt").write_text("noise_mv 1.2\n")
    (case / "project" / "model").mkdir()
    (case / "project" / "model" / "budget.py").write_text(STUB_BUDGET)
    (case / "images").mkdir()


@pytest.mark.parametrize("margin, shown", [(0.42, True), (0.4205, True), (0.428, False), (0.412, False)])
def test_the_bathtub_must_give_the_runs_own_margin(case, margin, shown):
    print(f"the budget prints 0.420 UI and the run's hmargin at tt is {margin}")
    refined_model(case)
    values = {"hmargin": [datasheet.Value("tt", {}, None, "", margin, "schematic")]}
    if shown:
        text = datasheet.model_plots(case / "results", case / "images", values, case / "project")
        assert "![Bathtub at tt](img/model_bathtub_tt.png)" in text
        assert "The bathtub assumes noise 1.28 mV rms at the slicer, clock jitter 0.3 ps rms." in text
        assert (case / "images" / "model_bathtub_tt.png").is_file()
    else:
        with pytest.raises(datasheet.DatasheetError, match="would not be the run's"):
            datasheet.model_plots(case / "results", case / "images", values, case / "project")


def test_trained_codes_that_cannot_be_read_fail(case):
    print("results.txt gives the feed-forward code twice with two values")
    refined_model(case, "feedforward_code = 6\nfeedforward_code = 7\nfeedback_code = 6\n")
    values = {"hmargin": [datasheet.Value("tt", {}, None, "", 0.42, "schematic")]}
    with pytest.raises(datasheet.DatasheetError, match="no single pair"):
        datasheet.model_plots(case / "results", case / "images", values, case / "project")


def test_the_layout_is_reported_absent_until_a_cell_is_drawn(case):
    print("no layout key, then one on the library")
    path = case / "project" / "signoff" / "delquar.toml"
    configuration = datasheet.load_configuration(path, case / "project")
    assert datasheet.layout_text(configuration).startswith("No block is drawn yet")
    path.write_text(path.read_text().replace('schematic = "circuits/{cell}.spice"',
                                             'schematic = "circuits/{cell}.spice"\nlayout = "layout/{cell}.gds"'))
    assert datasheet.layout_text(datasheet.load_configuration(path, case / "project")).startswith("iir is drawn")


def test_the_command_fails_on_a_missing_report(tmp_path, capsys):
    print("build_datasheet.py on an empty folder")
    assert datasheet.main(["--results", str(tmp_path), "--out", str(tmp_path / "datasheet.md")]) == 1
    assert "FAILED" in capsys.readouterr().err
    assert not (tmp_path / "datasheet.md").exists()


def test_the_report_case_reads(case):
    print("the case's report.json has a verdict and one input")
    verdict, inputs = datasheet.read_report(case / "results" / "report.json")
    assert verdict == "OPEN" and list(inputs) == ["circuits/iir.spice"]
    assert json.loads((case / "results" / "report.json").read_text())["name"] == "delquar"
