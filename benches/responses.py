#!/usr/bin/env python3
"""Responses bench and training chain.

The chain trains the logic on the model at one corner from that corner's transistor runs
alone, with no shared results and no cache (Delquar architecture, Benches and sign-off).
Its steps are the iir part's loop deck (trim code and loop band), the bias part's settling,
the transistor responses that training needs (main, the five bits of each tap, sbuf and the
sampling deck's instants), each slicer's DAC gain and offset, the parameter file, the
feedback limit for the FEEDBACK_LIMIT register, and the model run. The lane bench runs the
same chain before its transistor lane, and the blocks bench shares its model step.
"""

import os
import sys
import time
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import iir, slicer  # noqa: E402
from benches.blocks import (  # noqa: E402
    CLOCK_DELAY,
    CLOCK_PERIOD,
    LAUNCH,
    LEDGER,
    MODEL_COMMANDS,
    MODEL_FIGURES,
    MODEL_SEED,
    MODEL_TRAINING_FAILED,
    RESPONSE_UI,
    SLICERS,
    TAP_BITS,
    TX_FULL_SCALE,
    WARMUP_PERIODS,
    bias_figures,
    balanced_checks,
    checked_balance,
    crossings,
    echoed,
    front_end_deck,
    measure_sampling,
    needed,
    pulse_kernels,
    run_part,
    run_script,
    sampling_deck,
    write_data_sources,
    write_parameters,
    write_transmitter,
)
from benches.frontend import subckt_ports  # noqa: E402
from benches.runner import (  # noqa: E402
    UNIT_INTERVAL,
    BenchError,
    bench_arguments,
    checked_arguments,
    cpu_seconds,
    guarded,
    run_deck,
    write_spiceinit,
)
from measure.waveform import read_wrdata  # noqa: E402

BENCH = "responses"
# Largest loop gain from DC to 1 GHz that a feedback code may reach (Delquar architecture,
# Budgets, Linear gain and tap reach; design review R25)
LOOP_BAND_LIMIT = 0.7
FULL_TAP_CODE = 2 ** TAP_BITS - 1
# DAC codes that give each slicer's gain and offset: zero and both ends, one search deck
DAC_CODES = (("d0", 0, False), ("d1", slicer.FULL_CODE, False), ("d2", -slicer.FULL_CODE, True))
# Figures of model/run.py that the chain prints beyond the blocks bench's (interfaces, item 5)
CHAIN_FIGURES = ("failure_code",) + tuple(f"level_code{level}" for level in range(4))
# The pin crossings of the sampling deck's clock may spread this much about their mean
PIN_DELAY_SPREAD = 1e-12


def say(text):
    print(f"{BENCH}: {text}", flush=True)


class Training(NamedTuple):
    """What the chain found at one corner."""

    blocks: dict            # trim, loop table, band, DAC scale, settling, instants, noise
    responses: dict         # main, tap bits, loop bits and sbuf kernels
    parameters: Path        # the model parameter file
    feedback_limit: int
    model: dict             # model/run.py's figures
    seconds: dict           # CPU seconds of each step


# Feedback limit

def feedback_limit(band_full_code, loop_bits, limit=LOOP_BAND_LIMIT):
    """Largest feedback code whose loop gain over the band stays at most limit, with every
    code under it.

    band_full_code is the loop's largest gain from DC to 1 GHz at code 31 (the iir part).
    The tap node sums the bits' currents, so a code's loop gain is that figure scaled by the
    sum of its bits' loop kernels over that of every bit.
    """
    sums = [float(np.sum(kernel)) for kernel in loop_bits]
    if len(sums) != TAP_BITS or not all(np.isfinite(sums)):
        raise BenchError(f"the feedback limit needs {TAP_BITS} finite loop kernels")
    if not np.isfinite(band_full_code) or band_full_code <= 0:
        raise BenchError(f"the loop band at full code is {band_full_code}, not a positive gain")
    full = sum(sums)
    if full == 0:
        raise BenchError("the loop kernels sum to zero at full code")
    # Code 0 has no loop, so it always stays within the limit.
    code = 0
    for candidate in range(1, FULL_TAP_CODE + 1):
        weight = sum(sums[bit] for bit in range(TAP_BITS) if candidate >> bit & 1) / full
        if band_full_code * weight > limit:
            break
        code = candidate
    return code


# Trim code and loop band

