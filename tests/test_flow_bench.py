"""Flow bench: the parsers of the stock flow's reports."""

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"
REPORT_NAMES = {"route_drc.rpt": "5_route_drc.rpt", "antenna.rpt": "drt_antennas.log",
                "klayout_drc.lyrdb": "6_drc.lyrdb", "corner_slack.rpt": "6_corner_slack.rpt"}


def case(name):
    return (CASES / name).read_text()


def work_folder(tmp_path, leave_out=None):
    """A flow work folder holding the test cases under the flow's report names."""
    reports = tmp_path / "reports" / flow.DESIGN
    reports.mkdir(parents=True)
    for source, target in REPORT_NAMES.items():
        if source != leave_out:
            shutil.copy(CASES / source, reports / target)
    return tmp_path


def test_corner_slack_known_answer_picks_the_worse_of_setup_and_hold():
    print("slow: setup -0.2731 against hold 0.0412; fast: setup 3.1050 against hold -0.0127,")
    print("each the worst of its groups")
    slacks = flow.corner_slacks(case("corner_slack.rpt"))
    assert slacks == {"slow": (-0.2731, 0.0412), "fast": (3.1050, -0.0127)}
    assert flow.worst_slack(*slacks["slow"]) == -0.2731
    assert flow.worst_slack(*slacks["fast"]) == -0.0127


@pytest.mark.parametrize("setup, hold, worst", [(0.5, 0.2, 0.2), (0.2, 0.5, 0.2),
                                                (-0.3, 0.1, -0.3), (0.1, -0.3, -0.3)])
def test_the_worse_slack_is_picked_in_both_orders(setup, hold, worst):
    print(f"setup {setup}, hold {hold}: worst {worst}")
    assert flow.worst_slack(setup, hold) == worst


def test_corners_and_groups_are_read_in_either_order():
    print("the fast corner written ahead of the slow one, and the slow setup groups reversed")
    text = case("corner_slack.rpt")
    head, rest = text.split("corner slow path delay max\n", 1)
    slow, fast = rest.split("corner fast path delay max\n", 1)
    table, slow_min = slow.split("corner slow path delay min\n", 1)
    lines = table.splitlines()
    table = "\n".join(lines[:2] + lines[2:5][::-1]) + "\n\n"
    swapped = (head + "corner fast path delay max\n" + fast + "corner slow path delay max\n"
               + table + "corner slow path delay min\n" + slow_min)
    slacks = flow.corner_slacks(swapped)
    assert slacks["slow"] == (-0.2731, 0.0412)
    assert slacks["fast"] == (3.1050, -0.0127)


@pytest.mark.parametrize("change", [
    ("clock                                   0.0412\n", ""),                                  # one slow hold group gone
    ("corner fast path delay min", "corner typical path delay min"),   # fast hold missing
    ("clock                                   3.1050", "clock  fast"),                          # unreadable number
    ("clock                                   3.1050", "clock  nan"),                           # not a number
    (" time 1ns", " time 1ps"),                                         # other time unit
    (" time 1ns\n", ""),                                                # no unit
    ("clock                                  -0.2731", "clock -0.2731 (VIOLATED)"),
    ("corner slow path delay max\n", "corner slow path delay max\nNo paths found.\n"),
    ("corner fast path delay min\n", "corner slow path delay max\n"),  # a section twice
])
def test_a_garbled_corner_slack_report_fails(change):
    old, new = change
    print(f"corner slack report with {old!r} made {new!r}")
    text = case("corner_slack.rpt")
    assert old in text
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(text.replace(old, new, 1))


def test_a_section_without_groups_fails():
    print("the fast corner's hold table with no group under it")
    text = case("corner_slack.rpt")
    head, tail = text.split("corner fast path delay min\n")
    with pytest.raises(flow.FlowError, match="no min slack for the fast corner"):
        flow.corner_slacks(head + "corner fast path delay min\n" + "\n".join(tail.splitlines()[:2]) + "\n")


def test_route_drc_known_answer_and_an_empty_report():
    print("three violations in the case, none in an empty report")
    assert flow.route_violations(case("route_drc.rpt")) == 3
    assert flow.route_violations("") == 0


@pytest.mark.parametrize("text", ["Short at 120.48, 88.2\n",
                                  "\tsrcs: net:_04512_\n",
                                  "violation type: Short\nnot a violation line\n"])
def test_a_garbled_route_drc_report_fails(text):
    print(f"route DRC report {text!r}")
    with pytest.raises(flow.FlowError):
        flow.route_violations(text)


def test_antenna_known_answer_and_an_empty_report():
    print("two nets in the case, none in an empty report")
    assert flow.antenna_violations(case("antenna.rpt")) == 2
    assert flow.antenna_violations("") == 0


@pytest.mark.parametrize("text", ["  _3120_/A (sg13g2_nand2_1)\n", "Antenna ratio exceeded\n",
                                  "Net _0412_\nMetal3 PAR 612.40\n",
                                  "Net _0412_\n  PAR: 1\nFound 3 net violations.\n"])
def test_a_garbled_antenna_report_fails(text):
    print(f"antenna report {text!r}")
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(text)


def test_klayout_drc_known_answer_and_a_clean_database():
    print("two items in the case; the same database without items")
    text = case("klayout_drc.lyrdb")
    assert flow.klayout_violations(text) == 2
    start, end = text.index("<items>"), text.index("</items>") + len("</items>")
    assert flow.klayout_violations(text[:start] + "<items/>" + text[end:]) == 0


@pytest.mark.parametrize("change", [("</report-database>", ""), ("<items>", "<list>"),
                                    ("report-database>", "report>"),
                                    ("<category>'V1.a'</category>", "")])
def test_a_garbled_klayout_database_fails(change):
    old, new = change
    print(f"KLayout database with {old!r} made {new!r}")
    text = case("klayout_drc.lyrdb")
    with pytest.raises(flow.FlowError):
        flow.klayout_violations(text.replace(old, new))


def test_figures_sum_the_violations_and_take_each_corner_worst(tmp_path):
    print("3 router, 2 antenna and 2 KLayout violations; slow -0.2731, fast -0.0127")
    result, notes = flow.figures(work_folder(tmp_path))
    assert result == {"violations": 7, "slow_slack_ns": -0.2731, "fast_slack_ns": -0.0127}
    assert any("router DRC 3, antenna 2, KLayout DRC 2" in note for note in notes)


@pytest.mark.parametrize("missing", sorted(REPORT_NAMES))
def test_a_missing_report_fails_the_bench(tmp_path, capsys, missing):
    print(f"work folder without {REPORT_NAMES[missing]}")
    work = work_folder(tmp_path / "run" / "flow_work", leave_out=missing)
    with pytest.raises(flow.FlowError, match="missing report"):
        flow.figures(work)
    assert flow.main(["--out", str(tmp_path / "run"), "--reports-only"]) == 1
    out = capsys.readouterr().out
    assert "FAILED" in out and "violations =" not in out


def test_the_bench_prints_its_figures(tmp_path, capsys):
    print("reports only: the figures as name = value, then the CPU seconds")
    work_folder(tmp_path / "run" / "flow_work")
    assert flow.main(["--out", str(tmp_path / "run"), "--reports-only"]) == 0
    out = capsys.readouterr().out
    assert "violations = 7\n" in out
    assert "slow_slack_ns = -0.2731\n" in out
    assert "fast_slack_ns = -0.0127\n" in out
    assert "cpu_seconds = " in out
