"""Channel netlist check.

Runs the generated channel netlist in ngspice (batch, one thread) and holds
it against the Python line model: Sdd21 from 10 MHz to 16 GHz, and the
response to one 62.5 ps symbol of the 800 mVppd transmitter.

    python3 channel/check.py [OUT] [--plot doc/img/channel_loss.png]
"""

import argparse
import os
import pathlib
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import fit  # noqa: E402

UNIT_INTERVAL = 62.5e-12
EDGE = 20e-12
PULSE_START = 100e-12
SOURCE_VOLTS = 0.8          # per line, open circuit: 800 mVppd into 100 ohm
STOP = 3e-9
STEP = 0.25e-12
AC_LIMIT_DB = 0.5
LOSS_LIMIT_DB = 0.2
SPICEINIT = "set num_threads=1\n"

BENCH = """* Channel {kind} bench
.include {netlist}
Vsp sp 0 {source_p}
Vsn sn 0 {source_n}
Rsp sp inp 50
Rsn sn inn 50
Xchannel inp inn outp outn 0 channel
Rlp outp 0 50
Rln outn 0 50
.options noinit
.control
{commands}
.endc
.end
"""


def pulse(volts):
    width = UNIT_INTERVAL - EDGE
    return f"dc 0 pulse(0 {volts} {PULSE_START} {EDGE} {EDGE} {width} 1)"


def run_ngspice(out, name, deck):
    """Run one deck in the out folder, return its log; raise on failure."""
    deck_path = out / f"{name}.cir"
    deck_path.write_text(deck)
    (out / ".spiceinit").write_text(SPICEINIT)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=out, env=environment,
                            capture_output=True, text=True, timeout=1800)
    (out / f"{name}.log").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise RuntimeError(f"ngspice {name} failed, see {out / (name + '.log')}")
    return result.stdout


def read_columns(path, count):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < count or len(data) < 2:
        raise RuntimeError(f"{path} holds no usable data")
    return data


def run_ac(out, netlist):
    """Sdd21 of the netlist at the sweep points, at 8 GHz and at 1 Hz."""
    commands = "\n".join([
        "ac dec 100 10meg 16g",
        "let gain = 2 * (v(outp) - v(outn))",
        "wrdata ac_sweep.txt gain",
        "ac lin 1 8g 8g",
        "let gain = 2 * (v(outp) - v(outn))",
        "wrdata ac_8ghz.txt gain",
        "ac lin 1 1 1",
        "let gain = 2 * (v(outp) - v(outn))",
        "wrdata ac_dc.txt gain",
    ])
    deck = BENCH.format(kind="AC", netlist=netlist, source_p="dc 0 ac 0.5",
                        source_n="dc 0 ac 0.5 180", commands=commands)
    run_ngspice(out, "channel_ac", deck)
    result = {}
    for name in ("ac_sweep", "ac_8ghz", "ac_dc"):
        data = np.atleast_2d(np.loadtxt(out / f"{name}.txt"))
        if data.shape[1] < 3:
            raise RuntimeError(f"{name}.txt holds no complex data")
        result[name] = (data[:, 0], data[:, 1] + 1j * data[:, 2])
    return result


def run_pulse(out, netlist):
    """Differential output for one symbol, sampled on the model's grid."""
    commands = "\n".join([
        f"tran {STEP} {STOP} 0 {STEP}",
        "let output = v(outp) - v(outn)",
        "wrdata pulse.txt output",
    ])
    deck = BENCH.format(kind="pulse", netlist=netlist, source_p=pulse(SOURCE_VOLTS),
                        source_n=pulse(-SOURCE_VOLTS), commands=commands)
    run_ngspice(out, "channel_pulse", deck)
    data = read_columns(out / "pulse.txt", 2)
    return data[:, 0], data[:, 1]


def model_pulse(length, parameters):
    """Inverse FFT of the model's Sdd21 times the source spectrum."""
    count = 2 ** 15
    time = np.arange(count) * STEP
    ramp_up = np.clip((time - PULSE_START) / EDGE, 0, 1)
    fall_start = PULSE_START + UNIT_INTERVAL
    ramp_down = np.clip((time - fall_start) / EDGE, 0, 1)
    source = 2 * SOURCE_VOLTS * (ramp_up - ramp_down)
    frequency = np.fft.rfftfreq(count, STEP)
    frequency[0] = 1.0
    gain = fit.sdd21(frequency, length, parameters)
    # Incident wave is half the open-circuit source.
    output = np.fft.irfft(gain * np.fft.rfft(source / 2), count)
    return time, output


