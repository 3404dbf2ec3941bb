"""Shared bench runner and the benches that run through it."""

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import bias, iir, lane, runner, slicer, taps  # noqa: E402
from benches.runner import BenchError  # noqa: E402

REPORT = """heated_mode = op1
heated_rounds = 2
heated_change_k = 0.0352744
heated_device = 0
"""
CLEAN_LOG = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
Warning: Model issue on line 233 :
""" + REPORT + """v(a) = 1.0
"""
TIMESTEP_LOG = "doAnalyses: TRAN:  Timestep too small; time = 1.5e-06, timestep = 1e-21\n"
OP_FAILED_LOG = """Warning: source stepping failed
Error: The operating point could not be simulated successfully.
doAnalyses: iteration limit reached
op simulation(s) aborted
"""

FAKE_NGSPICE = """#!{python}
import os, sys
# Stand-in for ngspice: print a given log, write the given outputs, exit with a given code.
print(open(os.environ["FAKE_LOG"]).read(), end="")
# Break a stdout line with a note on stderr, as a buffered ngspice does.
if os.environ.get("FAKE_NOTE"):
    sys.stdout.write("device xq 0.87 ")
    sys.stdout.flush()
    sys.stderr.write("Note: Starting dynamic gmin stepping\\n")
    sys.stderr.flush()
    sys.stdout.write("0.001\\n")
for name in os.environ.get("FAKE_WRITES", "").split():
    open(name, "w").write("0 0\\n")
