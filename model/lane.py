"""Model build and harness client."""

import hashlib
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np

from model.parameters import TAP_BITS, UNIT_INTERVAL_PS

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = ("model/delquar_lane.sv", "model/delquar_model_top.sv")
HARNESS = "model/harness.cpp"
VERILATOR = os.environ.get("VERILATOR", "verilator")
BUILD_JOBS = 2
CLOCK_PERIOD_PS = 2 * UNIT_INTERVAL_PS
WORD_SYMBOLS = 128

# Registers
CONTROL, STATUS, TAPS, PRESET, TRIM, ERROR_LEVEL = 0x00, 0x01, 0x02, 0x03, 0x04, 0x05
APPLIED_DAC, OFFSET_CODE, LEVEL_CENTRE, LEVEL_SPAN = 0x08, 0x10, 0x18, 0x19
PRBS_ERRORS, SETTLE_WORDS, DRAIN_WORDS, TIMEOUT_SCALE = 0x1A, 0x1B, 0x1C, 0x1D
FEEDBACK_LIMIT, SEARCH_FIGURE, SEARCH_CODES, LEVEL_BASE = 0x27, 0x2E, 0x2F, 0x30
FEEDBACK_LIMIT_RESET = 31
LEVELS = 4                     # upper outer, upper inner, lower inner, lower outer
RAIL_FAILURE, SEARCH_TIMEOUT = 6, 7
TRAIN, IDLE, ADAPT = 1, 2, 4
READY, PRBS_LOCKED = 1 << 8, 1 << 9

STATE_NAMES = {0: "reset", 1: "bias settle", 2: "offset trim", 3: "level tracking", 4: "tap adaptation",
               5: "prbs lock", 6: "ready", 7: "idle", 8: "wake", 15: "failed"}
FAILURE_NAMES = {0: "none", 1: "settle time-out", 2: "offset trim found no crossing",
                 3: "level tracking time-out", 4: "tap adaptation time-out", 5: "prbs lock time-out",
                 6: "tap on a rail it did not choose", 7: "tap search time-out"}


class LaneError(RuntimeError):
    """A model build or run that failed."""


class BuildError(LaneError):
    """A model build that failed."""


def logic_sources(root):
    """Return the logic's SystemVerilog sources, the line table first."""
    folder = Path(root) / "logic"
    table = folder / "delquar_lines.sv"
    if not table.is_file():
        raise BuildError(f"{table} is missing")
    others = sorted(path for path in folder.glob("*.sv") if path != table)
    if not any(path.name == "delquar_logic.sv" for path in others):
        raise BuildError(f"{folder / 'delquar_logic.sv'} is missing")
    return [table] + others


def sources(root):
    root = Path(root)
    files = logic_sources(root) + [root / name for name in MODEL_SOURCES] + [root / HARNESS]
    for path in files:
        if not path.is_file():
            raise BuildError(f"{path} is missing")
    return files