def cursors(time, wave):
    """Peak and samples one and two symbols around it, in volts."""
    fine = np.arange(time[0], time[-1], 0.05e-12)
    values = np.interp(fine, time, wave)
    peak = fine[np.argmax(values)]
    sample = lambda offset: float(np.interp(peak + offset, time, wave))
    return peak, {
        "cursor_pre": sample(-UNIT_INTERVAL),
        "cursor_main": sample(0.0),
        "cursor_post1": sample(UNIT_INTERVAL),
        "cursor_post2": sample(2 * UNIT_INTERVAL),
    }


def plot(path, model_frequency, model_db, spice_frequency, spice_db, loss_8ghz):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(model_frequency / 1e9, model_db, color="tab:blue", lw=1.5, label="line model")
    axes.plot(spice_frequency / 1e9, spice_db, color="tab:orange", lw=1.0, ls="--",
              label="ngspice netlist")
    axes.plot([8.0], [loss_8ghz], "o", color="black", ms=5)
    axes.annotate(f"{loss_8ghz:.2f} dB at 8 GHz", (8.0, loss_8ghz), xytext=(9.0, loss_8ghz + 2.5),
                  arrowprops={"arrowstyle": "-", "lw": 0.8})
    axes.set_xlim(0, 16)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("Sdd21 (dB)")
    axes.set_title("Channel insertion loss, connector to connector")
    axes.grid(True, lw=0.4, alpha=0.6)
    axes.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("out", nargs="?", default="build/channel", help="run folder")
    parser.add_argument("--netlist", default=str(fit.NETLIST_PATH))
    parser.add_argument("--plot", help="write the loss plot to this PNG")
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        return check(out, pathlib.Path(args.netlist).resolve(), args.plot)
    except (OSError, RuntimeError, ValueError, IndexError) as problem:
        print(f"check: FAIL {problem}", flush=True)
        return 1


def check(out, netlist, plot_path):
    """Run both benches, print the figures, return the exit code."""
    fit.load_channel(netlist)
    parameters = fit.check_parameters(fit.PARAMETERS)
    length = fit.solve_length(parameters)
    figures = {}

    print("check: ngspice AC, 10 MHz to 16 GHz", flush=True)
    ac = run_ac(out, netlist)
    frequency, gain = ac["ac_sweep"]
    spice_db = fit.db(gain)
    model_db = fit.db(fit.sdd21(frequency, length, parameters))
    figures["sdd21_8ghz_db"] = float(fit.db(ac["ac_8ghz"][1][0]))
    figures["sdd21_8ghz_model_db"] = float(fit.db(fit.sdd21(8e9, length, parameters)))
    figures["ac_max_error_db"] = float(np.max(np.abs(spice_db - model_db)))
    figures["dc_loss_db"] = float(fit.db(ac["ac_dc"][1][0]))

    print("check: ngspice transient, one symbol", flush=True)
    spice_time, spice_wave = run_pulse(out, netlist)
    model_time, model_wave = model_pulse(length, parameters)
    keep = model_time <= STOP
    spice_on_grid = np.interp(model_time[keep], spice_time, spice_wave)
    peak_value = np.max(model_wave[keep])
    figures["pulse_max_error_pct"] = float(
        100 * np.max(np.abs(spice_on_grid - model_wave[keep])) / peak_value)
    peak_time, samples = cursors(spice_time, spice_wave)
    for name, value in samples.items():
        figures[name] = value * 1e3
    source_centre = PULSE_START + EDGE + (UNIT_INTERVAL - EDGE) / 2
    figures["delay_ps"] = (peak_time - source_centre) * 1e12
    np.savetxt(out / "pulse_compare.txt",
               np.column_stack([model_time[keep], model_wave[keep], spice_on_grid]),
               header="time model netlist", fmt="%.6e")

    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"check: {name} is missing", flush=True)
            return 1
        print(f"{name} = {value:.4g}", flush=True)

    if plot_path:
        dense = np.linspace(10e6, 16e9, 800)
        plot(plot_path, dense, fit.db(fit.sdd21(dense, length, parameters)),
             frequency, spice_db, figures["sdd21_8ghz_db"])
        print(f"check: wrote {plot_path}", flush=True)

    failures = []
    if figures["ac_max_error_db"] > AC_LIMIT_DB:
        failures.append("netlist Sdd21 off the model by more than 0.5 dB")
    if abs(figures["sdd21_8ghz_db"] - fit.TARGET_DB) > LOSS_LIMIT_DB:
        failures.append("netlist loss at 8 GHz off -9.0 dB by more than 0.2 dB")
    for failure in failures:
        print(f"check: FAIL {failure}", flush=True)
    print("check: done" if not failures else "check: failed", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