sys.exit(int(os.environ.get("FAKE_EXIT", "0")))
"""

DECK = """* runner test
xq c b e 0 npn13G2 Nx=1 selft={hbt_selft}
r1 c 0 1k
.control
heated_op
.endc
.end
"""


@pytest.fixture
def ngspice(tmp_path, monkeypatch):
    """A fake ngspice first on PATH; returns a setter for its log, outputs and exit code."""
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(FAKE_NGSPICE.format(python=sys.executable))
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))

    def set_run(log, writes=(), exit_code=0, note=False):
        path = tmp_path / "fake.log"
        path.write_text(log)
        monkeypatch.setenv("FAKE_LOG", str(path))
        monkeypatch.setenv("FAKE_NOTE", "1" if note else "")
        monkeypatch.setenv("FAKE_WRITES", " ".join(writes))
        monkeypatch.setenv("FAKE_EXIT", str(exit_code))

    return set_run


def test_failure_lines_pick_errors_and_time_steps_only():
    print("two failing lines among notes and warnings")
    log = CLEAN_LOG + TIMESTEP_LOG + "Error: no such vector v(x)\n"
    assert runner.failure_lines(log) == [TIMESTEP_LOG.strip(), "Error: no such vector v(x)"]
    assert runner.failure_lines(CLEAN_LOG) == []
    assert runner.failure_lines("Warning: no convergence in step 3\n") != []
    assert runner.failure_lines("time step too small at 2 ns\n") != []


def test_clean_run_returns_its_log_with_one_thread_and_the_heated_op(tmp_path, ngspice):
    print("a clean run: log back, one thread, the deck as it ran with its rounds written out")
    ngspice(CLEAN_LOG, writes=["out.txt"])
    folder = tmp_path / "run"
    folder.mkdir()
    text = runner.run_deck(folder, "deck.cir", DECK, outputs=["out.txt"])
    assert "v(a) = 1.0" in text
    assert (folder / "deck.log").read_text() == text
    assert "set num_threads=1" in (folder / ".spiceinit").read_text()
    deck = (folder / "deck.cir").read_text()
    assert ".param hbt_selft=0" in deck and "heated_op" not in deck
    assert deck.count("alter @q.xq.qnpn13g2[dtemp] = thermal_rise[0]") == 1 and ".nodeset" not in deck
    # A deck without a transient keeps ngspice's plain Newton start everywhere.
    assert "noopiter" not in deck


def test_a_closing_transient_starts_with_gmin_stepping(tmp_path, ngspice):
    print("noopiter just ahead of the first transient after the last op, ac or noise of the"
          " control block, none where an operating point follows every transient, and none"
          " on a netlist element named run")
    ngspice(CLEAN_LOG, writes=["out.txt"])
    folder = tmp_path / "run"
    folder.mkdir()
    cases = (
        ("last.cir", DECK.replace("heated_op\n", "heated_op\ntran 1p 1n\nop\ntran 1p 2n\n"
                                                  "tran 1p 3n\n"), "tran 1p 2n"),
        ("run.cir", DECK.replace("r1 c 0 1k", "run c 0 1k\n.tran 1p 1n").replace(
            "heated_op\n", "noise v(c) vin dec 10 1 1e9\nheated_op\nRUN\n"), "RUN"),
        ("none.cir", DECK.replace("heated_op\n", "heated_op\ntran 1p 1n\nac dec 10 1 1e9\n"),
         None))
    for name, deck, first in cases:
        runner.run_deck(folder, name, deck, outputs=["out.txt"])
        lines = (folder / name).read_text().splitlines()
        if first is None:
            assert not any("noopiter" in line for line in lines)
            continue
        assert lines.count("option noopiter") == 1 and ".option noopiter" not in lines
        at = lines.index("option noopiter")
        assert lines[at + 1] == first and lines.index("setplot $thermal_solved") < at
        assert lines.index(".control") < at


def test_live_self_heating_is_asked_for_by_name(tmp_path, ngspice):
    print("live: selft=1 and a plain op; an unknown mode fails before ngspice runs")
    ngspice(CLEAN_LOG, writes=["out.txt"])
    folder = tmp_path / "run"
    folder.mkdir()
    runner.run_deck(folder, "deck.cir", DECK, outputs=["out.txt"], self_heating="live")
    deck = (folder / "deck.cir").read_text()
    assert ".param hbt_selft=1" in deck and "alter" not in deck
    with pytest.raises(BenchError, match="mode"):
        runner.run_deck(folder, "other.cir", DECK, self_heating="warm")
    assert not (folder / "other.log").exists()


def test_a_deck_without_heated_op_fails_before_it_runs(tmp_path, ngspice):
    print("an HBT deck whose control block solves with a plain op")
    ngspice(CLEAN_LOG, writes=["out.txt"])
    folder = tmp_path / "run"
    folder.mkdir()
    with pytest.raises(BenchError, match="heated operating point"):
        runner.run_deck(folder, "deck.cir", DECK.replace("heated_op", "op"))
    assert not (folder / "deck.log").exists()


def test_stderr_notes_do_not_split_stdout_lines(tmp_path, ngspice):
    print("a note on stderr in the middle of a stdout line goes after stdout")
    ngspice(CLEAN_LOG, note=True)
    folder = tmp_path / "run"
    folder.mkdir()
    lines = runner.run_deck(folder, "deck.cir", DECK).splitlines()
    assert "device xq 0.87 0.001" in lines
    assert lines[-1] == "Note: Starting dynamic gmin stepping"


ISOTHERMAL_DECK = """* isothermal seed
.param hbt_selft=0
xq c b e 0 npn13G2 Nx=1 selft={hbt_selft}
r1 c 0 1k
.control
op
print all > levels.txt
.endc
.end
"""


# Both ways of running a deck, each with its output named out.txt
RUNS = {"run_deck": lambda folder: runner.run_deck(folder, "deck.cir", DECK, outputs=["out.txt"]),
        "run_isothermal_deck": lambda folder: runner.run_isothermal_deck(
            folder, "levels.cir", ISOTHERMAL_DECK, outputs=["out.txt"])}


@pytest.mark.parametrize("run", sorted(RUNS))
@pytest.mark.parametrize("log, writes, exit_code, reason", [
    (TIMESTEP_LOG, ["out.txt"], 0, "Timestep too small"),
    (OP_FAILED_LOG, ["out.txt"], 0, "operating point could not"),
    (CLEAN_LOG, ["out.txt"], 1, "exited with 1"),
    (CLEAN_LOG, [], 0, "no output out.txt"),
])
def test_failed_runs_raise(tmp_path, ngspice, run, log, writes, exit_code, reason):
    print(f"failing run of {run}: {reason}")
    ngspice(log, writes=writes, exit_code=exit_code)
    folder = tmp_path / "run"
    folder.mkdir()
    with pytest.raises(BenchError, match=reason):
        RUNS[run](folder)




def test_isothermal_deck_runs_as_written_with_one_thread(tmp_path, ngspice):
    print("an isothermal seed deck runs unexpanded and returns its log")
    ngspice("v(a) = 1.0\n", writes=["levels.txt"])
    folder = tmp_path / "run"
    folder.mkdir()
    text = runner.run_isothermal_deck(folder, "levels.cir", ISOTHERMAL_DECK, outputs=["levels.txt"])
    assert "v(a) = 1.0" in text and (folder / "levels.log").read_text() == text
    assert (folder / "levels.cir").read_text() == ISOTHERMAL_DECK
    assert "set num_threads=1" in (folder / ".spiceinit").read_text()


@pytest.mark.parametrize("text, reason", [
    (ISOTHERMAL_DECK.replace(".param hbt_selft=0\n", ""), "hbt_selft=0"),
    (ISOTHERMAL_DECK.replace(".param hbt_selft=0", ".param hbt_selft=1"), "hbt_selft=0"),
    (ISOTHERMAL_DECK.replace("op\n", "heated_op\n"), "heated operating point"),
])
def test_isothermal_deck_refuses_heat_before_it_runs(tmp_path, ngspice, text, reason):
    print(f"refused before running: {reason}")
    ngspice("v(a) = 1.0\n", writes=["levels.txt"])
    folder = tmp_path / "run"
    folder.mkdir()
    with pytest.raises(BenchError, match=reason):
        runner.run_isothermal_deck(folder, "levels.cir", text, outputs=["levels.txt"])
    assert not (folder / "levels.log").exists()


def test_an_output_left_by_an_earlier_run_does_not_count(tmp_path, ngspice):
    print("a stale output is removed before the run")
    ngspice(CLEAN_LOG)
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "out.txt").write_text("stale\n")
    with pytest.raises(BenchError, match="no output"):
        runner.run_deck(folder, "deck.cir", DECK, outputs=["out.txt"])


def lane_codes():
    codes = {"ff": 16, "fb": 8, "trim": 5, "clock_delay_ps": 30}
    codes.update({f"threshold{k}": 0 for k in range(lane.SLICERS)})
    return codes


def run_iir(folder):
    (folder / "trim.cir").write_text(DECK)
    iir.run_deck(folder, "trim", ["op"])


def run_slicer(folder):
    slicer.run_ngspice(folder, "tran.sp", DECK, [])


def run_bias(folder):
    bias.run_deck(folder, "bias_op", DECK)


def run_lane(folder):
    (folder / "header.spice").write_text("* header\n")
    (folder / "cells.spice").write_text("* cells\n")
    deck = lane.deck_text(folder / "header.spice", folder / "cells.spice", lane_codes(), None,
                          1e-9, operating_point=True)
    runner.run_deck(folder, "lane_op.sp", deck)


def run_taps(folder):
    (folder / "header.spice").write_text("* header\n")
    (folder / "cells.spice").write_text("* cells\n")
    for name in ("txp.spice", "txn.spice"):
        (folder / name).write_text("* source\n")
    taps.run_case(folder, folder / "header.spice", folder / "cells.spice", 16, 8, 5, 1.7, None, 1e-9)


@pytest.mark.parametrize("bench", [run_iir, run_slicer, run_bias, run_lane, run_taps],
                         ids=["iir", "slicer", "bias", "lane", "taps"])
def test_every_bench_fails_a_time_step_through_the_shared_rule(tmp_path, ngspice, bench):
    print(f"{bench.__name__}: ngspice exits 0 but its log holds a time step too small")
    ngspice(TIMESTEP_LOG, writes=["eye.txt"])
    folder = tmp_path / "run"
    folder.mkdir()
    with pytest.raises(BenchError, match="Timestep too small"):
        bench(folder)
    # Taps runs each case in a folder of its own.
    assert "set num_threads=1" in next(folder.rglob(".spiceinit")).read_text()


def test_iir_wrdata_files_are_outputs():
    print("the iir bench asks the runner for every file its wrdata lines write")
    control = ["op", "wrdata ac_open.txt v(yp,yn)", "destroy all", "wrdata ramp_main.txt v(inp,inn)"]
    assert iir.output_files(control) == ["ac_open.txt", "ramp_main.txt"]


def test_iir_finds_every_npn_through_the_delay_stages():
    print("npn13G2 paths and nodes of the measured blocks, the delay stages included")
    text = "".join((ROOT / "circuits" / f"{cell}.spice").read_text().lower()
                   for cell in ("rx_term", "iir", "iir_delay", "sbuf", "bias", "bias_local"))
    devices = {path: (collector, emitter) for path, collector, emitter in iir.npn_devices(text)}
    # rx_term 1, sbuf 4, iir 74, iir_delay 32 of which 28 in the seven delay stages
    assert len(devices) == 111
    assert sum(path.startswith("xdelay.xdelay") and path.count(".") == 2 for path in devices) == 28
    assert devices["xdelay.xdelay3.xpair_p"] == ("xdelay.delay3_n", "xdelay.xdelay3.emitter_p")
    assert devices["xdelay.xdelay1.xpair_n"] == ("xdelay.delay1_p", "xdelay.xdelay1.emitter_n")
    assert devices["xdelay.xdelay8_n"] == ("yp", "xdelay.delay8_en")
    assert devices["xiir.xfb0_p"] == ("tapp", "xiir.fb0_ep")
    assert devices["xsbuf0.xpair_p"] == ("s0n", "xsbuf0.emitter_p")
    assert devices["xterm.xfollower"] == ("vcc_term", "vcm")
    assert not any(path.startswith(("xsbuf1.", "xbias.")) for path in devices)


def test_iir_refuses_a_netlist_without_its_blocks(tmp_path):
    print("a netlist without the iir subcircuit must fail")
    path = tmp_path / "cells.spice"
    path.write_text(".subckt rx_term inp inn vcm en vcc gnd\n.ends rx_term\n")
    with pytest.raises(BenchError, match="no subckt"):
        iir.netlist_files([str(path)])


def test_benches_share_one_unit_interval():
    print("62.5 ps and the 125 ps clock from the runner")
    assert runner.UNIT_INTERVAL == pytest.approx(62.5e-12)
    assert runner.CLOCK_PERIOD == pytest.approx(125e-12)
    assert slicer.PERIOD == runner.CLOCK_PERIOD
    assert iir.UNIT_INTERVAL_PS == pytest.approx(62.5)
    assert not hasattr(lane, "UI") and not hasattr(lane, "SPICEINIT")


def test_a_failed_operating_point_is_not_run_again(tmp_path, ngspice):
    print("no operating point: the bench fails, and the deck and log stay as they ran")
    ngspice(OP_FAILED_LOG, writes=["out.txt"], exit_code=1)
    folder = tmp_path / "run"
    folder.mkdir()
    with pytest.raises(BenchError, match="could not be simulated"):
        runner.run_deck(folder, "deck.cir", DECK, outputs=["out.txt"])
    assert "could not be simulated" in (folder / "deck.log").read_text()
    assert ".nodeset" not in (folder / "deck.cir").read_text()
    assert sorted(path.name for path in folder.iterdir()) == [".spiceinit", "deck.cir", "deck.log",
                                                               "out.txt"]


@pytest.mark.parametrize("script", ["iir", "slicer", "bias", "lane", "taps", "blocks",
                                    "operating_point", "oppoint", "powerseq", "crossed_corners"])
def test_every_bench_script_starts(script):
    print(f"benches/{script}.py --help from the project root, as signoff starts it")
    import subprocess
    result = subprocess.run([sys.executable, f"benches/{script}.py", "--help"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr[-500:]


# Heated modes (design review R31)

PATHS = ["xleft", "xright"]


@pytest.mark.parametrize("lines, reason", [
    (["heated_failed = 0"], "the isothermal solve of its heated rounds failed"),
    (["heated_rounds = 1", "heated_failed = 2"], "the solve after round 2 of its heated rounds failed"),
    (["heated_rounds = 2", "heated_change_k = 0.03"], "0 heated_device lines"),
    (REPORT.splitlines()[1:] + ["heated_rounds = 2"], "2 heated_rounds lines"),
    (["heated_rounds = 2", "heated_change_k = warm", "heated_device = 0"], "unreadable heated_change_k"),
    (["heated_rounds = 2", "heated_change_k = nan", "heated_device = 0"], "not a number of kelvin"),
    (["heated_rounds = 2", "heated_change_k = 0.03", "heated_device = 2"], "not one of its 2"),
    (["heated_rounds = 2", "heated_change_k = 0.2", "heated_device = 1"], "moved xright by 0.2 K"),
    (["heated_rounds = 2", "heated_change_k = 0.2", "heated_device = 0"], "moved xleft by 0.2 K"),
])
def test_a_failed_or_unsettled_mode_is_named(lines, reason):
    print(f"heated report: {reason}")
    assert reason in runner.heated_report(lines, PATHS)


def test_a_settled_mode_passes_at_the_bound_and_fails_above_it():
    print("0.1 K passes, 0.1001 K fails, a factor of 2 below passes")
    bound = runner.HEATED_CHANGE_BOUND
    for change, passes in ((bound, True), (bound * 1.001, False), (bound / 2, True), (bound * 2, False),
                           (0, True)):
        lines = ["heated_rounds = 2", f"heated_change_k = {change:g}", "heated_device = 1"]
        assert (runner.heated_report(lines, PATHS) is None) == passes


def test_failure_lines_belong_to_the_mode_that_printed_them():
    print("stdout and stderr sections: a mode's error is its own, one before every mode the deck's")
    stdout = ("Circuit: * modes\nheated_mode = first\n" + REPORT.split("\n", 1)[1] +
              "heated_mode = second\nheated_failed = 0\n")
    stderr = ("Error: unknown parameter\nheated_mode = first\nNote: gmin stepping\n"
              "heated_mode = second\nError: The operating point could not be simulated\n")
    sections = runner.mode_sections(stdout + runner.STDERR_LINE + "\n" + stderr)
    assert sections[""] == ["Circuit: * modes", "Error: unknown parameter"]
    assert sections["first"][-1] == "Note: gmin stepping"
    expansion = thermal_expansion(["first", "second"])
    failed, problems = runner.judged(stdout, stderr, expansion)
    assert list(failed) == ["second"] and problems == ["Error: unknown parameter"]
    assert failed["second"] == ["the isothermal solve of its heated rounds failed",
                                "Error: The operating point could not be simulated"]
    # A mode that the log never reached fails too, unless it sits in an if or a loop.
    failed, _ = runner.judged(stdout, stderr, thermal_expansion(["first", "second", "third"]))
    assert failed["third"] == ["the log never reached it"]
    failed, _ = runner.judged(stdout, stderr, thermal_expansion(["first", "second", "third"],
                                                                {"third"}))
    assert "third" not in failed


def test_a_mode_in_a_loop_is_judged_on_every_run():
    print("a heated_op that ran twice: its second report is unsettled")
    stdout = ("heated_mode = again\n" + REPORT.split("\n", 1)[1] + "heated_mode = again\n" +
              REPORT.split("\n", 1)[1].replace("0.0352744", "0.25"))
    failed, _ = runner.judged(stdout, "", thermal_expansion(["again"], {"again"}))
    assert failed == {"again": ["its last round moved xleft by 0.25 K, above the bound of 0.1 K"]}
    failed, _ = runner.judged(stdout.replace("0.25", "0.05"), "", thermal_expansion(["again"]))
    assert failed == {}


def thermal_expansion(labels, optional=frozenset()):
    from benches import thermal
    return thermal.Expansion("", PATHS, labels, set(optional))


def modes_deck(*replacements):
    """The three-mode case deck with the kit's HBT models, after the given replacements."""
    title, body = (ROOT / "tests" / "cases" / "heated_modes.cir").read_text().split("\n", 1)
    models = runner.kit_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerHBT.lib"
    for old, new in replacements:
        assert old in body, old
        body = body.replace(old, new)
    return f"{title}\n.lib {models} hbt_typ\n{body}"