def verilator_version():
    try:
        result = subprocess.run([VERILATOR, "--version"], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise BuildError(f"verilator can't run: {error}") from None
    return result.stdout.strip()


def build(root=ROOT, say=print):
    """Build the harness once for its sources' content, return the binary's path."""
    root = Path(root)
    files = sources(root)
    digest = hashlib.sha256(verilator_version().encode())
    for path in files:
        digest.update(path.name.encode())
        digest.update(path.read_bytes())
    folder = root / "build" / "model" / digest.hexdigest()[:16]
    binary = folder / "harness"
    if binary.is_file():
        say(f"model build {folder.name} is cached")
        return binary

    # Build beside the final folder, then move it in, so a half build is never used
    scratch = folder.with_name(folder.name + f".{os.getpid()}")
    shutil.rmtree(scratch, ignore_errors=True)
    scratch.mkdir(parents=True)
    command = [
        VERILATOR, "--cc", "--exe", "--build", "-j", str(BUILD_JOBS), "-O3",
        "--top-module", "delquar_model_top", "-Wno-fatal", "-Wno-lint", "-Wno-style",
        "--Mdir", str(scratch), "-o", "harness", "-CFLAGS", "-O2",
        "-MAKEFLAGS", "OPT_FAST=-O2 OPT_SLOW=-O1",
    ] + [str(path) for path in files]
    say(f"model build {folder.name}: verilating {len(files)} sources")
    with open(scratch / "build.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, cwd=scratch)
    if result.returncode != 0 or not (scratch / "harness").is_file():
        tail = (scratch / "build.log").read_text(errors="replace").splitlines()[-30:]
        raise BuildError("model build failed:\n" + "\n".join(tail))
    # Keep the binary and the log; the objects take over 100 MB a build
    for path in scratch.iterdir():
        if path.name not in ("harness", "build.log"):
            if path.is_dir():
                shutil.rmtree(path, ignore_errors=True)
            else:
                path.unlink()
    try:
        scratch.rename(folder)
    except OSError:
        # Another run built the same sources meanwhile
        shutil.rmtree(scratch, ignore_errors=True)
        if not binary.is_file():
            raise BuildError(f"model build {folder} is incomplete") from None
    say(f"model build {folder.name} done")
    return binary


def divider_state(seed):
    """Return the seeded start of the dividers, transmitter and noise."""
    rng = np.random.default_rng(seed)
    return {
        "frame_offset": 2 * int(rng.integers(32)),
        "pairing": int(rng.integers(2)),
        "prbs_skip": int(rng.integers(127)),
        "noise_seed": int(rng.integers(1, 2 ** 62)),
    }


def parameter_items(parameters):
    """Return the harness items of a parameter set, in its names."""
    items = {"main": parameters.main}
    for bit in range(TAP_BITS):
        items[f"feedforward_bit{bit}"] = parameters.feedforward_bits[bit]
        items[f"loop_bit{bit}"] = parameters.loop_bits[bit]
    items["sbuf0"], items["sbuf1"] = parameters.sbuf
    items["sample_delay_ps"] = np.array(parameters.sample_delay_ps)
    items["dac_gain_mv"] = parameters.dac_gain_mv
    items["dac_offset_mv"] = parameters.dac_offset_mv
    for name in ("noise_mv", "bias_settle_ns", "twin_offset_mv", "datapath_offset_mv", "summer_limit_mv"):
        items[name] = np.array([getattr(parameters, name)])
    items["loop_fit_code"] = np.array([parameters.loop_fit_code])
    items["loop_fit"] = np.asarray(parameters.loop_fit, dtype=float)
    return items


def signed_byte(value):
    return value - 256 if value & 0x80 else value


def signed_word(value):
    return value - 65536 if value & 0x8000 else value


class Lane:
    """One running model: the lane and the logic behind a command pipe."""

    def __init__(self, binary, parameters, seed, phase_ps, folder):
        self.parameters = parameters
        self.state = divider_state(seed)
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.log = open(self.folder / "harness.log", "w")
        self.process = subprocess.Popen([str(binary)], stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=self.log, text=True, bufsize=1)
        self.load(parameters)
        self.phase_ps = phase_ps
        state = self.state
        self.command(f"start {round(phase_ps * 1000)} {state['frame_offset']} {state['pairing']} "
                     f"{state['prbs_skip']} {state['noise_seed']}")

    def command(self, text, accept=("ok",)):
        """Send one command, return the reply's fields after its first word."""
        if self.process.poll() is not None:
            raise LaneError(f"harness ended with code {self.process.returncode} before {text.split()[0]!r}")
        self.process.stdin.write(text + "\n")
        self.process.stdin.flush()
        reply = self.process.stdout.readline().split()
        if not reply:
            self.process.wait()
            raise LaneError(f"harness gave no reply to {text.split()[0]!r} (code {self.process.returncode})")
        if reply[0] not in accept:
            raise LaneError(f"harness: {' '.join(reply)} (command {text[:60]!r})")
        return reply

    def load(self, parameters):
        for name, values in parameter_items(parameters).items():
            self.command(f"item {name} " + " ".join(f"{value:.12g}" for value in values))

    def refresh(self, parameters):
        """Hand the lane new parameters without a restart."""
        self.parameters = parameters
        self.load(parameters)
        self.command("refresh")

    def trace(self, path):
        self.command(f"trace {path}")

    def write(self, address, value):
        self.command(f"write {address} {value}")

    def read(self, address):
        return int(self.command(f"read {address}")[1])

    def run(self, cycles):
        """Run whole 125 MHz cycles, return the status."""
        return int(self.command(f"run {int(cycles)}")[1])

    def wait(self, mask, value, limit):
        """Run until status & mask == value or limit cycles; return (met, cycles, status)."""
        reply = self.command(f"wait {mask} {value} {int(limit)}", accept=("ok", "timeout"))
        return reply[0] == "ok", int(reply[1]), int(reply[2])

    def set_phase(self, phase_ps):
        self.phase_ps = phase_ps % CLOCK_PERIOD_PS
        self.command(f"phase {round(self.phase_ps * 1000)}")

    def record(self, on):
        self.command(f"record {1 if on else 0}")

    def compare(self, centre_ps):
        self.command(f"compare {centre_ps:.6f}")

    def errors(self):
        """Return (compared, errors, first compared ps, last error ps, phase-1 errors) since compare."""
        reply = self.command("errors")
        return int(reply[1]), int(reply[2]), float(reply[3]), float(reply[4]), int(reply[5])

    def mark(self):
        self.command("mark")

    def changes(self):
        """Return (code changes, first change cycle, mask of states seen, largest code step) since mark."""
        reply = self.command("changes")
        return int(reply[1]), int(reply[2]), int(reply[3]), int(reply[4])

    def levels(self):
        """Return the four tracked levels in DAC codes, upper outer first."""
        return [signed_word(self.read(LEVEL_BASE + level)) for level in range(LEVELS)]

    def codes(self):
        """Return the logic's outputs as a dict."""
        reply = [int(field) for field in self.command("codes")[1:]]
        return {"feedforward": reply[0], "feedback": reply[1], "trim": reply[2], "dac": reply[3:10],
                "calibrate": reply[10], "bias_enable": reply[11], "ready": reply[12], "status": reply[13]}

    def time(self):
        """Return (cycles, model time in ps)."""
        reply = self.command("time")
        return int(reply[1]), float(reply[2])

    def waveform(self, cycles, name="waveform"):
        """Return (times ps, phase-0 slicer input mV, {symbol index: value}) over some cycles."""
        samples = self.folder / f"{name}.txt"
        symbols = self.folder / f"{name}_symbols.txt"
        self.record(False)
        self.record(True)
        self.command(f"waveform {samples} {int(cycles)}")
        self.command(f"symbols {symbols}")
        self.record(False)
        table = np.loadtxt(samples, ndmin=2)
        sent = np.loadtxt(symbols, dtype=int, ndmin=2)
        if table.size == 0 or sent.size == 0:
            raise LaneError("the waveform dump holds no samples")
        return table[:, 0] * (UNIT_INTERVAL_PS / 16), table[:, 1], dict(zip(sent[:, 0], sent[:, 1]))

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            try:
                self.process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
