"""Power sequencing bench: its decks and the worst over both orders."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import limits  # noqa: E402
import powerseq  # noqa: E402
import thermal  # noqa: E402

CELLS = ["rx_term", "iir", "iir_delay", "sbuf", "slicer", "clk_buf", "bias", "bias_local", "decap"]


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    """The cells as signoff hands them to the bench, one file."""
    folder = tmp_path_factory.mktemp("cells")
    path = folder / "cells.spice"
    path.write_text("\n".join((ROOT / "circuits" / f"{cell}.spice").read_text() for cell in CELLS))
    return path


@pytest.fixture(scope="module")
def front_end(netlist):
    return powerseq.front_end(netlist)


def source(text, name):
    """The instance line of a source in a deck."""
    return next(line for line in text.splitlines() if line.split() and line.split()[0] == name)


def pwl_points(line):
    words = line.split("pwl(", 1)[1].rstrip(")").split()
    return [(float(t), float(value)) for t, value in zip(words[0::2], words[1::2])]


def alter_points(text, name):
    """The points that a deck's alter line gives one source."""
    line = next(line for line in text.splitlines() if line.startswith(f"alter @{name}[pwl] = "))
    inside = line.split("=", 1)[1].strip()
    assert inside.startswith("[ ") and inside.endswith(" ]"), line
    words = inside[1:-1].split()
    return [(float(t), float(value)) for t, value in zip(words[0::2], words[1::2])]


def as_numbers(points):
    return [(float(f"{t:.6g}"), float(value)) for t, value in points]


def test_rounds_solve_powered_and_each_order_starts_from_zero_rails(netlist, front_end):
    print("rails and en at their powered dc levels, each order's PWL from 0 V at time 0")
    ports = front_end[0]
    text = powerseq.deck_text("header.spice", netlist, ports, [])
    for name, scaled, level in (("vboard_ramp", "eboard", "{vdd}"), ("vlow_ramp", "elow", "{vddl}"),
                                ("ven_ramp", "een", "{vddl}")):
        line = source(text, name)
        assert line.split()[3:5] == ["dc", "1"], line
        assert source(text, scaled).split()[3:6] == [line.split()[1], "0", level]
        for points in (pwl_points(line), alter_points(text, name)):
            assert points[0] == (0.0, 0.0)
            assert [t for t, _ in points] == sorted({t for t, _ in points}), line
            assert points[-1][1] == 1.0
    # Quiet, AC-coupled data and clock: zero differential, common mode from the front end.
    for name in ("vtxp", "vtxn", "vckp", "vckn"):
        assert source(text, name).split()[3] == "0"
    control = text.split(".control", 1)[1].split(".endc", 1)[0].splitlines()
    assert control.count("heated_op") == 1
    transients = [k for k, line in enumerate(control) if line.startswith("tran ")]
    writes = [control.index(f"write {sequence}.raw") for sequence in powerseq.SEQUENCES]
    alters = [k for k, line in enumerate(control) if line.startswith("alter ")]
    assert control.index("heated_op") < transients[0] < writes[0] < min(alters)
    assert max(alters) < transients[1] < writes[1]


def test_each_order_runs_its_own_waveforms(netlist, front_end):
    print("vcc first in the sources, vddl first by alter, each equal to its order's points")
    text = powerseq.deck_text("header.spice", netlist, front_end[0], [])
    first = powerseq.waveforms("vcc_first")
    second = powerseq.waveforms("vddl_first")
    assert set(first) == set(second) == {"vboard_ramp", "vlow_ramp", "ven_ramp", "vmarks"}
    for name in first:
        assert pwl_points(source(text, name)) == as_numbers(first[name]), name
        assert alter_points(text, name) == as_numbers(second[name]), name
    # vcc leads in the first order and follows in the second; vddl the other way round.
    assert first["vboard_ramp"][-1][0] < first["vlow_ramp"][-1][0]
    assert second["vlow_ramp"][-1][0] < second["vboard_ramp"][-1][0]


def test_every_npn13g2_of_the_deck_takes_part_in_the_rounds(netlist, front_end, tmp_path):
    print("the heated deck's rounds alter every npn13G2, before both transients")
    ports, devices, npn, lv, floating = front_end
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.temp 27\n.param vdd=2.5\n.param vddl=1.2\n")
    text = powerseq.deck_text(header, netlist, ports, [])
    heated = thermal.heated(text, tmp_path, Path("/opt/pdk"))
    every = [device for device in limits.flatten(*limits.parse_netlist(
        "\n".join([netlist.read_text()] + [(ROOT / name).read_text() for name in powerseq.oppoint.INCLUDES]
                  + [text.split(".control")[0]]))) if device[1] == "npn13g2"]
    rounds = re.findall(r"^alter @q\.(\S+)\.qnpn13g2\[dtemp\]", heated, re.MULTILINE)
    assert len(rounds) == len(every)
    assert len(npn) < len(every)    # bench loads are heated too
    assert heated.index("\ntran ") > heated.rindex("\nop\n")


def test_en_follows_the_order_of_the_rails():
    print("vcc first: en low until the wake; vddl first: en rises with vddl")
    vcc_first = powerseq.en_points("vcc_first")
    assert {v for t, v in vcc_first if t <= powerseq.WAKE} == {0}
    vddl_first = powerseq.en_points("vddl_first")
    assert (powerseq.FIRST + powerseq.RAMP, 1) in vddl_first
    for points in (vcc_first, vddl_first):
        times = [t for t, _ in points]
        assert times == sorted(times)
        assert dict(points)[powerseq.IDLE + powerseq.EDGE] == 0
        assert points[-1] == (powerseq.AGAIN + powerseq.EDGE, 1)


