"""Bias bench: its decks and its measures."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import bias, runner, thermal  # noqa: E402
from benches.runner import BenchError  # noqa: E402

NETLISTS = [str(ROOT / "circuits" / "bias.spice"), str(ROOT / "circuits" / "decap.spice")]
# Sense units, unit loads and the six npn13G2 of the bias block
HBT_COUNT = 2 + sum(copies for _, copies in bias.DATA_LOAD + bias.CLOCK_LOAD) + 6

DECKS = {
    "operating point": lambda header: bias.operating_point_deck(header, NETLISTS)[0],
    "ripple": lambda header: bias.ripple_deck(header, NETLISTS),
    "vcc first": lambda header: bias.vcc_first_deck(header, NETLISTS),
    "vddl first": lambda header: bias.vddl_first_deck(header, NETLISTS),
}


@pytest.fixture
def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* corner\n.temp 27\n.param vdd=2.5\n.param vddl=1.2\n")
    return str(path)


def control_lines(text):
    return text.split(".control", 1)[1].split(".endc", 1)[0].split("\n")


@pytest.mark.parametrize("name", DECKS)
def test_every_deck_solves_its_heated_operating_point_before_its_analyses(name, header, tmp_path):
    print(f"{name}: heated_op ahead of every analysis, every npn13G2 in the rounds")
    text = DECKS[name](header)
    lines = [line.strip() for line in control_lines(text) if line.strip()]
    # The rounds skip the plain Newton solve, which fails on these decks.
    assert lines[:2] == [runner.GMIN_FIRST, "heated_op"]
    assert any(line.split()[0] in ("ac", "tran") for line in lines)
    heated = thermal.heated(text, tmp_path, Path("/opt/pdk"))
    assert heated.count("alter @q.") == HBT_COUNT
    assert ".param hbt_selft=0" in heated
    # The analyses follow the last round.
    body = heated.split(".control", 1)[1]
    last_op = body.rindex("\nop\n")
    assert all(body.index(word) > last_op for word in ("\nac ", "\ntran ") if word in body)


@pytest.mark.parametrize("name", ["vcc first", "vddl first"])
def test_power_up_rounds_solve_powered_and_the_transient_starts_from_zero(name, header):
    print(f"{name}: each rail and en solves at its powered level and starts at 0 V")
    text = DECKS[name](header)
    rows = {line.split()[0]: line for line in text.splitlines()
            if line.split() and line.split()[0] in ("Vcc", "Vvddl", "Ven")}
    assert rows["Vcc"].split()[3:5] == ["dc", "{vdd}"]
    assert rows["Vvddl"].split()[3:5] == ["dc", "{vddl}"]
    assert rows["Ven"].split()[3:5] == ["dc", "{vddl}"]
    for row in rows.values():
        assert row.split("pwl(", 1)[1].startswith("0 0 ")


def test_settle_time_is_the_last_exit_from_the_band():
    print("a step that rings out of its 1% band last at 30 ns settles in 20 ns from 10 ns")
    time = [k * 1e-9 for k in range(60)]
    current = [0.0 if t < 10e-9 else 1.0 for t in time]
    current[30] = 1.02
    assert bias.settle_time(time, current, 1.0, 10e-9) == pytest.approx(20e-9)
    # A sample before the start does not count.
    current[5] = 5.0
    assert bias.settle_time(time, current, 1.0, 10e-9) == pytest.approx(20e-9)


def test_rise_time_reads_10_to_90_percent_of_a_ramp():
    print("a 100 ns linear ramp from 5 us rises from 10 to 90% in 80 ns")
    time = [5e-6 + k * 1e-9 for k in range(-50, 300)]
    values = [min(max((t - 5e-6) / 100e-9, 0.0), 1.0) * 5e-4 for t in time]
    assert bias.rise_time(time, values, 5e-4, 5e-6, 7.5e-6) == pytest.approx(80e-9, abs=1.5e-9)
    # A ramp twice as slow reads twice as long.
    slow = [min(max((t - 5e-6) / 200e-9, 0.0), 1.0) * 5e-4 for t in time]
    assert bias.rise_time(time, slow, 5e-4, 5e-6, 7.5e-6) == pytest.approx(160e-9, abs=1.5e-9)


def test_rise_time_fails_when_the_current_never_comes_up():
    print("a unit current that stays at 0 has no rise time")
    time = [k * 1e-9 for k in range(100)]
    with pytest.raises(BenchError, match="never reaches"):
        bias.rise_time(time, [0.0] * 100, 5e-4, 0.0, 100e-9)


def test_first_at_fails_past_the_end():
    print("a reading after the last sample fails")
    assert bias.first_at([0.0, 1.0, 2.0], [3.0, 4.0, 5.0], 0.5) == 4.0
    with pytest.raises(BenchError, match="no sample"):
        bias.first_at([0.0, 1.0], [3.0, 4.0], 2.0)


@pytest.mark.parametrize("gate, drain, worst", [
    ([0.2, 1.2], [1.3, -0.1], 1.3),
    ([1.3, -0.1], [0.2, 1.2], 1.3),
    ([1.2, 0.0], [-0.3, 0.0], 1.5),
    ([-0.3, 0.0], [1.2, 0.0], 1.5),
])
def test_lv_worst_takes_each_terminal_and_their_difference(gate, drain, worst):
    print(f"gate {gate}, drain {drain}: worst pair {worst} V")
    assert bias.lv_worst({"lv_gate": gate, "lv_drain": drain}) == pytest.approx(worst)


def test_read_prints_needs_every_name():
    print("a print with one name missing or garbled fails")
    log = "i(vsense_data) = 5.05e-04\nmag(v(ib)) = 6.6\n"
    assert bias.read_prints(log, ["i(vsense_data)", "mag(v(ib))"])["mag(v(ib))"] == 6.6
    with pytest.raises(BenchError, match="missing measure"):
        bias.read_prints(log, ["i(vsense_data)", "mag(v(ibclk))"])
    with pytest.raises(BenchError, match="missing measure"):
        bias.read_prints("mag(v(ib)) = nonsense\n", ["mag(v(ib))"])


def test_read_table_reads_wrdata_columns_and_fails_on_missing_or_empty(tmp_path):
    print("wrdata pairs of time and value, then a missing and an empty file")
    (tmp_path / "run.txt").write_text(" 0.0 1.0 0.0 2.0\n 1e-9 3.0 1e-9 4.0\n")
    table = bias.read_table(str(tmp_path), "run.txt", ["a", "b"])
    assert table["time"] == [0.0, 1e-9]
    assert table["a"] == [1.0, 3.0] and table["b"] == [2.0, 4.0]
    with pytest.raises(BenchError, match="missing data"):
        bias.read_table(str(tmp_path), "absent.txt", ["a"])
    (tmp_path / "empty.txt").write_text("garbled\n")
    with pytest.raises(BenchError, match="empty data"):
        bias.read_table(str(tmp_path), "empty.txt", ["a"])