def loop_table(arguments, folder):
    """Trim code nearest one UI of loop delay, the loop at 8 GHz by trim code, and the band.

    One deck, the iir part's trim sweep, gives the same trim code and loop band as the part.
    """
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    out = str(folder)
    files, text = iir.netlist_files(str(arguments.netlist).split())
    level = iir.low_rail(arguments.header)
    paths = iir.hbt_paths(files, iir.deck_text("paths", arguments.header, files, [], level))
    control = iir.loop_control(paths, ramp=False)
    iir.write_deck(os.path.join(out, "loop.cir"), "trim sweep", arguments.header, files,
                   control, level)
    log, seconds = iir.run_deck(out, "loop", control)
    say(f"loop deck: {seconds:.1f} CPU s")
    shift, shifted = iir.trim_power_shift(log, paths)
    if shift > iir.TRIM_POWER_LIMIT:
        raise BenchError(f"{shifted} moves {shift * 1e6:.3g} uW between trim codes, so one "
                         "heated operating point cannot serve the trim sweep")

    # Loop gain at DC from the heated pairs, then each trim code's loop
    dc = iir.DcPoints(out)
    loop_dc = 1 - (dc.gain("ff0_fb0", "summer", "loop_gain_dc")
                   / dc.gain("ff0_fb31", "summer", "loop_gain_dc"))
    frequency, _, _ = iir.read_ac(out, iir.open_name(0))
    table, loops = [], {}
    for trim in iir.TRIM_CODES:
        open_frequency, h_open, _ = iir.read_ac(out, iir.open_name(trim))
        loop_frequency, h_loop, _ = iir.read_ac(out, f"loop_t{trim}")
        if not (np.array_equal(open_frequency, frequency)
                and np.array_equal(loop_frequency, frequency)):
            raise BenchError(f"the sweeps of trim code {trim} differ from trim code 0")
        loops[trim] = iir.loop_of(h_open, h_loop)
        gain, phase, delay = iir.loop_response(frequency, loops[trim], loop_dc)
        table.append((trim, delay, gain, phase))
    trim, error = iir.reach(table)
    band, _ = iir.band_maximum(loop_dc, frequency, loops[trim])
    return {
        "trim": int(trim),
        "loop_delay_error_ps": float(error),
        "loop_delay_ps": [row[1] for row in table],
        "loop_gain": [row[2] for row in table],
        "loop_phase_deg": [row[3] for row in table],
        "loop_gain_dc": float(loop_dc),
        "loop_band_max": float(band),
    }


# Slicer DAC scale

def dac_scale(arguments, folder):
    """Each slicer's DAC gain, offset and full scale from one threshold search deck.

    The slicer part's search at codes 0, +127 and -127 gives the same mean step, zero and
    full scale as its whole transfer, which the blocks bench keeps for the DAC rows.
    """
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    netlists = [os.path.abspath(path) for path in str(arguments.netlist).split()]
    devices = slicer.read_subckt_devices(netlists)
    if "slicer" not in devices or "clk_buf" not in devices:
        raise BenchError("the netlist has no slicer or clk_buf")
    slicer.dc_deck(os.path.abspath(arguments.header), netlists, devices, str(folder), "dac",
                   list(DAC_CODES), False)
    values = slicer.read_print(os.path.join(folder, "search_dac.txt"))
    found = {}
    for name, code, negative_zero in DAC_CODES:
        keys = [(f"e{point}{name}", f"p{point}{name}") for point in range(3)]
        missing = [key for pair in keys for key in pair if key not in values]
        if missing:
            raise BenchError(f"the DAC search printed no {', '.join(missing)}")
        try:
            found[(code, negative_zero)] = slicer.secant_threshold(
                [(values[e], values[p]) for e, p in keys])
        except ValueError as error:
            raise BenchError(f"DAC code {code}: {error}") from None
    # The lane drives code 0 with the sign bit low, the circuit of -0 in the part's table.
    found[(0, True)] = found.pop((0, False))
    gain, offset, full_scale = slicer.dac_figures(found)
    return {"dac_gain_mv": [gain * 1e3] * SLICERS, "dac_offset_mv": [offset * 1e3] * SLICERS,
            "dac_full_scale_mv": full_scale * 1e3}


# Transistor responses