def printed_outputs(lines):
    """Output difference of the case deck, from its print line."""
    values = {}
    for line in lines:
        name, equals, value = line.partition(" = ")
        if equals and name.strip() in ("v(out_p)", "v(out_n)"):
            values[name.strip()] = float(value)
    if len(values) != 2:
        raise BenchError(f"the mode printed {len(values)} outputs, not two")
    return values["v(out_p)"] - values["v(out_n)"]


def test_a_failed_solve_ends_its_mode_and_the_others_print(tmp_path, capsys):
    print("ngspice: the impossible mode is named and fails the bench; the balanced and apart"
          " modes print their figures, apart as it solves alone")
    folder = tmp_path / "run"
    folder.mkdir()

    def judge(mode, lines):
        figure = printed_outputs(lines)
        print(f"{mode}: output {figure * 1e3:.3f} mV", flush=True)
        return figure

    with pytest.raises(BenchError) as failure:
        runner.run_modes(folder, "modes.cir", modes_deck(), ["balanced", "impossible", "apart"],
                         judge)
    message = str(failure.value)
    assert "mode impossible: the isothermal solve of its heated rounds failed" in message
    assert "mode balanced" not in message and "mode apart" not in message
    shown = capsys.readouterr().out
    assert "balanced: output 0.000 mV" in shown and "impossible:" not in shown
    apart = float(shown.split("apart: output ")[1].split()[0])
    # The apart mode alone, in a fresh deck: the same figure, so no NaN or stale temperature
    # reached it.
    alone = tmp_path / "alone"
    alone.mkdir()
    deck = modes_deck(("heated_op balanced\nprint v(out_p) v(out_n)\n", ""),
                      ("alter vimpossible dc = 1\nheated_op impossible\nprint v(out_p) v(out_n)\n", ""))
    results = runner.run_modes(alone, "alone.cir", deck, ["apart"], judge)
    assert apart > 100 and results["apart"] * 1e3 == pytest.approx(apart, abs=0.01)


@pytest.mark.parametrize("hot, source", [("xleft", "vin"), ("xright", "vref")])
def test_an_unsettled_mode_names_its_hottest_device(tmp_path, monkeypatch, hot, source):
    print(f"ngspice: no rounds, so the isothermal rises are left; {hot} is hot")
    from benches import thermal
    monkeypatch.setattr(thermal, "MAX_ROUNDS", 0)
    folder = tmp_path / "run"
    folder.mkdir()
    deck = modes_deck(("alter vimpossible dc = 1\nheated_op impossible\nprint v(out_p) v(out_n)\n", ""),
                      ("alter vin dc = 0.95", f"alter {source} dc = 0.95"))
    with pytest.raises(runner.HeatedModeError) as failure:
        runner.run_deck(folder, "unsettled.cir", deck)
    assert list(failure.value.failed) == ["balanced", "apart"]
    assert f"moved {hot} by" in failure.value.failed["apart"][0]
    assert failure.value.problems == []