def test_pwl_keeps_nanosecond_fractions_above_one_microsecond():
    print("times past 1 us keep their tenth of a nanosecond")
    text = powerseq.pwl([(1.0501e-6, 0), (2.0002e-6, 1)])
    assert [float(t) for t in text[4:-1].split()[0::2]] == [1.0501e-6, 2.0002e-6]


@pytest.fixture
def fake_runs(monkeypatch):
    """Each sequence's raw file read as a few points, with its figures chosen by the test."""
    chosen = {}

    def read_raw(path):
        sequence = Path(path).stem
        if sequence not in chosen:
            raise limits.LimitsError(f"missing raw file {path}")
        end = chosen[sequence]["end"]
        return {"time": np.array([0.0, end]), "sequence": sequence}

    def pick(figure):
        return lambda vectors, *rest: chosen[vectors["sequence"]][figure]

    monkeypatch.setattr(limits, "read_raw", read_raw)
    monkeypatch.setattr(limits, "held_mask", lambda *arguments: {})
    monkeypatch.setattr(limits, "lv_stress", pick("lv"))
    monkeypatch.setattr(limits, "floating_vce", pick("float"))
    monkeypatch.setattr(limits, "reverse_vbe", pick("reverse"))
    return chosen


def test_judge_takes_the_worst_of_both_orders_each_way_round(fake_runs, tmp_path):
    print("the larger of each figure wins whichever order it comes from")
    fake_runs["vcc_first"] = {"end": powerseq.END, "lv": (1.25, "xa"), "float": (0.7, "xb"),
                              "reverse": (0.4, "xc")}
    fake_runs["vddl_first"] = {"end": powerseq.END, "lv": (1.2, "xd"), "float": (0.9, "xe"),
                               "reverse": (0.45, "xf")}
    figures, notes = powerseq.judge(tmp_path, [], [], [], set())
    assert figures["lv_stress_v"] == 1.25
    assert figures["float_vce_v"] == 0.9
    assert figures["reverse_vbe_v"] == 0.45
    assert figures["lv_stress_vcc_first_v"] == 1.25 and figures["lv_stress_vddl_first_v"] == 1.2
    assert "float_vce_v on xe (vddl_first)" in notes
    # Swap the orders: the same worst values, now from the other order.
    fake_runs["vcc_first"], fake_runs["vddl_first"] = fake_runs["vddl_first"], fake_runs["vcc_first"]
    figures, notes = powerseq.judge(tmp_path, [], [], [], set())
    assert (figures["lv_stress_v"], figures["float_vce_v"], figures["reverse_vbe_v"]) == (1.25, 0.9, 0.45)
    assert "float_vce_v on xe (vcc_first)" in notes


def test_judge_fails_a_run_that_stopped_early_or_left_no_raw(fake_runs, tmp_path):
    print("a sequence that stopped before its end, then one with no raw file")
    fake_runs["vcc_first"] = {"end": powerseq.END, "lv": (1.2, "xa"), "float": (0.7, "xb"),
                              "reverse": (0.4, "xc")}
    fake_runs["vddl_first"] = dict(fake_runs["vcc_first"], end=powerseq.END / 2)
    with pytest.raises(limits.LimitsError, match="vddl_first stopped"):
        powerseq.judge(tmp_path, [], [], [], set())
    del fake_runs["vddl_first"]
    with pytest.raises(limits.LimitsError, match="missing raw"):
        powerseq.judge(tmp_path, [], [], [], set())


# Floating-to-held transitions seen at ff 100 C, tt and ss, the en edge itself, where a
# coarse step stopped the run, and the rest of the en fall
@pytest.mark.parametrize("sequence, inside", [
    ("vcc_first", [(powerseq.WAKE + 34e-9, 1e-9), (powerseq.WAKE + 59e-9, 1e-9),
                   (powerseq.AGAIN + 34e-9, 1e-9), (powerseq.AGAIN + 59e-9, 1e-9),
                   (powerseq.IDLE + 1.4e-9, 0.25e-9), (powerseq.IDLE + 4.6e-9, 0.25e-9),
                   (powerseq.IDLE + 12.5e-9, 1e-9)]),
    ("vddl_first", [(powerseq.AGAIN + 34e-9, 1e-9), (powerseq.AGAIN + 59e-9, 1e-9),
                    (powerseq.IDLE + 1.4e-9, 0.25e-9), (powerseq.IDLE + 4.6e-9, 0.25e-9),
                    (powerseq.IDLE + 12.5e-9, 1e-9)]),
])
def test_step_marks_cover_where_clock_line_bases_become_held(sequence, inside):
    print(f"{sequence}: 1 ns marks over the held transitions, 0.25 ns over the en edge")
    text = powerseq.pwl(powerseq.mark_points(sequence))
    times = [float(t) for t in text[4:-1].split()[0::2]]
    values = [float(v) for v in text[4:-1].split()[1::2]]
    assert times == sorted(times) and len(set(times)) == len(times)
    assert all(a != b for a, b in zip(values, values[1:]))
    for moment, step in inside:
        gaps = [b - a for a, b in zip(times, times[1:]) if a <= moment <= b]
        assert gaps and gaps[0] == pytest.approx(step), moment
    # Nothing between the power-up and the first window
    assert times[1] > powerseq.SECOND


def test_step_marks_join_windows_without_a_repeated_time():
    print("two windows that meet at one time give one mark there")
    windows = powerseq.IDLE_MARKS
    assert windows[0][1] == windows[1][0]
    times = [t for t, _ in powerseq.mark_points("vddl_first")]
    assert times.count(pytest.approx(powerseq.IDLE + windows[0][1], abs=1e-15)) == 1