def pin_delay(wave):
    """Delay from the sampling deck's clock source crossing to the crossing at the pins."""
    rising = crossings(wave["time"], wave["clock"], True)
    rising = rising[rising > CLOCK_DELAY + (WARMUP_PERIODS - 0.25) * CLOCK_PERIOD]
    if rising.size < 4:
        raise BenchError(f"the sampling deck's clock has {rising.size} rising crossings")
    late = rising - CLOCK_DELAY
    late -= CLOCK_PERIOD * np.round(late / CLOCK_PERIOD)
    if np.ptp(late) > PIN_DELAY_SPREAD:
        raise BenchError(f"the clock at the pins wanders {np.ptp(late) * 1e12:.2f} ps")
    return float(np.mean(late))


def training_responses(arguments, folder, trim):
    """Main, feed-forward and feedback bit pulses, sbuf kernels and the sampling instants.

    These are the blocks bench's training decks without its agreement decks, which stay
    with that bench.
    """
    header = Path(arguments.header).resolve()
    netlist = Path(arguments.netlist).resolve()
    ports = subckt_ports(netlist.read_text())
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    write_transmitter(folder, [TX_FULL_SCALE / 3], "pulse")
    stop = LAUNCH + RESPONSE_UI * UNIT_INTERVAL + 50e-12
    cases = [("main", (0, 0, trim))]
    cases += [(f"ff_bit{bit}", (1 << bit, 0, trim)) for bit in range(TAP_BITS)]
    cases += [(f"fb_bit{bit}", (0, 1 << bit, trim)) for bit in range(TAP_BITS)]

    def run_checked(name, deck):
        before = cpu_seconds()
        log = run_deck(folder, f"{name}.sp", deck, [f"{name}.txt"])
        repeated = checked_balance(log, balanced_checks(deck), name)
        if repeated:
            say(f"{name}: rounds run again {repeated} times to balance the heated op")
        say(f"{name}: {cpu_seconds() - before:.1f} CPU s")
        return log

    # Run the main pulse first: the sampling deck's data sits at the summer level it prints.
    logs = {name: run_checked(name, front_end_deck(header, netlist, ports, "pulse",
                                                   (name, codes), stop))
            for name, codes in cases}
    main_log = logs["main"]
    summer_cm = echoed(main_log, "summer_cm")
    noise = echoed(main_log, "noise_total")
    write_data_sources(folder)
    run_checked("sampling", sampling_deck(header, netlist, ports, summer_cm))

    _, main, feedforward_bits, loop_bits, sbuf = pulse_kernels(folder, [name for name, _ in cases],
                                                                say)

    # Find each phase's sampling instant, and where the clock crosses at the pins.
    wave = read_wrdata(folder / "sampling.txt",
                       ["clock", "s0", "s1"] + [f"q{k}" for k in range(SLICERS)])
    return {
        "main": main, "feedforward_bits": feedforward_bits, "loop_bits": loop_bits,
        "sbuf": sbuf, "sample_delay": measure_sampling(wave), "pin_delay": pin_delay(wave),
        "noise_mv": noise * 1e3,
    }


# Model step, shared with the blocks bench

def model_step(folder, corner, blocks, responses, case="train", ledger=LEDGER):
    """Write the parameter file, set the feedback limit and train on the model.

    blocks holds the trim code, loop_band_max, the DAC scale, settle_ns, sample_delay and
    noise_mv. Returns the model's figures, the parameter file and the feedback limit.
    """
    limit = feedback_limit(blocks["loop_band_max"], responses["loop_bits"])
    say(f"feedback limit {limit}: loop band {blocks['loop_band_max']:.3f} at code "
        f"{FULL_TAP_CODE}")
    parameters = Path(folder) / "model_parameters.txt"
    write_parameters(parameters, corner, blocks["trim"], responses, blocks)
    say(f"model parameters in {parameters}")
    figures = model_run(Path(folder) / "model", parameters, limit, blocks["trim"], case, ledger)
    return figures, parameters, limit


def model_run(folder, parameters, limit, trim, case="train", ledger=LEDGER):
    """Train on the model from one parameter file and return its figures.

    A training that ends without ready (exit 1) still prints the codes it holds and its eye.
    """
    command = [sys.executable] + MODEL_COMMANDS["model"] + [
        "--parameters", str(parameters), "--out", str(folder),
        "--seed", str(MODEL_SEED), "--case", case, "--feedback-limit", str(limit)]
    model = run_script(command, Path(folder), dict(os.environ), "model",
                       allowed=(0, MODEL_TRAINING_FAILED), ledger=ledger)
    say(f"model on {Path(parameters).name}: {model.seconds:.0f} CPU s with its build")
    figures = needed(model.checked(), MODEL_FIGURES + CHAIN_FIGURES, "model")
    if figures["training_ready"] and case == "full":
        figures.update(needed(model.figures, ["wake_ns"], "model"))
    if int(figures["trim_code"]) != trim:
        raise BenchError(f"the model holds trim code {int(figures['trim_code'])}, the chain "
                         f"wrote {trim}")
    return figures


