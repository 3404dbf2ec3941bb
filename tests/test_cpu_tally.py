"""CPU tally of a sign-off run."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import cpu_tally  # noqa: E402


def write_run(folder, parts, text):
    path = Path(folder, *parts, "command.log")
    path.parent.mkdir(parents=True)
    path.write_text(text)


def sign_off_folder(tmp_path):
    write_run(tmp_path, ("spec", "lane", "tt"), "lane: done\nsymbol_errors = 0\ncpu_seconds = 644\n")
    write_run(tmp_path, ("spec", "lane", "ss"), "cpu_seconds = 600\n")
    write_run(tmp_path, ("spec", "blocks", "tt"), "iir_cpu_s = 80\ncpu_seconds = 1130\n")
    write_run(tmp_path, ("faults", "logic_feedback_sign", "run", "spec", "logic", "tt"),
              "cpu_seconds = 29.5\n")
    return tmp_path


def test_each_bench_sums_its_runs_and_faults_count_apart(tmp_path):
    print("lane 644 + 600, blocks 1130 (its part's iir_cpu_s not counted), a fault's logic run 29.5")
    benches = cpu_tally.tally(sign_off_folder(tmp_path))
    assert benches == {"blocks": {"tt": 1130.0}, "lane": {"ss": 600.0, "tt": 644.0},
                       "fault logic_feedback_sign: logic": {"tt": 29.5}}


def test_the_total_is_printed_against_the_budget(tmp_path, capsys):
    print("2403.5 CPU s is within 7,650; a run of 9000 more takes it over")
    folder = sign_off_folder(tmp_path)
    assert cpu_tally.main([str(folder)]) == 0
    assert "cpu tally: 2404 CPU s in all, within the budget of 7650" in capsys.readouterr().out
    write_run(folder, ("spec", "oppoint", "tt_temp_0"), "cpu_seconds = 9000\n")
    assert cpu_tally.main([str(folder)]) == 0
    assert "11404 CPU s in all, over the budget" in capsys.readouterr().out


@pytest.mark.parametrize("text", ["lane: done\n", "cpu_seconds = fast\n", "cpu_seconds = \n",
                                  "cpu_seconds = 5\ncpu_seconds = 6\n", "cpu_seconds = nan\n",
                                  "cpu_seconds = -3\n"])
def test_a_run_without_one_readable_figure_fails(tmp_path, capsys, text):
    print(f"a lane log holding {text!r}")
    folder = sign_off_folder(tmp_path)
    write_run(folder, ("spec", "lane", "ff"), text)
    with pytest.raises(cpu_tally.TallyError, match="lane/ff"):
        cpu_tally.tally(folder)
    assert cpu_tally.main([str(folder)]) == 1


def test_a_folder_without_runs_fails(tmp_path):
    print("an empty sign-off folder")
    with pytest.raises(cpu_tally.TallyError, match="no run logs"):
        cpu_tally.tally(tmp_path)