# Chain

def train(arguments, folder, ledger=LEDGER):
    """Train at one corner from its own transistor runs; raise on any failed step."""
    folder = Path(folder)
    seconds = {}
    blocks = {}

    def step(name, work):
        before = cpu_seconds()
        say(f"{name} started")
        result = work()
        seconds[name] = cpu_seconds() - before
        say(f"{name}: {seconds[name]:.0f} CPU s")
        return result

    blocks.update(step("loop", lambda: loop_table(arguments, folder / "loop")))
    say(f"trim code {blocks['trim']}, loop band {blocks['loop_band_max']:.3f} at full code")
    bias = step("bias", lambda: run_part(arguments, folder, "bias", ledger))
    blocks.update(bias_figures(bias.checked()))
    responses = step("responses", lambda: training_responses(arguments, folder / "responses",
                                                             blocks["trim"]))
    blocks["sample_delay"] = responses["sample_delay"]
    blocks["noise_mv"] = responses["noise_mv"]
    blocks.update(step("dac", lambda: dac_scale(arguments, folder / "dac")))
    say(f"DAC {blocks['dac_gain_mv'][0]:.4f} mV a code from {blocks['dac_offset_mv'][0]:+.2f} mV, "
        f"full scale {blocks['dac_full_scale_mv']:.1f} mV; bias settles in "
        f"{blocks['settle_ns']:.1f} ns")
    model, parameters, limit = step(
        "model", lambda: model_step(folder, arguments.corner, blocks, responses, ledger=ledger))
    # Refit at the trained pair (interfaces, item 4): benches/refit.py's function takes
    # responses, the trained codes and the parameter file here, returns the refined file,
    # and the model runs once more on it before the chain returns.
    return Training(blocks, responses, parameters, limit, model, seconds)


def print_training(training):
    """The chain's figures as `name = value` lines."""
    blocks, model = training.blocks, training.model
    print(f"model_eye_height_mv = {model['eye_height_mv']:.2f}")
    print(f"training_ready = {int(model['training_ready'])}")
    print(f"failure_code = {int(model['failure_code'])}")
    print(f"feedback_limit = {training.feedback_limit}")
    print(f"loop_gain_band_max = {blocks['loop_band_max']:.4f}")
    print(f"trim_code = {blocks['trim']}")
    print(f"loop_delay_error_ps = {blocks['loop_delay_error_ps']:.3f}")
    print(f"feedforward_code = {int(model['feedforward_code'])}")
    print(f"feedback_code = {int(model['feedback_code'])}")
    for k in range(SLICERS):
        print(f"dac_code{k} = {int(model[f'dac_code{k}'])}")
    for level in range(4):
        print(f"level_code{level} = {int(model[f'level_code{level}'])}")
    print(f"clock_phase_ps = {model['clock_phase_ps']:.2f}")
    print(f"dac_gain_mv = {blocks['dac_gain_mv'][0]:.5f}")
    print(f"dac_offset_mv = {blocks['dac_offset_mv'][0]:.3f}")
    print(f"dac_full_scale_mv = {blocks['dac_full_scale_mv']:.2f}")
    print(f"sample_delay_ps0 = {blocks['sample_delay'][0] * 1e12:.2f}")
    print(f"sample_delay_ps1 = {blocks['sample_delay'][1] * 1e12:.2f}")
    print(f"clock_pin_delay_ps = {training.responses['pin_delay'] * 1e12:.2f}")
    for name, value in training.seconds.items():
        print(f"chain_{name}_cpu_s = {value:.1f}")


def main():
    arguments = checked_arguments(bench_arguments(__doc__))
    started = time.time()
    training = train(arguments, arguments.out)
    print_training(training)
    print(f"cpu_seconds = {cpu_seconds():.0f}", flush=True)
    say(f"done in {time.time() - started:.0f} s")


if __name__ == "__main__":
    guarded(BENCH, main)
